"""Duty bench: the whole macro duty-cycled by newkel_seq in d_cosim, with its sample error and average current."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from newkel import benches, cosim, harness
from newkel.benches import figure, note
from newkel.cosim import TICK_S, Inputs
from newkel.harness import SimulationError
from newkel.measure import MeasureError

WAKE_TICKS = 4
HOLD_TICKS = 1
INTERVAL_TICKS = 24              # shortened from a second, so three readings fit in 1.9 ms
READINGS = 3
READ_RATE_HZ = 1.0
LEVEL_SHARE = 0.5

LIBERTY_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
POWER_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


# STIMULUS

def duty_ticks():
    """Reset, then periodic readings until the last one has powered down for a few ticks."""
    reading = WAKE_TICKS + HOLD_TICKS + 2
    periodic = cosim.RESET_TICKS + (READINGS - 1) * INTERVAL_TICKS + reading + 3
    return ([Inputs(mode=3, rst_n=0, interval=INTERVAL_TICKS)] * 2
            + [Inputs(mode=3, interval=INTERVAL_TICKS)] * periodic)


def power_down_spans(expected):
    """(first, last) tick of each run of ticks with PD high after a reading, from the reference."""
    spans, first, seen_reading = [], None, False
    for tick, outputs in enumerate(expected):
        if outputs[0] == 1 and first is None:
            first = tick
        elif outputs[0] == 0:
            if first is not None and seen_reading:
                spans.append((first, tick - 1))
            first, seen_reading = None, True
    if first is not None and seen_reading:
        spans.append((first, len(expected) - 1))
    return spans


def adc_reset_lines(spans):
    """A kit nfet that empties the ADC's capacitor in the middle of each power-down, as the ADC does."""
    points = ["0 0"]
    for first, last in spans:
        if last - first < 2:
            continue
        start, stop = (first + 1) * TICK_S, last * TICK_S
        points += [f"{start:.9g} 0", f"{start + harness.EDGE_S:.9g} {{vdd}}", f"{stop:.9g} {{vdd}}",
                   f"{stop + harness.EDGE_S:.9g} 0"]
    return "\n".join([
        "* ADC CAPACITOR RESET",
        f"Vadc_reset adc_reset_source 0 dc 0 pwl({' '.join(points)})",
        f"Radc_reset adc_reset_source adc_reset {harness.SOURCE_OHMS:g}",
        "* a few kohm on, so 5 pF empties in well under the reset time",
        "Xadc_reset OUT adc_reset 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ])


# FIGURES

def strobe_errors(times, out, ready, vdd, target):
    """OUT against its DC value at each conversion, the falling edge of ready."""
    edges = cosim.crossings(times, ready, LEVEL_SHARE * vdd)
    return [(time, float(np.interp(time, times, out)) - target) for time, sign in edges if sign < 0]


def reading_charge(times, current, start, stop, quiet_s):
    """Charge drawn from start to stop, and the mean current over the last quiet_s before stop.

    current is the current drawn, positive into the macro.
    """
    if not (times[0] <= start < stop - quiet_s <= times[-1]) or stop > times[-1]:
        raise MeasureError("the reading's window lies outside the run")
    inside = (times >= start) & (times <= stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    values = np.interp(grid, times, current)
    charge = float(np.trapezoid(values, grid))
    quiet = (grid >= stop - quiet_s)
    idle = float(np.trapezoid(values[quiet], grid[quiet]) / (grid[quiet][-1] - grid[quiet][0]))
    return charge, idle


def average_current(charge, idle, period_s, rate_hz=READ_RATE_HZ, logic=0.0):
    """Mean supply current at one reading every 1/rate_hz, from one reading's charge over a period_s run.

    The charge above idle is what a reading costs; the rest of the time the
    macro draws its power-down current.
    """
    values = [charge, idle, period_s, rate_hz, logic]
    if not all(math.isfinite(value) for value in values) or period_s <= 0 or rate_hz <= 0:
        raise MeasureError("the average current needs finite figures and a positive period and rate")
    if period_s > 1.0 / rate_hz:
        raise MeasureError("the run's interval is longer than the reading period")
    excess = charge - idle * period_s
    return idle + excess * rate_hz + logic, excess


# SEQUENCER CURRENT

# Liberty pairs that bracket the corners' temperatures, at one supply each
LIBERTY_PAIRS = {
    "tt": (("tt_025C_1v80", 25.0), ("tt_100C_1v80", 100.0)),
    "ss": (("ss_n40C_1v60", -40.0), ("ss_100C_1v60", 100.0)),
    "ff": (("ff_n40C_1v95", -40.0), ("ff_100C_1v95", 100.0)),
}


def liberty_pair(corner):
    """The kit's two Liberty files of the corner's process that bracket its temperature.

    The kit has no Liberty for the mixed corners fs and sf, so they take tt's.
    """
    pair = LIBERTY_PAIRS.get(corner.process, LIBERTY_PAIRS["tt"])
    return [(LIBERTY_DIR / f"sky130_fd_sc_hd__{name}.lib", temp) for name, temp in pair]


def parse_power(report):
    """Dynamic and leakage power in watts from the Total line of OpenSTA's report_power."""
    for line in report.splitlines():
        match = POWER_LINE.match(line.strip())
        if match:
            try:
                internal, switching, leakage, total = (float(value) for value in match.groups())
            except ValueError as error:
                raise MeasureError(f"unparsed power line: {line!r}") from error
            values = (internal, switching, leakage, total)
            if not all(math.isfinite(value) and value >= 0 for value in values) or total <= 0 or leakage <= 0:
                raise MeasureError(f"the power report's total line reads {values}")
            if not math.isclose(internal + switching + leakage, total, rel_tol=0.02):
                raise MeasureError(f"the power report's parts do not add up to its total: {values}")
            return internal + switching, leakage
    raise MeasureError("the power report has no Total line")


def interpolate_power(cold, hot, temp):
    """Power at temp between two Liberty corners: dynamic linear, leakage exponential in temperature.

    cold and hot are (temperature, dynamic, leakage).
    """
    (cold_temp, cold_dynamic, cold_leakage), (hot_temp, hot_dynamic, hot_leakage) = cold, hot
    if not cold_temp < hot_temp or min(cold_leakage, hot_leakage) <= 0:
        raise MeasureError("the Liberty corners must rise in temperature and leak")
    share = (temp - cold_temp) / (hot_temp - cold_temp)
    dynamic = cold_dynamic + share * (hot_dynamic - cold_dynamic)
    leakage = cold_leakage * (hot_leakage / cold_leakage) ** share
    return dynamic, leakage


def sequencer_power(corner, folder):
    """Power of newkel_seq at 32.768 kHz from its synthesised netlist and the kit's Liberty, in watts.

    Synthesis takes the colder Liberty of the pair; OpenSTA then reports the
    netlist with each of the two, and the figures are interpolated to the
    corner's temperature.
    """
    folder.mkdir(parents=True, exist_ok=True)
    pair = liberty_pair(corner)
    for liberty, _ in pair:
        if not liberty.exists():
            raise SimulationError(f"no Liberty {liberty.name}")
    netlist = folder / "newkel_seq_synth.v"
    mapping = pair[0][0]
    synthesis = (f"read_slang {cosim.RTL}; synth -top newkel_seq -flatten; dfflibmap -liberty {mapping}; "
                 f"abc -liberty {mapping}; opt_clean; write_verilog -noattr {netlist}")
    commands = [("synthesis", ["yosys", "-q", "-p", synthesis])]
    for index, (liberty, _) in enumerate(pair):
        script = folder / f"power_{index}.tcl"
        script.write_text("\n".join([
            f"read_liberty {liberty}",
            f"read_verilog {netlist}",
            "link_design newkel_seq",
            f"create_clock -name clk -period {TICK_S * 1e9:.3f} [get_ports clk]",
            "set_power_activity -input -activity 0",
            "report_power",
            "exit",
        ]) + "\n")
        commands.append((liberty.name, ["sta", "-no_init", "-exit", str(script)]))
    environment = dict(os.environ, TMPDIR="/tmp")
    reports = {}
    for name, command in commands:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=folder,
                                    env=environment)
        except FileNotFoundError as error:
            raise SimulationError(f"{command[0]} is not installed") from error
        output = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(output)
        if result.returncode != 0:
            raise SimulationError(f"{command[0]} failed on newkel_seq: {output.strip()[-400:]}")
        reports[name] = output
    points = [(temp, *parse_power(reports[liberty.name])) for liberty, temp in pair]
    for (liberty, _), (temp, dynamic, leakage) in zip(pair, points):
        note(f"newkel_seq with {liberty.name}: {dynamic * 1e9:.3f} nW dynamic, {leakage * 1e9:.3f} nW leakage")
    dynamic, leakage = interpolate_power(points[0], points[1], corner.temp)
    return dynamic + leakage, f"{pair[0][0].name} and {pair[1][0].name}"


# BENCH

def dc_value(corner, code, seed):
    """OUT and the supply current at DC, always on, at the corner's temperature."""
    fixture = harness.fixture(code, supply_ramp=False, seed=seed)
    control = benches.walk_lines(corner, corner.temp) + benches.final_lines()
    output = harness.run(corner, "duty_dc", harness.deck(corner, "* duty DC point", fixture, "\n".join(control)))
    note(f"duty_dc: {harness.fallbacks(output)} operating points left Newton for a fallback")
    return benches.final_state(output, "duty_dc", corner.vdd)


def read_duty(path):
    if not path.exists():
        raise SimulationError("the duty run wrote no waveform")
    lines = path.read_text().splitlines()
    columns = ["time", "v(out)", "v(ready)", "v(pd)", "i(vsupply)", "i(vlogic)"]
    if not lines or [name.lower() for name in lines[0].split()] != columns:
        raise SimulationError(f"{path.name} has the wrong columns")
    data = np.loadtxt(lines[1:], ndmin=2)
    times, indices = np.unique(data[:, 0], return_index=True)
    return {name: data[indices, column] for column, name in enumerate(["time", "out", "ready", "pd"])} | {
        "drawn": -(data[indices, 4] + data[indices, 5])}


def duty_bench(corner):
    benches.print_corner(corner, corner.temp)
    seeds = {}
    code, _, _ = benches.trimmed(corner, "duty trim", seeds=seeds)
    target, running = dc_value(corner, code, seeds[code])
    note(f"always on at code {code}: OUT {target:.6f} V, {running * 1e6:.4f} uA")

    ticks = duty_ticks()
    expected = cosim.reference(ticks)
    cosim.compile_sequencer(corner.workdir)
    (corner.workdir / cosim.STIMULUS_NAME).write_text(cosim.stimulus(ticks))
    extra = "\n".join(cosim.deck_lines() + [adc_reset_lines(power_down_spans(expected))])
    fixture = harness.fixture(code, supply_ramp=False, extra=extra, sequencer=True)
    stop = len(ticks) * TICK_S
    control = benches.at_temperature(corner, corner.temp) + [
        # gear, as in the wake bench, against ringing on the supply current
        "option method=gear",
        f"tran 100n {stop:.9g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata duty.txt v(OUT) v(ready) v(PD) i(Vsupply) i(Vlogic)",
    ]
    harness.run(corner, "duty", harness.deck(corner, "* duty-cycled macro", fixture, "\n".join(control)))
    waves = read_duty(corner.workdir / "duty.txt")

    errors = strobe_errors(waves["time"], waves["out"], waves["ready"], corner.vdd, target)
    for time, error in errors:
        note(f"conversion at {time * 1e6:.2f} us: OUT {error * 1e3:+.4f} mV from its DC value")
    if len(errors) != READINGS:
        raise SimulationError(f"{len(errors)} conversions in the run, {READINGS} expected")

    falls = [time for time, sign in cosim.crossings(waves["time"], waves["pd"], LEVEL_SHARE * corner.vdd)
             if sign < 0]
    if len(falls) != READINGS:
        raise SimulationError(f"PD fell {len(falls)} times, {READINGS} expected")
    period = falls[-1] - falls[-2]
    charge, idle = reading_charge(waves["time"], waves["drawn"], falls[-2], falls[-1], 2 * TICK_S)
    power, liberty = sequencer_power(corner, corner.workdir / "power")
    logic = power / corner.vdd
    average, excess = average_current(charge, idle, period, logic=logic)
    note(f"reading from {falls[-2] * 1e6:.2f} us to {falls[-1] * 1e6:.2f} us: {charge * 1e9:.4f} nC, "
         f"{excess * 1e9:.4f} nC above the power-down current of {idle * 1e9:.4f} nA")
    note(f"newkel_seq estimated at {logic * 1e9:.3f} nA at {corner.temp:g} C from OpenSTA's report_power on its "
         f"synthesised netlist with {liberty}, at 32.768 kHz with its inputs still; the clock tree that the flow "
         "adds is not in it")
    note(f"average at one reading a second: {idle * 1e9:.4f} nA power-down, {excess * 1e9:.4f} nA of readings, "
         f"{logic * 1e9:.3f} nA of sequencer (estimate)")
    figure("sample_error_mv", max(abs(error) for _, error in errors) * 1e3)
    figure("reading_charge_nc", excess * 1e9)
    figure("pd_na", idle * 1e9)
    figure("sequencer_na", logic * 1e9)
    figure("average_na", average * 1e9)


def main(argv=None):
    args = benches.bench_parser(__doc__).parse_args(argv)
    return benches.run_bench("duty", duty_bench, args.blocks)


if __name__ == "__main__":
    sys.exit(main())
