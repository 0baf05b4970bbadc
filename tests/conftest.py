"""Shared fixtures."""

import importlib.util
import os
import pathlib
import re
import sys


CASES = pathlib.Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*")


def split_figures(lines, prefix):
    """Figures printed as 'name = number'; every other line must be a progress line with the prefix."""
    figures = {}
    for line in lines:
        match = FIGURE.fullmatch(line)
        if match:
            figures[match[1]] = float(match[2])
        else:
            assert line.startswith(prefix) and "=" not in line, line
    return figures


def load_case(name):
    """Module of a stand-in under tests/cases, for its known answers."""
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stand_in(base, patch, script, header="* stand-in\n", flags="", prefixes=("SIGNOFF_",)):
    """Run folder with a header and cells, and the stand-in script on PATH as ngspice."""
    folder = base / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text("* cells\n")
    tools = base / "bin"
    tools.mkdir()
    shim = tools / "ngspice"
    shim.write_text(f"#!/bin/sh\nexec {sys.executable} {flags}{CASES / script} \"$@\"\n")
    shim.chmod(0o755)
    for name in [name for name in os.environ if name.startswith(tuple(prefixes))]:
        patch.delenv(name)
    patch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    patch.setenv("SIGNOFF_DIR", str(folder))
    patch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    patch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    patch.chdir(pathlib.Path(__file__).resolve().parent.parent)
    return folder
