"""Resistor bench: each resistor kind of a drawn leaf, as simulated, over the schematic's, at 35 C.

LVS does not compare resistor bodies, and the trim absorbs a wrong value,
so a segment bridged by its joining metal or drawn at the wrong width would
pass every other row.
"""

import argparse
import re
import sys
from dataclasses import dataclass

from newkel import harness
from newkel.benches import at_temperature, figure, note
from newkel.harness import SimulationError

TEMP_C = 35.0
PROBE_A = 100e-9
KINDS = {
    "xhigh": re.compile(r"sky130_fd_pr__res_xhigh_po(?:_\w+)?", re.IGNORECASE),
    "nplus": re.compile(r"sky130_fd_pr__res_generic_nd", re.IGNORECASE),
    "high": re.compile(r"sky130_fd_pr__res_high_po(?:_\w+)?", re.IGNORECASE),
}


class ResistorError(SimulationError):
    pass


@dataclass
class Resistor:
    kind: str
    name: str
    first: str
    second: str
    model: str
    parameters: str


def subcircuit(text, cell):
    """Logical lines of one subcircuit, its .subckt line first."""
    lines, inside, found = [], False, False
    for line in text.splitlines():
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt" and inside:
            raise ResistorError(f"{cell} has no .ends before the next subcircuit")
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            if found:
                raise ResistorError(f"{cell} is defined twice")
            inside, found = True, True
        if inside:
            lines.append(line)
        if inside and head == ".ends":
            inside = False
    if not found:
        raise ResistorError(f"no subcircuit {cell}")
    if inside:
        raise ResistorError(f"{cell} has no .ends")
    return lines


def resistors(lines):
    """Every kit resistor of a subcircuit's lines."""
    found = []
    for line in lines[1:]:
        fields = line.split("$")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        for kind, pattern in KINDS.items():
            models = [index for index, field in enumerate(fields) if pattern.fullmatch(field)]
            if not models:
                continue
            if models != [4]:
                raise ResistorError(f"{fields[0]} has no three nodes before its model: {line!r}")
            found.append(Resistor(kind, fields[0], fields[1], fields[2], fields[4], " ".join(fields[5:])))
    return found


def chain_ends(devices):
    """The two end nets of one kind's resistors: the nets that touch one resistor alone.

    A resistor with both ends on one net (a dummy, or a bridged segment)
    carries no current and is left out.
    """
    degree = {}
    for device in devices:
        if device.first == device.second:
            continue
        for net in (device.first, device.second):
            degree[net] = degree.get(net, 0) + 1
    ends = sorted(net for net, count in degree.items() if count == 1)
    if len(ends) != 2:
        raise ResistorError(f"resistors {[device.name for device in devices]} have ends {ends}, not two")
    return ends


def network_lines(tag, devices, ends):
    """The kind's resistors alone, the probe current into the first end and the second at ground.

    Resistors with both ends on one net are left out, since they would
    float on a node of their own.
    """
    rename = {ends[0]: f"{tag}_a", ends[1]: "0"}
    lines = [f"I{tag} 0 {tag}_a dc {PROBE_A:g}"]
    for device in devices:
        if device.first == device.second:
            continue
        first, second = (rename.get(net, f"{tag}_{net}") for net in (device.first, device.second))
        lines.append(f"X{tag}_{device.name} {first} {second} 0 {device.model} {device.parameters}")
    return lines


def kinds_of(text, cell):
    """Resistors of cell by kind, with each kind's two ends."""
    devices = resistors(subcircuit(text, cell))
    by_kind = {}
    for device in devices:
        by_kind.setdefault(device.kind, []).append(device)
    return {kind: (group, chain_ends(group)) for kind, group in by_kind.items()}


def worst_error_pct(ratios):
    """Largest departure from one of the ratios, in percent."""
    if not ratios:
        raise ResistorError("no resistor ratio to judge")
    for kind, ratio in ratios.items():
        if not (isinstance(ratio, float) and ratio > 0 and ratio < float("inf")):
            raise ResistorError(f"{kind} ratio {ratio!r} is not a positive number")
    return max(abs(ratio - 1.0) for ratio in ratios.values()) * 100.0


def bench(corner, cell):
    simulated = kinds_of(corner.netlist.read_text(), cell)
    schematic = kinds_of((harness.ROOT / "spice" / f"{cell}.spice").read_text(), cell)
    if sorted(simulated) != sorted(schematic):
        raise ResistorError(f"{cell} holds kinds {sorted(simulated)}, its schematic {sorted(schematic)}")
    body = []
    for kind in sorted(schematic):
        if simulated[kind][1] != schematic[kind][1]:
            raise ResistorError(f"{kind} runs from {simulated[kind][1]} as simulated, "
                                f"from {schematic[kind][1]} in the schematic")
        body += network_lines(f"{kind}_drawn", *simulated[kind])
        body += network_lines(f"{kind}_schematic", *schematic[kind])
    control = at_temperature(corner, TEMP_C) + ["op"]
    control += [f"echo ohms {kind} $&v({kind}_drawn_a) $&v({kind}_schematic_a)" for kind in sorted(schematic)]
    text = "\n".join([f"* resistors of {cell}", f".include {corner.header}", ".param xhigh_tc = 1", *body,
                      ".control", *control, ".endc", ".end"]) + "\n"
    output = harness.run(corner, "resistors", text)

    rows = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["ohms"]:
            if len(fields) != 4 or fields[1] in rows:
                raise ResistorError(f"unparsed line {line!r}")
            try:
                volts = [float(field) for field in fields[2:]]
            except ValueError as error:
                raise ResistorError(f"unparsed line {line!r}") from error
            if not all(value > 0 and value < float("inf") for value in volts):
                raise ResistorError(f"{fields[1]}: {volts} are not positive voltages")
            rows[fields[1]] = volts
    if sorted(rows) != sorted(schematic):
        raise ResistorError(f"resistances read for {sorted(rows)}, expected {sorted(schematic)}")
    ratios = {}
    for kind, (drawn, drawn_schematic) in sorted(rows.items()):
        ratios[kind] = float(drawn / drawn_schematic)
        note(f"{kind}: {len(simulated[kind][0])} drawn pieces, {drawn / PROBE_A / 1e3:.3f} kohm as simulated, "
             f"{drawn_schematic / PROBE_A / 1e3:.3f} kohm in the schematic, from {' to '.join(schematic[kind][1])}")
        figure(f"{kind}_ratio", ratios[kind], 7)
    figure("error_pct", worst_error_pct(ratios))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        corner = harness.corner_from_env()
        note(f"corner {corner.name}, {TEMP_C:g} C, passives {corner.res}")
        bench(corner, args.cell)
    except (SimulationError, ValueError, OSError) as error:
        print(f"resistors failed: {error}".replace("=", ":"), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
