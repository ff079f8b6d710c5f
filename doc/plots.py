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

from musth.spectrum import power_spectrum  # noqa: E402
from musth.waveforms import read_samples  # noqa: E402

TONE = re.compile(r"^tone\s+(\S+) MHz\s+(\S+) dB")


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


def main():
    spec = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "musth" / "spec"
    out = ROOT / "doc"
    spectrum_plot(spec, out)
    bandwidth_plot(spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
