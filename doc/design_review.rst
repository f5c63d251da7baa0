Design review
=============

The plan was reviewed before any design work by readers who had no part in it
and who saw only the requirements and the plan. They worked concrete cases
through it by hand and reported the faults that they could show. A second
reading of the plan and the specification added the cases R1 to R6. Nothing in
either reading was simulated. A third reading took the first closed loop on
transistors, its benches and the logs of a whole sign-off run, and added the
cases L1 to L7. A fourth reading took the calibrated IP (netlists, logic,
benches, the doubled-wire and crossing tables and a whole sign-off run) and
added the cases C1 to C12. These tables keep the results and say where each
case is covered now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - The first filter (R1 11 kΩ, C1 4 pF, C2 0.33 pF, Icp 80 µA, Kvco
       2 GHz/V, N 20) peaks about 2.2 dB at tt and 3.0 dB with passives
       −20 % once the sampling delay is counted. C1/C2 = 12 caps the phase
       margin at 59°.
     - blocks peaking
     - R1 10 kΩ, C1 16 pF, C2 0.4 pF. The loop model is sampled.
     - ``tests/test_loopmodel.py`` reads the first filter's peaking and the
       plan filter's bandwidth and peaking at the three passive corners;
       ``model`` bench bandwidth and peaking rows at every corner.
   * - D2
     - Counting the feedback clock resolves Icp·Kvco to ±9 % only.
     - blocks bandwidth
     - ``freq_counter`` counts VCO/2 (about 107 counts between the taps in
       128 cycles).
     - ``counter`` bench (count over a 32-cycle window); the pump-trim cases of
       the ``logic`` bench; the ``model`` bench prints the chosen code, the
       count difference and the bandwidth at every corner.
   * - D3
     - A band search on feedback counts can end 11 % off at ss, so lock needs
       a control voltage outside the pump's range.
     - blocks lock at ss
     - Counts from ``freq_counter``, then the chosen band and its neighbour
       are counted again.
     - ``logic`` bench cases with the target near each end of the band range
       and 0.9 of a step from a band edge; the ``model`` bench prints the lock
       vctrl at every corner.
   * - D4
     - The preset charged C1 through R1, about 300 ns at ss.
     - costs margin
     - ``vctrl_preset`` drives vctrl and vc1 together, at most 1 kΩ.
     - ``vctrl_preset`` is transistors. The ``model`` bench prints the counts
       at both taps after the preset wait.
   * - D5
     - h sized at h_GM leaves the undesired mode at the available gain.
     - blocks divider_mode
     - h below h_GM with a margin of 1.3 at the highest-a0 corner.
     - ``divider`` bench start-state runs (``wrong_mode_runs``).
   * - D6
     - The lock detector samples a Gray count inside the synchroniser's
       aperture.
     - costs lock-time margin
     - Capture on the falling reference edge.
     - ``logic`` bench case with fb at ref ± 1 ps and six random relocks,
       each locking two windows after the PFD is enabled.
   * - D7
     - A write to nsel while locked rails vctrl and nothing restarts.
     - failure in use
     - Restart at the band search on a write, an override or a loss of lock.
     - ``logic`` bench cases: N written from 20 to 16 and to 18 while locked,
       a reset during the band search, and a calibration that cannot
       succeed, which ends in cal_fail after three tries.
   * - D8
     - An XOR of two phases nulls pulse centres, not rising edges.
     - blocks quadrature
     - Each phase toggles a flip-flop on its rising edge before the XOR.
     - ``tests/test_measure.py`` (the D8 waveform reads 1 ps);
       ``quad_detector`` toggles; the ``quadrature`` bench's case
       ``duty_offset``, a 0.4 to 0.8 % duty offset on one buffer, which trims
       to 0.2 ps or less.
   * - D9
     - Trimming three spacings against a fixed reference piles the residuals
       on the fourth.
     - blocks quadrature
     - Adjacent spacings are compared by two matched, chopped averagers.
     - ``detector`` bench decisions; the ``logic`` bench's skew case with a
       0.8 ps common offset; the ``quadrature`` bench's case
       ``common_offset``, about 3 ps of comparator offset that every pair
       sees, which trims to 0.2 ps or less.
   * - D10
     - The plan's benches need more CPU time than CI allows.
     - costs CI time
     - Seeds in parallel, preset averagers, and the loop bench's route chosen
       from its measured CPU time.
     - The whole IP on transistors runs at about 25 s of CPU a simulated
       nanosecond at tt, so the ``loop`` bench takes the two-run form. CI
       prints each bench's time. In the run on 670e60e, with one bench a
       core, CI took 2,019 s on 8 cores, and the sum of bench times with the
       CPU of parallel workers read 12,243 s against the README's 12,000 s
       (``signoff/pending``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - R1
     - The four XORs of toggled phases always have even parity, so the qb–i
       XOR reads 300 ps of 400, and a toggle that powers up inverted reverses
       the decision.
     - blocks quadrature
     - The toggles have a reset, released so that i toggles first, and the
       qb–i XOR takes the complement of i's toggle.
     - ``quad_detector`` and its bench.
   * - R2
     - Chopping a one-bit decision leaves a dead zone as wide as the
       comparator offset (3 ps for a 2σ part).
     - blocks quadrature
     - For each pair, find the trim code where the decision flips at each
       chop state and take the mean; remove the common error of the four
       pairs.
     - ``mqc_skew_loop``; the ``logic`` bench's skew case with a 3 ps
       comparator offset and a 0.8 ps common offset.
   * - R3
     - The quadrature row would be computed from detector offset and an
       assumed trim step, never simulated at the trimmed codes.
     - blocks quadrature
     - Each seed is rerun at the codes that the logic's algorithm chooses.
     - The ``quadrature`` bench runs ``mqc_skew_loop`` in Icarus against each
       seed's measured plant and reruns the divider and buffers at its
       codes.
   * - R4
     - A lock detector that only counts misses of two per window never flags
       a VCO 1 to 3 % off frequency.
     - failure in use
     - Accumulate the count error across windows after lock.
     - ``mqc_lock_detect``; ``logic`` bench cases with the oscillator 2 %
       fast and a dead pump after lock, both flagged.
   * - R5
     - Dynamic TSPC counter bits lose their state at 125 °C during a long
       count or hold.
     - blocks calibration at ss
     - Static flip-flops above the first fast bits.
     - ``freq_counter`` and the ``counter`` bench.
   * - R6
     - A pump trim to a fixed Icp·Kvco target gives 25 % more loop gain at
       N = 16.
     - blocks bandwidth at N = 16
     - Scale the trim target by N/20.
     - ``mqc_pump_trim``; the ``model`` bench prints the bandwidth after trim
       at N = 16 and 18.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - The loop bench chose the pump code from the measured pump current,
       which undoes the Icp·R1 tracking: loop gain 20 % high at ss_125c and
       20 % low at ff_m40c before the code step.
     - blocks bandwidth at ss and ff
     - The band and the code come from ``mqc_logic`` in the model's cold
       start, counted on the oscillator measured at the corner. The loop
       bench prints the code and the count difference it came from.
     - ``model`` bench bandwidth rows at every corner; ``loop`` bench.
   * - L2
     - The step comparison scaled the transistor response by its own first
       error, and the behavioural loop had no static offset.
     - blocks model_agreement at ss
     - Unscaled comparison. The model settles, then takes a step that puts
       its first error where the transistor run's first error is, and it
       carries the PFD-and-pump offset and the up/down mismatch measured in
       the same bench run.
     - ``model_agreement`` at every corner.
   * - L3
     - The divider count and the sign of the first correction gated nothing.
     - a broken divider or reversed pump could pass
     - Rows of the project's own.
     - ``loop_count``, ``loop_count_max`` and ``loop_correction`` at every
       corner.
   * - L4
     - The divider's theoretical ranges used the bare inverter's τ and the
       sweep never lost lock.
     - blocks the datasheet's margins
     - τ from the loaded divider's own free-running frequency, and a sweep
       until lock is lost at both ends.
     - The ``divider`` bench prints the measured top end, the free-running
       frequency, τ and the three ranges at every corner. The divider is
       static, so its low end is the sweep's 2.0 GHz floor, a bound that
       stays listed in ``signoff/pending``.
   * - L5
     - The counter and fbdiv benches took 38 % of CI's bench time.
     - risks every later landing
     - Both benches cut to what their rows need, and one ngspice runner in
       ``mqc/spice.py`` serves every script. The fbdiv bench now checks each
       ratio's last two periods at 3 and 7 GHz and N = 20 at 5 GHz, 27 % less
       CPU. The counter still takes about 400 s and fbdiv about 190 s a
       corner against the 150 s aimed at, because ngspice stops with
       "timestep too small" above 5 ps and 4 ps steps. This stays open in
       ``signoff/pending``.
     - CI prints each bench's time and two sums, the second counting the
       CPU time of benches that run workers side by side.
   * - L6
     - det_rst and en came from ideal sources straight onto the IP.
     - bench realism
     - Both pass through two-inverter drivers, as the reference does.
     - ``loop`` bench.
   * - L7
     - The detector reads 0.60 ps σ from toggle and XOR mismatch.
     - blocks quadrature
     - Size the toggles and XORs for 0.3 ps σ.
     - The detector was resized, and later given an input rotator that
       reads every pair through the same toggles, XORs and multiplexers, so
       only the mismatch of its transmission gates is left
       (``make detector-matching``); the ``quadrature`` bench's rows
       ``quadrature_converter`` and ``quadrature_converter_3sigma`` at every
       corner.

Review of the calibrated IP
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - The skew loop keeps the detector running once frozen, while the loop
       bench holds it in reset.
     - the signed state is not the state in use
     - The detector sleeps once the skew loop freezes. ``mqc_skew_loop``
       holds ``det_rst`` high, ``sel`` 0 and ``chop`` 0 in FROZEN, and
       ``det_rst`` stops the toggles' second clock gate and the comparator's
       clock inside the detector. The loop bench runs the IP in that state.
     - ``logic`` bench (every edge of a frozen loop, a hold and a release);
       ``detector`` bench row ``detector_sleep``; ``loop`` bench power.
   * - C2
     - Each trim bit of ``phase_buffer`` carries channel charge from the
       2.5 GHz node, from ideal shared sources in the benches.
     - bench realism
     - Each trim line drives the gates of one local inverter on the IP's
       supply, and a second local inverter drives the capacitor's plate. The
       divider and quadrature benches drive every bit through its own
       two-inverter driver on a logic supply (``mqc/trim.py``).
     - ``divider`` bench; ``quadrature`` bench trim table (``trim_step_ps``
       at every corner); ``make trim-sweep`` at every code;
       ``tests/test_trim.py``.
   * - C3
     - N = 16 and 18 were trimmed by a Python copy of the search without its
       fail test. Run by the logic, N = 16 ended in ``cal_fail`` at ff_m40c
       (band 15 counted 273 against 256, limit 16).
     - N = 16 did not calibrate at ff
     - The band bank moved down by 1.9 fF a ring node. The model bench's
       cold start writes N = 16 and N = 18 to the control register from lock
       at N = 20, as a user does, and prints lock time, the search's margin
       in counts, lock vctrl, bandwidth and peaking at each ratio.
     - ``model`` bench rows ``lock_time_n16``, ``lock_time_n18``,
       ``bandwidth_n16``, ``bandwidth_n18``, ``peaking_n16``, ``peaking_n18``
       and ``band_margin`` at N = 16, 18 and 20 at every corner; ``logic``
       bench ratio changes at the tt_25c, ff_m40c and ss_125c plants.
   * - C4
     - The skew loop decides 32 ns after a change of ``sel`` or ``chop``,
       against averager poles up to 14.4 ns at ss_125c, and the quadrature
       bench's plant answers at once.
     - costs quadrature margin at ss
     - The loop waits 19 cycles (76 ns, five time constants of the slow
       pole with the driver's resistance). The quadrature bench's plant
       steps both averager ladders each reference cycle at the corner's R
       and C and the seed's measured driver resistance.
     - ``quadrature`` bench at every corner; ``tests/test_quadrature_plant.py``
       (the 8-cycle wait decides wrong on the ss_125c +20 % ladder, 19
       cycles do not).
   * - C5
     - The model and loop benches shared their block measurements through a
       file under a lock.
     - breaks a sign-off rule
     - One script (``benches/loop.py``) run as two benches, each measuring
       its own blocks in its own folder.
     - ``loop`` and ``model`` benches, each with its block figures in its
       log.
   * - C6
     - The step comparison read 44.9 % and 46.2 % at tt_25c and ss_125c,
       because the transistor run does not start in lock.
     - ``model_agreement`` missed at two corners
     - The transistor deck runs twice from the same start, with and without
       the 20 ps step, and the step response is their difference; the
       behavioural loop likewise.
     - ``model_agreement`` at every corner in the ``loop`` bench, and the
       loop bench rerun with doubled wires (datasheet).
   * - C7
     - With doubled wires the quadrature row reads 4.73 ps at ss_125c and
       gives no figure at ff_m40c.
     - blocks quadrature after layout
     - The slave was written against its own cross-coupled pull-ups. Both
       toggle stages are now clocked inverters with clocked keepers, so no
       node is written against a latch.
     - ``make detector-matching`` at three corners and both wire loads;
       ``quadrature`` bench with doubled wires (``make wires2x``).
   * - C8
     - fbdiv and the model bench's divider delay at ss cold found no
       operating point, and the pfd bench stopped with passives +20 %, its
       gain linearity reading 12.9 %.
     - an unknown at a legal condition
     - A leakage path for the TSPC stack nodes in the decks, the pfd
       enable through 1 Ω, and no pfd figure from a run that stopped early.
       The linearity was the stopped run's.
     - ``make crossings`` (``doc/crossings.rst``).
   * - C9
     - The lock time is the lock detector's flag, with no figure for the
       phase.
     - the lock row may not mean phase lock
     - The model bench prints ``phase_settled_us`` beside each lock time,
       and the cold start holds each lock until the error has stayed within
       10 ps.
     - ``model`` bench at every corner and ratio.
   * - C10
     - ``doc/wires2x.rst`` named its runs by a machine's absolute folders.
     - the record cannot be followed
     - The generators write folders relative to the project with the
       commit, and ``model/run_loop.py`` runs ngspice through
       ``mqc/spice.py``.
     - ``tests/test_wires2x.py``.
   * - C11
     - On a draw outside the bench's seeds the comparator's threshold lay
       beyond the quadrature bench's ±24 mV search at ss_125c.
     - a share of parts at ss may not trim
     - The comparator is sized so that four sigma of its offset lies well
       inside the trim's reach, and the bench searches the threshold over
       every code the trim can reach, reporting a draw beyond it as a miss.
     - ``quadrature`` bench (``comparator_offset_sigma_mv``,
       ``threshold_misses``) at every corner; ``make comparator-offset``.
   * - C12
     - One held point of the ring's noise budget sat on a second DC solution
       and the jitter read 58.9 ps with its only guard passed.
     - the jitter row can be wrong in either direction
     - Every held point is judged against the transient at its phase and
       against its neighbours, and is rerun or stops the budget.
     - ``tests/test_noise.py``; ``model`` bench at the passive crossings
       (``make crossings``, datasheet, before the filtered bias). The
       clock path's held edges, added later, are checked for the sign of
       their current and stop the budget above 10 mA in a holding source.
