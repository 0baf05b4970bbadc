"""Trim search tests."""

import math
import pathlib
import re

import numpy
import pytest

from scora import harness, measure, trim

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"([A-Za-z_]\w*) = (\S+)")


def untrimmed_for(code):
    """Untrimmed current whose ideal code is exactly the given value."""
    return 10.0 / (0.85 + 0.02 * code)


def transient_table(currents_ua, stop=trim.STOP_S, step=10e-9):
    time = numpy.arange(0, stop + step / 2, step)
    table = {"time": time}
    for name, current in zip(trim.OUTPUTS, currents_ua):
        table[name] = numpy.where(time < 3e-6, 0.0, current * 1e-6)
    return table


def write_table(path, table):
    names = list(table)
    lines = [" ".join(f"{name:<18}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in numpy.column_stack([table[name] for name in names])]
    path.write_text("\n".join(lines) + "\n")
    return path


# Code choice

@pytest.mark.parametrize("untrimmed, code", [
    (10.0, 8),
    (untrimmed_for(7), 7),
    (untrimmed_for(8), 8),
    (untrimmed_for(4), 4),
    (untrimmed_for(11), 11),
    (untrimmed_for(7.49), 7),
    (untrimmed_for(7.51), 8),
    (10.5, 5),
    (9.5, 10),
])
def test_nearest_code_known_answers(untrimmed, code):
    print(f"nearest code: {untrimmed:.5f} uA untrimmed gives code {code}")
    assert trim.nearest_code(untrimmed) == code


def test_half_way_rounds_up():
    print("nearest code: ideal 7.5 and 3.5 round up")
    assert trim.ideal_code(10.0) == pytest.approx(7.5)
    assert trim.nearest_code(10.0) == 8
    assert trim.nearest_code(untrimmed_for(3.5)) == 4


def test_picked_code_lands_within_one_step():
    print("nearest code: trimmed current within half a step over the trim span")
    for untrimmed in numpy.linspace(untrimmed_for(14.4), untrimmed_for(0.6), 101):
        code = trim.nearest_code(untrimmed)
        assert abs(untrimmed * measure.ratio(code) - 10.0) <= 0.5 * 0.02 * untrimmed + 1e-9


@pytest.mark.parametrize("untrimmed, code", [
    (untrimmed_for(0), 0),
    (untrimmed_for(-0.4), 0),
    (13.0, 0),
    (1e300, 0),
    (untrimmed_for(15), 15),
    (untrimmed_for(15.4), 15),
    (7.0, 15),
    (1e-300, 15),
    (5e-324, 15),
])
def test_nearest_code_clips_at_both_ends(untrimmed, code):
    print(f"nearest code: {untrimmed:.4g} uA clips to code {code}")
    picked = trim.nearest_code(untrimmed)
    assert picked == code
    assert trim.out_of_range(picked)


@pytest.mark.parametrize("code, expected", [(0, True), (1, False), (7, False), (8, False), (14, False), (15, True)])
def test_out_of_range(code, expected):
    print(f"out of range: code {code} is {expected}")
    assert trim.out_of_range(code) is expected


@pytest.mark.parametrize("code", [-1, 16, 7.5, "7", None, True])
def test_out_of_range_refuses_garbage(code):
    print(f"out of range: refusing {code!r}")
    with pytest.raises(ValueError):
        trim.out_of_range(code)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, 0.0, -10.0, "10", None, True, [10.0], b"10"])
def test_nearest_code_refuses_garbage(value):
    print(f"nearest code: refusing {value!r}")
    with pytest.raises(ValueError):
        trim.nearest_code(value)


# Guard

@pytest.mark.parametrize("currents", [(10.1, 10.1, 10.1, 5.0), (5.0, 10.1, 10.1, 10.1)])
def test_guard_names_the_failing_output_in_either_order(currents):
    samples = dict(zip(trim.OUTPUTS, ([value] for value in currents)))
    failures = trim.guard_failures(samples, 8)
    print(f"guard: {currents} gives {failures}")
    assert len(failures) == 1
    assert failures[0].startswith(trim.OUTPUTS[currents.index(5.0)])


def test_guard_band_follows_the_code():
    print("guard: 11.5 uA passes at code 15 and fails at code 0")
    samples = {name: [11.5] for name in trim.OUTPUTS}
    assert trim.guard_failures(samples, 15) == []
    assert len(trim.guard_failures(samples, 0)) == 4


def test_settled_outputs_reads_each_output():
    print("settled outputs: four different currents at code 8")
    currents = (10.0, 10.1, 10.2, 10.3)
    settled = trim.settled_outputs(transient_table(currents), 8)
    assert list(settled.values()) == pytest.approx(currents, rel=1e-9)


def test_settled_outputs_refuses_dead_output(capsys):
    print("settled outputs: one dead output gives no currents")
    assert trim.settled_outputs(transient_table((10.1, 10.1, 0.0, 10.1)), 8) is None
    assert "iout2" in capsys.readouterr().out


# Transient reading

def test_read_release_accepts_full_run(tmp_path):
    print("read release: a full transient is read")
    table = trim.read_release(write_table(tmp_path / "release.dat", transient_table((10.1,) * 4)))
    assert table["iout3"][-1] == pytest.approx(10.1e-6)


def test_read_release_refuses_short_run(tmp_path):
    print("read release: a transient that stops at 10 us is refused")
    with pytest.raises(ValueError, match="stops at"):
        trim.read_release(write_table(tmp_path / "short.dat", transient_table((10.1,) * 4, stop=10e-6)))


@pytest.mark.parametrize("case", ["no_iout3.txt", "ragged.txt", "text_field.txt", "empty.txt", "nan_value.txt"])
def test_read_release_refuses_garbled_file(case):
    print(f"read release: refusing {case}")
    with pytest.raises(ValueError):
        trim.read_release(CASES / case)


def test_read_release_refuses_missing_file(tmp_path):
    print("read release: refusing a missing file")
    with pytest.raises(OSError):
        trim.read_release(tmp_path / "missing.dat")


# Deck

@pytest.mark.parametrize("code, levels", [(5, {0: 1, 1: 0, 2: 1, 3: 0}), (8, {0: 0, 1: 0, 2: 0, 3: 1}),
                                          (14, {0: 0, 1: 1, 2: 1, 3: 1})])
def test_release_deck_drives_trim_bits(tmp_path, code, levels):
    print(f"release deck: code {code} drives bits {levels}")
    setup = harness.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "scora.spice")
    deck = trim.release_deck(setup, code).splitlines()
    assert deck[0] == f"SCORA trim search, release at code {code}"
    assert f".include {setup.header}" in deck and f".include {setup.netlist}" in deck
    for bit, level in levels.items():
        assert f"vt{bit} t{bit}src 0 {{vdd*{level}}}" in deck
        assert f"rt{bit} t{bit}src trim{bit} 1k" in deck
    assert f"wrdata release_{code}.dat iout0 iout1 iout2 iout3" in deck


def test_log_problems_finds_errors():
    print("log: errors and aborted runs are found, a clean log passes")
    log = "Circuit: x\nError: unknown subckt\ndoAnalyses: TRAN:  Timestep too small\nNo. of Data Rows : 5\n"
    assert len(harness.log_problems(log)) == 2
    assert harness.log_problems("Circuit: x\nNo. of Data Rows : 5\n") == []


# Whole bench on a stand-in simulator



def run_main(capsys):
    status = trim.main()
    lines = capsys.readouterr().out.splitlines()
    figures = [FIGURE.fullmatch(line).groups() for line in lines if FIGURE.fullmatch(line)]
    for line in lines:
        assert FIGURE.fullmatch(line) or (line.startswith("trim: ") and " = " not in line), line
    print(f"trim bench: exit {status}, {figures}")
    return status, figures, lines


@pytest.mark.parametrize("untrimmed, code, flag", [("10.0", 8, 0), ("10.5", 5, 0), ("11.4", 1, 0), ("8.6", 15, 1)])
def test_bench_prints_code_and_four_currents(bench, capsys, untrimmed, code, flag):
    bench.setenv("FAKE_UNTRIMMED_UA", untrimmed)
    status, figures, lines = run_main(capsys)
    assert status == 0
    names = [name for name, _ in figures]
    assert names == ["code", "iout_ua", "iout_ua", "iout_ua", "iout_ua", "out_of_range"]
    assert int(figures[0][1]) == code
    for _, value in figures[1:5]:
        assert float(value) == pytest.approx(float(untrimmed) * measure.ratio(code), rel=1e-5)
    assert int(figures[5][1]) == flag
    assert any("out of range" in line for line in lines) == bool(flag)


@pytest.mark.parametrize("mode", ["exit", "error", "short"])
def test_bench_fails_when_simulation_fails(bench, capsys, mode):
    bench.setenv("FAKE_NGSPICE", mode)
    status, figures, lines = run_main(capsys)
    assert status != 0
    assert figures == []
    assert any(line.startswith("trim: error:") for line in lines)


@pytest.mark.parametrize("mode, untrimmed", [("dead", "10.0"), ("ok", "13.0"), ("ok", "8.0")])
def test_bench_guard_failure_prints_no_figure(bench, capsys, mode, untrimmed):
    bench.setenv("FAKE_NGSPICE", mode)
    bench.setenv("FAKE_UNTRIMMED_UA", untrimmed)
    status, figures, lines = run_main(capsys)
    assert (status, figures) == (0, [])
    assert any("guard failed" in line for line in lines)


def test_bench_outside_signoff_fails(bench, capsys):
    bench.delenv("SIGNOFF_DIR")
    status, figures, _ = run_main(capsys)
    assert status != 0
    assert figures == []


@pytest.mark.parametrize("untrimmed", ["13.0", "8.0"])
def test_bench_says_out_of_range_when_the_guard_refuses(bench, capsys, untrimmed):
    bench.setenv("FAKE_UNTRIMMED_UA", untrimmed)
    status, figures, lines = run_main(capsys)
    print(f"trim bench at {untrimmed} uA untrimmed: {[line for line in lines if 'range' in line]}")
    assert (status, figures) == (0, [])
    assert any("out of range" in line for line in lines)


def test_bench_dead_circuit_is_not_called_out_of_range(bench, capsys):
    bench.setenv("FAKE_NGSPICE", "dead")
    status, figures, lines = run_main(capsys)
    assert (status, figures) == (0, [])
    assert any("no output current" in line for line in lines)
    assert not any("out of range" in line for line in lines)
