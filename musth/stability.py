"""Overshoot of the step responses that the stability bench writes, one loop or more."""

import argparse
import os
import sys

import numpy as np

from musth.waveforms import WaveformError, read_columns

# The settled value is the time-weighted mean over the last quarter of a record. A record
# runs from its step to the next one, so its last quarter must already be settled.
TAIL = 0.25
# Excursions within the tail's own spread about the settled value count as settled. A tail
# that spreads by more than this share of the initial excursion has not settled, and the
# record is refused rather than measured.
SETTLED_SHARE = 0.05
MINIMUM_ROWS = 20
MINIMUM_TAIL_ROWS = 5


class StabilityError(ValueError):
    pass


def read_record(path):
    """Time and value of a two-column wrdata record."""
    try:
        data = read_columns(path, columns=2)
    except WaveformError as error:
        raise StabilityError(str(error)) from error
    if len(data) < MINIMUM_ROWS:
        raise StabilityError(f"{path}: {len(data)} rows, at least {MINIMUM_ROWS} needed")
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise StabilityError(f"{path}: time does not rise from row to row")
    return time, value


def settled_value(time, value):
    """Time-weighted mean over the last quarter of the record, and that quarter's mask."""
    tail = time >= time[-1] - TAIL * (time[-1] - time[0])
    if np.count_nonzero(tail) < MINIMUM_TAIL_ROWS:
        raise StabilityError(f"the last quarter of the record holds fewer than {MINIMUM_TAIL_ROWS} rows")
    area = np.sum(0.5 * (value[tail][1:] + value[tail][:-1]) * np.diff(time[tail]))
    return area / (time[tail][-1] - time[tail][0]), tail


def overshoot(time, value):
    """Largest excursion past the settled value, in percent of the initial excursion.

    The initial excursion lies on the side of the settled value where the response first
    reaches half of its largest deviation, and is the largest deviation on that side. The
    excursion past is the largest deviation on the other side from then on. A step from one
    level to another and a load step that returns near its start are measured alike, for
    either sign. Returns (percent, initial, past, settled)."""
    settled, tail = settled_value(time, value)
    deviation = value - settled
    largest = np.max(np.abs(deviation))
    if largest == 0:
        raise StabilityError("the record does not move")
    first = int(np.argmax(np.abs(deviation) >= 0.5 * largest))
    side = np.sign(deviation[first])
    initial = np.max(side * deviation)
    past = max(0.0, np.max(-side * deviation[first:]))
    band = np.max(np.abs(deviation[tail]))
    if band > SETTLED_SHARE * initial:
        raise StabilityError(
            f"the last quarter spreads by {100 * band / initial:.1f}% of the initial excursion: not settled")
    if past <= band:
        past = 0.0
    return 100 * past / initial, initial, past, settled


def parse_loop(text):
    name, separator, files = text.partition("=")
    if not separator or not name or not files:
        raise StabilityError(f"not NAME=FILE[,FILE...]: {text!r}")
    return name, [file for file in files.split(",") if file]


def main(argv=None):
    parser = argparse.ArgumentParser(description="overshoot of the bias loops after small steps")
    parser.add_argument("folder", help="run folder with the records")
    parser.add_argument("loops", nargs="+", help="NAME=FILE[,FILE...], the records of one loop")
    arguments = parser.parse_args(argv)

    try:
        loops = [parse_loop(text) for text in arguments.loops]
        figures = {}
        for name, files in loops:
            worst = 0.0
            for file in files:
                time, value = read_record(os.path.join(arguments.folder, file))
                try:
                    percent, initial, past, settled = overshoot(time, value)
                except StabilityError as error:
                    raise StabilityError(f"{file}: {error}") from error
                print(f"{file}: settled {settled:.6g} V, initial {1e3 * initial:.4g} mV, "
                      f"past {1e3 * past:.4g} mV, {percent:.2f}%")
                worst = max(worst, percent)
            figures[name] = worst
    except StabilityError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    for name, percent in figures.items():
        print(f"{name}_overshoot_pct = {percent:.2f}")
    print(f"overshoot_pct = {max(figures.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
