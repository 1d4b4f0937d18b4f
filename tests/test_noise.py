import math
from pathlib import Path

import numpy as np
import pytest

from newkel import harness, noise
from newkel.harness import SimulationError
from newkel.noise import NoiseError

ROOT = harness.ROOT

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


# REFERENCE RESISTOR NOISE

def test_resistance_is_voltage_over_current():
    assert noise.reference_ohms(0.06, 150e-9) == pytest.approx(400e3, rel=1e-12)


@pytest.mark.parametrize("volts, amps", [
    (0.06, 0.0), (0.06, -150e-9), (-0.06, 150e-9), (0.0, 150e-9),
    (0.06, math.nan), (math.inf, 150e-9), (0.06, None), (True, 150e-9),
])
def test_resistance_refuses_a_bad_reading(volts, amps):
    with pytest.raises(NoiseError):
        noise.reference_ohms(volts, amps)


def test_thermal_current_of_one_kilohm_at_27_c():
    assert noise.thermal_current_power(1e3, 27.0) == pytest.approx(1.6576071894e-23, rel=1e-9)


def test_thermal_current_takes_celsius_and_falls_with_resistance():
    assert noise.thermal_current_power(1e3, 0.0) == pytest.approx(1.5084970974e-23, rel=1e-9)
    assert noise.thermal_current_power(400e3, 27.0) == pytest.approx(1.6576071894e-23 / 400, rel=1e-9)


@pytest.mark.parametrize("ohms, celsius", [
    (0.0, 27.0), (-1e3, 27.0), (math.nan, 27.0), (math.inf, 27.0),
    (1e3, math.nan), (1e3, -273.15), (1e3, -300.0),
])
def test_thermal_current_refuses_bad_input(ohms, celsius):
    with pytest.raises(NoiseError):
        noise.thermal_current_power(ohms, celsius)


def test_quadrature_share_of_five_over_three_is_four():
    assert noise.quadrature_share(5.0, 3.0) == pytest.approx(4.0, rel=1e-12)
    assert noise.quadrature_share(3.0, 3.0) == 0.0


@pytest.mark.parametrize("total, without", [(3.0, 5.0), (math.nan, 3.0), (5.0, -1.0), (math.inf, 3.0)])
def test_quadrature_share_refuses_a_total_below_the_rest(total, without):
    with pytest.raises(NoiseError):
        noise.quadrature_share(total, without)


def injection_states(name="injection_good.txt"):
    output = (CASES / name).read_text()
    return (noise.loop_state(output, "silent", noise.STATE_FIELDS),
            noise.loop_state(output, "injected", noise.INJECTED_FIELDS))


def test_loop_states_are_read_from_the_printout():
    silent, injected = injection_states()
    assert silent["out"] == pytest.approx(0.932652866, abs=1e-12)
    assert silent["ohms"] == pytest.approx(0.0608972 / 1.52602e-7, rel=1e-12)
    assert silent["loop_amps"] == 0.0
    assert injected["noise_ohms"] == 399060.0 and injected["noise_temp"] == 27.0
    noise.check_injection(silent, injected, 27.0)


@pytest.mark.parametrize("name", ["injection_missing.txt", "injection_repeated.txt", "injection_garbled.txt",
                                  "injection_short_row.txt", "injection_nan.txt", "injection_no_current.txt"])
def test_bad_loop_printout_raises(name):
    with pytest.raises((NoiseError, SimulationError)):
        injection_states(name)


@pytest.mark.parametrize("key, value", [
    ("loop_amps", 0.5e-12), ("loop_amps", -0.5e-12), ("out", 0.932652866 + 0.5e-6),
    ("out", 0.932652866 - 0.5e-6), ("noise_temp", 27.005),
])
def test_injection_within_its_limits_passes(key, value):
    silent, injected = injection_states()
    injected[key] = value
    noise.check_injection(silent, injected, 27.0)


@pytest.mark.parametrize("key, value", [
    ("loop_amps", 2e-12), ("loop_amps", -2e-12),
    ("out", 0.932652866 + 1.5e-6), ("out", 0.932652866 - 1.5e-6),
    ("noise_ohms", 2 * 399060.0), ("noise_ohms", 399060.0 / 2), ("noise_ohms", 1e6),
    ("ohms", 2 * 399060.0), ("noise_temp", 0.0), ("noise_temp", 54.0),
])
def test_injection_out_of_its_limits_raises(key, value):
    silent, injected = injection_states()
    injected[key] = value
    with pytest.raises(NoiseError):
        noise.check_injection(silent, injected, 27.0)


def test_loop_current_without_the_copy_raises():
    silent, injected = injection_states()
    silent["loop_amps"] = -2e-12
    with pytest.raises(NoiseError):
        noise.check_injection(silent, injected, 27.0)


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


def test_noise_loop_has_no_dc_path_and_starts_off():
    lines = noise.injection_lines()
    assert "Vnoise noise_loop 0 dc 0" in lines
    assert "Rnoise noise_loop 0 {noise_ohms}" in lines
    assert "Fnoise xdut.xbias.rtop xdut.xbias.rmid Vnoise {noise_gain}" in lines
    assert ".param noise_ohms = 1e6 noise_gain = 0" in lines


def test_silent_run_comes_before_the_copy_is_switched_on(tmp_path):
    (tmp_path / "cells.spice").write_text((ROOT / "spice" / "newkel_bias.spice").read_text())
    control = noise.analysis_lines(corner_in(tmp_path))
    echoes = [line.split()[1] for line in control if line.startswith("echo ") and "walk" not in line]
    assert echoes == ["silent", "silent_total", "injected", "total"]
    switch = control.index("alterparam noise_gain = 1")
    assert control.index("echo silent_total $&onoise_total") < switch
    assert switch < control.index("echo total $&onoise_total")
    assert control.count("alterparam noise_gain = 1") == 1


# REFERENCE CURRENT PROBE

EXTRACTED_BIAS = """.subckt newkel_bias vdd vss pbias nbias pd pd_b
X26 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l={13.62*xhigh_tc}
X112 rtop rmid vss sky130_fd_pr__res_xhigh_po_0p35 l={13.62*xhigh_tc}
X7 rmid vss vss sky130_fd_pr__res_generic_nd w=0.5 l=1250
.ends
"""


def test_reference_current_probe_follows_the_netlist():
    assert noise.reference_current(EXTRACTED_BIAS) == "@r.xdut.xbias.x112.x0.rend1[i]"
    schematic = EXTRACTED_BIAS.replace("X112 rtop rmid vss sky130_fd_pr__res_xhigh_po_0p35",
                                       "XR1 rtop rmid vss sky130_fd_pr__res_xhigh_po w=0.35")
    assert noise.reference_current(schematic) == "@r.xdut.xbias.xr1.rend1[i]"
    assert noise.reference_current((ROOT / "spice" / "newkel_bias.spice").read_text()) == \
        "@r.xdut.xbias.xr1.x0.rend1[i]"


@pytest.mark.parametrize("text", [
    EXTRACTED_BIAS.replace("X112 rtop rmid", "X112 rtop nref"),
    EXTRACTED_BIAS.replace("X26 vss vss vss", "X26 rtop a_1_1# vss").replace("X112 rtop", "X112 a_1_1#"),
    "",
])
def test_reference_current_probe_fails_off_its_resistor(text):
    with pytest.raises(SimulationError):
        noise.reference_current(text)
