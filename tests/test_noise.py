import math
from pathlib import Path

import numpy as np
import pytest

from newkel import harness, noise
from newkel.harness import SimulationError
from newkel.noise import NoiseError

CASES = Path(__file__).parent / "cases" / "noise"
BOLTZMANN = 1.380649e-23


# INTEGRATION

def test_flat_density_gives_root_of_density_times_band():
    freqs = np.logspace(1, 6, 101)
    rms = noise.integrated_rms(freqs, np.full(101, 10e-9))
    assert rms == pytest.approx(10e-9 * math.sqrt(1e6 - 10), rel=1e-9)


def test_single_pole_gives_kt_over_c():
    resistance, capacitance, kelvin = 10e3, 5e-12, 300.15
    pole = 1 / (2 * math.pi * resistance * capacitance)
    freqs = np.logspace(0, 9, 181)
    density = np.sqrt(4 * BOLTZMANN * kelvin * resistance / (1 + (freqs / pole) ** 2))
    expected = math.sqrt(BOLTZMANN * kelvin / capacitance)
    assert noise.integrated_rms(freqs, density) == pytest.approx(expected, rel=0.01)


def test_one_over_f_and_falling_segments_are_exact():
    freqs = np.array([1.0, 10.0, 1000.0])
    flicker = np.sqrt(1e-12 / freqs)
    assert noise.integrated_rms(freqs, flicker) ** 2 == pytest.approx(1e-12 * math.log(1000), rel=1e-9)
    falling = np.sqrt(1e-12 / freqs ** 2)
    assert noise.integrated_rms(freqs, falling) ** 2 == pytest.approx(1e-12 * (1 - 1e-3), rel=1e-9)


def test_zero_density_integrates_to_zero():
    assert noise.integrated_rms([1.0, 2.0, 4.0], [0.0, 0.0, 0.0]) == 0.0


@pytest.mark.parametrize("freqs, density", [
    ([], []),
    ([1.0], [1e-9]),
    ([1.0, 2.0], [1e-9]),
    ([1.0, 2.0, 3.0], [1e-9, math.nan, 1e-9]),
    ([1.0, 2.0, math.inf], [1e-9, 1e-9, 1e-9]),
    ([1.0, 3.0, 2.0], [1e-9, 1e-9, 1e-9]),
    ([1.0, 1.0, 2.0], [1e-9, 1e-9, 1e-9]),
    ([0.0, 1.0, 2.0], [1e-9, 1e-9, 1e-9]),
    ([1.0, 2.0, 3.0], [1e-9, -1e-9, 1e-9]),
])
def test_integration_refuses_bad_input(freqs, density):
    with pytest.raises(NoiseError):
        noise.integrated_rms(freqs, density)


# MAGNITUDE AND REJECTION

def test_magnitude_between_points_follows_a_power_law():
    freqs = [1.0, 10.0, 100.0, 1e4, 1e5]
    gain = [f / 1e6 for f in freqs]
    assert noise.magnitude_at(freqs, gain, 1e3) == pytest.approx(1e-3, rel=1e-9)


def test_magnitude_on_a_point_is_that_point():
    assert noise.magnitude_at([1e2, 1e3, 1e4], [0.5, 0.01, 0.2], 1e3) == pytest.approx(0.01, rel=1e-9)


def test_rejection_of_a_hundredth_is_40_db():
    assert noise.rejection_db(0.01) == pytest.approx(40.0, abs=1e-9)
    assert noise.rejection_db(noise.magnitude_at([1e2, 1e4], [1e-3, 1e-1], 1e3)) == pytest.approx(40.0)


def test_rejection_is_negative_where_out_moves_more_than_the_supply():
    assert noise.rejection_db(2.0) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("magnitude", [0.0, -0.01, math.nan, math.inf, True])
def test_rejection_refuses_a_gain_that_is_not_positive(magnitude):
    with pytest.raises(NoiseError):
        noise.rejection_db(magnitude)


@pytest.mark.parametrize("at", [0.5, 2e4, math.nan])
def test_magnitude_outside_the_sweep_raises(at):
    with pytest.raises(NoiseError):
        noise.magnitude_at([1.0, 10.0, 1e4], [1.0, 0.1, 0.01], at)


@pytest.mark.parametrize("gain", [[1.0, 0.0, 0.1], [1.0, -0.1, 0.1], [1.0, math.nan, 0.1]])
def test_magnitude_refuses_a_gain_that_is_not_positive(gain):
    with pytest.raises(NoiseError):
        noise.magnitude_at([1.0, 10.0, 100.0], gain, 50.0)


# TABLES

def test_table_reads_frequency_and_density():
    freqs, (density,) = noise.parse_columns((CASES / "density_good.txt").read_text(), ["onoise_spectrum"])
    assert list(freqs) == pytest.approx([1.0, 1.12201845, 1.25892541])
    assert list(density) == pytest.approx([2e-7, 1.9e-7, 1.8e-7])


@pytest.mark.parametrize("name", ["density_nan.txt", "density_wrong_column.txt", "density_garbled.txt",
                                  "density_unsorted.txt", "density_short_row.txt"])
def test_bad_table_raises(name):
    with pytest.raises(NoiseError):
        noise.parse_columns((CASES / name).read_text(), ["onoise_spectrum"])


def test_empty_table_raises():
    with pytest.raises(NoiseError):
        noise.parse_columns("", ["onoise_spectrum"])


def corner_in(folder):
    return harness.Corner(name="tt", process="tt", vdd=1.8, temp=27.0, res="typical",
                          header=folder / "header.spice", netlist=folder / "cells.spice",
                          workdir=folder, seed="")


def test_missing_table_raises(tmp_path):
    with pytest.raises(SimulationError):
        noise.read_table(corner_in(tmp_path), "noise_density.txt", "onoise_spectrum")


def test_table_short_of_the_band_raises(tmp_path):
    (tmp_path / "noise_density.txt").write_text((CASES / "density_good.txt").read_text())
    with pytest.raises(SimulationError):
        noise.read_table(corner_in(tmp_path), "noise_density.txt", "onoise_spectrum")


# RESISTOR CHECK

def test_ratios_are_read_from_the_printout():
    ratios = noise.parse_ratios((CASES / "ratios_good.txt").read_text())
    assert ratios == {"xhigh": pytest.approx(5.5777712459e-04), "high": pytest.approx(0.99999988019)}


@pytest.mark.parametrize("name", ["ratios_missing.txt", "ratios_nan.txt", "ratios_garbled.txt",
                                  "ratios_repeated.txt"])
def test_bad_ratio_printout_raises(name):
    with pytest.raises(NoiseError):
        noise.parse_ratios((CASES / name).read_text())


# DECK

def test_ac_goes_on_the_supply_source_alone():
    fixture = noise.with_supply_ac(harness.fixture(25, supply_ramp=False))
    lines = [line for line in fixture.splitlines() if " ac " in f" {line} "]
    assert lines == ["Vsupply supply 0 dc {vdd} ac 1"]


def test_ramped_supply_is_refused():
    with pytest.raises(SimulationError):
        noise.with_supply_ac(harness.fixture(25, supply_ramp=True))


@pytest.mark.parametrize("stop", [0.0, 27.0, 35.0, 70.0])
def test_walk_ends_at_the_corner_in_small_steps(stop):
    temps = noise.walk_temps(35.0, stop)
    assert temps[0] == 35.0 and temps[-1] == pytest.approx(stop)
    assert max(abs(b - a) for a, b in zip(temps, temps[1:])) <= noise.WALK_STEP_C + 1e-9
