"""Hold-mode output noise from the track and hold .noise summaries of the noise bench."""

import argparse
import math
import re
import sys

from musth import waveforms
from musth.netlist import NetlistError, joined_lines, parse

GRAND_TOTAL = "onoise_total"
AGREEMENT = 0.02
CHECKED = [("gate_p_tran", "gate_p_op"), ("gate_n_tran", "gate_n_op"), ("resistance_tran", "resistance_op")]


class NoiseError(ValueError):
    pass


def read_values(path):
    try:
        values = waveforms.read_values(path)
    except waveforms.WaveformError as error:
        raise NoiseError(str(error)) from error
    negative = [name for name, value in values.items() if name.startswith("onoise") and value < 0]
    if negative:
        raise NoiseError(f"{path}: {negative[0]} is negative")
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


# nets that the core's layout labels, and the half that each belongs to (voutn is the p half's output)
LABELLED = {"vinp", "vinn", "leftp", "leftn", "rightp", "rightn", "gatep", "gaten", "voutp", "voutn",
            "vbp", "vrst", "trk", "trke", "hld", "vdd", "vss"}
HALF = {"vinp": "p", "leftp": "p", "rightp": "p", "gatep": "p", "voutn": "p",
        "vinn": "n", "leftn": "n", "rightn": "n", "gaten": "n", "voutp": "n"}


def subcircuit_devices(text, name="musth_core"):
    """Instances of one subcircuit of a netlist: {instance: (model, nets)}, names in lower case."""
    try:
        subckts, _ = parse(joined_lines(text.splitlines(), name))
    except NetlistError as error:
        raise NoiseError(f"{name}: {error}") from error
    if name not in subckts:
        raise NoiseError(f"no complete subcircuit {name} in the netlist")
    _, instances, others = subckts[name]
    strange = [line for line in others if not line.lower().startswith("c")]
    if strange:
        raise NoiseError(f"{name}: unexpected element {strange[0]!r}")
    devices = {}
    for instance, nets, model, _ in instances:
        if len(nets) < 2:
            raise NoiseError(f"{name}: cannot read {instance} {' '.join(nets)} {model}")
        devices[instance] = (model, nets)
    return devices


def core_blocks(text, name="musth_core"):
    """Block and half of each device of the extracted core, from its model and labelled nets.

    Returns {instance: (block, half)}, half "p", "n" or None. Devices on unlabelled nets belong to
    the bootstrap whose gate or input those nets reach.
    """
    devices = subcircuit_devices(text, name)

    # bootstrap nets grouped through the devices that join them
    group = {}

    def root(net):
        while group[net] != net:
            net = group[net]
        return net

    for _, nets in devices.values():
        inner = [net for net in nets if net not in LABELLED]
        for net in inner:
            group.setdefault(net, net)
        for net in inner[1:]:
            group[root(net)] = root(inner[0])
    halves = {}
    for _, nets in devices.values():
        inner = [net for net in nets if net not in LABELLED]
        if inner:
            halves.setdefault(root(inner[0]), set()).update(HALF[net] for net in nets if net in HALF)

    blocks = {}
    for instance, (model, nets) in devices.items():
        block = device_block(model, nets)
        if block is None:
            inner = [net for net in nets if net not in LABELLED]
            if not inner:
                raise NoiseError(f"{instance} ({model} on {' '.join(nets)}) belongs to no known block")
            side = halves[root(inner[0])]
            if len(side) != 1:
                raise NoiseError(f"{instance} is on bootstrap nets that reach {sorted(side) or 'neither'} half")
            block = "bootstrap", next(iter(side))
        blocks[instance] = block
    return blocks


def device_block(model, nets):
    """Block of a device on labelled nets alone, or None."""
    if "cap_mim" in model:
        plates = set(nets[:2])
        for half in "pn":
            if plates == {"right" + half, "left" + half}:
                return "hold capacitor", half
        if plates == {"vss"}:
            return "dummy capacitor", None
        output = plates - {"vss"}
        if len(plates) == 2 and len(output) == 1 and output <= {"voutp", "voutn"}:
            return "output capacitor", HALF[output.pop()]
        return None
    if len(nets) != 4:
        return None
    gate = nets[1]
    channel = {nets[0], nets[2]}
    if "nfet" in model:
        if gate == "hld" and channel == {"leftp", "leftn"}:
            return "S3", None
        for half in "pn":
            if gate == "trke" and channel == {"right" + half, "vrst"}:
                return "S2", half
            if gate == "gate" + half and channel == {"vin" + half, "left" + half}:
                return "S1", half
        return None
    if "pfet" in model:
        outputs = channel & {"voutp", "voutn"}
        if len(outputs) != 1:
            return None
        half = HALF[outputs.pop()]
        if "lvt" in model and gate == "right" + half:
            return "follower", half
        if "lvt" not in model and gate == "vbp" and "vdd" in channel:
            return "follower current source", half
    return None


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
