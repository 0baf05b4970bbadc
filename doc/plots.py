"""SCORA datasheet plots."""

import argparse
import pathlib
import subprocess
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

# The script is run by path, so the project's own modules are put on the path by hand.
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scora import measure  # noqa: E402
from scora.trim_bench import STEP_REFERENCE_CODE, code_steps  # noqa: E402
from scora.wrdata import read_wrdata, require, scale_name  # noqa: E402

CORNERS = ["typical", "slow_cold", "fast_hot"]
LABELS = {
    "typical": "typical (tt, 1.2 V, 27 C)",
    "slow_cold": "slow_cold (ss, 1.08 V, -20 C)",
    "fast_hot": "fast_hot (ff, 1.32 V, 85 C)",
}
SUPPLIES = {"typical": "typical (tt, 1.2 V)", "slow_cold": "slow_cold (ss, 1.08 V)", "fast_hot": "fast_hot (ff, 1.32 V)"}
COLOURS = {"typical": "#333333", "slow_cold": "#2166ac", "fast_hot": "#d6604d"}
OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]
EXTRACTED = ["scora_core", "scora_opamp"]
SCHEMATIC = ["scora_startup", "scora_filter", "scora_trim", "scora_mirror", "scora_enable"]

# supply ramps of the ramp bench: file, ramp start and length in s, title
RAMPS = [
    ("ramp_fast.dat", 1e-6, 1e-6, "1 us ramp"),
    ("ramp_slow.dat", 1e-6, 100e-6, "100 us ramp"),
    ("ramp_2ms.dat", 1e-6, 2e-3, "2 ms ramp"),
]
RELEASE_S = 2e-6

# The wake transient is flat long before the 20 us run ends, so the plot shows its start only.
WAKE_SHOWN_S = 8e-6
WINDOW_UA = (9.8, 10.2)
NOISE_HZ = 1e5
NOISE_LIMIT_PA = 5.0

# rejection sweep of the psrr bench and the stretch goal
REJECTION_SPAN_HZ = (1e3, 1e7)
REJECTION_HZ = 1e6
REJECTION_GOAL_DB = 30.0

# EN0 edges of the enable bench, and a span that starts after the wake from PD release at 2 us
ENABLE_FALL_S = 10e-6
ENABLE_RISE_S = 16e-6
ENABLE_SHOWN_S = (8e-6, 24e-6)

# bounds on every step between neighbouring trim codes
STEP_BOUNDS_PCT = (1.0, 3.0)
DPI = 150

plt.rcParams.update({
    "font.size": 7,
    "axes.titlesize": 7.5,
    "axes.labelsize": 7,
    "legend.fontsize": 6,
    "xtick.labelsize": 6.5,
    "ytick.labelsize": 6.5,
    "lines.linewidth": 1.0,
    "axes.grid": True,
    "grid.color": "0.88",
    "grid.linewidth": 0.5,
})


class PlotError(Exception):
    """A run folder that can't be plotted."""


def say(text):
    print(f"plots: {text}", flush=True)


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def stamp():
    """Short commit, with +changes when the tree differs from it."""
    head = git("rev-parse", "--short", "HEAD")

    # Leave out the plots themselves, which a second run would otherwise count as changes
    changes = git("status", "--porcelain", "--", ".", ":(exclude)doc/plot_*.png")
    return head + "+changes" if changes else head


class Runs:
    """Run folders of make plots, one for each bench and corner."""

    def __init__(self, root):
        self.root = pathlib.Path(root)
        self.checked = set()

    def folder(self, bench, corner):
        folder = self.root / f"{bench}-{corner}" / "spec" / bench / corner
        if not folder.is_dir():
            raise PlotError(f"{folder} is missing (run make plots)")
        if folder not in self.checked:
            check_netlists(folder)
            self.checked.add(folder)
        return folder

    def table(self, bench, corner, name, columns, scale, rows=2):
        path = self.folder(bench, corner) / name
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        table = read_wrdata(path)

        # An operating point's scale is whichever vector ngspice lists first, so it is not checked
        if scale is None:
            scale = scale_name(table)
        elif scale_name(table) != scale:
            raise PlotError(f"{path}: scale is {scale_name(table)!r}, expected {scale!r}")
        require(table, columns, path)
        for column in [scale, *columns]:
            measure.vector(table[column], f"{path}: {column}", rows)
        if scale in ("time", "temp-sweep") and numpy.any(numpy.diff(table[scale]) <= 0):
            raise PlotError(f"{path}: {scale} is not strictly increasing")
        if scale == "frequency":
            measure.sweep(table[scale])
        say(f"read {path}, {len(table[scale])} rows")
        return table


def check_netlists(folder):
    """Refuse a run whose netlist is not the one that the footnote names."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path} is missing, so the netlist of the run is unknown")
    headers = {line.strip() for line in path.read_text().splitlines() if line.startswith("* scora_")}
    for cell in EXTRACTED:
        if f"* {cell}, extracted by Magic" not in headers:
            raise PlotError(f"{path}: {cell} is not extracted (run make layout, then make plots)")
    for cell in SCHEMATIC:
        if f"* {cell}" not in headers:
            raise PlotError(f"{path}: {cell} is not from its schematic")


def check_working(table, code, path):
    """Refuse a trace that does not end at the working point of its code."""
    if scale_name(table) == "time":
        samples = {name: measure.last_samples(table["time"], table[name]) * 1e6 for name in OUTPUTS}
    else:
        samples = {name: table[name] * 1e6 for name in OUTPUTS}
    failures = measure.guard_failures(samples, code)
    if failures:
        raise PlotError(f"{path}: " + "; ".join(failures))


def check_points(runs, bench, corner, codes, stem="point"):
    for code in codes:
        name = f"{stem}_{code}.dat"
        table = runs.table(bench, corner, name, OUTPUTS, None, rows=1)
        check_working(table, code, runs.folder(bench, corner) / name)


# loaders, which read and check every file before anything is drawn

def load_drift(runs):
    data = {}
    for corner in CORNERS:
        for code in (0, 8, 15):
            name = f"drift_{code}.dat"
            table = runs.table("drift", corner, name, OUTPUTS, "temp-sweep", rows=3)
            check_working(table, code, runs.folder("drift", corner) / name)
            data[corner, code] = table
    return data


def load_transfer(runs):
    data = {}
    for corner in CORNERS:
        path = runs.folder("transfer", corner) / "transfer.dat"
        table = runs.table("transfer", corner, "transfer.dat", OUTPUTS, "code", rows=16)
        if not numpy.array_equal(table["code"], numpy.arange(16)):
            raise PlotError(f"{path}: codes are not 0 to 15 in order")
        for code in range(16):
            row = {name: table[name][code:code + 1] for name in OUTPUTS}
            check_working(row, code, path)
        data[corner] = table
    return data


def load_trim_steps(runs):
    data = {}
    for corner, table in load_transfer(runs).items():
        currents = {code: {name: table[name][code] * 1e6 for name in OUTPUTS} for code in range(16)}
        data[corner] = code_steps(currents)
    return data


def load_noise(runs):
    data = {}
    for corner in CORNERS:
        check_points(runs, "noise", corner, (8, 15))
        for code in (8, 15):
            table = runs.table("noise", corner, f"noise_{code}.dat", ["onoise"], "frequency")
            if numpy.any(table["onoise"] <= 0):
                raise PlotError(f"noise_{code}.dat at {corner}: the density is not positive")
            data[corner, code] = table
    return data


def load_wake(runs):
    data = {}
    for corner in CORNERS:
        table = runs.table("wake", corner, "release.dat", OUTPUTS, "time")
        if table["time"][-1] < WAKE_SHOWN_S:
            raise PlotError(f"release.dat at {corner} ends at {table['time'][-1]:.3g} s, before the plotted span")
        check_working(table, 8, runs.folder("wake", corner) / "release.dat")
        data[corner] = table
    return data


def load_rejection(runs):
    data = {}
    for corner in CORNERS:
        point = runs.table("psrr", corner, "point.dat", OUTPUTS, None, rows=1)
        check_working(point, 8, runs.folder("psrr", corner) / "point.dat")
        table = runs.table("psrr", corner, "psrr.dat", ["psrr_db"], "frequency")
        low, high = REJECTION_SPAN_HZ
        if table["frequency"][0] > low * (1 + 1e-9) or table["frequency"][-1] < high * (1 - 1e-9):
            raise PlotError(f"psrr.dat at {corner} spans {table['frequency'][0]:.3g} to "
                            f"{table['frequency'][-1]:.3g} Hz, short of the plotted span")
        data[corner] = (table, measure.db_at(table["frequency"], table["psrr_db"], REJECTION_HZ))
    return data


def load_enable(runs):
    data = {}
    for corner in CORNERS:
        table = runs.table("enable", corner, "toggle.dat", OUTPUTS, "time")
        if table["time"][-1] < ENABLE_SHOWN_S[1] * (1 - 1e-9):
            raise PlotError(f"toggle.dat at {corner} ends at {table['time'][-1]:.3g} s, before the plotted span")
        check_working(table, 8, runs.folder("enable", corner) / "toggle.dat")
        data[corner] = table
    return data


def load_ramp(runs):
    data = {}
    for corner in CORNERS:
        for name, _, _, _ in RAMPS:
            table = runs.table("ramp", corner, name, OUTPUTS, "time")
            check_working(table, 8, runs.folder("ramp", corner) / name)
            data[corner, name] = table
    return data


def load_loop(runs):
    data = {}
    for corner in CORNERS:
        check_points(runs, "loop", corner, (0, 15), stem="loop_point")
        for code in (0, 15):
            name = f"loop_{code}.dat"
            table = runs.table("loop", corner, name, ["loop_re", "loop_im"], "frequency")
            try:
                margin = measure.phase_margin(table["frequency"], table["loop_re"], table["loop_im"])
            except ValueError as error:
                raise PlotError(f"{runs.folder('loop', corner) / name}: {error}") from None
            data[corner, code] = (table, margin)
    return data


# drawing

def footnote(figure, commit):
    text = (f"Made by doc/plots.py from commit {commit}.\n"
            f"The core and the op-amp are simulated from their extracted layouts, the other blocks from their schematics.")
    figure.text(0.01, 0.01, text, fontsize=5.5, color="0.4", ha="left", va="bottom", linespacing=1.3)


def save(figure, path, commit, top=1.0):
    footnote(figure, commit)
    bottom = 0.24 / figure.get_figheight()
    figure.tight_layout(rect=(0, bottom, 1, top))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    say(f"wrote {path}, {path.stat().st_size / 1024:.0f} kB")


def plot_outputs(axes, x, table, colour, label, style="-"):
    for index, name in enumerate(OUTPUTS):
        axes.plot(x, table[name] * 1e6, style, color=colour, label=label if index == 0 else None)


def draw_drift(data, path, commit):
    figure, panels = plt.subplots(1, 3, figsize=(7.0, 2.6), sharex=True)
    for axes, code in zip(panels, (0, 8, 15)):
        for corner in CORNERS:
            table = data[corner, code]
            plot_outputs(axes, table["temp-sweep"], table, COLOURS[corner], SUPPLIES[corner])
        axes.set_title(f"code {code:04b}b")
        axes.set_xlabel("temperature (C)")
        axes.set_xlim(-20, 85)
    panels[0].set_ylabel("IOUT0 to IOUT3 (uA)")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=3, frameon=False)
    save(figure, path, commit, top=0.9)


def draw_transfer(data, path, commit):
    figure, axes = plt.subplots(figsize=(4.6, 3.2))
    axes.axhspan(*WINDOW_UA, color="#f2d59b", label="9.8 to 10.2 uA", zorder=0)
    codes = numpy.arange(16)
    axes.plot(codes, [measure.nominal_ua(code) for code in codes], "--", color="0.6", label="10 uA (0.85 + 0.02 code)")
    for corner in CORNERS:
        table = data[corner]
        for index, name in enumerate(OUTPUTS):
            axes.plot(table["code"], table[name] * 1e6, "o-", color=COLOURS[corner], markersize=2.5,
                      label=SUPPLIES[corner] if index == 0 else None)
    axes.set_xticks(codes)
    axes.set_xlim(-0.5, 15.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("IOUT0 to IOUT3 at 27 C (uA)")
    axes.set_title("Trim transfer at 27 C")
    axes.legend(loc="upper left", frameon=False)
    save(figure, path, commit)


def draw_trim_steps(data, path, commit):
    figure, axes = plt.subplots(figsize=(4.6, 3.2))
    low, high = STEP_BOUNDS_PCT
    axes.axhspan(low, high, color="#f2d59b", label=f"{low:g} to {high:g} %", zorder=0)
    axes.axhline(2.0, color="0.6", linestyle="--", label="2 % nominal")
    firsts = numpy.arange(15)
    for corner in CORNERS:
        for index, name in enumerate(OUTPUTS):
            axes.plot(firsts + 0.5, data[corner][name], "o-", color=COLOURS[corner], markersize=2.5,
                      label=SUPPLIES[corner] if index == 0 else None)

    # Widen the axis past 0 to 4 % only when a step lies outside it
    steps = numpy.concatenate([data[corner][name] for corner in CORNERS for name in OUTPUTS])
    axes.set_ylim(min(0, steps.min() - 0.5), max(4, steps.max() + 0.5))
    axes.set_xticks(numpy.arange(16))
    axes.set_xlim(-0.5, 15.5)
    axes.set_xlabel("trim code (each step is drawn between its two codes)")
    axes.set_ylabel(f"step in % of the current at code {STEP_REFERENCE_CODE:04b}b")
    axes.set_title("Trim steps of IOUT0 to IOUT3 at 27 C")
    axes.legend(loc="lower left", ncol=2, frameon=False)
    save(figure, path, commit)


def draw_noise(data, path, commit):
    figure, axes = plt.subplots(figsize=(6.4, 2.8))
    for corner in CORNERS:
        for code, style in ((8, "-"), (15, "--")):
            table = data[corner, code]
            axes.loglog(table["frequency"], table["onoise"] * 1e12, style, color=COLOURS[corner],
                        label=f"{LABELS[corner]}, code {code:04b}b")

    # Mark the specified point
    axes.axvline(NOISE_HZ, color="0.5", linewidth=0.6)
    axes.axhline(NOISE_LIMIT_PA, color="0.5", linewidth=0.6, linestyle=":")
    axes.annotate("5 pA/rtHz at 100 kHz", (NOISE_HZ, NOISE_LIMIT_PA), xytext=(4, 4), textcoords="offset points",
                  fontsize=6, color="0.35")
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("IOUT0 noise (pA/rtHz)")
    axes.set_title("Output current noise")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
    save(figure, path, commit)


def draw_wake(data, path, commit):
    figure, axes = plt.subplots(figsize=(4.6, 3.0))
    axes.axvline(RELEASE_S * 1e6, color="0.6", linestyle=":", label="PD released")
    for corner in CORNERS:
        table = data[corner]
        plot_outputs(axes, table["time"] * 1e6, table, COLOURS[corner], LABELS[corner])
    axes.set_xlim(0, WAKE_SHOWN_S * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("IOUT0 to IOUT3 (uA)")
    axes.set_title("Wake from power-down, code 1000b")
    axes.legend(loc="best", frameon=False)
    save(figure, path, commit)


def draw_rejection(data, path, commit):
    figure, axes = plt.subplots(figsize=(4.6, 3.0))
    for corner in CORNERS:
        table, level = data[corner]
        axes.semilogx(table["frequency"], table["psrr_db"], color=COLOURS[corner],
                      label=f"{LABELS[corner]}, {level:.1f} dB at 1 MHz")

    # Mark the stretch goal
    axes.axvline(REJECTION_HZ, color="0.5", linewidth=0.6)
    axes.axhline(REJECTION_GOAL_DB, color="0.5", linewidth=0.6, linestyle=":")
    axes.annotate(f"{REJECTION_GOAL_DB:g} dB at 1 MHz (stretch)", (REJECTION_HZ, REJECTION_GOAL_DB), xytext=(-4, 4),
                  textcoords="offset points", ha="right", fontsize=6, color="0.35")
    axes.set_xlim(*REJECTION_SPAN_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.set_title("Supply rejection of IOUT0, code 1000b")
    axes.legend(loc="lower left", frameon=False)
    save(figure, path, commit)


def draw_enable(data, path, commit):
    figure, panels = plt.subplots(1, 2, figsize=(7.0, 2.8), sharex=True)
    titles = ("IOUT0 with EN0 toggled, code 1000b", "IOUT1 with EN1 held high, code 1000b")
    for axes, name, title in zip(panels, ("iout0", "iout1"), titles):
        axes.axvspan(ENABLE_FALL_S * 1e6, ENABLE_RISE_S * 1e6, color="0.9", zorder=0, label="EN0 low")

        # Draw the shown span alone, so that the power-down at the start of the run sets no axis limit
        for corner in CORNERS:
            table = data[corner]
            shown = table["time"] >= ENABLE_SHOWN_S[0]
            axes.plot(table["time"][shown] * 1e6, table[name][shown] * 1e6, color=COLOURS[corner], label=LABELS[corner])
        axes.set_xlim(ENABLE_SHOWN_S[0] * 1e6, ENABLE_SHOWN_S[1] * 1e6)
        axes.set_xlabel("time (us)")
        axes.set_ylabel(f"{name.upper()} (uA)")
        axes.set_title(title)
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="upper center", ncol=4, frameon=False)
    save(figure, path, commit, top=0.9)


def mark_ramp(axes, start, length, scale):
    axes.axvspan(start * scale, (start + length) * scale, color="0.9", zorder=0, label="VDD ramp")


def draw_ramps(data, path, commit):
    figure, panels = plt.subplots(1, 3, figsize=(7.0, 2.6), sharey=True)
    for axes, (name, start, length, title) in zip(panels, RAMPS):
        table = data["slow_cold", name]
        scale, unit = (1e3, "ms") if length >= 1e-3 else (1e6, "us")
        mark_ramp(axes, start, length, scale)
        plot_outputs(axes, table["time"] * scale, table, COLOURS["slow_cold"], "IOUT0 to IOUT3")
        axes.set_xlim(0, table["time"][-1] * scale)
        axes.set_xlabel(f"time ({unit})")
        axes.set_title(title)
    panels[0].set_ylabel("IOUT0 to IOUT3 (uA)")
    panels[0].legend(loc="lower right", facecolor="white", framealpha=1, edgecolor="none")
    figure.suptitle(f"Start-up from a supply ramp at {LABELS['slow_cold']}, code 1000b", fontsize=7.5)
    save(figure, path, commit)


def draw_ramp_corners(data, path, commit):
    name, start, length, title = RAMPS[1]
    figure, axes = plt.subplots(figsize=(4.6, 3.0))
    mark_ramp(axes, start, length, 1e6)
    for corner in CORNERS:
        table = data[corner, name]
        plot_outputs(axes, table["time"] * 1e6, table, COLOURS[corner], LABELS[corner])
    axes.set_xlim(0, table["time"][-1] * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("IOUT0 to IOUT3 (uA)")
    axes.set_title(f"Start-up from a {title}, code 1000b")
    axes.legend(loc="lower right", facecolor="white", framealpha=1, edgecolor="none")
    save(figure, path, commit)


def draw_loop(data, path, commit):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(4.6, 4.2), sharex=True)
    for corner in CORNERS:
        for code, style in ((0, "-"), (15, "--")):
            table, margin = data[corner, code]
            loop = table["loop_re"] + 1j * table["loop_im"]
            label = f"{LABELS[corner]}, code {code:04b}b, PM {margin:.1f} deg"
            gain.semilogx(table["frequency"], 20 * numpy.log10(numpy.abs(loop)), style, color=COLOURS[corner], label=label)
            phase.semilogx(table["frequency"], numpy.degrees(numpy.unwrap(numpy.angle(loop))), style, color=COLOURS[corner])
    gain.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-180, color="0.5", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Loop gain at GATE")
    handles, labels = gain.get_legend_handles_labels()
    phase.legend(handles, labels, loc="lower left", frameon=False)
    save(figure, path, commit)


PLOTS = [
    ("plot_drift.png", load_drift, draw_drift),
    ("plot_transfer.png", load_transfer, draw_transfer),
    ("plot_noise.png", load_noise, draw_noise),
    ("plot_wake.png", load_wake, draw_wake),
    ("plot_ramp_slow_cold.png", load_ramp, draw_ramps),
    ("plot_ramp_100us.png", load_ramp, draw_ramp_corners),
    ("plot_loop.png", load_loop, draw_loop),
    ("plot_rejection.png", load_rejection, draw_rejection),
    ("plot_enable.png", load_enable, draw_enable),
    ("plot_trim_steps.png", load_trim_steps, draw_trim_steps),
]


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the run folders of make plots.")
    parser.add_argument("--runs", default="build/plots", help="folder of the run folders")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args()

    try:
        commit = stamp()
        say(f"commit {commit}")

        # Read every file first, so that a bad one leaves no plot half made
        runs = Runs(args.runs)
        loaded = {}
        data = []
        for name, load, draw in PLOTS:
            if load not in loaded:
                loaded[load] = load(runs)
            data.append((name, loaded[load], draw))

        # Draw the plots
        out = pathlib.Path(args.out)
        for name, values, draw in data:
            draw(values, out / name, commit)
    except (PlotError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr, flush=True)
        return 1
    say(f"{len(PLOTS)} plots written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
