"""Trim bench for one corner and mismatch sample, run as a signoff command bench."""

import os
import sys
import time

from musth.ngspice import Session, SimulationError
from musth.trim import TrimError, search

MID_CODE = 32
TRIM_SUPPLY = 1.8
TRIM_TEMPERATURE = 27
SUPPLIES = (1.7, 1.8, 1.9)
TEMPERATURES = (-40, 27, 85)

# Two clock cycles from the operating point settle the offset to within 12 uV of a third,
# and the last point of the run is the end of the second hold phase. The step bounds only the
# flat parts of the run, since the edges are set by the truncation error. 200 ps gives the same
# offsets as 50 ps to 0.4 uV at typical and takes 44% less CPU.
DECK = """MUSTH trim sample
.include {header}
.include {netlist}
.include {root}/benches/macro.spice

Vdd vdd 0 {{vdd}}

* inputs shorted to the common mode through their source resistors
Vcm common 0 0.6
Rinp common vinp 50
Rinn common vinn 50

Vclk clocksource 0 PULSE(0 {{vdd}} 1n 100p 100p 12.4n 25n)
Rclk clocksource clk 50

.options klu
.tran 200p 50n
.end
"""


def start_up_lines():
    """The sign-off's ngspice start-up commands, which the shared library does not read itself."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    path = os.path.join(folder, ".spiceinit") if folder else None
    if path and os.path.exists(path):
        with open(path) as handle:
            lines = [line.strip() for line in handle]
        return [line for line in lines if line and not line.startswith("*")]
    return ["set ngbehavior=hsa", "set num_threads=1"]


class Bench:
    def __init__(self, session):
        self.session = session
        self.runs = 0
        self.offsets = {}

    # The untrimmed offset is the search's first step, so each condition runs once.
    def offset_mv(self, code, supply, temperature):
        key = (code, supply, temperature)
        if key not in self.offsets:
            self.offsets[key] = self.simulate(code, supply, temperature)
        return self.offsets[key]

    def simulate(self, code, supply, temperature):
        for bit in range(6):
            self.session.command(f"alterparam code{bit} = {(code >> bit) & 1}")
        self.session.command(f"alterparam vdd = {supply}")
        self.session.command("reset")
        self.session.command(f"set temp = {temperature}")
        self.session.command("save voutp voutn")
        self.session.command("run")
        self.session.command("let offset_mv = 1000 * (v(voutp) - v(voutn))")
        self.runs += 1
        return self.session.value("offset_mv")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print(f"trim: {error.args[0]} is not set", file=sys.stderr)
        return 1
    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=header, netlist=netlist, root=os.getcwd()))

    start = time.process_time()
    with open(os.path.join(folder, "trim.log"), "w") as log:
        try:
            session = Session(log)
            for line in start_up_lines():
                session.command(line)
            session.command(f"source {deck}")
            bench = Bench(session)

            # untrimmed and search at the trim conditions
            before = bench.offset_mv(MID_CODE, TRIM_SUPPLY, TRIM_TEMPERATURE)
            code, _, steps = search(lambda c: bench.offset_mv(c, TRIM_SUPPLY, TRIM_TEMPERATURE))
            for step, offset in steps.items():
                print(f"search code {step:2d}  {offset:+8.3f} mV")

            # code held over supply and temperature
            worst = 0.0
            for supply in SUPPLIES:
                for temperature in TEMPERATURES:
                    offset = bench.offset_mv(code, supply, temperature)
                    print(f"held at {supply} V {temperature:+d} C  {offset:+8.3f} mV")
                    worst = max(worst, abs(offset))
        except (SimulationError, TrimError) as error:
            print(f"trim: {error}", file=sys.stderr)
            return 1

    print(f"offset_before_mv = {before:.3f}")
    print(f"offset_after_mv = {worst:.3f}")
    print(f"code = {code}")
    print(f"runs = {bench.runs}")
    print(f"cpu_s = {time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
