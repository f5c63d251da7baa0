* Oscillator bias

.subckt vco_bias vctrl vbp vbn vbp_fixed vbn_fixed vdd vss

* The ring's starving share comes from the fixed lines, which reach it
* through 1 MOhm low-passes with 10 pF (vbp_fixed, 16 kHz) and 20 pF
* (vbn_fixed, 8 kHz). Above the corner the resistor's noise on a line falls as
* 1/(R C^2), and the ring's frequency moves 8 to 13 times as much per volt on a
* fixed line as on vctrl, so both are large, vbn_fixed's capacitor most. R is
* held to 1 MOhm because the ring's gate leakage, up to 1 nA at ss_125c, flows
* through it. The fixed branches can then run at a few tens of uA. The tuning
* lines stay unfiltered and carry only the share that vctrl moves.

* fixed share of the ring current
* A resistor and a triode device set it, because a mirrored reference adds its own
* noise times the mirror ratio. The triode part weakens at ss and strengthens at ff,
* so Kvco near 5 GHz varies little over the corners.
Nfix pfix vdd sfix vss nmos_lvt l=42n nfin=5  $ gate on vdd, about 0.15 V across it
Rfix sfix vss {3.86k*rscale}  $ about 54 uA at tt
Ndf pfix pfix vdd vdd pmos_lvt l=42n nfin=25  $ 1/17 of the ring's starving headers, 2.2 uA a fin as the tuning diode
Ncf nfix pfix vdd vdd pmos_lvt l=42n nfin=25  $ copy into the fixed sink diode
Ndnf nfix nfix vss vss nmos_lvt l=42n nfin=33  $ 1/17 of the ring's starving footers

* fixed line filters
* Each capacitor is split between the rails near the ratio of the line's level
* to vdd, so a supply ramp starts the line near its level rather than at a rail.
Rfp pfix vbp_fixed {1meg*rscale}
Cfp1 vbp_fixed vdd {5.1p*cscale}
Cfp2 vbp_fixed vss {4.9p*cscale}
Rfn nfix vbn_fixed {1meg*rscale}
Cfn1 vbn_fixed vdd {8.7p*cscale}
Cfn2 vbn_fixed vss {11.3p*cscale}

* start-up drive of the filtered lines
* The filters take tens of microseconds to settle. When the supply rises within
* about a nanosecond, for about 1.3 ns (tt) a copy of the fixed branches at 80
* times the current, and so at the same current density and gate voltages,
* drives each filtered line through an NMOS switch. The copy turns off two
* inverters after the switches, and its nodes then go to vdd, which leaves each
* switch reverse biased by about 0.3 V. A slower ramp does not fire the copy
* (Cstart and Rstart, about 1.2 ns), so reset is held until the lines settle.
Cstart start vdd {15f*cscale}
Rstart start vss {80k*rscale}
Ninv1_n startb start vss vss nmos_lvt l=21n nfin=2
Ninv1_p startb start vdd vdd pmos_lvt l=21n nfin=2
Ninv2_n bypass startb vss vss nmos_lvt l=21n nfin=16
Ninv2_p bypass startb vdd vdd pmos_lvt l=21n nfin=16
Ninv3_n boostb bypass vss vss nmos_lvt l=21n nfin=4
Ninv3_p boostb bypass vdd vdd pmos_lvt l=21n nfin=4
Ninv4_n boost boostb vss vss nmos_lvt l=21n nfin=16
Ninv4_p boost boostb vdd vdd pmos_lvt l=21n nfin=16
Nfix_b pboost boost sfix_b vss nmos_lvt l=42n nfin=400  $ 80x Nfix, on only with boost
Rfix_b sfix_b vss {48.25*rscale}
Ndf_b pboost pboost vdd vdd pmos_lvt l=42n nfin=2000  $ 80x Ndf
Ncf_b nboost pboost vdd vdd pmos_lvt l=42n nfin=2000
* The switch sits in the drain of the sink diode, where its drop leaves the
* diode's gate voltage as it is.
Nopen_b nboost boost ndrain_b vss nmos_lvt l=21n nfin=2048
Ndnf_b ndrain_b nboost vss vss nmos_lvt l=42n nfin=2640  $ 80x Ndnf
Nlift_b nboost boost vdd vdd pmos_lvt l=42n nfin=2
Nswitch_p pboost bypass vbp_fixed vss nmos_lvt l=21n nfin=2048  $ about 8 Ohm at mid-rail, below the copy's diode
Nswitch_n nboost bypass vbn_fixed vss nmos_lvt l=21n nfin=4096  $ twice Nswitch_p for twice the capacitor
* Half-size dummies, switched the other way, take up the channel charge that
* the switches release as they open, which would otherwise move each line by
* about 1.5 mV.
Ninv5_n bypassb bypass vss vss nmos_lvt l=21n nfin=16
Ninv5_p bypassb bypass vdd vdd pmos_lvt l=21n nfin=16
Ndummy_p vbp_fixed bypassb vbp_fixed vss nmos_lvt l=21n nfin=1024
Ndummy_n vbn_fixed bypassb vbn_fixed vss nmos_lvt l=21n nfin=2048

* tuning share, two degenerated halves
* The NMOS half gains slope as the PMOS half loses it, so the sum stays linear from
* 0.2 to 0.5 V. Both run in weak inversion at gm.R of 3 to 4, so Rn and Rp set the slope.
Nvn vbp vctrl sn vss nmos_lvt l=42n nfin=368  $ 0.1 uA a fin
Rn sn vss {3.965k*rscale}
Rp vdd sp {3.242k*rscale}
Nvp vbp vctrl sp vdd pmos_lvt l=42n nfin=368  $ 0.1 uA a fin
Roff vbp vss {3.4k*rscale}  $ about 105 uA, so the tuning diode keeps current when the PMOS half sources most

* tuning diodes
Nd vbp vbp vdd vdd pmos_lvt l=42n nfin=46  $ 1/2.35 of the ring's tuning headers, for a Kvco near the old ring's
Nct vbn vbp vdd vdd pmos_lvt l=42n nfin=46  $ copy into the tuning sink diode
Ndn vbn vbn vss vss nmos_lvt l=42n nfin=60  $ 1/2.4 of the ring's tuning footers

* wire load
Cw_pfix pfix vss {cwire}
Cw_nfix nfix vss {cwire}
Cw_sfix sfix vss {cwire}
Cw_sn sn vss {cwire}
Cw_sp sp vss {cwire}
Cw_start start vss {cwire}
Cw_startb startb vss {cwire}
Cw_bypass bypass vss {cwire}
Cw_bypassb bypassb vss {cwire}
Cw_boostb boostb vss {cwire}
Cw_boost boost vss {cwire}
Cw_ndrain_b ndrain_b vss {cwire}
Cw_pboost pboost vss {cwire}
Cw_nboost nboost vss {cwire}
Cw_sfix_b sfix_b vss {cwire}
.ends vco_bias
