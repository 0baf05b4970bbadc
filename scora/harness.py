"""SCORA command-bench harness."""

import dataclasses
import os
import pathlib
import re
import subprocess

from scora import measure

OUTPUTS = ["iout0", "iout1", "iout2", "iout3"]
TOP_INSTANCE = "xdut vdd 0 pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 o0 o1 o2 o3 scora"

# An operating point that does not converge falls back on a 400 us transient, long enough for the
# filter's timer to run out, so it lands where the part ends up after release.
OPTRAN = "optran 1 1 1 100n 400u 0"

SIMULATION_TIMEOUT_S = 900

# ngspice often exits 0 after an error inside .control, so its log is read as well
LOG_PROBLEM = re.compile(r"error|timestep too small|aborted|interrupted", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Setup:
    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path
    top: pathlib.Path


def bench_setup():
    """Run folder, header and cells that signoff hands to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set, so this bench must run under signoff")
    setup = Setup(folder=pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve(),
                  header=pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                  netlist=pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                  top=pathlib.Path.cwd() / "spice" / "scora.spice")
    if not setup.folder.is_dir():
        raise ValueError(f"run folder {setup.folder} does not exist")
    for path in (setup.header, setup.netlist, setup.top):
        if not path.is_file():
            raise ValueError(f"{path} does not exist")
    return setup


def deck_start(title, setup, top=True):
    lines = [title, f".include {setup.header}", f".include {setup.netlist}"]
    if top:
        lines.append(f".include {setup.top}")
    return lines


def log_problems(text):
    return [line.strip() for line in text.splitlines() if LOG_PROBLEM.search(line)]


def simulate(setup, name, deck, outputs):
    """Run one deck with ngspice in the run folder and check that it wrote its outputs."""
    folder = setup.folder
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)

    # Run ngspice on one thread
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=environment, timeout=SIMULATION_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}.sp ran longer than {SIMULATION_TIMEOUT_S} s") from None

    # Check the exit code, the log and the outputs
    problems = log_problems(log.read_text(errors="replace"))
    if result.returncode or problems:
        detail = "; ".join(problems[:3]) or "no message"
        raise SimulationError(f"{name}.sp failed (exit {result.returncode}): {detail}, see {log.name}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SimulationError(f"{name}.sp wrote no {', '.join(missing)}, see {log.name}")


def code_bits(code):
    measure.ratio(code)
    return {bit: (code >> bit) & 1 for bit in range(4)}


def trim_pins(code):
    """Trim pins driven to the code through 1 kOhm."""
    lines = []
    for bit, level in sorted(code_bits(code).items(), reverse=True):
        lines += [f"vt{bit} t{bit}src 0 {{vdd*{level}}}", f"rt{bit} t{bit}src trim{bit} 1k"]
    return lines


def enable_pins():
    """Output enables high through 1 kOhm."""
    return [f"ren{index} vdd en{index} 1k" for index in range(4)]


def pins_and_outputs(code):
    """Trim pins at the code, enables high, outputs held at 0.6 V, the top cell, and the start of the control block."""
    return trim_pins(code) + enable_pins() + ["",
                                              "* outputs held at 0.6 V",
                                              *[f"vo{index} o{index} 0 0.6" for index in range(4)],
                                              TOP_INSTANCE,
                                              "",
                                              ".control",
                                              "set wr_singlescale",
                                              "set wr_vecnames",
                                              OPTRAN,
                                              "save " + " ".join(f"i(vo{index})" for index in range(4))]
