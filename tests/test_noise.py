import math
import shutil

import pytest

from conftest import CASES
from musth import noise


def test_known_totals(capsys):
    assert noise.main([str(CASES)]) == 0
    out = capsys.readouterr().out
    # track 50 uV through a follower gain of 0.8 is 40 uV; hold is 120 uV
    assert f"noise_uv = {math.hypot(40.0, 120.0):.1f}" in out
    assert "track_uv = 40.0" in out


def test_contributions_by_block():
    hold = noise.read_values(str(CASES / "noise_hold.txt"))
    blocks = noise.by_block(noise.contributions(hold))
    assert blocks["xcore.xfp"] == pytest.approx(80e-6)
    assert blocks["xtrim"] == pytest.approx(60e-6)
    assert blocks["xbias"] == pytest.approx(1e-6)
    track = noise.read_values(str(CASES / "noise_track.txt"))
    blocks = noise.by_block(noise.contributions(track), 0.8)
    assert blocks["bench"] == pytest.approx(16e-6)
    assert blocks["xcore.xs2p"] == pytest.approx(24e-6)


@pytest.mark.parametrize("line, wrong", [
    ("resistance_op = 51.25", "resistance_op = 52.5"),
    ("resistance_tran = 51.20", "resistance_tran = 50.1"),
    ("gate_n_op = 2.122", "gate_n_op = 2.07"),
    ("gate_p_tran = 2.123", "gate_p_tran = 2.18"),
])
def test_operating_point_disagreement_fails(tmp_path, line, wrong):
    for name in ("noise_track.txt", "noise_hold.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    check = (CASES / "noise_check.txt").read_text()
    assert line in check
    (tmp_path / "noise_check.txt").write_text(check.replace(line, wrong))
    assert noise.main([str(tmp_path)]) == 1


def test_missing_check_fails(tmp_path):
    for name in ("noise_track.txt", "noise_hold.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    check = (CASES / "noise_check.txt").read_text()
    assert "gate_n_op = 2.122\n" in check
    check = check.replace("gate_n_op = 2.122\n", "")
    (tmp_path / "noise_check.txt").write_text(check)
    assert noise.main([str(tmp_path)]) == 1


def test_missing_or_garbled_summary_fails(tmp_path):
    shutil.copy(CASES / "noise_check.txt", tmp_path / "noise_check.txt")
    shutil.copy(CASES / "noise_hold.txt", tmp_path / "noise_hold.txt")
    assert noise.main([str(tmp_path)]) == 1
    (tmp_path / "noise_track.txt").write_text("onoise_total = 5.0e-05\nonoise_total.m.x = abc\n")
    assert noise.main([str(tmp_path)]) == 1


def test_core_blocks_by_nets():
    blocks = noise.core_blocks((CASES / "noise_core.spice").read_text())
    assert blocks == {
        "x0": ("S1", "p"),
        "x1": ("S1", "n"),
        "x2": ("S2", "n"),
        "x3": ("S3", None),
        "x4": ("follower", "p"),
        "x5": ("follower current source", "n"),
        "x6": ("hold capacitor", "n"),
        "x7": ("output capacitor", "n"),
        "x8": ("dummy capacitor", None),
        "x9": ("bootstrap", "p"),
        "x10": ("bootstrap", "p"),
        "x11": ("bootstrap", "p"),
        "x12": ("bootstrap", "n"),
        "x13": ("bootstrap", "n"),
    }


@pytest.mark.parametrize("line, wrong", [
    # follower p driving the n half's output
    ("X4 vss rightp voutn voutn", "X4 vss rightp voutp voutp"),
    # S2 on the left plate
    ("X2 rightn trke vrst", "X2 leftn trke vrst"),
    # bootstrap nets reaching both gates
    ("X10 a_30_44# a_12_40# vss vss", "X10 a_30_44# a_12_40# a_8_n20# vss"),
    ("sky130_fd_pr__cap_mim_m3_1 l=14", "w=14"),
    (".ends musth_core", ""),
    ("X3 leftn hld leftp vss", "R3 leftn hld"),
])
def test_core_blocks_reject_unknown_devices(line, wrong):
    text = (CASES / "noise_core.spice").read_text()
    assert line in text
    with pytest.raises(noise.NoiseError):
        noise.core_blocks(text.replace(line, wrong))
