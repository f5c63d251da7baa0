* frequency counter

.subckt freq_counter ck2 gate count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd vss

* Static flip-flop, rising edge, with asynchronous clear, after the kit's
* DFFHQN topology. Every node is driven in both clock phases, so a count
* holds for as long as needed.
.subckt fcnt_dff d ck rst rstb q qn vdd vss
Nkn ckn ck vss vss nmos_lvt l=21n nfin=1 $ local inverse clock, skew of one light inverter
Nkp ckn ck vdd vdd pmos_lvt l=21n nfin=1 $ local inverse clock, skew of one light inverter
Np1 m1 d vdd vdd pmos_lvt l=21n nfin=1 $ minimum, bit 0 toggles at 1.75 GHz at most
Np2 mh ck m1 vdd pmos_lvt l=21n nfin=1 $ minimum
Nn2 mh ckn m2 vss nmos_lvt l=21n nfin=1 $ minimum
Nn1 m2 d vss vss nmos_lvt l=21n nfin=1 $ minimum
Np3 m3 mh vdd vdd pmos_lvt l=21n nfin=1 $ minimum
Np4 ms rst m3 vdd pmos_lvt l=21n nfin=1 $ minimum
Nn3 ms mh vss vss nmos_lvt l=21n nfin=1 $ minimum
Nn4 ms rst vss vss nmos_lvt l=21n nfin=1 $ clear forces ms low
Np5 m4 ms vdd vdd pmos_lvt l=21n nfin=1 $ minimum keeper
Np6 mh ckn m4 vdd pmos_lvt l=21n nfin=1 $ minimum keeper
Nn6 mh ck m5 vss nmos_lvt l=21n nfin=1 $ minimum keeper
Nn5 m5 ms vss vss nmos_lvt l=21n nfin=1 $ minimum keeper
Nt1 ms ck sh vss nmos_lvt l=21n nfin=1 $ minimum pass gate
Nt2 ms ckn sh vdd pmos_lvt l=21n nfin=1 $ minimum pass gate
Np7 qn sh vdd vdd pmos_lvt l=21n nfin=1 $ drives d, keeper, output and the next clock
Np8 qn rstb vdd vdd pmos_lvt l=21n nfin=1 $ clear forces qn high
Nn7 qn sh s6 vss nmos_lvt l=21n nfin=1 $ minimum
Nn8 s6 rstb vss vss nmos_lvt l=21n nfin=1 $ minimum
Np9 s7 qn vdd vdd pmos_lvt l=21n nfin=1 $ minimum keeper
Np10 sh ck s7 vdd pmos_lvt l=21n nfin=1 $ minimum keeper
Nn10 sh ckn s8 vss nmos_lvt l=21n nfin=1 $ minimum keeper
Nn9 s8 qn vss vss nmos_lvt l=21n nfin=1 $ minimum keeper
Nqn q qn vss vss nmos_lvt l=21n nfin=1 $ into the logic input and its wire
Nqp q qn vdd vdd pmos_lvt l=21n nfin=1 $ into the logic input and its wire
Cw_ckn ckn vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_m4 m4 vss {cwire}
Cw_m5 m5 vss {cwire}
Cw_mh mh vss {cwire}
Cw_ms ms vss {cwire}
Cw_sh sh vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_s7 s7 vss {cwire}
Cw_s8 s8 vss {cwire}
.ends fcnt_dff

* sample gate on the falling ck2 edge, so enable changes while ck2 is low
Nin ckb ck2 vss vss nmos_lvt l=21n nfin=2 $ FO4 into three flip-flop clocks and the clock gate
Nip ckb ck2 vdd vdd pmos_lvt l=21n nfin=2 $ FO4 into three flip-flop clocks and the clock gate
Xsync1 gate ckb vss vdd gate1 gate1n vdd vss fcnt_dff
Xsync2 gate1 ckb vss vdd gate2 gate2n vdd vss fcnt_dff
Xsync3 gate2 ckb vss vdd gate3 gate3n vdd vss fcnt_dff

* clear for one ck2 cycle after the gate opens: clear = gate2 and not gate3
Ncn1 clearb gate2 sc vss nmos_lvt l=21n nfin=2 $ stack into eleven clear inputs
Ncn2 sc gate3n vss vss nmos_lvt l=21n nfin=2 $ stack into eleven clear inputs
Ncp1 clearb gate2 vdd vdd pmos_lvt l=21n nfin=2 $ drives eleven clear inputs
Ncp2 clearb gate3n vdd vdd pmos_lvt l=21n nfin=2 $ drives eleven clear inputs
Nrn clear clearb vss vss nmos_lvt l=21n nfin=3 $ drives eleven clear inputs
Nrp clear clearb vdd vdd pmos_lvt l=21n nfin=3 $ drives eleven clear inputs

* count clock = ck2 while gate3 is high
Ngn1 gck ckb vss vss nmos_lvt l=21n nfin=1 $ minimum
Ngn2 gck gate3n vss vss nmos_lvt l=21n nfin=1 $ minimum
Ngp1 sg ckb vdd vdd pmos_lvt l=21n nfin=2 $ series pair for the rising count edge
Ngp2 gck gate3n sg vdd pmos_lvt l=21n nfin=2 $ series pair for the rising count edge

* ripple counter, each bit toggles when the one below falls
Xbit0 bit0n gck clear clearb count0 bit0n vdd vss fcnt_dff
Xbit1 bit1n bit0n clear clearb count1 bit1n vdd vss fcnt_dff
Xbit2 bit2n bit1n clear clearb count2 bit2n vdd vss fcnt_dff
Xbit3 bit3n bit2n clear clearb count3 bit3n vdd vss fcnt_dff
Xbit4 bit4n bit3n clear clearb count4 bit4n vdd vss fcnt_dff
Xbit5 bit5n bit4n clear clearb count5 bit5n vdd vss fcnt_dff
Xbit6 bit6n bit5n clear clearb count6 bit6n vdd vss fcnt_dff
Xbit7 bit7n bit6n clear clearb count7 bit7n vdd vss fcnt_dff
Xbit8 bit8n bit7n clear clearb count8 bit8n vdd vss fcnt_dff
Xbit9 bit9n bit8n clear clearb count9 bit9n vdd vss fcnt_dff
Xbit10 bit10n bit9n clear clearb count10 bit10n vdd vss fcnt_dff

Cw_ckb ckb vss {cwire}
Cw_gate1 gate1 vss {cwire}
Cw_gate1n gate1n vss {cwire}
Cw_gate2 gate2 vss {cwire}
Cw_gate2n gate2n vss {cwire}
Cw_gate3 gate3 vss {cwire}
Cw_gate3n gate3n vss {cwire}
Cw_sc sc vss {cwire}
Cw_clearb clearb vss {cwire}
Cw_clear clear vss {cwire}
Cw_sg sg vss {cwire}
Cw_gck gck vss {cwire}
Cw_bit0n bit0n vss {cwire}
Cw_bit1n bit1n vss {cwire}
Cw_bit2n bit2n vss {cwire}
Cw_bit3n bit3n vss {cwire}
Cw_bit4n bit4n vss {cwire}
Cw_bit5n bit5n vss {cwire}
Cw_bit6n bit6n vss {cwire}
Cw_bit7n bit7n vss {cwire}
Cw_bit8n bit8n vss {cwire}
Cw_bit9n bit9n vss {cwire}
Cw_bit10n bit10n vss {cwire}

.ends freq_counter
