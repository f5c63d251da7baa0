* SHIL-MPRO quadrature divide-by-2

.subckt shil_divider ckp ckn i q ib qb vdd vss

* Clocking configuration 2 of the quadrature divide-by-2 in High Frequency
* Multiphase Clock Generation Using Multipath Oscillators and Applications,
* section 4.2.4: the feed-forward cells (h4) switch at 0 and 180 degrees and
* the cross-coupling cells (h3) are held on. The ring runs i -> qb -> ib -> q -> i, so q lags i by 90 degrees.
* h = h4/h3 = 2 sets lambda0*h = 1, where the undesired mode (n = 2) has no
* positive mode gain. The divider bench measures a0 of 24 to 34 over the
* corners, which puts h_GM between 2.19 and 2.27.

* feed-forward cell A, on while ckp is high
Nna_i i q sna vss nmos_lvt l=21n nfin=2 $ h4 = 2 units of one fin
Npa_i i q spa vdd pmos_lvt l=21n nfin=2 $ h4, equal fins keep the trip near vdd/2
Nna_ib ib qb sna vss nmos_lvt l=21n nfin=2 $ as Nna_i
Npa_ib ib qb spa vdd pmos_lvt l=21n nfin=2 $ as Npa_i
Nna_sw sna ckp vss vss nmos_lvt l=21n nfin=4 $ one fin of switch per inverter fin
Npa_sw spa ckn vdd vdd pmos_lvt l=21n nfin=4 $ as Nna_sw, on while ckn is low

* feed-forward cell B, on while ckn is high
Nnb_qb qb i snb vss nmos_lvt l=21n nfin=2 $ as cell A
Npb_qb qb i spb vdd pmos_lvt l=21n nfin=2
Nnb_q q ib snb vss nmos_lvt l=21n nfin=2
Npb_q q ib spb vdd pmos_lvt l=21n nfin=2
Nnb_sw snb ckn vss vss nmos_lvt l=21n nfin=4
Npb_sw spb ckp vdd vdd pmos_lvt l=21n nfin=4

* cross-coupling cell C on i and ib
* The switches are held on so that h3 sees the same source stack as h4 and
* the unit inverter, and so a0, is one cell scaled by fins.
Nnc_i i ib snc vss nmos_lvt l=21n nfin=1 $ h3 = 1 unit, the smallest whole fin
Npc_i i ib spc vdd pmos_lvt l=21n nfin=1 $ h3
Nnc_ib ib i snc vss nmos_lvt l=21n nfin=1 $ as Nnc_i
Npc_ib ib i spc vdd pmos_lvt l=21n nfin=1 $ as Npc_i
Nnc_sw snc vdd vss vss nmos_lvt l=21n nfin=2 $ one fin per inverter fin, as cell A
Npc_sw spc vss vdd vdd pmos_lvt l=21n nfin=2 $ as Nnc_sw

* cross-coupling cell D on q and qb
Nnd_q q qb snd vss nmos_lvt l=21n nfin=1 $ as cell C
Npd_q q qb spd vdd pmos_lvt l=21n nfin=1
Nnd_qb qb q snd vss nmos_lvt l=21n nfin=1
Npd_qb qb q spd vdd pmos_lvt l=21n nfin=1
Nnd_sw snd vdd vss vss nmos_lvt l=21n nfin=2
Npd_sw spd vss vdd vdd pmos_lvt l=21n nfin=2

* wire loads
Cw_sna sna vss {cwire}
Cw_spa spa vss {cwire}
Cw_snb snb vss {cwire}
Cw_spb spb vss {cwire}
Cw_snc snc vss {cwire}
Cw_spc spc vss {cwire}
Cw_snd snd vss {cwire}
Cw_spd spd vss {cwire}
.ends shil_divider
