"""Figures taken from simulated waveforms and sweeps."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


class NotSettled(MeasureError):
    """The run ended away from the circuit's DC state."""


def series(xs, ys, least=2):
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape:
        raise MeasureError("the two series differ in length")
    if len(xs) < least:
        raise MeasureError(f"need at least {least} points, got {len(xs)}")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise MeasureError("a point is not finite")
    if np.any(np.diff(xs) <= 0):
        raise MeasureError("the abscissa must rise strictly")
    return xs, ys


# TRIM AND SLOPE

def reading_temperature(volts, v35, slope, trim_temp=35.0):
    """Temperature read through the trimmed point, slope in V/C."""
    if not slope < 0 or not math.isfinite(slope):
        raise MeasureError(f"slope {slope!r} must be negative and finite")
    return trim_temp + (np.asarray(volts, dtype=float) - v35) / slope


def trim_error(temps, volts, v35, slope, low, high, trim_temp=35.0):
    """Worst |read - true| in C over temperatures low to high."""
    temps, volts = series(temps, volts)
    inside = (temps >= low - 1e-9) & (temps <= high + 1e-9)
    if not np.any(inside) or temps[inside][0] > low + 1e-9 or temps[inside][-1] < high - 1e-9:
        raise MeasureError(f"the sweep does not reach {low} to {high} C")
    read = reading_temperature(volts[inside], v35, slope, trim_temp)
    return float(np.max(np.abs(read - temps[inside])))


def least_slope(temps, volts):
    """Least |dV/dT| between neighbouring points, in the units of volts per C."""
    temps, volts = series(temps, volts)
    return float(np.min(np.abs(np.diff(volts) / np.diff(temps))))


def best_fit_slope(temps, volts):
    temps, volts = series(temps, volts)
    slope, _ = np.polyfit(temps, volts, 1)
    return float(slope)


def nonlinearity(temps, volts):
    """Largest deviation from the least-squares line, in C."""
    temps, volts = series(temps, volts, least=3)
    slope, offset = np.polyfit(temps, volts, 1)
    if slope == 0:
        raise MeasureError("the output does not move with temperature")
    residual = volts - (slope * temps + offset)
    return float(np.max(np.abs(residual)) / abs(slope))


# SETTLING

def settle_time(times, values, final, band, start=0.0):
    """Time from start until values stay within band of final.

    Raises when the last point is still outside the band, because a run that
    never settles must not pass. A run that is inside the band from start
    returns 0.
    """
    times, values = series(times, values)
    if not band > 0:
        raise MeasureError("band must be positive")
    if start < times[0] or start > times[-1]:
        raise MeasureError("start lies outside the run")
    error = np.abs(values - final)
    if error[-1] > band:
        raise NotSettled(f"still {error[-1] * 1e3:.3f} mV from final at the end of the run")
    after = times >= start
    outside = np.nonzero(after & (error > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    # interpolate the crossing back into the band
    t0, t1 = times[last], times[last + 1]
    e0, e1 = error[last], error[last + 1]
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start)


def final_check(end_value, dc_value, end_current, dc_current, band=1e-3, current_share=0.05):
    """Raises unless the end of a transient matches the separate DC solution."""
    for name, value in (("end value", end_value), ("DC value", dc_value),
                        ("end current", end_current), ("DC current", dc_current)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    if dc_current <= 0:
        raise MeasureError(f"DC current {dc_current * 1e6:.4f} uA, so the DC solution is not running")
    if abs(end_value - dc_value) > band:
        raise NotSettled(f"end of run {end_value:.6f} V against DC {dc_value:.6f} V")
    if abs(end_current - dc_current) > current_share * dc_current:
        raise NotSettled(f"end current {end_current * 1e6:.4f} uA against DC {dc_current * 1e6:.4f} uA")


def timed_figure(times, values, dc_value, end_current, dc_current, band, start):
    """Time from start until values stay within band of the DC value, and whether they did.

    A run that ends away from its DC state, in value or in supply current,
    never reached it, so its time is at least the run's length from start:
    that lower bound is returned with False. A bench keeps its runs longer
    than its limit, so the bound fails the row, where a crash would only
    void it. Garbled input still raises.
    """
    times, values = series(times, values)
    try:
        final_check(values[-1], dc_value, end_current, dc_current, band)
        return settle_time(times, values, dc_value, band, start), True
    except NotSettled:
        if start < times[0] or start > times[-1]:
            raise MeasureError("start lies outside the run") from None
        return float(times[-1] - start), False


# WAKE-UP

def peak(times, values):
    """Largest value of a waveform."""
    times, values = series(times, values)
    return float(np.max(values))


def charge(times, currents, stop):
    """Trapezoidal integral of currents from the first point to stop, on the given time steps."""
    times, currents = series(times, currents)
    if not times[0] <= stop <= times[-1]:
        raise MeasureError("stop lies outside the run")
    inside = times < stop
    edges = np.append(times[inside], stop)
    levels = np.append(currents[inside], np.interp(stop, times, currents))
    return float(np.sum(np.diff(edges) * (levels[1:] + levels[:-1]) / 2))


def wake_charge(times, values, currents, final, band):
    """Charge drawn from the first point until values stay within band of final, and that time.

    The end is the last entry into the band, so a waveform that leaves the
    band again counts the charge until it comes back for good.
    """
    times, values = series(times, values)
    _, currents = series(times, currents)
    settled = settle_time(times, values, final, band, start=times[0])
    return charge(times, currents, times[0] + settled), settled


# LOOP GAIN

def phase_margin(freqs, gain):
    """Phase margin in degrees from complex loop gain, at its first unity crossing."""
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != gain.shape or len(freqs) < 2:
        raise MeasureError("frequency and gain differ in length or are too short")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(gain))):
        raise MeasureError("a point is not finite")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("frequencies must rise strictly")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never crosses unity")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    if abs(math.degrees(phase[0])) > 45:
        raise MeasureError("loop gain at the lowest frequency is not positive, so the loop is not negative feedback")
    # interpolate on log frequency and log magnitude
    x0, x1 = math.log(freqs[k - 1]), math.log(freqs[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = y0 / (y0 - y1) if y0 != y1 else 1.0
    crossing_phase = phase[k - 1] + share * (phase[k] - phase[k - 1])
    unity = math.exp(x0 + share * (x1 - x0))
    margin = 180.0 + math.degrees(crossing_phase)
    return float(margin), float(unity)
