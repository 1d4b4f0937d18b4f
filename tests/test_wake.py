import math

import pytest

from newkel import benches
from newkel.measure import MeasureError


# SEEDED WALK

def test_walk_reaches_the_temperature_in_short_steps():
    assert benches.walk_temps(0.0) == [30.0, 25.0, 20.0, 15.0, 10.0, 5.0, 0.0]
    assert benches.walk_temps(70.0) == [40.0, 45.0, 50.0, 55.0, 60.0, 65.0, 70.0]
    assert benches.walk_temps(37.0) == [37.0]
    assert benches.walk_temps(35.0) == [35.0]
    steps = benches.walk_temps(27.0)
    assert steps[-1] == 27.0 and len(steps) == 2


@pytest.mark.parametrize("temp", [float("nan"), float("inf")])
def test_walk_refuses_a_garbled_temperature(temp):
    with pytest.raises(ValueError):
        benches.walk_temps(temp)


# WORST OF THE WAKE-UP RUNS

def test_worst_wake_takes_each_worst_in_either_order():
    cold, hot = (40e-6, 0.2e-9, 0.30e-9), (25e-6, 9.0e-9, 0.45e-9)
    for results in ([cold, hot], [hot, cold]):
        latest, current, charge = benches.worst_wake(results)
        assert latest == 40e-6
        assert current == 9.0e-9
        assert charge == 0.45e-9


def test_worst_wake_gives_no_time_when_a_run_never_woke():
    latest, current, charge = benches.worst_wake([(30e-6, 1e-9, 0.3e-9), (None, 2e-9, None)])
    assert latest is None and charge is None
    assert current == 2e-9


@pytest.mark.parametrize("results", [[], [(float("nan"), 1e-9, 1e-10)], [(1e-5, math.inf, 1e-10)]])
def test_worst_wake_refuses_missing_or_garbled_runs(results):
    with pytest.raises(MeasureError):
        benches.worst_wake(results)


# ADC RESET

def test_adc_reset_empties_the_capacitor_between_its_edges():
    text = benches.adc_reset_lines(220e-6, 820e-6)
    assert "pwl(0 0 0.00022 0 0.000220005 {vdd} 0.00082 {vdd} 0.000820005 0)" in text
    assert "Xadc_reset OUT adc_reset 0 0 sky130_fd_pr__nfet_01v8" in text
