"""SCORA start-up records over mismatch."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

BENCH = "ramp_2ms"
FIGURE = "settle_us"
CURRENTS = ["iout0_ua", "iout1_ua", "iout2_ua", "iout3_ua"]
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
SEED_LINE = re.compile(r"^\.option\b.*\bseed=(\d+)\b", re.MULTILINE | re.IGNORECASE)


def say(text):
    print(f"records: {text}", flush=True)


def limits(config):
    """Largest settle time of each corner, from the record configuration's rows on the bench."""
    path = pathlib.Path(config)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{config}: not a readable configuration ({error})") from None
    found = {}
    for row in rows:
        if row.get("figure") != f"{BENCH}.{FIGURE}":
            continue
        if not isinstance(row.get("max"), (int, float)) or not row.get("corners"):
            raise ValueError(f"{config}: row {row.get('name')!r} needs a max and its corners")
        for corner in row["corners"]:
            if corner in found:
                raise ValueError(f"{config}: corner {corner} has two rows on {BENCH}.{FIGURE}")
            found[corner] = float(row["max"])
    return found


def figures_of(folder):
    """Settle time in us and final currents in uA printed by the sample's post script, or why there are none."""
    post = folder / "post.log"
    if not folder.is_dir():
        return None, "no run folder"
    if not post.is_file():
        return None, "no post.log, the simulation failed or did not finish" + ngspice_error(folder)
    lines = post.read_text(errors="replace").splitlines()
    printed = {}
    for match in filter(None, map(FIGURE_LINE.fullmatch, lines)):
        printed.setdefault(match[1], []).append(match[2])
    if FIGURE not in printed:
        said = [line.removeprefix("post: ") for line in lines if "no figure" in line or "error" in line]
        return None, f"no {FIGURE}" + (f" ({said[-1]})" if said else "")

    # Read the settle time and the four currents, each exactly once
    values = {}
    for name in [FIGURE] + CURRENTS:
        texts = printed.get(name, [])
        if len(texts) != 1:
            return None, f"{name} printed {len(texts)} times"
        try:
            value = float(texts[0])
        except ValueError:
            return None, f"garbled {name} {texts[0]!r}"
        if not math.isfinite(value) or value < 0:
            return None, f"impossible {name} {texts[0]!r}"
        values[name] = value
    return values, None


def ngspice_error(folder):
    log = folder / "run.log"
    if not log.is_file():
        return ""
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if "error" in line.lower() or "timestep too small" in line.lower()]
    return f" ({errors[0]})" if errors else ""


def seed_of(folder):
    try:
        match = SEED_LINE.search((folder / "run.sp").read_text(errors="replace"))
    except OSError:
        return None
    return int(match[1]) if match else None


def corner_records(corner, count, run, limit):
    """One record for each sample the run should hold, whether or not it gave a figure."""
    records = []
    for sample in range(1, count + 1):
        folder = pathlib.Path(run, "spec", BENCH, f"{corner}_sample_{sample}")
        values, reason = figures_of(folder)
        value = values[FIGURE] if values else None
        currents = [values[name] for name in CURRENTS] if values else None
        if reason is None and value > limit:
            reason = f"settles in {value:.4g} us, above {limit:g} us"
        records.append({"sample": sample, "seed": seed_of(folder), "settle_us": value, "currents_ua": currents,
                        "failure": reason})
    extra = sorted(path.name for path in pathlib.Path(run, "spec", BENCH).glob(f"{corner}_sample_*")
                   if not re.fullmatch(rf"{corner}_sample_([1-9]\d*)", path.name)
                   or int(path.name.rsplit("_", 1)[1]) > count)
    if extra:
        raise ValueError(f"{run}: {len(extra)} sample folders beyond the {count} expected ({extra[0]})")
    return records


def summary(corner, records, limit):
    figures = [record["settle_us"] for record in records if record["settle_us"] is not None]
    failed = [record for record in records if record["failure"]]
    line = f"{corner}: {len(records) - len(failed)} of {len(records)} samples settle within {limit:g} us"
    if figures:
        line += f", settling {min(figures):.4g} to {max(figures):.4g} us"
    if figures and max(figures) > 0:
        slowest = max(records, key=lambda record: -1 if record["settle_us"] is None else record["settle_us"])
        line += f" (slowest sample {slowest['sample']})"
    if failed:
        line += ", failed samples " + ", ".join(str(record["sample"]) for record in failed)
    return line


def table(corner, records):
    lines = ["| Sample | Seed | Settling (us) | Final currents (uA) | Result |", "|---|---|---|---|---|"]
    for record in records:
        seed = "unknown" if record["seed"] is None else str(record["seed"])
        value = "none" if record["settle_us"] is None else f"{record['settle_us']:.4f}"
        currents = "none" if record["currents_ua"] is None else \
            f"{min(record['currents_ua']):.4f} to {max(record['currents_ua']):.4f}"
        result = f"fail: {record['failure']}" if record["failure"] else "pass"
        lines.append(f"| {record['sample']} | {seed} | {value} | {currents} | {result} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the start-up record of the 2 ms supply ramp over mismatch.")
    parser.add_argument("config", help="record configuration holding the rows on the bench")
    parser.add_argument("--corner", nargs=3, action="append", required=True, metavar=("NAME", "SAMPLES", "RUN"),
                        help="corner, the number of samples it ran and its signoff sim run folder")
    parser.add_argument("--commit", required=True, help="commit the run was made on")
    parser.add_argument("--out", required=True, help="records file to write")
    args = parser.parse_args(argv)

    # Read every corner before writing
    try:
        bounds = limits(args.config)
        sections, failures = [], 0
        for corner, count, run in args.corner:
            if corner not in bounds:
                raise ValueError(f"{args.config}: no row on {BENCH}.{FIGURE} at {corner}")
            if not count.isdigit() or int(count) < 1:
                raise ValueError(f"{corner}: sample count must be a positive integer, got {count!r}")
            if not pathlib.Path(run).is_dir():
                raise ValueError(f"{run}: no run folder")
            records = corner_records(corner, int(count), run, bounds[corner])
            failures += sum(1 for record in records if record["failure"])
            line = summary(corner, records, bounds[corner])
            say(line)
            sections.append((corner, records, line))
    except ValueError as error:
        say(f"error: {error}")
        return 1

    # Write the records
    lines = [f"Generated by python3 -m scora.startup_records from the runs of make record-startup "
             f"on commit {args.commit}; do not edit.", ""]
    for corner, records, line in sections:
        lines += [f"## {corner}: settling after the 2 ms supply ramp, {len(records)} mismatch samples", "",
                  line + ".", ""] + table(corner, records) + [""]
    pathlib.Path(args.out).write_text("\n".join(lines))
    say(f"wrote {args.out}, {failures} failed samples")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
