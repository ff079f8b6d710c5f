"""Hold-mode output noise from the track and hold .noise summaries of the noise bench."""

import argparse
import math
import re
import sys

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
GRAND_TOTAL = "onoise_total"
AGREEMENT = 0.02
CHECKED = [("gate_p_tran", "gate_p_op"), ("gate_n_tran", "gate_n_op"), ("resistance_tran", "resistance_op")]


class NoiseError(ValueError):
    pass


def read_values(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: not 'name = value': {line!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: not a number: {line!r}") from error
        if not math.isfinite(value) or (value < 0 and match.group(1).startswith("onoise")):
            raise NoiseError(f"{path}:{number}: bad value {value}")
        values[match.group(1).lower()] = value
    return values


def block_of(name):
    """The block a noise source belongs to, from its ngspice name."""
    path = re.sub(r"^onoise_total[._]", "", name)
    parts = path.split(".")
    if parts[0] in ("m", "r", "c") and len(parts) > 1:
        parts = parts[1:]
    if parts[0] != "xdut":
        return "bench"
    if len(parts) > 2 and parts[1] == "xcore":
        return ".".join(parts[1:3])
    return parts[1]


def contributions(values):
    """Integrated output noise of each device (V rms), from a summary with per-device entries."""
    if GRAND_TOTAL not in values:
        raise NoiseError("the summary has no onoise_total")
    devices = {}
    for name, value in values.items():
        if not name.startswith(GRAND_TOTAL) or name == GRAND_TOTAL:
            continue
        parent = re.split(r"[._](?=[^._]*$)", name)[0]
        if parent in values and parent != GRAND_TOTAL:
            continue
        devices[name] = value
    if not devices:
        raise NoiseError("the summary lists no devices")
    return devices


def by_block(devices, scale=1.0):
    blocks = {}
    for name, value in devices.items():
        block = block_of(name)
        blocks[block] = blocks.get(block, 0.0) + (scale * value) ** 2
    return {block: math.sqrt(power) for block, power in blocks.items()}


def combine(track, hold, check):
    """Output noise in V rms: the sampled track noise through the follower, plus the hold noise."""
    for first, second in CHECKED:
        if first not in check or second not in check:
            raise NoiseError(f"the check lacks {first} or {second}")
        if abs(check[second] - check[first]) > AGREEMENT * abs(check[first]):
            raise NoiseError(f"{second} = {check[second]:.4g} is not within 2% of {first} = {check[first]:.4g}")
    gain = check.get("follower_gain")
    if gain is None or not 0.5 < gain < 1.5:
        raise NoiseError(f"follower gain {gain} is missing or implausible")
    track_out = gain * track[GRAND_TOTAL]
    hold_out = hold[GRAND_TOTAL]
    return math.hypot(track_out, hold_out), track_out, hold_out


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold-mode noise of the macro")
    parser.add_argument("folder", help="run folder with noise_track.txt, noise_hold.txt and noise_check.txt")
    arguments = parser.parse_args(argv)

    try:
        track = read_values(f"{arguments.folder}/noise_track.txt")
        hold = read_values(f"{arguments.folder}/noise_hold.txt")
        check = read_values(f"{arguments.folder}/noise_check.txt")
        total, track_out, hold_out = combine(track, hold, check)
        gain = check["follower_gain"]
        track_blocks = by_block(contributions(track), gain)
        hold_blocks = by_block(contributions(hold))
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print("contributions at the output in uV rms, track (sampled) and hold")
    for block in sorted(set(track_blocks) | set(hold_blocks), key=lambda b: -math.hypot(
            track_blocks.get(b, 0.0), hold_blocks.get(b, 0.0))):
        print(f"  {block:12s} {1e6 * track_blocks.get(block, 0.0):8.1f} {1e6 * hold_blocks.get(block, 0.0):8.1f}")
    print(f"track_uv = {1e6 * track_out:.1f}")
    print(f"hold_uv = {1e6 * hold_out:.1f}")
    print(f"noise_uv = {1e6 * total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
