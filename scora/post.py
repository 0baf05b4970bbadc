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


def check_guard(table, code):
    """Say whether every output is near the nominal current of the code."""
    if is_transient(table):
        samples = {name: measure.last_samples(table["time"], table[name]) for name in OUTPUTS}
    else:
        samples = {name: table[name][-1:] for name in OUTPUTS}
    currents = {name: values * 1e6 for name, values in samples.items()}
    low, high = measure.guard_limits(code)

    failed = [name for name in OUTPUTS if not measure.guard(currents[name], code)]
    for name in failed:
        say(f"{name} reads {currents[name].min():.4g} to {currents[name].max():.4g} uA, "
            f"outside {low:.2f} to {high:.2f} uA")
    if failed:
        say(f"guard failed at code {code}, no figure")
        return False
    everything = numpy.concatenate(list(currents.values()))
    say(f"guard passed, outputs {everything.min():.2f} to {everything.max():.2f} uA")
    return True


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


# Function

def read_function(args):
    return load(args.file, OUTPUTS)


def measure_function(args, table):
    if is_transient(table):
        currents = [measure.final_value(table["time"], table[name]) * 1e6 for name in OUTPUTS]
    else:
        currents = [table[name][-1] * 1e6 for name in OUTPUTS]
    figures = [("error_pct", measure.error_pct(currents))]
    figures += [(f"{name}_ua", current) for name, current in zip(OUTPUTS, currents)]
    return figures


# Settling

def read_settle(args):
    return load(args.file, ["time"] + OUTPUTS)


def measure_settle(args, table):
    times = {name: measure.settle_time(table["time"], table[name], args.start) for name in OUTPUTS}
    stuck = [name for name, value in times.items() if math.isinf(value)]
    if stuck:
        say(f"{', '.join(stuck)} still outside the 1% band at the end of the run, no figure")
        return []
    say("settling " + ", ".join(f"{name} {value * 1e6:.3g} us" for name, value in times.items()))
    return [("settle_us", max(times.values()) * 1e6)]


# Temperature drift

def read_drift(args):
    return [load(name, ["temp-sweep"] + OUTPUTS) for name in args.files]


def measure_drift(args, tables):
    drifts = []
    for name, table in zip(args.files, tables):
        values = [measure.box_drift_ppm(table["temp-sweep"], table[output]) for output in OUTPUTS]
        say(f"{name} drift " + ", ".join(f"{value:.4g}" for value in values) + " ppm/C")
        drifts.append(max(values))
    return [("ppm_per_c", max(drifts))] + [(f"drift_{n}_ppm_per_c", value) for n, value in enumerate(drifts)]


# Loop stability

def read_loop(args):
    return [load(name, ["frequency", "loop_re", "loop_im"]) for name in args.files]


def measure_loop(args, tables):
    margins = [measure.phase_margin(table["frequency"], table["loop_re"], table["loop_im"]) for table in tables]
    return [("pm_deg", min(margins))] + [(f"pm_{n}_deg", value) for n, value in enumerate(margins)]


# Output noise

def read_noise(args):
    for name in args.shares:
        report_shares(name)
    return [load(name, ["frequency", "onoise"]) for name in args.files]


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


def measure_noise(args, tables):
    densities = [measure.value_at(table["frequency"], table["onoise"], args.at) * 1e12 for table in tables]
    return [("pa_rthz", max(densities))] + [(f"pa_rthz_{n}", value) for n, value in enumerate(densities)]


# Window mean

def read_mean(args):
    return load(args.file, ["time", args.column.lower()])


def measure_mean(args, table):
    value = measure.final_value(table["time"], table[args.column.lower()], args.window)
    return [(args.name, value * args.scale)]


# Supply rejection

def read_psrr(args):
    return load(args.file, ["frequency", "psrr_db"])


def measure_psrr(args, table):
    return [(f"db_{frequency_label(args.at)}", measure.db_at(table["frequency"], table["psrr_db"], args.at))]


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--code", type=trim_code, required=True, help="trim code the bench ran at")
    common.add_argument("--guard", required=True, help="trace with iout0 to iout3 in A that the guard reads")

    top = argparse.ArgumentParser(prog="python3 -m scora.post", description="Figures of a SCORA bench run.")
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, read, compute, summary):
        sub = commands.add_parser(name, parents=[common], help=summary)
        sub.set_defaults(read=read, compute=compute)
        return sub

    sub = command("function", read_function, measure_function, "error of the four outputs from 10 uA")
    sub.add_argument("file")

    sub = command("settle", read_settle, measure_settle, "worst 1%% settling time of the outputs")
    sub.add_argument("file")
    sub.add_argument("--start", type=finite, required=True, help="time the settling is measured from, in s")

    sub = command("drift", read_drift, measure_drift, "worst box-method drift over temperature sweeps")
    sub.add_argument("files", nargs="+")

    sub = command("loop", read_loop, measure_loop, "smallest phase margin over loop-gain sweeps")
    sub.add_argument("files", nargs="+")

    sub = command("noise", read_noise, measure_noise, "largest output noise density at one frequency")
    sub.add_argument("files", nargs="+")
    sub.add_argument("--at", type=positive, required=True, help="frequency in Hz")
    sub.add_argument("--shares", action="append", default=[], help="'print all' file of a one-point noise run to log")

    sub = command("mean", read_mean, measure_mean, "mean of a column over the end of a transient")
    sub.add_argument("file")
    sub.add_argument("--column", required=True)
    sub.add_argument("--scale", type=finite, required=True, help="factor applied to the mean")
    sub.add_argument("--name", type=figure_name, required=True, help="figure name")
    sub.add_argument("--window", type=positive, default=1e-6, help="window in s (default %(default)g)")

    sub = command("psrr", read_psrr, measure_psrr, "supply rejection at one frequency")
    sub.add_argument("file")
    sub.add_argument("--at", type=positive, required=True, help="frequency in Hz")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        # Read every input before judging the circuit
        guard_table = load(args.guard, OUTPUTS, "guard")
        inputs = args.read(args)
        if not check_guard(guard_table, args.code):
            return 0
        figures = args.compute(args, inputs)
    except (OSError, ValueError) as error:
        say(f"error: {error}")
        return 1

    for name, value in figures:
        figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
