"""Mismatch copies"""

import math
import re

import numpy as np
import pytest

from mqc.mismatch import MismatchError, draws, mismatched_cells

CELL = """* test cells
.subckt inv in out vdd vss
* pull-down
Nn out in vss vss nmos_lvt l=21n nfin=1 $ one fin
Np out in vdd vdd pmos_lvt l=21n nfin=4
Cw out vss {cwire}
.ends inv
.subckt pair a b vdd vss
Nwide a b vss vss nmos_lvt l=21n nfin=4
.ends pair
"""


def offsets(text):
    """(copy, device) -> delvtrand read back from the copies."""
    found = {}
    copy = None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            copy = line.split()[1]
        match = re.search(r"^(\S+)\s.*\bdelvtrand=(\S+)", line)
        if match:
            found[(copy, match.group(1))] = float(match.group(2))
    return found


def test_known_seed_repeats():
    print("drawing seed 7 twice")
    copies = {"inv_b": "inv", "inv_a": "inv", "pair_0": "pair"}
    first = mismatched_cells(CELL, copies, 7, 0.015)
    assert first == mismatched_cells(CELL, dict(reversed(list(copies.items()))), 7, 0.015)
    assert first != mismatched_cells(CELL, copies, 8, 0.015)

    # match the documented order: copies by name, devices in file order
    generator = np.random.default_rng(7)
    expected = [("inv_a", "Nn", 1), ("inv_a", "Np", 4), ("inv_b", "Nn", 1), ("inv_b", "Np", 4),
                ("pair_0", "Nwide", 4)]
    read = offsets(first)
    assert len(read) == len(expected)
    for copy, device, fins in expected:
        value = generator.normal(0.0, 0.015 / math.sqrt(fins))
        assert read[(copy, device)] == pytest.approx(value, rel=1e-5)


def test_copies_keep_ports_and_passives():
    text = mismatched_cells(CELL, {"inv_a": "inv"}, 1, 0.015)
    assert ".subckt inv_a in out vdd vss" in text
    assert ".ends inv_a" in text
    assert "Cw out vss {cwire}" in text
    assert "$ one fin" in text
    assert "pair" not in text


def test_sigma_scales_with_root_fins():
    print("drawing 4000 copies")
    copies = {f"inv_{index:04d}": "inv" for index in range(4000)}
    table = draws(CELL, copies, 3, 0.015)
    one = np.array([table[name]["Nn"] for name in copies])
    four = np.array([table[name]["Np"] for name in copies])
    assert np.std(one) == pytest.approx(0.015, rel=0.05)
    assert np.std(one) / np.std(four) == pytest.approx(2.0, rel=0.06)


def test_planted_offset_adds_to_the_draw():
    plain = draws(CELL, {"inv_a": "inv"}, 5, 0.015)
    planted = draws(CELL, {"inv_a": "inv"}, 5, 0.015, extra={("inv_a", "Np"): 0.01})
    assert planted["inv_a"]["Np"] - plain["inv_a"]["Np"] == pytest.approx(0.01)
    assert planted["inv_a"]["Nn"] == plain["inv_a"]["Nn"]
    alone = draws(CELL, {"inv_a": "inv"}, 5, 0.0, extra={("inv_a", "Nn"): -0.02})
    assert alone["inv_a"] == {"Nn": -0.02, "Np": 0.0}


@pytest.mark.parametrize("text, copies, extra", [
    (CELL.replace(" nfin=4\nCw", "\nCw"), {"x": "inv"}, None),
    (CELL, {"x": "nand"}, None),
    (CELL.replace(".ends inv\n", ""), {"x": "inv"}, None),
    (CELL + CELL, {"x": "inv"}, None),
    (CELL.replace("nfin=1", "nfin=two"), {"x": "inv"}, None),
    (CELL.replace("nfin=1", "nfin=1 m=2"), {"x": "inv"}, None),
    (CELL.replace("Cw out", "Xsub out"), {"x": "inv"}, None),
    (CELL.replace("nfin=1 $", "nfin=1 delvtrand=0.01 $"), {"x": "inv"}, None),
    (CELL.replace("nfin=4\nCw", "\n+ nfin=4\nCw"), {"x": "inv"}, None),
    (CELL, {"x": "inv"}, {("x", "Nmissing"): 0.01}),
    (CELL, {"x": "inv"}, {("y", "Nn"): 0.01}),
    (CELL, {}, None),
])
def test_garbled_netlist_fails(text, copies, extra):
    with pytest.raises(MismatchError):
        mismatched_cells(text, copies, 1, 0.015, extra)
