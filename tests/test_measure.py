"""Measurement and reader tests."""

import math
import pathlib

import numpy
import pytest

from scora import measure
from scora.wrdata import read_wrdata, require, scale_name

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def first_order_step(t0=1e-6, tau=0.5e-6, final=10e-6, start_value=0.0, stop=20e-6, step=5e-9):
    time = numpy.arange(0, stop + step / 2, step)
    values = numpy.where(time < t0, start_value, final + (start_value - final) * numpy.exp(-(time - t0) / tau))
    return time, values


def two_pole_loop(crossing, pole1, pole2, pole3=None, sign=1.0, low=10.0, high=1e9, per_decade=20):
    freq = numpy.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)
    poles = [pole for pole in (pole1, pole2, pole3) if pole]
    dc = math.prod(math.hypot(1, crossing / pole) for pole in poles)
    gain = sign * dc / numpy.prod([1 + 1j * freq / pole for pole in poles], axis=0)
    expected = 180 - sum(math.degrees(math.atan(crossing / pole)) for pole in poles)
    return freq, gain.real, gain.imag, expected


# Trim code

def test_ratio_and_nominal():
    print("ratio: code 0, 8 and 15")
    assert measure.ratio(0) == pytest.approx(0.85)
    assert measure.ratio(8) == pytest.approx(1.01)
    assert measure.ratio(15) == pytest.approx(1.15)
    assert measure.nominal_ua(8) == pytest.approx(10.1)
    assert measure.ratio(numpy.int64(3)) == pytest.approx(0.91)


@pytest.mark.parametrize("code", [-1, 16, 8.0, "8", None, True])
def test_ratio_refuses_bad_code(code):
    print(f"ratio: refusing {code!r}")
    with pytest.raises(ValueError):
        measure.ratio(code)


# Guard

def test_guard_accepts_nominal_at_mid_code():
    print("guard: 10 uA at code 8")
    assert measure.guard([10.0, 10.0, 10.0, 10.0], 8)
    assert measure.guard([8.6, 11.6], 8)


@pytest.mark.parametrize("currents", [[0.0, 10.0, 10.0, 10.0], [10.0, 10.0, 10.0, 3.0], [11.7], [8.5]])
def test_guard_refuses_dead_stuck_and_out_of_band(currents):
    print(f"guard: refusing {currents} uA at code 8")
    assert not measure.guard(currents, 8)


def test_guard_follows_code():
    print("guard: 10 uA is too high for code 0 and fine for code 15")
    assert not measure.guard([10.0], 0)
    assert measure.guard([10.0], 15)
    assert not measure.guard([11.0], 8, band=0.05)


@pytest.mark.parametrize("currents", [[], [10.0, math.nan], [math.inf]])
def test_guard_refuses_bad_input(currents):
    print(f"guard: bad input {currents}")
    with pytest.raises(ValueError):
        measure.guard(currents, 8)


def test_guard_window_of_transient():
    print("guard: last 1 us of a 20 us run, refusal of a 14 us run")
    time = numpy.linspace(0, 20e-6, 201)
    samples = measure.last_samples(time, time)
    assert samples.size == 11
    assert samples.min() == pytest.approx(19e-6)
    measure.last_samples(numpy.linspace(0, 15e-6, 151), numpy.ones(151))
    with pytest.raises(ValueError, match="guard needs"):
        measure.last_samples(numpy.linspace(0, 14e-6, 141), numpy.ones(141))


# Final value

def test_final_value_is_time_weighted():
    print("final value: ramp with uneven samples")
    time = numpy.array([0, 5, 9.0, 9.9, 9.95, 10.0]) * 1e-6
    assert measure.final_value(time, time) == pytest.approx(9.5e-6, rel=1e-12)
    assert measure.final_value(time, time, window=2e-6) == pytest.approx(9e-6, rel=1e-12)


def test_final_value_refuses_short_trace():
    print("final value: trace shorter than the window")
    with pytest.raises(ValueError):
        measure.final_value([0, 0.5e-6], [1, 1])
    with pytest.raises(ValueError):
        measure.final_value([0], [1])
    with pytest.raises(ValueError):
        measure.final_value([0, 2e-6, 1e-6, 3e-6], [1, 1, 1, 1])


# Settling

def test_settle_first_order_rise():
    time, values = first_order_step()
    expected = 0.5e-6 * math.log(100)
    value = measure.settle_time(time, values, 1e-6)
    print(f"settle: rising step {value * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert value == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time(time, values, 0.0) == pytest.approx(expected + 1e-6, rel=1e-3)
    assert measure.settle_time(time, values, 1e-6, band=0.02) == pytest.approx(0.5e-6 * math.log(50), rel=1e-3)


def test_settle_first_order_fall():
    time, values = first_order_step(start_value=20e-6, tau=0.25e-6)
    expected = 0.25e-6 * math.log(100)
    value = measure.settle_time(time, values, 1e-6)
    print(f"settle: falling step {value * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert value == pytest.approx(expected, rel=1e-3)


def test_settle_takes_last_exit():
    time = numpy.array([0, 2, 4, 5, 6, 7, 20]) * 1e-6
    values = numpy.array([0, 1.0, 1.0, 1.2, 1.2, 1.0, 1.0]) * 10e-6
    value = measure.settle_time(time, values, 0.0)
    print(f"settle: ramp out of and back into the band, last exit {value * 1e6:.4f} us")
    assert value == pytest.approx(6.95e-6, rel=1e-9)
    assert measure.settle_time(time, values, 5e-6) == pytest.approx(1.95e-6, rel=1e-9)
    assert measure.settle_time(time, values, 6.5e-6) == pytest.approx(0.45e-6, rel=1e-9)
    assert measure.settle_time(time, values, 7e-6) == 0.0


def test_settle_never_leaving_band_is_zero():
    print("settle: flat trace")
    time = numpy.linspace(0, 20e-6, 101)
    assert measure.settle_time(time, numpy.full(101, 10e-6), 2e-6) == 0.0


def test_settle_unsettled_trace_is_infinite():
    print("settle: trace still moving at the end")
    time = numpy.linspace(0, 20e-6, 101)
    assert math.isinf(measure.settle_time(time, time, 2e-6))


@pytest.mark.parametrize("start", [-1e-6, 21e-6])
def test_settle_refuses_start_outside_trace(start):
    print(f"settle: start {start} s outside the trace")
    time, values = first_order_step()
    with pytest.raises(ValueError, match="outside the trace"):
        measure.settle_time(time, values, start)


# Box drift

def test_box_drift_of_line():
    temps = numpy.arange(-20, 85.1, 5)
    currents = 10e-6 * (1 + 100e-6 * (temps - 32.5))
    value = measure.box_drift_ppm(temps, currents)
    print(f"drift: straight line {value:.4f} ppm/C, expected 100")
    assert value == pytest.approx(100, rel=1e-9)
    assert measure.box_drift_ppm(temps[::-1], currents[::-1]) == pytest.approx(100, rel=1e-9)


def test_box_drift_of_parabola():
    temps = numpy.array([-20, 32.5, 85])
    currents = 10e-6 * (1 + 0.0105 * ((temps - 32.5) / 52.5) ** 2)
    value = measure.box_drift_ppm(temps, currents)
    print(f"drift: parabola {value:.4f} ppm/C, expected 99.3049")
    assert value == pytest.approx(0.0105 / (1.007 * 105) * 1e6, rel=1e-9)


@pytest.mark.parametrize("temps, currents", [
    ([-20, 85], [1e-5, 1.1e-5]),
    ([27, 27, 27], [1e-5, 1.1e-5, 1e-5]),
    ([-20, 27, 85], [1e-5, 1e-5]),
    ([-20, 27, 85], [0, 0, 0]),
])
def test_box_drift_refuses_bad_input(temps, currents):
    print(f"drift: refusing {temps}")
    with pytest.raises(ValueError):
        measure.box_drift_ppm(temps, currents)


# Phase margin

@pytest.mark.parametrize("pole2_ratio, pole3_ratio", [(1.0, None), (math.sqrt(3), None), (math.sqrt(3), math.sqrt(3))])
def test_phase_margin_of_known_loop(pole2_ratio, pole3_ratio):
    crossing = 1.3e6
    pole3 = crossing * pole3_ratio if pole3_ratio else None
    freq, real, imag, expected = two_pole_loop(crossing, 1e3, crossing * pole2_ratio, pole3)
    value = measure.phase_margin(freq, real, imag)
    print(f"loop: margin {value:.3f} deg, expected {expected:.3f} deg")
    assert value == pytest.approx(expected, abs=0.3)


def test_phase_margin_on_coarse_sweep():
    freq, real, imag, expected = two_pole_loop(1.3e6, 1e3, 1.3e6, per_decade=5)
    value = measure.phase_margin(freq, real, imag)
    print(f"loop: coarse sweep margin {value:.3f} deg, expected {expected:.3f} deg")
    assert value == pytest.approx(expected, abs=1.0)


def test_phase_margin_with_negative_margin():
    freq, real, imag, expected = two_pole_loop(1.3e6, 1e3, 1.3e6 / math.sqrt(3), 1.3e6 / math.sqrt(3))
    value = measure.phase_margin(freq, real, imag)
    print(f"loop: unstable margin {value:.3f} deg, expected {expected:.3f} deg")
    assert expected < 0
    assert value == pytest.approx(expected, abs=0.5)


def test_phase_margin_takes_first_crossing():
    freq = numpy.array([1e3, 1e4, 1e5, 1e6, 1e7])
    gain = numpy.array([10, 0.5, 2, 0.5, 0.1]) * numpy.exp(-1j * numpy.radians([0, 60, 100, 120, 150]))
    value = measure.phase_margin(freq, gain.real, gain.imag)
    fraction = math.log(10) / math.log(20)
    print(f"loop: first of two crossings, margin {value:.3f} deg")
    assert value == pytest.approx(180 - 60 * fraction, abs=1e-9)


def test_phase_margin_refusals():
    print("loop: low gain, no crossing and wrong sign")
    freq, real, imag, _ = two_pole_loop(1e6, 1e3, 1e6)
    with pytest.raises(ValueError, match="lowest frequency"):
        measure.phase_margin(freq, real * 1e-6, imag * 1e-6)
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(freq[freq < 5e5], real[freq < 5e5], imag[freq < 5e5])
    with pytest.raises(ValueError, match="sign"):
        measure.phase_margin(freq, -real, -imag)
    with pytest.raises(ValueError):
        measure.phase_margin(freq[::-1], real[::-1], imag[::-1])


# Spectra

def test_value_at_is_log_log():
    freq = numpy.array([1e3, 1e4, 1e6])
    density = 2e-12 * numpy.sqrt(1e5 / freq)
    value = measure.value_at(freq, density, 1e5)
    print(f"noise: {value * 1e12:.4f} pA/rtHz at 100 kHz, expected 2")
    assert value == pytest.approx(2e-12, rel=1e-9)
    assert measure.value_at(freq, density, 1e6) == pytest.approx(density[-1], rel=1e-12)


def test_value_at_refusals():
    print("noise: outside the data and non-positive density")
    freq = numpy.array([1e3, 1e4, 1e6])
    with pytest.raises(ValueError, match="outside the data"):
        measure.value_at(freq, [1e-12, 1e-12, 1e-12], 1e7)
    with pytest.raises(ValueError, match="outside the data"):
        measure.value_at(freq, [1e-12, 1e-12, 1e-12], 10)
    with pytest.raises(ValueError):
        measure.value_at(freq, [1e-12, 0, 1e-12], 1e5)


def test_db_at_is_linear_in_log_frequency():
    freq = numpy.array([1e3, 1e4, 1e7])
    level = 20 + 10 * numpy.log10(freq / 1e3)
    value = measure.db_at(freq, level, 1e6)
    print(f"psrr: {value:.4f} dB at 1 MHz, expected 50")
    assert value == pytest.approx(50, rel=1e-12)
    with pytest.raises(ValueError):
        measure.db_at(freq, level, 2e7)


# Output error

def test_error_pct():
    print("error: four outputs in both orders")
    currents = [9.5, 10.2, 10.0, 10.1]
    assert measure.error_pct(currents) == pytest.approx(5.0)
    assert measure.error_pct(currents[::-1]) == pytest.approx(5.0)
    assert measure.error_pct([10.0] * 4) == 0.0
    assert measure.error_pct([10.3], target_ua=10.1) == pytest.approx(100 * 0.2 / 10.1)
    with pytest.raises(ValueError):
        measure.error_pct([])


# Reader

def test_read_ngspice_transient():
    table = read_wrdata(CASES / "ngspice_tran.txt")
    print(f"reader: ngspice transient, {len(table['time'])} rows")
    assert list(table) == ["time", "iout0", "iout1", "iout2", "iout3"]
    assert scale_name(table) == "time"
    assert table["time"][-1] == pytest.approx(16e-6)
    assert table["iout1"][-1] == pytest.approx(10.1e-6, rel=1e-6)


def test_read_ngspice_transient_settling():
    table = read_wrdata(CASES / "ngspice_tran.txt")
    edge = 1 - 5 * (1 - math.exp(-0.2))
    expected = 0.5e-6 * math.log((1 - edge) / 0.01)
    value = measure.settle_time(table["time"], table["iout0"], 1.1e-6)
    print(f"reader: ngspice RC settles in {value * 1e6:.3f} us, expected {expected * 1e6:.3f} us")
    assert value == pytest.approx(expected, abs=0.05e-6)


def test_read_ngspice_complex_columns():
    table = read_wrdata(CASES / "ngspice_ac.txt")
    print(f"reader: ngspice AC columns {list(table)}")
    assert list(table) == ["frequency", "v(out)", "v(out).imag"]
    response = table["v(out)"] + 1j * table["v(out).imag"]
    pole = numpy.interp(-45, numpy.degrees(numpy.angle(response))[::-1], table["frequency"][::-1])
    assert pole == pytest.approx(1 / (2 * math.pi * 0.5e-6), rel=0.05)


def test_read_lower_case_and_duplicates(tmp_path):
    print("reader: upper-case names and a third duplicate")
    path = tmp_path / "upper.txt"
    path.write_text(" TIME  IOUT0\n 0 1e-5\n 1e-6 1e-5\n")
    assert list(read_wrdata(path)) == ["time", "iout0"]
    path.write_text(" frequency v v v\n 1 2 3 4\n")
    with pytest.raises(ValueError, match="more than twice"):
        read_wrdata(path)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no data"),
    ("no_header.txt", "column names"),
    ("ragged.txt", "fields"),
    ("text_field.txt", "not a number"),
    ("nan_value.txt", "non-finite"),
    ("blank_line.txt", "fields"),
])
def test_read_refuses_garbled_file(name, message):
    print(f"reader: refusing {name}")
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)


def test_read_refuses_missing_file_and_column():
    print("reader: missing file and missing column")
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such_file.txt")
    table = read_wrdata(CASES / "no_iout3.txt")
    with pytest.raises(ValueError, match="missing column iout3"):
        require(table, ["time", "iout0", "iout3"], "no_iout3.txt")


@pytest.mark.parametrize("text", ["1_000", "0x10", "1e999", "--1", "1.0.0"])
def test_read_refuses_odd_numbers(tmp_path, text):
    print(f"reader: refusing field {text}")
    path = tmp_path / "odd.txt"
    path.write_text(f" time iout0\n 0 {text}\n")
    with pytest.raises(ValueError):
        read_wrdata(path)
