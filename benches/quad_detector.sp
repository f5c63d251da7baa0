Quadrature-error detector testbench

* Supplies
Vdd vdd 0 {vdd}
Vdet vdet 0 {vdd}

* Case settings
* The averagers are preset with .ic to the values the spacings give, because
* settling them from rest takes about 50 ns of 1 ps steps. Each run then only
* covers the reset, the start of the toggles and one decision. The averager
* drives are measured over whole cycles of every run, so the spacings they
* read are checked independently of the presets. spacing_a and spacing_b are
* the spacings sel and sel+1, and with chop high they trade averagers.
.param sel1_bit=0 sel0_bit=0 chop_bit=0 spacing_a=103p spacing_b=97p
.param wrong=0 rst_on=10p release=0.3n clk_first=2.0n sleep=0
.param held_a={spacing_a*(1-chop_bit)+spacing_b*chop_bit}
.param held_b={spacing_b*(1-chop_bit)+spacing_a*chop_bit}

* Phases
* Pulse sources with 15 ps edges through 24-fin inverters into 10 fF, as the
* phase buffer's output stage drives them. q is 3 ps late, so i-q is 103 ps
* and q-ib 97 ps. ib stays high 4 ps longer with its rising edge in place,
* which a detector of rising edges must not see.
Vi src_i 0 pulse({vdd} 0 100p 15p 15p 185p 400p)
Vq src_q 0 pulse({vdd} 0 203p 15p 15p 185p 400p)
Vib src_ib 0 pulse({vdd} 0 300p 15p 15p 189p 400p)
Vqb src_qb 0 pulse({vdd} 0 400p 15p 15p 185p 400p)
Nn_i i src_i 0 0 nmos_lvt l=21n nfin=24
Np_i i src_i vdd vdd pmos_lvt l=21n nfin=24
Nn_q q src_q 0 0 nmos_lvt l=21n nfin=24
Np_q q src_q vdd vdd pmos_lvt l=21n nfin=24
Nn_ib ib src_ib 0 0 nmos_lvt l=21n nfin=24
Np_ib ib src_ib vdd vdd pmos_lvt l=21n nfin=24
Nn_qb qb src_qb 0 0 nmos_lvt l=21n nfin=24
Np_qb qb src_qb vdd vdd pmos_lvt l=21n nfin=24
Cl_i i 0 10f
Cl_q q 0 10f
Cl_ib ib 0 10f
Cl_qb qb 0 10f

* Controls from the logic
* rst is held from rst_on to release, and clk rises once in each run at
* clk_first.
Vsel1 src_sel1 0 {vdd*(1-sel1_bit)}
Vsel0 src_sel0 0 {vdd*(1-sel0_bit)}
Vchop src_chop 0 {vdd*(1-chop_bit)}
Vrst src_rst 0 pwl(0 {vdd} {rst_on} {vdd} {rst_on+15p} 0 {release} 0 {release+15p} {vdd})
Vclk src_clk 0 pulse({vdd} 0 {clk_first} 15p 15p 1985p 4n)
Nn_sel1 sel1 src_sel1 0 0 nmos_lvt l=21n nfin=2
Np_sel1 sel1 src_sel1 vdd vdd pmos_lvt l=21n nfin=2
Nn_sel0 sel0 src_sel0 0 0 nmos_lvt l=21n nfin=2
Np_sel0 sel0 src_sel0 vdd vdd pmos_lvt l=21n nfin=2
Nn_chop chop src_chop 0 0 nmos_lvt l=21n nfin=2
Np_chop chop src_chop vdd vdd pmos_lvt l=21n nfin=2
Nn_rst rst src_rst 0 0 nmos_lvt l=21n nfin=2
Np_rst rst src_rst vdd vdd pmos_lvt l=21n nfin=2
Nn_clk clk src_clk 0 0 nmos_lvt l=21n nfin=4
Np_clk clk src_clk vdd vdd pmos_lvt l=21n nfin=4

* Detector and the logic input it drives
Xdet i q ib qb sel1 sel0 chop clk rst dout vdet 0 quad_detector
Nn_load dout_load dout 0 0 nmos_lvt l=21n nfin=1
Np_load dout_load dout vdd vdd pmos_lvt l=21n nfin=1

* Wire loads
Cw_i i 0 {cwire}
Cw_q q 0 {cwire}
Cw_ib ib 0 {cwire}
Cw_qb qb 0 {cwire}
Cw_sel1 sel1 0 {cwire}
Cw_sel0 sel0 0 {cwire}
Cw_chop chop 0 {cwire}
Cw_rst rst 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_dout dout 0 {cwire}
Cw_dout_load dout_load 0 {cwire}

* Start state
* Averagers at vdd*(1 - spacing/400 ps). Every phase starts low. The slot 0
* toggle starts running, because rst rises only 10 ps into the run, and the
* others start held by the release chain with their clocks stopped. With
* wrong = 1 the slot 1 toggle starts inverted and every release latch set,
* as after a bad power-up, so the averagers take the wrong spacings until
* rst. The result latch starts at
* dout = 0 in the sleep case and unset otherwise.
.ic v(xdet.a1)={vdd*(1-held_a/400p)} v(xdet.a2)={vdd*(1-held_a/400p)}
.ic v(xdet.b1)={vdd*(1-held_b/400p)} v(xdet.b2)={vdd*(1-held_b/400p)}
.ic v(xdet.ckb_0)={vdd} v(xdet.ckc_0)=0 v(xdet.ckd_0)=0 v(xdet.cke_0)={vdd} v(xdet.ckb_1)={vdd} v(xdet.ckc_1)=0
.ic v(xdet.ckd_1)=0 v(xdet.cke_1)={vdd} v(xdet.ckb_2)={vdd} v(xdet.ckc_2)=0 v(xdet.ckd_2)=0 v(xdet.cke_2)={vdd}
.ic v(xdet.ckb_3)={vdd} v(xdet.ckc_3)=0 v(xdet.ckd_3)=0
.ic v(xdet.rl_0)=0 v(xdet.rlb_0)={vdd} v(xdet.rstb_0)={vdd}
.ic v(xdet.rl_1)={vdd*(1-wrong)} v(xdet.rlb_1)={vdd*wrong} v(xdet.rstb_1)={vdd*wrong}
.ic v(xdet.rl_2)={vdd*(1-wrong)} v(xdet.rlb_2)={vdd*wrong} v(xdet.rstb_2)={vdd*wrong}
.ic v(xdet.x_0)={vdd} v(xdet.y_0)=0 v(xdet.ma_0)=0 v(xdet.mb_0)={vdd} v(xdet.t_0)=0 v(xdet.tb_0)={vdd} v(xdet.s_0)=0
.ic v(xdet.x_1)={vdd*(1-wrong)} v(xdet.y_1)={vdd*wrong} v(xdet.ma_1)={vdd*wrong} v(xdet.mb_1)={vdd*(1-wrong)}
.ic v(xdet.t_1)={vdd*wrong} v(xdet.tb_1)={vdd*(1-wrong)} v(xdet.s_1)={vdd*wrong}
.ic v(xdet.x_2)={vdd} v(xdet.y_2)=0 v(xdet.ma_2)=0 v(xdet.mb_2)={vdd} v(xdet.t_2)=0 v(xdet.tb_2)={vdd} v(xdet.s_2)=0
.ic v(xdet.en_1)={vdd*wrong} v(xdet.rst_1)={vdd*(1-wrong)}
.ic v(xdet.en_2)={vdd*wrong} v(xdet.rst_2)={vdd*(1-wrong)}
.ic v(xdet.run)={vdd*wrong} v(xdet.hold)={vdd*(1-wrong)}
.ic v(xdet.hr)={vdd*sleep} v(xdet.hs)=0

.options method=gear

.control
* Run sel 0, chop 0
* The run starts from the .ic state (uic), because the operating point of
* the latches needs source stepping and costs as much as the run. Every run
* takes 1.5 ps steps with gear, because ngspice stopped on a step too small
* at node i at ff_m40c with 2 ps (trap or gear) and in the start-up case
* with trap at 1.5 ps.
tran 1.5p 2.8n uic
meas tran supply find v(vdd) at=1n
meas tran out_00 find v(dout) at=2.7n
meas tran drive_a_00 avg v(xdet.va) from=1.2n to=2.8n
meas tran drive_b_00 avg v(xdet.vb) from=1.2n to=2.8n
meas tran current avg i(vdet) from=1.2n to=2.8n
let decision = out_00 gt supply/2
let reading = (drive_b_00 - drive_a_00)/supply*400
let right = decision*(reading gt 0)
let power = -current*supply*1e3
set d00 = $&decision
set r00 = $&reading
set ok00 = $&right
set power = $&power
set vsupply = $&supply

* Run sel 0, chop 1
alterparam chop_bit=1
reset
tran 1.5p 2.8n uic
meas tran out_01 find v(dout) at=2.7n
meas tran drive_a_01 avg v(xdet.va) from=1.2n to=2.8n
meas tran drive_b_01 avg v(xdet.vb) from=1.2n to=2.8n
let decision = out_01 gt $vsupply/2
let reading = (drive_a_01 - drive_b_01)/$vsupply*400
let right = (1 - decision)*(reading gt 0)
set d01 = $&decision
set r01 = $&reading
set ok01 = $&right

* Run sel 3, qb-i (100 ps) against i-q (103 ps), chop 1
alterparam sel1_bit=1
alterparam sel0_bit=1
alterparam spacing_a=100p
alterparam spacing_b=103p
reset
tran 1.5p 2.8n uic
meas tran out_31 find v(dout) at=2.7n
meas tran drive_a_31 avg v(xdet.va) from=1.2n to=2.8n
meas tran drive_b_31 avg v(xdet.vb) from=1.2n to=2.8n
let decision = out_31 gt $vsupply/2
let reading = (drive_a_31 - drive_b_31)/$vsupply*400
let right = decision*(reading lt 0)
set d31 = $&decision
set r31 = $&reading
set ok31 = $&right

* Run sel 3, chop 0
alterparam chop_bit=0
reset
tran 1.5p 2.8n uic
meas tran out_30 find v(dout) at=2.7n
meas tran drive_a_30 avg v(xdet.va) from=1.2n to=2.8n
meas tran drive_b_30 avg v(xdet.vb) from=1.2n to=2.8n
let decision = out_30 gt $vsupply/2
let reading = (drive_b_30 - drive_a_30)/$vsupply*400
let right = (1 - decision)*(reading lt 0)
set d30 = $&decision
set r30 = $&reading
set ok30 = $&right

* Run the start-up case at sel 0, chop 0
* The slot 1 toggle starts inverted and runs so until rst, held from
* 0.25 ns, is released just after a slot 0 edge, where an ungated slot 1
* toggle would start first.
alterparam sel1_bit=0
alterparam sel0_bit=0
alterparam spacing_a=103p
alterparam spacing_b=97p
alterparam wrong=1
alterparam rst_on=0.25n
alterparam release=0.55n
reset
tran 1.5p 2.8n uic
meas tran out_s find v(dout) at=2.7n
meas tran drive_a_s avg v(xdet.va) from=1.6n to=2.8n
meas tran drive_b_s avg v(xdet.vb) from=1.6n to=2.8n
let decision = out_s gt $vsupply/2
let reading = (drive_b_s - drive_a_s)/$vsupply*400
let right = decision*(reading gt 0)
set ds = $&decision
set rs = $&reading
set oks = $&right

* Run the sleep case at sel 0, chop 0
* rst stays high through the run while clk rises at clk_first as in the
* other runs. The averagers would decide dout = 1 and the result latch starts
* at 0, so a comparator that fired would flip dout. The toggles must stay in
* their reset state (t low) and both comparator outputs precharged.
alterparam wrong=0
alterparam rst_on=10p
alterparam release=3n
alterparam sleep=1
reset
tran 1.5p 2.8n uic
meas tran out_z find v(dout) at=2.7n
meas tran op_z min v(xdet.op) from=1.2n to=2.8n
meas tran on_z min v(xdet.on) from=1.2n to=2.8n
meas tran t_0_z max v(xdet.t_0) from=1.2n to=2.8n
meas tran t_1_z max v(xdet.t_1) from=1.2n to=2.8n
meas tran t_2_z max v(xdet.t_2) from=1.2n to=2.8n
meas tran current_z avg i(vdet) from=1.2n to=2.8n
let held_dout = out_z lt $vsupply/2
let held_comparator = (op_z gt 0.9*$vsupply)*(on_z gt 0.9*$vsupply)
let held_toggles = (t_0_z lt 0.1*$vsupply)*(t_1_z lt 0.1*$vsupply)*(t_2_z lt 0.1*$vsupply)
let sleep_hold = held_dout*held_comparator*held_toggles
let sleep_power = -current_z*$vsupply*1e3

* Score the decisions
* dout = 1 means A longer with chop 0 and B longer with chop 1. A is longer
* at sel 0 and shorter at sel 3. A decision counts as right only when the
* averager drives also read the spacing difference with the right sign,
* because the presets alone hold dout for the length of a run. The spacing
* differences are spacing sel minus spacing sel+1 as the drives read them,
* averaged over chop (6 ps at sel 0, -3 ps at sel 3).
let decisions_run = 5
let decisions_right = $ok00 + $ok01 + $ok30 + $ok31 + $oks
let spacing_diff_sel0_ps = ($r00 + $r01)/2
let spacing_diff_sel3_ps = ($r30 + $r31)/2

echo "decision_sel0_chop0 = $d00"
echo "decision_sel0_chop1 = $d01"
echo "decision_sel3_chop0 = $d30"
echo "decision_sel3_chop1 = $d31"
echo "decision_startup = $ds"
echo "decisions_right = $&decisions_right"
echo "decisions_run = $&decisions_run"
echo "spacing_diff_sel0_ps = $&spacing_diff_sel0_ps"
echo "spacing_diff_sel3_ps = $&spacing_diff_sel3_ps"
echo "spacing_diff_startup_ps = $rs"
echo "detector_power_mw = $power"
echo "detector_sleep_power_mw = $&sleep_power"
echo "sleep_hold = $&sleep_hold"
.endc

.end
