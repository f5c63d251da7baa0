* Oscillator replica bias

.subckt vco_bias vctrl vbp vbn vdd vss

* reference current
Rref vdd nref {40k*rscale}
Nref nref nref vss vss nmos_lvt l=42n nfin=4  $ about 10 uA at tt

* fixed share of the ring current
Nfix vbp nref vss vss nmos_lvt l=42n nfin=16  $ 4x the reference, sets the mid-band frequency

* tuning share, two degenerated halves
* The NMOS half gains slope as the PMOS half loses it, so the sum stays linear from
* 0.2 to 0.5 V. The PMOS half also cancels most of the supply term of the reference.
Nvn vbp vctrl sn vss nmos_lvt l=42n nfin=16  $ wide, so 1/gm is small against Rn
Rn sn vss {100k*rscale}
Rp vdd sp {82k*rscale}
Nvp vbp vctrl sp vdd pmos_lvt l=42n nfin=16  $ wide, so 1/gm is small against Rp

* ring current diode
Nd vbp vbp vdd vdd pmos_lvt l=42n nfin=18  $ sets vbp so that both tuning halves keep their headroom at ss
Cbp vbp vdd {30f*cscale}

* replica half stage, one eighth of a ring node with its main devices on
Nrh rh vbp vdd vdd pmos_lvt l=42n nfin=18  $ 1/8 of a ring header
Nrp rep vss rh vdd pmos_lvt l=42n nfin=6  $ 1/8 of a main inverter PMOS, gate low as while it charges
Nrn rep vdd rf vss nmos_lvt l=42n nfin=6  $ 1/8 of a main inverter NMOS, gate high as while it discharges
Nrf rf vbn vss vss nmos_lvt l=42n nfin=24  $ 1/8 of a ring footer

* mid level
Rm1 vdd vmid {200k*rscale}  $ under 2 uA
Rm2 vmid vss {200k*rscale}

* replica amplifier, drives vbn until rep sits at vdd/2
Ntail tail nref vss vss nmos_lvt l=42n nfin=8  $ 14 uA at tt, so vbn slews up within about 1 ns of power-up
Nin1 o1 rep tail vss nmos_lvt l=42n nfin=8  $ wide, so the pair needs little gate drive at a vdd/2 input
Nin2 vbn vmid tail vss nmos_lvt l=42n nfin=8
Nl1 o1 o1 vdd vdd pmos_lvt l=42n nfin=4  $ mirror load
Nl2 vbn o1 vdd vdd pmos_lvt l=42n nfin=4
Cc vbn vss {30f*cscale}  $ with the footer gates; a 0.3 V control step settles in 1 ns without ringing at tt, ss and ff

* wire load
Cw_nref nref vss {cwire}
Cw_sn sn vss {cwire}
Cw_sp sp vss {cwire}
Cw_rh rh vss {cwire}
Cw_rep rep vss {cwire}
Cw_rf rf vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_tail tail vss {cwire}
Cw_o1 o1 vss {cwire}
.ends vco_bias
