"""Sampled charge-pump PLL model"""

import math

import numpy as np
import control
from scipy import linalg, optimize

KEYS = ("icp", "kvco", "n", "r1", "c1", "c2", "f_ref")

# A fourth-order Pade approximant of exp(-s T/2) is within 1e-5 rad of the
# exact phase up to f_ref/2, far below anything the figures resolve.
PADE_ORDER = 4

# Time responses are built in nanoseconds, because the Pade terms in
# seconds give state matrices whose exponentials overflow.
NANOSECOND = 1e-9

# sampled=True picks the z form. An event-driven pump with real pulse widths
# follows it to 0.02 %, while the half-period delay overstates the phase lag
# (peaking 0.5 dB high on the first filter).
FORMS = {True: "z", "z": "z", "delay": "delay", False: "continuous", "continuous": "continuous"}


def check(params):
    """Return the parameters as floats, or raise ValueError."""
    if not isinstance(params, dict):
        raise ValueError("loop parameters must be a dict")
    missing = [key for key in KEYS if key not in params]
    unknown = [key for key in params if key not in KEYS]
    if missing or unknown:
        raise ValueError(f"loop parameters: missing {missing}, unknown {unknown}")
    values = {}
    for key in KEYS:
        try:
            value = float(params[key])
        except (TypeError, ValueError):
            raise ValueError(f"loop parameter {key} = {params[key]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"loop parameter {key} = {value} must be finite and positive")
        values[key] = value
    return values


def at_corner(params, rscale, cscale, icp_tracks_r=True):
    """Parameters at a passive corner.

    The pump's reference current is set by a resistor of the filter's own
    kind, so by default Icp moves as 1/rscale and Icp*R1 holds.
    """
    values = check(params)
    if not (rscale > 0 and cscale > 0):
        raise ValueError("rscale and cscale must be positive")
    values["r1"] *= rscale
    values["c1"] *= cscale
    values["c2"] *= cscale
    if icp_tracks_r:
        values["icp"] /= rscale
    return values


def _form(sampled):
    if not isinstance(sampled, (bool, str)) or sampled not in FORMS:
        raise ValueError(f"sampled must be True, False, 'delay', 'z' or 'continuous', not {sampled!r}")
    return FORMS[sampled]


def _continuous(values, unit=1.0):
    """Open loop without sampling, with s in rad per `unit` seconds."""
    s = control.tf("s") / unit
    icp, kvco, n = values["icp"], values["kvco"], values["n"]
    r1, c1, c2 = values["r1"], values["c1"], values["c2"]

    # filter impedance and loop gain
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return control.minreal((icp / (2 * np.pi)) * z * (2 * np.pi * kvco / s) / n, verbose=False)


def _pade(values, unit=1.0):
    num, den = control.pade(0.5 / values["f_ref"] / unit, PADE_ORDER)
    return control.tf(num, den)


def _impulse_invariant(values):
    """z-domain loop gain: each reference edge delivers its charge as an
    impulse, and the divider phase is sampled at the next edges."""
    period = 1 / values["f_ref"]
    sampled = control.sample_system(_continuous(values, NANOSECOND), period / NANOSECOND,
                                    method="impulse")
    return control.tf(sampled.num[0][0], sampled.den[0][0], period)


def open_loop(params, sampled=True):
    """Open-loop gain.

    sampled=True (or "z"): exact z-domain model, impulse-invariant for
    the pump, with sample time 1/f_ref.
    sampled="delay": the PFD's sampling as a delay of half a reference
    period, by a Pade approximant of order PADE_ORDER.
    sampled=False (or "continuous"): the continuous model.
    """
    values = check(params)
    form = _form(sampled)
    if form == "z":
        return _impulse_invariant(values)
    gain = _continuous(values)
    if form == "delay":
        gain = gain * _pade(values)
    return gain


def closed_loop(params, sampled=True):
    """Phase transfer from reference to output divided by N (1 at DC).

    For the z form this is the divider phase at the reference edges.
    """
    return control.feedback(open_loop(params, sampled), 1)


def _responder(values, form):
    """Function giving loop gain and closed-loop output response at given
    frequencies in Hz."""
    path = _continuous(values)
    if form == "z":
        sampled = _impulse_invariant(values)

        def response(frequency):
            s = 2j * np.pi * np.asarray(frequency)
            loop = sampled(np.exp(s / values["f_ref"]))
            # the output between samples follows the continuous path
            return loop, path(s) / (1 + loop)
        return response

    delay = _pade(values) if form == "delay" else None

    def response(frequency):
        s = 2j * np.pi * np.asarray(frequency)
        loop = path(s) if delay is None else path(s) * delay(s)
        return loop, loop / (1 + loop)
    return response


def figures(params, sampled=True):
    """Crossover (Hz), phase margin (degrees), -3 dB bandwidth (Hz, half
    power) and peaking (dB) of the loop, searched below f_ref/2.

    For the z form the crossover and margin are those of the loop gain on
    the unit circle, and the closed-loop figures those of the output phase.
    """
    values = check(params)
    form = _form(sampled)
    top = 0.499 * values["f_ref"]
    grid = np.logspace(np.log10(values["f_ref"]) - 5, np.log10(top), 4001)
    response = _responder(values, form)
    loop, closed = response(grid)

    def loop_at(frequency):
        return response(frequency)[0]

    def closed_at(frequency):
        return response(frequency)[1]

    # crossover and margin
    magnitude = np.abs(loop)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise ValueError("loop gain does not cross unity below f_ref/2")
    index = np.flatnonzero(magnitude < 1)[0]
    crossover = optimize.brentq(lambda f: np.log(abs(loop_at(f))), grid[index - 1], grid[index],
                                xtol=1e-6)
    phase = np.unwrap(np.angle(np.append(loop[:index], loop_at(crossover))))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    margin = 180 + np.degrees(phase[-1])

    # bandwidth at half power
    gain = np.abs(closed)
    below = np.flatnonzero(gain >= 1 / np.sqrt(2))
    if below.size == 0 or below[-1] == grid.size - 1:
        raise ValueError("closed loop has no -3 dB point below f_ref/2")
    last = below[-1]
    bandwidth = optimize.brentq(lambda f: abs(closed_at(f)) - 1 / np.sqrt(2),
                                grid[last], grid[last + 1], xtol=1e-6)

    # peak near the grid maximum
    peak = int(np.argmax(gain))
    bounds = (grid[max(peak - 1, 0)], grid[min(peak + 1, grid.size - 1)])
    refined = optimize.minimize_scalar(lambda f: -abs(closed_at(f)), bounds=bounds,
                                       method="bounded", options={"xatol": 1e-3})
    peaking = 20 * np.log10(max(gain[peak], -refined.fun))

    return {
        "crossover_hz": float(crossover),
        "phase_margin_deg": float(margin),
        "bandwidth_hz": float(bandwidth),
        "peaking_db": float(peaking),
    }


def step_response(params, t, sampled=True):
    """Output phase (divided by N) after a unit reference phase step at
    t = 0, at the times t in seconds.

    For the z form the step reaches the PFD at the reference edge at t = 0,
    and each edge adds its charge as an impulse into the filter.
    """
    values = check(params)
    form = _form(sampled)
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0) or t[0] < 0:
        raise ValueError("t must be increasing, finite and not negative")
    if form != "z":
        gain = _continuous(values, NANOSECOND)
        if form == "delay":
            gain = gain * _pade(values, NANOSECOND)
        system = control.ss(control.feedback(gain, 1))
        a, b = np.asarray(system.A), np.asarray(system.B)
        c, d = np.asarray(system.C).ravel(), float(np.asarray(system.D).ravel()[0])

        # integrate the step exactly at each time, so t need not be uniform
        poles, vectors = linalg.eig(a)
        if np.linalg.cond(vectors) < 1e8:
            left = c @ vectors
            right = np.linalg.solve(vectors, b.ravel())
            growth = np.expm1(np.outer(t / NANOSECOND, poles)) / poles
            return np.real(growth @ (left * right)) + d
        size = a.shape[0]
        augmented = np.zeros((size + 1, size + 1))
        augmented[:size, :size] = a
        augmented[:size, size:] = b
        return np.array([c @ linalg.expm(augmented * time)[:size, size] + d for time in t / NANOSECOND])

    # state of the continuous path, in nanoseconds
    path = control.ss(_continuous(values, NANOSECOND))
    a, b, c = np.asarray(path.A), np.asarray(path.B).ravel(), np.asarray(path.C).ravel()
    period = 1 / values["f_ref"] / NANOSECOND
    hop = linalg.expm(a * period)

    # run edge by edge, then fill in between the edges
    edges = int(np.floor(t[-1] / NANOSECOND / period)) + 1
    after = np.zeros((edges, a.shape[0]))
    state = np.zeros(a.shape[0])
    for edge in range(edges):
        error = 1.0 - c @ state
        state = state + b * period * error
        after[edge] = state
        state = hop @ state
    output = np.empty(t.size)
    for index, time in enumerate(t / NANOSECOND):
        edge = int(np.floor(time / period))
        output[index] = c @ linalg.expm(a * (time - edge * period)) @ after[edge]
    return output
