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
NDIFF_TNOM_C = 27.0
NDIFF_TC1 = 1.422e-3  # res_generic_nd, the kit's card
NDIFF_TC2 = 6.569e-7
VSD_PROBE = 0.9  # source-drain voltage of the reference's probe unit
EDGE_VSD = 0.3  # units' source-drain voltage where the saturation edge term is half its value
EDGE_V = 0.08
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
# inversion. The supply term weakens as the part warms (-1.9 %/V at 0 C,
# -1.4 %/V at 70 C at tt), so it takes its own terms in x.

def ndiff_tc(temp_c):
    """n+ diffusion against 27 C: ngspice takes the card's tref of 30 C as its own tnom of 27 C."""
    delta = np.asarray(temp_c, dtype=float) - NDIFF_TNOM_C
    return 1.0 + NDIFF_TC1 * delta + NDIFF_TC2 * delta ** 2


def resistor_factor(temp_c, sheet_resistance, n_share):
    """The composite reference resistor against its value at TNOM_C."""
    xhigh = np.vectorize(xhigh_tc)(temp_c, sheet_resistance) / xhigh_tc(TNOM_C, sheet_resistance)
    return (1.0 - n_share) * xhigh + n_share * ndiff_tc(temp_c) / ndiff_tc(TNOM_C)


def n_share_at_tnom(temps, shares, sheet_resistance):
    """n+ share of the resistor at TNOM_C, from the share read at each temperature.

    Each reading is carried to TNOM_C through the two kinds' laws. Returns the
    mean and the spread of the carried values, which the laws make flat.
    """
    temps, shares = _finite(temps, shares)
    if np.any((shares <= 0) | (shares >= 1)):
        raise FitError("an n+ share lies outside 0 to 1")
    xhigh = np.vectorize(xhigh_tc)(temps, sheet_resistance) / xhigh_tc(TNOM_C, sheet_resistance)
    ndiff = ndiff_tc(temps) / ndiff_tc(TNOM_C)
    carried = shares * xhigh / (ndiff * (1 - shares) + shares * xhigh)
    return float(np.mean(carried)), float(np.max(carried) - np.min(carried))


def reference_current(params, temp_c, vdd):
    ratio = np.log(_kelvin(temp_c) / (TNOM_C + KELVIN))
    supply = params["iu_sv"] + params["iu_sx"] * ratio + params["iu_sx2"] * ratio ** 2
    log_current = (math.log(params["iu0"]) + params["iu_a"] * ratio + params["iu_b"] * ratio ** 2
                   + supply * (np.asarray(vdd, dtype=float) - VDD_NOM))
    return np.exp(log_current) / resistor_factor(temp_c, params["rsh"], params["nshare"])


def fit_reference(temps, vdds, currents, sheet_resistance, n_share):
    temps, vdds, currents = _finite(temps, vdds, currents)
    if np.any(currents <= 0):
        raise FitError("a reference current is not positive")
    if len(np.unique(temps)) < 3 or len(np.unique(vdds)) < 2:
        raise FitError("the reference fit needs three temperatures and two supplies")
    ratio = np.log(_kelvin(temps) / (TNOM_C + KELVIN))
    target = np.log(currents * resistor_factor(temps, sheet_resistance, n_share))
    supply = vdds - VDD_NOM
    design = np.column_stack([np.ones_like(ratio), ratio, ratio ** 2, supply, supply * ratio, supply * ratio ** 2])
    coefficients, *_ = np.linalg.lstsq(design, target, rcond=None)
    params = {"iu0": float(np.exp(coefficients[0])), "iu_a": float(coefficients[1]),
              "iu_b": float(coefficients[2]), "iu_sv": float(coefficients[3]), "iu_sx": float(coefficients[4]),
              "iu_sx2": float(coefficients[5]), "rsh": float(sheet_resistance), "nshare": float(n_share)}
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
# The base and each bit are legs that carry their units' share of the
# reference current, and lambda is the units' output conductance against the
# probe unit's fixed source-drain voltage. A leg's drain is not the stack
# top. Its bit switch, gate at vss and body at vdd, sits near threshold, so
# below about 0.95 V of stack top (tt, 35 C) it holds the drain at its own
# source voltage, and only above that does the drain follow the stack. The
# held drain rises with the supply through the switch's body effect, so the
# units see about 85 % of a supply step.
# Each switch takes a symmetric all-region law in its source and drain
# voltages. Its held source climbs about 1.8 U_T an e-fold of current, well
# above the U_T of the EKV form, so the slope factor s is fitted.
# Under about 0.5 V of source-drain voltage (fs_cold at the top codes) the
# units' conductance climbs steeply, which a logistic term of fixed width
# takes up.

SWITCH_KEYS = ("sw_v0", "sw_kt", "sw_b", "sw_s", "sw_is", "sw_mexp")
UNITS = (8, 1, 2, 4, 8, 16, 32, 64)  # drawn units of the base and of each bit


def code_bits(code):
    code = np.asarray(code)
    return np.stack([(code >> bit) & 1 for bit in BITS], axis=-1).astype(float)


def leg_weights(params, code):
    """Weight of the base's leg and of each bit's, zero where the bit is off."""
    weights = np.array([params[f"w{bit}"] for bit in BITS])
    bits = code_bits(code) * weights
    base = np.full(bits.shape[:-1] + (1,), params["wbase"])
    return np.concatenate([base, bits], axis=-1)


def dac_units(params, code):
    return np.sum(leg_weights(params, code), axis=-1)


def softplus(x):
    return np.logaddexp(0.0, x)


def switch_drain(params, current, v3, vdd, temp_c):
    """Source of a bit switch, which is the units' drain, carrying current into the stack top."""
    kelvin = _kelvin(temp_c)
    delta = kelvin - (TNOM_C + KELVIN)
    scale = 2 * params["sw_s"] * K_OVER_Q * kelvin
    held = params["sw_v0"] + params["sw_kt"] * delta + params["sw_b"] * (np.asarray(vdd, dtype=float) - VDD_NOM)
    specific = params["sw_is"] * (kelvin / (TNOM_C + KELVIN)) ** (2 - params["sw_mexp"])
    reverse = softplus((np.asarray(v3, dtype=float) - held) / scale)
    forward = np.sqrt(np.asarray(current, dtype=float) / specific + reverse ** 2)
    return held + scale * np.log(np.expm1(forward))


def dac_current(params, unit_current, code, vdd, v3, temp_c):
    delta = _kelvin(temp_c) - (TNOM_C + KELVIN)
    conductance = params["lam0"] + params["lam1"] * delta + params["lam2"] * delta ** 2
    shares = np.asarray(unit_current, dtype=float)[..., None] * leg_weights(params, code)
    drains = switch_drain(params, shares, np.asarray(v3, dtype=float)[..., None],
                          np.asarray(vdd, dtype=float)[..., None], np.asarray(temp_c, dtype=float)[..., None])
    source_drain = np.asarray(vdd, dtype=float)[..., None] - drains
    beyond = source_drain - VSD_PROBE
    edge = 1 / (1 + np.exp((source_drain - EDGE_VSD) / EDGE_V))
    factor = 1 + np.asarray(conductance)[..., None] * beyond + params["lamv"] * beyond ** 2 + params["lame"] * edge
    return np.sum(shares * factor, axis=-1)


# scaled fit variables: held source in V, kt in mV/K, b, s, log of is, mexp
_SWITCH_SCALE = np.array([1.0, 1e-3, 1.0, 1.0, 1.0, 1.0])


def _switch_params(x):
    values = np.asarray(x, dtype=float) * _SWITCH_SCALE
    values[4] = math.exp(x[4])
    return dict(zip(SWITCH_KEYS, (float(value) for value in values)))


def fit_switch_drains(temps, vdds, v3, currents, drains):
    """Fits the bit switch to its source voltage at known leg currents.

    Returns params and the worst error in V.
    """
    temps, vdds, v3, currents, drains = _finite(temps, vdds, v3, currents, drains)
    if np.any(currents <= 0):
        raise FitError("a leg current is not positive")
    if len(np.unique(temps)) < 2 or len(np.unique(vdds)) < 2:
        raise FitError("the switch fit needs two temperatures and two supplies")

    def residual(x):
        with np.errstate(over="ignore", invalid="ignore"):
            error = switch_drain(_switch_params(x), currents, v3, vdds, temps) - drains
        return np.where(np.isfinite(error), error, 1.0)

    best = None
    for log_specific in (-18.0, -16.0, -14.0, -12.0):
        result = least_squares(residual, [1.0, -1.5, 0.15, 1.5, log_specific, 1.0], x_scale="jac", max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    params = _switch_params(best.x)
    return params, float(np.max(np.abs(residual(best.x))))


def fit_dac(temps, vdds, codes, unit_currents, currents, v3, drains):
    """Fits the switch to the drains of the legs that are on, then the weights and lambda.

    drains holds the base's and each bit's unit drain, one row a point; an
    off bit's entry is not read. Returns params, the worst relative error of
    the stack current and the worst drain error in V.
    """
    temps, vdds, unit_currents, currents, v3 = _finite(temps, vdds, unit_currents, currents, v3)
    codes = np.asarray(codes, dtype=int)
    drains = np.asarray(drains, dtype=float)
    if codes.shape != temps.shape or drains.shape != temps.shape + (len(UNITS),):
        raise FitError("the series differ in length")
    used = {int(code) for code in codes}
    if 0 not in used or any(1 << bit not in used for bit in BITS):
        raise FitError("the DAC fit needs code 0 and every single bit")

    # leg currents from the drawn units, near enough for the switch's log law
    on = np.concatenate([np.ones((len(codes), 1)), code_bits(codes)], axis=-1) > 0
    units = on * np.array(UNITS, dtype=float)
    shares = currents[:, None] * units / units.sum(axis=-1, keepdims=True)
    rows = np.nonzero(on)
    params, drain_error = fit_switch_drains(temps[rows[0]], vdds[rows[0]], v3[rows[0]], shares[rows], drains[rows])

    names = ["wbase"] + [f"w{bit}" for bit in BITS] + ["lam0", "lam1", "lam2", "lamv", "lame"]

    def trial(x):
        return {**params, **dict(zip(names, x))}

    def residual(x):
        return dac_current(trial(x), unit_currents, codes, vdds, v3, temps) / currents - 1

    start = np.array([8.0] + [float(1 << bit) for bit in BITS] + [0.02, 0.0, 0.0, 0.0, 0.0])
    result = least_squares(residual, start, x_scale="jac")
    params.update({name: float(value) for name, value in zip(names, result.x)})
    return params, float(np.max(np.abs(residual(result.x)))), drain_error


# BUFFER
# Offset of the unity-gain buffer against its input, temperature and supply.

BUFFER_TERMS = ("os0", "os_x", "os_x2", "os_x3", "os_t", "os_t2", "os_xt", "os_s", "os_xs", "os_x2s", "os_x3s",
                "os_ts", "os_t2s", "os_xts", "os_s2")


def _buffer_design(vin, temp_c, vdd):
    x = np.asarray(vin, dtype=float) - BUFFER_MID
    t = _kelvin(temp_c) - (TNOM_C + KELVIN)
    s = np.asarray(vdd, dtype=float) - VDD_NOM
    return np.column_stack([np.ones_like(x), x, x ** 2, x ** 3, t, t ** 2, x * t, s, x * s, x ** 2 * s, x ** 3 * s,
                            t * s, t ** 2 * s, x * t * s, s ** 2])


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


PARAMETER_ORDER = (["rsh", "nshare", "iu0", "iu_a", "iu_b", "iu_sv", "iu_sx", "iu_sx2", "wbase"] + [f"w{bit}" for bit in BITS]
                   + ["lam0", "lam1", "lam2", "lamv", "lame"] + list(SWITCH_KEYS)
                   + [f"{key}{device}" for device in DEVICES for key in STACK_KEYS]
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
