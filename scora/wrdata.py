"""Reading ngspice wrdata files."""

import math
import pathlib
import re

import numpy

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def parse_number(text, where):
    if NUMBER.fullmatch(text):
        value = float(text)
        if math.isfinite(value):
            return value
    if text.lower().lstrip("+-") in ("nan", "inf", "infinity"):
        raise ValueError(f"{where}: non-finite value {text!r}")
    raise ValueError(f"{where}: not a number: {text!r}")


def column_names(fields, where):
    names = []
    for field in fields:
        name = field.lower()
        if name not in names:
            names.append(name)
        elif name + ".imag" not in names:
            names.append(name + ".imag")
        else:
            raise ValueError(f"{where}: column {name!r} appears more than twice")
    return names


def read_wrdata(path):
    """Return the columns of a wrdata file by lower-case name, scale column first.

    A complex vector is written as two columns of the same name, which become
    `name` (real part) and `name.imag`.
    """
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()

    # Drop trailing blank lines
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # Read the header
    header = lines[0].split()
    if not header:
        raise ValueError(f"{path}:1: blank header line")
    if all(NUMBER.fullmatch(field) for field in header):
        raise ValueError(f"{path}:1: no column names (the bench must set wr_vecnames)")
    names = column_names(header, f"{path}:1")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data rows")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{where}: {len(fields)} fields, header has {len(names)}")
        rows.append([parse_number(field, where) for field in fields])

    data = numpy.array(rows, dtype=float)
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def scale_name(table):
    """Name of the scale column (the first one written)."""
    return next(iter(table))


def require(table, names, path):
    """Raise when any of the named columns is missing."""
    missing = [name for name in names if name not in table]
    if missing:
        found = ", ".join(table)
        raise ValueError(f"{path}: missing column {', '.join(missing)} (found {found})")
    return [table[name] for name in names]
