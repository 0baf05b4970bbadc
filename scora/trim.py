"""SCORA trim search."""

import math
import os
import sys

import numpy

from scora import measure
from scora.harness import OUTPUTS, SimulationError, bench_setup, deck_start, pins_and_outputs, simulate
from scora.wrdata import read_wrdata, require, scale_name

guard_failures = measure.guard_failures
CODES = range(16)
MEASURE_CODE = 8
RELEASE_S = 2e-6
STOP_S = 20e-6
STEP_S = 5e-9

def say(text):
    print(f"trim: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Code choice

def untrimmed_current(value):
    """Ratio-1 current in uA, refused unless it is a finite positive number."""
    if isinstance(value, (bool, str, bytes)) or value is None:
        raise ValueError(f"untrimmed current must be a number, got {value!r}")
    try:
        current = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"untrimmed current must be a number, got {value!r}") from None
    if not math.isfinite(current) or current <= 0:
        raise ValueError(f"untrimmed current must be finite and positive, got {value!r}")
    return current


def ideal_code(untrimmed_ua, target_ua=measure.TARGET_UA):
    """Fractional code whose ratio brings the untrimmed current to the target."""
    current = untrimmed_current(untrimmed_ua)
    base = measure.ratio(0)
    step = measure.ratio(1) - base
    return (target_ua / current - base) / step


def nearest_code(untrimmed_ua, target_ua=measure.TARGET_UA):
    """Code nearest the target, clipped to 0 to 15.

    Half-way values round up, so 10.0 uA untrimmed (ideal code 7.5) picks code 8.
    """
    ideal = ideal_code(untrimmed_ua, target_ua)

    # Clip first so that a tiny current cannot overflow the rounding
    ideal = min(max(ideal, CODES[0] - 1.0), CODES[-1] + 1.0)

    # Round off float noise so that an exact half step still rounds up
    ideal = round(ideal, 9)
    return int(min(max(math.floor(ideal + 0.5), CODES[0]), CODES[-1]))


def out_of_range(code):
    """True for a code at either end of the trim range."""
    measure.ratio(code)
    return code in (CODES[0], CODES[-1])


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


def release_file(code):
    return f"release_{code}.dat"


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
    """Mean of each output over the last 1 us in uA, or None when the guard fails."""
    samples = {name: measure.last_samples(table["time"], table[name]) * 1e6 for name in OUTPUTS}
    failures = guard_failures(samples, code)
    for failure in failures:
        say(failure)
    if failures:
        return None
    return {name: measure.final_value(table["time"], table[name]) * 1e6 for name in OUTPUTS}


def release_run(setup, code):
    say(f"simulating release from power-down at code {code}")
    simulate(setup, f"release_{code}", release_deck(setup, code), [release_file(code)])
    currents = settled_outputs(read_release(setup.folder / release_file(code)), code)
    if currents is not None:
        say(f"code {code}: " + ", ".join(f"{name} {value:.4f} uA" for name, value in currents.items()))
    return currents


def report_beyond_span(path):
    """Say whether a run that the guard refused lies beyond the reach of every code."""
    table = read_release(path)
    mean_ua = float(numpy.mean([measure.final_value(table["time"], table[name]) for name in OUTPUTS])) * 1e6
    if not math.isfinite(mean_ua) or mean_ua <= 0:
        say(f"no output current at code {MEASURE_CODE}")
        return
    untrimmed_ua = mean_ua / measure.ratio(MEASURE_CODE)
    ideal = ideal_code(untrimmed_ua)
    if not CODES[0] - 0.5 <= ideal <= CODES[-1] + 0.5:
        say(f"untrimmed current {untrimmed_ua:.4f} uA needs code {ideal:.2f}, out of range")


def search(setup):
    """Measure, pick and confirm a code; None when a guard fails."""
    measured = release_run(setup, MEASURE_CODE)
    if measured is None:
        report_beyond_span(setup.folder / release_file(MEASURE_CODE))
        say(f"guard failed at code {MEASURE_CODE}, no figure")
        return None

    # Pick the code from the mean ratio-1 current
    untrimmed_ua = float(numpy.mean(list(measured.values()))) / measure.ratio(MEASURE_CODE)
    code = nearest_code(untrimmed_ua)
    say(f"untrimmed current {untrimmed_ua:.4f} uA, ideal code {ideal_code(untrimmed_ua):.2f}, picked code {code}")

    # Confirm by simulation
    confirmed = release_run(setup, code)
    if confirmed is None:
        say(f"guard failed at code {code}, no figure")
        return None
    return code, confirmed


def main():
    try:
        setup = bench_setup()
        say(f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, {os.environ.get('SIGNOFF_TEMP', 'header')} C")
        result = search(setup)
    except (OSError, ValueError, SimulationError) as error:
        say(f"error: {error}")
        return 1
    if result is None:
        return 0

    code, currents = result
    figure("code", code)
    for name in OUTPUTS:
        figure("iout_ua", currents[name])
    if out_of_range(code):
        say(f"code {code} is at the end of the trim range, so the untrimmed current is out of range")
    figure("out_of_range", int(out_of_range(code)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
