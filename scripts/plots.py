#!/usr/bin/env python3
"""Datasheet plots from bench runs"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from mqc import measure  # noqa: E402

BAND_LINE = re.compile(r"^band\s+(\d+):\s+([\d.\s]+)GHz at ([\d.\s]+)V$")


def tuning_curves(vco_run, out):
    """Frequency against vctrl for every band, from the vco bench's post log."""
    bands = {}
    for line in (vco_run / "post.log").read_text().splitlines():
        match = BAND_LINE.match(line.strip())
        if match:
            frequencies = [float(word) for word in match[2].split()]
            volts = [float(word) for word in match[3].split()]
            bands[int(match[1])] = (volts, frequencies)
    if len(bands) != 16:
        sys.exit(f"error: {vco_run / 'post.log'} holds {len(bands)} bands, 16 expected")

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band, (volts, frequencies) in sorted(bands.items()):
        axes.plot(volts, frequencies, marker=".", linewidth=1, color=plt.cm.viridis(band / 15))
    axes.axhspan(4.0, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO bands 0 to 15, schematic, {vco_run.name}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "tuning_curves.png")
    print(f"wrote {out / 'tuning_curves.png'}")


def lock_transient(model_run, loop_run, out):
    """Cold start with the logic, and the transistor step against the model."""
    cold = measure.load_wrdata(model_run / "cold_start_n20" / "cold_start.dat")
    t = cold["time"]
    locked = np.flatnonzero(cold["locked"] > 0.5)
    if locked.size == 0:
        sys.exit(f"error: the cold start in {model_run} never locked")
    stop = locked[0] + 1

    rows = list(csv.DictReader(open(loop_run / "model_step" / "loop_step.csv")))
    after = [row for row in rows if int(row["cycle"]) >= 0]
    model_times = np.array([float(row["time_ns"]) for row in after])
    model_errors = np.array([float(row["phase_error_ps"]) for row in after])

    waves = measure.load_wrdata(loop_run / "lock" / "waves.dat")
    tt = waves["time"]
    ref_edges = measure.crossings(tt, waves["v(ref)"], 0.35)
    fb_edges = measure.crossings(tt, waves["v(fb)"], 0.35)
    transistor = measure.phase_error(ref_edges, fb_edges)
    cycles = np.arange(transistor.size) * 4.0

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5.2), dpi=100)
    top.plot(t[:stop] * 1e6, cold["vctrl"][:stop], linewidth=0.8)
    top.axvline(t[locked[0]] * 1e6, color="0.5", linestyle="--", linewidth=0.8)
    top.set_xlabel("time after reset release (us)")
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Cold start with the logic in d_cosim, behavioural loop, {model_run.name}", fontsize=9)
    bottom.plot(model_times[:cycles.size + 1], model_errors[:cycles.size + 1], label="behavioural loop", marker=".")
    bottom.plot(cycles, transistor * 1e12, label="transistors", marker="o", linestyle="none")
    bottom.set_xlim(-1, cycles[-1] + 1)
    bottom.set_xlabel("time after the reference phase step (ns)")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_title(f"Reference phase step, transistor run against the model, {loop_run.name}", fontsize=9)
    bottom.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png")
    print(f"wrote {out / 'lock_transient.png'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vco-run", type=Path, default=ROOT / "build/signoff/magquadclock.sim.vco/spec/vco/tt_25c")
    parser.add_argument("--model-run", type=Path, default=ROOT / "build/signoff/magquadclock.sim.model/spec/model/tt_25c")
    parser.add_argument("--loop-run", type=Path, default=ROOT / "build/signoff/magquadclock.sim.loop/spec/loop/tt_25c")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    tuning_curves(arguments.vco_run, arguments.out)
    lock_transient(arguments.model_run, arguments.loop_run, arguments.out)


if __name__ == "__main__":
    main()
