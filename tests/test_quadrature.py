"""Quadrature bench measurements"""

import numpy as np
import pytest

from mqc import quadrature

VDD = 0.7
PERIOD = 400e-12


def clock(t, rise, duty=0.5, edge=15e-12):
    """A trapezoid clock with its rising edge's midpoint at rise."""
    phase = np.mod(t - rise + edge / 2, PERIOD)
    high = duty * PERIOD
    v = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (v - fall)


def phases(offsets_ps, duty=(0.5, 0.5, 0.5, 0.5), cycles=6, step=0.25e-12):
    t = np.arange(0, cycles * PERIOD, step)
    waves = {}
    for index, name in enumerate(quadrature.PHASES):
        rise = 50e-12 + index * 100e-12 + offsets_ps[index] * 1e-12
        waves[name] = clock(t, rise, duty[index])
    return t, waves


def test_spacings_of_known_skew():
    print("q 3 ps late, ib with a longer high time")
    t, waves = phases((0, 3, 0, 0), duty=(0.5, 0.5, 0.52, 0.5))
    means, spread = quadrature.mean_spacings(t, waves, VDD / 2, 0, 4)
    assert means * 1e12 == pytest.approx([103, 97, 100, 100], abs=0.01)
    assert spread < 1e-15


def test_spacings_catch_swapped_phases():
    t, waves = phases((0, 0, 0, 0))
    waves["q"], waves["ib"] = waves["ib"], waves["q"]
    with pytest.raises(ValueError):
        quadrature.mean_spacings(t, waves, VDD / 2, 0, 4)


def test_spacings_need_enough_cycles():
    t, waves = phases((0, 0, 0, 0), cycles=3)
    with pytest.raises(ValueError):
        quadrature.mean_spacings(t, waves, VDD / 2, 0, 4)


def test_spread_shows_a_drifting_phase():
    t = np.arange(0, 6 * PERIOD, 0.25e-12)
    waves = {name: clock(t, 50e-12 + index * 100e-12) for index, name in enumerate(quadrature.PHASES)}
    drift = 50e-12 + 100e-12 + 1e-12 * t / PERIOD
    waves["q"] = VDD * np.clip((np.mod(t - drift + 7.5e-12, PERIOD)) / 15e-12, 0, 1) \
        - VDD * np.clip((np.mod(t - drift + 7.5e-12, PERIOD) - 200e-12) / 15e-12, 0, 1)
    _, spread = quadrature.mean_spacings(t, waves, VDD / 2, 0, 4)
    assert spread * 1e12 == pytest.approx(3.0, abs=0.2)


def test_window_mean():
    t = np.arange(0, 4 * PERIOD, 0.1e-12)
    v = clock(t, 0, duty=0.3, edge=1e-12)
    assert quadrature.window_mean(t, v, 100e-12, 900e-12) == pytest.approx(0.3 * VDD, rel=2e-3)
    with pytest.raises(ValueError):
        quadrature.window_mean(t, v, 100e-12, 5 * PERIOD)


def test_state_readings_swap_at_chop():
    drive_a = [10.0, 11.0, 12.0, 13.0]
    drive_b = [21.0, 22.0, 23.0, 20.0]
    states = quadrature.state_readings(drive_a, drive_b)
    assert states[(0, 0)] == (10.0, 21.0, 0, 1)
    assert states[(0, 1)] == (11.0, 20.0, 1, 0)
    assert states[(3, 0)] == (13.0, 20.0, 3, 0)
    assert states[(3, 1)] == (10.0, 23.0, 0, 3)
    assert len(states) == 8
    with pytest.raises(ValueError):
        quadrature.state_readings(drive_a[:3], drive_b)


def test_flash_threshold():
    differences = np.arange(-5, 6) * 1e-3
    decisions = [1] * 7 + [0] * 4
    threshold, step = quadrature.flash_threshold(differences, decisions)
    assert threshold == pytest.approx(1.5e-3)
    assert step == pytest.approx(1e-3)
    threshold, step = quadrature.flash_threshold(differences, [1] * 6 + [None] + [0] * 4)
    assert threshold == pytest.approx(1e-3)
    assert step == pytest.approx(2e-3)


@pytest.mark.parametrize("decisions", [
    [1] * 11,
    [0] * 11,
    [0] * 4 + [1] * 7,
    [1] * 5 + [0, 1] + [0] * 4,
    [1, None] + [1] * 5 + [0] * 4,
    [1] * 10,
])
def test_flash_threshold_fails(decisions):
    with pytest.raises(ValueError):
        quadrature.flash_threshold(np.arange(-5, 6) * 1e-3, decisions)


def comparator(threshold, unresolved=0.0):
    """A decide function for threshold_search, logging each run's size."""
    runs = []

    def decide(differences):
        runs.append(len(differences))
        return [None if abs(difference - threshold) < unresolved else int(difference < threshold)
                for difference in differences]
    return decide, runs


@pytest.mark.parametrize("threshold", [-0.8e-3, 0.1e-3, 10.8e-3, -23.9e-3, 23.9e-3])
def test_threshold_search_matches_the_whole_grid(threshold):
    grid = np.arange(-24, 24.25, 0.5) * 1e-3
    expected = quadrature.flash_threshold(grid, [int(difference < threshold) for difference in grid])
    decide, runs = comparator(threshold)
    found, step, differences, decisions = quadrature.threshold_search(decide, -24e-3, 24e-3, 0.5e-3)
    print(f"flip at {threshold * 1e3} mV: {len(runs)} runs, {sum(runs)} copies")
    assert (found, step) == pytest.approx(expected)
    assert sum(runs) <= 8
    assert len(differences) == len(decisions) == sum(runs)


def test_threshold_search_spans_unresolved_copies():
    decide, runs = comparator(0.3e-3, unresolved=0.4e-3)
    found, step, _, decisions = quadrature.threshold_search(decide, -24e-3, 24e-3, 0.5e-3)
    print(f"{len(runs)} runs, {decisions.count(None)} unresolved")
    assert found == pytest.approx(0.25e-3)
    assert step == pytest.approx(1.5e-3)
    assert max(runs) == 2


@pytest.mark.parametrize("threshold", [-30e-3, 30e-3])
def test_threshold_search_fails_outside_the_span(threshold):
    decide, _ = comparator(threshold)
    with pytest.raises(ValueError):
        quadrature.threshold_search(decide, -24e-3, 24e-3, 0.5e-3)


def test_threshold_search_fails_on_bad_decisions():
    with pytest.raises(ValueError):
        quadrature.threshold_search(lambda differences: [2] * len(differences), -24e-3, 24e-3, 0.5e-3)
    with pytest.raises(ValueError):
        quadrature.threshold_search(lambda differences: [1, 0], -24e-3, 24e-3, 0.5e-3)
    with pytest.raises(ValueError):
        quadrature.threshold_search(comparator(0.0)[0], -24e-3, 24e-3, 0.7e-3)


def test_trim_delays_and_spacings():
    delays = quadrature.trim_delays([0, 64, 127], [80.0, 67.2, 54.6])
    assert delays[32] == pytest.approx(73.6)
    assert delays[127] == pytest.approx(54.6)

    # raise q's code: its edge comes earlier, so i-q shortens and q-ib lengthens
    spacings = quadrature.trimmed_spacings([100, 100, 100, 100], delays, (64, 74, 64, 64))
    assert spacings == pytest.approx([98.0, 102.0, 100.0, 100.0])
    spacings = quadrature.trimmed_spacings([100, 100, 100, 100], delays, (54, 64, 64, 64))
    assert spacings == pytest.approx([98.0, 100.0, 100.0, 102.0])


@pytest.mark.parametrize("codes, values", [
    ([0, 64], [80.0, 70.0]),
    ([0, 64, 127], [80.0, 81.0, 60.0]),
    ([0, 64, 127], [80.0, np.nan, 60.0]),
    ([0, 64, 127], [80.0, 70.0]),
    ([0, 127, 64], [80.0, 60.0, 70.0]),
])
def test_trim_delays_fail(codes, values):
    with pytest.raises(ValueError):
        quadrature.trim_delays(codes, values)


CELL = """.subckt det i q vdd vss a b
Nn_ck1_i ckb_i i vss vss nmos_lvt l=21n nfin=8
Np_ck1_i ckb_i i vdd vdd pmos_lvt l=21n nfin=8 $ comment
Nn_ck2_i ckd_i ckb_i vss vss nmos_lvt l=21n nfin=16
Np_ck2_i ckd_i ckb_i vdd vdd pmos_lvt l=21n nfin=16
Nn_w x ckd_i vss vss nmos_lvt l=21n nfin=24
Nn_ck1_q ckb_q q vss vss nmos_lvt l=21n nfin=8
Np_ck1_q ckb_q q vdd vdd pmos_lvt l=21n nfin=8
Nn_ck2_q ckd_q ckb_q vss vss nmos_lvt l=21n nfin=16
Np_ck2_q ckd_q ckb_q vdd vdd pmos_lvt l=21n nfin=16
Nn_cmp out a tail vss nmos_lvt l=21n nfin=4
Nn_tail tail b vss vss nmos_lvt l=21n nfin=4
Cw_ckb_i ckb_i vss {cwire}
Cw_ckd_i ckd_i vss {cwire}
Cw_x x vss {cwire}
Cw_tail tail vss {cwire}
.ends det
"""


def test_input_slice():
    text = quadrature.input_slice(CELL, "det", "i", "slice_i")
    lines = text.splitlines()
    assert lines[0] == ".subckt slice_i i vdd vss"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["Nn_ck1_i", "Np_ck1_i", "Nn_ck2_i", "Np_ck2_i", "Cw_ckb_i", "Cw_ckd_i"]


@pytest.mark.parametrize("text", [
    CELL.replace("Nn_w x ckd_i", "Nn_w i ckd_i"),
    CELL.replace("Np_ck1_i ckb_i i", "Np_ck1_i ckx_i i"),
    CELL.replace("Np_ck2_i ckd_i ckb_i", "Np_ck2_i ckd_i ckx_i"),
    CELL.replace(".ends det\n", ""),
    CELL.replace("Cw_x x", "Ew_x x"),
])
def test_input_slice_fails(text):
    with pytest.raises(ValueError):
        quadrature.input_slice(text, "det", "i", "slice_i")


def test_node_cut():
    text = quadrature.node_cut(CELL, "det", ("a", "b", "out", "vss"), ("tail",), "cmp", ("Nn_cmp",))
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names == ["Nn_cmp", "Nn_tail", "Cw_tail"]
    with pytest.raises(ValueError):
        quadrature.node_cut(CELL, "det", ("a", "b", "vss"), ("tail",), "cmp", ("Nn_cmp",))
    with pytest.raises(ValueError):
        quadrature.node_cut(CELL, "det", ("a", "b", "out", "vss"), ("tail",), "cmp", ("Nn_inp",))


@pytest.mark.parametrize("threshold", [-30e-3, 30e-3])
def test_threshold_search_tells_the_side_of_a_miss(threshold):
    decide, _ = comparator(threshold)
    with pytest.raises(quadrature.FlipOutside) as caught:
        quadrature.threshold_search(decide, -24e-3, 24e-3, 0.5e-3)
    print(f"flip at {threshold * 1e3} mV: {caught.value}")
    assert caught.value.side == ("above" if threshold > 0 else "below")


GATED = CELL.replace("Np_ck2_i ckd_i ckb_i vdd vdd", "Np_ck2_i ckd_i ckb_i ckr_i vdd").replace(".ends det\n", """\
Np_cr_i ckr_i rl_i vdd vdd pmos_lvt l=21n nfin=16
Nn_lc_i rlb_i ckb_i nl_i vss nmos_lvt l=21n nfin=2
Nn_ld_i nl_i a vss vss nmos_lvt l=21n nfin=2
Cw_rlb_i rlb_i vss {cwire}
Cw_ckr_i ckr_i vss {cwire}
.ends det
""")


def test_input_slice_ties_stacked_devices_to_their_rails():
    text = quadrature.input_slice(GATED, "det", "i", "slice_i")
    print(text)
    lines = text.splitlines()
    assert "Np_ck2_i ckd_i ckb_i vdd vdd pmos_lvt l=21n nfin=16" in lines
    assert "Nn_lc_i rlb_i ckb_i vss vss nmos_lvt l=21n nfin=2" in lines
    names = [line.split()[0] for line in lines[1:-1]]
    assert "Np_cr_i" not in names and "Nn_ld_i" not in names and "Cw_ckr_i" not in names
    assert "Cw_rlb_i" in names


def test_input_slice_needs_the_model_of_a_stacked_device():
    with pytest.raises(ValueError):
        quadrature.input_slice(GATED.replace("nl_i vss nmos_lvt", "nl_i vss unknown"), "det", "i", "slice_i")
