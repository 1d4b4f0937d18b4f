"""Parameters of the behavioural model, fitted to block simulations at one corner.

The equations here are those of model/newkel.va, which takes the fitted
values as model parameters. doc/design.rst derives them.
"""

import math

import numpy as np
from scipy.optimize import least_squares

from newkel.harness import xhigh_tc

K_OVER_Q = 8.617333262e-5
KELVIN = 273.15
TNOM_C = 35.0
VDD_NOM = 1.8
VSD_PROBE = 0.9  # source-drain voltage of the reference's probe unit
BUFFER_MID = 0.85
DEVICES = (1, 2, 3)
BITS = range(7)


class FitError(ValueError):
    pass


def _finite(*arrays):
    out = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.size == 0:
            raise FitError("no points to fit")
        if not np.all(np.isfinite(array)):
            raise FitError("a point is not finite")
        out.append(array)
    shapes = {array.shape for array in out}
    if len(shapes) != 1:
        raise FitError("the series differ in length")
    return out


def _kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + KELVIN


# REFERENCE
# The unit current of the beta multiplier, read from a probe unit at a fixed
# source-drain voltage. Dividing out the resistor's own factor leaves a weak
# power of T, with a log-square term for the pair's drift towards moderate
# inversion.

def resistor_factor(temp_c, sheet_resistance):
    return np.vectorize(xhigh_tc)(temp_c, sheet_resistance) / xhigh_tc(TNOM_C, sheet_resistance)


def reference_current(params, temp_c, vdd):
    ratio = np.log(_kelvin(temp_c) / (TNOM_C + KELVIN))
    log_current = (math.log(params["iu0"]) + params["iu_a"] * ratio + params["iu_b"] * ratio ** 2
                   + params["iu_sv"] * (np.asarray(vdd, dtype=float) - VDD_NOM))
    return np.exp(log_current) / resistor_factor(temp_c, params["rsh"])


def fit_reference(temps, vdds, currents, sheet_resistance):
    temps, vdds, currents = _finite(temps, vdds, currents)
    if np.any(currents <= 0):
        raise FitError("a reference current is not positive")
    if len(np.unique(temps)) < 3 or len(np.unique(vdds)) < 2:
        raise FitError("the reference fit needs three temperatures and two supplies")
    ratio = np.log(_kelvin(temps) / (TNOM_C + KELVIN))
    target = np.log(currents * resistor_factor(temps, sheet_resistance))
    design = np.column_stack([np.ones_like(ratio), ratio, ratio ** 2, vdds - VDD_NOM])
    coefficients, *_ = np.linalg.lstsq(design, target, rcond=None)
    params = {"iu0": float(np.exp(coefficients[0])), "iu_a": float(coefficients[1]),
              "iu_b": float(coefficients[2]), "iu_sv": float(coefficients[3]),
              "rsh": float(sheet_resistance)}
    residual = reference_current(params, temps, vdds) / currents - 1
    return params, float(np.max(np.abs(residual)))


# STACK
# Each diode-connected device follows the all-region EKV law with its source
# on the node below and its body on the substrate. Every device keeps its own
# threshold, specific current and slope factor, and n moves with the
# device's own V_SB.

STACK_KEYS = ("vt0", "kt", "ktq", "n0", "n1", "ntc", "is", "mexp")


def device_voltage(params, device, source, current, temp_c):
    def get(key):
        return params[f"{key}{device}"]

    kelvin = _kelvin(temp_c)
    delta = kelvin - (TNOM_C + KELVIN)
    thermal = K_OVER_Q * kelvin
    slope_factor = (get("n0") + get("n1") * source) * (1 + get("ntc") * delta)
    specific = get("is") * (kelvin / (TNOM_C + KELVIN)) ** (2 - get("mexp"))
    threshold = get("vt0") + get("kt") * delta + get("ktq") * delta ** 2
    inversion = np.log(np.expm1(np.sqrt(current / specific)))
    return threshold + slope_factor * source + 2 * slope_factor * thermal * inversion


def stack_voltages(params, current, temp_c):
    nodes, source = [], 0.0
    for device in DEVICES:
        source = device_voltage(params, device, source, current, temp_c)
        nodes.append(source)
    return nodes


# scaled fit variables: threshold in V, kt in mV/K, ktq in uV/K2, n0, n1 in
# 1/V, ntc in 1/(1000 K), log of is, mexp
_STACK_SCALE = np.array([1.0, 1e-3, 1e-6, 1.0, 1.0, 1e-3, 1.0, 1.0])


def _device_params(device, x):
    values = x * _STACK_SCALE
    values[6] = math.exp(x[6])
    return {f"{key}{device}": float(value) for key, value in zip(STACK_KEYS, values)}


def fit_stack(temps, currents, v1, v2, v3):
    """Fits each device from its own gate and source voltages; returns params and the whole stack's worst error in V."""
    temps, currents, v1, v2, v3 = _finite(temps, currents, v1, v2, v3)
    if np.any(currents <= 0):
        raise FitError("a stack current is not positive")
    if len(np.unique(temps)) < 3:
        raise FitError("the stack fit needs three temperatures")
    sources = {1: np.zeros_like(v1), 2: v1, 3: v2}
    gates = {1: v1, 2: v2, 3: v3}
    params = {}
    for device in DEVICES:
        fixed_n1 = device == 1  # its source is on the substrate, so V_SB is zero

        def residual(x, device=device, fixed=fixed_n1):
            values = np.array(x, dtype=float)
            if fixed:
                values[4] = 0.0
            trial = _device_params(device, values)
            return device_voltage(trial, device, sources[device], currents, temps) - gates[device]

        best = None
        for log_specific in (-14.0, -12.0, -10.0, -8.0):
            start = np.array([0.42, -0.4, 0.0, 1.25, 0.0 if fixed_n1 else -0.05, 0.0, log_specific, 1.0])
            try:
                result = least_squares(residual, start, x_scale="jac", max_nfev=4000)
            except ValueError:
                continue
            if np.all(np.isfinite(result.fun)) and (best is None or result.cost < best.cost):
                best = result
        if best is None:
            raise FitError(f"stack device {device} did not fit")
        values = np.array(best.x)
        if fixed_n1:
            values[4] = 0.0
        params.update(_device_params(device, values))
    predicted = stack_voltages(params, currents, temps)
    worst = max(float(np.max(np.abs(node - simulated))) for node, simulated in zip(predicted, (v1, v2, v3)))
    return params, worst


# TRIM DAC
# The base and each bit carry their units' share of the reference current.
# The weights absorb each bit switch's drop, and lambda the units' output
# conductance, against the probe unit's fixed source-drain voltage.

def code_bits(code):
    code = np.asarray(code)
    return np.stack([(code >> bit) & 1 for bit in BITS], axis=-1).astype(float)


def dac_units(params, code):
    weights = np.array([params[f"w{bit}"] for bit in BITS])
    return params["wbase"] + code_bits(code) @ weights


def dac_current(params, unit_current, code, vdd, v3, temp_c):
    delta = _kelvin(temp_c) - (TNOM_C + KELVIN)
    conductance = params["lam0"] + params["lam1"] * delta
    return unit_current * dac_units(params, code) * (1 + conductance * (vdd - v3 - VSD_PROBE))


def fit_dac(temps, vdds, codes, unit_currents, currents, v3):
    """Returns params and the worst relative error of the stack current."""
    temps, vdds, unit_currents, currents, v3 = _finite(temps, vdds, unit_currents, currents, v3)
    codes = np.asarray(codes, dtype=int)
    if codes.shape != temps.shape:
        raise FitError("the series differ in length")
    used = {int(code) for code in codes}
    if 0 not in used or any(1 << bit not in used for bit in BITS):
        raise FitError("the DAC fit needs code 0 and every single bit")
    names = ["wbase"] + [f"w{bit}" for bit in BITS] + ["lam0", "lam1"]

    def trial(x):
        return dict(zip(names, x))

    def residual(x):
        return dac_current(trial(x), unit_currents, codes, vdds, v3, temps) / currents - 1

    start = np.array([8.0] + [float(1 << bit) for bit in BITS] + [0.01, 0.0])
    result = least_squares(residual, start, x_scale="jac")
    params = {name: float(value) for name, value in zip(names, result.x)}
    return params, float(np.max(np.abs(residual(result.x))))


# BUFFER
# Offset of the unity-gain buffer against its input, temperature and supply.

BUFFER_TERMS = ("os0", "os_x", "os_x2", "os_x3", "os_t", "os_t2", "os_xt", "os_s", "os_xs")


def _buffer_design(vin, temp_c, vdd):
    x = np.asarray(vin, dtype=float) - BUFFER_MID
    t = _kelvin(temp_c) - (TNOM_C + KELVIN)
    s = np.asarray(vdd, dtype=float) - VDD_NOM
    return np.column_stack([np.ones_like(x), x, x ** 2, x ** 3, t, t ** 2, x * t, s, x * s])


def buffer_offset(params, vin, temp_c, vdd):
    design = _buffer_design(np.atleast_1d(vin), np.atleast_1d(temp_c), np.atleast_1d(vdd))
    return design @ np.array([params[key] for key in BUFFER_TERMS])


def fit_buffer(vins, temps, vdds, outs):
    vins, temps, vdds, outs = _finite(vins, temps, vdds, outs)
    if len(np.unique(temps)) < 3 or len(np.unique(vdds)) < 2 or len(np.unique(vins)) < 4:
        raise FitError("the buffer fit needs three temperatures, two supplies and four inputs")
    design = _buffer_design(vins, temps, vdds)
    coefficients, *_ = np.linalg.lstsq(design, outs - vins, rcond=None)
    params = {key: float(value) for key, value in zip(BUFFER_TERMS, coefficients)}
    return params, float(np.max(np.abs(design @ coefficients - (outs - vins))))


# SWITCH AND SUPPLY

def fit_switch(on_ohms, off_siemens):
    on_ohms, = _finite(on_ohms)
    off_siemens, = _finite(off_siemens)
    if np.any(on_ohms <= 0) or np.any(off_siemens < 0):
        raise FitError("switch resistance must be positive and leakage not negative")
    return {"ron": float(np.max(on_ohms)), "goff": float(np.max(off_siemens))}


def fit_quiescent(temps, vdds, unit_currents, currents):
    """Supply current of the reference and buffer as a multiple of the unit current."""
    temps, vdds, unit_currents, currents = _finite(temps, vdds, unit_currents, currents)
    t = _kelvin(temps) - (TNOM_C + KELVIN)
    design = np.column_stack([np.ones_like(t), t, vdds - VDD_NOM])
    ratio = currents / unit_currents
    coefficients, *_ = np.linalg.lstsq(design, ratio, rcond=None)
    params = {"q0": float(coefficients[0]), "q_t": float(coefficients[1]), "q_s": float(coefficients[2])}
    return params, float(np.max(np.abs(design @ coefficients / ratio - 1)))


# POWER-DOWN
# The model's stack comes back from power-down as a first-order lag from
# zero. Its time constant is the one that brings a lag from zero to within
# the band of the block run's final stack voltage in the block run's own
# wake-up time.

def lag_time_constant(settle_s, final_v, band_v):
    for name, value in (("wake-up time", settle_s), ("final voltage", final_v), ("band", band_v)):
        if not math.isfinite(value):
            raise FitError(f"the {name} is not finite")
    if settle_s <= 0 or band_v <= 0:
        raise FitError("the wake-up time and the band must be positive")
    if abs(final_v) <= band_v:
        raise FitError("the final voltage lies inside the band, so it sets no time constant")
    return settle_s / math.log(abs(final_v) / band_v)


def fit_power_down(settle_s, final_v, band_v, current):
    if not math.isfinite(current) or current < 0:
        raise FitError(f"power-down current {current!r} is not a finite, positive current")
    return {"tau": lag_time_constant(settle_s, final_v, band_v), "ipd": float(current)}


# WHOLE MODEL

DAC_LOOPS = 6


def model_out(params, code, temp_c, vdd):
    """OUT at DC with the switch on, as model/newkel.va computes it."""
    unit = reference_current(params, temp_c, vdd)
    v3 = stack_voltages(params, unit * dac_units(params, code), temp_c)[2]
    for _ in range(DAC_LOOPS):
        current = dac_current(params, unit, code, vdd, v3, temp_c)
        v3 = stack_voltages(params, current, temp_c)[2]
    return v3 + buffer_offset(params, v3, temp_c, vdd)


PARAMETER_ORDER = (["rsh", "iu0", "iu_a", "iu_b", "iu_sv", "wbase"] + [f"w{bit}" for bit in BITS]
                   + ["lam0", "lam1"] + [f"{key}{device}" for device in DEVICES for key in STACK_KEYS]
                   + list(BUFFER_TERMS) + ["ron", "goff", "q0", "q_t", "q_s", "tau", "ipd"])


def model_card(params, name="newkel_fit"):
    missing = [key for key in PARAMETER_ORDER if key not in params]
    if missing:
        raise FitError("parameters missing: " + ", ".join(missing))
    lines = [f".model {name} newkel"]
    for key in PARAMETER_ORDER:
        value = params[key]
        if not math.isfinite(value):
            raise FitError(f"parameter {key} is not finite")
        lines.append(f"+ {key}={value:.12g}")
    return "\n".join(lines) + "\n"
