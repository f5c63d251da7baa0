"""Noise budget tests"""

import math

import numpy as np
import pytest

from mqc import noise

F0 = 5e9
LOOP = dict(icp=62e-6, kvco=2.6e9, n=20, r1=10e3, c1=16e-12, c2=0.4e-12, f_ref=250e6)


def wide_grid(points=601):
    return np.logspace(3, 9, points)


# Integration of L(f)

def test_flat_floor_integrates_twice_the_ssb_spectrum():
    frequency = wide_grid()
    level = 1e-13
    variance = noise.phase_variance(frequency, np.full(frequency.size, level))
    expected = 2 * level * (noise.F_HIGH - noise.F_LOW)
    print(f"flat floor: {variance:.6e} rad^2 against {expected:.6e}")
    assert variance == pytest.approx(expected, rel=1e-9)
    jitter = noise.jitter_seconds(frequency, np.full(frequency.size, level), F0)
    assert jitter == pytest.approx(math.sqrt(expected) / (2 * math.pi * F0), rel=1e-9)


def test_white_frequency_noise_closed_form():
    # L = a / f^2 from a free-running oscillator with white frequency noise
    frequency = np.logspace(3, 9, 25)
    a = 300.0
    variance = noise.phase_variance(frequency, a / frequency ** 2)
    expected = 2 * a * (1 / noise.F_LOW - 1 / noise.F_HIGH)
    print(f"white FM: {variance:.6e} rad^2 against {expected:.6e}")
    assert variance == pytest.approx(expected, rel=1e-9)


def test_white_frequency_noise_through_first_order_loop():
    # A first-order loop passes the oscillator's phase by f^2 / (f^2 + fc^2).
    frequency = wide_grid(6001)
    a, corner = 300.0, 20e6
    ssb = a / frequency ** 2 * frequency ** 2 / (frequency ** 2 + corner ** 2)
    variance = noise.phase_variance(frequency, ssb)
    expected = 2 * a / corner * (math.atan(noise.F_HIGH / corner) - math.atan(noise.F_LOW / corner))
    print(f"white FM through a first-order loop: {variance:.6e} rad^2 against {expected:.6e}")
    assert variance == pytest.approx(expected, rel=1e-4)


# Oscillator phase noise from the sensitivity

def test_constant_sensitivity_matches_simulated_phase_diffusion():
    # Integrate white current noise through a constant sensitivity and
    # compare the phase's growth of variance with the L(f) of the model:
    # a Wiener phase with Var = D t has L(f) = D / (4 pi^2 f^2).
    rng = np.random.default_rng(7)
    gain, density = 4e13, 5e-23
    rate, steps, runs = 1e10, 2000, 4000
    current = rng.normal(0.0, math.sqrt(density / 2 * rate), size=(runs, steps))
    phase = gain * np.cumsum(current, axis=1) / rate
    diffusion = np.var(phase[:, -1]) / (steps / rate)

    frequency = wide_grid(7)
    gamma = np.full(8, gain)
    thermal, flicker = noise.free_running(frequency, gamma, {"device": np.full(8, density)}, {}, nodes=1)
    modelled = thermal * 4 * math.pi ** 2 * frequency ** 2
    print(f"phase diffusion {diffusion:.4e} rad^2/s simulated, {modelled[0]:.4e} from L(f)")
    assert np.all(flicker == 0)
    assert modelled == pytest.approx(np.full(frequency.size, diffusion), rel=0.08)


def test_flicker_cancels_on_a_balanced_sensitivity():
    frequency = wide_grid(7)
    gamma = np.array([1.0, -1.0] * 4) * 4e13
    slow = {"device": np.tile(1e-17 / frequency, (8, 1))}
    white = {"device": np.full(8, 5e-23)}
    thermal, flicker = noise.free_running(frequency, gamma, white, slow, nodes=6)
    assert np.all(thermal > 0)
    assert np.max(flicker) < 1e-12 * np.max(thermal)

    # one-signed sensitivity keeps it, scaled by the mean of gamma squared
    _, kept = noise.free_running(frequency, np.abs(gamma), white, slow, nodes=6)
    expected = 6 * (4e13) ** 2 * 1e-17 / frequency / (8 * math.pi ** 2 * frequency ** 2)
    assert kept == pytest.approx(expected, rel=1e-9)


# Loop transfers

def test_transfers_at_the_ends_of_the_band():
    frequency = np.array([1e3, 1e8])
    gains = noise.transfers(LOOP, frequency)
    pump_dc = (2 * math.pi * LOOP["n"] / LOOP["icp"]) ** 2
    print(f"pump at 1 kHz {gains['pump'][0]:.4e}, limit {pump_dc:.4e}; ring {gains['ring']}")
    assert gains["pump"][0] == pytest.approx(pump_dc, rel=1e-3)
    assert gains["ring"][0] < 1e-9
    assert 0.8 < gains["ring"][1] < 1.5
    assert gains["resistor"][1] < gains["resistor"][0] * 1e6


# Shares

def test_shares_in_both_orders():
    forward = {"ring_thermal": 3.0, "ring_flicker": 0.5, "pump": 1.0, "resistor": 0.5}
    backward = dict(reversed(list(forward.items())))
    for variances in (forward, backward):
        fractions, largest = noise.shares(variances)
        print(f"order {list(variances)}: {fractions}, largest {largest}")
        assert largest == "ring_thermal"
        assert fractions["ring_thermal"] == pytest.approx(0.6)
        assert fractions["pump"] == pytest.approx(0.2)
        assert sum(fractions.values()) == pytest.approx(1.0)


def test_shares_pick_the_same_on_a_tie():
    first, _ = noise.shares({"pump": 1.0, "resistor": 1.0})
    assert noise.shares({"pump": 1.0, "resistor": 1.0})[1] == noise.shares({"resistor": 1.0, "pump": 1.0})[1]
    assert first == {"pump": 0.5, "resistor": 0.5}


def test_shares_refuse_bad_values():
    with pytest.raises(ValueError):
        noise.shares({})
    with pytest.raises(ValueError):
        noise.shares({"pump": float("nan"), "resistor": 1.0})
    with pytest.raises(ValueError):
        noise.shares({"pump": 0.0, "resistor": 0.0})


# Broken input

def test_spectrum_cut_short_fails():
    frequency = np.logspace(3, math.log10(50e6), 200)
    with pytest.raises(ValueError, match="covers"):
        noise.phase_variance(frequency, np.full(frequency.size, 1e-13))


def test_spectrum_starting_late_fails():
    frequency = np.logspace(5, 9, 200)
    with pytest.raises(ValueError, match="covers"):
        noise.phase_variance(frequency, np.full(frequency.size, 1e-13))


def test_spectrum_with_nan_fails():
    frequency = wide_grid()
    ssb = np.full(frequency.size, 1e-13)
    ssb[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        noise.phase_variance(frequency, ssb)


def test_mismatched_lengths_fail():
    frequency = wide_grid()
    with pytest.raises(ValueError, match="against"):
        noise.phase_variance(frequency, np.full(frequency.size - 1, 1e-13))
    with pytest.raises(ValueError, match="match"):
        noise.free_running(frequency, np.ones(8), {"device": np.ones(7)}, {})
    with pytest.raises(ValueError, match="points, frequencies"):
        noise.free_running(frequency, np.ones(8), {}, {"device": np.ones((8, frequency.size - 1))})


def test_unordered_or_negative_spectrum_fails():
    frequency = wide_grid()
    with pytest.raises(ValueError, match="increasing"):
        noise.phase_variance(frequency[::-1], np.full(frequency.size, 1e-13))
    ssb = np.full(frequency.size, 1e-13)
    ssb[3] = -1e-13
    with pytest.raises(ValueError, match="negative"):
        noise.phase_variance(frequency, ssb)


# Noise plot files

RAW_HEADER = """Title: test
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.x.m1\tvoltage-density
\t2\tonoise_n.x.m1_1overf\tvoltage-density
\t3\tonoise_n.x.m1_id\tvoltage-density
\t4\tonoise_n.x.m1_id\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
"""


def raw_rows(rows):
    return "".join(f" {index}\t" + "\n\t".join(f"{value:.6e}" for value in row) + "\n"
                   for index, row in enumerate(rows))


def test_device_spectra_sum_generators(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(RAW_HEADER + raw_rows([[1e3, 5e-12, 4e-12, 3e-12, 0.0, 5e-12],
                                           [1e6, 3e-12, 1e-13, 3e-12, 0.0, 3e-12]]))
    frequency, white, flicker = noise.device_spectra(path)
    assert list(frequency) == [1e3, 1e6]
    assert white["n.x.m1"] == pytest.approx([9e-24, 9e-24])
    assert flicker["n.x.m1"] == pytest.approx([16e-24, 1e-26])


def test_truncated_noise_plot_fails(tmp_path):
    path = tmp_path / "point.raw"
    text = RAW_HEADER + raw_rows([[1e3, 5e-12, 4e-12, 3e-12, 0.0, 5e-12],
                                  [1e6, 3e-12, 1e-13, 3e-12, 0.0, 3e-12]])
    path.write_text(text[:-14])
    with pytest.raises(ValueError, match="values"):
        noise.device_spectra(path)


def test_garbled_noise_plot_fails(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(RAW_HEADER.replace("No. Variables: 6", "No. Variables: 7")
                    + raw_rows([[1e3, 5e-12, 4e-12, 3e-12, 0.0, 5e-12]]))
    with pytest.raises(ValueError):
        noise.device_spectra(path)


# Kick reading

def synthetic_ring(shifts, starts, f0=F0, drift=2e-5):
    """Three differential pairs whose phase steps by shifts (rad) at each
    kick, with a slow drift of the period like a bias still settling."""
    t = np.arange(0, starts[-1] + 4 / f0, 0.25e-12)
    phase = 2 * math.pi * f0 * t * (1 + drift * np.exp(-t / 3e-9))
    for start, shift in zip(starts, shifts):
        phase = phase + shift * (t > start + 2e-12)
    waves = {"time": t}
    for stage in range(3):
        angle = phase - stage * 2 * math.pi / 3
        waves[f"v(p{stage + 1})"] = 0.35 + 0.35 * np.tanh(3 * np.sin(angle))
        waves[f"v(n{stage + 1})"] = 0.35 - 0.35 * np.tanh(3 * np.sin(angle))
    return waves


@pytest.mark.parametrize("sign", [1, -1])
def test_kicks_read_back_known_shifts(sign):
    starts = noise.kick_times(F0, 8, 0)
    shifts = sign * np.array([2e-3, -1e-3, 5e-4, 3e-3, -2e-3, 1e-3, 0.0, 4e-3])
    phases, gains, residual = noise.read_kicks(synthetic_ring(shifts, starts), starts, F0)
    read = gains * noise.KICK_CHARGE
    print(f"shifts {shifts}, read {np.round(read, 6)}, residual {residual * 1e15:.2f} fs")
    assert read == pytest.approx(shifts, abs=5e-5)
    assert np.all((phases >= 0) & (phases < 1))
    assert len(set(np.round(phases, 2))) == len(phases)


def test_kicks_too_close_to_the_end_fail():
    starts = noise.kick_times(F0, 4, 0)
    waves = synthetic_ring(np.zeros(4), starts)
    keep = waves["time"] < starts[-1] + 1e-12
    cut = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(ValueError):
        noise.read_kicks(cut, starts, F0)


# Spectra file of a run

def fake_result(frequency):
    floor = np.full(frequency.size, 1e-12)
    return {
        "frequency": frequency,
        "spectra": {name: floor * (k + 1) for k, name in enumerate(noise.SOURCES)},
        "parts": {"bias_thermal": floor, "bias_flicker": floor},
        "total": floor * 10,
        "free_running": 1e3 / frequency ** 2,
    }


def test_spectra_file_round_trip(tmp_path):
    frequency = noise.band_grid(51)
    noise.write_spectra(tmp_path / "spectra.csv", fake_result(frequency), {"corner": "tt_25c", "jitter_ps": "1.0"})
    notes, columns = noise.read_spectra(tmp_path / "spectra.csv")
    assert notes["corner"] == "tt_25c"
    assert columns["pump"] == pytest.approx(3e-12 * np.ones(51))
    assert columns["bias"] == pytest.approx(2e-12 * np.ones(51))


def test_spectra_file_cut_short_fails(tmp_path):
    path = tmp_path / "spectra.csv"
    noise.write_spectra(path, fake_result(np.logspace(4, 7.5, 40)), {"corner": "tt_25c"})
    with pytest.raises(ValueError, match="short"):
        noise.read_spectra(path)


def test_spectra_file_with_nan_or_missing_column_fails(tmp_path):
    path = tmp_path / "spectra.csv"
    noise.write_spectra(path, fake_result(noise.band_grid(51)), {"corner": "tt_25c"})
    text = path.read_text()
    path.write_text(text.replace("1.000000e-11", "nan", 1))
    with pytest.raises(ValueError, match="non-finite"):
        noise.read_spectra(path)
    lines = text.splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(",", 1)[0]]) + "\n")
    with pytest.raises(ValueError, match="rows must hold"):
        noise.read_spectra(path)
