"""Random jitter budget"""

import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mqc import loopmodel, measure, spice, trim
from mqc.mismatch import cell_lines
from mqc.quadrature import element_nodes

BOLTZMANN = 1.380649e-23
F_LOW = 10e3
F_HIGH = 100e6
GRID_POINTS = 1201
SOURCES = ("ring_thermal", "ring_flicker", "pump", "resistor", "clock_path")

# .noise sweep, one decade beyond the band at each end
NOISE_START = 1e3
NOISE_STOP = 10e9
NOISE_PER_DECADE = 10

# Impulse sensitivity run
STEPS_PER_CYCLE = 200
KICKS = 20
KICK_SPACING = 4
KICK_START = 3.2e-9
KICK_CHARGE = 80e-18
KICK_RISE = 0.5e-12
KICK_FLAT = 1.0e-12
SETTLE_CYCLES = 2.5
FIT_START = 2.6e-9
DRIFT_ORDER = 8
RING_NODES = ("p1", "n1", "p2", "n2", "p3", "n3")
BIAS_NODES = ("vbp", "vbn", "vbp_fixed", "vbn_fixed")

# Cycle points held for .noise
POINTS = 16

# Free nodes of the held ring and its devices, read in the transient too
INNER_NODES = tuple(f"xvco.{end}_{node}" for node in RING_NODES for end in ("h", "f"))
DEVICES = tuple(f"n.xvco.n{kind}_{node}" for node in RING_NODES for kind in ("h", "pm", "pc", "nm", "nc", "f"))
CURRENTS = tuple(f"@{device}[ids]" for device in DEVICES)

# Held point judging
# The limits are twice the worst good point of the model bench at the three
# corners and at passives of 0.8 and 1.2: 14.3 mV and 24.8 % of a device's
# peak current off the transient, 1.25 (white) and 3.21 (flicker) times the
# geometric mean of the two neighbours. A good point is never exact, because
# the free nodes of the transient lag their DC values during the edges.
VOLTAGE_TOLERANCE = 0.03
CURRENT_TOLERANCE = 0.5
WHITE_FACTOR = 2.5
FLICKER_FACTOR = 6.5
NEARBY_PHASES = (0.0, 0.25, -0.25)

# A held ring leaves the open band switches' nodes with no DC path but
# leakage, and gmin stepping then fails at some points. The shunt gives
# every node 1 TOhm to ground, which moves no current that the runs read.
HELD_OPTIONS = ".options rshunt=1e12"

# Frequency of the AC runs that give the bias sensitivities
SENSE_FREQUENCY = 1e3

# PFD reset pulse, during which up and dn both conduct
PUMP_OVERLAP = 50e-12
PUMP_LSB_CODE = 16

# Flicker generators in the noise plot. Every other generator of a device
# (channel, gate current, series resistance) is white, and corl is zero here.
FLICKER = re.compile(r"_1overf$")


def bits(value, width):
    """Bits of value, most significant first."""
    return [(value >> k) & 1 for k in reversed(range(width))]


# Spectrum checks

def _grid(frequency, name="frequency", minimum=2):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < minimum:
        raise ValueError(f"{name} must be one-dimensional with at least {minimum} points")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError(f"{name} must be finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return frequency


def _spectrum(frequency, values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != frequency.shape:
        raise ValueError(f"{name}: {values.size} values against {frequency.size} frequencies")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite value")
    if np.any(values < 0):
        raise ValueError(f"{name} holds a negative density")
    return values


def resample(frequency, values, grid, name="spectrum"):
    """Log-log interpolation of a density onto grid, which must lie inside frequency."""
    frequency = _grid(frequency)
    grid = _grid(grid, "grid", minimum=1)
    values = _spectrum(frequency, values, name)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"{name} covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"not {grid[0]:.4g} to {grid[-1]:.4g} Hz")
    floor = np.finfo(float).tiny
    logs = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(values, floor)))
    result = np.exp(logs)
    result[result <= floor * 10] = 0.0
    return result


def band_grid(points=GRID_POINTS):
    return np.logspace(np.log10(F_LOW), np.log10(F_HIGH), points)


# Integration

def phase_variance(frequency, ssb, low=F_LOW, high=F_HIGH):
    """Phase variance (rad^2) from single-sideband phase noise L(f) (1/Hz).

    L is half the one-sided phase spectrum, so the variance is twice its
    integral. The spectrum must cover [low, high] and is integrated on its
    own points in log-log segments, which are exact for power laws.
    """
    frequency = _grid(frequency)
    ssb = _spectrum(frequency, ssb, "phase noise")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"phase noise covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"not {low:.4g} to {high:.4g} Hz")
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inside], [high]))
    values = resample(frequency, ssb, edges, "phase noise")

    # integrate each segment as a power law
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return 2 * total


def jitter_seconds(frequency, ssb, f0, low=F_LOW, high=F_HIGH):
    """Integrated rms jitter of a carrier at f0 from its L(f)."""
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError("carrier frequency must be finite and positive")
    return math.sqrt(phase_variance(frequency, ssb, low, high)) / (2 * math.pi * f0)


def shares(variances):
    """Fraction of the total variance for each source, and the largest source.

    A tie goes to the name that sorts first, so the answer does not depend
    on the order of the dict.
    """
    if not variances:
        raise ValueError("no sources")
    for name, value in variances.items():
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value >= 0):
            raise ValueError(f"variance of {name} must be finite and not negative, not {value!r}")
    total = sum(variances.values())
    if total <= 0:
        raise ValueError("total variance is zero")
    fractions = {name: variances[name] / total for name in sorted(variances)}
    largest = max(sorted(variances), key=lambda name: variances[name])
    return fractions, largest


# Oscillator phase noise from the impulse sensitivity

def free_running(frequency, gamma, white, flicker, nodes=len(RING_NODES)):
    """Free-running L(f) of the ring from one node's sensitivity and noise.

    gamma: phase shift per injected charge (rad/C) at each cycle point, as
    an array of POINTS. white: dict of device to one-sided white current
    density (A^2/Hz) at each cycle point. flicker: dict of device to an
    array (points, frequencies) of one-sided flicker density (A^2/Hz).
    Each device is its own source, fully correlated over the cycle with
    itself and uncorrelated with the others, and every ring node carries
    the same set, shifted in phase. A white source diffuses the phase with
    the cycle mean of gamma^2 S, a flicker source moves the frequency with
    the cycle mean of gamma sqrt(S).

    Returns the thermal and flicker parts of L(f) (1/Hz).
    """
    frequency = _grid(frequency)
    gamma = np.asarray(gamma, dtype=float)
    if gamma.ndim != 1 or gamma.size < 2 or not np.all(np.isfinite(gamma)):
        raise ValueError("gamma must be a finite array over the cycle points")
    thermal = 0.0
    for device, density in white.items():
        density = np.asarray(density, dtype=float)
        if density.shape != gamma.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError(f"white density of {device} must match the cycle points")
        thermal += np.mean(gamma ** 2 * density)
    slow = np.zeros(frequency.size)
    for device, density in flicker.items():
        density = np.asarray(density, dtype=float)
        if density.shape != (gamma.size, frequency.size) or not np.all(np.isfinite(density)) \
                or np.any(density < 0):
            raise ValueError(f"flicker density of {device} must be (points, frequencies)")
        slow += np.mean(gamma[:, None] * np.sqrt(density), axis=0) ** 2
    scale = nodes / (8 * math.pi ** 2 * frequency ** 2)
    return thermal * scale, slow * scale


# Loop transfers

def transfers(loop, frequency):
    """Squared magnitudes from each source to the output phase (rad).

    ring: VCO phase, through 1/(1 + G). pump: pump current (rad/A).
    resistor: R1's series noise voltage (rad/V). reference: the phase of
    the reference or of the divider's output (rad at f_ref), N^2 times the
    closed loop's low-pass. G is the sampled loop
    gain at z = exp(sT), and the output follows the continuous path between
    samples, as in the loop model. VCO noise above f_ref/2 would alias in
    the sampled loop, which this form leaves out. The band stops at 100 MHz,
    below f_ref/2.
    """
    values = loopmodel.check(loop)
    frequency = _grid(frequency)
    s = 2j * np.pi * frequency
    sampled = loopmodel.open_loop(values, sampled=True)
    path = loopmodel.open_loop(values, sampled=False)
    gain = np.asarray(sampled(np.exp(s / values["f_ref"])), dtype=complex)
    forward = np.asarray(path(s), dtype=complex)
    error = 1 / (1 + gain)
    closed = forward * error
    r1, c1, c2 = values["r1"], values["c1"], values["c2"]
    divider = c1 / (c1 + c2 + s * r1 * c1 * c2)
    vco = 2 * np.pi * values["kvco"] / s
    return {
        "ring": np.abs(error) ** 2,
        "pump": np.abs(2 * np.pi * values["n"] / values["icp"] * closed) ** 2,
        "resistor": np.abs(vco * divider * error) ** 2,
        "reference": np.abs(values["n"] * closed) ** 2,
    }


# Decks

def _include(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def _band_sources(band, vdd):
    return "\n".join(f"Vband{k} band{k} 0 {vdd * bit}" for k, bit in zip((3, 2, 1, 0), bits(band, 4)))


def _loads():
    return "\n".join(f"Nl{k}n 0 {net} 0 0 nmos_lvt l=21n nfin=4\nNl{k}p vdd {net} vdd vdd pmos_lvt l=21n nfin=4"
                     for k, net in enumerate(("ckp1", "ckn1", "ckp2", "ckn2", "ckp3", "ckn3")))


def _ring(band, vdd, buffers=True, wires=BIAS_NODES + RING_NODES, supply="vdd"):
    """Ring, and its buffers with the dummy loads of the IP, without supply or bias.

    The held-node decks leave the buffers out. Their latches make the
    operating point at a held mid-swing input ambiguous, and they load the
    ring by gate capacitance alone, which no held node sees.
    """
    wire = "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in wires)
    buffers = f"""Xb1 p1 n1 ckp1 ckn1 vdd 0 vco_buffer
Xb2 p2 n2 ckp2 ckn2 vdd 0 vco_buffer
Xb3 p3 n3 ckp3 ckn3 vdd 0 vco_buffer
{_loads()}""" if buffers else ""
    return f"""{_band_sources(band, vdd)}
Xvco {" ".join(BIAS_NODES)} band3 band2 band1 band0 p1 n1 p2 n2 p3 n3 {supply} 0 vco
{buffers}
{wire}
"""


def kick_times(f0, kicks, offset):
    """Start times of the kicks, KICK_SPACING and a golden-ratio fraction
    of a nominal cycle apart, so that their phases spread over the cycle
    whatever the true period. offset (in cycles) shifts the whole set."""
    spacing = KICK_SPACING + (math.sqrt(5) - 1) / 2
    return KICK_START + (np.arange(kicks) * spacing + offset) / f0


def isf_deck(band, vctrl, vdd, f0, starts):
    period = 1 / f0
    amplitude = KICK_CHARGE / (KICK_FLAT + KICK_RISE)
    points = ["0 0"]
    for start in starts:
        corners = (start, start + KICK_RISE, start + KICK_RISE + KICK_FLAT, start + 2 * KICK_RISE + KICK_FLAT)
        points += [f"{corners[0]:.6e} 0", f"{corners[1]:.6e} {amplitude:.6e}",
                   f"{corners[2]:.6e} {amplitude:.6e}", f"{corners[3]:.6e} 0"]
    stop = starts[-1] + (KICK_SPACING + 0.2) * period
    step = period / STEPS_PER_CYCLE
    # ring and bias on their own supply, for their power
    return f""".options method=trap
Vdd vdd 0 {vdd}
Vring vring 0 {vdd}
Vctrl vsrc 0 {vctrl:.6f}
Rctrl vsrc vctrl {{1k*rscale}}
Xbias vctrl {" ".join(BIAS_NODES)} vring 0 vco_bias
{_ring(band, vdd, supply="vring")}
* charge kicks into p1
Ikick 0 p1 pwl({' '.join(points)})
.tran {step / 4:.4e} {stop:.6e} 0 {step:.4e}
"""


# Impulse sensitivity

def read_kicks(waves, starts, f0, first=FIT_START):
    """Phase shift per charge (rad/C) and cycle phase (0 to 1, from the
    rising mid-swing crossing of p1) of each kick, and the rms residual of
    the edge fit (s).

    The zero crossings of the three differential pairs, rising and falling,
    are fitted together: an offset for each series, a period, a smooth
    drift of the period (polynomial in time, for the bias that is still
    settling) and a step of each series at each kick. A kick also moves the
    pairs' skew and duty cycle, which relax far more slowly than the
    amplitude, so each series has its own steps and the phase step is their
    mean. Edges within SETTLE_CYCLES after a kick are left out while the
    amplitude disturbance decays.
    """
    t = waves["time"]
    starts = np.asarray(starts, dtype=float)
    period = 1 / f0
    kick_length = 2 * KICK_RISE + KICK_FLAT
    series = []
    for stage in (1, 2, 3):
        difference = waves[f"v(p{stage})"] - waves[f"v(n{stage})"]
        for edge in ("rise", "fall"):
            series.append(measure.crossings(t, difference, 0.0, edge))

    # collect the edges that the fit uses
    steps = len(series) + DRIFT_ORDER
    columns = steps + len(series) * starts.size
    rows, times = [], []
    span_start, span_stop = first, t[-1]
    for number, edges in enumerate(series):
        edges = edges[edges > first]
        if edges.size < 4:
            raise ValueError(f"edge series {number}: only {edges.size} edges after {first:.3g} s")
        settling = np.zeros(edges.size, dtype=bool)
        for start in starts:
            settling |= (edges > start) & (edges < start + kick_length + SETTLE_CYCLES * period)
        local = np.median(np.diff(edges))
        cycles = np.round((edges - edges[0]) / local)
        if np.any(np.diff(cycles) != 1):
            raise ValueError(f"edge series {number}: a cycle is missing or doubled")
        for value, cycle, skip in zip(edges, cycles, settling):
            if skip:
                continue
            row = np.zeros(columns)
            row[number] = 1.0
            row[len(series)] = cycle
            position = 2 * (value - span_start) / (span_stop - span_start) - 1
            for order in range(2, DRIFT_ORDER + 1):
                row[len(series) + order - 1] = np.polynomial.legendre.legval(position, [0] * order + [1])
            row[steps + number * starts.size:steps + (number + 1) * starts.size] = value > starts + kick_length
            rows.append(row)
            times.append(value - span_start)
    matrix, times = np.array(rows), np.array(times)

    # every kick needs edges of its own before the next one
    absolute = times + span_start
    bounds = np.append(starts[1:], np.inf)
    for index, (start, following) in enumerate(zip(starts, bounds)):
        own = np.count_nonzero((absolute > start) & (absolute < following))
        if own < len(series):
            raise ValueError(f"kick {index}: {own} settled edges before the next kick or the end, "
                             f"{len(series)} needed")
    solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
    if rank < columns or matrix.shape[0] < columns + len(series) * starts.size:
        raise ValueError(f"{matrix.shape[0]} edges (rank {rank}) for {columns} unknowns in the kick fit")
    residual = float(np.sqrt(np.mean((matrix @ solution - times) ** 2)))
    shifts = solution[steps:].reshape(len(series), starts.size).mean(axis=0)
    gains = -2 * np.pi * f0 * shifts / KICK_CHARGE

    # phase of each kick's centre from the last p1 rise before it
    level = 0.5 * (np.max(waves["v(p1)"]) + np.min(waves["v(p1)"]))
    rises = measure.crossings(t, waves["v(p1)"], level, "rise")
    phases = []
    for index, start in enumerate(starts):
        previous = rises[rises < start]
        if previous.size < 2:
            raise ValueError(f"kick {index}: no whole p1 cycle before it")
        phases.append(((start + kick_length / 2 - previous[-1]) / (previous[-1] - previous[-2])) % 1.0)
    return np.array(phases), gains, residual


def cycle_timing(waves, starts):
    """Start and length of the last whole cycle of p1 before the first
    kick, from its rising mid-swing crossing."""
    t = waves["time"]
    level = 0.5 * (np.max(waves["v(p1)"]) + np.min(waves["v(p1)"]))
    rises = measure.crossings(t, waves["v(p1)"], level, "rise")
    rises = rises[rises < starts[0]]
    if rises.size < 2:
        raise ValueError("no whole cycle of p1 before the first kick")
    return rises[-2], rises[-1] - rises[-2]


def sample_cycle(waves, begin, period, phases, names):
    """Vectors of the transient at the given phases (0 to 1) of one cycle."""
    missing = [name for name in names if name not in waves]
    if missing:
        raise ValueError(f"the transient holds no {', '.join(missing[:3])}")
    times = begin + period * np.asarray(phases, dtype=float)
    return {name: np.interp(times, waves["time"], waves[name]) for name in names}


def current_scales(waves, begin, period, names=CURRENTS):
    """Peak magnitude of each device current over one cycle of the transient."""
    inside = (waves["time"] >= begin) & (waves["time"] <= begin + period)
    scales = {}
    for name in names:
        if name not in waves:
            raise ValueError(f"the transient holds no {name}")
        scales[name] = float(np.max(np.abs(waves[name][inside])))
        if not (math.isfinite(scales[name]) and scales[name] > 0):
            raise ValueError(f"{name} has no current over the cycle")
    return scales


# Held point judging

def judge_operating_point(held, reference, scales, voltage_tolerance=VOLTAGE_TOLERANCE,
                          current_tolerance=CURRENT_TOLERANCE):
    """Worst departure of a held point's operating point from the transient
    at its phase.

    held and reference map each free node (V) and device current (A) to a
    value, and scales gives each current's peak over the cycle. A node is
    judged by its voltage, a current by its difference as a fraction of its
    peak. Returns the worst node and its difference (V), the worst current
    and its fraction, and whether both lie within the tolerances.
    """
    nodes = [name for name in reference if not name.startswith("@")]
    currents = [name for name in reference if name.startswith("@")]
    if not nodes or not currents:
        raise ValueError("the reference needs node voltages and device currents")
    missing = [name for name in reference if name not in held]
    if missing:
        raise ValueError(f"the held point gives no {', '.join(missing[:3])}")
    for name in reference:
        for value in (held[name], reference[name]):
            if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
                raise ValueError(f"{name} is not a finite number: {value!r}")
    for name in currents:
        if name not in scales or not (math.isfinite(scales[name]) and scales[name] > 0):
            raise ValueError(f"no positive current scale for {name}")
    node = max(nodes, key=lambda name: abs(held[name] - reference[name]))
    device = max(currents, key=lambda name: abs(held[name] - reference[name]) / scales[name])
    volts = abs(held[node] - reference[node])
    fraction = abs(held[device] - reference[device]) / scales[device]
    return {"node": node, "volts": volts, "device": device, "fraction": fraction,
            "good": volts <= voltage_tolerance and fraction <= current_tolerance}


def neighbour_ratios(density):
    """Each point's density over the geometric mean of its two neighbours
    on the cycle. The ratio is 1 wherever the density runs exponentially
    over the cycle, as flicker does through an edge, and a spike stands
    well above it."""
    density = np.asarray(density, dtype=float)
    if density.ndim != 1 or density.size < 3:
        raise ValueError("the densities must be one value a cycle point, three points at least")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("the densities must be finite and positive")
    return density / np.sqrt(np.roll(density, 1) * np.roll(density, -1))


def read_held(text, label, names):
    """Values printed after the 'held LABEL' line of a held point's file."""
    match = re.search(rf"^held {label}[ \t]*\n((?:[ \t]*\S+ = \S+[ \t]*\n)+)", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no operating point of held point {label} in its file")
    values = {}
    for line in match[1].splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"held point {label}: {line.strip()!r} does not parse") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"held point {label}: its file gives no {', '.join(missing[:3])}")
    return {name: values[name] for name in names}


# Noise plots

def read_raw(path):
    """Vectors of an ascii raw file as (name, array) pairs in file order.

    The noise plot can hold one name twice (two generators of one kind in
    a device), so the pairs are not merged.
    """
    text = Path(path).read_text(errors="replace")
    match = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not match or "\nValues:\n" not in text:
        raise ValueError(f"{path}: not an ascii raw file")
    count, length = int(match[1]), int(match[2])
    head, body = text.split("\nValues:\n", 1)
    if "\nVariables:\n" not in head:
        raise ValueError(f"{path}: no variable list")
    names = re.findall(r"^[ \t]+\d+[ \t]+(\S+)", head.split("\nVariables:\n", 1)[1], re.MULTILINE)
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variable names, header says {count}")
    numbers = body.split()
    if len(numbers) != length * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} values, {length * (count + 1)} expected")
    table = np.array(numbers, dtype=float).reshape(length, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return [(name.lower(), table[:, column]) for column, name in enumerate(names)]


def device_spectra(path):
    """Frequency, and per device the white and flicker densities (A^2/Hz
    or V^2/Hz, one-sided), from a noise plot written with generators.

    A generator vector is named after its device's total with a suffix;
    the totals themselves and the spectra of the whole output are skipped.
    """
    pairs = read_raw(path)
    if not pairs or pairs[0][0] != "frequency":
        raise ValueError(f"{path}: first vector is not frequency")
    frequency = pairs[0][1]
    names = {name for name, _ in pairs}
    white, flicker = {}, {}
    for name, density in pairs[1:]:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):].rpartition("_")[0]
        if not device or f"onoise_{device}" not in names:
            continue
        target = flicker if FLICKER.search(name) else white
        target[device] = target.get(device, 0.0) + density ** 2
    if not white:
        raise ValueError(f"{path}: no device generators in the noise plot")
    return frequency, white, flicker


def _noise_line(output, source):
    decades = NOISE_PER_DECADE
    return f"noise v({output}) {source} dec {decades} {NOISE_START:.4g} {NOISE_STOP:.4g} 1"


def ring_noise_deck(band, vdd, points, labels=None, nodeset=None):
    """Ring with its six nodes, vbp and vbn held, at each cycle point.

    The operating point's free nodes and device currents go first into
    pointN.txt, and every figure below is printed there too. .noise gives
    the short-circuit noise current of p1's holding source, and AC at a low
    frequency its response to vbp and to vbn. An AC run at 1 GHz on p1 at
    point 0 gives the node's capacitance. labels number the points (0 up by
    default), and nodeset maps free nodes to starting voltages for the
    operating point.
    """
    labels = range(len(points["p1"])) if labels is None else labels
    lines = ["set filetype=ascii"]
    for index, label in enumerate(labels):
        lines += [f"alter vh_{node} dc = {points[node][index]:.6f}" for node in RING_NODES + BIAS_NODES]
        # ngspice's notes on stderr can split a line of the log, so the prints go to a file
        out = f">> point{label}.txt"
        lines += ["op", f"echo held {label} {out}", f"print {' '.join(f'v({node})' for node in INNER_NODES)} {out}",
                  f"print {' '.join(CURRENTS)} {out}"]
        lines += [_noise_line("current", "vh_p1"), "setplot previous", f"write point{label}.raw"]
        lines.append("alter vh_p1 ac = 0")
        for bias in BIAS_NODES:
            lines += [f"alter vh_{bias} ac = 1", f"ac lin 1 {SENSE_FREQUENCY:.4g} {SENSE_FREQUENCY:.4g}",
                      f"echo sense {label} {bias} {out}", f"print real(i(vh_p1)) {out}", f"alter vh_{bias} ac = 0"]
        lines.append("alter vh_p1 ac = 1")
        if label == 0:
            lines += ["ac lin 1 1e9 1e9", f"echo capacitance {out}", f"print imag(i(vh_p1)) {out}"]
    lines.append("echo ring noise done")
    return _held_ring(band, vdd, points, "ring noise at the cycle points", "\n".join(lines), nodeset)


def _nodeset(values):
    return ".nodeset " + " ".join(f"v({node})={value:.6f}" for node, value in values.items()) if values else ""


def _held_ring(band, vdd, points, title, control, nodeset=None):
    holds = "\n".join(f"Vh_{node} {node} 0 {points[node][0]:.6f}" + (" ac 1" if node == "p1" else "")
                      for node in RING_NODES + BIAS_NODES)
    return f"""{title}
{{include}}
{HELD_OPTIONS}
Vdd vdd 0 {vdd}
{holds}
{_ring(band, vdd, buffers=False)}
{_nodeset(nodeset)}
Hcurrent current 0 Vh_p1 1
.control
{control}
.endc
.end
"""


def bias_noise_deck(band, vctrl, vdd, points, gains, nodeset=None):
    """Bias into the ring held at its first cycle point. The output is the
    frequency deviation (Hz) that the noise on the bias lines makes, each
    line weighted by its gain (Hz/V) in gains. The operating point goes
    into bias.txt as the held points' does."""
    out = ">> bias.txt"
    holds = "\n".join(f"Vh_{node} {node} 0 {points[node][0]:.6f}" for node in RING_NODES)
    return f"""bias noise
{{include}}
{HELD_OPTIONS}
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vctrl:.6f} ac 1
Xbias vctrl {" ".join(BIAS_NODES)} vdd 0 vco_bias
{holds}
{_ring(band, vdd, buffers=False)}
{_nodeset(nodeset)}
Bdeviation deviation 0 v = {" + ".join(f"{gains[node]:.6e}*v({node})" for node in BIAS_NODES)}
.control
set filetype=ascii
op
echo held 0 {out}
print {' '.join(f'v({node})' for node in INNER_NODES + BIAS_NODES)} {out}
print {' '.join(CURRENTS)} {out}
{_noise_line("deviation", "vctrl")}
setplot noise1
write bias.raw
echo bias noise done
.endc
.end
"""


def pump_deck(vctrl, vdd, code, noise):
    """Pump into a held vctrl. With noise, up and dn both on, as in the PFD
    reset pulse, and the output is the pump's short-circuit current noise.
    Without, up alone, and the log holds the up current."""
    codes = "\n".join(f"Vicp{k} icp{k} 0 {vdd * bit}" for k, bit in zip((4, 3, 2, 1, 0), bits(code, 5)))
    dn = vdd if noise else 0.0
    if noise:
        control = f"""set filetype=ascii
{_noise_line("current", "vh_ctrl")}
setplot noise1
write pump.raw
echo pump noise done"""
    else:
        control = "op\necho pump current\nprint i(vh_ctrl)\necho pump current done"
    return f"""pump {'noise' if noise else 'current'}
{{include}}
Vdd vdd 0 {vdd}
Vh_ctrl vctrl 0 {vctrl:.6f} ac 1
{codes}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {dn}
Vdnb dnb 0 {vdd - dn}
Xpump up upb dn dnb vctrl icp4 icp3 icp2 icp1 icp0 vdd 0 charge_pump
Cw_vctrl vctrl 0 {{cwire}}
Hcurrent current 0 Vh_ctrl 1
.control
{control}
.endc
.end
"""


# Clock path

# Replayed ring cycles of the clock path transient. The SHIL divider locks
# within the first two, and the feedback divider's start state gives fb a
# rising edge near the eighth.
CLOCK_CYCLES = 12
CLOCK_SAMPLES = 200
CLOCK_HARMONICS = 15
CLOCK_TRIM = trim.MIDDLE
OUTPUT_LOAD = 10e-15

# Held nodes of the clock path. Buffer b1 drives the SHIL divider and
# phase buffer i (prefix pi) drives clk_i. Buffer b2 drives the feedback
# divider (prefix fd), whose half-rate stage gives ck2 and whose retiming
# flip-flop gives fb.
CLOCK_NODES = ("p1", "n1", "b1_a", "b1_b", "ckp", "ckn", "i", "q", "ib", "qb", "pi_mid", "clk_i",
               "p2", "n2", "b2_a", "b2_b", "ckfb", "ckfb_dummy", "fd_xhalf_x", "fd_xhalf_y", "fd_half", "fd_halfb",
               "ck2", "fd_q0", "fd_xretime_x", "fd_xretime_y", "fd_fbb", "fb")
# The node whose edge starts each node's own, by the node's edge where it
# differs. A rising i is pulled up through the PMOS switch that ckn turns
# on, a falling i down through the NMOS switch of ckp. A TSPC stage's
# output falls through its clocked stack and rises once its precharged
# node y falls.
DRIVERS = {"clk_i": "pi_mid", "pi_mid": "i", "i": {"rise": "ckn", "fall": "ckp"}, "ckp": "b1_a", "ckn": "b1_b",
           "b1_a": "p1", "b1_b": "n1", "ckfb": "b2_a", "b2_a": "p2",
           "fd_xhalf_y": "ckfb", "fd_half": {"rise": "fd_xhalf_y", "fall": "ckfb"}, "fd_halfb": "fd_half",
           "ck2": "fd_halfb", "fd_xretime_y": "ck2", "fd_fbb": {"rise": "fd_xretime_y", "fall": "ck2"},
           "fb": "fd_fbb"}
FB_PATH = ("_fd_xhalf", "_fd_xretime", "nbn1_fd", "nbp1_fd", "nbn2_fd", "nbp2_fd", "non_fd", "nop_fd")
RING_INPUTS = ("p1", "n1", "p2", "n2")
OUTPUT_START = ("clk_i", "rise")
FEEDBACK_START = ("fb", "rise")

# PFD ports and its stack nodes. Every other node of the PFD (prefix pfd)
# is held. The stack nodes stay free, so that a lower device's noise reaches
# the output through the device above it.
PFD_PORTS = ("ref", "fb", "en", "up", "upb", "dn", "dnb")
PFD_FREE = ("sa", "ta", "sb", "tb", "tr", "te")
# A latch output falls through its evaluate stack on its input's rise and
# rises through its restoring PMOS once reset pulls its precharged node low.
PFD_DRIVERS = {"upb": "pfd_ua", "pfd_ua": "pfd_qa", "pfd_qa": {"fall": "ref", "rise": "pfd_ya"}, "pfd_ya": "pfd_rst",
               "dn": "pfd_qbt", "pfd_qbt": "pfd_qb", "pfd_qb": {"fall": "fb", "rise": "pfd_yb"}, "pfd_yb": "pfd_rst"}
PFD_STOPS = ("ref", "fb", "pfd_rst")
# Only the main switch gates upb and dn are traced, because they set when
# the pump's current enters vctrl. The reset chain is traced from rst on,
# because its shared part moves both pulses' ends alike and cancels.
PFD_EDGES = (("upb", "fall"), ("dn", "rise"), ("upb", "rise"), ("dn", "fall"))
PFD_EDGE_AT = 1.0e-9
PFD_ENABLE_AT = 0.3e-9
PFD_STOP = 2.5e-9
PFD_STEP = 0.5e-12

# The held clock decks shunt every node as the clock path transient does.
# With 1 TOhm, the held ck2 edge of the feedback divider solved to a device
# temperature of 4e5 K at ff_m40c, and held within the rails instead, the
# fd_fbb edge failed gmin and source stepping.
CLOCK_HELD_OPTIONS = ".options rshunt=1e10"

# Largest current of a holding source at a held edge. The stages drive
# below 0.5 mA, and a failed operating point reads amperes or more.
HOLD_CURRENT_LIMIT = 10e-3

# 250 MHz reference taken as an input: white floor with a 1/f corner
REFERENCE_FLOOR_DBC = -155.0
REFERENCE_CORNER = 100e3


def flatten(netlist_text, cell, prefix, ports):
    """Body of a subcircuit at the top level, its instances too: ports
    mapped by ports, internal nodes and device names taken under prefix,
    so that a source can hold an internal node."""
    header, body = cell_lines(netlist_text, cell)
    names = header.split()
    if sorted(names) != sorted(ports):
        raise ValueError(f"{cell} has ports {' '.join(names)}, not {' '.join(sorted(ports))}")
    lines = []
    for line in body:
        code = line.split("$", 1)[0].split()
        if code and code[0][0].lower() == "x":
            nodes = [ports.get(node.lower(), f"{prefix}_{node.lower()}") for node in code[1:-1]]
            inner, _ = cell_lines(netlist_text, code[-1])
            lines.append(flatten(netlist_text, code[-1], f"{prefix}_{code[0].lower()}",
                                 dict(zip(inner.split(), nodes))))
            continue
        element = element_nodes(line)
        if element is None:
            continue
        name, nodes = element
        mapped = [ports.get(node, f"{prefix}_{node}") for node in nodes]
        lines.append(" ".join([f"{name}_{prefix}"] + mapped + code[1 + len(nodes):]))
    return "\n".join(lines)


def _clock_cells(netlist_text, vdd, loads=True):
    """Buffers b1 and b2, the SHIL divider, phase buffer i and the feedback
    divider, flattened where a held node lies inside; with loads, the other
    three phase buffers and the loads of the IP too."""
    buffer_ports = ("p", "n", "ckp", "ckn", "vdd", "vss")
    trims = [f"trim{bit}" for bit in range(trim.BITS - 1, -1, -1)]
    levels = "\n".join(f"V{name} {name} 0 {vdd * bit}" for name, bit in zip(trims, bits(CLOCK_TRIM, trim.BITS)))
    divider_ports = ("ck", "nsel1", "nsel0", "fb", "ck2", "vdd", "vss")
    text = [levels,
            flatten(netlist_text, "vco_buffer", "b1", dict(zip(buffer_ports, ("p1", "n1", "ckp", "ckn", "vdd", "0")))),
            flatten(netlist_text, "vco_buffer", "b2",
                    dict(zip(buffer_ports, ("p2", "n2", "ckfb", "ckfb_dummy", "vdd", "0")))),
            "Xshil ckp ckn i q ib qb vdd 0 shil_divider",
            flatten(netlist_text, "phase_buffer", "pi",
                    dict(zip(["in"] + trims + ["out", "vdd", "vss"], ["i"] + trims + ["clk_i", "vdd", "0"]))),
            f"Vnsel1 nsel1 0 {vdd}", "Vnsel0 nsel0 0 0"]
    divider = flatten(netlist_text, "feedback_divider", "fd",
                      dict(zip(divider_ports, ("ckfb", "nsel1", "nsel0", "fb", "ck2", "vdd", "0")))).splitlines()
    if not loads:
        # The held decks keep only the divider's path from ckfb to fb. With q0
        # held, the counter's free dynamic nodes leave the operating point
        # singular.
        divider = [line for line in divider if line.split()[0].lower().endswith(FB_PATH)]
    text.append("\n".join(divider))
    if loads:
        text += [f"Xbuf_{phase} {phase} {' '.join(trims)} clk_{phase} vdd 0 phase_buffer" for phase in ("q", "ib", "qb")]
        text += [f"Cl_{phase} clk_{phase} 0 {OUTPUT_LOAD:.3e}" for phase in ("i", "q", "ib", "qb")]
        text += ["Nfbn fbl fb 0 0 nmos_lvt l=21n nfin=2", "Nfbp fbl fb vdd vdd pmos_lvt l=21n nfin=2",
                 "Nck2n ck2l ck2 0 0 nmos_lvt l=21n nfin=2", "Nck2p ck2l ck2 vdd vdd pmos_lvt l=21n nfin=2",
                 "Nldn 0 ckfb_dummy 0 0 nmos_lvt l=21n nfin=4", "Nldp vdd ckfb_dummy vdd vdd pmos_lvt l=21n nfin=4"]
        text += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("ckp", "ckn", "ckfb", "ckfb_dummy", "i", "q", "ib", "qb",
                                                          "fb", "ck2", "fbl", "ck2l")]
    return "\n".join(text)


def clock_path_deck(netlist_text, vdd, period, cycle):
    """The clock path driven by one cycle of the ring's p1, n1, p2 and n2
    (arrays of CLOCK_SAMPLES), repeated.

    Each ring node is replayed as its Fourier series up to CLOCK_HARMONICS,
    because a PWL source puts a breakpoint at every sample and takes five
    times the CPU.
    """
    sources = []
    for node in RING_INPUTS:
        series = np.fft.rfft(cycle[node]) / len(cycle[node])
        terms = [f"{series[0].real:.6f}"]
        for harmonic in range(1, CLOCK_HARMONICS + 1):
            value = 2 * series[harmonic]
            terms.append(f"{value.real:+.6e}*cos({2 * np.pi * harmonic / period:.8e}*time)"
                         f"{-value.imag:+.6e}*sin({2 * np.pi * harmonic / period:.8e}*time)")
        sources.append(f"Br_{node} {node} 0 v = " + "\n+ ".join(terms))
    step = period / CLOCK_SAMPLES
    stop = CLOCK_CYCLES * period
    return f""".options method=trap
* The TSPC stack nodes that only off devices reach leak too little at ss and
* -40 C for the operating point, as in the fbdiv bench.
.options rshunt=1e10
Vdd vdd 0 {vdd}
{chr(10).join(sources)}
{_clock_cells(netlist_text, vdd)}
* The operating point needs the Johnson counter in a start state, as in the fbdiv bench.
.ic v(fd_qb0)={vdd} v(fd_qb1)={vdd} v(fd_qb2)=0 v(fd_qb3)={vdd} v(fd_qb4)={vdd} v(fd_half)=0 v(fd_fbb)={vdd}
.tran {step / 4:.4e} {stop:.6e} 0 {step:.4e}
"""


def clock_chain(crossings, start, edge, before, drivers=DRIVERS, stops=RING_INPUTS):
    """The edges that make one output edge, last stage first: (node,
    direction, crossing time) back to the node of stops that starts the
    chain.

    crossings maps each node to a dict of 'rise' and 'fall' crossing
    times. The chain starts at the last edge of start in direction edge
    before the time before, and each stage's driver, named in drivers, is
    the node whose edge came last before its own.
    """
    chain = []
    node = start
    found = crossings[start][edge]
    found = found[found < before]
    if found.size == 0:
        raise ValueError(f"no {edge} edge of {start} before {before:.4g} s")
    time = float(found[-1])
    while True:
        chain.append((node, edge, time))
        if node in stops:
            return chain
        if node not in drivers:
            raise ValueError(f"{node} has no driver and ends no chain")
        driver = drivers[node][edge] if isinstance(drivers[node], dict) else drivers[node]
        best = None
        for direction in ("rise", "fall"):
            earlier = crossings[driver][direction]
            earlier = earlier[earlier < time]
            if earlier.size and (best is None or earlier[-1] > best[1]):
                best = (direction, float(earlier[-1]))
        if best is None:
            raise ValueError(f"no edge of {driver} before the {edge} edge of {node} at {time:.4g} s")
        node, (edge, time) = driver, best


def edge_jitter(frequency, white, flicker, window, current, edge_rate):
    """One-sided timing spectrum (s^2/Hz) of a stage's edges.

    A charge q on the node during its edge moves the crossing by q/I,
    where I is the current that the stage drives into the node there, and
    the node takes up its noise current over the window from its driver's
    edge to its own. white (A^2/Hz) then gives each edge a variance of
    white/2 window / I^2, independent from edge to edge at edge_rate, and
    flicker (A^2/Hz over frequency), slow against the window, a delay
    spectrum of flicker (window / I)^2.
    """
    frequency = _grid(frequency)
    for name, value in (("window", window), ("current", current), ("edge rate", edge_rate), ("white", white)):
        if not (math.isfinite(value) and (value > 0 or (name == "white" and value == 0))):
            raise ValueError(f"{name} must be finite and positive, not {value!r}")
    flicker = _spectrum(frequency, np.broadcast_to(np.asarray(flicker, dtype=float), frequency.shape), "flicker")
    gain = window / current
    return white * window / current ** 2 / edge_rate + flicker * gain ** 2


def timing_to_ssb(timing, f_carrier):
    """L(f) (1/Hz) of a carrier at f_carrier whose edges move by a one-sided
    timing spectrum (s^2/Hz)."""
    if not (math.isfinite(f_carrier) and f_carrier > 0):
        raise ValueError("carrier frequency must be finite and positive")
    return (2 * np.pi * f_carrier) ** 2 * np.asarray(timing, dtype=float) / 2


def reference_ssb(frequency, floor_dbc=REFERENCE_FLOOR_DBC, corner=REFERENCE_CORNER):
    """L(f) (1/Hz) of the reference: a white floor that rises as 1/f below
    corner."""
    frequency = _grid(frequency, minimum=1)
    if not (math.isfinite(floor_dbc) and math.isfinite(corner) and corner >= 0):
        raise ValueError("the floor must be finite and the corner finite and not negative")
    return 10 ** (floor_dbc / 10) * (1 + corner / frequency)


def vco_fom(l1m_dbc, f0, power_w):
    """Oscillator figure of merit (dBc/Hz) from L(1 MHz), the carrier and
    the power."""
    if not (math.isfinite(l1m_dbc) and math.isfinite(f0) and f0 > 0 and math.isfinite(power_w) and power_w > 0):
        raise ValueError("L(1 MHz) must be finite, f0 and power positive")
    return l1m_dbc - 20 * math.log10(f0 / 1e6) + 10 * math.log10(power_w / 1e-3)


def pll_fom(jitter_s, power_w):
    """PLL figure of merit (dB) from rms jitter and power."""
    if not (math.isfinite(jitter_s) and jitter_s > 0 and math.isfinite(power_w) and power_w > 0):
        raise ValueError("jitter and power must be finite and positive")
    return 10 * math.log10(jitter_s ** 2 * (power_w / 1e-3))


def clock_noise_deck(netlist_text, vdd, targets):
    """The clock path with every node of CLOCK_NODES held, at the edge of
    each target: targets is a list of (label, node, values), values a
    dict of node voltages. Every holding source's DC current goes into
    clock{label}.txt, and the target's short-circuit noise current into
    clock{label}.raw."""
    holds = "\n".join(f"Vh_{node} {node} 0 {targets[0][2][node]:.6f}" for node in CLOCK_NODES)
    # Hold the trim load's static nodes too. Left free at ff_m40c, its
    # capacitor devices leave the first operating point singular.
    holds += "\n" + "\n".join(f"Vs_{kind}{bit} pi_{kind}{bit} 0 {vdd * (level if kind == 'plate' else 1 - level)}"
                               for bit, level in zip(range(trim.BITS - 1, -1, -1), bits(CLOCK_TRIM, trim.BITS))
                               for kind in ("trimb", "plate"))
    senses = "\n".join(f"Hcur_{node} cur_{node} 0 Vh_{node} 1" for node in sorted({node for _, node, _ in targets}))
    lines = _held_edges("clock", CLOCK_NODES, targets)
    return f"""clock path noise at its edges
{{include}}
{CLOCK_HELD_OPTIONS}
Vdd vdd 0 {vdd}
{holds}
{_clock_cells(netlist_text, vdd, loads=False)}
{senses}
.control
{chr(10).join(lines)}
.endc
.end
"""


def _held_edges(prefix, nodes, targets):
    """Control lines that hold nodes at each target's values, print every
    holding source's current and run .noise on the target's node."""
    lines = ["set filetype=ascii"]
    for label, node, values in targets:
        lines += [f"alter vh_{name} dc = {values[name]:.6f}" for name in nodes]
        out = f">> {prefix}{label}.txt"
        lines += ["op", f"echo held {label} {out}", f"print {' '.join(f'i(vh_{name})' for name in nodes)} {out}",
                  f"alter vh_{node} ac = 1", _noise_line(f"cur_{node}", f"vh_{node}"), "setplot previous",
                  f"write {prefix}{label}.raw", f"alter vh_{node} ac = 0"]
    lines.append(f"echo {prefix} noise done")
    return lines


def _clock_crossings(waves, vdd, nodes=CLOCK_NODES):
    t = waves["time"]
    found = {}
    for node in nodes:
        v = waves[f"v({node})"]
        level = 0.5 * (np.max(v) + np.min(v)) if node in RING_INPUTS else vdd / 2
        found[node] = {edge: measure.crossings(t, v, level, edge) for edge in ("rise", "fall")}
    return found


def chain_targets(chains, waves, nodes, first=0):
    """Held points of every stage of the chains: each stage's node and
    edge, the window from its driver's edge to its own, and the transient's
    voltages of nodes at its edge. chains maps a path name to a chain of
    clock_chain, and labels count up from first."""
    targets = []
    for name, chain in chains.items():
        for (node, edge, time), (_, _, driven) in zip(chain[:-1], chain[1:]):
            values = {held: float(np.interp(time, waves["time"], waves[f"v({held})"])) for held in nodes}
            targets.append({"label": first + len(targets), "path": name, "node": node, "edge": edge,
                            "window": time - driven, "values": values})
    return targets


def _stage_timing(folder, prefix, target, nodes, f_white, grid, rate):
    """A held stage's current and noise from its files, and its timing spectrum."""
    label, node = target["label"], target["node"]
    printed = (folder / f"{prefix}{label}.txt").read_text(errors="replace")
    holds = read_held(printed, label, [f"i(vh_{name})" for name in nodes])
    worst = max(holds, key=lambda name: abs(holds[name]))
    if abs(holds[worst]) > HOLD_CURRENT_LIMIT:
        raise ValueError(f"{prefix} held point {label} ({node} {target['edge']}): {worst} reads {holds[worst]:.3e} A, "
                         "so its operating point is not a solution of the circuit")
    current = holds[f"i(vh_{node})"]
    # A rising node takes current from the circuit, which flows on into its holding source.
    sign = 1 if target["edge"] == "rise" else -1
    if not sign * current > 0:
        raise ValueError(f"{node} at its {target['edge']} edge draws {current:.3e} A, so the stage does not "
                         "drive the edge at the held point")
    frequency, white, flicker = device_spectra(folder / f"{prefix}{label}.raw")
    white_total = sum(resample(frequency, density, [f_white], device)[0] for device, density in white.items())
    flicker_total = sum(resample(frequency, density, grid, device) for device, density in flicker.items()) \
        if flicker else np.zeros(grid.size)
    spectrum = edge_jitter(grid, white_total, flicker_total, target["window"], abs(current), rate)
    target.update({"current": abs(current), "white": white_total,
                   "edge_rms": math.sqrt(white_total / 2 * target["window"]) / abs(current), "spectrum": spectrum})
    return spectrum


def _pfd_cell(netlist_text):
    return flatten(netlist_text, "pfd", "pfd", {**{port: port for port in PFD_PORTS}, "vdd": "vdd", "vss": "0"})


def pfd_nodes(netlist_text):
    """Held nodes of the PFD: its ports and every inside node but the stack nodes."""
    ports, body = cell_lines(netlist_text, "pfd")
    inside = set()
    for line in body:
        element = element_nodes(line)
        if element:
            inside |= set(element[1])
    inside -= set(ports.lower().split()) | set(PFD_FREE) | {"0"}
    return PFD_PORTS + tuple(f"pfd_{node}" for node in sorted(inside))


def pfd_path_deck(netlist_text, vdd, vctrl, icp_code):
    """The PFD into the pump at the lock's code and vctrl, enabled, then
    one reference edge with fb rising at the same time, as in lock."""
    codes = "\n".join(f"Vicp{k} icp{k} 0 {vdd * bit}" for k, bit in zip((4, 3, 2, 1, 0), bits(icp_code, 5)))
    pfd = _pfd_cell(netlist_text)
    inputs = []
    for name in ("ref", "fb"):
        inputs.append(f"""V{name}_src {name}_src 0 pulse(0 {vdd} {PFD_EDGE_AT:.4e} 20p 20p 1.98n 4n)
N{name}1n {name}_mid {name}_src 0 0 nmos_lvt l=21n nfin=2
N{name}1p {name}_mid {name}_src vdd vdd pmos_lvt l=21n nfin=2
N{name}2n {name} {name}_mid 0 0 nmos_lvt l=21n nfin=4
N{name}2p {name} {name}_mid vdd vdd pmos_lvt l=21n nfin=4
Cw_{name}_mid {name}_mid 0 {{cwire}}
Cw_{name} {name} 0 {{cwire}}""")
    wires = "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in ("up", "upb", "dn", "dnb"))
    return f""".options method=trap
Vdd vdd 0 {vdd}
{codes}
* ref and fb from ideal edges through two inverters each
{chr(10).join(inputs)}
* en low holds the latches in reset for the operating point.
Ven_src en_src 0 pwl(0 0 {PFD_ENABLE_AT:.4e} 0 {PFD_ENABLE_AT + 20e-12:.4e} {vdd})
Ren en_src en 1
{pfd}
Xpump up upb dn dnb vctrl icp4 icp3 icp2 icp1 icp0 vdd 0 charge_pump
* A small resistor keeps the holding source off the switching node, as in the pfd bench.
Vhold vhold 0 {vctrl:.6f}
Rhold vhold vctrl 1
{wires}
.tran {PFD_STEP:.4e} {PFD_STOP:.4e} 0 {PFD_STEP:.4e}
"""


def pfd_noise_deck(netlist_text, vdd, targets):
    """The PFD with every node of pfd_nodes() held, at the edge of each
    target, as clock_noise_deck holds the clock path, with its files
    named pfd{label}."""
    nodes = pfd_nodes(netlist_text)
    holds = "\n".join(f"Vh_{node} {node} 0 {targets[0][2][node]:.6f}" for node in nodes)
    senses = "\n".join(f"Hcur_{node} cur_{node} 0 Vh_{node} 1" for node in sorted({node for _, node, _ in targets}))
    pfd = _pfd_cell(netlist_text)
    lines = _held_edges("pfd", nodes, targets)
    return f"""pfd noise at its edges
{{include}}
{CLOCK_HELD_OPTIONS}
Vdd vdd 0 {vdd}
{holds}
{pfd}
{senses}
.control
{chr(10).join(lines)}
.endc
.end
"""


def pfd_path(work, header, netlist, vdd, vctrl, icp_code, f_white, f_ref, grid):
    """Timing spectrum (s^2/Hz) of the pump's switching at the reference
    rate, from the PFD's own devices, and a record of each stage.

    The ref and fb edges come from ideal sources at one time, so the
    feedback divider's edge noise, counted in the feedback path, is not
    counted twice. Each stage from ref, fb or rst to the main switch gates
    is held at its edge as the clock path's stages are.
    """
    netlist_text = Path(netlist).read_text()
    held = pfd_nodes(netlist_text)
    missing = (set(PFD_DRIVERS) | set(PFD_STOPS)) - set(held)
    if missing:
        raise ValueError(f"the pfd cell has no node {', '.join(sorted(missing))} of the traced edges")
    waves = spice.transient(work / "pfd_path", pfd_path_deck(netlist_text, vdd, vctrl, icp_code),
                            [f"v({node})" for node in held], title="pfd path", header=(header, netlist))
    nodes = sorted(set(PFD_DRIVERS) | set(PFD_STOPS) | {"upb", "dn"})
    found = _clock_crossings(waves, vdd, nodes)

    # Trace the set and reset edges of both main switch gates
    chains = {f"pfd {node} {edge}": clock_chain(found, node, edge, waves["time"][-1], PFD_DRIVERS, PFD_STOPS)
              for node, edge in PFD_EDGES}
    for name, chain in chains.items():
        if chain[-1][2] < PFD_EDGE_AT:
            raise ValueError(f"{name} traces back to {chain[-1][0]} at {chain[-1][2]:.4g} s, before the edge")
    targets = chain_targets(chains, waves, held)
    folder = work / "pfd_noise"
    deck = pfd_noise_deck(netlist_text, vdd, [(target["label"], target["node"], target["values"])
                                              for target in targets])
    _run_deck(folder, deck, header, netlist, [f"pfd{target['label']}.{kind}" for target in targets
                                              for kind in ("raw", "txt")], "pfd noise done")

    # Each stage's current at its edge and its noise
    timing = np.zeros(grid.size)
    for target in targets:
        target["path"] = "pfd"
        timing = timing + _stage_timing(folder, "pfd", target, held, f_white, grid, f_ref)
    return timing, targets


def clock_path(work, header, netlist, vdd, waves, begin, period, f_lock, f_ref, grid, vctrl, icp_code):
    """Timing spectra (s^2/Hz) of the rising edges of clk_i and of fb,
    from the clock path's own devices, and of the PFD's switching of the
    pump at the lock's vctrl and pump code.

    The clock path runs on one cycle of the ring's transient, and each
    stage's noise current is taken at its edge with every node held there.
    Returns the output, feedback and PFD spectra on grid and a record of
    each stage.
    """
    netlist_text = Path(netlist).read_text()
    cycle = sample_cycle(waves, begin, period, np.arange(CLOCK_SAMPLES) / CLOCK_SAMPLES, RING_INPUTS)
    clock_waves = spice.transient(work / "clock_path", clock_path_deck(netlist_text, vdd, period, cycle),
                                  [f"v({node})" for node in CLOCK_NODES], title="clock path", header=(header, netlist))
    t = clock_waves["time"]
    found = _clock_crossings(clock_waves, vdd)

    # Check that the SHIL divider halves the clock
    rises = found["i"]["rise"]
    rises = rises[rises > t[-1] - 8 * period]
    spacing = np.diff(rises) / (2 * period)
    if rises.size < 3 or np.any(np.abs(spacing - 1) > 0.05):
        raise ValueError(f"the SHIL divider does not halve the clock: i rises {spacing} of two ring periods apart")

    # Trace one edge of clk_i and one of fb back to the ring
    chains = {"output": clock_chain(found, *OUTPUT_START, t[-1] - period),
              "feedback": clock_chain(found, *FEEDBACK_START, t[-1] - period)}
    targets = chain_targets(chains, clock_waves, CLOCK_NODES)
    folder = work / "clock_noise"
    deck = clock_noise_deck(netlist_text, vdd, [(target["label"], target["node"], target["values"])
                                                for target in targets])
    _run_deck(folder, deck, header, netlist, [f"clock{target['label']}.{kind}" for target in targets
                                              for kind in ("raw", "txt")], "clock noise done")

    # Each stage's current at its edge and its noise
    timing = {"output": np.zeros(grid.size), "feedback": np.zeros(grid.size)}
    rates = {"output": f_lock / 2, "feedback": f_ref}
    for target in targets:
        timing[target["path"]] = timing[target["path"]] + _stage_timing(folder, "clock", target, CLOCK_NODES, f_lock,
                                                                         grid, rates[target["path"]])

    # Add the PFD's edges
    timing["pfd"], pfd_stages = pfd_path(work, header, netlist, vdd, vctrl, icp_code, f_lock, f_ref, grid)
    return timing, targets + pfd_stages

def _printed(log, marker, name):
    """Value printed as 'name = value' after an echo line marker."""
    match = re.search(rf"^{re.escape(marker)}\s*\n(?:.*\n)*?\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise ValueError(f"no {name} after '{marker}' in the log")
    value = float(match[1])
    if not math.isfinite(value):
        raise ValueError(f"{name} after '{marker}' is not finite")
    return value


def _run_deck(folder, deck, header, netlist, outputs, done):
    text = deck.replace("{include}", _include(header, netlist))
    return spice.run(folder, text, outputs=outputs, done_mark=done)


# Budget

def _temperature(header):
    match = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{header} sets no .temp")
    return float(match[1])


def _periodic(phases, values, grid):
    """Linear interpolation over one cycle, wrapping at its ends."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    return np.interp(grid, np.concatenate((phases - 1, phases, phases + 1)),
                     np.concatenate((values, values, values)))


def _isf_run(folder, header, netlist, vdd, band, vctrl, f0, offset, reference=False):
    starts = kick_times(f0, KICKS // 2, offset)
    vectors = [f"v({node})" for node in RING_NODES + BIAS_NODES]
    if reference:
        vectors += [f"v({node})" for node in INNER_NODES] + list(CURRENTS) + ["i(vring)"]
    waves = spice.transient(folder, isf_deck(band, vctrl, vdd, f0, starts), vectors,
                            title="ring impulse sensitivity", header=(header, netlist))
    phases, gains, residual = read_kicks(waves, starts, f0)
    return starts, waves, phases, gains, residual


class _Cycle:
    """One cycle of the free-running transient, sampled at any phase."""

    def __init__(self, waves, begin, period):
        self.waves, self.begin, self.period = waves, begin, period
        self.scales = current_scales(waves, begin, period)

    def held(self, phases):
        return sample_cycle(self.waves, self.begin, self.period, phases, RING_NODES + BIAS_NODES)

    def reference(self, phase):
        values = sample_cycle(self.waves, self.begin, self.period, [phase], INNER_NODES + CURRENTS)
        return {name: float(value[0]) for name, value in values.items()}


def _held_record(label, phase, values, folder, nodeset, cycle):
    """A held point's operating point judged against the transient, and its summed noise."""
    printed = (folder / f"point{label}.txt").read_text(errors="replace")
    raw = folder / f"point{label}.raw"
    reference = cycle.reference(phase)
    judged = judge_operating_point(read_held(printed, label, INNER_NODES + CURRENTS), reference, cycle.scales)
    spectra = device_spectra(raw)
    frequency, white, flicker = spectra
    f0 = 1 / cycle.period
    white_total = sum(resample(frequency, density, [f0], device)[0] for device, density in white.items())
    if not flicker:
        raise ValueError(f"{raw}: no flicker generators in the noise plot")
    flicker_total = sum(resample(frequency, density, [F_LOW], device)[0] for device, density in flicker.items())
    return {"label": label, "phase": phase, "values": values, "printed": printed, "nodeset": nodeset,
            "spectra": spectra, "judged": judged, "white": white_total, "flicker": flicker_total, "how": "as run"}


def _device_name(current):
    return current[1:].split("[")[0].split(".")[-1]


def _off(judged):
    return (f"{judged['node'].split('.')[-1]} {judged['volts'] * 1e3:.1f} mV and "
            f"{_device_name(judged['device'])} {100 * judged['fraction']:.1f} % of its peak off the transient")


def _describe(record, ratios=None):
    text = f"held point {record['label']:2d} at phase {record['phase']:.4f}: {_off(record['judged'])}"
    if ratios is not None:
        text += f", white and flicker noise {ratios[0]:.2f} and {ratios[1]:.2f} times the neighbours'"
    return text


def _ratios(held, index):
    white = neighbour_ratios([record["white"] for record in held])
    flicker = neighbour_ratios([record["flicker"] for record in held])
    return white[index], flicker[index]


def _judge_points(work, header, netlist, vdd, band, cycle):
    """Held points whose operating point follows the transient and whose
    noise stands in line with their neighbours.

    A point that fails is rerun alone, with the transient's free node
    voltages at its phase as a nodeset, then at a quarter of a point
    spacing either side. A point that still fails stops the budget.
    """
    held = []
    for index in range(POINTS):
        phase = index / POINTS
        values = {node: float(value[0]) for node, value in cycle.held([phase]).items()}
        held.append(_held_record(index, phase, values, work / "ring_noise", None, cycle))

    def rerun(index, accept):
        for attempt, shift in enumerate(NEARBY_PHASES):
            phase = ((index + shift) / POINTS) % 1.0
            values = {node: float(value[0]) for node, value in cycle.held([phase]).items()}
            nodeset = {node: value for node, value in cycle.reference(phase).items() if node in INNER_NODES}
            folder = work / f"ring_point{index}_{attempt}"
            deck = ring_noise_deck(band, vdd, {node: [value] for node, value in values.items()}, [index], nodeset)
            _run_deck(folder, deck, header, netlist, [f"point{index}.raw", f"point{index}.txt"], "ring noise done")
            record = _held_record(index, phase, values, folder, nodeset, cycle)
            record["how"] = f"rerun at phase {phase:.4f} from the transient's node voltages"
            trial = held[:index] + [record] + held[index + 1:]
            good = accept(trial)
            print(f"{_describe(record, _ratios(trial, index))}; {record['how']}: "
                  f"{'taken' if good else 'off again'}", flush=True)
            if good:
                held[index] = record
                return
        raise ValueError(f"held point {index} stays off after {len(NEARBY_PHASES)} reruns, so its noise "
                         "cannot be summed")

    # Rerun the points off the transient
    for index, record in enumerate(held):
        if not record["judged"]["good"]:
            print(f"{_describe(record)}, beyond {VOLTAGE_TOLERANCE * 1e3:.0f} mV or "
                  f"{100 * CURRENT_TOLERANCE:.0f} %", flush=True)
            rerun(index, lambda trial, index=index: trial[index]["judged"]["good"])

    # Rerun the points that stand out from their neighbours
    def in_line(trial, index):
        white, flicker = _ratios(trial, index)
        return trial[index]["judged"]["good"] and white <= WHITE_FACTOR and flicker <= FLICKER_FACTOR

    for index in range(POINTS):
        if not in_line(held, index):
            white, flicker = _ratios(held, index)
            print(f"{_describe(held[index], (white, flicker))}: above its neighbours by more than "
                  f"{WHITE_FACTOR:g} (white) or {FLICKER_FACTOR:g} (flicker)", flush=True)
            rerun(index, lambda trial, index=index: in_line(trial, index))

    # Report every point as summed
    for index, record in enumerate(held):
        if not in_line(held, index):
            raise ValueError(f"{_describe(record, _ratios(held, index))}: out of line after the reruns")
        print(f"{_describe(record, _ratios(held, index))}; {record['how']}", flush=True)
    return held


def _bias_run(work, header, netlist, vdd, band, vctrl, cycle, first, slopes):
    """Bias noise run, judged against the transient as the held points are.
    The bias drives its four lines here, so they are judged too. A run
    off the transient is rerun once with the transient's voltages as a
    nodeset."""
    points = {node: [value] for node, value in first["values"].items()}
    reference = cycle.reference(first["phase"])
    reference.update({node: first["values"][node] for node in BIAS_NODES})
    nodesets = [first["nodeset"], {node: value for node, value in reference.items() if not node.startswith("@")}]
    for attempt, nodeset in enumerate(nodesets):
        folder = work / ("bias_noise" if attempt == 0 else "bias_noise_rerun")
        _run_deck(folder, bias_noise_deck(band, vctrl, vdd, points, slopes, nodeset),
                  header, netlist, ("bias.raw", "bias.txt"), "bias noise done")
        held = read_held((folder / "bias.txt").read_text(errors="replace"), 0, list(reference))
        judged = judge_operating_point(held, reference, cycle.scales)
        how = "with the transient's node voltages as a nodeset" if nodeset else "as run"
        print(f"bias noise run, ring held at phase {first['phase']:.4f}: {_off(judged)}; {how}: "
              f"{'taken' if judged['good'] else 'rejected'}", flush=True)
        if judged["good"]:
            return folder
    raise ValueError("the bias noise run stays off the transient with a nodeset, so its noise cannot be summed")


def _ring_power(waves, starts, vdd, cycles=4):
    """Power of the ring and its bias on their own supply over the last
    whole cycles before the first kick."""
    level = 0.5 * (np.max(waves["v(p1)"]) + np.min(waves["v(p1)"]))
    rises = measure.crossings(waves["time"], waves["v(p1)"], level, "rise")
    rises = rises[rises < starts[0]]
    if rises.size < cycles + 1:
        raise ValueError(f"{rises.size} rises of p1 before the first kick, {cycles + 1} needed for the ring's power")
    return measure.supply_power(waves["time"], waves["i(vring)"], vdd, rises[-cycles - 1], rises[-1])


def budget(work, header, netlist, vdd, band, vctrl, loop, power_w=None, icp_code=None, overlap=PUMP_OVERLAP,
           workers=2):
    """Integrated random jitter of the locked loop at one corner, by source.

    work is a folder for the runs, header and netlist are included in
    every deck, band and vctrl give the lock point and loop holds the
    parameters of mqc.loopmodel at the corner. icp_code is the pump code,
    found from the pump's current at code 16 when not given, and overlap
    the time for which up and dn both conduct in each reference period,
    and workers the number of ngspice runs at a time. Returns the figures, the spectra by source (L(f), 1/Hz, one-sided
    densities throughout) and the lines to print. Raises ValueError or
    SpiceError when a run fails or reads wrong.
    """
    values = loopmodel.check(loop)
    if not (math.isfinite(overlap) and 0 < overlap < 0.5 / values["f_ref"]):
        raise ValueError(f"overlap must be positive and under half a reference period, not {overlap!r}")
    vdd, vctrl = float(vdd), float(vctrl)
    if int(band) != band or not 0 <= band <= 15:
        raise ValueError(f"band must be a code from 0 to 15, not {band!r}")
    band = int(band)
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(vctrl) and 0 < vctrl < vdd):
        raise ValueError("vdd and vctrl must be finite, with 0 < vctrl < vdd")
    if power_w is not None and not (math.isfinite(power_w) and power_w > 0):
        raise ValueError("power_w must be finite and positive")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    temperature = _temperature(header)
    f_lock = values["n"] * values["f_ref"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Run the impulse sensitivity transients
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(_isf_run, work / f"isf{k}", header, netlist, vdd, band, vctrl, f_lock, 0.5 * k,
                            k == 0) for k in (0, 1)]
        runs = [job.result() for job in jobs]
    kick_phases = np.concatenate([run[2] for run in runs])
    kick_gains = np.concatenate([run[3] for run in runs])
    residual = max(run[4] for run in runs)
    cycle = _Cycle(runs[0][1], *cycle_timing(runs[0][1], runs[0][0]))
    f0 = 1 / cycle.period
    points = cycle.held(np.arange(POINTS) / POINTS)
    power_ring = _ring_power(runs[0][1], runs[0][0], vdd)
    grid = band_grid()

    # Run .noise at the cycle points and of the pump
    if icp_code is None:
        log, _ = _run_deck(work / "pump_current", pump_deck(vctrl, vdd, PUMP_LSB_CODE, noise=False),
                           header, netlist, (), "pump current done")
        lsb = _printed(log, "pump current", "i(vh_ctrl)") / PUMP_LSB_CODE
        if not lsb > 0:
            raise ValueError(f"pump up current reads {lsb * PUMP_LSB_CODE:.3g} A at code {PUMP_LSB_CODE}")
        icp_code = int(np.clip(round(values["icp"] / lsb), 1, 31))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        ring_job = pool.submit(_run_deck, work / "ring_noise", ring_noise_deck(band, vdd, points), header, netlist,
                               [f"point{k}.{kind}" for k in range(POINTS) for kind in ("raw", "txt")],
                               "ring noise done")
        pump_job = pool.submit(_run_deck, work / "pump_noise", pump_deck(vctrl, vdd, icp_code, noise=True),
                               header, netlist, ("pump.raw",), "pump noise done")
        clock_job = pool.submit(clock_path, work, header, netlist, vdd, runs[0][1], cycle.begin, cycle.period,
                                f_lock, values["f_ref"], grid, vctrl, icp_code)
        ring_job.result()
        pump_job.result()
        clock_timing, clock_stages = clock_job.result()

    # Judge the held points, and rerun those that fail
    held = _judge_points(work, header, netlist, vdd, band, cycle)

    # Put sensitivity and node noise on one phase grid
    phase = np.arange(4 * POINTS) / (4 * POINTS)
    point_phase = np.array([record["phase"] for record in held])
    gamma = _periodic(kick_phases, kick_gains, phase)
    white, flicker = {}, {}
    # The white densities are flat from 10 MHz up, and are read at the
    # carrier, where the sensitivity's fundamental folds them down.
    for index in range(POINTS):
        frequency, device_white, device_flicker = held[index]["spectra"]
        for device, density in device_white.items():
            white.setdefault(device, np.zeros(POINTS))[index] = resample(frequency, density, [f0], device)[0]
        for device, density in device_flicker.items():
            flicker.setdefault(device, np.zeros((POINTS, grid.size)))[index] = resample(frequency, density, grid,
                                                                                       device)
    white = {device: _periodic(point_phase, density, phase) for device, density in white.items()}
    flicker = {device: np.array([_periodic(point_phase, np.sqrt(density[:, k]), phase) ** 2
                                 for k in range(grid.size)]).T for device, density in flicker.items()}
    # The ring is symmetric, so every node has p1's sensitivity and noise, shifted by its own phase.
    ring_thermal, ring_flicker = free_running(grid, gamma, white, flicker)

    # Find the bias gains from the held-node currents
    slopes = {}
    for bias in BIAS_NODES:
        # A current that the circuit drives into p1 flows on into the holding source's positive terminal.
        sense = np.array([_printed(held[k]["printed"], f"sense {k} {bias}", "real(i(vh_p1))") for k in range(POINTS)])
        slopes[bias] = len(RING_NODES) * np.mean(gamma * _periodic(point_phase, sense, phase)) / (2 * np.pi)
    capacitance = -_printed(held[0]["printed"], "capacitance", "imag(i(vh_p1))") / (2 * np.pi * 1e9)
    bias_folder = _bias_run(work, header, netlist, vdd, band, vctrl, cycle, held[0], slopes)
    frequency, bias_white, bias_flicker = device_spectra(bias_folder / "bias.raw")
    raw = dict(read_raw(bias_folder / "bias.raw"))
    if not {"onoise_spectrum", "inoise_spectrum"} <= set(raw):
        raise ValueError(f"{bias_folder / 'bias.raw'}: no output or input spectrum")
    kvco_estimate = float(resample(frequency, raw["onoise_spectrum"] / raw["inoise_spectrum"], [1e6])[0])
    # Stop on a tuning slope far from the measured one, because the
    # sensitivities or the bias would then not be those of the locked ring.
    if not 0.75 < kvco_estimate / values["kvco"] < 1.25:
        raise ValueError(f"Kvco from the sensitivities is {kvco_estimate / 1e9:.4g} GHz/V against "
                         f"{values['kvco'] / 1e9:.4g} measured, so the sensitivities or the bias are off")
    bias_thermal = resample(frequency, sum(bias_white.values()), grid, "bias white") / (2 * grid ** 2)
    bias_slow = resample(frequency, sum(bias_flicker.values()), grid, "bias flicker") / (2 * grid ** 2) \
        if bias_flicker else np.zeros(grid.size)

    # Gate the pump noise to the reset pulse
    # White noise passes in proportion to the on-time, and flicker, which is
    # slow against the reference period, in proportion to its square.
    frequency, pump_white, pump_flicker = device_spectra(work / "pump_noise" / "pump.raw")
    duty = overlap * values["f_ref"]
    pump_current = duty * resample(frequency, sum(pump_white.values()), grid, "pump white")
    if pump_flicker:
        pump_current = pump_current + duty ** 2 * resample(frequency, sum(pump_flicker.values()), grid,
                                                           "pump flicker")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # Take each source through its loop transfer
    # The pump and resistor densities are one-sided, and L(f) is half the
    # one-sided phase spectrum. The clock path's output edges lie outside
    # the loop. Its feedback edges move the divider's output as the
    # reference's edges do, so they reach the ring through the same
    # low-pass as the reference.
    gains = transfers(values, grid)
    resistor_density = 4 * BOLTZMANN * (temperature + 273.15) * values["r1"]
    parts = {
        "ring_devices_thermal": ring_thermal * gains["ring"],
        "ring_devices_flicker": ring_flicker * gains["ring"],
        "bias_thermal": bias_thermal * gains["ring"],
        "bias_flicker": bias_slow * gains["ring"],
        "pump": pump_current * gains["pump"] / 2,
        "resistor": resistor_density * gains["resistor"] / 2,
        "clock_output": timing_to_ssb(clock_timing["output"], f_lock),
        "clock_feedback": timing_to_ssb(clock_timing["feedback"], values["f_ref"]) * gains["reference"],
        "clock_pfd": timing_to_ssb(clock_timing["pfd"], values["f_ref"]) * gains["reference"],
    }
    spectra = {
        "ring_thermal": parts["ring_devices_thermal"] + parts["bias_thermal"],
        "ring_flicker": parts["ring_devices_flicker"] + parts["bias_flicker"],
        "pump": parts["pump"],
        "resistor": parts["resistor"],
        "clock_path": parts["clock_output"] + parts["clock_feedback"] + parts["clock_pfd"],
    }
    reference = reference_ssb(grid) * gains["reference"]
    variances = {name: phase_variance(grid, density) for name, density in spectra.items()}
    part_variances = {name: phase_variance(grid, density) for name, density in parts.items()}
    fractions, largest = shares(variances)
    total = sum(variances.values())
    omega = 2 * np.pi * f_lock

    def ps(variance):
        return math.sqrt(variance) / omega * 1e12

    jitter_ps = ps(total)
    devices_variance = part_variances["ring_devices_thermal"] + part_variances["ring_devices_flicker"]
    bias_variance = part_variances["bias_thermal"] + part_variances["bias_flicker"]
    free_devices = ring_thermal + ring_flicker
    free_bias = bias_thermal + bias_slow

    def dbc(values, offset):
        return 10 * math.log10(float(np.interp(math.log(offset), np.log(grid), values)))

    l1m = dbc(free_devices + free_bias, 1e6)
    result = {
        "jitter_ps": jitter_ps,
        "jitter_ring_ps": ps(variances["ring_thermal"] + variances["ring_flicker"]),
        "jitter_ring_devices_ps": ps(devices_variance),
        "jitter_bias_ps": ps(bias_variance),
        "jitter_pump_ps": ps(variances["pump"]),
        "jitter_resistor_ps": ps(variances["resistor"]),
        "jitter_clock_path_ps": ps(variances["clock_path"]),
        "jitter_clock_output_ps": ps(part_variances["clock_output"]),
        "jitter_clock_feedback_ps": ps(part_variances["clock_feedback"]),
        "jitter_clock_pfd_ps": ps(part_variances["clock_pfd"]),
        "reference_jitter_ps": ps(phase_variance(grid, reference)),
        "shares": fractions,
        "largest": largest,
        "frequency": grid,
        "spectra": spectra,
        "parts": parts,
        "total": sum(spectra.values()),
        "reference": reference,
        "free_running": free_devices + free_bias,
        "free_running_devices": free_devices,
        "free_running_bias": free_bias,
        "f0": f0,
        "f_lock": f_lock,
        "vco_l1m_dbc_hz": l1m,
        "vco_power_w": power_ring,
        "vco_fom_dbc_hz": vco_fom(l1m, f0, power_ring),
        "clock_stages": clock_stages,
        "kvco_estimate": kvco_estimate,
        "icp_code": icp_code,
        "cpu_s": cpu,
    }
    gamma_rms = math.sqrt(np.mean(gamma ** 2))
    swing = float(np.ptp(points["p1"]))
    stages = "; ".join(f"{stage['path']} {stage['node']} {stage['edge']}, {stage['window'] * 1e12:.1f} ps from its"
                       f" driver, {stage['current'] * 1e6:.0f} uA, {stage['edge_rms'] * 1e15:.0f} fs an edge"
                       for stage in clock_stages)
    floor = 10 * math.log10(reference_ssb([F_LOW])[0])

    lines = [
        "# jitter_*, share_*: estimate from simulated impulse sensitivity and .noise device spectra (ngspice has no"
        " periodic noise analysis and its devices are silent in transient); 10 kHz to 100 MHz, rms timing jitter"
        " of the rising edges of clk_i, the 2.5 GHz output (the ring, pump and resistor give the same timing at the"
        " VCO output); reference taken as noiseless",
        f"# ring at band {band}, vctrl {vctrl:.4f} V: {f0 / 1e9:.4f} GHz free-running, {KICKS} kicks of"
        f" {KICK_CHARGE * 1e18:.0f} aC on p1 ({100 * KICK_CHARGE / (capacitance * swing):.2f} % of"
        f" {capacitance * 1e15:.1f} fF x {swing:.3f} V), edge fit residual {residual * 1e15:.1f} fs",
        f"# impulse sensitivity: rms {gamma_rms * 1e-15:.4f} rad/fC, mean {np.mean(gamma) * 1e-15:.5f} rad/fC,"
        f" normalised rms {gamma_rms * capacitance * swing:.3f}",
        f"# ring free-running L(1 MHz): {l1m:.1f} dBc/Hz, ring devices alone"
        f" {dbc(free_devices, 1e6):.1f}, bias alone {dbc(free_bias, 1e6):.1f}",
        f"# ring jitter by part: devices {ps(devices_variance):.3f} ps, bias {ps(bias_variance):.3f} ps",
        f"# held points: {POINTS} judged against the transient (free nodes within {VOLTAGE_TOLERANCE * 1e3:.0f} mV,"
        f" device currents within {100 * CURRENT_TOLERANCE:.0f} % of their peak) and against their neighbours"
        f" (white noise within {WHITE_FACTOR:g}, flicker within {FLICKER_FACTOR:g} times their geometric mean);"
        " rerun: "
        + (", ".join(f"point {record['label']} at phase {record['phase']:.4f}" for record in held
                     if record["how"] != "as run") or "none")
        + ("; bias noise run rerun with a nodeset" if bias_folder.name != "bias_noise" else ""),
        f"# bias: Kvco from the sensitivities {kvco_estimate / 1e9:.3f} GHz/V against {values['kvco'] / 1e9:.3f}"
        " in the loop",
        f"# pump: code {icp_code}, noise with up and dn on for {overlap * 1e12:.0f} ps of each reference"
        f" period (white x {duty:.4f}, flicker x {duty ** 2:.2e})",
        f"# resistor: 4kT R1 at {temperature:g} C, R1 = {values['r1'] / 1e3:.2f} kOhm",
        "# clock path: buffer b1, SHIL divider and phase buffer i (trim code"
        f" {CLOCK_TRIM}) to clk_i, outside the loop, {result['jitter_clock_output_ps']:.3f} ps; buffer b2 and the"
        f" feedback divider to fb, low-passed by the loop as the reference is, {result['jitter_clock_feedback_ps']:.3f}"
        " ps; the PFD's set and reset edges of upb and dn, from ideal ref and fb edges at one time into the pump at"
        f" code {icp_code}, low-passed as the reference is, {result['jitter_clock_pfd_ps']:.3f} ps;"
        " each stage's noise current at its edge with every clock node held there, taken up over the time from its"
        " driver's edge and divided by the current it drives; the SHIL divider taken as retimed by every clock"
        " edge that its feed-forward cells switch on",
        f"# clock path stages: {stages}",
        f"# loop: sampled, {values['icp'] * 1e6:.1f} uA, {values['kvco'] / 1e9:.3f} GHz/V, N {values['n']:g};"
        f" largest source {largest}; noise CPU {cpu:.0f} s",
        f"jitter_ps = {jitter_ps:.4f}",
        f"jitter_ring_ps = {result['jitter_ring_ps']:.4f}",
        f"jitter_pump_ps = {result['jitter_pump_ps']:.4f}",
        f"jitter_resistor_ps = {result['jitter_resistor_ps']:.4f}",
        f"jitter_clock_path_ps = {result['jitter_clock_path_ps']:.4f}",
    ]
    lines += [f"share_{name} = {fractions[name]:.4f}" for name in SOURCES]
    lines += [
        f"# reference_jitter_ps: the 250 MHz reference's own phase noise as an input, a floor of"
        f" {REFERENCE_FLOOR_DBC:g} dBc/Hz rising as 1/f below {REFERENCE_CORNER / 1e3:g} kHz ({floor:.1f} dBc/Hz at"
        f" 10 kHz), through N^2 times the closed loop's low-pass; not in jitter_ps",
        f"reference_jitter_ps = {result['reference_jitter_ps']:.4f}",
        f"# vco_*: ring and its bias free-running at band {band}, vctrl {vctrl:.4f} V; power from their own"
        " supply in the impulse sensitivity transient, buffers on another; L(1 MHz) of ring devices and bias",
        f"vco_f0_ghz = {f0 / 1e9:.4f}",
        f"vco_l1m_dbc_hz = {l1m:.2f}",
        f"vco_power_mw = {power_ring * 1e3:.4f}",
        f"vco_fom_dbc_hz = {result['vco_fom_dbc_hz']:.2f}",
    ]
    if power_w is not None:
        result["fom_db"] = pll_fom(jitter_ps * 1e-12, power_w)
        lines.append(f"fom_db = {result['fom_db']:.2f}")
    result["lines"] = lines
    write_spectra(work / "spectra.csv", result, {
        "corner": os.environ.get("SIGNOFF_CORNER", Path(header).parent.name), "band": band,
        "vctrl_v": f"{vctrl:.4f}", "f_lock_hz": f"{f_lock:.6e}", "jitter_ps": f"{jitter_ps:.4f}",
        "reference_jitter_ps": f"{result['reference_jitter_ps']:.4f}",
        "source": "schematic; estimate from impulse sensitivity and .noise; L(f) referred to the VCO carrier"})
    return result


# Spectra file and plot

COLUMNS = ("frequency_hz",) + SOURCES + ("bias", "total", "free_running", "reference")
LABELS = {"ring_thermal": "ring, thermal", "ring_flicker": "ring, flicker", "pump": "charge pump",
          "resistor": "filter resistor", "clock_path": "clock path: buffers, dividers, phase buffer, PFD"}


def write_spectra(path, result, notes):
    """L(f) (1/Hz) by source as CSV, after '# key = value' lines."""
    bias = result["parts"]["bias_thermal"] + result["parts"]["bias_flicker"]
    table = np.column_stack([result["frequency"]] + [result["spectra"][name] for name in SOURCES]
                            + [bias, result["total"], result["free_running"], result["reference"]])
    lines = [f"# {key} = {value}" for key, value in notes.items()]
    lines.append(",".join(COLUMNS))
    lines += [",".join(f"{value:.6e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def read_spectra(path):
    """Notes and columns of a spectra file, checked for shape and values."""
    text = Path(path).read_text()
    notes = dict(re.findall(r"^# (\w+) = (.*)$", text, re.MULTILINE))
    rows = [line for line in text.splitlines() if line and not line.startswith("#")]
    if not rows or rows[0].split(",") != list(COLUMNS):
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
    fields = [row.split(",") for row in rows[1:]]
    if len(fields) < 2 or any(len(row) != len(COLUMNS) for row in fields):
        raise ValueError(f"{path}: rows must hold {len(COLUMNS)} values, two rows at least")
    try:
        table = np.array([[float(field) for field in row] for row in fields])
    except ValueError:
        raise ValueError(f"{path}: a row does not parse") from None
    columns = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    frequency = _grid(columns["frequency_hz"])
    for name in COLUMNS[1:]:
        _spectrum(frequency, columns[name], name)
    if frequency[0] > F_LOW * (1 + 1e-9) or frequency[-1] < F_HIGH * (1 - 1e-9):
        raise ValueError(f"{path}: spectra stop short of {F_LOW:.0f} to {F_HIGH:.0f} Hz")
    return notes, columns


def plot(spectra, out, title):
    """Closed-loop L(f) by source and in total, with the free-running ring."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    notes, columns = read_spectra(spectra)
    frequency = columns["frequency_hz"]
    floor = 1e-30

    def dbc(values):
        return 10 * np.log10(np.maximum(values, floor))

    figure, axes = plt.subplots(figsize=(8, 4), dpi=100)
    axes.semilogx(frequency, dbc(columns["free_running"]), color="0.6", linestyle="--",
                  label="ring, free-running")
    for name in SOURCES:
        axes.semilogx(frequency, dbc(columns[name]), label=LABELS[name])
    axes.semilogx(frequency, dbc(columns["bias"]), color="tab:blue", linestyle=":",
                  label="of the ring, its bias")
    axes.semilogx(frequency, dbc(columns["total"]), color="black", linewidth=2,
                  label=f"total, {float(notes.get('jitter_ps', 'nan')):.2f} ps rms")
    axes.semilogx(frequency, dbc(columns["reference"]), color="tab:brown", linestyle="-.",
                  label=f"reference input, not in the total, {float(notes.get('reference_jitter_ps', 'nan')):.2f} ps")
    top = 10 * np.ceil(dbc(columns["total"]).max() / 10) + 20
    axes.set_ylim(top - 100, top)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) at the VCO carrier (dBc/Hz)")
    axes.set_title(f"{title}\nestimate from impulse sensitivity and .noise, schematic", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)
    print(f"wrote {out}")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mqc.noise",
                                     description="Run the noise budget at a lock point, or plot a run's spectra.")
    parser.add_argument("--band", type=int, help="band code of the lock point")
    parser.add_argument("--vctrl", type=float, help="control voltage of the lock point (V)")
    parser.add_argument("--icp-ua", type=float, help="pump current (uA)")
    parser.add_argument("--kvco-ghz-per-v", type=float, help="oscillator gain at the lock point (GHz/V)")
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--power-mw", type=float)
    parser.add_argument("--plot", help="PNG to draw a run's phase noise in")
    parser.add_argument("--run", help="folder of a budget run (its spectra.csv) for --plot")
    parser.add_argument("--title", help="first title line of the plot, naming the run")
    args = parser.parse_args(argv)

    # plot a finished run
    if args.plot:
        if not args.run:
            sys.exit("error: --plot needs --run FOLDER")
        folder = Path(args.run)
        try:
            notes, _ = read_spectra(folder / "spectra.csv")
            title = args.title or (f"Locked phase noise, {notes.get('corner', folder)}, band {notes.get('band')},"
                                   f" vctrl {notes.get('vctrl_v')} V")
            plot(folder / "spectra.csv", args.plot, title)
        except (OSError, ValueError) as error:
            sys.exit(f"error: {error}")
        return

    # run the budget in a sign-off bench's environment
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        sys.exit("error: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if None in (args.band, args.vctrl, args.icp_ua, args.kvco_ghz_per_v):
        sys.exit("error: --band, --vctrl, --icp-ua and --kvco-ghz-per-v are needed")
    rscale = float(os.environ.get("SIGNOFF_RSCALE", "1.0"))
    cscale = float(os.environ.get("SIGNOFF_CSCALE", "1.0"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    loop = dict(icp=args.icp_ua * 1e-6, kvco=args.kvco_ghz_per_v * 1e9, n=args.n, r1=10e3 * rscale,
                c1=16e-12 * cscale, c2=0.4e-12 * cscale, f_ref=250e6)
    work = Path(os.environ.get("SIGNOFF_DIR", "build/noise")) / "noise"
    power = args.power_mw * 1e-3 if args.power_mw else None
    try:
        result = budget(work, header, netlist, vdd, args.band, args.vctrl, loop, power)
    except (ValueError, spice.SpiceError) as error:
        sys.exit(f"error: {error}")
    for line in result["lines"]:
        print(line, flush=True)


if __name__ == "__main__":
    main()
