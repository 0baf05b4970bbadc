"""Wiring resistance of the core's strings from an rc extraction."""

import pathlib

import pytest

from scora import wiring

CASES = pathlib.Path(__file__).resolve().parent / "cases"
HEADS_R1 = 10 * 15.0 / 11
HEADS_R2 = 38 * 15.0 / 11
UNIT = 260.0 * 19.84 / 4 + 2 * 35.0 / 4


def figures(name):
    return {item["name"]: item for item in wiring.strings(CASES / name)}


def test_known_wiring():
    found = figures("wiring_r2a_worst.spice")

    # Check the ends, the links in series and the split link and the two DT2 terminals in parallel
    assert found["r1"]["between"] == pytest.approx(1.0 + 4 * 4.0 + 1.5, abs=1e-6)
    assert found["r2a"]["between"] == pytest.approx(1.0 + 18 * 5.0 + 1.0, abs=1e-6)
    assert found["r2b"]["between"] == pytest.approx(1.0 + 18 * 4.0 + 1.0, abs=1e-6)

    # Take the heads' contacts off and count the bodies
    assert found["r1"]["wiring"] == pytest.approx(18.5 - HEADS_R1, abs=1e-6)
    assert found["r2a"]["wiring"] == pytest.approx(92.0 - HEADS_R2, abs=1e-6)
    assert found["r1"]["body"] == pytest.approx(5 * UNIT, rel=1e-6)
    assert found["r2b"]["body"] == pytest.approx(19 * UNIT, rel=1e-6)


def test_head_contact():
    assert wiring.head_contact(4.0) == pytest.approx(15.0 / 11)
    assert wiring.head_contact(2.0) == pytest.approx(15.0 / 6)


@pytest.mark.parametrize("name, worst, share", [("wiring_r2a_worst.spice", "r2a", (92.0 - HEADS_R2) / (19 * UNIT)),
                                                ("wiring_r2b_worst.spice", "r2b", (92.0 - HEADS_R2) / (19 * UNIT))])
def test_worst_in_both_orders(name, worst, share, capsys):
    assert wiring.main([str(CASES / name)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"wiring: worst {worst}, {100 * share:.3f} %"


@pytest.mark.parametrize("name, says", [
    ("wiring_c_only.spice", "no wiring resistors"),
    ("wiring_no_va.spice", "no port va"),
    ("wiring_open.spice", "va does not reach vss"),
    ("wiring_unit_shorted.spice", "r2a holds 18.00 units"),
    ("wiring_under_heads.spice", "less than the"),
    ("wiring_garbled.spice", "'5.O' is no number"),
    ("no_such_file.spice", "No such file"),
])
def test_refused(name, says, capsys):
    assert wiring.main([str(CASES / name)]) == 1
    assert says in capsys.readouterr().err
