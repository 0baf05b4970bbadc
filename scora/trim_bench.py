"""SCORA trim search bench."""

import os
import sys

import numpy

from scora import measure, trim
from scora.harness import OUTPUTS, SimulationError, bench_setup, deck_start, pins_and_outputs, simulate, trim_pins
from scora.wrdata import read_wrdata, require, scale_name

START_CODE = 8
MAX_RUNS = 16

# Stop 9 us after release, because the slowest corner settles 1.98 us after it
RELEASE_S = 1e-6
STOP_S = 10e-6
STEP_S = 5e-9
WINDOW_S = 1e-6

GUARD_BAND = 0.5
DEAD_UA = 0.1

# Each output must stay within 0.1 % of its mean for the whole window that the mean is taken over
SETTLE_BAND = 1e-3

# Steps between neighbouring codes are given in percent of each output's current at code 1000b
STEP_REFERENCE_CODE = 8


class Refused(ValueError):
    """A run whose outputs give no current to trim on."""


def say(text):
    print(f"trim: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def release_file(code):
    return f"release_{code}.dat"


def release_deck(setup, code):
    """Whole circuit released from power-down at a fixed trim code."""
    lines = deck_start(f"SCORA trim search, release at code {code}", setup)
    lines += ["",
              "* supply and pins through 1 kOhm with 1 ns edges",
              "vdd vdd 0 {vdd}",
              f"vpd pdsrc 0 pwl(0 {{vdd}} {RELEASE_S:g} {{vdd}} {RELEASE_S + 1e-9:g} 0)",
              "rpd pdsrc pd 1k"]
    lines += pins_and_outputs(code)
    lines += [f"tran {STEP_S:g} {STOP_S:g}",
              *[f"let {name} = i(vo{index})" for index, name in enumerate(OUTPUTS)],
              f"wrdata {release_file(code)} " + " ".join(OUTPUTS),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_release(path):
    """Transient of the four outputs, refused unless it reached the stop time."""
    table = read_wrdata(path)
    require(table, ["time"] + OUTPUTS, path)
    if scale_name(table) != "time":
        raise ValueError(f"{path}: scale is {scale_name(table)}, a transient is needed")
    time = table["time"]
    if time[-1] < STOP_S * (1 - 1e-6):
        raise ValueError(f"{path}: transient stops at {time[-1] * 1e6:.4g} us, before {STOP_S * 1e6:.4g} us")
    return table


def settled_outputs(table, code):
    """Mean of each output over the last window in uA, refused for a dead, wild or unsettled output."""
    time = table["time"]
    currents = {name: measure.final_value(time, table[name], WINDOW_S) * 1e6 for name in OUTPUTS}

    # Check for current first, so that a dead circuit is named as such
    dead = [name for name, current in currents.items() if abs(current) < DEAD_UA]
    if dead:
        readings = ", ".join(f"{name} {currents[name]:.3g} uA" for name in dead)
        raise Refused(f"no current at code {code} ({readings})")

    # Check the band around the nominal current of the code
    samples = {name: measure.last_samples(time, table[name], WINDOW_S, STOP_S) * 1e6 for name in OUTPUTS}
    failures = measure.guard_failures(samples, code, GUARD_BAND)
    if failures:
        raise Refused("; ".join(failures))

    # Check that every output settled before the window began
    latest = STOP_S - WINDOW_S - RELEASE_S
    for name in OUTPUTS:
        settle = measure.settle_time(time, table[name], RELEASE_S, SETTLE_BAND, WINDOW_S)
        if settle > latest:
            raise Refused(f"{name} has not settled at code {code}: it leaves {SETTLE_BAND:.1%} of its mean "
                          f"{settle * 1e6:.3g} us after release, later than {latest * 1e6:.3g} us")
    return currents


def checked_point(currents, code):
    """Operating-point currents in uA, refused for a dead output or one outside the band of the code."""
    dead = [name for name, current in currents.items() if abs(current) < DEAD_UA]
    if dead:
        readings = ", ".join(f"{name} {currents[name]:.3g} uA" for name in dead)
        raise Refused(f"no current at code {code} ({readings})")
    failures = measure.guard_failures({name: [current] for name, current in currents.items()}, code, GUARD_BAND)
    if failures:
        raise Refused("; ".join(failures))
    return currents


# Steps between codes

def point_file(code):
    return f"step_point_{code}.dat"


def steps_deck(setup):
    """Whole circuit at an operating point at every code, in one run."""
    lines = deck_start("SCORA trim steps, operating point at every code", setup)
    lines += ["",
              "* supply and pins through 1 kOhm, each trim pin at the level of its own parameter",
              ".param " + " ".join(f"bit{bit}=0" for bit in range(4)),
              "vdd vdd 0 {vdd}",
              "rpd pd 0 1k"]
    for bit in reversed(range(4)):
        lines += [f"vt{bit} t{bit}src 0 {{vdd*bit{bit}}}", f"rt{bit} t{bit}src trim{bit} 1k"]
    fixed_pins = trim_pins(0)
    lines += [line for line in pins_and_outputs(0) if line not in fixed_pins]

    # Solve each code afresh
    for code in trim.CODES:
        lines += [*[f"alterparam bit{bit}={(code >> bit) & 1}" for bit in range(4)],
                  "reset",
                  "op",
                  *[f"let {name} = i(vo{index})" for index, name in enumerate(OUTPUTS)],
                  f"wrdata {point_file(code)} " + " ".join(OUTPUTS)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_point(path):
    """Output currents of one operating point in uA."""
    table = read_wrdata(path)
    require(table, OUTPUTS, path)
    rows = len(table[scale_name(table)])
    if rows != 1:
        raise ValueError(f"{path}: an operating point has one row, found {rows}")
    return {name: float(table[name][0]) * 1e6 for name in OUTPUTS}


def code_steps(table):
    """Step of each output from every code to the next, in percent of its current at code 1000b."""
    missing = [code for code in trim.CODES if code not in table]
    if missing:
        raise ValueError(f"no currents at code {trim.codes_text(missing)}")
    steps = {}
    for name in OUTPUTS:
        currents = []
        for code in trim.CODES:
            if name not in table[code]:
                raise ValueError(f"no {name} at code {code}")
            try:
                currents.append(trim.check_current(table[code][name]))
            except ValueError as error:
                raise ValueError(f"{name} at code {code}: {error}") from None
        currents = numpy.array(currents)
        steps[name] = [float(step) for step in numpy.diff(currents) / currents[STEP_REFERENCE_CODE] * 100]
    return steps


def step_extremes(steps):
    """Largest and smallest step as (percent, output, first code), the earlier output and code on a tie."""
    found = [(step, name, code) for name in OUTPUTS for code, step in enumerate(steps[name])]
    largest = max(found, key=lambda item: item[0])
    smallest = min(found, key=lambda item: item[0])
    return largest, smallest


def measure_steps(setup):
    """Operating points at every code, checked, and the steps between them."""
    say(f"simulating an operating point at each of the {len(trim.CODES)} codes")
    simulate(setup, "steps", steps_deck(setup), [point_file(code) for code in trim.CODES])
    table = {code: checked_point(read_point(setup.folder / point_file(code)), code) for code in trim.CODES}

    # Print every step
    steps = code_steps(table)
    for name in OUTPUTS:
        say(f"{name} steps from code 0 to 15 in % of code {STEP_REFERENCE_CODE}: "
            + " ".join(f"{step:.3f}" for step in steps[name]))
    largest, smallest = step_extremes(steps)
    for label, (step, name, code) in (("largest", largest), ("smallest", smallest)):
        say(f"{label} step {step:.3f} % ({name}, code {code} to {code + 1})")
    return largest[0], smallest[0]


def mean_ua(currents):
    return float(numpy.mean(list(currents.values())))


class Search:
    """Release runs by code, in the order that they were made."""

    def __init__(self, setup):
        self.setup = setup
        self.runs = {}

    def measure(self, code):
        if code in self.runs:
            return self.runs[code]
        if len(self.runs) >= MAX_RUNS:
            raise Refused(f"no code stands after {MAX_RUNS} runs")
        say(f"simulating release from power-down at code {code} ({code:04b}b)")
        name = f"release_{code}"
        simulate(self.setup, name, release_deck(self.setup, code), [release_file(code)])
        currents = settled_outputs(read_release(self.setup.folder / release_file(code)), code)
        self.runs[code] = currents
        say(f"code {code}: " + ", ".join(f"{name} {value:.4f} uA" for name, value in currents.items())
            + f", mean {mean_ua(currents):.4f} uA")
        return currents

    def table(self):
        return {code: mean_ua(currents) for code, currents in self.runs.items()}

    def walk(self):
        """Measure from the start code, as trim.choose asks, until its choice stands."""
        self.measure(START_CODE)
        choice = trim.choose(self.table())
        while not choice.stands:
            if choice.reason:
                say(choice.reason)
            say(f"code {choice.code} is nearest so far, measuring code "
                + ", ".join(str(code) for code in choice.pending))
            for code in choice.pending:
                self.measure(code)
            choice = trim.choose(self.table())
        return choice


def main():
    try:
        setup = bench_setup()
        say(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, {os.environ.get('SIGNOFF_TEMP', 'header')} C")
        largest, smallest = measure_steps(setup)
        search = Search(setup)
        choice = search.walk()
    except Refused as error:
        say(f"refused: {error}")
        say("no figure")
        return 1
    except (OSError, ValueError, SimulationError) as error:
        say(f"error: {error}")
        return 1

    # Report the picked code
    code = choice.code
    if choice.irregular:
        say(choice.reason)
    say(f"picked code {code} ({code:04b}b) after {len(search.runs)} runs, mean {choice.current_ua:.4f} uA")
    if choice.out_of_range:
        say(f"code {code} is at the end of the trim range, so the part is out of range: "
            f"it reaches {choice.current_ua:.4f} uA at best")
    figure("code", code)
    for name in OUTPUTS:
        figure("iout_ua", search.runs[code][name])
    figure("out_of_range", int(choice.out_of_range))
    figure("step_largest_pct", largest)
    figure("step_smallest_pct", smallest)
    return 0


if __name__ == "__main__":
    sys.exit(main())
