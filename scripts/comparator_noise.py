#!/usr/bin/env python3
"""Input-referred noise of the quadrature detector's StrongARM comparator."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from mqc import measure, spice  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
LIMITS = ROOT / "signoff" / "magquadclock.limits.toml"
SUBCIRCUIT = ROOT / "spice" / "quad_detector.sp"
BOLTZMANN = 1.380649e-23
PERIOD = 400e-12
SPACING = 100e-12
VIN = 1e-3
STEP = 0.1e-12

# Integration ends when dp and dn have fallen far enough to turn on the latch NMOS
LATCH_TURN_ON = 0.25

COMPARATOR = ("Nn_k1", "Np_k1", "Nn_k2", "Np_k2", "Nn_k3", "Np_k3", "Nn_tail", "Nn_inp", "Nn_inn", "Nn_lp",
              "Nn_ln", "Np_lp", "Np_ln", "Np_rop", "Np_ron", "Np_rdp", "Np_rdn", "Nn_bp", "Np_bp", "Nn_bn", "Np_bn",
              "Ci_dp", "Ci_dn")
NODES = ("clkb_c", "kg", "clk_c", "tail", "dp", "dn", "op", "on", "opb", "onb")


# Noise arithmetic

def sinc_integral(frequency, density, window):
    """Integral over frequency of density^2 * sinc^2(f*window), one-sided.

    density is a spectral density in V/sqrt(Hz) on a rising frequency grid
    (log spaced). Integrating for `window` seconds passes noise with the
    weight sinc^2(f*window), which has a noise bandwidth of 1/(2*window).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be matching one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("non-finite noise data")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    if not window > 0:
        raise ValueError("integration window must be positive")
    weight = np.sinc(frequency * window) ** 2
    return float(np.trapezoid(density ** 2 * weight, frequency))


def pair_noise(frequency, device_density, window):
    """RMS input noise of a differential pair that integrates for `window`.

    device_density is the gate-referred noise of one device of the pair.
    """
    return np.sqrt(2 * sinc_integral(frequency, device_density, window))


def reset_noise(temperature, capacitance, gain):
    """kT/C left on both nodes of a precharged pair, referred to the input through `gain`."""
    if capacitance <= 0 or gain <= 0:
        raise ValueError("capacitance and gain must be positive")
    return np.sqrt(2 * BOLTZMANN * (temperature + 273.15) / capacitance) / gain


def time_at(t, v, level, after):
    """First time after `after` at which v falls through level."""
    t, v = measure._check_series(t, v)
    falls = measure.crossings(t, v, level, "fall", hysteresis=0)
    falls = falls[falls > after]
    if falls.size == 0:
        raise ValueError(f"the signal never falls through {level:.4g} after {after:.4g} s")
    return float(falls[0])


def noise_table(path):
    """Read a wrdata file of the noise plot, frequency first."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or [name.lower() for name in lines[0][:1]] != ["frequency"]:
        raise ValueError(f"{path}: no frequency column or too few rows")
    names = [name.lower() for name in lines[0]]
    if any(len(row) != len(names) for row in lines[1:]):
        raise ValueError(f"{path}: a row does not match the header")
    data = np.array(lines[1:], dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return {name: data[:, column] for column, name in enumerate(names)}


# Decks

def corner(name):
    """Header text, supply, temperature and capacitor scale of one corner of the specification."""
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise ValueError(f"no corner {name} in {LIMITS.name}")
    entry = corners[name]
    lines = [f".include {PDK}/ngspice/7nm_{entry['process'].upper()}.pm",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return "\n".join(lines) + "\n", float(entry["vdd"]), float(entry["temp"]), float(entry["params"]["cscale"])


def comparator_lines(text):
    """The comparator's devices and wire loads, taken from quad_detector, with the dp drain current sensed."""
    body = re.search(r"^\.subckt\s+quad_detector\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ValueError("no subcircuit quad_detector in the netlist")
    found = {}
    for line in body.group(0).splitlines():
        words = line.split("$")[0].split()
        if words and (words[0] in COMPARATOR or (words[0].startswith("Cw_") and words[0][3:] in NODES)):
            found[words[0]] = " ".join(words)
    missing = [name for name in COMPARATOR if name not in found]
    missing += [f"Cw_{node}" for node in NODES if f"Cw_{node}" not in found]
    if missing:
        raise ValueError(f"not in quad_detector: {', '.join(missing)}")
    found["Nn_inp"] = re.sub(r"^Nn_inp dp ", "Nn_inp dp_sense ", found["Nn_inp"])
    if "dp_sense" not in found["Nn_inp"]:
        raise ValueError("Nn_inp does not have its drain on dp")
    return "\n".join(found.values()) + "\nVsense dp dp_sense 0\n"


def averager_capacitance(text):
    """Capacitance of the last averager pole (C2a), in farads before cscale."""
    line = re.search(r"^C2a\s+\S+\s+\S+\s+\{?([0-9.]+)f", text, re.MULTILINE)
    if not line:
        raise ValueError("no C2a in quad_detector")
    return float(line.group(1)) * 1e-15


def spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {PDK}/osdi/bsimcmg.osdi\n")


def integration(folder, header, devices, vdd, vin, own_init=True):
    """One decision from reset with a differential input vin; returns the waveforms."""
    common = vdd * (1 - SPACING / PERIOD)
    body = f"""{header}Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vrst rst 0 0
Va a2 0 {common + vin / 2}
Vb b2 0 {common - vin / 2}
Vclk src_clk 0 pulse({{vdd}} 0 100p 15p 15p 1n 2n)
Nn_clk clk src_clk 0 0 nmos_lvt l=21n nfin=4
Np_clk clk src_clk vdd vdd pmos_lvt l=21n nfin=4
{devices}.options method=trap
.tran {STEP * 1e12:g}p 1200p
"""
    if own_init:
        spiceinit(folder)
    else:
        Path(folder).mkdir(parents=True, exist_ok=True)
    names = ["v(clk_c)", "v(dp)", "v(dn)", "v(op)", "v(on)", "v(tail)", "i(vsense)"]
    return spice.transient(folder, body, names, title="comparator integration", quiet=True)


def device_noise(folder, header, vdd, fins, gate, source, drain, own_init=True):
    """Gate-referred noise density of one input device at a bias point, and its gm.

    The drain is held by a source and its current read through a noiseless
    current-controlled source, so only the device's own noise is seen.
    """
    deck = f"""comparator input device noise
{header}Vd dd 0 {drain}
Vsense dd d 0
Vs s 0 {source}
Vg g 0 {gate} ac 1
N1 d g s s nmos_lvt l=21n nfin={fins}
Hout out 0 Vsense 1k
.control
set wr_singlescale
set wr_vecnames
noise v(out) Vg dec 20 1k 1T
setplot noise1
let density = inoise_spectrum
let gm = onoise_spectrum/inoise_spectrum/1k
wrdata noise.dat density gm
.endc
.end
"""
    if own_init:
        spiceinit(folder)
    spice.run(folder, deck, outputs=("noise.dat",), done_mark="No. of Data Rows", quiet=True)
    data = noise_table(folder / "noise.dat")
    return data["frequency"], data["density"], float(data["gm"][0])


def estimate(work, name, text):
    """Noise figures of the comparator at one corner of the specification, in volts and seconds."""
    header, vdd, temperature, cscale = corner(name)
    figures = comparator_estimate(work, header, vdd, temperature, text, own_init=True)
    figures["averager"] = np.sqrt(2 * BOLTZMANN * (temperature + 273.15) / (averager_capacitance(text) * cscale))
    return figures


def comparator_estimate(work, header, vdd, temperature, text, own_init=False):
    """Input-referred noise (V rms) of the comparator in the netlist text, with its parts.

    header is the text that opens each deck (models, .temp and parameters).
    With own_init each run folder gets a .spiceinit that loads the models,
    for a run outside sign-off, which brings its own.
    """
    work = Path(work)
    devices = comparator_lines(text)
    fins = int(re.search(r"nfin=(\d+)", devices.split("Nn_inp", 1)[1]).group(1))

    # Time the integration and read the gain at its end
    plus = integration(work / "plus", header, devices, vdd, VIN, own_init)
    minus = integration(work / "minus", header, devices, vdd, -VIN, own_init)
    t = plus["time"]
    start = float(measure.crossings(t, plus["clk_c"], vdd / 2, "rise")[0])
    common = (plus["dp"] + plus["dn"]) / 2
    stop = time_at(t, common, vdd - LATCH_TURN_ON, start)
    window = stop - start
    split = (plus["dp"] - plus["dn"]) - np.interp(t, minus["time"], minus["dp"] - minus["dn"])
    gain = abs(np.interp(stop, t, split)) / (2 * VIN)

    # Capacitance of dp from its charge over the first half of the fall
    half = time_at(t, plus["dp"], vdd - LATCH_TURN_ON / 2, start)
    inside = (t >= start) & (t <= half)
    charge = abs(np.trapezoid(plus["i(vsense)"][inside], t[inside]))
    capacitance = charge / (np.interp(start, t, plus["dp"]) - np.interp(half, t, plus["dp"]))

    # Noise of one input device at the middle of the integration
    middle = (start + stop) / 2
    common_in = vdd * (1 - SPACING / PERIOD)
    frequency, density, gm = device_noise(work / "device", header, vdd, fins, common_in,
                                          float(np.interp(middle, t, plus["tail"])),
                                          float(np.interp(middle, t, common)), own_init)

    pair = pair_noise(frequency, density, window)
    reset = reset_noise(temperature, capacitance, gain)
    return {"window": window, "gain": gain, "capacitance": capacitance, "gm": gm, "pair": pair,
            "reset": reset, "comparator": float(np.hypot(pair, reset)), "slope": vdd / PERIOD}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt_25c,ss_125c,ff_m40c")
    parser.add_argument("--netlist", default=str(SUBCIRCUIT))
    parser.add_argument("--out", default="build/dev/comparator_noise")
    args = parser.parse_args()
    text = Path(args.netlist).read_text()

    for name in args.corners.split(","):
        print(f"{name}: running", flush=True)
        figures = estimate(Path(args.out) / name, name, text)
        slope = figures["slope"]
        print(f"{name}: integration {figures['window'] * 1e12:.1f} ps, gain {figures['gain']:.2f}, "
              f"dp {figures['capacitance'] * 1e15:.2f} fF, pair gm {figures['gm'] * 1e3:.2f} mS")
        for part in ("pair", "reset", "comparator", "averager"):
            value = figures[part]
            print(f"  {part}: {value * 1e3:.3f} mV rms = {value / slope * 1e12:.3f} ps", flush=True)


if __name__ == "__main__":
    main()
