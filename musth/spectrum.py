"""SFDR and SNDR of coherently sampled held outputs."""

import argparse
import sys

import numpy as np

from musth.waveforms import WaveformError, read_samples


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8:
        raise WaveformError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise WaveformError("samples are not finite")
    spectrum = np.fft.rfft(samples - samples.mean()) / count
    return np.abs(spectrum[: count // 2 + 1]) ** 2


def sfdr_sndr(samples, signal_bin):
    """Return (sfdr_dbc, sndr_db) with the carrier in signal_bin and no window."""
    power = power_spectrum(samples)
    nyquist = len(power) - 1
    if not 0 < signal_bin < nyquist:
        raise WaveformError(f"signal bin {signal_bin} is outside 1 to {nyquist - 1}")

    # Coherent sampling puts every component in one bin, so no window is used.
    others = power.copy()
    others[0] = 0.0
    others[signal_bin] = 0.0
    carrier = power[signal_bin]
    if carrier <= others.max():
        raise WaveformError(f"bin {signal_bin} is not the largest tone; bin {others.argmax()} is")
    sfdr = 10 * np.log10(carrier / others.max())
    sndr = 10 * np.log10(carrier / others.sum())
    return sfdr, sndr


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR and SNDR of held samples")
    parser.add_argument("samples", help="wrdata file of time and differential output")
    parser.add_argument("--bin", type=int, required=True, help="signal bin")
    parser.add_argument("--count", type=int, required=True, help="number of samples expected")
    arguments = parser.parse_args(argv)

    try:
        sfdr, sndr = sfdr_sndr(read_samples(arguments.samples, arguments.count), arguments.bin)
    except WaveformError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_dbc = {sfdr:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
