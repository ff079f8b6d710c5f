"""Datasheet plots from the spec folder of a whole sign-off run: python3 doc/plots.py [SPEC_FOLDER]."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from musth.noise import NoiseError, core_blocks  # noqa: E402
from musth.spectrum import power_spectrum  # noqa: E402
from musth.waveforms import read_samples  # noqa: E402

TONE = re.compile(r"^tone\s+(\S+) MHz\s+(\S+) dB")
CONTRIBUTION = re.compile(r"^\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
TOTAL = re.compile(r"^noise_uv = (\S+)$")
OFFSET = re.compile(r"^offset_(before|after)_mv = (\S+)$")
OUTSIDE_CORE = {"bench": "50 ohm sources", "xtrim": "trim DAC", "xbias": "bias", "xclock": "clock generator"}
CORNER_COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}


class PlotError(RuntimeError):
    pass


def spectrum_plot(spec, out):
    samples = read_samples(spec / "sfdr" / "tt" / "samples.txt", 64)
    power = power_spectrum(samples)
    decibels = 10 * np.log10(power / power.max() + 1e-20)
    frequencies = np.arange(len(power)) * 40 / len(samples)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.stem(frequencies[1:], decibels[1:], bottom=-120, basefmt=" ")
    axes.set_ylim(-120, 5)
    axes.set_xlabel("alias frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title("Held output, 70.625 MHz at -1 dBFS, 64 samples, tt")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum_tt.png", dpi=90)


def bandwidth_plot(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in ("ff_cold", "tt", "ss_hot"):
        log = (spec / "trackbw" / corner / "post.log").read_text().splitlines()
        points = [tuple(map(float, m.groups())) for m in map(TONE.match, log) if m]
        axes.semilogx([f for f, _ in points], [g for _, g in points], marker="o", label=corner)
    axes.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("held gain (dB)")
    axes.set_title("Track bandwidth from 50 ohm, held samples")
    axes.legend()
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "trackbw.png", dpi=90)


def worst_noise_folder(spec):
    totals = {}
    for log in sorted((spec / "noise").glob("*/post.log")):
        found = [TOTAL.match(line) for line in log.read_text().splitlines()]
        found = [float(m.group(1)) for m in found if m]
        if len(found) != 1:
            raise PlotError(f"{log} has no single noise_uv line")
        totals[log.parent] = found[0]
    if not totals:
        raise PlotError(f"no noise runs with a post.log under {spec / 'noise'}")
    folder = max(totals, key=totals.get)
    return folder, totals[folder]


def noise_by_block(folder):
    """Track and hold noise of each block in uV rms, summed in power over its devices and halves."""
    try:
        core = core_blocks((folder / "cells.spice").read_text())
    except (OSError, NoiseError) as error:
        raise PlotError(f"{folder}: {error}") from error
    lines = (folder / "post.log").read_text().splitlines()
    if not lines or not lines[0].startswith("contributions"):
        raise PlotError(f"{folder / 'post.log'} does not start with the contributions")
    powers = {}
    for line in lines[1:]:
        if "_uv = " in line:
            continue
        match = CONTRIBUTION.match(line)
        try:
            name, track, hold = match.group(1), float(match.group(2)), float(match.group(3))
        except (AttributeError, ValueError):
            raise PlotError(f"{folder / 'post.log'}: cannot read {line!r}") from None
        if name.startswith("xcore."):
            if name[6:] not in core:
                raise PlotError(f"{name} is not a device of the extracted core in {folder / 'cells.spice'}")
            block = core[name[6:]][0]
        elif name in OUTSIDE_CORE:
            block = OUTSIDE_CORE[name]
        else:
            raise PlotError(f"{folder / 'post.log'}: no block for {name}")
        track_power, hold_power = powers.get(block, (0.0, 0.0))
        powers[block] = track_power + track ** 2, hold_power + hold ** 2
    return {block: (np.sqrt(track), np.sqrt(hold)) for block, (track, hold) in powers.items()}


def noise_plot(spec, out):
    folder, total = worst_noise_folder(spec)
    blocks = noise_by_block(folder)
    names = sorted((b for b in blocks if max(blocks[b]) >= 0.05), key=lambda b: np.hypot(*blocks[b]))
    positions = np.arange(len(names))
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.barh(positions + 0.2, [blocks[b][0] for b in names], height=0.4, label="track, sampled")
    axes.barh(positions - 0.2, [blocks[b][1] for b in names], height=0.4, label="hold")
    axes.set_yticks(positions, names)
    axes.set_xlabel("differential output noise (uV rms)")
    corner = folder.name.replace("_temp_", ", ") + (" C" if "_temp_" in folder.name else "")
    axes.set_title(f"Noise by block, both halves, {corner}, {total:.1f} uV in all", fontsize=10)
    axes.legend(loc="lower right")
    axes.grid(alpha=0.3, axis="x")
    figure.tight_layout()
    figure.savefig(out / "noise_blocks.png", dpi=90)


def read_table(path, header):
    """Rows of numbers under a fixed header line, as an array with one column per name."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError as error:
        raise PlotError(f"{path} is missing, and the model bench at tt writes it") from error
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != header.split():
        raise PlotError(f"{path}: the first line must be {header!r}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(lines[0]) or not all(np.isfinite(row)):
            raise PlotError(f"{path}:{number}: not {len(lines[0])} numbers: {' '.join(words)!r}")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} has no rows")
    return np.array(rows)


def trim_samples(spec):
    samples = {}
    for log in sorted((spec / "trim").glob("*_sample_*/command.log")):
        found = dict(m.groups() for m in map(OFFSET.match, log.read_text().splitlines()) if m)
        if set(found) != {"before", "after"}:
            raise PlotError(f"{log} lacks offset_before_mv or offset_after_mv")
        corner = log.parent.name.split("_sample_")[0]
        samples.setdefault(corner, []).append((float(found["before"]), float(found["after"])))
    if not samples:
        raise PlotError(f"no trim samples under {spec / 'trim'}")
    return samples


def trim_plot(spec, out):
    population = read_table(spec / "model" / "tt" / "population.txt", "offset_before_mv code offset_after_mv")
    samples = trim_samples(spec)
    figure, (before, after) = plt.subplots(1, 2, figsize=(6, 3.2))
    before.hist(population[:, 0], bins=20, color="lightgrey", edgecolor="grey")
    after.hist(population[:, 2], bins=20, color="lightgrey", edgecolor="grey", label=f"model, {len(population)} parts")

    # transistor samples as a rug under each histogram
    for axes in (before, after):
        top = axes.get_ylim()[1]
        axes.set_ylim(-0.12 * top, top)
    for corner, points in samples.items():
        points = np.array(points)
        colour = CORNER_COLOURS.get(corner)
        for axes, values, label in ((before, points[:, 0], None), (after, points[:, 1], f"{corner}, transistors")):
            rug = np.full(len(values), -0.06 * axes.get_ylim()[1])
            axes.plot(values, rug, "|", color=colour, markersize=10, markeredgewidth=1.5, label=label)
    after.axvline(1.5, color="grey", linestyle="--", linewidth=0.8)
    before.set_xlabel("offset before trim (mV)")
    after.set_xlabel("worst offset after trim (mV)")
    before.set_ylabel("parts")
    after.legend(fontsize=7)
    figure.suptitle("Offset before and after trim, code from 1.8 V and 27 C", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "trim_offsets.png", dpi=90)


def levels_plot(spec, out):
    levels = read_table(spec / "model" / "tt" / "levels.txt", "level_dbfs sfdr_dbc sfdr_noiseless_dbc sndr_db")
    levels = levels[np.argsort(levels[:, 0])]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(levels[:, 0], levels[:, 1], marker="o", label="SFDR (dBc)")
    axes.plot(levels[:, 0], levels[:, 2], marker="s", label="SFDR without noise (dBc)")
    axes.plot(levels[:, 0], levels[:, 3], marker="^", label="SNDR (dB)")
    axes.axhline(58, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS of 0.8 Vpp differential)")
    axes.set_ylabel("dB")
    axes.set_title("SFDR against input level, model at tt")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "sfdr_levels.png", dpi=90)


def main():
    spec = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "musth" / "spec"
    out = ROOT / "doc"
    failed = 0
    for plot in (spectrum_plot, bandwidth_plot, noise_plot, trim_plot, levels_plot):
        try:
            plot(spec, out)
        except (OSError, PlotError) as error:
            print(f"plots: {plot.__name__}: {error}", file=sys.stderr)
            failed = 1
    return failed


if __name__ == "__main__":
    sys.exit(main())
