"""Drawing helpers for the SCORA layout scripts."""

import os
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "pcells"

ACTIV, GATPOLY, CONT, METAL1, METAL2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0)
METAL4, METAL5, TOPMETAL1 = (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
PSD, NWELL = (14, 0), (31, 0)
PIN = 2

GRID = 0.005
TRACK = 0.3
VIA = 0.19
VIA_PITCH = 0.48
CONTACT = 0.16
TAP = 1.0
RING_GAP = 0.5


def snap(value):
    return round(value / GRID) * GRID


def pcell(kind, name, **params):
    """Draw one kit PCell in its own KLayout process and return it without its texts."""
    PCELLS.mkdir(parents=True, exist_ok=True)
    path = PCELLS / f"{name}.gds"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    arguments = [f"{key}={value}" for key, value in params.items()]
    subprocess.run([python, str(ROOT / "layout" / "pcell.py"), kind, name, str(path)] + arguments, check=True)
    cell = gdstk.read_gds(str(path)).cells[0]
    cell.remove(*cell.labels)
    return cell


def boxes(cell, layer):
    found = {tuple(map(tuple, polygon.bounding_box())) for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layer}
    return sorted(found)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, size=VIA):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_array(cell, layer, x0, y0, x1, y1):
    """Fill a box with cuts, at the array spacing that V1.b1 asks for in both directions."""
    columns = int((x1 - x0 - VIA) / VIA_PITCH + 1e-6) + 1
    rows = int((y1 - y0 - VIA) / VIA_PITCH + 1e-6) + 1
    if columns < 1 or rows < 1:
        sys.exit(f"layout: no via fits in {x1 - x0:.2f} x {y1 - y0:.2f} um")
    left = (x0 + x1) / 2 - (columns - 1) * VIA_PITCH / 2
    bottom = (y0 + y1) / 2 - (rows - 1) * VIA_PITCH / 2
    for column in range(columns):
        for row in range(rows):
            via(cell, layer, snap(left + column * VIA_PITCH), snap(bottom + row * VIA_PITCH))
    return columns * rows


def via12(cell, x, y):
    via(cell, VIA1, x, y)


def via23(cell, x, y):
    via(cell, VIA2, x, y)


def vertical(cell, layer, x, y0, y1):
    low, high = sorted((y0, y1))
    rect(cell, layer, x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)


def horizontal(cell, layer, y, x0, x1):
    low, high = sorted((x0, x1))
    rect(cell, layer, low - TRACK / 2, y - TRACK / 2, high + TRACK / 2, y + TRACK / 2)


def pin(cell, layer, name, x0, y0, x1, y1):
    rect(cell, (layer[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=PIN))


def write_block(library, output, width, height):
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    print(f"layout: wrote {output.relative_to(ROOT)}, {width:.2f} x {height:.2f} um, {width * height:.0f} um2",
          flush=True)


def substrate_ring(top, ptap_end, ptap_side, width, height):
    """Ring the block with substrate ties joined in Metal1."""
    top.add(gdstk.Reference(ptap_end, (0, 0)))
    top.add(gdstk.Reference(ptap_end, (0, height - TAP)))
    top.add(gdstk.Reference(ptap_side, (0, TAP + RING_GAP)))
    top.add(gdstk.Reference(ptap_side, (width - TAP, TAP + RING_GAP)))
    for x0, y0, x1, y1 in [(0, 0, width, TAP), (0, height - TAP, width, height),
                           (0, 0, TAP, height), (width - TAP, 0, width, height)]:
        rect(top, METAL1, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)
