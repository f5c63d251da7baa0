"""Waveform measurement tests"""

import pathlib

import numpy as np
import pytest

from mqc import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PS = 1e-12
PERIOD = 400 * PS
LEVEL = 0.35


def load_case(name):
    print(f"loading {name}")
    return measure.load_wrdata(CASES / name)


def rising(data, *names):
    return [measure.crossings(data["time"], data[name], LEVEL, "rise") for name in names]


def clock(t, rise, high, period=PERIOD, ramp=10 * PS, vdd=0.7):
    phase = np.mod(t - rise + ramp / 2, period)
    up = np.clip(phase / ramp, 0, 1)
    down = np.clip((phase - high) / ramp, 0, 1)
    return vdd * (up - down)


# File reading

def test_load_names_and_shape():
    data = load_case("quadrature_skew.txt")
    for name in ("time", "v(i)", "i", "v(qb)", "qb", "i(vdd)"):
        assert name in data
    assert data["time"][0] == 0
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(q)"] is data["q"]
    assert len({array.size for array in data.values()}) == 1


def test_load_cut_off_file_fails():
    with pytest.raises(ValueError, match="middle of a row"):
        load_case("quadrature_skew_cut.txt")


def test_load_garbled_file_fails():
    with pytest.raises(ValueError, match="does not parse"):
        load_case("quadrature_skew_garbled.txt")


def test_load_cut_at_column_boundary_fails(tmp_path):
    lines = (CASES / "quadrature_skew.txt").read_text().splitlines(keepends=True)
    short = tmp_path / "short.txt"
    short.write_text("".join(lines[:50]) + " ".join(lines[50].split()[:3]) + "\n")
    with pytest.raises(ValueError, match="columns"):
        measure.load_wrdata(short)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("   \n\n", "empty"),
    (" time            v(a)           \n", "no data rows"),
    (" time v(a)\n 0 1\n 1e-9 2 3\n", "columns"),
    (" time v(a)\n 0 1\n 0 2\n", "increasing"),
    (" time v(a)\n 1e-9 1\n 0 2\n", "increasing"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "non-finite"),
    (" v(a) time\n 0 1\n 1e-9 2\n", "not time"),
    (" time v(a) v(a)\n 0 1 1\n 1e-9 2 2\n", "repeated"),
])
def test_load_bad_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.load_wrdata(path)


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.load_wrdata(tmp_path / "absent.txt")


# Crossings

def test_crossings_interpolate_and_ignore_noise():
    t = np.arange(0, 2000 * PS, 0.5 * PS)
    v = clock(t, 100 * PS, 200 * PS)
    rises = measure.crossings(t, v, LEVEL, "rise")
    falls = measure.crossings(t, v, LEVEL, "fall")
    assert rises / PS == pytest.approx([100, 500, 900, 1300, 1700], abs=1e-6)
    assert falls / PS == pytest.approx([300, 700, 1100, 1500, 1900], abs=1e-6)



def test_crossings_count_dither_at_the_level_once():
    t = np.arange(0, 1000 * PS, 1 * PS)
    v = np.interp(t, [0, 100 * PS, 110 * PS, 300 * PS, 310 * PS, 600 * PS, 610 * PS, 1000 * PS],
                  [0, 0, LEVEL, LEVEL, 0.7, 0.7, 0, 0])

    # dither 5 mV either side of the level on the plateau
    plateau = (t > 110 * PS) & (t < 300 * PS)
    v[plateau] += 0.005 * (-1) ** np.arange(plateau.sum())
    rises = measure.crossings(t, v, LEVEL, "rise")
    falls = measure.crossings(t, v, LEVEL, "fall")
    print(f"rises (ps): {rises / PS}, falls (ps): {falls / PS}")
    assert rises.size == 1 and falls.size == 1
    assert 290 * PS < rises[0] < 300 * PS
    assert falls[0] == pytest.approx(605 * PS, abs=1e-6 * PS)
    assert measure.crossings(t, v, LEVEL, "rise", hysteresis=0).size > 50


def test_crossings_reject_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.crossings(t, t[:-1], 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], t, 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, np.where(t > 5e-10, np.nan, 0), 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, t, 0.5, edge="both")


def test_frequency_and_periods():
    t = np.arange(0, 4000 * PS, 1 * PS)
    v = clock(t, 50 * PS, 200 * PS)
    assert measure.frequency(t, v, LEVEL) == pytest.approx(2.5e9, rel=1e-9)
    assert measure.frequency(t, v, LEVEL, skip=3) == pytest.approx(2.5e9, rel=1e-9)
    edges = measure.crossings(t, v, LEVEL)
    assert measure.periods(edges) / PS == pytest.approx(np.full(edges.size - 1, 400), abs=1e-6)
    with pytest.raises(ValueError):
        measure.frequency(t, v, LEVEL, skip=9)
    with pytest.raises(ValueError):
        measure.frequency(t, np.zeros_like(t), LEVEL)
    with pytest.raises(ValueError):
        measure.periods([1e-9])


# Loop phase

def test_phase_error_sign_and_pairing():
    ref = np.arange(10) * 4e-9
    assert measure.phase_error(ref, ref + 12 * PS) / PS == pytest.approx(np.full(10, 12), abs=1e-6)
    assert measure.phase_error(ref, ref - 7 * PS) / PS == pytest.approx(np.full(10, -7), abs=1e-6)

    # feedback starting late pairs only the reference edges it covers
    late = measure.phase_error(ref, ref[4:] + 20 * PS)
    assert late.size == 6
    assert late / PS == pytest.approx(np.full(6, 20), abs=1e-6)


def test_phase_error_too_few_pairs():
    ref = np.arange(10) * 4e-9
    with pytest.raises(ValueError):
        measure.phase_error(ref, [ref[3]])
    with pytest.raises(ValueError):
        measure.phase_error(ref[:1], ref)
    with pytest.raises(ValueError):
        measure.phase_error(ref, [100e-9, 104e-9])


# Quadrature

def test_skew_on_one_phase_reads_three_ps():
    data = load_case("quadrature_skew.txt")
    spacings = measure.edge_spacings(*rising(data, "i", "q", "ib", "qb"))
    print(f"spacings (ps): {spacings[0] / PS}")
    assert spacings.shape[1] == 4 and spacings.shape[0] >= 3
    assert spacings[0] / PS == pytest.approx([103, 97, 100, 100], abs=0.01)
    assert measure.spacing_error(spacings) / PS == pytest.approx(3, abs=0.01)


def test_duty_offset_reads_one_ps():
    data = load_case("duty_offset.txt")
    i, q, ib, qb = rising(data, "i", "q", "ib", "qb")
    spacings = measure.edge_spacings(i, q, ib, qb)
    print(f"spacings (ps): {spacings[0] / PS}")
    assert spacings / PS == pytest.approx(np.tile([99, 99, 101, 101], (spacings.shape[0], 1)), abs=0.01)
    assert measure.spacing_error(spacings) / PS == pytest.approx(1, abs=0.01)

    # the pulse-centre view sees nothing wrong here
    t = data["time"]
    assert measure.duty_cycle(t, data["i"], LEVEL) == pytest.approx(0.495, abs=1e-6)
    i_fall = measure.crossings(t, data["i"], LEVEL, "fall")
    q_fall = measure.crossings(t, data["q"], LEVEL, "fall")
    count = min(i.size, q.size, i_fall.size, q_fall.size)
    centre_i = (i[:count] + i_fall[:count]) / 2
    centre_q = (q[:count] + q_fall[:count]) / 2
    assert (centre_q - centre_i - PERIOD / 4) / PS == pytest.approx(np.zeros(count), abs=0.01)
    xor_high = 2 * (q[0] - i[0]) + ((q_fall[0] - q[0]) - (i_fall[0] - i[0]))
    assert xor_high / PERIOD == pytest.approx(0.5, abs=1e-6)


def test_spacings_reject_swapped_phases():
    data = load_case("quadrature_skew.txt")
    i, q, ib, qb = rising(data, "i", "q", "ib", "qb")
    with pytest.raises(ValueError, match="edges"):
        measure.edge_spacings(i, qb, ib, q)
    with pytest.raises(ValueError):
        measure.edge_spacings(i, ib, q, qb)


def test_spacings_reject_missing_and_extra_edges():
    data = load_case("quadrature_skew.txt")
    i, q, ib, qb = rising(data, "i", "q", "ib", "qb")
    with pytest.raises(ValueError):
        measure.edge_spacings(i, np.delete(q, 1), ib, qb)
    with pytest.raises(ValueError):
        measure.edge_spacings(i, np.sort(np.append(q, q[1] + 30 * PS)), ib, qb)
    with pytest.raises(ValueError):
        measure.edge_spacings(i[:1], q, ib, qb)
    with pytest.raises(ValueError):
        measure.edge_spacings(i, [], ib, qb)


def test_spacing_error_rejects_bad_shape():
    with pytest.raises(ValueError):
        measure.spacing_error(np.zeros((0, 4)))
    with pytest.raises(ValueError):
        measure.spacing_error(np.ones((3, 3)))
    with pytest.raises(ValueError):
        measure.spacing_error([[100e-12, np.nan, 100e-12, 100e-12]])


# Duty and supply

def test_duty_cycle_needs_whole_periods():
    t = np.arange(0, 2000 * PS, 1 * PS)
    assert measure.duty_cycle(t, clock(t, 100 * PS, 160 * PS), LEVEL) == pytest.approx(0.4, abs=1e-6)
    with pytest.raises(ValueError):
        measure.duty_cycle(t[:500], clock(t, 100 * PS, 160 * PS)[:500], LEVEL)


def test_supply_power_sign_and_window():
    data = load_case("quadrature_skew.txt")
    t, current = data["time"], data["i(vdd)"]

    # ripple averages out over whole periods, leaving 0.7 V times 100 uA
    power = measure.supply_power(t, current, 0.7, 400 * PS, 1600 * PS)
    print(f"supply power = {power * 1e6:.4f} uW")
    assert power == pytest.approx(70e-6, rel=1e-4)
    assert measure.supply_power(t, current, np.full(t.size, 0.7), 400 * PS, 1600 * PS) == pytest.approx(power)
    with pytest.raises(ValueError, match="outside"):
        measure.supply_power(t, current, 0.7, 400 * PS, t[-1] + PS)
    with pytest.raises(ValueError, match="outside"):
        measure.supply_power(t, current, 0.7, -PS, 400 * PS)
    with pytest.raises(ValueError):
        measure.supply_power(t, current, 0.7, 800 * PS, 400 * PS)


# Worst case

@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0, 2.0], -3.0),
    ([0.5, 2.5, -1.0], 2.5),
    ([3.0, -3.0], 3.0),
    ([-2e-12], -2e-12),
])
def test_worst_in_both_orders(values, expected):
    assert measure.worst(values) == expected
    assert measure.worst(values[::-1]) == expected


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, np.nan])
