* Quadrature-error detector

.subckt quad_detector i q ib qb sel1 sel0 chop clk rst dout vdd vss

* Phase toggles
* Each phase toggles a master-slave flip-flop on its rising edge, so the XOR
* of two toggle outputs is high for exactly their rising-edge spacing and
* duty-cycle error does not enter. The slave is a cross-coupled pair written
* from both sides, so the rising output always leads the falling one by the
* same amount and the true and complement outputs have the same timing. That
* lets the qb-i XOR take the i toggle inverted without a systematic error.
* The master resets through a NAND, so releasing rst while the phase is high
* does not flip the output. The delay mismatch of a toggle adds directly to
* the two spacings its XORs read, so the devices that time the rising phase
* edge are sized from a scan of each device's threshold at one sigma. Most of
* the error came from the first clock inverter, whose threshold is compared
* with a phase edge of about 20 mV/ps, so it is skewed to a large NMOS that
* sets the trip point on the rising edge. The master input and the other
* logic stay at one or two fins.

* i toggle
Nn_ck1_i ckb_i i vss vss nmos_lvt l=21n nfin=32 $ trip point on the rising phase, 0.17 ps a sigma with 8 fins, 0.09 ps with 32
Np_ck1_i ckb_i i vdd vdd pmos_lvt l=21n nfin=8 $ times only the falling phase, kept small for the phase's load
Nn_ck2_i ckd_i ckb_i vss vss nmos_lvt l=21n nfin=16
Np_ck2_i ckd_i ckb_i vdd vdd pmos_lvt l=21n nfin=32 $ raises ckd into 96 fins of slave write
Nn_ck3_i cke_i ckd_i vss vss nmos_lvt l=21n nfin=2
Np_ck3_i cke_i ckd_i vdd vdd pmos_lvt l=21n nfin=2
Nn_rb_i rstb_i rst vss vss nmos_lvt l=21n nfin=2
Np_rb_i rstb_i rst vdd vdd pmos_lvt l=21n nfin=2
Nn_dm_i m_i cke_i d_i vss nmos_lvt l=21n nfin=1 $ master input, opens as the slave write closes
Np_dm_i m_i ckd_i d_i vdd pmos_lvt l=21n nfin=1
Np_ma_i mb_i m_i vdd vdd pmos_lvt l=21n nfin=8 $ mb and mf drive 48-fin write gates and must settle between release and the next edge
Np_mb_i mb_i rstb_i vdd vdd pmos_lvt l=21n nfin=8
Nn_ma_i mb_i m_i ms_i vss nmos_lvt l=21n nfin=8
Nn_mb_i ms_i rstb_i vss vss nmos_lvt l=21n nfin=8
Nn_mf_i mf_i mb_i vss vss nmos_lvt l=21n nfin=8
Np_mf_i mf_i mb_i vdd vdd pmos_lvt l=21n nfin=8
Nn_km_i m_i ckd_i mf_i vss nmos_lvt l=21n nfin=1
Np_km_i m_i cke_i mf_i vdd pmos_lvt l=21n nfin=1
Nn_wx_i x_i ckd_i wx_i vss nmos_lvt l=21n nfin=48 $ slave write against the 16-fin latch pull-up, 0.09 ps a sigma at 24 fins, 0.02 ps at 48
Nn_vx_i wx_i mf_i vss vss nmos_lvt l=21n nfin=48 $ as wx, so the whole stack doubles its drive
Nn_wy_i y_i ckd_i wy_i vss nmos_lvt l=21n nfin=48
Nn_vy_i wy_i mb_i vss vss nmos_lvt l=21n nfin=48
Np_lx_i x_i y_i vdd vdd pmos_lvt l=21n nfin=16
Nn_lx_i x_i y_i vss vss nmos_lvt l=21n nfin=8
Np_ly_i y_i x_i vdd vdd pmos_lvt l=21n nfin=16
Nn_ly_i y_i x_i vss vss nmos_lvt l=21n nfin=8
Nn_ry_i y_i rst vss vss nmos_lvt l=21n nfin=8 $ reset to 0
Nn_rx_i x_i vss vss vss nmos_lvt l=21n nfin=8 $ dummy, matches the reset drain
Nn_t_i t_i x_i vss vss nmos_lvt l=21n nfin=32 $ true output into two 16-fin XOR gate pairs, 0.06 ps a sigma with 16 fins
Np_t_i t_i x_i vdd vdd pmos_lvt l=21n nfin=32
Nn_tb_i tb_i y_i vss vss nmos_lvt l=21n nfin=32 $ complement, as t
Np_tb_i tb_i y_i vdd vdd pmos_lvt l=21n nfin=32
Nn_s_i s_i x_i vss vss nmos_lvt l=21n nfin=2 $ state for the release chain
Np_s_i s_i x_i vdd vdd pmos_lvt l=21n nfin=2
Nn_d_i d_i y_i vss vss nmos_lvt l=21n nfin=2 $ toggle feedback, loads y as s loads x
Np_d_i d_i y_i vdd vdd pmos_lvt l=21n nfin=2

* q toggle
Nn_ck1_q ckb_q q vss vss nmos_lvt l=21n nfin=32 $ trip point on the rising phase, 0.17 ps a sigma with 8 fins, 0.09 ps with 32
Np_ck1_q ckb_q q vdd vdd pmos_lvt l=21n nfin=8 $ times only the falling phase, kept small for the phase's load
Nn_ck2_q ckd_q ckb_q vss vss nmos_lvt l=21n nfin=16
Np_ck2_q ckd_q ckb_q vdd vdd pmos_lvt l=21n nfin=32 $ raises ckd into 96 fins of slave write
Nn_ck3_q cke_q ckd_q vss vss nmos_lvt l=21n nfin=2
Np_ck3_q cke_q ckd_q vdd vdd pmos_lvt l=21n nfin=2
Nn_rb_q rstb_q rst_q vss vss nmos_lvt l=21n nfin=2
Np_rb_q rstb_q rst_q vdd vdd pmos_lvt l=21n nfin=2
Nn_dm_q m_q cke_q d_q vss nmos_lvt l=21n nfin=1 $ master input, opens as the slave write closes
Np_dm_q m_q ckd_q d_q vdd pmos_lvt l=21n nfin=1
Np_ma_q mb_q m_q vdd vdd pmos_lvt l=21n nfin=8 $ mb and mf drive 48-fin write gates and must settle between release and the next edge
Np_mb_q mb_q rstb_q vdd vdd pmos_lvt l=21n nfin=8
Nn_ma_q mb_q m_q ms_q vss nmos_lvt l=21n nfin=8
Nn_mb_q ms_q rstb_q vss vss nmos_lvt l=21n nfin=8
Nn_mf_q mf_q mb_q vss vss nmos_lvt l=21n nfin=8
Np_mf_q mf_q mb_q vdd vdd pmos_lvt l=21n nfin=8
Nn_km_q m_q ckd_q mf_q vss nmos_lvt l=21n nfin=1
Np_km_q m_q cke_q mf_q vdd pmos_lvt l=21n nfin=1
Nn_wx_q x_q ckd_q wx_q vss nmos_lvt l=21n nfin=48 $ slave write against the 16-fin latch pull-up, 0.09 ps a sigma at 24 fins, 0.02 ps at 48
Nn_vx_q wx_q mf_q vss vss nmos_lvt l=21n nfin=48 $ as wx, so the whole stack doubles its drive
Nn_wy_q y_q ckd_q wy_q vss nmos_lvt l=21n nfin=48
Nn_vy_q wy_q mb_q vss vss nmos_lvt l=21n nfin=48
Np_lx_q x_q y_q vdd vdd pmos_lvt l=21n nfin=16
Nn_lx_q x_q y_q vss vss nmos_lvt l=21n nfin=8
Np_ly_q y_q x_q vdd vdd pmos_lvt l=21n nfin=16
Nn_ly_q y_q x_q vss vss nmos_lvt l=21n nfin=8
Nn_ry_q y_q rst_q vss vss nmos_lvt l=21n nfin=8 $ reset to 0
Nn_rx_q x_q vss vss vss nmos_lvt l=21n nfin=8 $ dummy, matches the reset drain
Nn_t_q t_q x_q vss vss nmos_lvt l=21n nfin=32 $ true output into two 16-fin XOR gate pairs, 0.06 ps a sigma with 16 fins
Np_t_q t_q x_q vdd vdd pmos_lvt l=21n nfin=32
Nn_tb_q tb_q y_q vss vss nmos_lvt l=21n nfin=32 $ complement, as t
Np_tb_q tb_q y_q vdd vdd pmos_lvt l=21n nfin=32
Nn_s_q s_q x_q vss vss nmos_lvt l=21n nfin=2 $ state for the release chain
Np_s_q s_q x_q vdd vdd pmos_lvt l=21n nfin=2
Nn_d_q d_q y_q vss vss nmos_lvt l=21n nfin=2 $ toggle feedback, loads y as s loads x
Np_d_q d_q y_q vdd vdd pmos_lvt l=21n nfin=2

* ib toggle
Nn_ck1_ib ckb_ib ib vss vss nmos_lvt l=21n nfin=32 $ trip point on the rising phase, 0.17 ps a sigma with 8 fins, 0.09 ps with 32
Np_ck1_ib ckb_ib ib vdd vdd pmos_lvt l=21n nfin=8 $ times only the falling phase, kept small for the phase's load
Nn_ck2_ib ckd_ib ckb_ib vss vss nmos_lvt l=21n nfin=16
Np_ck2_ib ckd_ib ckb_ib vdd vdd pmos_lvt l=21n nfin=32 $ raises ckd into 96 fins of slave write
Nn_ck3_ib cke_ib ckd_ib vss vss nmos_lvt l=21n nfin=2
Np_ck3_ib cke_ib ckd_ib vdd vdd pmos_lvt l=21n nfin=2
Nn_rb_ib rstb_ib rst_ib vss vss nmos_lvt l=21n nfin=2
Np_rb_ib rstb_ib rst_ib vdd vdd pmos_lvt l=21n nfin=2
Nn_dm_ib m_ib cke_ib d_ib vss nmos_lvt l=21n nfin=1 $ master input, opens as the slave write closes
Np_dm_ib m_ib ckd_ib d_ib vdd pmos_lvt l=21n nfin=1
Np_ma_ib mb_ib m_ib vdd vdd pmos_lvt l=21n nfin=8 $ mb and mf drive 48-fin write gates and must settle between release and the next edge
Np_mb_ib mb_ib rstb_ib vdd vdd pmos_lvt l=21n nfin=8
Nn_ma_ib mb_ib m_ib ms_ib vss nmos_lvt l=21n nfin=8
Nn_mb_ib ms_ib rstb_ib vss vss nmos_lvt l=21n nfin=8
Nn_mf_ib mf_ib mb_ib vss vss nmos_lvt l=21n nfin=8
Np_mf_ib mf_ib mb_ib vdd vdd pmos_lvt l=21n nfin=8
Nn_km_ib m_ib ckd_ib mf_ib vss nmos_lvt l=21n nfin=1
Np_km_ib m_ib cke_ib mf_ib vdd pmos_lvt l=21n nfin=1
Nn_wx_ib x_ib ckd_ib wx_ib vss nmos_lvt l=21n nfin=48 $ slave write against the 16-fin latch pull-up, 0.09 ps a sigma at 24 fins, 0.02 ps at 48
Nn_vx_ib wx_ib mf_ib vss vss nmos_lvt l=21n nfin=48 $ as wx, so the whole stack doubles its drive
Nn_wy_ib y_ib ckd_ib wy_ib vss nmos_lvt l=21n nfin=48
Nn_vy_ib wy_ib mb_ib vss vss nmos_lvt l=21n nfin=48
Np_lx_ib x_ib y_ib vdd vdd pmos_lvt l=21n nfin=16
Nn_lx_ib x_ib y_ib vss vss nmos_lvt l=21n nfin=8
Np_ly_ib y_ib x_ib vdd vdd pmos_lvt l=21n nfin=16
Nn_ly_ib y_ib x_ib vss vss nmos_lvt l=21n nfin=8
Nn_ry_ib y_ib rst_ib vss vss nmos_lvt l=21n nfin=8 $ reset to 0
Nn_rx_ib x_ib vss vss vss nmos_lvt l=21n nfin=8 $ dummy, matches the reset drain
Nn_t_ib t_ib x_ib vss vss nmos_lvt l=21n nfin=32 $ true output into two 16-fin XOR gate pairs, 0.06 ps a sigma with 16 fins
Np_t_ib t_ib x_ib vdd vdd pmos_lvt l=21n nfin=32
Nn_tb_ib tb_ib y_ib vss vss nmos_lvt l=21n nfin=32 $ complement, as t
Np_tb_ib tb_ib y_ib vdd vdd pmos_lvt l=21n nfin=32
Nn_s_ib s_ib x_ib vss vss nmos_lvt l=21n nfin=2 $ state for the release chain
Np_s_ib s_ib x_ib vdd vdd pmos_lvt l=21n nfin=2
Nn_d_ib d_ib y_ib vss vss nmos_lvt l=21n nfin=2 $ toggle feedback, loads y as s loads x
Np_d_ib d_ib y_ib vdd vdd pmos_lvt l=21n nfin=2

* qb toggle
Nn_ck1_qb ckb_qb qb vss vss nmos_lvt l=21n nfin=32 $ trip point on the rising phase, 0.17 ps a sigma with 8 fins, 0.09 ps with 32
Np_ck1_qb ckb_qb qb vdd vdd pmos_lvt l=21n nfin=8 $ times only the falling phase, kept small for the phase's load
Nn_ck2_qb ckd_qb ckb_qb vss vss nmos_lvt l=21n nfin=16
Np_ck2_qb ckd_qb ckb_qb vdd vdd pmos_lvt l=21n nfin=32 $ raises ckd into 96 fins of slave write
Nn_ck3_qb cke_qb ckd_qb vss vss nmos_lvt l=21n nfin=2
Np_ck3_qb cke_qb ckd_qb vdd vdd pmos_lvt l=21n nfin=2
Nn_rb_qb rstb_qb rst_qb vss vss nmos_lvt l=21n nfin=2
Np_rb_qb rstb_qb rst_qb vdd vdd pmos_lvt l=21n nfin=2
Nn_dm_qb m_qb cke_qb d_qb vss nmos_lvt l=21n nfin=1 $ master input, opens as the slave write closes
Np_dm_qb m_qb ckd_qb d_qb vdd pmos_lvt l=21n nfin=1
Np_ma_qb mb_qb m_qb vdd vdd pmos_lvt l=21n nfin=8 $ mb and mf drive 48-fin write gates and must settle between release and the next edge
Np_mb_qb mb_qb rstb_qb vdd vdd pmos_lvt l=21n nfin=8
Nn_ma_qb mb_qb m_qb ms_qb vss nmos_lvt l=21n nfin=8
Nn_mb_qb ms_qb rstb_qb vss vss nmos_lvt l=21n nfin=8
Nn_mf_qb mf_qb mb_qb vss vss nmos_lvt l=21n nfin=8
Np_mf_qb mf_qb mb_qb vdd vdd pmos_lvt l=21n nfin=8
Nn_km_qb m_qb ckd_qb mf_qb vss nmos_lvt l=21n nfin=1
Np_km_qb m_qb cke_qb mf_qb vdd pmos_lvt l=21n nfin=1
Nn_wx_qb x_qb ckd_qb wx_qb vss nmos_lvt l=21n nfin=48 $ slave write against the 16-fin latch pull-up, 0.09 ps a sigma at 24 fins, 0.02 ps at 48
Nn_vx_qb wx_qb mf_qb vss vss nmos_lvt l=21n nfin=48 $ as wx, so the whole stack doubles its drive
Nn_wy_qb y_qb ckd_qb wy_qb vss nmos_lvt l=21n nfin=48
Nn_vy_qb wy_qb mb_qb vss vss nmos_lvt l=21n nfin=48
Np_lx_qb x_qb y_qb vdd vdd pmos_lvt l=21n nfin=16
Nn_lx_qb x_qb y_qb vss vss nmos_lvt l=21n nfin=8
Np_ly_qb y_qb x_qb vdd vdd pmos_lvt l=21n nfin=16
Nn_ly_qb y_qb x_qb vss vss nmos_lvt l=21n nfin=8
Nn_ry_qb y_qb rst_qb vss vss nmos_lvt l=21n nfin=8 $ reset to 0
Nn_rx_qb x_qb vss vss vss nmos_lvt l=21n nfin=8 $ dummy, matches the reset drain
Nn_t_qb t_qb x_qb vss vss nmos_lvt l=21n nfin=32 $ true output into two 16-fin XOR gate pairs, 0.06 ps a sigma with 16 fins
Np_t_qb t_qb x_qb vdd vdd pmos_lvt l=21n nfin=32
Nn_tb_qb tb_qb y_qb vss vss nmos_lvt l=21n nfin=32 $ complement, as t
Np_tb_qb tb_qb y_qb vdd vdd pmos_lvt l=21n nfin=32
Nn_s_qb s_qb x_qb vss vss nmos_lvt l=21n nfin=2 $ state for the release chain
Np_s_qb s_qb x_qb vdd vdd pmos_lvt l=21n nfin=2
Nn_d_qb d_qb y_qb vss vss nmos_lvt l=21n nfin=2 $ toggle feedback, loads y as s loads x
Np_d_qb d_qb y_qb vdd vdd pmos_lvt l=21n nfin=2

* Release chain
* Each SR latch holds the next toggle in reset until the previous phase has
* toggled once after rst falls. The toggles then always start in the order
* i, q, ib, qb, whatever the phase at release, and a toggle that powered up
* in the wrong state is cleared by rst. The chain has 2 fins because the
* release must reach the next master within one spacing (45 ps to spare at
* ss_125c).
Np_eq1 eqs_q rst vdd vdd pmos_lvt l=21n nfin=2 $ en_q = nor(rst, rst_q)
Np_eq2 en_q rst_q eqs_q vdd pmos_lvt l=21n nfin=2
Nn_eq1 en_q rst vss vss nmos_lvt l=21n nfin=2
Nn_eq2 en_q rst_q vss vss nmos_lvt l=21n nfin=2
Np_rq1 rqs_q s_i vdd vdd pmos_lvt l=21n nfin=2 $ rst_q = nor(s_i, en_q)
Np_rq2 rst_q en_q rqs_q vdd pmos_lvt l=21n nfin=2
Nn_rq1 rst_q s_i vss vss nmos_lvt l=21n nfin=2
Nn_rq2 rst_q en_q vss vss nmos_lvt l=21n nfin=2

Np_eib1 eqs_ib rst vdd vdd pmos_lvt l=21n nfin=2
Np_eib2 en_ib rst_ib eqs_ib vdd pmos_lvt l=21n nfin=2
Nn_eib1 en_ib rst vss vss nmos_lvt l=21n nfin=2
Nn_eib2 en_ib rst_ib vss vss nmos_lvt l=21n nfin=2
Np_rib1 rqs_ib s_q vdd vdd pmos_lvt l=21n nfin=2
Np_rib2 rst_ib en_ib rqs_ib vdd pmos_lvt l=21n nfin=2
Nn_rib1 rst_ib s_q vss vss nmos_lvt l=21n nfin=2
Nn_rib2 rst_ib en_ib vss vss nmos_lvt l=21n nfin=2

Np_eqb1 eqs_qb rst vdd vdd pmos_lvt l=21n nfin=2
Np_eqb2 en_qb rst_qb eqs_qb vdd pmos_lvt l=21n nfin=2
Nn_eqb1 en_qb rst vss vss nmos_lvt l=21n nfin=2
Nn_eqb2 en_qb rst_qb vss vss nmos_lvt l=21n nfin=2
Np_rqb1 rqs_qb s_ib vdd vdd pmos_lvt l=21n nfin=2
Np_rqb2 rst_qb en_qb rqs_qb vdd pmos_lvt l=21n nfin=2
Nn_rqb1 rst_qb s_ib vss vss nmos_lvt l=21n nfin=2
Nn_rqb2 rst_qb en_qb vss vss nmos_lvt l=21n nfin=2

Np_ee1 eqs_run rst vdd vdd pmos_lvt l=21n nfin=2 $ run: all four toggles started, loads s_qb like the others
Np_ee2 run hold eqs_run vdd pmos_lvt l=21n nfin=2
Nn_ee1 run rst vss vss nmos_lvt l=21n nfin=2
Nn_ee2 run hold vss vss nmos_lvt l=21n nfin=2
Np_re1 rqs_run s_qb vdd vdd pmos_lvt l=21n nfin=2
Np_re2 hold run rqs_run vdd pmos_lvt l=21n nfin=2
Nn_re1 hold s_qb vss vss nmos_lvt l=21n nfin=2
Nn_re2 hold run vss vss nmos_lvt l=21n nfin=2

* Spacing XORs
* Static XOR on true and complement inputs, one per adjacent pair. The qb-i
* gate takes the i toggle with its outputs swapped, because the four toggle
* XORs always have even parity and qb-i would otherwise read 400 ps minus its
* spacing. Every toggle output drives one rail-side and one output-side gate
* pair, and averaged over a rise and a fall of the toggles every gate sees the
* same delay terms. The XORs have 16 fins to drive two 16-fin multiplexer
* inputs with the edges that 4-fin XORs gave into 4-fin inputs, and their
* share of each spacing fell from 0.16 to 0.07 ps sigma.
Np_x0a u0a tb_i vdd vdd pmos_lvt l=21n nfin=16 $ i-q
Np_x0b x0 t_q u0a vdd pmos_lvt l=21n nfin=16
Np_x0c u0c t_i vdd vdd pmos_lvt l=21n nfin=16
Np_x0d x0 tb_q u0c vdd pmos_lvt l=21n nfin=16
Nn_x0a x0 t_i d0a vss nmos_lvt l=21n nfin=16
Nn_x0b d0a t_q vss vss nmos_lvt l=21n nfin=16
Nn_x0c x0 tb_i d0c vss nmos_lvt l=21n nfin=16
Nn_x0d d0c tb_q vss vss nmos_lvt l=21n nfin=16

Np_x1a u1a tb_q vdd vdd pmos_lvt l=21n nfin=16 $ q-ib
Np_x1b x1 t_ib u1a vdd pmos_lvt l=21n nfin=16
Np_x1c u1c t_q vdd vdd pmos_lvt l=21n nfin=16
Np_x1d x1 tb_ib u1c vdd pmos_lvt l=21n nfin=16
Nn_x1a x1 t_q d1a vss nmos_lvt l=21n nfin=16
Nn_x1b d1a t_ib vss vss nmos_lvt l=21n nfin=16
Nn_x1c x1 tb_q d1c vss nmos_lvt l=21n nfin=16
Nn_x1d d1c tb_ib vss vss nmos_lvt l=21n nfin=16

Np_x2a u2a tb_ib vdd vdd pmos_lvt l=21n nfin=16 $ ib-qb
Np_x2b x2 t_qb u2a vdd pmos_lvt l=21n nfin=16
Np_x2c u2c t_ib vdd vdd pmos_lvt l=21n nfin=16
Np_x2d x2 tb_qb u2c vdd pmos_lvt l=21n nfin=16
Nn_x2a x2 t_ib d2a vss nmos_lvt l=21n nfin=16
Nn_x2b d2a t_qb vss vss nmos_lvt l=21n nfin=16
Nn_x2c x2 tb_ib d2c vss nmos_lvt l=21n nfin=16
Nn_x2d d2c tb_qb vss vss nmos_lvt l=21n nfin=16

Np_x3a u3a tb_qb vdd vdd pmos_lvt l=21n nfin=16 $ qb-i, i toggle inverted
Np_x3b x3 tb_i u3a vdd pmos_lvt l=21n nfin=16
Np_x3c u3c t_qb vdd vdd pmos_lvt l=21n nfin=16
Np_x3d x3 t_i u3c vdd pmos_lvt l=21n nfin=16
Nn_x3a x3 t_qb d3a vss nmos_lvt l=21n nfin=16
Nn_x3b d3a tb_i vss vss nmos_lvt l=21n nfin=16
Nn_x3c x3 tb_qb d3c vss nmos_lvt l=21n nfin=16
Nn_x3d d3c t_i vss vss nmos_lvt l=21n nfin=16

* Select decode
* With chop low, multiplexer A takes spacing sel and B the spacing after it.
* chop swaps the two spacings between the multiplexers, so every offset
* behind the XORs (multiplexer, driver, averager and comparator) changes sign
* with chop and the skew loop cancels it. Each multiplexer has its own enable
* gates, because A's pulse ends on the edge where B's begins, and enable
* lines shared by the two carried a kick from one into the other (1.4 ps of
* offset between A and B).
Nn_s1b sel1b sel1 vss vss nmos_lvt l=21n nfin=1
Np_s1b sel1b sel1 vdd vdd pmos_lvt l=21n nfin=1
Nn_s1d sel1d sel1b vss vss nmos_lvt l=21n nfin=1
Np_s1d sel1d sel1b vdd vdd pmos_lvt l=21n nfin=1
Nn_s0b sel0b sel0 vss vss nmos_lvt l=21n nfin=1
Np_s0b sel0b sel0 vdd vdd pmos_lvt l=21n nfin=1
Nn_s0d sel0d sel0b vss vss nmos_lvt l=21n nfin=1
Np_s0d sel0d sel0b vdd vdd pmos_lvt l=21n nfin=1
Nn_cb chopb chop vss vss nmos_lvt l=21n nfin=1
Np_cb chopb chop vdd vdd pmos_lvt l=21n nfin=1
Nn_cd chopd chopb vss vss nmos_lvt l=21n nfin=1
Np_cd chopd chopb vdd vdd pmos_lvt l=21n nfin=1

Np_g0a hg0 sel1d vdd vdd pmos_lvt l=21n nfin=1 $ dec0 = (sel == 0)
Np_g0b dec0 sel0d hg0 vdd pmos_lvt l=21n nfin=1
Nn_g0a dec0 sel1d vss vss nmos_lvt l=21n nfin=1
Nn_g0b dec0 sel0d vss vss nmos_lvt l=21n nfin=1
Np_g1a hg1 sel1d vdd vdd pmos_lvt l=21n nfin=1
Np_g1b dec1 sel0b hg1 vdd pmos_lvt l=21n nfin=1
Nn_g1a dec1 sel1d vss vss nmos_lvt l=21n nfin=1
Nn_g1b dec1 sel0b vss vss nmos_lvt l=21n nfin=1
Np_g2a hg2 sel1b vdd vdd pmos_lvt l=21n nfin=1
Np_g2b dec2 sel0d hg2 vdd pmos_lvt l=21n nfin=1
Nn_g2a dec2 sel1b vss vss nmos_lvt l=21n nfin=1
Nn_g2b dec2 sel0d vss vss nmos_lvt l=21n nfin=1
Np_g3a hg3 sel1b vdd vdd pmos_lvt l=21n nfin=1
Np_g3b dec3 sel0b hg3 vdd pmos_lvt l=21n nfin=1
Nn_g3a dec3 sel1b vss vss nmos_lvt l=21n nfin=1
Nn_g3b dec3 sel0b vss vss nmos_lvt l=21n nfin=1

Np_oa0a poa0 dec0 vdd vdd pmos_lvt l=21n nfin=2 $ A takes x0 at sel 0 chop 0 or sel 3 chop 1
Np_oa0b poa0 chopb vdd vdd pmos_lvt l=21n nfin=2
Np_oa0c enba0 dec3 poa0 vdd pmos_lvt l=21n nfin=2
Np_oa0d enba0 chopd poa0 vdd pmos_lvt l=21n nfin=2
Nn_oa0a enba0 dec0 noa0 vss nmos_lvt l=21n nfin=1
Nn_oa0b noa0 chopb vss vss nmos_lvt l=21n nfin=1
Nn_oa0c enba0 dec3 moa0 vss nmos_lvt l=21n nfin=1
Nn_oa0d moa0 chopd vss vss nmos_lvt l=21n nfin=1
Nn_ea0 ena0 enba0 vss vss nmos_lvt l=21n nfin=2
Np_ea0 ena0 enba0 vdd vdd pmos_lvt l=21n nfin=2
Np_oa1a poa1 dec1 vdd vdd pmos_lvt l=21n nfin=2 $ A takes x1 at sel 1 chop 0 or sel 0 chop 1
Np_oa1b poa1 chopb vdd vdd pmos_lvt l=21n nfin=2
Np_oa1c enba1 dec0 poa1 vdd pmos_lvt l=21n nfin=2
Np_oa1d enba1 chopd poa1 vdd pmos_lvt l=21n nfin=2
Nn_oa1a enba1 dec1 noa1 vss nmos_lvt l=21n nfin=1
Nn_oa1b noa1 chopb vss vss nmos_lvt l=21n nfin=1
Nn_oa1c enba1 dec0 moa1 vss nmos_lvt l=21n nfin=1
Nn_oa1d moa1 chopd vss vss nmos_lvt l=21n nfin=1
Nn_ea1 ena1 enba1 vss vss nmos_lvt l=21n nfin=2
Np_ea1 ena1 enba1 vdd vdd pmos_lvt l=21n nfin=2
Np_oa2a poa2 dec2 vdd vdd pmos_lvt l=21n nfin=2 $ A takes x2 at sel 2 chop 0 or sel 1 chop 1
Np_oa2b poa2 chopb vdd vdd pmos_lvt l=21n nfin=2
Np_oa2c enba2 dec1 poa2 vdd pmos_lvt l=21n nfin=2
Np_oa2d enba2 chopd poa2 vdd pmos_lvt l=21n nfin=2
Nn_oa2a enba2 dec2 noa2 vss nmos_lvt l=21n nfin=1
Nn_oa2b noa2 chopb vss vss nmos_lvt l=21n nfin=1
Nn_oa2c enba2 dec1 moa2 vss nmos_lvt l=21n nfin=1
Nn_oa2d moa2 chopd vss vss nmos_lvt l=21n nfin=1
Nn_ea2 ena2 enba2 vss vss nmos_lvt l=21n nfin=2
Np_ea2 ena2 enba2 vdd vdd pmos_lvt l=21n nfin=2
Np_oa3a poa3 dec3 vdd vdd pmos_lvt l=21n nfin=2 $ A takes x3 at sel 3 chop 0 or sel 2 chop 1
Np_oa3b poa3 chopb vdd vdd pmos_lvt l=21n nfin=2
Np_oa3c enba3 dec2 poa3 vdd pmos_lvt l=21n nfin=2
Np_oa3d enba3 chopd poa3 vdd pmos_lvt l=21n nfin=2
Nn_oa3a enba3 dec3 noa3 vss nmos_lvt l=21n nfin=1
Nn_oa3b noa3 chopb vss vss nmos_lvt l=21n nfin=1
Nn_oa3c enba3 dec2 moa3 vss nmos_lvt l=21n nfin=1
Nn_oa3d moa3 chopd vss vss nmos_lvt l=21n nfin=1
Nn_ea3 ena3 enba3 vss vss nmos_lvt l=21n nfin=2
Np_ea3 ena3 enba3 vdd vdd pmos_lvt l=21n nfin=2

Np_ob0a pob0 dec3 vdd vdd pmos_lvt l=21n nfin=2 $ B takes x0 at sel 3 chop 0 or sel 0 chop 1
Np_ob0b pob0 chopb vdd vdd pmos_lvt l=21n nfin=2
Np_ob0c enbb0 dec0 pob0 vdd pmos_lvt l=21n nfin=2
Np_ob0d enbb0 chopd pob0 vdd pmos_lvt l=21n nfin=2
Nn_ob0a enbb0 dec3 nob0 vss nmos_lvt l=21n nfin=1
Nn_ob0b nob0 chopb vss vss nmos_lvt l=21n nfin=1
Nn_ob0c enbb0 dec0 mob0 vss nmos_lvt l=21n nfin=1
Nn_ob0d mob0 chopd vss vss nmos_lvt l=21n nfin=1
Nn_eb0 enb0 enbb0 vss vss nmos_lvt l=21n nfin=2
Np_eb0 enb0 enbb0 vdd vdd pmos_lvt l=21n nfin=2
Np_ob1a pob1 dec0 vdd vdd pmos_lvt l=21n nfin=2 $ B takes x1 at sel 0 chop 0 or sel 1 chop 1
Np_ob1b pob1 chopb vdd vdd pmos_lvt l=21n nfin=2
Np_ob1c enbb1 dec1 pob1 vdd pmos_lvt l=21n nfin=2
Np_ob1d enbb1 chopd pob1 vdd pmos_lvt l=21n nfin=2
Nn_ob1a enbb1 dec0 nob1 vss nmos_lvt l=21n nfin=1
Nn_ob1b nob1 chopb vss vss nmos_lvt l=21n nfin=1
Nn_ob1c enbb1 dec1 mob1 vss nmos_lvt l=21n nfin=1
Nn_ob1d mob1 chopd vss vss nmos_lvt l=21n nfin=1
Nn_eb1 enb1 enbb1 vss vss nmos_lvt l=21n nfin=2
Np_eb1 enb1 enbb1 vdd vdd pmos_lvt l=21n nfin=2
Np_ob2a pob2 dec1 vdd vdd pmos_lvt l=21n nfin=2 $ B takes x2 at sel 1 chop 0 or sel 2 chop 1
Np_ob2b pob2 chopb vdd vdd pmos_lvt l=21n nfin=2
Np_ob2c enbb2 dec2 pob2 vdd pmos_lvt l=21n nfin=2
Np_ob2d enbb2 chopd pob2 vdd pmos_lvt l=21n nfin=2
Nn_ob2a enbb2 dec1 nob2 vss nmos_lvt l=21n nfin=1
Nn_ob2b nob2 chopb vss vss nmos_lvt l=21n nfin=1
Nn_ob2c enbb2 dec2 mob2 vss nmos_lvt l=21n nfin=1
Nn_ob2d mob2 chopd vss vss nmos_lvt l=21n nfin=1
Nn_eb2 enb2 enbb2 vss vss nmos_lvt l=21n nfin=2
Np_eb2 enb2 enbb2 vdd vdd pmos_lvt l=21n nfin=2
Np_ob3a pob3 dec2 vdd vdd pmos_lvt l=21n nfin=2 $ B takes x3 at sel 2 chop 0 or sel 3 chop 1
Np_ob3b pob3 chopb vdd vdd pmos_lvt l=21n nfin=2
Np_ob3c enbb3 dec3 pob3 vdd pmos_lvt l=21n nfin=2
Np_ob3d enbb3 chopd pob3 vdd pmos_lvt l=21n nfin=2
Nn_ob3a enbb3 dec2 nob3 vss nmos_lvt l=21n nfin=1
Nn_ob3b nob3 chopb vss vss nmos_lvt l=21n nfin=1
Nn_ob3c enbb3 dec3 mob3 vss nmos_lvt l=21n nfin=1
Nn_ob3d mob3 chopd vss vss nmos_lvt l=21n nfin=1
Nn_eb3 enb3 enbb3 vss vss nmos_lvt l=21n nfin=2
Np_eb3 enb3 enbb3 vdd vdd pmos_lvt l=21n nfin=2

* Spacing multiplexers
* Tristate inverters, data at the rails and enable at the output, so every
* XOR sees one gate pair in each multiplexer and every path is alike. chop
* cancels their mismatch only in part, because each spacing has its own
* multiplexer in A and in B. They have 16 fins, which cut their share of a
* reading from 0.33 to 0.16 ps sigma against 4 fins.
Np_a0d ua0 x0 vdd vdd pmos_lvt l=21n nfin=16
Np_a0e mxa enba0 ua0 vdd pmos_lvt l=21n nfin=16
Nn_a0e mxa ena0 la0 vss nmos_lvt l=21n nfin=16
Nn_a0d la0 x0 vss vss nmos_lvt l=21n nfin=16
Np_a1d ua1 x1 vdd vdd pmos_lvt l=21n nfin=16
Np_a1e mxa enba1 ua1 vdd pmos_lvt l=21n nfin=16
Nn_a1e mxa ena1 la1 vss nmos_lvt l=21n nfin=16
Nn_a1d la1 x1 vss vss nmos_lvt l=21n nfin=16
Np_a2d ua2 x2 vdd vdd pmos_lvt l=21n nfin=16
Np_a2e mxa enba2 ua2 vdd pmos_lvt l=21n nfin=16
Nn_a2e mxa ena2 la2 vss nmos_lvt l=21n nfin=16
Nn_a2d la2 x2 vss vss nmos_lvt l=21n nfin=16
Np_a3d ua3 x3 vdd vdd pmos_lvt l=21n nfin=16
Np_a3e mxa enba3 ua3 vdd pmos_lvt l=21n nfin=16
Nn_a3e mxa ena3 la3 vss nmos_lvt l=21n nfin=16
Nn_a3d la3 x3 vss vss nmos_lvt l=21n nfin=16

Np_b0d ub0 x0 vdd vdd pmos_lvt l=21n nfin=16
Np_b0e mxb enbb0 ub0 vdd pmos_lvt l=21n nfin=16
Nn_b0e mxb enb0 lb0 vss nmos_lvt l=21n nfin=16
Nn_b0d lb0 x0 vss vss nmos_lvt l=21n nfin=16
Np_b1d ub1 x1 vdd vdd pmos_lvt l=21n nfin=16
Np_b1e mxb enbb1 ub1 vdd pmos_lvt l=21n nfin=16
Nn_b1e mxb enb1 lb1 vss nmos_lvt l=21n nfin=16
Nn_b1d lb1 x1 vss vss nmos_lvt l=21n nfin=16
Np_b2d ub2 x2 vdd vdd pmos_lvt l=21n nfin=16
Np_b2e mxb enbb2 ub2 vdd pmos_lvt l=21n nfin=16
Nn_b2e mxb enb2 lb2 vss nmos_lvt l=21n nfin=16
Nn_b2d lb2 x2 vss vss nmos_lvt l=21n nfin=16
Np_b3d ub3 x3 vdd vdd pmos_lvt l=21n nfin=16
Np_b3e mxb enbb3 ub3 vdd pmos_lvt l=21n nfin=16
Nn_b3e mxb enb3 lb3 vss nmos_lvt l=21n nfin=16
Nn_b3d lb3 x3 vss vss nmos_lvt l=21n nfin=16

* Averager drivers
* Each averager is driven with the inverted XOR, so it settles at
* vdd*(1 - spacing/400 ps), near 0.53 V, where the NMOS input pair has
* headroom. A longer spacing gives a lower voltage. The drivers float from
* rst until the qb toggle has started, so the averagers hold their values
* through a reset. Without this the qb-i XOR, high in the reset state, would
* pull its averager to ground. Each driver has its own enable buffers, for
* the reason given at the decoders.
Nn_ha hold_a run vss vss nmos_lvt l=21n nfin=1
Np_ha hold_a run vdd vdd pmos_lvt l=21n nfin=1
Nn_ra run_a hold_a vss vss nmos_lvt l=21n nfin=2
Np_ra run_a hold_a vdd vdd pmos_lvt l=21n nfin=2
Nn_hb hold_b run vss vss nmos_lvt l=21n nfin=1
Np_hb hold_b run vdd vdd pmos_lvt l=21n nfin=1
Nn_rb run_b hold_b vss vss nmos_lvt l=21n nfin=2
Np_rb run_b hold_b vdd vdd pmos_lvt l=21n nfin=2
Nn_pa hold_ad run_a vss vss nmos_lvt l=21n nfin=2
Np_pa hold_ad run_a vdd vdd pmos_lvt l=21n nfin=2
Nn_pb hold_bd run_b vss vss nmos_lvt l=21n nfin=2
Np_pb hold_bd run_b vdd vdd pmos_lvt l=21n nfin=2

Nn_ya ya mxa vss vss nmos_lvt l=21n nfin=16 $ 16 fins as the multiplexers, 0.19 ps a sigma with 4 fins
Np_ya ya mxa vdd vdd pmos_lvt l=21n nfin=16
Np_va1 pa ya vdd vdd pmos_lvt l=21n nfin=8 $ 8+8 fins, about 3k on, small mismatch against 50k
Np_va2 va hold_ad pa vdd pmos_lvt l=21n nfin=8
Nn_va2 va run_a na vss nmos_lvt l=21n nfin=8
Nn_va1 na ya vss vss nmos_lvt l=21n nfin=8
Nn_yb yb mxb vss vss nmos_lvt l=21n nfin=16 $ as ya
Np_yb yb mxb vdd vdd pmos_lvt l=21n nfin=16
Np_vb1 pb yb vdd vdd pmos_lvt l=21n nfin=8 $ as va
Np_vb2 vb hold_bd pb vdd pmos_lvt l=21n nfin=8
Nn_vb2 vb run_b nb vss nmos_lvt l=21n nfin=8
Nn_vb1 nb yb vss vss nmos_lvt l=21n nfin=8

* Averagers
* R1 C1 = R2 C2 = 5 ns. R2 is twice R1 to limit the loading of C1, and the
* poles land at 2.5 ns and 10 ns. The ripple at the comparator is about
* 0.1 mV peak to peak, against 1.75 mV for each picosecond of spacing.
R1a va a1 {50k*rscale}
C1a a1 vss {100f*cscale}
R2a a1 a2 {100k*rscale}
C2a a2 vss {50f*cscale}
R1b vb b1 {50k*rscale}
C1b b1 vss {100f*cscale}
R2b b1 b2 {100k*rscale}
C2b b2 vss {50f*cscale}

* Comparator clock
Nn_k1 clkb_c clk vss vss nmos_lvt l=21n nfin=1
Np_k1 clkb_c clk vdd vdd pmos_lvt l=21n nfin=1
Nn_k2 clk_c clkb_c vss vss nmos_lvt l=21n nfin=4 $ drives the tail and four reset gates
Np_k2 clk_c clkb_c vdd vdd pmos_lvt l=21n nfin=4

* StrongARM comparator
* Evaluates while clk is high. The side with the higher input pulls its own
* output low, so on falls when a2 is below b2 (spacing A longer).
Nn_tail tail clk_c vss vss nmos_lvt l=21n nfin=4 $ about 150 uA, pair near gm/id 15 /V in the tables
Nn_inp dp a2 tail vss nmos_lvt l=21n nfin=16 $ offset 15 mV*sqrt(2)/4 = 5.3 mV
Nn_inn dn b2 tail vss nmos_lvt l=21n nfin=16
Nn_lp op on dp vss nmos_lvt l=21n nfin=4 $ latch, referred to the input through the pair gain
Nn_ln on op dn vss nmos_lvt l=21n nfin=4
Np_lp op on vdd vdd pmos_lvt l=21n nfin=4
Np_ln on op vdd vdd pmos_lvt l=21n nfin=4
Np_rop op clk_c vdd vdd pmos_lvt l=21n nfin=2 $ reset, 2 ns to precharge
Np_ron on clk_c vdd vdd pmos_lvt l=21n nfin=2
Np_rdp dp clk_c vdd vdd pmos_lvt l=21n nfin=2
Np_rdn dn clk_c vdd vdd pmos_lvt l=21n nfin=2

* Integration capacitors
* The pair integrates its own noise and the reset kT/C of dp and dn onto these
* nodes. With only the device and wire capacitance (0.26 fF) the input noise
* was 2.2 mV rms at tt_25c and 2.8 mV at ss_125c. With 40 fF the estimate is
* 0.28, 0.31 and 0.27 mV at tt_25c, ss_125c and ff_m40c (0.16, 0.19 and
* 0.15 ps), and the integration lasts 0.3 ns at ss_125c, well inside the 2 ns
* that clk is high.
Ci_dp dp vss {40f*cscale}
Ci_dn dn vss {40f*cscale}

* Result latch
* Both comparator outputs see one inverter, whose input load is the same for
* either previous decision, so the latch adds no hysteresis. A NOR SR latch
* is set when on falls and holds the decision while the comparator resets.
Nn_bp opb op vss vss nmos_lvt l=21n nfin=1
Np_bp opb op vdd vdd pmos_lvt l=21n nfin=1
Nn_bn onb on vss vss nmos_lvt l=21n nfin=1
Np_bn onb on vdd vdd pmos_lvt l=21n nfin=1
Np_la1 hsa hr vdd vdd pmos_lvt l=21n nfin=2 $ hs = nor(opb, hr)
Np_la2 hs opb hsa vdd pmos_lvt l=21n nfin=2
Nn_la1 hs opb vss vss nmos_lvt l=21n nfin=1
Nn_la2 hs hr vss vss nmos_lvt l=21n nfin=1
Np_lb1 hra hs vdd vdd pmos_lvt l=21n nfin=2 $ hr = nor(onb, hs)
Np_lb2 hr onb hra vdd pmos_lvt l=21n nfin=2
Nn_lb1 hr onb vss vss nmos_lvt l=21n nfin=1
Nn_lb2 hr hs vss vss nmos_lvt l=21n nfin=1

* Output
* dout = 1: spacing A longer than spacing B with chop low. With chop high
* the comparison is swapped (dout = 1: B longer), and the logic undoes it.
* After a change of chop or sel the averagers need about 30 ns (3 times the
* 10 ns pole) before a decision.
Nn_o dout hr vss vss nmos_lvt l=21n nfin=2
Np_o dout hr vdd vdd pmos_lvt l=21n nfin=2
Nn_od hsd hs vss vss nmos_lvt l=21n nfin=2 $ dummy, balances the latch
Np_od hsd hs vdd vdd pmos_lvt l=21n nfin=2

* Wire loads
Cw_ckb_i ckb_i vss {cwire}
Cw_ckd_i ckd_i vss {cwire}
Cw_cke_i cke_i vss {cwire}
Cw_rstb_i rstb_i vss {cwire}
Cw_m_i m_i vss {cwire}
Cw_d_i d_i vss {cwire}
Cw_mb_i mb_i vss {cwire}
Cw_ms_i ms_i vss {cwire}
Cw_mf_i mf_i vss {cwire}
Cw_x_i x_i vss {cwire}
Cw_wx_i wx_i vss {cwire}
Cw_y_i y_i vss {cwire}
Cw_wy_i wy_i vss {cwire}
Cw_t_i t_i vss {cwire}
Cw_tb_i tb_i vss {cwire}
Cw_s_i s_i vss {cwire}
Cw_ckb_q ckb_q vss {cwire}
Cw_ckd_q ckd_q vss {cwire}
Cw_cke_q cke_q vss {cwire}
Cw_rstb_q rstb_q vss {cwire}
Cw_rst_q rst_q vss {cwire}
Cw_m_q m_q vss {cwire}
Cw_d_q d_q vss {cwire}
Cw_mb_q mb_q vss {cwire}
Cw_ms_q ms_q vss {cwire}
Cw_mf_q mf_q vss {cwire}
Cw_x_q x_q vss {cwire}
Cw_wx_q wx_q vss {cwire}
Cw_y_q y_q vss {cwire}
Cw_wy_q wy_q vss {cwire}
Cw_t_q t_q vss {cwire}
Cw_tb_q tb_q vss {cwire}
Cw_s_q s_q vss {cwire}
Cw_ckb_ib ckb_ib vss {cwire}
Cw_ckd_ib ckd_ib vss {cwire}
Cw_cke_ib cke_ib vss {cwire}
Cw_rstb_ib rstb_ib vss {cwire}
Cw_rst_ib rst_ib vss {cwire}
Cw_m_ib m_ib vss {cwire}
Cw_d_ib d_ib vss {cwire}
Cw_mb_ib mb_ib vss {cwire}
Cw_ms_ib ms_ib vss {cwire}
Cw_mf_ib mf_ib vss {cwire}
Cw_x_ib x_ib vss {cwire}
Cw_wx_ib wx_ib vss {cwire}
Cw_y_ib y_ib vss {cwire}
Cw_wy_ib wy_ib vss {cwire}
Cw_t_ib t_ib vss {cwire}
Cw_tb_ib tb_ib vss {cwire}
Cw_s_ib s_ib vss {cwire}
Cw_ckb_qb ckb_qb vss {cwire}
Cw_ckd_qb ckd_qb vss {cwire}
Cw_cke_qb cke_qb vss {cwire}
Cw_rstb_qb rstb_qb vss {cwire}
Cw_rst_qb rst_qb vss {cwire}
Cw_m_qb m_qb vss {cwire}
Cw_d_qb d_qb vss {cwire}
Cw_mb_qb mb_qb vss {cwire}
Cw_ms_qb ms_qb vss {cwire}
Cw_mf_qb mf_qb vss {cwire}
Cw_x_qb x_qb vss {cwire}
Cw_wx_qb wx_qb vss {cwire}
Cw_y_qb y_qb vss {cwire}
Cw_wy_qb wy_qb vss {cwire}
Cw_t_qb t_qb vss {cwire}
Cw_tb_qb tb_qb vss {cwire}
Cw_s_qb s_qb vss {cwire}
Cw_eqs_q eqs_q vss {cwire}
Cw_en_q en_q vss {cwire}
Cw_rqs_q rqs_q vss {cwire}
Cw_eqs_ib eqs_ib vss {cwire}
Cw_en_ib en_ib vss {cwire}
Cw_rqs_ib rqs_ib vss {cwire}
Cw_eqs_qb eqs_qb vss {cwire}
Cw_en_qb en_qb vss {cwire}
Cw_rqs_qb rqs_qb vss {cwire}
Cw_eqs_run eqs_run vss {cwire}
Cw_run run vss {cwire}
Cw_hold hold vss {cwire}
Cw_rqs_run rqs_run vss {cwire}
Cw_u0a u0a vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_u0c u0c vss {cwire}
Cw_d0a d0a vss {cwire}
Cw_d0c d0c vss {cwire}
Cw_u1a u1a vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_u1c u1c vss {cwire}
Cw_d1a d1a vss {cwire}
Cw_d1c d1c vss {cwire}
Cw_u2a u2a vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_u2c u2c vss {cwire}
Cw_d2a d2a vss {cwire}
Cw_d2c d2c vss {cwire}
Cw_u3a u3a vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_u3c u3c vss {cwire}
Cw_d3a d3a vss {cwire}
Cw_d3c d3c vss {cwire}
Cw_sel1b sel1b vss {cwire}
Cw_sel1d sel1d vss {cwire}
Cw_sel0b sel0b vss {cwire}
Cw_sel0d sel0d vss {cwire}
Cw_chopb chopb vss {cwire}
Cw_chopd chopd vss {cwire}
Cw_hg0 hg0 vss {cwire}
Cw_dec0 dec0 vss {cwire}
Cw_hg1 hg1 vss {cwire}
Cw_dec1 dec1 vss {cwire}
Cw_hg2 hg2 vss {cwire}
Cw_dec2 dec2 vss {cwire}
Cw_hg3 hg3 vss {cwire}
Cw_dec3 dec3 vss {cwire}
Cw_poa0 poa0 vss {cwire}
Cw_enba0 enba0 vss {cwire}
Cw_noa0 noa0 vss {cwire}
Cw_moa0 moa0 vss {cwire}
Cw_ena0 ena0 vss {cwire}
Cw_poa1 poa1 vss {cwire}
Cw_enba1 enba1 vss {cwire}
Cw_noa1 noa1 vss {cwire}
Cw_moa1 moa1 vss {cwire}
Cw_ena1 ena1 vss {cwire}
Cw_poa2 poa2 vss {cwire}
Cw_enba2 enba2 vss {cwire}
Cw_noa2 noa2 vss {cwire}
Cw_moa2 moa2 vss {cwire}
Cw_ena2 ena2 vss {cwire}
Cw_poa3 poa3 vss {cwire}
Cw_enba3 enba3 vss {cwire}
Cw_noa3 noa3 vss {cwire}
Cw_moa3 moa3 vss {cwire}
Cw_ena3 ena3 vss {cwire}
Cw_pob0 pob0 vss {cwire}
Cw_enbb0 enbb0 vss {cwire}
Cw_nob0 nob0 vss {cwire}
Cw_mob0 mob0 vss {cwire}
Cw_enb0 enb0 vss {cwire}
Cw_pob1 pob1 vss {cwire}
Cw_enbb1 enbb1 vss {cwire}
Cw_nob1 nob1 vss {cwire}
Cw_mob1 mob1 vss {cwire}
Cw_enb1 enb1 vss {cwire}
Cw_pob2 pob2 vss {cwire}
Cw_enbb2 enbb2 vss {cwire}
Cw_nob2 nob2 vss {cwire}
Cw_mob2 mob2 vss {cwire}
Cw_enb2 enb2 vss {cwire}
Cw_pob3 pob3 vss {cwire}
Cw_enbb3 enbb3 vss {cwire}
Cw_nob3 nob3 vss {cwire}
Cw_mob3 mob3 vss {cwire}
Cw_enb3 enb3 vss {cwire}
Cw_ua0 ua0 vss {cwire}
Cw_mxa mxa vss {cwire}
Cw_la0 la0 vss {cwire}
Cw_ua1 ua1 vss {cwire}
Cw_la1 la1 vss {cwire}
Cw_ua2 ua2 vss {cwire}
Cw_la2 la2 vss {cwire}
Cw_ua3 ua3 vss {cwire}
Cw_la3 la3 vss {cwire}
Cw_ub0 ub0 vss {cwire}
Cw_mxb mxb vss {cwire}
Cw_lb0 lb0 vss {cwire}
Cw_ub1 ub1 vss {cwire}
Cw_lb1 lb1 vss {cwire}
Cw_ub2 ub2 vss {cwire}
Cw_lb2 lb2 vss {cwire}
Cw_ub3 ub3 vss {cwire}
Cw_lb3 lb3 vss {cwire}
Cw_hold_a hold_a vss {cwire}
Cw_run_a run_a vss {cwire}
Cw_hold_b hold_b vss {cwire}
Cw_run_b run_b vss {cwire}
Cw_hold_ad hold_ad vss {cwire}
Cw_hold_bd hold_bd vss {cwire}
Cw_ya ya vss {cwire}
Cw_pa pa vss {cwire}
Cw_va va vss {cwire}
Cw_na na vss {cwire}
Cw_yb yb vss {cwire}
Cw_pb pb vss {cwire}
Cw_vb vb vss {cwire}
Cw_nb nb vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_clkb_c clkb_c vss {cwire}
Cw_clk_c clk_c vss {cwire}
Cw_tail tail vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_op op vss {cwire}
Cw_on on vss {cwire}
Cw_opb opb vss {cwire}
Cw_onb onb vss {cwire}
Cw_hsa hsa vss {cwire}
Cw_hr hr vss {cwire}
Cw_hs hs vss {cwire}
Cw_hra hra vss {cwire}
Cw_hsd hsd vss {cwire}
.ends quad_detector
