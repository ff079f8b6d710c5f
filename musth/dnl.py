"""Differential nonlinearity of a DAC from its output at every code."""

import argparse
import sys

import numpy as np

from musth.waveforms import WaveformError, read_columns


def dnl(outputs):
    """Return each step's error against the average step, in average steps.

    The average step is the end-to-end change over the number of steps, so a ramp of either sense
    gives the same errors. A table whose ends are equal has no step to compare with and fails.
    """
    outputs = np.asarray(outputs, dtype=float)
    if len(outputs) < 3:
        raise WaveformError(f"{len(outputs)} codes are too few for a step to compare")
    if not np.all(np.isfinite(outputs)):
        raise WaveformError("outputs are not finite")
    steps = np.diff(outputs)
    average = (outputs[-1] - outputs[0]) / len(steps)
    if average == 0 or not np.isfinite(average):
        raise WaveformError("the first and last codes give the same output")
    return steps / average - 1


def read_codes(path, count):
    """The outputs in the second column of a wrdata file whose first column counts the codes 0 to count - 1."""
    data = read_columns(path, columns=2)
    if len(data) != count:
        raise WaveformError(f"{path}: {len(data)} codes, expected {count}")
    if not np.allclose(data[:, 0], np.arange(count), atol=1e-6):
        raise WaveformError(f"{path}: the first column is not the codes 0 to {count - 1}")
    return data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest DNL of a DAC over its codes")
    parser.add_argument("codes", help="wrdata file of code and output")
    parser.add_argument("--count", type=int, default=64, help="number of codes expected")
    arguments = parser.parse_args(argv)

    try:
        errors = dnl(read_codes(arguments.codes, arguments.count))
    except WaveformError as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {np.abs(errors).max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
