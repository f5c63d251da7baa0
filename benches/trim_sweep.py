#!/usr/bin/env python3
"""Phase-buffer trim at every code"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import quadrature as bench  # noqa: E402
from mqc import spice, trim  # noqa: E402

CODES = trim.TOP + 1
MIDDLE = trim.MIDDLE
JOBS = int(os.environ.get("TRIM_SWEEP_JOBS", "3"))
# Half the quadrature bench's step, because the sweep reads steps of about 0.1 ps.
STEP = 0.5e-12


def duty_cycle(rise, fall):
    """Output duty cycle (%) from the edge delays (ps), the input being high for half the period."""
    return 50 + 100 * (fall - rise) / (bench.PERIOD * 1e12)


def main():
    work, header, netlist, vdd = spice.environment("trim_sweep")
    print(f"trim_sweep: corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V, {CODES} codes "
          f"in {JOBS} decks", flush=True)

    # run every code, a share of them in each deck
    shares = [list(range(start, CODES, JOBS)) for start in range(JOBS)]

    def run(index):
        rise, fall = bench.trim_table(work / f"codes_{index}", header, netlist, vdd, codes=shares[index], falling=True,
                                      step=STEP)
        print(f"trim_sweep: deck {index} done, {len(shares[index])} codes", flush=True)
        return rise, fall

    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(run, range(JOBS)))
    rise = np.empty(CODES)
    fall = np.empty(CODES)
    for share, (share_rise, share_fall) in zip(shares, results):
        rise[share] = share_rise
        fall[share] = share_fall
    duty = duty_cycle(rise, fall)

    # write the table
    with open(work / "trim_sweep.csv", "w") as table:
        table.write("code,rise_ps,fall_ps,duty_pct\n")
        for code in range(CODES):
            table.write(f"{code},{rise[code]:.4f},{fall[code]:.4f},{duty[code]:.3f}\n")

    # print the figures
    steps = -np.diff(rise)
    largest = int(np.argmax(steps)) + 1
    smallest = int(np.argmin(steps)) + 1
    print(f"trim_sweep: largest step {steps.max():.3f} ps into code {largest}, smallest {steps.min():.3f} ps "
          f"into code {smallest}; steps into 8, 16, 32, 64 and 128: "
          + ", ".join(f"{steps[code - 1]:.3f}" for code in (8, 16, 32, 64, 128)) + " ps")
    print(f"trim_step_max_ps = {steps.max():.4f}")
    print(f"trim_step_min_ps = {steps.min():.4f}")
    print(f"trim_range_ps = {rise[0] - rise[-1]:.3f}")
    print(f"trim_below_middle_ps = {rise[0] - rise[MIDDLE]:.3f}")
    print(f"trim_above_middle_ps = {rise[MIDDLE] - rise[-1]:.3f}")
    print(f"trim_fall_range_ps = {fall[0] - fall[-1]:.3f}")
    print(f"duty_middle_pct = {duty[MIDDLE]:.3f}")
    print(f"duty_low_pct = {duty.min():.3f}")
    print(f"duty_high_pct = {duty.max():.3f}")
    print(f"duty_shift_pct = {duty[-1] - duty[0]:.3f}")
    print(f"cpu_seconds = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.RunFailed, spice.SpiceError, ValueError, OSError) as error:
        sys.exit(f"trim_sweep: {error}")
