import numpy as np
import pytest

from conftest import CASES
from musth import spectrum
from musth.waveforms import WaveformError

COUNT = 64
SIGNAL_BIN = 15


def tone(bin_, amplitude, count=COUNT, phase=0.3):
    k = np.arange(count)
    return amplitude * np.sin(2 * np.pi * bin_ * k / count + phase)


def test_known_spur():
    samples = tone(SIGNAL_BIN, 0.4) + tone(19, 0.4e-3)
    sfdr, sndr = spectrum.sfdr_sndr(samples, SIGNAL_BIN)
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert sndr == pytest.approx(60.0, abs=0.01)


def test_two_spurs_in_both_orders():
    for larger, smaller in ((19, 30), (30, 19)):
        samples = tone(SIGNAL_BIN, 1.0) + tone(larger, 2e-3) + tone(smaller, 1e-3)
        sfdr, sndr = spectrum.sfdr_sndr(samples, SIGNAL_BIN)
        assert sfdr == pytest.approx(20 * np.log10(1 / 2e-3), abs=0.01)
        assert sndr == pytest.approx(-10 * np.log10(2e-3**2 + 1e-3**2), abs=0.01)


def test_dc_is_not_a_spur():
    samples = tone(SIGNAL_BIN, 1.0) + 0.5 + tone(7, 1e-4)
    sfdr, _ = spectrum.sfdr_sndr(samples, SIGNAL_BIN)
    assert sfdr == pytest.approx(80.0, abs=0.01)


def test_wrong_bin_fails():
    samples = tone(SIGNAL_BIN, 1.0) + tone(19, 1e-3)
    with pytest.raises(WaveformError):
        spectrum.sfdr_sndr(samples, 19)


def test_nan_fails():
    samples = tone(SIGNAL_BIN, 1.0)
    samples[3] = np.nan
    with pytest.raises(WaveformError):
        spectrum.sfdr_sndr(samples, SIGNAL_BIN)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "samples.txt"
    times = 150e-9 + 25e-9 * np.arange(COUNT)
    np.savetxt(path, np.column_stack([times, tone(SIGNAL_BIN, 0.3) + tone(30, 0.3e-3)]))
    assert spectrum.main([str(path), "--bin", "15", "--count", "64"]) == 0
    out = capsys.readouterr().out
    assert "sfdr_dbc = 60.00" in out


def test_command_line_fails_on_short_or_garbled_input(tmp_path):
    path = tmp_path / "samples.txt"
    np.savetxt(path, np.column_stack([np.arange(32), tone(SIGNAL_BIN, 0.3, count=32)]))
    assert spectrum.main([str(path), "--bin", "15", "--count", "64"]) == 1
    assert spectrum.main([str(CASES / "garbled_samples.txt"), "--bin", "15", "--count", "3"]) == 1
    assert spectrum.main([str(tmp_path / "missing.txt"), "--bin", "15", "--count", "64"]) == 1
