"""Skew loop against the quadrature bench's plant"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import quadrature as bench  # noqa: E402
from mqc import quadrature  # noqa: E402

VDD = 0.7
DETECTOR = ROOT / "spice" / "quad_detector.sp"

# The driver's on resistance is taken as about 0.6k, as the bench measured it at tt_25c.
DRIVER_OHMS = 0.6e3
QUIET = (1, {"a": (0.0, 0.0), "b": (0.0, 0.0)}, 0.0)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    print("compiling the skew loop testbench")
    return bench.compile_loop(tmp_path_factory.mktemp("icarus"))


def corner_header(scale):
    return f".param vdd=0.7\n.param rscale={scale}\n.param cscale={scale}\n"


def ladder(scale=1.0):
    """One averager's update at a corner whose R and C are both scaled."""
    values = bench.averager_values(DETECTOR.read_text(), corner_header(scale))
    return bench.ladder_update(DRIVER_OHMS, *values["a"])


def plant(folder, untrimmed, offsets=(0.0, 0.0), threshold=-0.002, scale=1.0, noise=QUIET, period_ps=400.0,
          name="plant.txt"):
    """A plant with an ideal detector, apart from offsets on the A and B readings (V)."""
    delays = quadrature.trim_delays([0, 255], [80.0, 80.0 - 0.09 * 255])
    states = {}
    for sel in range(4):
        for chop in (0, 1):
            spacing_a, spacing_b = quadrature.state_paths(sel, chop)
            states[(sel, chop)] = (spacing_a, spacing_b, VDD + offsets[0], VDD + offsets[1])
    path = folder / name
    update = ladder(scale)
    bench.plant_file(path, VDD, threshold, untrimmed, delays, states, {"a": update, "b": update}, noise, period_ps)
    return path, delays


@pytest.mark.parametrize("untrimmed", [
    (103.0, 97.5, 100.2, 99.3),
    (99.3, 100.2, 97.5, 103.0),
])
def test_loop_trims_a_known_skew(tmp_path, image, untrimmed):
    print(f"untrimmed {untrimmed}")
    path, delays = plant(tmp_path, untrimmed, offsets=(0.003, 0.0))
    decisions, values = bench.run_loop(tmp_path, image, path)
    assert values["frozen"] == 1
    codes = tuple(values[f"trim_{phase}"] for phase in quadrature.PHASES)
    trimmed = quadrature.trimmed_spacings(untrimmed, delays, codes)
    print(f"codes {codes}, trimmed {np.round(trimmed, 3)}")
    assert np.max(np.abs(trimmed - 100)) < 0.2

    # the longer of the first two spacings decides pair 0 at chop 0
    assert decisions[(0, 0)] == int(untrimmed[0] > untrimmed[1])


def test_old_wait_decides_first_the_wrong_way_at_ss(tmp_path, image):
    # Spacings 3 and 0 differ by 7 ps untrimmed. Through the solve cycles of the
    # first round the detector reads pair 3 at its old codes, and pair 0 then
    # starts just past its threshold on the other side, so a wait of 8 cycles
    # at ss_125c, with the earlier majority of three results, leaves the
    # averagers on the wrong side for its first decision.
    untrimmed = (103.5, 99.0, 101.0, 96.5)
    print(f"untrimmed {untrimmed}, ss_125c ladder (R and C +20 %)")
    path, delays = plant(tmp_path, untrimmed, threshold=0.5e-3, scale=1.2)
    old = bench.compile_loop(tmp_path / "old", settle_cycles=8, votes=3)
    _, before = bench.run_loop(tmp_path / "old", old, path)
    _, after = bench.run_loop(tmp_path, image, path)
    for name, values in (("8 cycles", before), ("default", after)):
        codes = tuple(values[f"trim_{phase}"] for phase in quadrature.PHASES)
        print(f"{name}: {values['unsettled_first_decisions']} first and {values['unsettled_decisions']} of "
              f"{values['decisions']} decisions unlike the settled plant's, {values['rounds']} rounds, codes {codes}")
    assert before["unsettled_first_decisions"] >= 1
    assert re.search(r"^unsettled decision in cycle \d+: sel 0 chop 0 first 1 ",
                     (tmp_path / "old" / "vvp.log").read_text(), re.MULTILINE)
    assert after["unsettled_decisions"] == 0
    assert after["frozen"] == 1
    codes = tuple(after[f"trim_{phase}"] for phase in quadrature.PHASES)
    assert np.max(np.abs(quadrature.trimmed_spacings(untrimmed, delays, codes) - 100)) < 0.2


def test_ladder_update_follows_the_step_response():
    print("unit step into the ss_125c ladder from rest, against the two-pole response")
    r1, c1, r2, c2 = bench.averager_values(DETECTOR.read_text(), corner_header(1.2))["a"]
    typical = bench.averager_values(DETECTOR.read_text(), corner_header(1.0))["a"]
    assert (r1, c1, r2, c2) == pytest.approx(tuple(1.2 * value for value in typical))
    update, drive = bench.ladder_update(DRIVER_OHMS, r1, c1, r2, c2)
    g1, g2 = 1 / (DRIVER_OHMS + r1), 1 / r2
    fast, slow = np.roots([1, (g1 + g2) / c1 + g2 / c2, g1 * g2 / (c1 * c2)])
    state = np.zeros(2)
    for cycle in range(1, 41):
        state = update @ state + drive
        t = cycle * bench.REFERENCE_PERIOD
        expected = 1 + (slow * np.exp(fast * t) - fast * np.exp(slow * t)) / (fast - slow)
        assert state[1] == pytest.approx(expected, abs=1e-12)
    assert state == pytest.approx([1, 1], abs=1e-4)
    time_constants = bench.ladder_poles(0, r1, c1, r2, c2)
    print(f"poles without the driver {1e9 * time_constants[0]:.2f} and {1e9 * time_constants[1]:.2f} ns")
    assert time_constants == pytest.approx((3.6e-9, 14.4e-9))


def test_garbled_plant_fails(tmp_path, image):
    path, _ = plant(tmp_path, (100.0, 100.0, 100.0, 100.0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-20]) + "\n")
    with pytest.raises(bench.RunFailed):
        bench.run_loop(tmp_path, image, path)
    path.write_text("\n".join(lines[:-1] + ["1234"]) + "\n")
    with pytest.raises(bench.RunFailed):
        bench.run_loop(tmp_path, image, path)


def test_loop_trims_at_another_period(tmp_path, image):
    untrimmed = (127.0, 122.5, 125.4, 125.1)
    print(f"500 ps period, untrimmed {untrimmed}")
    path, delays = plant(tmp_path, untrimmed, offsets=(0.003, 0.0), period_ps=500.0)
    _, values = bench.run_loop(tmp_path, image, path)
    codes = tuple(values[f"trim_{phase}"] for phase in quadrature.PHASES)
    trimmed = quadrature.trimmed_spacings(untrimmed, delays, codes)
    print(f"codes {codes}, trimmed {np.round(trimmed, 3)}")
    assert values["frozen"] == 1
    assert np.max(np.abs(trimmed - 125)) < 0.2


# Decision noise

def test_averager_noise_is_kt_over_c2_with_the_slow_pole():
    print("C2 of 200 fF at 25 C, slow pole 10 ns")
    ladders = {"a": (600.0, None, 10e-9, 200e-15), "b": (600.0, None, 20e-9, 100e-15)}
    found = bench.averager_noise(ladders, 25.0)
    assert found["a"][0] == pytest.approx(0.1435e-3, rel=1e-3)
    assert found["b"][0] == pytest.approx(0.1435e-3 * np.sqrt(2), rel=1e-3)
    assert found["a"][1] == pytest.approx(np.exp(-0.4))
    assert found["b"][1] == pytest.approx(np.exp(-0.2))


def test_header_temperature():
    assert bench.header_temperature("* ss_125c\n.temp 125\n.param vdd=0.63\n") == 125.0
    with pytest.raises(bench.RunFailed):
        bench.header_temperature(".param vdd=0.63\n")


NOISY = (4 * 7101, {"a": (0.2e-3, 0.68), "b": (0.2e-3, 0.68)}, 0.2e-3)


def test_noise_repeats_with_its_seed(tmp_path, image):
    untrimmed = (101.0, 99.0, 100.5, 99.5)
    print(f"untrimmed {untrimmed}, 0.2 mV of noise on each averager and on the comparator")
    logs = []
    for run, seed in enumerate((NOISY[0], NOISY[0], NOISY[0] + 1)):
        folder = tmp_path / f"run{run}"
        folder.mkdir()
        path, _ = plant(folder, untrimmed, noise=(seed, *NOISY[1:]))
        bench.run_loop(folder, image, path)
        logs.append((folder / "vvp.log").read_text())
    assert logs[0] == logs[1]
    assert logs[0] != logs[2]


def test_noise_moves_decisions_near_the_null(tmp_path, image):
    untrimmed = (101.0, 99.0, 100.5, 99.5)
    print(f"untrimmed {untrimmed}, with and without noise")
    quiet, _ = plant(tmp_path, untrimmed, name="quiet.txt")
    noisy, _ = plant(tmp_path, untrimmed, noise=NOISY, name="noisy.txt")
    _, without = bench.run_loop(tmp_path / "quiet", image, quiet)
    _, with_noise = bench.run_loop(tmp_path / "noisy", image, noisy)
    print(f"{without['unsettled_decisions']} and {with_noise['unsettled_decisions']} majorities unlike the "
          "settled plant's without noise")
    assert without["unsettled_decisions"] == 0
    assert with_noise["unsettled_decisions"] > 0
    assert with_noise["frozen"] == 1


def test_chopping_cancels_the_comparator_offset(tmp_path, image):
    untrimmed = (102.0, 98.5, 100.2, 99.3)
    print(f"untrimmed {untrimmed}, comparator threshold -3 mV (1.7 ps) and zero, same noise")
    delays = None
    codes = {}
    for threshold in (-3e-3, 0.0):
        folder = tmp_path / f"at_{1e3 * threshold:.0f}mv"
        folder.mkdir()
        path, delays = plant(folder, untrimmed, threshold=threshold, noise=NOISY)
        _, values = bench.run_loop(folder, image, path)
        codes[threshold] = tuple(values[f"trim_{phase}"] for phase in quadrature.PHASES)
    left = quadrature.trimmed_spacings(untrimmed, delays, codes[-3e-3]) \
        - quadrature.trimmed_spacings(untrimmed, delays, codes[0.0])
    print(f"codes {codes[-3e-3]} and {codes[0.0]}, {np.max(np.abs(left)):.3f} ps apart")
    assert np.max(np.abs(left)) < 0.3


# Runs of the bench

def test_comparator_search_runs_the_inputs_once(tmp_path, monkeypatch):
    print("threshold search against a comparator that flips at +3.2 mV")
    runs = []

    def decisions(folder, header, netlist, cells, inputs, vdd):
        runs.append((folder, len(inputs)))
        return [int(a - b < 3.2e-3) for a, b in inputs]

    monkeypatch.setattr(bench, "comparator_decisions", decisions)
    inputs = [(0.54, 0.53), (0.53, 0.54), (0.5315, 0.53)]
    threshold, step, decided, miss = bench.comparator_search(tmp_path, None, None, None, 0.53, inputs, VDD,
                                                             (-24e-3, 24e-3))
    print(f"{len(runs)} runs, threshold {1e3 * threshold:.2f} mV")
    assert threshold == pytest.approx(3.25e-3)
    assert step == pytest.approx(bench.THRESHOLD_STEP)
    assert decided == [0, 1, 1]
    assert miss is None
    assert runs[0][1] == len(inputs) + 1
    assert all(size == 1 for _, size in runs[1:])
    assert len({folder for folder, _ in runs}) == len(runs)
