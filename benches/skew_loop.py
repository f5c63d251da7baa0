#!/usr/bin/env python3
"""Whole skew-loop transient of one mismatch seed"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import quadrature as bench  # noqa: E402
from mqc import spice  # noqa: E402
from mqc.quadrature import PHASES  # noqa: E402

SEED = os.environ.get("SKEW_LOOP_SEED", "s01")
# The whole loop takes 4 to 73 us of reference time at tt_25c (the quadrature
# bench's Icarus runs, 19 cycles a decision), far more than a session can
# simulate on transistors, so the span is a setting and the log says how far
# the run got.
SPAN = float(os.environ.get("SKEW_LOOP_SPAN", "80e-6"))
STEP = 1e-12
REFERENCE = 250e6
RELEASE = 10e-9


def trim_bits(phase):
    return " ".join(f"trim_{phase}{bit}" for bit in range(6, -1, -1))


def logic_deck(cells):
    """Logic in d_cosim, its inputs through bridges and its outputs through inverters."""
    outputs = [f"trim_{phase}_n{bit}" for phase in PHASES for bit in range(6, -1, -1)]
    outputs += ["sel_n1", "sel_n0", "chop_n", "det_rst_n", "frozen_d"]
    drives = [(f"trim_{phase}_n{bit}", f"trim_{phase}{bit}") for phase in PHASES for bit in range(6, -1, -1)]
    drives += [("sel_n1", "sel1"), ("sel_n0", "sel0"), ("chop_n", "chop"), ("det_rst_n", "det_rst")]
    analog = [f"{name}_a" for name in outputs]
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
        "Aout [" + " ".join(f"{name}_d" for name in outputs) + "] [" + " ".join(analog) + "] bridge_out",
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


def deck(header, netlist, cells, vdd):
    lines = []
    for phase in PHASES:
        lines += [f"Xbuf_{phase} {phase} {trim_bits(phase)} clk_{phase} vdd 0 phase_buffer_{phase}",
                  f"Cload_{phase} clk_{phase} 0 {{{bench.LOAD}*cscale}}",
                  f"Cw_{phase} {phase} 0 {{cwire}}",
                  f"Cw_clk_{phase} clk_{phase} 0 {{cwire}}"]
    start = vdd * (1 - bench.QUARTER / bench.PERIOD)
    return bench.preamble("whole skew-loop transient", header, netlist, cells) + f"""
Vdd vdd 0 {{vdd}}

* injection through the VCO buffer
{bench.injection(bench.INJECTION)}
Xring_buffer p n ckp ckn vdd 0 vco_buffer_0
Cw_ckp ckp 0 {{cwire}}
Cw_ckn ckn 0 {{cwire}}

* divider, phase buffers, loads and detector
Xdivider ckp ckn i q ib qb vdd 0 shil_divider_0
{chr(10).join(lines)}
Xdet clk_i clk_q clk_ib clk_qb sel1 sel0 chop ref det_rst dout vdd 0 quad_detector_0
Cw_dout dout 0 {{cwire}}

{logic_deck(cells)}

* start state
* The divider starts in quadrature, the toggles in reset and the averagers
* near their settled value, as in the quadrature bench.
.ic v(i)={{vdd}} v(q)=0 v(ib)=0 v(qb)={{vdd}}
.ic v(xdet.a1)={start:.5f} v(xdet.a2)={start:.5f} v(xdet.b1)={start:.5f} v(xdet.b2)={start:.5f}
.ic v(xdet.x_i)={{vdd}} v(xdet.y_i)=0 v(xdet.x_q)={{vdd}} v(xdet.y_q)=0
.ic v(xdet.x_ib)={{vdd}} v(xdet.y_ib)=0 v(xdet.x_qb)={{vdd}} v(xdet.y_qb)=0
.ic v(xdet.en_q)=0 v(xdet.rst_q)={{vdd}} v(xdet.en_ib)=0 v(xdet.rst_ib)={{vdd}}
.ic v(xdet.en_qb)=0 v(xdet.rst_qb)={{vdd}} v(xdet.run)=0 v(xdet.hold)={{vdd}}

.control
set num_threads=1
save v(frozen_d_a) v(dout)
stop when v(frozen_d_a) > {0.5 * vdd:.4f}
tran {STEP:.4g} {SPAN:.6g} 0 {STEP:.4g} uic
let reached = time[length(time) - 1]
echo "reached $&reached"
.endc
.end
"""


def main():
    work, header, netlist, vdd, sigma = spice.environment("skew_loop", sigma=True)
    if SEED not in bench.SEEDS:
        sys.exit(f"skew_loop: unknown seed {SEED}; the quadrature bench names {', '.join(bench.SEEDS)}")
    started = time.time()
    print(f"skew_loop: seed {SEED}, span {SPAN * 1e6:.2f} us at {STEP * 1e12:.0f} ps steps", flush=True)

    # build the draw and the logic
    folder = work / SEED
    cells = bench.seed_cells(folder, netlist, bench.SEEDS[SEED], sigma, None)
    sources = [ROOT / "rtl" / "mqc_skew_loop.sv", ROOT / "benches" / "skew_loop" / "skew_top.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "skew_top.vvp"), "-s", "skew_top",
                           *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"skew_loop: iverilog failed: {done.stderr.strip()[:400]}")

    # run the loop on transistors
    log, _ = spice.run(folder, deck(header, netlist, cells, vdd), done_mark=None)
    decisions = re.findall(r"^decision at (\d+) ps: (.*)$", log, re.MULTILINE)
    frozen = re.findall(r"^frozen at (\d+) ps: trims (\d+) (\d+) (\d+) (\d+) after (\d+) rounds$", log, re.MULTILINE)
    reached = re.findall(r"^reached\s+(\S+)$", log, re.MULTILINE)
    if len(reached) != 1:
        sys.exit("skew_loop: ngspice did not report the time it reached")
    for when, text in decisions:
        print(f"skew_loop: {int(when) / 1e6:.3f} us: {text}")
    print(f"decisions = {len(decisions)}")
    print(f"reached_us = {float(reached[0]) * 1e6:.4f}")

    # rerun the chain at the frozen codes
    if frozen:
        codes = tuple(int(value) for value in frozen[0][1:5])
        print(f"skew_loop: frozen at {int(frozen[0][0]) / 1e6:.3f} us with codes {codes}")
        spacings, _, _ = bench.chain_spacings(folder / "chain_frozen", header, netlist, cells, codes, vdd)
        print(f"skew_loop: spacings at the frozen codes {' '.join(f'{value:.2f}' for value in spacings)} ps")
        print(f"skew_ps = {max(abs(value - 100) for value in spacings):.3f}")
    else:
        print(f"skew_loop: not frozen within the span; {len(decisions)} decisions read")
    print(f"skew_loop: {time.time() - started:.0f} s of wall time")
    print(f"cpu_seconds = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.RunFailed, spice.SpiceError, ValueError) as error:
        sys.exit(f"skew_loop: {error}")
