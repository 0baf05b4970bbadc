"""Model records tests."""

import json

import numpy
import pytest

from scora import measure, model, model_records, trim

from conftest import load_case

fake = load_case("fake_ngspice")
SCORA = model.Model(core=model.Core(dtmost=model.Dtmost(*fake.LAW), unit=model.Resistor(*fake.UNIT)),
                    mirror=model.Mirror(base=fake.BASE, weights=fake.WEIGHTS, gate=(0.6, 4e-4),
                                        transconductance=(3e-4,)),
                    opamp=model.Opamp(offset=fake.OFFSET_V, gain=fake.GAIN, reference_v=0.6),
                    filter=model.Filter(resistance=(fake.FILTER_OHM[0],), capacitance=(fake.FILTER_F,)))
SPREAD = model.Spread(ratio=0.0015, branches=0.001, core=0.0025, offset_v=0.25e-3)
STILL = model.Spread(ratio=0.0, branches=0.0, core=0.0, offset_v=0.0)

# The terms bench fits its own model near the corner alone, so the records must not take it
LOCAL_MODEL = model.Model(core=SCORA.core, mirror=model.Mirror(base=(0.5,), weights=((0.01,),) * 4, gate=(0.6,),
                                                              transconductance=(3e-4,)),
                          opamp=SCORA.opamp, filter=SCORA.filter)


def write_model(path, **changes):
    record = {"corner": "typical", "temp_c": 27.0, "model": model.to_dict(SCORA)}
    record.update(changes)
    path.write_text(json.dumps(record))
    return path


def write_terms(path, spread=SPREAD, **changes):
    record = {"corner": "typical", "temp_c": 27.0, "model": model.to_dict(LOCAL_MODEL), "noise": {},
              "spread": spread if isinstance(spread, (dict, type(None))) else vars(spread)}
    record.update(changes)
    path.write_text(json.dumps(record))
    return path


def test_load_reads_written_records(tmp_path):
    print("records: the curves bench's model and the terms bench's spread load back")
    corner, scora, spread = model_records.load(write_model(tmp_path / "model.json"), write_terms(tmp_path / "t.json"))
    assert corner == "typical" and spread == SPREAD
    assert model.output_current(scora, 27.0, 8) == pytest.approx(model.output_current(SCORA, 27.0, 8), rel=1e-12)


@pytest.mark.parametrize("garble", ["missing", "not json", "no spread", "no mismatch term", "spread short",
                                    "model broken", "other corner"])
def test_load_refuses_a_bad_record(tmp_path, garble):
    print(f"records: refusing records where one is {garble}")
    model_path, terms_path = write_model(tmp_path / "model.json"), write_terms(tmp_path / "terms.json")
    if garble == "missing":
        terms_path.unlink()
    elif garble == "not json":
        model_path.write_text("{corner: typical")
    elif garble == "no spread":
        record = json.loads(terms_path.read_text())
        del record["spread"]
        terms_path.write_text(json.dumps(record))
    elif garble == "no mismatch term":
        write_terms(terms_path, spread=None)
    elif garble == "spread short":
        write_terms(terms_path, spread={"ratio": 0.001})
    elif garble == "model broken":
        write_model(model_path, model={"core": {}})
    else:
        write_terms(terms_path, corner="slow_cold")
    with pytest.raises(ValueError):
        model_records.load(model_path, terms_path)


def test_trim_range_lists_every_code_with_its_drift():
    print("records: the trim range has 16 rising codes and each code's box drift")
    lines = model_records.trim_range("typical", SCORA)
    rows = [line.split() for line in lines[3:]]
    assert [int(row[0]) for row in rows] == list(trim.CODES)
    at_27 = [model.output_current(SCORA, 25.0, code) * 1e6 for code in trim.CODES]
    assert [float(row[4]) for row in rows] == pytest.approx(at_27, abs=1e-4)
    assert numpy.all(numpy.diff(at_27) > 0)
    curve = model.output_curve(SCORA, model_records.TEMPS_C, 15)
    assert float(rows[15][-1]) == pytest.approx(measure.box_drift_ppm(model_records.TEMPS_C, curve), abs=0.01)


def test_still_samples_all_pick_the_nominal_code():
    print("records: with no spread every sample picks the code of the nominal model")
    table = {code: model.output_current(SCORA, 27.0, code) * 1e6 for code in trim.CODES}
    expected = trim.choose(table)
    lines = model_records.trimmed_spread("typical", SCORA, STILL, samples=20)
    assert lines[-1] == f"codes picked: {expected.code}: 20"
    assert f"sigma 0.0000 uA, {expected.current_ua:.4f} to {expected.current_ua:.4f} uA" in lines[3]


def test_sample_spread_follows_the_mismatch_term():
    print("records: 1000 samples spread as the model's mismatch sigma and trim to within a step")
    lines = model_records.trimmed_spread("typical", SCORA, SPREAD)
    untrimmed = float(lines[2].split("sigma/mean ")[1])
    assert untrimmed == pytest.approx(model.mismatch_sigma(SCORA, 27.0, SPREAD), rel=0.08)
    low, high = (float(value) for value in lines[3].split("uA, ")[2].split(" uA")[0].split(" to "))
    assert 9.85 < low < high < 10.15
    assert "outside 9.8 to 10.2 uA: 0 of 1000" in lines[4]


def test_sample_current_matches_the_terms():
    print("records: one sample's current from its terms equals a direct evaluation")
    terms = model.sample_terms(SCORA, 60.0)
    direct = model.sample_current(SCORA, 60.0, 5, 0.002, -0.003, 0.4e-3, 0.001)
    assert terms.current(SCORA.mirror.ratio(60.0, 5) * 1.002, -0.003, 0.4e-3, 0.001) == pytest.approx(direct, rel=1e-12)
    assert model.sample_current(SCORA, 60.0, 5) == pytest.approx(model.output_current(SCORA, 60.0, 5), rel=1e-12)


def test_main_writes_the_records_and_refuses_a_bad_one(tmp_path, capsys):
    print("records: the command writes its file, and exits 1 on a bad record")
    good, terms = write_model(tmp_path / "good.json"), write_terms(tmp_path / "terms.json")
    out = tmp_path / "records.txt"
    assert model_records.main(["--models", str(good), "--terms", str(terms), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("Generated by python3 -m scora.model_records")
    assert "## typical: trim search on 1000 model samples" in text
    bad = tmp_path / "bad.json"
    bad.write_text("[]")
    assert model_records.main(["--models", str(good), str(bad), "--terms", str(terms), str(terms),
                               "--out", str(tmp_path / "other.txt")]) == 1
    assert model_records.main(["--models", str(good), "--terms", str(terms), str(terms),
                               "--out", str(tmp_path / "other.txt")]) == 1
    assert not (tmp_path / "other.txt").exists()
    assert "records: error" in capsys.readouterr().out
