"""Comparator noise script tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import comparator_noise as noise  # noqa: E402

PS = 1e-12
NETLIST = (ROOT / "spice" / "quad_detector.sp").read_text()
FREQUENCY = np.logspace(3, 14, 2201)


# Integration of a spectrum

def test_white_noise_over_window():
    print("white 3 nV/rtHz integrated for 10 ps")
    density = np.full_like(FREQUENCY, 3e-9)
    assert noise.sinc_integral(FREQUENCY, density, 10 * PS) == pytest.approx(9e-18 / (2 * 10 * PS), rel=0.02)


def test_longer_window_halves_the_variance():
    print("white noise for 10 and 20 ps")
    density = np.full_like(FREQUENCY, 3e-9)
    short = noise.sinc_integral(FREQUENCY, density, 10 * PS)
    long = noise.sinc_integral(FREQUENCY, density, 20 * PS)
    assert short / long == pytest.approx(2, rel=0.02)


def test_pair_noise_of_white_devices():
    print("pair of 3 nV/rtHz devices for 10 ps")
    density = np.full_like(FREQUENCY, 3e-9)
    assert noise.pair_noise(FREQUENCY, density, 10 * PS) == pytest.approx(3e-9 / np.sqrt(10 * PS), rel=0.02)


def test_spectrum_must_be_whole():
    print("falling frequency, then a missing value")
    density = np.full_like(FREQUENCY, 3e-9)
    with pytest.raises(ValueError):
        noise.sinc_integral(FREQUENCY[::-1], density, 10 * PS)
    density[5] = np.nan
    with pytest.raises(ValueError):
        noise.sinc_integral(FREQUENCY, density, 10 * PS)


# Reset noise

def test_reset_noise_of_one_femtofarad():
    print("1 fF at 25 C with a gain of 1 and of 4")
    assert noise.reset_noise(25, 1e-15, 1) == pytest.approx(2.869e-3, rel=0.01)
    assert noise.reset_noise(25, 1e-15, 4) == pytest.approx(2.869e-3 / 4, rel=0.01)


def test_reset_noise_needs_positive_values():
    with pytest.raises(ValueError):
        noise.reset_noise(25, 0, 4)


# Waveform reading

def test_time_at_a_falling_level():
    print("ramp from 0.7 V down at 10 mV/ps")
    t = np.linspace(0, 100 * PS, 1001)
    v = np.clip(0.7 - 0.01 * (t / PS - 20), 0, 0.7)
    assert noise.time_at(t, v, 0.45, 0) == pytest.approx(45 * PS, abs=0.1 * PS)
    with pytest.raises(ValueError):
        noise.time_at(t, v, 0.45, 60 * PS)


def test_noise_table_cut_off_fails(tmp_path):
    print("noise table with a short row")
    path = tmp_path / "noise.dat"
    path.write_text("frequency density gm\n1e3 1e-8 1e-3\n1e4 1e-8 1e-3\n1e5 1e-8\n")
    with pytest.raises(ValueError):
        noise.noise_table(path)
    path.write_text("time density gm\n1e3 1e-8 1e-3\n1e4 1e-8 1e-3\n1e5 1e-8 1e-3\n")
    with pytest.raises(ValueError):
        noise.noise_table(path)


# Netlist reading

def test_comparator_taken_from_the_detector():
    print("comparator devices of quad_detector")
    lines = noise.comparator_lines(NETLIST)
    assert "Nn_inp dp_sense a2 tail" in lines
    assert "Vsense dp dp_sense 0" in lines
    assert "Ci_dp dp vss" in lines and "Ci_dn dn vss" in lines
    print("C2a written as {200f*cscale}")
    assert noise.averager_capacitance("C2a a2 vss {200f*cscale}\n") == pytest.approx(200e-15)


def test_comparator_missing_device_fails():
    print("detector without its tail device")
    cut = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Nn_tail"))
    with pytest.raises(ValueError):
        noise.comparator_lines(cut)
