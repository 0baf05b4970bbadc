"""SCORA bench measurements."""

import math
import operator

import numpy

TARGET_UA = 10.0


def vector(values, name, minimum=1):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, at least {minimum} needed")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def trace(time, values, minimum=2):
    time = vector(time, "time", minimum)
    values = vector(values, "trace", minimum)
    if time.size != values.size:
        raise ValueError(f"time has {time.size} points, trace has {values.size}")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time is not in increasing order")
    return time, values


def sweep(freq, minimum=2):
    freq = vector(freq, "frequency", minimum)
    if freq[0] <= 0 or numpy.any(numpy.diff(freq) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    return freq


def ratio(code):
    """Output scale of the 4-bit trim code."""
    if isinstance(code, bool):
        raise ValueError(f"trim code must be an integer, got {code!r}")
    try:
        code = operator.index(code)
    except TypeError:
        raise ValueError(f"trim code must be an integer, got {code!r}") from None
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return 0.85 + 0.02 * code


def nominal_ua(code):
    return TARGET_UA * ratio(code)


def guard_limits(code, band=0.15):
    if not 0 < band < 1:
        raise ValueError(f"guard band {band} is outside 0 to 1")
    nominal = nominal_ua(code)
    return nominal * (1 - band), nominal * (1 + band)


def guard(currents_ua, code, band=0.15):
    """True when every current is within the band around the nominal of the code."""
    currents = vector(numpy.ravel(currents_ua), "guard currents")
    low, high = guard_limits(code, band)
    return bool(numpy.all((currents >= low) & (currents <= high)))


def guard_failures(samples_ua, code, band=0.15):
    """Describe every output whose samples leave the guard band of the code."""
    low, high = guard_limits(code, band)
    failures = []
    for name, samples in samples_ua.items():
        if not guard(samples, code, band):
            values = numpy.ravel(samples)
            failures.append(f"{name} reads {values.min():.4g} to {values.max():.4g} uA, "
                            f"outside {low:.2f} to {high:.2f} uA at code {code}")
    return failures


def last_samples(time, values, window=1e-6, minimum_run=15e-6):
    """Samples of a transient in its last window, for the guard."""
    time, values = trace(time, values)
    run = time[-1] - time[0]
    if run < minimum_run * (1 - 1e-9):
        raise ValueError(f"transient lasts {run * 1e6:.3g} us, the guard needs {minimum_run * 1e6:.3g} us")
    return values[time >= time[-1] - window]


def final_value(time, values, window=1e-6):
    """Time-weighted mean over the last window seconds."""
    time, values = trace(time, values)
    if window <= 0:
        raise ValueError(f"window {window} must be positive")
    begin = time[-1] - window
    if begin < time[0] - 1e-9 * window:
        raise ValueError(f"trace lasts {time[-1] - time[0]:.3g} s, shorter than the {window:.3g} s window")
    begin = max(begin, time[0])

    # Integrate from the interpolated window start
    inside = time > begin
    t = numpy.concatenate(([begin], time[inside]))
    v = numpy.concatenate(([numpy.interp(begin, time, values)], values[inside]))
    return float(numpy.sum((v[1:] + v[:-1]) / 2 * numpy.diff(t)) / (t[-1] - t[0]))


def settle_time(time, values, start, band=0.01, window=1e-6):
    """Time from start to the last exit from the band around the final value.

    Returns 0 when the trace stays in the band after start and infinity when
    it is still outside the band at its last sample.
    """
    time, values = trace(time, values)
    if not time[0] <= start <= time[-1]:
        raise ValueError(f"start {start:.4g} s is outside the trace ({time[0]:.4g} to {time[-1]:.4g} s)")
    final = final_value(time, values, window)
    if final == 0:
        raise ValueError("final value is zero, so the band is empty")
    tolerance = abs(final) * band

    # Trace from start on
    after = time > start
    t = numpy.concatenate(([start], time[after]))
    v = numpy.concatenate(([numpy.interp(start, time, values)], values[after]))
    outside = numpy.nonzero(numpy.abs(v - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == v.size - 1:
        return math.inf

    # Interpolate the crossing of the edge it left through
    edge = final + tolerance if v[last] > final else final - tolerance
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def overshoot_pct(time, values, start, window=1e-6):
    """Peak after start above the final value, in percent of the final value; 0 when it never exceeds it."""
    time, values = trace(time, values)
    if not time[0] <= start <= time[-1]:
        raise ValueError(f"start {start:.4g} s is outside the trace ({time[0]:.4g} to {time[-1]:.4g} s)")
    final = final_value(time, values, window)
    if final <= 0:
        raise ValueError(f"final value {final:.4g} is not positive")
    peak = max(float(numpy.interp(start, time, values)), float(numpy.max(values[time >= start])))
    return max(0.0, (peak / final - 1) * 100)


def box_drift_ppm(temps, currents):
    """Box-method drift in ppm/C."""
    temps = vector(temps, "temperature", 3)
    currents = vector(currents, "current", 3)
    if temps.size != currents.size:
        raise ValueError(f"temperature has {temps.size} points, current has {currents.size}")
    span = temps.max() - temps.min()
    if span == 0:
        raise ValueError("temperature span is zero")
    mean = currents.mean()
    if mean <= 0:
        raise ValueError(f"mean current {mean:.4g} is not positive")
    return float((currents.max() - currents.min()) / (mean * span) * 1e6)


def phase_margin(freq, loop_re, loop_im):
    """Phase margin in degrees at the first unity crossing of the loop gain."""
    freq = sweep(freq)
    gain = vector(loop_re, "loop_re", 2) + 1j * vector(loop_im, "loop_im", 2)
    if gain.size != freq.size:
        raise ValueError(f"frequency has {freq.size} points, loop gain has {gain.size}")
    magnitude = numpy.abs(gain)
    if magnitude[0] < 1:
        raise ValueError(f"|T| is {magnitude[0]:.4g} at {freq[0]:.4g} Hz, below 1 at the lowest frequency")

    # Refuse a loop gain written with the wrong sign
    if gain[0].real <= 0:
        raise ValueError(f"T is not positive at {freq[0]:.4g} Hz ({gain[0]:.4g}), check the sign of the loop gain")
    below = numpy.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError(f"|T| never falls below 1 up to {freq[-1]:.4g} Hz")

    # Interpolate the crossing in log f
    k = below[0]
    y = numpy.log(magnitude[k - 1:k + 1])
    fraction = -y[0] / (y[1] - y[0])
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180 + crossing)


def within(freq, at):
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:.4g} Hz is outside the data ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")


def value_at(freq, density, at):
    """Log-log interpolation of a spectrum."""
    freq = sweep(freq)
    density = vector(density, "density", 2)
    if density.size != freq.size:
        raise ValueError(f"frequency has {freq.size} points, density has {density.size}")
    if numpy.any(density <= 0):
        raise ValueError("density must be positive for log interpolation")
    within(freq, at)
    return float(numpy.exp(numpy.interp(math.log(at), numpy.log(freq), numpy.log(density))))


def db_at(freq, db, at):
    """Interpolation of a level in dB, linear in log f."""
    freq = sweep(freq)
    db = vector(db, "level", 2)
    if db.size != freq.size:
        raise ValueError(f"frequency has {freq.size} points, level has {db.size}")
    within(freq, at)
    return float(numpy.interp(math.log(at), numpy.log(freq), db))


def error_pct(currents_ua, target_ua=TARGET_UA):
    """Largest deviation from the target, in percent."""
    currents = vector(numpy.ravel(currents_ua), "currents")
    if target_ua <= 0:
        raise ValueError(f"target {target_ua} must be positive")
    return float(numpy.max(numpy.abs(currents - target_ua)) / target_ua * 100)


def window_mean(time, values, begin, end):
    """Time-weighted mean between begin and end."""
    time, values = trace(time, values)
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"window {begin:.4g} to {end:.4g} s is outside the trace ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > begin) & (time < end)
    t = numpy.concatenate(([begin], time[inside], [end]))
    v = numpy.concatenate(([numpy.interp(begin, time, values)], values[inside], [numpy.interp(end, time, values)]))
    return float(numpy.sum((v[1:] + v[:-1]) / 2 * numpy.diff(t)) / (end - begin))


def off_time(time, values, start, stop, reference, band=0.01):
    """Time from start to the last exit of the trace from within band * reference of zero, before stop.

    Returns infinity when the trace is still outside the band at stop.
    """
    time, values = trace(time, values)
    if reference <= 0:
        raise ValueError(f"reference {reference:.4g} is not positive")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"{start:.4g} to {stop:.4g} s is outside the trace ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = numpy.concatenate(([start], time[inside], [stop]))
    v = numpy.concatenate(([numpy.interp(start, time, values)], values[inside], [numpy.interp(stop, time, values)]))
    tolerance = reference * band
    outside = numpy.nonzero(numpy.abs(v) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == v.size - 1:
        return math.inf

    # Interpolate the crossing of the edge it left through
    edge = tolerance if v[last] > 0 else -tolerance
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def largest_move_pct(time, values, start, reference):
    """Largest deviation from the reference after start, in percent of the reference."""
    time, values = trace(time, values)
    if reference <= 0:
        raise ValueError(f"reference {reference:.4g} is not positive")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.4g} s is outside the trace ({time[0]:.4g} to {time[-1]:.4g} s)")
    after = numpy.concatenate(([numpy.interp(start, time, values)], values[time > start]))
    return float(numpy.max(numpy.abs(after - reference)) / reference * 100)
