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
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
CORNERS = ("tt_25c", "ss_125c", "ff_m40c")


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


def step_errors(folder):
    """Phase errors of a behavioural run from its step on, with their times in ns."""
    rows = [row for row in csv.DictReader(open(folder / "loop_step.csv")) if int(row["cycle"]) >= 0]
    return np.array([float(row["time_ns"]) for row in rows]), np.array([float(row["phase_error_ps"]) for row in rows])


def transistor_errors(folder):
    """fb - ref at each reference edge of a transistor run, in ps."""
    waves = measure.load_wrdata(folder / "waves.dat")
    ref_edges = measure.crossings(waves["time"], waves["v(ref)"], 0.35)
    fb_edges = measure.crossings(waves["time"], waves["v(fb)"], 0.35)
    return measure.phase_error(ref_edges, fb_edges) * 1e12


def lock_transient(model_run, loop_run, out):
    """Cold start and a change to N = 16 with the logic, and the step responses of transistors and model."""
    folder = model_run / "cold_start_to_n16"
    cold = measure.load_wrdata(folder / "cold_start.dat")
    # The saved vectors run on to the time limit after the run stops, so cut them at its end.
    end = float((folder / "cold_start_end.txt").read_text().split()[0])
    kept = cold["time"] <= end
    t, vctrl, locked = cold["time"][kept], cold["vctrl"][kept], cold["locked"][kept]
    rises = np.flatnonzero(np.diff((locked > 0.5).astype(int)) == 1) + 1
    if rises.size < 2:
        sys.exit(f"error: the cold start in {model_run} did not lock at N = 20 and again at N = 16")

    model_times, model_step = step_errors(loop_run / "model_step")
    _, model_plain = step_errors(loop_run / "model_no_step")
    transistor = transistor_errors(loop_run / "lock_step") - transistor_errors(loop_run / "lock_no_step")
    cycles = np.arange(transistor.size) * 4.0
    model = (model_step - model_plain)[:cycles.size + 1]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5.2), dpi=100)
    top.plot(t * 1e6, vctrl, linewidth=0.8)
    for index, label in zip(rises[:2], ("locked, N = 20", "locked, N = 16")):
        top.axvline(t[index] * 1e6, color="0.5", linestyle="--", linewidth=0.8)
        top.annotate(label, (t[index] * 1e6, top.get_ylim()[1]), fontsize=7, ha="right", va="top", rotation=90)
    top.set_xlabel("time after reset release (us)")
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Cold start and a write of N = 16, behavioural loop with the logic, {model_run.name}", fontsize=8)
    bottom.plot(model_times[:model.size], model, label="behavioural loop", marker=".")
    bottom.plot(cycles, transistor, label="transistors", marker="o", linestyle="none")
    bottom.set_xlim(-1, cycles[-1] + 1)
    bottom.set_xlabel("time after the reference phase step (ns)")
    bottom.set_ylabel("fb - ref, with less without step (ps)")
    bottom.set_title(f"20 ps reference step, difference of the runs with and without it, {loop_run.name}",
                     fontsize=8)
    bottom.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png")
    print(f"wrote {out / 'lock_transient.png'}")


def bench_figures(run):
    """The 'name = number' figures of one command bench run, from its log."""
    log = run / "command.log"
    if not log.is_file():
        sys.exit(f"error: {log} is missing")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                sys.exit(f"error: {log}: '{line.strip()}' is not a number")
    return figures, log.read_text()


def locking_ranges(divider_runs, out):
    """Measured locked range against the phase-, gain- and mode-limited ranges at each corner."""
    figure, axes = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    axes.axvspan(3.6, 5.5, color="0.88", zorder=0, label="specified 3.6 to 5.5 GHz")
    for row, run in enumerate(divider_runs):
        figures, text = bench_figures(run)
        needed = ("lock_low_ghz", "lock_high_ghz", "pllr_low_ghz", "pllr_high_ghz")
        missing = [name for name in needed if name not in figures]
        if missing:
            sys.exit(f"error: {run / 'command.log'} lacks {', '.join(missing)}")
        low_bound = "the low end is a bound" in text
        first = row == 0
        axes.plot([figures["lock_low_ghz"], figures["lock_high_ghz"]], [row + 0.12] * 2, color="tab:blue",
                  linewidth=5, solid_capstyle="butt", label="transistors, locked" if first else None)
        if low_bound:
            axes.plot(figures["lock_low_ghz"], row + 0.12, marker="<", color="tab:blue", markersize=7)
        axes.plot([figures["pllr_low_ghz"], figures["pllr_high_ghz"]], [row - 0.12] * 2, color="tab:orange",
                  linewidth=5, solid_capstyle="butt", label="PLLR, model" if first else None)
        axes.annotate(f"{figures['lock_high_ghz']:.1f}", (figures["lock_high_ghz"], row + 0.12),
                      xytext=(3, -3), textcoords="offset points", fontsize=7, va="center")
        absent = []
        for name, marker, label in (("gllr_high_ghz", "|", "GLLR top"), ("mllr_high_ghz", "x", "MLLR top")):
            if name in figures:
                axes.plot(figures[name], row - 0.12, marker=marker, color="tab:red", markersize=9, label=label)
            else:
                absent.append(label.split()[0])
        if absent:
            axes.annotate(f"{' and '.join(absent)} do not bind", (figures["pllr_low_ghz"], row - 0.12),
                          xytext=(-4, 0), textcoords="offset points", fontsize=6.5, ha="right", va="center")
    axes.set_xscale("log")
    axes.set_xlim(1.5, 150)
    axes.set_xticks([2, 3.6, 5.5, 10, 20, 50, 100])
    axes.set_xticklabels(["2", "3.6", "5.5", "10", "20", "50", "100"])
    axes.set_yticks(range(len(divider_runs)))
    axes.set_yticklabels([run.name for run in divider_runs])
    axes.set_ylim(len(divider_runs) - 0.5, -0.5)
    axes.set_xlabel("injection frequency (GHz)")
    axes.set_title("Divider locking range, schematic, divider bench (arrow: low end is a bound)", fontsize=8)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=3, frameon=False)
    axes.grid(alpha=0.3, which="both", axis="x")
    figure.tight_layout()
    figure.savefig(out / "locking_ranges.png")
    print(f"wrote {out / 'locking_ranges.png'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vco-run", type=Path, default=ROOT / "build/signoff/magquadclock.sim.vco/spec/vco/tt_25c")
    parser.add_argument("--model-run", type=Path, default=ROOT / "build/signoff/magquadclock.sim.model/spec/model/tt_25c")
    parser.add_argument("--loop-run", type=Path, default=ROOT / "build/signoff/magquadclock.sim.loop/spec/loop/tt_25c")
    parser.add_argument("--divider-runs", type=Path, nargs=3, default=[
        ROOT / f"build/signoff/divider_{corner}/spec/divider/{corner}" for corner in CORNERS])
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--plot", action="append", choices=("tuning", "lock", "ranges"),
                        help="make only these plots (default: all)")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    chosen = arguments.plot or ("tuning", "lock", "ranges")
    if "tuning" in chosen:
        tuning_curves(arguments.vco_run, arguments.out)
    if "lock" in chosen:
        lock_transient(arguments.model_run, arguments.loop_run, arguments.out)
    if "ranges" in chosen:
        locking_ranges(arguments.divider_runs, arguments.out)


if __name__ == "__main__":
    main()
