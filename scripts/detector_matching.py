#!/usr/bin/env python3
"""Mismatch run of the quadrature detector alone."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from mqc import measure, mismatch, spice  # noqa: E402
import comparator_noise  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
SUBCIRCUIT = ROOT / "spice" / "quad_detector.sp"
PERIOD = 400e-12
SPACING = 100e-12
SIGMA_ONE_FIN = 0.015
WINDOW = (0.8e-9, 1.6e-9)

# Phase drivers as the phase buffer's output stage, which sets the input edge rate
DRIVER_FINS = 24

# 1.5 ps steps with gear, because ngspice stopped with 'timestep too small' at ff_m40c
# with 2 ps steps, and the detector bench did with trap at 1.5 ps
STEP = 1.5e-12

# Device groups, by instance name inside quad_detector
GROUPS = {
    "rotator": r"N[np]_(?:g[0-3](?:i|q|ib|qb)|d[0-3][ab]|r[noc][0-3]|s[01][bd])",
    "toggle": r"N[np]_\w+_[0-3]",
    "xor": r"N[np]_x[01][a-d]",
    "mux": r"N[np]_[ab][01][de]",
    "driver": r"N[np]_(?:y[ab]|v[ab][12]|h[ab]|r[ab]|p[ab])",
    "comparator": r"N[np]_(?:k[1-3]|tail|in[pn]|l[pn]|r[od][pn]|b[pn]|l[ab][12]|od?)",
    "logic": r"N[np]_(?:c[bd]|o[ab][01]|e[ab][01]|e[12e][12]|r[12e][12])",
}


# Netlist with mismatch

def device_group(name):
    """Group of one device of quad_detector, by its instance name."""
    found = [group for group, pattern in GROUPS.items() if re.fullmatch(pattern, name, re.IGNORECASE)]
    if len(found) != 1:
        raise ValueError(f"device {name} falls in {len(found)} groups, not one")
    return found[0]


def mismatched_copy(text, name, seed, groups, sigma_one_fin=SIGMA_ONE_FIN, only=None):
    """Copy of subcircuit quad_detector named `name`, with delvtrand on the devices of `groups`.

    The offsets are those of mqc.mismatch for one copy, drawn for every
    device whatever the groups, so a device has the same offset in every
    group run of one seed. `only`, a regular expression, narrows the
    mismatch to the devices it matches.
    """
    body = re.search(r"^\.subckt\s+quad_detector\b.*?^\.ends\b[^\n]*", text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ValueError("no subcircuit quad_detector in the netlist")
    unknown = set(groups) - set(GROUPS)
    if unknown:
        raise ValueError(f"unknown device groups: {', '.join(sorted(unknown))}")
    offsets = mismatch.draws(body.group(0), {name: "quad_detector"}, seed, sigma_one_fin)[name]

    # Put each group's offsets on its devices
    lines = []
    devices = 0
    for line in body.group(0).splitlines():
        if re.match(r"\.subckt\s", line, re.IGNORECASE):
            line = re.sub(r"(?i)^\.subckt\s+quad_detector\b", f".subckt {name}", line)
        elif re.match(r"\.ends\b", line, re.IGNORECASE):
            line = f".ends {name}"
        elif re.match(r"N", line):
            code = line.split("$")[0].rstrip()
            devices += 1
            line = code
            device = code.split()[0]
            if device_group(device) in groups and (only is None or re.fullmatch(only, device, re.IGNORECASE)):
                line = f"{code} delvtrand={offsets[device]:.6e}"
        lines.append(line)
    if devices == 0:
        raise ValueError("quad_detector holds no devices")
    return "\n".join(lines) + "\n"


# Measurements

def drive_spacing(t, drive, vdd, start, stop, period=PERIOD):
    """Spacing that an averager drive reads, vdd*(1 - spacing/period) on average.

    The window must hold a whole number of toggle cycles (two periods),
    because a rise and a fall of the toggles differ in delay.
    """
    cycles = (stop - start) / (2 * period)
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise ValueError(f"window of {cycles:.4f} toggle cycles, a whole number needed")
    if start < t[0] or stop > t[-1]:
        raise ValueError("window outside the waveform")
    t, drive = measure._check_series(t, drive)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, drive)], drive[inside], [np.interp(stop, t, drive)]))
    mean = np.trapezoid(values, times) / (stop - start)
    return (1 - mean / vdd) * period


def true_spacings(t, phases, vdd, start, stop):
    """Mean rising-edge spacings i-q, q-ib, ib-qb and qb-i of the cycles of i inside the window."""
    edges = [measure.crossings(t, phases[name], vdd / 2, "rise") for name in ("i", "q", "ib", "qb")]
    rows = measure.edge_spacings(*edges)
    first = edges[0][:-1]
    keep = (first >= start - PERIOD / 2) & (first + PERIOD <= stop + PERIOD / 2)
    if not np.any(keep):
        raise ValueError("no whole cycle of i inside the window")
    return rows[keep].mean(axis=0)


def input_capacitance(t, current, vdd, edge_time, span=150e-12):
    """Charge drawn through a phase input over one rising edge, over vdd."""
    start, stop = edge_time - 30e-12, edge_time + span
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    return abs(np.trapezoid(values, times)) / vdd


def summary(errors):
    """Sigma over seeds and spacings of reading errors less their nominal values.

    errors has shape (seeds, 4 spacings, 2 paths); the nominal run is subtracted already.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 3 or errors.shape[1:] != (4, 2) or errors.shape[0] < 2:
        raise ValueError(f"errors must have shape (seeds >= 2, 4, 2), not {errors.shape}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("non-finite reading error")
    per_path = np.sqrt(np.mean(errors ** 2, axis=(0, 1)))
    chopped = errors.mean(axis=2)

    # Drop the part common to all four spacings, which the skew loop cannot see
    balanced = chopped - chopped.mean(axis=1, keepdims=True)
    return {"path_a": per_path[0], "path_b": per_path[1], "chopped": np.sqrt(np.mean(chopped ** 2)),
            "balanced": np.sqrt(np.mean(balanced ** 2))}


# Decks

def corner_header(corner, cwire=None):
    """Model, temperature and parameters of one corner of the specification.

    cwire, when given, replaces the corner's wire load on every net.
    """
    header, vdd, _, _ = comparator_noise.corner(corner)
    if cwire is not None:
        header, count = re.subn(r"^\.param cwire=\S+$", f".param cwire={cwire:g}", header, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"corner {corner} sets cwire {count} times, not once")
    return header, vdd


def instance(index, cell, vdd):
    """One detector at sel = index, chop low, with its own phase and control drivers."""
    k = index
    sel1, sel0 = (index >> 1) & 1, index & 1
    text = [f"* detector at sel {index}"]
    for phase, delay in (("i", 1), ("q", 2), ("ib", 3), ("qb", 4)):
        node = f"{phase}_{k}"
        text += [f"V{node} src_{node} 0 pulse({{vdd}} 0 {delay * 100}p 15p 15p 185p 400p)",
                 f"Nn_{node} {node} src_{node} 0 0 nmos_lvt l=21n nfin={DRIVER_FINS}",
                 f"Np_{node} {node} src_{node} vdd vdd pmos_lvt l=21n nfin={DRIVER_FINS}",
                 f"Cl_{node} {node} 0 10f",
                 f"Cw_{node} {node} 0 {{cwire}}",
                 f"Vs_{node} {node} pin_{node} 0"]
    for name, level in (("sel1", sel1), ("sel0", sel0), ("chop", 0), ("clk", 0)):
        text.append(f"V{name}_{k} {name}_{k} 0 {vdd * level}")
    text.append(f"Vrst_{k} src_rst_{k} 0 pwl(0 0 20p 0 35p {{vdd}})")
    text.append(f"Nn_rst_{k} rst_{k} src_rst_{k} 0 0 nmos_lvt l=21n nfin=2")
    text.append(f"Np_rst_{k} rst_{k} src_rst_{k} vdd vdd pmos_lvt l=21n nfin=2")
    text.append(f"Vdet_{k} vdet_{k} 0 {{vdd}}")
    text.append(f"Xdet{k} pin_i_{k} pin_q_{k} pin_ib_{k} pin_qb_{k} sel1_{k} sel0_{k} chop_{k} clk_{k} "
                f"rst_{k} dout_{k} vdet_{k} 0 {cell}")
    held = vdd * (1 - SPACING / PERIOD)
    start = " ".join(f"v(xdet{k}.{node})={held:.6f}" for node in ("a1", "a2", "b1", "b2"))
    text.append(f".ic {start}")
    # Toggles in reset, as rst holds them until 35 ps, with the phases low
    for phase in ("0", "1", "2"):
        state = (("x", vdd), ("y", 0), ("ma", 0), ("mb", vdd), ("t", 0), ("tb", vdd), ("s", 0), ("ckb", vdd),
                 ("ckc", 0), ("ckd", 0), ("cke", vdd), ("rl", vdd), ("rlb", 0), ("rstb", 0))
        text.append(".ic " + " ".join(f"v(xdet{k}.{node}_{phase})={value}" for node, value in state))
    latches = " ".join(f"v(xdet{k}.{node})={value}" for node, value in
                       (("en_1", 0), ("rst_1", vdd), ("en_2", 0), ("rst_2", vdd),
                        ("run", 0), ("hold", vdd)))
    text.append(f".ic {latches}")
    return "\n".join(text) + "\n"


def vectors():
    names = []
    for k in range(4):
        names += [f"v(i_{k})", f"v(q_{k})", f"v(ib_{k})", f"v(qb_{k})",
                  f"v(xdet{k}.va)", f"v(xdet{k}.vb)", f"i(vdet_{k})", f"i(vs_i_{k})"]
    return names


def run_case(folder, header, vdd, netlist_text, seed, groups, only=None):
    """Run the four selections of one seed and return readings, true spacings, power and input load."""
    cell = f"quad_detector_s{seed}"
    body = header + "Vdd vdd 0 {vdd}\n" + mismatched_copy(netlist_text, cell, seed, groups, only=only)
    body += "".join(instance(k, cell, vdd) for k in range(4))
    names = " ".join(vectors())
    deck = f"""detector matching
{body}.options method=gear
.control
set wr_singlescale
set wr_vecnames
save {names}
tran {STEP * 1e12:g}p {WINDOW[1] * 1e9:g}n uic
wrdata waves.dat {names}
.endc
.end
"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK}/osdi/bsimcmg.osdi\n")

    # Keep the simulator's own time points, because a resampled grid blurs the drive edges
    spice.run(folder, deck, outputs=("waves.dat",), done_mark="No. of Data Rows", quiet=True)
    data = measure.load_wrdata(folder / "waves.dat")
    t = data["time"]

    # Read each spacing through both averagers
    readings = np.zeros((4, 2))
    truth = np.zeros((4, 4))
    power = []
    for k in range(4):
        phases = {name: data[f"v({name}_{k})"] for name in ("i", "q", "ib", "qb")}
        truth[k] = true_spacings(t, phases, vdd, *WINDOW)
        readings[k, 0] = drive_spacing(t, data[f"v(xdet{k}.va)"], vdd, *WINDOW)
        readings[k, 1] = drive_spacing(t, data[f"v(xdet{k}.vb)"], vdd, *WINDOW)
        power.append(measure.supply_power(t, data[f"i(vdet_{k})"], vdd, *WINDOW))

    # Error of spacing s through path A (sel s) and path B (sel s-1)
    errors = np.zeros((4, 2))
    for spacing in range(4):
        errors[spacing, 0] = readings[spacing, 0] - truth[spacing, spacing]
        before = (spacing - 1) % 4
        errors[spacing, 1] = readings[before, 1] - truth[before, spacing]

    edge = measure.crossings(t, data["v(i_0)"], vdd / 2, "rise")
    edge = edge[(edge > WINDOW[0]) & (edge < WINDOW[1] - 200e-12)][0]
    load = input_capacitance(t, data["i(vs_i_0)"], vdd, edge)
    return errors, float(np.mean(power)), load


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25c")
    parser.add_argument("--seeds", type=int, default=12)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--groups", default=",".join(GROUPS),
                        help="device groups that get mismatch, comma-separated")
    parser.add_argument("--devices", help="regular expression that narrows the mismatch to some devices")
    parser.add_argument("--cwire", type=float, help="wire load on every net (F), the corner's when left out")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlist", default=str(SUBCIRCUIT))
    parser.add_argument("--out", default="build/dev/detector_matching")
    args = parser.parse_args()

    groups = [name for name in args.groups.split(",") if name]
    header, vdd = corner_header(args.corner, args.cwire)
    wire = re.search(r"^\.param cwire=(\S+)$", header, re.MULTILINE).group(1)
    text = Path(args.netlist).read_text()
    work = Path(args.out) / (args.corner if args.cwire is None else f"{args.corner}_cwire{wire}")
    print(f"detector matching at {args.corner}, wire load {float(wire) * 1e15:.2f} fF, groups {', '.join(groups)}, "
          f"seeds {args.first_seed} to {args.first_seed + args.seeds - 1}", flush=True)

    # Run the nominal detector beside the seeds
    def one(seed):
        if seed is None:
            return run_case(work / "nominal", header, vdd, text, 0, [])
        errors, _, _ = run_case(work / f"seed{seed}", header, vdd, text, seed, groups, only=args.devices)
        print(f"seed {seed} done", flush=True)
        return errors, None, None

    seeds = list(range(args.first_seed, args.first_seed + args.seeds))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(one, [None] + seeds))
    nominal, power, load = runs[0]
    print(f"nominal reading error (ps), rows i-q q-ib ib-qb qb-i, columns A B:\n"
          f"{np.array2string(nominal * 1e12, precision=3)}")
    print(f"detector power {power * 1e3:.3f} mW, load on each phase {load * 1e15:.2f} fF")

    # Subtract the nominal error from every seed
    results = []
    for seed, (errors, _, _) in zip(seeds, runs[1:]):
        errors = errors - nominal
        results.append(errors)
        print(f"seed {seed}: errors A {np.array2string(errors[:, 0] * 1e12, precision=3)}"
              f" B {np.array2string(errors[:, 1] * 1e12, precision=3)} ps")
    figures = summary(np.array(results))
    print(f"sigma path A = {figures['path_a'] * 1e12:.3f} ps")
    print(f"sigma path B = {figures['path_b'] * 1e12:.3f} ps")
    print(f"sigma chopped = {figures['chopped'] * 1e12:.3f} ps")
    print(f"sigma chopped, common part removed = {figures['balanced'] * 1e12:.3f} ps")


if __name__ == "__main__":
    main()
