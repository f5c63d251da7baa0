"""Block fit and cold-start record tests"""

import numpy as np
import pytest

from mqc import coldstart

LOG = """\
cold_start window t_ps=258011 vsel=2 band=8 vsel_open=2 band_open=8 nsel=2 count=280
 some ngspice line
cold_start window t_ps=1582011 vsel=3 band=5 vsel_open=1 band_open=5 nsel=2 count=1269
cold_start window t_ps=2178011 vsel=2 band=5 vsel_open=3 band_open=5 nsel=2 count=1410
cold_start locked t_ps=2854011 band=5 icp=12 nsel=2
"""


# Cold-start records

def test_records_known_log():
    print("reading a cold-start log with three windows and a lock")
    windows, events = coldstart.read_records(LOG)
    assert [window["count"] for window in windows] == [280, 1269, 1410]
    assert events == [{"t_ps": 2854011, "band": 5, "icp": 12, "nsel": 2, "kind": "locked"}]


def test_tap_counts_low_and_high_not_swapped():
    windows, _ = coldstart.read_records(LOG)
    low, high = coldstart.tap_counts(windows, 5, 2854011)
    assert (low, high) == (1269, 1410)


def test_tap_counts_either_order_takes_the_last():
    windows, _ = coldstart.read_records(LOG)
    again = dict(windows[1], t_ps=2500000, count=1250)
    for order in ([windows[1], again, windows[2]], [windows[2], windows[1], again]):
        low, high = coldstart.tap_counts(sorted(order, key=lambda w: w["t_ps"]), 5, 3000000)
        assert (low, high) == (1250, 1410)


def test_tap_counts_ignores_later_windows_and_other_bands():
    windows, _ = coldstart.read_records(LOG)
    with pytest.raises(ValueError, match="high tap"):
        coldstart.tap_counts(windows, 5, 2000000)
    with pytest.raises(ValueError, match="low and high"):
        coldstart.tap_counts(windows, 6, 3000000)


def test_truncated_record_fails():
    print("reading a log whose last window lost its count")
    cut = LOG.split("count=1410")[0]
    with pytest.raises(ValueError, match="without count"):
        coldstart.read_records(cut)


def test_records_out_of_order_fail():
    lines = LOG.splitlines()
    swapped = "\n".join([lines[2], lines[0]] + lines[3:]) + "\n"
    with pytest.raises(ValueError, match="time order"):
        coldstart.read_records(swapped)


# Tuning-curve fit

# Ratio change and band-search margin

CHANGE_LOG = """\
cold_start window t_ps=1022011 vsel=2 band=5 vsel_open=2 band_open=5 nsel=2 count=330
cold_start window t_ps=1194011 vsel=2 band=6 vsel_open=2 band_open=6 nsel=2 count=312
cold_start locked t_ps=2854011 band=6 icp=14 nsel=2
cold_start write t_ps=3054011 addr=0 data=0
cold_start window t_ps=4100011 vsel=2 band=10 vsel_open=2 band_open=10 nsel=0 count=264
cold_start window t_ps=4272011 vsel=2 band=11 vsel_open=2 band_open=11 nsel=0 count=247
cold_start locked t_ps=5900011 band=10 icp=13 nsel=0
"""


def test_write_event_is_read():
    print("reading a log with a register write between two locks")
    _, events = coldstart.read_records(CHANGE_LOG)
    assert [event["kind"] for event in events] == ["locked", "write", "locked"]
    assert events[1] == {"t_ps": 3054011, "addr": 0, "data": 0, "kind": "write"}


def test_search_margin_known_counts():
    windows, _ = coldstart.read_records(CHANGE_LOG)
    assert coldstart.search_margin(windows, 6, 20, 0, 2854011) == (312, 8, 20, 12)
    assert coldstart.search_margin(windows, 10, 16, 3054011, 5900011) == (264, 8, 16, 8)
    assert coldstart.search_margin(windows, 11, 16, 3054011, 5900011) == (247, 9, 16, 7)


def test_search_margin_counts_over_the_limit_are_negative():
    windows = [{"t_ps": 10, "vsel_open": 2, "band_open": 15, "count": 273}]
    assert coldstart.search_margin(windows, 15, 16, 0, 20) == (273, 17, 16, -1)


def test_search_margin_keeps_to_its_stretch():
    windows, _ = coldstart.read_records(CHANGE_LOG)
    with pytest.raises(ValueError, match="band 6"):
        coldstart.search_margin(windows, 6, 16, 3054011, 5900011)
    with pytest.raises(ValueError, match="band 10"):
        coldstart.search_margin(windows, 10, 20, 0, 2854011)


EDGES = "ref 2000000\nfb 2003000\nref 6000000\nfb 6001500\nref 10000000\nfb 9999000\n"


def test_edges_known_log():
    ref, fb = coldstart.read_edges(EDGES)
    assert np.allclose(ref, [2e-9, 6e-9, 10e-9])
    assert np.allclose(fb, [2.003e-9, 6.0015e-9, 9.999e-9])


def test_edges_garbled_or_short_fail():
    with pytest.raises(ValueError, match="does not parse"):
        coldstart.read_edges(EDGES + "fb 1.5e3\n")
    with pytest.raises(ValueError, match="1 ref edges"):
        coldstart.read_edges("ref 2000000\nfb 2003000\nfb 6001500\n")
    with pytest.raises(ValueError, match="not increasing"):
        coldstart.read_edges("ref 6000000\nref 2000000\nfb 2003000\nfb 6001500\n")


def test_phase_settled_known_errors():
    print("settling from 30 ps to within 10 ps by the fourth reference edge")
    ref = np.arange(10) * 4e-9 + 1e-9
    errors = np.array([30, -25, 12, -11, 9, -4, 2, 1, 0, 0]) * 1e-12
    settled = coldstart.phase_settled(ref, ref + errors, 0.5e-9, 10e-12)
    assert settled == pytest.approx(ref[4] - 0.5e-9)


def test_phase_settled_either_sign_and_start():
    ref = np.arange(10) * 4e-9 + 1e-9
    for sign in (1, -1):
        errors = sign * np.array([0, 0, 0, 0, 0, 0, 15, 0, 0, 0]) * 1e-12
        assert coldstart.phase_settled(ref, ref + errors, 0, 10e-12) == pytest.approx(ref[7])
    errors = np.zeros(10)
    assert coldstart.phase_settled(ref, ref + errors, 9e-9, 10e-12) == pytest.approx(ref[2] - 9e-9)


def test_phase_not_settled_at_the_end_is_none():
    ref = np.arange(10) * 4e-9 + 1e-9
    errors = np.array([0, 0, 0, 0, 0, 0, 0, 0, 0, 11]) * 1e-12
    assert coldstart.phase_settled(ref, ref + errors, 0, 10e-12) is None
    assert coldstart.phase_settled(ref, ref + errors, 0, 10e-12, until=ref[8]) == pytest.approx(ref[0])


def test_fit_recovers_a_known_curve():
    print("fitting 4.9 GHz + 2.5 GHz/V with -1 GHz/V^2 about 0.35 V")
    vctrl = np.array([0.2, 0.245, 0.35, 0.455, 0.5])
    frequency = 4.9e9 + 2.5e9 * (vctrl - 0.35) - 1e9 * (vctrl - 0.35) ** 2
    fit = coldstart.fit_tuning(vctrl, frequency, 0.35)
    assert fit == pytest.approx((4.9e9, 2.5e9, -1e9), rel=1e-6)
    value, slope = coldstart.tuning(fit, 0.45, 0.35)
    assert value == pytest.approx(4.9e9 + 0.25e9 - 0.01e9)
    assert slope == pytest.approx(2.5e9 - 0.2e9)


def test_fit_order_of_points_does_not_matter():
    vctrl = np.array([0.5, 0.2, 0.35, 0.245, 0.455])
    frequency = 5e9 + 2e9 * (vctrl - 0.35) + 3e9 * (vctrl - 0.35) ** 2
    assert coldstart.fit_tuning(vctrl, frequency, 0.35) == pytest.approx((5e9, 2e9, 3e9), rel=1e-6)


def test_fit_needs_four_points():
    with pytest.raises(ValueError, match="at least 4"):
        coldstart.fit_tuning([0.2, 0.35, 0.5], [4.5e9, 4.9e9, 5.3e9], 0.35)


def test_fit_refuses_non_finite():
    with pytest.raises(ValueError, match="finite"):
        coldstart.fit_tuning([0.2, 0.3, 0.4, 0.5], [4.5e9, np.nan, 5.0e9, 5.3e9], 0.35)


# Static offset and divider delay

def test_zero_crossing_known_offset():
    print("net charge 5 fC/ps through -2.3 ps")
    offsets = np.array([-10.0, -5.0, 0.0, 5.0, 10.0])
    charges = 5e-15 * (offsets + 2.3)
    assert coldstart.zero_crossing(offsets, charges) == pytest.approx(-2.3)
    assert coldstart.zero_crossing(offsets[::-1], charges[::-1]) == pytest.approx(-2.3)


def test_zero_crossing_reversed_sign_fails():
    offsets = np.array([-10.0, 0.0, 10.0])
    with pytest.raises(ValueError, match="does not rise"):
        coldstart.zero_crossing(offsets, -offsets)


def test_zero_crossing_needs_two_points():
    with pytest.raises(ValueError, match="two"):
        coldstart.zero_crossing([1.0], [1e-15])


def test_edge_delay_known_value():
    print("fb 37 ps after every 20th clock edge")
    clock = np.arange(100) * 200e-12
    output = clock[19::20] + 37e-12
    assert coldstart.edge_delay(clock, output) == pytest.approx(37e-12)


def test_edge_delay_needs_a_clock_edge_before():
    with pytest.raises(ValueError, match="no clock edge before"):
        coldstart.edge_delay([1e-9, 2e-9], [0.5e-9])


def test_record_after_a_note_on_the_same_line():
    print("reading a window that ngspice printed after its own note")
    glued = "Note: Starting dynamic gmin stepping" + LOG.splitlines()[2] + "\n"
    windows, _ = coldstart.read_records(glued)
    assert windows[0]["count"] == 1269 and windows[0]["vsel_open"] == 1


def test_phase_settled_leaves_out_a_last_edge_without_feedback():
    print("a run that stops between a reference edge and its feedback edge")
    ref = np.arange(10) * 4e-9 + 1e-9
    fb = ref[:-1] + 2e-12
    assert coldstart.phase_settled(ref, fb, 0, 10e-12) == pytest.approx(ref[0])
