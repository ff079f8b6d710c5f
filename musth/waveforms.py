"""Readers for the files that the benches write."""

import math
import re

import numpy as np


class WaveformError(ValueError):
    pass


def read_columns(path, columns=None):
    """Read an ngspice wrdata file into an array of shape (rows, columns)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: not a number in {line!r}") from error
        if len(rows[-1]) != len(rows[0]):
            raise WaveformError(f"{path}:{number}: {len(rows[-1])} columns, expected {len(rows[0])}")

    if not rows:
        raise WaveformError(f"{path}: no data")
    data = np.array(rows)
    if columns is not None and data.shape[1] != columns:
        raise WaveformError(f"{path}: {data.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: data is not finite")
    return data


def read_values(path):
    """The 'name = number' lines that a bench printed, as {name in lower case: value}.

    Blank lines are skipped, and any other line fails.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise WaveformError(f"{path}:{number}: not 'name = number': {line!r}")
        values[match.group(1).lower()] = value
    if not values:
        raise WaveformError(f"{path} holds no values")
    return values


def read_samples(path, count):
    """The second column of a two-column wrdata file of held samples, which must hold count rows."""
    data = read_columns(path, columns=2)
    if len(data) != count:
        raise WaveformError(f"{path}: {len(data)} samples, expected {count}")
    return data[:, 1]


def read_raw(path):
    """Read the first plot of a binary ngspice raw file as {name: array}."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise WaveformError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("flags", ""):
        raise WaveformError(f"{path}: complex data is not supported")
    if len(names) != count:
        raise WaveformError(f"{path}: {len(names)} variables listed, header says {count}")

    start = marker + len(b"Binary:\n")
    if len(blob) < start + 8 * count * points:
        raise WaveformError(f"{path}: data is shorter than {points} points")
    values = np.frombuffer(blob, dtype="<f8", count=count * points, offset=start).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: data is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}
