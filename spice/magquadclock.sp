* magquadclock top level

.subckt magquadclock ref en vsel1 vsel0 icp4 icp3 icp2 icp1 icp0 band3 band2 band1 band0
+ nsel1 nsel0 gate
+ trim_i7 trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_q7 trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ trim_ib7 trim_ib6 trim_ib5 trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0
+ trim_qb7 trim_qb6 trim_qb5 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0
+ sel1 sel0 chop det_rst
+ fb vctrl count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 dout
+ clk_i clk_q clk_ib clk_qb vdd vss

* phase detector and pump
Xpfd ref fb en up upb dn dnb vdd vss pfd
Xpump up upb dn dnb vctrl icp4 icp3 icp2 icp1 icp0 vdd vss charge_pump
Xfilter vctrl vc1 vss loop_filter
Xpreset vctrl vc1 vsel1 vsel0 vdd vss vctrl_preset

* oscillator
Xbias vctrl vbp vbn vbp_fixed vbn_fixed vdd vss vco_bias
Xvco vbp vbn vbp_fixed vbn_fixed band3 band2 band1 band0 p1 n1 p2 n2 p3 n3 vdd vss vco
Xbuf1 p1 n1 ckp ckn vdd vss vco_buffer
Xbuf2 p2 n2 ckfb ckfb_dummy vdd vss vco_buffer
Xbuf3 p3 n3 ck3p ck3n vdd vss vco_buffer

* feedback path and counter
Xfbdiv ckfb nsel1 nsel0 fb ck2 vdd vss feedback_divider
Xcount ck2 gate count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd vss freq_counter

* quadrature divider and phase buffers
Xshil ckp ckn i q ib qb vdd vss shil_divider
Xbuf_i i trim_i7 trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 clk_i vdd vss phase_buffer
Xbuf_q q trim_q7 trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 clk_q vdd vss phase_buffer
Xbuf_ib ib trim_ib7 trim_ib6 trim_ib5 trim_ib4 trim_ib3 trim_ib2 trim_ib1 trim_ib0 clk_ib vdd vss phase_buffer
Xbuf_qb qb trim_qb7 trim_qb6 trim_qb5 trim_qb4 trim_qb3 trim_qb2 trim_qb1 trim_qb0 clk_qb vdd vss phase_buffer

* quadrature detector, clocked by the reference
Xdet clk_i clk_q clk_ib clk_qb sel1 sel0 chop ref det_rst dout vdd vss quad_detector

* dummy loads
* Buffers 2 and 3 carry gate loads equal to the SHIL divider's clock input (4 + 4 fins), so all three
* ring stages see one load. Drains and sources sit on the rails, because a dummy inverter with a
* floating output made ngspice abort at ff_m40c.
Nload_fb_n vss ckfb_dummy vss vss nmos_lvt l=21n nfin=4
Nload_fb_p vdd ckfb_dummy vdd vdd pmos_lvt l=21n nfin=4
Nload_3p_n vss ck3p vss vss nmos_lvt l=21n nfin=4
Nload_3p_p vdd ck3p vdd vdd pmos_lvt l=21n nfin=4
Nload_3n_n vss ck3n vss vss nmos_lvt l=21n nfin=4
Nload_3n_p vdd ck3n vdd vdd pmos_lvt l=21n nfin=4

* wire loads between blocks
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vc1 vc1 vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp_fixed vbp_fixed vss {cwire}
Cw_vbn_fixed vbn_fixed vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_ckn ckn vss {cwire}
Cw_ckfb ckfb vss {cwire}
Cw_ckfb_dummy ckfb_dummy vss {cwire}
Cw_ck3p ck3p vss {cwire}
Cw_ck3n ck3n vss {cwire}
Cw_ck2 ck2 vss {cwire}
Cw_i i vss {cwire}
Cw_q q vss {cwire}
Cw_ib ib vss {cwire}
Cw_qb qb vss {cwire}
.ends magquadclock
