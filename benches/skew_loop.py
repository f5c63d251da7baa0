#!/usr/bin/env python3
"""Whole skew-loop transient"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import quadrature as bench  # noqa: E402
from mqc import quadrature, spice, trim  # noqa: E402
from mqc.quadrature import PHASES, SLOTS  # noqa: E402

# Draw and source offsets
# SEED is a seed of the quadrature bench or "nominal", the draw without
# mismatch. OFFSETS delays the rising edges of the i, q, ib and qb sources (ps,
# commas between). Without OFFSETS a seed's sources take the spacings that
# its own transistor divider gives at the middle code.
# The nominal draw's q edge comes 1 ps late by default, twice the limit on
# the spacing error, so the loop has codes to find. A seed's comparator offset
# lengthens every search, and the draw without mismatch freezes soonest.
SEED = os.environ.get("SKEW_LOOP_SEED") or "nominal"
OFFSETS = os.environ.get("SKEW_LOOP_OFFSETS") or ("0,1,0,0" if SEED == "nominal" else "")
SPAN = float(os.environ.get("SKEW_LOOP_SPAN") or "25e-6")

# Phase sources
# The VCO buffer and divider are left out, because on transistors they need
# 1 ps steps and took most of the run's CPU. Each phase comes from a pulse
# through its own two-fin inverter, whose edges on the buffer input take
# 11.4 ps rising and 10.2 ps falling (10 to 90 %) at tt_25c, against 10.7 and
# 9.4 ps at the divider's outputs. A pulse straight on the phase node stopped
# the loop run with 'timestep too small' 477 ns in, at the end of a ramp.
EDGE = 30e-12
SOURCE_FINS = 2
FIRST_EDGE = 200e-12

# Loop run
# Gear at 1.5 ps steps, with KLU. Against it, on 50 ns of the nominal draw at
# tt_25c, gear at 2 ps moved a2 - b2 by 0.14 ps of spacing, trap at 2 ps by
# 0.33 ps, and trap at 1.5 ps by 0.08 ps for 10 % more CPU. Gear at 3 ps with
# trtol back at 7 (ngspice lowers it to 1 for the logic) moved it by 0.41 ps.
STEP = 1.5e-12
METHOD = "gear"
REFERENCE = 250e6
RELEASE = 10e-9


def parse_offsets(text):
    values = [float(value) for value in text.split(",")]
    if len(values) != 4:
        raise ValueError(f"SKEW_LOOP_OFFSETS needs four values (i, q, ib, qb), not {text!r}")
    return np.array(values) * 1e-12


def sources(offsets):
    """Ideal quadrature phases at 2.5 GHz, each rising edge delayed by its offset (s)."""
    width = bench.PERIOD / 2 - EDGE
    lines = []
    for index, (phase, offset) in enumerate(zip(PHASES, offsets)):
        delay = FIRST_EDGE + index * bench.QUARTER + offset - EDGE / 2
        lines += [f"Vsrc_{phase} src_{phase} 0 pulse({{vdd}} 0 {delay:.6g} {EDGE:.4g} {EDGE:.4g} {width:.6g} "
                  f"{bench.PERIOD:.6g})",
                  f"Nn_src_{phase} {phase} src_{phase} 0 0 nmos_lvt l=21n nfin={SOURCE_FINS}",
                  f"Np_src_{phase} {phase} src_{phase} vdd vdd pmos_lvt l=21n nfin={SOURCE_FINS}",
                  f"Cw_{phase} {phase} 0 {{cwire}}"]
    return "\n".join(lines)


def buffers(trims):
    """The four phase buffers with their loads and wires, trims giving each one's lines in port order."""
    lines = []
    for phase in PHASES:
        lines += [f"Xbuf_{phase} {phase} {trims[phase]} clk_{phase} vdd 0 phase_buffer_{phase}",
                  f"Cload_{phase} clk_{phase} 0 {{{bench.LOAD}*cscale}}",
                  f"Cw_clk_{phase} clk_{phase} 0 {{cwire}}"]
    return "\n".join(lines)


def buffer_start(code):
    """.ic lines of every buffer and its trim lines at code, with its input low."""
    levels = {}
    for phase in PHASES:
        levels[phase] = "0"
        levels[f"xbuf_{phase}.mid"] = "{vdd}"
        levels[f"clk_{phase}"] = "0"
        for line, level in zip(trim.line_names(f"trim_{phase}"), trim.bits(code)):
            levels[line] = "{vdd}" if level else "0"
        levels.update(trim.buffer_state(code, f"xbuf_{phase}"))
    return trim.ic_lines(levels, per_line=8)


def logic_deck():
    """Logic in d_cosim, its inputs through bridges and its outputs through inverters."""
    trims = [(f"trim_{phase}_n{bit}", f"trim_{phase}{bit}") for phase in PHASES for bit in range(trim.BITS - 1, -1, -1)]
    drives = trims + [("sel_n1", "sel1"), ("sel_n0", "sel0"), ("chop_n", "chop"), ("det_rst_n", "det_rst")]
    outputs = [source for source, _ in drives] + ["finished"]
    lines = [
        "* reference and logic inputs",
        f"Vref_src ref_src 0 pulse({{vdd}} 0 2n 20p 20p {0.5 / REFERENCE - 20e-12:.6g} {1 / REFERENCE:.6g})",
        "Nn_ref ref ref_src 0 0 nmos_lvt l=21n nfin=4",
        "Np_ref ref ref_src vdd vdd pmos_lvt l=21n nfin=4",
        "Cw_ref ref 0 {cwire}",
        f"Vrst rst_src 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 20e-12:.6g} {{vdd}})",
        f"Venable enable_src 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 20e-12:.6g} {{vdd}})",
        "Ain [ref rst_src enable_src dout] [ref_d rst_d enable_d dout_d] bridge_in",
        ".model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        "Alogic [ref_d rst_d enable_d dout_d] [" + " ".join(f"{name}_d" for name in outputs) + "] skew_model",
        '.model skew_model d_cosim simulation="ivlng" sim_args=["skew_top.vvp"] delay=10p',
        "Aout [" + " ".join(f"{name}_d" for name in outputs) + "] [" + " ".join(f"{name}_a" for name in outputs)
        + "] bridge_out",
        ".model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f "
        "t_rise=20p t_fall=20p)",
        "",
        "* inverters in front of the IP's control inputs",
    ]
    for source, target in drives:
        lines += [f"Nn_{target} {target} {source}_a 0 0 nmos_lvt l=21n nfin=4",
                  f"Np_{target} {target} {source}_a vdd vdd pmos_lvt l=21n nfin=4",
                  f"Cw_{target} {target} 0 {{cwire}}"]
    return "\n".join(lines)


def detector_start(cells, vdd):
    """.ic lines of the detector in reset, with its averagers near their settled value."""
    settled = vdd * (1 - bench.QUARTER / bench.PERIOD)
    lines = [f".ic v(xdet.a1)={settled:.5f} v(xdet.a2)={settled:.5f} v(xdet.b1)={settled:.5f} "
             f"v(xdet.b2)={settled:.5f}"]
    for slot in SLOTS:
        lines.append(f".ic v(xdet.rl_{slot})={{vdd}} v(xdet.rlb_{slot})=0 v(xdet.rstb_{slot})=0 "
                     f"v(xdet.ckb_{slot})={{vdd}} v(xdet.ckc_{slot})=0 v(xdet.ckd_{slot})=0 "
                     f"v(xdet.cke_{slot})={{vdd}} v(xdet.x_{slot})={{vdd}} v(xdet.y_{slot})=0")
        lines.append(f".ic v(xdet.ma_{slot})=0 v(xdet.mb_{slot})={{vdd}} v(xdet.t_{slot})=0 "
                     f"v(xdet.tb_{slot})={{vdd}} v(xdet.s_{slot})=0")
    lines.append(".ic v(xdet.ckb_3)={vdd} v(xdet.ckc_3)=0 v(xdet.ckd_3)=0")
    lines.append(".ic v(xdet.en_1)=0 v(xdet.rst_1)={vdd} v(xdet.en_2)=0 v(xdet.rst_2)={vdd}")
    lines.append(".ic v(xdet.run)=0 v(xdet.hold)={vdd}")
    return "\n".join(lines) + "\n" + bench.detector_start(cells)


def loop_deck(header, netlist, cells, vdd, offsets, span):
    """The loop on transistors, stopped two reference cycles after the freeze."""
    trims = {phase: " ".join(trim.line_names(f"trim_{phase}")) for phase in PHASES}
    return bench.preamble("whole skew-loop transient", header, netlist, cells, METHOD) + f""".options klu
Vdd vdd 0 {{vdd}}

* phase sources
{sources(offsets)}

* phase buffers, loads and detector
{buffers(trims)}
Xdet clk_i clk_q clk_ib clk_qb sel1 sel0 chop ref det_rst dout vdd 0 quad_detector_0
Cw_dout dout 0 {{cwire}}

{logic_deck()}

* start state
* The sources start low, the buffers at the reset code, the toggles in reset
* and the averagers near their settled value.
{buffer_start(trim.MIDDLE)}
{detector_start(cells, vdd)}
.control
set num_threads=1
save v(finished_a)
stop when v(finished_a) > {0.5 * vdd:.4f}
tran {STEP:.4g} {span:.6g} 0 {STEP:.4g} uic
let reached = time[length(time) - 1]
echo "reached $&reached"
.endc
.end
"""


def spacing_deck(header, netlist, cells, offsets, codes):
    """Sources and buffers at fixed codes, loaded by the whole detector held in reset, as after the freeze."""
    drives = []
    trims = {}
    for phase, code in zip(PHASES, codes):
        drive, trims[phase] = trim.drivers(f"trim_{phase}", code)
        drives.append(drive)
    levels = {}
    for phase, code in zip(PHASES, codes):
        levels.update(trim.start_state(f"trim_{phase}", code, f"xbuf_{phase}"))
        levels[phase] = "0"
        levels[f"xbuf_{phase}.mid"] = "{vdd}"
        levels[f"clk_{phase}"] = "0"
    stop = bench.CHAIN_CYCLES * bench.PERIOD + FIRST_EDGE + bench.STOP_OFFSET
    vectors = [f"v(clk_{phase})" for phase in PHASES] + [f"v({phase})" for phase in PHASES]
    return bench.preamble("skew-loop spacings", header, netlist, cells) + f"""
Vdd vdd 0 {{vdd}}
{trim.supply()}

* phase sources
{sources(offsets)}

* phase buffers at fixed codes, loads and the detector in reset
{chr(10).join(drives)}
{buffers(trims)}
Xdet clk_i clk_q clk_ib clk_qb 0 0 0 0 vdd dout vdd 0 quad_detector_0
{trim.ic_lines(levels)}
.ic v(xdet.x_0)={{vdd}} v(xdet.y_0)=0 v(xdet.x_1)={{vdd}} v(xdet.y_1)=0
.ic v(xdet.x_2)={{vdd}} v(xdet.y_2)=0
""" + bench.control(bench.CHAIN_STEP, stop, vectors, uic=True)


def spacings(folder, header, netlist, cells, offsets, codes, vdd):
    """Mean rising-edge spacings (ps) at the buffer outputs over the run's last cycles."""
    data = bench.transient(folder, spacing_deck(header, netlist, cells, offsets, codes))
    t = data["time"]
    start = t[-1] - (bench.MEASURE_CYCLES + 0.9) * bench.PERIOD
    means, spread = quadrature.mean_spacings(t, {phase: data[f"clk_{phase}"] for phase in PHASES}, vdd / 2, start,
                                             bench.MEASURE_CYCLES)
    if spread > bench.SETTLED_SPREAD:
        raise bench.RunFailed(f"{folder}: spacings still move by {spread * 1e12:.2f} ps over the last cycles")
    return means * 1e12


def divider_offsets(folder, header, netlist, cells, vdd):
    """Source offsets (s) that repeat the spacings of the draw's own divider at the middle code."""
    data = bench.transient(folder, bench.chain_deck(header, netlist, cells, (trim.MIDDLE,) * 4))
    t = data["time"]
    start = t[-1] - (bench.MEASURE_CYCLES + 0.9) * bench.PERIOD
    means, _ = quadrature.mean_spacings(t, {phase: data[phase] for phase in PHASES}, vdd / 2, start,
                                        bench.MEASURE_CYCLES)
    return np.concatenate([[0.0], np.cumsum(means[:3] - bench.QUARTER)])


def compile_logic(folder):
    sources = [ROOT / "rtl" / "mqc_skew_loop.sv", ROOT / "benches" / "skew_loop" / "skew_top.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "skew_top.vvp"), "-s", "skew_top",
                           *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0:
        raise bench.RunFailed(f"iverilog failed: {done.stderr.strip()[:400]}")


def format_spacings(values):
    return "/".join(f"{value:.3f}" for value in values) + " ps"


def main():
    work, header, netlist, vdd, sigma = spice.environment("skew_loop", sigma=True)
    started = time.time()
    if SEED != "nominal" and SEED not in bench.SEEDS:
        sys.exit(f"skew_loop: unknown seed {SEED}; the quadrature bench names {', '.join(bench.SEEDS)}, "
                 "and nominal is the draw without mismatch")
    print(f"skew_loop: draw {SEED}, span {SPAN * 1e6:.3f} us, {METHOD} at {STEP * 1e12:.2f} ps steps", flush=True)

    # build the draw and the logic
    folder = work / SEED
    if SEED == "nominal":
        cells = bench.seed_cells(folder, netlist, 0, 0.0, None)
    else:
        cells = bench.seed_cells(folder, netlist, bench.SEEDS[SEED], sigma, None)
    compile_logic(folder)

    # set the sources' offsets
    if OFFSETS:
        offsets = parse_offsets(OFFSETS)
        print(f"skew_loop: source edges offset by {', '.join(f'{value * 1e12:+.3f}' for value in offsets)} ps "
              "(i, q, ib, qb), as set")
    else:
        offsets = divider_offsets(folder / "divider", header, netlist, cells, vdd)
        print(f"skew_loop: source edges offset by {', '.join(f'{value * 1e12:+.3f}' for value in offsets)} ps "
              "(i, q, ib, qb), from the draw's divider at the middle code")
    untrimmed = spacings(folder / "spacings_middle", header, netlist, cells, offsets, (trim.MIDDLE,) * 4, vdd)
    print(f"skew_loop: spacings at the middle code {format_spacings(untrimmed)}", flush=True)
    print(f"skew_untrimmed_ps = {np.max(np.abs(untrimmed - 100)):.3f}")

    # run the loop on transistors
    print(f"skew_loop: running the loop, whose decisions go to {folder / 'run.log'} as it takes them", flush=True)
    log, _ = spice.run(folder, loop_deck(header, netlist, cells, vdd, offsets, SPAN), done_mark=None)
    decisions = re.findall(r"^decision at (\d+) ps: (.*)$", log, re.MULTILINE)
    rounds = re.findall(r"^round (\d+) ended at (\d+) ps: trims (.*)$", log, re.MULTILINE)
    frozen = re.findall(r"^frozen at (\d+) ps: trims (\d+) (\d+) (\d+) (\d+) after (\d+) rounds$", log, re.MULTILINE)
    reached = re.findall(r"^reached\s+(\S+)$", log, re.MULTILINE)
    if len(reached) != 1:
        raise bench.RunFailed("ngspice did not report the time it reached")
    for when, text in decisions:
        print(f"skew_loop: decision at {int(when) / 1e6:.4f} us: {text}")
    for number, when, codes in rounds:
        print(f"skew_loop: round {number} ended at {int(when) / 1e6:.4f} us with trims {codes}")
    print(f"decisions = {len(decisions)}")
    print(f"rounds = {rounds[-1][0] if rounds else 0}")
    print(f"reached_us = {float(reached[0]) * 1e6:.4f}")

    # rerun the spacings at the frozen codes
    if frozen:
        codes = tuple(int(value) for value in frozen[0][1:5])
        print(f"skew_loop: frozen at {int(frozen[0][0]) / 1e6:.4f} us after {frozen[0][5]} rounds with codes "
              f"{' '.join(map(str, codes))}")
        trimmed = spacings(folder / "spacings_frozen", header, netlist, cells, offsets, codes, vdd)
        print(f"skew_loop: spacings at the frozen codes {format_spacings(trimmed)}")
        for phase, code in zip(PHASES, codes):
            print(f"frozen_trim_{phase} = {code}")
        print(f"skew_ps = {np.max(np.abs(trimmed - 100)):.3f}")
    print(f"skew_loop: {time.time() - started:.0f} s of wall time")
    print(f"cpu_seconds = {spice.cpu_seconds():.0f}", flush=True)
    if not frozen:
        sys.exit(f"skew_loop: NOT FROZEN: the loop did not freeze within the span of {SPAN * 1e6:.2f} us; "
                 f"it reached {float(reached[0]) * 1e6:.4f} us after {len(decisions)} decisions")


if __name__ == "__main__":
    try:
        main()
    except (bench.RunFailed, spice.SpiceError, ValueError) as error:
        sys.exit(f"skew_loop: {error}")
