"""Netlist that the configurations simulate for a drawn leaf, from signoff's extraction of it.

Magic writes each res_xhigh_po with its drawn length, and ngspice drops that
resistor's temperature coefficient, so the length is scaled by the
parameter xhigh_tc that every bench sets for its temperature. Nothing else
in the extraction changes, apart from one line ahead of it that gives
xhigh_tc its default of 1: signoff sizes the netlist against the schematic
with that default, and every bench sets its own value with alterparam.
"""

import argparse
import re
import sys
from pathlib import Path

XHIGH_MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_\w+)?", re.IGNORECASE)
LENGTH = re.compile(r"(?<=\s)l\s*=\s*([0-9.]+(?:[eE][-+]?\d+)?)(?=\s|$)", re.IGNORECASE)


DEFAULT_LINE = ".param xhigh_tc = 1"


class ExtractionError(ValueError):
    pass


def logical_lines(text):
    """Lines with their + continuations joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def scale_xhigh(text, cell):
    """The extraction of cell with every res_xhigh_po length times xhigh_tc; returns the text and the count."""
    lines = logical_lines(text)
    inside, found_cell, scaled = False, False, 0
    result = []
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found_cell = found_cell or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and any(XHIGH_MODEL.fullmatch(field) for field in fields[1:]):
            if "xhigh_tc" in line:
                raise ExtractionError(f"{fields[0]} is scaled already")
            line, count = LENGTH.subn(lambda match: f"l={{{match.group(1)}*xhigh_tc}}", line)
            if count != 1:
                raise ExtractionError(f"{fields[0]} has {count} plain lengths, not one: {line!r}")
            scaled += 1
        result.append(line)
    if not found_cell:
        raise ExtractionError(f"no subcircuit {cell} in the extraction")
    if not scaled:
        raise ExtractionError(f"no res_xhigh_po in {cell}")
    return "\n".join([DEFAULT_LINE, *result]) + "\n", scaled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("extraction", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        text, count = scale_xhigh(args.extraction.read_text(), args.cell)
    except (ExtractionError, OSError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}, {count} res_xhigh_po lengths scaled by xhigh_tc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
