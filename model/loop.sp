* behavioural charge-pump PLL

* loop parameters
.param f0 = 5e9
.param kvco = 2e9
.param v0 = 0.35
.param icp = 80u
.param mismatch = 0
.param offset = 0
.param n = 20
.param fref = 250e6
.param r1 = 10k
.param c1 = 16p
.param c2 = 0.4p
.param rscale = 1
.param cscale = 1
.param vdd = 0.7

* start state and phase step
.param vpreset = 0.35
.param perr0 = 50p
.param phase0 = 0.75
.param pstep = 20p
.param cycles_before = 400
.param cycles_after = 100
.param tmax = 2p

* edges and delays
.param tedge = 10p
.param tref_edge = 0.1p
.param treset = 40p
.param tgate = 1p
.param tbridge = 1p
.param sharpness = 20

* first reference edge
* The oscillator starts at phase0 of a cycle, so the divider's first rising
* edge follows its n-th rising edge. The reference is placed perr0 ahead of it.
.param fpreset = {f0 + kvco*(vpreset - v0)}
.param tref0 = {(n - phase0)/fpreset + tgate - perr0}

* step and stop times
* The step falls a quarter period before a rising edge, while the reference
* is low. Edge cycles_before (counted from 0) is the first one moved.
.param tstep = {tref0 + (cycles_before - 0.25)/fref}
.param tstop = {tref0 + (cycles_before + cycles_after + 0.5)/fref}

* reference and its phase step
* The reference edges are almost steps, so the bridge reads them at the
* breakpoint that ends each ramp. The two sources switch over while both are
* low, so the step adds no glitch.
Vearly ref_early 0 pulse(0 {vdd} {tref0} {tref_edge} {tref_edge} {0.5/fref-tref_edge} {1/fref})
Vlate ref_late 0 pulse(0 {vdd} {tref0+pstep} {tref_edge} {tref_edge} {0.5/fref-tref_edge} {1/fref})
Bref ref 0 v = time < tstep ? v(ref_early) : v(ref_late)

* oscillator
Nvco vctrl vcop vcon vco_model
.model vco_model vco f0={f0} kvco={kvco} v0={v0} vdd={vdd} sharpness={sharpness}
+ phase0={phase0}

* analog to digital
Aref_in [ref vcop] [ref_d vco_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={tbridge} fall_delay={tbridge})

* static offset
* The PFD sees each clock one tgate late, and one of them later by the part
* of the measured offset that the pump mismatch does not explain.
.param tpulse = {treset + 2*tgate}
.param tskew = {offset + tpulse*mismatch/(1 + mismatch/2)}
Aref_pfd ref_d ref_p delay_ref
.model delay_ref d_buffer(rise_delay={tgate + max(tskew, 0)} fall_delay={tgate + max(tskew, 0)})
Afb_pfd fb_d fb_p delay_fb
.model delay_fb d_buffer(rise_delay={tgate + max(-tskew, 0)} fall_delay={tgate + max(-tskew, 0)})

* feedback divider
Adiv vco_d fb_d divider
.model divider d_fdiv(div_factor={n} high_cycles={n/2} i_count=1
+ rise_delay={tgate} fall_delay={tgate})

* phase-frequency detector
Ahigh high pullup
.model pullup d_pullup(load=1f)
Aup high ref_p NULL pfd_reset up_d NULL pfd_flop
Adn high fb_p NULL pfd_reset dn_d NULL pfd_flop
.model pfd_flop d_dff(clk_delay={tgate} set_delay={tgate} reset_delay={tgate}
+ rise_delay={tgate} fall_delay={tgate} ic=0)
Areset [up_d dn_d] pfd_reset reset_gate
.model reset_gate d_and(rise_delay={treset} fall_delay={tgate})

* charge pump
Apump [up_d dn_d] [up dn] bridge_pump
.model bridge_pump dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise={tedge} t_fall={tedge})
* mismatch is (up - down)/mean of the two currents
Bpump 0 vctrl i = icp*((1 + mismatch/2)*v(up) - (1 - mismatch/2)*v(dn))

* loop filter
R1 vctrl vc1 {r1*rscale}
C1 vc1 0 {c1*cscale}
C2 vctrl 0 {c2*cscale}

* edge monitors
* Both clocks leave through the same bridge, so their ramps add no offset.
Aedges [ref_d fb_d] [ref_mon fb_mon] bridge_monitor
.model bridge_monitor dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={4*tedge} t_fall={4*tedge})

.ic v(vctrl)={vpreset} v(vc1)={vpreset}
.options method=trap
.csparam tstop = {tstop}
.csparam tmax = {tmax}

.control
set num_threads=1
save ref_mon fb_mon vctrl
tran 5p $&tstop 0 $&tmax
rusage time

* resample on the print step
* Event points can repeat a time value, and the file would be too big otherwise.
linearize ref_mon fb_mon vctrl
set wr_vecnames
set wr_singlescale
wrdata loop.dat ref_mon fb_mon vctrl
.endc

.end
