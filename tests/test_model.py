import math

import numpy as np
import pytest

from conftest import CASES
from musth import model, model_bench
from musth.model_bench import BlockError
from musth.waveforms import WaveformError

C_H = 0.3e-12
AMPLITUDE = 0.2


def one_side(r_s1):
    """Samples of one side's tracked voltage for a 70.625 MHz tone, 64 samples at 40 MS/s.

    The first-order terms below hold to within 1% at w R C = 0.013, which the small capacitor gives.
    """
    phases, ratio = model.coherent_phases(64, 15)
    samples = model.tracked_voltage(AMPLITUDE, ratio * 40e6, phases, 0.0, r_s1, 0.0, C_H, 0.6, steps=2048)
    return samples[:, 0], 2 * math.pi * phases, 2 * math.pi * ratio * 40e6


def component(samples, angles, harmonic, kind):
    basis = np.sin(harmonic * angles) if kind == "sin" else np.cos(harmonic * angles)
    return 2 * np.mean(samples * basis)


def test_phases_of_the_sfdr_bench():
    phases, ratio = model.coherent_phases(64, 15)
    assert ratio * 40e6 == pytest.approx(70.625e6)
    assert len(set(np.rint(phases * 64).astype(int))) == 64


def test_constant_resistance_gives_no_harmonic():
    samples, angles, _ = one_side([100.0])
    power = np.abs(np.fft.rfft(samples)) ** 2
    assert power.argmax() == 15
    assert 10 * np.log10(np.delete(power, 15).max() / power[15]) < -140


def test_linear_resistance_gives_the_second_harmonic():
    # e = -C R(x) dx/dt, and R1 x dx/dt = R1 A^2 w sin cos puts -C R1 A^2 w / 2 on sin 2wt.
    samples, angles, omega = one_side([100.0, 200.0])
    expected = -C_H * 200.0 * AMPLITUDE ** 2 * omega / 2
    assert component(samples, angles, 2, "sin") == pytest.approx(expected, rel=0.03)
    assert abs(component(samples, angles, 3, "cos")) < 0.05 * abs(expected)
    power = np.abs(np.fft.rfft(samples)) ** 2
    assert np.argsort(power)[-2] == 30


def test_quadratic_resistance_gives_the_third_harmonic():
    # R2 x^2 dx/dt = R2 A^3 w (cos wt - cos 3wt) / 4 puts +C R2 A^3 w / 4 on cos 3wt.
    samples, angles, omega = one_side([100.0, 0.0, 2000.0])
    expected = C_H * 2000.0 * AMPLITUDE ** 3 * omega / 4
    assert component(samples, angles, 3, "cos") == pytest.approx(expected, rel=0.03)
    assert abs(component(samples, angles, 2, "sin")) < 0.01 * expected
    power = np.abs(np.fft.rfft(samples)) ** 2
    assert np.argsort(power)[-2] == 19


def test_differential_pair_cancels_the_second_harmonic():
    parameters = {"r_source": 0.0, "r_s1": [100.0, 200.0], "r_s2": 0.0, "c_h": C_H, "vcm": 0.6,
                  "pedestal": [0.0, 1.0], "follower": [0.0, 1.0]}
    samples = model.held_samples(parameters, [2 * AMPLITUDE], 64, 15)[:, 0]
    power = np.abs(np.fft.rfft(samples)) ** 2
    assert 10 * np.log10(power[30] / power[15]) < -100


def test_static_cubic_sets_the_third_harmonic():
    # F(v) = v - 0.01 v^3 has HD3 = 0.01 A^2 / 4 against the fundamental.
    parameters = {"r_source": 0.0, "r_s1": [50.0], "r_s2": 0.0, "c_h": C_H, "vcm": 0.6,
                  "pedestal": [0.0, -1.0], "follower": [0.0, -1.0, 0.0, 0.01]}
    (sfdr, _), = model.model_sfdr(parameters, [0.4], 64, 15)
    assert sfdr == pytest.approx(-20 * math.log10(0.01 * 0.4 ** 2 / 4), abs=0.1)


def test_kt_over_c_of_one_picofarad_at_300_kelvin():
    assert model.kt_over_c(1e-12, 300 - model.KELVIN) == pytest.approx(64.36e-6, rel=1e-3)
    total, track = model.output_noise(1e-12, 300 - model.KELVIN, 0.5, 0.0)
    assert track == pytest.approx(0.5 * math.sqrt(2) * 64.36e-6, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.kt_over_c(0.0, 27)


def test_worst_in_both_orders():
    assert model.worst([0.2, -0.9, 0.5]) == -0.9
    assert model.worst([0.5, -0.9, 0.2]) == -0.9
    assert model.worst([0.9, -0.2]) == 0.9
    with pytest.raises(model.ModelError):
        model.worst([])


def ladder(gain):
    return {code: -(code - 32) * gain for code in range(64)}


def test_trimmed_part_is_held_at_its_worst_condition_in_both_orders():
    trim = (1.8, 27)
    for order in ([(1.7, -40), (1.9, 85)], [(1.9, 85), (1.7, -40)]):
        gains = {(1.7, -40): 1.1, (1.9, 85): 0.9}
        nominal = {trim: ladder(1.0)}
        nominal.update({condition: ladder(gains[condition]) for condition in order})
        kappa = {condition: 0.0 for condition in nominal}
        before, code, after = model.trim_part(5.3, nominal, kappa, trim)
        assert before == pytest.approx(5.3)
        assert code == 37
        assert after == pytest.approx(0.8)


def test_trim_population_share():
    trim = (1.8, 27)
    nominal = {trim: ladder(1.0), (1.9, 85): ladder(0.9)}
    kappa = {trim: 0.0, (1.9, 85): 0.1}
    rows, share = model.trim_population(2.0, nominal, kappa, trim, parts=50, seed=3, limit=0.6)
    assert len(rows) == 50
    assert share == pytest.approx(100 * np.mean([after <= 0.6 for _, _, after in rows]))
    assert 0 < share < 100
    assert model.trim_population(2.0, nominal, kappa, trim, parts=50, seed=3, limit=10)[1] == 100
    with pytest.raises(model.ModelError):
        model.trim_population(40.0, {trim: ladder(1.0), (1.9, 85): {32: 0.0}}, kappa, trim, parts=5)


def test_drift_gain():
    assert model.drift_gain([1.0, 2.0, -1.0], [1.05, 2.1, -1.05]) == pytest.approx(0.05)
    assert model.drift_gain([1.0, 2.0, -1.0], [0.95, 1.9, -0.95]) == pytest.approx(-0.05)
    with pytest.raises(model.ModelError):
        model.drift_gain([0.0, 0.0], [1.0, 1.0])


def test_switch_table_removes_the_common_mode_reading():
    rows = []
    for level in (-0.4, 0.0, 0.4):
        v_p, v_n = 0.6 + level / 2, 0.6 - level / 2
        rows.append({"level": level, "v_p": v_p, "v_n": v_n,
                     "r_p": (50 + 10 * v_p) * 1.02, "r_n": (50 + 10 * v_n) * 0.98})
    voltages, resistances = model_bench.switch_table(rows)
    assert resistances == pytest.approx(50 + 10 * voltages, rel=1e-3)
    with pytest.raises(BlockError):
        model_bench.switch_table(rows[1:])


def test_offsets_are_read_by_condition_and_code():
    points = [((1.8, 27), 31), ((1.8, 27), 32), ((1.8, 27), 33), ((1.7, -40), 32)]
    offsets = model_bench.read_offsets(CASES / "model_offsets.txt", points)
    assert offsets[(1.8, 27)][33] == -0.75
    assert offsets[(1.7, -40)][32] == 0.3


def test_missing_or_garbled_block_results_fail(tmp_path):
    points = [((1.8, 27), 32)]
    with pytest.raises(WaveformError):
        model_bench.read_offsets(CASES / "model_offsets_garbled.txt", points)
    with pytest.raises(BlockError):
        model_bench.read_offsets(CASES / "model_offsets.txt", [((1.9, 85), 32)])
    with pytest.raises(WaveformError):
        model_bench.read_offsets(tmp_path / "absent.txt", points)
    with pytest.raises(BlockError):
        model_bench.read_hold_noise(CASES / "model_offsets.txt")
    with pytest.raises(WaveformError):
        model_bench.read_static(CASES / "garbled_samples.txt", model_bench.LEVELS)
    short = tmp_path / "static.txt"
    short.write_text("\n".join(" ".join(["1e-9"] * 10) for _ in range(3)))
    with pytest.raises(BlockError):
        model_bench.read_static(short, model_bench.LEVELS)


def test_hold_capacitor_units_come_from_the_core():
    assert model_bench.hold_capacitor_units(CASES / "model_core.spice") == [(12.25, 12.25)] * 2
    with pytest.raises(BlockError):
        model_bench.hold_capacitor_units(CASES / "model_core_unequal.spice")
    with pytest.raises(BlockError):
        model_bench.hold_capacitor_units(CASES / "noise_core.spice")


def test_mismatch_header(tmp_path):
    path = model_bench.mismatch_header(str(CASES / "model_header.spice"), str(tmp_path), 7)
    text = open(path).read()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7 reltol=1e-4" in text
    with pytest.raises(BlockError):
        model_bench.mismatch_header(str(CASES / "model_header_plain.spice"), str(tmp_path), 7)


def test_transistor_deck_scales_the_sfdr_input():
    deck = model_bench.transistor_deck("header.spice", "cells.spice", -21)
    assert "SIN(0.6 0.017825 70.625e6)" in deck and "SIN(0.6 -0.017825 70.625e6)" in deck
    assert deck.splitlines()[1] == ".include header.spice"
