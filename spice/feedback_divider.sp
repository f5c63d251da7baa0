* feedback divider

.subckt feedback_divider ck nsel1 nsel0 fb ck2 vdd vss

* TSPC flip-flop, rising edge, output qb is the inverse of d
.subckt fbdiv_tspc d clk qb vdd vss
Np1 s1 d vdd vdd pmos_lvt l=21n nfin=2 $ two in series charge x within half a 7 GHz cycle at ss
Np2 x clk s1 vdd pmos_lvt l=21n nfin=2 $ two in series charge x within half a 7 GHz cycle at ss
Nn1 x d vss vss nmos_lvt l=21n nfin=1 $ single device discharges x early
Np3 y clk vdd vdd pmos_lvt l=21n nfin=1 $ precharge has the whole low phase
Nn2 y x s2 vss nmos_lvt l=21n nfin=2 $ stacked evaluate must beat the precharge timing
Nn3 s2 clk vss vss nmos_lvt l=21n nfin=2 $ stacked evaluate must beat the precharge timing
Np4 qb y vdd vdd pmos_lvt l=21n nfin=2 $ drives the output and the next stage
Nn4 qb clk s3 vss nmos_lvt l=21n nfin=2 $ stacked pull-down matched to Np4
Nn5 s3 y vss vss nmos_lvt l=21n nfin=2 $ stacked pull-down matched to Np4
Cw_s1 s1 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
.ends fbdiv_tspc

* slow TSPC flip-flop for the ck2 counter, up to 3.5 GHz
.subckt fbdiv_tspc_small d clk qb vdd vss
Np1 s1 d vdd vdd pmos_lvt l=21n nfin=1 $ minimum, half a ck2 cycle is at least 140 ps
Np2 x clk s1 vdd pmos_lvt l=21n nfin=1 $ minimum, light load on ck2
Nn1 x d vss vss nmos_lvt l=21n nfin=1 $ minimum
Np3 y clk vdd vdd pmos_lvt l=21n nfin=1 $ minimum, light load on ck2
Nn2 y x s2 vss nmos_lvt l=21n nfin=1 $ minimum
Nn3 s2 clk vss vss nmos_lvt l=21n nfin=1 $ minimum, light load on ck2
Np4 qb y vdd vdd pmos_lvt l=21n nfin=1 $ minimum, drives one inverter and one gate
Nn4 qb clk s3 vss nmos_lvt l=21n nfin=1 $ minimum, light load on ck2
Nn5 s3 y vss vss nmos_lvt l=21n nfin=1 $ minimum
Cw_s1 s1 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
.ends fbdiv_tspc_small

.subckt fbdiv_inv a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=1 $ minimum
Np y a vdd vdd pmos_lvt l=21n nfin=1 $ minimum
.ends fbdiv_inv

* divide by 2
Xhalf half ck half vdd vss fbdiv_tspc

* ck2 driver
Nbn1 halfb half vss vss nmos_lvt l=21n nfin=1 $ small load on the dynamic output node
Nbp1 halfb half vdd vdd pmos_lvt l=21n nfin=1 $ small load on the dynamic output node
Nbn2 ck2 halfb vss vss nmos_lvt l=21n nfin=4 $ FO4 into six counter clocks and the frequency counter
Nbp2 ck2 halfb vdd vdd pmos_lvt l=21n nfin=4 $ FO4 into six counter clocks and the frequency counter
Cw_half half vss {cwire}
Cw_halfb halfb vss {cwire}

* ratio select: e4 for 18 and 20, e3 for 16 and 18
Xsel1 nsel1 e3 vdd vss fbdiv_inv
Nen1 e4b nsel1 vss vss nmos_lvt l=21n nfin=1 $ static level
Nen2 e4b nsel0 vss vss nmos_lvt l=21n nfin=1 $ static level
Nep1 e4m nsel1 vdd vdd pmos_lvt l=21n nfin=1 $ static level
Nep2 e4b nsel0 e4m vdd pmos_lvt l=21n nfin=1 $ static level
Xsel2 e4b e4 vdd vss fbdiv_inv
Cw_e3 e3 vss {cwire}
Cw_e4 e4 vss {cwire}
Cw_e4b e4b vss {cwire}
Cw_e4m e4m vss {cwire}

* Johnson counter on ck2, 8, 9 or 10 states
X0 d0 ck2 qb0 vdd vss fbdiv_tspc_small
X1 q0 ck2 qb1 vdd vss fbdiv_tspc_small
X2 d2 ck2 qb2 vdd vss fbdiv_tspc_small
X3 q2 ck2 qb3 vdd vss fbdiv_tspc_small
X4 q3 ck2 qb4 vdd vss fbdiv_tspc_small
Xq0 qb0 q0 vdd vss fbdiv_inv
Xq1 qb1 q1 vdd vss fbdiv_inv
Xq2 qb2 q2 vdd vss fbdiv_inv
Xq3 qb3 q3 vdd vss fbdiv_inv
Xq4 qb4 q4 vdd vss fbdiv_inv

* feedback d0 = not (q4 e4 + q3 e3)
Na1 d0 q4 sa1 vss nmos_lvt l=21n nfin=1 $ minimum, a whole ck2 cycle to settle
Na2 sa1 e4 vss vss nmos_lvt l=21n nfin=1 $ minimum
Na3 d0 q3 sa2 vss nmos_lvt l=21n nfin=1 $ minimum
Na4 sa2 e3 vss vss nmos_lvt l=21n nfin=1 $ minimum
Na5 sa3 q4 vdd vdd pmos_lvt l=21n nfin=1 $ minimum
Na6 sa3 e4 vdd vdd pmos_lvt l=21n nfin=1 $ minimum
Na7 d0 q3 sa3 vdd pmos_lvt l=21n nfin=1 $ minimum
Na8 d0 e3 sa3 vdd pmos_lvt l=21n nfin=1 $ minimum

* Stage 2 takes d2 = q1 (q0 + q2) in place of q1. This breaks every
* parasitic loop of the Johnson ring, so it starts from any state.
Nc1 d2 qb0 sc1 vss nmos_lvt l=21n nfin=1 $ minimum
Nc2 sc1 qb2 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nc3 d2 qb1 vss vss nmos_lvt l=21n nfin=1 $ minimum
Nc4 sc2 qb0 vdd vdd pmos_lvt l=21n nfin=1 $ minimum
Nc5 sc2 qb2 vdd vdd pmos_lvt l=21n nfin=1 $ minimum
Nc6 d2 qb1 sc2 vdd pmos_lvt l=21n nfin=1 $ minimum

* retime on ck2 and drive fb
Xretime q0 ck2 fbb vdd vss fbdiv_tspc_small
Non fb fbb vss vss nmos_lvt l=21n nfin=2 $ drives the PFD input and its wire
Nop fb fbb vdd vdd pmos_lvt l=21n nfin=2 $ drives the PFD input and its wire

Cw_d0 d0 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_qb0 qb0 vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_qb3 qb3 vss {cwire}
Cw_qb4 qb4 vss {cwire}
Cw_sa1 sa1 vss {cwire}
Cw_sa2 sa2 vss {cwire}
Cw_sa3 sa3 vss {cwire}
Cw_sc1 sc1 vss {cwire}
Cw_sc2 sc2 vss {cwire}
Cw_fbb fbb vss {cwire}

.ends feedback_divider
