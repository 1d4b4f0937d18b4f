import math

import numpy as np
import pytest

from newkel import measure
from newkel.measure import MeasureError

TEMPS = np.arange(0.0, 71.0)


# TRIM ERROR

def test_trim_error_of_a_straight_line_is_zero():
    volts = 0.9 - 3e-3 * (TEMPS - 35)
    assert measure.trim_error(TEMPS, volts, 0.9, -3e-3, 20, 50) == pytest.approx(0, abs=1e-9)


def test_trim_error_catches_a_slope_off_by_two():
    volts = 0.9 - 3e-3 * (TEMPS - 35)
    # read with half the slope, 15 C away the reading doubles its distance from 35 C
    assert measure.trim_error(TEMPS, volts, 0.9, -1.5e-3, 20, 50) == pytest.approx(15.0, rel=1e-6)
    assert measure.trim_error(TEMPS, volts, 0.9, -6e-3, 20, 50) == pytest.approx(7.5, rel=1e-6)


def test_trim_error_rejects_a_rising_slope():
    volts = 0.9 - 3e-3 * (TEMPS - 35)
    with pytest.raises(MeasureError):
        measure.trim_error(TEMPS, volts, 0.9, 3e-3, 20, 50)


def test_trim_error_of_a_known_offset_and_window():
    volts = 0.9 - 3e-3 * (TEMPS - 35) + 1.5e-3 * (TEMPS >= 45)
    assert measure.trim_error(TEMPS, volts, 0.9, -3e-3, 20, 50) == pytest.approx(0.5)
    assert measure.trim_error(TEMPS, volts, 0.9, -3e-3, 30, 42) == pytest.approx(0, abs=1e-9)


def test_trim_error_needs_the_whole_window():
    with pytest.raises(MeasureError):
        measure.trim_error(TEMPS[:40], 0.9 - 3e-3 * TEMPS[:40], 0.9, -3e-3, 20, 50)


# SLOPE

@pytest.mark.parametrize("order", [1, -1])
def test_least_slope_picks_the_flattest_segment_in_either_order(order):
    slopes = np.array([-3.4e-3, -2.6e-3, -3.0e-3])[::order]
    temps = np.array([0.0, 10.0, 20.0, 30.0])
    volts = np.concatenate([[1.0], 1.0 + np.cumsum(slopes * 10)])
    assert measure.least_slope(temps, volts) == pytest.approx(2.6e-3)


def test_best_fit_slope_sign():
    assert measure.best_fit_slope(TEMPS, 1 - 3e-3 * TEMPS) == pytest.approx(-3e-3)


def test_nonlinearity_of_a_parabola():
    # V = a T^2 over 0 to 70: the least-squares line leaves a known peak residual
    a = 1e-6
    volts = 1.0 - 3e-3 * TEMPS + a * TEMPS ** 2
    slope, offset = np.polyfit(TEMPS, volts, 1)
    peak = np.max(np.abs(volts - slope * TEMPS - offset))
    assert measure.nonlinearity(TEMPS, volts) == pytest.approx(peak / abs(slope))
    # continuous limit: end residual a L^2 / 6 over a fitted slope of -3e-3 + a L
    assert measure.nonlinearity(TEMPS, volts) == pytest.approx(a * 70 ** 2 / 6 / (3e-3 - a * 70), rel=0.03)


def test_nonlinearity_of_a_line_is_zero():
    assert measure.nonlinearity(TEMPS, 1 - 3e-3 * TEMPS) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("temps, volts", [
    ([], []),
    ([0, 1], [1.0]),
    ([0, 1, 2], [1.0, float("nan"), 0.9]),
    ([0, 2, 1], [1.0, 0.9, 0.8]),
])
def test_garbled_series_fail(temps, volts):
    with pytest.raises(MeasureError):
        measure.nonlinearity(temps, volts)


# SETTLING

def exponential(final, start_value, tau, start=1e-6, stop=40e-6, points=4001):
    times = np.linspace(0, stop, points)
    values = np.where(times < start, start_value,
                      final + (start_value - final) * np.exp(-(times - start) / tau))
    return times, values


@pytest.mark.parametrize("start_value", [0.0, 1.8])
def test_settle_time_of_an_exponential_from_below_and_above(start_value):
    final, tau = 0.9, 2e-6
    times, values = exponential(final, start_value, tau)
    expected = tau * math.log(abs(start_value - final) / 1e-3)
    assert measure.settle_time(times, values, final, 1e-3, start=1e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_counts_from_its_start():
    times, values = exponential(0.9, 0.0, 2e-6, start=5e-6)
    late = measure.settle_time(times, values, 0.9, 1e-3, start=5e-6)
    early = measure.settle_time(times, values, 0.9, 1e-3, start=0.0)
    assert early - late == pytest.approx(5e-6, rel=1e-3)


def test_a_run_that_never_settles_fails():
    times, values = exponential(0.9, 0.0, 20e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(times, values, 0.9, 1e-3, start=1e-6)


def test_a_dead_circuit_against_its_dc_value_fails():
    times = np.linspace(0, 200e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(times, np.zeros_like(times), 0.9, 1e-3)


def test_settled_from_the_start_is_zero():
    times = np.linspace(0, 1e-5, 11)
    assert measure.settle_time(times, np.full(11, 0.9), 0.9, 1e-3) == 0.0


def test_final_check():
    measure.final_check(0.9004, 0.9, 5.0e-6, 5.1e-6)
    with pytest.raises(measure.NotSettled):
        measure.final_check(0.9012, 0.9, 5.0e-6, 5.0e-6)
    with pytest.raises(measure.NotSettled):
        measure.final_check(0.8988, 0.9, 5.0e-6, 5.0e-6)
    with pytest.raises(measure.NotSettled):
        measure.final_check(0.9, 0.9, 4.0e-6, 5.0e-6)
    with pytest.raises(measure.NotSettled):
        measure.final_check(0.9, 0.9, 6.0e-6, 5.0e-6)


@pytest.mark.parametrize("args", [
    (0.9, 0.9, 0.1e-6, 0.0),
    (float("nan"), 0.9, 5e-6, 5e-6),
    (0.9, float("inf"), 5e-6, 5e-6),
])
def test_final_check_refuses_a_dead_dc_solution_or_garbage(args):
    with pytest.raises(MeasureError) as caught:
        measure.final_check(*args)
    assert not isinstance(caught.value, measure.NotSettled)


# TIMED FIGURE

def test_timed_figure_of_a_settling_run():
    final, tau = 0.9, 2e-6
    times, values = exponential(final, 0.0, tau)
    seconds, settled = measure.timed_figure(times, values, final, 5e-6, 5e-6, 1e-3, 1e-6)
    assert settled
    assert seconds == pytest.approx(tau * math.log(0.9 / 1e-3), rel=0.01)


def test_timed_figure_of_a_dead_circuit_is_the_run_length():
    # the reference never starts, OUT rests far from the running DC value
    times = np.linspace(0, 200e-6, 2001)
    values = np.full_like(times, 1.61)
    seconds, settled = measure.timed_figure(times, values, 1.029, 0.2e-6, 5.1e-6, 1e-3, 0.0)
    assert not settled
    assert seconds == pytest.approx(200e-6)


def test_timed_figure_counts_the_bound_from_its_start():
    times = np.linspace(0, 41e-6, 411)
    values = np.zeros_like(times)
    seconds, settled = measure.timed_figure(times, values, 0.9, 5e-6, 5e-6, 1e-3, 1e-6)
    assert not settled
    assert seconds == pytest.approx(40e-6)


def test_timed_figure_with_the_value_right_but_the_current_wrong_is_a_bound():
    final = 0.9
    times, values = exponential(final, 0.0, 2e-6)
    seconds, settled = measure.timed_figure(times, values, final, 2.5e-6, 5e-6, 1e-3, 1e-6)
    assert not settled
    assert seconds == pytest.approx(39e-6)


@pytest.mark.parametrize("case", ["nan", "short", "dead_dc"])
def test_timed_figure_refuses_garbage(case):
    times, values = exponential(0.9, 0.0, 2e-6)
    dc_current = 5e-6
    if case == "nan":
        values = values.copy()
        values[-1] = float("nan")
    elif case == "short":
        times, values = times[:1], values[:1]
    else:
        dc_current = 0.0
    with pytest.raises(MeasureError):
        measure.timed_figure(times, values, 0.9, 5e-6, dc_current, 1e-3, 1e-6)


# WAKE-UP

def test_peak_in_either_order():
    times = np.array([0.0, 1e-6, 3e-6, 4e-6])
    values = np.array([0.2, 1.67, 0.9, 0.95])
    assert measure.peak(times, values) == pytest.approx(1.67)
    assert measure.peak(times, values[::-1]) == pytest.approx(1.67)


def test_peak_of_a_negative_waveform_keeps_its_sign():
    assert measure.peak([0.0, 1.0, 2.0], [-3e-6, -1e-6, -2e-6]) == pytest.approx(-1e-6)


def test_charge_of_a_constant_current():
    times = np.linspace(0, 10e-6, 11)
    assert measure.charge(times, np.full(11, 3e-6), 10e-6) == pytest.approx(30e-12)
    assert measure.charge(times, np.full(11, -3e-6), 10e-6) == pytest.approx(-30e-12)
    # stop between two points
    assert measure.charge(times, np.full(11, 3e-6), 4.5e-6) == pytest.approx(13.5e-12)


def test_charge_of_a_ramp_on_unequal_steps():
    # a linear current integrates exactly, Q = k t^2 / 2
    times = np.array([0.0, 0.1e-6, 0.3e-6, 1.7e-6, 2.0e-6, 6.5e-6, 10e-6])
    currents = 2.0 * times
    assert measure.charge(times, currents, 10e-6) == pytest.approx(1e-10)
    assert measure.charge(times, currents, 5e-6) == pytest.approx(25e-12)


def test_charge_weighs_each_step_by_its_length():
    # 4 uA for 1 us, down to zero over the next 1 us, then a long idle step
    times = np.array([0.0, 1e-6, 2e-6, 10e-6])
    currents = np.array([4e-6, 4e-6, 0.0, 0.0])
    assert measure.charge(times, currents, 10e-6) == pytest.approx(6e-12)
    assert measure.charge(times[::-1] * -1 + 10e-6, currents[::-1], 10e-6) == pytest.approx(6e-12)


def test_wake_charge_counts_until_the_last_entry_into_the_band():
    # in the band from 10 to 20 us, out again, back for good at 30 us
    times = np.linspace(0, 50e-6, 501)
    values = np.where(times < 10e-6, 0.0, 0.9)
    values = np.where((times > 20e-6) & (times < 30e-6), 1.2, values)
    currents = np.full_like(times, 3e-6)
    coulombs, seconds = measure.wake_charge(times, values, currents, 0.9, 1e-3)
    assert seconds == pytest.approx(30e-6, abs=0.11e-6)
    assert coulombs == pytest.approx(90e-12, rel=0.005)


def test_wake_charge_of_an_exponential_with_a_falling_current():
    final, tau = 0.9, 2e-6
    times, values = exponential(final, 0.0, tau, start=0.0)
    currents = 5e-6 + 20e-6 * np.exp(-times / tau)
    coulombs, seconds = measure.wake_charge(times, values, currents, final, 1e-3)
    expected_time = tau * math.log(0.9 / 1e-3)
    expected = 5e-6 * expected_time + 20e-6 * tau * (1 - math.exp(-expected_time / tau))
    assert seconds == pytest.approx(expected_time, rel=0.01)
    assert coulombs == pytest.approx(expected, rel=0.01)


def test_wake_charge_of_a_run_that_never_settles_fails():
    times, values = exponential(0.9, 0.0, 20e-6)
    with pytest.raises(measure.NotSettled):
        measure.wake_charge(times, values, np.full_like(times, 5e-6), 0.9, 1e-3)


@pytest.mark.parametrize("case", ["missing", "empty", "short_currents", "short_values",
                                  "repeated_time", "falling_time", "nan_current", "nan_value"])
def test_wake_figures_refuse_garbage(case):
    times = np.linspace(0, 10e-6, 11)
    values = np.full(11, 0.9)
    currents = np.full(11, 5e-6)
    if case == "missing":
        currents = None
    elif case == "empty":
        times, values, currents = np.array([]), np.array([]), np.array([])
    elif case == "short_currents":
        currents = currents[:-1]
    elif case == "short_values":
        values = values[:-1]
    elif case == "repeated_time":
        times[5] = times[4]
    elif case == "falling_time":
        times = times[::-1]
    elif case == "nan_current":
        currents[3] = float("nan")
    else:
        values[3] = float("nan")
    with pytest.raises(MeasureError):
        measure.wake_charge(times, values, currents, 0.9, 1e-3)
    if case != "short_values" and case != "nan_value":
        with pytest.raises(MeasureError):
            measure.charge(times, currents, 5e-6)
        with pytest.raises(MeasureError):
            measure.peak(times, currents)


def test_charge_refuses_a_stop_outside_the_run():
    times = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasureError):
        measure.charge(times, np.full(11, 5e-6), 11e-6)
    with pytest.raises(MeasureError):
        measure.charge(times, np.full(11, 5e-6), -1e-6)


# PHASE MARGIN

def two_pole(freqs, gain, pole1, pole2):
    s = 1j * freqs
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_two_poles():
    freqs = np.logspace(0, 9, 3601)
    gain, pole1, pole2 = 1e4, 30.0, 1e6
    loop = two_pole(freqs, gain, pole1, pole2)
    margin, unity = measure.phase_margin(freqs, loop)
    # the analytic crossing of the same function
    crossing = freqs[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(crossing, rel=0.01)
    assert 70 < margin < 78


def test_phase_margin_with_a_third_pole_is_less():
    freqs = np.logspace(0, 9, 3601)
    two = two_pole(freqs, 1e4, 30.0, 1e6)
    three = two / (1 + 1j * freqs / 5e5)
    assert measure.phase_margin(freqs, three)[0] < measure.phase_margin(freqs, two)[0] - 20


def test_phase_margin_fails_on_positive_feedback_and_no_crossing():
    freqs = np.logspace(0, 9, 901)
    with pytest.raises(MeasureError):
        measure.phase_margin(freqs, -two_pole(freqs, 1e4, 30.0, 1e6))
    with pytest.raises(MeasureError):
        measure.phase_margin(freqs, np.full(len(freqs), 10.0 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin(freqs, np.full(len(freqs), 0.5 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin(freqs[:-1], two_pole(freqs, 1e4, 30.0, 1e6))
