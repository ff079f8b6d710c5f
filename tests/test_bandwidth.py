import math

import numpy as np
import pytest

from musth import bandwidth
from musth.waveforms import WaveformError

RATE = 40e6
COUNT = 32
TONES = [(3.75e6, 3), (98.75e6, 15), (198.75e6, 1), (397.5e6, 2), (595e6, 4),
         (793.75e6, 5), (992.5e6, 6), (1191.25e6, 7), (1590e6, 8)]


def held_samples(pole, amplitude=0.01, delay=0.0):
    """Samples of the tones through a one-pole low-pass, taken at 25 ns k."""
    times = 150e-9 + np.arange(COUNT) / RATE
    samples = np.zeros(COUNT)
    for frequency, _ in TONES:
        response = 1 / complex(1, frequency / pole)
        phase = 2 * math.pi * frequency * (times - delay)
        samples += amplitude * abs(response) * np.sin(phase + math.atan2(response.imag, response.real))
    return samples


def test_alias_bins():
    assert [bandwidth.alias_bin(f, RATE, COUNT) for f, _ in TONES] == [b for _, b in TONES]


def test_one_pole_answer():
    gains = bandwidth.tone_gains(held_samples(500e6), RATE, [(f, 0.01) for f, _ in TONES])
    crossing = bandwidth.minus_3db_frequency(gains)
    # straight-line interpolation between 397.5 and 595 MHz on a one-pole curve
    assert crossing == pytest.approx(500e6, rel=0.03)
    # at 250 MHz the tones at 198.75 and 397.5 MHz bracket the crossing, and the straight line
    # between their exact one-pole gains, against the 3.75 MHz tone, crosses -3 dB at 238.2 MHz
    def gain(frequency):
        return -10 * math.log10((1 + (frequency / 250e6) ** 2) / (1 + (3.75e6 / 250e6) ** 2))

    low, high = 198.75e6, 397.5e6
    g_low, g_high = gain(low), gain(high)
    expected = low * (high / low) ** ((g_low + 3) / (g_low - g_high))
    crossing = bandwidth.minus_3db_frequency(
        bandwidth.tone_gains(held_samples(250e6), RATE, [(f, 0.01) for f, _ in TONES]))
    assert crossing == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(238.16e6, rel=1e-4)


def test_unequal_input_amplitudes_are_divided_out():
    tones = [(f, 0.01) for f, _ in TONES]
    tones[0] = (TONES[0][0], 0.02)
    samples = held_samples(500e6)
    samples += 0.01 * np.sin(2 * math.pi * TONES[0][0] * (150e-9 + np.arange(COUNT) / RATE))
    gains = bandwidth.tone_gains(samples, RATE, tones)
    assert bandwidth.minus_3db_frequency(gains) == pytest.approx(500e6, rel=0.03)


def test_no_crossing_is_none():
    gains = [(1e6, 0.0), (1e9, -1.0), (2e9, -2.5)]
    assert bandwidth.minus_3db_frequency(gains) is None
    assert bandwidth.minus_3db_frequency(list(reversed(gains))) is None


def test_incoherent_or_shared_bins_fail():
    with pytest.raises(WaveformError):
        bandwidth.alias_bin(100.1e6, RATE, COUNT)
    with pytest.raises(WaveformError):
        bandwidth.tone_gains(held_samples(500e6), RATE, [(3.75e6, 0.01), (36.25e6, 0.01), (1e9, 0.01)])


def test_tones_from_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\nVtone1p p1 p0 SIN(0 0.005 3.75e+06)\nVtone1n n1 n0 SIN(0 -0.005 3.75e+06)\n"
                    "Vtone2p p2 p1 SIN(0 0.004 9.875e+07)\nVtone3p p3 p2 SIN(0 0.005 1.9875e+08)\n")
    assert bandwidth.read_tones(str(deck)) == [(3.75e6, 0.01), (98.75e6, 0.008), (198.75e6, 0.01)]
    deck.write_text("title\nVtone1p p1 p0 SIN(0 0.005 3.75e+06)\n")
    with pytest.raises(WaveformError):
        bandwidth.read_tones(str(deck))
    with pytest.raises(WaveformError):
        bandwidth.read_tones(str(tmp_path / "missing.sp"))
