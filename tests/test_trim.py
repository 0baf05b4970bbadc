"""Trim code choice tests."""

import math
import pathlib
import re
import subprocess
import sys

import numpy
import pytest

from scora import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent


def part(untrimmed_ua, falling=False, codes=range(16)):
    """Currents of a part whose ratio follows the nominal law, or the law reversed."""
    if falling:
        return {code: untrimmed_ua * (1.15 - 0.02 * code) for code in codes}
    return {code: untrimmed_ua * (0.85 + 0.02 * code) for code in codes}


def write_file(path, text):
    path.write_text(text)
    return path


# Known answers in both orders

@pytest.mark.parametrize("untrimmed, falling, code, current", [
    (10.3, False, 6, 9.991),
    (9.7, False, 9, 9.991),
    (10.0, False, 8, 10.1),
    (10.3, True, 9, 9.991),
    (9.7, True, 6, 9.991),
    (10.0, True, 8, 9.9),
])
def test_choose_known_answers(untrimmed, falling, code, current):
    order = "falling" if falling else "rising"
    print(f"choose: {untrimmed} uA untrimmed, current {order} with code, gives code {code}")
    choice = trim.choose(part(untrimmed, falling))
    assert choice.code == code
    assert choice.current_ua == pytest.approx(current, rel=1e-12)
    assert choice.stands
    assert not choice.out_of_range


def test_choose_takes_the_nearest_not_the_largest_or_the_smallest():
    print("choose: 5, 10 and 20 uA give the code of 10 uA")
    table = {4: 5.0, 5: 10.0, 6: 20.0}
    assert trim.choose(table).code == 5
    assert trim.choose({4: 20.0, 5: 10.0, 6: 5.0}).code == 5


@pytest.mark.parametrize("table, code", [
    ({8: 9.85, 9: 10.05, 10: 10.25}, 9),
    ({8: 9.95, 9: 10.15, 10: 10.35}, 8),
    ({8: 10.25, 9: 10.05, 10: 9.85}, 9),
    ({8: 10.35, 9: 10.15, 10: 9.95}, 10),
])
def test_choose_is_not_off_by_one(table, code):
    print(f"choose: {table} gives code {code}")
    assert trim.choose(table).code == code


# Ties

@pytest.mark.parametrize("table, code", [
    ({0: 9.9, 1: 10.1, 2: 10.3}, 1),
    ({7: 9.9, 8: 10.1, 9: 10.3}, 8),
    ({6: 9.7, 7: 9.9, 8: 10.1 + 5e-10, 9: 10.3}, 8),
])
def test_ties_go_to_the_higher_code(table, code):
    print(f"choose: tie in {table} goes to code {code}")
    choice = trim.choose(table)
    assert choice.code == code
    assert choice.stands


@pytest.mark.parametrize("untrimmed, code", [(10.0, 8), (10.0 / 1.02, 7)])
def test_ties_go_to_the_higher_code_of_a_falling_part(untrimmed, code):
    print(f"choose: a falling part measured at every code, {untrimmed:.4f} uA untrimmed, ties at code {code}")
    table = part(untrimmed, falling=True)
    assert abs(table[code] - 10) == pytest.approx(abs(table[code - 1] - 10), abs=1e-12)
    choice = trim.choose(table)
    assert (choice.code, choice.stands) == (code, True)
    assert len(choice.irregular) == 15


def test_a_real_difference_is_not_a_tie():
    print("choose: 1 pA nearer wins over the higher code")
    assert trim.choose({6: 9.7, 7: 9.9, 8: 10.1 + 1e-6}).code == 7
    assert trim.choose({6: 9.7, 7: 9.9 - 1e-6, 8: 10.1}).code == 8


# End codes

@pytest.mark.parametrize("untrimmed, falling, code, current", [
    (12.2, False, 0, 10.37),
    (8.4, False, 15, 9.66),
    (12.2, True, 15, 10.37),
    (8.4, True, 0, 9.66),
])
def test_end_code_is_out_of_range_with_its_current(untrimmed, falling, code, current):
    print(f"choose: {untrimmed} uA untrimmed ends at code {code} with {current} uA")
    choice = trim.choose(part(untrimmed, falling))
    assert (choice.code, choice.out_of_range, choice.stands) == (code, True, True)
    assert choice.current_ua == pytest.approx(current, rel=1e-12)


def test_end_code_is_out_of_range_even_inside_the_row():
    print("choose: code 0 at 10.1 uA is still out of range")
    choice = trim.choose({0: 10.1, 1: 10.3})
    assert (choice.code, choice.out_of_range, choice.stands) == (0, True, True)


@pytest.mark.parametrize("code, expected", [(0, True), (1, False), (7, False), (8, False), (14, False), (15, True)])
def test_out_of_range(code, expected):
    print(f"out of range: code {code} is {expected}")
    assert trim.out_of_range(code) is expected


# Tables that cannot decide yet

@pytest.mark.parametrize("table, code, pending", [
    ({8: 10.403}, 8, (6,)),
    ({8: 10.1}, 8, (7, 9)),
    ({8: 9.207}, 8, (12,)),
    ({8: 10.403, 6: 9.991}, 6, (5, 7)),
    ({8: 10.403, 6: 9.991, 7: 10.197}, 6, (5,)),
    ({8: 10.403, 7: 10.197}, 7, (6,)),
    ({0: 10.37}, 0, (1,)),
    ({15: 9.66}, 15, (14,)),
    ({3: 9.0, 12: 11.0}, 12, (11, 13)),
])
def test_pending_neighbours(table, code, pending):
    print(f"choose: {table} holds code {code} until {pending} are measured")
    choice = trim.choose(table)
    assert (choice.code, choice.pending, choice.stands) == (code, pending, False)


@pytest.mark.parametrize("code, expected", [(0, (1,)), (1, (0, 2)), (8, (7, 9)), (14, (13, 15)), (15, (14,))])
def test_neighbours_stay_within_the_range(code, expected):
    print(f"neighbours: code {code} has {expected}")
    assert trim.neighbours(code) == expected


def test_choice_stands_once_the_neighbours_are_in():
    print("choose: a gap elsewhere in the table does not hold the choice")
    choice = trim.choose({2: 8.8, 5: 9.9, 6: 10.05, 7: 10.3})
    assert (choice.code, choice.stands) == (6, True)


# Measured steps against the nominal law

@pytest.mark.parametrize("step, size", [(0.02, 1.0), (0.03, 1.5), (0.01, 0.5), (-0.02, -1.0)])
def test_nominal_steps_known_answers(step, size):
    print(f"steps: a part whose ratio moves {step} a code steps {size} nominal steps")
    table = {code: 10.3 * (0.85 + 0.02 * 8 + step * (code - 8)) for code in (7, 8, 9, 12)}
    assert trim.nominal_steps(table) == {7: pytest.approx(size, rel=0.02), 8: pytest.approx(size, rel=0.02)}


@pytest.mark.parametrize("size, regular", [(0.45, False), (0.55, True), (1.0, True), (1.9, True), (2.1, False),
                                           (-0.5, False)])
def test_step_band(size, regular):
    print(f"choose: a step of {size} nominal steps is {'within' if regular else 'outside'} the band")
    table = {7: 9.9, 8: 9.9 + size * 0.02 * 9.9 / 1.0}
    choice = trim.choose(table)
    if regular:
        assert choice.irregular == () and choice.reason == ""
        assert len(choice.pending) <= 2
    else:
        assert [code for code, _ in choice.irregular] == [7]
        assert choice.pending == tuple(code for code in range(16) if code not in (7, 8))
        assert "do" in choice.reason and "(code 7 to 8)" in choice.reason


def test_irregular_steps_are_listed_in_code_order():
    print("choose: a small step low in the code and a large one high in it are both named")
    table = {2: 8.9, 3: 8.95, 10: 9.6, 11: 10.2}
    choice = trim.choose(table)
    assert [code for code, _ in choice.irregular] == [2, 10]
    small, large = (size for _, size in choice.irregular)
    assert small < 0.5 < 2 < large
    assert choice.reason.index("(code 2 to 3)") < choice.reason.index("(code 10 to 11)")


def swapped_part(untrimmed=9.9):
    """Currents of a part whose trim bits 2 and 3 are swapped."""
    def law_code(code):
        return code & 0b0011 | (code >> 3 & 1) << 2 | (code >> 2 & 1) << 3
    return {code: untrimmed * (0.85 + 0.02 * law_code(code)) for code in range(16)}


def test_swapped_part_known_currents():
    print("swapped part: 9.207 uA at code 8, 9.801 uA at code 11 and 9.999 uA at code 4")
    currents = swapped_part()
    assert (currents[8], currents[11], currents[4]) == pytest.approx((9.207, 9.801, 9.999), rel=1e-12)
    assert min(currents, key=lambda code: abs(currents[code] - 10)) == 4


def test_search_on_a_part_with_bits_2_and_3_swapped():
    print("choose: the swapped part is measured at 8, 12, 11 and 13, then at every code, and stands at code 4")
    currents = swapped_part()
    table, rounds = {8: currents[8]}, [[8]]
    choice = trim.choose(table)
    while not choice.stands:
        rounds.append(list(choice.pending))
        table.update({code: currents[code] for code in choice.pending})
        choice = trim.choose(table)
    assert rounds[:3] == [[8], [12], [11, 13]]
    assert sorted(code for round in rounds for code in round) == list(range(16))
    assert (choice.code, choice.current_ua) == (4, pytest.approx(9.999, rel=1e-12))
    sizes = dict(choice.irregular)
    assert sorted(sizes) == [3, 7, 11]
    assert sizes[11] == pytest.approx(5.19, abs=0.01) and sizes[7] < 0


# First candidate from one measurement

@pytest.mark.parametrize("code, current, candidate", [
    (8, 10.1, 8),
    (8, 10.403, 6),
    (8, 9.797, 9),
    (4, 9.3, 8),
    (0, 8.5, 8),
    (15, 11.5, 8),
    (8, 10.3 * 1.01, 6),
    (8, 12.2 * 1.01, 0),
    (8, 8.4 * 1.01, 15),
    (8, 1e300, 0),
    (8, 1e-300, 15),
    (8, 5e-324, 15),
])
def test_first_candidate(code, current, candidate):
    print(f"first candidate: {current:.5g} uA at code {code} gives code {candidate}")
    assert trim.first_candidate(code, current) == candidate


def test_first_candidate_rounds_half_up():
    print("first candidate: ideal 7.5 and 3.5 round up")
    assert trim.ideal_code(8, 10.1) == pytest.approx(7.5)
    assert trim.first_candidate(8, 10.1) == 8
    assert trim.first_candidate(8, 10.0 / (0.85 + 0.02 * 3.5) * 1.01) == 4


# Refused inputs

@pytest.mark.parametrize("code", [-1, 16, 7.5, 8.0, "7", None, True])
def test_choose_refuses_bad_code(code):
    print(f"choose: refusing code {code!r}")
    with pytest.raises(ValueError):
        trim.choose({code: 10.0, 9: 10.2})
    with pytest.raises(ValueError):
        trim.out_of_range(code)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, 0.0, -10.0, "10", None, True, [10.0], b"10",
                                   numpy.array([10.0])])
def test_choose_refuses_bad_current(value):
    print(f"choose: refusing current {value!r}")
    with pytest.raises(ValueError):
        trim.choose({7: 9.9, 8: value})
    with pytest.raises(ValueError):
        trim.first_candidate(8, value)


@pytest.mark.parametrize("table", [{}, [], [(8, 10.1)], None, 10.1])
def test_choose_refuses_empty_or_unmapped_table(table):
    print(f"choose: refusing table {table!r}")
    with pytest.raises(ValueError):
        trim.choose(table)


def test_choose_takes_numpy_numbers():
    print("choose: numpy codes and currents are taken")
    choice = trim.choose({numpy.int64(7): numpy.float64(9.9), numpy.int64(8): numpy.float64(10.05)})
    assert choice.code == 8 and type(choice.code) is int
    assert choice.current_ua == pytest.approx(10.05)


# Command line

def run_cli(capsys, path):
    status = trim.main([str(path)])
    captured = capsys.readouterr()
    print(f"trim command: exit {status}, {captured.out.splitlines()} {captured.err.splitlines()}")
    return status, captured.out, captured.err


def test_cli_prints_code_and_current(tmp_path, capsys):
    text = "# part 3, 27 C\n\n8 10.403\n6 9.991  # first candidate\n5 9.785\n7 10.197\n"
    status, out, err = run_cli(capsys, write_file(tmp_path / "part.txt", text))
    assert status == 0
    assert "code 6 (0110b), 9.9910 uA" in out
    assert "out of range" not in out and "measure" not in out
    assert err == ""


@pytest.mark.parametrize("text, code, current", [("0 10.37\n1 10.614\n", 0, "10.3700"),
                                                 ("15 9.66\n14 9.492\n", 15, "9.6600")])
def test_cli_says_out_of_range(tmp_path, capsys, text, code, current):
    status, out, _ = run_cli(capsys, write_file(tmp_path / "part.txt", text))
    assert status == 0
    assert f"code {code} ({code:04b}b), {current} uA" in out
    assert "out of range" in out and current in out.splitlines()[-1]


def test_cli_names_the_first_candidate_after_one_code(tmp_path, capsys):
    status, out, _ = run_cli(capsys, write_file(tmp_path / "part.txt", "8 10.403\n"))
    assert status == trim.UNDECIDED
    assert "the nominal law gives code 6.04 from code 8, so the first candidate is code 6 (0110b)" in out
    assert "cannot decide" in out
    assert "measure code 6 (0110b) next" in out


def test_cli_names_the_neighbours_when_the_first_candidate_is_measured(tmp_path, capsys):
    status, out, _ = run_cli(capsys, write_file(tmp_path / "part.txt", "8 10.1\n"))
    assert status == trim.UNDECIDED
    assert "first candidate is code 8 (1000b)" in out
    assert "measure code 7 (0111b) and 9 (1001b) next" in out


def test_cli_walk_on_a_part_with_bits_2_and_3_swapped(tmp_path, capsys):
    print("trim command: the swapped part, measured as the command asks, stands at code 4")
    currents = swapped_part()
    path = tmp_path / "part.txt"
    measured = [8]
    for _ in range(5):
        write_file(path, "".join(f"{code} {currents[code]:.4f}\n" for code in measured))
        capsys.readouterr()
        status, out, _ = run_cli(capsys, path)
        if status != trim.UNDECIDED:
            break
        asked = re.search(r"measure code (.+) next", out)[1]
        measured += [int(code) for code in re.findall(r"(\d+) \(\d{4}b\)", asked)]
    assert status == 0
    assert measured[:4] == [8, 12, 11, 13] and sorted(measured) == list(range(16))
    lines = out.splitlines()
    assert lines[-1] == "trim: code 4 (0100b), 9.9990 uA"
    assert "nominal law" in lines[0] and "5.19 (code 11 to 12)" in lines[0]


def test_cli_measures_every_code_after_a_falling_step(tmp_path, capsys):
    status, out, _ = run_cli(capsys, write_file(tmp_path / "part.txt", "7 10.1\n8 9.9\n"))
    assert status == trim.UNDECIDED
    assert "-1.00 (code 7 to 8)" in out
    assert "measure code 0 (0000b), 1 (0001b)" in out and "14 (1110b) and 15 (1111b) next" in out


def test_cli_does_not_call_an_undecided_end_code_out_of_range(tmp_path, capsys):
    status, out, _ = run_cli(capsys, write_file(tmp_path / "part.txt", "0 10.37\n"))
    assert status == trim.UNDECIDED
    assert "measure code 1 (0001b) next" in out
    assert "out of range" not in out


def test_cli_fails_on_missing_file(tmp_path, capsys):
    status, out, err = run_cli(capsys, tmp_path / "missing.txt")
    assert status == 1
    assert "error" in err and out == ""


@pytest.mark.parametrize("text", [
    "",
    "# no data\n\n",
    "8\n",
    "8 10.1 3\n",
    "8 10.1 uA\n",
    "8,10.1\n",
    "eight 10.1\n",
    "8 ten\n",
    "8.5 10.1\n",
    "16 10.1\n",
    "-1 10.1\n",
    "8 nan\n",
    "8 inf\n",
    "8 -10.1\n",
    "8 0\n",
    "8 10.1\n8 10.2\n",
    "7 9.9\n8 10.1\n\x00\x01\n",
])
def test_cli_fails_on_garbled_file(tmp_path, capsys, text):
    status, out, err = run_cli(capsys, write_file(tmp_path / "part.txt", text))
    assert status == 1
    assert "error" in err and out == ""


def test_cli_as_a_module(tmp_path):
    print("trim command: python3 -m scora.trim on a good, a missing and no file")
    path = write_file(tmp_path / "part.txt", "7 9.9\n8 10.1\n9 10.3\n")
    command = [sys.executable, "-m", "scora.trim"]
    good = subprocess.run(command + [str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert (good.returncode, good.stdout) == (0, "trim: code 8 (1000b), 10.1000 uA\n")
    missing = subprocess.run(command + [str(tmp_path / "missing.txt")], cwd=ROOT, capture_output=True, text=True,
                             timeout=60)
    assert missing.returncode == 1 and "error" in missing.stderr
    bare = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert bare.returncode != 0
