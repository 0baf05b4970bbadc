"""Shared fixtures."""

import importlib.util
import os
import pathlib
import re
import sys


CASES = pathlib.Path(__file__).resolve().parent / "cases"

MODEL_HEADER = """* typical
.lib /pdk/ngspice/models/cornerMOSlv.lib mos_tt
.lib /pdk/ngspice/models/cornerMOShv.lib mos_tt
.lib /pdk/ngspice/models/cornerRES.lib res_typ
.lib /pdk/ngspice/models/cornerCAP.lib cap_typ
.lib /pdk/ngspice/models/cornerHBT.lib hbt_typ
.lib /pdk/ngspice/models/cornerDIO.lib dio_tt
.include /pdk/ngspice/models/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
"""

# A low supply, so that a supply typed in as 1.2 shows
MODEL_HEADER_SLOW = (MODEL_HEADER.replace("* typical", "* slow_cold").replace("mos_tt", "mos_ss")
                     .replace("res_typ", "res_wcs").replace("cap_typ", "cap_wcs").replace("hbt_typ", "hbt_wcs")
                     .replace(".temp 27", ".temp -20").replace("vdd=1.2", "vdd=1.08"))
MODEL_CORNERS = {"typical": (MODEL_HEADER, 1.2, 27.0), "slow_cold": (MODEL_HEADER_SLOW, 1.08, -20.0)}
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


def model_corner(base, patch, corner):
    """Run folder with a corner header and signoff's variables, and the model stand-in on PATH as ngspice."""
    header, vdd, temp = MODEL_CORNERS[corner]

    # Start the stand-in without site packages, which it does not use, because a bench run starts it often
    folder = stand_in(base, patch, "fake_ngspice.py", header=header, flags="-S ",
                      prefixes=("FAKE_NGSPICE_", "SIGNOFF_"))
    patch.setenv("SIGNOFF_CORNER", corner)
    patch.setenv("SIGNOFF_VDD", f"{vdd:g}")
    patch.setenv("SIGNOFF_TEMP", f"{temp:g}")
    patch.setenv("FAKE_NGSPICE_LOG", str(base / "decks.log"))
    return folder
