"""Step-response comparison"""

import numpy as np


def _series(times, phase, name):
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if times.ndim != 1 or phase.ndim != 1:
        raise ValueError(f"{name}: times and phase must be one-dimensional")
    if times.size != phase.size:
        raise ValueError(f"{name}: {times.size} times but {phase.size} phase values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(phase))):
        raise ValueError(f"{name}: non-finite value")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name}: times are not strictly increasing")

    # keep the cycles from the step on
    after = times >= 0
    if np.count_nonzero(after) < 2:
        raise ValueError(f"{name}: fewer than two samples after the step")
    return times[after], phase[after]


def step_error_pct(times_a, phase_a, times_b, phase_b, step):
    """Largest difference of two phase-step responses, in percent of the step.

    Times are in seconds from the step, one sample a reference cycle, and
    samples before the step are ignored. Both responses are compared at
    every sample of either, with linear interpolation in between, so the
    answer does not depend on the order of the arguments. Both must cover
    the same cycles: a series that starts or ends more than half a cycle
    away from the other is taken as truncated and raises ValueError.
    """
    step = float(step)
    if not np.isfinite(step) or step == 0:
        raise ValueError("the step must be finite and not zero")
    times_a, phase_a = _series(times_a, phase_a, "first response")
    times_b, phase_b = _series(times_b, phase_b, "second response")

    # both must span the same cycles
    half = 0.5 * max(np.median(np.diff(times_a)), np.median(np.diff(times_b)))
    if abs(times_a[0] - times_b[0]) > half or abs(times_a[-1] - times_b[-1]) > half:
        raise ValueError(
            f"responses cover {times_a[0]:.4g} to {times_a[-1]:.4g} s and "
            f"{times_b[0]:.4g} to {times_b[-1]:.4g} s, so one is truncated")

    # resample both on the union of their cycles
    start = max(times_a[0], times_b[0])
    stop = min(times_a[-1], times_b[-1])
    grid = np.union1d(times_a, times_b)
    grid = grid[(grid >= start) & (grid <= stop)]
    difference = np.interp(grid, times_a, phase_a) - np.interp(grid, times_b, phase_b)
    return float(100.0 * np.max(np.abs(difference)) / abs(step))
