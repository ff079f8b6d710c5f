import subprocess

import numpy as np
import pytest

from conftest import CASES
from musth import stress
from musth.netlist import NetlistError, devices
from musth.waveforms import WaveformError, read_raw

NETLIST = CASES / "stress_pair.sp"


def test_flatten_maps_ports_and_internal_nodes():
    found = {label: nodes for label, _, _, *nodes in devices(str(NETLIST), "xdut")}
    assert found == {
        "xdut.xfirst.xmp": ["xdut.mid", "input", "vdd", "vdd"],
        "xdut.xfirst.xmn": ["xdut.mid", "input", "0", "0"],
        "xdut.xsecond.xmp": ["output", "xdut.mid", "vdd", "vdd"],
        "xdut.xsecond.xmn": ["output", "xdut.mid", "0", "0"],
    }


def test_flatten_reads_an_extracted_core():
    found = {label: (kind, nodes) for label, kind, _, *nodes in devices(str(CASES / "stress_flat.sp"), "xdut")}
    assert found["xdut.xcore.x0"] == ("n", ["xdut.xcore.a_120_n45#", "input", "0", "0"])
    assert found["xdut.xcore.x1"] == ("p", ["output", "xdut.xcore.a_120_n45#", "vdd", "vdd"])
    assert len(found) == 4


def rc_raw(folder):
    deck = folder / "rc.sp"
    deck.write_text("RC charge\nV1 in 0 PWL(0 0 1p 1)\nR1 in out 1k\nC1 out 0 1p\n"
                    ".control\nset filetype=binary\ntran 1p 5n 0 1p\nwrite rc.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True, capture_output=True)
    return folder / "rc.raw"


def test_main_fails_without_core_devices(tmp_path, capsys):
    raw = rc_raw(tmp_path)
    arguments = [str(raw), str(NETLIST), "--outputs", "out", "--first-read", "1e-9", "--period", "1e-9", "--reads", "4"]
    assert stress.main(arguments) == 1
    assert "no MOS devices under xdut.xcore" in capsys.readouterr().err


def test_flatten_fails_on_missing_instance_or_file(tmp_path):
    with pytest.raises(NetlistError):
        devices(str(NETLIST), "xmissing")
    with pytest.raises(NetlistError):
        devices(str(tmp_path / "missing.sp"), "xdut")
    broken = tmp_path / "broken.sp"
    broken.write_text("title\n.subckt inverter in out vdd vss\nXMn out in vss vss sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(NetlistError):
        devices(str(broken), "xdut")


def waves(**nodes):
    time = np.linspace(0, 1e-9, 11)
    result = {"time": time}
    for name, values in nodes.items():
        result[f"v({name})"] = np.asarray(values, dtype=float) + np.zeros_like(time)
    return result


def mos(kind="n"):
    return [("xdut.xm1", kind, 0.6 if kind == "n" else 1.0, "d", "g", "s", "b")]


def test_worst_quantity_and_instant():
    drain = np.full(11, 1.8)
    drain[7] = 2.05
    ranked = stress.device_stress(waves(d=drain, g=1.0, s=0.0, b=0.0), mos())
    volts, label, quantity, instant = ranked[0]
    assert volts == pytest.approx(2.05)
    assert (label, quantity) == ("xdut.xm1", "vds")
    assert instant == pytest.approx(0.7e-9)


def test_gate_body_counts_only_when_off():
    on = stress.device_stress(waves(d=2.0, g=2.5, s=1.0, b=0.0), mos())
    assert on[0][2] != "vgb" and on[0][0] == pytest.approx(1.5)
    off = stress.device_stress(waves(d=2.0, g=2.4, s=2.0, b=0.0), mos())
    assert off[0][2] == "vgb" and off[0][0] == pytest.approx(2.4)
    pmos_off = stress.device_stress(waves(d=0.2, g=0.1, s=0.1, b=2.3), mos("p"))
    assert pmos_off[0][2] == "vgb" and pmos_off[0][0] == pytest.approx(2.2)


def test_worst_device_in_both_orders():
    two = [("xdut.xa", "n", 0.6, "d1", "g", "s", "b"), ("xdut.xb", "n", 0.6, "d2", "g", "s", "b")]
    for first, second in ((1.9, 2.0), (2.0, 1.9)):
        ranked = stress.device_stress(waves(d1=first, d2=second, g=0.0, s=0.0, b=0.0), two)
        assert ranked[0][1] == ("xdut.xb" if second > first else "xdut.xa")
        assert ranked[0][0] == pytest.approx(2.0)


def test_missing_node_fails():
    with pytest.raises(WaveformError):
        stress.device_stress(waves(d=1.0, g=0.0, s=0.0), mos())


def test_startup_count():
    time = np.linspace(0, 300e-9, 3001)
    settle = 0.5 * np.exp(-time / 20e-9)
    reads = 25e-9 * np.arange(1, 11)
    # 0.5 exp(-t / 20 ns) is under 1 mV from 124.3 ns, so the fifth read is the first within
    assert stress.startup_cycles(time, [1.0 + settle, 0.8 + 0 * time], reads, 1e-3) == 5
    assert stress.startup_cycles(time, [0.8 + 0 * time, 1.0 + settle], reads, 1e-3) == 5
    assert stress.startup_cycles(time, [0.8 + 0 * time], reads, 1e-3) == 1


def test_raw_file_from_ngspice(tmp_path):
    result = read_raw(str(rc_raw(tmp_path)))
    out = result["v(out)"] if "v(out)" in result else result["out"]
    assert np.interp(1e-9, result["time"], out) == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(b"Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 10\nVariables:\n"
                     b"\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 16)
    with pytest.raises(WaveformError):
        read_raw(str(path))
    with pytest.raises(WaveformError):
        read_raw(str(tmp_path / "missing.raw"))


def test_largest_step():
    assert stress.largest_step(np.array([0.0, 1e-12, 3.5e-12, 4e-12])) == pytest.approx(2.5e-12)
    assert stress.largest_step(np.array([0.0, 3e-12, 4e-12, 5e-12])) == pytest.approx(3e-12)
    with pytest.raises(WaveformError):
        stress.largest_step(np.array([0.0]))
    with pytest.raises(WaveformError):
        stress.largest_step(np.array([0.0, 2e-12, 1e-12]))


def one_device_deck(folder):
    deck = folder / "one.sp"
    deck.write_text("One device under a core\n.subckt core a b\nX0 b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                    ".ends\n.subckt macro a b\nXcore a b core\n.ends\nXdut in out macro\n.end\n")
    return deck


def test_main_fails_on_a_coarse_step(tmp_path, capsys):
    raw = rc_raw(tmp_path)
    assert stress.main([str(raw), str(one_device_deck(tmp_path)), "--max-step", "0.5e-12"]) == 1
    assert "ps, over 0.500 ps" in capsys.readouterr().err


def test_main_without_start_up_count(tmp_path, capsys):
    raw = rc_raw(tmp_path)
    deck = one_device_deck(tmp_path)
    assert stress.main([str(raw), str(deck), "--max-step", "1e-12"]) == 0
    printed = capsys.readouterr().out
    assert "vmax_v = 1.0000" in printed
    assert "step_max_ps = 1.000" in printed
    assert "startup_cycles" not in printed
    with pytest.raises(SystemExit):
        stress.main([str(raw), str(deck), "--reads", "4"])
