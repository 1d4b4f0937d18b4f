import math
import subprocess

import numpy as np
import pytest
from scipy.optimize import brentq

from newkel import fit, model

TEMPS = np.array([0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0])

STACK = {
    "vt01": 0.43, "kt1": -3.6e-4, "ktq1": 1e-7, "n01": 1.27, "n11": 0.0, "ntc1": -1e-5, "is1": 1.2e-4, "mexp1": -0.5,
    "vt02": 0.43, "kt2": -2.4e-4, "ktq2": 0.0, "n02": 1.22, "n12": -0.05, "ntc2": 2e-5, "is2": 1.6e-4, "mexp2": -1.3,
    "vt03": 0.42, "kt3": -2.2e-4, "ktq3": 0.0, "n03": 1.20, "n13": -0.04, "ntc3": 1e-5, "is3": 1.3e-4, "mexp3": -1.8,
}
REFERENCE = {"iu0": 17.5e-9, "iu_a": 0.15, "iu_b": -0.2, "iu_sv": -0.017, "iu_sx": 0.024, "iu_sx2": -0.014,
             "rsh": 2000.0, "nshare": 0.75}
SWITCH = {"sw_v0": 1.09, "sw_kt": -0.9e-3, "sw_b": 0.155, "sw_s": 1.55, "sw_is": 1e-6, "sw_mexp": -1.0}
DAC = {"wbase": 7.96, "w0": 1.0, "w1": 2.0, "w2": 3.99, "w3": 7.98, "w4": 15.95, "w5": 31.9, "w6": 63.8,
       "lam0": 0.021, "lam1": -9e-5, "lam2": 2e-7, "lamv": -0.0035, "lame": -0.003, **SWITCH}
BUFFER = {"os0": 1e-3, "os_x": 2e-4, "os_x2": 1e-4, "os_x3": 3e-4, "os_t": 4e-6, "os_t2": 1e-9, "os_xt": 1e-6,
          "os_s": -5e-5, "os_xs": 2e-5, "os_x2s": -3e-4, "os_x3s": -1e-3, "os_ts": 3e-7, "os_t2s": 2e-8,
          "os_xts": -4e-7, "os_s2": 1.3e-4}
OTHER = {"ron": 2.3e3, "goff": 4e-11, "q0": 300.0, "q_t": 0.1, "q_s": 5.0, "tau": 5e-6, "ipd": 1e-9}


def whole():
    return {**STACK, **REFERENCE, **DAC, **BUFFER, **OTHER}


# REFERENCE

def test_reference_fit_recovers_its_law():
    temps, vdds = np.meshgrid(TEMPS, [1.7, 1.8, 1.9])
    currents = fit.reference_current(REFERENCE, temps.ravel(), vdds.ravel())
    params, error = fit.fit_reference(temps.ravel(), vdds.ravel(), currents, 2000.0, 0.75)
    assert error < 1e-9
    assert params["iu0"] == pytest.approx(17.5e-9, rel=1e-9)
    assert params["iu_sv"] == pytest.approx(-0.017, abs=1e-9)
    assert params["iu_sx"] == pytest.approx(0.024, abs=1e-9)
    assert params["iu_sx2"] == pytest.approx(-0.014, abs=1e-9)


def test_reference_supply_term_weakens_when_hot():
    # d ln(I)/dVDD is iu_sv + iu_sx x + iu_sx2 x^2, x = ln(T / 308.15 K)
    for temp in (0.0, 35.0, 70.0):
        x = math.log((temp + 273.15) / 308.15)
        low, high = (fit.reference_current(REFERENCE, temp, vdd) for vdd in (1.79, 1.81))
        slope = math.log(high / low) / 0.02
        assert slope == pytest.approx(-0.017 + 0.024 * x - 0.014 * x * x, abs=1e-9)
    assert fit.reference_current(REFERENCE, 70.0, 1.9) / fit.reference_current(REFERENCE, 70.0, 1.7) > \
        fit.reference_current(REFERENCE, 0.0, 1.9) / fit.reference_current(REFERENCE, 0.0, 1.7)


def test_reference_current_follows_the_resistor():
    # at the same law, a resistor that falls faster gives more current when hot
    cool = fit.reference_current({**REFERENCE, "rsh": 1700.0}, 70.0, 1.8)
    hot = fit.reference_current({**REFERENCE, "rsh": 2300.0}, 70.0, 1.8)
    assert hot > cool
    assert fit.reference_current(REFERENCE, 35.0, 1.8) == pytest.approx(17.5e-9, rel=1e-12)


def test_composite_resistor_known_values():
    # res_xhigh_po falls from 0.97557 at 35 C to 0.89432 at 70 C; n+ rises from 1.01142 to 1.06236
    assert fit.resistor_factor(35.0, 2000.0, 0.75) == pytest.approx(1.0, abs=1e-12)
    assert fit.resistor_factor(70.0, 2000.0, 0.75) == pytest.approx(0.25 * 0.916712 + 0.75 * 1.050368, abs=2e-6)
    assert fit.resistor_factor(70.0, 2000.0, 0.0) == pytest.approx(0.916712, abs=2e-6)
    assert fit.resistor_factor(70.0, 2000.0, 1.0) == pytest.approx(1.050368, abs=2e-6)
    assert fit.resistor_factor(0.0, 2000.0, 1.0) < 1 < fit.resistor_factor(0.0, 2000.0, 0.0)


def test_ndiff_law_is_taken_at_27_c():
    assert fit.ndiff_tc(27.0) == 1.0
    assert fit.ndiff_tc(30.0) == pytest.approx(1 + 3 * 1.422e-3 + 9 * 6.569e-7, abs=1e-12)


def shares_read(n_share, temps, sheet_resistance=2000.0):
    factor_n = fit.ndiff_tc(temps) / fit.ndiff_tc(fit.TNOM_C)
    return n_share * factor_n / fit.resistor_factor(temps, sheet_resistance, n_share)


@pytest.mark.parametrize("n_share", [0.25, 0.75])
def test_n_share_is_carried_to_tnom(n_share):
    shares = shares_read(n_share, TEMPS)
    assert shares[0] < n_share < shares[-1]
    found, spread = fit.n_share_at_tnom(TEMPS, shares, 2000.0)
    assert found == pytest.approx(n_share, abs=1e-9)
    assert spread < 1e-9


def test_n_share_spread_shows_a_wrong_law():
    # shares read from a resistor at 2300 ohm/sq but carried with the 2000 ohm/sq law
    found, spread = fit.n_share_at_tnom(TEMPS, shares_read(0.75, TEMPS, 2300.0), 2000.0)
    assert spread > 1e-4


@pytest.mark.parametrize("bad", [float("nan"), 1.2, 0.0])
def test_n_share_refuses_a_bad_reading(bad):
    shares = shares_read(0.75, TEMPS)
    shares[2] = bad
    with pytest.raises(fit.FitError):
        fit.n_share_at_tnom(TEMPS, shares, 2000.0)


@pytest.mark.parametrize("bad", [float("nan"), -1e-9])
def test_reference_fit_refuses_a_bad_current(bad):
    temps, vdds = np.meshgrid(TEMPS, [1.7, 1.9])
    currents = np.full(temps.size, 17e-9)
    currents[3] = bad
    with pytest.raises(fit.FitError):
        fit.fit_reference(temps.ravel(), vdds.ravel(), currents, 2000.0, 0.75)


def test_reference_fit_needs_two_supplies():
    with pytest.raises(fit.FitError):
        fit.fit_reference(TEMPS, np.full(8, 1.8), np.full(8, 17e-9), 2000.0, 0.75)


# STACK

def stack_data():
    temps, currents = np.meshgrid(TEMPS, np.geomspace(0.08e-6, 4e-6, 30))
    temps, currents = temps.ravel(), currents.ravel()
    return temps, currents, *fit.stack_voltages(STACK, currents, temps)


def test_stack_fit_reproduces_a_known_stack():
    temps, currents, v1, v2, v3 = stack_data()
    params, worst = fit.fit_stack(temps, currents, v1, v2, v3)
    assert worst < 20e-6
    assert fit.stack_voltages(params, 1e-6, 47.0)[2] == pytest.approx(fit.stack_voltages(STACK, 1e-6, 47.0)[2],
                                                                      abs=20e-6)


def test_stack_falls_with_temperature_and_rises_with_current():
    cold, hot = fit.stack_voltages(STACK, 1e-6, 0.0)[2], fit.stack_voltages(STACK, 1e-6, 70.0)[2]
    assert 0.15 < cold - hot < 0.35
    low, high = fit.stack_voltages(STACK, 0.5e-6, 35.0)[2], fit.stack_voltages(STACK, 1e-6, 35.0)[2]
    # three devices with n near 1.2 give about 4.5 U_T an e-fold
    assert 0.5 * 4.5 * 0.0265 < high - low < 2 * 4.5 * 0.0265


def test_stack_fit_refuses_a_missing_node():
    temps, currents, v1, v2, v3 = stack_data()
    with pytest.raises(fit.FitError):
        fit.fit_stack(temps, currents, v1, v2, v3[:-1])
    v3 = v3.copy()
    v3[5] = float("inf")
    with pytest.raises(fit.FitError):
        fit.fit_stack(temps, currents, v1, v2, v3)


# DAC

def dac_data(codes=model.DAC_CODES):
    rows = [(temp, vdd, code) for temp in model.DAC_TEMPS for vdd in (1.7, 1.8, 1.9) for code in codes]
    temps, vdds, codes = (np.array(column) for column in zip(*rows))
    units = fit.reference_current(REFERENCE, temps, vdds)
    v3 = 0.6 + 0.004 * codes - 0.003 * (temps - 35)
    currents = fit.dac_current(DAC, units, codes, vdds, v3, temps)
    # the fit reads each leg's current as its share of drawn units, so the drains are made the same way
    drawn = np.concatenate([np.ones((len(codes), 1)), fit.code_bits(codes)], axis=-1) * np.array(fit.UNITS)
    shares = currents[:, None] * drawn / drawn.sum(axis=-1, keepdims=True)
    drains = fit.switch_drain(DAC, np.where(drawn > 0, shares, 1e-9), v3[:, None], vdds[:, None], temps[:, None])
    return temps, vdds, codes, units, currents, v3, np.where(drawn > 0, drains, vdds[:, None])


def test_dac_fit_recovers_the_weights_and_the_switch():
    params, error, drain_error = fit.fit_dac(*dac_data())
    assert error < 1e-8 and drain_error < 1e-7
    assert params["w5"] == pytest.approx(31.9, rel=1e-6)
    assert params["lam0"] == pytest.approx(0.021, rel=1e-5)
    assert params["lamv"] == pytest.approx(-0.0035, rel=1e-3)
    assert params["lame"] == pytest.approx(-0.003, rel=1e-2)
    assert params["sw_b"] == pytest.approx(0.155, rel=1e-5)
    assert params["sw_s"] == pytest.approx(1.55, rel=1e-5)


def test_dac_units_are_binary_above_the_base():
    assert fit.dac_units(DAC, 0) == pytest.approx(7.96)
    assert fit.dac_units(DAC, 1) == pytest.approx(7.96 + 1.0)
    assert fit.dac_units(DAC, 64) == pytest.approx(7.96 + 63.8)
    assert fit.dac_units(DAC, 25) == pytest.approx(7.96 + 1.0 + 7.98 + 15.95)


def test_dac_fit_needs_every_single_bit():
    data = dac_data([0, 1, 2, 4, 8, 16, 64, 127])
    with pytest.raises(fit.FitError):
        fit.fit_dac(*data)


def test_dac_fit_refuses_a_garbled_drain():
    data = list(dac_data())
    drains = data[6].copy()
    drains[4, 0] = float("nan")
    with pytest.raises(fit.FitError):
        fit.fit_dac(*data[:6], drains)
    with pytest.raises(fit.FitError):
        fit.fit_dac(*data[:6], data[6][:, :7])


def test_switch_holds_the_drain_below_the_knee():
    thermal = fit.K_OVER_Q * (35.0 + fit.KELVIN)
    # weak inversion, held: s U_T ln 2 for each doubling of current
    low, high = (fit.switch_drain(SWITCH, current, 0.3, 1.8, 35.0) for current in (1e-11, 2e-11))
    assert high - low == pytest.approx(1.55 * thermal * math.log(2), rel=5e-3)
    # held, the drain rises sw_b a volt of supply and not with the stack top
    rise = fit.switch_drain(SWITCH, 1e-11, 0.3, 1.81, 35.0) - fit.switch_drain(SWITCH, 1e-11, 0.3, 1.79, 35.0)
    assert rise / 0.02 == pytest.approx(0.155, rel=2e-3)
    held = fit.switch_drain(SWITCH, 1e-8, 0.5, 1.8, 35.0)
    assert fit.switch_drain(SWITCH, 1e-8, 0.55, 1.8, 35.0) == pytest.approx(held, abs=2e-5)


def test_switch_drain_sits_on_the_stack_top_without_current():
    for v3 in (0.5, 1.09, 1.3):
        assert fit.switch_drain(SWITCH, 0.0, v3, 1.8, 35.0) == pytest.approx(v3, abs=1e-12)
        assert fit.switch_drain(SWITCH, 1e-7, v3, 1.8, 35.0) > v3
    # well above the knee the drop is small and shrinks further up
    assert fit.switch_drain(SWITCH, 1.4e-7, 1.3, 1.8, 35.0) - 1.3 < 0.01


def test_dac_supply_slope_is_lambda_over_the_unheld_share():
    # one held leg with lamv and lame at zero: dI/dVDD = I_share lambda (1 - sw_b)
    params = {**DAC, "lamv": 0.0, "lame": 0.0}
    unit = 17.5e-9
    low, high = (fit.dac_current(params, unit, 0, vdd, 0.5, 35.0) for vdd in (1.79, 1.81))
    assert (high - low) / 0.02 == pytest.approx(unit * 7.96 * 0.021 * (1 - 0.155), rel=1e-6)
    # above the knee the drain follows the stack top, so the stack top takes the supply's place
    low, high = (fit.dac_current(params, unit, 0, 1.8, v3, 35.0) for v3 in (1.39, 1.41))
    assert -(high - low) / 0.02 == pytest.approx(unit * 7.96 * 0.021, rel=0.03)


def test_saturation_edge_takes_half_its_term_at_the_edge():
    params = {**DAC, "lam0": 0.0, "lam1": 0.0, "lam2": 0.0, "lamv": 0.0, "lame": -0.01}
    unit, v3 = 17.5e-9, 0.9
    share = unit * DAC["wbase"]

    def source_drain(vdd):
        return vdd - fit.switch_drain(params, share, v3, vdd, 35.0) - fit.EDGE_VSD

    vdd = brentq(source_drain, 1.0, 3.0, xtol=1e-12)
    assert fit.dac_current(params, unit, 0, vdd, v3, 35.0) == pytest.approx(share * (1 - 0.005), rel=1e-9)
    # far from the edge the term is gone, and it takes current away as the drain nears the supply
    assert fit.dac_current(params, unit, 0, 2.5, v3, 35.0) == pytest.approx(share, rel=1e-4)
    assert fit.dac_current(params, unit, 0, vdd - 0.05, v3, 35.0) < fit.dac_current(params, unit, 0, vdd, v3, 35.0)


# BUFFER

def test_buffer_fit_recovers_the_offset():
    vins, temps, vdds = (grid.ravel() for grid in np.meshgrid(np.linspace(0.5, 1.25, 16), TEMPS, [1.7, 1.8, 1.9]))
    outs = vins + fit.buffer_offset(BUFFER, vins, temps, vdds)
    params, error = fit.fit_buffer(vins, temps, vdds, outs)
    assert error < 1e-12
    assert params["os_s"] == pytest.approx(-5e-5, rel=1e-6)
    assert params["os_x3s"] == pytest.approx(-1e-3, rel=1e-6)
    assert params["os_s2"] == pytest.approx(1.3e-4, rel=1e-6)


def test_buffer_supply_slope_grows_with_the_input():
    # d(offset)/dVDD at 1.8 V is os_s + os_xs x + os_x2s x^2 + os_x3s x^3 + os_ts t + os_t2s t^2 + os_xts x t
    for vin, temp in ((0.6, 0.0), (0.85, 35.0), (1.2, 70.0)):
        x, t = vin - fit.BUFFER_MID, temp - fit.TNOM_C
        low, high = (fit.buffer_offset(BUFFER, vin, temp, vdd)[0] for vdd in (1.79, 1.81))
        expected = -5e-5 + 2e-5 * x - 3e-4 * x ** 2 - 1e-3 * x ** 3 + 3e-7 * t + 2e-8 * t ** 2 - 4e-7 * x * t
        assert (high - low) / 0.02 == pytest.approx(expected, rel=1e-6)
    # the offset adds to the input, it does not take away
    assert fit.buffer_offset(BUFFER, 0.85, 35.0, 1.8)[0] == pytest.approx(1e-3)


def test_buffer_fit_refuses_a_garbled_point():
    vins, temps, vdds = (grid.ravel() for grid in np.meshgrid(np.linspace(0.5, 1.25, 16), TEMPS, [1.7, 1.9]))
    outs = vins.copy()
    outs[7] = float("nan")
    with pytest.raises(fit.FitError):
        fit.fit_buffer(vins, temps, vdds, outs)


# SWITCH AND SUPPLY

def test_switch_takes_the_worst_on_resistance():
    assert fit.fit_switch([1500.0, 2200.0, 400.0], [1e-12, 3e-11])["ron"] == 2200.0
    assert fit.fit_switch([2200.0, 1500.0, 400.0], [3e-11, 1e-12])["goff"] == 3e-11
    with pytest.raises(fit.FitError):
        fit.fit_switch([0.0], [1e-12])


def test_quiescent_fit_recovers_the_ratio():
    temps, vdds = (grid.ravel() for grid in np.meshgrid(TEMPS, [1.7, 1.8, 1.9]))
    units = fit.reference_current(REFERENCE, temps, vdds)
    currents = units * (300 + 0.1 * (temps - 35) + 5 * (vdds - 1.8))
    params, error = fit.fit_quiescent(temps, vdds, units, currents)
    assert error < 1e-9
    assert params["q0"] == pytest.approx(300.0)


# POWER-DOWN

def test_lag_time_constant_settles_in_the_wake_up_time():
    # a lag from zero to 1 V is within 1 mV after tau ln(1000)
    tau = fit.lag_time_constant(6.907755e-6, 1.0, 1e-3)
    assert tau == pytest.approx(1e-6, rel=1e-6)
    assert fit.lag_time_constant(6.907755e-6, -1.0, 1e-3) == pytest.approx(1e-6, rel=1e-6)
    assert fit.lag_time_constant(2 * 6.907755e-6, 1.0, 1e-3) == pytest.approx(2e-6, rel=1e-6)


@pytest.mark.parametrize("settle, final, band", [
    (0.0, 1.0, 1e-3), (-1e-6, 1.0, 1e-3), (1e-6, 1e-3, 1e-3), (1e-6, 1.0, 0.0),
    (float("nan"), 1.0, 1e-3), (1e-6, float("inf"), 1e-3),
])
def test_lag_time_constant_refuses_garbled_runs(settle, final, band):
    with pytest.raises(fit.FitError):
        fit.lag_time_constant(settle, final, band)


def test_power_down_fit_keeps_the_current():
    params = fit.fit_power_down(30e-6, 0.9, 1e-3, 2.5e-9)
    assert params["ipd"] == 2.5e-9
    assert params["tau"] == pytest.approx(30e-6 / math.log(900))
    for current in (-1e-12, float("nan")):
        with pytest.raises(fit.FitError):
            fit.fit_power_down(30e-6, 0.9, 1e-3, current)


# WHOLE MODEL

def test_model_out_is_the_stack_plus_the_offset():
    params = {**whole(), "lam0": 0.0, "lam1": 0.0, "lam2": 0.0, "lamv": 0.0, "lame": 0.0}
    unit = fit.reference_current(params, 20.0, 1.8)
    v3 = fit.stack_voltages(params, unit * fit.dac_units(params, 25), 20.0)[2]
    expected = v3 + fit.buffer_offset(params, v3, 20.0, 1.8)[0]
    assert fit.model_out(params, 25, 20.0, 1.8)[0] == pytest.approx(expected, abs=1e-12)


def test_model_out_rises_with_code_and_falls_with_temperature():
    params = whole()
    assert fit.model_out(params, 26, 35.0, 1.8) > fit.model_out(params, 25, 35.0, 1.8)
    assert fit.model_out(params, 25, 36.0, 1.8) < fit.model_out(params, 25, 35.0, 1.8)


def test_model_card_lists_every_parameter():
    card = fit.model_card(whole())
    assert card.startswith(".model newkel_fit newkel")
    assert card.count("\n+ ") == len(fit.PARAMETER_ORDER)
    with pytest.raises(fit.FitError):
        fit.model_card({key: value for key, value in whole().items() if key != "w3"})
    with pytest.raises(fit.FitError):
        fit.model_card({**whole(), "os_t": float("nan")})


# COMPARISON

def test_compare_finds_the_worst_point_either_way():
    macro = {(0, 0.0, 1.8): 1.0, (25, 5.0, 1.7): 0.9}
    for first, second in ((0.0005, 0.0002), (0.0002, 0.0005)):
        fitted = {(0, 0.0, 1.8): 1.0 + first, (25, 5.0, 1.7): 0.9 - second}
        worst, where, _ = model.compare(macro, fitted)
        assert worst == pytest.approx(max(first, second))
        assert where == ((0, 0.0, 1.8) if first > second else (25, 5.0, 1.7))


def test_compare_refuses_different_points():
    with pytest.raises(model.SimulationError):
        model.compare({(0, 0.0, 1.8): 1.0}, {(0, 5.0, 1.8): 1.0})
    with pytest.raises(model.SimulationError):
        model.compare({}, {})


def test_supply_slope_reads_the_outer_supplies():
    points = {(127, 35.0, 1.7): 1.2, (127, 35.0, 1.8): 5.0, (127, 35.0, 1.9): 1.2001, (127, 0.0, 1.9): 9.0}
    assert model.supply_slope(points, 127) == pytest.approx(500.0)
    points[(127, 35.0, 1.7)] = 1.2002
    assert model.supply_slope(points, 127) == pytest.approx(-500.0)
    with pytest.raises(KeyError):
        model.supply_slope(points, 25)


def test_unseen_names_the_code_and_temperature():
    assert model.unseen(0, 0.0) == ""
    assert model.unseen(25, 0.0) == "code 25"
    assert model.unseen(64, 5.0) == "5 C"
    assert model.unseen(83, 65.0) == "code 83 and 65 C"


# COMPILED MODEL AGAINST THE EQUATIONS

def test_compiled_model_matches_the_equations(tmp_path):
    osdi = tmp_path / "newkel.osdi"
    subprocess.run(["openvaf", str(model.SOURCE), "-o", str(osdi)], check=True, capture_output=True)
    params = whole()
    points = [(0, 0.0, 1.7), (25, 35.0, 1.8), (127, 70.0, 1.9), (83, 12.5, 1.8)]
    control = []
    for code, temp, vdd in points:
        control += [f"alterparam vdd = {vdd:g}", "reset", f"option temp = {temp:g}"]
        control += [f"alter Vcode{bit} dc = {vdd * value:g}" for bit, value in enumerate(fit.code_bits(code))]
        lines, out = model.harness.precise_lines("v(OUT)", "out")
        control += ["op", *lines, "let supply_na = -i(Vsupply) * 1e9", f"echo point {code} {out} $&supply_na"]
    deck = model.model_deck(model.harness.Corner("test", "tt", 1.8, 27.0, "typical", tmp_path, tmp_path, tmp_path,
                                                 ""), fit.model_card(params), control, osdi=osdi)
    (tmp_path / "check.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    rows = [line.split() for line in result.stdout.splitlines() if line.startswith("point ")]
    assert len(rows) == len(points), result.stdout + result.stderr
    for (code, temp, vdd), row in zip(points, rows):
        expected = fit.model_out(params, code, temp, vdd)[0]
        assert model.harness.join_precise(float(row[2]), float(row[3])) == pytest.approx(expected, abs=2e-6)
        unit = fit.reference_current(params, temp, vdd)
        assert float(row[4]) > 0 and not math.isnan(float(row[4]))
        assert float(row[4]) * 1e-9 > unit * fit.dac_units(params, code)


# BENCH HELPERS

def test_supply_order_starts_at_the_corner_and_walks_out():
    corner = lambda vdd: model.harness.Corner("c", "tt", vdd, 27.0, "typical", None, None, None, "")
    assert model.supply_order(corner(1.7)) == [1.7, 1.8, 1.9]
    assert model.supply_order(corner(1.9)) == [1.9, 1.8, 1.7]
    assert model.supply_order(corner(1.8)) == [1.8, 1.7, 1.9]


def test_buffer_inputs_span_the_stack_voltages_with_a_margin():
    rows = [(1.8, 0.0, 0, 1e-7, 0.72), (1.7, 70.0, 127, 3e-6, 1.31), (1.9, 30.0, 25, 6e-7, 0.95)]
    for order in (rows, rows[::-1]):
        inputs = model.buffer_inputs(order)
        assert len(inputs) == model.BUFFER_POINTS
        assert inputs[0] == pytest.approx(0.67) and inputs[-1] == pytest.approx(1.36)
        assert all(later > earlier for earlier, later in zip(inputs, inputs[1:]))


def test_a_missing_or_stale_compiled_model_is_refused(tmp_path):
    source = tmp_path / "newkel.va"
    source.write_text("module newkel; endmodule\n")
    with pytest.raises(model.SimulationError, match="make model"):
        model.check_osdi(tmp_path / "absent.osdi", source)
    osdi = tmp_path / "newkel.osdi"
    osdi.write_bytes(b"")
    old = source.stat().st_mtime - 100
    import os
    os.utime(osdi, (old, old))
    with pytest.raises(model.SimulationError, match="older"):
        model.check_osdi(osdi, source)


def test_check_wake_holds_the_compiled_model_to_its_fit_either_way():
    params = {"ipd": 2e-9}
    model.check_wake(params, 30.6e-6, 2.04e-9, 30e-6)
    model.check_wake(params, 29.4e-6, 1.96e-9, 30e-6)
    for seconds, current in ((33e-6, 2e-9), (27e-6, 2e-9), (30e-6, 2.2e-9), (30e-6, 1.8e-9)):
        with pytest.raises(model.SimulationError):
            model.check_wake(params, seconds, current, 30e-6)
    with pytest.raises(model.SimulationError):
        model.check_wake(params, float("nan"), 2e-9, 30e-6)
