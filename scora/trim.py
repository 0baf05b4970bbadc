"""SCORA trim code choice."""

import argparse
import collections.abc
import dataclasses
import math
import numbers
import operator
import pathlib
import sys

from scora import measure

CODES = range(16)
ENDS = (CODES[0], CODES[-1])

# Count distances this close as a tie, because a table typed in by hand should tie where it looks tied
TIE_UA = 1e-9

UNDECIDED = 3

# Measured steps between neighbouring codes, in nominal steps, that the search takes as following the law
STEP_BAND = (0.5, 2.0)


def check_code(code):
    """Trim code as an int, refused unless it is an integer from 0 to 15."""
    measure.ratio(code)
    return operator.index(code)


def check_current(value):
    """Current in uA as a float, refused unless it is a finite positive number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"current must be a number, got {value!r}")
    current = float(value)
    if not math.isfinite(current) or current <= 0:
        raise ValueError(f"current must be finite and positive, got {value!r}")
    return current


def check_table(table):
    """Measured currents by code, refused when empty or when any entry is refused."""
    if not isinstance(table, collections.abc.Mapping):
        raise ValueError(f"measured currents must map code to current, got {type(table).__name__}")
    if not table:
        raise ValueError("no measured currents")
    checked = {}
    for code, current in table.items():
        checked[check_code(code)] = check_current(current)
    return checked


def ideal_code(code, current_ua, target_ua=measure.TARGET_UA):
    """Fractional code that the nominal law gives from one measurement."""
    untrimmed = check_current(current_ua) / measure.ratio(code)
    base = measure.ratio(0)
    step = measure.ratio(1) - base
    return (target_ua / untrimmed - base) / step


def first_candidate(code, current_ua, target_ua=measure.TARGET_UA):
    """Code nearest the target by the nominal law, clipped to 0 to 15.

    Half-way values round up, so 10.1 uA measured at code 8 (ideal code 7.5)
    gives code 8.
    """
    ideal = ideal_code(code, current_ua, target_ua)

    # Clip first so that a tiny current cannot overflow the rounding
    ideal = min(max(ideal, CODES[0] - 1.0), CODES[-1] + 1.0)

    # Round off float noise so that an exact half step still rounds up
    ideal = round(ideal, 9)
    return int(min(max(math.floor(ideal + 0.5), CODES[0]), CODES[-1]))


def neighbours(code):
    code = check_code(code)
    return tuple(other for other in (code - 1, code + 1) if other in CODES)


def out_of_range(code):
    """True for a code at either end of the trim range."""
    return check_code(code) in ENDS


def nominal_steps(table):
    """Each measured step between neighbouring codes, in nominal steps of the part.

    The nominal step is 0.02 of the untrimmed current, which each code of the
    pair gives by the nominal law, and the two are averaged.
    """
    step = measure.ratio(1) - measure.ratio(0)
    steps = {}
    for code in sorted(table):
        if code + 1 in table:
            untrimmed = (table[code] / measure.ratio(code) + table[code + 1] / measure.ratio(code + 1)) / 2
            steps[code] = (table[code + 1] - table[code]) / (untrimmed * step)
    return steps


@dataclasses.dataclass(frozen=True)
class Choice:
    code: int
    current_ua: float
    pending: tuple
    irregular: tuple = ()
    reason: str = ""

    @property
    def stands(self):
        return not self.pending

    @property
    def out_of_range(self):
        return out_of_range(self.code)


def choose(table, target_ua=measure.TARGET_UA):
    """Code whose measured current is nearest the target, and the codes to measure before it stands.

    A single code leads to the nominal law's first candidate. After that the
    nearest code stands once both its neighbours are in the table, which is
    only safe while every measured step between neighbouring codes rises by
    an amount within STEP_BAND. Any other step means that every code is
    measured and the nearest of all stands. Ties go to the higher code.
    """
    table = check_table(table)
    low, high = STEP_BAND
    irregular = tuple((code, size) for code, size in nominal_steps(table).items() if not low <= size <= high)

    # Nearest code so far
    distances = {code: abs(current - target_ua) for code, current in table.items()}
    nearest = min(distances.values())
    code = max(code for code, distance in distances.items() if distance <= nearest + TIE_UA)

    # Codes still to measure
    reason = ""
    if irregular:
        pending = tuple(other for other in CODES if other not in table)
        sizes = [f"{size:.2f} (code {first} to {first + 1})" for first, size in irregular]
        sizes = sizes[0] if len(sizes) == 1 else ", ".join(sizes[:-1]) + " and " + sizes[-1]
        reason = (f"measured steps of {sizes} nominal steps lie outside {low:g} to {high:g}, so the current "
                  f"does not follow the nominal law and only the nearest of all 16 codes can stand")
    elif len(table) == 1:
        candidate = first_candidate(code, table[code], target_ua)
        pending = (candidate,) if candidate != code else neighbours(code)
        reason = (f"the nominal law gives code {ideal_code(code, table[code], target_ua):.2f} from code {code}, "
                  f"so the first candidate is code {candidate} ({candidate:04b}b)")
    else:
        pending = tuple(other for other in neighbours(code) if other not in table)
    return Choice(code, table[code], pending, irregular, reason)


def read_table(path):
    """Table of "code current_uA" lines, with blank lines and # comments allowed."""
    path = pathlib.Path(path)
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{where}: {len(fields)} fields, a code and a current are needed")
        try:
            code = int(fields[0])
        except ValueError:
            raise ValueError(f"{where}: code {fields[0]!r} is not an integer") from None
        try:
            current = float(fields[1])
        except ValueError:
            raise ValueError(f"{where}: current {fields[1]!r} is not a number") from None
        try:
            check_code(code)
            check_current(current)
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None
        if code in table:
            raise ValueError(f"{where}: code {code} appears twice")
        table[code] = current
    if not table:
        raise ValueError(f"{path}: no measured currents")
    return table


def codes_text(codes):
    names = [f"{code} ({code:04b}b)" for code in codes]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m scora.trim",
        description="Pick the trim code whose measured output current is nearest 10 uA.",
        epilog=f"Exit status: 0 when the choice stands, 1 for a missing or garbled file, "
               f"{UNDECIDED} when more codes must be measured first.")
    parser.add_argument("file", help='measured currents, one "code current_uA" line for each code')
    arguments = parser.parse_args(argv)

    # Read and choose
    try:
        choice = choose(read_table(arguments.file))
    except (OSError, ValueError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1

    # Report a choice that does not stand yet as provisional
    code = choice.code
    if choice.reason:
        print(f"trim: {choice.reason}")
    if not choice.stands:
        print(f"trim: code {code} ({code:04b}b) is nearest so far, {choice.current_ua:.4f} uA")
        print(f"trim: the table cannot decide yet, measure code {codes_text(choice.pending)} next")
        return UNDECIDED
    print(f"trim: code {code} ({code:04b}b), {choice.current_ua:.4f} uA")
    if choice.out_of_range:
        print(f"trim: code {code} is at the end of the trim range, so the part is out of range "
              f"and reaches {choice.current_ua:.4f} uA at best")
    return 0


if __name__ == "__main__":
    sys.exit(main())
