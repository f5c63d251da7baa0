* run at tt, 0.7 V, 25 C
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25.0
.param vdd=0.7
.param rscale=1
.param cscale=1
.param cwire=1.5e-16
.include cells.spice
vdd vdd 0 {vdd}
rctrl vsrc vctrl {10k*rscale}
cload vctrl 0 {1p*cscale}
.param rscale_note=1
.control
tran 1p 1n
.endc
.param vdd=0.7
.param rscale=1
.param cscale=1
.param cwire=1.5e-16
.end
