Design failures
===============

Each failure met while designing is kept here with its cause and its fix, so
that the same slip is not made twice.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block and run
     - Cause
     - Fix
   * - ``vco_bias``, first cut at tt_25c
     - The replica inverter had its input tied to its output, so it ran at
       half-supply gate drive with the full header current. The starving
       devices went into triode, vbn came out at 0.27 V and the ring ran at
       2 GHz.
     - The replica's main devices are held fully on, as they are during a
       transition.
   * - ``vco``, start-up from a supply ramp
     - A perfectly symmetric ring sat at its mid point and started only from
       round-off, after 0.3 ns to more than 3 ns (band 15 did not start within
       3 ns).
     - A 0.5 fF capacitor from p3 to vdd and one from n3 to vss seed the
       differential mode. Both go to a rail, so the loads stay equal in
       operation.
   * - ``vco`` bench at ff_m40c
     - ngspice aborted with "Timestep too small" at vctrl when each buffer
       output drove a kit inverter whose own output carried only the wire
       load. Tolerances, gmin, KLU, gear and a smaller step did not help.
     - Buffer outputs are loaded by gate pairs with drain and source on the
       rails, in the bench and in ``magquadclock.sp``.
   * - ``vco`` tuning at ss_125c
     - Tuning fell to 7.2 % of the band centre (11.4 % at tt), because the
       slow inverters, not the starving devices, limited the current.
     - Main inverters widened from 16 to 48 fins with more current, so the
       header and footer set the current at every corner.
   * - ``vco`` band steps
     - Steps at the carries were about 8 % against 5 % elsewhere, because the
       switch and wire capacitance left on an open bit is a larger share of a
       small unit.
     - The low bits are drawn above binary weight (1.48, 2.6, 4.8 and 9.1 fF).
   * - ``vco_bias`` slope at ss_125c
     - The slope fell 12 % at the low end, because the PMOS tuning half ran
       out of headroom against vbp.
     - Diode shrunk from 24 to 18 fins and headers from 192 to 144 fins, with
       the 8:1 mirror ratio to the replica kept.
   * - ``vco`` bench windows
     - Windows were read before the bias settled after a vctrl step, so band
       0 at 0.2 V read 4.4 GHz instead of about 6.6 GHz.
     - A 0.5 ns settling slot in the bench and a faster bias (30 fF
       compensation, 8-fin amplifier tail).
   * - ``divider`` bench, time step
     - The 3 GHz sweep aborted with "timestep too small" at the VCO buffer
       input with a 6.7 ps step. At ff_m40c the VCO buffer needs a step of
       1.5 ps or less.
     - The divider bench holds the step at 1 ps and runs fewer cycles.
   * - ``divider`` bench, a0 measurement
     - Driving one output of a shared-source cell alone gave a negative output
       conductance, because the shared source couples the two halves.
     - Both halves are driven in opposite phase, and the feed-forward
       conductance is the difference between the cell on and off.
   * - ``phase_buffer`` trim step at ss_125c
     - The step grew from 0.170 to 0.213 ps at high codes, above the 0.2 ps
       LSB.
     - A fixed 36-fin capacitor on the trim node. 24 fins still gave
       0.204 ps, and 48 fins cut the ff range to 11.9 ps.
   * - Sampled loop model
     - A half-period delay in front of a continuous loop reproduces the design
       review's figures but adds phase lag that a pump of narrow pulses does
       not have. A pulse-level loop agrees with the exact z-domain model to
       2e-4 and departs from the delay model by up to 0.27 of the step.
     - ``mqc/loopmodel.py`` uses the exact z-domain form by default. The
       delay form is kept for the design review's figures.
   * - Behavioural loop, edge timing
     - The adc_bridge into the divider moved edges in whole time steps.
       ngspice also wrote repeated time points at events.
     - The Verilog-A oscillator places a time point 10 fs after each output
       edge with ``$bound_step``. The deck resamples with ``linearize`` before
       ``wrdata``.
   * - Loop bench, CPU time at tt_25c
     - The whole IP on transistors runs at about 25 s of CPU for each
       nanosecond of simulated time, so a settling run of 400 ns would take
       close to three hours a corner.
     - The loop bench takes the two-run form: the settling run on the
       behavioural loop fitted at the corner, and ten reference cycles on
       transistors started in lock with a phase step.
   * - Loop bench, start alignment
     - The first transistor run put the reference 20 ps late against the
       predicted divider edge, because the reference driver's delay was not
       counted.
     - The probe run measures the driver's delay, and the reference is
       placed ahead by that much.
   * - ``quad_detector``, qb–i XOR
     - The complement inputs were swapped in the pull-up network only, so the
       gate fought itself and read 20 ps off.
     - Wiring corrected.
   * - ``quad_detector``, toggle outputs
     - The complement came from one inverter and the true output from two, so
       the XOR on the inverted i toggle read 1.8 ps short.
     - The slave latch is a cross-coupled pair written from both sides, so
       both outputs have the same timing.
   * - ``quad_detector``, reset release
     - With a NOR reset in both latches, releasing rst while a phase is high
       flips its toggle. This was found by working through the release by
       hand, not in a simulation.
     - The master latch resets through a NAND.
   * - ``quad_detector``, averager during reset
     - The qb–i XOR is high while the toggles are held in reset, so it pulled
       its averager down and one decision came out wrong.
     - The averager drivers stay off from rst until qb has toggled.
   * - ``quad_detector``, comparator hysteresis
     - A NAND latch loaded the comparator's outputs differently after each
       decision, which gave more than 5 mV of hysteresis.
     - Matched inverters and a NOR latch behind the StrongARM stage.
   * - ``quad_detector``, shared enables
     - Enable lines shared by the two multiplexers carried a kick from one
       path to the other, 1.4 ps of offset with equal spacings.
     - Each multiplexer and driver has its own enable gates.
   * - ``quad_detector``, mismatch
     - With one-fin devices the reading error was 1.6 ps σ from the toggles
       and the path offset 2 ps. Chopping at the comparator inputs left the
       path mismatch uncancelled.
     - chop swaps the two spacings before the averagers, and the toggles,
       XORs and multiplexers were sized up.
   * - ``quad_detector`` at ss_125c, toggle order
     - After sizing up, a one-fin master drove 24-fin write gates, so q's
       first toggle came 58 ps late and two XORs read 400 ps minus their
       spacing. The bench still scored every decision right, because the
       averager presets held dout.
     - A 4-fin master and a 2-fin release chain. The bench now also checks
       the sign of the averager drive.
   * - ``pfd``, operating point
     - With a clock high, the dynamic latches and the reset loop have no
       stable state, so the operating point failed.
     - Benches start with en low, which holds both latches in reset.
   * - ``pfd``, output parity
     - upb was two stages from its latch and dn one, which gave −4.2 ps of
       static offset and an apparent 2 ps dead zone.
     - An always-on transmission gate in the odd paths, so every output is two
       stages from its latch. The offset is now −2.3 ps with no dead zone.
   * - ``vctrl_preset`` taps
     - The taps came out at 0.284, 0.358 and 0.433 V instead of 0.245, 0.35
       and 0.455 V, because the enable switches' resistance was ignored.
     - Wider enable switches, and end resistors shortened by the switches'
       on-resistance.
   * - ``vctrl_preset`` at ss_125c, leakage
     - When released, the PMOS enable leaked 86 nA into vc1, about 5 ps of
       static phase offset.
     - The NMOS enable is sized to match the PMOS leakage, leaving −0.4 nA.
   * - ``charge_pump``, code 31 at 0.5 V
     - Up and down currents differed by 5 %.
     - PMOS steering switch 16 to 24 fins, replica switch 2 to 3 fins, now
       1.6 %.
   * - ``pump`` bench, CPU time
     - Six static pump copies were evaluated at every transient step, 7.5
       minutes of CPU.
     - One static copy, with the code changed between DC sweeps.
   * - ``pump`` bench, vector names
     - Control vectors named up and dn were shadowed by the node voltages of
       the same names, and the bench read garbage without an error.
     - The vectors were renamed.
   * - Loop bench, probe frequency
     - The probe's frequency was averaged from 1 ns, while the bias was still
       settling, and read 5.4 MHz high. The transistor run then started about
       20 MHz below 5 GHz and drifted 93 ps in ten cycles.
     - The frequency is taken from 3 ns on.
   * - ``feedback_divider`` and ``freq_counter``, operating point
     - The operating point failed with NaN, because TSPC storage nodes float
       in DC and the many bistable latches defeat gmin and source stepping.
     - The benches set ``.ic`` on the state nodes and start with ``uic``.
   * - ``feedback_divider`` bench, time step
     - The transient aborted with "Timestep too small" at ck2 whenever the
       largest step was 4 ps or more, and ngspice still exited with 0.
     - The benches hold the largest step at 2 ps.
   * - ``feedback_divider``, lock-up
     - A plain five-stage Johnson ring locks up in 16, 4 and 22 of its 32
       states at ÷8, ÷9 and ÷10.
     - Stage 2 takes q1·(q0 + q2), which makes the ring self-starting from
       every state. The bench starts from a state that locks up a plain ring.
   * - ``freq_counter`` bench, preset
     - A preset equal to the expected count of 320 would let a counter that
       neither clears nor counts pass.
     - The counter is preset to 1365 before the window.
   * - Cell files, helper subcircuits
     - signoff writes every listed cell into one file, so helper subcircuits
       with generic names (tspc, inv) would clash between cells.
     - Helper subcircuits carry their cell's prefix (``fbdiv_tspc``,
       ``fcnt_dff``).
   * - Loop bench, start with ``uic``
     - The transistor run settled about 40 ps late and drifted, because the
       pump sank about 0.6 µA. With ``uic`` every node without ``.ic`` starts
       at 0 V, supplies included, so the pump's 2 pF bias capacitor to vdd
       started charged to the wrong voltage and its replica loop needed about
       100 ns to recover. The pump bench, which starts from an operating
       point, showed no such offset.
     - The loop bench sets ``.ic`` on the supplies and static controls, and
       starts the pump and oscillator bias at an operating point computed at
       the start voltage.
   * - ``vco_bias``, noise budget at every corner
     - The jitter estimate came to 12.2 ps at tt_25c and 12.7 ps at ss_125c,
       97 % of it from the replica bias. The ring's headers and footers mirror
       the 18-fin diode and the reference branch with a gain of about 48, so
       the bias's device and resistor noise became white frequency noise of
       about 9e5 Hz²/Hz on all six nodes at once, which the loop does not
       suppress above its bandwidth.
     - The fixed share is a resistor in series with a triode NMOS instead of
       a 4× mirror of the reference. The diode, the fixed share and the
       replica carry about 0.9 mA each at tt (23 times the first cut), with
       the tuning halves in weak inversion at gm·R of 3 to 4, 5 pF on each
       side of the mid-level divider and a replica amplifier four times
       wider. The estimate fell to 2.2 ps at tt and 2.8 ps at ss_125c, the
       bias's part to 1.4 ps at most.
   * - ``vco_bias`` redesign, plain-resistor fixed share
     - At ss_125c the band overlap fell to 14 % and Kvco to 1.57 GHz/V (2.48
       at ff_m40c), because a resistor does not track process as the
       mirrored reference did.
     - A triode NMOS in series with the resistor.
   * - ``vco_bias`` redesign, triode share too strong
     - With 32 fins and 150 Ω the lowest frequency at ff_m40c was 4.40 GHz.
       With the level cut by 15 % the ss_125c bench failed with "band 13 at
       0.2 V does not oscillate", although the ring ran at about 2.1 GHz,
       because the bench's 0.55 ns window then holds one period.
     - A weaker triode share and about 10 % more tuning gain. The vco bench
       now holds codes 8 to 15 for 1.0 ns, so it reads down to about 1.5 GHz.
   * - Noise budget, held ring at tt_25c
     - One held point of the ring returned a sensitivity of +151 A/V instead
       of about −2e-4 A/V, and the budget printed 7.5e5 ps without an error.
     - The budget now stops when the tuning slope from the sensitivities is
       more than 25 % from the measured Kvco (the two agree within 2 to 6 %
       otherwise).
   * - ``mqc_sequencer``, first reading of the code
     - The band search and pump trim could not be aborted, so a restart would
       leave a stale pump-trim gate ORed into the next band search. vsel was
       decoded from the state and could glitch to 00 between two states.
     - Each step runs only while its own state is active. vsel comes from
       registers, and so does locked.
   * - Control logic, synthesis size
     - Four parallel correction datapaths in the skew loop and an 18×18
       multiplier in the pump trim gave 4163 cells.
     - One pair a cycle and a shift-and-add product, 2981 cells.
   * - Control logic, Icarus
     - Icarus warned that constant selects in ``always_comb`` are not fully
       supported, and a variable named ``before`` is a keyword.
     - Combinational blocks use ``always @(*)``, and the variable was renamed.
   * - ``logic`` bench, first runs
     - A ``case`` on a string failed silently in Icarus, so every corner ran
       on the tt plant. The divider-edge finder could return a negative time,
       which stopped fb. The forced-fb generator blocked for more than a
       reference period and dropped edges. The first random D6 case passed
       with a rising-edge capture too.
     - if/else on the corner name, an edge due at once in that case,
       non-blocking delayed assignments, and six random relocks, which a
       rising-edge capture fails.
   * - ``model`` bench, cold-start deck
     - ngspice did not parse a ``pwl()`` in a B-source without commas between
       the pairs. After the run stopped at lock, ``linearize`` filled the
       rest of the run with zeros, so the locked vctrl read 0.015 V.
     - The bench writes the commas, and the deck writes its last simulated
       time, where the bench cuts the waveform.
   * - ``model`` bench, echoed values
     - Notes on stderr split echoed lines in the log at ss_125c, and values
       were lost. A gate going from x to 0 at reset gave a false count
       record.
     - The decks echo into their own files, and a count is recorded only
       after a gate has opened.
   * - ``model`` bench, divider delay
     - The feedback divider run alone failed its operating point, and its
       first fb periods are irregular while the counter leaves its start
       state.
     - The Johnson counter starts from the fbdiv bench's ``.ic``, and only
       the last period is measured.
   * - Noise budget, held ring
     - Plot numbers shift once ``op`` or ``ac`` plots are made in between.
       Buffers held at mid-swing made gmin stepping fail, and open band
       switches had no DC path.
     - ``setplot previous``, the held decks leave the buffers out, and
       ``rshunt=1e12`` (sensitivities unchanged to 8 digits).
   * - Noise budget, kick reading
     - The bias still settled in the first 2 to 3 ns, and at ff_m40c a kick
       also moved the pairs' skew, which relaxes slowly.
     - Kicks start at 3.2 ns, and each edge series gets its own step, whose
       mean is the phase step. The fit residual is 0.3 to 5.7 fs.
   * - ``fbdiv`` bench, 5 ps step at ff_m40c
     - Every run aborted on the VCO buffer input within the first
       nanosecond, with gear too.
     - The largest step is 4 ps, which passes at every corner. The earlier
       entry's limit of 2 ps no longer holds for the present circuits.
   * - ``counter`` bench, 10 ps step at ff_m40c
     - "Timestep too small" on ck2 at 2.845 ns, also with gear, 20 ps or a
       tighter charge tolerance.
     - The largest step is 5 ps in the window and 1 ns in the hold, where
       nothing switches.
   * - Loop bench with the low-noise bias, start in lock
     - The transistor runs drifted to +35 ps at tt and ss and +20 ps at ff
       in ten cycles, because they started about 0.4 % slow. The ring's
       start-up kicks vbp, and the overlap capacitance of the 736-fin tuning
       devices couples the kick into vctrl (about 10 to 20 mV on C2), which
       R1 shares out over a few ns. The probe read its frequency while vctrl
       was still falling.
     - The probe records vctrl and vc1, takes the level that the charge on
       C1 and C2 settles to, and starts the lock run that much lower. vbp and
       vbn also start at their operating point.
   * - CI bench time with the low-noise bias
     - The first whole run printed 14,547 s of bench time, 6,322 s of it in
       the loop bench, against 12,000 s. The benches' own workers ran beside
       signoff's eight, so every bench ran slower.
     - The loop's transistor runs take a 2.5 ps step (80 a cycle at 5 GHz)
       instead of 2 ps, the noise budget left the loop bench, and CI gives
       signoff three quarters of the cores. A 3 ps step stopped ngspice with
       "timestep too small" at the reference driver at ff_m40c. The next whole
       run printed 8,255 s and took 33 minutes.
   * - ``quad_detector``, mismatch run of the detector alone at tt_25c
     - Twelve seeds read 0.57 ps σ per spacing after chopping, against the
       0.3 ps needed. Most of it came from the trip point of the first clock
       inverter against the phase edge, and from the slow edges of the 4-fin
       multiplexers and averager drivers.
     - The first clock inverter's NMOS, the slave write stack, the output
       inverters, the XORs, the multiplexers and the drivers were widened
       (``spice/quad_detector.sp`` gives each reason). The same run now
       reads 0.26 ps.
   * - ``detector`` bench phase drivers
     - The bench drove the phases with 4-fin inverters, three times slower
       than the phase buffer's 12-fin output stage, which tripled the input
       stage's share of the reading error.
     - 12-fin drivers, as in the IP.
   * - ``quad_detector`` comparator noise
     - The StrongARM's integration nodes carried only 0.26 fF, so its
       input-referred noise was 1.0 to 1.7 ps.
     - 40 fF integration capacitors on dp and dn, which bring it to 0.15 to
       0.19 ps. Every decision deck now reads dout 0.7 ns after the clock
       edge, because the decision takes longer.
   * - ``detector`` bench at ff_m40c after the resize
     - ngspice stopped with "timestep too small" at a phase node with 2 ps
       steps, also with gear, smaller sizes or tighter tolerances.
     - 1 ps steps in every run of the bench.
   * - ``quadrature`` bench, chain runs at some seeds
     - The operating point of the free divider fell back to source
       stepping, which the runner then voided.
     - Every chain run starts from a full ``.ic`` state with ``uic``. The
       spacings after lock match the source-stepped run to 0.001 ps.
   * - ``quadrature`` bench, detector deck
     - A run that stopped on a source edge ended in "timestep too small",
       and at ff_m40c 15 ps source edges did the same at the phase nodes.
     - Every run stops 7 ps away from a source edge, and the detector deck
       uses 30 ps source edges, gear and a consistent start state.
   * - ``quadrature`` bench, averager presets
     - With the averagers preset to vdd·(1 − 100/400), their first node
       relaxed by 11 mV during the run, and the drivers' resistance fed that
       back into the readings, which moved by up to 0.24 ps.
     - The presets come from a detector deck without mismatch at the same
       corner.
   * - ``quadrature`` bench, planted duty offset
     - A positive ``delvtrand`` makes a device of this model stronger, so
       +30 mV on the output NMOS gave a duty offset of the wrong sign and
       twice the size.
     - −14 mV, which gives 0.4 to 0.8 % at the three corners.
   * - ``divider`` bench, store runs in the faulted copy
     - With the clock stopped, the faulty divider rang while ngspice let the
       step grow towards 1 ns, and the run stopped with "timestep too small".
     - Each store run starts with 200 ps of fine steps, and only a divider
       that holds its state there gets the long run.
   * - ``fbdiv`` bench, ratio check
     - The ratio was the mean of the last two feedback periods, so a
       division alternating 17 and 19 would have read 18.
     - Each of the last two periods of a segment must equal N on its own.
   * - ``pump`` bench at ss_125c taken to −40 °C
     - The operating point ended in NaN. Nodes inside the PFD and the
       preset decode that only off devices reach had too little leakage at
       −40 °C for Newton. No output of ``vctrl_preset`` floats, and vctrl
       read 0.333 V in every run that converged.
     - ``.options rshunt=1e10`` in the deck. Against 1e11 the spur moves by
       0.06 dB.
   * - The ngspice runner
     - It voided any run whose operating point needed source stepping after
       gmin stepping failed, although the operating point was then found.
     - Only a failed source stepping voids a run now.
   * - ``loop`` bench after the detector's resize, tt_25c and ff_m40c
     - The probe run stopped with "timestep too small" (reported at the
       reference driver) 0.2 to 1 ns after the detector's toggles were
       released. With the toggles held in reset, or with the earlier
       detector, the same deck ran through. Gear, 1 fF on the driver node
       and a 2 ps step at ff_m40c did not help.
     - The loop bench holds the detector in reset, as it is until the skew
       loop starts after lock, and the detector bench gives its power.
   * - ``fbdiv`` bench at ss_125c taken to −40 °C (crossing)
     - "Transient op failed, timestep too small" at the operating point. The
       stack nodes s1 to s3 inside the TSPC flip-flops sit between two off
       devices and are reached only by leakage, about 1 to 5 pA a fin at
       −40 °C against 2 nA at 125 °C, too little for Newton. Each node has a
       single state set by leakage, so the circuit is not at fault. The
       model bench's divider-delay deck failed the same way, so no loop
       figure existed at ss cold.
     - ``.options rshunt=1e10`` in the fbdiv bench and the divider-delay deck,
       as in the pump bench (100 GΩ also works, 1 TΩ does not). The delay
       moves by 0.003 ps at the three corners.
   * - ``quadrature`` bench, detector deck above 2 ps
     - With a largest step of 2.5, 3, 4, 6 or 10 ps every run at tt_25c
       stopped with "timestep too small" on a phase node. In the 3 ps run
       Newton needed 5.3 iterations a point against 3.65, so it would not
       have saved time.
     - The 2 ps step is kept.
   * - ``quadrature`` bench, detector settle of 50 ps
     - The multiplexer's glitch after a sel edge lasts about 70 ps and fell
       inside the window, so the sel 1 reading of averager A was 9.6 ps off.
     - The 100 ps settle is kept.
   * - ``quadrature`` bench, chain and comparator runs at 2 ps, ff_m40c
     - Both stopped with "timestep too small" (node p at 0.415 ns, node clk
       at 0.324 ns). At 1.5 ps the chain ran but its spacings moved by up to
       0.04 ps.
     - Both keep 1 ps.
   * - ``divider`` bench at 3 ps, ff_m40c
     - "timestep too small" at node p on the first injection edge of the
       4.5 GHz run, from the divider's metastable start. Gear at 4 ps and
       trap at 5 ps failed the same way.
     - 2 ps, with 50 steps a cycle above 10 GHz.
   * - ``divider`` bench, KLU above 20 GHz at ss_125c
     - With KLU on every deck and a coarser walk, the top end read
       39.27 GHz against 38.15. Probes at 38.18 and 38.28 GHz judge locked
       with KLU and unlocked with the default solver, so the ss top end
       carries about 1.1 GHz of numerical uncertainty.
     - The default solver and the 1.5 ratio walk are kept above 20 GHz, and
       the uncertainty is listed in ``signoff/pending``.
   * - ``counter``, ``fbdiv`` and ``detector`` decks with larger steps,
       ff_m40c
     - Larger largest steps, gear, trtol, xmu, itl4, rshunt and sources
       without breakpoints all stopped with "timestep too small". An OSDI
       device restarts every retry of a failed step from the failed Newton
       iterate, so one failed step is fatal, and the step must be small
       enough that Newton never fails.
     - Steps of 5 ps (counter) and 4 ps (fbdiv) are kept. The detector
       bench takes 1.5 ps, which moves its sel 0 reading by 0.11 ps.
   * - ``loop`` bench, larger step or shorter probe
     - A largest step of 4 or 5 ps on the whole IP stopped at ff_m40c within
       133 ps of the start. A 5 ns probe read a frequency modulated at the
       4 ns divider period, which moved the start vctrl by 0.5 mV and the
       reference placement by 5 ps.
     - The 2.5 ps step and the 7.5 ns probe are kept.
   * - ``model`` bench, cold start at 16 ps
     - The coarser cold start left the logic's records unchanged but moved
       the locked vctrl by 1 to 19 uV, and the jitter estimate moved by up
       to 3 % (1.676 to 1.730 ps at ff_m40c). The noise budget's
       impulse-sensitivity extraction resolves the jitter to about 3 %.
     - Accepted, and the resolution is given with the jitter figures.
   * - ``loop`` bench, detector cut to its input inverters
     - With the detector replaced by the two inverters behind each phase
       input and behind its clock, their outputs carried only a wire load,
       and the probe run stopped with "timestep too small" at tt_25c and
       ff_m40c. Before that, KLU refused the ``.ic`` on sel1, sel0 and chop,
       which then reached only their sources.
     - The detector stays whole, and only the counter's bit flip-flops,
       which hold the count while the gate is closed, are left out.
   * - ``flow`` bench, first run at 40 % utilisation
     - The stock flow took 13.0 min of wall time and 1,322 CPU seconds on
       two cores, against a budget of about 10 min. Detailed routing took
       540 s of it, with about 4.5 min in the router's first three passes
       over the whole block and the rest in the passes that cleared the last
       few violations. Area-mapped synthesis gave more cells (3,182 against
       3,038), and a lower placement density left the first pass unchanged.
     - Utilisation raised to 55 % with a placement density of 0.65, and
       fewer hold buffers (below). On two cores the bench still took 12 to
       14 min. It now gives the flow half the machine's cores, at most four,
       and took 7.8 min and 1,092 CPU seconds on 8 cores.
   * - ``flow``, hold check on ``count``
     - With ``-min 0`` on ``count`` and a hold check against the rising
       edge, the flow put 87 of its 206 hold buffers on the eleven count
       inputs, although ``count`` does not change from the edge that lowers
       ``gate`` until the gate opens again, eight cycles after the read.
     - ``set_false_path -hold`` from ``count``, beside its two-cycle setup
       path. With this, a hold margin of 10 ps in place of 20 ps and 55 %
       utilisation, the block fell from 3,594 to 3,473 cells.
   * - ``flow``, a second run in a used work folder
     - ORFS rebuilds from file dates, not from changed settings, so a run
       with new settings in a used folder kept the previous run's netlist.
     - The bench empties its ORFS folders (results, logs, reports, objects)
       before every run.
   * - ``flow``, Liberty of the timing session
     - A file glob of the platform's fast Liberty read two SIMPLE libraries,
       and OpenSTA warned that the library already existed (STA-1140).
     - The bench reads SLOW_LIB_FILES and FAST_LIB_FILES from the ORFS
       Makefile, so its session loads exactly the files that the flow
       loaded.
   * - ``counter`` bench with KLU and a largest step of 6 to 8 ps, ff_m40c
     - "timestep too small" on ck2, 14 ps and 0.41 ns after the start with
       7 and 8 ps, and at 131.2 ns, just after the gate closes, with 6 ps.
     - The 5 ps step is kept.
   * - ``counter`` bench with KLU alone
     - The counts held, but the hold's leakage power at ff_m40c moved from
       0.96 to 1.06 nW. That figure reads 0.88 to 1.06 nW with either solver
       and a largest hold step of 0.5 to 2 ns, and the CPU that KLU saved
       could not be told from the spread between runs.
     - The default solver is kept.
   * - ``pfd`` bench with a largest step above 1.9 ps, ff_m40c
     - 8 and 20 ps stopped with "timestep too small" on ref between 1.5 and
       3.1 ns. 4 ps ran, but the static offset moved from −1.205 to
       −0.829 ps and the gain linearity from 2.39 to 3.78 %, because the net
       charge integrates pump pulses a few tens of picoseconds long.
     - The 1.9 ps step is kept.
   * - ``quadrature`` bench, duty_offset case on the nominal detector run
     - The nominal run starts its averagers at vdd·(1 − 100/400), 7 to
       10 mV from where the other draws start them, and its readings came
       out 0.05 to 0.27 ps from those of the case's own run, by up to
       0.07 ps more on one spacing than on another. Put into the case's
       plant, they changed the untrimmed decision at sel 1, chop 1 at
       ss_125c and ff_m40c, and the i code at ff_m40c from 64 to 65.
     - The case keeps its own detector run.
   * - ``pfd`` bench started 0.5 ns earlier and stopped 50 ps after its window
     - With the clocks first rising at 0.5 ns and the run cut from 6.5 to
       5.55 ns, ss_125c and ff_m40c stopped with "timestep too small" on
       ven#branch at 2.5 ns, on the falling clock edge, although nothing
       switches in the time taken out.
     - The original schedule is kept.
   * - ``divider`` bench, sweep of 18 injection cycles
     - The lock test then starts two cycles after the metastable start, and
       the divider needs longer near its top end. The top end fell from
       52.04 to 16.77 GHz at tt_25c, from 38.15 to 12.31 GHz at ss_125c and
       from 67.39 to 22.62 GHz at ff_m40c.
     - The sweep keeps 22 cycles. Only the start states, which all lock
       within two cycles at the three corners, run 18.
   * - KLU in the ``quadrature``, ``fbdiv``, ``detector``, ``pump``, ``pfd``
       and ``vco`` decks
     - No saving could be told from the spread between runs on the shared
       machine, where the unchanged pump deck took 77 s of CPU in one run
       and 105 s in another. In ngspice's own breakdown of a quadrature
       detector run, the OSDI model evaluation took 92 % of the analysis
       and factoring and solving 5 %, which KLU cut by a quarter. In the
       5 GHz run of the ``fbdiv`` deck it took longer.
     - The default solver is kept. The ``pump`` deck runs its DC sweeps on
       the static pump alone and its transient without it.
   * - ``pfd`` bench with passives +20 % at tt_25c and ff_m40c (crossing)
     - The −5 ps offset stopped with "timestep too small" on ven#branch at
       the 3.0 ns clock edge, because the enable source drove only gates. The
       passives move only the pump's bias, and with it where ngspice puts its
       steps. The stopped run had integrated 2 to 3 ns of charge, and the
       bench still fitted it, so the gain linearity read 12.9 % instead of
       0.65 %. ngspice exited 0.
     - The enable source reaches the gates through 1 Ω, and a bench run in
       which any offset stops before 6.5 ns prints no figure.
   * - Band bank at ff_m40c, N = 16 (model bench with a register write)
     - The bank sat too high at ff. Band 15, the slowest, counted 273 at the
       mid tap against the N = 16 target of 256, 17 over the search's limit of
       16, and the logic ended in ``cal_fail`` after three tries. The model
       bench's N = 16 bandwidth came from a Python copy of the search that has
       no fail test, and the logic bench's ff_m40c plant carried tuning
       tables from an earlier ring (3.83 GHz at the mid tap on band 15,
       against 4.265 GHz), so neither showed it.
     - 1.9 fF on each ring node moves the bank down by 5.5 % (band 15 at ff)
       to 16.8 % (band 0 at ss), which leaves 4.7 % between band 15 at the low
       tap and 4.0 GHz at ff, and 4.6 % between band 0 at the high tap and
       5.0 GHz at ss. The model bench runs the logic at N = 16 and 18 by a
       register write, the plant's tables come from the vco bench, and the
       logic bench changes the ratio at the ff_m40c and ss_125c plants.
   * - ``vco`` bench window at ss_125c after the bank moved down
     - Band 15 ran at 2.08 GHz, and its 0.55 ns window held 1.14 periods. It
       read, but a six-phase fit reads at every start phase only from about
       1.2 periods.
     - Codes 8 to 15 are held for 1.0 ns.
   * - Model and loop benches sharing block measurements
     - The first bench of a sign-off run to reach the blocks measured them and
       the other read them from a file under a lock, so a fault in one
       bench's measurement could pass into the other.
     - One script, run as two benches, and each measures its own blocks in
       its own folder, for about 110 s more CPU a corner in the loop bench.
   * - Step comparison (``model_agreement``)
     - The transistor run does not start in lock (see the loop bench's start
       entries above), and a start-up transient of about 9 ps rode on the
       20 ps step, so the comparison read 44.9 % and 46.2 % at tt_25c and
       ss_125c after three attempts.
     - The transistor deck runs twice side by side from the same start, with
       and without the step, and the step response is their difference. The
       behavioural loop runs the same two ways. 0.85 % at tt_25c on the first
       run.
   * - Cold-start top at 1 fs precision, for its edge log
     - ``%0t`` printed the records' times in fs, so every record read 1000
       times late and no vctrl window was found after lock. Once that was
       mended, CI's planted 1 kΩ filter resistor went uncaught: at tt_25c
       Icarus reported "time reversal" when ngspice stepped back by 0.27 ps
       after a rejected step, which at 1 ps precision falls within one tick,
       and the model bench stopped without a peaking figure there.
     - The top keeps 1 ps precision, logs its edges to the nearest ps and
       prints ``$time`` with ``%0d``. The planted case then reads 9.55 dB of
       peaking at tt_25c.
   * - Cold start, phase after the lock flag
     - The lock detector judges cycle counts over 32-cycle windows. At the
       flag the phase error at the PFD was 31 ps at N = 20 and 35 ps at N = 18
       (tt_25c), and about 350 ps at ss_125c taken to −40 °C. It settles with
       the filter zero (R1 C1, 160 ns and more), so a fixed 200 ns hold after
       the flag ended with the error still outside 10 ps.
     - The top holds each lock until the error has stayed within 10 ps for 50
       reference cycles, and the bench prints the time after which it stays
       there (``phase_settled_us``).
   * - Phase settling at the end of a run
     - The run stops just after a reference edge, before its feedback edge,
       and that edge paired with the previous feedback edge read −4 ns.
     - A reference edge more than half a feedback period past the last
       feedback edge is left out.
   * - Noise budget, held point on a second DC solution
     - At tt_25c with the passives at +20 % (band 3) the ring held at point 11
       of 16 converged to another DC solution: the internal node of p1's
       header sat at −34 kV inside the model and p1's PMOS read 3.3e-17
       A²/Hz, about a million times its neighbours. The tuning-slope guard
       passed (2.443 against 2.446 GHz/V), so 58.9 ps was printed.
     - Every held point is judged against the free-running transient at its
       phase (free nodes within 30 mV, device currents within 50 % of their
       peak) and its noise against its two neighbours. A point that fails is
       rerun from the transient's voltages as ``.nodeset``, or a quarter
       spacing either side, or stops the budget. The point then reads 2.57 ps.
   * - ``counter`` bench, coarse hold
     - The 512 ns hold with 20 ns steps and every source breakpoint moved out
       of it took 0.24 s instead of 2.4 s, about 1.5 % of the bench, because
       the 132.6 ns count window with ck2 running takes the rest. A copy of
       the window with a 10 ps largest step stopped with "timestep too small"
       at ck2.
     - The coarse hold is kept. The window keeps its 5 ps step.
   * - ``phase_buffer`` trim lines from logic-like drivers
     - With the trim bits on the source and drain of the MOS capacitors on
       ``mid``, each bit driven through a one-fin and a two-fin inverter
       moved its line by 64 to 95 mV on every output edge (tt_25c). The trim
       table lost range (23.52 to 22.01 ps) and stepped 0.04 ps a code from
       56 to 64.
     - Each trim line drives the gates of one local inverter on the IP's
       supply, and a second local inverter drives the capacitor's plate. The
       lines then move by 0.04 mV at most.
   * - ``phase_buffer``, one-fin plate drivers
     - The step into code 64 was −4.1 ps at tt_25c (−3.6 ps with a PMOS
       switch in series with each capacitor), because the channel charge of
       the large bits moved their plate through the driver and took weight
       off them.
     - From bit 2 up the plate driver has one fin for every four capacitor
       fins. The steps into codes 4 to 64 are then within 0.005 ps of their
       neighbours.
   * - ``phase_buffer``, step at ff_m40c
     - One capacitor fin moved the edge by 0.204 ps at the light end of the
       range, in the old cell and in the new one with 20 or 36 fins of fixed
       load.
     - A weak pull-down leg on ``mid`` (a one-fin NMOS on ``in`` in series
       with a one-fin PMOS whose gate is at vss). The largest step is then
       0.195 ps at ff_m40c.
   * - ``divider`` bench at ff_m40c with the trim drivers
     - The trip run's operating point failed, and with nodesets alone one of
       four store runs still failed. With ideal trim sources every run
       passed, so the four inverters between each source and its plate were
       the fragile part at −40 °C with KLU.
     - The bench holds every trim node at its level with ``.ic`` and
       ``.nodeset``.
   * - Skew loop, 8-cycle wait against the lagging plant
     - With the quadrature bench's plant carrying the averagers' two poles,
       the 32 ns wait left 15 % of a step unsettled at ss_125c with R and C
       +20 %. Decisions went the wrong way 1 to 8 times a seed, seed s06 ran
       to the 8-round limit, and several seeds froze one code off at tt_25c
       and ss_125c. The worst was the first decision of round 2, taken after
       the solve cycles at the old codes of the pair with a 7 ps difference.
     - The loop waits 19 cycles (76 ns, five time constants of the 14.9 ns
       pole with the driver's resistance), which leaves 0.8 % of a step. No
       first decision then goes the wrong way, and the codes equal those of
       a plant that answers at once.
   * - ``quadrature`` bench, detector deck with doubled wires
     - With every wire load doubled the detector's reading error after
       chopping read 2.3 ps σ at ss_125c. The toggles were not the cause: the
       reading window opened 100 ps after each ``sel`` edge, and at 0.3 fF
       the one-fin select decoders brought the enable edge 86 ps late, so the
       multiplexer's glitch ran about 140 ps into the window and read
       averager A 13 ps long for each select bit (2.5 ps σ on seeds s15, s01
       and s02). The detector's own matching there was 0.39 ps σ.
     - The window opens 200 ps after the edge, and the old detector then
       read 0.18 ps σ on those seeds. The toggles were redesigned as well
       (below).
   * - ``quad_detector``, toggle with a ratioed slave write
     - The slave was written by NMOS stacks against its own cross-coupled
       pull-ups. With the toggles running the loop bench's transistor runs
       stopped at ff_m40c 0.25 ns after release, on a step in which ckd rose
       0.14 V, x was pulled from 0.63 to 0.17 V against its latch pull-up, the
       write stack's floating node sat at −0.11 V and x was kicked above the
       supply. The same write set the toggle's share of the matching.
     - Both toggle stages are clocked inverters with clocked keepers, built
       once for x and once for y, with the data devices at the rails. No node
       is written against a latch.
   * - ``quad_detector``, first cut of the new toggle
     - When rst rose the slave opened before the master was reset, and the
       glitch ran down the release chain, so the qb XOR read 193 ps. A second
       cut left only 3 to 6 ps of release margin.
     - rst stops ckd through a NOR behind a latch that is open only while the
       phase is low, and the slave is reset through its keepers. The release
       has 27 to 34 ps to spare at ss_125c with 0.3 fF.
   * - ``quadrature`` bench, detector deck at ff_m40c
     - Runs stopped at node i 13 to 15 ps into the run while the stack and
       decoder nodes started at 0 V, and later on 2 ps steps (13 of 16 seeds).
     - Every logic and stack node has a start state, and the deck takes
       1.5 ps steps. The 2 ps step of the earlier entry is no longer used.
   * - ``detector`` bench and ``make detector-matching`` at ff_m40c
     - The new detector stopped with "timestep too small" at 2 ps (trap and
       gear), and in the start-up case with trap at 1.5 ps.
     - Gear at 1.5 ps.
   * - ``quad_detector``, 24-fin multiplexers
     - The enable gates could not hold their nodes against the kick after a
       ``sel`` edge, and the deck stopped at ff_m40c.
     - The multiplexers stay at 16 fins.
   * - ``quad_detector``, comparator offset
     - With a 16-fin input pair and a 4-fin latch the offset was 6.0 to
       7.0 mV σ over 64 draws (worst 16.4 mV at ss_125c), so four sigma was
       about 17 ps of spacing difference at ss_125c.
     - A 64-fin pair and a 16-fin latch: 2.6 to 3.0 mV σ (worst 6.6 mV), four
       sigma about 7 ps at ss_125c. The noise fell to 0.10 to 0.14 ps.
   * - ``loop`` bench with the detector running
     - The new detector with its toggles running still stops the 2.5 ps
       transistor runs (1.16 ns in at ff_m40c, 4.23 ns at tt_25c), on its own
       fast output and XOR edges, where floating stack nodes are kicked past
       the rails. It runs through at 1.5 ps steps.
     - The detector sleeps once the skew loop freezes, and the loop bench runs
       it asleep, the state in lock.
   * - ``model`` bench at ss_125c with the filtered bias
     - The oscillator curves' 1.3 ns steps held a single rising edge of band
       14 at 0.2 V (2.16 GHz) after the settling time, so the bench stopped.
     - The steps are 1.6 ns, which holds two edges down to 1.7 GHz.
   * - Noise budget, clock path at ff_m40c
     - The held point of the feedback divider's ck2 edge solved to a
       nonsense operating point (one device at 4e5 K, 4.5e8 A in a holding
       source). Its current passed the sign check and the jitter read
       1.5e16 ps.
     - The held clock and PFD decks carry the transient's 10 GOhm shunt, and
       a holding source above 10 mA stops the budget.
   * - ``quadrature`` bench, detector deck with the input rotator
     - The deck steps ``sel`` through the four pairs on one detector copy.
       With a 50 ps ``rst`` pulse at each ``sel`` edge, two of the four states
       read about 191 ps of spacing error, because a toggle takes ``rst``
       only while its phase is low and a pulse shorter than half a period
       left some toggles running out of order on their new phases. With a
       0.9 ns settle after the pulse, path B still read part of the restart.
     - The deck now reads each state on its own copy (below). The logic
       holds ``det_rst`` for a whole reference cycle at every ``sel``
       change, far more than half a period at any output frequency.
   * - ``make trim-sweep`` with the input rotator
     - ngspice stopped with ".ic syntax error" on the start state of the
       detector's input slice, which still named the first toggle's nodes
       by phase (``ckb_i``). ngspice treats an ``.ic`` on a node that is not
       in the deck as an error.
     - The start state names the slot's nodes (``in_0``, ``ckb_0``,
       ``ckd_0``).
   * - ``quadrature`` bench, one detector copy stepped through the states
     - A reading is the mean of the averager driver's output, which moves
       with the averager's distance from its source through the driver's
       resistance against R1 (0.56k against 12.5k). With a 0.3 ns ``rst``
       pulse, a 1.2 ns settle and the averagers preset once, the detector
       without mismatch read spacings up to 0.2 ps apart, and up to 0.36 ps
       in path B, from state to state.
     - The deck has a copy of the detector for each state, with static
       controls and its averagers preset to the nominal detector's reading
       of that state, which the nominal deck takes in two runs. Without
       mismatch every state then reads alike to 1 fs.
   * - ``loop`` bench at ff_m40c with the eight-bit buffers and the rotator
     - In CI's run on a581fb3 the first transistor run (the IP with the pump
       disabled) stopped on a step too small at the reference driver at
       1.02 ns, after singular-matrix warnings at the internal drain nodes of
       devices with drain and source on one rail (a phase buffer's Nfix, the
       detector's dummies). Gear, a 2 ps step and rshunt 1e9 stopped too.
       In copies of that probe deck at 2.5 ps, inverter dummies in the
       detector moved the stop to 1.83 ns, and 1 Ω in series with the drain
       of every such device removed the warnings but stopped at 0.22 ns, so
       the warnings are not the cause. gmin 1e-10, a lower pivot tolerance
       and 1 Ω on the drivers' sources stopped too, and the lock runs
       stopped at 3.4 ns with a 2.5 ps step and at 1.41 ns with 2 ps.
     - The loop bench's transistor runs take a 1.5 ps largest step at
       ff_m40c, which met every loop row there (1,651 CPU s in CI's run on
       99a1752, against 1,302 s before).
   * - ``quadrature`` bench in CI beside other runs
     - With eight detector copies and the ratio runs, and other runs sharing
       the machine, the bench ran past signoff's 30 minutes at every corner.
     - Five copies a seed, a two-copy nominal deck and four ratio seeds, and
       a 60-minute limit in the configuration.
   * - ``pfd`` bench at tt_25c with doubled wires
     - The run stopped on a too-small step at ``vrs``, a source node that
       only carried the gates of the reference inverter.
     - ``vrs`` and ``vfs`` reach their inverters through 1 Ω, as ``ven``
       already did. The doubled-wire runs then met the dead-zone row at the
       three corners.
   * - ``quadrature`` bench at ff_m40c with doubled wires
     - The chain's settling check stopped on draw s04, whose q and ib edges
       hopped 0.054 ps every other cycle at the 1.25 ps step. At 1 ps they
       held within 0.001 ps.
     - The chain runs take 1 ps steps at ff_m40c.
   * - ``quadrature`` bench at ff_m40c with the passives at 1.2
     - The detector decks of two draws stopped on a too-small step at a
       pulse corner, after singular-matrix warnings at the internal drain
       nodes of the detector's dummy loads (capacitors with drain, source
       and bulk on one rail). KLU stopped one of them where the default
       solver ran through.
     - The deck's sources reach their gates through 1 Ω, and a deck that
       KLU stops runs again with the default solver, which ran one of the
       two. Dummy loads made inverters with outputs of their own ran both
       decks with either solver in scratch copies, but in CI's run on
       a68110a, with those dummies, KLU stopped three detector decks at
       ff_m40c and the default solver one of them, and the loop bench's run
       with the step at tt_25c stopped after singular-matrix warnings at a
       phase buffer's trim capacitor. The dummies are capacitors again, and
       the crossing stays open.
   * - ``divider`` bench at ss_125c and −40 °C
     - The free-running deck's operating point with KLU went through the
       trim capacitors' singular nodes to 7.8 MA from the output supply,
       and the run stopped at its first time point.
     - That deck runs without KLU, which gives the same frequency to
       0.1 MHz at the three corners.
   * - ``quadrature`` rows at the margins with a vote of three
     - 3σ after trim read 0.311 ps with doubled wires and 0.359 ps with the
       passives at 0.8, both at ss_125c, against 0.3 ps, from the averagers'
       kT/C noise that three results 4 ns apart hardly average.
     - A majority of seven results (quadrature attempt Q4).

Quadrature attempts for the converter
-------------------------------------

A four-way interleaved converter at 10 GS/s with a 5 GHz input needs about
0.3 ps of quadrature skew for 40 dB of SNR. The quadrature bench on commit
670e60e read 0.820 / 0.853 / 0.594 ps worst and 0.751 / 0.961 / 0.581 ps 3σ
after trim (tt / ss / ff). Its budget was the detector's reading error after
chopping, 0.211 / 0.291 / 0.143 ps σ, the 0.193 ps trim step, and, outside
the bench, about 0.23 ps of kT/C noise and 0.10 to 0.14 ps of comparator noise
a decision. ``make detector-matching`` at tt_25c split the reading error
after chopping into 0.135 ps from the toggles, 0.088 ps from the
multiplexers and 0.048 ps from the XORs (12 seeds each, 12-fin phase
drivers).

.. list-table::
   :header-rows: 1
   :widths: 8 32 40 20

   * - Attempt
     - Change
     - Result
     - Outcome
   * - Q1
     - Eight-bit trim of about 0.1 ps a code over the same reach (twice the
       capacitor fins, twice the input stage), averager capacitors four
       times larger with a quarter of the resistance, a majority of three
       comparator results a decision, and a 24-fin output stage so the
       detector trips on a faster edge
     - ``make trim-sweep``: largest step 0.096 / 0.097 / 0.097 ps, reach
       23.0 / 21.1 / 23.9 ps. kT/C noise halved. The toggles' share fell from
       0.135 to 0.111 ps with the faster edge (tt_25c), so the detector's
       reading error stays near 0.15 ps σ, which alone gives about 0.45 ps
       3σ.
     - Kept, but not enough alone.
   * - Q2
     - Q1 with a 128-fin trip device in each toggle, and 32-fin
       multiplexers with 4-fin enable gates
     - ``make detector-matching`` at tt_25c: toggles 0.107 ps, multiplexers
       0.082 ps, against 0.111 and 0.088 ps. The phase load grows by about
       2 fF a phase.
     - Dropped. Size buys little, because each spacing keeps its own toggles,
       XOR and multiplexers.
   * - Q3
     - Q1 with an input rotator: transmission gates pass phase (sel + k)
       mod 4 to slot k, and every pair is read through the same three
       toggles, two XORs, averagers and comparator
     - ``make detector-matching`` (12 seeds, before the slot names were
       final): reading error after chopping, common part removed, 0.048 /
       0.055 / 0.036 ps σ. ``quadrature`` bench (working-tree runs of the final bench, datasheet): worst 0.253 / 0.272 / 0.272 ps and 3σ 0.244 / 0.282 / 0.236 ps after trim, decision noise included.
     - Kept.
   * - Q4
     - Q3 with a majority of seven comparator results a decision in place of
       three
     - Against the quadrature bench's plants of the same draws: 3σ after
       trim 0.358 to 0.257 ps at ss_125c with the passives at 0.8, 0.304
       to 0.259 ps at ss_125c with doubled wires, 0.283 to 0.282, 0.225 to
       0.219 and 0.218 to 0.228 ps at ss_125c, tt_25c and ff_m40c. Five
       results gave 0.287 ps and nine 0.260 ps at the low passives. Without
       decision noise the plants read 0.266 to 0.270 ps at ss_125c, so the
       rest is the detector's reading error and the trim step. The bench
       with seven (commit 40e19d1) read 0.263 / 0.210 ps 3σ at ss_125c and
       ff_m40c with doubled wires and 0.267 ps at ss_125c with the passives
       at 0.8, where three had read 0.311 ps, no figure and 0.359 ps.
     - Kept. A decision takes 26 reference cycles in place of 22.

Oscillator attempts for noise per power
---------------------------------------

The ring and its bias were redesigned for phase noise per power. Every
attempt is kept here with its figures, all from the schematic. L(1 MHz) and
the jitter are estimates from simulated impulse sensitivity and ``.noise``
(``mqc.noise``). The VCO FoM is L(1 MHz) − 20·log10(f0/1 MHz) +
10·log10(P/1 mW). Quick runs use ``python -m mqc.noise`` at a hand-picked
lock point (71.3 µA, code 14) instead of the model bench's own.

Before the redesign, CI's run on fefba52 read a jitter of 2.27 / 2.66 /
1.74 ps (tt / ss / ff), of it 1.70 / 2.00 / 1.25 ps from the ring's devices
and 1.27 / 1.35 / 1.03 ps from the replica bias, with L(1 MHz) −78.1 / −77.7 /
−80.0 dBc/Hz and 1.70 / 1.18 / 2.45 mW of ring and bias, a VCO FoM near
−150 dBc/Hz. The bias drew most of that power, about 0.9 mA a branch, to keep
its unfiltered noise down.

Filtered bias
~~~~~~~~~~~~~

The ring's headers and footers were split into a starving share on two
filtered fixed lines and a tuning share on vbp and vbn.

.. list-table::
   :header-rows: 1
   :widths: 8 32 40 20

   * - Attempt
     - Filter and start-up
     - Result
     - Outcome
   * - B1
     - 4 MΩ and 0.5 pF (80 kHz), a transmission gate across R for 13 ns
     - tt quick: bias term 3.53 ps, jitter 3.98 ps, L(1 MHz) −61.9 dBc/Hz
     - Dropped. Above the corner the resistor's noise falls only as
       1/(R·C²), and the ring moves 8 times more per volt on a fixed line
       than on vctrl, so both R and C must be large.
   * - B2
     - 5 MΩ and 10 pF (3 kHz), a 40x copy of the fixed branches drives the
       lines for 13 ns
     - tt quick: bias 0.45 ps, jitter 1.91 ps, L(1 MHz) −79.4 dBc/Hz;
       0.735 mW
     - Dropped. The ring's gate leakage (0.35 nA at tt, 0.85 nA at ss_125c)
       through R moved the lines by 7 to 17 mV and the ring ran at 4.73
       instead of 5.00 GHz.
   * - B3
     - 250 kΩ and 20 pF (32 kHz)
     - tt quick: bias 0.56 ps, jitter 1.87 ps, L(1 MHz) −77.8 dBc/Hz
     - Dropped for its noise at 1 MHz.
   * - B4
     - 250 kΩ and 40 pF (16 kHz)
     - tt quick: bias 0.44 ps, jitter 1.83 ps
     - Dropped. Settling 40 pF within the vco bench's first 1.7 ns needs
       about 10 mA a line.
   * - B5
     - 1 MΩ and 10 pF (16 kHz), an 80x copy through 2048-fin switches
     - model bench: jitter 1.72 ps at tt and 1.42 ps at ff; the ss run
       stopped (band 14 at 0.2 V left one edge in the curve window)
     - Replaced. The switches' channel charge left about 1 mV on each line.
   * - B6
     - As B5, with dummies on the inverse switch gate, 20 pF on vbn_fixed,
       tuning share 18 P / 24 N fins
     - model bench: jitter 1.85 / 2.33 / 1.48 ps, bias term 0.53 / 0.50 /
       0.49 ps, VCO FoM −155.0 / −156.0 / −153.3 dBc/Hz; ring and bias
       0.736 / 0.476 / 0.984 mW
     - Kept as the bias.

Ring stages with ideal bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch study held the bias lines at ideal voltages, so these figures are
of the ring's devices alone and the FoM counts the ring's power alone. On the
same driver the old ring read −80.8 / −79.7 / −82.0 dBc/Hz at 0.404 / 0.273 /
0.608 mW, an FoM of −158.8 / −159.3 / −158.1 dBc/Hz.

.. list-table::
   :header-rows: 1
   :widths: 8 32 40 20

   * - Attempt
     - Change
     - Result at tt_25c unless named
     - Outcome
   * - c1b
     - Fixed share of 48 fins at 0.5 V from its rail, tuning share of 12
       fins at vctrl + 0.15 V, bank x2.2, 4 fF fixed load
     - −85.9 dBc/Hz, 0.599 mW, FoM −162.2; Kvco 3.36 GHz/V
     - Kvco too high.
   * - v1
     - Fixed gates at the rails
     - −88.3 dBc/Hz, FoM −163.3; Kvco 1.28 GHz/V, bands do not overlap
     - Too little tuning.
   * - v2, v3
     - Fixed gates 0.6 V from the rail; v3 with an 8-fin cross pair
     - −87.4 dBc/Hz, FoM −163.0; the range spreads about 2x between ss and
       ff at a fixed gate voltage
     - Band plan fails.
   * - v4, v5
     - Per-corner fixed gates; tuning gate moving with vctrl
     - FoM −163.2 to −163.6 at the three corners, but overlap 8.5 % (v4) and
       3 % (v5) at ss_125c and 4.07 GHz lowest at ff_m40c
     - A tuning gate that moves one for one with vctrl cannot hold Kvco
       over the corners.
   * - w1 to w3
     - Fixed lines at constant current density, a tuning slope for each
       corner, bank and fixed load swept
     - FoM −162.5 to −163.8; w1 15.4 % overlap at ss, w2 4.07 GHz lowest
       at ff, w3 3.92 GHz at ff
     - Margins too thin.
   * - w4
     - Bank x2.0, fixed load 11.3 fF
     - −87.5 / −86.1 / −88.3 dBc/Hz at 0.656 / 0.422 / 0.895 mW, FoM
       −163.3 / −163.8 / −162.7; 4.0 to 5.0 GHz covered with 34.6 % least
       overlap; Kvco 2.20 / 1.96 / 2.10 GHz/V
     - Best ring, but it needs a tuning slope that rises about four times
       from ff_m40c to ss_125c, which no bias below reached.
   * - w5, w4x15
     - A 64-fin fixed PMOS share; every fin and capacitor x1.5
     - 0.2 dB, within the method's scatter; x1.5 gave −89.3 dBc/Hz at
       0.977 mW, the same FoM
     - L(1 MHz) scales with the ring's power, as expected.

Rings on the filtered bias
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 32 40 20

   * - Attempt
     - Change
     - Result
     - Outcome
   * - R1, R2
     - Fixed share gated from the rails, 10 P / 8 N and 16 P / 12 N fins a
       node, no fixed line
     - R2 at tt quick: L(1 MHz) −83.8 dBc/Hz, jitter 1.37 ps, 0.565 mW,
       FoM about −160.3; but f_high 4.52 GHz at ss_125c and f_low 4.17 GHz
       at ff_m40c
     - Dropped. Without a compensated current the bands spread 1.71x
       (band 0) and 2.35x (band 15) from ss to ff, against 1.37x and 1.78x.
   * - R3, R4
     - Rail-gated share with more tuning fins and a bank x1.4 and x1.7
     - R3: f_low 4.39 GHz at ff; R4: ss band 15 too slow for the bench's
       window at 0.2 V
     - Dropped. The band-15 spread must stay under about 2x.
   * - X1, X3
     - Filtered fixed share halved, an always-on device added; X3 with 72 P /
       96 N starving fins and a bank x1.15
     - X1 at tt quick: L(1 MHz) −81.6 dBc/Hz, jitter 1.57 ps, FoM about
       −157.6; f_high 5.12 GHz at ss and f_low 3.97 to 3.98 GHz at ff
     - Margins of 0.4 to 2.4 %.
   * - X4
     - X3 with the bank x1.35
     - model bench: ring devices 1.36 / 1.68 / 0.94 ps, bias 0.43 / 0.43 /
       0.34 ps, L(1 MHz) −81.2 / −80.6 / −82.8 dBc/Hz, VCO FoM −156.75 /
       −158.01 / −156.75 dBc/Hz at 0.694 / 0.452 / 0.898 mW
     - Kept. It misses the −158 dBc/Hz aim by 1.3 dB at tt and ff.
   * - W4b
     - Ring w4 with its bank x0.7, on a bias of its own: a beta-multiplier
       reference for the fixed lines behind the same 1 MΩ filters, and a
       tuning V-to-I into small line diodes
     - vco rows met at every corner, but Kvco 3.92 / 1.63 / 8.51 GHz/V. model
       bench at tt: jitter 1.93 ps (devices 0.72, bias 1.49 ps); at ss_125c
       the N = 18 bandwidth read 12.45 MHz, and at ff_m40c the N = 16 band
       search failed (band 15 at the mid tap 4.55 GHz)
     - Dropped. Every resistor and mirror V-to-I tried gave ss the flattest
       tuning slope and ff the steepest (0.79 / 0.63 / 0.82 V/V against the
       0.5 / 0.9 / 0.21 that w4 needs), and its small bias added more noise
       than the ring saved.
   * - Replica
     - A replica of half a ring node and an amplifier set vbn so that the
       replica's mid node sits at vdd/2, as the old bias did, with the fixed
       sink diode widened from 33 to 48 fins so that the amplifier does not
       bottom out at ss_125c
     - every vco and model row met; bias term 1.70 / 2.01 / 1.32 ps, jitter
       2.25 / 2.71 / 1.67 ps, VCO FoM −151.7 / −153.1 / −150.7 dBc/Hz
     - Not kept. The amplifier copies the replica's whole current noise onto
       every tuning footer, 85 % of the bias noise between 20 and 200 MHz,
       and a larger replica helps only as the square root of its size.
