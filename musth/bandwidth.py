"""Track bandwidth from held samples of coherent input tones."""

import argparse
import math
import re
import sys

import numpy as np

from musth.waveforms import WaveformError, read_samples

TONE = re.compile(r"^vtone(\w+)p\s+\S+\s+\S+\s+sin\(\s*0\s+(\S+)\s+(\S+)\s*\)", re.IGNORECASE)


def alias_bin(frequency, sample_rate, count):
    cycles = frequency * count / sample_rate
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6:
        raise WaveformError(f"{frequency:g} Hz is not coherent with {count} samples at {sample_rate:g} Hz")
    folded = whole % count
    return min(folded, count - folded)


def tone_gains(samples, sample_rate, tones):
    """Gain in dB of each (frequency, amplitude) tone against the lowest one."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if not np.all(np.isfinite(samples)):
        raise WaveformError("samples are not finite")
    tones = sorted(tones)
    bins = [alias_bin(frequency, sample_rate, count) for frequency, _ in tones]
    if len(set(bins)) != len(bins) or 0 in bins or count // 2 in bins:
        raise WaveformError(f"tones fall on shared, DC or Nyquist bins: {bins}")

    spectrum = np.fft.rfft(samples) * 2 / count
    ratios = [abs(spectrum[b]) / amplitude for b, (_, amplitude) in zip(bins, tones)]
    if ratios[0] <= 0:
        raise WaveformError("the reference tone is missing from the samples")
    return [(frequency, 20 * math.log10(ratio / ratios[0])) for (frequency, _), ratio in zip(tones, ratios)]


def minus_3db_frequency(gains):
    """First -3 dB crossing, linear in dB against log frequency; None if none is crossed."""
    gains = sorted(gains)
    for (f0, g0), (f1, g1) in zip(gains, gains[1:]):
        if g1 < -3.0 <= g0:
            share = (g0 + 3.0) / (g0 - g1)
            return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    return None


def read_tones(deck):
    try:
        with open(deck) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {deck}: {error}") from error
    tones = []
    for line in lines:
        match = TONE.match(line.strip())
        if match:
            try:
                tones.append((float(match.group(3)), 2 * float(match.group(2))))
            except ValueError as error:
                raise WaveformError(f"{deck}: garbled tone {line!r}") from error
    if len(tones) < 3:
        raise WaveformError(f"{deck}: {len(tones)} tones found, need a reference and two more")
    return tones


def main(argv=None):
    parser = argparse.ArgumentParser(description="track bandwidth from held tone samples")
    parser.add_argument("samples", help="wrdata file of time and differential output")
    parser.add_argument("deck", help="the deck as run, which holds the Vtone sources")
    parser.add_argument("--rate", type=float, default=40e6, help="sample rate in Hz")
    parser.add_argument("--count", type=int, required=True, help="number of samples expected")
    arguments = parser.parse_args(argv)

    try:
        samples = read_samples(arguments.samples, arguments.count)
        gains = tone_gains(samples, arguments.rate, read_tones(arguments.deck))
    except WaveformError as error:
        print(f"bandwidth: {error}", file=sys.stderr)
        return 1

    for frequency, gain in gains:
        print(f"tone {frequency / 1e6:8.2f} MHz  {gain:7.3f} dB")
    crossing = minus_3db_frequency(gains)
    if crossing is None:
        # Every tone is within 3 dB, so the highest tone is a lower bound.
        crossing = gains[-1][0]
        print("no tone is 3 dB down, so bw_mhz is the highest tone, a lower bound")
    print(f"bw_mhz = {crossing / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
