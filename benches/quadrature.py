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
from scipy import linalg

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from mqc import measure, mismatch, quadrature, spice  # noqa: E402
from mqc.quadrature import PHASES, SLOTS  # noqa: E402
from mqc import trim  # noqa: E402
sys.path.insert(0, str(ROOT / "scripts"))
import comparator_noise  # noqa: E402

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

MIDDLE = trim.MIDDLE
TRIM_CODES = tuple(range(0, trim.TOP, 16)) + (trim.TOP,)
INJECTION = 5e9
PERIOD = 400e-12
QUARTER = 100e-12
LOAD = "10f"
# Runs stop between source edges, because a stop on a breakpoint can end in
# 'timestep too small'.
STOP_OFFSET = 7e-12

# Other ratios at the 250 MHz reference, run at tt_25c only on the first seeds
RATIOS = {16: 4e9, 18: 4.5e9}
RATIO_CORNERS = ("tt_25c",)
RATIO_SEEDS = 4

# Chain run
# The VCO buffer stops ngspice at ff_m40c with 2 ps steps, and 1.5 ps moved
# the spacings there by up to 0.03 ps from those with 1 ps, 1.25 ps by up to
# 0.013 ps (eight runs). At tt_25c 1.5 ps moved those of seed s01 by up to
# 0.013 ps, at three quarters of the time of 1 ps. With doubled wire loads at
# ff_m40c, 1.25 ps made the q and ib edges hop 0.054 ps every other cycle, which
# the settling check stopped on, and 1 ps held them within 0.001 ps.
CHAIN_STEP = 1e-12
CHAIN_STEPS = {"tt_25c": 1.5e-12, "ss_125c": 1.5e-12, "ff_m40c": 1e-12}
# Each run measures its last two output cycles. On every chain run of an
# earlier sign-off at the three corners, those of a run of 8 injection cycles
# came within 0.016 ps of the last three of a run of 10.
CHAIN_CYCLES = 8
MEASURE_CYCLES = 2
SETTLED_SPREAD = 0.05e-12

# Trim table run
# 1 ps steps moved no delay of an earlier table at tt_25c by more than 0.003 ps
# from those with 0.5 ps.
TRIM_STEP = 1e-12
TRIM_EDGE = 30e-12
TRIM_PERIODS = 4

# Detector run
# Edges are timed from the deck's own phase nodes, so 1.5 ps steps serve. The
# sources' edges are 30 ps and the method is gear, and the phase inverters
# start in their first state, because ngspice stopped with 'timestep too
# small' on a phase node at ff_m40c otherwise. With 2 ps it stopped so at
# ff_m40c on 13 of the 16 seeds.
DETECTOR_STEP = 1.5e-12
# KLU factors the five copies' matrix in four fifths of the default solver's
# time, with the same waveforms to 0.1 uV. At ff_m40c with the passives at 1.2
# it stopped one draw's deck on a too-small step that the default solver ran
# through, so a deck that KLU stops runs again without it.
DETECTOR_SOLVER = ".options klu"
DETECTOR_EDGE = 30e-12
DETECTOR_START = 200e-12
DETECTOR_FIRST = 0.65e-9
# The multiplexer's glitch after a sel edge ends about 70 ps after it with
# 0.15 fF wires and about 140 ps after it with 0.3 fF, where it fell inside a
# window 100 ps after the edge and read averager A 13 ps long a select bit.
# The detector is read in the four sel states at chop 0 and in sel 0 at
# chop 1. The input rotator sets the slots and gates by sel alone, and chop
# only swaps the XORs between the averagers, so at chop 1 each averager reads
# the other one's chop-0 spacing plus an offset of its path that no sel
# changes, which the sel 0 chop 1 copy gives. Each state has its own copy of
# the seed's detector with static controls and its averagers preset to the
# nominal detector's reading of that state. A reading is the mean of the
# driver's output, which moves with the averager's distance from its source
# (0.56k of driver against 12.5k of R1), so one copy stepped through the
# states read up to 0.2 ps apart at one spacing without mismatch.
DETECTOR_STATES = ((0, 0), (1, 0), (2, 0), (3, 0), (0, 1))
DETECTOR_WINDOW_PERIODS = 2

# Comparator runs
# The integration capacitors on dp and dn slow the decision, so dout is read
# 0.7 ns after the clock edge, as in the detector bench.
COMPARATOR_STEP = 1e-12
CLOCK_EDGE = 0.1e-9
DECISION_READ = 0.7e-9
# The threshold is bisected on a 0.5 mV grid with one copy a run, because a
# run costs about the same for each copy it holds. The search spans every
# difference that the owner phase's trim reaches in some state, from code 0
# to the top code with the other phases at the middle code.
THRESHOLD_STEP = 0.5e-3

# Skew loop
# The testbench stops once the loop freezes, so this is only a bound.
LOOP_CYCLES = 400000
REFERENCE_PERIOD = 4e-9
PLANT_END = 5432.0

# Decision noise
BOLTZMANN = 1.380649e-23
# Each draw's noise stream is its mismatch seed times eight plus its lane,
# lane 0 at the main ratio and 1, 2 at the others, and three more for the
# second pass of each. The planted cases have no mismatch seed and take
# these numbers, times eight, in its place.
CASE_NOISE_SEEDS = {"duty_offset": 7201, "common_offset": 7202}
SECOND_LANE = 3

# Averager ladders
# Each driver is measured 10 mV from its rail, about the drop that the
# averager's 3 uA gives across it, and weighted by the time it drives at a
# 100 ps spacing (the PMOS for three quarters of the cycle).
DRIVER_DROP = 0.01
PULL_UP_SHARE = 1 - QUARTER / PERIOD
AVERAGERS = {
    "a": {"ladder": ("R1a", "C1a", "R2a", "C2a"), "ports": ("ya", "hold_ad", "run_a", "va"),
          "inside": ("pa", "na"), "devices": ("Np_va1", "Np_va2", "Nn_va2", "Nn_va1")},
    "b": {"ladder": ("R1b", "C1b", "R2b", "C2b"), "ports": ("yb", "hold_bd", "run_b", "vb"),
          "inside": ("pb", "nb"), "devices": ("Np_vb1", "Np_vb2", "Nn_vb2", "Nn_vb1")},
}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

JOBS = int(os.environ.get("QUADRATURE_JOBS", "3"))
PRINT_LOCK = threading.Lock()


class RunFailed(Exception):
    pass


def say(text):
    with PRINT_LOCK:
        print(text, flush=True)


def trim_nets(prefix, code):
    """One buffer's trim lines, each from its own logic-like driver: (driver lines, lines in port order)."""
    return trim.drivers(prefix, code)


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


COMPARATOR_PORTS = ("va", "vb", "clk", "rst", "dout", "vdd", "vss")
COMPARATOR_NODES = ("a1", "a2", "b1", "b2", "clkb_c", "kg", "clk_c", "tail", "dp", "dn", "op", "on",
                    "opb", "onb", "hsa", "hs", "hr", "hra", "hsd")
COMPARATOR_REQUIRED = ("Nn_k3", "Np_k3", "Nn_tail", "Nn_inp", "Nn_inn", "Nn_lp", "Nn_ln", "Np_lp", "Np_ln",
                       "Nn_o", "Np_o", "R1a", "C1a", "R2a", "C2a", "R1b", "C1b", "R2b", "C2b")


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


def chain_deck(header, netlist, cells, codes, whole_detector=False, frequency=INJECTION):
    lines = []
    starts = {}
    for phase, code in zip(PHASES, codes):
        drive, nets = trim_nets(f"trim_{phase}", code)
        starts.update(trim.start_state(f"trim_{phase}", code, f"xbuf_{phase}"))
        lines.append(drive)
        lines.append(f"Xbuf_{phase} {phase} {nets} clk_{phase} vdd_out 0 phase_buffer_{phase}")
        lines.append(f"Cload_{phase} clk_{phase} 0 {{{LOAD}*cscale}}")
        lines.append(f"Cw_{phase} {phase} 0 {{cwire}}")
        lines.append(f"Cw_clk_{phase} clk_{phase} 0 {{cwire}}")
        if not whole_detector:
            lines.append(f"Xinput_{phase} clk_{phase} vdd_det 0 quad_detector_0_input_{phase}")
    if whole_detector:
        lines.append("Xdet clk_i clk_q clk_ib clk_qb 0 0 0 0 vdd_det dout vdd_det 0 quad_detector_0")
        lines.append(".ic v(xdet.x_0)={vdd} v(xdet.y_0)=0 v(xdet.x_1)={vdd} v(xdet.y_1)=0")
        lines.append(".ic v(xdet.x_2)={vdd} v(xdet.y_2)=0")
    stop = CHAIN_CYCLES / frequency + STOP_OFFSET
    vectors = [f"v(clk_{phase})" for phase in PHASES] + [f"v({phase})" for phase in PHASES]
    return preamble("quadrature chain", header, netlist, cells) + f"""
* supplies
Vdd_ring vdd_ring 0 {{vdd}}
Vdd_div vdd_div 0 {{vdd}}
Vdd_out vdd_out 0 {{vdd}}
Vdd_det vdd_det 0 {{vdd}}
{trim.supply()}

* injection through the VCO buffer
{injection(frequency)}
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
{trim.ic_lines(starts)}
""" + control(CHAIN_STEPS.get(os.environ.get("SIGNOFF_CORNER"), CHAIN_STEP), stop, vectors, uic=True)


def chain_spacings(folder, header, netlist, cells, codes, vdd, whole_detector=False, frequency=INJECTION):
    """Mean rising-edge spacings (ps) and duty cycles (%) at the buffer outputs."""
    data = transient(folder, chain_deck(header, netlist, cells, codes, whole_detector, frequency))
    period = 2 / frequency
    t = data["time"]
    start = t[-1] - (MEASURE_CYCLES + 0.9) * period
    waves = {phase: data[f"clk_{phase}"] for phase in PHASES}
    divided = {phase: data[phase] for phase in PHASES}
    try:
        means, spread = quadrature.mean_spacings(t, waves, vdd / 2, start, MEASURE_CYCLES)
        inner, _ = quadrature.mean_spacings(t, divided, vdd / 2, start, MEASURE_CYCLES)
    except ValueError as error:
        raise RunFailed(f"{folder}: not locked: {error}") from None
    if abs(means.sum() / period - 1) > 0.005 or np.any(np.abs(4 * inner / period - 1) > 0.25):
        raise RunFailed(f"{folder}: not locked: spacings {np.round(means * 1e12, 2)} ps")
    if spread > SETTLED_SPREAD:
        raise RunFailed(f"{folder}: spacings still move by {spread * 1e12:.2f} ps over the last cycles")
    window = t >= start
    duty = [100 * measure.duty_cycle(t[window], waves[phase][window], vdd / 2) for phase in PHASES]
    return means * 1e12, np.array(duty), spread * 1e12


# Trim table of the phase buffer

def trim_start(index, code):
    """Start state of one buffer copy with its input low, because the operating
    point needs source stepping with the detector's input slice on the output."""
    node = f"xinput_{index}"
    return (f".ic v(in_{index})=0 v(xbuf_{index}.mid)={{vdd}} v(out_{index})=0 "
            f"v({node}.in_0)=0 v({node}.ckb_0)={{vdd}} v({node}.ckd_0)=0\n"
            + trim.ic_lines(trim.start_state(f"trim_{index}_", code, f"xbuf_{index}")))


def trim_table(folder, header, netlist, vdd, codes=TRIM_CODES, falling=False, step=TRIM_STEP):
    """Rising-edge delay (ps) of nominal buffers at each code, from one deck.

    With falling, the falling-edge delays (ps) follow as a second array.
    """
    cells = folder / "cells.sp"
    folder.mkdir(parents=True, exist_ok=True)
    cells.write_text(quadrature.input_slice(netlist.read_text(), "quad_detector", "i", "detector_input"))
    period = PERIOD
    width = period / 2 - TRIM_EDGE
    lines = []
    vectors = []
    for index, code in enumerate(codes):
        drive, nets = trim_nets(f"trim_{index}_", code)
        lines += [drive,
                  f"Vin_{index} in_{index} 0 pulse(0 {{vdd}} 100p {TRIM_EDGE:.4g} {TRIM_EDGE:.4g} {width:.4g} {period:.4g})",
                  f"Xbuf_{index} in_{index} {nets} out_{index} vdd_out 0 phase_buffer",
                  f"Cload_{index} out_{index} 0 {{{LOAD}*cscale}}",
                  f"Cw_out_{index} out_{index} 0 {{cwire}}",
                  f"Xinput_{index} out_{index} vdd_det 0 detector_input"]
        vectors += [f"v(in_{index})", f"v(out_{index})"]
    deck = preamble("quadrature trim table", header, netlist, cells) + f"""
Vdd_out vdd_out 0 {{vdd}}
Vdd_det vdd_det 0 {{vdd}}
{trim.supply()}
{chr(10).join(lines)}
""" + "\n".join(trim_start(index, code) for index, code in enumerate(codes)) + "\n" \
        + control(step, 100e-12 + TRIM_PERIODS * period + STOP_OFFSET, vectors, uic=True)
    data = transient(folder, deck)
    t = data["time"]
    delays = {"rise": [], "fall": []}
    for index, code in enumerate(codes):
        for edge, found in delays.items():
            edges_in = measure.crossings(t, data[f"in_{index}"], vdd / 2, edge)
            edges_out = measure.crossings(t, data[f"out_{index}"], vdd / 2, edge)
            if edges_in.size < TRIM_PERIODS or edges_out.size < TRIM_PERIODS:
                raise RunFailed(f"{folder}: code {code} has {edges_out.size} output edges ({edge})")
            last_in = edges_in[-2:]
            last_out = np.array([edges_out[edges_out > moment][0] for moment in last_in])
            found.append(1e12 * float(np.mean(last_out - last_in)))
    if falling:
        return np.array(delays["rise"]), np.array(delays["fall"])
    return np.array(delays["rise"])


# Detector readings

# Logic state of the detector at the start of its deck: sel 0, chop 0, clk low,
# averager drivers off and the result latch at dout = 0
DETECTOR_LOGIC = {"sel1b": 1, "sel1d": 0, "sel0b": 1, "sel0d": 0, "chopb": 1, "chopd": 0,
                  "dec0": 1, "dec1": 0, "dec2": 0, "dec3": 0,
                  "rotn0": 0, "rot0": 1, "rotb0": 0, "rotn1": 1, "rot1": 0, "rotb1": 1,
                  "rotn2": 1, "rot2": 0, "rotb2": 1, "rotn3": 1, "rot3": 0, "rotb3": 1,
                  "enba0": 0, "ena0": 1, "enba1": 1, "ena1": 0, "enbb1": 0, "enb1": 1, "enbb0": 1, "enb0": 0,
                  "x0": 0, "x1": 0, "mxa": 1, "mxb": 1, "ya": 0, "yb": 0,
                  "hold_a": 1, "run_a": 0, "hold_ad": 1, "hold_b": 1, "run_b": 0, "hold_bd": 1,
                  "clkb_c": 1, "clk_c": 0, "op": 1, "on": 1, "dp": 1, "dn": 1, "opb": 0, "onb": 0,
                  "hr": 1, "hs": 0, "hsd": 1}


# Logic nodes that follow sel and chop, left to settle from the copy's controls
STATE_LOGIC = {"sel1b", "sel1d", "sel0b", "sel0d", "chopb", "chopd", "dec0", "dec1", "dec2", "dec3",
               "rotn0", "rot0", "rotb0", "rotn1", "rot1", "rotb1", "rotn2", "rot2", "rotb2", "rotn3", "rot3", "rotb3",
               "enba0", "ena0", "enba1", "ena1", "enbb1", "enb1", "enbb0", "enb0"}


def detector_start(cells):
    """.ic lines for the detector copy's logic state and for every node inside a series stack.

    A node that only PMOS sources and drains reach starts at vdd, one that only
    NMOS reach at 0 V, so that no stack node starts a rail away from its
    neighbours, because at ff_m40c a start with them at 0 V stopped ngspice
    with 'timestep too small' 15 ps into the run.
    """
    ports, found = quadrature.elements(Path(cells).read_text(), "quad_detector_0")
    kinds = {}
    for _, nodes, line in found:
        model = line.split("$", 1)[0].split()[5].lower() if line.split()[0][0].lower() in "nm" else ""
        if "mos" in model:
            for node in (nodes[0], nodes[2]):
                kinds.setdefault(node, set()).add("p" if "pmos" in model else "n")
    levels = {node: "{vdd}" if kind == {"p"} else "0" for node, kind in kinds.items()
              if len(kind) == 1 and node not in ports}
    levels.update({node: "{vdd}" if level else "0" for node, level in DETECTOR_LOGIC.items()
                   if node not in STATE_LOGIC})
    entries = [f"v(xdet.{node})={level}" for node, level in sorted(levels.items())]
    return "\n".join(".ic " + " ".join(entries[k:k + 8]) for k in range(0, len(entries), 8)) + "\n"


def detector_first(period):
    """Start of the first window, as many periods after the first source edge at every period.

    At a 500 ps period a fixed 0.65 ns start fell inside the toggles' start
    and read averager A 2 to 3 ps long at sel 0.
    """
    return DETECTOR_START + (DETECTOR_FIRST - DETECTOR_START) * period / PERIOD


def detector_deck(header, netlist, cells, presets, period=PERIOD, states=None):
    """A copy of the detector for each (sel, chop) state on exact quarter-period spacings.

    presets holds each state's start voltages of averagers A and B. states,
    indices into DETECTOR_STATES, narrows the deck to some of them.
    """
    width = period / 2 - DETECTOR_EDGE
    first = detector_first(period)
    stop = first + DETECTOR_WINDOW_PERIODS * period + STOP_OFFSET
    sources = []
    sources.append("Vrst src_rst_v 0 pwl(0 {vdd} 10p {vdd} 25p 0 100p 0 115p {vdd})")
    sources.append("Vhigh src_high_v 0 0")
    sources.append("Vlow src_low_v 0 {vdd}")
    sources += [f"R{name} src_{name}_v src_{name} 1" for name in ("rst", "high", "low")]
    logic = detector_start(cells)
    copies = []
    vectors = ["v(vdd)"]
    for state in range(len(DETECTOR_STATES)) if states is None else states:
        sel, chop = DETECTOR_STATES[state]
        x = f"xdet{state}"
        lines = [f"* state {state}: sel {sel}, chop {chop}"]
        # The phase in slot 0 rises first, so every copy starts its toggles alike.
        for index, phase in enumerate(PHASES):
            node = f"{phase}_{state}"
            delay = DETECTOR_START + (index - sel) % 4 * period / 4
            lines += [f"Vsrc_{node} src_{node}_v 0 pulse({{vdd}} 0 {delay:.6g} {DETECTOR_EDGE:.4g} "
                      f"{DETECTOR_EDGE:.4g} {width:.6g} {period:.6g})",
                      f"Rsrc_{node} src_{node}_v src_{node} 1",
                      f"Nn_{node} {node} src_{node} 0 0 nmos_lvt l=21n nfin=24",
                      f"Np_{node} {node} src_{node} vdd vdd pmos_lvt l=21n nfin=24",
                      f"Cl_{node} {node} 0 {{{LOAD}*cscale}}",
                      f"Cw_{node} {node} 0 {{cwire}}"]
        levels = {"sel1": sel >> 1 & 1, "sel0": sel & 1, "chop": chop}
        controls = [(name, "high" if level else "low") for name, level in levels.items()]
        controls += [("rst", "rst"), ("clk", "low")]
        for name, source in controls:
            lines += [f"Nn_{name}_{state} {name}_{state} src_{source} 0 0 nmos_lvt l=21n nfin=2",
                      f"Np_{name}_{state} {name}_{state} src_{source} vdd vdd pmos_lvt l=21n nfin=2",
                      f"Cw_{name}_{state} {name}_{state} 0 {{cwire}}"]
        lines += [f"X{x[1:]} " + " ".join(f"{phase}_{state}" for phase in PHASES)
                  + f" sel1_{state} sel0_{state} chop_{state} clk_{state} rst_{state} dout_{state} vdet 0 quad_detector_0",
                  f"Nn_load_{state} dout_load_{state} dout_{state} 0 0 nmos_lvt l=21n nfin=1",
                  f"Np_load_{state} dout_load_{state} dout_{state} vdd vdd pmos_lvt l=21n nfin=1"]
        preset_a, preset_b = presets[state]
        lines += [f".ic v(i_{state})=0 v(q_{state})=0 v(ib_{state})=0 v(qb_{state})=0",
                  f".ic v({x}.a1)={preset_a:.5f} v({x}.a2)={preset_a:.5f} v({x}.b1)={preset_b:.5f} v({x}.b2)={preset_b:.5f}",
                  f".ic v({x}.rl_0)=0 v({x}.rlb_0)={{vdd}} v({x}.rstb_0)={{vdd}}"]
        lines += [f".ic v({x}.rl_{slot})={{vdd}} v({x}.rlb_{slot})=0 v({x}.rstb_{slot})=0" for slot in SLOTS[1:]]
        lines += [f".ic v({x}.ckb_{slot})={{vdd}} v({x}.ckc_{slot})=0 v({x}.ckd_{slot})=0 v({x}.cke_{slot})={{vdd}} "
                  f"v({x}.x_{slot})={{vdd}} v({x}.y_{slot})=0 v({x}.ma_{slot})=0 v({x}.mb_{slot})={{vdd}} "
                  f"v({x}.t_{slot})=0 v({x}.tb_{slot})={{vdd}} v({x}.s_{slot})=0" for slot in SLOTS]
        lines += [f".ic v({x}.ckb_3)={{vdd}} v({x}.ckc_3)=0 v({x}.ckd_3)=0",
                  f".ic v({x}.en_1)=0 v({x}.rst_1)={{vdd}} v({x}.en_2)=0 v({x}.rst_2)={{vdd}}",
                  f".ic v({x}.run)=0 v({x}.hold)={{vdd}}"]
        lines.append(logic.replace("v(xdet.", f"v({x}."))
        copies.append("\n".join(lines))
        vectors += [f"v({phase}_{state})" for phase in PHASES] + [f"v({x}.va)", f"v({x}.vb)"]
    return preamble("quadrature detector", header, netlist, cells, "gear") + f"""{DETECTOR_SOLVER}
Vdd vdd 0 {{vdd}}
Vdet vdet 0 {{vdd}}

* controls, and a copy for each state with its own phases
* Every source reaches its inverters' gates through 1 ohm, because at
* ff_m40c with the passives at 1.2 a bare source node stopped ngspice on a
* too-small step at a pulse corner.
* The phases are exactly a quarter period apart at the sources. Every control
* reaches a copy through its own inverter, so a source held low gives a high
* level. rst is released before the first edge, which is slot 0's, so the
* slot 0 toggle starts running and the release chain holds the others in
* reset.
{chr(10).join(sources)}

""" + "\n\n".join(copies) + "\n" + control(DETECTOR_STEP, stop, vectors, uic=True)


def detector_transient(folder, deck):
    """Run a detector deck with KLU, and once more with the default solver if KLU stops on a too-small step."""
    try:
        return transient(folder, deck)
    except spice.SpiceError as error:
        if "Timestep too small" not in str(error):
            raise
    say(f"quadrature: {folder}: KLU stopped on a too-small step, run again with the default solver")
    return transient(folder, deck.replace(DETECTOR_SOLVER + "\n", "", 1))


def detector_readings(folder, header, netlist, cells, vdd, presets, period=PERIOD, states=None):
    """Averager drive means of the states of DETECTOR_STATES (V), and the deck's own spacings (ps)."""
    data = detector_transient(folder, detector_deck(header, netlist, cells, presets, period, states))
    t = data["time"]
    first = detector_first(period)
    states = range(len(DETECTOR_STATES)) if states is None else states
    window = (first, first + DETECTOR_WINDOW_PERIODS * period)
    drive_a = np.array([quadrature.window_mean(t, data[f"xdet{state}.va"], *window) for state in states])
    drive_b = np.array([quadrature.window_mean(t, data[f"xdet{state}.vb"], *window) for state in states])
    spacings = [quadrature.mean_spacings(t, {phase: data[f"{phase}_{state}"] for phase in PHASES}, vdd / 2,
                                         first - 0.05e-9, DETECTOR_WINDOW_PERIODS - 1)[0]
                for state in states]
    truth = np.mean(spacings, axis=0) * 1e12
    supply = quadrature.window_mean(t, data["vdd"], first, t[-1])
    return drive_a, drive_b, truth, supply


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
                  f"Xcmp_{index} va_{index} vb_{index} clk 0 dout_{index} vcmp 0 comparator_0",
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


def threshold_span(untrimmed, delays, states, origins, supply, period_ps=1e12 * PERIOD):
    """The a2 - b2 (V) that the trims can reach, widened to the search grid.

    In each state the owner phase (sel + 1) runs from code 0 to the top code with
    the others at the middle code, around the seed's own untrimmed spacings
    and averager origins. The span covers every state.
    """
    differences = []
    for key, (_, _, spacing_a, spacing_b) in states.items():
        owner = (key[0] + 1) % 4
        for code in (0, len(delays) - 1):
            codes = [MIDDLE] * 4
            codes[owner] = code
            spacings = quadrature.trimmed_spacings(untrimmed, delays, codes)
            origin_a, origin_b = origins[key]
            differences.append(origin_a - origin_b - supply / period_ps * (spacings[spacing_a] - spacings[spacing_b]))
    low = THRESHOLD_STEP * np.floor(min(differences) / THRESHOLD_STEP)
    high = THRESHOLD_STEP * np.ceil(max(differences) / THRESHOLD_STEP)
    return float(low), float(high)


def comparator_search(folder, header, netlist, cells, common, inputs, vdd, span):
    """a2 - b2 (V) at which dout flips, with the decisions at the given inputs.

    The inputs go into the first run beside the first step of the search,
    because they do not depend on the threshold. Each run's folder is named
    after its first difference, which no other run repeats. A flip outside
    the span is a miss: the threshold returned is the span's end that it lies
    beyond, and the last item names the side ("above" or "below", else None).
    """
    decided = []

    def decide(differences):
        pairs = [(common + difference / 2, common - difference / 2) for difference in differences]
        extra = [] if decided else list(inputs)
        run = folder / f"at_{1e3 * differences[0]:.1f}mv"
        result = comparator_decisions(run, header, netlist, cells, extra + pairs, vdd)
        decided.extend(result[:len(extra)])
        return result[len(extra):]

    low, high = span
    try:
        threshold, step, _, _ = quadrature.threshold_search(decide, low, high, THRESHOLD_STEP)
    except quadrature.FlipOutside as outside:
        return (high if outside.side == "above" else low), THRESHOLD_STEP, decided, outside.side
    except ValueError as error:
        raise RunFailed(f"{folder}: comparator threshold: {error}") from None
    return threshold, step, decided, None


# Averager ladders

def header_number(header_text, pattern, what):
    """The number that pattern's one group takes on exactly one line of the corner's header."""
    found = re.findall(pattern, header_text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise RunFailed(f"the header has {len(found)} lines of {what}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise RunFailed(f"the header's {what} is not a number: {found[0]}") from None


def header_parameter(header_text, name):
    """One '.param name=value' of the corner's header."""
    return header_number(header_text, rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", f"'.param {name}=...'")


def scaled_value(token, header_text):
    """An element value written as {number*scale}, at the corner's scale."""
    found = re.fullmatch(r"\{\s*([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg]?)\s*\*\s*(rscale|cscale)\s*\}", token.lower())
    if not found:
        raise RunFailed(f"averager value {token} is not written as {{number*rscale}} or {{number*cscale}}")
    number, suffix, scale = found.groups()
    return float(number) * SUFFIXES.get(suffix, 1.0) * header_parameter(header_text, scale)


def averager_values(netlist_text, header_text):
    """R1, C1, R2 and C2 of averagers A and B from the detector's netlist, at the corner's scales."""
    _, found = quadrature.elements(netlist_text, "quad_detector")
    lines = {element.lower(): line for element, _, line in found}
    values = {}
    for averager, layout in AVERAGERS.items():
        row = []
        for element, scale in zip(layout["ladder"], ("rscale", "cscale", "rscale", "cscale")):
            line = lines.get(element.lower())
            if line is None:
                raise RunFailed(f"quad_detector has no {element}")
            token = line.split("$", 1)[0].split()[3]
            if scale not in token:
                raise RunFailed(f"{element} = {token} does not scale with {scale}")
            row.append(scaled_value(token, header_text))
        values[averager] = tuple(row)
    return values


def driver_resistance(folder, header, cells_text):
    """On resistance (ohms) of each averager driver of one draw, pulling up and pulling down."""
    folder.mkdir(parents=True, exist_ok=True)
    cuts = []
    lines = []
    sides = []
    for averager, layout in AVERAGERS.items():
        try:
            cuts.append(quadrature.node_cut(cells_text, "quad_detector_0", (*layout["ports"], "vdd", "vss"),
                                            layout["inside"], f"driver_{averager}", layout["devices"]))
        except ValueError as error:
            raise RunFailed(f"{folder}: {error}") from None
        for side, data, level in (("up", "low", f"{{vdd-{DRIVER_DROP}}}"), ("down", "high", f"{DRIVER_DROP}")):
            name = f"{averager}_{side}"
            lines += [f"X{name} {data} low high out_{name} vdd 0 driver_{averager}",
                      f"V{name} out_{name} 0 {level}"]
            sides.append(name)
    cells = folder / "drivers.sp"
    cells.write_text("\n".join(cuts))
    echoes = "\n".join(f"let r_{name} = {DRIVER_DROP}/abs(i(v{name}))\n"
                       f"echo \"driver {name} $&r_{name}\" >> values.txt" for name in sides)
    deck = f"""quadrature averager drivers
.include {header}
.include {cells}
Vdd vdd 0 {{vdd}}
Vhigh high 0 {{vdd}}
Vlow low 0 0
{chr(10).join(lines)}
.control
set num_threads=1
op
{echoes}
echo "driver finished" >> values.txt
.endc
.end
"""
    spice.run(folder, deck, outputs=("values.txt",), done_mark=None, quiet=True)
    text = (folder / "values.txt").read_text().splitlines()
    if not text or text[-1].strip() != "driver finished":
        raise RunFailed(f"{folder}/values.txt does not end with 'driver finished'")
    found = {}
    for line in text[:-1]:
        fields = line.split()
        try:
            value = float(fields[2])
        except (IndexError, ValueError):
            raise RunFailed(f"{folder}/values.txt: line does not parse: {line!r}") from None
        if len(fields) != 3 or fields[0] != "driver" or not np.isfinite(value) or value <= 0:
            raise RunFailed(f"{folder}/values.txt: line does not parse: {line!r}")
        found[fields[1]] = value
    if sorted(found) != sorted(sides):
        raise RunFailed(f"{folder}/values.txt holds {sorted(found)}, not {sorted(sides)}")
    return {averager: (found[f"{averager}_up"], found[f"{averager}_down"]) for averager in AVERAGERS}


def ladder_update(drive, r1, c1, r2, c2, period=REFERENCE_PERIOD):
    """Exact update of (v1, v2) over one period of a constant drive u: x' = A x + B u.

    The ladder is the driver's resistance and R1 into C1, then R2 into C2.
    """
    g1 = 1 / (drive + r1)
    g2 = 1 / r2
    system = np.array([[-(g1 + g2) / c1, g2 / c1], [g2 / c2, -g2 / c2]])
    update = linalg.expm(system * period)
    return update, (np.eye(2) - update) @ np.ones(2)


def ladder_poles(drive, r1, c1, r2, c2):
    """Time constants (s) of the ladder, fastest first."""
    g1 = 1 / (drive + r1)
    g2 = 1 / r2
    system = np.array([[-(g1 + g2) / c1, g2 / c1], [g2 / c2, -g2 / c2]])
    return tuple(sorted(-1 / np.linalg.eigvals(system).real))


def averager_ladders(name, folder, header, netlist, cells):
    """Discrete updates of averagers A and B at the corner, with this draw's drivers.

    Each driver's pull-up and pull-down are weighted as the ladder sees them
    through R1, by the share of the cycle in which each one drives. Each
    averager gets (driver ohms, (update, input), slow time constant, C2).
    """
    header_text = Path(header).read_text()
    values = averager_values(Path(netlist).read_text(), header_text)
    drivers = driver_resistance(folder, header, Path(cells).read_text())
    ladders = {}
    for averager, (r1, c1, r2, c2) in values.items():
        up, down = drivers[averager]
        drive = 1 / (PULL_UP_SHARE / (up + r1) + (1 - PULL_UP_SHARE) / (down + r1)) - r1
        ladders[averager] = (drive, ladder_update(drive, r1, c1, r2, c2), ladder_poles(drive, r1, c1, r2, c2)[1], c2)
    fast, slow = ladder_poles(ladders["a"][0], *values["a"])
    say(f"quadrature: {name}: averager drivers {ladders['a'][0] / 1e3:.2f} and {ladders['b'][0] / 1e3:.2f} kohm, "
        f"poles of A {1e9 * fast:.2f} and {1e9 * slow:.2f} ns")
    return ladders


# Decision noise

def header_temperature(header_text):
    """The corner's temperature (C) from the header's .temp line."""
    return header_number(header_text, r"^\.temp\s+(\S+)\s*$", "'.temp'")


def averager_noise(ladders, temperature):
    """kT/C2 of each averager (V rms) and the share of it that one reference cycle keeps.

    ladders holds each averager's (drive, update, slow pole, C2).
    """
    noise = {}
    for averager, (_, _, slow, c2) in ladders.items():
        noise[averager] = (float(np.sqrt(BOLTZMANN * (temperature + 273.15) / c2)),
                           float(np.exp(-REFERENCE_PERIOD / slow)))
    return noise


def comparator_noise_estimate(folder, header, netlist, vdd):
    """Input-referred noise (V rms) of the nominal comparator at this corner, from its integration and .noise."""
    header_text = Path(header).read_text()
    temperature = header_temperature(header_text)
    try:
        figures = comparator_noise.comparator_estimate(folder, f".include {header}\n", vdd, temperature,
                                                       Path(netlist).read_text())
    except ValueError as error:
        raise RunFailed(f"{folder}: comparator noise: {error}") from None
    if not np.isfinite(figures["comparator"]) or figures["comparator"] <= 0:
        raise RunFailed(f"{folder}: comparator noise is {figures['comparator']}")
    say(f"quadrature: comparator integrates for {1e12 * figures['window']:.1f} ps with a gain of "
        f"{figures['gain']:.2f}, input pair {1e3 * figures['pair']:.3f} mV and reset "
        f"{1e3 * figures['reset']:.3f} mV rms")
    return figures["comparator"]


# Skew loop in Icarus

def loop_parameters():
    """Fail unless mqc_logic takes mqc_skew_loop with its default parameters, as the testbench does."""
    text = (ROOT / "rtl" / "mqc_logic.sv").read_text()
    found = re.search(r"\bmqc_skew_loop\b\s*(#\s*\()?", text)
    if not found:
        raise RunFailed("rtl/mqc_logic.sv does not instantiate mqc_skew_loop")
    if found.group(1):
        raise RunFailed("rtl/mqc_logic.sv sets mqc_skew_loop parameters, which the testbench does not copy")


def compile_loop(folder, settle_cycles=None, votes=None):
    """Compile the skew loop against the plant; settle_cycles and votes set another wait and vote, for the tests."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "quadrature_tb.vvp"
    sources = [ROOT / "rtl" / "mqc_skew_loop.sv", ROOT / "benches" / "quadrature" / "quadrature_plant.sv",
               ROOT / "benches" / "quadrature" / "quadrature_tb.sv"]
    tops = ["-s", "quadrature_tb"]
    overrides = {"SETTLE_CYCLES": settle_cycles, "VOTES": votes}
    lines = [f"    defparam quadrature_tb.skew_loop.{name} = {int(value)};\n"
             for name, value in overrides.items() if value is not None]
    if lines:
        override = folder / "loop_override.sv"
        override.write_text("module loop_override;\n" + "".join(lines) + "endmodule\n")
        sources.append(override)
        tops += ["-s", "loop_override"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *tops, *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RunFailed(f"iverilog failed: {done.stderr.strip()[:400]}")
    return image


def plant_file(path, vdd, threshold, untrimmed, delays, states, ladders, noise, period_ps=1e12 * PERIOD):
    """Write one seed's plant.

    ladders holds the (update, input) pair of averagers A and B; noise is
    (seed, {averager: (sigma, kept)}, comparator sigma), in volts.
    """
    numbers = [vdd, period_ps, threshold, *untrimmed, *delays]
    for sel in range(4):
        for chop in (0, 1):
            numbers += list(states[(sel, chop)])
    for averager in ("a", "b"):
        update, drive = ladders[averager]
        numbers += [*np.asarray(update, dtype=float).ravel(), *np.asarray(drive, dtype=float)]
    seed, averagers, comparator = noise
    numbers += [seed, *averagers["a"], *averagers["b"], comparator]
    numbers.append(PLANT_END)
    path.write_text("\n".join(f"{value:.9g}" for value in numbers) + "\n")


def run_loop(folder, image, plant, quiet=False):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+plant={plant}", f"+cycles={LOOP_CYCLES}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"error|fatal", done.stdout + done.stderr, re.IGNORECASE):
        raise RunFailed(f"{folder}: vvp failed: {(done.stdout + done.stderr).strip()[-300:]}")
    untrimmed = {}
    for match in re.finditer(r"^untrimmed sel (\d) chop (\d) dout (\d)$", done.stdout, re.MULTILINE):
        untrimmed[(int(match.group(1)), int(match.group(2)))] = int(match.group(3))
    values = {}
    for name in ("frozen", "rounds", "calibration_cycles", "decisions", "unsettled_decisions",
                 "unsettled_first_decisions", "trim_i", "trim_q", "trim_ib", "trim_qb"):
        found = re.findall(rf"^{name} = (\d+)$", done.stdout, re.MULTILINE)
        if len(found) != 1:
            raise RunFailed(f"{folder}: vvp printed {len(found)} '{name}' lines")
        values[name] = int(found[0])
    if len(untrimmed) != 8:
        raise RunFailed(f"{folder}: vvp printed {len(untrimmed)} untrimmed decisions, not 8")
    if not quiet:
        say(f"quadrature: {folder.parent.name}: skew loop {'frozen' if values['frozen'] else 'NOT FROZEN'} "
            f"after {values['calibration_cycles']} reference cycles, {values['unsettled_decisions']} of "
            f"{values['decisions']} majorities unlike the settled plant's without noise "
            f"({values['unsettled_first_decisions']} first)")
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


def nominal_presets(folder, header, netlist, vdd, period=PERIOD):
    """Each state's averager start voltages, from the detector without mismatch.

    Without mismatch every sel reads alike, so the nominal deck holds the
    two chop states at sel 0 only. It runs twice, the second time from the
    first one's readings, because a reading moves with the averager's
    distance from it.
    """
    cells = seed_cells(folder, netlist, 0, 0.0, None)
    start = vdd * (1 - QUARTER / PERIOD)
    chop_states = [DETECTOR_STATES.index((0, 0)), DETECTOR_STATES.index((0, 1))]
    nominal = {0: (start, start), 1: (start, start)}
    for run in ("first", "second"):
        presets = [nominal[chop] for _, chop in DETECTOR_STATES]
        drive_a, drive_b, _, _ = detector_readings(folder / f"detector_{run}", header, netlist, cells, vdd, presets,
                                                   period, states=chop_states)
        nominal = {chop: (drive_a[chop], drive_b[chop]) for chop in (0, 1)}
    return [nominal[chop] for _, chop in DETECTOR_STATES]


def detector_paths(folder, header, netlist, cells, vdd, presets, untrimmed, period):
    """The detector's readings on exact spacings, as the plant and the comparator runs take them.

    Returns the states, each state's averager origins, the averager errors
    (ps), the supply (V), the comparator inputs at the untrimmed spacings
    and their common level (V).
    """
    period_ps = 1e12 * period
    drive_a, drive_b, truth, supply = detector_readings(folder, header, netlist, cells, vdd, presets, period)
    slope = supply / period_ps
    states = quadrature.state_readings(drive_a, drive_b)
    error_a = np.array([period_ps * (1 - states[(k, 0)][0] / supply) - truth[k] for k in range(4)])
    error_b = np.array([period_ps * (1 - states[((k - 1) % 4, 0)][1] / supply) - truth[k] for k in range(4)])
    residual_ps = quadrature.pair_residual(states, truth, supply, period_ps)
    origins = {}
    for key, (a, b, spacing_a, spacing_b) in states.items():
        origins[key] = (a + slope * truth[spacing_a], b + slope * truth[spacing_b])
    common = float(np.mean([value for pair in origins.values() for value in pair])) - slope * float(np.mean(untrimmed))
    inputs = {}
    for key, (origin_a, origin_b) in origins.items():
        spacing_a, spacing_b = states[key][2], states[key][3]
        inputs[key] = (origin_a - slope * untrimmed[spacing_a], origin_b - slope * untrimmed[spacing_b])
    return states, origins, (error_a, error_b, residual_ps), supply, inputs, common


def trim_loops(folder, image, supply, threshold, untrimmed, delays, states, origins, ladders, noise, period,
               zero_threshold=True):
    """Run the skew loop against the plant, and with zero_threshold again with the comparator's threshold at zero.

    Both runs draw the same noise. Returns the untrimmed decisions and the
    printed values of the first run, and the codes of the second (None
    without it).
    """
    keys = sorted(states)
    plant_states = {key: (states[key][2], states[key][3], *origins[key]) for key in keys}
    updates = {averager: ladder[1] for averager, ladder in ladders.items()}
    plant = folder / "plant.txt"
    plant_file(plant, supply, threshold, untrimmed, delays, plant_states, updates, noise, 1e12 * period)
    modelled, values = run_loop(folder / "loop", image, plant)
    if not zero_threshold:
        return modelled, values, None
    plant_zero = folder / "plant_zero.txt"
    plant_file(plant_zero, supply, 0.0, untrimmed, delays, plant_states, updates, noise, 1e12 * period)
    _, zero = run_loop(folder / "loop_zero", image, plant_zero, quiet=True)
    return modelled, values, tuple(zero[f"trim_{phase}"] for phase in PHASES)


def second_pass(folder, context, supply, threshold, measured, codes, delays, states, origins, ladders, noise,
                period, frequency=INJECTION):
    """Run the skew loop again against the plant centred on the spacings measured at its first codes.

    The plant moves each edge by the nominal buffers' trim table, while a
    draw's own buffers move a few percent differently, so far from the
    middle code the plant's spacings drift from the transistors'. The loop
    itself reads the real spacings in every round, so the plant is measured
    again at the codes the first run chose, and the loop runs once more
    against it. Returns the loop's printed values, its codes and the
    spacings at them.
    """
    base = np.asarray(measured) - quadrature.trimmed_spacings(np.zeros(4), delays, codes)
    (folder / "second").mkdir(parents=True, exist_ok=True)
    _, values, _ = trim_loops(folder / "second", context["image"], supply, threshold, base, delays, states,
                              origins, ladders, noise, period, zero_threshold=False)
    second = tuple(values[f"trim_{phase}"] for phase in PHASES)
    if second == tuple(codes):
        return values, second, np.asarray(measured), base
    spacings, _, _ = chain_spacings(folder / "chain_second", context["header"], context["netlist"], context["cells"],
                                    second, context["vdd"], frequency=frequency)
    return values, second, spacings, base


def run_seed(name, seed, sigma, extra, context):
    work, header, netlist, vdd = context["work"], context["header"], context["netlist"], context["vdd"]
    folder = work / name
    cells = seed_cells(folder, netlist, seed, sigma, extra)

    # chain at the middle code
    untrimmed, duty, _ = chain_spacings(folder / "chain_middle", header, netlist, cells, (MIDDLE,) * 4, vdd)

    # detector readings on exact spacings
    states, origins, (error_a, error_b, residual_ps), supply, inputs, common = detector_paths(
        folder / "detector", header, netlist, cells, vdd, context["presets"](), untrimmed, PERIOD)

    # comparator threshold and decisions at the untrimmed codes
    keys = sorted(inputs)
    delays = context["delays"]()
    span = threshold_span(untrimmed, delays, states, origins, supply)
    threshold, step, decided, miss = comparator_search(folder / "comparator", header, netlist, cells, common,
                                                       [inputs[key] for key in keys], vdd, span)
    if miss:
        say(f"quadrature: {name}: MISS: the comparator flips {miss} {1e3 * threshold:+.1f} mV "
            f"({threshold * 400 / supply:+.2f} ps), beyond all that the trims reach "
            f"({1e3 * span[0]:+.1f} to {1e3 * span[1]:+.1f} mV); the loop runs with the threshold at that bound")

    # skew loop against the plant, with its noise
    ladders = averager_ladders(name, folder / "drivers", header, netlist, cells)
    averagers = averager_noise(ladders, context["temperature"])
    noise_seed = 8 * (CASE_NOISE_SEEDS[name] if extra else seed)
    noise = (noise_seed, averagers, context["comparator_noise"]())
    modelled, values, zero_codes = trim_loops(folder, context["image"], supply, threshold, untrimmed, delays,
                                              states, origins, ladders, noise, PERIOD)
    mismatches = 0
    for key, transistor in zip(keys, decided):
        difference = inputs[key][0] - inputs[key][1]
        near = abs(difference - threshold) <= step
        if transistor is None and not near and not miss:
            raise RunFailed(f"{name}: comparator unresolved at sel {key[0]} chop {key[1]}, "
                            f"{1e3 * (difference - threshold):.2f} mV from the threshold")
        if transistor != modelled[key]:
            mismatches += 1
            if not near and not miss:
                raise RunFailed(f"{name}: the plant decides {modelled[key]} and the transistors {transistor} at "
                                f"sel {key[0]} chop {key[1]}, {1e3 * (difference - threshold):.2f} mV from the threshold")

    # chain at the chosen codes
    # Reuse the middle run when every code is the middle one, since the deck is then the same.
    first_codes = tuple(values[f"trim_{phase}"] for phase in PHASES)
    calibration = values["calibration_cycles"] * REFERENCE_PERIOD
    if first_codes == (MIDDLE,) * 4:
        first = untrimmed
    else:
        first, _, _ = chain_spacings(folder / "chain_trimmed", header, netlist, cells, first_codes, vdd)

    # skew loop against the plant measured again at the chosen codes
    second_noise = (noise[0] + SECOND_LANE, noise[1], noise[2])
    values, codes, trimmed, base = second_pass(folder, dict(context, cells=cells), supply, threshold, first,
                                               first_codes, delays, states, origins, ladders, second_noise, PERIOD)
    result = {
        "name": name, "untrimmed": untrimmed, "trimmed": trimmed, "codes": codes, "frozen": values["frozen"],
        "rounds": values["rounds"], "mismatches": mismatches, "duty": duty, "threshold": threshold,
        "step": step, "miss": miss, "span": span, "error_a": error_a, "error_b": error_b, "residual": residual_ps, "supply": supply,
        "predicted": quadrature.trimmed_spacings(base, delays, codes), "zero_codes": zero_codes,
        "first_codes": first_codes, "first": first, "calibration": calibration,
        "predicted_zero": quadrature.trimmed_spacings(untrimmed, delays, zero_codes), "cells": cells,
        "ladders": ladders, "noise": noise, "averager_noise": averagers,
    }
    say(f"quadrature: {name}: untrimmed {format_spacings(untrimmed)}, codes {first_codes}, "
        f"trimmed {format_spacings(first)}, worst {worst_error(first):.3f} ps; again from the plant at those codes: "
        f"codes {codes}, {'frozen' if values['frozen'] else 'NOT FROZEN'} after {values['rounds']} rounds, "
        f"trimmed {format_spacings(trimmed)}, worst {worst_error(trimmed):.3f} ps "
        f"(the plant's trim table gives {worst_error(result['predicted']):.3f} ps), "
        f"{mismatches} decisions unlike the transistors' within the threshold step, "
        f"codes {zero_codes} with the threshold at zero"
        + (f", a MISS whose threshold lies {miss} {1e3 * threshold:+.1f} mV" if miss else ""))
    return result


def run_ratio(ratio, lane, main, context):
    """Trim one seed at another ratio, with the draw, threshold and drivers of its main run.

    The comparator and the averager drivers see no clock rate, so their main
    run's figures serve. The detector and the chain are run again at the
    ratio's period.
    """
    work, header, netlist, vdd = context["work"], context["header"], context["netlist"], context["vdd"]
    name = f"{main['name']}_n{ratio}"
    folder = work / name
    frequency = RATIOS[ratio]
    period = 2 / frequency
    cells = main["cells"]

    # chain at the middle code
    untrimmed, _, _ = chain_spacings(folder / "chain_middle", header, netlist, cells, (MIDDLE,) * 4, vdd,
                                     frequency=frequency)

    # detector readings on exact spacings
    states, origins, (error_a, error_b, _), supply, _, _ = detector_paths(
        folder / "detector", header, netlist, cells, vdd, context["ratio_presets"][ratio](), untrimmed, period)

    # skew loop against the plant, with the noise of the main run's comparator and averagers
    delays = context["delays"]()
    noise = (main["noise"][0] + lane, main["noise"][1], main["noise"][2])
    _, values, _ = trim_loops(folder, context["image"], supply, main["threshold"], untrimmed, delays, states,
                              origins, main["ladders"], noise, period, zero_threshold=False)

    # chain at the chosen codes
    first_codes = tuple(values[f"trim_{phase}"] for phase in PHASES)
    if first_codes == (MIDDLE,) * 4:
        first = untrimmed
    else:
        first, _, _ = chain_spacings(folder / "chain_trimmed", header, netlist, cells, first_codes, vdd,
                                     frequency=frequency)
    second_noise = (noise[0] + SECOND_LANE, noise[1], noise[2])
    values, codes, trimmed, _ = second_pass(folder, dict(context, cells=cells), supply, main["threshold"], first,
                                            first_codes, delays, states, origins, main["ladders"], second_noise,
                                            period, frequency)
    say(f"quadrature: {name}: {1e12 * period:.1f} ps, untrimmed {format_spacings(untrimmed)}, codes {first_codes}, "
        f"worst {worst_error(first):.3f} ps; again: codes {codes}, "
        f"{'frozen' if values['frozen'] else 'NOT FROZEN'} after {values['rounds']} rounds, "
        f"trimmed {format_spacings(trimmed)}, worst {worst_error(trimmed):.3f} ps")
    return {"name": name, "ratio": ratio, "untrimmed": untrimmed, "trimmed": trimmed, "codes": codes,
            "frozen": values["frozen"]}


def residual(result):
    """Spacing error (ps) that a trim to this detector's nulls would leave, through the loop's solve."""
    return result["residual"]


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
    ratios = RATIOS if corner in RATIO_CORNERS else {}
    ratio_seeds = list(SEEDS)[:RATIO_SEEDS] if ratios else []
    if ratios:
        say(f"quadrature: ratios {', '.join(str(ratio) for ratio in ratios)} also run, on the first "
            f"{len(ratio_seeds)} seeds, with the trim table of the main ratio")
    loop_parameters()
    image = compile_loop(work / "icarus")

    with ThreadPoolExecutor(JOBS) as pool:
        table_future = pool.submit(trim_table, work / "trim_table", header, netlist, vdd)
        noise_future = pool.submit(comparator_noise_estimate, work / "comparator_noise", header, netlist, vdd)

        def delays():
            return quadrature.trim_delays(TRIM_CODES, table_future.result())

        presets_future = pool.submit(nominal_presets, work / "nominal", header, netlist, vdd)
        ratio_presets = {ratio: pool.submit(nominal_presets, work / f"nominal_n{ratio}", header, netlist, vdd,
                                            2 / frequency).result
                         for ratio, frequency in ratios.items()}
        context = {"work": work, "header": header, "netlist": netlist, "vdd": vdd, "delays": delays,
                   "presets": presets_future.result, "image": image, "comparator_noise": noise_future.result,
                   "ratio_presets": ratio_presets,
                   "temperature": header_temperature(Path(header).read_text())}
        jobs = [(name, seed, sigma, None) for name, seed in SEEDS.items()]
        jobs += [(name, 0, 0.0, extra) for name, extra in CASES.items()]
        futures = [pool.submit(run_seed, *job, context) for job in jobs]
        try:
            # Each ratio run waits in this thread for its main run, so no worker idles on it.
            ratio_futures = []
            for name, future in zip(SEEDS, futures):
                if name in ratio_seeds:
                    for lane, ratio in enumerate(ratios, start=1):
                        ratio_futures.append(pool.submit(run_ratio, ratio, lane, future.result(), context))
            results = [future.result() for future in futures]
            ratio_results = [future.result() for future in ratio_futures]
            table = table_future.result()
            comparator_sigma = noise_future.result()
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
    trimmed_errors = np.concatenate([result["trimmed"] - np.sum(result["trimmed"]) / 4 for result in seeds])
    print(f"skew_sigma_ps = {float(np.sqrt(np.mean(trimmed_errors ** 2))):.3f}")
    print(f"skew_3sigma_ps = {3 * float(np.sqrt(np.mean(trimmed_errors ** 2))):.3f}")
    slowest = max(seeds, key=lambda result: result["calibration"])
    say(f"quadrature: longest calibration from reset: {slowest['name']}")
    print(f"calibration_us_max = {1e6 * slowest['calibration']:.1f}")
    misses = [result for result in results if result["miss"]]
    for result in misses:
        say(f"quadrature: {result['name']}: threshold miss, flip {result['miss']} {1e3 * result['threshold']:+.1f} mV, "
            f"{worst_error(result['trimmed']):.3f} ps left after trim")
    print(f"threshold_misses = {len(misses)}")
    offsets = np.array([result["threshold"] for result in seeds if not result["miss"]])
    offsets_ps = np.array([result["threshold"] * 400 / result["supply"] for result in seeds if not result["miss"]])
    say(f"quadrature: comparator offset over the {offsets.size} seeds that flip inside the span")
    print(f"comparator_offset_sigma_mv = {1e3 * float(np.std(offsets, ddof=1)):.3f}")
    print(f"comparator_offset_sigma_ps = {float(np.std(offsets_ps, ddof=1)):.3f}")
    print(f"duty_offset_pct = {duty[1] - np.mean(np.delete(duty, 1)):.3f}")
    print(f"duty_offset_trimmed_ps = {worst_error(cases['duty_offset']['trimmed']):.3f}")
    print(f"common_offset_comparator_ps = {common['threshold'] * 400 / common['supply']:.3f}")
    print(f"common_offset_averager_ps = {float(np.mean(common['error_a'] - common['error_b'])):.3f}")
    print(f"common_offset_trimmed_ps = {worst_error(common['trimmed']):.3f}")
    residuals = [residual(result) for result in seeds]
    print(f"detector_error_sigma_ps = {float(np.std(np.concatenate(residuals))):.3f}")
    print(f"detector_residual_ps = {float(np.max(np.abs(residuals))):.3f}")
    print(f"trim_step_ps = {float(np.max(-np.diff(table) / np.diff(TRIM_CODES))):.3f}")

    # decision noise, in ps of spacing difference a decision at the main ratio
    slope = np.mean([result["supply"] for result in seeds]) / (1e12 * PERIOD)
    averager_sigma = max(float(np.hypot(result["averager_noise"]["a"][0], result["averager_noise"]["b"][0]))
                         for result in results)
    kept = max(max(result["averager_noise"][averager][1] for averager in AVERAGERS) for result in results)
    say(f"quadrature: averager noise {1e3 * averager_sigma:.3f} mV rms on the difference, "
        f"{100 * kept:.1f} % of it kept from one reference cycle to the next; comparator noise "
        f"{1e3 * comparator_sigma:.3f} mV rms, new at every decision")
    print(f"averager_noise_ps = {averager_sigma / slope:.3f}")
    print(f"comparator_noise_ps = {comparator_sigma / slope:.3f}")

    # offset left by the chopped search
    left = [float(np.max(np.abs(result["predicted"] - result["predicted_zero"]))) for result in seeds]
    worst_left = seeds[int(np.argmax(left))]
    say(f"quadrature: comparator offset left: largest at {worst_left['name']}, codes {worst_left['codes']} "
        f"with its threshold and {worst_left['zero_codes']} with zero")
    print(f"comparator_offset_left_ps = {max(left):.3f}")

    # other ratios
    for ratio in ratios:
        found = [result for result in ratio_results if result["ratio"] == ratio]
        errors = np.concatenate([result["trimmed"] - np.sum(result["trimmed"]) / 4 for result in found])
        sigma_ratio = float(np.sqrt(np.mean(errors ** 2)))
        say(f"quadrature: ratio {ratio}: {len(found)} seeds, {sum(result['frozen'] for result in found)} frozen, "
            f"untrimmed {max(worst_error(result['untrimmed']) for result in found):.3f} ps")
        print(f"skew_n{ratio}_ps = {max(worst_error(result['trimmed']) for result in found):.3f}")
        print(f"skew_n{ratio}_3sigma_ps = {3 * sigma_ratio:.3f}")
    unfrozen = [result["name"] for result in results + ratio_results if not result["frozen"]]
    say(f"quadrature: {time.time() - started:.0f} s of wall time")
    print(f"cpu_seconds = {spice.cpu_seconds():.0f}", flush=True)
    if unfrozen:
        sys.exit(f"quadrature: the skew loop did not freeze for {', '.join(unfrozen)}")


if __name__ == "__main__":
    try:
        main()
    except (RunFailed, spice.SpiceError, mismatch.MismatchError, ValueError, OSError) as error:
        sys.exit(f"quadrature: {error}")
