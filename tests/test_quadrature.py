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


def test_state_readings_from_five_states():
    drive_a = [10.0, 11.0, 12.0, 13.0, 20.5]
    drive_b = [20.0, 21.0, 22.0, 23.0, 10.25]
    states = quadrature.state_readings(drive_a, drive_b)
    print(states)
    assert states[(0, 0)] == (10.0, 20.0, 0, 1)
    assert states[(0, 1)] == (20.5, 10.25, 1, 0)
    assert states[(3, 0)] == (13.0, 23.0, 3, 0)
    # chop 1 swaps the averagers, with A 0.5 above B's reading and B 0.25 above A's
    assert states[(3, 1)] == (23.5, 13.25, 0, 3)
    assert len(states) == 8
    with pytest.raises(ValueError):
        quadrature.state_readings(drive_a[:4], drive_b[:4])


def ideal_states(errors_a, errors_b, truth, supply=0.7, period_ps=400.0):
    """Readings of a detector whose A and B paths add errors (ps) to the spacing they read.

    The errors are those of the five states the bench reads.
    """
    drive_a, drive_b = [], []
    for sel, chop in ((0, 0), (1, 0), (2, 0), (3, 0), (0, 1)):
        spacing_a, spacing_b = quadrature.state_paths(sel, chop)
        drive_a.append(supply * (1 - (truth[spacing_a] + errors_a[(sel, chop)]) / period_ps))
        drive_b.append(supply * (1 - (truth[spacing_b] + errors_b[(sel, chop)]) / period_ps))
    return quadrature.state_readings(drive_a, drive_b)


def test_pair_residual_ignores_offsets_common_to_every_pair():
    truth = np.array([99.0, 101.0, 100.5, 99.5])
    errors_a = {(sel, chop): -1.5 - 1.7 * chop for sel in range(4) for chop in (0, 1)}
    errors_b = {(sel, chop): -3.2 + 1.7 * chop for sel in range(4) for chop in (0, 1)}
    residual = quadrature.pair_residual(ideal_states(errors_a, errors_b, truth), truth, 0.7, 400.0)
    print(f"residual {residual}")
    assert residual == pytest.approx(np.zeros(4), abs=1e-9)


def test_pair_residual_of_one_pair():
    truth = np.full(4, 100.0)
    errors_a = {(sel, chop): 0.0 for sel in range(4) for chop in (0, 1)}
    errors_b = dict(errors_a)
    errors_a[(1, 0)] = 0.4
    residual = quadrature.pair_residual(ideal_states(errors_a, errors_b, truth), truth, 0.7, 400.0)
    print(f"residual {residual}")
    # A reads spacing 1 0.4 ps long at sel 1, and so does B at chop 1, because
    # the rotator sets the slots by sel alone. A quarter of pair 1's 0.4 ps is
    # common to the four pairs and is dropped, as the loop's solve drops it,
    # so spacing 1 ends 0.3 ps short of spacing 2 and each other pair 0.1 ps
    # long.
    assert residual[1] - residual[2] == pytest.approx(-0.3, abs=1e-9)
    assert residual.sum() == pytest.approx(0, abs=1e-9)
    for pair in (0, 2, 3):
        assert residual[pair] - residual[(pair + 1) % 4] == pytest.approx(0.1, abs=1e-9)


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
    print("delays at codes 0, 128 and 255, each code 0.1 ps")
    delays = quadrature.trim_delays([0, 128, 255], [80.0, 67.2, 54.5])
    assert delays[64] == pytest.approx(73.6)
    assert delays[255] == pytest.approx(54.5)

    # raise q's code: its edge comes earlier, so i-q shortens and q-ib lengthens
    spacings = quadrature.trimmed_spacings([100, 100, 100, 100], delays, (128, 148, 128, 128))
    assert spacings == pytest.approx([98.0, 102.0, 100.0, 100.0])
    spacings = quadrature.trimmed_spacings([100, 100, 100, 100], delays, (108, 128, 128, 128))
    assert spacings == pytest.approx([98.0, 100.0, 100.0, 102.0])


@pytest.mark.parametrize("codes, values", [
    ([0, 128], [80.0, 70.0]),
    ([0, 128, 255], [80.0, 81.0, 60.0]),
    ([0, 128, 255], [80.0, np.nan, 60.0]),
    ([0, 128, 255], [80.0, 70.0]),
    ([0, 255, 128], [80.0, 60.0, 70.0]),
])
def test_trim_delays_fail(codes, values):
    with pytest.raises(ValueError):
        quadrature.trim_delays(codes, values)


def rotator(phases=("i", "q", "ib", "qb")):
    """Transmission gates from every phase to every slot, slot k taking phase k at sel 0."""
    lines = []
    for slot in range(4):
        for index, phase in enumerate(phases):
            select = (index - slot) % 4
            lines.append(f"Nn_g{slot}{phase} {phase} rot{select} in_{slot} vss nmos_lvt l=21n nfin=16")
            lines.append(f"Np_g{slot}{phase} {phase} rotb{select} in_{slot} vdd pmos_lvt l=21n nfin=16")
    return "\n".join(lines) + "\n"


CELL = """.subckt det i q ib qb vdd vss a b
""" + rotator() + """Nn_ck1_0 ckb_0 in_0 vss vss nmos_lvt l=21n nfin=8
Np_ck1_0 ckb_0 in_0 vdd vdd pmos_lvt l=21n nfin=8 $ comment
Nn_ck2_0 ckd_0 ckb_0 vss vss nmos_lvt l=21n nfin=16
Np_ck2_0 ckd_0 ckb_0 vdd vdd pmos_lvt l=21n nfin=16
Nn_w x ckd_0 vss vss nmos_lvt l=21n nfin=24
Nn_ck1_1 ckb_1 in_1 vss vss nmos_lvt l=21n nfin=8
Np_ck1_1 ckb_1 in_1 vdd vdd pmos_lvt l=21n nfin=8
Nn_ck2_1 ckd_1 ckb_1 vss vss nmos_lvt l=21n nfin=16
Np_ck2_1 ckd_1 ckb_1 vdd vdd pmos_lvt l=21n nfin=16
Nn_cmp out a tail vss nmos_lvt l=21n nfin=4
Nn_tail tail b vss vss nmos_lvt l=21n nfin=4
Cw_in_0 in_0 vss {cwire}
Cw_ckb_0 ckb_0 vss {cwire}
Cw_ckd_0 ckd_0 vss {cwire}
Cw_x x vss {cwire}
Cw_tail tail vss {cwire}
.ends det
"""


def test_input_slice():
    text = quadrature.input_slice(CELL, "det", "i", "slice_i")
    print(text)
    lines = text.splitlines()
    assert lines[0] == ".subckt slice_i i vdd vss"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["Nn_g0i", "Np_g0i", "Nn_g1i", "Np_g1i", "Nn_g2i", "Np_g2i", "Nn_g3i", "Np_g3i",
                     "Nn_ck1_0", "Np_ck1_0", "Nn_ck2_0", "Np_ck2_0", "Cw_in_0", "Cw_ckb_0", "Cw_ckd_0"]
    assert "Nn_g0i i vdd in_0 vss nmos_lvt l=21n nfin=16" in lines
    assert "Np_g0i i vss in_0 vdd pmos_lvt l=21n nfin=16" in lines
    assert "Nn_g1i i vss vss vss nmos_lvt l=21n nfin=16" in lines
    assert "Np_g1i i vdd vss vdd pmos_lvt l=21n nfin=16" in lines


@pytest.mark.parametrize("text", [
    CELL.replace("Nn_w x ckd_0", "Nn_w i ckd_0"),
    CELL.replace("Np_ck1_0 ckb_0 in_0", "Np_ck1_0 ckx_0 in_0"),
    CELL.replace("Nn_g0i i rot0 in_0", "Nn_g0i i rot0 in_9"),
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


GATED = CELL.replace("Np_ck2_0 ckd_0 ckb_0 vdd vdd", "Np_ck2_0 ckd_0 ckb_0 ckr_0 vdd").replace(".ends det\n", """\
Np_cr_0 ckr_0 rl_0 vdd vdd pmos_lvt l=21n nfin=16
Nn_lc_0 rlb_0 ckb_0 nl_0 vss nmos_lvt l=21n nfin=2
Nn_ld_0 nl_0 a vss vss nmos_lvt l=21n nfin=2
Cw_rlb_0 rlb_0 vss {cwire}
Cw_ckr_0 ckr_0 vss {cwire}
.ends det
""")


def test_input_slice_ties_stacked_devices_to_their_rails():
    text = quadrature.input_slice(GATED, "det", "i", "slice_i")
    print(text)
    lines = text.splitlines()
    assert "Np_ck2_0 ckd_0 ckb_0 vdd vdd pmos_lvt l=21n nfin=16" in lines
    assert "Nn_lc_0 rlb_0 ckb_0 vss vss nmos_lvt l=21n nfin=2" in lines
    names = [line.split()[0] for line in lines[1:-1]]
    assert "Np_cr_0" not in names and "Nn_ld_0" not in names and "Cw_ckr_0" not in names
    assert "Cw_rlb_0" in names


def test_input_slice_needs_the_model_of_a_stacked_device():
    with pytest.raises(ValueError):
        quadrature.input_slice(GATED.replace("nl_0 vss nmos_lvt", "nl_0 vss unknown"), "det", "i", "slice_i")
