* Quadrature-error detector

.subckt quad_detector i q ib qb sel1 sel0 chop clk rst dout vdd vss

* Slot toggles
* Each slot's phase toggles a master-slave flip-flop on its rising edge, so the XOR
* of two toggle outputs is high for exactly their rising-edge spacing and
* duty-cycle error does not enter. Both stages are clocked inverters with
* clocked keepers, built once for x and once for y, so no node is written
* against a latch and the master has settled long before the edge. The
* slave's falling output is timed by ckd and its rising output by cke, one
* inverter later, for x and y alike, so t and tb have the same mean delay
* over a rise and a fall.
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
* The first clock inverter's threshold is compared with the phase edge, so
* that inverter is skewed to a large NMOS that sets the trip point on the
* rising edge. The sigmas below are the shift of the toggle's mean output
* delay for a one-sigma threshold shift of the device, at ss_125c with
* 0.3 fF wires. With the rotator they are common to every pair.

* Input rotator
* Slot k takes phase (sel + k) mod 4 through a transmission gate, so pair sel
* compares slot 0 to slot 1 with slot 1 to slot 2 for every sel, through the
* same toggles, XORs, multiplexers, drivers, averagers and comparator. Every
* offset of the detector behind the gates is then common to the four pairs,
* and the skew loop's solve, whose rows sum to zero, removes it. What is left
* is the mismatch of the gates themselves. Slot 3 is a copy of a toggle's
* input stage, so every phase always drives one gate and one slot and the
* phase loads do not change with sel. The toggles must restart after a sel
* change, which the logic does with a one-cycle rst pulse.
Nn_s1b sel1b sel1 vss vss nmos_lvt l=21n nfin=1
Np_s1b sel1b sel1 vdd vdd pmos_lvt l=21n nfin=1
Nn_s1d sel1d sel1b vss vss nmos_lvt l=21n nfin=1
Np_s1d sel1d sel1b vdd vdd pmos_lvt l=21n nfin=1
Nn_s0b sel0b sel0 vss vss nmos_lvt l=21n nfin=1
Np_s0b sel0b sel0 vdd vdd pmos_lvt l=21n nfin=1
Nn_s0d sel0d sel0b vss vss nmos_lvt l=21n nfin=1
Np_s0d sel0d sel0b vdd vdd pmos_lvt l=21n nfin=1

Np_d0a hd0 sel1d vdd vdd pmos_lvt l=21n nfin=1 $ dec0 = (sel == 0), by nor of the bits
Np_d0b dec0 sel0d hd0 vdd pmos_lvt l=21n nfin=1
Nn_d0a dec0 sel1d vss vss nmos_lvt l=21n nfin=1
Nn_d0b dec0 sel0d vss vss nmos_lvt l=21n nfin=1
Nn_rn0 rotn0 dec0 vss vss nmos_lvt l=21n nfin=2
Np_rn0 rotn0 dec0 vdd vdd pmos_lvt l=21n nfin=2
Nn_ro0 rot0 rotn0 vss vss nmos_lvt l=21n nfin=8 $ each line drives four 16-fin gates and holds them against the phases' kick
Np_ro0 rot0 rotn0 vdd vdd pmos_lvt l=21n nfin=8
Nn_rc0 rotb0 rot0 vss vss nmos_lvt l=21n nfin=8
Np_rc0 rotb0 rot0 vdd vdd pmos_lvt l=21n nfin=8

Np_d1a hd1 sel1d vdd vdd pmos_lvt l=21n nfin=1
Np_d1b dec1 sel0b hd1 vdd pmos_lvt l=21n nfin=1
Nn_d1a dec1 sel1d vss vss nmos_lvt l=21n nfin=1
Nn_d1b dec1 sel0b vss vss nmos_lvt l=21n nfin=1
Nn_rn1 rotn1 dec1 vss vss nmos_lvt l=21n nfin=2
Np_rn1 rotn1 dec1 vdd vdd pmos_lvt l=21n nfin=2
Nn_ro1 rot1 rotn1 vss vss nmos_lvt l=21n nfin=8
Np_ro1 rot1 rotn1 vdd vdd pmos_lvt l=21n nfin=8
Nn_rc1 rotb1 rot1 vss vss nmos_lvt l=21n nfin=8
Np_rc1 rotb1 rot1 vdd vdd pmos_lvt l=21n nfin=8

Np_d2a hd2 sel1b vdd vdd pmos_lvt l=21n nfin=1
Np_d2b dec2 sel0d hd2 vdd pmos_lvt l=21n nfin=1
Nn_d2a dec2 sel1b vss vss nmos_lvt l=21n nfin=1
Nn_d2b dec2 sel0d vss vss nmos_lvt l=21n nfin=1
Nn_rn2 rotn2 dec2 vss vss nmos_lvt l=21n nfin=2
Np_rn2 rotn2 dec2 vdd vdd pmos_lvt l=21n nfin=2
Nn_ro2 rot2 rotn2 vss vss nmos_lvt l=21n nfin=8
Np_ro2 rot2 rotn2 vdd vdd pmos_lvt l=21n nfin=8
Nn_rc2 rotb2 rot2 vss vss nmos_lvt l=21n nfin=8
Np_rc2 rotb2 rot2 vdd vdd pmos_lvt l=21n nfin=8

Np_d3a hd3 sel1b vdd vdd pmos_lvt l=21n nfin=1
Np_d3b dec3 sel0b hd3 vdd pmos_lvt l=21n nfin=1
Nn_d3a dec3 sel1b vss vss nmos_lvt l=21n nfin=1
Nn_d3b dec3 sel0b vss vss nmos_lvt l=21n nfin=1
Nn_rn3 rotn3 dec3 vss vss nmos_lvt l=21n nfin=2
Np_rn3 rotn3 dec3 vdd vdd pmos_lvt l=21n nfin=2
Nn_ro3 rot3 rotn3 vss vss nmos_lvt l=21n nfin=8
Np_ro3 rot3 rotn3 vdd vdd pmos_lvt l=21n nfin=8
Nn_rc3 rotb3 rot3 vss vss nmos_lvt l=21n nfin=8
Np_rc3 rotb3 rot3 vdd vdd pmos_lvt l=21n nfin=8
Nn_g0i i rot0 in_0 vss nmos_lvt l=21n nfin=16 $ 16+16 fins, a few ps into the toggle's input, whose mismatch is what the loop keeps
Np_g0i i rotb0 in_0 vdd pmos_lvt l=21n nfin=16
Nn_g0q q rot1 in_0 vss nmos_lvt l=21n nfin=16
Np_g0q q rotb1 in_0 vdd pmos_lvt l=21n nfin=16
Nn_g0ib ib rot2 in_0 vss nmos_lvt l=21n nfin=16
Np_g0ib ib rotb2 in_0 vdd pmos_lvt l=21n nfin=16
Nn_g0qb qb rot3 in_0 vss nmos_lvt l=21n nfin=16
Np_g0qb qb rotb3 in_0 vdd pmos_lvt l=21n nfin=16

Nn_g1i i rot3 in_1 vss nmos_lvt l=21n nfin=16
Np_g1i i rotb3 in_1 vdd pmos_lvt l=21n nfin=16
Nn_g1q q rot0 in_1 vss nmos_lvt l=21n nfin=16
Np_g1q q rotb0 in_1 vdd pmos_lvt l=21n nfin=16
Nn_g1ib ib rot1 in_1 vss nmos_lvt l=21n nfin=16
Np_g1ib ib rotb1 in_1 vdd pmos_lvt l=21n nfin=16
Nn_g1qb qb rot2 in_1 vss nmos_lvt l=21n nfin=16
Np_g1qb qb rotb2 in_1 vdd pmos_lvt l=21n nfin=16

Nn_g2i i rot2 in_2 vss nmos_lvt l=21n nfin=16
Np_g2i i rotb2 in_2 vdd pmos_lvt l=21n nfin=16
Nn_g2q q rot3 in_2 vss nmos_lvt l=21n nfin=16
Np_g2q q rotb3 in_2 vdd pmos_lvt l=21n nfin=16
Nn_g2ib ib rot0 in_2 vss nmos_lvt l=21n nfin=16
Np_g2ib ib rotb0 in_2 vdd pmos_lvt l=21n nfin=16
Nn_g2qb qb rot1 in_2 vss nmos_lvt l=21n nfin=16
Np_g2qb qb rotb1 in_2 vdd pmos_lvt l=21n nfin=16

Nn_g3i i rot1 in_3 vss nmos_lvt l=21n nfin=16
Np_g3i i rotb1 in_3 vdd pmos_lvt l=21n nfin=16
Nn_g3q q rot2 in_3 vss nmos_lvt l=21n nfin=16
Np_g3q q rotb2 in_3 vdd pmos_lvt l=21n nfin=16
Nn_g3ib ib rot3 in_3 vss nmos_lvt l=21n nfin=16
Np_g3ib ib rotb3 in_3 vdd pmos_lvt l=21n nfin=16
Nn_g3qb qb rot0 in_3 vss nmos_lvt l=21n nfin=16
Np_g3qb qb rotb0 in_3 vdd pmos_lvt l=21n nfin=16
* slot 3, the input stage of a toggle and the gates its ckb drives
Nn_ck1_3 ckb_3 in_3 vss vss nmos_lvt l=21n nfin=64
Np_ck1_3 ckb_3 in_3 vdd vdd pmos_lvt l=21n nfin=8
Np_ck2_3 ckd_3 ckb_3 vdd vdd pmos_lvt l=21n nfin=56
Nn_ck2_3 ckd_3 ckb_3 vss vss nmos_lvt l=21n nfin=16
Nn_cb_3 ckc_3 ckb_3 vss vss nmos_lvt l=21n nfin=6
Np_cb_3 ckc_3 ckb_3 vdd vdd pmos_lvt l=21n nfin=6
Nn_lc_3 vss ckb_3 vss vss nmos_lvt l=21n nfin=6
Np_lkc_3 vdd ckb_3 vdd vdd pmos_lvt l=21n nfin=6

* slot 0 toggle
Nn_ck1_0 ckb_0 in_0 vss vss nmos_lvt l=21n nfin=64 $ trip point on the rising phase, 0.10 ps a sigma with 64 fins
Np_ck1_0 ckb_0 in_0 vdd vdd pmos_lvt l=21n nfin=8 $ times only the falling phase, kept small for the phase's load
Np_cr_0 ckr_0 rl_0 vdd vdd pmos_lvt l=21n nfin=56 $ ckd = nor(ckb, rl), 56+56 fins raise ckd into about 130 fins, 0.01 ps a sigma
Np_ck2_0 ckd_0 ckb_0 ckr_0 vdd pmos_lvt l=21n nfin=56 $ 0.03 ps a sigma
Nn_ck2_0 ckd_0 ckb_0 vss vss nmos_lvt l=21n nfin=16 $ ckd falls on the falling phase, outside the timing
Nn_cr_0 ckd_0 rl_0 vss vss nmos_lvt l=21n nfin=8 $ holds ckd low in reset
Nn_ck3_0 cke_0 ckd_0 vss vss nmos_lvt l=21n nfin=32 $ cke times the rising outputs, 0.02 ps a sigma, 0.06 ps with 16 fins
Np_ck3_0 cke_0 ckd_0 vdd vdd pmos_lvt l=21n nfin=32
Nn_cb_0 ckc_0 ckb_0 vss vss nmos_lvt l=21n nfin=6 $ clock of the reset latch
Np_cb_0 ckc_0 ckb_0 vdd vdd pmos_lvt l=21n nfin=6
Np_ld_0 pl_0 rst vdd vdd pmos_lvt l=21n nfin=6 $ reset latch, open while the phase is low, sized with rl for the release time
Np_lc_0 rlb_0 ckc_0 pl_0 vdd pmos_lvt l=21n nfin=6
Nn_lc_0 rlb_0 ckb_0 nl_0 vss nmos_lvt l=21n nfin=6
Nn_ld_0 nl_0 rst vss vss nmos_lvt l=21n nfin=6
Np_lkd_0 plk_0 rl_0 vdd vdd pmos_lvt l=21n nfin=6
Np_lkc_0 rlb_0 ckb_0 plk_0 vdd pmos_lvt l=21n nfin=6
Nn_lkc_0 rlb_0 ckc_0 nlk_0 vss nmos_lvt l=21n nfin=6
Nn_lkd_0 nlk_0 rl_0 vss vss nmos_lvt l=21n nfin=6
Nn_rl_0 rl_0 rlb_0 vss vss nmos_lvt l=21n nfin=16 $ drives the 64 fins of the clock gate
Np_rl_0 rl_0 rlb_0 vdd vdd pmos_lvt l=21n nfin=16
Nn_rb_0 rstb_0 rst vss vss nmos_lvt l=21n nfin=2 $ for the x keeper's reset
Np_rb_0 rstb_0 rst vdd vdd pmos_lvt l=21n nfin=2
Np_mad_0 pma_0 x_0 vdd vdd pmos_lvt l=21n nfin=8 $ master, settles 45 ps after it opens, 175 ps before the slave opens
Np_mac_0 ma_0 ckd_0 pma_0 vdd pmos_lvt l=21n nfin=8
Nn_mac_0 ma_0 cke_0 nma_0 vss nmos_lvt l=21n nfin=8
Nn_mad_0 nma_0 x_0 vss vss nmos_lvt l=21n nfin=8
Np_mbd_0 pmb_0 y_0 vdd vdd pmos_lvt l=21n nfin=8
Np_mbc_0 mb_0 ckd_0 pmb_0 vdd pmos_lvt l=21n nfin=8
Nn_mbc_0 mb_0 cke_0 nmb_0 vss nmos_lvt l=21n nfin=8
Nn_mbd_0 nmb_0 y_0 vss vss nmos_lvt l=21n nfin=8
Np_kad_0 pka_0 mb_0 vdd vdd pmos_lvt l=21n nfin=4 $ hold the master while the slave switches, under 0.01 ps a sigma
Np_kac_0 ma_0 cke_0 pka_0 vdd pmos_lvt l=21n nfin=4
Nn_kac_0 ma_0 ckd_0 nka_0 vss nmos_lvt l=21n nfin=4
Nn_kad_0 nka_0 mb_0 vss vss nmos_lvt l=21n nfin=4
Np_kbd_0 pkb_0 ma_0 vdd vdd pmos_lvt l=21n nfin=4
Np_kbc_0 mb_0 cke_0 pkb_0 vdd pmos_lvt l=21n nfin=4
Nn_kbc_0 mb_0 ckd_0 nkb_0 vss nmos_lvt l=21n nfin=4
Nn_kbd_0 nkb_0 ma_0 vss vss nmos_lvt l=21n nfin=4
Np_sxd_0 psx_0 mb_0 vdd vdd pmos_lvt l=21n nfin=32 $ data at the rail, so the switching output does not kick the master, 0.01 ps a sigma
Np_sxc_0 x_0 cke_0 psx_0 vdd pmos_lvt l=21n nfin=32 $ clock at the output, 32 fins into 64 fins of output inverter, 0.03 ps a sigma, 0.04 ps with 24
Nn_sxc_0 x_0 ckd_0 nsx_0 vss nmos_lvt l=21n nfin=32
Nn_sxd_0 nsx_0 mb_0 vss vss nmos_lvt l=21n nfin=32
Np_syd_0 psy_0 ma_0 vdd vdd pmos_lvt l=21n nfin=32
Np_syc_0 y_0 cke_0 psy_0 vdd pmos_lvt l=21n nfin=32
Nn_syc_0 y_0 ckd_0 nsy_0 vss nmos_lvt l=21n nfin=32
Nn_syd_0 nsy_0 ma_0 vss vss nmos_lvt l=21n nfin=32
Np_hxd_0 phx_0 y_0 vdd vdd pmos_lvt l=21n nfin=4 $ keeper, off while the slave drives, under 0.01 ps a sigma
Np_hxr_0 phx_0 rstb_0 vdd vdd pmos_lvt l=21n nfin=4 $ x = nand(y, rstb), forced high in reset
Np_hxc_0 x_0 ckd_0 phx_0 vdd pmos_lvt l=21n nfin=4
Nn_hxc_0 x_0 cke_0 nhx_0 vss nmos_lvt l=21n nfin=4
Nn_hxd_0 nhx_0 y_0 nhr_0 vss nmos_lvt l=21n nfin=4
Nn_hxr_0 nhr_0 rstb_0 vss vss nmos_lvt l=21n nfin=4
Np_hyr_0 phr_0 rst vdd vdd pmos_lvt l=21n nfin=4 $ y = nor(x, rst), forced low in reset
Np_hyd_0 phy_0 x_0 phr_0 vdd pmos_lvt l=21n nfin=4
Np_hyc_0 y_0 ckd_0 phy_0 vdd pmos_lvt l=21n nfin=4
Nn_hyc_0 y_0 cke_0 nhy_0 vss nmos_lvt l=21n nfin=4
Nn_hyd_0 nhy_0 x_0 vss vss nmos_lvt l=21n nfin=4
Nn_hyr_0 nhy_0 rst vss vss nmos_lvt l=21n nfin=4
Nn_t_0 t_0 x_0 vss vss nmos_lvt l=21n nfin=32 $ into two 16-fin XOR gate pairs, 0.02 ps a sigma
Np_t_0 t_0 x_0 vdd vdd pmos_lvt l=21n nfin=32
Nn_tb_0 tb_0 y_0 vss vss nmos_lvt l=21n nfin=32 $ complement, as t
Np_tb_0 tb_0 y_0 vdd vdd pmos_lvt l=21n nfin=32
Nn_s_0 s_0 x_0 vss vss nmos_lvt l=21n nfin=2 $ state for the release chain
Np_s_0 s_0 x_0 vdd vdd pmos_lvt l=21n nfin=2
Nn_sd_0 vss y_0 vss vss nmos_lvt l=21n nfin=2 $ loads y as s loads x
Np_sd_0 vdd y_0 vdd vdd pmos_lvt l=21n nfin=2

* slot 1 toggle
Nn_ck1_1 ckb_1 in_1 vss vss nmos_lvt l=21n nfin=64 $ trip point on the rising phase, 0.10 ps a sigma with 64 fins
Np_ck1_1 ckb_1 in_1 vdd vdd pmos_lvt l=21n nfin=8 $ times only the falling phase, kept small for the phase's load
Np_cr_1 ckr_1 rl_1 vdd vdd pmos_lvt l=21n nfin=56 $ ckd = nor(ckb, rl), 56+56 fins raise ckd into about 130 fins, 0.01 ps a sigma
Np_ck2_1 ckd_1 ckb_1 ckr_1 vdd pmos_lvt l=21n nfin=56 $ 0.03 ps a sigma
Nn_ck2_1 ckd_1 ckb_1 vss vss nmos_lvt l=21n nfin=16 $ ckd falls on the falling phase, outside the timing
Nn_cr_1 ckd_1 rl_1 vss vss nmos_lvt l=21n nfin=8 $ holds ckd low in reset
Nn_ck3_1 cke_1 ckd_1 vss vss nmos_lvt l=21n nfin=32 $ cke times the rising outputs, 0.02 ps a sigma, 0.06 ps with 16 fins
Np_ck3_1 cke_1 ckd_1 vdd vdd pmos_lvt l=21n nfin=32
Nn_cb_1 ckc_1 ckb_1 vss vss nmos_lvt l=21n nfin=6 $ clock of the reset latch
Np_cb_1 ckc_1 ckb_1 vdd vdd pmos_lvt l=21n nfin=6
Np_ld_1 pl_1 rst_1 vdd vdd pmos_lvt l=21n nfin=6 $ reset latch, open while the phase is low, sized with rl for the release time
Np_lc_1 rlb_1 ckc_1 pl_1 vdd pmos_lvt l=21n nfin=6
Nn_lc_1 rlb_1 ckb_1 nl_1 vss nmos_lvt l=21n nfin=6
Nn_ld_1 nl_1 rst_1 vss vss nmos_lvt l=21n nfin=6
Np_lkd_1 plk_1 rl_1 vdd vdd pmos_lvt l=21n nfin=6
Np_lkc_1 rlb_1 ckb_1 plk_1 vdd pmos_lvt l=21n nfin=6
Nn_lkc_1 rlb_1 ckc_1 nlk_1 vss nmos_lvt l=21n nfin=6
Nn_lkd_1 nlk_1 rl_1 vss vss nmos_lvt l=21n nfin=6
Nn_rl_1 rl_1 rlb_1 vss vss nmos_lvt l=21n nfin=16 $ drives the 64 fins of the clock gate
Np_rl_1 rl_1 rlb_1 vdd vdd pmos_lvt l=21n nfin=16
Nn_rb_1 rstb_1 rst_1 vss vss nmos_lvt l=21n nfin=2 $ for the x keeper's reset
Np_rb_1 rstb_1 rst_1 vdd vdd pmos_lvt l=21n nfin=2
Np_mad_1 pma_1 x_1 vdd vdd pmos_lvt l=21n nfin=8 $ master, settles 45 ps after it opens, 175 ps before the slave opens
Np_mac_1 ma_1 ckd_1 pma_1 vdd pmos_lvt l=21n nfin=8
Nn_mac_1 ma_1 cke_1 nma_1 vss nmos_lvt l=21n nfin=8
Nn_mad_1 nma_1 x_1 vss vss nmos_lvt l=21n nfin=8
Np_mbd_1 pmb_1 y_1 vdd vdd pmos_lvt l=21n nfin=8
Np_mbc_1 mb_1 ckd_1 pmb_1 vdd pmos_lvt l=21n nfin=8
Nn_mbc_1 mb_1 cke_1 nmb_1 vss nmos_lvt l=21n nfin=8
Nn_mbd_1 nmb_1 y_1 vss vss nmos_lvt l=21n nfin=8
Np_kad_1 pka_1 mb_1 vdd vdd pmos_lvt l=21n nfin=4 $ hold the master while the slave switches, under 0.01 ps a sigma
Np_kac_1 ma_1 cke_1 pka_1 vdd pmos_lvt l=21n nfin=4
Nn_kac_1 ma_1 ckd_1 nka_1 vss nmos_lvt l=21n nfin=4
Nn_kad_1 nka_1 mb_1 vss vss nmos_lvt l=21n nfin=4
Np_kbd_1 pkb_1 ma_1 vdd vdd pmos_lvt l=21n nfin=4
Np_kbc_1 mb_1 cke_1 pkb_1 vdd pmos_lvt l=21n nfin=4
Nn_kbc_1 mb_1 ckd_1 nkb_1 vss nmos_lvt l=21n nfin=4
Nn_kbd_1 nkb_1 ma_1 vss vss nmos_lvt l=21n nfin=4
Np_sxd_1 psx_1 mb_1 vdd vdd pmos_lvt l=21n nfin=32 $ data at the rail, so the switching output does not kick the master, 0.01 ps a sigma
Np_sxc_1 x_1 cke_1 psx_1 vdd pmos_lvt l=21n nfin=32 $ clock at the output, 32 fins into 64 fins of output inverter, 0.03 ps a sigma, 0.04 ps with 24
Nn_sxc_1 x_1 ckd_1 nsx_1 vss nmos_lvt l=21n nfin=32
Nn_sxd_1 nsx_1 mb_1 vss vss nmos_lvt l=21n nfin=32
Np_syd_1 psy_1 ma_1 vdd vdd pmos_lvt l=21n nfin=32
Np_syc_1 y_1 cke_1 psy_1 vdd pmos_lvt l=21n nfin=32
Nn_syc_1 y_1 ckd_1 nsy_1 vss nmos_lvt l=21n nfin=32
Nn_syd_1 nsy_1 ma_1 vss vss nmos_lvt l=21n nfin=32
Np_hxd_1 phx_1 y_1 vdd vdd pmos_lvt l=21n nfin=4 $ keeper, off while the slave drives, under 0.01 ps a sigma
Np_hxr_1 phx_1 rstb_1 vdd vdd pmos_lvt l=21n nfin=4 $ x = nand(y, rstb), forced high in reset
Np_hxc_1 x_1 ckd_1 phx_1 vdd pmos_lvt l=21n nfin=4
Nn_hxc_1 x_1 cke_1 nhx_1 vss nmos_lvt l=21n nfin=4
Nn_hxd_1 nhx_1 y_1 nhr_1 vss nmos_lvt l=21n nfin=4
Nn_hxr_1 nhr_1 rstb_1 vss vss nmos_lvt l=21n nfin=4
Np_hyr_1 phr_1 rst_1 vdd vdd pmos_lvt l=21n nfin=4 $ y = nor(x, rst), forced low in reset
Np_hyd_1 phy_1 x_1 phr_1 vdd pmos_lvt l=21n nfin=4
Np_hyc_1 y_1 ckd_1 phy_1 vdd pmos_lvt l=21n nfin=4
Nn_hyc_1 y_1 cke_1 nhy_1 vss nmos_lvt l=21n nfin=4
Nn_hyd_1 nhy_1 x_1 vss vss nmos_lvt l=21n nfin=4
Nn_hyr_1 nhy_1 rst_1 vss vss nmos_lvt l=21n nfin=4
Nn_t_1 t_1 x_1 vss vss nmos_lvt l=21n nfin=32 $ into two 16-fin XOR gate pairs, 0.02 ps a sigma
Np_t_1 t_1 x_1 vdd vdd pmos_lvt l=21n nfin=32
Nn_tb_1 tb_1 y_1 vss vss nmos_lvt l=21n nfin=32 $ complement, as t
Np_tb_1 tb_1 y_1 vdd vdd pmos_lvt l=21n nfin=32
Nn_s_1 s_1 x_1 vss vss nmos_lvt l=21n nfin=2 $ state for the release chain
Np_s_1 s_1 x_1 vdd vdd pmos_lvt l=21n nfin=2
Nn_sd_1 vss y_1 vss vss nmos_lvt l=21n nfin=2 $ loads y as s loads x
Np_sd_1 vdd y_1 vdd vdd pmos_lvt l=21n nfin=2

* slot 2 toggle
Nn_ck1_2 ckb_2 in_2 vss vss nmos_lvt l=21n nfin=64 $ trip point on the rising phase, 0.10 ps a sigma with 64 fins
Np_ck1_2 ckb_2 in_2 vdd vdd pmos_lvt l=21n nfin=8 $ times only the falling phase, kept small for the phase's load
Np_cr_2 ckr_2 rl_2 vdd vdd pmos_lvt l=21n nfin=56 $ ckd = nor(ckb, rl), 56+56 fins raise ckd into about 130 fins, 0.01 ps a sigma
Np_ck2_2 ckd_2 ckb_2 ckr_2 vdd pmos_lvt l=21n nfin=56 $ 0.03 ps a sigma
Nn_ck2_2 ckd_2 ckb_2 vss vss nmos_lvt l=21n nfin=16 $ ckd falls on the falling phase, outside the timing
Nn_cr_2 ckd_2 rl_2 vss vss nmos_lvt l=21n nfin=8 $ holds ckd low in reset
Nn_ck3_2 cke_2 ckd_2 vss vss nmos_lvt l=21n nfin=32 $ cke times the rising outputs, 0.02 ps a sigma, 0.06 ps with 16 fins
Np_ck3_2 cke_2 ckd_2 vdd vdd pmos_lvt l=21n nfin=32
Nn_cb_2 ckc_2 ckb_2 vss vss nmos_lvt l=21n nfin=6 $ clock of the reset latch
Np_cb_2 ckc_2 ckb_2 vdd vdd pmos_lvt l=21n nfin=6
Np_ld_2 pl_2 rst_2 vdd vdd pmos_lvt l=21n nfin=6 $ reset latch, open while the phase is low, sized with rl for the release time
Np_lc_2 rlb_2 ckc_2 pl_2 vdd pmos_lvt l=21n nfin=6
Nn_lc_2 rlb_2 ckb_2 nl_2 vss nmos_lvt l=21n nfin=6
Nn_ld_2 nl_2 rst_2 vss vss nmos_lvt l=21n nfin=6
Np_lkd_2 plk_2 rl_2 vdd vdd pmos_lvt l=21n nfin=6
Np_lkc_2 rlb_2 ckb_2 plk_2 vdd pmos_lvt l=21n nfin=6
Nn_lkc_2 rlb_2 ckc_2 nlk_2 vss nmos_lvt l=21n nfin=6
Nn_lkd_2 nlk_2 rl_2 vss vss nmos_lvt l=21n nfin=6
Nn_rl_2 rl_2 rlb_2 vss vss nmos_lvt l=21n nfin=16 $ drives the 64 fins of the clock gate
Np_rl_2 rl_2 rlb_2 vdd vdd pmos_lvt l=21n nfin=16
Nn_rb_2 rstb_2 rst_2 vss vss nmos_lvt l=21n nfin=2 $ for the x keeper's reset
Np_rb_2 rstb_2 rst_2 vdd vdd pmos_lvt l=21n nfin=2
Np_mad_2 pma_2 x_2 vdd vdd pmos_lvt l=21n nfin=8 $ master, settles 45 ps after it opens, 175 ps before the slave opens
Np_mac_2 ma_2 ckd_2 pma_2 vdd pmos_lvt l=21n nfin=8
Nn_mac_2 ma_2 cke_2 nma_2 vss nmos_lvt l=21n nfin=8
Nn_mad_2 nma_2 x_2 vss vss nmos_lvt l=21n nfin=8
Np_mbd_2 pmb_2 y_2 vdd vdd pmos_lvt l=21n nfin=8
Np_mbc_2 mb_2 ckd_2 pmb_2 vdd pmos_lvt l=21n nfin=8
Nn_mbc_2 mb_2 cke_2 nmb_2 vss nmos_lvt l=21n nfin=8
Nn_mbd_2 nmb_2 y_2 vss vss nmos_lvt l=21n nfin=8
Np_kad_2 pka_2 mb_2 vdd vdd pmos_lvt l=21n nfin=4 $ hold the master while the slave switches, under 0.01 ps a sigma
Np_kac_2 ma_2 cke_2 pka_2 vdd pmos_lvt l=21n nfin=4
Nn_kac_2 ma_2 ckd_2 nka_2 vss nmos_lvt l=21n nfin=4
Nn_kad_2 nka_2 mb_2 vss vss nmos_lvt l=21n nfin=4
Np_kbd_2 pkb_2 ma_2 vdd vdd pmos_lvt l=21n nfin=4
Np_kbc_2 mb_2 cke_2 pkb_2 vdd pmos_lvt l=21n nfin=4
Nn_kbc_2 mb_2 ckd_2 nkb_2 vss nmos_lvt l=21n nfin=4
Nn_kbd_2 nkb_2 ma_2 vss vss nmos_lvt l=21n nfin=4
Np_sxd_2 psx_2 mb_2 vdd vdd pmos_lvt l=21n nfin=32 $ data at the rail, so the switching output does not kick the master, 0.01 ps a sigma
Np_sxc_2 x_2 cke_2 psx_2 vdd pmos_lvt l=21n nfin=32 $ clock at the output, 32 fins into 64 fins of output inverter, 0.03 ps a sigma, 0.04 ps with 24
Nn_sxc_2 x_2 ckd_2 nsx_2 vss nmos_lvt l=21n nfin=32
Nn_sxd_2 nsx_2 mb_2 vss vss nmos_lvt l=21n nfin=32
Np_syd_2 psy_2 ma_2 vdd vdd pmos_lvt l=21n nfin=32
Np_syc_2 y_2 cke_2 psy_2 vdd pmos_lvt l=21n nfin=32
Nn_syc_2 y_2 ckd_2 nsy_2 vss nmos_lvt l=21n nfin=32
Nn_syd_2 nsy_2 ma_2 vss vss nmos_lvt l=21n nfin=32
Np_hxd_2 phx_2 y_2 vdd vdd pmos_lvt l=21n nfin=4 $ keeper, off while the slave drives, under 0.01 ps a sigma
Np_hxr_2 phx_2 rstb_2 vdd vdd pmos_lvt l=21n nfin=4 $ x = nand(y, rstb), forced high in reset
Np_hxc_2 x_2 ckd_2 phx_2 vdd pmos_lvt l=21n nfin=4
Nn_hxc_2 x_2 cke_2 nhx_2 vss nmos_lvt l=21n nfin=4
Nn_hxd_2 nhx_2 y_2 nhr_2 vss nmos_lvt l=21n nfin=4
Nn_hxr_2 nhr_2 rstb_2 vss vss nmos_lvt l=21n nfin=4
Np_hyr_2 phr_2 rst_2 vdd vdd pmos_lvt l=21n nfin=4 $ y = nor(x, rst), forced low in reset
Np_hyd_2 phy_2 x_2 phr_2 vdd pmos_lvt l=21n nfin=4
Np_hyc_2 y_2 ckd_2 phy_2 vdd pmos_lvt l=21n nfin=4
Nn_hyc_2 y_2 cke_2 nhy_2 vss nmos_lvt l=21n nfin=4
Nn_hyd_2 nhy_2 x_2 vss vss nmos_lvt l=21n nfin=4
Nn_hyr_2 nhy_2 rst_2 vss vss nmos_lvt l=21n nfin=4
Nn_t_2 t_2 x_2 vss vss nmos_lvt l=21n nfin=32 $ into two 16-fin XOR gate pairs, 0.02 ps a sigma
Np_t_2 t_2 x_2 vdd vdd pmos_lvt l=21n nfin=32
Nn_tb_2 tb_2 y_2 vss vss nmos_lvt l=21n nfin=32 $ complement, as t
Np_tb_2 tb_2 y_2 vdd vdd pmos_lvt l=21n nfin=32
Nn_s_2 s_2 x_2 vss vss nmos_lvt l=21n nfin=2 $ state for the release chain
Np_s_2 s_2 x_2 vdd vdd pmos_lvt l=21n nfin=2
Nn_sd_2 vss y_2 vss vss nmos_lvt l=21n nfin=2 $ loads y as s loads x
Np_sd_2 vdd y_2 vdd vdd pmos_lvt l=21n nfin=2

* Release chain
* Each SR latch holds the next toggle in reset until the previous slot has
* toggled once after rst falls. The toggles then always start in the order
* of their slots, whatever the phase at release, and a toggle that powered up
* in the wrong state is cleared by rst within a phase cycle. The NORs that
* release a toggle have 4 fins, so the release reaches the next toggle's
* reset latch at least 27 ps before its rising edge at ss_125c with 0.3 fF
* wires.
Np_e11 eqs_1 rst vdd vdd pmos_lvt l=21n nfin=2 $ en_1 = nor(rst, rst_1)
Np_e12 en_1 rst_1 eqs_1 vdd pmos_lvt l=21n nfin=2
Nn_e11 en_1 rst vss vss nmos_lvt l=21n nfin=2
Nn_e12 en_1 rst_1 vss vss nmos_lvt l=21n nfin=2
Np_r11 rqs_1 s_0 vdd vdd pmos_lvt l=21n nfin=4 $ rst_1 = nor(s_0, en_1)
Np_r12 rst_1 en_1 rqs_1 vdd pmos_lvt l=21n nfin=4
Nn_r11 rst_1 s_0 vss vss nmos_lvt l=21n nfin=4
Nn_r12 rst_1 en_1 vss vss nmos_lvt l=21n nfin=4

Np_e21 eqs_2 rst vdd vdd pmos_lvt l=21n nfin=2
Np_e22 en_2 rst_2 eqs_2 vdd pmos_lvt l=21n nfin=2
Nn_e21 en_2 rst vss vss nmos_lvt l=21n nfin=2
Nn_e22 en_2 rst_2 vss vss nmos_lvt l=21n nfin=2
Np_r21 rqs_2 s_1 vdd vdd pmos_lvt l=21n nfin=4
Np_r22 rst_2 en_2 rqs_2 vdd pmos_lvt l=21n nfin=4
Nn_r21 rst_2 s_1 vss vss nmos_lvt l=21n nfin=4
Nn_r22 rst_2 en_2 vss vss nmos_lvt l=21n nfin=4

Np_ee1 eqs_run rst vdd vdd pmos_lvt l=21n nfin=2 $ run: all three toggles started
Np_ee2 run hold eqs_run vdd pmos_lvt l=21n nfin=2
Nn_ee1 run rst vss vss nmos_lvt l=21n nfin=2
Nn_ee2 run hold vss vss nmos_lvt l=21n nfin=2
Np_re1 rqs_run s_2 vdd vdd pmos_lvt l=21n nfin=2
Np_re2 hold run rqs_run vdd pmos_lvt l=21n nfin=2
Nn_re1 hold s_2 vss vss nmos_lvt l=21n nfin=2
Nn_re2 hold run vss vss nmos_lvt l=21n nfin=2

* Spacing XORs
* Static XOR on true and complement inputs, one per adjacent slot pair. x0
* reads spacing sel and x1 spacing sel + 1, through the same gates for every
* sel. They have 16 fins and drive two 16-fin multiplexer inputs.
Np_x0a u0a tb_0 vdd vdd pmos_lvt l=21n nfin=16 $ slot 0 to slot 1
Np_x0b x0 t_1 u0a vdd pmos_lvt l=21n nfin=16
Np_x0c u0c t_0 vdd vdd pmos_lvt l=21n nfin=16
Np_x0d x0 tb_1 u0c vdd pmos_lvt l=21n nfin=16
Nn_x0a x0 t_0 d0a vss nmos_lvt l=21n nfin=16
Nn_x0b d0a t_1 vss vss nmos_lvt l=21n nfin=16
Nn_x0c x0 tb_0 d0c vss nmos_lvt l=21n nfin=16
Nn_x0d d0c tb_1 vss vss nmos_lvt l=21n nfin=16

Np_x1a u1a tb_1 vdd vdd pmos_lvt l=21n nfin=16 $ slot 1 to slot 2
Np_x1b x1 t_2 u1a vdd pmos_lvt l=21n nfin=16
Np_x1c u1c t_1 vdd vdd pmos_lvt l=21n nfin=16
Np_x1d x1 tb_2 u1c vdd pmos_lvt l=21n nfin=16
Nn_x1a x1 t_1 d1a vss nmos_lvt l=21n nfin=16
Nn_x1b d1a t_2 vss vss nmos_lvt l=21n nfin=16
Nn_x1c x1 tb_1 d1c vss nmos_lvt l=21n nfin=16
Nn_x1d d1c tb_2 vss vss nmos_lvt l=21n nfin=16

* Chop decode
* With chop low, multiplexer A takes x0 (spacing sel) and B takes x1 (spacing
* sel + 1), and chop swaps them. Each multiplexer input has its own enable
* gates, because A's pulse ends on the edge where B's begins, and enable
* lines shared by the two carried a kick from one into the other (1.4 ps of
* offset between A and B).
Nn_cb chopb chop vss vss nmos_lvt l=21n nfin=1
Np_cb chopb chop vdd vdd pmos_lvt l=21n nfin=1
Nn_cd chopd chopb vss vss nmos_lvt l=21n nfin=1
Np_cd chopd chopb vdd vdd pmos_lvt l=21n nfin=1
Nn_oa0 enba0 chopb vss vss nmos_lvt l=21n nfin=2 $ A takes x0 while chop is low
Np_oa0 enba0 chopb vdd vdd pmos_lvt l=21n nfin=2
Nn_ea0 ena0 enba0 vss vss nmos_lvt l=21n nfin=2
Np_ea0 ena0 enba0 vdd vdd pmos_lvt l=21n nfin=2
Nn_oa1 enba1 chopd vss vss nmos_lvt l=21n nfin=2
Np_oa1 enba1 chopd vdd vdd pmos_lvt l=21n nfin=2
Nn_ea1 ena1 enba1 vss vss nmos_lvt l=21n nfin=2
Np_ea1 ena1 enba1 vdd vdd pmos_lvt l=21n nfin=2
Nn_ob1 enbb1 chopb vss vss nmos_lvt l=21n nfin=2
Np_ob1 enbb1 chopb vdd vdd pmos_lvt l=21n nfin=2
Nn_eb1 enb1 enbb1 vss vss nmos_lvt l=21n nfin=2
Np_eb1 enb1 enbb1 vdd vdd pmos_lvt l=21n nfin=2
Nn_ob0 enbb0 chopd vss vss nmos_lvt l=21n nfin=2
Np_ob0 enbb0 chopd vdd vdd pmos_lvt l=21n nfin=2
Nn_eb0 enb0 enbb0 vss vss nmos_lvt l=21n nfin=2
Np_eb0 enb0 enbb0 vdd vdd pmos_lvt l=21n nfin=2

* Spacing multiplexers
* Tristate inverters, data at the rails and enable at the output. Every
* offset from here on is common to the four pairs.
Np_a0d ua0 x0 vdd vdd pmos_lvt l=21n nfin=16
Np_a0e mxa enba0 ua0 vdd pmos_lvt l=21n nfin=16
Nn_a0e mxa ena0 la0 vss nmos_lvt l=21n nfin=16
Nn_a0d la0 x0 vss vss nmos_lvt l=21n nfin=16
Np_a1d ua1 x1 vdd vdd pmos_lvt l=21n nfin=16
Np_a1e mxa enba1 ua1 vdd pmos_lvt l=21n nfin=16
Nn_a1e mxa ena1 la1 vss nmos_lvt l=21n nfin=16
Nn_a1d la1 x1 vss vss nmos_lvt l=21n nfin=16
Np_b0d ub0 x0 vdd vdd pmos_lvt l=21n nfin=16
Np_b0e mxb enbb0 ub0 vdd pmos_lvt l=21n nfin=16
Nn_b0e mxb enb0 lb0 vss nmos_lvt l=21n nfin=16
Nn_b0d lb0 x0 vss vss nmos_lvt l=21n nfin=16
Np_b1d ub1 x1 vdd vdd pmos_lvt l=21n nfin=16
Np_b1e mxb enbb1 ub1 vdd pmos_lvt l=21n nfin=16
Nn_b1e mxb enb1 lb1 vss nmos_lvt l=21n nfin=16
Nn_b1d lb1 x1 vss vss nmos_lvt l=21n nfin=16

* Averager drivers
* Each averager is driven with the inverted XOR, so it settles at
* vdd*(1 - spacing/400 ps), near 0.53 V, where the NMOS input pair has
* headroom. A longer spacing gives a lower voltage. The drivers float from
* rst until the slot 2 toggle has started, so the averagers hold their
* values through a reset and through the rst pulse at a sel change. Each
* driver has its own enable buffers, for the reason given at the chop decode.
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
Np_va1 pa ya vdd vdd pmos_lvt l=21n nfin=24 $ 24+24 fins, about 1k on against the 12.5k of R1
Np_va2 va hold_ad pa vdd pmos_lvt l=21n nfin=24
Nn_va2 va run_a na vss nmos_lvt l=21n nfin=24
Nn_va1 na ya vss vss nmos_lvt l=21n nfin=24
Nn_yb yb mxb vss vss nmos_lvt l=21n nfin=16 $ as ya
Np_yb yb mxb vdd vdd pmos_lvt l=21n nfin=16
Np_vb1 pb yb vdd vdd pmos_lvt l=21n nfin=24 $ as va
Np_vb2 vb hold_bd pb vdd pmos_lvt l=21n nfin=24
Nn_vb2 vb run_b nb vss nmos_lvt l=21n nfin=24
Nn_vb1 nb yb vss vss nmos_lvt l=21n nfin=24

* Averagers
* R1 C1 = R2 C2 = 5 ns. R2 is twice R1 to limit the loading of C1, and the
* poles land at 2.5 ns and 10 ns. The ripple at the comparator is about
* 0.1 mV peak to peak, against 1.75 mV for each picosecond of spacing.
* C2 sets the kT/C noise of a reading, 0.29 mV rms (0.16 ps) at 50 fF, so
* both capacitors are four times that with a quarter of the resistance,
* which halves the noise and keeps the poles and the skew loop's wait.
R1a va a1 {12.5k*rscale}
C1a a1 vss {400f*cscale}
R2a a1 a2 {25k*rscale}
C2a a2 vss {200f*cscale}
R1b vb b1 {12.5k*rscale}
C1b b1 vss {400f*cscale}
R2b b1 b2 {25k*rscale}
C2b b2 vss {200f*cscale}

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
Cw_sel1b sel1b vss {cwire}
Cw_sel1d sel1d vss {cwire}
Cw_sel0b sel0b vss {cwire}
Cw_sel0d sel0d vss {cwire}
Cw_hd0 hd0 vss {cwire}
Cw_dec0 dec0 vss {cwire}
Cw_rotn0 rotn0 vss {cwire}
Cw_rot0 rot0 vss {cwire}
Cw_rotb0 rotb0 vss {cwire}
Cw_hd1 hd1 vss {cwire}
Cw_dec1 dec1 vss {cwire}
Cw_rotn1 rotn1 vss {cwire}
Cw_rot1 rot1 vss {cwire}
Cw_rotb1 rotb1 vss {cwire}
Cw_hd2 hd2 vss {cwire}
Cw_dec2 dec2 vss {cwire}
Cw_rotn2 rotn2 vss {cwire}
Cw_rot2 rot2 vss {cwire}
Cw_rotb2 rotb2 vss {cwire}
Cw_hd3 hd3 vss {cwire}
Cw_dec3 dec3 vss {cwire}
Cw_rotn3 rotn3 vss {cwire}
Cw_rot3 rot3 vss {cwire}
Cw_rotb3 rotb3 vss {cwire}
Cw_in_0 in_0 vss {cwire}
Cw_in_1 in_1 vss {cwire}
Cw_in_2 in_2 vss {cwire}
Cw_in_3 in_3 vss {cwire}
Cw_ckb_3 ckb_3 vss {cwire}
Cw_ckd_3 ckd_3 vss {cwire}
Cw_ckc_3 ckc_3 vss {cwire}
Cw_ckb_0 ckb_0 vss {cwire}
Cw_ckr_0 ckr_0 vss {cwire}
Cw_rl_0 rl_0 vss {cwire}
Cw_ckd_0 ckd_0 vss {cwire}
Cw_cke_0 cke_0 vss {cwire}
Cw_ckc_0 ckc_0 vss {cwire}
Cw_pl_0 pl_0 vss {cwire}
Cw_rlb_0 rlb_0 vss {cwire}
Cw_nl_0 nl_0 vss {cwire}
Cw_plk_0 plk_0 vss {cwire}
Cw_nlk_0 nlk_0 vss {cwire}
Cw_rstb_0 rstb_0 vss {cwire}
Cw_pma_0 pma_0 vss {cwire}
Cw_x_0 x_0 vss {cwire}
Cw_ma_0 ma_0 vss {cwire}
Cw_nma_0 nma_0 vss {cwire}
Cw_pmb_0 pmb_0 vss {cwire}
Cw_y_0 y_0 vss {cwire}
Cw_mb_0 mb_0 vss {cwire}
Cw_nmb_0 nmb_0 vss {cwire}
Cw_pka_0 pka_0 vss {cwire}
Cw_nka_0 nka_0 vss {cwire}
Cw_pkb_0 pkb_0 vss {cwire}
Cw_nkb_0 nkb_0 vss {cwire}
Cw_psx_0 psx_0 vss {cwire}
Cw_nsx_0 nsx_0 vss {cwire}
Cw_psy_0 psy_0 vss {cwire}
Cw_nsy_0 nsy_0 vss {cwire}
Cw_phx_0 phx_0 vss {cwire}
Cw_nhx_0 nhx_0 vss {cwire}
Cw_nhr_0 nhr_0 vss {cwire}
Cw_phr_0 phr_0 vss {cwire}
Cw_phy_0 phy_0 vss {cwire}
Cw_nhy_0 nhy_0 vss {cwire}
Cw_t_0 t_0 vss {cwire}
Cw_tb_0 tb_0 vss {cwire}
Cw_s_0 s_0 vss {cwire}
Cw_ckb_1 ckb_1 vss {cwire}
Cw_ckr_1 ckr_1 vss {cwire}
Cw_rl_1 rl_1 vss {cwire}
Cw_ckd_1 ckd_1 vss {cwire}
Cw_cke_1 cke_1 vss {cwire}
Cw_ckc_1 ckc_1 vss {cwire}
Cw_pl_1 pl_1 vss {cwire}
Cw_rst_1 rst_1 vss {cwire}
Cw_rlb_1 rlb_1 vss {cwire}
Cw_nl_1 nl_1 vss {cwire}
Cw_plk_1 plk_1 vss {cwire}
Cw_nlk_1 nlk_1 vss {cwire}
Cw_rstb_1 rstb_1 vss {cwire}
Cw_pma_1 pma_1 vss {cwire}
Cw_x_1 x_1 vss {cwire}
Cw_ma_1 ma_1 vss {cwire}
Cw_nma_1 nma_1 vss {cwire}
Cw_pmb_1 pmb_1 vss {cwire}
Cw_y_1 y_1 vss {cwire}
Cw_mb_1 mb_1 vss {cwire}
Cw_nmb_1 nmb_1 vss {cwire}
Cw_pka_1 pka_1 vss {cwire}
Cw_nka_1 nka_1 vss {cwire}
Cw_pkb_1 pkb_1 vss {cwire}
Cw_nkb_1 nkb_1 vss {cwire}
Cw_psx_1 psx_1 vss {cwire}
Cw_nsx_1 nsx_1 vss {cwire}
Cw_psy_1 psy_1 vss {cwire}
Cw_nsy_1 nsy_1 vss {cwire}
Cw_phx_1 phx_1 vss {cwire}
Cw_nhx_1 nhx_1 vss {cwire}
Cw_nhr_1 nhr_1 vss {cwire}
Cw_phr_1 phr_1 vss {cwire}
Cw_phy_1 phy_1 vss {cwire}
Cw_nhy_1 nhy_1 vss {cwire}
Cw_t_1 t_1 vss {cwire}
Cw_tb_1 tb_1 vss {cwire}
Cw_s_1 s_1 vss {cwire}
Cw_ckb_2 ckb_2 vss {cwire}
Cw_ckr_2 ckr_2 vss {cwire}
Cw_rl_2 rl_2 vss {cwire}
Cw_ckd_2 ckd_2 vss {cwire}
Cw_cke_2 cke_2 vss {cwire}
Cw_ckc_2 ckc_2 vss {cwire}
Cw_pl_2 pl_2 vss {cwire}
Cw_rst_2 rst_2 vss {cwire}
Cw_rlb_2 rlb_2 vss {cwire}
Cw_nl_2 nl_2 vss {cwire}
Cw_plk_2 plk_2 vss {cwire}
Cw_nlk_2 nlk_2 vss {cwire}
Cw_rstb_2 rstb_2 vss {cwire}
Cw_pma_2 pma_2 vss {cwire}
Cw_x_2 x_2 vss {cwire}
Cw_ma_2 ma_2 vss {cwire}
Cw_nma_2 nma_2 vss {cwire}
Cw_pmb_2 pmb_2 vss {cwire}
Cw_y_2 y_2 vss {cwire}
Cw_mb_2 mb_2 vss {cwire}
Cw_nmb_2 nmb_2 vss {cwire}
Cw_pka_2 pka_2 vss {cwire}
Cw_nka_2 nka_2 vss {cwire}
Cw_pkb_2 pkb_2 vss {cwire}
Cw_nkb_2 nkb_2 vss {cwire}
Cw_psx_2 psx_2 vss {cwire}
Cw_nsx_2 nsx_2 vss {cwire}
Cw_psy_2 psy_2 vss {cwire}
Cw_nsy_2 nsy_2 vss {cwire}
Cw_phx_2 phx_2 vss {cwire}
Cw_nhx_2 nhx_2 vss {cwire}
Cw_nhr_2 nhr_2 vss {cwire}
Cw_phr_2 phr_2 vss {cwire}
Cw_phy_2 phy_2 vss {cwire}
Cw_nhy_2 nhy_2 vss {cwire}
Cw_t_2 t_2 vss {cwire}
Cw_tb_2 tb_2 vss {cwire}
Cw_s_2 s_2 vss {cwire}
Cw_eqs_1 eqs_1 vss {cwire}
Cw_en_1 en_1 vss {cwire}
Cw_rqs_1 rqs_1 vss {cwire}
Cw_eqs_2 eqs_2 vss {cwire}
Cw_en_2 en_2 vss {cwire}
Cw_rqs_2 rqs_2 vss {cwire}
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
Cw_chopb chopb vss {cwire}
Cw_chopd chopd vss {cwire}
Cw_enba0 enba0 vss {cwire}
Cw_ena0 ena0 vss {cwire}
Cw_enba1 enba1 vss {cwire}
Cw_ena1 ena1 vss {cwire}
Cw_enbb1 enbb1 vss {cwire}
Cw_enb1 enb1 vss {cwire}
Cw_enbb0 enbb0 vss {cwire}
Cw_enb0 enb0 vss {cwire}
Cw_ua0 ua0 vss {cwire}
Cw_mxa mxa vss {cwire}
Cw_la0 la0 vss {cwire}
Cw_ua1 ua1 vss {cwire}
Cw_la1 la1 vss {cwire}
Cw_ub0 ub0 vss {cwire}
Cw_mxb mxb vss {cwire}
Cw_lb0 lb0 vss {cwire}
Cw_ub1 ub1 vss {cwire}
Cw_lb1 lb1 vss {cwire}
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
Cw_kg kg vss {cwire}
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
