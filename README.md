# magquadclock

magquadclock is a 2.5 GHz quadrature sampling clock for a four-way
time-interleaved ADC at 10 GS/s, on the ASAP7 low-threshold FinFETs
(`nmos_lvt`, `pmos_lvt`) at 0.7 V. An integer-N charge-pump PLL locks a
three-stage pseudo-differential ring VCO at 4.0 to 5.0 GHz to a 250 MHz
reference. A superharmonic injection-locked multipath ring oscillator
(SHIL-MPRO) divides the ring's 0°/180° clock by two into four phases, each
driven into 10 fF through a buffer with an 8-bit skew trim. A quadrature-error
detector and SystemVerilog control logic close the skew loop and run start-up,
band search and pump-current trim.

```
ref ──► pfd ──up/dn──► charge_pump ──► vctrl ──► vco_bias ──vbp/vbn, fixed──► vco (3 stages, band[3:0])
         ▲ en           ▲ icp[4:0]       │ loop_filter, vctrl_preset         │ p1 n1   p2 n2   p3 n3
         │ fb                            │                                   ▼         ▼       ▼
 feedback_divider ◄─────────────────── vco_buffer (stage 2)      vco_buffer (1)   vco_buffer (3, dummy)
   nsel[1:0]  └─ ck2 (VCO/2) ──► freq_counter (gate) ──► count[10:0]   ckp/ckn ▼
                                           shil_divider ──i q ib qb──► phase_buffer ×4 (trim[7:0]) ──► clk_i clk_q clk_ib clk_qb (10 fF)
                                                                              └──► quad_detector (sel, chop, rst, clk) ──► dout
logic (ref clock): sequencer, band search, pump trim, skew loop, lock detect, registers ◄── fb, count, dout
```

This is a pre-layout design on predictive models. The circuits are
hand-written SPICE in `spice/`, one block a file, sized from gm/ID and delay
tables that `scripts/sizing_tables.py` extracts from the kit's models. The
control logic in `rtl/` is synthesisable SystemVerilog clocked by the
reference. After reset it searches the band, trims the pump current from
counts at two preset taps, closes the loop, detects lock and runs the skew
loop. Its ports and registers are in `doc/logic.rst`. The logic goes through
the kit's stock OpenROAD flow (`benches/flow.py`, settings and SDC in
`flow/`), and its routed layout is the only one in the IP: no analog block is
drawn on ASAP7, so doubled wire loads stand in for the analog layout.

## Results

Every figure of the analog blocks is from the schematic with estimated wire
loads (0.15 fF a net), and the logic's are from its routed layout. Each row
names its bench and whether it comes from the transistors, the model or the
layout. A bench is run with `signoff sim signoff/magquadclock.toml BENCH
--corner CORNER`. The figures are those of CI's run of `.ci/run` on a clean
clone of commit 6cd220d, except the doubled-wire row, which is from
`make wires2x`. The datasheet, `doc/datasheet.rst`, has the phase
noise by source, the other ratios, the quadrature, locking-range, duty cycle,
logic, doubled-wire and crossing results.

| figure | limit | tt_25c | ss_125c | ff_m40c | bench, source |
|---|---|---|---|---|---|
| lowest VCO frequency, any band | ≤ 4.0 GHz | 2.55 GHz | 1.80 GHz | 3.70 GHz | `vco`, transistors |
| highest VCO frequency, any band | ≥ 5.0 GHz | 6.72 GHz | 5.40 GHz | 8.07 GHz | `vco`, transistors |
| least overlap of adjacent bands | ≥ 20 % | 45.6 % | 31.1 % | 54.7 % | `vco`, transistors |
| divider locked range, injection | 3.6 to 5.5 GHz | 2.0 to 40.7 GHz | 2.0 to 30.9 GHz | 2.0 to 52.2 GHz | `divider`, transistors (2.0 GHz is the sweep's floor; the divider is static) |
| runs with the undesired divider mode | 0 | 0 | 0 | 0 | `divider`, transistors |
| duty cycle at the divider and at the phase-buffer outputs | | 49.5, 47.9 % | 49.1, 49.4 % | 49.7, 47.1 % | `divider`, transistors |
| quadrature spacing error after trim, worst of 16 seeds and two cases | ≤ 2.0 ps, and the project's 0.5 ps | 0.25 ps | 0.27 ps | 0.28 ps | `quadrature`, transistors with `mqc_skew_loop`'s codes and decision noise |
| quadrature spacing error after trim, 3σ over the seeds | the project's 0.3 ps | 0.27 ps | 0.27 ps | 0.25 ps | `quadrature`, as above |
| quadrature spacing error after trim at N = 16 and 18 (2.0 and 2.25 GHz), four seeds | | 0.13, 0.26 ps worst (3σ 0.15, 0.37 ps) | | | `quadrature`, as above |
| quadrature spacing error after trim, 0.3 fF wires, and 3σ | the project's 0.5 and 0.3 ps | 0.25, 0.23 ps | 0.20, 0.26 ps | 0.17, 0.21 ps | `quadrature`, `make wires2x` on 40e19d1, the bench and cells of 6cd220d |
| quadrature spacing error before trim (code 128) | | 3.62 ps | 4.79 ps | 2.99 ps | `quadrature`, transistors |
| reference spur | ≤ −35 dBc | −66.3 dBc | −67.5 dBc | −67.6 dBc | `pump`, transistors |
| PFD dead zone | ≤ 1 ps | 0 ps | 0 ps | 0 ps | `pfd`, transistors |
| PFD and pump static offset | | −1.6 ps | −2.0 ps | −1.1 ps | `pfd`, transistors |
| feedback ratio errors (16, 18, 20 at 3 and 7 GHz, 20 at 5 GHz) | 0 | 0 | 0 | 0 | `fbdiv`, transistors |
| count over 32 reference cycles, less 320 | ±1 | 0 | 0 | 0 | `counter`, transistors |
| right detector decisions | 5 of 5 | 5 | 5 | 5 | `detector`, transistors |
| lock time from reset release (reset held 200 µs after power-up) | ≤ 5 µs | 2.86 µs | 2.73 µs | 2.73 µs | `model`, model with the logic in d_cosim |
| phase error within 10 ps from | | 3.10 µs | 2.97 µs | 2.70 µs | `model`, model |
| band and pump code that the logic chose | | 4, 15 | 0, 20 | 9, 15 | `model`, model |
| band search's margin to its fail limit | ≥ 4 counts | 12 | 15 | 20 | `model`, model |
| count difference between the taps | | 112 | 85 | 117 | `model`, model |
| vctrl in lock | 0.2 to 0.5 V | 0.411 V | 0.282 V | 0.366 V | `model`, model |
| Kvco at the lock point | | 2.11 GHz/V | 1.66 GHz/V | 2.06 GHz/V | `model`, fitted to transistor runs |
| bandwidth after trim | 15 to 25 MHz | 18.8 MHz | 18.1 MHz | 18.6 MHz | `model`, sampled loop model |
| bandwidth before trim (code 16) | | 20.2 MHz | 14.4 MHz | 20.0 MHz | `model`, sampled loop model |
| peaking after trim | ≤ 1.5 dB | 0.55 dB | 0.45 dB | 0.76 dB | `model`, sampled loop model |
| lock time after a write of N = 16 and of N = 18 | ≤ 5 µs | 2.80, 2.67 µs | 2.67, 2.67 µs | 2.80, 2.67 µs | `model`, model with the logic in d_cosim |
| band search's margin at N = 16 and 18 | ≥ 4 counts | 15, 14 | 10, 13 | 14, 15 | `model`, model |
| bandwidth after trim at N = 16 and 18 | 15 to 25 MHz | 18.1, 18.0 MHz | 17.6, 19.5 MHz | 18.7, 18.8 MHz | `model`, sampled loop model |
| peaking after trim at N = 16 and 18 | ≤ 1.5 dB | 0.57, 0.57 dB | 0.46, 0.43 dB | 0.75, 0.75 dB | `model`, sampled loop model |
| integrated random jitter, 10 kHz to 100 MHz, at `clk_i` | ≤ 4 ps | 1.54 ps | 1.95 ps | 1.02 ps | `model`, estimate from simulated sensitivities and device noise |
| of it, the clock path (buffers, dividers, phase buffer, PFD) | | 0.24 ps | 0.38 ps | 0.16 ps | `model`, estimate |
| reference's share at −155 dBc/Hz, an input, not in the total | | 0.08 ps | 0.08 ps | 0.08 ps | `model`, estimate |
| VCO figure of merit, ring and bias | ≤ −155 dBc/Hz | −156.8 dBc/Hz | −157.8 dBc/Hz | −157.5 dBc/Hz | `model`, estimate, with the ring and bias power of the same run |
| PFD phase error, last five of ten cycles | ≤ 10 ps | 6.73 ps | 7.26 ps | 7.25 ps | `loop`, transistors, started in lock with a 20 ps reference step |
| oscillator cycles between feedback edges | 20 | 20 | 20 | 20 | `loop`, transistors |
| first correction of the right sign | 1 | 1 | 1 | 1 | `loop`, transistors |
| step response, transistors against the model | ≤ 20 % | 1.60 % | 5.21 % | 1.84 % | `loop`, difference of the transistor runs with and without the step, against the behavioural loop's |
| supply power of the locked IP at 5 GHz, detector asleep | ≤ 20 mW | 1.04 mW | 0.75 mW | 1.43 mW | `loop`, transistors (the limit is at tt_25c) |
| FoM of the locked IP | ≤ −233 dB | −236.1 dB | −235.4 dB | −238.2 dB | `loop`, its own jitter estimate and transistor power |
| detector power running, and asleep | | 0.21, 0.032 mW | 0.19, 0.033 mW | 0.27, 0.039 mW | `detector`, transistors |
| detector holds with rst high | 1 | 1 | 1 | 1 | `detector`, transistors |
| logic bench failures, cases, unknown outputs after reset | 0, ≥ 6, 0 | 0, 21, 0 | | | `logic`, RTL in Icarus against a behavioural plant |
| logic route violations after the OpenROAD flow | 0 | 0 | | | `flow`, routed layout of the logic |
| logic setup and hold slack, worst of the slow and fast corners, 5 % derate | ≥ 0 ps | 205.59, 10.69 ps | | | `flow`, routed layout with extracted parasitics |
| logic cells and area | | 3,710, 432.60 µm² | | | `flow`, routed layout |

The jitter is an estimate from simulated impulse sensitivities and device
noise, because ngspice has no periodic noise analysis and its devices are
silent in transient. It counts the ring, its bias, the pump, the filter
resistor and the clock path (VCO buffers, SHIL divider, phase buffer,
feedback divider and PFD, each at its switching edge) and takes the reference
as noiseless. A reference with a −155 dBc/Hz floor would add 0.08 ps. The
impulse-sensitivity extraction moves with the phase at which the ring starts
in its kick run, by up to about 8 % at ff_m40c. The `loop` bench prints the
FoM of the locked IP, 10·log10((jitter/1 s)²·(power/1 mW)), from its own
noise budget at its own lock point and the power of its own transistor run,
with the detector asleep as it is in lock. The project's aim of 1.5 ps of
jitter at every corner is missed at tt_25c and ss_125c, where the ring's
devices alone give 1.35 and 1.72 ps; the attempts are in `doc/failures.rst`
and the shortfall in `signoff/pending`.

The whole IP on transistors takes about 25 to 35 s of CPU for each
nanosecond of simulated time, so a settling run of several hundred
nanoseconds would take hours. The loop and model benches are therefore one
script (`benches/loop.py`), which the configuration runs as two benches, each
measuring the blocks it uses in its own run folder. The model bench fits the
behavioural loop (Verilog-A band oscillator, XSPICE dividers and PFD) to
those measurements, runs `mqc_logic` in d_cosim from reset release to lock
at N = 20, then writes N = 16 or N = 18 to the control register, as you
would, and lets the logic calibrate again. It prints the lock time, the time
after which the phase error stays within 10 ps, the band search's margin and
the trimmed loop's bandwidth and peaking at each ratio. The loop bench takes
the band and pump code from its own cold start and runs ten reference cycles
of the IP on transistors from lock, twice side by side from the same start,
with a 20 ps reference step and without it. The step response is the
difference of the two runs, which cancels the transistor run's own start-up
transient to first order, and the behavioural loop's response is taken the
same way from two runs. The phase error, divider count, first correction and
power come from the run with the step.

The transistor runs leave out the counter's eleven bit flip-flops (330 of the
IP's 1,532 transistors), because the count holds while the gate is closed, and
the detector sleeps, as the logic holds it once the skew loop has frozen. The counter's input inverter, gate
synchroniser and clock gate stay, so ck2 carries its real load. Against a run with
the whole IP, as `make loop-whole` makes it, every one of the ten phase errors
came within 0.012 ps and the power within 1 µW at the three corners, and the
whole IP's transistor runs took about 60 % more CPU.

![VCO tuning curves](doc/plots/tuning_curves.png)

![Cold start and phase step](doc/plots/lock_transient.png)

![Phase noise by source](doc/plots/phase_noise.png)

![Divider locking ranges](doc/plots/locking_ranges.png)

![Routed control logic](doc/plots/routed_logic.png)

The tuning curves, the lock transient and the locking ranges are made by
`scripts/plots.py` from the `vco`, `model` and `loop` runs at tt_25c and the
`divider` runs of CI's run on 6cd220d. The phase noise is drawn by
`python -m mqc.noise --plot` from the noise budget of the `model` run at
tt_25c of CI's run on 670e60e, whose jitter totals 6cd220d repeats to
0.01 ps. The routed logic is drawn by `make flow`
(`scripts/plot_routed_logic.py`) from the flow's final GDS; the picture is of
the logic as routed in CI's run on d33a1db, before the skew loop's wait and
sleep were added.

## Sign-off state

CI's run of `.ci/run` on a clean clone of commit 6cd220d, with shared/
beside it, an empty HOME and the machine to itself, ended `SIGNOFF PASS`
(exit 0). The lock check passed, all 44 rows were met at every corner, the
four planted faults were caught, 477 tests passed with one listed miss, and
CI took 2,119 s on 8 cores (spec 1,756 s, faults 311 s), against 2,422 s
for the run on 99a1752 and 2,046 s for the run on 6cf73f9 (`signoff/pending`).
CI's run on 6853d87, whose code is that of 6cd220d, printed the same figures
and also ended `SIGNOFF PASS`, but took 2,332 s (spec 1,956 s, faults
323 s): every bench's CPU time was 5 to 15 % higher on the same code, so
the machine's own speed moves CI's time by about a tenth.
The commits after 6cd220d change documents only, apart from 66c9c37, which
ran six of the loop and model benches' ngspice runs at a time: in its CI
run the first benches ended later, the loop bench at ff_m40c started 86 s
later and the spec took 2,050 s, so cb1f22d takes it back. The run on
a68110a, whose detector had inverter dummy loads, stopped in the quadrature
bench at ff_m40c and in the loop bench at tt_25c (`doc/failures.rst`).
CI's run on 411fc92, which changes documents and comments only, ended
`SIGNOFF PASS` with the same figures, 44/44 rows, four faults caught and
477 tests passed with one listed miss, in 2,681 s (spec 2,200 s, faults
419 s), with the bench times summing to 15,759 s (17,725 s with the workers'
CPU), again the machine's speed on the same code. CI's run on a276d0d,
whose circuits are the same, ended `SIGNOFF PASS` with the same figures but
took 3,217 s (spec 2,713 s, faults 432 s, 22,027 s of bench CPU), over the
project's 45 minutes (`signoff/pending`, `ci_bench_time_sum`).

`signoff/pending` holds no sign-off item. It is the project's own list,
which signoff does not judge: measured shortfalls with their runs (the 1.5 ps jitter aim, the −158 dBc/Hz VCO aim,
the replica bias that the specification names, the quadrature run at
ff_m40c with the passives at 1.2, the trim at N = 18, the whole skew loop on
transistors, the comparator's kickback, the divider's static low end, and
others).

| planted fault | slip | caught by |
|---|---|---|
| `tests/faults/band_search_compare.patch` | the band search compares the wrong way | `logic_bench` (30 failed checks) |
| `tests/faults/filter_resistor_1k.patch` | filter zero resistor written 1 kΩ for 10 kΩ | `peaking` (8.52 to 11.35 dB) |
| `tests/faults/shil_phases.patch` | one SHIL cell's clock phases swapped | `divider_mode` (7 runs at each corner) |
| `tests/faults/flow_period_ns.patch` | reference period written as 4 (ns) in the picosecond SDC | `flow_setup` (−3540.24 ps after clock-tree synthesis) |

## Setting up and running

You need the tools of this machine: ngspice 45 with OSDI and d_cosim,
OpenVAF, Icarus Verilog 13, Verilator, Yosys with `read_slang`, OpenROAD with
OpenROAD-flow-scripts and its ASAP7 platform under `$FLOW_HOME`, KLayout's
Python module in `$PYTHON_EXE` (for the routed-logic plot), GNU make, Python
3.11 with `venv`, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the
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
(numpy, scipy, python-control, matplotlib, pytest) on first use, so the first
run needs PyPI. `make loop` also writes the sizing tables to `build/tables`
(printed on every run) and compiles the Verilog-A oscillators into
`build/model`. It then runs the `loop` bench through `signoff sim` and shows
the bench's log while it runs, because `signoff sim` itself prints only at
the end. The bench runs up to three ngspice at once. It took 10 to 11
minutes a corner on its own and about 17 minutes in CI beside the other
benches, most of it in the two ten-cycle transistor runs side by side, which
print nothing until they end. The noise budget runs beside them. The run ends with signoff's own
lines, one a row, and its last line says where the runs are
(`build/signoff/magquadclock.sim.loop/spec/loop/tt_25c/command.log` is the
bench's log). `signoff sim` gives no verdict. It exits 1 when a row is
missed, and `make loop` then ends with `Error 1` after a complete run.
`make test` takes under a minute.

`make rtl` lints the logic with Verilator and synthesises it with Yosys,
`make logic` runs its testbench, `make flow` takes it through the OpenROAD
flow into `build/flow` and redraws `doc/plots/routed_logic.png`, and
`make model-bench` runs the model bench at one corner. `CORNER=ss_125c` picks
another corner for `make loop` and `make model-bench`. If your Python lacks
`venv`, install Debian's `python3-venv` or give another Python with
`PYTHON_BASE=/usr/bin/python3`, as `.ci/run` does. `make signoff` runs the
whole sign-off, every bench at every corner and the planted faults, which
took 35 minutes on 8 cores in CI's run on 6cd220d.

CI runs `.ci/run`, which builds everything (`make all`, `make rtl`), runs
`make test` and `signoff run` with as many benches at once as the machine has
cores, and prints the pending list and each bench's time. In the run on
6cd220d the bench times summed to 12,673 s, and to 14,202 s with the CPU of
the benches that run workers side by side. The quadrature bench takes
2,015, 1,368 and 1,550 CPU s at tt_25c, ss_125c and ff_m40c, and the loop
bench 1,122, 1,068 and 1,586 s, where ff_m40c takes a 1.5 ps largest step
and is the last bench to end. The planted faults take 311 s, because the
flow stops after clock-tree synthesis when setup misses by over 500 ps, and
the model bench's fault is the longest. With one bench a core, every
bench's wall time also counts the time it waited for a core.

Longer runs are make targets outside CI, and their results are recorded in
the datasheet (`doc/datasheet.rst`):

| target | what it runs |
|---|---|
| `make wires2x` | every bench at the three corners with every wire load doubled, and the table `doc/wires2x.rst` against a whole sign-off run (`WIRES_BASE`) |
| `make crossings` | each block's shortest bench at the corner crossings, and the table `doc/crossings.rst` |
| `make loop-whole` | the loop bench at one corner with the whole IP in its transistor runs, counter flip-flops included |
| `make skew-loop` | the whole skew loop on transistors (phase buffers and detector, with ideal phases in place of the VCO and divider) with the logic in d_cosim, for a mismatch seed or the draw without mismatch (`SEED`, `OFFSETS`, `SPAN`) |
| `make detector-matching` | the detector alone over mismatch seeds, its reading error per spacing |
| `make comparator-noise` | the detector comparator's input-referred noise at the three corners |
| `make comparator-offset` | the detector comparator's offset over mismatch seeds at the three corners |
| `make trim-sweep` | the phase buffer's rising-edge delay at every trim code, through the logic-like bit drivers, at one corner |

The make targets outside CI take `JOBS` (ngspice runs at once, 6 by default), `BENCHES` (a comma list that narrows `wires2x` and `crossings`), `WIRES_BASE` (the sign-off run that the doubled wires are set against), `SEEDS` and `CWIRE` (detector matching, `CWIRE=3e-16` doubles its wire loads) and `SEED`, `OFFSETS` and `SPAN` (skew loop: `SEED=nominal` is the draw without mismatch, `OFFSETS` delays the i, q, ib and qb edges in ps).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and `magquadclock.sp`, which connects them |
| `rtl/` | the control logic, one module a file, and its lint waivers |
| `benches/` | ngspice decks and Python command benches, one a row group; `benches/logic/` holds the logic's testbench and plant, and `benches/flow.py` the logic's OpenROAD flow |
| `flow/` | the flow's settings, the logic's SDC and the timing session of the routed block |
| `model/` | the behavioural loop and the cold start: Verilog-A oscillators, XSPICE dividers and PFD, the logic in d_cosim |
| `mqc/` | the ngspice runner, measurement code, the sampled loop model, the step comparison and the noise budget |
| `scripts/` | sizing tables, the filter sizing, the plots and the routed-logic picture, the wire-load and crossing tables, the detector's matching and noise estimates, the bench-log follower and CI's bench times |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with the inputs that the project writes in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, conventions, the logic's guide, the design review, the design failures met so far, the generated wire-load and crossing tables, and the plots |
