"""CPU time of each bench of a whole sign-off run, from its run folders under build/signoff/."""

import argparse
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEPS = ("run", "post", "command")
LAYOUT_CHECKS = ("drc", "lvs", "pex", "lef")
PRINTED_CPU = re.compile(r"^cpu_s = (\S+)$", re.MULTILINE)


class TimeError(RuntimeError):
    pass


def step_seconds(folder, step):
    """Seconds from the step's command file to the last write of its log, or None if it did not run."""
    command = folder / f"{step}.log.cmd"
    log = folder / f"{step}.log"
    if not command.exists():
        return None
    if not log.exists():
        raise TimeError(f"{command} has no {log.name}: the step did not finish")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimeError(f"{log} is older than {command.name}")
    return seconds


# A command bench that prints its own CPU time (the trim and model benches) is taken at its word,
# since the model bench runs two simulations at once. Every other step is one single-threaded
# process, whose time from start to end is its CPU time on a machine with a core for each run.
def folder_seconds(folder):
    total = 0.0
    found = False
    for step in STEPS:
        seconds = step_seconds(folder, step)
        if seconds is None:
            continue
        found = True
        if step == "command":
            printed = PRINTED_CPU.findall((folder / "command.log").read_text())
            if printed:
                try:
                    seconds = float(printed[-1])
                except ValueError:
                    raise TimeError(f"{folder / 'command.log'}: cannot read cpu_s = {printed[-1]}") from None
        total += seconds
    return total if found else None


def layout_seconds(report):
    """Seconds of the DRC, LVS, extraction and LEF checks that signoff's report gives, 0 without a report."""
    if not report.exists():
        return 0.0
    try:
        checks = json.loads(report.read_text())["checks"]
        return sum(float(checks[name]["seconds"]) for name in LAYOUT_CHECKS if name in checks)
    except (ValueError, KeyError, TypeError) as error:
        raise TimeError(f"{report}: cannot read the checks' seconds ({error})") from None


def bench_times(build):
    """{(configuration, bench): (runs, seconds)} over every spec run and fault run under build."""
    if not build.is_dir():
        raise TimeError(f"{build} is not a folder")
    times = {}
    for configuration in sorted(path for path in build.iterdir() if path.is_dir() and "." not in path.name):
        for spec in [configuration / "spec"] + sorted(configuration.glob("faults/*/run/spec")):
            if not spec.is_dir():
                continue
            label = "faults" if "faults" in spec.parts else None
            for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
                for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                    seconds = folder_seconds(run)
                    if seconds is None:
                        continue
                    key = (configuration.name, label or bench.name)
                    runs, total = times.get(key, (0, 0.0))
                    times[key] = (runs + 1, total + seconds)
        layout = layout_seconds(configuration / "report.json")
        if layout:
            times[(configuration.name, "layout checks")] = (1, layout)
    if not times:
        raise TimeError(f"{build} holds no run folders")
    return times


def markdown(times):
    lines = ["| Configuration | Bench | Runs | CPU (min) |", "|---|---|---|---|"]
    for (configuration, bench), (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {configuration} | {bench} | {runs} | {seconds / 60:.1f} |")
    total = sum(seconds for _, seconds in times.values())
    lines.append(f"| all | | {sum(runs for runs, _ in times.values())} | {total / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of each bench of a sign-off run")
    parser.add_argument("build", nargs="?", type=pathlib.Path, default=ROOT / "build" / "signoff")
    arguments = parser.parse_args(argv)
    try:
        print(markdown(bench_times(arguments.build)))
    except (TimeError, OSError) as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
