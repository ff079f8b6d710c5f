"""Model bench: block runs at one corner, the error and noise model, and the transistor SFDR beside it."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

from musth import model
from musth.netlist import NetlistError, logical_lines, parse
from musth.spectrum import sfdr_sndr
from musth.trim import TrimError
from musth.waveforms import WaveformError, read_columns, read_samples, read_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VCM = 0.6
R_SOURCE = 50.0
FULL_SCALE = 0.4
PROBE = 100e-6
PERIOD = 25e-9
LEVELS = [round(-0.4 + 0.05 * step, 3) for step in range(17)]
WARM_UP = 3
MID_CODE = 32
# Trimmed parts hold codes 27 to 36 at every corner, so ten codes each way from mid code leave
# five to spare. A part that needs a code beyond them stops the bench.
HELD_CODES = range(22, 43)
TRIM_CONDITION = (1.8, 27)
SUPPLIES = (1.7, 1.8, 1.9)
TEMPERATURES = (-40, 27, 85)
MISMATCH_SAMPLES = 20
PARTS = 200
POPULATION_SEED = 1
NOISE_SEED = 2
TRIM_LIMIT_MV = 1.5
SWEEP_DBFS = (-1, -3, -6, -10, -20, -30, -40)
STATIC_COLUMNS = ["vinp", "vinn", "xdut.xcore.leftp", "xdut.xcore.leftn", "xdut.xcore.rightp",
                  "xdut.xcore.rightn", "voutp", "voutn", "xdut.vrst"]

# Track-phase instants after each rising clock edge at 1 ns. The S1 probe is on from 4.1 ns to
# 7.0 ns and the S2 probe from 7.1 ns to 10.0 ns, and 3.4 ns (more than 17 time constants) are
# left before the falling edge at 13.5 ns.
READ_OFF = 4.0e-9
READ_S1 = 6.9e-9
READ_S2 = 9.9e-9
READ_HELD = PERIOD + 0.9e-9

STATIC_DECK = """MUSTH model static run
.include {header}
.include {netlist}
.include {root}/benches/macro.spice

Vdd vdd 0 {{vdd}}

* differential DC levels, one a clock cycle, stepped as each track phase starts
Vinp sourcep 0 PWL({source_p})
Vinn sourcen 0 PWL({source_n})
Rinp sourcep vinp 50
Rinn sourcen vinn 50

Vclk clocksource 0 PULSE(0 {{vdd}} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

* resistance probes
* Equal and opposite currents into the two left plates return through S1, and into the two right
* plates through S2, so vrst carries none of them.
Iprobelp 0 xdut.xcore.leftp PWL({probe_s1})
Iprobeln xdut.xcore.leftn 0 PWL({probe_s1})
Iproberp 0 xdut.xcore.rightp PWL({probe_s2})
Iprobern xdut.xcore.rightn 0 PWL({probe_s2})

.options klu
.tran 20p {stop}
.control
set wr_singlescale
save {saved}
run
linearize
wrdata static.txt {written}
.endc
.end
"""

OPERATING_DECK = """MUSTH model operating points
.include {header}
.include {netlist}
.include {root}/benches/macro.spice

Vdd vdd 0 {{vdd}}

* inputs at the common mode, clock held high, which is track
Vcm common 0 0.6
Rinp common vinp 50
Rinn common vinn 50
Vclk clocksource 0 {{vdd}}
Rclk clocksource clk 50

* Nearly every operating point here needs gmin stepping, so the direct Newton iterations are skipped.
.options noopiter

.control
{commands}
.endc
.end
"""

CAPACITOR_DECK = """MUSTH model hold capacitor units
.include {header}
{units}
.control
ac lin 1 1meg 1meg
{commands}
.endc
.end
"""

NOISE_DECK = """MUSTH model hold noise
.include {header}
.include {netlist}
.include {root}/benches/macro.spice

Vdd vdd 0 {{vdd}}
Vinp sourcep 0 0.6 AC 0.5
Vinn sourcen 0 0.6 AC -0.5
Rinp sourcep vinp 50
Rinn sourcen vinn 50

* clock low, which is hold
Vclk clocksource 0 0
Rclk clocksource clk 50

* held plates
* The held plates have no DC path, so each is set to its held level from the static run by a
* source through 1 kH, which opens above a few kHz.
Vforcerp forcerp 0 {right_p}
Rforcerp forcerp forcerp1 1
Lforcerp forcerp1 xdut.xcore.rightp 1k
Vforcern forcern 0 {right_n}
Rforcern forcern forcern1 1
Lforcern forcern1 xdut.xcore.rightn 1k
Vforcelp forcelp 0 {left}
Rforcelp forcelp forcelp1 1
Lforcelp forcelp1 xdut.xcore.leftp 1k

.control
op
noise v(voutp, voutn) Vinp dec 20 100k 100g 1
setplot noise2
print onoise_total > hold_noise.txt
.endc
.end
"""


class BlockError(RuntimeError):
    pass


STARTED = []


# Decks

def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def static_sources(levels):
    """PWL texts of both inputs and both probes for the warm-up cycles and then one level a cycle.

    The warm-up cycles sit at the first level, so that every step between cycles is one level wide.
    A first step across half the range disturbed vrst enough to read R(S1) 3 ohm low at both ends.
    """
    sequence = [levels[0]] * WARM_UP + list(levels)
    sources = {}
    for name, sign in (("source_p", 1), ("source_n", -1)):
        points = [(0.0, VCM + sign * sequence[0] / 2)]
        for cycle, level in enumerate(sequence[1:], 1):
            start = cycle * PERIOD + 1.0e-9
            points += [(start, points[-1][1]), (start + 0.1e-9, VCM + sign * level / 2)]
        sources[name] = pwl(points)
    for name, on, off in (("probe_s1", 4.0e-9, 7.0e-9), ("probe_s2", 7.0e-9, 10.0e-9)):
        points = [(0.0, 0.0)]
        for cycle in range(len(sequence)):
            start = cycle * PERIOD
            points += [(start + on, 0.0), (start + on + 0.1e-9, PROBE),
                       (start + off, PROBE), (start + off + 0.1e-9, 0.0)]
        sources[name] = pwl(points)
    sources["stop"] = f"{(len(sequence) + 1) * PERIOD * 1e9:.0f}n"
    return sources


def transistor_deck(header, netlist, level_dbfs=-1.0):
    """The sfdr bench's deck, with the sign-off's header and netlist, at the given level."""
    with open(os.path.join(ROOT, "benches", "sfdr.sp")) as handle:
        text = handle.read()
    lines = text.splitlines()
    scale = 10 ** ((level_dbfs + 1) / 20)
    tones = 0

    def scaled(match):
        nonlocal tones
        tones += 1
        return f"SIN(0.6 {float(match.group(1)) * scale:.8g} "

    body = [re.sub(r"SIN\(0\.6 (\S+) ", scaled, line) for line in lines[1:]]
    body = [f".include {ROOT}/benches/macro.spice" if line.strip() == ".include macro.spice" else line
            for line in body]
    if tones != 2 or not any("macro.spice" in line for line in body):
        raise BlockError("benches/sfdr.sp no longer has two SIN inputs and the macro include")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


class Batches:
    """ngspice batch runs in the run folder, at most `width` at once."""

    def __init__(self, folder, width=2):
        self.folder = folder
        self.width = width
        self.waiting = []
        self.running = {}

    def add(self, name, text, outputs=()):
        path = os.path.join(self.folder, f"{name}.sp")
        for output in outputs:
            stale = os.path.join(os.path.dirname(path), output)
            if os.path.exists(stale):
                os.remove(stale)
        with open(path, "w") as handle:
            handle.write(text)
        self.waiting.append(name)

    def _start(self):
        while self.waiting and len(self.running) < self.width:
            name = self.waiting.pop(0)
            log = open(os.path.join(self.folder, f"{name}.log"), "w")
            path = os.path.join(self.folder, f"{name}.sp")
            process = subprocess.Popen(["ngspice", "-b", os.path.basename(path)], cwd=os.path.dirname(path),
                                       stdout=log, stderr=subprocess.STDOUT)
            self.running[name] = (process, log)

    def wait(self, name):
        """Run the queue until `name` has finished, and fail if its run did."""
        while True:
            self._start()
            if name not in self.running and name not in self.waiting:
                return
            for other, (process, log) in list(self.running.items()):
                if process.poll() is not None:
                    log.close()
                    del self.running[other]
                    self._check(other, process.returncode)
            time.sleep(0.2)

    def _check(self, name, status):
        with open(os.path.join(self.folder, f"{name}.log")) as handle:
            lines = handle.read().splitlines()
        errors = [line for line in lines if line.lower().startswith("error") or "fatal" in line.lower()
                  or "timestep too small" in line.lower()]
        if status != 0 or errors:
            raise BlockError(f"{name} run failed (status {status}): {'; '.join(errors[:3])}")

    def stop(self):
        for process, log in self.running.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()
        self.running = {}
        self.waiting = []


# Block results

def read_static(path, levels):
    """From the static run: per level the side voltages, R(S1) of each side, R(S2), held plates and output."""
    data = read_columns(path, columns=1 + len(STATIC_COLUMNS))
    time_axis = data[:, 0]
    columns = {name: data[:, number + 1] for number, name in enumerate(STATIC_COLUMNS)}
    cycles = WARM_UP + len(levels)
    if time_axis[-1] < (cycles - 1) * PERIOD + READ_HELD:
        raise BlockError(f"{path}: the run stops at {time_axis[-1]:.3g} s, before the last held read")

    def at(name, t):
        return float(np.interp(t, time_axis, columns[name]))

    rows = []
    for number, level in enumerate(levels):
        start = (WARM_UP + number) * PERIOD

        def drop(side, t):
            return at(f"xdut.xcore.left{side}", start + t) - at(f"vin{side}", start + t)

        def right(t):
            return at("xdut.xcore.rightp", start + t) - at("xdut.xcore.rightn", start + t)

        rows.append({
            "level": level,
            "v_p": at("vinp", start + READ_OFF),
            "v_n": at("vinn", start + READ_OFF),
            "r_p": (drop("p", READ_S1) - drop("p", READ_OFF)) / PROBE,
            "r_n": -(drop("n", READ_S1) - drop("n", READ_OFF)) / PROBE,
            "r_s2": (right(READ_S2) - right(READ_OFF)) / (2 * PROBE),
            "right": right(READ_HELD),
            "out": at("voutp", start + READ_HELD) - at("voutn", start + READ_HELD),
            "right_p": at("xdut.xcore.rightp", start + READ_HELD),
            "right_n": at("xdut.xcore.rightn", start + READ_HELD),
            "left": at("xdut.xcore.leftp", start + READ_HELD),
        })
    return rows


def switch_table(rows):
    """R(S1) against the switch's input voltage.

    Each side's reading carries the common-mode current of vrst's recovery with opposite signs, so
    at each voltage we take the mean of the p switch and of the n switch at the mirrored level.
    """
    by_level = {row["level"]: row for row in rows}
    voltages, resistances = [], []
    for row in rows:
        mirror = by_level.get(round(-row["level"], 3))
        if mirror is None:
            raise BlockError(f"level {row['level']} has no mirrored level")
        voltages.append(row["v_p"])
        resistances.append((row["r_p"] + mirror["r_n"]) / 2)
    resistances = np.array(resistances)
    if not np.all(np.isfinite(resistances)) or np.any(resistances <= 0):
        raise BlockError(f"R(S1) readings {resistances} are not all positive")
    return np.array(voltages), resistances


def read_hold_noise(path):
    values = read_values(path)
    if values.get("onoise_total", 0) <= 0:
        raise BlockError(f"{path} has no positive onoise_total")
    return values["onoise_total"]


def hold_capacitor_units(netlist):
    """(W, L) of each MIM unit between a left and a right plate in the core's subcircuit."""
    try:
        subckts, _ = parse(logical_lines(str(netlist)))
    except NetlistError as error:
        raise BlockError(str(error)) from error
    units = {"p": [], "n": []}
    for _, nets, model, parameters in subckts.get("musth_core", ((), [], []))[1]:
        for side in ("p", "n"):
            if model == "sky130_fd_pr__cap_mim_m3_1" and set(nets) == {f"left{side}", f"right{side}"}:
                try:
                    units[side].append((float(parameters["w"]), float(parameters["l"])))
                except (KeyError, ValueError):
                    raise BlockError(f"{netlist}: a hold capacitor unit without W and L") from None
    if not units["p"] or sorted(units["p"]) != sorted(units["n"]):
        raise BlockError(f"{netlist}: hold capacitors {units} are missing or unequal")
    return units["p"]


# Operating-point runs

def offset_name(condition, code):
    supply, temperature = condition
    return f"offset_{round(supply * 1000)}mv_{temperature + 40}k40_code{code}"


def operating_commands(points):
    """Control lines for operating points at (condition, code), altering only what changes."""
    state = {}
    lines = []
    for condition, code in points:
        supply, temperature = condition
        wanted = {f"vtrim{bit}": f"alter vtrim{bit} dc = {supply * ((code >> bit) & 1)}" for bit in range(6)}
        wanted.update({"vdd": f"alter vdd dc = {supply}", "vclk": f"alter vclk dc = {supply}",
                       "temp": f"set temp = {temperature}"})
        for key, command in wanted.items():
            if state.get(key) != command:
                lines.append(command)
                state[key] = command
        name = offset_name(condition, code)
        lines += ["op", f"let {name} = 1000 * (v(voutp) - v(voutn))", f"print {name} >> offsets.txt"]
    return "\n".join(lines)


def read_offsets(path, points):
    """{condition: {code: offset in mV}} from the printed operating points, every one present."""
    values = read_values(path)
    offsets = {}
    for condition, code in points:
        name = offset_name(condition, code).lower()
        if name not in values:
            raise BlockError(f"{path} has no {name}")
        offsets.setdefault(condition, {})[code] = values[name]
    return offsets


def capacitor_lines(units):
    """One unit capacitor on its own AC source for each hold-capacitor unit of one side."""
    units_text, commands = [], []
    for number, (width, length) in enumerate(units):
        units_text += [f"Vplate{number} plate{number} 0 DC 0 AC 1",
                       f"XC{number} plate{number} 0 sky130_fd_pr__cap_mim_m3_1 W={width} L={length}"]
        commands += [f"let unit{number} = abs(i(vplate{number})) / (2 * pi * 1e6)",
                     f"print unit{number} >> capacitor.txt"]
    return {"units": "\n".join(units_text), "commands": "\n".join(commands)}


def mismatch_header(header, folder, seed):
    """The corner's header with the kit's mismatch on and the given seed."""
    with open(header) as handle:
        text = handle.read()
    switched, count = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    seeded, seeds = re.subn(r"(?im)^(\.option\s+seed\s*=\s*)\d+", lambda m: f"{m.group(1)}{seed}", switched)
    if count != 1 or seeds != 1:
        raise BlockError(f"{header}: cannot find the mismatch switch and seed to set")
    path = os.path.join(folder, f"header_sample_{seed}.spice")
    with open(path, "w") as handle:
        handle.write(seeded)
    return path


def conditions():
    return [(supply, temperature) for supply in SUPPLIES for temperature in TEMPERATURES]


# Report

def printed(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def spectral_figures(rows, c_h, hold_rms, transistor_samples, temperature, level):
    """The model's parameters from the block runs, its spectra, and the transistor SFDR beside them."""
    voltages, resistances = switch_table(rows)
    r_s1, r_s1_residual = model.fit(voltages - VCM, resistances, 3)
    r_s2 = float(np.mean([row["r_s2"] for row in rows]))
    levels = np.array([row["level"] for row in rows])
    right = np.array([row["right"] for row in rows])
    out = np.array([row["out"] for row in rows])
    pedestal, pedestal_residual = model.fit(levels, right, 5)
    follower, follower_residual = model.fit(right, out, 5)
    parameters = {"r_source": R_SOURCE, "r_s1": r_s1, "r_s2": r_s2, "c_h": c_h, "vcm": VCM,
                  "pedestal": pedestal, "follower": follower}
    gain = abs(pedestal[1] * follower[1])
    noise_rms, track_rms = model.output_noise(c_h, temperature, gain, hold_rms)

    # comparison under the sfdr bench's conditions
    sfdr_transistor, _ = sfdr_sndr(transistor_samples, 15)
    (sfdr_model, _), = model.model_sfdr(parameters, [FULL_SCALE * 10 ** (level / 20)], 64, 15)

    # long spectra with noise, and the level sweep
    sweep = sorted(set(SWEEP_DBFS) | {level}, reverse=True)
    amplitudes = [FULL_SCALE * 10 ** (step / 20) for step in sweep]
    noisy = model.model_sfdr(parameters, amplitudes, 1024, 241, noise_rms, NOISE_SEED)
    quiet = model.model_sfdr(parameters, amplitudes, 1024, 241)
    sfdr_long, sndr_long = noisy[sweep.index(level)]

    figures = [f"level_dbfs = {level:g}",
               f"sfdr_dbc_transistor = {sfdr_transistor:.2f}",
               f"sfdr_dbc_model = {sfdr_model:.2f}",
               f"sfdr_error_db = {abs(sfdr_model - sfdr_transistor):.2f}",
               f"sfdr_1024_dbc = {sfdr_long:.2f}",
               f"sndr_1024_db = {sndr_long:.2f}"]
    return {
        "parameters": [
            ("r_s1_ohm", r_s1[0], 4), ("r_s1_slope_ohm_per_v", r_s1[1], 4),
            ("r_s1_curvature_ohm_per_v2", r_s1[2], 4), ("r_s1_fit_rms_ohm", r_s1_residual, 2),
            ("r_s2_ohm", r_s2, 4), ("c_h_pf", c_h * 1e12, 4),
            ("pedestal_gain", pedestal[1], 6), ("pedestal_offset_mv", pedestal[0] * 1e3, 4),
            ("pedestal_cubic_per_v2", pedestal[3] / pedestal[1], 4), ("pedestal_fit_rms_uv", pedestal_residual * 1e6, 2),
            ("follower_gain", follower[1], 6), ("follower_offset_mv", follower[0] * 1e3, 4),
            ("follower_cubic_per_v2", follower[3] / follower[1], 4), ("follower_fit_rms_uv", follower_residual * 1e6, 2),
            ("noise_track_uv", track_rms * 1e6, 4), ("noise_hold_uv", hold_rms * 1e6, 4),
            ("noise_model_uv", noise_rms * 1e6, 4)],
        "figures": figures,
        "sweep": [(step, sfdr, clean, sndr) for step, (sfdr, sndr), (clean, _) in zip(sweep, noisy, quiet)],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench at one corner")
    parser.add_argument("--level", type=float, default=float(os.environ.get("SIGNOFF_LEVEL", -1)),
                        help="input level of the compared spectra in dBFS (default -1)")
    parser.add_argument("--spectra", default="",
                        help="corners, comma-separated, at which the bench fits the model's spectra and runs the sfdr "
                             "bench's deck beside it (elsewhere it gives the trim population alone)")
    arguments = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: {error} is not set or not a number", file=sys.stderr)
        return 1
    # The model's spectra are judged where the spectral rows are. Elsewhere the static, noise and
    # transistor runs would feed no row, and the transistor run would repeat the sfdr bench's.
    spectra = os.environ.get("SIGNOFF_CORNER", "") in arguments.spectra.split(",")
    start = time.time()

    # The transistor run alone takes about as long as all the block runs together.
    batches = Batches(folder, width=3)
    try:
        # block runs
        if spectra:
            batches.add("transistor", transistor_deck(header, netlist, arguments.level), ["samples.txt"])
            sources = static_sources(LEVELS)
            batches.add("static", STATIC_DECK.format(
                header=header, netlist=netlist, root=ROOT, saved=" ".join(STATIC_COLUMNS),
                written=" ".join(f"v({name})" for name in STATIC_COLUMNS), **sources), ["static.txt"])
            units = hold_capacitor_units(netlist)
            batches.add("capacitor", CAPACITOR_DECK.format(header=header, **capacitor_lines(units)),
                        ["capacitor.txt"])

        # Every code at the trim conditions, and the codes that trimmed parts can hold at the others.
        nominal_points = [(condition, code) for condition in conditions()
                          for code in (range(64) if condition == TRIM_CONDITION else HELD_CODES)]
        batches.add("operating", OPERATING_DECK.format(
            header=header, netlist=netlist, root=ROOT, commands=operating_commands(nominal_points)),
            ["offsets.txt"])

        # mismatch samples at mid code
        sample_points = [(condition, MID_CODE) for condition in conditions()]
        for seed in range(1, MISMATCH_SAMPLES + 1):
            sample_folder = os.path.join(folder, f"sample_{seed}")
            os.makedirs(sample_folder, exist_ok=True)
            batches.add(f"sample_{seed}/operating", OPERATING_DECK.format(
                header=mismatch_header(header, sample_folder, seed), netlist=netlist, root=ROOT,
                commands=operating_commands(sample_points)), ["offsets.txt"])

        if spectra:
            batches.wait("static")
            rows = read_static(os.path.join(folder, "static.txt"), LEVELS)
            zero = min(rows, key=lambda row: abs(row["level"]))
            batches.add("noise", NOISE_DECK.format(
                header=header, netlist=netlist, root=ROOT,
                right_p=f"{zero['right_p']:.6f}", right_n=f"{zero['right_n']:.6f}", left=f"{zero['left']:.6f}"),
                ["hold_noise.txt"])
            batches.wait("capacitor")
            capacitances = read_values(os.path.join(folder, "capacitor.txt"))
            c_h = sum(capacitances[f"unit{number}"] for number in range(len(units)))
        batches.wait("operating")
        nominal = read_offsets(os.path.join(folder, "offsets.txt"), nominal_points)
        samples = []
        for seed in range(1, MISMATCH_SAMPLES + 1):
            batches.wait(f"sample_{seed}/operating")
            offsets = read_offsets(os.path.join(folder, f"sample_{seed}", "offsets.txt"), sample_points)
            samples.append({condition: codes[MID_CODE] for condition, codes in offsets.items()})
        if spectra:
            batches.wait("noise")
            hold_rms = read_hold_noise(os.path.join(folder, "hold_noise.txt"))
            batches.wait("transistor")
            transistor_samples = read_samples(os.path.join(folder, "samples.txt"), 64)
    except (BlockError, WaveformError, model.ModelError, OSError) as error:
        batches.stop()
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        if spectra:
            spectral = spectral_figures(rows, c_h, hold_rms, transistor_samples, temperature, arguments.level)

        # trim population
        trim = TRIM_CONDITION
        deltas = np.array([sample[trim] - nominal[trim][MID_CODE] for sample in samples])
        sigma = float(np.sqrt(np.mean(deltas ** 2)))
        kappa = {condition: (0.0 if condition == trim else model.drift_gain(
            deltas, [sample[condition] - nominal[condition][MID_CODE] for sample in samples]))
            for condition in conditions()}
        population, share = model.trim_population(sigma, nominal, kappa, trim, PARTS, POPULATION_SEED,
                                                  TRIM_LIMIT_MV)
        checked = [model.trim_part(delta, nominal, kappa, trim) for delta in deltas]
    except (BlockError, TrimError, WaveformError, model.ModelError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "population.txt"), "w") as handle:
        handle.write("offset_before_mv code offset_after_mv\n")
        for before, code, after in population:
            handle.write(f"{before:.4f} {code} {after:.4f}\n")
    if spectra:
        with open(os.path.join(folder, "levels.txt"), "w") as handle:
            handle.write("level_dbfs sfdr_dbc sfdr_noiseless_dbc sndr_db\n")
            for level, sfdr, clean, sndr in spectral["sweep"]:
                handle.write(f"{level:g} {sfdr:.2f} {clean:.2f} {sndr:.2f}\n")

    print("parameters")
    if spectra:
        for name, value, digits in spectral["parameters"]:
            printed(name, value, digits)
    printed("lsb_mv", (nominal[trim][0] - nominal[trim][63]) / 63)
    printed("offset_mid_code_mv", nominal[trim][MID_CODE])
    printed("offset_sigma_mv", sigma)
    printed("drift_gain_min", min(kappa.values()))
    printed("drift_gain_max", max(kappa.values()))
    print("figures")
    if spectra:
        for line in spectral["figures"]:
            print(line)
        for level, sfdr, clean, sndr in spectral["sweep"]:
            print(f"sweep {level:+5g} dBFS  sfdr {sfdr:6.2f} dBc  noiseless {clean:6.2f} dBc  sndr {sndr:6.2f} dB")
    for seed, delta, (before, code, after) in zip(range(1, MISMATCH_SAMPLES + 1), deltas, checked):
        print(f"sample {seed:2d}  untrimmed {before:+7.3f} mV  code {code:2d}  trimmed worst {after:6.3f} mV")
    print(f"trim_after_worst_mv = {max(after for _, _, after in population):.3f}")
    print(f"trim_yield_pct = {share:.1f}")
    print(f"seconds = {time.time() - start:.0f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
