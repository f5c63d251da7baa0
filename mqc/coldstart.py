"""Block fits and cold-start records"""

import re

import numpy as np

from mqc import measure

WINDOW = re.compile(r"cold_start window (.*)$", re.MULTILINE)
EVENT = re.compile(r"cold_start (locked|cal_fail|write) (.*)$", re.MULTILINE)
FIELD = re.compile(r"(\w+)=(-?\d+)")
WINDOW_FIELDS = ("t_ps", "vsel", "band", "vsel_open", "band_open", "nsel", "count")
EVENT_FIELDS = {"locked": ("t_ps", "band", "icp", "nsel"), "cal_fail": ("t_ps", "band", "icp"),
                "write": ("t_ps", "addr", "data")}
EDGE = re.compile(r"^(ref|fb) (\d+)$")

# vsel codes of the preset taps
LOW_TAP = 1
MID_TAP = 2
HIGH_TAP = 3

# band search: 32-cycle windows of VCO/2, fail beyond a sixteenth of the target
SEARCH_CYCLES = 32
ERROR_SHIFT = 4


def _fields(text, names, line):
    values = dict((key, int(value)) for key, value in FIELD.findall(text))
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"cold-start record without {', '.join(missing)}: {line!r}")
    return {name: values[name] for name in names}


def read_records(log_text):
    """Count windows and lock or calibration-failure events from a cold-start log, in time order."""
    windows = [_fields(match[1], WINDOW_FIELDS, match[0]) for match in WINDOW.finditer(log_text)]
    events = [dict(_fields(match[2], EVENT_FIELDS[match[1]], match[0]), kind=match[1])
              for match in EVENT.finditer(log_text)]
    for records in (windows, events):
        times = [record["t_ps"] for record in records]
        if times != sorted(times):
            raise ValueError("cold-start records are not in time order")
    return windows, events


def tap_counts(windows, band, before_ps):
    """Last counts at the low and high taps on a band before a time, as (low, high).

    A window belongs to the tap and band that were set as its gate opened, because the logic moves
    to the next tap as it reads the count.
    """
    found = {}
    for window in windows:
        if window["t_ps"] > before_ps or window["band_open"] != band:
            continue
        if window["vsel_open"] in (LOW_TAP, HIGH_TAP):
            found[window["vsel_open"]] = window["count"]
    missing = [name for name, code in (("low", LOW_TAP), ("high", HIGH_TAP)) if code not in found]
    if missing:
        raise ValueError(f"no count at the {' and '.join(missing)} tap on band {band}")
    return found[LOW_TAP], found[HIGH_TAP]


def search_margin(windows, band, ratio, after_ps, before_ps):
    """Band search's room at a ratio, as (count, error, limit, margin) in counts.

    The count is the last one at the mid tap on the chosen band between two
    times, error its distance from the target of 32 cycles x N / 2, and the
    margin the fail limit (a sixteenth of the target) less the error.
    """
    target = SEARCH_CYCLES * ratio // 2
    counts = [window["count"] for window in windows
              if after_ps < window["t_ps"] <= before_ps and window["vsel_open"] == MID_TAP
              and window["band_open"] == band]
    if not counts:
        raise ValueError(f"no count at the mid tap on band {band} between {after_ps} and {before_ps} ps")
    error = abs(counts[-1] - target)
    limit = target >> ERROR_SHIFT
    return counts[-1], error, limit, limit - error


def read_edges(text):
    """Reference and feedback edge times in seconds from the top's edge log, in fs."""
    edges = {"ref": [], "fb": []}
    for line in text.splitlines():
        match = EDGE.match(line.strip())
        if not match:
            raise ValueError(f"edge log line does not parse: {line!r}")
        edges[match[1]].append(int(match[2]) * 1e-15)
    for name, times in edges.items():
        if len(times) < 2:
            raise ValueError(f"{len(times)} {name} edges in the edge log, two needed")
        if any(b <= a for a, b in zip(times, times[1:])):
            raise ValueError(f"{name} edges are not increasing")
    return np.array(edges["ref"]), np.array(edges["fb"])


def phase_settled(ref_edges, fb_edges, since, band, until=None):
    """Time from since after which the phase error stays within band up to until, or None.

    The error at each reference edge is that of measure.phase_error, so a
    reference edge more than half a feedback period past the last feedback
    edge, as a run stops, has no partner and is left out. None means the
    error is still outside the band at the last reference edge.
    """
    ref = np.asarray(ref_edges, dtype=float)
    ref = ref[(ref > since) & (ref <= (np.inf if until is None else until))]
    ref, errors = measure.paired_phase_error(ref, fb_edges)
    outside = np.flatnonzero(np.abs(errors) > band)
    if outside.size == 0:
        return float(ref[0] - since)
    if outside[-1] == ref.size - 1:
        return None
    return float(ref[outside[-1] + 1] - since)


def fit_tuning(vctrl, frequency, centre):
    """Quadratic tuning curve about centre, as (f, slope, curvature) with f = f + slope*dv + curvature*dv^2."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape:
        raise ValueError("vctrl and frequency must be 1-D arrays of one length")
    if vctrl.size < 4:
        raise ValueError(f"{vctrl.size} points, at least 4 needed for a curve with its curvature")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))) or np.any(frequency <= 0):
        raise ValueError("points must be finite with positive frequencies")
    if np.unique(vctrl).size != vctrl.size:
        raise ValueError("repeated control voltage")
    curvature, slope, value = np.polyfit(vctrl - centre, frequency, 2)
    return float(value), float(slope), float(curvature)


def tuning(fit, vctrl, centre):
    """Frequency and slope of a fitted tuning curve at vctrl."""
    value, slope, curvature = fit
    dv = np.asarray(vctrl, dtype=float) - centre
    return value + slope * dv + curvature * dv ** 2, slope + 2 * curvature * dv


def zero_crossing(offsets, charges):
    """Offset at which a least-squares line through (offset, charge) crosses zero."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise ValueError("need at least two (offset, charge) pairs")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets and charges must be finite")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise ValueError("net charge does not rise with the offset")
    return float(-intercept / slope)


def edge_delay(clock_edges, output_edges):
    """Mean delay from each output edge back to the last clock edge before it."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if clock_edges.ndim != 1 or output_edges.ndim != 1 or output_edges.size == 0:
        raise ValueError("need clock edges and at least one output edge")
    if np.any(np.diff(clock_edges) <= 0):
        raise ValueError("clock edges are not increasing")
    delays = []
    for edge in output_edges:
        earlier = clock_edges[clock_edges < edge]
        if earlier.size == 0:
            raise ValueError(f"output edge at {edge:.4e} s has no clock edge before it")
        delays.append(edge - earlier[-1])
    return float(np.mean(delays))
