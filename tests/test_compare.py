"""Step-response comparison tests"""

import numpy as np
import pytest

from mqc.compare import step_error_pct

PS = 1e-12
PERIOD = 4e-9
STEP = 20 * PS


def response(cycles, start=-5):
    """Damped second-order step response, sampled once a reference cycle."""
    cycle = np.arange(start, cycles)
    after = np.clip(cycle, 0, None)
    phase = STEP * (1 - np.exp(-after / 4) * np.cos(after / 3))
    return cycle * PERIOD, phase


# Known differences

def test_single_bump_of_three_ps():
    times, phase = response(60)
    other = phase.copy()
    other[times == 10 * PERIOD] += 3 * PS
    print("one cycle 3 ps off a 20 ps step")
    assert step_error_pct(times, phase, times, other, STEP) == pytest.approx(15.0, abs=1e-9)


def test_constant_offset_reads_its_share():
    times, phase = response(60)
    print("2 ps offset on every cycle")
    assert step_error_pct(times, phase, times, phase + 2 * PS, STEP) == pytest.approx(10.0)
    assert step_error_pct(times, phase, times, phase + 2 * PS, -STEP) == pytest.approx(10.0)


def test_identical_responses_agree():
    times, phase = response(60)
    assert step_error_pct(times, phase, times, phase, STEP) == 0.0


def test_samples_before_the_step_are_ignored():
    times, phase = response(60, start=-20)
    other = phase.copy()
    other[times < 0] += 10 * PS
    print("a 10 ps difference before the step only")
    assert step_error_pct(times, phase, times, other, STEP) == 0.0


def test_finer_grid_is_resampled():
    times, phase = response(60)
    fine = np.arange(-10, 119) * PERIOD / 2
    ramp = np.interp(fine, times, phase) + 1 * PS * (fine >= 0) * (fine / fine[-1])
    print("second response on a half-cycle grid, drifting to 1 ps")
    assert step_error_pct(times, phase, fine, ramp, STEP) == pytest.approx(5.0, rel=1e-6)


# Worst pick in both orders

def test_both_orders_pick_the_largest():
    times, phase = response(60)
    other = phase.copy()
    other[times == 3 * PERIOD] += 1 * PS
    other[times == 20 * PERIOD] -= 3 * PS
    forward = step_error_pct(times, phase, times, other, STEP)
    backward = step_error_pct(times, other, times, phase, STEP)
    print(f"forward {forward:.3f} %, backward {backward:.3f} %")
    assert forward == pytest.approx(15.0)
    assert backward == pytest.approx(15.0)


def test_both_orders_on_different_grids():
    times, phase = response(60)
    fine = np.arange(-10, 119) * PERIOD / 2
    bumped = np.interp(fine, times, phase)
    bumped[fine == 7.5 * PERIOD] += 4 * PS
    forward = step_error_pct(times, phase, fine, bumped, STEP)
    backward = step_error_pct(fine, bumped, times, phase, STEP)
    assert forward == pytest.approx(20.0)
    assert backward == pytest.approx(20.0)


# Truncated and garbled input

def test_truncated_response_fails():
    times, phase = response(60)
    print("second response cut 10 cycles short")
    with pytest.raises(ValueError, match="truncated"):
        step_error_pct(times, phase, times[:-10], phase[:-10], STEP)
    with pytest.raises(ValueError, match="truncated"):
        step_error_pct(times[:-10], phase[:-10], times, phase, STEP)


def test_late_start_fails():
    times, phase = response(60)
    with pytest.raises(ValueError, match="truncated"):
        step_error_pct(times, phase, times[12:], phase[12:], STEP)


def test_cut_phase_array_fails():
    times, phase = response(60)
    with pytest.raises(ValueError, match="phase values"):
        step_error_pct(times, phase[:-1], times, phase, STEP)


def test_nothing_after_the_step_fails():
    times, phase = response(0, start=-20)
    with pytest.raises(ValueError, match="after the step"):
        step_error_pct(times, phase, times, phase, STEP)


@pytest.mark.parametrize("step", [0.0, float("nan")])
def test_bad_step_fails(step):
    times, phase = response(60)
    with pytest.raises(ValueError):
        step_error_pct(times, phase, times, phase, step)


def test_non_finite_or_unordered_input_fails():
    times, phase = response(60)
    broken = phase.copy()
    broken[30] = np.nan
    with pytest.raises(ValueError):
        step_error_pct(times, broken, times, phase, STEP)
    with pytest.raises(ValueError):
        step_error_pct(times[::-1], phase, times, phase, STEP)
