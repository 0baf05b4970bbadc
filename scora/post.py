"""SCORA post-simulation figures."""

import argparse
import math
import os
import pathlib
import re
import sys

import numpy

from scora import measure
from scora.wrdata import read_wrdata, require, scale_name

OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]
FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class Refused(ValueError):
    """A case that gives no figure."""


def say(text):
    print(f"post: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def location(name):
    folder = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(folder, name) if folder else pathlib.Path(name)


def load(name, columns, role="input"):
    path = location(name)
    table = read_wrdata(path)
    require(table, columns, path)
    say(f"read {role} {name}, {len(table[scale_name(table)])} rows, scale {scale_name(table)}")
    return table


def is_transient(table):
    return scale_name(table) == "time"


def check_guard(table, code, name="guard"):
    """Raise Refused unless every output is near the nominal current of the code."""
    if is_transient(table):
        samples = {name: measure.last_samples(table["time"], table[name]) for name in OUTPUTS}
    else:
        samples = {name: table[name][-1:] for name in OUTPUTS}
    currents = {name: values * 1e6 for name, values in samples.items()}
    failures = measure.guard_failures(currents, code)
    for failure in failures:
        say(f"{name} {failure}")
    if failures:
        raise Refused(f"guard failed for {name} at code {code}")
    everything = numpy.concatenate(list(currents.values()))
    say(f"guard passed for {name} at code {code}, outputs {everything.min():.2f} to {everything.max():.2f} uA")


def trim_code(text):
    try:
        code = int(text)
        measure.ratio(code)
    except ValueError:
        raise argparse.ArgumentTypeError(f"trim code must be an integer from 0 to 15, got {text!r}") from None
    return code


def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"must be a positive number, got {text!r}")
    return value


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"must be a finite number, got {text!r}")
    return value


def figure_name(text):
    if not FIGURE_NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"figure name must be a plain identifier, got {text!r}")
    return text


def frequency_label(hertz):
    for unit, size in (("ghz", 1e9), ("mhz", 1e6), ("khz", 1e3)):
        if hertz >= size:
            break
    else:
        unit, size = "hz", 1.0
    return f"{hertz / size:g}".replace(".", "p") + unit


def worst(name, values, pick, per_case):
    """The worst value under its name, and each case's under per_case(n) when there are several."""
    figures = [(name, pick(values))]
    if len(values) > 1:
        figures += [(per_case(n), value) for n, value in enumerate(values)]
    return figures


# Function, the largest error over the cases

def read_function(args, case):
    return load(case["file"], OUTPUTS)


def measure_function(args, case, table):
    if is_transient(table):
        return [measure.final_value(table["time"], table[name]) * 1e6 for name in OUTPUTS]
    return [table[name][-1] * 1e6 for name in OUTPUTS]


def report_function(args, values):
    errors = [measure.error_pct(currents) for currents in values]
    figures = worst("error_pct", errors, max, lambda n: f"error_{n}_pct")
    return figures + [(f"{name}_ua", current) for name, current in zip(OUTPUTS, values[0])]


# Settling, the slowest case

def read_settle(args, case):
    return load(case["file"], ["time"] + OUTPUTS)


def measure_settle(args, case, table):
    times = {name: measure.settle_time(table["time"], table[name], case["start"]) for name in OUTPUTS}
    stuck = [name for name, value in times.items() if math.isinf(value)]
    if stuck:
        raise Refused(f"{', '.join(stuck)} still outside the 1% band at the end of the run")
    say(f"{case['file']} settling " + ", ".join(f"{name} {value * 1e6:.3g} us" for name, value in times.items()))
    return max(times.values()) * 1e6


def report_settle(args, values):
    return worst("settle_us", values, max, lambda n: f"settle_{n}_us")


# Overshoot above the final current, the largest case

def measure_overshoot(args, case, table):
    peaks = {name: measure.overshoot_pct(table["time"], table[name], case["start"]) for name in OUTPUTS}
    say(f"{case['file']} overshoot " + ", ".join(f"{name} {value:.3g} %" for name, value in peaks.items()))
    return max(peaks.values())


def report_overshoot(args, values):
    return worst("overshoot_pct", values, max, lambda n: f"overshoot_{n}_pct")


# Temperature drift, the largest case

def read_drift(args, case):
    return load(case["file"], ["temp-sweep"] + OUTPUTS)


def measure_drift(args, case, table):
    values = [measure.box_drift_ppm(table["temp-sweep"], table[output]) for output in OUTPUTS]
    say(f"{case['file']} drift " + ", ".join(f"{value:.4g}" for value in values) + " ppm/C")
    return max(values)


def report_drift(args, values):
    return worst("ppm_per_c", values, max, lambda n: f"drift_{n}_ppm_per_c")


# Loop stability, the smallest margin

def read_loop(args, case):
    return load(case["file"], ["frequency", "loop_re", "loop_im"])


def measure_loop(args, case, table):
    margin = measure.phase_margin(table["frequency"], table["loop_re"], table["loop_im"])
    say(f"{case['file']} phase margin {margin:.4g} deg")
    return margin


def report_loop(args, values):
    return worst("pm_deg", values, min, lambda n: f"pm_{n}_deg")


# Output noise, the largest case

def read_noise(args, case):
    table = load(case["file"], ["frequency", "onoise"])
    if "shares" in case:
        report_shares(case["shares"])
    return table


def report_shares(name):
    """Log the largest device contributions from an ngspice 'print all' of a one-point noise run."""
    path = location(name)
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        key, equals, value = line.partition(" = ")
        if not equals:
            raise ValueError(f"{path}:{number}: not a 'name = value' line")
        values[key.strip()] = float(value)
    total = values.get("onoise_spectrum")
    if not total:
        raise ValueError(f"{path}: no onoise_spectrum")
    devices = {key[len("onoise_"):]: value for key, value in values.items()
               if key.startswith("onoise_n.") and any(other.startswith(key + "_") for other in values)}
    say(f"{name}: {total * 1e12:.3g} pA/rtHz, largest device shares of the noise power")
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:12]:
        say(f"  {device:48s} {value * 1e12:7.3g} pA/rtHz {100 * (value / total) ** 2:5.1f} %")


def measure_noise(args, case, table):
    density = measure.value_at(table["frequency"], table["onoise"], args.at) * 1e12
    say(f"{case['file']} noise {density:.4g} pA/rtHz at {args.at:.4g} Hz")
    return density


def report_noise(args, values):
    return worst("pa_rthz", values, max, lambda n: f"pa_rthz_{n}")


# Window mean, the largest case

def read_mean(args, case):
    return load(case["file"], [args.column.lower()])


def measure_mean(args, case, table):
    column = table[args.column.lower()]
    if is_transient(table):
        value = measure.final_value(table["time"], column, args.window) * args.scale
        say(f"{case['file']} mean {value:.6g}")
    elif column.size == 1:
        value = column[0] * args.scale
        say(f"{case['file']} operating point {value:.6g}")
    else:
        raise ValueError(f"{case['file']} is neither a transient nor an operating point ({column.size} rows)")
    return value


def report_mean(args, values):
    return worst(args.name, values, max, lambda n: f"{args.name}_{n}")


# Supply rejection, one case

def read_psrr(args, case):
    return load(case["file"], ["frequency", "psrr_db"])


def measure_psrr(args, case, table):
    return measure.db_at(table["frequency"], table["psrr_db"], args.at)


def report_psrr(args, values):
    (level,) = values
    return [(f"db_{frequency_label(args.at)}", level)]


# Output enable, one output toggled and every output disabled

def measure_enable(args):
    """Off and on times of the toggled output, the others' largest move, and the disabled outputs' figures."""
    toggle = load(args.toggle, ["time"] + OUTPUTS)
    disabled = load(args.disabled, ["time", "idd"] + OUTPUTS)
    check_guard(load(args.guard, OUTPUTS, "guard"), args.code, args.guard)
    if not args.fall < args.rise:
        raise ValueError(f"EN falls at {args.fall:.4g} s, not before it rises at {args.rise:.4g} s")
    time = toggle["time"]
    toggled = OUTPUTS[args.output]

    # Time the toggled output against its current before EN falls
    before = measure.window_mean(time, toggle[toggled], args.fall - args.window, args.fall)
    off = measure.off_time(time, toggle[toggled], args.fall, args.rise, before)
    if math.isinf(off):
        raise Refused(f"{toggled} is still above 1% of {before * 1e6:.4g} uA when EN rises")
    on = measure.settle_time(time, toggle[toggled], args.rise, window=args.window)
    if math.isinf(on):
        raise Refused(f"{toggled} is still outside the 1% band at the end of {args.toggle}")
    say(f"{toggled} {before * 1e6:.4g} uA before EN falls, off in {off * 1e6:.4g} us, on in {on * 1e6:.4g} us")

    # Move of each other output from its current before EN falls
    moves = {}
    for name in OUTPUTS:
        if name != toggled:
            reference = measure.window_mean(time, toggle[name], args.fall - args.window, args.fall)
            moves[name] = measure.largest_move_pct(time, toggle[name], args.fall, reference)
    say("other outputs move " + ", ".join(f"{name} {value:.4g} %" for name, value in moves.items()))

    # Leakage and supply current with every output disabled
    end = disabled["time"][-1]
    if end - args.window < args.disabled_at:
        raise ValueError(f"{args.disabled} ends {end * 1e6:.4g} us, less than {args.window * 1e6:.4g} us "
                         f"after every EN falls at {args.disabled_at * 1e6:.4g} us")
    leaks = {name: measure.final_value(disabled["time"], disabled[name], args.window) * 1e9 for name in OUTPUTS}
    say("disabled outputs " + ", ".join(f"{name} {value:.4g} nA" for name, value in leaks.items()))
    idd = measure.final_value(disabled["time"], disabled["idd"], args.window) * 1e6
    return [("off_us", off * 1e6), ("on_us", on * 1e6), ("others_pct", max(moves.values())),
            ("leakage_na", max(abs(value) for value in leaks.values())), ("idd_disabled_ua", idd)]


def output_index(text):
    try:
        index = int(text)
    except ValueError:
        index = -1
    if not 0 <= index < len(OUTPUTS):
        raise argparse.ArgumentTypeError(f"output must be 0 to {len(OUTPUTS) - 1}, got {text!r}")
    return index


# Cases

# Options given once for each case; a shared one may also be given once for all
PER_CASE = [("code", True), ("guard", False), ("start", True), ("shares", False)]


def cases_of(args):
    """One dict for each trace, holding the options that belong to it, or a reason to refuse."""
    files = args.files
    if args.guarded and not args.guard:
        return None, f"{args.command} needs --guard"
    if len(set(files)) != len(files):
        return None, f"a trace is named twice in {' '.join(files)}"
    cases = [{"number": n, "file": name} for n, name in enumerate(files)]
    for option, shared in PER_CASE:
        values = getattr(args, option, None)
        if not values:
            continue
        if shared and len(values) == 1:
            values = values * len(files)
        if len(values) != len(files):
            each = "one value, or one for each trace" if shared else "one value for each trace"
            return None, f"--{option} takes {each}: got {len(values)} for {len(files)} traces"
        for case, value in zip(cases, values):
            case[option] = value
    return cases, None


def judge(args, cases):
    """Read and guard every case, then measure each; return the values, or None after saying why."""
    guards, inputs, failures, said = {}, {}, {}, set()

    def attempt(case, step):
        try:
            return step()
        except Refused as error:
            failures.setdefault(case["number"], str(error))
        except (OSError, ValueError) as error:
            # A trace that is its own guard is read twice, and refused once
            if str(error) not in said:
                say(f"error: {error}")
                said.add(str(error))
            failures.setdefault(case["number"], str(error))
        return None

    # Read every input before judging the circuit
    for case in cases:
        if "guard" in case:
            guards[case["number"]] = attempt(case, lambda: load(case["guard"], OUTPUTS, "guard"))
        inputs[case["number"]] = attempt(case, lambda: args.read(args, case))

    # Guard every case that could be read
    for case in cases:
        if case["number"] not in failures and "guard" in case:
            attempt(case, lambda: check_guard(guards[case["number"]], case["code"], case["guard"]))

    # Measure the cases that passed
    values = {}
    for case in cases:
        if case["number"] not in failures:
            values[case["number"]] = attempt(case, lambda: args.measure(args, case, inputs[case["number"]]))

    if failures:
        failed = [case for case in cases if case["number"] in failures]
        say(f"no figure, {len(failed)} of {len(cases)} cases failed: "
            + "; ".join(f"{case['file']}: {failures[case['number']]}" for case in failed))
        return None
    return [values[case["number"]] for case in cases]


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--code", type=trim_code, nargs="+", required=True,
                        help="trim code each trace ran at, or one code for all")
    common.add_argument("--guard", nargs="+",
                        help="for each trace, the trace with iout0 to iout3 in A that its guard reads "
                             "(needed by every command but function)")

    top = argparse.ArgumentParser(prog="python3 -m scora.post", description="Figures of a SCORA bench run.")
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, read, measure_case, report, summary, several=True, guarded=True):
        sub = commands.add_parser(name, parents=[common], help=summary)
        sub.set_defaults(read=read, measure=measure_case, report=report, guarded=guarded)
        if several:
            sub.add_argument("files", nargs="+", metavar="file", help="trace of each case")
        else:
            sub.add_argument("files", nargs=1, metavar="file", help="trace")
        return sub

    # The function figure is itself each output's deviation from 10 uA, so a dead circuit
    # reads 100 % and fails its row with a figure, which the fault check can count.
    command("function", read_function, measure_function, report_function,
            "largest error of the four outputs from 10 uA over the traces", guarded=False)

    sub = command("settle", read_settle, measure_settle, report_settle,
                  "worst 1%% settling time of the outputs over the traces")
    sub.add_argument("--start", type=finite, nargs="+", required=True,
                     help="time each trace's settling is measured from, in s, or one time for all")

    sub = command("overshoot", read_settle, measure_overshoot, report_overshoot,
                  "largest overshoot of the outputs above their final current over the traces")
    sub.add_argument("--start", type=finite, nargs="+", required=True,
                     help="time each trace's overshoot is measured from, in s, or one time for all")

    command("drift", read_drift, measure_drift, report_drift, "worst box-method drift over temperature sweeps")

    command("loop", read_loop, measure_loop, report_loop, "smallest phase margin over loop-gain sweeps")

    sub = command("noise", read_noise, measure_noise, report_noise, "largest output noise density at one frequency")
    sub.add_argument("--at", type=positive, required=True, help="frequency in Hz")
    sub.add_argument("--shares", nargs="+", help="for each trace, 'print all' file of a one-point noise run to log")

    sub = command("mean", read_mean, measure_mean, report_mean,
                  "largest mean of a column over the end of transients, or its value at operating points")
    sub.add_argument("--column", required=True)
    sub.add_argument("--scale", type=finite, required=True, help="factor applied to the mean")
    sub.add_argument("--name", type=figure_name, required=True, help="figure name")
    sub.add_argument("--window", type=positive, default=1e-6, help="window in s (default %(default)g)")

    sub = command("psrr", read_psrr, measure_psrr, report_psrr, "supply rejection at one frequency", several=False)
    sub.add_argument("--at", type=positive, required=True, help="frequency in Hz")

    sub = commands.add_parser("enable", help="off and on times of a toggled output, the others' move, and the "
                                             "leakage and supply current with every output disabled")
    sub.set_defaults(run=measure_enable)
    sub.add_argument("toggle", help="transient with iout0 to iout3 in A, one output's EN falling and rising")
    sub.add_argument("disabled", help="transient with iout0 to iout3 and idd in A, every EN falling")
    sub.add_argument("--output", type=output_index, required=True, help="index of the toggled output")
    sub.add_argument("--fall", type=finite, required=True, help="time EN falls in the toggle trace, in s")
    sub.add_argument("--rise", type=finite, required=True, help="time EN rises in the toggle trace, in s")
    sub.add_argument("--disabled-at", type=finite, required=True, help="time every EN falls in the other trace, in s")
    sub.add_argument("--code", type=trim_code, required=True, help="trim code of both traces")
    sub.add_argument("--guard", required=True, help="trace with iout0 to iout3 in A that the guard reads")
    sub.add_argument("--window", type=positive, default=1e-6, help="averaging window in s (default %(default)g)")
    return top


def run_alone(args):
    """A command that reads its traces by role rather than as cases."""
    try:
        figures = args.run(args)
    except Refused as error:
        say(f"no figure, {error}")
        return 1
    except (OSError, ValueError) as error:
        say(f"error: {error}, no figure")
        return 1
    for name, value in figures:
        figure(name, value)
    return 0


def main(argv=None):
    top = parser()
    args = top.parse_args(argv)
    if hasattr(args, "run"):
        return run_alone(args)
    cases, problem = cases_of(args)
    if problem:
        top.error(problem)

    values = judge(args, cases)
    if values is None:
        return 1
    try:
        figures = args.report(args, values)
    except ValueError as error:
        say(f"error: {error}, no figure")
        return 1
    for name, value in figures:
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
