"""Oscillator figures from the vco bench sweep."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from mqc import measure  # noqa: E402

# Sweep schedule of benches/vco.sp: a step of vctrl every 14.5 ns from 1 ns, then 0.5 ns
# of settling, bands 0 to 7 of 0.75 ns and bands 8 to 15 of 1.0 ns
LEVELS = (0.2, 0.3, 0.4, 0.5)
FIRST = 1.0e-9
SETTLE_STEP = 0.5e-9
BAND_TIME = (0.75e-9,) * 8 + (1.0e-9,) * 8
BAND_START = tuple(SETTLE_STEP + sum(BAND_TIME[:band]) for band in range(16))
GROUP = SETTLE_STEP + sum(BAND_TIME)
STOP = FIRST + len(LEVELS) * GROUP
SETTLE = 0.2e-9
NODES = ("p1", "n1", "p2", "n2", "p3", "n3")
TARGET = 5e9


def fail(message):
    print(f"vco_post: {message}", file=sys.stderr)
    sys.exit(1)


def check_log(folder):
    """Fail on any ngspice error in the deck's log."""
    log = folder / "run.log"
    if not log.is_file():
        fail(f"{log}: no ngspice log")
    for line in log.read_text(errors="replace").splitlines():
        lower = line.lower()
        if lower.startswith("error") or "aborted" in lower or "timestep too small" in lower:
            fail(f"ngspice reported: {line.strip()}")


def period(t, data, level):
    """Common period of the rising and falling edges of all six ring nodes.

    Each edge series has its own offset and one shared period, fitted by
    least squares, so a window only a little longer than one period still
    gives a result.
    """
    numerator = denominator = 0.0
    edges = 0
    for node in NODES:
        for edge in ("rise", "fall"):
            times = measure.crossings(t, data[node], level, edge)
            edges += times.size
            if times.size < 2:
                continue
            index = np.arange(times.size) - (times.size - 1) / 2
            numerator += np.sum(index * (times - times.mean()))
            denominator += np.sum(index * index)
    if denominator == 0 and edges:
        raise ValueError(f"{edges} edges but no node has two of one kind, so the window is too short for "
                         "this band's period, and the bench cannot read it")
    if denominator == 0:
        raise ValueError("no edge in the window; the ring does not oscillate")
    return numerator / denominator


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_log(folder)
    try:
        data = measure.load_wrdata(folder / "vco_sweep.txt")
    except ValueError as error:
        fail(str(error))
    t = data["time"]
    if t[-1] < STOP - 1e-12:
        fail(f"transient ended at {t[-1] * 1e9:.3f} ns, before {STOP * 1e9:.2f} ns")
    vdd = float(np.median(data["v(vdd_ring)"][t > FIRST]))

    # measure every window
    frequency = np.zeros((16, len(LEVELS)))
    ring_power = np.zeros_like(frequency)
    buffer_power = np.zeros_like(frequency)
    for step, level in enumerate(LEVELS):
        for band in range(16):
            begin = FIRST + step * GROUP + BAND_START[band]
            end = begin + BAND_TIME[band]
            begin += SETTLE
            inside = (t >= begin) & (t <= end)
            code = sum(int(np.median(data[f"v(band{bit})"][inside]) > vdd / 2) << bit for bit in range(4))
            control = float(np.median(data["v(vsrc)"][inside]))
            if code != band or abs(control - level) > 1e-3:
                fail(f"window at {begin * 1e9:.2f} ns holds band {code} at {control:.3f} V, "
                     f"not band {band} at {level} V")
            window = {node: data[node][inside] for node in NODES}

            # the two sides of every stage must swing in anti-phase
            for stage in (1, 2, 3):
                p, n = window[f"p{stage}"], window[f"n{stage}"]
                if np.corrcoef(p, n)[0, 1] > -0.8:
                    fail(f"band {band} at {level} V: p{stage} and n{stage} are not in anti-phase, "
                         "so the ring runs in its common mode")
            try:
                frequency[band, step] = 1 / period(t[inside], window, vdd / 2)
            except ValueError as error:
                fail(f"band {band} at {level} V: {error}")

            # power over whole periods of p1
            edges = measure.crossings(t[inside], window["p1"], vdd / 2, "rise")
            # A slow band can hold a single rising edge, and then the whole window counts. The last
            # window ends where the run does, which rounding can put a hair past the last point.
            first, last = (edges[0], edges[-1]) if edges.size >= 2 else (begin, min(end, t[-1]))
            ring_power[band, step] = measure.supply_power(t, data["i(vring)"], vdd, first, last)
            buffer_power[band, step] = measure.supply_power(t, data["i(vbuf)"], vdd, first, last)

    ghz = frequency / 1e9
    levels = np.array(LEVELS)
    for band in range(16):
        print(f"band {band:2d}: " + "  ".join(f"{f:.3f}" for f in ghz[band]) + " GHz at "
              + " ".join(f"{v:.2f}" for v in levels) + " V", file=sys.stderr)

    # range and overlap
    low = ghz.min(axis=1)
    high = ghz.max(axis=1)
    overlap = []
    for band in range(15):
        shared = min(high[band], high[band + 1]) - max(low[band], low[band + 1])
        narrower = min(high[band] - low[band], high[band + 1] - low[band + 1])
        overlap.append(100 * shared / narrower)
    print(f"f_low_ghz = {ghz.min():.4f}")
    print(f"f_high_ghz = {ghz.max():.4f}")
    print(f"overlap_pct = {min(overlap):.2f}")

    # per band at 0.35 V, midway between the 0.3 V and 0.4 V steps
    middle = (ghz[:, 1] + ghz[:, 2]) / 2
    kvco = (ghz[:, 2] - ghz[:, 1]) / (LEVELS[2] - LEVELS[1])
    for band in range(16):
        print(f"f_band{band}_ghz = {middle[band]:.4f}")
        print(f"kvco_band{band}_ghz_per_v = {kvco[band]:.4f}")

    # tuning range and linearity
    span = (ghz[:, -1] - ghz[:, 0]) / ((ghz[:, -1] + ghz[:, 0]) / 2)
    slopes = np.diff(ghz, axis=1) / np.diff(levels)
    mean_slope = (ghz[:, -1] - ghz[:, 0]) / (levels[-1] - levels[0])
    linearity = np.abs(slopes / mean_slope[:, None] - 1)
    print(f"tune_min_pct = {100 * span.min():.2f}")
    print(f"kvco_linearity_pct = {100 * linearity.max():.2f}")

    # power at the window nearest 5 GHz
    band, step = np.unravel_index(np.argmin(np.abs(frequency - TARGET)), frequency.shape)
    print(f"power_f_ghz = {ghz[band, step]:.4f}")
    print(f"ring_power_mw = {ring_power[band, step] * 1e3:.4f}")
    print(f"buffer_power_mw = {buffer_power[band, step] * 1e3:.4f}")

    # fit for the behavioural model: the band nearest 5 GHz at 0.35 V
    fit = int(np.argmin(np.abs(middle - TARGET / 1e9)))
    lines = [f"fit_band = {fit}", f"fit_f0_ghz = {middle[fit]:.4f}", f"fit_kvco_ghz_per_v = {kvco[fit]:.4f}"]
    print("\n".join(lines))
    (folder / "vco_fit.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
