"""Trim-bit drivers and the phase buffer's trim inputs"""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import quadrature as bench  # noqa: E402
from mqc import quadrature, trim  # noqa: E402

SPEC = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
divider = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(divider)

BUFFER = (ROOT / "spice" / "phase_buffer.sp").read_text()


def devices(text):
    """(name, drain, gate, source, model, fins) of every transistor line."""
    found = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "Nn":
            fins = int(re.search(r"nfin=(\d+)", line).group(1))
            found.append((words[0], words[1], words[2], words[3], words[5], fins))
    return found


def sources(text):
    """{name: (node, value)} of every voltage source line."""
    return {words[0]: (words[1], words[3]) for words in (line.split() for line in text.splitlines())
            if words and words[0][0] in "Vv"}


# Bits and lines

def test_bits_most_significant_first():
    print("codes 128, 0, 255 and 5")
    assert trim.bits(128) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert trim.bits(0) == [0] * 8
    assert trim.bits(255) == [1] * 8
    assert trim.bits(5) == [0, 0, 0, 0, 0, 1, 0, 1]
    assert trim.line_names("trim_q") == [f"trim_q{bit}" for bit in range(7, -1, -1)]
    assert (trim.MIDDLE, trim.TOP) == (128, 255)


@pytest.mark.parametrize("code", [-1, 256, 3.0, True, "128"])
def test_bits_refuse_a_bad_code(code):
    print(f"code {code!r}")
    with pytest.raises(ValueError):
        trim.bits(code)


# One driver

@pytest.mark.parametrize("level", [0, 1])
def test_driver_is_two_inverters_from_its_own_source(level):
    print(f"trim_i6 at level {level}")
    text = trim.driver("trim_i6", level)
    found = sources(text)
    assert found == {"Vtrim_i6": ("trim_i6_source", "{vdd}" if level else "0")}
    transistors = devices(text)
    assert len(transistors) == 4
    first = [device for device in transistors if device[2] == "trim_i6_source"]
    last = [device for device in transistors if device[2] == "trim_i6_inner"]
    assert {device[1] for device in first} == {"trim_i6_inner"}
    assert {device[1] for device in last} == {"trim_i6"}
    assert sorted(device[4] for device in last) == ["nmos_lvt", "pmos_lvt"]
    assert all(2 <= device[5] <= 4 for device in last)
    pull_ups = [device for device in transistors if device[4] == "pmos_lvt"]
    assert {device[3] for device in pull_ups} == {trim.SUPPLY}
    assert re.search(r"^Cw_trim_i6 trim_i6 0 \{cwire\}$", text, re.MULTILINE)


def test_driver_refuses_a_bad_level():
    with pytest.raises(ValueError):
        trim.driver("trim_i6", 2)


def test_drivers_give_every_line_its_own_source():
    print("trim_q at code 5")
    text, nets = trim.drivers("trim_q", 5)
    assert nets.split() == trim.line_names("trim_q")
    found = sources(text)
    assert len(found) == 8
    levels = {node.replace("_source", ""): value for node, value in found.values()}
    assert [levels[line] for line in nets.split()] == ["0", "0", "0", "0", "0", "{vdd}", "0", "{vdd}"]


def test_logic_has_one_supply_and_32_drivers():
    codes = {f"trim_{phase}": code for phase, code in zip(quadrature.PHASES, (0, 128, 200, 255))}
    text = trim.logic(codes)
    found = sources(text)
    print(f"{len(found)} sources")
    assert found.pop(f"V{trim.SUPPLY}") == (trim.SUPPLY, "{vdd}")
    assert len(found) == 32
    assert len({node for node, _ in found.values()}) == 32
    assert len(devices(text)) == 4 * 32


# Start state

def test_start_state_follows_the_inversions():
    print("trim_ib at code 128 into xbuf_ib")
    levels = trim.start_state("trim_ib", 128, "xbuf_ib")
    assert len(levels) == 4 * 8
    assert levels["trim_ib7"] == "{vdd}" and levels["trim_ib7_inner"] == "0"
    assert levels["xbuf_ib.trimb7"] == "0" and levels["xbuf_ib.plate7"] == "{vdd}"
    assert levels["trim_ib0"] == "0" and levels["trim_ib0_inner"] == "{vdd}"
    assert levels["xbuf_ib.trimb0"] == "{vdd}" and levels["xbuf_ib.plate0"] == "0"
    inside = trim.buffer_state(128, "xdut.xbuf_i", high=0.7, low=0.0)
    assert len(inside) == 2 * 8
    assert inside["xdut.xbuf_i.plate7"] == 0.7 and inside["xdut.xbuf_i.trimb7"] == 0.0
    assert inside["xdut.xbuf_i.plate3"] == 0.0 and inside["xdut.xbuf_i.trimb3"] == 0.7


def test_ic_lines_hold_every_node():
    levels = trim.start_state("trim_i", 3, "xbuf_i")
    text = trim.ic_lines(levels)
    print(text.splitlines()[0])
    assert all(line.startswith(".ic v(") for line in text.splitlines())
    assert len(re.findall(r"v\(([\w.]+)\)=", text)) == len(levels)


# The phase buffer's trim inputs

def test_trim_ports_reach_gates_only():
    print("every trim port of phase_buffer drives one local inverter's gates")
    ports, found = quadrature.elements(BUFFER, "phase_buffer")
    for bit in range(trim.BITS):
        port = f"trim{bit}"
        assert port in ports
        touching = [nodes for _, nodes, _ in found if port in nodes]
        assert len(touching) == 2
        assert all(nodes[1] == port and port not in (nodes[0], nodes[2]) for nodes in touching)
        assert {nodes[0] for nodes in touching} == {f"trimb{bit}"}


def test_start_state_nodes_are_the_buffers_own():
    print("trimb drives plate through an inverter, and plate is the source and drain of a capacitor on mid")
    _, found = quadrature.elements(BUFFER, "phase_buffer")
    for bit in range(trim.BITS):
        gated = [nodes for _, nodes, _ in found if nodes[1] == f"trimb{bit}"]
        assert {nodes[0] for nodes in gated} == {f"plate{bit}"}
        assert sorted(nodes[2] for nodes in gated) == ["vdd", "vss"]
        plates = [(name, nodes) for name, nodes, _ in found if nodes[0] == f"plate{bit}" and nodes[1] == "mid"]
        assert len(plates) == 1
        assert plates[0][1][2] == f"plate{bit}"
        fins = int(re.search(rf"^{plates[0][0]}\s.*nfin=(\d+)", BUFFER, re.MULTILINE).group(1))
        assert fins == 2 ** bit


# Benches

def test_divider_bench_drives_each_buffer_from_its_own_lines():
    text = divider.trim_sources() + "\n" + divider.output_stage()
    buffers = [line.split() for line in text.splitlines() if line.startswith("Xbuf_")]
    lines = [words[2:2 + trim.BITS] for words in buffers]
    print(lines[0])
    assert len(buffers) == 4
    assert len({line for group in lines for line in group}) == 4 * trim.BITS
    assert all(sources(text)[f"V{line}"][1] == "0" for group in lines for line in group[1:])
    assert all(sources(text)[f"V{group[0]}"][1] == "{vdd}" for group in lines)
    nodesets = set(re.findall(r"v\(([\w.]+)\)=", "\n".join(line for line in text.splitlines()
                                                           if line.startswith(".nodeset"))))
    for phase in quadrature.PHASES:
        assert set(trim.start_state(f"trim_{phase}", trim.MIDDLE, f"xbuf_{phase}")) <= nodesets


def test_chain_deck_starts_every_trim_node(tmp_path):
    print("chain at codes 0, 128, 200 and 255")
    deck = bench.chain_deck(tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path / "slices.sp", (0, 128, 200, 255))
    assert "trim_high" not in deck and "trim_low" not in deck
    started = set(re.findall(r"v\(([\w.]+)\)=", deck))
    for phase, code in zip(quadrature.PHASES, (0, 128, 200, 255)):
        assert set(trim.start_state(f"trim_{phase}", code, f"xbuf_{phase}")) <= started
        assert f"Vtrim_{phase}0 trim_{phase}0_source 0 {'{vdd}' if code & 1 else '0'}" in deck
    assert deck.count(f"V{trim.SUPPLY} ") == 1
