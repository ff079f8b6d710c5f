"""Error and noise model of the track and hold, with its parameters from block runs."""

import math

import numpy as np

from musth.spectrum import sfdr_sndr
from musth.trim import search

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(ValueError):
    pass


def polynomial(x, coefficients):
    """sum c_k x^k, lowest order first."""
    return np.polynomial.polynomial.polyval(x, coefficients)


def fit(x, y, degree):
    """Least-squares polynomial, lowest order first, and the rms residual."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) <= degree or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ModelError(f"{len(x)} points cannot fix a polynomial of degree {degree}")
    coefficients = np.polynomial.polynomial.polyfit(x, y, degree)
    residual = math.sqrt(np.mean((y - polynomial(x, coefficients)) ** 2))
    return coefficients, residual


# Track mode

def switch_resistance(v, r_s1, vcm):
    """R(S1)(v) = r0 + r1 (v - vcm) + r2 (v - vcm)^2 + ..."""
    return polynomial(np.asarray(v) - vcm, r_s1)


def capacitor_current(v_source, v_c, r_source, r_s1, r_s2, vcm, iterations=4):
    """Current i into the hold capacitor from the source.

    v_source - v_c = i (R_source + R(S1)(v_m) + R(S2)), where v_m = v_source - i (R_source + R(S1)/2)
    is the mean of S1's terminals, so R(S1) is taken where the switch sits.
    """
    v_source = np.asarray(v_source, dtype=float)
    current = (v_source - v_c) / (r_source + switch_resistance(v_source, r_s1, vcm) + r_s2)
    for _ in range(iterations):
        r_switch = switch_resistance(v_source - current * r_source, r_s1, vcm)
        v_m = v_source - current * (r_source + r_switch / 2)
        current = (v_source - v_c) / (r_source + switch_resistance(v_m, r_s1, vcm) + r_s2)
    return current


def tracked_voltage(amplitude, frequency, phases, r_source, r_s1, r_s2, c_h, vcm, steps=8192, periods=3):
    """Voltage across C_h, relative to the common mode, at the given phases of the input.

    C_h dv_C/dt = i with v_source = vcm + amplitude sin(2 pi f t), integrated by RK4 over a few
    input periods on a grid that holds every phase, and read in the last period. The right plate
    sits at the reset level, so v_C is the left plate's voltage against the input's common mode.
    amplitude may be an array, which gives one column of samples for each of its entries.
    """
    grid = np.mod(np.asarray(phases, dtype=float), 1.0) * steps
    index = np.rint(grid).astype(int)
    if not np.allclose(grid, index, atol=1e-6):
        raise ModelError(f"the sample phases do not fall on a grid of {steps} steps a period")
    index %= steps

    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    omega = 2 * math.pi * frequency
    step = 1.0 / (frequency * steps)

    def slope(t, v_c):
        v_source = vcm + amplitude * math.sin(omega * t)
        return capacitor_current(v_source, v_c, r_source, r_s1, r_s2, vcm) / c_h

    v_c = np.full(amplitude.shape, float(vcm))
    last = np.empty((steps, len(amplitude)))
    for number in range(periods * steps):
        if number >= (periods - 1) * steps:
            last[number - (periods - 1) * steps] = v_c
        t = number * step
        k1 = slope(t, v_c)
        k2 = slope(t + step / 2, v_c + step * k1 / 2)
        k3 = slope(t + step / 2, v_c + step * k2 / 2)
        k4 = slope(t + step, v_c + step * k3)
        v_c = v_c + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return last[index] - vcm


# Hold mode

def pedestal(vd, p):
    """Held differential right-plate voltage against the sampled differential input, P(vd)."""
    return polynomial(vd, p)


def follower(v_right, f):
    """Differential output against the held differential right-plate voltage, F(v_right)."""
    return polynomial(v_right, f)


def held_output(vd, p, f):
    return follower(pedestal(vd, p), f)


# Spectra

def coherent_phases(count, signal_bin):
    """Input phases, in periods, at the sampling instants of a coherent record of count samples.

    The input sits one bin signal_bin below twice the sampling rate, fin = fs (2 - bin / count),
    as the sfdr bench's 70.625 MHz does for 64 samples at 40 MS/s.
    """
    cycles = 2 * count - signal_bin
    return np.mod(np.arange(count) * cycles / count, 1.0), cycles / count


def held_samples(parameters, amplitudes, count, signal_bin, sample_rate=40e6):
    """Differential held samples of the model, one column for each differential peak amplitude."""
    phases, ratio = coherent_phases(count, signal_bin)
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    sides = tracked_voltage(np.concatenate([amplitudes / 2, -amplitudes / 2]), ratio * sample_rate, phases,
                            parameters["r_source"], parameters["r_s1"], parameters["r_s2"],
                            parameters["c_h"], parameters["vcm"], steps=max(8 * count, 4096))
    vd = sides[:, : len(amplitudes)] - sides[:, len(amplitudes):]
    return held_output(vd, parameters["pedestal"], parameters["follower"])


def model_sfdr(parameters, amplitudes, count, signal_bin, noise_rms=0.0, seed=1):
    """[(sfdr_dbc, sndr_db)] of the model for each amplitude, with Gaussian noise if noise_rms."""
    samples = held_samples(parameters, amplitudes, count, signal_bin)
    if noise_rms > 0:
        samples = samples + np.random.default_rng(seed).normal(0.0, noise_rms, samples.shape)
    return [sfdr_sndr(samples[:, column], signal_bin) for column in range(samples.shape[1])]


# Noise

def kt_over_c(c, temperature_c):
    """Sampled noise of one capacitor, sqrt(k T / C), in V rms."""
    if c <= 0:
        raise ModelError(f"capacitance {c} is not positive")
    return math.sqrt(BOLTZMANN * (temperature_c + KELVIN) / c)


def output_noise(c_h, temperature_c, gain, hold_rms):
    """Held differential output noise: both sides' kT/C through the hold gain, and the hold noise."""
    track = gain * math.sqrt(2) * kt_over_c(c_h, temperature_c)
    return math.hypot(track, hold_rms), track


# Offset and trim

def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick a worst from")
    return max(values, key=abs)


def drift_gain(untrimmed, drifted):
    """kappa of drifted - untrimmed = kappa untrimmed over the mismatch samples, least squares."""
    untrimmed = np.asarray(untrimmed, dtype=float)
    drifted = np.asarray(drifted, dtype=float)
    if len(untrimmed) < 2 or np.dot(untrimmed, untrimmed) == 0:
        raise ModelError("the mismatch samples cannot fix the drift")
    return float(np.dot(untrimmed, drifted - untrimmed) / np.dot(untrimmed, untrimmed))


def part_offset(code, condition, delta, nominal, kappa):
    """offset(code, V, T) = D(code, V, T) + delta (1 + kappa(V, T)) for a part whose mismatch
    moves the offset by delta at the trim conditions."""
    if code not in nominal[condition]:
        raise ModelError(f"no offset at code {code} at {condition}")
    return nominal[condition][code] + delta * (1 + kappa[condition])


def trim_part(delta, nominal, kappa, trim_condition):
    """Trim one part by the production search and hold its code at every condition.

    Returns (untrimmed offset at mid code, code, worst trimmed offset over the conditions).
    """
    code, _, _ = search(lambda c: part_offset(c, trim_condition, delta, nominal, kappa))
    held = [part_offset(code, condition, delta, nominal, kappa) for condition in nominal]
    return part_offset(32, trim_condition, delta, nominal, kappa), code, abs(worst(held))


def trim_population(sigma, nominal, kappa, trim_condition, parts=200, seed=1, limit=1.5):
    """Draw parts with mismatch offsets of the given sigma, trim each, and return
    (rows of (untrimmed, code, trimmed worst), share within the limit in percent)."""
    deltas = np.random.default_rng(seed).normal(0.0, sigma, parts)
    rows = [trim_part(delta, nominal, kappa, trim_condition) for delta in deltas]
    share = 100.0 * sum(1 for _, _, after in rows if after <= limit) / parts
    return rows, share
