"""Loop model tests"""

import numpy as np
import pytest
from scipy import linalg, optimize

from mqc import loopmodel

MHZ = 1e6
CORNERS = (0.8, 1.0, 1.2)

# Filter of the first plan, and the filter that replaced it
FIRST = dict(icp=80e-6, kvco=2e9, n=20, r1=11e3, c1=4e-12, c2=0.33e-12, f_ref=250e6)
PLAN = dict(FIRST, r1=10e3, c1=16e-12, c2=0.4e-12)

# The design review quotes peaking to 0.1 dB and bandwidth to 0.1 MHz, so a
# reading may sit 0.05 away from it by rounding alone. 0.01 more covers the
# Pade and search error, which is below 0.001 dB here.
PEAKING_TOLERANCE = 0.06
BANDWIDTH_TOLERANCE = 0.06 * MHZ


def figures_at(params, scale, sampled=True):
    values = loopmodel.figures(loopmodel.at_corner(params, scale, scale), sampled)
    print(f"scale {scale}, {sampled}: crossover {values['crossover_hz'] / MHZ:.2f} MHz, "
          f"margin {values['phase_margin_deg']:.1f} deg, bandwidth {values['bandwidth_hz'] / MHZ:.2f} MHz, "
          f"peaking {values['peaking_db']:.2f} dB")
    return values


# Design review figures, which come from the half-period delay

@pytest.mark.parametrize("scale, peaking", [(1.0, 2.2), (1.2, 1.9), (0.8, 3.0)])
def test_first_filter_peaking_with_delay(scale, peaking):
    assert figures_at(FIRST, scale, "delay")["peaking_db"] == pytest.approx(peaking, abs=PEAKING_TOLERANCE)


def test_first_filter_bandwidth_at_low_passives_with_delay():
    assert figures_at(FIRST, 0.8, "delay")["bandwidth_hz"] == pytest.approx(25.3 * MHZ, abs=BANDWIDTH_TOLERANCE)


def test_first_filter_margin_capped_without_delay():
    assert figures_at(FIRST, 1.0, sampled=False)["phase_margin_deg"] == pytest.approx(59, abs=0.5)


def test_continuous_model_reads_less_peaking_than_delay():
    sampled = figures_at(FIRST, 1.0, "delay")["peaking_db"]
    continuous = figures_at(FIRST, 1.0, sampled=False)["peaking_db"]
    assert 0.3 < sampled - continuous < 0.7


def test_plan_filter_review_figures_with_delay():
    results = [figures_at(PLAN, scale, "delay") for scale in CORNERS]
    assert max(result["peaking_db"] for result in results) == pytest.approx(0.9, abs=PEAKING_TOLERANCE)
    for result in results:
        assert 20.8 * MHZ - BANDWIDTH_TOLERANCE <= result["bandwidth_hz"] <= 21.4 * MHZ + BANDWIDTH_TOLERANCE


@pytest.mark.parametrize("sampled", [True, "delay"])
@pytest.mark.parametrize("scale", CORNERS)
def test_plan_filter_meets_limits(scale, sampled):
    result = figures_at(PLAN, scale, sampled)
    assert 15 * MHZ <= result["bandwidth_hz"] <= 25 * MHZ
    assert result["peaking_db"] <= 1.5


@pytest.mark.xfail(strict=True, reason=(
    "The exact sampled model reads 1.75 dB for the first filter at tt, not 2.2 dB. "
    "The review's figure comes from the half-period delay, which adds phase lag that "
    "narrow pump pulses do not have. An event-driven pump with real pulse widths "
    "follows the exact model (see the pulse-level tests below)."))
def test_sampled_model_reads_first_filter_peaking():
    assert figures_at(FIRST, 1.0)["peaking_db"] == pytest.approx(2.2, abs=PEAKING_TOLERANCE)


def test_first_filter_fails_peaking_limit_in_exact_model():
    assert figures_at(FIRST, 1.0)["peaking_db"] > 1.5


# Pade approximant against the exact delay

def test_pade_matches_exact_delay():
    values = loopmodel.check(FIRST)
    frequency = np.logspace(6, np.log10(0.499 * values["f_ref"]), 400)
    s = 2j * np.pi * frequency
    exact = loopmodel.open_loop(FIRST, sampled=False)(s) * np.exp(-s / (2 * values["f_ref"]))
    pade = loopmodel.open_loop(FIRST, sampled="delay")(s)
    assert np.max(np.abs(pade / exact - 1)) < 1e-4


# Gross errors show in the bandwidth

@pytest.mark.parametrize("sampled", [True, "delay"])
@pytest.mark.parametrize("change", [dict(icp=2 * PLAN["icp"]), dict(icp=PLAN["icp"] / 2),
                                    dict(n=2 * PLAN["n"]), dict(n=PLAN["n"] / 2)])
def test_factor_of_two_leaves_bandwidth_window(change, sampled):
    bandwidth = figures_at(dict(PLAN, **change), 1.0, sampled)["bandwidth_hz"]
    assert not 15 * MHZ <= bandwidth <= 25 * MHZ


# Closed loop and step response

@pytest.mark.parametrize("sampled", [True, "z", False])
def test_closed_loop_is_one_at_dc(sampled):
    closed = loopmodel.closed_loop(PLAN, sampled)
    assert abs(complex(closed.dcgain())) == pytest.approx(1, abs=1e-9)


@pytest.mark.parametrize("sampled", [True, "z", False])
def test_step_response_settles(sampled):
    t = np.linspace(0, 1e-6, 2001)
    response = loopmodel.step_response(PLAN, t, sampled)
    print(f"{sampled}: overshoot {response.max() - 1:.3f}, final {response[-1]:.6f}")
    assert response[0] == pytest.approx(0, abs=1e-9)
    assert response[-1] == pytest.approx(1, abs=1e-3)
    assert 0 < response.max() - 1 < 0.3


def test_z_step_matches_discrete_closed_loop():
    period = 1 / PLAN["f_ref"]
    edges = np.arange(1, 200) * period
    ours = loopmodel.step_response(PLAN, edges, "z")
    closed = loopmodel.closed_loop(PLAN, "z")
    reference = closed.step_response(T=np.arange(0, 200) * period).outputs.ravel()[1:]
    assert ours == pytest.approx(reference, abs=1e-6)


# Pulse-level reference

def pulse_level_step(params, step, periods, points=8):
    """Divider phase (cycles, divided by step) of an event-driven pump loop
    with real pulse widths after the reference edges advance by step cycles
    from the edge at t = 0 on."""
    period = 1 / params["f_ref"]
    r1, c1, c2 = params["r1"], params["c1"], params["c2"]
    matrix = np.zeros((4, 4))
    matrix[:3, :3] = [[-1 / (r1 * c1), 1 / (r1 * c1), 0],
                      [1 / (r1 * c2), -1 / (r1 * c2), 0],
                      [0, params["kvco"] / params["n"], 0]]
    matrix[1, 3] = 1 / c2

    def advance(state, span, current):
        exponential = linalg.expm(matrix * span)
        return exponential[:3, :3] @ state + exponential[:3, 3] * current

    def feedback_edge(state, now, edge, current):
        return optimize.brentq(lambda time: time / period + advance(state, time - now, current)[2] - edge,
                               now, now + 2 * period, xtol=1e-18)

    state, now = np.zeros(3), -period / 2
    times, phases = [], []
    for edge in range(periods):
        reference = (edge - step) * period
        feedback = feedback_edge(state, now, edge, 0.0)
        for time in np.linspace(now, min(reference, feedback), points, endpoint=False)[1:]:
            times.append(time)
            phases.append(advance(state, time - now, 0.0)[2])

        # the early edge starts the pulse, the late one ends it
        if reference <= feedback:
            state, now = advance(state, reference - now, 0.0), reference
            feedback = feedback_edge(state, now, edge, params["icp"])
            state, now = advance(state, feedback - now, params["icp"]), feedback
        else:
            state, now = advance(state, feedback - now, 0.0), feedback
            state, now = advance(state, reference - now, -params["icp"]), reference
        times.append(now)
        phases.append(state[2])
    times = np.array(times) + step * period
    keep = times > 0
    return times[keep], np.array(phases)[keep] / step


@pytest.mark.parametrize("params", [FIRST, PLAN], ids=["first", "plan"])
def test_exact_model_follows_pulse_level_loop(params):
    times, reference = pulse_level_step(params, 1e-3, 120)
    exact = loopmodel.step_response(params, times)
    delay = loopmodel.step_response(params, times, "delay")
    print(f"overshoot: pulse level {reference.max() - 1:.4f}, exact {exact.max() - 1:.4f}, "
          f"delay {delay.max() - 1:.4f}")
    assert np.max(np.abs(exact - reference)) < 2e-3
    assert np.max(np.abs(delay - reference)) > 0.05


def test_first_filter_overshoots_more():
    t = np.linspace(0, 1e-6, 2001)
    assert loopmodel.step_response(FIRST, t).max() > loopmodel.step_response(PLAN, t).max()


# Bad parameters

@pytest.mark.parametrize("change", [dict(c1=0.0), dict(c2=-0.4e-12), dict(r1=-1.0), dict(icp=float("nan")),
                                    dict(kvco="fast"), dict(f_ref=0), dict(r2=1e3)])
def test_bad_parameters_fail(change):
    with pytest.raises(ValueError):
        loopmodel.figures(dict(PLAN, **change))


@pytest.mark.parametrize("key", loopmodel.KEYS)
def test_missing_parameter_fails(key):
    params = dict(PLAN)
    del params[key]
    with pytest.raises(ValueError, match="missing"):
        loopmodel.open_loop(params)


def test_bad_form_and_times_fail():
    with pytest.raises(ValueError):
        loopmodel.figures(PLAN, sampled="zoh")
    with pytest.raises(ValueError):
        loopmodel.step_response(PLAN, [0, 2e-9, 1e-9])
    with pytest.raises(ValueError):
        loopmodel.at_corner(PLAN, 0, 1)
