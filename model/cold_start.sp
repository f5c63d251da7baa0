* behavioural cold start of magquadclock

* run
.param vdd = 0.7
.param fref = 250e6
.param trelease = 21n
.param tlimit = 8u
.param tmax = 4p

* block values, replaced by the bench with the corner's measurements
.param r1 = 10k
.param c1 = 16p
.param c2 = 0.4p
.param vtap_low = 0.245
.param vtap_mid = 0.35
.param vtap_high = 0.455
.param rpreset = 1k
.param rpreset_vctrl = 8k
.param treset = 40p
.param tref_pfd = 1p
.param tfb_pfd = 1p
.param tdivider = 1p

* edges and delays
.param tedge = 10p
.param tgate = 1p

* ratio change: 1 writes the control register once the loop holds lock at N = 20
* The address and data levels are in registers.inc, written by the bench.
.param change = 0

* Oscillator tuning curves and pump currents per code, written by the bench
.include blocks.inc

* reference and reset
Vref ref 0 pulse(0 {vdd} 2n 20p 20p {0.5/fref-20p} {1/fref})
Vrst rst 0 pwl(0 0 {trelease} 0 {trelease+20p} {vdd})
Vchange change 0 {change*vdd}
Aanalog_in [ref rst change] [ref_d rst_d change_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={tgate} fall_delay={tgate})

* register address and data
Alow low pulldown
Ahigh high pullup
.model pulldown d_pulldown(load=1f)
.model pullup d_pullup(load=1f)
.model wire d_buffer(rise_delay={tgate} fall_delay={tgate})
.include registers.inc

* oscillator and its band bits
Aband [band3_d band2_d band1_d band0_d] [b3 b2 b1 b0] bridge_level
.model bridge_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise={tedge} t_fall={tedge})
Nvco vctrl b3 b2 b1 b0 vcop vcon vco_fit
Avco_in [vcop] [vco_d] bridge_in

* VCO/2 for the frequency counter
Ahalf vco_d ck2_d half
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={tgate} fall_delay={tgate})

* feedback divider, 16 for nsel 00, 18 for 01, 20 for 1x
Adiv16 vco_d fb16 div16
Adiv18 vco_d fb18 div18
Adiv20 vco_d fb20 div20
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay={tdivider} fall_delay={tdivider})
.model div18 d_fdiv(div_factor=18 high_cycles=9 i_count=0 rise_delay={tdivider} fall_delay={tdivider})
.model div20 d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay={tdivider} fall_delay={tdivider})
Ansel1 nsel1_d nsel1b inverter
Ansel0 nsel0_d nsel0b inverter
Apick16 [fb16 nsel1b nsel0b] fbs16 and_gate
Apick18 [fb18 nsel1b nsel0_d] fbs18 and_gate
Apick20 [fb20 nsel1_d] fbs20 and_gate
Afb [fbs16 fbs18 fbs20] fb_d or_gate
.model inverter d_inverter(rise_delay={tgate} fall_delay={tgate})
.model and_gate d_and(rise_delay={tgate} fall_delay={tgate})
.model or_gate d_or(rise_delay={tgate} fall_delay={tgate})

* phase-frequency detector
* The extra delay on one input sets the static phase offset measured on
* transistors, less what the pump mismatch adds through the reset pulse.
Aref_pfd ref_d ref_p delay_ref
Afb_pfd fb_d fb_p delay_fb
.model delay_ref d_buffer(rise_delay={tref_pfd} fall_delay={tref_pfd})
.model delay_fb d_buffer(rise_delay={tfb_pfd} fall_delay={tfb_pfd})
Aup high ref_p NULL pfd_reset up_d NULL pfd_flop
Adn high fb_p NULL pfd_reset dn_d NULL pfd_flop
.model pfd_flop d_dff(clk_delay={tgate} set_delay={tgate} reset_delay={tgate}
+ rise_delay={tgate} fall_delay={tgate} ic=0)
Aboth [up_d dn_d] both reset_gate
.model reset_gate d_and(rise_delay={treset} fall_delay={tgate})
Aenb en_d enb inverter
Areset [both enb] pfd_reset or_gate

* charge pump, current per code from the transistor pump
Apump [up_d dn_d] [up dn] bridge_level
Acode [icp4_d icp3_d icp2_d icp1_d icp0_d] [i4 i3 i2 i1 i0] bridge_level
Bcode code 0 v = 16*v(i4) + 8*v(i3) + 4*v(i2) + 2*v(i1) + v(i0)

* vctrl preset
* The taps drive vc1 through the strong switches and vctrl through the
* weak ones, so R1 is bypassed.
Avsel [vsel1_d vsel0_d] [s1 s0] bridge_level
Bpreset_vc1 0 vc1 i = ((1 - v(s1))*v(s0)*(vtap_low - v(vc1)) + v(s1)*(1 - v(s0))*(vtap_mid - v(vc1))
+ + v(s1)*v(s0)*(vtap_high - v(vc1)))/rpreset
Bpreset_vctrl 0 vctrl i = ((1 - v(s1))*v(s0)*(vtap_low - v(vctrl)) + v(s1)*(1 - v(s0))*(vtap_mid - v(vctrl))
+ + v(s1)*v(s0)*(vtap_high - v(vctrl)))/rpreset_vctrl

* loop filter, values as measured at the corner
R1 vctrl vc1 {r1}
C1 vc1 0 {c1}
C2 vctrl 0 {c2}

* control logic and frequency counter
Alogic [ref_d rst_d fb_d ck2_d change_d addr3 addr2 addr1 addr0
+ data7 data6 data5 data4 data3 data2 data1 data0]
+ [en_d vsel1_d vsel0_d icp4_d icp3_d icp2_d icp1_d icp0_d band3_d band2_d band1_d band0_d
+ nsel1_d nsel0_d gate_d locked_d cal_fail_d finished_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["cold_start.vvp"] delay={tgate}

* end of the run
* The top raises finished once the last lock has held, so that the locked
* vctrl can be averaged. The run also stops as calibration fails.
Amarks [finished_d locked_d cal_fail_d] [stop_lock locked fail] bridge_level

.ic v(vctrl)=0 v(vc1)=0
.options method=trap
.csparam tlimit = {tlimit}
.csparam tmax = {tmax}

.control
set num_threads=1
save vctrl locked stop_lock fail
stop when v(stop_lock) > 0.5
stop when v(fail) > 0.5
tran 0.1n $&tlimit 0 $&tmax
rusage time
* linearize fills the rest of tlimit with zeros after a stop, so the bench
* reads the last simulated time and cuts there.
let last = length(time) - 1
let tend = time[last]
echo $&tend > cold_start_end.txt
linearize vctrl locked
set wr_vecnames
set wr_singlescale
wrdata cold_start.dat vctrl locked
echo "cold start finished"
.endc

.end
