Control logic
=============

The control logic starts the PLL, calibrates its oscillator band and pump
current, watches the lock and balances the four output phases. It is
synthesisable SystemVerilog in ``rtl/``, one module a file, with
``mqc_logic`` at the top. Every register is clocked by the 250 MHz reference
on its rising edge, except the lock detector's capture flop, which uses the
falling edge. Reset is asserted asynchronously by ``rst_n`` and released
through two flip-flops on the reference clock.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Job
   * - ``mqc_sequencer``
     - Start-up, calibration order, tries and ``cal_fail``
   * - ``mqc_band_search``
     - Oscillator band from frequency counts at the mid preset tap
   * - ``mqc_pump_trim``
     - Pump code from counts at the low and high preset taps
   * - ``mqc_count_window``
     - Settling, gate and read of one ``freq_counter`` window, for the band
       search and the pump trim
   * - ``mqc_lock_detect``
     - Lock and loss of lock from feedback edge counts
   * - ``mqc_skew_loop``
     - Phase-buffer trims from the quadrature detector
   * - ``mqc_registers``
     - Register port, overrides and status

Ports
-----

The inputs come first and the outputs after them, in this order, because
ngspice's ``d_cosim`` maps Icarus ports in declaration order.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Port
     - Dir
     - Bits
     - Function
   * - ``clk``
     - in
     - 1
     - Reference clock, 250 MHz
   * - ``rst_n``
     - in
     - 1
     - Asynchronous reset, active low. Hold it low for at least 200 µs after
       the supply is within range.
   * - ``fb``
     - in
     - 1
     - Feedback divider output, asynchronous to ``clk``
   * - ``count``
     - in
     - 11
     - ``freq_counter`` result, read once ``gate`` has been low for two cycles
   * - ``dout``
     - in
     - 1
     - Detector decision: spacing A longer than B with ``chop`` low, B
       longer than A with ``chop`` high
   * - ``reg_we``
     - in
     - 1
     - Register write strobe, sampled on ``clk``
   * - ``reg_addr``
     - in
     - 4
     - Register address
   * - ``reg_wdata``
     - in
     - 8
     - Register write data
   * - ``reg_rdata``
     - out
     - 8
     - Register read data, combinational from ``reg_addr``
   * - ``en``
     - out
     - 1
     - PFD enable. Low holds up and down off.
   * - ``vsel``
     - out
     - 2
     - vctrl preset: 00 released, 01 low tap (0.35 vdd), 10 mid tap
       (0.50 vdd), 11 high tap (0.65 vdd)
   * - ``icp``
     - out
     - 5
     - Pump code, about 5 µA a step
   * - ``band``
     - out
     - 4
     - Oscillator band. Frequency falls as the code rises.
   * - ``nsel``
     - out
     - 2
     - Divide ratio: 00 N = 16, 01 N = 18, 10 or 11 N = 20
   * - ``gate``
     - out
     - 1
     - Counter gate. The counter clears as the gate opens.
   * - ``trim_i``, ``trim_q``, ``trim_ib``, ``trim_qb``
     - out
     - 8 each
     - Phase-buffer trims, codes 0 to 255. A higher code moves that rising
       edge earlier.
   * - ``sel``
     - out
     - 2
     - Detector pair: spacing A is spacing ``sel``, B is spacing ``sel`` + 1
   * - ``chop``
     - out
     - 1
     - Swaps the detector's averagers
   * - ``det_rst``
     - out
     - 1
     - Detector reset, high until the skew loop starts and again once it
       freezes, when the detector sleeps
   * - ``locked``
     - out
     - 1
     - High while the loop is locked
   * - ``cal_fail``
     - out
     - 1
     - Three tries in a row failed

Spacings are numbered by their first edge: 0 from i to q, 1 from q to ib,
2 from ib to qb and 3 from qb to i.

Start-up
--------

After reset the sequencer holds ``en`` low and ``vsel`` at the mid tap, and
steps through the states below. The state number can be read in the STATUS
register.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - State
     - Name
     - Action
   * - 0
     - bias
     - Waits 16 cycles for the bias to start, mid tap on
   * - 1
     - preset
     - Mid tap for 18 cycles (about 4τ of the preset). ``nsel`` takes the
       value written to CONTROL here, while ``en`` is low.
   * - 2
     - band
     - Band search
   * - 3
     - pump
     - Pump trim
   * - 4
     - mid
     - Mid tap for 18 cycles
   * - 5
     - acquire
     - Preset released and ``en`` raised together. The try fails if lock
       does not come within 16 windows of 32 cycles.
   * - 6
     - locked
     - ``locked`` high, ``det_rst`` released and the skew loop started
   * - 7
     - failed
     - ``cal_fail`` high, ``en`` low, mid tap on

A try fails when the band search finds no band within 1/16 of the target,
when the pump code would fall outside 1 to 31, or when lock does not come in
time. A failed try starts again at the preset state. The third failure in a
row ends in the failed state, and ``cal_fail`` stays high until reset or a
restarting register write. A lock clears the count of tries.

Band search
-----------

The band search counts VCO/2 edges over 32 reference cycles at the mid tap,
each window after 8 cycles of settling. The target is 16·N counts (256, 288
and 320 at N = 16, 18 and 20). A binary search from the top bit keeps a bit
while the band still reaches the target, which ends on the slowest band that
reaches it. That band and the next slower one are then counted again, and the
nearer of the two is kept, so that the result is not left a whole band step
away when the target lies close to a band edge. The search takes six windows,
about 1 µs.

Pump trim
---------

The pump trim counts over 128 cycles at the low tap and then at the high
tap, each after 18 cycles of settling. The count difference Δ measures the
oscillator gain over 0.3 vdd. The pump code is the code whose product with Δ
is nearest the target 1720·N/20, found by successive approximation, one bit
a cycle. With 1720, code 16 falls at Δ = 107.5, which is 80 µA into
2 GHz/V with a 5 µA step and taps 0.3 vdd apart. The supply cancels because
the taps and the pump step both scale with vdd. Scaling the target by N/20
holds the loop bandwidth at N = 16 and 18. The target is the parameter
``PUMP_TARGET`` of ``mqc_pump_trim``. Both counts can be read in the
registers.

Lock detection
--------------

A 7-bit Gray counter runs on the rising edge of ``fb``. Its value is
captured on the falling reference edge, 2 ns from the rising edge near which
``fb`` arrives in lock, and then passes through a two-flop synchroniser. A
capture on the rising edge would sample the Gray code while it changes and
read 31 or 33 edges in a window. The detector compares the edges counted in
each 32-cycle window with 32. Two exact windows in a row declare lock. After
lock, the count error is summed across windows, so a slow drift of phase
(an oscillator 1 to 3 % off frequency, or a pump that has stopped) is seen
as well as a large error. Lock is lost when the sum reaches ±2 counts, and
the sequencer then opens the loop and starts again at the preset state.

Skew loop
---------

The skew loop starts when the loop locks, unless it is held. It releases
``det_rst``, then works through the four pairs of adjacent spacings. Pair k
compares spacing k with spacing k + 1 and moves the trim of phase k + 1, the
edge between them. Raising that code shortens spacing k and lengthens
spacing k + 1. Reset sets all four trims to 128, the middle of the range.

For each pair the loop takes sign-sign steps of one code until the decision
reverses, first with ``chop`` low and then with ``chop`` high, and takes the
flip code as the mean of the two codes either side of the reversal. The mean
of the two flip codes cancels the comparator and averager offsets that
chopping reverses. After every change of ``sel``, ``chop`` or a trim the
loop waits 19 cycles (76 ns) for the averagers. It then reads the comparator
on seven consecutive cycles, the first one cycle after the wait because the
comparator's output is registered, and takes the majority of the seven
results as the decision. A decision therefore takes 26 cycles (104 ns). The
wait is five time constants of the averagers' slow pole at ss_125c with R
and C +20 % (about 15 ns with the driver's resistance).

The detector's input rotator gives every pair the same toggles, so a change
of ``sel`` moves each toggle to another phase. The loop therefore holds
``det_rst`` high for the first cycle of the wait after every change of
``sel``, and the toggles restart in order on their new phases. The
averagers' drivers float for that cycle, so the averagers hold.

The vote is there for the comparator's own noise, 0.10 to 0.14 ps of spacing
difference a decision, which is independent from cycle to cycle. Near the
null a single result is often wrong, and the majority of seven is wrong far
less often. The averagers' noise changes with their slow pole (5 to 15 ns),
so seven results 4 ns apart average part of it as well. On the quadrature
bench's plants at ss_125c with the passives at 0.8, the majority of seven
gave 0.257 ps of skew after trim (3σ over 16 draws) where three gave
0.358 ps. The number of results is the parameter ``VOTES`` of
``mqc_skew_loop`` (odd, 7 by default). With ``VOTES`` = 1 the loop reads one
result a decision, 20 cycles after each change.

Once all four pairs are measured, the trims are corrected together. An offset
common to all four comparisons shifts every pair's null alike, and the
correction, the pseudo-inverse of the ring of four pairs, ignores such a
shift. All four spacings therefore balance, rather than three of them being
trimmed against a fixed reference with the common error piled on the fourth.
The correction also leaves the mean of the four trims unchanged, to within
rounding, and a trim that it would take outside 0 to 255 is held at the end
of the range. The nulls are kept in quarter codes relative to the codes the
search started from, within ±1020, so the correction's weighted sum stays
within ±10,200 and its step within ±319 codes. Rounds repeat until a round
asks for no change, or for at most eight rounds, and the loop then freezes.
A new lock starts it again from the codes it holds.

Once frozen the loop holds ``det_rst`` high, ``sel`` at 0 and ``chop`` low,
and the detector sleeps: its toggles stop and its comparator is not clocked.
Its switching would otherwise add supply current and a kick on the sampling
phases while the trims no longer change. To follow drift, hold and release
the skew loop (SKEW register) or let a new lock start it again.

Registers
---------

A write is taken on the rising clock edge while ``reg_we`` is high. A read
is combinational. Writes to read-only and unused addresses are ignored, and
unused addresses read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 10 58

   * - Addr
     - Name
     - Access
     - Reset
     - Bits
   * - 0x0
     - CONTROL
     - rw
     - 0x02
     - [1:0] nsel, [2] band override, [3] pump override
   * - 0x1
     - BAND_VALUE
     - rw
     - 0x08
     - [3:0] band used while the band override is set
   * - 0x2
     - ICP_VALUE
     - rw
     - 0x10
     - [4:0] pump code used while the pump override is set
   * - 0x3
     - SKEW
     - rw
     - 0x00
     - [0] hold the skew loop
   * - 0x4 to 0x7
     - TRIM_I, TRIM_Q, TRIM_IB, TRIM_QB
     - rw
     - 0x80
     - [7:0] trim in use. A write sets it while the skew loop is held.
   * - 0x8
     - BAND
     - ro
     - 0x08
     - [3:0] band in use
   * - 0x9
     - ICP
     - ro
     - 0x10
     - [4:0] pump code in use
   * - 0xA
     - COUNT_LOW
     - ro
     - 0x00
     - [7:0] of the pump trim's count at the low tap
   * - 0xB
     - COUNT_HIGH
     - ro
     - 0x00
     - [7:0] of the count at the high tap
   * - 0xC
     - COUNT_MSB
     - ro
     - 0x00
     - [2:0] bits 10:8 of the low count, [6:4] bits 10:8 of the high count
   * - 0xD
     - STATUS
     - ro
     - 0x00
     - [3:0] state, [4] locked, [5] cal_fail, [7:6] failed tries
   * - 0xE
     - SKEW_STATE
     - ro
     - 0x00
     - [0] running, [1] frozen, [5:2] rounds

A write to CONTROL, BAND_VALUE or ICP_VALUE restarts the calibration. ``en``
falls on the next edge, ``cal_fail`` and the tries are cleared, and the
sequencer starts again at the preset state, where the new ``nsel`` is
applied. With an override set, its search is skipped and the register value
is used. To set the trims by hand, write 1 to SKEW, which stops the loop and
keeps the trims it holds, and then write the trim registers. Writing 0 to
SKEW lets the loop run again from those codes while the PLL is locked.

Checks
------

``make rtl`` lints the RTL with Verilator (``-Wall``), compiles it with
Icarus and synthesises it with Yosys (``read_slang``, ``synth``,
``check -assert``, ``stat``). Any error, or any warning not waived in
``rtl/lint.vlt``, fails the target. The file waives no warning at present,
since the trim registers use all eight bits of ``reg_wdata``.

The ``logic`` bench (``benches/logic.py``, also ``make logic``) compiles the
RTL with Icarus against a behavioural plant (``benches/logic/``) and prints
``failures``, ``cases`` and ``unknown_outputs``. The plant holds each band's
frequency at vctrl 0.2 to 0.5 V and the pump current at codes 1, 16 and 31
from the ``vco`` and ``pump`` benches at tt_25c, ss_125c and ff_m40c. It
closes the loop with the PFD, the pump into R1 and C1 of the loop filter
(C2 is left out), the preset taps through 1 kΩ, the feedback divider and the
counter on VCO/2, whose counts are truncated as the counter's are. Edges are
placed to 1 fs. The detector model takes the four spacings from each
phase's skew and trim step, adds a comparator offset that chopping reverses
and a common offset that it does not. Its two averagers settle through the
detector's two-pole ladder at the plant corner's R and C, with about 3 kΩ of
driver. The comparator adds its own noise, a fresh Gaussian draw each cycle
from a fixed seed. The trim steps of 0.09 to 0.105 ps are an estimate, half
the steps of the seven-bit trim in its sweeps at ss_125c, since the
eight-bit ``phase_buffer`` netlist is sized for about 0.1 ps a code.

Beside ``mqc_logic`` the testbench holds two ``mqc_skew_loop`` instances of
its own, one with the default vote and one with ``VOTES`` = 1, both with a
3-cycle wait and an ideal comparator that is registered as the detector's
is. They check every correction against integer arithmetic, drive the nulls
to ±1020 quarter codes for the widest weighted sums, and check the vote.

The results below are from the ``logic`` bench in CI's run on 6cd220d, on
the behavioural plant (model, not transistors).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Result
   * - Cold start, tt_25c plant
     - Lock 2.87 µs after reset, band 4, code 15, vctrl 0.399 V
   * - Cold start, ss_125c plant
     - Lock 2.74 µs, band 0, code 19, vctrl 0.278 V
   * - Cold start, ff_m40c plant
     - Lock 2.87 µs, band 9, code 15, vctrl 0.358 V
   * - Target just above band 0 and just below band 15
     - Bands 0 and 15 kept, lock in 2.74 and 2.87 µs
   * - Target 0.9 and 0.1 of a band step from band 5 towards band 6
     - Bands 6 and 5, the nearer ones
   * - N from 20 to 16 and to 18 while locked, tt_25c plant
     - Relock 2.79 and 2.79 µs after the write, at 4.0 and 4.5 GHz
   * - N from 20 to 16 while locked, ff_m40c plant
     - Relock 2.66 µs after the write on band 15, the slowest, at 0.384 V
   * - N from 20 to 18 while locked, ss_125c plant
     - Relock 2.79 µs after the write on band 2, at 0.369 V
   * - ``fb`` 1 ps after and 1 ps before the reference edge, then six
       relocks with each edge 1 ps either side at random
     - Lock 66 cycles after ``en`` each time (two windows and two cycles of
       latency). In a separate, earlier run, a copy of the lock detector
       that captured on the rising edge took 98 to 386 cycles in four of
       the six random relocks.
   * - Oscillator 2 % fast after lock
     - Loss of lock 0.41 µs after the fault
   * - Dead pump after lock, 0.5 µA leaking from the filter
     - Loss of lock 1.05 µs after the fault
   * - Skew loop, comparator offset 3 ps, common offset 0.8 ps, comparator
       noise 0.14 ps rms, phase skews up to 2.6 ps
     - Frozen after eight rounds, 182.9 µs after lock, at codes 123, 149,
       106 and 135. Spacings 100.03, 100.01, 99.96 and 100.00 ps, within
       the 0.205 ps allowed (largest trim step plus 0.1 ps). ``det_rst``
       high, ``sel`` 0 and ``chop`` low at every one of 2,511 frozen edges.
       After a hold and a release the loop freezes again 22.5 µs later.
   * - Standalone loops, every null at the far end of the trim from its
       start, positive and then negative
     - Nulls of +1020 and −1020 quarter codes. The widest sums clamp trim 1
       to 255 and to 0, and all 24 corrections checked match integer
       arithmetic.
   * - Standalone loops, one wrong result in every three cycles for the
       voted loop and none for the other
     - Both freeze at codes 125, 138, 116 and 131 after three rounds and
       335 decisions, the voted loop outvoting 781 wrong results.
       Decisions are 10 and 4 cycles apart.
   * - Register write and read
     - Reset values, read-back of all eight trim bits, overrides and trim
       hold as in the map
   * - Reset during the band search
     - Outputs at their reset values 10 ps into reset, lock 2.87 µs after
       release
   * - Every band far below the target
     - ``cal_fail`` after 3.4 µs and three tries, cleared by a CONTROL write

The bench ends with ``failures = 0`` and ``cases = 21``. The reset test
(``benches/logic/reset_tb.sv``) drives ``count``, ``dout`` and the write
data unknown, and counts every output bit that is X or Z, ``reg_rdata`` at
all 16 addresses included, 10 ps into reset, after five cycles of reset and
three cycles after release. It prints ``unknown_outputs = 0``.

The planted slip ``tests/faults/band_search_compare.patch`` makes the band
search keep a bit when the count is below the target. With it applied to a
copy of the RTL, the bench's testbench reported 30 failed checks in 21
cases under Icarus, on the same tree as the results above.

Physical implementation
-----------------------

The ``flow`` bench (``benches/flow.py``, also ``make flow``) takes
``mqc_logic`` through the stock OpenROAD-flow-scripts ASAP7 platform from
RTL to a routed block and GDS. Its settings are in ``flow/config.mk`` and
its constraints in ``flow/mqc_logic.sdc``. Synthesis maps to the slow
corner's Liberty, and the flow repairs timing at the slow and the fast
corner together (``CORNERS = slow fast``). After the last stage the bench
times the routed block again in OpenROAD, with both corners' Liberty, the
extracted parasitics of the final layout and the project's SDC. Built files
stay in the bench's run folder, or in ``build/flow`` for ``make flow``, and
are never committed.

The bench stops after clock-tree synthesis when the worst setup slack of that
stage's report is below −500 ps. Such a block can't be closed by the repair
after global route, and routing it would take most of the flow's time. The
bench then prints that slack as ``setup_slack_ps`` and no routed figure, so
every other flow row fails for want of a figure.

The SDC is written in ps and fF, as the platform's Liberty is.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Port or path
     - Constraint
   * - ``clk``
     - Clock ``ref``, 4000 ps. Derate 0.95 early and 1.05 late on every
       cell and net.
   * - ``fb``
     - Clock ``fb``, 1970 ps (508 MHz), above the feedback clock's fastest:
       about 461 MHz in the fastest band at ff_m40c with N = 16 before the
       band search. The crossings between ``fb`` and ``ref`` are bounded to
       1000 ps (Gray count into the falling-edge capture) and 2000 ps (reset
       into the counter), with no hold check.
   * - Register port
     - Inputs and ``reg_rdata`` with 1600 ps of the cycle outside the block
   * - ``dout``
     - Input delay 1000 ps, since the comparator decides within 0.7 ns of the
       rising edge
   * - ``count[10:0]``
     - Input delay 2000 ps, a two-cycle setup path and no hold check, because
       the count is read two edges after the one that lowers ``gate`` and
       holds until the gate opens again
   * - ``rst_n``
     - Bounded to 1000 ps, no removal check, because it only clears the
       reset synchroniser
   * - Outputs to the analog blocks
     - Output delay 0 into 5 fF

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure (``flow`` bench, routed layout with extracted parasitics)
     - slow corner
     - fast corner
   * - Worst setup slack
     - 194.21 ps
     - 507.08 ps
   * - Worst hold slack
     - 48.56 ps
     - 13.95 ps
   * - Route violations (DRC markers and antenna nets)
     - 0
     -
   * - Cells with a timing view, and their area
     - 3,648 cells, 427.46 µm²
     -

The figures are from the ``flow`` bench run with ``signoff sim`` on the
eight-bit trims and the three-result vote before their commit. In the
flow's own final report of that run, the worst path of the ``ref`` clock
runs from ``reg_addr`` to ``reg_rdata`` through the read multiplexer. The
bench took 17 minutes and 834 CPU seconds there, confined to one core, most
of it in detailed routing.

.. image:: plots/routed_logic.png

The plot is made by ``make flow`` with ``scripts/plot_routed_logic.py`` from
the final GDS. The one shown is from the release run on commit fb35a7f,
with seven-bit trims and no vote, and was not redrawn.

The planted slip ``tests/faults/flow_period_ns.patch`` writes the reference
period as 4 in the picosecond SDC. In the release run the flow
then read −3549.56 ps of setup slack and −73.67 ps of hold slack at the slow
corner with 4,397 cells, and the ``flow_setup`` row failed.
