"""Stand-in for ngspice in the trim bench tests."""

import os
import pathlib
import re
import sys

import numpy

MODE = os.environ.get("FAKE_PART_MODE", "ok")
UNTRIMMED_UA = float(os.environ.get("FAKE_PART_UNTRIMMED_UA", "10"))
BASE = float(os.environ.get("FAKE_PART_BASE", "0.85"))
STEP = float(os.environ.get("FAKE_PART_STEP", "0.02"))
FAIL_CODE = int(os.environ.get("FAKE_PART_FAIL_CODE", "-1"))
SWAPPED_BITS = [int(bit) for bit in os.environ.get("FAKE_PART_SWAPPED_BITS", "").split()]
LOG = os.environ.get("FAKE_PART_LOG")

# Output, segment bit and the select bit that it follows, for one segment switch on the wrong line
MOVED_SEGMENT = [int(value) for value in os.environ.get("FAKE_PART_MOVED_SEGMENT", "").split()]

# Each output carries its own share, so that a swapped or repeated output shows
SHARES = [0.997, 0.999, 1.001, 1.003]
TAU_S = 0.3e-6
SLOW_TAU_S = 4e-6


def law_code(code):
    """Code that the part's ratio follows, with its trim bits swapped where asked."""
    if not SWAPPED_BITS:
        return code
    first, second = SWAPPED_BITS
    bits = [(code >> bit) & 1 for bit in range(4)]
    bits[first], bits[second] = bits[second], bits[first]
    return sum(level << bit for bit, level in enumerate(bits))


def segment_code(code, output):
    """Code that one output's segments add up to, with one segment on the wrong select line where asked."""
    code = law_code(code)
    if not MOVED_SEGMENT or MOVED_SEGMENT[0] != output:
        return code
    _, segment, select = MOVED_SEGMENT
    return code & ~(1 << segment) | ((code >> select) & 1) << segment


def part_ua(code, output):
    """Settled current of one output of the part at a code."""
    return UNTRIMMED_UA * (BASE + STEP * segment_code(code, output)) * SHARES[output]


def code_of(deck):
    levels = re.findall(r"^vt(\d) \S+ 0 \{vdd\*(\d)\}$", deck, re.MULTILINE)
    if len(levels) != 4:
        raise ValueError(f"deck drives {len(levels)} trim pins, 4 are needed")
    return sum(int(level) << int(bit) for bit, level in levels)


def release_of(deck):
    match = re.search(r"^vpd pdsrc 0 pwl\(0 \{vdd\} (\S+) \{vdd\} (\S+) 0\)$", deck, re.MULTILINE)
    if not match:
        raise ValueError("deck has no power-down release")
    return float(match[1])


def transient(code, release, step, stop):
    time = numpy.arange(0, stop + step / 2, step)
    tau = SLOW_TAU_S if MODE == "unsettled" else TAU_S
    rise = numpy.where(time < release, 0.0, 1 - numpy.exp(-(time - release) / tau))
    table = {"time": time}
    for output in range(4):
        current = 0.0 if MODE == "dead" else part_ua(code, output) * 1e-6
        table[f"iout{output}"] = current * rise
    return table


def log(text):
    if LOG:
        with open(LOG, "a") as stream:
            stream.write(text + "\n")


def write_table(path, table, names):
    rows = numpy.column_stack([table[name] for name in names])
    text = [" ".join(f"{name:<18}" for name in names)]
    text += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    pathlib.Path(path).write_text("\n".join(text) + "\n")


def operating_points(deck):
    """Follow a control block of alterparam, op, let and wrdata lines."""
    bits = [0] * 4
    points = 0
    table = None
    for line in deck.split(".control", 1)[1].splitlines():
        words = line.split()
        setting = re.fullmatch(r"alterparam bit(\d)=([01])", line)
        if setting:
            bits[int(setting[1])] = int(setting[2])
        elif line == "op":
            code = sum(level << bit for bit, level in enumerate(bits))
            log(f"op {code}")
            table = {"vdd": numpy.array([1.2])}
            for output in range(4):
                current = 0.0 if MODE == "dead" else part_ua(code, output) * 1e-6
                table[f"iout{output}"] = numpy.array([current])
            points += 1
        elif line.startswith("wrdata ") and MODE != "silent":
            write_table(words[1], table, ["vdd"] + words[2:])
    print(f"No. of Data Rows : {points}")
    return 0


def main():
    deck = pathlib.Path(sys.argv[-1]).read_text()
    print("Circuit: fake part")

    # Fail every run, or leave an error in the log
    if MODE == "exit":
        print("doAnalyses: TRAN:  Timestep too small")
        return 1
    if MODE == "error":
        print("Error: unknown subckt: xdut")
        return 0
    if re.search(r"^op$", deck, re.MULTILINE):
        return operating_points(deck)

    # Fail the release at one code
    code, release = code_of(deck), release_of(deck)
    if code == FAIL_CODE:
        print("doAnalyses: TRAN:  Timestep too small")
        return 1

    # Follow the control block line by line
    table = None
    for line in deck.splitlines():
        words = line.split()
        if line.startswith("tran "):
            step, stop = float(words[1]), float(words[2])
            log(f"{code} {release:g} {stop:g}")
            table = transient(code, release, step, stop / 2 if MODE == "short" else stop)
        elif line.startswith("wrdata ") and MODE != "silent":
            write_table(words[1], table, ["time"] + words[2:])
    print(f"No. of Data Rows : {0 if table is None else len(table['time'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
