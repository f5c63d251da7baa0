"""Waveform measurements"""

import os

import numpy as np


def _check_series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and signal must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but the signal has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _check_edges(edges, name="edges", minimum=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if edges.size < minimum:
        raise ValueError(f"{name}: {edges.size} edges, at least {minimum} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return edges


# File input

def load_wrdata(path):
    """Read an ngspice ``wrdata`` file written with ``wr_vecnames`` and
    ``wr_singlescale``.

    Returns a dict of arrays keyed by the lower-case vector name, with
    ``time`` first. A voltage ``v(x)`` is also stored as ``x`` unless that
    name is already taken.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, "r", encoding="ascii", errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise ValueError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the
    # file was cut off, possibly inside a number that would still parse.
    if not text.endswith("\n"):
        raise ValueError(f"{path}: file ends in the middle of a row")

    lines = [line for line in text.splitlines() if line.strip()]
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in the header")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data rows")

    # parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: row does not parse") from None
        if not all(np.isfinite(row)):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(row)
    data = np.array(rows)

    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time is not strictly increasing")

    vectors = {name: data[:, column].copy() for column, name in enumerate(names)}
    for name in names:
        if name.startswith("v(") and name.endswith(")"):
            bare = name[2:-1]
            if bare and bare not in vectors:
                vectors[bare] = vectors[name]
    return vectors


# Edges and periods

def crossings(t, v, level, edge="rise", hysteresis=None):
    """Times at which ``v`` crosses ``level``, linearly interpolated.

    Hysteresis rule: a rising crossing counts only after the signal has
    been at or below ``level - h`` and is then confirmed when the signal
    reaches ``level + h``. Its time is that of the last upward pass
    through ``level`` before the confirmation. Falling edges mirror this.
    ``h`` defaults to 5 % of the signal's peak-to-peak swing. Returns an
    empty array when the signal never crosses.
    """
    t, v = _check_series(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level is not finite")
    if hysteresis is None:
        hysteresis = 0.05 * (v.max() - v.min())
    hysteresis = float(hysteresis)
    if not np.isfinite(hysteresis) or hysteresis < 0:
        raise ValueError("hysteresis must be finite and not negative")

    # work on rising edges only
    if edge == "fall":
        v = -v
        level = -level
    low = level - hysteresis
    high = level + hysteresis

    # visit only the steps that change zone or pass the level
    zone = np.where(v <= low, -1, np.where(v >= high, 1, 0))
    passes = (v[:-1] < level) & (v[1:] >= level)
    steps = np.flatnonzero((zone[1:] != zone[:-1]) | passes) + 1

    times = []
    armed = bool(zone[0] == -1)
    candidate = None
    for index in steps:
        before, after = v[index - 1], v[index]
        if zone[index] == -1:
            armed = True
        if armed and before < level <= after:
            fraction = (level - before) / (after - before)
            candidate = t[index - 1] + fraction * (t[index] - t[index - 1])
        if armed and candidate is not None and zone[index] == 1:
            times.append(candidate)
            armed = False
            candidate = None
    return np.array(times)


def periods(edges):
    """Intervals between successive edges."""
    edges = _check_edges(edges)
    return np.diff(edges)


def frequency(t, v, level, skip=0):
    """Mean frequency over whole periods between rising edges, after
    dropping the first ``skip`` edges."""
    if int(skip) != skip or skip < 0:
        raise ValueError("skip must be a whole number, not negative")
    edges = crossings(t, v, level, "rise")[int(skip):]
    if edges.size < 2:
        raise ValueError(f"only {edges.size} rising edges after skipping {skip}, two needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


# Loop phase

def phase_error(ref_edges, fb_edges):
    """Signed time error (feedback minus reference) for each reference edge,
    paired with the nearest feedback edge.

    Reference edges more than half a median feedback period outside the
    span of the feedback edges have no partner and are dropped.
    """
    return paired_phase_error(ref_edges, fb_edges)[1]


def paired_phase_error(ref_edges, fb_edges):
    """The reference edges that phase_error pairs, and their errors."""
    ref = _check_edges(ref_edges, "reference edges", 1)
    fb = _check_edges(fb_edges, "feedback edges", 2)
    half = 0.5 * np.median(np.diff(fb))
    ref = ref[(ref >= fb[0] - half) & (ref <= fb[-1] + half)]

    # pick the nearest feedback edge
    right = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    left = right - 1
    nearest = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), fb[left], fb[right])
    if ref.size < 2:
        raise ValueError(f"only {ref.size} reference edges paired, two needed")
    return ref, nearest - ref


# Quadrature

def edge_spacings(edges_i, edges_q, edges_ib, edges_qb):
    """Rising-edge spacings i to q, q to ib, ib to qb and qb to the next i
    for each whole cycle of i, as an array of shape (cycles, 4) in seconds.

    Every cycle of i must hold exactly one edge of each other phase, in
    the order q, ib, qb. Edges before the first i edge or after the last
    whole cycle are ignored.
    """
    phases = {
        "i": _check_edges(edges_i, "i edges", 2),
        "q": _check_edges(edges_q, "q edges", 1),
        "ib": _check_edges(edges_ib, "ib edges", 1),
        "qb": _check_edges(edges_qb, "qb edges", 1),
    }
    start = phases["i"]
    rows = []
    for cycle in range(start.size - 1):
        begin, end = start[cycle], start[cycle + 1]
        picked = [begin]
        for name in ("q", "ib", "qb"):
            inside = phases[name][(phases[name] > begin) & (phases[name] < end)]
            if inside.size != 1:
                raise ValueError(
                    f"cycle {cycle} of i ({begin:.6g} s) holds {inside.size} {name} edges, not one")
            picked.append(inside[0])
        picked.append(end)
        spacing = np.diff(picked)
        if np.any(spacing <= 0):
            raise ValueError(f"cycle {cycle} of i ({begin:.6g} s): edges out of order i, q, ib, qb")
        rows.append(spacing)
    return np.array(rows)


def spacing_error(spacings):
    """Worst |spacing - period/4| over every cycle, with each cycle's own
    period (the sum of its four spacings)."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.ndim != 2 or spacings.shape[1] != 4 or spacings.shape[0] < 1:
        raise ValueError(f"spacings must have shape (cycles, 4), not {spacings.shape}")
    if not np.all(np.isfinite(spacings)) or np.any(spacings <= 0):
        raise ValueError("spacings must be finite and positive")
    quarter = spacings.sum(axis=1, keepdims=True) / 4
    return float(np.max(np.abs(spacings - quarter)))


def duty_cycle(t, v, level):
    """High fraction (0 to 1) over the whole periods from the first rising
    edge to the last one."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise ValueError(f"only {rises.size} rising edges, two needed")
    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"period at {begin:.6g} s holds {inside.size} falling edges, not one")
        high += inside[0] - begin
    return high / (rises[-1] - rises[0])


# Supply

def supply_power(t, current, vdd, t_start, t_stop):
    """Mean power drawn from a supply over [t_start, t_stop].

    ``current`` is the ngspice current of the supply's voltage source,
    which is positive flowing into its positive terminal. A supply that
    delivers power therefore reads negative, and the drawn current is
    ``-current``. ``vdd`` is a number or a waveform on the same time base.
    """
    t, current = _check_series(t, current)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), t.shape)
    if not np.all(np.isfinite(vdd)):
        raise ValueError("vdd holds a non-finite value")
    t_start, t_stop = float(t_start), float(t_stop)
    if not t_start < t_stop:
        raise ValueError("t_start must come before t_stop")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s is outside the data, {t[0]:.6g} to {t[-1]:.6g} s")

    # clip to the window, interpolating at its ends
    power = -vdd * current
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, power)], power[inside],
                             [np.interp(t_stop, t, power)]))
    return float(np.trapezoid(values, times) / (t_stop - t_start))


def worst(values):
    """The value of largest magnitude, with its sign. On an exact tie in
    magnitude the positive value wins, so the answer does not depend on
    the order."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite value")
    largest = np.max(np.abs(values))
    return float(largest if largest in values else -largest)
