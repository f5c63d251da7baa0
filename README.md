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

| figure | limit | tt_25c | bench, source |
|---|---|---|---|
| lowest VCO frequency, any band | ≤ 4.0 GHz | 2.83 GHz | `vco`, schematic |
| highest VCO frequency, any band | ≥ 5.0 GHz | 7.15 GHz | `vco`, schematic |
| least overlap of adjacent bands | ≥ 20 % | 54.8 % | `vco`, schematic |
| Kvco of band 5 near 5 GHz | | 2.57 GHz/V | `vco`, schematic |
| ring, bias and VCO buffers at 5 GHz | | 0.53 mW | `vco`, schematic |
| divider locked range, injection | 3.6 to 5.5 GHz | 3.0 to 6.5 GHz (ends of the sweep) | `divider`, schematic |
| runs with the undesired divider mode | 0 | 0 of 14 | `divider`, schematic |
| duty cycle at the phase-buffer outputs | | 47.5 % | `divider`, schematic |
| reference spur | ≤ −35 dBc | −64.8 dBc | `pump`, schematic |
| pump current at code 16, up and down | | 82.4 µA, 82.4 µA | `pump`, schematic |
| PFD dead zone | ≤ 1 ps | 0 ps | `pfd`, schematic |
| PFD and pump static offset | | −2.3 ps | `pfd`, schematic |
| feedback ratio errors (16, 18, 20 at 3, 5, 7 GHz) | 0 | 0 | `fbdiv`, schematic |
| count over 32 reference cycles, less 320 | ±1 | 0 | `counter`, schematic |
| right detector decisions | 5 of 5 | 5 of 5 | `detector`, schematic |
| PFD phase error, last five of ten cycles | ≤ 10 ps | 3.7 ps (2.9 ps ss_125c, 3.7 ps ff_m40c) | `loop`, transistors: ten reference cycles started in lock with a 20 ps reference step |
| step response, transistors against the model | ≤ 20 % | 11.5 % (20.97 % at ss_125c, pending) | `loop`, the same transistor run against the behavioural loop fitted at the corner |
| supply power of the locked IP at 5 GHz | ≤ 20 mW | 0.84 mW | `loop`, transistors |
| settling from the preset with a 50 ps phase error | | within 10 ps after 452 ns | `loop`, behavioural loop fitted at tt |
| pump code for Icp·Kvco of 80 µA × 2 GHz/V | | 12 (62 µA) | `loop`, pump and oscillator fits on transistors |

Every row above also holds at ss_125c and ff_m40c in the block benches' own
runs, except where `signoff/pending` says otherwise. The loop's bandwidth,
peaking, lock time and jitter rows need the model bench, and the quadrature
row needs the quadrature bench and the skew loop, none of which are built
yet.

The whole IP on transistors takes about 25 s of CPU for each nanosecond of
simulated time at tt, so a settling run of several hundred nanoseconds would
take hours. The loop bench therefore uses two runs: the settling run on the
behavioural loop (Verilog-A oscillator, XSPICE dividers and PFD) fitted to the
transistor oscillator and pump at the same corner, and ten reference cycles of
the whole IP on transistors, started in lock with a reference phase step, which
show the divider count of 20 and a first correction of the right sign. Each
figure that the bench prints names its run.

![VCO tuning curves](doc/plots/tuning_curves.png)

![Settling and phase step](doc/plots/lock_transient.png)

The plots are made by `scripts/plots.py` from the `vco` and `loop` runs at
tt_25c.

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
