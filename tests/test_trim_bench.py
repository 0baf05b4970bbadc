"""Trim search bench tests."""

import os
import pathlib
import re
import subprocess
import sys

import numpy
import pytest

from scora import harness, trim_bench

from conftest import stand_in

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
SHARES = [0.997, 0.999, 1.001, 1.003]


@pytest.fixture
def part(tmp_path, monkeypatch):
    """Run folder and the stand-in part on PATH as ngspice."""
    stand_in(tmp_path, monkeypatch, "fake_part.py", prefixes=("FAKE_PART_",))
    monkeypatch.setenv("FAKE_PART_LOG", str(tmp_path / "runs.log"))
    return monkeypatch


def set_part(part, untrimmed, base=0.85, step=0.02, mode="ok"):
    part.setenv("FAKE_PART_UNTRIMMED_UA", str(untrimmed))
    part.setenv("FAKE_PART_BASE", str(base))
    part.setenv("FAKE_PART_STEP", str(step))
    part.setenv("FAKE_PART_MODE", mode)


def part_ua(untrimmed, base, step, code, output):
    return untrimmed * (base + step * code) * SHARES[output]


def logged_runs():
    path = pathlib.Path(os.environ["FAKE_PART_LOG"])
    return path.read_text().splitlines() if path.exists() else []


def simulated_runs():
    """Code, release and stop time of every release run of the stand-in."""
    return [(int(code), float(release), float(stop)) for code, release, stop in
            (line.split() for line in logged_runs() if not line.startswith("op "))]


def operating_points():
    """Code of every operating point of the stand-in."""
    return [int(line.split()[1]) for line in logged_runs() if line.startswith("op ")]


def run_main(capsys):
    progress = capsys.readouterr().out
    status = trim_bench.main()
    lines = capsys.readouterr().out.splitlines()
    print(progress, end="")
    figures = [FIGURE.fullmatch(line).groups() for line in lines if FIGURE.fullmatch(line)]
    for line in lines:
        assert FIGURE.fullmatch(line) or (line.startswith("trim: ") and "=" not in line), line
    print(f"trim bench: exit {status}, {figures}, runs {[code for code, _, _ in simulated_runs()]}")
    return status, figures, lines


def check_figures(figures, code, currents, flag, steps=None):
    assert [name for name, _ in figures] == ["code", "iout_ua", "iout_ua", "iout_ua", "iout_ua", "out_of_range",
                                             "step_largest_pct", "step_smallest_pct"]
    assert int(figures[0][1]) == code
    for (_, value), current in zip(figures[1:5], currents):
        assert float(value) == pytest.approx(current, rel=1e-5)
    assert int(figures[5][1]) == flag
    if steps is not None:
        assert [float(value) for _, value in figures[6:]] == pytest.approx(steps, rel=1e-4)


def law_step_pct(base, step):
    return step / (base + step * trim_bench.STEP_REFERENCE_CODE) * 100


def transient_table(currents_ua, release=trim_bench.RELEASE_S, tau=0.3e-6, stop=trim_bench.STOP_S, step=5e-9):
    time = numpy.arange(0, stop + step / 2, step)
    rise = numpy.where(time < release, 0.0, 1 - numpy.exp(-(time - release) / tau))
    table = {"time": time}
    for name, current in zip(harness.OUTPUTS, currents_ua):
        table[name] = current * 1e-6 * rise
    return table


def write_table(path, table):
    names = list(table)
    lines = [" ".join(f"{name:<18}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in numpy.column_stack([table[name] for name in names])]
    path.write_text("\n".join(lines) + "\n")
    return path


# Good parts

@pytest.mark.parametrize("untrimmed, base, step, code, most_runs", [
    (10.3, 0.85, 0.02, 6, 4),
    (10.0, 0.85, 0.02, 8, 3),
    (9.7, 0.85, 0.02, 9, 4),
    (11.4, 0.85, 0.02, 1, 4),
    (10.3, 1.15, -0.02, 9, 16),
    (9.0, 1.15, -0.02, 2, 16),
    (10.6, 0.85, 0.03, 3, 6),
])
def test_bench_picks_the_nearest_code(part, capsys, untrimmed, base, step, code, most_runs):
    print(f"trim bench: {untrimmed} uA untrimmed, ratio {base} + {step} * code, expecting code {code}")
    set_part(part, untrimmed, base, step)
    status, figures, lines = run_main(capsys)
    assert status == 0
    check_figures(figures, code, [part_ua(untrimmed, base, step, code, output) for output in range(4)], 0,
                  [law_step_pct(base, step)] * 2)
    assert not any("out of range" in line for line in lines)

    # Check the walk against every code of the part
    means = {other: untrimmed * (base + step * other) for other in range(16)}
    nearest = min(abs(mean - 10) for mean in means.values())
    assert code == max(other for other, mean in means.items() if abs(mean - 10) <= nearest + 1e-9)
    runs = simulated_runs()
    codes = [run for run, _, _ in runs]
    assert codes[0] == trim_bench.START_CODE
    assert len(codes) == len(set(codes)) <= most_runs
    assert {code - 1, code, code + 1} <= set(codes)
    for measured in codes:
        assert any(line.startswith(f"trim: code {measured}: iout0 ") for line in lines)


def test_bench_keeps_each_transient_short(part, capsys):
    print("trim bench: release at 1 us, stop at 10 us")
    set_part(part, 10.3)
    status, _, _ = run_main(capsys)
    assert status == 0
    for _, release, stop in simulated_runs():
        assert release == pytest.approx(1e-6)
        assert stop == pytest.approx(10e-6)


def test_bench_measures_every_code_of_a_part_with_bits_2_and_3_swapped(part, capsys):
    print("trim bench: a part with trim bits 2 and 3 swapped, 9.9 uA untrimmed, stands at code 4")
    set_part(part, 9.9)
    part.setenv("FAKE_PART_SWAPPED_BITS", "2 3")
    status, figures, lines = run_main(capsys)
    assert status == 0
    check_figures(figures, 4, [9.999 * share for share in SHARES], 0, [10 / 0.93, -14 / 0.93])
    codes = [code for code, _, _ in simulated_runs()]
    assert codes[:4] == [8, 12, 11, 13] and sorted(codes) == list(range(16))
    assert any("first candidate is code 12 (1100b)" in line for line in lines)
    assert any("5.19 (code 11 to 12)" in line and "nominal law" in line for line in lines)
    assert "trim: picked code 4 (0100b) after 16 runs, mean 9.9990 uA" in lines


def test_bench_walk_follows_the_command_line(part, capsys, tmp_path):
    print("trim bench: the codes that the bench measures are those that python3 -m scora.trim asks for")
    set_part(part, 10.3, 1.15, -0.02)
    status, _, _ = run_main(capsys)
    assert status == 0
    runs = [code for code, _, _ in simulated_runs()]
    table = tmp_path / "part.txt"
    asked = [runs[0]]
    while True:
        table.write_text("".join(f"{code} {part_ua(10.3, 1.15, -0.02, code, 0) / SHARES[0]:.6f}\n" for code in asked))
        result = subprocess.run([sys.executable, "-m", "scora.trim", str(table)], cwd=ROOT, capture_output=True,
                                text=True, timeout=60)
        if result.returncode != 3:
            break
        named = re.search(r"measure code (.+) next", result.stdout)[1]
        asked += [int(code) for code in re.findall(r"(\d+) \(\d{4}b\)", named)]
    assert result.returncode == 0
    assert asked == runs


# Parts beyond the trim span

@pytest.mark.parametrize("untrimmed, base, step, code", [
    (12.2, 0.85, 0.02, 0),
    (8.4, 0.85, 0.02, 15),
    pytest.param(12.2, 1.15, -0.02, 15, marks=pytest.mark.xfail(
        strict=True, reason="the nominal law sends a falling part to code 0 first, where 14.03 uA is 65 % above "
                            "the nominal 8.5 uA, so the 50 % band refuses the run before the walk reaches code 15")),
    (8.4, 1.15, -0.02, 0),
    (8.7, 0.85, 0.02, 15),
])
def test_bench_reports_an_end_code_as_out_of_range(part, capsys, untrimmed, base, step, code):
    print(f"trim bench: {untrimmed} uA untrimmed, ratio {base} + {step} * code, ends at code {code}")
    set_part(part, untrimmed, base, step)
    status, figures, lines = run_main(capsys)
    assert status == 0
    check_figures(figures, code, [part_ua(untrimmed, base, step, code, output) for output in range(4)], 1,
                  [law_step_pct(base, step)] * 2)
    reached = untrimmed * (base + step * code)
    assert any("out of range" in line and f"{reached:.4f} uA" in line for line in lines)


# Runs that give no current to trim on

@pytest.mark.parametrize("mode, untrimmed, message, releases", [
    ("dead", 10.0, "no current at code 0", 0),
    ("ok", 20.0, "outside 4.25 to 12.75 uA at code 0", 0),
    ("ok", 4.0, "outside 4.25 to 12.75 uA at code 0", 0),
    ("ok", -10.0, "outside 4.25 to 12.75 uA at code 0", 0),
    ("unsettled", 10.0, "has not settled", 1),
])
def test_bench_refuses_a_run_without_a_current_to_trim(part, capsys, mode, untrimmed, message, releases):
    print(f"trim bench: {mode} part at {untrimmed} uA is refused with {message!r}")
    set_part(part, untrimmed, mode=mode)
    status, figures, lines = run_main(capsys)
    assert (status, figures) == (1, [])
    assert any(line.startswith("trim: refused:") and message in line for line in lines)
    assert not any("out of range" in line for line in lines)
    assert len(simulated_runs()) == releases


# Failed simulations

@pytest.mark.parametrize("mode, deck", [("exit", "steps"), ("error", "steps"), ("silent", "steps"),
                                        ("short", "release_8")])
def test_bench_fails_when_the_simulation_fails(part, capsys, mode, deck):
    print(f"trim bench: simulation fails ({mode}) in {deck}.sp")
    set_part(part, 10.3, mode=mode)
    status, figures, lines = run_main(capsys)
    assert (status, figures) == (1, [])
    assert any(line.startswith("trim: error:") and deck in line for line in lines)


def test_bench_fails_when_a_neighbour_fails(part, capsys):
    print("trim bench: the run at code 5 fails after codes 8 and 6 passed")
    set_part(part, 10.3)
    part.setenv("FAKE_PART_FAIL_CODE", "5")
    status, figures, lines = run_main(capsys)
    assert (status, figures) == (1, [])
    assert any(line.startswith("trim: code 6: ") for line in lines)
    assert any(line.startswith("trim: error:") and "release_5" in line for line in lines)


def test_bench_stops_at_the_run_limit(part, capsys):
    print("trim bench: a walk that needs 6 runs stops at a limit of 3")
    set_part(part, 10.6, step=0.03)
    part.setattr(trim_bench, "MAX_RUNS", 3)
    status, figures, lines = run_main(capsys)
    assert (status, figures) == (1, [])
    assert len(simulated_runs()) == 3
    assert any("no code stands after 3 runs" in line for line in lines)


# Steps between codes

def test_bench_simulates_every_code_once_before_the_search(part, capsys):
    print("trim bench: one operating point at each code, in order, before the first release")
    set_part(part, 10.3)
    status, _, lines = run_main(capsys)
    assert status == 0
    assert operating_points() == list(range(16))
    assert logged_runs()[:16] == [f"op {code}" for code in range(16)]
    assert len(simulated_runs()) >= 3
    for name in harness.OUTPUTS:
        printed = [line for line in lines if line.startswith(f"trim: {name} steps from code 0 to 15")]
        assert len(printed) == 1 and len(printed[0].split(": ", 2)[2].split()) == 15


def test_bench_finds_a_segment_switch_on_the_wrong_select_line(part, capsys):
    print("trim bench: iout0's bit-3 segment follows bit 2, 10 uA untrimmed")
    set_part(part, 10.0)
    part.setenv("FAKE_PART_MOVED_SEGMENT", "0 3 2")
    status, figures, lines = run_main(capsys)
    assert status == 0

    # iout0 reads 0.85 of its untrimmed current at code 8, rises 9 nominal steps from 3 to 4 and falls 15 from 7 to 8
    assert [float(value) for name, value in figures if name.startswith("step_")] == pytest.approx(
        [18 / 0.85, -30 / 0.85], rel=1e-4)
    assert "trim: largest step 21.176 % (iout0, code 3 to 4)" in lines
    assert "trim: smallest step -35.294 % (iout0, code 7 to 8)" in lines
    assert any(line.startswith("trim: iout1 steps from code 0 to 15") and "1.980 " * 14 + "1.980" in line
               for line in lines)


def law_table(untrimmed=10.0, base=0.85, step=0.02):
    return {code: {name: untrimmed * (base + step * code) * share for name, share in zip(harness.OUTPUTS, SHARES)}
            for code in range(16)}


def test_code_steps_of_the_nominal_law():
    print("code steps: the nominal law steps by 2/1.01 % at every code")
    steps = trim_bench.code_steps(law_table())
    assert list(steps) == harness.OUTPUTS
    for name in harness.OUTPUTS:
        assert steps[name] == pytest.approx([200 / 101] * 15, rel=1e-9)


def test_code_steps_known_answer():
    print("code steps: iout2 rises 0.3 uA from code 4 to 5 and falls 0.1 uA from 11 to 12, over 10 uA at code 8")
    table = {code: {name: 10.0 for name in harness.OUTPUTS} for code in range(16)}
    for code in range(5, 16):
        table[code]["iout2"] += 0.3
    for code in range(12, 16):
        table[code]["iout2"] -= 0.1
    steps = trim_bench.code_steps(table)
    expected = [0.0] * 15
    expected[4], expected[11] = 3.0 / 1.03, -1.0 / 1.03
    assert steps["iout2"] == pytest.approx(expected, abs=1e-9)
    assert steps["iout0"] == pytest.approx([0.0] * 15, abs=1e-12)
    (largest, name, code), (smallest, low_name, low_code) = trim_bench.step_extremes(steps)
    assert (name, code, low_name, low_code) == ("iout2", 4, "iout2", 11)
    assert (largest, smallest) == pytest.approx((2.9126214, -0.9708738), rel=1e-6)


@pytest.mark.parametrize("high, low", [(("iout0", 2), ("iout3", 13)), (("iout3", 13), ("iout0", 2)),
                                       (("iout1", 14), ("iout2", 0)), (("iout2", 0), ("iout1", 14))])
def test_step_extremes_in_both_orders(high, low):
    print(f"step extremes: largest at {high}, smallest at {low}")
    steps = {name: [2.0] * 15 for name in harness.OUTPUTS}
    steps[high[0]][high[1]] = 2.7
    steps[low[0]][low[1]] = 1.2
    assert trim_bench.step_extremes(steps) == ((2.7, *high), (1.2, *low))


def test_step_extremes_names_the_first_of_a_tie():
    print("step extremes: a tie goes to the earlier output and code")
    steps = {name: [2.0] * 15 for name in harness.OUTPUTS}
    assert trim_bench.step_extremes(steps) == ((2.0, "iout0", 0), (2.0, "iout0", 0))


def garbled_table(case):
    table = law_table()
    if case == "missing code":
        del table[9]
    elif case == "missing output":
        del table[3]["iout1"]
    elif case == "nan":
        table[6]["iout3"] = float("nan")
    elif case == "text":
        table[6]["iout3"] = "10.0"
    elif case == "zero reference":
        table[8]["iout0"] = 0.0
    elif case == "negative reference":
        table[8]["iout2"] = -10.1
    return table


@pytest.mark.parametrize("case, message", [("missing code", "no currents at code 9 "),
                                           ("missing output", "no iout1 at code 3"),
                                           ("nan", "iout3 at code 6: current must be finite"),
                                           ("text", "iout3 at code 6: current must be a number"),
                                           ("zero reference", "iout0 at code 8: current must be finite and positive"),
                                           ("negative reference", "iout2 at code 8: current must be finite and pos")])
def test_code_steps_refuses_a_garbled_table(case, message):
    print(f"code steps: refusing a table with a {case}")
    with pytest.raises(ValueError, match=message):
        trim_bench.code_steps(garbled_table(case))


def test_checked_point_passes_a_working_point():
    print("checked point: four outputs near 10.1 uA at code 8")
    currents = {"iout0": 10.0, "iout1": 10.1, "iout2": 10.2, "iout3": 10.3}
    assert trim_bench.checked_point(dict(currents), 8) == currents


@pytest.mark.parametrize("currents, message", [((10.1, 0.0, 10.1, 10.1), r"no current at code 8 \(iout1 0 uA\)"),
                                               ((10.1, 10.1, 10.1, 15.2), "iout3 reads 15.2 to 15.2 uA, outside"),
                                               ((-10.1, 10.1, 10.1, 10.1), "iout0 reads -10.1 to -10.1 uA, outside")])
def test_checked_point_refuses_a_dead_or_wild_output(currents, message):
    print(f"checked point: refusing {currents} at code 8")
    with pytest.raises(trim_bench.Refused, match=message):
        trim_bench.checked_point(dict(zip(harness.OUTPUTS, currents)), 8)


def test_read_point_reads_one_row(tmp_path):
    print("read point: one operating point in uA")
    table = {"vdd": numpy.array([1.2])}
    table.update({name: numpy.array([value * 1e-6]) for name, value in zip(harness.OUTPUTS, (10.0, 10.1, 10.2, 10.3))})
    point = trim_bench.read_point(write_table(tmp_path / "point.dat", table))
    assert list(point.values()) == pytest.approx([10.0, 10.1, 10.2, 10.3], rel=1e-9)


def test_read_point_refuses_two_rows(tmp_path):
    print("read point: a sweep of two rows is refused")
    table = {"vdd": numpy.array([1.2, 1.3])}
    table.update({name: numpy.array([10e-6, 10e-6]) for name in harness.OUTPUTS})
    with pytest.raises(ValueError, match="found 2"):
        trim_bench.read_point(write_table(tmp_path / "sweep.dat", table))


@pytest.mark.parametrize("case", ["no_iout3.txt", "ragged.txt", "text_field.txt", "empty.txt", "nan_value.txt"])
def test_read_point_refuses_a_garbled_file(case):
    print(f"read point: refusing {case}")
    with pytest.raises(ValueError):
        trim_bench.read_point(CASES / case)


def test_read_point_refuses_a_missing_file(tmp_path):
    print("read point: refusing a missing file")
    with pytest.raises(OSError):
        trim_bench.read_point(tmp_path / "missing.dat")


def test_steps_deck(tmp_path):
    print("steps deck: pins on parameters, an operating point and a file at each code")
    setup = harness.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "scora.spice")
    deck = trim_bench.steps_deck(setup).splitlines()
    assert deck[0] == "SCORA trim steps, operating point at every code"
    assert f".include {setup.header}" in deck and f".include {setup.netlist}" in deck
    assert ".param bit0=0 bit1=0 bit2=0 bit3=0" in deck
    assert "rpd pd 0 1k" in deck
    for bit in range(4):
        assert f"vt{bit} t{bit}src 0 {{vdd*bit{bit}}}" in deck
        assert f"rt{bit} t{bit}src trim{bit} 1k" in deck
        assert not any(line.startswith(f"vt{bit} ") and "{vdd*0}" in line for line in deck)
    for index in range(4):
        assert f"vo{index} o{index} 0 0.6" in deck
        assert f"ren{index} vdd en{index} 1k" in deck
    assert harness.TOP_INSTANCE in deck
    assert deck.count("op") == 16 and deck.count("reset") == 16

    # Check each code's settings ahead of its operating point
    control = deck[deck.index(".control"):]
    for code in range(16):
        written = control.index(f"wrdata step_point_{code}.dat iout0 iout1 iout2 iout3")
        point = written - 5
        assert control[point] == "op" and control[point - 1] == "reset"
        assert control[point - 5:point - 1] == [f"alterparam bit{bit}={(code >> bit) & 1}" for bit in range(4)]


# Runs outside signoff

def test_bench_outside_signoff_fails(part, capsys):
    print("trim bench: no run folder")
    part.delenv("SIGNOFF_DIR")
    status, figures, lines = run_main(capsys)
    assert (status, figures) == (1, [])
    assert any("must run under signoff" in line for line in lines)
    assert simulated_runs() == []



# Settled outputs

def test_settled_outputs_reads_each_output():
    print("settled outputs: four different currents at code 8")
    currents = (10.0, 10.1, 10.2, 10.3)
    settled = trim_bench.settled_outputs(transient_table(currents), 8)
    assert list(settled) == harness.OUTPUTS
    assert list(settled.values()) == pytest.approx(currents, rel=1e-9)


@pytest.mark.parametrize("currents, passes", [
    ((15.1,) * 4, True),
    ((5.1,) * 4, True),
    ((10.1, 10.1, 10.1, 15.2), False),
    ((5.0, 10.1, 10.1, 10.1), False),
])
def test_settled_outputs_band_is_half_the_nominal(currents, passes):
    print(f"settled outputs: {currents} at code 8 {'pass' if passes else 'fail'}")
    table = transient_table(currents)
    if passes:
        assert trim_bench.settled_outputs(table, 8)
    else:
        with pytest.raises(trim_bench.Refused, match="outside 5.05 to 15.15 uA at code 8"):
            trim_bench.settled_outputs(table, 8)


def test_settled_outputs_names_a_dead_output():
    print("settled outputs: iout2 dead")
    with pytest.raises(trim_bench.Refused, match=r"^no current at code 8 \(iout2 0 uA\)$"):
        trim_bench.settled_outputs(transient_table((10.1, 10.1, 0.0, 10.1)), 8)


@pytest.mark.parametrize("release, tau, passes", [(1e-6, 0.5e-6, True), (1e-6, 1.5e-6, False), (8.5e-6, 0.1e-6, False)])
def test_settled_outputs_refuses_an_unsettled_output(release, tau, passes):
    print(f"settled outputs: release at {release * 1e6:g} us with tau {tau * 1e6:g} us")
    table = transient_table((10.1,) * 4, release=release, tau=tau)
    if passes:
        assert trim_bench.settled_outputs(table, 8)
    else:
        with pytest.raises(trim_bench.Refused, match="has not settled"):
            trim_bench.settled_outputs(table, 8)


# Transient reading

def test_read_release_accepts_a_full_run(tmp_path):
    print("read release: a full transient is read")
    table = trim_bench.read_release(write_table(tmp_path / "release.dat", transient_table((10.1,) * 4)))
    assert table["iout3"][-1] == pytest.approx(10.1e-6, rel=1e-6)


def test_read_release_refuses_a_short_run(tmp_path):
    print("read release: a transient that stops at 5 us is refused")
    with pytest.raises(ValueError, match="stops at"):
        trim_bench.read_release(write_table(tmp_path / "short.dat", transient_table((10.1,) * 4, stop=5e-6)))


@pytest.mark.parametrize("case", ["no_iout3.txt", "ragged.txt", "text_field.txt", "empty.txt", "nan_value.txt"])
def test_read_release_refuses_a_garbled_file(case):
    print(f"read release: refusing {case}")
    with pytest.raises(ValueError):
        trim_bench.read_release(CASES / case)


def test_read_release_refuses_a_missing_file(tmp_path):
    print("read release: refusing a missing file")
    with pytest.raises(OSError):
        trim_bench.read_release(tmp_path / "missing.dat")


# Deck

@pytest.mark.parametrize("code, levels", [(5, {0: 1, 1: 0, 2: 1, 3: 0}), (8, {0: 0, 1: 0, 2: 0, 3: 1}),
                                          (14, {0: 0, 1: 1, 2: 1, 3: 1})])
def test_release_deck(tmp_path, code, levels):
    print(f"release deck: code {code} drives bits {levels}")
    setup = harness.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "scora.spice")
    deck = trim_bench.release_deck(setup, code).splitlines()
    assert deck[0] == f"SCORA trim search, release at code {code}"
    assert f".include {setup.header}" in deck and f".include {setup.netlist}" in deck
    assert "vpd pdsrc 0 pwl(0 {vdd} 1e-06 {vdd} 1.001e-06 0)" in deck
    assert "rpd pdsrc pd 1k" in deck
    for bit, level in levels.items():
        assert f"vt{bit} t{bit}src 0 {{vdd*{level}}}" in deck
        assert f"rt{bit} t{bit}src trim{bit} 1k" in deck
    for index in range(4):
        assert f"vo{index} o{index} 0 0.6" in deck
        assert f"ren{index} vdd en{index} 1k" in deck
    assert "xdut vdd 0 pd trim0 trim1 trim2 trim3 en0 en1 en2 en3 o0 o1 o2 o3 scora" in deck
    assert "tran 5e-09 1e-05" in deck
    assert f"wrdata release_{code}.dat iout0 iout1 iout2 iout3" in deck
