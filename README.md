# magquadclock

magquadclock is a 2.5 GHz quadrature sampling clock for a four-way
time-interleaved ADC at 10 GS/s, on the ASAP7 low-threshold FinFETs
(`nmos_lvt`, `pmos_lvt`) at 0.7 V. An integer-N charge-pump PLL locks a
three-stage pseudo-differential ring VCO at 4.0 to 5.0 GHz to a 250 MHz
reference. A superharmonic injection-locked multipath ring oscillator
(SHIL-MPRO) divides the ring's 0°/180° clock by two into four phases, each
driven into 10 fF through a buffer with a 7-bit skew trim. A quadrature-error
detector and SystemVerilog control logic close the skew loop and run start-up,
band search and pump-current trim.

```
ref ──► pfd ──up/dn──► charge_pump ──► vctrl ──► vco_bias ──vbp/vbn──► vco (3 stages, band[3:0])
         ▲ en           ▲ icp[4:0]       │ loop_filter, vctrl_preset         │ p1 n1   p2 n2   p3 n3
         │ fb                            │                                   ▼         ▼       ▼
 feedback_divider ◄─────────────────── vco_buffer (stage 2)      vco_buffer (1)   vco_buffer (3, dummy)
   nsel[1:0]  └─ ck2 (VCO/2) ──► freq_counter (gate) ──► count[10:0]   ckp/ckn ▼
                                           shil_divider ──i q ib qb──► phase_buffer ×4 (trim[6:0]) ──► clk_i clk_q clk_ib clk_qb (10 fF)
                                                                              └──► quad_detector (sel, chop, rst, clk) ──► dout
logic (ref clock): sequencer, band search, pump trim, skew loop, lock detect, registers ◄── fb, count, dout
```

This is a pre-layout design on predictive models. The circuits are
hand-written SPICE in `spice/`, one block a file, sized from gm/ID and delay
tables that `scripts/sizing_tables.py` extracts from the kit's models. The
control logic is not built yet.

## Results

All figures are from the schematic with estimated wire loads (0.15 fF a net)
at tt_25c unless a row says otherwise, and each names its bench. A bench is
run with `signoff sim signoff/magquadclock.toml BENCH --corner tt_25c`.

RESULTS_TABLE

Figures that are not met yet, and every part of the specification that is not
built yet, are listed in `signoff/pending`.

## Setting up and running

You need the tools of this machine: ngspice 45 with OSDI, OpenVAF, GNU make,
Python 3.11 with `venv`, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool, which must be installed on the PATH. `signoff`
judges every figure against the specification's locked limits. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is on the pending list.

On a fresh machine two commands do all the set-up. The first runs the main
job, the closed loop on transistors at the typical corner:

    make loop

The second passes the unit tests:

    make test

Both create the Python environment in `build/venv` from `requirements.txt`
(numpy, scipy, python-control, matplotlib, pytest) on first use. `make signoff`
runs the whole sign-off, every bench at every corner, which takes about half
an hour on 8 cores. CI runs `.ci/run`, which does all of the above and prints
the pending list and each bench's time.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and `magquadclock.sp`, which connects them |
| `benches/` | ngspice decks and Python command benches, one a row group |
| `model/` | the behavioural loop: Verilog-A oscillator, XSPICE dividers and PFD |
| `mqc/` | measurement code, the sampled loop model and the step comparison |
| `scripts/` | sizing tables and the filter sizing |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with the inputs that the project writes in `tests/cases/` |
| `doc/` | conventions, the design review, and the design failures met so far |
