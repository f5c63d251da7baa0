"""Divider bench: locking-range theory and search"""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
divider = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(divider)

GHZ = 1e9


# Mode terms of the four-stage ring

def test_mode_terms_match_table_4_1():
    print("configuration 2 at h = 2 and h = 3, and the held-on ring at h = 2")
    gain, omega_tau = divider.mode_terms(0.5 * 2, 1, 3)
    assert gain == pytest.approx(2.0)
    assert omega_tau == pytest.approx(1.0)
    gain, omega_tau = divider.mode_terms(0.5 * 3, 1, 3)
    assert gain == pytest.approx(2.5)
    assert omega_tau == pytest.approx(1.5)
    gain, _ = divider.mode_terms(0.5 * 3, 1, 2)
    assert gain == pytest.approx(5.0)
    gain, omega_tau = divider.mode_terms(2, 1, 3)
    assert gain == pytest.approx(3.0)
    assert omega_tau == pytest.approx(2.0)


def test_mode_two_has_no_gain_at_lambda0_h_of_one():
    print("lambda0*h = 1 leaves mode 2 no positive gain")
    gain, omega_tau = divider.mode_terms(1.0, 1, 2)
    assert math.isinf(gain)
    assert omega_tau is None


@pytest.mark.parametrize("sizes", [(float("nan"), 1), (2, -1), (0, 0), ("2", 1)])
def test_mode_terms_refuse_garbled_sizes(sizes):
    print(f"sizes {sizes!r}")
    with pytest.raises((divider.RunFailed, TypeError, ValueError)):
        divider.mode_terms(*sizes, 3)


# Time constant from the free-running frequency

def test_tau_from_free_running_frequency():
    print("h = 2 at 31.83 GHz free gives 10 ps")
    free = 2 / (2 * math.pi * 10e-12)
    assert divider.free_running_tau(free, 2.0) == pytest.approx(10e-12)
    # twice the frequency, half the time constant
    assert divider.free_running_tau(2 * free, 2.0) == pytest.approx(5e-12)


@pytest.mark.parametrize("free", [0.0, -1e9, float("nan"), float("inf")])
def test_tau_refuses_garbled_frequency(free):
    print(f"free-running frequency {free!r}")
    with pytest.raises(divider.RunFailed):
        divider.free_running_tau(free, 2.0)


# Locking ranges

def test_phase_limited_range_by_hand():
    print("a0 = 8, h = 2, tau = 10 ps: eta = 2/pi, omega_R tau = 1")
    # (4.17): (1 +- 0.636620 * sqrt(1 - 0.405285 + 1)) / (1 - 0.405285)
    #       = (1 +- 0.803937) / 0.594715 = 3.033277 and 0.329676,
    # and the injection runs at twice the output, 2 * x / (2 pi 10 ps)
    model = divider.thesis_model(8.0, 2.0, 10e-12)
    assert model["eta"] == pytest.approx(0.636620, rel=1e-5)
    assert model["pllr"][1] / GHZ == pytest.approx(96.552, rel=1e-4)
    assert model["pllr"][0] / GHZ == pytest.approx(10.494, rel=1e-4)
    assert model["gllr"] is None
    assert model["mllr"] is None
    assert model["h_gm"] == pytest.approx(3.0)


def test_gain_and_mode_limits_meet_at_h_gm():
    print("a0 = 8 puts h_GM at 3, where GLLR and MLLR are the same")
    # (4.18): a_max / a_R = 5 / 2.5, (2) * (1.5 + sqrt(0.911891 - 0.25)) = 4.627143
    model = divider.thesis_model(8.0, 3.0, 10e-12)
    expected = 4.627143 / (math.pi * 10e-12)
    assert model["gllr"] == pytest.approx(expected, rel=1e-5)
    assert model["mllr"] == pytest.approx(expected, rel=1e-5)
    assert model["eta_g"] == pytest.approx(0.522416, rel=1e-5)


@pytest.mark.parametrize("arguments", [
    (1.0, 2.0, 10e-12), (8.0, 0.0, 10e-12), (8.0, 2.0, -1e-12), (float("nan"), 2.0, 10e-12),
    (8.0, 2.0, float("inf")), ("8", 2.0, 10e-12), (8.0, 4.0, 10e-12)])
def test_thesis_model_refuses_garbled_input(arguments):
    print(f"arguments {arguments!r}")
    with pytest.raises(divider.RunFailed):
        divider.thesis_model(*arguments)


def test_upper_end_picks_the_lowest_in_either_order():
    print("binding top end among PLLR, GLLR and MLLR")
    limits = [("PLLR", 96e9), ("GLLR", 40e9), ("MLLR", None)]
    assert divider.upper_end(dict(limits)) == ("GLLR", 40e9)
    assert divider.upper_end(dict(reversed(limits))) == ("GLLR", 40e9)
    assert divider.upper_end({"PLLR": 96e9, "GLLR": None}) == ("PLLR", 96e9)


@pytest.mark.parametrize("limits", [{}, {"PLLR": None}, {"PLLR": float("nan")}, {"PLLR": -1e9}, {"PLLR": "96"}])
def test_upper_end_refuses_garbled_limits(limits):
    print(f"limits {limits!r}")
    with pytest.raises(ValueError):
        divider.upper_end(limits)


# Search for the ends

def test_search_finds_the_high_end_to_the_resolution():
    print("lock below 7.23 GHz, bisected from 5 and 10 GHz")
    tried = []

    def locked(frequency):
        tried.append(frequency)
        return frequency < 7.23e9

    inside, outside = divider.search_end(locked, 5e9, 10e9, 50e6)
    assert inside < 7.23e9 <= outside
    assert outside - inside <= 50e6
    assert len(tried) <= 7


def test_search_finds_the_low_end_to_the_resolution():
    print("lock above 2.71 GHz, bisected from 5 and 1 GHz")
    inside, outside = divider.search_end(lambda frequency: frequency > 2.71e9, 5e9, 1e9, 50e6)
    assert outside <= 2.71e9 < inside
    assert inside - outside <= 50e6


@pytest.mark.parametrize("ends", [(5e9, 5e9, 50e6), (5e9, 10e9, 0.0), (5e9, float("nan"), 50e6)])
def test_search_refuses_garbled_bounds(ends):
    print(f"bounds {ends!r}")
    with pytest.raises(ValueError):
        divider.search_end(lambda frequency: True, *ends)


def test_walk_stops_at_the_first_unlocked_point():
    print("walk out over a grid")
    grid = [5.5e9, 8.25e9, 12.4e9, 18.6e9]
    assert divider.walk_out(lambda frequency: frequency < 10e9, grid) == (8.25e9, 12.4e9)
    assert divider.walk_out(lambda frequency: True, grid) == (18.6e9, None)
    assert divider.walk_out(lambda frequency: False, grid) == (None, 5.5e9)


def test_high_grid_climbs_to_the_ceiling():
    print("high-side grid")
    grid = divider.high_grid()
    assert grid[0] == divider.SPEC_HIGH
    assert grid[-1] == divider.SWEEP_CEILING
    assert all(later > earlier for earlier, later in zip(grid, grid[1:]))


# Transient step and solver

def test_step_is_held_at_2_ps_and_scales_above_10_ghz():
    print("time step at 2, 10 and 60 GHz injection")
    assert divider.time_step(2 * GHZ) == pytest.approx(2e-12)
    assert divider.time_step(10 * GHZ) == pytest.approx(2e-12)
    assert divider.time_step(60 * GHZ) == pytest.approx(1 / (50 * 60 * GHZ))


def test_sweep_keeps_the_default_solver_above_20_ghz(tmp_path):
    print("solver option of the transient deck at 5 and 40 GHz")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    low = divider.transient_deck(header, netlist, 5 * GHZ, divider.SWEEP_CYCLES)
    high = divider.transient_deck(header, netlist, 40 * GHZ, divider.SWEEP_CYCLES)
    assert ".options method=trap klu\n" in low
    assert ".options method=trap\n" in high


# Duty cycle and clock edges

def test_worst_duty_in_either_order():
    print("worst duty cycle of 47.5 and 51.0 percent")
    assert divider.worst_duty([47.5, 51.0]) == 47.5
    assert divider.worst_duty([51.0, 47.5]) == 47.5
    assert divider.worst_duty([53.0, 48.0, 50.0]) == 53.0


@pytest.mark.parametrize("duties", [[], [47.5, float("nan")], ["x"]])
def test_worst_duty_refuses_garbled_input(duties):
    print(f"duty cycles {duties!r}")
    with pytest.raises(ValueError):
        divider.worst_duty(duties)


def test_edge_time_of_a_known_ramp():
    print("trapezoid with 10 ps 0-to-vdd edges: 20 to 80 percent takes 6 ps")
    t = np.arange(0, 400e-12, 0.1e-12)
    phase = np.mod(t, 100e-12)
    v = 0.7 * np.clip(np.minimum(phase / 10e-12, (60e-12 - phase) / 10e-12), 0, 1)
    assert divider.edge_time(t, v, 0.14, 0.56) == pytest.approx(6e-12, rel=1e-3)
    # slower edges, longer rise
    assert divider.edge_time(t, v, 0.07, 0.63) == pytest.approx(8e-12, rel=1e-3)


def test_edge_time_refuses_truncated_input():
    print("one edge only")
    t = np.arange(0, 60e-12, 0.1e-12)
    v = 0.7 * np.clip(t / 10e-12, 0, 1)
    with pytest.raises(ValueError):
        divider.edge_time(t, v, 0.14, 0.56)
    with pytest.raises(ValueError):
        divider.edge_time(t, v, 0.56, 0.14)


# Stored state with the clock stopped

def test_stored_states_follow_the_open_cell():
    print("q follows i while ckp is low and opposes it while ckp is high")
    assert divider.stored_state(False, True) == (True, True)
    assert divider.stored_state(False, False) == (False, False)
    assert divider.stored_state(True, True) == (True, False)
    assert divider.stored_state(True, False) == (False, True)


def test_state_held_needs_both_pairs_at_full_swing():
    print("held, rung and half-swing states at 0.7 V")
    held = {"di_min": 0.69, "di_max": 0.70, "dq_min": -0.70, "dq_max": -0.69}
    assert divider.state_held(held, True, False, 0.7)
    # the same extremes read with the opposite stored signs
    assert not divider.state_held(held, False, True, 0.7)
    rung = {"di_min": -0.65, "di_max": 0.65, "dq_min": -0.65, "dq_max": 0.65}
    assert not divider.state_held(rung, True, False, 0.7)
    assert not divider.state_held(rung, False, True, 0.7)
    half = {"di_min": 0.35, "di_max": 0.36, "dq_min": -0.70, "dq_max": -0.69}
    assert not divider.state_held(half, True, False, 0.7)


def test_state_held_refuses_garbled_extremes():
    print("missing and non-finite extremes")
    with pytest.raises(KeyError):
        divider.state_held({"di_min": 0.7, "di_max": 0.7}, True, True, 0.7)
    with pytest.raises(ValueError):
        divider.state_held({"di_min": float("nan"), "di_max": 0.7, "dq_min": 0.7, "dq_max": 0.7}, True, True, 0.7)


# Netlist copies and logged values

def test_free_running_copy_ties_every_clock_switch_on():
    print("held-on copy of spice/shil_divider.sp")
    text = (ROOT / "spice" / "shil_divider.sp").read_text()
    copy = divider.free_running_subckt(text)
    devices = {line.split()[0]: line.split() for line in copy.splitlines() if line.startswith("N")}
    assert devices["Nna_sw"][2] == "vdd" and devices["Npa_sw"][2] == "vss"
    assert devices["Nnb_sw"][2] == "vdd" and devices["Npb_sw"][2] == "vss"
    assert copy.splitlines()[0] == ".subckt shil_divider_free i q ib qb vdd vss"
    for words in devices.values():
        assert "ckp" not in words[:5] and "ckn" not in words[:5]


def test_free_running_copy_refuses_a_netlist_without_the_divider():
    print("netlist without shil_divider")
    with pytest.raises(divider.RunFailed):
        divider.free_running_subckt(".subckt vco_buffer p n ckp ckn vdd vss\n.ends\n")


def test_logged_value_refuses_garbled_logs(tmp_path):
    print("echoed values: good, missing, twice, not a number")
    assert divider.logged_value("trip 0.336\n", "trip", tmp_path) == pytest.approx(0.336)
    for log in ("", "trip 0.3\ntrip 0.4\n", "trip nan\n", "trip 0.3x\n"):
        with pytest.raises(divider.RunFailed):
            divider.logged_value(log, "trip", tmp_path)
