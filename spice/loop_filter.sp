* Loop filter

.subckt loop_filter vctrl vc1 vss
R1 vctrl vc1 {10k*rscale}
C1 vc1 vss {16p*cscale}
C2 vctrl vss {0.4p*cscale}
.ends loop_filter
