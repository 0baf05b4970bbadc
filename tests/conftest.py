"""Shared fixtures."""

import os
import pathlib
import re
import sys

import pytest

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


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """Run folder and a stand-in ngspice on PATH."""
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* stand-in\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    shim = tools / "ngspice"
    shim.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    shim.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.chdir(pathlib.Path(__file__).resolve().parent.parent)
    return monkeypatch
