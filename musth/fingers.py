"""Merge the parallel fingers of an extracted block into one kit instance each."""

import argparse
import sys

from musth.netlist import MOS_MODELS, NetlistError, instance, joined_lines

AREAS = (("ad", "pd"), ("as", "ps"))


def number(text, where):
    try:
        return float(text)
    except ValueError as error:
        raise NetlistError(f"{where}: {text!r} is not a number") from error


def mos_instance(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a kit MOS line, else None."""
    if not line.lower().startswith("x"):
        return None
    name, nodes, model, parameters = instance(line)
    parameters = {key.lower(): value for key, value in parameters.items()}
    if model not in MOS_MODELS:
        return None
    if len(nodes) != 4:
        raise NetlistError(f"garbled MOS line {line!r}")
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise NetlistError(f"{name}: no {key} in {line!r}")
        number(parameters[key], name)
    if "m" in parameters or "mult" in parameters or parameters.get("nf", "1") != "1":
        raise NetlistError(f"{name}: already a multiple device in {line!r}")
    return name, nodes, model, parameters


def finger_key(instance):
    _, (drain, gate, source, bulk), model, parameters = instance
    width = number(parameters["w"], instance[0])
    length = number(parameters["l"], instance[0])
    return model, gate, bulk, frozenset((drain, source)), width, length


def side(instance, node):
    """Area and perimeter of the finger's diffusion on node."""
    _, (drain, _, source, _), _, parameters = instance
    area, perimeter = AREAS[0] if drain == node else AREAS[1]
    return number(parameters[area], instance[0]), number(parameters[perimeter], instance[0])


def merged_line(group):
    """One instance with m and mult set to the number of fingers, the first finger's name and
    orientation, and each side's area and perimeter the fingers' average on that node."""
    name, (drain, gate, source, bulk), model, parameters = group[0]
    count = len(group)
    drain_sides = [side(finger, drain) for finger in group]
    source_sides = [side(finger, source) for finger in group]
    ad = sum(a for a, _ in drain_sides) / count
    pd = sum(p for _, p in drain_sides) / count
    as_ = sum(a for a, _ in source_sides) / count
    ps = sum(p for _, p in source_sides) / count
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={ad:.6g} pd={pd:.6g} "
            f"as={as_:.6g} ps={ps:.6g} w={parameters['w']} l={parameters['l']} m={count} mult={count}")


def merge(lines):
    """Lines of a flat extracted subcircuit with each set of parallel fingers as one instance."""
    groups = {}
    order = []
    for line in lines:
        instance = mos_instance(line)
        if instance is None:
            order.append(line)
            continue
        key = finger_key(instance)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((instance, line))
    result = []
    for item in order:
        if not isinstance(item, tuple):
            result.append(item)
        elif len(groups[item]) == 1:
            result.append(groups[item][0][1])
        else:
            result.append(merged_line([instance for instance, _ in groups[item]]))
    return result


def check_flat(lines, source):
    subcircuits = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subcircuits) != 1 or not lines[-1].lower().startswith(".ends"):
        raise NetlistError(f"{source}: not one flat subcircuit")
    if not any(mos_instance(line) for line in lines):
        raise NetlistError(f"{source}: no MOS devices")


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("netlist", help="flat extracted subcircuit, as signoff extract writes it")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            raw = handle.read().splitlines()
        lines = joined_lines(raw, arguments.netlist)
        check_flat(lines, arguments.netlist)
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    devices = sum(1 for line in lines if mos_instance(line))
    instances = devices - len(lines) + len(merged)
    with open(arguments.output, "w") as handle:
        handle.write(f"* {raw[0].lstrip('* ')}, parallel fingers merged by musth/fingers.py\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{arguments.netlist}: {devices} fingers as {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
