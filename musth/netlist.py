"""Flatten our SPICE hierarchy down to the kit's MOS devices."""

import os

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8": ("n", 0.6),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", 0.5),
    "sky130_fd_pr__pfet_01v8": ("p", 1.0),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", 0.7),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", 1.1),
}
GROUNDS = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def joined_lines(raw, source):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in raw:
        stripped = line.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}: continuation with nothing before it")
            lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return lines


def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined, comments dropped and includes read."""
    seen = seen if seen is not None else set()
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error

    expanded = []
    for line in joined_lines(raw[1:] if path.endswith(".sp") else raw, path):
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            target = words[1].strip("\"'")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if not target.startswith("/opt/"):
                expanded.extend(logical_lines(target, seen))
            continue
        expanded.append(line)
    return expanded


def instance(line):
    """(name, nodes, model, {parameter: value}) of an instance line."""
    words = line.split()
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) < 2:
        raise NetlistError(f"garbled instance {line!r}")
    parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    return words[0], positional[:-1], positional[-1], parameters


def parse(lines):
    """Return ({subckt: (ports, [instances], [other elements])}, top-level instances).

    An instance is (name, nodes, model, {parameter: value}), and another element is its line.
    """
    subckts = {}
    top = []
    current = None
    skipping = False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt at {line!r}")
            current = words[1]
            # As in ngspice, the first definition of a name wins and later ones are ignored.
            skipping = current in subckts
            if not skipping:
                subckts[current] = ([w for w in words[2:] if "=" not in w], [], [])
            continue
        if words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
            continue
        if skipping and current is not None:
            continue
        if words[0].startswith("x"):
            (subckts[current][1] if current is not None else top).append(instance(line.lower()))
        elif current is not None and not words[0].startswith("."):
            subckts[current][2].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return subckts, top


def devices(path, prefix):
    """MOS devices under the top-level instance named prefix: (path, kind, threshold, d, g, s, b)."""
    subckts, top = parse(logical_lines(path))
    found = []

    def walk(instances, mapping, where):
        for name, nodes, model, _ in instances:
            local = [node if node in GROUNDS else mapping(node) for node in nodes]
            label = f"{where}.{name}" if where else name
            if model in MOS_MODELS:
                if len(local) != 4:
                    raise NetlistError(f"{label}: MOS with {len(local)} nodes")
                kind, threshold = MOS_MODELS[model]
                found.append((label, kind, threshold, *local))
            elif model in subckts:
                ports, body, _ = subckts[model]
                if len(ports) != len(local):
                    raise NetlistError(f"{label}: {len(local)} nodes for {model} with {len(ports)} ports")
                table = dict(zip(ports, local))
                walk(body, lambda node, t=table, l=label: t.get(node, f"{l}.{node}"), label)

    chosen = [instance for instance in top if instance[0] == prefix]
    if not chosen:
        raise NetlistError(f"{path}: no top-level instance {prefix}")
    walk(chosen, lambda node: node, "")
    if not found:
        raise NetlistError(f"{path}: no MOS devices under {prefix}")
    return found
