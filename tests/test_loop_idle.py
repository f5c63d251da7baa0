"""Idle counter of the loop bench"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402


def cells():
    """The two cells as sign-off's netlist gives them, with the counter's flip-flop taken out of it."""
    counter = (ROOT / "spice" / "freq_counter.sp").read_text()
    flip_flop = re.search(r"^\.subckt fcnt_dff .*?^\.ends fcnt_dff\n", counter, re.MULTILINE | re.DOTALL).group(0)
    return "\n".join([(ROOT / "spice" / "quad_detector.sp").read_text(), flip_flop, counter.replace(flip_flop, "")])


def subckt(text, name):
    found = re.search(rf"^\.subckt {name} (.*?)^\.ends {name}$", text, re.MULTILINE | re.DOTALL)
    assert found, name
    return found.group(1)


def test_idle_top_drops_the_count_and_keeps_the_detector():
    top = loop.idle_top(cells())
    header = re.search(r"^\.subckt magquadclock_idle (.*)$", top, re.MULTILINE).group(1).split()
    assert not set(loop.COUNT_PORTS) & set(header)
    assert {"ref", "clk_i", "gate", "det_rst", "dout", "vdd", "vss"} <= set(header)
    assert "Xcount ck2 gate vdd vss freq_counter_idle" in top
    assert re.search(r"^Xdet clk_i clk_q clk_ib clk_qb sel1 sel0 chop ref det_rst dout vdd vss quad_detector$", top,
                     re.MULTILINE)


def test_idle_counter_has_no_bit_flip_flops():
    body = subckt(loop.idle_counter(cells()), "freq_counter_idle")
    assert "Xbit" not in body
    assert body.count("fcnt_dff") == 3
    assert "Cw_bit" not in body
    assert re.search(r"^Nin ckb ck2 ", body, re.MULTILINE)


def test_idle_counter_fails_on_another_counter():
    text = cells().replace("Xbit10 ", "Xother10 ")
    with pytest.raises(ValueError, match="10 bit flip-flops"):
        loop.idle_counter(text)
