#!/usr/bin/env python3
"""Behavioural loop run"""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mqc import loopmodel, spice  # noqa: E402
from mqc.compare import step_error_pct  # noqa: E402
from mqc.measure import crossings, load_wrdata, phase_error, worst  # noqa: E402

DECK = ROOT / "model" / "loop.sp"
OSDI = ROOT / "build" / "model" / "vco.osdi"
SETTLE_BAND = 10e-12
LOCK_CYCLES = 5


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--f0-ghz", type=float, default=5.0,
                        help="oscillator frequency at v0")
    parser.add_argument("--kvco-ghz-per-v", type=float, default=2.0)
    parser.add_argument("--v0", type=float, default=0.35,
                        help="control voltage at which the oscillator runs at f0")
    parser.add_argument("--icp-ua", type=float, default=80.0,
                        help="mean of the up and down currents")
    parser.add_argument("--mismatch-pct", type=float, default=0.0,
                        help="up less down current, in percent of their mean")
    parser.add_argument("--offset-ps", type=float, default=0.0,
                        help="static phase offset of PFD and pump, feedback minus reference")
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--fref-mhz", type=float, default=250.0)
    parser.add_argument("--r1-kohm", type=float, default=10.0)
    parser.add_argument("--c1-pf", type=float, default=16.0)
    parser.add_argument("--c2-pf", type=float, default=0.4)
    parser.add_argument("--rscale", type=float, default=1.0)
    parser.add_argument("--cscale", type=float, default=1.0)
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--vpreset", type=float, default=0.35,
                        help="start voltage of vctrl and the filter capacitor")
    parser.add_argument("--start-error-ps", type=float, default=50.0,
                        help="feedback minus reference at the first edges")
    parser.add_argument("--step-ps", type=float, default=20.0,
                        help="delay added to the reference after the settling run, 0 for none")
    parser.add_argument("--cycles-before", type=int, default=400,
                        help="reference cycles before the step")
    parser.add_argument("--cycles-after", type=int, default=100,
                        help="reference cycles after the step")
    parser.add_argument("--tmax-ps", type=float, default=2.0,
                        help="largest time step")
    parser.add_argument("--run-dir", type=Path,
                        help="run folder (default $SIGNOFF_DIR/loop_model or build/model/loop)")
    arguments = parser.parse_args(argv)

    if arguments.cycles_before < LOCK_CYCLES + 1 or arguments.cycles_after < 1:
        parser.error(f"need at least {LOCK_CYCLES + 1} cycles before the step and one after")
    if arguments.n < 2:
        parser.error("the division ratio must be 2 or more")
    steps = 1e6 / (arguments.tmax_ps * arguments.n * arguments.fref_mhz)
    if steps < 50:
        parser.error(f"--tmax-ps {arguments.tmax_ps:g} gives {steps:.0f} steps an oscillator "
                     "cycle in lock, 50 needed")
    return arguments


def deck_parameters(arguments):
    return {
        "f0": arguments.f0_ghz * 1e9,
        "kvco": arguments.kvco_ghz_per_v * 1e9,
        "v0": arguments.v0,
        "icp": arguments.icp_ua * 1e-6,
        "mismatch": arguments.mismatch_pct / 100,
        "offset": arguments.offset_ps * 1e-12,
        "n": arguments.n,
        "fref": arguments.fref_mhz * 1e6,
        "r1": arguments.r1_kohm * 1e3,
        "c1": arguments.c1_pf * 1e-12,
        "c2": arguments.c2_pf * 1e-12,
        "rscale": arguments.rscale,
        "cscale": arguments.cscale,
        "vdd": arguments.vdd,
        "vpreset": arguments.vpreset,
        "perr0": arguments.start_error_ps * 1e-12,
        "pstep": arguments.step_ps * 1e-12,
        "cycles_before": arguments.cycles_before,
        "cycles_after": arguments.cycles_after,
        "tmax": arguments.tmax_ps * 1e-12,
    }


def run_folder(arguments):
    if arguments.run_dir is not None:
        return arguments.run_dir.resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "loop_model"
    return ROOT / "build" / "model" / "loop"


def write_deck(folder, parameters):
    try:
        text = spice.set_params(DECK.read_text(), parameters, DECK)
    except spice.SpiceError as error:
        raise SystemExit(f"error: {error}") from None

    # load the oscillator before the netlist is read
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {OSDI}\n")
    return text


def compile_oscillator():
    print("compiling the oscillator model", flush=True)
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "-f", "model/model.mk",
                             "build/model/vco.osdi"])
    if result.returncode != 0:
        raise SystemExit("error: the oscillator model did not compile")
    if not OSDI.is_file():
        raise SystemExit(f"error: {OSDI} was not built")


def run_ngspice(folder, deck):
    print(f"running ngspice in {folder}", flush=True)
    try:
        _, cpu = spice.run(folder, deck, outputs=("loop.dat",), quiet=True)
    except spice.SpiceError as error:
        raise SystemExit(f"error: {error}") from None
    return folder / "loop.dat", cpu


def analyse(data, parameters, folder):
    vectors = load_wrdata(data)
    for name in ("ref_mon", "fb_mon", "vctrl"):
        if name not in vectors:
            raise SystemExit(f"error: {data} has no vector {name}")
    time = vectors["time"]
    before = parameters["cycles_before"]
    after = parameters["cycles_after"]

    # check that the run reached its end
    stop = time[-1]
    ref = crossings(time, vectors["ref_mon"], parameters["vdd"] / 2)
    fb = crossings(time, vectors["fb_mon"], parameters["vdd"] / 2)
    if ref.size != before + after + 1:
        raise SystemExit(f"error: {ref.size} reference edges up to {stop * 1e9:.3f} ns, "
                         f"{before + after + 1} expected")

    # pair every reference edge with its feedback edge
    errors = phase_error(ref, fb)
    if errors.size != ref.size:
        raise SystemExit(f"error: {errors.size} of {ref.size} reference edges paired")

    # settling run
    lock = errors[before - LOCK_CYCLES:before]
    window = (time >= ref[before - LOCK_CYCLES]) & (time < ref[before])
    lock_vctrl = float(np.mean(vectors["vctrl"][window]))
    outside = np.flatnonzero(np.abs(errors[:before]) > SETTLE_BAND)
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] < before - 1:
        settle = ref[outside[-1] + 1] - ref[0]
    else:
        settle = None

    # step response
    # The feedback phase follows the delayed reference, so it reads the step
    # plus the change of the error from its locked value.
    offset = float(np.mean(lock))
    cycles = np.arange(ref.size) - before
    times = ref - ref[before]
    change = errors - offset
    follow = np.where(cycles >= 0, parameters["pstep"] + change, change)
    with open(folder / "loop_step.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_ns", "phase_error_ps", "error_change_ps", "fb_phase_ps"])
        for row in zip(cycles, times, errors, change, follow):
            writer.writerow([row[0], f"{row[1] * 1e9:.6f}", f"{row[2] * 1e12:.4f}",
                             f"{row[3] * 1e12:.4f}", f"{row[4] * 1e12:.4f}"])

    # compare with the sampled loop model
    after_step = cycles >= 0
    params = {
        "icp": parameters["icp"], "kvco": parameters["kvco"], "n": parameters["n"],
        "r1": parameters["r1"] * parameters["rscale"],
        "c1": parameters["c1"] * parameters["cscale"],
        "c2": parameters["c2"] * parameters["cscale"],
        "f_ref": parameters["fref"],
    }
    control_error = None
    if parameters["pstep"] != 0:
        predicted = parameters["pstep"] * loopmodel.step_response(params, times[after_step])
        control_error = step_error_pct(times[after_step], follow[after_step],
                                       times[after_step], predicted, parameters["pstep"])

    change = change[before:] * 1e12
    return {
        "start_error_ps": errors[0] * 1e12,
        "phase_error_ps": abs(worst(lock)) * 1e12,
        "lock_vctrl_v": lock_vctrl,
        "settle_time_ns": None if settle is None else settle * 1e9,
        "step_peak_ps": worst(change),
        "step_final_ps": float(np.mean(change[-LOCK_CYCLES:])),
        "step_time_ns": ref[before] * 1e9,
        "control_step_error_pct": control_error,
    }


def main(argv=None):
    arguments = parse_arguments(argv)
    parameters = deck_parameters(arguments)
    folder = run_folder(arguments)
    folder.mkdir(parents=True, exist_ok=True)

    compile_oscillator()
    deck = write_deck(folder, parameters)
    data, cpu = run_ngspice(folder, deck)

    print("measuring edges", flush=True)
    figures = analyse(data, parameters, folder)
    print(f"reference delayed by {arguments.step_ps:g} ps from edge "
          f"{arguments.cycles_before} on, at {figures['step_time_ns']:.3f} ns")
    if figures["settle_time_ns"] is None:
        print(f"not settled within {SETTLE_BAND * 1e12:g} ps before the step")
    print(f"start_error_ps = {figures['start_error_ps']:.2f}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.2f}")
    print(f"lock_vctrl_v = {figures['lock_vctrl_v']:.4f}")
    if figures["settle_time_ns"] is not None:
        print(f"settle_time_ns = {figures['settle_time_ns']:.1f}")
    print(f"step_peak_ps = {figures['step_peak_ps']:.2f}")
    print(f"step_final_ps = {figures['step_final_ps']:.2f}")
    if figures["control_step_error_pct"] is not None:
        print(f"control_step_error_pct = {figures['control_step_error_pct']:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"step response written to {folder / 'loop_step.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
