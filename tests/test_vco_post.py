"""VCO bench schedule and period fit"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import vco_post  # noqa: E402

DECK = ROOT / "benches" / "vco.sp"
VDD = 0.7


def number(token):
    if token == "{vdd}":
        return 1.0
    scale = {"n": 1e-9, "p": 1e-12}.get(token[-1])
    return float(token[:-1]) * scale if scale else float(token)


def sources():
    """Breakpoints of every PWL source in the deck, with {vdd} read as 1."""
    text = DECK.read_text().replace("\n+", " ")
    found = {}
    for match in re.finditer(r"^(v\w+) \w+ 0 pwl\(([^)]*)\)", text, re.MULTILINE):
        values = [number(token) for token in match.group(2).split()]
        found[match.group(1)] = (np.array(values[0::2]), np.array(values[1::2]))
    return found


def ring(t, frequency, start=0.0):
    """Six ring nodes, 60 degrees apart, with edges of about 15 % of a period."""
    waves = {}
    for index, node in enumerate(("p1", "n2", "p3", "n1", "p2", "n3")):
        phase = 2 * np.pi * (frequency * (t - start) + index / 6)
        waves[node] = VDD / 2 * (1 + np.tanh(3 * np.sin(phase)))
    return waves


def test_deck_holds_the_schedule():
    print("reading the band and vctrl sources of benches/vco.sp")
    found = sources()
    stop = re.search(r"^tran \S+ ([\d.]+)n", DECK.read_text(), re.MULTILINE)
    assert stop, "no tran line in the deck"
    assert float(stop.group(1)) * 1e-9 >= vco_post.STOP - 1e-12

    # check every measured window
    for step, level in enumerate(vco_post.LEVELS):
        for band in range(16):
            begin = vco_post.FIRST + step * vco_post.GROUP + vco_post.BAND_START[band]
            end = begin + vco_post.BAND_TIME[band]
            times = np.linspace(begin + vco_post.SETTLE, end, 7)
            control = np.interp(times, *found["vsrc"])
            assert np.allclose(control, level), f"band {band} at {level} V: vsrc reads {control}"
            for bit in range(4):
                complement = np.interp(times, *found[f"vcode{bit}"])
                expected = 0.0 if (band >> bit) & 1 else 1.0
                assert np.allclose(complement, expected), f"band {band} at {level} V: bit {bit} wrong"
    print(f"16 bands at {len(vco_post.LEVELS)} levels match, stop {vco_post.STOP * 1e9:.1f} ns")


@pytest.mark.parametrize("periods", [1.25, 2.0])
def test_period_reads_any_phase(periods):
    frequency = 2.0e9
    t = np.arange(0, 3e-9, 0.5e-12)
    for start in np.linspace(0, 1 / frequency, 13)[:-1]:
        waves = ring(t, frequency, start)
        inside = (t >= 1e-9) & (t <= 1e-9 + periods / frequency)
        window = {node: wave[inside] for node, wave in waves.items()}
        measured = 1 / vco_post.period(t[inside], window, VDD / 2)
        assert measured == pytest.approx(frequency, rel=2e-3)
    print(f"{periods} periods: read at 12 phases")


def test_period_refuses_a_short_window():
    frequency = 2.0e9
    t = np.arange(0, 3e-9, 0.5e-12)
    inside = (t >= 1e-9) & (t <= 1e-9 + 0.9 / frequency)
    window = {node: wave[inside] for node, wave in ring(t, frequency).items()}
    with pytest.raises(ValueError, match="too short"):
        vco_post.period(t[inside], window, VDD / 2)
    print("0.9 periods: refused")
