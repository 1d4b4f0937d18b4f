"""Output noise and supply rejection of the macro at its trimmed code."""

import math
import re
import sys

import numpy as np

from newkel import benches, harness, measure, resistors, trim
from newkel.harness import SimulationError

START_HZ = 1.0
STOP_HZ = 1e9
POINTS_PER_DECADE = 20
SPOT_HZ = 1e3
REJECTION_HZ = {"1k": 1e3, "100k": 1e5, "1m": 1e6}
WALK_STEP_C = 5.0

RESISTOR_DECK = harness.ROOT / "benches" / "resistor_noise.sp"
RESISTORS = {
    "xhigh": "res_xhigh_po of the reference (newkel_bias XR1)",
    "high": "res_high_po of the Miller zero (newkel_buffer XR1)",
}
SILENT_RATIO = 0.5  # below this share of 4kTR a resistor counts as silent

# REFERENCE RESISTOR NOISE
# XR1 is the res_xhigh_po part of the reference resistor, from rtop to rmid.
# Its current is read at the kit resistor's head rend1, a plain resistor that
# carries all of it. The n+ part below rmid makes its own noise.
REFERENCE_TOP = "xdut.xbias.rtop"
REFERENCE_BOTTOM = "xdut.xbias.rmid"

def reference_current(netlist_text):
    """Probe of the current through the reference's res_xhigh_po, named as in the netlist that runs.

    A drawn bias's extraction renames the device, and in the combined models
    the fixed-width name wraps the generic resistor as x0.
    """
    devices, ends = resistors.kinds_of(netlist_text, "newkel_bias")["xhigh"]
    if ends != sorted([REFERENCE_TOP.split(".")[-1], REFERENCE_BOTTOM.split(".")[-1]]):
        raise SimulationError(f"the res_xhigh_po part runs between {ends}, not rtop and rmid")
    active = [device for device in devices if device.first != device.second]
    if len(active) != 1:
        raise SimulationError(f"{len(active)} res_xhigh_po segments carry the current, expected one")
    wrapper = ".x0" if active[0].model.lower().endswith("_0p35") else ""
    return f"@r.xdut.xbias.{active[0].name.lower()}{wrapper}.rend1[i]"

BOLTZMANN = 1.380649e-23
ZERO_C_K = 273.15
LOOP_CURRENT_LIMIT_A = 1e-12
OUT_SHIFT_LIMIT_V = 1e-6
OHMS_AGREEMENT = 1e-4  # echoed values carry six digits
TEMP_AGREEMENT_C = 0.01
STATE_FIELDS = ["out_whole", "out_remainder", "loop_amps", "across_volts", "reference_amps"]
INJECTED_FIELDS = STATE_FIELDS + ["noise_ohms", "noise_temp"]

# ngspice's own integration and ours both assume a power law between points
TOTAL_AGREEMENT = 0.01


class NoiseError(ValueError):
    pass


# MEASUREMENT

def _spectrum(freqs, values, least=2):
    try:
        freqs, values = measure.series(freqs, values, least)
    except measure.MeasureError as error:
        raise NoiseError(f"spectrum: {error}") from error
    if freqs[0] <= 0:
        raise NoiseError("frequencies must be positive")
    return freqs, values


def integrated_rms(freqs, density):
    """RMS of a density given per root hertz, over the sweep, with a power law between points."""
    freqs, density = _spectrum(freqs, density)
    if np.any(density < 0):
        raise NoiseError("a noise density is negative")
    power = density ** 2
    low, high = power[:-1], power[1:]
    ratio = freqs[1:] / freqs[:-1]
    widths = freqs[1:] - freqs[:-1]
    total = 0.0
    for p0, p1, f0, r, width in zip(low, high, freqs[:-1], ratio, widths):
        if p0 == 0 or p1 == 0:
            total += 0.5 * (p0 + p1) * width
            continue
        exponent = math.log(p1 / p0) / math.log(r)
        if abs(exponent + 1) < 1e-9:
            total += p0 * f0 * math.log(r)
        else:
            total += p0 * f0 * (r ** (exponent + 1) - 1) / (exponent + 1)
    return math.sqrt(total)


def magnitude_at(freqs, magnitudes, at):
    """Magnitude at one frequency, interpolated on log frequency and log magnitude."""
    freqs, magnitudes = _spectrum(freqs, magnitudes)
    if np.any(magnitudes <= 0):
        raise NoiseError("a magnitude is not positive")
    if not (math.isfinite(at) and freqs[0] <= at <= freqs[-1]):
        raise NoiseError(f"{at!r} Hz lies outside the sweep, {freqs[0]:g} to {freqs[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(freqs), np.log(magnitudes))))


def rejection_db(magnitude):
    """Supply rejection in dB from |v(OUT)/v(VDD)|, positive where OUT moves less than the supply."""
    if isinstance(magnitude, bool) or not (math.isfinite(magnitude) and magnitude > 0):
        raise NoiseError(f"gain {magnitude!r} is not a positive number")
    return -20.0 * math.log10(magnitude)


def reference_ohms(volts, amps):
    """Resistance from the voltage across the resistor and its current, both positive."""
    for name, value in (("voltage", volts), ("current", amps)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"the resistor's {name} {value!r} is not a finite number")
    if volts <= 0 or amps <= 0:
        raise NoiseError(f"the resistor has {volts!r} V across it and {amps!r} A through it, "
                         "where both must be positive")
    return volts / amps


def thermal_current_power(ohms, celsius):
    """Short-circuit thermal noise current of a resistor, 4kT/R in A^2/Hz."""
    if isinstance(ohms, bool) or not (math.isfinite(ohms) and ohms > 0):
        raise NoiseError(f"resistance {ohms!r} is not a positive number")
    if isinstance(celsius, bool) or not (math.isfinite(celsius) and celsius > -ZERO_C_K):
        raise NoiseError(f"temperature {celsius!r} C is not above absolute zero")
    return 4 * BOLTZMANN * (celsius + ZERO_C_K) / ohms


def quadrature_share(total, without):
    """The part of a total rms that a source adds to the rest, in quadrature."""
    for value in (total, without):
        if isinstance(value, bool) or not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"rms {value!r} is not a finite number of at least zero")
    if total < without:
        raise NoiseError(f"the total {total!r} lies below {without!r} without the added source")
    return math.sqrt(total ** 2 - without ** 2)


def loop_state(output, tag, fields):
    """Output, loop current and reference resistance of one echoed operating point."""
    rows = harness.records(output, tag)
    if len(rows) != 1:
        raise NoiseError(f"{tag} printed {len(rows)} times, expected once")
    if len(rows[0]) != len(fields):
        raise NoiseError(f"{tag} has {len(rows[0])} fields, expected {len(fields)}")
    state = dict(zip(fields, rows[0]))
    state["out"] = harness.join_precise(state["out_whole"], state["out_remainder"])
    state["ohms"] = reference_ohms(state["across_volts"], state["reference_amps"])
    return state


def check_injection(silent, injected, temp):
    """Raises unless the noise loop leaves the operating point alone and copies XR1 at the run's temperature."""
    for name, state in (("without", silent), ("with", injected)):
        if abs(state["loop_amps"]) >= LOOP_CURRENT_LIMIT_A:
            raise NoiseError(f"the noise loop carries {state['loop_amps']:.3g} A {name} its copy, "
                             f"at least {LOOP_CURRENT_LIMIT_A:g} A")
    shift = injected["out"] - silent["out"]
    if abs(shift) >= OUT_SHIFT_LIMIT_V:
        raise NoiseError(f"OUT moves {shift * 1e6:.3f} uV when the noise loop is copied in, "
                         f"at least {OUT_SHIFT_LIMIT_V * 1e6:g} uV")
    if abs(injected["ohms"] / silent["ohms"] - 1) > OHMS_AGREEMENT:
        raise NoiseError(f"XR1 is {silent['ohms']:.6g} ohm without the copy and "
                         f"{injected['ohms']:.6g} ohm with it")
    if abs(injected["noise_ohms"] / silent["ohms"] - 1) > OHMS_AGREEMENT:
        raise NoiseError(f"the noise resistor is {injected['noise_ohms']:.6g} ohm, "
                         f"and XR1 {silent['ohms']:.6g} ohm")
    if abs(injected["noise_temp"] - temp) > TEMP_AGREEMENT_C:
        raise NoiseError(f"the noise resistor is at {injected['noise_temp']:g} C, and the run at {temp:g} C")


def parse_columns(text, names):
    """Frequency and named columns of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError("the table has fewer than two rows")
    header = lines[0].lower().split()
    expected = ["frequency"] + [name.lower() for name in names]
    if header != expected:
        raise NoiseError(f"the table has columns {header}, expected {expected}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise NoiseError(f"unparsed row in the table: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(expected):
        raise NoiseError("a row of the table has the wrong number of fields")
    freqs, _ = _spectrum(data[:, 0], data[:, 1])
    for column in range(1, len(expected)):
        _spectrum(freqs, data[:, column])
    return freqs, [data[:, column] for column in range(1, len(expected))]


def parse_ratios(output):
    """Noise ratio of each resistor kind from the resistor deck's printout."""
    ratios = {}
    for name in RESISTORS:
        found = re.findall(rf"^\s*{name}_noise_ratio\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise NoiseError(f"{name}_noise_ratio printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError as error:
            raise NoiseError(f"unparsed {name}_noise_ratio {found[0]!r}") from error
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"{name}_noise_ratio {value!r} is not a finite share")
        ratios[name] = value
    return ratios


# DECKS

def with_supply_ac(fixture):
    line = "Vsupply supply 0 dc {vdd}"
    pattern = re.compile(rf"^{re.escape(line)}$", re.MULTILINE)
    if len(pattern.findall(fixture)) != 1:
        raise SimulationError("the fixture has no steady supply source to put the ac signal on")
    return pattern.sub(line + " ac 1", fixture)


def injection_lines():
    return [
        "* REFERENCE RESISTOR NOISE",
        "* The kit's res_xhigh_po body is silent in .noise, so a plain resistor of XR1's",
        "* value stands in for its thermal noise. Vnoise holds Rnoise at 0 V, so the loop",
        "* carries no DC current, and Fnoise copies Rnoise's noise current across XR1.",
        "* With noise_gain at 0 the copy is off.",
        ".param noise_ohms = 1e6 noise_gain = 0",
        "Vnoise noise_loop 0 dc 0",
        "Rnoise noise_loop 0 {noise_ohms}",
        f"Fnoise {REFERENCE_TOP} {REFERENCE_BOTTOM} Vnoise {{noise_gain}}",
    ]


def walk_temps(start, stop, step=WALK_STEP_C):
    steps = max(1, math.ceil(abs(stop - start) / step))
    return [start + (stop - start) * index / steps for index in range(steps + 1)]


def sweep_text():
    return f"dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}"


def state_lines(tag, probe, extra=""):
    """An operating point, echoed as the fields of STATE_FIELDS and then extra."""
    out_lines, out = harness.precise_lines("v(OUT)", "out")
    return [
        "op",
        *out_lines,
        f"let reference_amps = {probe}",
        f"let across = v({REFERENCE_TOP}) - v({REFERENCE_BOTTOM})",
        "let reference_ohms = across/reference_amps",
        f"echo {tag} {out} $&i(Vnoise) $&across $&reference_amps{extra}",
    ]


def analysis_lines(corner):
    # The seed walks from the search's 35 C operating point to the corner
    # temperature a few degrees at a time, so Newton starts close at each step.
    control = []
    for temp in walk_temps(trim.TRIM_TEMP_C, corner.temp):
        control += benches.at_temperature(corner, temp) + harness.TIGHT_OP_LINES
        control += ["op", f"echo walk {temp:g} {harness.state_echo()}", *harness.carry_lines()]

    # WITHOUT THE COPY
    control += benches.at_temperature(corner, corner.temp) + harness.TIGHT_OP_LINES
    probe = reference_current(corner.netlist.read_text())
    control += state_lines("silent", probe)
    control += ['set reference_ohms = "$&reference_ohms"']
    control += benches.at_temperature(corner, corner.temp) + harness.TIGHT_OP_LINES
    control += noise_lines("silent_total", "silent_density.txt")

    # WITH THE COPY
    copy_on = ["alterparam noise_ohms = $reference_ohms", "alterparam noise_gain = 1"]
    control += benches.at_temperature(corner, corner.temp, before=copy_on) + harness.TIGHT_OP_LINES
    control += state_lines("injected", probe, " $&@rnoise[resistance] $&@rnoise[temp]")
    control += benches.at_temperature(corner, corner.temp) + harness.TIGHT_OP_LINES
    control += noise_lines("total", "noise_density.txt")

    # SUPPLY REJECTION
    control += benches.at_temperature(corner, corner.temp)
    control += [
        f"ac {sweep_text()}",
        "let supply_gain = mag(v(OUT)/v(VDD))",
        "wrdata supply_gain.txt supply_gain",
    ]
    return control


def noise_lines(tag, table):
    return [
        f"noise v(OUT) Vsupply {sweep_text()}",
        f"echo {tag} $&onoise_total",
        # plot numbers run on across analyses, so the spectrum is found by order
        "setplot previous",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} onoise_spectrum",
    ]


def read_table(corner, name, column):
    path = corner.workdir / name
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {name}")
    freqs, (values,) = parse_columns(path.read_text(), [column])
    if freqs[0] > START_HZ * 1.001 or freqs[-1] < STOP_HZ * 0.999:
        raise SimulationError(f"{name} covers {freqs[0]:g} to {freqs[-1]:g} Hz, "
                              f"short of {START_HZ:g} to {STOP_HZ:g} Hz")
    return freqs, values


def resistor_ratios(corner):
    lines = RESISTOR_DECK.read_text().splitlines()
    text = "\n".join([lines[0], f".include {corner.header}", *lines[1:]]) + "\n"
    return parse_ratios(harness.run(corner, "resistor_noise", text))


def integrated(corner, output, tag, table):
    """Our integration of a written spectrum, checked against ngspice's own total."""
    freqs, density = read_table(corner, table, "onoise_spectrum")
    rms = integrated_rms(freqs, density)
    totals = harness.records(output, tag)
    if len(totals) != 1 or len(totals[0]) != 1:
        raise SimulationError(f"ngspice printed no integrated noise as {tag}")
    if abs(totals[0][0] / rms - 1) > TOTAL_AGREEMENT:
        raise SimulationError(f"ngspice integrates {totals[0][0] * 1e6:.3f} uV rms and {table} "
                              f"{rms * 1e6:.3f} uV rms, so the table was misread")
    return freqs, density, rms, totals[0][0]


# BENCH

def noise_bench(corner):
    benches.print_corner(corner, corner.temp)
    ratios = resistor_ratios(corner)
    if ratios["xhigh"] >= SILENT_RATIO:
        raise SimulationError(f"{RESISTORS['xhigh']} gives {ratios['xhigh']:.4g} of 4kTR in .noise, "
                              "so the copied resistor noise would count it twice")

    seeds = {}
    code, _, _ = benches.trimmed(corner, "noise trim", seeds)
    slope = trim.load_slopes(benches.SLOPE_TABLE)[code]

    fixture = with_supply_ac(harness.fixture(code, supply_ramp=False, seed=seeds[code],
                                             extra="\n".join(injection_lines())))
    fixture += "\n* Sparse, because ngspice refuses .noise with KLU\n.options sparse\n"
    text = harness.deck(corner, "* noise and supply rejection", fixture, "\n".join(analysis_lines(corner)))
    output = harness.run(corner, "noise", text)
    fallback_count = harness.fallbacks(output)
    walk = harness.records(output, "walk")
    if len(walk) != len(walk_temps(trim.TRIM_TEMP_C, corner.temp)):
        raise SimulationError(f"the walk to {corner.temp:g} C returned {len(walk)} operating points")
    for row in walk:
        harness.check_rails(row[1:], corner.vdd, f"walk at {row[0]:g} C")
    benches.note(f"walk: {fallback_count} operating points left Newton for a fallback")

    silent = loop_state(output, "silent", STATE_FIELDS)
    injected = loop_state(output, "injected", INJECTED_FIELDS)
    check_injection(silent, injected, corner.temp)
    ohms = silent["ohms"]
    benches.note(f"noise loop: {injected['loop_amps']:.3g} A, and OUT moves "
                 f"{(injected['out'] - silent['out']) * 1e6:.4f} uV when it is copied in")

    _, _, silent_rms, _ = integrated(corner, output, "silent_total", "silent_density.txt")
    freqs, density, rms, total = integrated(corner, output, "total", "noise_density.txt")

    benches.note("These noise figures are an estimate from .noise with the switch held on. ngspice "
                 "has no periodic noise analysis, so the sampling of OUT onto the 5 pF load is not "
                 "modelled as such, and the figure is the output noise integrated over the band.")
    benches.note(f"band {START_HZ:g} Hz to {STOP_HZ / 1e9:g} GHz, {POINTS_PER_DECADE} points a decade, "
                 f"ngspice's own total {total * 1e6:.3f} uV rms")
    for name, where in RESISTORS.items():
        share = ratios[name]
        if name == "xhigh":
            current = math.sqrt(thermal_current_power(ohms, corner.temp))
            benches.note(f"{where} gives {share:.4g} of 4kTR in .noise, so a plain {ohms / 1e3:.2f} kohm "
                         f"resistor's {current * 1e12:.4f} pA/rtHz is copied across it. It adds "
                         f"{quadrature_share(rms, silent_rms) * 1e6:.3f} uV rms in quadrature, and "
                         "noise_silent_uv_rms leaves it out.")
        elif share < SILENT_RATIO:
            benches.note(f"{where} gives {share:.4g} of 4kTR in .noise, so the noise figures "
                         "leave that resistor's thermal noise out")
        else:
            benches.note(f"{where} gives {share:.4g} of 4kTR in .noise")

    benches.figure("reference_kohm", ohms / 1e3)
    benches.figure("noise_uv_rms", rms * 1e6)
    benches.figure("noise_c_rms", rms / abs(slope))
    benches.figure("noise_nv_1k", magnitude_at(freqs, density, SPOT_HZ) * 1e9)
    benches.figure("noise_silent_uv_rms", silent_rms * 1e6)

    freqs, gain = read_table(corner, "supply_gain.txt", "supply_gain")
    for label, at in REJECTION_HZ.items():
        benches.figure(f"psrr_db_{label}", rejection_db(magnitude_at(freqs, gain, at)))


def main():
    try:
        noise_bench(harness.corner_from_env())
    except (SimulationError, trim.TrimError, ValueError, OSError) as error:
        print(f"noise failed: {error}".replace("=", ":"), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
