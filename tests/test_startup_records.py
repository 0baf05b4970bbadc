"""Start-up records tests."""

import pytest

from conftest import CASES
from scora import startup_records

CONFIG = """include = "signoff/scora.toml"

[[spec]]
name = "startup_2ms_slow_cold_samples"
figure = "ramp_2ms.settle_us"
max = {limit}
samples = 300
corners = ["slow_cold"]
"""


def write_config(folder, limit=5):
    path = folder / "startup.toml"
    path.write_text(CONFIG.format(limit=limit))
    return str(path)


def write_sample(run, sample, case="startup_settled.log", settle=None, seed=None, corner="slow_cold"):
    """A sample folder as signoff sim leaves it, with the post.log of a case, or none."""
    folder = run / "spec" / "ramp_2ms" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.option seed={sample if seed is None else seed} reltol=1e-4 method=gear\n")
    if case == "startup_ngspice_error.log":
        (folder / "run.log").write_text((CASES / case).read_text())
    elif case is not None:
        text = (CASES / case).read_text()
        if settle is not None:
            text = text.replace("settle_us = 1.25", f"settle_us = {settle}")
        (folder / "post.log").write_text(text)
    return folder


def generate(tmp_path, count, limit=5, run=None):
    out = tmp_path / "record.txt"
    code = startup_records.main([write_config(tmp_path, limit), "--corner", "slow_cold", str(count),
                                 str(run or tmp_path / "run"), "--commit", "abc1234", "--out", str(out)])
    return code, out.read_text() if out.exists() else None


def rows(text):
    """Sample rows of the record by sample number, as their cells."""
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0].isdigit():
            found[int(cells[0])] = cells
    return found


def test_settled_sample_is_written_with_its_figures(tmp_path):
    print("records: one settled sample keeps its settle time, seed and currents")
    write_sample(tmp_path / "run", 1, seed=17)
    code, text = generate(tmp_path, 1)
    assert code == 0
    assert rows(text)[1] == ["1", "17", "1.2500", "9.7000 to 9.8000", "pass"]
    assert "on commit abc1234" in text.splitlines()[0]
    assert "1 of 1 samples settle within 5 us" in text


@pytest.mark.parametrize("settle, passes", [(4.99, True), (5.01, False), (2.6, True)])
def test_limit_is_the_configuration_row(tmp_path, settle, passes):
    print(f"records: {settle} us against the row's 5 us")
    write_sample(tmp_path / "run", 1, settle=settle)
    code, text = generate(tmp_path, 1)
    assert (code == 0) == passes
    assert rows(text)[1][2] == f"{settle:.4f}"
    assert rows(text)[1][4] == "pass" if passes else rows(text)[1][4].startswith("fail: settles in")


def test_a_tighter_row_fails_a_sample_that_passes_at_5_us(tmp_path):
    print("records: 2.6 us fails a 2.5 us row, so the limit is read and not assumed")
    write_sample(tmp_path / "run", 1, settle=2.6)
    code, text = generate(tmp_path, 1, limit=2.5)
    assert code == 1
    assert "above 2.5 us" in rows(text)[1][4]


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)], ids=["rising", "falling"])
def test_summary_names_the_slowest_sample_in_either_order(tmp_path, order):
    print(f"records: samples settling in {order[0]} and {order[1]} us")
    for sample, settle in enumerate(order, 1):
        write_sample(tmp_path / "run", sample, settle=settle)
    code, text = generate(tmp_path, 2)
    assert code == 0
    slowest = order.index(3.0) + 1
    assert f"settling 1 to 3 us (slowest sample {slowest})" in text


@pytest.mark.parametrize("case, reason", [
    (None, "no post.log"),
    ("startup_ngspice_error.log", "Timestep too small; time = 0.00123"),
    ("startup_refused.log", "guard failed"),
    ("startup_garbled.log", "garbled settle_us"),
    ("startup_twice.log", "settle_us printed 2 times"),
    ("startup_negative.log", "impossible settle_us"),
    ("startup_no_currents.log", "iout0_ua printed 0 times"),
])
def test_sample_without_a_figure_is_a_failure(tmp_path, case, reason):
    print(f"records: a sample with {case or 'no post.log'} is written as a failure")
    write_sample(tmp_path / "run", 1)
    write_sample(tmp_path / "run", 2, case=case)
    code, text = generate(tmp_path, 2)
    assert code == 1
    assert rows(text)[1][4] == "pass"
    assert rows(text)[2][2] == "none" and rows(text)[2][4].startswith("fail:")
    assert reason in rows(text)[2][4]
    assert "1 of 2 samples settle within 5 us" in text and "failed samples 2" in text


def test_missing_sample_folder_is_a_failure(tmp_path):
    print("records: a run that stopped after 2 of 3 samples records the third as a failure")
    write_sample(tmp_path / "run", 1)
    write_sample(tmp_path / "run", 2)
    code, text = generate(tmp_path, 3)
    assert code == 1
    assert rows(text)[3] == ["3", "unknown", "none", "none", "fail: no run folder"]


def test_sample_beyond_the_count_is_refused(tmp_path):
    print("records: a run folder with more samples than asked for is refused")
    for sample in (1, 2, 3):
        write_sample(tmp_path / "run", sample)
    code, text = generate(tmp_path, 2)
    assert code == 1 and text is None


def test_missing_run_folder_is_refused(tmp_path):
    print("records: no run folder writes no record")
    code, text = generate(tmp_path, 4, run=tmp_path / "absent")
    assert code == 1 and text is None


def test_corner_without_a_row_is_refused(tmp_path):
    print("records: a corner that no row names writes no record")
    write_sample(tmp_path / "run", 1, corner="fast_hot")
    out = tmp_path / "record.txt"
    code = startup_records.main([write_config(tmp_path), "--corner", "fast_hot", "1", str(tmp_path / "run"),
                                 "--commit", "abc1234", "--out", str(out)])
    assert code == 1 and not out.exists()


@pytest.mark.parametrize("count", ["0", "four", "-2"])
def test_bad_sample_count_is_refused(tmp_path, count):
    print(f"records: sample count {count!r} is refused")
    write_sample(tmp_path / "run", 1)
    out = tmp_path / "record.txt"
    code = startup_records.main([write_config(tmp_path), "--corner", "slow_cold", count, str(tmp_path / "run"),
                                 "--commit", "abc1234", "--out", str(out)])
    assert code == 1 and not out.exists()


def test_garbled_configuration_is_refused(tmp_path):
    print("records: an unreadable configuration writes no record")
    write_sample(tmp_path / "run", 1)
    config = tmp_path / "startup.toml"
    config.write_text("[[spec]\nname = ")
    out = tmp_path / "record.txt"
    code = startup_records.main([str(config), "--corner", "slow_cold", "1", str(tmp_path / "run"),
                                 "--commit", "abc1234", "--out", str(out)])
    assert code == 1 and not out.exists()
