"""Command benches of the macro: trim, reading, supply, settle, startup, stability.

Each is run by signoff once for each corner and mismatch sample, in
$SIGNOFF_DIR, and prints its figures as "name = number". Every run first
repeats the production trim at 35 C on the corner's own part, so the later
steps see the code that the trim picks there.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from newkel import harness, measure, trim
from newkel.harness import SimulationError

SLOPE_TABLE = harness.ROOT / "newkel" / "slopes.csv"
READ_TEMPS = (20.0, 35.0, 50.0)
READ_SUPPLIES = (1.7, 1.9)
SWEEP_TEMPS = [float(t) for t in range(0, 71)]
REMEASURE_LIMIT_V = 10e-6


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def note(text):
    # Log lines carry no " = ", so signoff never reads them as figures.
    print(text.replace("=", ":"))


def at_temperature(corner, temp, before=()):
    lines = list(before)
    lines.append(f"alterparam xhigh_tc = {harness.xhigh_tc(temp, corner.sheet_resistance):.9f}")
    lines += ["reset", f"option temp = {temp:g}"]
    return lines


# TRIM SEARCH

def search(corner, title="trim search", seeds=None):
    """Output at every code at 35 C, on the corner's part and supply.

    Fills seeds, where given, with each code's operating point as a seed.
    """
    # Code 0 starts from the kick, and every later code from the code before.
    # The reset before each code applies the seed, and the mismatch sample
    # holds through it.
    control = at_temperature(corner, trim.TRIM_TEMP_C) + harness.kick_lines()
    for code in trim.CODES:
        control += at_temperature(corner, trim.TRIM_TEMP_C) + harness.TIGHT_OP_LINES
        control += harness.alter_code_lines(code, corner.vdd)
        lines, out = harness.precise_lines("v(OUT)", "out")
        control += ["op", *lines, f"echo search {code} {out} $&i(Vsupply) {harness.state_echo()}",
                    f"echo seed {code} {harness.seed_echo()}", *harness.carry_lines()]
    fixture = harness.fixture(0, supply_ramp=False, seed=harness.FIRST_SEED, extra=harness.KICK_IC)
    text = harness.deck(corner, f"* {title}", fixture, "\n".join(control))
    output = harness.run(corner, "search", text)
    rows = harness.records(output, "search")
    if [int(row[0]) for row in rows] != list(trim.CODES):
        raise SimulationError(f"search returned {len(rows)} of 128 codes")
    for row in rows:
        harness.check_rails(row[4:], corner.vdd, f"search at code {int(row[0])}")
    if seeds is not None:
        for row in harness.records(output, "seed"):
            seeds[int(row[0])] = harness.seed_from_row(row[1:], corner.vdd, f"seed of code {int(row[0])}")
        if sorted(seeds) != list(trim.CODES):
            raise SimulationError(f"search returned seeds for {len(seeds)} of 128 codes")
    note(f"search: {harness.fallbacks(output)} operating points left Newton for a fallback")
    pairs = [(int(row[0]), harness.join_precise(row[1], row[2])) for row in rows]
    lowest = min(pairs, key=lambda pair: pair[1])[0]
    highest = max(pairs, key=lambda pair: pair[1])[0]
    if lowest != 0 or highest != 127:
        raise SimulationError(f"code {lowest} gives the lowest output and {highest} the highest, "
                              "so the code is not active high")
    return pairs


def trimmed(corner, title="trim search", seeds=None):
    """Searches and picks. An untrimmable part keeps its nearest code, so its rows still print."""
    pairs = search(corner, title, seeds)
    try:
        code, volts = trim.pick_code(pairs)
    except trim.UntrimmableError as error:
        note(f"untrimmable part: {error}")
        code, volts = min(pairs, key=lambda pair: (abs(pair[1] - trim.TARGET_V), pair[0]))
    figure("code", code)
    figure("residual_mv", abs(volts - trim.TARGET_V) * 1e3)
    return code, volts, pairs


def print_corner(corner, temp):
    note(f"corner {corner.name}, process {corner.process}, vdd {corner.vdd:g} V, "
         f"{temp:g} C, passives {corner.res}, seed {corner.seed or 'none'}")
    figure("xhigh_tc", harness.xhigh_tc(temp, corner.sheet_resistance), 7)
    note(f"newkel_core from {core_source(corner.netlist.read_text())}")


def core_source(netlist_text):
    """Whether the netlist carries the drawn core's extraction or its schematic.

    signoff's own tables call every figure of this configuration schematic,
    so each run's log says which core it simulated.
    """
    match = re.search(r"^\.subckt\s+newkel_core\b", netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError("newkel_core is not in the netlist")
    before = netlist_text[:match.start()].rstrip().splitlines()
    if before and "extracted" in before[-1].lower():
        return "its layout, " + before[-1].lstrip("* ").strip()
    return "its schematic"


# TRIM BENCH

def headroom_lines(code):
    """Operating point of the unit drains, then the unit copy at each one's bias.

    Values are carried in control variables, because a vector of one
    operating point is gone once the next one runs.
    """
    bits = harness.code_bits(code)
    nets = ["dbase"] + [f"dbit{bit}" for bit in range(7) if bits[bit]]
    lines = ["op", "echo idle $&i(Vsupply) $&v(OUT)",
             "let value = v(VDD)", 'set vdd_pin = "$&value"',
             "let value = v(xdut.pbias)", 'set gate = "$&value"']
    for net in nets:
        lines += [f"let value = v(xdut.xcore.{net})", f'set {net} = "$&value"']
    for net in nets:
        lines += [
            "alter Vcopy_source dc = $vdd_pin",
            "alter Vcopy_gate dc = $gate",
            f"alter Vcopy_drain dc = ${net}",
            "op",
            f"let saturation = abs(@m.xcopy.m{harness.UNIT_DEVICE}[vdsat])",
            f"echo headroom {harness.DRAIN_NETS.index(net)} $vdd_pin ${net} $&saturation",
        ]
    return lines, nets


def tail_current_lines(stop, window):
    return [
        f"tran 100n {stop:g}",
        f"meas tran idle_end avg i(Vsupply) from={stop - window:g} to={stop:g}",
        f"meas tran out_end avg v(OUT) from={stop - window:g} to={stop:g}",
        "echo transient $&idle_end $&out_end",
    ]


def trim_bench(corner):
    print_corner(corner, corner.temp)
    seeds = {}
    code, v35, _ = trimmed(corner, seeds=seeds)
    slopes = trim.load_slopes(SLOPE_TABLE)

    # The sweep starts from the search's operating point at the code and
    # walks out from 35 C both ways, so each point is seeded by its
    # neighbour. The 35 C and corner temperature points are kept for the
    # re-measure and the headroom.
    if trim.TRIM_TEMP_C not in SWEEP_TEMPS:
        raise SimulationError("the sweep does not pass through the trim temperature")
    home = min(SWEEP_TEMPS, key=lambda temp: abs(temp - corner.temp))
    down = [temp for temp in SWEEP_TEMPS if temp <= trim.TRIM_TEMP_C][::-1]
    up = [temp for temp in SWEEP_TEMPS if temp > trim.TRIM_TEMP_C]
    control = []
    for leg in (down, up):
        if leg is up:
            control += harness.restore_lines("trim")
        for temp in leg:
            saves = [name for name, kept in (("trim", trim.TRIM_TEMP_C), ("home", home)) if temp == kept]
            lines, out = harness.precise_lines("v(OUT)", "out")
            control += at_temperature(corner, temp) + harness.TIGHT_OP_LINES
            control += ["op", *lines, f"echo sweep {temp:g} {out} {harness.state_echo()}",
                        *harness.carry_lines(saves)]

    lines, out = harness.precise_lines("v(OUT)", "out")
    control += harness.restore_lines("trim") + at_temperature(corner, trim.TRIM_TEMP_C) + harness.TIGHT_OP_LINES
    control += ["op", *lines, f"echo again {out}"]
    control += harness.restore_lines("home") + at_temperature(corner, corner.temp) + harness.TIGHT_OP_LINES
    lines, nets = headroom_lines(code)
    control += lines
    control += at_temperature(corner, corner.temp) + tail_current_lines(200e-6, 20e-6)
    text = harness.deck(corner, "* trim sweep", harness.fixture(code, seed=seeds[code]), "\n".join(control))
    output = harness.run(corner, "sweep", text)
    note(f"sweep: {harness.fallbacks(output)} operating points left Newton for a fallback")

    sweep = sorted(harness.records(output, "sweep"))
    if [row[0] for row in sweep] != SWEEP_TEMPS:
        raise SimulationError(f"sweep returned {len(sweep)} of {len(SWEEP_TEMPS)} points")
    for row in sweep:
        harness.check_rails(row[3:], corner.vdd, f"sweep at {row[0]:g} C")
    temps = np.array([row[0] for row in sweep])
    volts = np.array([harness.join_precise(row[1], row[2]) for row in sweep])
    again = harness.records(output, "again")
    if len(again) != 1:
        raise SimulationError("the 35 C output was not measured again")
    if len(again[0]) != 2:
        raise SimulationError("the 35 C re-measure has the wrong fields")
    moved = abs(harness.join_precise(again[0][0], again[0][1]) - v35)
    note(f"35 C output moved by {moved * 1e6:.3f} uV between search and sweep")
    if moved > REMEASURE_LIMIT_V:
        raise SimulationError(f"35 C output moved by {moved * 1e6:.1f} uV, so the part changed "
                              "between the search and the sweep")

    slope = slopes[code]
    figure("error_c", measure.trim_error(temps, volts, v35, slope, 20.0, 50.0))
    figure("error_narrow_c", measure.trim_error(temps, volts, v35, slope, 30.0, 42.0))
    figure("slope_mv_per_c", measure.least_slope(temps, volts) * 1e3)

    rows = harness.records(output, "headroom")
    if len(rows) != len(nets):
        raise SimulationError(f"headroom read {len(rows)} of {len(nets)} drain nets")
    margins = []
    for index, vdd_pin, drain, saturation in rows:
        margin = vdd_pin - drain - saturation
        margins.append(margin)
        note(f"{harness.DRAIN_NETS[int(index)]}: vsd {vdd_pin - drain:.4f} V, vdsat {saturation:.4f} V")
    figure("headroom_mv", min(margins) * 1e3)

    idle = harness.records(output, "idle")
    transient = harness.records(output, "transient")
    if len(idle) != 1 or len(transient) != 1:
        raise SimulationError("supply current was not measured")
    dc_current, end_current = -idle[0][0], -transient[0][0]
    note(f"supply current {dc_current * 1e6:.4f} uA at DC, {end_current * 1e6:.4f} uA at the end of the transient")
    measure.final_check(transient[0][1], idle[0][1], end_current, dc_current)
    figure("supply_ua", end_current * 1e6)


# READING BENCH

def reading_bench(corner, sample_at=120e-6, read_after=30e-6, window=2e-6):
    print_corner(corner, corner.temp)
    code, v35, _ = trimmed(corner, "reading trim")
    slope = trim.load_slopes(SLOPE_TABLE)[code]
    stop = sample_at + read_after

    control = []
    cases = [(vdd, temp) for vdd in READ_SUPPLIES for temp in READ_TEMPS]
    for vdd, temp in cases:
        control += at_temperature(corner, temp, [f"alterparam vdd = {vdd:g}"])
        control += [
            f"tran 100n {stop:g}",
            f"meas tran out_read avg v(OUT) from={stop - window:g} to={stop:g}",
            f"echo read {vdd:g} {temp:g} $&out_read",
        ]
    fixture = harness.fixture(code, sample_at=sample_at)
    text = harness.deck(corner, "* reading", fixture, "\n".join(control))
    rows = harness.records(harness.run(corner, "reading", text), "read")
    if len(rows) != len(cases):
        raise SimulationError(f"reading returned {len(rows)} of {len(cases)} samples")

    errors = []
    for vdd, temp, volts in rows:
        read = trim.convert(volts, code, v35, {code: slope})
        errors.append(abs(read - temp))
        note(f"{vdd:g} V, {temp:g} C: OUT {volts:.6f} V reads {read:.3f} C")
    figure("error_c", max(errors))


# SUPPLY BENCH

def supply_bench(corner):
    print_corner(corner, corner.temp)
    code, _, _ = trimmed(corner, "supply trim")
    supplies = np.round(np.linspace(1.7, 1.9, 11), 3)
    control = []
    for vdd in supplies:
        control += at_temperature(corner, corner.temp, [f"alterparam vdd = {vdd:g}"])
        lines, out = harness.precise_lines("v(OUT)", "out")
        control += ["op", *lines, f"echo supply {vdd:g} {out}"]
    text = harness.deck(corner, "* supply sweep", harness.fixture(code), "\n".join(control))
    rows = harness.records(harness.run(corner, "supply", text), "supply")
    if len(rows) != len(supplies):
        raise SimulationError(f"supply sweep returned {len(rows)} of {len(supplies)} points")
    volts = [harness.join_precise(row[1], row[2]) for row in rows]
    figure("shift_mv", (max(volts) - min(volts)) * 1e3)


# SETTLE AND STARTUP

def dc_reference_lines():
    return ["op", "echo final $&v(OUT) $&i(Vsupply)"]


def waveform_lines(stop, step):
    return [
        f"tran {step:g} {stop:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waveform.txt v(OUT) i(Vsupply)",
        f"meas tran idle_end avg i(Vsupply) from={stop * 0.95:g} to={stop:g}",
        "echo transient $&idle_end",
    ]


def read_waveform(corner):
    path = corner.workdir / "waveform.txt"
    if not path.exists():
        raise SimulationError("the transient wrote no waveform")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError("the waveform is empty")
    if lines[0].lower().split() != ["time", "v(out)", "i(vsupply)"]:
        raise SimulationError(f"the waveform has columns {lines[0].split()}, expected time v(OUT) i(Vsupply)")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != 3:
        raise SimulationError("the waveform has the wrong columns")
    times, indices = np.unique(data[:, 0], return_index=True)
    return times, data[indices, 1], data[indices, 2]


def timed_run(corner, name, code, fixture, extra_control, start, wake=False):
    control = at_temperature(corner, corner.temp) + dc_reference_lines()
    control += at_temperature(corner, corner.temp) + extra_control
    text = harness.deck(corner, f"* {name}", fixture, "\n".join(control))
    output = harness.run(corner, name, text)
    final = harness.records(output, "final")
    transient = harness.records(output, "transient")
    if len(final) != 1 or len(transient) != 1:
        raise SimulationError(f"{name}: final value or end current missing")
    dc_value, dc_current = final[0][0], -final[0][1]
    times, values, currents = read_waveform(corner)
    note(f"final value {dc_value:.6f} V at DC, {values[-1]:.6f} V at the end; "
         f"supply {dc_current * 1e6:.4f} uA at DC, {-transient[0][0] * 1e6:.4f} uA at the end")
    seconds, settled = measure.timed_figure(times, values, dc_value, -transient[0][0], dc_current,
                                            1e-3, start)
    if not settled:
        note(f"{name}: the run ended away from its DC state, so the figure is the run's "
             "length from the start, a lower bound")

    # A run that never woke prints no wake-up figures, because its peaks and
    # charge would read as a cheap wake-up.
    if wake and not settled:
        note(f"{name}: no wake-up figures, because the run never reached its DC state")
    elif wake:
        drawn = -currents
        coulombs, charged = measure.wake_charge(times, values, drawn, dc_value, 1e-3)
        note(f"{name}: wake-up charge counted over {charged * 1e6:.3f} us from the start of the ramp")
        figure("peak_supply_ua", measure.peak(times, drawn) * 1e6)
        figure("wake_charge_nc", coulombs * 1e9)
        figure("out_peak_v", measure.peak(times, values))
    return seconds


def settle_bench(corner, sample_at=1e-6, stop=41e-6):
    # 40 us after SAMPLE, twice the settling row's limit, so a run that never
    # settles prints a lower bound that fails the row
    print_corner(corner, corner.temp)
    code, _, _ = trimmed(corner, "settle trim")
    # OUT is held at 0 V through the initial operating point, so the ADC's
    # capacitor is empty when SAMPLE rises.
    fixture = harness.fixture(code, sample_at=sample_at, supply_ramp=False, extra=".ic v(OUT)=0")
    settle = timed_run(corner, "settle", code, fixture, waveform_lines(stop, 20e-9), sample_at + 2.5e-9)
    figure("settle_us", settle * 1e6)


def startup_bench(corner, stop=200e-6):
    # twice the startup row's limit, so a circuit that never starts prints a
    # lower bound that fails the row
    print_corner(corner, corner.temp)
    code, _, _ = trimmed(corner, "startup trim")
    fixture = harness.fixture(code)
    startup = timed_run(corner, "startup", code, fixture, waveform_lines(stop, 100e-9), 0.0, wake=True)
    figure("startup_us", startup * 1e6)


# STABILITY

def open_buffer(netlist_text):
    """Copy of newkel_buffer with the inverting gate on a new port inn.

    The inverting input is the one device whose gate is the output net.
    """
    match = re.search(r"^\.subckt\s+newkel_buffer\s+(.*?)$(.*?)^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("newkel_buffer is not in the netlist")
    ports = match.group(1).split()
    if len(ports) != 5:
        raise SimulationError(f"newkel_buffer has ports {ports}, expected vdd vss nbias inp out")
    out = ports[4]
    body = match.group(2).replace("\n+", " ")
    lines, found = [], 0
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xXmM" and len(fields) > 5 and fields[2] == out \
                and "nfet" in " ".join(fields[5:6]).lower():
            fields[2] = "inn"
            found += 1
            line = " ".join(fields)
        lines.append(line)
    if found != 1:
        raise SimulationError(f"found {found} devices with the output on their gate, expected one")
    header = ".subckt newkel_buffer_open " + " ".join(ports) + " inn"
    return header + "\n".join(lines) + "\n.ends newkel_buffer_open\n"


def open_top(top_text):
    top = re.sub(r"^\.subckt\s+newkel\s+(.*)$", r".subckt newkel_open \1 INN", top_text,
                 count=1, flags=re.MULTILINE)
    top = re.sub(r"^(Xbuffer\s.*?)\s+newkel_buffer\s*$", r"\1 INN newkel_buffer_open", top,
                 count=1, flags=re.MULTILINE)
    top = top.replace(".ends newkel", ".ends newkel_open")
    if "newkel_buffer_open" not in top or "newkel_open" not in top:
        raise SimulationError("the top level could not be opened at the buffer")
    return top


def stability_bench(corner):
    print_corner(corner, corner.temp)
    code, _, _ = trimmed(corner, "stability trim")
    copies = open_buffer(corner.netlist.read_text()) + open_top(harness.TOP_NETLIST.read_text())
    fixture = harness.fixture(code).replace(
        "Xdut VDD 0 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 SAMPLE OUT VBUF VD1 VD2 newkel",
        "Xdut VDD 0 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 SAMPLE OUT VBUF VD1 VD2 INN newkel_open")
    fixture = fixture.replace("Vsample_n sample_n_source 0 dc 0", "Vsample_n sample_n_source 0 dc {vdd*sample_off}")
    # The inductor closes the loop at DC and opens it for the ac test signal.
    fixture = ".param sample_off = 0\n" + fixture + (
        "\n* LOOP BREAK AT THE INVERTING INPUT\n"
        "Lbreak VBUF INN 1e9\n"
        "Cinject INN inject 1\n"
        "Vinject inject 0 dc 0 ac 1\n")
    control = []
    for state, off in (("closed", 0), ("open", 1)):
        control += at_temperature(corner, corner.temp, [f"alterparam sample_off = {off}"])
        control += [
            "ac dec 40 1 1e9",
            "let gain = -v(VBUF)/v(INN)",
            "let gain_re = real(gain)",
            "let gain_im = imag(gain)",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata loop_{state}.txt gain_re gain_im",
        ]
    text = harness.deck(corner, "* stability", copies + fixture, "\n".join(control))
    # the copies carry their own subcircuits, so the deck includes the top after them
    harness.run(corner, "stability", text)
    margins = []
    for state in ("closed", "open"):
        path = corner.workdir / f"loop_{state}.txt"
        if not path.exists():
            raise SimulationError(f"no loop gain for the switch {state}")
        data = np.loadtxt(path.read_text().splitlines()[1:], ndmin=2)
        margin, unity = measure.phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])
        note(f"switch {state}: phase margin {margin:.2f} deg at {unity / 1e3:.1f} kHz")
        margins.append(margin)
    figure("pm_deg", min(margins))


BENCHES = {
    "trim": trim_bench,
    "reading": reading_bench,
    "supply": supply_bench,
    "settle": settle_bench,
    "startup": startup_bench,
    "stability": stability_bench,
}


# BLOCKS BESIDE A DRAWN ONE

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" \
    / "sky130_fd_sc_hd.spice"
LOGIC_CELL = "sky130_fd_sc_hd__inv_1"


def kit_subcircuit(name, library=KIT_CELLS):
    text = library.read_text()
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError(f"{name} is not in {library}")
    return match.group(0)


def with_blocks(corner, blocks):
    """Points the corner at a netlist of its own cells plus the named blocks' schematics.

    A drawn block's own configuration hands over its extraction alone, so
    the other blocks of the macro come from their schematics here.
    """
    parts = [corner.netlist.read_text()]
    for block in blocks:
        path = harness.ROOT / "spice" / f"{block}.spice"
        if not path.exists():
            raise SimulationError(f"no schematic for {block}")
        parts.append(path.read_text())
    parts.append(kit_subcircuit(LOGIC_CELL))
    combined = corner.workdir / "cells_with_blocks.spice"
    combined.write_text("\n".join(parts) + "\n")
    corner.netlist = combined
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--blocks", default="", help="schematic blocks to add, with commas between them")
    args = parser.parse_args(argv)
    try:
        corner = harness.corner_from_env()
        if args.blocks:
            corner = with_blocks(corner, [block for block in args.blocks.split(",") if block])
        BENCHES[args.bench](corner)
    except (SimulationError, measure.MeasureError, trim.TrimError, ValueError, OSError) as error:
        print(f"{args.bench} failed: {error}".replace("=", ":"), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
