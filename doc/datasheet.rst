magquadclock datasheet
======================

magquadclock makes the four 2.5 GHz sampling clocks of a four-way
time-interleaved ADC at 10 GS/s. An integer-N charge-pump PLL locks a
three-stage ring VCO at 5 GHz to a 250 MHz reference, a SHIL-MPRO
divide-by-2 turns the ring's 0° and 180° clock into four phases, and each
phase leaves through a buffer into 10 fF with its own 8-bit skew trim. A
quadrature-error detector and the control logic balance the four rising-edge
spacings to 100 ps after lock. The IP is built on the ASAP7 low-threshold
FinFETs (``nmos_lvt``, ``pmos_lvt``) at 0.7 V and is a pre-layout design on
predictive models. Every figure below is from the schematic with estimated
wire loads, unless it says that it comes from the model.

.. code-block:: text

   ref ──► pfd ──up/dn──► charge_pump ──► vctrl ──► vco_bias ──vbp/vbn, fixed──► vco (3 stages, band[3:0])
            ▲ en           ▲ icp[4:0]       │ loop_filter, vctrl_preset         │
            │ fb                            │                                   ▼
    feedback_divider ◄── vco_buffer ◄───────┘ (stage 2)        vco_buffer (stage 1) ──ckp/ckn──►
      nsel[1:0]  └─ ck2 (VCO/2) ──► freq_counter (gate) ──► count[10:0]
    shil_divider ──i q ib qb──► phase_buffer ×4 (trim[7:0]) ──► clk_i clk_q clk_ib clk_qb (10 fF)
                                                   └──► quad_detector (sel, chop, det_rst, ref) ──► dout
    control logic (ref clock) ◄── fb, count, dout

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 0.70 V ±5 %, one rail
   * - Temperature
     - −40 to 125 °C
   * - Reference
     - 250 MHz, rail to rail
   * - Output
     - 2.5 GHz, four phases at 0°, 90°, 180° and 270°, each into 10 fF
   * - Oscillator
     - 4.0 to 5.0 GHz, N = 16, 18 or 20
   * - Corners signed off
     - tt 0.70 V 25 °C; ss 0.665 V 125 °C with R and C +20 %; ff 0.735 V
       −40 °C with R and C −20 %
   * - Wire load
     - 0.15 fF on every local net

Ports
-----

The analog top level ``magquadclock`` (``spice/magquadclock.sp``) has the
ports below. The control logic ``mqc_logic`` connects to every digital port
and adds a register port, described in the logic's guide (``doc/logic.rst``).

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Function
   * - ``ref``
     - in
     - 250 MHz reference. It also clocks the detector's comparator.
   * - ``clk_i``, ``clk_q``, ``clk_ib``, ``clk_qb``
     - out
     - 2.5 GHz phases at 0°, 90°, 180° and 270°, each sized for 10 fF
   * - ``en``
     - in
     - PFD enable. Low holds up and down off.
   * - ``vsel[1:0]``
     - in
     - vctrl preset: 00 released, 01 0.35 vdd, 10 0.50 vdd, 11 0.65 vdd
   * - ``icp[4:0]``
     - in
     - Pump current, about 5 µA a code at tt
   * - ``band[3:0]``
     - in
     - Oscillator band. The frequency falls as the code rises.
   * - ``nsel[1:0]``
     - in
     - Feedback ratio: 00 N = 16, 01 N = 18, 10 or 11 N = 20
   * - ``gate``
     - in
     - Frequency counter gate. The counter clears as the gate opens.
   * - ``trim_i[7:0]`` to ``trim_qb[7:0]``
     - in
     - Phase-buffer trims. A higher code moves that rising edge earlier.
   * - ``sel[1:0]``, ``chop``, ``det_rst``
     - in
     - Detector pair, averager swap and toggle reset
   * - ``fb``
     - out
     - Feedback divider output
   * - ``count[10:0]``
     - out
     - VCO/2 edges counted while ``gate`` was high
   * - ``dout``
     - out
     - Detector decision, registered on the reference
   * - ``vctrl``
     - out
     - Control voltage, for observation only
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V and ground

Registers
---------

The register map is that of ``mqc_logic``. A write is taken on the rising
reference edge while ``reg_we`` is high, and a read is combinational.

.. list-table::
   :header-rows: 1
   :widths: 8 18 8 8 58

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
     - TRIM_I to TRIM_QB
     - rw
     - 0x80
     - [7:0] trim in use. A write sets it while the skew loop is held.
   * - 0x8, 0x9
     - BAND, ICP
     - ro
     - 0x08, 0x10
     - Band and pump code in use
   * - 0xA to 0xC
     - COUNT_LOW, COUNT_HIGH, COUNT_MSB
     - ro
     - 0x00
     - The pump trim's counts at the low and high taps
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

Operation
---------

Start-up
~~~~~~~~

Hold ``rst_n`` low for at least 200 µs after the supply is within range, so
that the fixed bias lines have settled before the band search counts.
Released sooner after a supply ramp slower than about a nanosecond,
calibration runs on a ring that is still far off its settled frequency, and it
can end in ``cal_fail`` or lose lock as the lines settle.

After reset the logic holds the PFD off and presets vctrl to the mid tap.
It then searches the oscillator band by counting VCO/2 edges over 32
reference cycles, trims the pump current from the counts at the low and high
taps, presets vctrl to the mid tap again and closes the loop. Lock is declared
after two 32-cycle windows with exactly 32 feedback edges. The whole sequence
takes about 2.7 µs, against 5 µs allowed, and the phase error comes within
10 ps by about 2.9 µs. A write to CONTROL, BAND_VALUE or
ICP_VALUE, or a confirmed loss of lock, opens the loop and starts again at
the preset. Three failed tries in a row set ``cal_fail``.

Oscillator bias
~~~~~~~~~~~~~~~

Each ring node has its own header and footer, and each is split three ways:
a device that is always on, a starving share on the fixed lines
(``vbp_fixed``, ``vbn_fixed``) and a tuning share on ``vbp`` and ``vbn``. The
fixed lines come from a 54 µA reference in ``vco_bias`` and reach the ring
through 1 MΩ low-passes with 10 pF and 20 pF (corners near 16 and 8 kHz), far
below the 20 MHz loop bandwidth, so the loop suppresses what noise passes
them. The tuning lines come from vctrl through the degenerated V-to-I halves
and are not filtered, so Kvco in the loop band and the loop's phase margin are
those of the ring. A filter of the whole bias would have put its pole inside
the loop. The resistors stop at 1 MΩ because the ring's gate leakage, up to
about 1 nA at ss_125c, flows through them.

The fixed lines would take tens of microseconds to charge from a supply ramp.
When the supply rises within about a nanosecond, a copy of the fixed
branches at 80 times the current drives each line through a switch and then
turns off. It draws 9 to 13 mA while it is on. The lines then sit within
0.4 to 2 mV of their final level, which the leakage sets over about 10 µs, so
the first microseconds run 0.15 to 0.5 % fast, well inside the band search's
margin. A slower supply ramp does not fire the copy, and the lines then settle
through their filters, which is why reset is held for 200 µs after power-up.

The PFD resets as soon as both latches are set, through the NAND of the two
pre-drivers and the NAND with ``en``, with no delay line. The pump's unit
sources stay on and its switches steer the current within about 6 ps, so the
reset pulse of 26 / 33 / 20 ps (tt / ss / ff) leaves no dead zone, and the
pump's noise passes only for that time in each reference period.

Calibration
~~~~~~~~~~~

The band search is a binary search on the count at the mid tap, followed by a
recount of the chosen band and its slower neighbour, so that the nearer band
is kept. The pump trim measures the oscillator gain as the count difference
between the taps and picks the code whose product with it is nearest
1720·N/20. Because the taps and the pump current both scale with vdd, and
the pump's reference current with 1/R like the filter's zero, the loop
bandwidth holds over supply, passive spread and band.

Skew loop
~~~~~~~~~

Once the loop is locked the skew loop releases ``det_rst``. The detector's
input rotator passes phase (``sel`` + k) mod 4 to slot k through
transmission gates. Slots 0, 1 and 2 each toggle a flip-flop on their phase's
rising edge, so the XOR of slots 0 and 1 is high for exactly spacing ``sel``
and that of slots 1 and 2 for spacing ``sel`` + 1, and duty cycle does not
enter. Two matched averagers hold the two spacings, and a StrongARM
comparator clocked by the reference decides which is longer. Every pair goes
through the same toggles, XORs, averagers and comparator, so the detector's
own offsets are common to the four pairs and only the mismatch of the
transmission gates remains. Slot 3 is a copy of a toggle's input, so each
phase always drives one gate and one slot and its load does not change with
``sel``.

For each pair the loop steps the trim of the edge between the two spacings
until the decision reverses, once with ``chop`` low and once with the
averagers swapped, and keeps the mean of the two flip codes. After all four
pairs the trims are corrected together, and an offset common to all
comparisons cancels. Every decision waits 19 reference cycles (76 ns) after
a change of ``sel``, ``chop`` or a trim, five time constants of the
averagers' slow pole at ss_125c with R and C +20 %, and then takes the
majority of seven comparator results on consecutive cycles, which suppresses
the comparator's own noise and part of the averagers'. At each change of ``sel`` the loop holds
``det_rst`` for one cycle, and the toggles restart in order on their new
phases. Rounds repeat until no change is asked for, and the loop then
freezes. Once frozen it holds ``det_rst`` high, and the detector sleeps: its
toggles stop and its comparator is not clocked. Each phase sees the same load
from the detector awake or asleep, so the trims hold. To follow drift, hold
and release the skew loop. To set the trims by hand, write 1 to SKEW and then
the trim registers.

Each trim bit drives the gates of one local inverter on the IP's supply,
which switches the plate of a binary-weighted MOS capacitor on the phase
buffer's internal node through a second inverter. A trim line therefore
carries no charge from the 2.5 GHz edges, and the logic's outputs can drive
the lines directly.

Changes from the published design
---------------------------------

The quadrature divider follows the SHIL-MPRO divide-by-2 of High Frequency
Multiphase Clock Generation Using Multipath Oscillators and Applications,
section 4.2.4 (clocking configuration 2 of its Table 4.1, with the
feed-forward cells switched at 0° and 180° and the cross-coupling cells held
on). The PFD, pump and divider chain follow its section 5.2. These are the
changes, and why they were made.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Published
     - Here
     - Why
   * - Quadrature LC VCO at 12 GHz driving the divider
     - Three-stage pseudo-differential ring VCO at 4 to 5 GHz with a 4-bit
       switched-capacitor band bank, driving the divider through a buffer
     - The kit has no inductor. A ring covers the range with bands and is
       small, at the cost of phase noise, which the 20 MHz loop bandwidth
       suppresses.
   * - 65 nm CMOS at 1 V
     - ASAP7 FinFETs at 0.7 V ±5 %
     - 0.7 V is the kit's nominal supply. The switched inverter cell keeps
       two devices in series, which still leaves headroom at 0.665 V, and the
       pump's compliance sets the lock window of vctrl at 0.2 to 0.5 V.
   * - Unit inverter with a 2:1 PMOS to NMOS width and a DC gain a0 of 8
     - Unit of one NMOS fin and one PMOS fin, a0 of 24 to 34 measured
     - The kit's PMOS fin drives about as much as its NMOS fin, so equal
       fins keep the trip point near vdd/2. The FinFET's higher intrinsic
       gain raises a0, which lowers the sizing ratio at which the undesired
       mode appears.
   * - Sizing ratio h chosen near h_GM
     - h = h4/h3 = 2 exactly, two fins against one
     - Ratios are rounded to whole fins. With λ0 = 0.5, h = 2 gives the
       undesired mode no positive mode gain, while h_GM lies at 2.19 to 2.27
       for the measured a0.
   * - Divider loaded by the next divider stage
     - Each phase drives a buffer with a switched-load trim into 10 fF, and
       the detector
     - The ADC's samplers need equal spacings, which mismatch alone would
       spread by several picoseconds.

Results
-------

The figures below are from the CI run named at the end of this section, at
the three corners that are signed off. Each row names its bench and
whether the figure comes from the transistors (schematic with estimated wire
loads) or from the model. A bench is rerun with ``signoff sim
signoff/magquadclock.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure
     - Limit
     - tt_25c
     - ss_125c
     - ff_m40c
     - Bench, source
   * - Lowest and highest VCO frequency, any band
     - ≤ 4.0, ≥ 5.0 GHz
     - 2.55, 6.72 GHz
     - 1.80, 5.40 GHz
     - 3.70, 8.07 GHz
     - ``vco``, transistors
   * - Least overlap of adjacent bands
     - ≥ 20 %
     - 45.6 %
     - 31.1 %
     - 54.7 %
     - ``vco``, transistors
   * - Divider locked range, injection
     - 3.6 to 5.5 GHz
     - 2.0 to 40.7 GHz
     - 2.0 to 30.9 GHz
     - 2.0 to 52.2 GHz
     - ``divider``, transistors (2.0 GHz is the sweep's floor)
   * - Runs with the undesired divider mode
     - 0
     - 0
     - 0
     - 0
     - ``divider``, transistors
   * - Quadrature spacing error after trim, worst of 16 seeds and two cases
     - ≤ 2.0 ps (1.0 ps stretch)
     - 0.25 ps
     - 0.27 ps
     - 0.28 ps
     - ``quadrature``, transistors with the logic's codes
   * - Quadrature spacing error before trim
     -
     - 3.62 ps
     - 4.79 ps
     - 2.99 ps
     - ``quadrature``, transistors
   * - Reference spur
     - ≤ −35 dBc
     - −66.3 dBc
     - −67.5 dBc
     - −67.6 dBc
     - ``pump``, transistors
   * - PFD dead zone; PFD and pump static offset
     - ≤ 1 ps
     - 0; −1.6 ps
     - 0; −2.0 ps
     - 0; −1.1 ps
     - ``pfd``, transistors
   * - Band and pump code chosen by the logic
     -
     - 3, 14
     - 4, 15
     - 0, 20
     - 9, 15
   * - Band search's error and its fail limit, counts at the mid tap
     - margin ≥ 4
     - 8 of 20
     - 5 of 20
     - 0 of 20
     - ``model``, model
   * - vctrl in lock; Kvco there
     - 0.2 to 0.5 V
     - 0.411 V; 2.11 GHz/V
     - 0.282 V; 1.66 GHz/V
     - 0.366 V; 2.06 GHz/V
     - ``model``, fitted to transistor runs
   * - Bandwidth after trim (before trim)
     - 15 to 25 MHz
     - 18.8 (20.2) MHz
     - 18.1 (14.4) MHz
     - 18.6 (20.0) MHz
     - ``model``, sampled loop model
   * - Peaking after trim
     - ≤ 1.5 dB
     - 0.55 dB
     - 0.45 dB
     - 0.76 dB
     - ``model``, sampled loop model
   * - Lock time from reset release; phase within 10 ps from
     - ≤ 5 µs
     - 2.86; 3.10 µs
     - 2.73; 2.97 µs
     - 2.73; 2.70 µs
     - ``model``, model with the logic in d_cosim
   * - Integrated random jitter, 10 kHz to 100 MHz
     - ≤ 4 ps (3 ps stretch)
     - 1.54 ps
     - 1.95 ps
     - 1.02 ps
     - ``model``, estimate
   * - PFD phase error, last five of ten cycles after a 20 ps step
     - ≤ 10 ps
     - 6.73 ps
     - 7.26 ps
     - 7.25 ps
     - ``loop``, transistors
   * - Step response, transistors against the model, each the difference
       of runs with and without the step
     - ≤ 20 %
     - 1.60 %
     - 5.21 %
     - 1.84 %
     - ``loop``, transistors and the behavioural loop
   * - Supply power of the locked IP at 5 GHz, detector asleep
     - ≤ 20 mW at tt
     - 1.04 mW
     - 0.75 mW
     - 1.43 mW
     - ``loop``, transistors
   * - Detector power running, and asleep
     -
     - 0.21, 0.032 mW
     - 0.19, 0.033 mW
     - 0.27, 0.039 mW
     - ``detector``, transistors
   * - Phase buffers, VCO buffer and divider
     -
     - 135, 11, 9 µW
     - 130, 10, 7 µW
     - 153, 15, 11 µW
     - ``divider``, transistors

The figures are from CI's run of ``.ci/run`` on a clean clone of commit
6cd220d (see the README's sign-off state). The random jitter, its sources and the FoM are in a section of their own, and
the other ratios in the next.

The loop bench runs the detector asleep, as the logic holds it once the skew
loop has frozen, so its power is that of the IP in use. The detector bench
gives the detector's power while it runs and while it sleeps. The loop bench's
transistor runs leave out the counter's eleven bit flip-flops, which hold the
count while the gate is closed. Against the whole IP (``make loop-whole``)
the ten phase errors moved by 0.012 ps at most and the power by less than
1 µW.

.. image:: plots/tuning_curves.png

.. image:: plots/lock_transient.png

The tuning curves are the ``vco`` bench's 16 bands at tt_25c. The lock
transient shows the model's cold start with the logic at tt_25c, lock at
N = 20, the write of N = 16 and the lock there, and below it the step
response of the ``loop`` bench's transistor runs against the behavioural
loop's, each the difference of its runs with and without the 20 ps step. Both
are drawn by ``scripts/plots.py`` from the CI run on 670e60e.

The lock detector flags lock after two 32-cycle windows with exactly 32
feedback edges, which can come while the phase error at the PFD is still
tens of ps (about 30 ps at tt_25c at N = 20), because the error settles with
the filter zero (R1 C1, 160 ns and more). The second time in the lock-time
row is the model's time after which the error stays within 10 ps.

Other ratios
~~~~~~~~~~~~

The model bench writes N = 16 and N = 18 to the control register once the
loop holds lock at N = 20, as you would, and the logic searches the band and
trims the pump again. The times run from the write. The band search fails a
band whose count at the mid tap lies more than a sixteenth of the target from
it (16, 18 and 20 counts), so the margin is that limit less the error.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure (``model`` bench, model with the logic in d_cosim)
     - Limit
     - tt_25c
     - ss_125c
     - ff_m40c
     - Ratio
   * - Lock time from the write; phase within 10 ps from
     - ≤ 5 µs
     - 2.80; 2.91 µs
     - 2.67; 3.14 µs
     - 2.80; 2.79 µs
     - N = 16
   * - Band, pump code; search error of limit
     - margin ≥ 4
     - 7, 14; 1 of 16
     - 3, 16; 6 of 16
     - 15, 15; 2 of 16
     - N = 16
   * - vctrl in lock; bandwidth; peaking
     - 0.2 to 0.5 V; 15 to 25 MHz; ≤ 1.5 dB
     - 0.342 V; 18.1 MHz; 0.57 dB
     - 0.271 V; 17.6 MHz; 0.46 dB
     - 0.392 V; 18.7 MHz; 0.75 dB
     - N = 16
   * - Lock time from the write; phase within 10 ps from
     - ≤ 5 µs
     - 2.67; 2.45 µs
     - 2.67; 3.15 µs
     - 2.67; 2.76 µs
     - N = 18
   * - Band, pump code; search error of limit
     - margin ≥ 4
     - 5, 14; 4 of 18
     - 2, 18; 5 of 18
     - 12, 15; 3 of 18
     - N = 18
   * - vctrl in lock; bandwidth; peaking
     - 0.2 to 0.5 V; 15 to 25 MHz; ≤ 1.5 dB
     - 0.321 V; 18.0 MHz; 0.57 dB
     - 0.379 V; 19.5 MHz; 0.43 dB
     - 0.397 V; 18.8 MHz; 0.75 dB
     - N = 18

The band bank carries 1.9 fF on each ring node so that the slowest band at
the low tap lies 4.7 % below 4.0 GHz at ff_m40c and the fastest at the high
tap 4.6 % above 5.0 GHz at ss_125c. At ss_125c N = 20 takes band 0, the
fastest, at 0.31 V.

Phase noise and jitter
----------------------

The random jitter is an estimate from simulated sensitivities and device
noise. The ``model`` bench kicks the running ring with 20 small charges to
get its impulse sensitivity, holds the ring at 16 points of its cycle for
``.noise``, and adds the bias, the pump and the filter resistor, each through
its own transfer of the sampled loop model. The clock path is taken edge by
edge: the ring's waveform drives VCO buffer 1, the SHIL divider and phase
buffer i to ``clk_i``, and VCO buffer 2 and the feedback divider to ``fb``,
and each stage's device noise is read by ``.noise`` with every node held at
that stage's edge and divided by the current that it drives there. The PFD's
set and reset edges are taken the same way from ideal ``ref`` and ``fb``
edges. The output path adds straight to the output, and the feedback
divider and the PFD reach it through N² times the closed loop's low-pass, as
the reference does. ngspice has no periodic noise analysis and its devices
are silent in transient, so no transient run gives random jitter. The band
is 10 kHz to 100 MHz, and the total is the rms timing jitter of the rising
edges of ``clk_i``.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Source (``model`` bench, estimate, schematic)
     - Budget
     - tt_25c
     - ss_125c
     - ff_m40c
   * - Ring with its bias
     - 1.5 ps
     - 1.42 ps
     - 1.78 ps
     - 0.92 ps
   * - of it, the ring's devices
     - 
     - 1.352 ps
     - 1.721 ps
     - 0.863 ps
   * - of it, the bias
     - 
     - 0.431 ps
     - 0.438 ps
     - 0.309 ps
   * - Charge pump
     - 1.0 ps
     - 0.44 ps
     - 0.65 ps
     - 0.35 ps
   * - Filter resistor
     - 0.5 ps
     - 0.30 ps
     - 0.31 ps
     - 0.23 ps
   * - Clock path: buffers, dividers, phase buffer and PFD
     - 0.5 ps
     - 0.24 ps
     - 0.38 ps
     - 0.17 ps
   * - of it, buffer 1, SHIL divider and phase buffer
     - 
     - 0.065 ps
     - 0.100 ps
     - 0.044 ps
   * - of it, buffer 2 and feedback divider
     - 
     - 0.107 ps
     - 0.161 ps
     - 0.073 ps
   * - of it, PFD
     - 
     - 0.207 ps
     - 0.329 ps
     - 0.142 ps
   * - Total, 10 kHz to 100 MHz
     - 4.0 ps (3.0 ps stretch)
     - 1.54 ps
     - 1.95 ps
     - 1.02 ps
   * - Reference, an input (see below), not in the total
     - 
     - 0.078 ps
     - 0.075 ps
     - 0.080 ps
   * - Free-running L(1 MHz) of ring and bias
     - 
     - −81.2 dBc/Hz
     - −80.3 dBc/Hz
     - −83.5 dBc/Hz
   * - of it, the ring's devices; the bias
     - 
     - −82.2; −88.3 dBc/Hz
     - −80.8; −90.4 dBc/Hz
     - −85.5; −87.8 dBc/Hz
   * - Ring and bias power at the lock point
     - 
     - 0.699 mW
     - 0.447 mW
     - 0.999 mW
   * - VCO FoM
     - ≤ −155 dBc/Hz
     - −156.80 dBc/Hz
     - −157.79 dBc/Hz
     - −157.47 dBc/Hz

The figures are from CI's run on 670e60e. In CI's run on 6cd220d, with the
eight-bit phase buffers, the totals and the pump and resistor terms read the
same to 0.01 ps, and the clock path 0.24 / 0.38 / 0.16 ps. The ring's thermal noise is 84 %
of the variance at tt_25c, the pump 8 %, the filter resistor 4 %, the
clock path 2.5 % and flicker noise 1.1 %. The ring with its bias is over
its 1.5 ps share at ss_125c (1.78 ps), and the total misses the project's
aim of 1.5 ps at tt_25c and ss_125c (signoff/pending, ``jitter_1p5``); the
oscillator attempts toward it are in ``doc/failures.rst``. The total meets
4 ps and the 3 ps stretch at every corner.

The bias's noise is 0.43 / 0.44 / 0.31 ps (tt / ss / ff)
against 1.27 / 1.35 / 1.03 ps before its fixed lines were filtered (CI's run
on fefba52), and the ring and bias draw 0.70 / 0.45 / 1.00 mW
against 1.70 / 1.18 / 2.45 mW.

The VCO FoM is L(1 MHz) − 20·log10(f0/1 MHz) + 10·log10(P/1 mW), with the
free-running ring and bias at the lock point and their supply power from the
same impulse-sensitivity run, on a supply of their own. It meets the
project's −155 dBc/Hz row at every corner, but not the −158 dBc/Hz aim at
tt_25c and ff_m40c.

The reference is an input. The budget assumes a 250 MHz reference with a
floor of −155 dBc/Hz rising as 1/f below 100 kHz (−144.6 dBc/Hz at 10 kHz),
which adds the reference row above through N² times the closed loop's
low-pass. The total is the IP's own jitter, with a noiseless reference. A
noisier reference adds in proportion to its phase noise inside the loop
bandwidth.

The FoM of the locked IP, 10·log10((jitter/1 s)²·(power/1 mW)), is printed by
the ``loop`` bench from its own noise budget at its own lock point and the
power of its own transistor run, the detector asleep as it is in lock:

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - ``loop`` bench
     - Limit
     - tt_25c
     - ss_125c
     - ff_m40c
   * - Jitter, estimate
     - 
     - 1.54 ps
     - 1.95 ps
     - 1.02 ps
   * - Supply power, transistors
     - 
     - 1.040 mW
     - 0.752 mW
     - 1.432 mW
   * - FoM
     - ≤ −233 dB
     - −236.10 dB
     - −235.42 dB
     - −238.24 dB

Every point at which the noise budget holds the ring is judged before its
noise is summed: its free nodes must lie within 30 mV of the free-running
transient at the same phase and every device current within half of that
device's peak, and its white and flicker noise within 2.5 and 6.5 times the
geometric mean of its two neighbours. A point that fails is held again from
the transient's voltages, and the budget stops if it still fails. The held
clock-path points are checked for the sign of the current that the stage
drives, and a holding source above 10 mA stops the budget. The
impulse-sensitivity estimate moves by up to about 8 % (ff_m40c) with the
phase at which the ring starts in its kick run.

.. image:: plots/phase_noise.png

Quadrature
----------

The quadrature bench draws a threshold offset for every device of the VCO
buffer, the divider, the four phase buffers and the detector, 15 mV/√nfin,
for 16 named seeds. For each seed it measures the four spacings at the
middle trim code, the detector's readings in the four ``sel`` states at
``chop`` low and in ``sel`` 0 at ``chop`` high, each on its own copy of the
seed's detector, and the comparator's threshold and its eight decisions, all
on transistors. ``mqc_skew_loop`` then runs in Icarus against that seed's
measured plant, and the divider and buffers are rerun at the codes it
chooses. The plant adds the decision noise that no transient carries: each
averager's kT/C noise as a process with the averager's slow pole, and the
comparator's own noise, new at every decision, which the bench estimates at
its corner from the comparator's integration and ``.noise``. The noise has
a fixed seed for each draw. Two planted cases without random mismatch check
the design review's cases D8 and D9: a duty offset on one buffer and an
offset common to every comparison. Every seed's loop also runs with the
comparator's threshold at zero, and the bench prints the largest difference
that this makes to the spacings after trim.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (``quadrature`` bench, transistors and the logic against the measured plant)
     - tt_25c
     - ss_125c
     - ff_m40c
   * - Worst spacing error after trim, 16 seeds and two cases (≤ 0.5 ps)
     - 0.253 ps
     - 0.272 ps
     - 0.282 ps
   * - Spacing error after trim, σ over the seeds, and 3σ (3σ ≤ 0.3 ps)
     - 0.090, 0.270 ps
     - 0.091, 0.274 ps
     - 0.084, 0.253 ps
   * - Worst spacing error before trim (code 128)
     - 3.621 ps
     - 4.792 ps
     - 2.986 ps
   * - Seeds frozen by ``mqc_skew_loop``
     - 16 of 16
     - 16 of 16
     - 16 of 16
   * - Longest calibration from reset, over the seeds
     - 140 µs
     - 232 µs
     - 87 µs
   * - Averager kT/C noise and comparator noise, a decision
     - 0.116, 0.110 ps
     - 0.129, 0.139 ps
     - 0.109, 0.098 ps
   * - Detector residual through the loop's solve, σ (worst) over the seeds
     - 0.060 (0.115) ps
     - 0.073 (0.140) ps
     - 0.058 (0.125) ps
   * - Comparator offset, σ over the seeds
     - 2.66 mV, 1.52 ps
     - 2.97 mV, 1.78 ps
     - 2.51 mV, 1.37 ps
   * - Largest change to the spacings after trim with the threshold at zero
     - 0.163 ps
     - 0.204 ps
     - 0.168 ps
   * - Seeds whose comparator flip lies beyond the trim's reach
     - 0
     - 0
     - 0
   * - Case ``duty_offset``: duty offset on one buffer, error after trim
     - 0.48 %, 0.014 ps
     - 0.67 %, 0.041 ps
     - 0.37 %, 0.048 ps
   * - Case ``common_offset``: comparator offset, error after trim
     - −3.57 ps, 0.000 ps
     - −3.76 ps, 0.001 ps
     - −3.13 ps, 0.000 ps
   * - Trim step, largest over the table's 16-code intervals
     - 0.096 ps
     - 0.096 ps
     - 0.096 ps

The figures are from CI's run on 6cd220d, on the schematic. The plant is measured at the middle code, and once the loop has chosen
its codes the divider and buffers are run again there and the loop runs once
more against the plant centred on those spacings, because the plant moves
each edge by the nominal buffers' trim table while a draw's own buffers move
a few percent differently, and the loop itself reads the real spacings in
every round. The figures after trim are those of the second run. Sixteen
draws say little about the tail, so the σ and 3σ of the trimmed spacing
error are printed beside the worst seed. For a four-way interleaved
converter at 10 GS/s with a 5 GHz input, 0.3 ps of skew allows about 40 dB
of SNR, which sets the project's rows ``quadrature_converter`` (0.5 ps worst)
and ``quadrature_converter_3sigma`` (0.3 ps).

At tt_25c the bench also trims the first four seeds at 2.0 and 2.25 GHz
outputs (4.0 and 4.5 GHz injection, N = 16 and 18), because a write of the
ratio moves the output frequency. The trim table and each seed's comparator
threshold are those of the 2.5 GHz run.

At tt_25c the worst spacing error after trim is 0.130 ps at N = 16 and
0.260 ps at N = 18, and the 3σ 0.153 and 0.373 ps, over four seeds.

``make trim-sweep`` measures the phase buffer's rising-edge delay at every
code through the bench's bit drivers. The largest step is 0.096, 0.097 and
0.097 ps at tt_25c, ss_125c and ff_m40c, the range is 23.0, 21.1 and
23.9 ps, and no step is negative. ``make detector-matching`` runs the
detector alone on exact spacings over 12 seeds: its reading error after
chopping, with the part common to every spacing removed, is 0.048, 0.055 and
0.036 ps σ at tt_25c, ss_125c and ff_m40c, with phase drivers of 12 fins
where the buffers now have 24. These are working-tree runs that led to
a581fb3, on the schematic.

The whole skew loop on transistors is ``make skew-loop``: the four phase
buffers and the detector on transistors, ``mqc_skew_loop`` in d_cosim, and
ideal 2.5 GHz phases through inverters, with the divider's edge rate, in
place of the VCO buffer and divider. Gear at 1.5 ps steps runs at 8.6 to
10.5 s of CPU a nanosecond of reference time (2 ps moved the averagers'
difference by 0.14 ps). For the draw without mismatch with the q edge 1 ps
late the loop needs an estimated 5 to 21 µs to freeze (Icarus against an
ideal plant, without and with the 1.6 ps offset between the averagers that
the transistor run showed), 12 to 50 hours of CPU, so it was not run to the
freeze. The runs made, with the earlier vote of three results a decision,
took five decisions in their first 454 ns, each with three alike results,
and stepped the q trim from 128 to 132, the way that
shortens the long i-q spacing; one stopped at 477 ns on a step too small,
which led to the inverters on the sources. They also showed each comparator
clock edge dipping a2 and b2 by about 7 mV for about 3 ns, which the
quadrature bench's plant does not carry (``signoff/pending``).

The error left after trim is set by the decision noise, by the part of the
detector's reading that the rotator leaves (its transmission gates), and by
the trim step of about 0.1 ps. The calibration from reset grows with the
comparator's offset, which every search walks away from and back at each
``chop``, and with the finer step.


Divider locking range
---------------------

The divider bench sweeps the injection frequency through the VCO buffer
until lock is lost and resolves the end to 250 MHz. The cross-coupling cells
are held on, so the divider is static: every latch holds its state for 1 µs
with the clock stopped, and the divider keeps dividing down to the sweep's
2.0 GHz floor, below the oscillator's lowest band. The low end is therefore a
bound, not a measured end. The ranges of the thesis' model (λ0 = 0.5,
λ1 = 2/π) take τ from the divider's own free-running frequency with every
clock switch held on and its real loads.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (``divider`` bench, transistors)
     - tt_25c
     - ss_125c
     - ff_m40c
   * - Locked range, injection (low end a bound)
     - 2.0 to 40.68 GHz
     - 2.0 to 30.89 GHz
     - 2.0 to 52.21 GHz
   * - Free-running frequency, every clock switch held on
     - 24.43 GHz
     - 18.31 GHz
     - 31.09 GHz
   * - τ from it
     - 13.03 ps
     - 17.38 ps
     - 10.24 ps
   * - Unswitched inverter DC gain a0
     - 31.4
     - 24.5
     - 33.3
   * - Phase-limited range (PLLR), model
     - 8.1 to 74.1 GHz
     - 6.0 to 55.5 GHz
     - 10.3 to 94.3 GHz
   * - Gain- and mode-limited ranges, model
     - do not bind
     - do not bind
     - do not bind

.. image:: plots/locking_ranges.png

These figures are from CI's run on 6cd220d. The phase buffers' input stage
is twice the earlier one, for the eight-bit trim, so the divider carries more
load and its range lies lower than with the earlier buffers. The measured top
ends lie at 55 to 56 % of the phase-limited range's top.
The model assumes a square clock, while at the top end the clock's edges
take about a third of its half period. The gain- and mode-limited ranges do
not bind, because h = 2 leaves the undesired mode no positive mode gain.

Duty cycle
----------

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Duty cycle at 5 GHz injection, worst of the four phases (``divider`` bench, transistors)
     - tt_25c
     - ss_125c
     - ff_m40c
   * - Divider outputs i, q, ib, qb
     - 49.49 %
     - 49.14 %
     - 49.70 %
   * - Phase-buffer outputs into 10 fF, code 128
     - 47.89 %
     - 49.37 %
     - 47.13 %

These are from CI's run on 6cd220d. The divider's own outputs are within 1 %
of 50 %. The phase buffers add up to 2.9 % at the middle code, and
``make trim-sweep`` shows the duty cycle moving by 2.0 to 4.0 % over the
trim codes, because the trim load slows one edge of the input stage more
than the other. The ADC samples on rising edges only, which the skew loop aligns.

Control logic
-------------

The control logic goes through the stock OpenROAD flow of the ASAP7 platform
in the ``flow`` bench, with the project's SDC at the 250 MHz reference, a 5 %
derate and the slow and fast corners in one run. The routed block is timed
again with the parasitics extracted from its layout. Its constraints and the
worst paths are in the logic's guide (``doc/logic.rst``).

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure (``flow`` bench, routed layout of the logic)
     - slow corner
     - fast corner
   * - Worst setup slack at 4000 ps, 5 % derate
     - 205.59 ps
     - 511.33 ps
   * - Worst hold slack, 5 % derate
     - 49.60 ps
     - 10.69 ps
   * - Route violations (DRC markers and antenna nets)
     - 0
     -
   * - Cells with a timing view, and their area
     - 3,710 cells, 432.60 µm²
     -

.. image:: plots/routed_logic.png

Wire loads doubled
------------------

No analog block is drawn on ASAP7, so the layout step of this IP is to
double the estimated wire load on every local net, from 0.15 fF to 0.3 fF.
``make wires2x`` reruns every bench at the three corners that way and
writes the table in ``doc/wires2x.rst``, against CI's run on 6cd220d at
0.15 fF. Every row that binds is met at 0.3 fF, on the schematic.

The quadrature runs are on 40e19d1, whose quadrature bench, logic and cells
are those of 6cd220d. The loop run at ff_m40c and the pfd runs are on
1fc8c80, with the same loop bench, pfd deck and cells. The other benches ran
from the working tree that led to a581fb3, with the same cells. Its divider
bench resolved the top end to 50 MHz and factored the free-running deck with
KLU. The loop bench's doubled runs start in lock from a 16-cycle settling
run, while CI's start from the preset, so the loop rows' change holds that
difference too.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure, 0.15 fF and 0.3 fF
     - tt_25c
     - ss_125c
     - ff_m40c
   * - Quadrature, worst spacing error after trim (≤ 0.5 ps)
     - 0.253, 0.249 ps
     - 0.272, 0.198 ps
     - 0.282, 0.168 ps
   * - Quadrature, 3σ over the seeds (≤ 0.3 ps)
     - 0.270, 0.225 ps
     - 0.274, 0.263 ps
     - 0.253, 0.210 ps
   * - Quadrature, longest calibration from reset
     - 140, 185 µs
     - 232, 238 µs
     - 87, 148 µs
   * - Loop, PFD phase error, last five of ten cycles (≤ 10 ps)
     - 6.73, 4.71 ps
     - 7.26, 2.03 ps
     - 7.25, 3.77 ps
   * - Loop, step response against the model (≤ 20 %)
     - 1.60, 3.69 %
     - 5.21, 3.61 %
     - 1.84, 1.10 %
   * - Loop, power of the locked IP
     - 1.04, 1.01 mW
     - 0.75, 0.81 mW
     - 1.43, 1.48 mW

Corner crossings
----------------

Each block's shortest bench was run once at the crossings that the
specification's ranges allow: the slow corner at −40 °C, the fast corner at
125 °C and 0.665 V, and each corner with the opposite passive spread. The
full table, with each run, is in ``doc/crossings.rst`` (``make crossings``).
Where a deck bench's passives are spread, signoff does not take the change,
so the script reruns the deck that signoff wrote with only the two scale
parameters changed and marks those rows as its own rerun.

The quadrature runs at the passive crossings are on 40e19d1, the divider at
ss_125c and −40 °C on 6cd220d and the pfd runs on 11a6f3c, with the cells
of 6cd220d. The other runs are from the working tree that led to a581fb3,
with the same cells. Every row of every run that gave a figure is met. At
ff_m40c with the passives at 1.2 the quadrature bench stopped on a
too-small step in the detector deck of one draw (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - tt_25c, 0.8
     - tt_25c, 1.2
     - ss_125c, 0.8
     - ff_m40c, 1.2
   * - Quadrature, worst after trim; 3σ (``quadrature``, transistors)
     - 0.187; 0.212 ps
     - 0.237; 0.249 ps
     - 0.220; 0.267 ps
     - no figure
   * - Band; vctrl in lock at N = 20 (``model``)
     - 6; 0.342 V
     - 2; 0.349 V
     - 3; 0.296 V
     - 3; 0.306 V
   * - Lock time; bandwidth; peaking (``model``)
     - 2.86 µs; 18.2 MHz; 0.77 dB
     - 2.86 µs; 18.9 MHz; 0.44 dB
     - 2.73 µs; 19.6 MHz; 0.73 dB
     - 2.86 µs; 17.1 MHz; 0.47 dB
   * - Integrated random jitter, estimate (≤ 4 ps)
     - 1.31 ps
     - 1.70 ps
     - 1.82 ps
     - 1.45 ps

At ss_125c and −40 °C the divider locks from the sweep's 2.0 GHz floor to
35.46 GHz and shows no undesired mode.

Blocks without a resistor or capacitor of the kit (pfd, feedback divider,
counter, VCO buffer, divider and phase buffer) get no passive crossing.

Open items
----------

CI's run on commit 6cd220d met every row of the specification and every row
of the project's own at the three corners (see the README's sign-off state). The project's aims of 1.5 ps of
jitter and a −158 dBc/Hz VCO FoM at every corner are not rows, and are missed
at tt_25c and ss_125c and at tt_25c and ff_m40c. The project's own shortfalls and
the design review's findings not yet repaired are listed in
``signoff/pending``, which CI prints, each with its run.
