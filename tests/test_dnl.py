import numpy as np
import pytest

from conftest import CASES
from musth import dnl
from musth.waveforms import WaveformError

COUNT = 64


def ramp(steps):
    return np.concatenate([[0.0], np.cumsum(steps)])


def unit_steps():
    return np.ones(COUNT - 1)


def test_ideal_ramp():
    assert np.abs(dnl.dnl(ramp(unit_steps()))).max() == pytest.approx(0, abs=1e-12)


def test_one_step_error():
    # The wide step also widens the average step by error / 63.
    error = 0.3
    steps = unit_steps()
    steps[20] += error
    average = 1 + error / (COUNT - 1)
    found = dnl.dnl(ramp(steps))
    assert found[20] == pytest.approx((1 + error) / average - 1, rel=1e-9)
    assert found[0] == pytest.approx(1 / average - 1, rel=1e-9)
    assert np.abs(found).max() == pytest.approx(0.2938, abs=1e-4)


def test_errors_of_both_signs_in_both_orders():
    # Equal errors of opposite sign leave the average step at 1, so each is found as it is.
    for wide, narrow in ((10, 40), (40, 10)):
        steps = unit_steps()
        steps[wide] += 0.25
        steps[narrow] -= 0.25
        found = dnl.dnl(ramp(steps))
        assert found[wide] == pytest.approx(0.25, abs=1e-12)
        assert found[narrow] == pytest.approx(-0.25, abs=1e-12)
        assert np.abs(found).max() == pytest.approx(0.25, abs=1e-12)


def test_decreasing_ramp():
    # The DAC's output falls as the code rises; its errors are the same as on the rising ramp.
    steps = unit_steps()
    steps[31] += 0.4
    steps[32] -= 0.4
    rising = dnl.dnl(ramp(steps))
    falling = dnl.dnl(-1e-6 * ramp(steps))
    assert falling == pytest.approx(rising, abs=1e-12)
    assert np.abs(falling).max() == pytest.approx(0.4, abs=1e-12)


def test_flat_table_fails():
    with pytest.raises(WaveformError):
        dnl.dnl(np.zeros(COUNT))


def write_codes(path, outputs):
    np.savetxt(path, np.column_stack([np.arange(len(outputs)), outputs]))


def test_command_line(tmp_path, capsys):
    steps = unit_steps()
    steps[5] += 0.1
    steps[50] -= 0.1
    path = tmp_path / "codes.txt"
    write_codes(path, -1.8e-6 * ramp(steps))
    assert dnl.main([str(path)]) == 0
    assert capsys.readouterr().out == "dnl_lsb = 0.1000\n"


def test_command_line_fails_on_missing_short_or_garbled_input(tmp_path):
    path = tmp_path / "codes.txt"
    write_codes(path, ramp(np.ones(31)))
    assert dnl.main([str(path)]) == 1
    assert dnl.main([str(tmp_path / "missing.txt")]) == 1
    assert dnl.main([str(CASES / "garbled_samples.txt"), "--count", "3"]) == 1


def test_codes_out_of_order_fail(tmp_path):
    path = tmp_path / "codes.txt"
    np.savetxt(path, np.column_stack([np.arange(COUNT)[::-1], ramp(unit_steps())]))
    assert dnl.main([str(path)]) == 1
