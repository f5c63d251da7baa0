"""Skew loop against the quadrature bench's plant"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import quadrature as bench  # noqa: E402
from mqc import quadrature  # noqa: E402

VDD = 0.7


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    print("compiling the skew loop testbench")
    return bench.compile_loop(tmp_path_factory.mktemp("icarus"))


def plant(folder, untrimmed, offsets=(0.0, 0.0), threshold=-0.002):
    """A plant with an ideal detector, apart from offsets on the A and B readings (V)."""
    delays = quadrature.trim_delays([0, 127], [80.0, 80.0 - 0.18 * 127])
    states = {}
    for sel in range(4):
        for chop in (0, 1):
            spacing_a, spacing_b = quadrature.state_paths(sel, chop)
            states[(sel, chop)] = (spacing_a, spacing_b, VDD + offsets[0], VDD + offsets[1])
    path = folder / "plant.txt"
    bench.plant_file(path, VDD, threshold, untrimmed, delays, states)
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


def test_garbled_plant_fails(tmp_path, image):
    path, _ = plant(tmp_path, (100.0, 100.0, 100.0, 100.0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-20]) + "\n")
    with pytest.raises(bench.RunFailed):
        bench.run_loop(tmp_path, image, path)
    path.write_text("\n".join(lines[:-1] + ["1234"]) + "\n")
    with pytest.raises(bench.RunFailed):
        bench.run_loop(tmp_path, image, path)


# Runs of the bench

def test_comparator_search_runs_the_inputs_once(tmp_path, monkeypatch):
    print("threshold search against a comparator that flips at +3.2 mV")
    runs = []

    def decisions(folder, header, netlist, cells, inputs, vdd):
        runs.append((folder, len(inputs)))
        return [int(a - b < 3.2e-3) for a, b in inputs]

    monkeypatch.setattr(bench, "comparator_decisions", decisions)
    inputs = [(0.54, 0.53), (0.53, 0.54), (0.5315, 0.53)]
    threshold, step, decided = bench.comparator_search(tmp_path, None, None, None, 0.53, inputs, VDD)
    print(f"{len(runs)} runs, threshold {1e3 * threshold:.2f} mV")
    assert threshold == pytest.approx(3.25e-3)
    assert step == pytest.approx(bench.THRESHOLD_STEP)
    assert decided == [0, 1, 1]
    assert runs[0][1] == len(inputs) + 1
    assert all(size == 1 for _, size in runs[1:])
    assert len({folder for folder, _ in runs}) == len(runs)
