#!/usr/bin/env python3
"""Offset estimate of the quadrature detector's StrongARM comparator."""

import argparse
from pathlib import Path

import numpy as np

CORNERS = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
VT_SIGMA_ONE_FIN = 0.015
PERIOD = 400e-12

# Comparator sizes, as in spice/quad_detector.sp
INPUT_FINS = 16
TAIL_FINS = 4
LATCH_FINS = 4

# The input pair integrates until dp and dn have fallen by about one NMOS
# threshold, when the cross-coupled pair takes over.
LATCH_TURN_ON = 0.25


def table(folder, device, corner):
    """Load one gm/ID table: vgs, id per fin, gm/id."""
    data = np.loadtxt(Path(folder) / f"gmid_{device}_21n_{corner}.csv", delimiter=",", comments="#")
    return data[:, 0], data[:, 1], data[:, 4]


def pair_sigma(fins):
    """Sigma of the threshold difference of a pair, each side `fins` fins."""
    return np.sqrt(2.0) * VT_SIGMA_ONE_FIN / np.sqrt(fins)


def estimate(folder, corner):
    """Return the input-referred offset sigma in volts and its parts."""
    vdd = CORNERS[corner]
    vgs, current, gm_id = table(folder, "nmos_lvt", corner)

    # Tail current at full gate drive, split over the pair
    tail = TAIL_FINS * np.interp(vdd, vgs, current)
    per_fin = tail / 2 / INPUT_FINS
    pair_gm_id = np.interp(per_fin, current, gm_id)

    # Gain of the integration phase, which divides the latch mismatch
    gain = pair_gm_id * LATCH_TURN_ON
    parts = {
        "input pair": pair_sigma(INPUT_FINS),
        "nmos latch": pair_sigma(LATCH_FINS) / gain,
        "pmos latch": pair_sigma(LATCH_FINS) / gain,
    }
    total = np.sqrt(sum(value ** 2 for value in parts.values()))
    return total, parts, tail, pair_gm_id, gain, vdd


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args()

    for corner in CORNERS:
        total, parts, tail, pair_gm_id, gain, vdd = estimate(args.tables, corner)
        slope = vdd / PERIOD
        print(f"{corner}: tail {tail * 1e6:.0f} uA, pair gm/id {pair_gm_id:.1f} /V, integration gain {gain:.1f}")
        for name, value in parts.items():
            print(f"  {name}: {value * 1e3:.2f} mV")
        print(f"  offset sigma {total * 1e3:.2f} mV = {total / slope * 1e12:.2f} ps at {slope * 1e-9:.2f} mV/ps")


if __name__ == "__main__":
    main()
