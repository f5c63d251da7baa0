#!/usr/bin/env python3
"""Quadrature bench"""

import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from mqc import measure, mismatch, quadrature, spice  # noqa: E402
from mqc.quadrature import PHASES  # noqa: E402

# Mismatch seeds
SEEDS = {
    "s01": 7101, "s02": 7102, "s03": 7103, "s04": 7104,
    "s05": 7105, "s06": 7106, "s07": 7107, "s08": 7108,
    "s09": 7109, "s10": 7110, "s11": 7111, "s12": 7112,
    "s13": 7113, "s14": 7114, "s15": 7115, "s16": 7116,
}

# Planted cases, without random mismatch
# A weaker output NMOS in the q buffer delays the falling edge of clk_q and
# hardly moves its rising edge. The comparator's input device and the A
# driver's PMOS give an offset that every pair sees alike, which chopping and
# the loop's pseudo-inverse must remove. Note that a positive delvtrand makes
# a device stronger in this model: +15 mV raised the current of a one-fin
# nmos_lvt at vgs = vdd/2 from 6.4 to 7.6 uA at tt_25c.
DUTY_OFFSET_VT = -0.014
COMPARATOR_OFFSET_VT = 0.006
DRIVER_OFFSET_VT = 0.020
CASES = {
    "duty_offset": {("phase_buffer_q", "Nn2"): DUTY_OFFSET_VT},
    "common_offset": {("quad_detector_0", "Nn_inp"): COMPARATOR_OFFSET_VT,
                      ("quad_detector_0", "Np_va1"): DRIVER_OFFSET_VT},
}

MIDDLE = 64
TRIM_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 64, 72, 80, 88, 96, 104, 112, 120, 127)
INJECTION = 5e9
PERIOD = 400e-12
QUARTER = 100e-12
LOAD = "10f"
# Runs stop between source edges, because a stop on a breakpoint can end in
# 'timestep too small'.
STOP_OFFSET = 7e-12

# Chain run
# 1 ps steps, because the VCO buffer stops ngspice at ff_m40c with 2 ps.
CHAIN_STEP = 1e-12
CHAIN_CYCLES = 10
MEASURE_CYCLES = 3
SETTLED_SPREAD = 0.05e-12

# Trim table run
TRIM_STEP = 0.5e-12
TRIM_EDGE = 30e-12
TRIM_PERIODS = 4

# Detector run
# Edges are timed from the deck's own phase nodes, so 2 ps steps serve. The
# sources' edges are 30 ps and the method is gear, and the phase inverters
# start in their first state, because ngspice stopped with 'timestep too
# small' on a phase node at ff_m40c otherwise.
DETECTOR_STEP = 2e-12
DETECTOR_EDGE = 30e-12
DETECTOR_START = 200e-12
DETECTOR_FIRST = 0.65e-9
DETECTOR_SETTLE = 0.1e-9
DETECTOR_WINDOW = 0.8e-9

# Comparator runs
# The integration capacitors on dp and dn slow the decision, so dout is read
# 0.7 ns after the clock edge, as in the detector bench.
COMPARATOR_STEP = 1e-12
CLOCK_EDGE = 0.1e-9
DECISION_READ = 0.7e-9
# The threshold is bisected on a 0.5 mV grid with one copy a run, because a
# run costs about the same for each copy it holds and the bisection reaches
# the grid with seven copies.
THRESHOLD_SPAN = 24e-3
THRESHOLD_STEP = 0.5e-3

# Skew loop
LOOP_CYCLES = 200000

JOBS = int(os.environ.get("QUADRATURE_JOBS", "3"))
PRINT_LOCK = threading.Lock()


class RunFailed(Exception):
    pass


def say(text):
    with PRINT_LOCK:
        print(text, flush=True)


def trim_nets(code):
    return " ".join("trim_high" if (code >> bit) & 1 else "trim_low" for bit in range(6, -1, -1))


def preamble(title, header, netlist, cells, method="trap"):
    return f"""{title}
.include {header}
.include {netlist}
.include {cells}
.options method={method}
"""


def transient(folder, deck):
    """Run a deck that ends in wrdata; return its waveforms."""
    spice.run(folder, deck, outputs=("wave.dat",), done_mark="No. of Data Rows", quiet=True)
    try:
        return measure.load_wrdata(str(folder / "wave.dat"))
    except ValueError as error:
        raise RunFailed(f"{folder}: {error}") from None


def control(step, stop, vectors, uic=False):
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(vectors)}
tran {step:.4g} {stop:.6g} 0 {step:.4g}{' uic' if uic else ''}
wrdata wave.dat {' '.join(vectors)}
.endc
.end
"""


# Cells of one draw

def copies():
    names = {f"phase_buffer_{phase}": "phase_buffer" for phase in PHASES}
    names.update({"vco_buffer_0": "vco_buffer", "shil_divider_0": "shil_divider", "quad_detector_0": "quad_detector"})
    return names


def input_slices(text, detector):
    """The detector's input devices on each phase, cut from one detector copy.

    The chain loads each buffer with the local clock inverters that the
    phase gates in the detector, not the whole detector, because the whole
    one costs five times the CPU. At seed s01 at tt_25c the four spacings
    with these slices came within 0.001 ps of those with the whole detector
    (held in reset) on the buffers, in a run of chain_deck(whole_detector=True),
    both before and after the detector's toggles were resized.
    """
    return "\n".join(quadrature.input_slice(text, detector, phase, f"{detector}_input_{phase}")
                     for phase in PHASES)


COMPARATOR_PORTS = ("va", "vb", "clk", "dout", "vdd", "vss")
COMPARATOR_NODES = ("a1", "a2", "b1", "b2", "clkb_c", "clk_c", "tail", "dp", "dn", "op", "on",
                    "opb", "onb", "hsa", "hs", "hr", "hra", "hsd")
COMPARATOR_REQUIRED = ("Nn_tail", "Nn_inp", "Nn_inn", "Nn_lp", "Nn_ln", "Np_lp", "Np_ln", "Nn_o", "Np_o",
                       "R1a", "C1a", "R2a", "C2a", "R1b", "C1b", "R2b", "C2b")


def comparator_cell(text):
    return quadrature.node_cut(text, "quad_detector_0", COMPARATOR_PORTS, COMPARATOR_NODES,
                               "comparator_0", COMPARATOR_REQUIRED)


# Chain: injection, VCO buffer, divider, phase buffers

def injection(frequency):
    """Complementary ring-like drive through a source resistance, as in the divider bench."""
    period = 1 / frequency
    edge = 0.3 * period
    width = 0.5 * period - edge
    return f"""Vring_p ring_p 0 pulse(0 {{vdd}} 0 {edge:.6g} {edge:.6g} {width:.6g} {period:.6g})
Vring_n ring_n 0 pulse({{vdd}} 0 0 {edge:.6g} {edge:.6g} {width:.6g} {period:.6g})
Rring_p ring_p p {{1k*rscale}}
Rring_n ring_n n {{1k*rscale}}
Cw_p p 0 {{cwire}}
Cw_n n 0 {{cwire}}"""


def chain_deck(header, netlist, cells, codes, whole_detector=False):
    lines = []
    for phase, code in zip(PHASES, codes):
        lines.append(f"Xbuf_{phase} {phase} {trim_nets(code)} clk_{phase} vdd_out 0 phase_buffer_{phase}")
        lines.append(f"Cload_{phase} clk_{phase} 0 {{{LOAD}*cscale}}")
        lines.append(f"Cw_{phase} {phase} 0 {{cwire}}")
        lines.append(f"Cw_clk_{phase} clk_{phase} 0 {{cwire}}")
        if not whole_detector:
            lines.append(f"Xinput_{phase} clk_{phase} vdd_det 0 quad_detector_0_input_{phase}")
    if whole_detector:
        lines.append("Xdet clk_i clk_q clk_ib clk_qb 0 0 0 0 vdd_det dout vdd_det 0 quad_detector_0")
        lines.append(".ic v(xdet.x_i)={vdd} v(xdet.y_i)=0 v(xdet.x_q)={vdd} v(xdet.y_q)=0")
        lines.append(".ic v(xdet.x_ib)={vdd} v(xdet.y_ib)=0 v(xdet.x_qb)={vdd} v(xdet.y_qb)=0")
    stop = CHAIN_CYCLES / INJECTION + STOP_OFFSET
    vectors = [f"v(clk_{phase})" for phase in PHASES] + [f"v({phase})" for phase in PHASES]
    return preamble("quadrature chain", header, netlist, cells) + f"""
* supplies
Vdd_ring vdd_ring 0 {{vdd}}
Vdd_div vdd_div 0 {{vdd}}
Vdd_out vdd_out 0 {{vdd}}
Vdd_det vdd_det 0 {{vdd}}
Vtrim_high trim_high 0 {{vdd}}
Vtrim_low trim_low 0 0

* injection through the VCO buffer
{injection(INJECTION)}
Xring_buffer p n ckp ckn vdd_ring 0 vco_buffer_0
Cw_ckp ckp 0 {{cwire}}
Cw_ckn ckn 0 {{cwire}}

* divider, phase buffers and their loads
Xdivider ckp ckn i q ib qb vdd_div 0 shil_divider_0
{chr(10).join(lines)}

* start state
* The run starts from this state (uic), because the operating point of the
* divider and buffers needs source stepping at some codes. The divider locks
* within two output cycles of it.
.ic v(i)={{vdd}} v(q)=0 v(ib)=0 v(qb)={{vdd}}
.ic v(clk_i)={{vdd}} v(clk_q)=0 v(clk_ib)=0 v(clk_qb)={{vdd}}
.ic v(xbuf_i.mid)=0 v(xbuf_q.mid)={{vdd}} v(xbuf_ib.mid)={{vdd}} v(xbuf_qb.mid)=0
.ic v(ckp)=0 v(ckn)={{vdd}} v(xring_buffer.a)={{vdd}} v(xring_buffer.b)=0 v(n)={{vdd}}
""" + control(CHAIN_STEP, stop, vectors, uic=True)


def chain_spacings(folder, header, netlist, cells, codes, vdd, whole_detector=False):
    """Mean rising-edge spacings (ps) and duty cycles (%) at the buffer outputs."""
    data = transient(folder, chain_deck(header, netlist, cells, codes, whole_detector))
    t = data["time"]
    start = t[-1] - (MEASURE_CYCLES + 0.9) * PERIOD
    waves = {phase: data[f"clk_{phase}"] for phase in PHASES}
    divided = {phase: data[phase] for phase in PHASES}
    try:
        means, spread = quadrature.mean_spacings(t, waves, vdd / 2, start, MEASURE_CYCLES)
        inner, _ = quadrature.mean_spacings(t, divided, vdd / 2, start, MEASURE_CYCLES)
    except ValueError as error:
        raise RunFailed(f"{folder}: not locked: {error}") from None
    if abs(means.sum() / PERIOD - 1) > 0.005 or np.any(np.abs(inner / QUARTER - 1) > 0.25):
        raise RunFailed(f"{folder}: not locked: spacings {np.round(means * 1e12, 2)} ps")
    if spread > SETTLED_SPREAD:
        raise RunFailed(f"{folder}: spacings still move by {spread * 1e12:.2f} ps over the last cycles")
    window = t >= start
    duty = [100 * measure.duty_cycle(t[window], waves[phase][window], vdd / 2) for phase in PHASES]
    return means * 1e12, np.array(duty), spread * 1e12


# Trim table of the phase buffer

def trim_start(index):
    """Start state of one buffer copy with its input low, because the operating
    point needs source stepping with the detector's input slice on the output."""
    node = f"xinput_{index}"
    return (f".ic v(in_{index})=0 v(xbuf_{index}.mid)={{vdd}} v(out_{index})=0 "
            f"v({node}.ckb_i)={{vdd}} v({node}.ckd_i)=0")


def trim_table(folder, header, netlist, vdd):
    """Rising-edge delay (ps) of nominal buffers at TRIM_CODES, from one deck."""
    cells = folder / "cells.sp"
    folder.mkdir(parents=True, exist_ok=True)
    cells.write_text(quadrature.input_slice(netlist.read_text(), "quad_detector", "i", "detector_input"))
    period = PERIOD
    width = period / 2 - TRIM_EDGE
    lines = []
    vectors = []
    for index, code in enumerate(TRIM_CODES):
        lines += [f"Vin_{index} in_{index} 0 pulse(0 {{vdd}} 100p {TRIM_EDGE:.4g} {TRIM_EDGE:.4g} {width:.4g} {period:.4g})",
                  f"Xbuf_{index} in_{index} {trim_nets(code)} out_{index} vdd_out 0 phase_buffer",
                  f"Cload_{index} out_{index} 0 {{{LOAD}*cscale}}",
                  f"Cw_out_{index} out_{index} 0 {{cwire}}",
                  f"Xinput_{index} out_{index} vdd_det 0 detector_input"]
        vectors += [f"v(in_{index})", f"v(out_{index})"]
    deck = preamble("quadrature trim table", header, netlist, cells) + f"""
Vdd_out vdd_out 0 {{vdd}}
Vdd_det vdd_det 0 {{vdd}}
Vtrim_high trim_high 0 {{vdd}}
Vtrim_low trim_low 0 0
{chr(10).join(lines)}
""" + "\n".join(trim_start(index) for index in range(len(TRIM_CODES))) + "\n" \
        + control(TRIM_STEP, 100e-12 + TRIM_PERIODS * period + STOP_OFFSET, vectors, uic=True)
    data = transient(folder, deck)
    t = data["time"]
    delays = []
    for index, code in enumerate(TRIM_CODES):
        rises_in = measure.crossings(t, data[f"in_{index}"], vdd / 2, "rise")
        rises_out = measure.crossings(t, data[f"out_{index}"], vdd / 2, "rise")
        if rises_in.size < TRIM_PERIODS or rises_out.size < TRIM_PERIODS:
            raise RunFailed(f"{folder}: code {code} has {rises_out.size} output edges")
        last_in = rises_in[-2:]
        last_out = np.array([rises_out[rises_out > edge][0] for edge in last_in])
        delays.append(1e12 * float(np.mean(last_out - last_in)))
    return np.array(delays)


# Detector readings

def detector_deck(header, netlist, cells, presets):
    """The whole detector on exact 100 ps spacings, sel stepped 0 to 3 at chop 0.

    presets are the start voltages of averagers A and B.
    """
    width = PERIOD / 2 - DETECTOR_EDGE
    state_length = DETECTOR_SETTLE + DETECTOR_WINDOW
    lines = []
    for index, phase in enumerate(PHASES):
        delay = DETECTOR_START + index * QUARTER
        lines += [f"Vsrc_{phase} src_{phase} 0 pulse({{vdd}} 0 {delay:.6g} {DETECTOR_EDGE:.4g} {DETECTOR_EDGE:.4g} "
                  f"{width:.6g} {PERIOD:.6g})",
                  f"Nn_{phase} {phase} src_{phase} 0 0 nmos_lvt l=21n nfin=12",
                  f"Np_{phase} {phase} src_{phase} vdd vdd pmos_lvt l=21n nfin=12",
                  f"Cl_{phase} {phase} 0 {{{LOAD}*cscale}}",
                  f"Cw_{phase} {phase} 0 {{cwire}}"]

    # sel steps 0, 1, 2, 3 through inverters, so the sources hold the complement
    def select_source(name, bit):
        points = []
        for state in range(4):
            level = "0" if (state >> bit) & 1 else "{vdd}"
            begin = DETECTOR_FIRST - DETECTOR_SETTLE + state * state_length
            points.append(f"{max(begin, 0) + 1e-12:.6g} {level}" if state else f"0 {level}")
            if state < 3:
                points.append(f"{begin + state_length:.6g} {level}")
        return f"V{name} src_{name} 0 pwl({' '.join(points)})"

    stop = DETECTOR_FIRST + 4 * state_length - DETECTOR_SETTLE + STOP_OFFSET
    vectors = [f"v({phase})" for phase in PHASES] + ["v(xdet.va)", "v(xdet.vb)", "v(vdd)"]
    return preamble("quadrature detector", header, netlist, cells, "gear") + f"""
Vdd vdd 0 {{vdd}}
Vdet vdet 0 {{vdd}}

* phases, exactly 100 ps apart at the sources
{chr(10).join(lines)}

* controls: chop 0, rst released before the first i edge, clk held low
{select_source('sel1', 1)}
{select_source('sel0', 0)}
Vchop src_chop 0 {{vdd}}
Vrst src_rst 0 pwl(0 {{vdd}} 10p {{vdd}} 25p 0 100p 0 115p {{vdd}})
Vclk src_clk 0 {{vdd}}
""" + "\n".join(f"Nn_{name} {name} src_{name} 0 0 nmos_lvt l=21n nfin=2\n"
                f"Np_{name} {name} src_{name} vdd vdd pmos_lvt l=21n nfin=2\n"
                f"Cw_{name} {name} 0 {{cwire}}" for name in ("sel1", "sel0", "chop", "rst", "clk")) + f"""
Xdet i q ib qb sel1 sel0 chop clk rst dout vdet 0 quad_detector_0
Nn_load dout_load dout 0 0 nmos_lvt l=21n nfin=1
Np_load dout_load dout vdd vdd pmos_lvt l=21n nfin=1

* start state: phases low, averagers near their settled value, toggles in reset
.ic v(i)=0 v(q)=0 v(ib)=0 v(qb)=0 v(xdet.ckb_i)={{vdd}} v(xdet.ckb_q)={{vdd}} v(xdet.ckb_ib)={{vdd}} v(xdet.ckb_qb)={{vdd}}
.ic v(xdet.ckd_i)=0 v(xdet.ckd_q)=0 v(xdet.ckd_ib)=0 v(xdet.ckd_qb)=0
.ic v(xdet.a1)={presets[0]:.5f} v(xdet.a2)={presets[0]:.5f} v(xdet.b1)={presets[1]:.5f} v(xdet.b2)={presets[1]:.5f}
.ic v(xdet.x_i)={{vdd}} v(xdet.y_i)=0 v(xdet.x_q)={{vdd}} v(xdet.y_q)=0
.ic v(xdet.x_ib)={{vdd}} v(xdet.y_ib)=0 v(xdet.x_qb)={{vdd}} v(xdet.y_qb)=0
.ic v(xdet.en_q)=0 v(xdet.rst_q)={{vdd}} v(xdet.en_ib)=0 v(xdet.rst_ib)={{vdd}}
.ic v(xdet.en_qb)=0 v(xdet.rst_qb)={{vdd}} v(xdet.run)=0 v(xdet.hold)={{vdd}}
""" + control(DETECTOR_STEP, stop, vectors, uic=True)


def detector_readings(folder, header, netlist, cells, vdd, presets):
    """Averager drive means at sel 0 to 3 (V) and the deck's own spacings (ps)."""
    data = transient(folder, detector_deck(header, netlist, cells, presets))
    t = data["time"]
    state_length = DETECTOR_SETTLE + DETECTOR_WINDOW
    drive_a, drive_b = [], []
    for state in range(4):
        start = DETECTOR_FIRST + state * state_length
        stop = start + DETECTOR_WINDOW
        drive_a.append(quadrature.window_mean(t, data["xdet.va"], start, stop))
        drive_b.append(quadrature.window_mean(t, data["xdet.vb"], start, stop))
    means, _ = quadrature.mean_spacings(t, {phase: data[phase] for phase in PHASES}, vdd / 2,
                                        DETECTOR_FIRST - 0.05e-9, 8)
    truth = means * 1e12
    supply = quadrature.window_mean(t, data["vdd"], DETECTOR_FIRST, t[-1])
    return np.array(drive_a), np.array(drive_b), truth, supply


# Comparator decisions

def comparator_deck(header, netlist, cells, inputs, vdd):
    """Copies of the comparator, each with its averagers preset and one clock edge."""
    lines = ["Vdd vdd 0 {vdd}", "Vcmp vcmp 0 {vdd}",
             f"Vclk src_clk 0 pulse({{vdd}} 0 {CLOCK_EDGE:.4g} 15p 15p 2n 4n)",
             "Nn_clk clk src_clk 0 0 nmos_lvt l=21n nfin=4",
             "Np_clk clk src_clk vdd vdd pmos_lvt l=21n nfin=4",
             "Cw_clk clk 0 {cwire}"]
    ics = []
    vectors = []
    for index, (a, b) in enumerate(inputs):
        lines += [f"Va_{index} va_{index} 0 {a:.6f}",
                  f"Vb_{index} vb_{index} 0 {b:.6f}",
                  f"Xcmp_{index} va_{index} vb_{index} clk dout_{index} vcmp 0 comparator_0",
                  f"Nn_load_{index} load_{index} dout_{index} 0 0 nmos_lvt l=21n nfin=1",
                  f"Np_load_{index} load_{index} dout_{index} vdd vdd pmos_lvt l=21n nfin=1",
                  f"Cw_dout_{index} dout_{index} 0 {{cwire}}"]
        node = f"xcmp_{index}"
        ics.append(f".ic v({node}.a1)={a:.6f} v({node}.a2)={a:.6f} v({node}.b1)={b:.6f} v({node}.b2)={b:.6f}")
        ics.append(f".ic v({node}.op)={{vdd}} v({node}.on)={{vdd}} v({node}.dp)={{vdd}} v({node}.dn)={{vdd}}")
        vectors += [f"v(dout_{index})", f"v({node}.op)", f"v({node}.on)"]
    return preamble("quadrature comparator", header, netlist, cells) + "\n".join(lines + ics) + "\n" \
        + control(COMPARATOR_STEP, CLOCK_EDGE + DECISION_READ + STOP_OFFSET, vectors + ["v(clk)"], uic=True)


def comparator_decisions(folder, header, netlist, cells, inputs, vdd):
    """dout of each copy after the clock edge: 1, 0, or None when unresolved.

    A copy counts as resolved only when one comparator output has fallen
    below the result latch's trip and the other is high, because dout keeps
    its start state until one falls. At ss_125c the fallen side is still near
    0.2 vdd at the read.
    """
    data = transient(folder, comparator_deck(header, netlist, cells, inputs, vdd))
    t = data["time"]
    read = CLOCK_EDGE + DECISION_READ - 20e-12
    result = []
    for index in range(len(inputs)):
        node = f"xcmp_{index}"
        level = float(np.interp(read, t, data[f"dout_{index}"])) / vdd
        low = min(float(np.interp(read, t, data[f"{node}.{side}"])) for side in ("op", "on")) / vdd
        high = max(float(np.interp(read, t, data[f"{node}.{side}"])) for side in ("op", "on")) / vdd
        decided = low < 0.35 and high > 0.9
        result.append(1 if decided and level > 0.9 else 0 if decided and level < 0.1 else None)
    return result


def comparator_search(folder, header, netlist, cells, common, inputs, vdd):
    """a2 - b2 (V) at which dout flips, with the decisions at the given inputs.

    The inputs go into the first run beside the first step of the search,
    because they do not depend on the threshold. Each run's folder is named
    after its first difference, which no other run repeats.
    """
    decided = []

    def decide(differences):
        pairs = [(common + difference / 2, common - difference / 2) for difference in differences]
        extra = [] if decided else list(inputs)
        run = folder / f"at_{1e3 * differences[0]:.1f}mv"
        result = comparator_decisions(run, header, netlist, cells, extra + pairs, vdd)
        decided.extend(result[:len(extra)])
        return result[len(extra):]

    try:
        threshold, step, _, _ = quadrature.threshold_search(decide, -THRESHOLD_SPAN, THRESHOLD_SPAN, THRESHOLD_STEP)
    except ValueError as error:
        raise RunFailed(f"{folder}: comparator threshold: {error}") from None
    return threshold, step, decided


# Skew loop in Icarus

def loop_parameters():
    """Fail unless mqc_logic takes mqc_skew_loop with its default parameters, as the testbench does."""
    text = (ROOT / "rtl" / "mqc_logic.sv").read_text()
    found = re.search(r"\bmqc_skew_loop\b\s*(#\s*\()?", text)
    if not found:
        raise RunFailed("rtl/mqc_logic.sv does not instantiate mqc_skew_loop")
    if found.group(1):
        raise RunFailed("rtl/mqc_logic.sv sets mqc_skew_loop parameters, which the testbench does not copy")


def compile_loop(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "quadrature_tb.vvp"
    sources = [ROOT / "rtl" / "mqc_skew_loop.sv", ROOT / "benches" / "quadrature" / "quadrature_plant.sv",
               ROOT / "benches" / "quadrature" / "quadrature_tb.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "quadrature_tb", *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RunFailed(f"iverilog failed: {done.stderr.strip()[:400]}")
    return image


def plant_file(path, vdd, threshold, untrimmed, delays, states):
    numbers = [vdd, threshold, *untrimmed, *delays]
    for sel in range(4):
        for chop in (0, 1):
            numbers += list(states[(sel, chop)])
    numbers.append(4321.0)
    path.write_text("\n".join(f"{value:.9g}" for value in numbers) + "\n")


def run_loop(folder, image, plant):
    done = subprocess.run(["vvp", "-n", str(image), f"+plant={plant}", f"+cycles={LOOP_CYCLES}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"error|fatal", done.stdout + done.stderr, re.IGNORECASE):
        raise RunFailed(f"{folder}: vvp failed: {(done.stdout + done.stderr).strip()[-300:]}")
    untrimmed = {}
    for match in re.finditer(r"^untrimmed sel (\d) chop (\d) dout (\d)$", done.stdout, re.MULTILINE):
        untrimmed[(int(match.group(1)), int(match.group(2)))] = int(match.group(3))
    values = {}
    for name in ("frozen", "rounds", "trim_i", "trim_q", "trim_ib", "trim_qb"):
        found = re.findall(rf"^{name} = (\d+)$", done.stdout, re.MULTILINE)
        if len(found) != 1:
            raise RunFailed(f"{folder}: vvp printed {len(found)} '{name}' lines")
        values[name] = int(found[0])
    if len(untrimmed) != 8:
        raise RunFailed(f"{folder}: vvp printed {len(untrimmed)} untrimmed decisions, not 8")
    return untrimmed, values


# One seed or case

def seed_cells(folder, netlist, seed, sigma, extra):
    """Write one draw's cells, with the detector's input slices and comparator cut from it."""
    folder.mkdir(parents=True, exist_ok=True)
    text = mismatch.mismatched_cells(netlist.read_text(), copies(), seed, sigma, extra)
    text += "\n" + input_slices(text, "quad_detector_0") + "\n" + comparator_cell(text)
    cells = folder / "cells.sp"
    cells.write_text(text)
    return cells


def nominal_presets(work, header, netlist, vdd):
    """Averager start voltages from the detector without mismatch."""
    cells = seed_cells(work / "nominal", netlist, 0, 0.0, None)
    start = vdd * (1 - QUARTER / PERIOD)
    drive_a, drive_b, _, _ = detector_readings(work / "nominal" / "detector", header, netlist, cells, vdd,
                                               (start, start))
    return float(np.mean(drive_a)), float(np.mean(drive_b))


def run_seed(name, seed, sigma, extra, context):
    work, header, netlist, vdd, table_delays, averager_presets, image = context
    folder = work / name
    cells = seed_cells(folder, netlist, seed, sigma, extra)

    # chain at the middle code
    untrimmed, duty, _ = chain_spacings(folder / "chain_middle", header, netlist, cells, (MIDDLE,) * 4, vdd)

    # detector readings on exact spacings
    drive_a, drive_b, truth, supply = detector_readings(folder / "detector", header, netlist, cells, vdd,
                                                        averager_presets())
    error_a = 400 * (1 - drive_a / supply) - truth
    error_b = np.roll(400 * (1 - drive_b / supply) - np.roll(truth, -1), 1)
    states = quadrature.state_readings(drive_a, drive_b)
    truth_by_path = {}
    for key, (a, b, spacing_a, spacing_b) in states.items():
        truth_by_path[key] = (a + supply / 400 * truth[spacing_a], b + supply / 400 * truth[spacing_b])

    # comparator threshold and decisions at the untrimmed codes
    common = float(np.mean([value for pair in truth_by_path.values() for value in pair])) \
        - supply / 400 * float(np.mean(untrimmed))
    presets = {}
    for key, (origin_a, origin_b) in truth_by_path.items():
        spacing_a, spacing_b = states[key][2], states[key][3]
        presets[key] = (origin_a - supply / 400 * untrimmed[spacing_a], origin_b - supply / 400 * untrimmed[spacing_b])
    keys = sorted(presets)
    threshold, step, decided = comparator_search(folder / "comparator", header, netlist, cells, common,
                                                 [presets[key] for key in keys], vdd)

    # skew loop against the plant
    delays = table_delays()
    plant = folder / "plant.txt"
    plant_states = {key: (states[key][2], states[key][3], *truth_by_path[key]) for key in keys}
    plant_file(plant, supply, threshold, untrimmed, delays, plant_states)
    loop_folder = folder / "loop"
    loop_folder.mkdir(exist_ok=True)
    modelled, values = run_loop(loop_folder, image, plant)
    mismatches = 0
    for key, transistor in zip(keys, decided):
        difference = presets[key][0] - presets[key][1]
        near = abs(difference - threshold) <= step
        if transistor is None and not near:
            raise RunFailed(f"{name}: comparator unresolved at sel {key[0]} chop {key[1]}, "
                            f"{1e3 * (difference - threshold):.2f} mV from the threshold")
        if transistor != modelled[key]:
            mismatches += 1
            if not near:
                raise RunFailed(f"{name}: the plant decides {modelled[key]} and the transistors {transistor} at "
                                f"sel {key[0]} chop {key[1]}, {1e3 * (difference - threshold):.2f} mV from the threshold")

    # chain at the chosen codes
    # Reuse the middle run when every code is the middle one, since the deck is then the same.
    codes = tuple(values[f"trim_{phase}"] for phase in PHASES)
    if codes == (MIDDLE,) * 4:
        trimmed = untrimmed
    else:
        trimmed, _, _ = chain_spacings(folder / "chain_trimmed", header, netlist, cells, codes, vdd)
    result = {
        "name": name, "untrimmed": untrimmed, "trimmed": trimmed, "codes": codes, "frozen": values["frozen"],
        "rounds": values["rounds"], "mismatches": mismatches, "duty": duty, "threshold": threshold,
        "step": step, "error_a": error_a, "error_b": error_b, "supply": supply,
        "predicted": quadrature.trimmed_spacings(untrimmed, delays, codes),
    }
    say(f"quadrature: {name}: untrimmed {format_spacings(untrimmed)}, codes {codes}, "
        f"{'frozen' if values['frozen'] else 'NOT FROZEN'} after {values['rounds']} rounds, "
        f"trimmed {format_spacings(trimmed)}, worst {worst_error(trimmed):.3f} ps "
        f"(the plant's trim table gives {worst_error(result['predicted']):.3f} ps), "
        f"{mismatches} decisions unlike the transistors' within the threshold step")
    return result


def residual(result):
    """Spacing error (ps) that a perfect trim to this detector's null would leave.

    Chopping cancels the difference of the two averager paths but not their
    mean error on each spacing, and the loop removes the error common to all four.
    """
    error = 0.5 * (result["error_a"] + result["error_b"])
    return -(error - error.mean())


def format_spacings(values):
    return "/".join(f"{value:.2f}" for value in values) + " ps"


def worst_error(spacings):
    return measure.spacing_error(np.atleast_2d(spacings))


def main():
    work, header, netlist, vdd, sigma = spice.environment("quadrature", sigma=True)
    started = time.time()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    say(f"quadrature: corner {corner}, vdd {vdd} V, sigma {1e3 * sigma:.1f} mV for one fin, "
        f"{len(SEEDS)} seeds and {len(CASES)} cases, {JOBS} at once")
    loop_parameters()
    image = compile_loop(work / "icarus")

    with ThreadPoolExecutor(JOBS) as pool:
        table_future = pool.submit(trim_table, work / "trim_table", header, netlist, vdd)

        def delays():
            return quadrature.trim_delays(TRIM_CODES, table_future.result())

        presets_future = pool.submit(nominal_presets, work, header, netlist, vdd)
        context = (work, header, netlist, vdd, delays, presets_future.result, image)
        jobs = [(name, seed, sigma, None) for name, seed in SEEDS.items()]
        jobs += [(name, 0, 0.0, extra) for name, extra in CASES.items()]
        futures = [pool.submit(run_seed, *job, context) for job in jobs]
        try:
            results = [future.result() for future in futures]
            table = table_future.result()
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    # trim table
    say("quadrature: trim table, rising-edge delay against code: "
        + ", ".join(f"{code} {delay:.2f}" for code, delay in zip(TRIM_CODES, table)) + " ps")

    # figures
    seeds = [result for result in results if result["name"] in SEEDS]
    cases = {result["name"]: result for result in results if result["name"] in CASES}
    duty = cases["duty_offset"]["duty"]
    common = cases["common_offset"]
    worst = max(results, key=lambda result: worst_error(result["trimmed"]))
    say(f"quadrature: worst after trim: {worst['name']}")
    for name, result in cases.items():
        say(f"quadrature: {name}: untrimmed {worst_error(result['untrimmed']):.3f} ps, "
            f"trimmed {worst_error(result['trimmed']):.3f} ps")
    print(f"seeds = {len(seeds)}")
    print(f"frozen_seeds = {sum(result['frozen'] for result in seeds)}")
    print(f"decision_mismatches = {sum(result['mismatches'] for result in results)}")
    print(f"skew_untrimmed_ps = {max(worst_error(result['untrimmed']) for result in seeds):.3f}")
    print(f"skew_ps = {worst_error(worst['trimmed']):.3f}")
    print(f"duty_offset_pct = {duty[1] - np.mean(np.delete(duty, 1)):.3f}")
    print(f"duty_offset_trimmed_ps = {worst_error(cases['duty_offset']['trimmed']):.3f}")
    print(f"common_offset_comparator_ps = {common['threshold'] * 400 / common['supply']:.3f}")
    print(f"common_offset_averager_ps = {float(np.mean(common['error_a'] - common['error_b'])):.3f}")
    print(f"common_offset_trimmed_ps = {worst_error(common['trimmed']):.3f}")
    residuals = [residual(result) for result in seeds]
    print(f"detector_error_sigma_ps = {float(np.std(np.concatenate(residuals))):.3f}")
    print(f"detector_residual_ps = {float(np.max(np.abs(residuals))):.3f}")
    print(f"trim_step_ps = {float(np.max(-np.diff(table) / np.diff(TRIM_CODES))):.3f}")
    unfrozen = [result["name"] for result in results if not result["frozen"]]
    say(f"quadrature: {time.time() - started:.0f} s of wall time")
    print(f"cpu_seconds = {spice.cpu_seconds():.0f}", flush=True)
    if unfrozen:
        sys.exit(f"quadrature: the skew loop did not freeze for {', '.join(unfrozen)}")


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, spice.SpiceError, mismatch.MismatchError, ValueError, OSError) as error:
        sys.exit(f"quadrature: {error}")
