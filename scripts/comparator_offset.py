#!/usr/bin/env python3
"""Offset of the quadrature detector's StrongARM comparator over mismatch seeds."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from mqc import mismatch, quadrature, spice  # noqa: E402
import comparator_noise  # noqa: E402

SUBCIRCUIT = ROOT / "spice" / "quad_detector.sp"
PERIOD = 400e-12
SPACING = 100e-12

# Comparator cut, inputs at the averager outputs a2 and b2
PORTS = ("a2", "b2", "clk", "rst", "dout", "vdd", "vss")
INSIDE = ("clkb_c", "kg", "clk_c", "tail", "dp", "dn", "op", "on", "opb", "onb", "hsa", "hs", "hr", "hra", "hsd")
REQUIRED = ("Nn_k1", "Np_k1", "Nn_k2", "Np_k2", "Nn_k3", "Np_k3", "Nn_tail", "Nn_inp", "Nn_inn", "Nn_lp", "Nn_ln",
            "Np_lp", "Np_ln", "Ci_dp", "Ci_dn", "Nn_o", "Np_o")

# One decision a run, read as the quadrature bench reads it
STEP = 1e-12
CLOCK_EDGE = 0.1e-9
DECISION_READ = 0.7e-9
STOP_OFFSET = 7e-12

# The threshold is bisected on a 0.25 mV grid over +-SPAN, every seed in one
# deck a round, after a first round that checks both ends.
SPAN = 40e-3
GRID = 0.25e-3


def comparator_cut(text):
    """The comparator of quad_detector as a subcircuit 'comparator' on PORTS."""
    try:
        return quadrature.node_cut(text, "quad_detector", PORTS, INSIDE, "comparator", REQUIRED)
    except ValueError as error:
        raise SystemExit(f"comparator_offset: {error}") from None


def seed_cells(cut, seeds, sigma):
    """One mismatched copy of the comparator for each seed, named comparator_s<seed>."""
    return "\n".join(mismatch.mismatched_cells(cut, {f"comparator_s{seed}": "comparator"}, seed, sigma)
                     for seed in seeds)


def decisions(folder, header, cells, vdd, runs):
    """dout after one clock edge for each (seed, a2 - b2): 1, 0 or None when unresolved."""
    common = vdd * (1 - SPACING / PERIOD)
    lines = [f"Vsrc src_clk 0 pulse({{vdd}} 0 {CLOCK_EDGE:.4g} 15p 15p 2n 4n)", "Vrst rst 0 0"]
    ics = []
    vectors = []
    for index, (seed, difference) in enumerate(runs):
        lines += [f"Va_{index} a_{index} 0 {common + difference / 2:.7f}",
                  f"Vb_{index} b_{index} 0 {common - difference / 2:.7f}",
                  f"Nn_clk_{index} clk_{index} src_clk 0 0 nmos_lvt l=21n nfin=4",
                  f"Np_clk_{index} clk_{index} src_clk vdd vdd pmos_lvt l=21n nfin=4",
                  f"Cw_clk_{index} clk_{index} 0 {{cwire}}",
                  f"X{index} a_{index} b_{index} clk_{index} rst dout_{index} vdd 0 comparator_s{seed}",
                  f"Nn_load_{index} load_{index} dout_{index} 0 0 nmos_lvt l=21n nfin=1",
                  f"Np_load_{index} load_{index} dout_{index} vdd vdd pmos_lvt l=21n nfin=1",
                  f"Cw_dout_{index} dout_{index} 0 {{cwire}}"]
        ics.append(f".ic v(x{index}.op)={{vdd}} v(x{index}.on)={{vdd}} v(x{index}.dp)={{vdd}} v(x{index}.dn)={{vdd}}")
        vectors += [f"v(dout_{index})", f"v(x{index}.op)", f"v(x{index}.on)"]
    stop = CLOCK_EDGE + DECISION_READ + STOP_OFFSET
    body = f"{header}{cells}\nVdd vdd 0 {{vdd}}\n" + "\n".join(lines + ics) + "\n.options method=trap\n" \
        + f".tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g} uic\n"
    comparator_noise.spiceinit(folder)
    data = spice.transient(folder, body, vectors, title="comparator offset", quiet=True)
    t = data["time"]
    read = CLOCK_EDGE + DECISION_READ - 20e-12
    result = []
    for index in range(len(runs)):
        level = float(np.interp(read, t, data[f"v(dout_{index})"])) / vdd
        sides = [float(np.interp(read, t, data[f"v(x{index}.{side})"])) / vdd for side in ("op", "on")]
        decided = min(sides) < 0.35 and max(sides) > 0.9
        result.append(1 if decided and level > 0.9 else 0 if decided and level < 0.1 else None)
    return result


def thresholds(work, header, cells, vdd, seeds, jobs):
    """a2 - b2 (V) at which each seed's dout flips, by bisection; None when the flip is outside +-SPAN."""
    points = int(round(2 * SPAN / GRID))
    low = {seed: 0 for seed in seeds}
    high = {seed: points for seed in seeds}
    outside = set()
    rounds = 0

    def run_all(runs):
        nonlocal rounds
        rounds += 1
        chunks = [runs[k::jobs] for k in range(jobs) if runs[k::jobs]]
        with ThreadPoolExecutor(jobs) as pool:
            found = list(pool.map(lambda item: decisions(work / f"round{rounds}_{item[0]}", header, cells, vdd,
                                                         [(seed, -SPAN + index * GRID) for seed, index in item[1]]),
                                  enumerate(chunks)))
        decided = {}
        for chunk, answers in zip(chunks, found):
            decided.update(zip(chunk, answers))
        return decided

    # Check that each seed flips inside the span
    ends = run_all([(seed, index) for seed in seeds for index in (0, points)])
    for seed in seeds:
        if ends[(seed, 0)] != 1 or ends[(seed, points)] != 0:
            outside.add(seed)

    # Bisect every seed at once
    while True:
        open_seeds = [seed for seed in seeds if seed not in outside and high[seed] - low[seed] > 1]
        if not open_seeds:
            break
        runs = [(seed, (low[seed] + high[seed]) // 2) for seed in open_seeds]
        answers = run_all(runs)
        for (seed, index), answer in answers.items():
            if answer == 1:
                low[seed] = index
            elif answer == 0:
                high[seed] = index
            else:
                low[seed] = high[seed] = index
    return {seed: None if seed in outside else -SPAN + GRID * (low[seed] + high[seed]) / 2 for seed in seeds}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt_25c,ss_125c,ff_m40c")
    parser.add_argument("--seeds", type=int, default=64)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--netlist", default=str(SUBCIRCUIT))
    parser.add_argument("--out", default="build/dev/comparator_offset")
    args = parser.parse_args()

    cut = comparator_cut(Path(args.netlist).read_text())
    seeds = list(range(args.first_seed, args.first_seed + args.seeds))
    for name in args.corners.split(","):
        header, vdd, _, _ = comparator_noise.corner(name)
        sigma = float(header.split("vt_sigma_one_fin=")[1].split()[0])
        work = Path(args.out).resolve() / name
        print(f"{name}: {len(seeds)} seeds, bisection to {GRID * 1e3:.2f} mV over +-{SPAN * 1e3:.0f} mV", flush=True)
        found = thresholds(work, header, seed_cells(cut, seeds, sigma), vdd, seeds, args.jobs)
        inside = np.array([value for value in found.values() if value is not None])
        outside = [seed for seed, value in found.items() if value is None]
        slope = vdd / PERIOD
        print(f"{name}: thresholds (mV) " + " ".join(f"{1e3 * value:.2f}" for value in inside))
        if outside:
            print(f"{name}: seeds flipping outside +-{SPAN * 1e3:.0f} mV: {', '.join(map(str, outside))}")
        sigma_v = float(np.std(inside, ddof=1))
        print(f"{name}: offset mean {1e3 * float(np.mean(inside)):.2f} mV, sigma {1e3 * sigma_v:.2f} mV "
              f"= {sigma_v / slope * 1e12:.2f} ps at {slope * 1e-9:.2f} mV/ps, worst {1e3 * float(np.max(np.abs(inside))):.2f} mV "
              f"over {inside.size} seeds", flush=True)


if __name__ == "__main__":
    main()
