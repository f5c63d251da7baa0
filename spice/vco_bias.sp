* Oscillator replica bias

.subckt vco_bias vctrl vbp vbn vdd vss

* Noise on vbp and vbn reaches the ring unfiltered, and the loop suppresses none
* of it between its bandwidth and 100 MHz. The diode, the fixed share and the
* replica therefore carry about 0.9 mA each at tt, because relative current noise
* falls as 1/sqrt(I).

* amplifier tail reference
Rref vdd nref {40k*rscale}
Nref nref nref vss vss nmos_lvt l=42n nfin=4  $ about 10 uA at tt

* fixed share of the ring current
* A resistor and a triode device set it, because a mirrored reference adds its own
* noise times the mirror ratio. The triode part weakens at ss and strengthens at ff,
* so Kvco near 5 GHz varies little over the corners.
Nfix vbp vdd sfix vss nmos_lvt l=42n nfin=85  $ gate on vdd, about 0.15 V across it
Rfix sfix vss {227*rscale}  $ 0.92 mA at tt

* tuning share, two degenerated halves
* The NMOS half gains slope as the PMOS half loses it, so the sum stays linear from
* 0.2 to 0.5 V. Both run in weak inversion at gm.R of 3 to 4, so Rn and Rp set the slope.
Nvn vbp vctrl sn vss nmos_lvt l=42n nfin=368  $ 0.1 uA a fin
Rn sn vss {3.965k*rscale}
Rp vdd sp {3.242k*rscale}
Nvp vbp vctrl sp vdd pmos_lvt l=42n nfin=368  $ 0.1 uA a fin

* ring current diode
Nd vbp vbp vdd vdd pmos_lvt l=42n nfin=414  $ 2.9x a ring header, 2.2 uA a fin at gm/ID about 14
Cbp vbp vdd {30f*cscale}

* replica half stage, 23/8 of a ring node with its main devices on
* The amplifier copies the replica's own current noise onto vbn, so the replica
* is drawn wider than a ring node to keep that noise near the diode's.
Nrh rh vbp vdd vdd pmos_lvt l=42n nfin=414  $ 23/8 of a ring header
Nrp rep vss rh vdd pmos_lvt l=42n nfin=138  $ 23/8 of a main inverter PMOS, gate low as while it charges
Nrn rep vdd rf vss nmos_lvt l=42n nfin=138  $ 23/8 of a main inverter NMOS, gate high as while it discharges
Nrf rf vbn vss vss nmos_lvt l=42n nfin=552  $ 23/8 of a ring footer

* mid level
* Equal capacitors to both rails hold vmid at vdd/2 from the first instant of a
* supply ramp and filter the divider's noise above 160 kHz.
Rm1 vdd vmid {200k*rscale}
Rm2 vmid vss {200k*rscale}
Cm1 vdd vmid {5p*cscale}
Cm2 vmid vss {5p*cscale}

* replica amplifier, drives vbn until rep sits at vdd/2
Ntail tail nref vss vss nmos_lvt l=42n nfin=32  $ about 55 uA at tt, so the pair's noise stays small against the replica's
Nin1 o1 rep tail vss nmos_lvt l=42n nfin=32
Nin2 vbn vmid tail vss nmos_lvt l=42n nfin=32
Nl1 o1 o1 vdd vdd pmos_lvt l=42n nfin=16  $ mirror load
Nl2 vbn o1 vdd vdd pmos_lvt l=42n nfin=16
Cc vbn vss {30f*cscale}  $ with the footer gates; a 0.3 V step settles within 0.5 ns at every corner

* wire load
Cw_nref nref vss {cwire}
Cw_sfix sfix vss {cwire}
Cw_sn sn vss {cwire}
Cw_sp sp vss {cwire}
Cw_rh rh vss {cwire}
Cw_rep rep vss {cwire}
Cw_rf rf vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_tail tail vss {cwire}
Cw_o1 o1 vss {cwire}
.ends vco_bias
