* Quadrature-error detector

.subckt quad_detector i q ib qb sel1 sel0 chop clk rst dout vdd vss

* Phase toggles
* Each phase toggles a master-slave flip-flop on its rising edge, so the XOR
* of two toggle outputs is high for exactly their rising-edge spacing and
* duty-cycle error does not enter. Both stages are clocked inverters with
* clocked keepers, built once for x and once for y, so no node is written
* against a latch and the master has settled long before the edge. The
* slave's falling output is timed by ckd and its rising output by cke, one
* inverter later, for x and y alike, so t and tb have the same mean delay
* over a rise and a fall and the qb-i XOR can take the i toggle inverted.
* The data devices sit at the rails and the clock devices at the outputs,
* because with the clock devices at the rails the switching output kicked
* the master through the data gates, and the master's devices moved the
* output edge by up to 0.05 ps a sigma.
*
* rst holds ckd low through the second clock gate, so the slave stays closed
* and only the first clock inverter and the reset latch's clock run while
* the detector sleeps, with the phase's load unchanged. The slave's keepers
* then force x high and y low, and the open master follows them, ready to
* toggle. rst reaches the clock gate through a latch that is open only while
* the phase is low, so a release while the phase is high waits for the next
* rising edge instead of opening the slave at once.
*
* The delay mismatch of a toggle adds directly to the two spacings its XORs
* read. Most of it comes from the first clock inverter, whose threshold is
* compared with the phase edge, so that inverter is skewed to a large NMOS
* that sets the trip point on the rising edge. The sigmas below are the
* shift of the toggle's mean output delay for a one-sigma threshold shift of
* the device, at ss_125c with 0.3 fF wires.

* i toggle
Nn_ck1_i ckb_i i vss vss nmos_lvt l=21n nfin=64 $ trip point on the rising phase, 0.10 ps a sigma with 64 fins, 0.13 ps with 32, most of the toggle's 0.12 ps
Np_ck1_i ckb_i i vdd vdd pmos_lvt l=21n nfin=8 $ times only the falling phase, kept small for the phase's load
Np_cr_i ckr_i rl_i vdd vdd pmos_lvt l=21n nfin=56 $ ckd = nor(ckb, rl), 56+56 fins raise ckd into about 130 fins, 0.01 ps a sigma
Np_ck2_i ckd_i ckb_i ckr_i vdd pmos_lvt l=21n nfin=56 $ 0.03 ps a sigma
Nn_ck2_i ckd_i ckb_i vss vss nmos_lvt l=21n nfin=16 $ ckd falls on the falling phase, outside the timing
Nn_cr_i ckd_i rl_i vss vss nmos_lvt l=21n nfin=8 $ holds ckd low in reset
Nn_ck3_i cke_i ckd_i vss vss nmos_lvt l=21n nfin=32 $ cke times the rising outputs, 0.02 ps a sigma, 0.06 ps with 16 fins
Np_ck3_i cke_i ckd_i vdd vdd pmos_lvt l=21n nfin=32
Nn_cb_i ckc_i ckb_i vss vss nmos_lvt l=21n nfin=6 $ clock of the reset latch
Np_cb_i ckc_i ckb_i vdd vdd pmos_lvt l=21n nfin=6
Np_ld_i pl_i rst vdd vdd pmos_lvt l=21n nfin=6 $ reset latch, open while the phase is low, sized with rl for the release time
Np_lc_i rlb_i ckc_i pl_i vdd pmos_lvt l=21n nfin=6
Nn_lc_i rlb_i ckb_i nl_i vss nmos_lvt l=21n nfin=6
Nn_ld_i nl_i rst vss vss nmos_lvt l=21n nfin=6
Np_lkd_i plk_i rl_i vdd vdd pmos_lvt l=21n nfin=6
Np_lkc_i rlb_i ckb_i plk_i vdd pmos_lvt l=21n nfin=6
Nn_lkc_i rlb_i ckc_i nlk_i vss nmos_lvt l=21n nfin=6
Nn_lkd_i nlk_i rl_i vss vss nmos_lvt l=21n nfin=6
Nn_rl_i rl_i rlb_i vss vss nmos_lvt l=21n nfin=16 $ drives the 64 fins of the clock gate
Np_rl_i rl_i rlb_i vdd vdd pmos_lvt l=21n nfin=16
Nn_rb_i rstb_i rst vss vss nmos_lvt l=21n nfin=2 $ for the x keeper's reset
Np_rb_i rstb_i rst vdd vdd pmos_lvt l=21n nfin=2
Np_mad_i pma_i x_i vdd vdd pmos_lvt l=21n nfin=8 $ master, settles 45 ps after it opens, 175 ps before the slave opens
Np_mac_i ma_i ckd_i pma_i vdd pmos_lvt l=21n nfin=8
Nn_mac_i ma_i cke_i nma_i vss nmos_lvt l=21n nfin=8
Nn_mad_i nma_i x_i vss vss nmos_lvt l=21n nfin=8
Np_mbd_i pmb_i y_i vdd vdd pmos_lvt l=21n nfin=8
Np_mbc_i mb_i ckd_i pmb_i vdd pmos_lvt l=21n nfin=8
Nn_mbc_i mb_i cke_i nmb_i vss nmos_lvt l=21n nfin=8
Nn_mbd_i nmb_i y_i vss vss nmos_lvt l=21n nfin=8
Np_kad_i pka_i mb_i vdd vdd pmos_lvt l=21n nfin=4 $ hold the master while the slave switches, under 0.01 ps a sigma
Np_kac_i ma_i cke_i pka_i vdd pmos_lvt l=21n nfin=4
Nn_kac_i ma_i ckd_i nka_i vss nmos_lvt l=21n nfin=4
Nn_kad_i nka_i mb_i vss vss nmos_lvt l=21n nfin=4
Np_kbd_i pkb_i ma_i vdd vdd pmos_lvt l=21n nfin=4
Np_kbc_i mb_i cke_i pkb_i vdd pmos_lvt l=21n nfin=4
Nn_kbc_i mb_i ckd_i nkb_i vss nmos_lvt l=21n nfin=4
Nn_kbd_i nkb_i ma_i vss vss nmos_lvt l=21n nfin=4
Np_sxd_i psx_i mb_i vdd vdd pmos_lvt l=21n nfin=32 $ data at the rail, so the switching output does not kick the master, 0.01 ps a sigma
Np_sxc_i x_i cke_i psx_i vdd pmos_lvt l=21n nfin=32 $ clock at the output, 32 fins into 64 fins of output inverter, 0.03 ps a sigma, 0.04 ps with 24
Nn_sxc_i x_i ckd_i nsx_i vss nmos_lvt l=21n nfin=32
Nn_sxd_i nsx_i mb_i vss vss nmos_lvt l=21n nfin=32
Np_syd_i psy_i ma_i vdd vdd pmos_lvt l=21n nfin=32
Np_syc_i y_i cke_i psy_i vdd pmos_lvt l=21n nfin=32
Nn_syc_i y_i ckd_i nsy_i vss nmos_lvt l=21n nfin=32
Nn_syd_i nsy_i ma_i vss vss nmos_lvt l=21n nfin=32
Np_hxd_i phx_i y_i vdd vdd pmos_lvt l=21n nfin=4 $ keeper, off while the slave drives, under 0.01 ps a sigma
Np_hxr_i phx_i rstb_i vdd vdd pmos_lvt l=21n nfin=4 $ x = nand(y, rstb), forced high in reset
Np_hxc_i x_i ckd_i phx_i vdd pmos_lvt l=21n nfin=4
Nn_hxc_i x_i cke_i nhx_i vss nmos_lvt l=21n nfin=4
Nn_hxd_i nhx_i y_i nhr_i vss nmos_lvt l=21n nfin=4
Nn_hxr_i nhr_i rstb_i vss vss nmos_lvt l=21n nfin=4
Np_hyr_i phr_i rst vdd vdd pmos_lvt l=21n nfin=4 $ y = nor(x, rst), forced low in reset
Np_hyd_i phy_i x_i phr_i vdd pmos_lvt l=21n nfin=4
Np_hyc_i y_i ckd_i phy_i vdd pmos_lvt l=21n nfin=4
Nn_hyc_i y_i cke_i nhy_i vss nmos_lvt l=21n nfin=4
Nn_hyd_i nhy_i x_i vss vss nmos_lvt l=21n nfin=4
Nn_hyr_i nhy_i rst vss vss nmos_lvt l=21n nfin=4
Nn_t_i t_i x_i vss vss nmos_lvt l=21n nfin=32 $ into two 16-fin XOR gate pairs, 0.02 ps a sigma
Np_t_i t_i x_i vdd vdd pmos_lvt l=21n nfin=32
Nn_tb_i tb_i y_i vss vss nmos_lvt l=21n nfin=32 $ complement, as t
Np_tb_i tb_i y_i vdd vdd pmos_lvt l=21n nfin=32
Nn_s_i s_i x_i vss vss nmos_lvt l=21n nfin=2 $ state for the release chain
Np_s_i s_i x_i vdd vdd pmos_lvt l=21n nfin=2
Nn_sd_i vss y_i vss vss nmos_lvt l=21n nfin=2 $ loads y as s loads x
Np_sd_i vdd y_i vdd vdd pmos_lvt l=21n nfin=2

* q toggle
Nn_ck1_q ckb_q q vss vss nmos_lvt l=21n nfin=64 $ trip point on the rising phase, 0.10 ps a sigma with 64 fins, 0.13 ps with 32, most of the toggle's 0.12 ps
Np_ck1_q ckb_q q vdd vdd pmos_lvt l=21n nfin=8 $ times only the falling phase, kept small for the phase's load
Np_cr_q ckr_q rl_q vdd vdd pmos_lvt l=21n nfin=56 $ ckd = nor(ckb, rl), 56+56 fins raise ckd into about 130 fins, 0.01 ps a sigma
Np_ck2_q ckd_q ckb_q ckr_q vdd pmos_lvt l=21n nfin=56 $ 0.03 ps a sigma
Nn_ck2_q ckd_q ckb_q vss vss nmos_lvt l=21n nfin=16 $ ckd falls on the falling phase, outside the timing
Nn_cr_q ckd_q rl_q vss vss nmos_lvt l=21n nfin=8 $ holds ckd low in reset
Nn_ck3_q cke_q ckd_q vss vss nmos_lvt l=21n nfin=32 $ cke times the rising outputs, 0.02 ps a sigma, 0.06 ps with 16 fins
Np_ck3_q cke_q ckd_q vdd vdd pmos_lvt l=21n nfin=32
Nn_cb_q ckc_q ckb_q vss vss nmos_lvt l=21n nfin=6 $ clock of the reset latch
Np_cb_q ckc_q ckb_q vdd vdd pmos_lvt l=21n nfin=6
Np_ld_q pl_q rst_q vdd vdd pmos_lvt l=21n nfin=6 $ reset latch, open while the phase is low, sized with rl for the release time
Np_lc_q rlb_q ckc_q pl_q vdd pmos_lvt l=21n nfin=6
Nn_lc_q rlb_q ckb_q nl_q vss nmos_lvt l=21n nfin=6
Nn_ld_q nl_q rst_q vss vss nmos_lvt l=21n nfin=6
Np_lkd_q plk_q rl_q vdd vdd pmos_lvt l=21n nfin=6
Np_lkc_q rlb_q ckb_q plk_q vdd pmos_lvt l=21n nfin=6
Nn_lkc_q rlb_q ckc_q nlk_q vss nmos_lvt l=21n nfin=6
Nn_lkd_q nlk_q rl_q vss vss nmos_lvt l=21n nfin=6
Nn_rl_q rl_q rlb_q vss vss nmos_lvt l=21n nfin=16 $ drives the 64 fins of the clock gate
Np_rl_q rl_q rlb_q vdd vdd pmos_lvt l=21n nfin=16
Nn_rb_q rstb_q rst_q vss vss nmos_lvt l=21n nfin=2 $ for the x keeper's reset
Np_rb_q rstb_q rst_q vdd vdd pmos_lvt l=21n nfin=2
Np_mad_q pma_q x_q vdd vdd pmos_lvt l=21n nfin=8 $ master, settles 45 ps after it opens, 175 ps before the slave opens
Np_mac_q ma_q ckd_q pma_q vdd pmos_lvt l=21n nfin=8
Nn_mac_q ma_q cke_q nma_q vss nmos_lvt l=21n nfin=8
Nn_mad_q nma_q x_q vss vss nmos_lvt l=21n nfin=8
Np_mbd_q pmb_q y_q vdd vdd pmos_lvt l=21n nfin=8
Np_mbc_q mb_q ckd_q pmb_q vdd pmos_lvt l=21n nfin=8
Nn_mbc_q mb_q cke_q nmb_q vss nmos_lvt l=21n nfin=8
Nn_mbd_q nmb_q y_q vss vss nmos_lvt l=21n nfin=8
Np_kad_q pka_q mb_q vdd vdd pmos_lvt l=21n nfin=4 $ hold the master while the slave switches, under 0.01 ps a sigma
Np_kac_q ma_q cke_q pka_q vdd pmos_lvt l=21n nfin=4
Nn_kac_q ma_q ckd_q nka_q vss nmos_lvt l=21n nfin=4
Nn_kad_q nka_q mb_q vss vss nmos_lvt l=21n nfin=4
Np_kbd_q pkb_q ma_q vdd vdd pmos_lvt l=21n nfin=4
Np_kbc_q mb_q cke_q pkb_q vdd pmos_lvt l=21n nfin=4
Nn_kbc_q mb_q ckd_q nkb_q vss nmos_lvt l=21n nfin=4
Nn_kbd_q nkb_q ma_q vss vss nmos_lvt l=21n nfin=4
Np_sxd_q psx_q mb_q vdd vdd pmos_lvt l=21n nfin=32 $ data at the rail, so the switching output does not kick the master, 0.01 ps a sigma
Np_sxc_q x_q cke_q psx_q vdd pmos_lvt l=21n nfin=32 $ clock at the output, 32 fins into 64 fins of output inverter, 0.03 ps a sigma, 0.04 ps with 24
Nn_sxc_q x_q ckd_q nsx_q vss nmos_lvt l=21n nfin=32
Nn_sxd_q nsx_q mb_q vss vss nmos_lvt l=21n nfin=32
Np_syd_q psy_q ma_q vdd vdd pmos_lvt l=21n nfin=32
Np_syc_q y_q cke_q psy_q vdd pmos_lvt l=21n nfin=32
Nn_syc_q y_q ckd_q nsy_q vss nmos_lvt l=21n nfin=32
Nn_syd_q nsy_q ma_q vss vss nmos_lvt l=21n nfin=32
Np_hxd_q phx_q y_q vdd vdd pmos_lvt l=21n nfin=4 $ keeper, off while the slave drives, under 0.01 ps a sigma
Np_hxr_q phx_q rstb_q vdd vdd pmos_lvt l=21n nfin=4 $ x = nand(y, rstb), forced high in reset
Np_hxc_q x_q ckd_q phx_q vdd pmos_lvt l=21n nfin=4
Nn_hxc_q x_q cke_q nhx_q vss nmos_lvt l=21n nfin=4
Nn_hxd_q nhx_q y_q nhr_q vss nmos_lvt l=21n nfin=4
Nn_hxr_q nhr_q rstb_q vss vss nmos_lvt l=21n nfin=4
Np_hyr_q phr_q rst_q vdd vdd pmos_lvt l=21n nfin=4 $ y = nor(x, rst), forced low in reset
Np_hyd_q phy_q x_q phr_q vdd pmos_lvt l=21n nfin=4
Np_hyc_q y_q ckd_q phy_q vdd pmos_lvt l=21n nfin=4
Nn_hyc_q y_q cke_q nhy_q vss nmos_lvt l=21n nfin=4
Nn_hyd_q nhy_q x_q vss vss nmos_lvt l=21n nfin=4
Nn_hyr_q nhy_q rst_q vss vss nmos_lvt l=21n nfin=4
Nn_t_q t_q x_q vss vss nmos_lvt l=21n nfin=32 $ into two 16-fin XOR gate pairs, 0.02 ps a sigma
Np_t_q t_q x_q vdd vdd pmos_lvt l=21n nfin=32
Nn_tb_q tb_q y_q vss vss nmos_lvt l=21n nfin=32 $ complement, as t
Np_tb_q tb_q y_q vdd vdd pmos_lvt l=21n nfin=32
Nn_s_q s_q x_q vss vss nmos_lvt l=21n nfin=2 $ state for the release chain
Np_s_q s_q x_q vdd vdd pmos_lvt l=21n nfin=2
Nn_sd_q vss y_q vss vss nmos_lvt l=21n nfin=2 $ loads y as s loads x
Np_sd_q vdd y_q vdd vdd pmos_lvt l=21n nfin=2

* ib toggle
Nn_ck1_ib ckb_ib ib vss vss nmos_lvt l=21n nfin=64 $ trip point on the rising phase, 0.10 ps a sigma with 64 fins, 0.13 ps with 32, most of the toggle's 0.12 ps
Np_ck1_ib ckb_ib ib vdd vdd pmos_lvt l=21n nfin=8 $ times only the falling phase, kept small for the phase's load
Np_cr_ib ckr_ib rl_ib vdd vdd pmos_lvt l=21n nfin=56 $ ckd = nor(ckb, rl), 56+56 fins raise ckd into about 130 fins, 0.01 ps a sigma
Np_ck2_ib ckd_ib ckb_ib ckr_ib vdd pmos_lvt l=21n nfin=56 $ 0.03 ps a sigma
Nn_ck2_ib ckd_ib ckb_ib vss vss nmos_lvt l=21n nfin=16 $ ckd falls on the falling phase, outside the timing
Nn_cr_ib ckd_ib rl_ib vss vss nmos_lvt l=21n nfin=8 $ holds ckd low in reset
Nn_ck3_ib cke_ib ckd_ib vss vss nmos_lvt l=21n nfin=32 $ cke times the rising outputs, 0.02 ps a sigma, 0.06 ps with 16 fins
Np_ck3_ib cke_ib ckd_ib vdd vdd pmos_lvt l=21n nfin=32
Nn_cb_ib ckc_ib ckb_ib vss vss nmos_lvt l=21n nfin=6 $ clock of the reset latch
Np_cb_ib ckc_ib ckb_ib vdd vdd pmos_lvt l=21n nfin=6
Np_ld_ib pl_ib rst_ib vdd vdd pmos_lvt l=21n nfin=6 $ reset latch, open while the phase is low, sized with rl for the release time
Np_lc_ib rlb_ib ckc_ib pl_ib vdd pmos_lvt l=21n nfin=6
Nn_lc_ib rlb_ib ckb_ib nl_ib vss nmos_lvt l=21n nfin=6
Nn_ld_ib nl_ib rst_ib vss vss nmos_lvt l=21n nfin=6
Np_lkd_ib plk_ib rl_ib vdd vdd pmos_lvt l=21n nfin=6
Np_lkc_ib rlb_ib ckb_ib plk_ib vdd pmos_lvt l=21n nfin=6
Nn_lkc_ib rlb_ib ckc_ib nlk_ib vss nmos_lvt l=21n nfin=6
Nn_lkd_ib nlk_ib rl_ib vss vss nmos_lvt l=21n nfin=6
Nn_rl_ib rl_ib rlb_ib vss vss nmos_lvt l=21n nfin=16 $ drives the 64 fins of the clock gate
Np_rl_ib rl_ib rlb_ib vdd vdd pmos_lvt l=21n nfin=16
Nn_rb_ib rstb_ib rst_ib vss vss nmos_lvt l=21n nfin=2 $ for the x keeper's reset
Np_rb_ib rstb_ib rst_ib vdd vdd pmos_lvt l=21n nfin=2
Np_mad_ib pma_ib x_ib vdd vdd pmos_lvt l=21n nfin=8 $ master, settles 45 ps after it opens, 175 ps before the slave opens
Np_mac_ib ma_ib ckd_ib pma_ib vdd pmos_lvt l=21n nfin=8
Nn_mac_ib ma_ib cke_ib nma_ib vss nmos_lvt l=21n nfin=8
Nn_mad_ib nma_ib x_ib vss vss nmos_lvt l=21n nfin=8
Np_mbd_ib pmb_ib y_ib vdd vdd pmos_lvt l=21n nfin=8
Np_mbc_ib mb_ib ckd_ib pmb_ib vdd pmos_lvt l=21n nfin=8
Nn_mbc_ib mb_ib cke_ib nmb_ib vss nmos_lvt l=21n nfin=8
Nn_mbd_ib nmb_ib y_ib vss vss nmos_lvt l=21n nfin=8
Np_kad_ib pka_ib mb_ib vdd vdd pmos_lvt l=21n nfin=4 $ hold the master while the slave switches, under 0.01 ps a sigma
Np_kac_ib ma_ib cke_ib pka_ib vdd pmos_lvt l=21n nfin=4
Nn_kac_ib ma_ib ckd_ib nka_ib vss nmos_lvt l=21n nfin=4
Nn_kad_ib nka_ib mb_ib vss vss nmos_lvt l=21n nfin=4
Np_kbd_ib pkb_ib ma_ib vdd vdd pmos_lvt l=21n nfin=4
Np_kbc_ib mb_ib cke_ib pkb_ib vdd pmos_lvt l=21n nfin=4
Nn_kbc_ib mb_ib ckd_ib nkb_ib vss nmos_lvt l=21n nfin=4
Nn_kbd_ib nkb_ib ma_ib vss vss nmos_lvt l=21n nfin=4
Np_sxd_ib psx_ib mb_ib vdd vdd pmos_lvt l=21n nfin=32 $ data at the rail, so the switching output does not kick the master, 0.01 ps a sigma
Np_sxc_ib x_ib cke_ib psx_ib vdd pmos_lvt l=21n nfin=32 $ clock at the output, 32 fins into 64 fins of output inverter, 0.03 ps a sigma, 0.04 ps with 24
Nn_sxc_ib x_ib ckd_ib nsx_ib vss nmos_lvt l=21n nfin=32
Nn_sxd_ib nsx_ib mb_ib vss vss nmos_lvt l=21n nfin=32
Np_syd_ib psy_ib ma_ib vdd vdd pmos_lvt l=21n nfin=32
Np_syc_ib y_ib cke_ib psy_ib vdd pmos_lvt l=21n nfin=32
Nn_syc_ib y_ib ckd_ib nsy_ib vss nmos_lvt l=21n nfin=32
Nn_syd_ib nsy_ib ma_ib vss vss nmos_lvt l=21n nfin=32
Np_hxd_ib phx_ib y_ib vdd vdd pmos_lvt l=21n nfin=4 $ keeper, off while the slave drives, under 0.01 ps a sigma
Np_hxr_ib phx_ib rstb_ib vdd vdd pmos_lvt l=21n nfin=4 $ x = nand(y, rstb), forced high in reset
Np_hxc_ib x_ib ckd_ib phx_ib vdd pmos_lvt l=21n nfin=4
Nn_hxc_ib x_ib cke_ib nhx_ib vss nmos_lvt l=21n nfin=4
Nn_hxd_ib nhx_ib y_ib nhr_ib vss nmos_lvt l=21n nfin=4
Nn_hxr_ib nhr_ib rstb_ib vss vss nmos_lvt l=21n nfin=4
Np_hyr_ib phr_ib rst_ib vdd vdd pmos_lvt l=21n nfin=4 $ y = nor(x, rst), forced low in reset
Np_hyd_ib phy_ib x_ib phr_ib vdd pmos_lvt l=21n nfin=4
Np_hyc_ib y_ib ckd_ib phy_ib vdd pmos_lvt l=21n nfin=4
Nn_hyc_ib y_ib cke_ib nhy_ib vss nmos_lvt l=21n nfin=4
Nn_hyd_ib nhy_ib x_ib vss vss nmos_lvt l=21n nfin=4
Nn_hyr_ib nhy_ib rst_ib vss vss nmos_lvt l=21n nfin=4
Nn_t_ib t_ib x_ib vss vss nmos_lvt l=21n nfin=32 $ into two 16-fin XOR gate pairs, 0.02 ps a sigma
Np_t_ib t_ib x_ib vdd vdd pmos_lvt l=21n nfin=32
Nn_tb_ib tb_ib y_ib vss vss nmos_lvt l=21n nfin=32 $ complement, as t
Np_tb_ib tb_ib y_ib vdd vdd pmos_lvt l=21n nfin=32
Nn_s_ib s_ib x_ib vss vss nmos_lvt l=21n nfin=2 $ state for the release chain
Np_s_ib s_ib x_ib vdd vdd pmos_lvt l=21n nfin=2
Nn_sd_ib vss y_ib vss vss nmos_lvt l=21n nfin=2 $ loads y as s loads x
Np_sd_ib vdd y_ib vdd vdd pmos_lvt l=21n nfin=2

* qb toggle
Nn_ck1_qb ckb_qb qb vss vss nmos_lvt l=21n nfin=64 $ trip point on the rising phase, 0.10 ps a sigma with 64 fins, 0.13 ps with 32, most of the toggle's 0.12 ps
Np_ck1_qb ckb_qb qb vdd vdd pmos_lvt l=21n nfin=8 $ times only the falling phase, kept small for the phase's load
Np_cr_qb ckr_qb rl_qb vdd vdd pmos_lvt l=21n nfin=56 $ ckd = nor(ckb, rl), 56+56 fins raise ckd into about 130 fins, 0.01 ps a sigma
Np_ck2_qb ckd_qb ckb_qb ckr_qb vdd pmos_lvt l=21n nfin=56 $ 0.03 ps a sigma
Nn_ck2_qb ckd_qb ckb_qb vss vss nmos_lvt l=21n nfin=16 $ ckd falls on the falling phase, outside the timing
Nn_cr_qb ckd_qb rl_qb vss vss nmos_lvt l=21n nfin=8 $ holds ckd low in reset
Nn_ck3_qb cke_qb ckd_qb vss vss nmos_lvt l=21n nfin=32 $ cke times the rising outputs, 0.02 ps a sigma, 0.06 ps with 16 fins
Np_ck3_qb cke_qb ckd_qb vdd vdd pmos_lvt l=21n nfin=32
Nn_cb_qb ckc_qb ckb_qb vss vss nmos_lvt l=21n nfin=6 $ clock of the reset latch
Np_cb_qb ckc_qb ckb_qb vdd vdd pmos_lvt l=21n nfin=6
Np_ld_qb pl_qb rst_qb vdd vdd pmos_lvt l=21n nfin=6 $ reset latch, open while the phase is low, sized with rl for the release time
Np_lc_qb rlb_qb ckc_qb pl_qb vdd pmos_lvt l=21n nfin=6
Nn_lc_qb rlb_qb ckb_qb nl_qb vss nmos_lvt l=21n nfin=6
Nn_ld_qb nl_qb rst_qb vss vss nmos_lvt l=21n nfin=6
Np_lkd_qb plk_qb rl_qb vdd vdd pmos_lvt l=21n nfin=6
Np_lkc_qb rlb_qb ckb_qb plk_qb vdd pmos_lvt l=21n nfin=6
Nn_lkc_qb rlb_qb ckc_qb nlk_qb vss nmos_lvt l=21n nfin=6
Nn_lkd_qb nlk_qb rl_qb vss vss nmos_lvt l=21n nfin=6
Nn_rl_qb rl_qb rlb_qb vss vss nmos_lvt l=21n nfin=16 $ drives the 64 fins of the clock gate
Np_rl_qb rl_qb rlb_qb vdd vdd pmos_lvt l=21n nfin=16
Nn_rb_qb rstb_qb rst_qb vss vss nmos_lvt l=21n nfin=2 $ for the x keeper's reset
Np_rb_qb rstb_qb rst_qb vdd vdd pmos_lvt l=21n nfin=2
Np_mad_qb pma_qb x_qb vdd vdd pmos_lvt l=21n nfin=8 $ master, settles 45 ps after it opens, 175 ps before the slave opens
Np_mac_qb ma_qb ckd_qb pma_qb vdd pmos_lvt l=21n nfin=8
Nn_mac_qb ma_qb cke_qb nma_qb vss nmos_lvt l=21n nfin=8
Nn_mad_qb nma_qb x_qb vss vss nmos_lvt l=21n nfin=8
Np_mbd_qb pmb_qb y_qb vdd vdd pmos_lvt l=21n nfin=8
Np_mbc_qb mb_qb ckd_qb pmb_qb vdd pmos_lvt l=21n nfin=8
Nn_mbc_qb mb_qb cke_qb nmb_qb vss nmos_lvt l=21n nfin=8
Nn_mbd_qb nmb_qb y_qb vss vss nmos_lvt l=21n nfin=8
Np_kad_qb pka_qb mb_qb vdd vdd pmos_lvt l=21n nfin=4 $ hold the master while the slave switches, under 0.01 ps a sigma
Np_kac_qb ma_qb cke_qb pka_qb vdd pmos_lvt l=21n nfin=4
Nn_kac_qb ma_qb ckd_qb nka_qb vss nmos_lvt l=21n nfin=4
Nn_kad_qb nka_qb mb_qb vss vss nmos_lvt l=21n nfin=4
Np_kbd_qb pkb_qb ma_qb vdd vdd pmos_lvt l=21n nfin=4
Np_kbc_qb mb_qb cke_qb pkb_qb vdd pmos_lvt l=21n nfin=4
Nn_kbc_qb mb_qb ckd_qb nkb_qb vss nmos_lvt l=21n nfin=4
Nn_kbd_qb nkb_qb ma_qb vss vss nmos_lvt l=21n nfin=4
Np_sxd_qb psx_qb mb_qb vdd vdd pmos_lvt l=21n nfin=32 $ data at the rail, so the switching output does not kick the master, 0.01 ps a sigma
Np_sxc_qb x_qb cke_qb psx_qb vdd pmos_lvt l=21n nfin=32 $ clock at the output, 32 fins into 64 fins of output inverter, 0.03 ps a sigma, 0.04 ps with 24
Nn_sxc_qb x_qb ckd_qb nsx_qb vss nmos_lvt l=21n nfin=32
Nn_sxd_qb nsx_qb mb_qb vss vss nmos_lvt l=21n nfin=32
Np_syd_qb psy_qb ma_qb vdd vdd pmos_lvt l=21n nfin=32
Np_syc_qb y_qb cke_qb psy_qb vdd pmos_lvt l=21n nfin=32
Nn_syc_qb y_qb ckd_qb nsy_qb vss nmos_lvt l=21n nfin=32
Nn_syd_qb nsy_qb ma_qb vss vss nmos_lvt l=21n nfin=32
Np_hxd_qb phx_qb y_qb vdd vdd pmos_lvt l=21n nfin=4 $ keeper, off while the slave drives, under 0.01 ps a sigma
Np_hxr_qb phx_qb rstb_qb vdd vdd pmos_lvt l=21n nfin=4 $ x = nand(y, rstb), forced high in reset
Np_hxc_qb x_qb ckd_qb phx_qb vdd pmos_lvt l=21n nfin=4
Nn_hxc_qb x_qb cke_qb nhx_qb vss nmos_lvt l=21n nfin=4
Nn_hxd_qb nhx_qb y_qb nhr_qb vss nmos_lvt l=21n nfin=4
Nn_hxr_qb nhr_qb rstb_qb vss vss nmos_lvt l=21n nfin=4
Np_hyr_qb phr_qb rst_qb vdd vdd pmos_lvt l=21n nfin=4 $ y = nor(x, rst), forced low in reset
Np_hyd_qb phy_qb x_qb phr_qb vdd pmos_lvt l=21n nfin=4
Np_hyc_qb y_qb ckd_qb phy_qb vdd pmos_lvt l=21n nfin=4
Nn_hyc_qb y_qb cke_qb nhy_qb vss nmos_lvt l=21n nfin=4
Nn_hyd_qb nhy_qb x_qb vss vss nmos_lvt l=21n nfin=4
Nn_hyr_qb nhy_qb rst_qb vss vss nmos_lvt l=21n nfin=4
Nn_t_qb t_qb x_qb vss vss nmos_lvt l=21n nfin=32 $ into two 16-fin XOR gate pairs, 0.02 ps a sigma
Np_t_qb t_qb x_qb vdd vdd pmos_lvt l=21n nfin=32
Nn_tb_qb tb_qb y_qb vss vss nmos_lvt l=21n nfin=32 $ complement, as t
Np_tb_qb tb_qb y_qb vdd vdd pmos_lvt l=21n nfin=32
Nn_s_qb s_qb x_qb vss vss nmos_lvt l=21n nfin=2 $ state for the release chain
Np_s_qb s_qb x_qb vdd vdd pmos_lvt l=21n nfin=2
Nn_sd_qb vss y_qb vss vss nmos_lvt l=21n nfin=2 $ loads y as s loads x
Np_sd_qb vdd y_qb vdd vdd pmos_lvt l=21n nfin=2

* Release chain
* Each SR latch holds the next toggle in reset until the previous phase has
* toggled once after rst falls. The toggles then always start in the order
* i, q, ib, qb, whatever the phase at release, and a toggle that powered up
* in the wrong state is cleared by rst within a phase cycle. The NORs that
* release a toggle have 4 fins, so the release reaches the next toggle's
* reset latch at least 27 ps before its rising edge at ss_125c with 0.3 fF
* wires.
Np_eq1 eqs_q rst vdd vdd pmos_lvt l=21n nfin=2 $ en_q = nor(rst, rst_q)
Np_eq2 en_q rst_q eqs_q vdd pmos_lvt l=21n nfin=2
Nn_eq1 en_q rst vss vss nmos_lvt l=21n nfin=2
Nn_eq2 en_q rst_q vss vss nmos_lvt l=21n nfin=2
Np_rq1 rqs_q s_i vdd vdd pmos_lvt l=21n nfin=4 $ rst_q = nor(s_i, en_q)
Np_rq2 rst_q en_q rqs_q vdd pmos_lvt l=21n nfin=4
Nn_rq1 rst_q s_i vss vss nmos_lvt l=21n nfin=4
Nn_rq2 rst_q en_q vss vss nmos_lvt l=21n nfin=4

Np_eib1 eqs_ib rst vdd vdd pmos_lvt l=21n nfin=2
Np_eib2 en_ib rst_ib eqs_ib vdd pmos_lvt l=21n nfin=2
Nn_eib1 en_ib rst vss vss nmos_lvt l=21n nfin=2
Nn_eib2 en_ib rst_ib vss vss nmos_lvt l=21n nfin=2
Np_rib1 rqs_ib s_q vdd vdd pmos_lvt l=21n nfin=4
Np_rib2 rst_ib en_ib rqs_ib vdd pmos_lvt l=21n nfin=4
Nn_rib1 rst_ib s_q vss vss nmos_lvt l=21n nfin=4
Nn_rib2 rst_ib en_ib vss vss nmos_lvt l=21n nfin=4

Np_eqb1 eqs_qb rst vdd vdd pmos_lvt l=21n nfin=2
Np_eqb2 en_qb rst_qb eqs_qb vdd pmos_lvt l=21n nfin=2
Nn_eqb1 en_qb rst vss vss nmos_lvt l=21n nfin=2
Nn_eqb2 en_qb rst_qb vss vss nmos_lvt l=21n nfin=2
Np_rqb1 rqs_qb s_ib vdd vdd pmos_lvt l=21n nfin=4
Np_rqb2 rst_qb en_qb rqs_qb vdd pmos_lvt l=21n nfin=4
Nn_rqb1 rst_qb s_ib vss vss nmos_lvt l=21n nfin=4
Nn_rqb2 rst_qb en_qb vss vss nmos_lvt l=21n nfin=4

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
* same delay terms. The XORs have 16 fins and drive two 16-fin multiplexer
* inputs. Their share of each spacing after chopping was 0.09 ps sigma at
* ss_125c with 0.3 fF wires.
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
* multiplexer in A and in B. They have 16 fins, and their share after
* chopping was 0.14 ps sigma at ss_125c with 0.3 fF wires. With 24 fins the
* enable gates could not hold their nodes against the multiplexers' kick
* after a sel edge, and ngspice stopped on a step too small at ff_m40c.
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
* the reason given at the decoders. A driver's mismatch shifts all four
* spacings of its path alike, 0.15 ps sigma after chopping at ss_125c with
* 0.3 fF wires, which the skew loop does not see.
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
* rst holds clk_c low, so the StrongARM stays in precharge and the result
* latch keeps dout while the detector sleeps.
Nn_k1 clkb_c clk vss vss nmos_lvt l=21n nfin=1
Np_k1 clkb_c clk vdd vdd pmos_lvt l=21n nfin=1
Np_k3 kg rst vdd vdd pmos_lvt l=21n nfin=8 $ clk_c = nor(clkb_c, rst), 8+8 fins in series for the 4 of an inverter
Np_k2 clk_c clkb_c kg vdd pmos_lvt l=21n nfin=8
Nn_k2 clk_c clkb_c vss vss nmos_lvt l=21n nfin=4 $ drives the tail and four reset gates
Nn_k3 clk_c rst vss vss nmos_lvt l=21n nfin=4

* StrongARM comparator
* Evaluates while clk is high. The side with the higher input pulls its own
* output low, so on falls when a2 is below b2 (spacing A longer). The pair
* and latch are sized for offset, because the skew loop must trim past it.
* The trims reach about 25 ps of compared difference either side, less up
* to 7.5 ps of untrimmed spacing difference at ss_125c. With a 16-fin pair
* and 4-fin latch the offset was 6.0 to 7.0 mV sigma over 64 draws (up to
* 4.2 ps), so four sigma came to 17 ps.
Nn_tail tail clk_c vss vss nmos_lvt l=21n nfin=4 $ about 150 uA, 1.8 mS a side in the pair at tt_25c
Nn_inp dp a2 tail vss nmos_lvt l=21n nfin=64 $ offset 2.6 to 3.0 mV sigma over 64 draws, 4 sigma 7 ps at ss_125c
Nn_inn dn b2 tail vss nmos_lvt l=21n nfin=64
Nn_lp op on dp vss nmos_lvt l=21n nfin=16 $ latch, a quarter of the pair, referred to the input through the pair gain
Nn_ln on op dn vss nmos_lvt l=21n nfin=16
Np_lp op on vdd vdd pmos_lvt l=21n nfin=16
Np_ln on op vdd vdd pmos_lvt l=21n nfin=16
Np_rop op clk_c vdd vdd pmos_lvt l=21n nfin=2 $ reset, 2 ns to precharge
Np_ron on clk_c vdd vdd pmos_lvt l=21n nfin=2
Np_rdp dp clk_c vdd vdd pmos_lvt l=21n nfin=2
Np_rdn dn clk_c vdd vdd pmos_lvt l=21n nfin=2

* Integration capacitors
* The pair integrates its own noise and the reset kT/C of dp and dn onto these
* nodes. With only the device and wire capacitance (0.26 fF) the input noise
* was 2.2 mV rms at tt_25c and 2.8 mV at ss_125c. With 40 fF and the 64-fin
* pair the estimate is 0.19, 0.23 and 0.18 mV at tt_25c, ss_125c and ff_m40c
* (0.11, 0.14 and 0.10 ps), and the integration lasts 0.27 ns at ss_125c,
* well inside the 2 ns that clk is high.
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
Cw_ckr_i ckr_i vss {cwire}
Cw_ckd_i ckd_i vss {cwire}
Cw_cke_i cke_i vss {cwire}
Cw_ckc_i ckc_i vss {cwire}
Cw_pl_i pl_i vss {cwire}
Cw_nl_i nl_i vss {cwire}
Cw_rlb_i rlb_i vss {cwire}
Cw_plk_i plk_i vss {cwire}
Cw_nlk_i nlk_i vss {cwire}
Cw_rl_i rl_i vss {cwire}
Cw_rstb_i rstb_i vss {cwire}
Cw_pma_i pma_i vss {cwire}
Cw_nma_i nma_i vss {cwire}
Cw_pmb_i pmb_i vss {cwire}
Cw_nmb_i nmb_i vss {cwire}
Cw_ma_i ma_i vss {cwire}
Cw_mb_i mb_i vss {cwire}
Cw_pka_i pka_i vss {cwire}
Cw_nka_i nka_i vss {cwire}
Cw_pkb_i pkb_i vss {cwire}
Cw_nkb_i nkb_i vss {cwire}
Cw_psx_i psx_i vss {cwire}
Cw_nsx_i nsx_i vss {cwire}
Cw_psy_i psy_i vss {cwire}
Cw_nsy_i nsy_i vss {cwire}
Cw_phx_i phx_i vss {cwire}
Cw_nhx_i nhx_i vss {cwire}
Cw_nhr_i nhr_i vss {cwire}
Cw_phr_i phr_i vss {cwire}
Cw_phy_i phy_i vss {cwire}
Cw_nhy_i nhy_i vss {cwire}
Cw_x_i x_i vss {cwire}
Cw_y_i y_i vss {cwire}
Cw_t_i t_i vss {cwire}
Cw_tb_i tb_i vss {cwire}
Cw_s_i s_i vss {cwire}
Cw_ckb_q ckb_q vss {cwire}
Cw_ckr_q ckr_q vss {cwire}
Cw_ckd_q ckd_q vss {cwire}
Cw_cke_q cke_q vss {cwire}
Cw_ckc_q ckc_q vss {cwire}
Cw_pl_q pl_q vss {cwire}
Cw_nl_q nl_q vss {cwire}
Cw_rlb_q rlb_q vss {cwire}
Cw_plk_q plk_q vss {cwire}
Cw_nlk_q nlk_q vss {cwire}
Cw_rl_q rl_q vss {cwire}
Cw_rstb_q rstb_q vss {cwire}
Cw_pma_q pma_q vss {cwire}
Cw_nma_q nma_q vss {cwire}
Cw_pmb_q pmb_q vss {cwire}
Cw_nmb_q nmb_q vss {cwire}
Cw_ma_q ma_q vss {cwire}
Cw_mb_q mb_q vss {cwire}
Cw_pka_q pka_q vss {cwire}
Cw_nka_q nka_q vss {cwire}
Cw_pkb_q pkb_q vss {cwire}
Cw_nkb_q nkb_q vss {cwire}
Cw_psx_q psx_q vss {cwire}
Cw_nsx_q nsx_q vss {cwire}
Cw_psy_q psy_q vss {cwire}
Cw_nsy_q nsy_q vss {cwire}
Cw_phx_q phx_q vss {cwire}
Cw_nhx_q nhx_q vss {cwire}
Cw_nhr_q nhr_q vss {cwire}
Cw_phr_q phr_q vss {cwire}
Cw_phy_q phy_q vss {cwire}
Cw_nhy_q nhy_q vss {cwire}
Cw_x_q x_q vss {cwire}
Cw_y_q y_q vss {cwire}
Cw_t_q t_q vss {cwire}
Cw_tb_q tb_q vss {cwire}
Cw_s_q s_q vss {cwire}
Cw_rst_q rst_q vss {cwire}
Cw_ckb_ib ckb_ib vss {cwire}
Cw_ckr_ib ckr_ib vss {cwire}
Cw_ckd_ib ckd_ib vss {cwire}
Cw_cke_ib cke_ib vss {cwire}
Cw_ckc_ib ckc_ib vss {cwire}
Cw_pl_ib pl_ib vss {cwire}
Cw_nl_ib nl_ib vss {cwire}
Cw_rlb_ib rlb_ib vss {cwire}
Cw_plk_ib plk_ib vss {cwire}
Cw_nlk_ib nlk_ib vss {cwire}
Cw_rl_ib rl_ib vss {cwire}
Cw_rstb_ib rstb_ib vss {cwire}
Cw_pma_ib pma_ib vss {cwire}
Cw_nma_ib nma_ib vss {cwire}
Cw_pmb_ib pmb_ib vss {cwire}
Cw_nmb_ib nmb_ib vss {cwire}
Cw_ma_ib ma_ib vss {cwire}
Cw_mb_ib mb_ib vss {cwire}
Cw_pka_ib pka_ib vss {cwire}
Cw_nka_ib nka_ib vss {cwire}
Cw_pkb_ib pkb_ib vss {cwire}
Cw_nkb_ib nkb_ib vss {cwire}
Cw_psx_ib psx_ib vss {cwire}
Cw_nsx_ib nsx_ib vss {cwire}
Cw_psy_ib psy_ib vss {cwire}
Cw_nsy_ib nsy_ib vss {cwire}
Cw_phx_ib phx_ib vss {cwire}
Cw_nhx_ib nhx_ib vss {cwire}
Cw_nhr_ib nhr_ib vss {cwire}
Cw_phr_ib phr_ib vss {cwire}
Cw_phy_ib phy_ib vss {cwire}
Cw_nhy_ib nhy_ib vss {cwire}
Cw_x_ib x_ib vss {cwire}
Cw_y_ib y_ib vss {cwire}
Cw_t_ib t_ib vss {cwire}
Cw_tb_ib tb_ib vss {cwire}
Cw_s_ib s_ib vss {cwire}
Cw_rst_ib rst_ib vss {cwire}
Cw_ckb_qb ckb_qb vss {cwire}
Cw_ckr_qb ckr_qb vss {cwire}
Cw_ckd_qb ckd_qb vss {cwire}
Cw_cke_qb cke_qb vss {cwire}
Cw_ckc_qb ckc_qb vss {cwire}
Cw_pl_qb pl_qb vss {cwire}
Cw_nl_qb nl_qb vss {cwire}
Cw_rlb_qb rlb_qb vss {cwire}
Cw_plk_qb plk_qb vss {cwire}
Cw_nlk_qb nlk_qb vss {cwire}
Cw_rl_qb rl_qb vss {cwire}
Cw_rstb_qb rstb_qb vss {cwire}
Cw_pma_qb pma_qb vss {cwire}
Cw_nma_qb nma_qb vss {cwire}
Cw_pmb_qb pmb_qb vss {cwire}
Cw_nmb_qb nmb_qb vss {cwire}
Cw_ma_qb ma_qb vss {cwire}
Cw_mb_qb mb_qb vss {cwire}
Cw_pka_qb pka_qb vss {cwire}
Cw_nka_qb nka_qb vss {cwire}
Cw_pkb_qb pkb_qb vss {cwire}
Cw_nkb_qb nkb_qb vss {cwire}
Cw_psx_qb psx_qb vss {cwire}
Cw_nsx_qb nsx_qb vss {cwire}
Cw_psy_qb psy_qb vss {cwire}
Cw_nsy_qb nsy_qb vss {cwire}
Cw_phx_qb phx_qb vss {cwire}
Cw_nhx_qb nhx_qb vss {cwire}
Cw_nhr_qb nhr_qb vss {cwire}
Cw_phr_qb phr_qb vss {cwire}
Cw_phy_qb phy_qb vss {cwire}
Cw_nhy_qb nhy_qb vss {cwire}
Cw_x_qb x_qb vss {cwire}
Cw_y_qb y_qb vss {cwire}
Cw_t_qb t_qb vss {cwire}
Cw_tb_qb tb_qb vss {cwire}
Cw_s_qb s_qb vss {cwire}
Cw_rst_qb rst_qb vss {cwire}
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
Cw_kg kg vss {cwire}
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
