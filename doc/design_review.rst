Design review
=============

The plan was reviewed before any design work by readers who had no part in it
and who saw only the requirements and the plan. They worked concrete cases
through it by hand and reported the faults that they could show. A second
reading of the plan and the specification added the cases R1 to R6. Nothing in
either reading was simulated. This table keeps the result and says where each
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
       plan filter's bandwidth and peaking at the three passive corners. The
       model bench rows come later.
   * - D2
     - Counting the feedback clock resolves Icp·Kvco to ±9 % only.
     - blocks bandwidth
     - ``freq_counter`` counts VCO/2 (about 107 counts between the taps in
       128 cycles).
     - ``counter`` bench (count over a 32-cycle window). The logic and model
       cases come with the logic.
   * - D3
     - A band search on feedback counts can end 11 % off at ss, so lock needs
       a control voltage outside the pump's range.
     - blocks lock at ss
     - Counts from ``freq_counter``, then the chosen band and its neighbour
       are counted again.
     - Not built yet: the band search is part of the logic.
   * - D4
     - The preset charged C1 through R1, about 300 ns at ss.
     - costs margin
     - ``vctrl_preset`` drives vctrl and vc1 together, at most 1 kΩ.
     - ``vctrl_preset`` is transistors. The settling count comes with the
       model bench.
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
     - Not built yet: logic.
   * - D7
     - A write to nsel while locked rails vctrl and nothing restarts.
     - failure in use
     - Restart at the band search on a write, an override or a loss of lock.
     - Not built yet: logic.
   * - D8
     - An XOR of two phases nulls pulse centres, not rising edges.
     - blocks quadrature
     - Each phase toggles a flip-flop on its rising edge before the XOR.
     - ``tests/test_measure.py`` (the D8 waveform reads 1 ps);
       ``quad_detector`` toggles. The quadrature bench comes later.
   * - D9
     - Trimming three spacings against a fixed reference piles the residuals
       on the fourth.
     - blocks quadrature
     - Adjacent spacings are compared by two matched, chopped averagers.
     - ``detector`` bench decisions. The skew loop comes with the logic.
   * - D10
     - The plan's benches need more CPU time than CI allows.
     - costs CI time
     - Seeds in parallel, preset averagers, and the loop bench's route chosen
       from its measured CPU time.
     - The whole IP on transistors runs at about 25 s of CPU a simulated
       nanosecond at tt, so the ``loop`` bench takes the two-run form. CI
       prints each bench's time.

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
     - Not built yet: skew loop in the logic.
   * - R3
     - The quadrature row would be computed from detector offset and an
       assumed trim step, never simulated at the trimmed codes.
     - blocks quadrature
     - Each seed is rerun at the codes that the logic's algorithm chooses.
     - Not built yet: quadrature bench.
   * - R4
     - A lock detector that only counts misses of two per window never flags
       a VCO 1 to 3 % off frequency.
     - failure in use
     - Accumulate the count error across windows after lock.
     - Not built yet: logic.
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
     - Not built yet: logic.
