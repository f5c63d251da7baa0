"""Comparator threshold search of the quadrature bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import quadrature as bench  # noqa: E402
from mqc import quadrature  # noqa: E402

VDD = 0.7

# Trim table of 0.1 ps a code, falling with the code
DELAYS = 80.0 - 0.1 * np.arange(256)


def states(drive=0.525):
    return quadrature.state_readings([drive] * 5, [drive] * 5)


def origins(table):
    return {key: (0.525, 0.525) for key in table}


# Span of the search

def test_span_covers_codes_0_to_255_of_the_owner():
    print("equal spacings, 0.1 ps a code")
    table = states()
    low, high = bench.threshold_span([100.0] * 4, DELAYS, table, origins(table), VDD)

    # Code 0 of the owner lengthens spacing A by 12.8 ps and shortens B as much
    reach = VDD / 400 * 2 * 12.8
    assert low == pytest.approx(bench.THRESHOLD_STEP * np.floor(-reach / bench.THRESHOLD_STEP))
    assert high == pytest.approx(bench.THRESHOLD_STEP * np.ceil(reach / bench.THRESHOLD_STEP))


def test_span_follows_the_untrimmed_spacings():
    print("spacing i-q 6 ps long before trim")
    table = states()
    even = bench.threshold_span([100.0] * 4, DELAYS, table, origins(table), VDD)
    skewed = bench.threshold_span([103.0, 97.0, 100.0, 100.0], DELAYS, table, origins(table), VDD)
    assert skewed[0] < even[0] and skewed[1] > even[1]
    assert skewed[1] - even[1] == pytest.approx(VDD / 400 * 6, abs=bench.THRESHOLD_STEP)


def test_span_follows_the_period():
    print("equal spacings at 400 and 500 ps")
    table = states()
    low, high = bench.threshold_span([125.0] * 4, DELAYS, table, origins(table), VDD, period_ps=500.0)
    reach = VDD / 500 * 2 * 12.8
    assert low == pytest.approx(bench.THRESHOLD_STEP * np.floor(-reach / bench.THRESHOLD_STEP))
    assert high == pytest.approx(bench.THRESHOLD_STEP * np.ceil(reach / bench.THRESHOLD_STEP))


def test_span_is_on_the_grid():
    table = states()
    low, high = bench.threshold_span([101.3, 98.9, 100.2, 99.6], DELAYS, table, origins(table), VDD)
    for end in (low, high):
        assert end / bench.THRESHOLD_STEP == pytest.approx(round(end / bench.THRESHOLD_STEP))


# Misses

def fake_comparator(threshold):
    def decisions(folder, header, netlist, cells, inputs, vdd):
        return [int(a - b < threshold) for a, b in inputs]
    return decisions


@pytest.mark.parametrize("threshold, side", [(0.06, "above"), (-0.06, "below")])
def test_search_reports_a_flip_beyond_the_span(monkeypatch, tmp_path, threshold, side):
    print(f"comparator flipping at {threshold * 1e3:.0f} mV, span +-20 mV")
    monkeypatch.setattr(bench, "comparator_decisions", fake_comparator(threshold))
    found, step, decided, miss = bench.comparator_search(tmp_path, "h", "n", "c", 0.5, [(0.51, 0.5)], VDD,
                                                         (-0.02, 0.02))
    assert miss == side
    assert found == pytest.approx(0.02 if side == "above" else -0.02)
    assert decided == [int(0.01 < threshold)]


def test_search_inside_the_span_is_no_miss(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "comparator_decisions", fake_comparator(3.2e-3))
    found, step, _, miss = bench.comparator_search(tmp_path, "h", "n", "c", 0.5, [], VDD, (-0.02, 0.02))
    assert miss is None
    assert abs(found - 3.2e-3) <= step
