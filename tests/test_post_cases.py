"""Benches with several cases: every case judged in one call of scora.post."""

import math
import os
import shlex
import subprocess
import tomllib

import numpy
import pytest

from conftest import FIGURE
from scora import measure, post
from test_post import CASES, OUTPUTS, ROOT, loop_sweep, noise_sweep, operating_point, run, temperature_sweep, \
    transient, write

DEAD_UA = 3.0
LOG100 = math.log(100)


def nominal(code):
    return measure.nominal_ua(code)


def guard_point(path, code, dead=False):
    return operating_point(path, [DEAD_UA if dead else nominal(code)] * 4)


def guard_transient(path, code, dead=False):
    return transient(path, [DEAD_UA if dead else nominal(code)] * 4)


# One kit per multi-case command: the codes its bench runs, a good case of a given figure, and the command

class Settle:
    """Supply ramps: each case starts at its own time, one settles from below and one from above."""
    name, figure, pick, codes = "settle", "settle_us", max, (8, 8)
    values = (1.5, 2.5)

    @staticmethod
    def per_case(n):
        return f"settle_{n}_us"

    def case(self, folder, n, code, value, dead=False):
        start = 2e-6 + 4e-6 * n
        tau = value * 1e-6 / LOG100
        sign = 1 if n % 2 else -1
        taus = numpy.roll([tau * 0.5, tau, tau * 0.7, tau * 0.3], n)

        def output(tau_k):
            after = lambda time: nominal(code) * (1 + sign * numpy.exp(-(time - start) / tau_k))
            return lambda time: numpy.where(time < start, 0.0, after(numpy.maximum(time, start)))

        currents = [DEAD_UA] * 4 if dead else [output(tau_k) for tau_k in taus]
        name = transient(folder / f"ramp_{n}.txt", currents, stop=start + 18e-6)
        return {"file": name, "guard": name, "code": code, "start": f"{start:g}"}

    def argv(self, cases):
        return ["settle", *(c["file"] for c in cases), "--start", *(c["start"] for c in cases),
                "--code", *(str(c["code"]) for c in cases), "--guard", *(c["guard"] for c in cases)]


class Drift:
    """Temperature sweeps with drifts of either sign."""
    name, figure, pick, codes = "drift", "ppm_per_c", max, (0, 8, 15)
    values = (100.0, 40.0, 70.0)

    @staticmethod
    def per_case(n):
        return f"drift_{n}_ppm_per_c"

    def case(self, folder, n, code, value, dead=False):
        sweep = temperature_sweep(folder / f"drift_{n}.txt", value if n % 2 else -value)
        return {"file": sweep, "guard": guard_point(folder / f"point_{n}.txt", code, dead), "code": code}

    def argv(self, cases):
        return ["drift", *(c["file"] for c in cases),
                "--code", *(str(c["code"]) for c in cases), "--guard", *(c["guard"] for c in cases)]


class Mean:
    """Supply current after power-down, a large current before it."""
    name, figure, pick, codes = "mean", "idd_na", max, (0, 15)
    values = (40.0, 25.0)

    @staticmethod
    def per_case(n):
        return f"idd_na_{n}"

    def case(self, folder, n, code, value, dead=False):
        time = numpy.arange(0, 40e-6 + 5e-9, 10e-9)
        idd = numpy.where(time < 38.5e-6, 50e-6, value * 1e-9)
        name = write(folder / f"powerdown_{n}.txt", {"time": time, "idd": idd})
        return {"file": name, "guard": guard_transient(folder / f"working_{n}.txt", code, dead), "code": code}

    def argv(self, cases):
        return ["mean", *(c["file"] for c in cases), "--column", "idd", "--scale", "1e9", "--name", "idd_na",
                "--code", *(str(c["code"]) for c in cases), "--guard", *(c["guard"] for c in cases)]


class Noise:
    name, figure, pick, codes = "noise", "pa_rthz", max, (8, 15)
    values = (5.5, 3.0)

    @staticmethod
    def per_case(n):
        return f"pa_rthz_{n}"

    def case(self, folder, n, code, value, dead=False):
        sweep = noise_sweep(folder / f"noise_{n}.txt", value)
        return {"file": sweep, "guard": guard_point(folder / f"point_{n}.txt", code, dead), "code": code}

    def argv(self, cases):
        return ["noise", *(c["file"] for c in cases), "--at", "1e5",
                "--code", *(str(c["code"]) for c in cases), "--guard", *(c["guard"] for c in cases)]


class Loop:
    """Two-pole loops crossing at 1.3 MHz, the second pole placed for the margin asked."""
    name, figure, pick, codes = "loop", "pm_deg", min, (0, 15)
    values = (50.0, 62.0)
    crossing = 1.3e6

    @staticmethod
    def per_case(n):
        return f"pm_{n}_deg"

    def case(self, folder, n, code, value, dead=False):
        pole2 = self.crossing / math.tan(math.radians(180 - math.degrees(math.atan(1300)) - value))
        sweep = loop_sweep(folder / f"loop_{n}.txt", self.crossing, pole2)
        return {"file": sweep, "guard": guard_point(folder / f"point_{n}.txt", code, dead), "code": code}

    def argv(self, cases):
        return ["loop", *(c["file"] for c in cases),
                "--code", *(str(c["code"]) for c in cases), "--guard", *(c["guard"] for c in cases)]


KITS = [Settle(), Drift(), Mean(), Noise(), Loop()]
TOLERANCE = {"settle": dict(rel=2e-3), "drift": dict(rel=1e-6), "mean": dict(rel=1e-6), "noise": dict(rel=1e-5),
             "loop": dict(abs=0.3)}


def build(kit, folder, dead=None):
    """Every case of the kit's bench, case `dead` with its outputs stuck."""
    return [kit.case(folder, n, code, value, dead=(n == dead))
            for n, (code, value) in enumerate(zip(kit.codes, kit.values))]


def figure_lines(lines):
    return [line for line in lines if FIGURE.fullmatch(line)]


def assert_refused(result, reason):
    code, figures, lines = result
    assert code != 0
    assert figures == {} and figure_lines(lines) == []
    assert any(reason in line for line in lines), lines
    assert any("no figure" in line for line in lines), lines


# Good cases

@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_worst_case_is_the_figure(tmp_path, monkeypatch, capsys, kit, reverse):
    cases = build(kit, tmp_path)
    values = list(kit.values)
    if reverse:
        cases, values = cases[::-1], values[::-1]
    code, figures, lines = run(kit.argv(cases), tmp_path, monkeypatch, capsys)
    assert code == 0
    expected = {kit.figure: kit.pick(values)} | {kit.per_case(n): value for n, value in enumerate(values)}
    assert set(figures) == set(expected)
    assert len(figure_lines(lines)) == len(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, **TOLERANCE[kit.name]), name


# A dead case fails the row wherever it stands

@pytest.mark.parametrize("kit, dead", [(kit, dead) for kit in KITS for dead in range(len(kit.codes))],
                         ids=lambda value: getattr(value, "name", str(value)))
def test_dead_case_fails(tmp_path, monkeypatch, capsys, kit, dead):
    cases = build(kit, tmp_path, dead=dead)
    for order in (cases, cases[::-1]):
        assert_refused(run(kit.argv(order), tmp_path, monkeypatch, capsys), "guard failed")


# Garbled, missing or unusable traces

def garble(path, how):
    """Spoil one row in the middle of a trace, as a broken run or a bad disk would."""
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    if how == "letter":
        lines[middle] = lines[middle].replace("0", "O", 1)
    elif how == "ragged":
        lines[middle] = " ".join(fields[:-1])
    elif how == "nan":
        lines[middle] = " ".join(fields[:-1] + ["nan"])
    elif how == "cut":
        lines[middle:] = [" ".join(fields[:-1])]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
@pytest.mark.parametrize("how", ["letter", "ragged", "nan", "cut", "missing", "empty"])
@pytest.mark.parametrize("where", [0, -1], ids=["first", "last"])
def test_garbled_trace_fails(tmp_path, monkeypatch, capsys, kit, how, where):
    cases = build(kit, tmp_path)
    path = tmp_path / cases[where]["file"]
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    else:
        garble(path, how)
    result = run(kit.argv(cases), tmp_path, monkeypatch, capsys)
    assert_refused(result, "post: error:")
    assert any(line.startswith("post: error:") and path.name in line for line in result[2])


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
@pytest.mark.parametrize("case", ["ragged.txt", "text_field.txt", "nan_value.txt", "no_iout3.txt", "header_only.txt",
                                  "missing.txt"])
@pytest.mark.parametrize("where", [0, -1], ids=["first", "last"])
def test_garbled_guard_fails(tmp_path, monkeypatch, capsys, kit, case, where):
    cases = build(kit, tmp_path)
    cases[where]["guard"] = str(CASES / case)
    result = run(kit.argv(cases), tmp_path, monkeypatch, capsys)
    assert_refused(result, "post: error:")
    assert any(line.startswith("post: error:") and case.split(".")[0] in line for line in result[2])


@pytest.mark.parametrize("kit", KITS, ids=lambda kit: kit.name)
def test_repaired_trace_passes_again(tmp_path, monkeypatch, capsys, kit):
    cases = build(kit, tmp_path)
    path = tmp_path / cases[-1]["file"]
    garble(path, "letter")
    assert_refused(run(kit.argv(cases), tmp_path, monkeypatch, capsys), "not a number")
    path.write_text(path.read_text().replace("O", "0"))
    code, figures, _ = run(kit.argv(cases), tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures[kit.figure] == pytest.approx(kit.pick(kit.values), **TOLERANCE[kit.name])


def test_loop_with_wrong_sign_fails(tmp_path, monkeypatch, capsys):
    kit = Loop()
    cases = build(kit, tmp_path)
    path = tmp_path / cases[1]["file"]
    table = numpy.loadtxt(path, skiprows=1)
    write(path, {"frequency": table[:, 0], "loop_re": -table[:, 1], "loop_im": -table[:, 2]})
    assert_refused(run(kit.argv(cases), tmp_path, monkeypatch, capsys), "sign")


def test_unsettled_case_fails(tmp_path, monkeypatch, capsys):
    kit = Settle()
    cases = build(kit, tmp_path)
    ripple = lambda time: 10 + 0.5 * numpy.sin(2 * numpy.pi * time / 0.8e-6 + 1.0)
    cases[0]["file"] = cases[0]["guard"] = transient(tmp_path / "ripple.txt", (10, ripple, 10, 10), stop=22e-6)
    for order in (cases, cases[::-1]):
        assert_refused(run(kit.argv(order), tmp_path, monkeypatch, capsys), "still outside")


# Options that do not pair with the traces

@pytest.mark.parametrize("argv", [
    ["drift", "a.txt", "b.txt", "--code", "0", "15", "--guard", "a0.txt"],
    ["drift", "a.txt", "b.txt", "--code", "0", "8", "15", "--guard", "a0.txt", "b0.txt"],
    ["drift", "a.txt", "a.txt", "--code", "0", "--guard", "a0.txt", "b0.txt"],
    ["settle", "a.txt", "b.txt", "--start", "1e-6", "2e-6", "3e-6", "--code", "8", "--guard", "a.txt", "b.txt"],
    ["noise", "a.txt", "b.txt", "--at", "1e5", "--shares", "s.txt", "--code", "8", "--guard", "a.txt", "b.txt"],
    ["function", "a.txt", "b.txt", "--code", "8", "15", "0"],
    ["psrr", "a.txt", "--at", "1e6", "--code", "8", "15", "--guard", "a.txt"],
])
def test_unpaired_options_fail(argv):
    with pytest.raises(SystemExit) as stop:
        post.main(argv)
    assert stop.value.code != 0


# The post lines of the configuration, run as signoff runs them

CONFIGURATION = ROOT / "signoff" / "scora.toml"
MULTI_CASE = {"function": 2, "ramp": 3, "ramp_overshoot": 3, "drift": 3, "powerdown": 9, "noise": 2, "loop": 2,
              "loop_bypass": 2}


def post_lines():
    benches = tomllib.loads(CONFIGURATION.read_text())["bench"]
    return {bench["name"]: bench["post"] for bench in benches if "post" in bench}


def shares(path):
    path.write_text("onoise_spectrum = 3e-12\nonoise_n.xdut.xm1 = 2e-12\nonoise_n.xdut.xm1_id = 2e-12\n")


def stand_in_files(folder, argv, dead=None):
    """Good traces under the names that a post line reads, case `dead` with its outputs stuck at 3 uA."""
    args = post.parser().parse_args(argv)
    cases, problem = post.cases_of(args)
    assert problem is None, problem
    # A guard that several cases share is stuck for all of them
    stuck = None if dead is None else cases[dead].get("guard", cases[dead]["file"])
    for n, case in enumerate(cases):
        outputs = DEAD_UA if n == dead or case.get("guard") == stuck else nominal(case["code"])
        stop = case.get("start", 0) + 18e-6
        time = numpy.arange(0, stop + 25e-9, 50e-9)
        ramp = numpy.where(time < case.get("start", 0), 0.0, outputs * 1e-6)
        level = {name: ramp for name in OUTPUTS}
        trace = folder / case["file"]
        if args.command in ("function", "settle", "overshoot"):
            write(trace, {"time": time} | level)
        elif args.command == "mean":
            write(trace, {"time": time} | {args.column.lower(): numpy.full(time.size, 1 / args.scale)} | level)
        elif args.command == "drift":
            write(trace, {"temp-sweep": numpy.arange(-20, 86, 5.0)} | {name: numpy.full(22, 1e-5) for name in OUTPUTS})
        elif args.command == "loop":
            loop_sweep(trace, 1.3e6, 1.3e6 * 3)
        elif args.command == "noise":
            noise_sweep(trace, 3.0)
        else:
            write(trace, {"frequency": numpy.logspace(3, 7, 9), "psrr_db": numpy.full(9, 20.0)})
        if case.get("guard", case["file"]) != case["file"]:
            write(folder / case["guard"], {"time": time} | level)
        if "shares" in case:
            shares(folder / case["shares"])
    return cases


def run_post_line(line, folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", line], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout.splitlines()


def test_post_lines_are_one_call_each():
    for name, line in post_lines().items():
        words = shlex.split(line)
        assert words[:3] == ["python3", "-m", "scora.post"], line
        assert not {";", "&&", "||", "|", "for", "do", "done"} & set(words), line
        assert "$" not in line, line
        args = post.parser().parse_args(words[3:])
        if hasattr(args, "run"):
            # The enable command reads its traces by role; its line is run in test_post_enable
            continue
        cases, problem = post.cases_of(args)
        assert problem is None, problem
        assert len(cases) == MULTI_CASE.get(name, 1), name


@pytest.mark.parametrize("bench", ["wake", "supply", "mismatch", "psrr", *MULTI_CASE])
def test_post_line_judges_every_case(tmp_path, bench):
    line = post_lines()[bench]
    argv = shlex.split(line)[3:]
    cases = stand_in_files(tmp_path, argv)
    status, lines = run_post_line(line, tmp_path)
    assert status == 0, lines
    assert len(figure_lines(lines)) >= 1
    for dead in range(len(cases)):
        stand_in_files(tmp_path, argv, dead=dead)
        status, lines = run_post_line(line, tmp_path)
        if bench == "function":
            # The function figure is the deviation itself, so outputs stuck at 3 uA read 70 %
            assert status == 0, lines
            assert "error_pct = 70" in lines and f"error_{dead}_pct = 70" in lines
            continue
        assert status != 0
        assert figure_lines(lines) == []
        assert any("guard failed" in line for line in lines)
    stand_in_files(tmp_path, argv)
    (tmp_path / cases[-1]["file"]).write_text(" time iout0\n 0 1e-5 1e-5\n")
    status, lines = run_post_line(line, tmp_path)
    assert status != 0
    assert figure_lines(lines) == []
