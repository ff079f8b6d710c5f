"""Device voltage stress and start-up of a saved whole-macro transient."""

import argparse
import sys

import numpy as np

from musth.netlist import GROUNDS, NetlistError, devices
from musth.waveforms import WaveformError, read_raw


def node_voltage(waves, node):
    if node in GROUNDS:
        return 0.0
    for name in (node, f"v({node})"):
        if name in waves:
            return waves[name]
    raise WaveformError(f"node {node} is not in the saved waveforms")


def device_stress(waves, mos):
    """Each device's largest |Vgs|, |Vgd|, |Vds|, or |Vgb| while its channel is off,
    as (volts, device, quantity, time), largest first."""
    time = waves["time"]
    found = []
    for label, kind, threshold, drain, gate, source, body in mos:
        worst = (-1.0, label, None, None)
        d, g, s, b = (node_voltage(waves, node) + np.zeros_like(time) for node in (drain, gate, source, body))
        sign = 1.0 if kind == "n" else -1.0
        off = (sign * (g - s) < threshold) & (sign * (g - d) < threshold)
        quantities = {
            "vgs": np.abs(g - s),
            "vgd": np.abs(g - d),
            "vds": np.abs(d - s),
            "vgb": np.where(off, np.abs(g - b), 0.0),
        }
        for quantity, values in quantities.items():
            index = int(np.argmax(values))
            if values[index] > worst[0]:
                worst = (float(values[index]), label, quantity, float(time[index]))
        found.append(worst)
    return sorted(found, key=lambda item: -item[0])


def largest_step(time):
    """The largest interval between saved time points."""
    if len(time) < 2:
        raise WaveformError("fewer than two saved time points")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise WaveformError("saved time points are out of order")
    return float(steps.max())


def startup_cycles(time, outputs, read_times, tolerance):
    """Count of read instants until every later held output stays within tolerance of the last."""
    reads = np.array([[np.interp(t, time, wave) for t in read_times] for wave in outputs])
    if reads.shape[1] < 3:
        raise WaveformError("too few read instants for a start-up count")
    error = np.abs(reads - reads[:, -1:]).max(axis=0)
    outside = np.nonzero(error > tolerance)[0]
    return int(outside[-1] + 2) if len(outside) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="device stress and start-up from a saved transient")
    parser.add_argument("raw", help="binary raw file with every node of the macro")
    parser.add_argument("deck", help="the deck as run")
    parser.add_argument("--instance", default="xdut", help="top-level instance of the macro")
    parser.add_argument("--core", default="xcore", help="instance of the core inside the macro")
    parser.add_argument("--outputs", default="voutp,voutn")
    parser.add_argument("--first-read", type=float, help="first read instant of the start-up count in s")
    parser.add_argument("--period", type=float)
    parser.add_argument("--reads", type=int, help="read instants before the input changes")
    parser.add_argument("--max-step", type=float, help="largest time step allowed between saved points in s")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="settled band in V")
    parser.add_argument("--list", type=int, default=5, help="devices to list, worst first")
    arguments = parser.parse_args(argv)
    startup = [arguments.first_read, arguments.period, arguments.reads]
    if any(value is None for value in startup) and any(value is not None for value in startup):
        parser.error("--first-read, --period and --reads go together")

    try:
        waves = read_raw(arguments.raw)
        if "time" not in waves:
            raise WaveformError(f"{arguments.raw} is not a transient")
        mos = devices(arguments.deck, arguments.instance)
        core = f"{arguments.instance}.{arguments.core}."
        core_devices = sum(1 for label, *_ in mos if label.startswith(core))
        if not core_devices:
            raise NetlistError(f"{arguments.deck}: no MOS devices under {core.rstrip('.')}")
        step = largest_step(waves["time"])
        if arguments.max_step is not None and step > arguments.max_step * (1 + 1e-6):
            raise WaveformError(f"time step of {step * 1e12:.3f} ps, over {arguments.max_step * 1e12:.3f} ps")
        ranked = device_stress(waves, mos)
        if arguments.reads is not None:
            outputs = [node_voltage(waves, node) for node in arguments.outputs.split(",")]
            read_times = arguments.first_read + arguments.period * np.arange(arguments.reads)
            if read_times[-1] > waves["time"][-1]:
                raise WaveformError("the transient ends before the last read instant")
            cycles = startup_cycles(waves["time"], outputs, read_times, arguments.tolerance)
            difference = [outputs[0] - outputs[1]] if len(outputs) == 2 else outputs
            difference_cycles = startup_cycles(waves["time"], difference, read_times, arguments.tolerance)
    except (WaveformError, NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print(f"devices = {len(mos)}")
    print(f"core_devices = {core_devices}")
    for volts, label, quantity, instant in ranked[: arguments.list]:
        print(f"stress {volts:.4f} V {quantity} of {label} at {instant * 1e9:.3f} ns")
    print(f"vmax_v = {ranked[0][0]:.4f}")
    print(f"step_max_ps = {step * 1e12:.3f}")
    if arguments.reads is not None:
        print(f"startup_cycles = {cycles}")
        print(f"startup_difference_cycles = {difference_cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
