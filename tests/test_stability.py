import math

import numpy as np
import pytest

from musth import stability

# damped second order: ratio of each extreme to the one before
DECAY_25 = -math.log(0.25) / math.pi
DECAY_08 = -math.log(0.08) / math.pi


def second_order_step(ratio_decay, start, end, periods=12, rows=6000):
    """Step response from start to end of a two-pole loop whose overshoot is exp(-pi * decay)."""
    omega = 2 * math.pi
    sigma = ratio_decay * omega
    time = np.linspace(0.0, periods, rows)
    unit = 1 - np.exp(-sigma * time) * (np.cos(omega * time) + (sigma / omega) * np.sin(omega * time))
    return time, start + (end - start) * unit


def load_step(ratio_decay, settled, depth, periods=12, rows=6000):
    """Dip and rebound about the settled value, each extreme exp(-pi * decay) of the one before."""
    omega = 2 * math.pi
    sigma = ratio_decay * omega
    time = np.linspace(0.0, periods, rows)
    return time, settled + depth * np.exp(-sigma * time) * np.sin(omega * time)


def write(path, time, value):
    path.write_text("".join(f" {t:.9e}  {v:.12e} \n" for t, v in zip(time, value)))
    return path.name


@pytest.mark.parametrize("start, end", [(0.45, 0.46), (1.2, 1.19)])
def test_step_of_known_overshoot(start, end):
    percent, initial, past, settled = stability.overshoot(*second_order_step(DECAY_25, start, end))
    assert percent == pytest.approx(25.0, rel=2e-3)
    assert initial == pytest.approx(0.01, rel=1e-4)
    assert settled == pytest.approx(end, abs=1e-7)


@pytest.mark.parametrize("depth", [-3e-4, 3e-4])
def test_load_step_of_known_overshoot(depth):
    percent, initial, _, settled = stability.overshoot(*load_step(DECAY_08, 0.45, depth))
    assert percent == pytest.approx(8.0, rel=2e-3)
    assert settled == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_first_order_step_gives_zero(sign):
    time = np.linspace(0.0, 12.0, 3000)
    value = 1.0 + sign * 0.005 * (1 - np.exp(-time))
    percent, initial, past, _ = stability.overshoot(time, value)
    assert percent == 0.0
    assert past == 0.0
    assert initial == pytest.approx(0.005, rel=1e-3)


def test_unevenly_sampled_record():
    time, value = second_order_step(DECAY_25, 0.0, 1.0, rows=30000)
    keep = np.unique(np.concatenate([np.arange(0, 30000, 7), np.arange(15000, 30000, 131), [29999]]))
    percent, _, _, settled = stability.overshoot(time[keep], value[keep])
    assert percent == pytest.approx(25.0, rel=2e-3)
    assert settled == pytest.approx(1.0, abs=1e-7)


def test_unsettled_record_is_refused():
    time, value = second_order_step(0.02, 0.0, 1.0)
    with pytest.raises(stability.StabilityError, match="not settled"):
        stability.overshoot(time, value)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_loop_in_either_order(tmp_path, capsys, order):
    records = {
        "a": write(tmp_path / "a.txt", *second_order_step(DECAY_25, 0.45, 0.46)),
        "b": write(tmp_path / "b.txt", *load_step(DECAY_08, 0.45, -2e-4)),
    }
    assert stability.main([str(tmp_path)] + [f"{name}={records[name]}" for name in order]) == 0
    out = capsys.readouterr().out
    assert "a_overshoot_pct = 25.0" in out
    assert "b_overshoot_pct = 8.0" in out
    assert "overshoot_pct = 25.0" in out.splitlines()[-1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_record_of_one_loop(tmp_path, capsys, order):
    names = [
        write(tmp_path / "small.txt", *load_step(DECAY_08, 0.45, 2e-4)),
        write(tmp_path / "large.txt", *second_order_step(DECAY_25, 1.2, 1.19)),
    ]
    assert stability.main([str(tmp_path), "vrst=" + ",".join(names[i] for i in order)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "overshoot_pct = 25.00"


def test_bad_records_fail(tmp_path):
    good = write(tmp_path / "good.txt", *second_order_step(DECAY_25, 0.0, 1.0, rows=200))
    assert stability.main([str(tmp_path), f"loop={good}"]) == 0
    assert stability.main([str(tmp_path), f"loop={good},missing.txt"]) == 1
    (tmp_path / "empty.txt").write_text("")
    assert stability.main([str(tmp_path), "loop=empty.txt"]) == 1
    lines = (tmp_path / "good.txt").read_text().splitlines()
    lines[50] = " 1.0e-9 0.45x "
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    assert stability.main([str(tmp_path), "loop=garbled.txt"]) == 1
    (tmp_path / "short.txt").write_text("\n".join(lines[:10]) + "\n")
    assert stability.main([str(tmp_path), "loop=short.txt"]) == 1
    assert stability.main([str(tmp_path), "loop"]) == 1
