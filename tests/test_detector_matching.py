"""Detector matching script tests"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import detector_matching as matching  # noqa: E402

PS = 1e-12
VDD = 0.7
NETLIST = (ROOT / "spice" / "quad_detector.sp").read_text()


def clock(t, rise, period=400 * PS, high=200 * PS, ramp=10 * PS):
    phase = np.mod(t - rise + ramp / 2, period)
    return VDD * (np.clip(phase / ramp, 0, 1) - np.clip((phase - high) / ramp, 0, 1))


def drive(t, spacing, start=0.0):
    """Inverted XOR of two toggles: low for `spacing` out of every 400 ps."""
    phase = np.mod(t - start, 400 * PS)
    return np.where(phase < spacing, 0.0, VDD)


# Averager drive reading

def test_drive_reads_its_spacing():
    print("drive of a 103 ps spacing")
    t = np.linspace(0, 2000 * PS, 200001)
    reading = matching.drive_spacing(t, drive(t, 103 * PS), VDD, 400 * PS, 1200 * PS)
    assert reading == pytest.approx(103 * PS, abs=0.02 * PS)


def test_drive_tells_spacings_apart():
    print("drive of 97 and 103 ps spacings")
    t = np.linspace(0, 2000 * PS, 200001)
    short = matching.drive_spacing(t, drive(t, 97 * PS), VDD, 400 * PS, 1200 * PS)
    long = matching.drive_spacing(t, drive(t, 103 * PS), VDD, 400 * PS, 1200 * PS)
    assert long - short == pytest.approx(6 * PS, abs=0.05 * PS)


def test_drive_needs_whole_toggle_cycles():
    print("window of one and a half toggle cycles")
    t = np.linspace(0, 2000 * PS, 20001)
    with pytest.raises(ValueError):
        matching.drive_spacing(t, drive(t, 100 * PS), VDD, 400 * PS, 1600 * PS)


def test_drive_cut_off_fails():
    print("drive cut off inside the window")
    t = np.linspace(0, 1000 * PS, 10001)
    with pytest.raises(ValueError):
        matching.drive_spacing(t, drive(t, 100 * PS), VDD, 400 * PS, 1200 * PS)


# True spacings

def test_true_spacings_of_known_phases():
    print("phases with spacings 103, 97, 100, 100 ps")
    t = np.linspace(0, 2000 * PS, 40001)
    phases = {"i": clock(t, 50 * PS), "q": clock(t, 153 * PS), "ib": clock(t, 250 * PS), "qb": clock(t, 350 * PS)}
    spacings = matching.true_spacings(t, phases, VDD, 400 * PS, 1600 * PS)
    assert spacings == pytest.approx(np.array([103, 97, 100, 100]) * PS, abs=0.01 * PS)


def test_true_spacings_swapped_phases_fail():
    print("q and ib swapped")
    t = np.linspace(0, 2000 * PS, 40001)
    phases = {"i": clock(t, 50 * PS), "q": clock(t, 250 * PS), "ib": clock(t, 150 * PS), "qb": clock(t, 350 * PS)}
    with pytest.raises(ValueError):
        matching.true_spacings(t, phases, VDD, 400 * PS, 1600 * PS)


# Input load

def test_input_capacitance_from_charge():
    print("2 fF charged to vdd over one edge")
    t = np.linspace(0, 400 * PS, 4001)
    current = np.where((t > 100 * PS) & (t < 120 * PS), 2e-15 * VDD / (20 * PS), 0.0)
    assert matching.input_capacitance(t, current, VDD, 105 * PS) == pytest.approx(2e-15, rel=0.01)


# Sigma over seeds

def test_summary_per_path_and_chopped():
    print("path A errors of 0.3 ps, path B of -0.1 ps")
    errors = np.zeros((4, 4, 2))
    errors[:, :, 0] = 0.3 * PS
    errors[:, :, 1] = -0.1 * PS
    figures = matching.summary(errors)
    assert figures["path_a"] == pytest.approx(0.3 * PS)
    assert figures["path_b"] == pytest.approx(0.1 * PS)
    assert figures["chopped"] == pytest.approx(0.1 * PS)
    assert figures["balanced"] == pytest.approx(0)


def test_summary_removes_only_the_common_part():
    print("one spacing 0.4 ps long on both paths")
    errors = np.zeros((2, 4, 2))
    errors[:, 1, :] = 0.4 * PS
    figures = matching.summary(errors)
    assert figures["chopped"] == pytest.approx(0.2 * PS)
    assert figures["balanced"] == pytest.approx(np.sqrt((0.3 ** 2 + 3 * 0.1 ** 2) / 4) * PS)


def test_summary_paths_in_both_orders():
    print("paths swapped")
    errors = np.zeros((3, 4, 2))
    errors[:, :, 0] = 0.2 * PS
    errors[:, :, 1] = 0.5 * PS
    swapped = matching.summary(errors[:, :, ::-1])
    figures = matching.summary(errors)
    assert swapped["path_a"] == pytest.approx(figures["path_b"])
    assert swapped["path_b"] == pytest.approx(figures["path_a"])
    assert swapped["chopped"] == pytest.approx(figures["chopped"])


def test_summary_needs_two_seeds_and_numbers():
    print("one seed, then a missing value")
    with pytest.raises(ValueError):
        matching.summary(np.zeros((1, 4, 2)))
    errors = np.zeros((3, 4, 2))
    errors[1, 2, 0] = np.nan
    with pytest.raises(ValueError):
        matching.summary(errors)


# Mismatch draw

def offsets(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1))
            for line in text.splitlines() if "delvtrand=" in line}


def test_every_device_has_one_group():
    print("groups of the detector's devices")
    names = [line.split()[0] for line in NETLIST.splitlines() if line.startswith("N")]
    assert names
    groups = {matching.device_group(name) for name in names}
    assert {"toggle", "xor", "mux", "driver", "comparator"} <= groups


def test_mismatch_only_on_chosen_groups():
    print("mismatch on the XORs alone")
    text = matching.mismatched_copy(NETLIST, "copy", 3, ["xor"])
    drawn = offsets(text)
    assert drawn and all(matching.device_group(name) == "xor" for name in drawn)
    assert ".subckt copy " in text and ".ends copy" in text


def test_mismatch_draw_does_not_depend_on_groups():
    print("one seed with two group choices")
    alone = offsets(matching.mismatched_copy(NETLIST, "copy", 5, ["xor"]))
    every = offsets(matching.mismatched_copy(NETLIST, "copy", 5, list(matching.GROUPS)))
    assert all(every[name] == value for name, value in alone.items())
    other = offsets(matching.mismatched_copy(NETLIST, "copy", 6, ["xor"]))
    assert any(other[name] != value for name, value in alone.items())


def test_mismatch_sigma_scales_with_fins():
    print("sigma of a 1-fin and a 16-fin device over 400 seeds")
    text = ".subckt quad_detector a b\nNn_x0a a b 0 0 nmos_lvt l=21n nfin=1\nNn_x0b a b 0 0 nmos_lvt l=21n nfin=16\n.ends\n"
    draws = np.array([list(offsets(matching.mismatched_copy(text, "copy", seed, ["xor"])).values())
                      for seed in range(400)])
    assert np.std(draws[:, 0]) == pytest.approx(0.015, rel=0.15)
    assert np.std(draws[:, 1]) == pytest.approx(0.015 / 4, rel=0.15)


def test_mismatch_rejects_bad_input():
    print("no subcircuit, an unknown group, a device with no group")
    with pytest.raises(ValueError):
        matching.mismatched_copy("* empty\n", "copy", 1, ["xor"])
    with pytest.raises(ValueError):
        matching.mismatched_copy(NETLIST, "copy", 1, ["nogroup"])
    strange = ".subckt quad_detector a b\nNn_strange a b 0 0 nmos_lvt l=21n nfin=1\n.ends\n"
    with pytest.raises(ValueError):
        matching.mismatched_copy(strange, "copy", 1, ["xor"])
