#!/usr/bin/env python3
"""Loop filter sizing"""

import argparse
import math
import os
import sys
from pathlib import Path

# keep BLAS to one thread: the matrices are tiny and the machine is shared
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

from scipy import optimize  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from mqc import loopmodel  # noqa: E402

SCALES = (0.8, 1.0, 1.2)
MHZ = 1e6


def arguments():
    parser = argparse.ArgumentParser(description="Loop figures at the three passive corners, and an R1/C1 search.")
    parser.add_argument("--icp", type=float, default=80e-6, help="pump current at tt, A")
    parser.add_argument("--kvco", type=float, default=2e9, help="oscillator gain, Hz/V")
    parser.add_argument("--n", type=float, default=20, help="feedback divider ratio")
    parser.add_argument("--r1", type=float, default=10e3, help="zero resistor, ohm")
    parser.add_argument("--c1", type=float, default=16e-12, help="integrating capacitor, F")
    parser.add_argument("--c2", type=float, default=0.4e-12, help="ripple capacitor, F")
    parser.add_argument("--f-ref", type=float, default=250e6, help="reference frequency, Hz")
    parser.add_argument("--sampled", choices=("z", "delay", "continuous"), default="z",
                        help="PFD model: impulse-invariant z-domain, half-period delay, or none")
    parser.add_argument("--gain-spread", type=float, default=0.0,
                        help="fractional spread of Icp*Kvco added as extra corners, e.g. 0.14")
    parser.add_argument("--fixed-icp", action="store_true",
                        help="hold Icp over the passive corners instead of tracking 1/rscale")
    parser.add_argument("--search", action="store_true", help="search R1 and C1 for the target")
    parser.add_argument("--target", type=float, default=20e6, help="centre bandwidth for --search, Hz")
    parser.add_argument("--max-peaking", type=float, default=1.2, help="peaking limit for --search, dB")
    parser.add_argument("--c1-range", type=float, nargs=2, default=(1e-12, 60e-12), metavar=("LOW", "HIGH"),
                        help="C1 search range, F")
    return parser.parse_args()


def corners(params, options):
    """Every corner: passive scale, then Icp*Kvco factor."""
    factors = (1.0,) if options.gain_spread == 0 else (1 - options.gain_spread, 1.0, 1 + options.gain_spread)
    rows = []
    for scale in SCALES:
        for factor in factors:
            values = loopmodel.at_corner(params, scale, scale, icp_tracks_r=not options.fixed_icp)
            values["icp"] *= factor
            rows.append((scale, factor, loopmodel.figures(values, options.sampled)))
    return rows


def print_table(rows):
    print(f"{'rcscale':>8} {'gain':>6} {'crossover':>10} {'margin':>7} {'bandwidth':>10} {'peaking':>8}")
    print(f"{'':>8} {'':>6} {'MHz':>10} {'deg':>7} {'MHz':>10} {'dB':>8}")
    for scale, factor, result in rows:
        print(f"{scale:8.2f} {factor:6.2f} {result['crossover_hz'] / MHZ:10.2f} {result['phase_margin_deg']:7.1f} "
              f"{result['bandwidth_hz'] / MHZ:10.2f} {result['peaking_db']:8.2f}")
    bandwidths = [result["bandwidth_hz"] for _, _, result in rows]
    print(f"bandwidth_min_mhz = {min(bandwidths) / MHZ:.2f}")
    print(f"bandwidth_max_mhz = {max(bandwidths) / MHZ:.2f}")
    print(f"peaking_max_db = {max(result['peaking_db'] for _, _, result in rows):.2f}")


def centre(rows):
    """Geometric centre of the bandwidth spread."""
    bandwidths = [result["bandwidth_hz"] for _, _, result in rows]
    return math.sqrt(min(bandwidths) * max(bandwidths))


def centred_r1(params, options):
    """R1 that puts the centre bandwidth on the target, or None."""
    def offset(r1):
        try:
            return math.log(centre(corners(dict(params, r1=r1), options)) / options.target)
        except ValueError:
            return math.inf

    # scan up in octaves for a bracket, then refine
    low = 100.0
    if offset(low) >= 0:
        return None
    while low < 1e6:
        high = 2 * low
        if offset(high) >= 0:
            return optimize.brentq(offset, low, high, xtol=1.0)
        low = high
    return None


def search(params, options):
    """Smallest C1, with R1 centring the bandwidth, whose worst peaking is
    within the limit. Peaking falls as C1 grows, so C1 is bisected."""
    def trial(c1):
        trial_params = dict(params, c1=c1)
        r1 = centred_r1(trial_params, options)
        if r1 is None:
            print(f"  C1 {c1 * 1e12:7.3f} pF: no R1 reaches the target")
            return None, None
        trial_params["r1"] = r1
        peaking = max(result["peaking_db"] for _, _, result in corners(trial_params, options))
        print(f"  C1 {c1 * 1e12:7.3f} pF, R1 {r1 / 1e3:7.3f} kohm: worst peaking {peaking:.2f} dB")
        return trial_params, peaking

    low, high = options.c1_range
    best, peaking = trial(high)
    if best is None or peaking > options.max_peaking:
        sys.exit(f"no filter in the C1 range meets {options.max_peaking} dB at {options.target / MHZ} MHz")
    candidate, peaking = trial(low)
    if candidate is not None and peaking <= options.max_peaking:
        return candidate
    while high / low > 1.01:
        middle = math.sqrt(low * high)
        candidate, peaking = trial(middle)
        if candidate is not None and peaking <= options.max_peaking:
            high, best = middle, candidate
        else:
            low = middle
    return best


def main():
    options = arguments()
    params = dict(icp=options.icp, kvco=options.kvco, n=options.n, r1=options.r1, c1=options.c1,
                  c2=options.c2, f_ref=options.f_ref)
    try:
        loopmodel.check(params)
    except ValueError as error:
        sys.exit(str(error))

    # figures for the given filter
    print(f"model: {options.sampled}, Icp {options.icp * 1e6:.1f} uA, Kvco {options.kvco / 1e9:.3f} GHz/V, "
          f"N {options.n:g}, R1 {options.r1 / 1e3:.2f} kohm, C1 {options.c1 * 1e12:.2f} pF, "
          f"C2 {options.c2 * 1e12:.3f} pF, f_ref {options.f_ref / MHZ:.1f} MHz")
    print_table(corners(params, options))
    if not options.search:
        return

    # search R1 and C1
    print(f"searching R1 and C1: centre {options.target / MHZ:.1f} MHz, peaking <= {options.max_peaking} dB")
    found = search(params, options)
    print(f"r1_ohm = {found['r1']:.0f}")
    print(f"c1_pf = {found['c1'] * 1e12:.3f}")
    print_table(corners(found, options))


if __name__ == "__main__":
    main()
