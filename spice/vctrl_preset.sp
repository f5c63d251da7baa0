* Control-voltage preset

.subckt vctrl_preset vctrl vc1 vsel1 vsel0 vdd vss

* select decode
Np1i vsel1b vsel1 vdd vdd pmos_lvt l=21n nfin=1
Nn1i vsel1b vsel1 vss vss nmos_lvt l=21n nfin=1
Np0i vsel0b vsel0 vdd vdd pmos_lvt l=21n nfin=1
Nn0i vsel0b vsel0 vss vss nmos_lvt l=21n nfin=1
Npa1 ta vsel1 vdd vdd pmos_lvt l=21n nfin=2 $ nor, ladder off for code 00
Npa2 offn vsel0 ta vdd pmos_lvt l=21n nfin=2
Nna1 offn vsel1 vss vss nmos_lvt l=21n nfin=1
Nna2 offn vsel0 vss vss nmos_lvt l=21n nfin=1
Npa3 on offn vdd vdd pmos_lvt l=21n nfin=4 $ drives 320 fins of enable switch
Nna3 on offn vss vss nmos_lvt l=21n nfin=4
Npl1 lowb vsel1b vdd vdd pmos_lvt l=21n nfin=1 $ nand, low tap for code 01
Npl2 lowb vsel0 vdd vdd pmos_lvt l=21n nfin=1
Nnl1 lowb vsel1b tl vss nmos_lvt l=21n nfin=1
Nnl2 tl vsel0 vss vss nmos_lvt l=21n nfin=1
Npl3 low lowb vdd vdd pmos_lvt l=21n nfin=2
Nnl3 low lowb vss vss nmos_lvt l=21n nfin=2
Npm1 midb vsel1 vdd vdd pmos_lvt l=21n nfin=1 $ nand, mid tap for code 10
Npm2 midb vsel0b vdd vdd pmos_lvt l=21n nfin=1
Nnm1 midb vsel1 tm vss nmos_lvt l=21n nfin=1
Nnm2 tm vsel0b vss vss nmos_lvt l=21n nfin=1
Npm3 mid midb vdd vdd pmos_lvt l=21n nfin=2
Nnm3 mid midb vss vss nmos_lvt l=21n nfin=2
Nph1 highb vsel1 vdd vdd pmos_lvt l=21n nfin=1 $ nand, high tap for code 11
Nph2 highb vsel0 vdd vdd pmos_lvt l=21n nfin=1
Nnh1 highb vsel1 th vss nmos_lvt l=21n nfin=1
Nnh2 th vsel0 vss vss nmos_lvt l=21n nfin=1
Nph3 high highb vdd vdd pmos_lvt l=21n nfin=2
Nnh3 high highb vss vss nmos_lvt l=21n nfin=2

* ladder
* The end resistors are shortened by the on-resistance of the enable
* switches, so the taps land on 0.35, 0.50 and 0.65 of vdd. While released,
* the idle ladder leaks into vc1 through the off tap switches unless the two
* enable switches leak alike, hence the large NMOS switch.
Npen ltop offn vdd vdd pmos_lvt l=21n nfin=128 $ about 56 ohm, small against the ladder so the tap span holds at ss
Ra ltop t65 {364*rscale}
Rb t65 t50 {180*rscale}
Rc t50 t35 {180*rscale}
Rd t35 lbot {403*rscale}
Nnen lbot on vss vss nmos_lvt l=21n nfin=320 $ leaks like the PMOS switch at ss, so the idle ladder leaks almost nothing into vc1

* tap switches
* A tap sits 0.23 to 0.48 V from either rail, so both halves of a gate
* conduct weakly. 32 fins each keep a gate near 250 ohm at tt and 380 ohm
* at ss, which with the ladder keeps C1 inside 4 tau in 70 ns.
Nnl4 t35 low vc1 vss nmos_lvt l=21n nfin=32 $ low tap to C1
Npl4 t35 lowb vc1 vdd pmos_lvt l=21n nfin=32
Nnl5 t35 low vctrl vss nmos_lvt l=21n nfin=4 $ vctrl sees only C2
Npl5 t35 lowb vctrl vdd pmos_lvt l=21n nfin=4
Nnm4 t50 mid vc1 vss nmos_lvt l=21n nfin=32 $ mid tap to C1
Npm4 t50 midb vc1 vdd pmos_lvt l=21n nfin=32
Nnm5 t50 mid vctrl vss nmos_lvt l=21n nfin=4
Npm5 t50 midb vctrl vdd pmos_lvt l=21n nfin=4
Nnh4 t65 high vc1 vss nmos_lvt l=21n nfin=32 $ high tap to C1
Nph4 t65 highb vc1 vdd pmos_lvt l=21n nfin=32
Nnh5 t65 high vctrl vss nmos_lvt l=21n nfin=4
Nph5 t65 highb vctrl vdd pmos_lvt l=21n nfin=4

* wire load
Cw_vsel1b vsel1b vss {cwire}
Cw_vsel0b vsel0b vss {cwire}
Cw_ta ta vss {cwire}
Cw_offn offn vss {cwire}
Cw_on on vss {cwire}
Cw_lowb lowb vss {cwire}
Cw_low low vss {cwire}
Cw_tl tl vss {cwire}
Cw_midb midb vss {cwire}
Cw_mid mid vss {cwire}
Cw_tm tm vss {cwire}
Cw_highb highb vss {cwire}
Cw_high high vss {cwire}
Cw_th th vss {cwire}
Cw_ltop ltop vss {cwire}
Cw_lbot lbot vss {cwire}
Cw_t65 t65 vss {cwire}
Cw_t50 t50 vss {cwire}
Cw_t35 t35 vss {cwire}
.ends vctrl_preset
