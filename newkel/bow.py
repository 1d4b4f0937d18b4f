"""Bow of OUT at code 64, split by term, from the linearity deck with the reference resistor's law replaced.

Four runs of benches/linearity.sp at the corner: the design as drawn in
spice/newkel_bias.spice, and the reference resistor replaced by the single
res_xhigh_po of 54.4 um with its own law, with no temperature coefficient
and with +3e-4/C. The resistor's term is the difference between the second
and third runs. The reference pair's term is read from the third run's rtop,
which a constant resistor makes proportional to the branch current. The
mobility term is the design notes' B (k/q) (m - 1)/T. What is left of the
third run is n's drift with the rest of the stack.
"""

import dataclasses
import json
import re
import sys
from pathlib import Path

import numpy as np

from newkel import harness, measure
from newkel.benches import bench_parser, figure, note, print_corner, run_bench
from newkel.fit import K_OVER_Q

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "linearity.sp"
TEMPS = list(range(0, 71))
FIT_KELVIN = 308.15

# Stack sensitivity and mobility exponent from the design notes (Sensing equations, Curvature)
STACK_B = 4.53
MOBILITY_M = 1.08

# The single res_xhigh_po of 54.4 um that the composite replaced. One square of
# n+ holds rmid, whose wire load would otherwise float; split in two halves, the
# res_xhigh_po met a singular matrix in source stepping.
SINGLE_RESISTOR = ["XR1 rtop vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={54.4*xhigh_tc}",
                   "XR2 rmid vss vss sky130_fd_pr__res_generic_nd w=0.5 l=0.5"]
XHIGH_LAW = "1 + (-1.47e-3-5e-7*rs_sheet)*dt + 2.7e-6*dt*dt"
RUNS = [
    ("design", None, XHIGH_LAW),
    ("single", SINGLE_RESISTOR, XHIGH_LAW),
    ("flat", SINGLE_RESISTOR, "1"),
    ("rising", SINGLE_RESISTOR, "1 + 3e-4*dt"),
]


class BowError(RuntimeError):
    pass


# DECKS

def split_deck(text):
    """The linearity deck's body and control, without its title and include."""
    lines = text.splitlines()
    try:
        start, stop = lines.index(".control"), lines.index(".endc")
    except ValueError as error:
        raise BowError("the linearity deck has no .control section") from error
    body = [line for line in lines[1:start] if not line.startswith(".include")]
    return "\n".join(body), lines[start + 1:stop]


def control_lines(control, law, name):
    """The deck's temperature loop with the resistor law given and rtop added to each point."""
    out, found_law, found_echo = [], False, False
    for line in control:
        if re.match(r"\s*let factor = ", line):
            line = f"  let factor = {law}"
            found_law = True
        elif re.match(r"\s*echo point ", line):
            line = f"  echo point $t $&factor $&vout $&v(xdut.xbias.rtop) >> {name}.txt"
            found_echo = True
        out.append(line)
    if not (found_law and found_echo):
        raise BowError("the linearity deck's loop has no factor or no point line")
    return out


def replace_resistor(netlist, lines):
    """The netlist with newkel_bias's reference resistor, XR1 and XR2, replaced by lines."""
    match = re.search(r"^\.subckt newkel_bias .*?^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BowError("the netlist holds no newkel_bias")
    block = match.group(0)
    kept = [line for line in block.splitlines() if not re.match(r"XR[12] ", line, re.IGNORECASE)]
    if len(block.splitlines()) - len(kept) != 2:
        raise BowError("newkel_bias does not hold exactly XR1 and XR2")
    kept[1:1] = lines
    return netlist[:match.start()] + "\n".join(kept) + netlist[match.end():]


# TERMS

def curvature(temps, volts):
    """Second-order coefficient of the least-squares parabola, V/C^2."""
    temps, volts = measure.series(temps, volts, least=3)
    return float(np.polyfit(temps, volts, 2)[0])


def bow_of(coefficient, slope, temps=TEMPS):
    """Signed deviation from its best-fit line, in C, of a parabola with this coefficient."""
    temps = np.asarray(temps, dtype=float)
    square = temps ** 2
    line = np.polyval(np.polyfit(temps, square, 1), temps)
    return float(coefficient * np.max(np.abs(square - line)) / abs(slope))


def reference_term(temps, rtop):
    """OUT's share, in V, of rtop's departure from proportional to absolute temperature."""
    temps, rtop = measure.series(temps, rtop, least=3)
    if np.any(rtop <= 0):
        raise measure.MeasureError("rtop is not positive")
    kelvin = temps + 273.15
    at_fit = np.interp(FIT_KELVIN - 273.15, temps, rtop)
    return STACK_B * K_OVER_Q * kelvin * np.log(rtop / at_fit * FIT_KELVIN / kelvin)


def mobility_curvature():
    return STACK_B * K_OVER_Q * (MOBILITY_M - 1) / (2 * FIT_KELVIN)


def budget(runs):
    """Terms of the bow from the four runs, each as a curvature (V/C^2) and a bow (C)."""
    temps = runs["flat"][:, 0]
    slope = measure.best_fit_slope(temps, runs["single"][:, 2])
    total = curvature(temps, runs["single"][:, 2])
    flat = curvature(temps, runs["flat"][:, 2])
    reference = curvature(temps, reference_term(temps, runs["flat"][:, 3]))
    mobility = mobility_curvature()
    terms = {
        "resistor": total - flat,
        "mobility": mobility,
        "reference pair": reference,
        "n's drift and the rest": flat - reference - mobility,
    }
    return {name: (value, bow_of(value, slope)) for name, value in terms.items()}, slope


# BENCH

def read_run(path):
    if not path.exists():
        raise BowError(f"{path.name} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 5 or fields[0] != "point":
            raise BowError(f"{path.name} line {number} is not a point: {line!r}")
        try:
            rows.append([float(field) for field in fields[1:]])
        except ValueError as error:
            raise BowError(f"{path.name} line {number}: {line!r}") from error
    if not rows:
        raise BowError(f"{path.name} holds no point")
    data = np.array(rows)
    if [int(t) for t in data[:, 0]] != TEMPS:
        raise BowError(f"{path.name} does not cover 0 to 70 C in 1 C steps")
    if not np.all(np.isfinite(data)):
        raise BowError(f"{path.name} holds a value that is not finite")
    return data


def bench(corner):
    print_corner(corner, corner.temp)
    body, control = split_deck(DECK.read_text())
    netlist = corner.netlist.read_text()
    runs = {}
    for name, resistor, law in RUNS:
        run_corner = corner
        if resistor is not None:
            path = corner.workdir / f"{name}_cells.spice"
            path.write_text(replace_resistor(netlist, resistor))
            run_corner = dataclasses.replace(corner, netlist=path)
        (corner.workdir / f"{name}.txt").unlink(missing_ok=True)
        text = harness.deck(run_corner, f"* bow, {name}", body, "\n".join(control_lines(control, law, name)))
        harness.run(corner, name, text)
        runs[name] = read_run(corner.workdir / f"{name}.txt")
        bow = measure.nonlinearity(runs[name][:, 0], runs[name][:, 2])
        figure(f"{name}_c", bow)
        note(f"{name}: nonlinearity {bow:.4f} C, slope "
             f"{measure.best_fit_slope(runs[name][:, 0], runs[name][:, 2]) * 1e3:.4f} mV/C")
    terms, slope = budget(runs)
    for name, (value, bow) in terms.items():
        note(f"term {name}: {value * 1e6:+.4f} uV/C^2, {bow:+.4f} C")
    result = {"corner": corner.name, "slope_mv_per_c": slope * 1e3,
              "nonlinearity_c": {name: measure.nonlinearity(data[:, 0], data[:, 2]) for name, data in runs.items()},
              "terms": {name: {"uv_per_c2": value * 1e6, "bow_c": bow} for name, (value, bow) in terms.items()}}
    (corner.workdir / "bow.json").write_text(json.dumps(result, indent=1) + "\n")


# RECORD

def record(folders, commit):
    results = []
    for folder in folders:
        matches = sorted(Path(folder).rglob("bow.json"))
        if len(matches) != 1:
            raise BowError(f"{folder} holds {len(matches)} bow.json files, not one")
        results.append(json.loads(matches[0].read_text()))
    names = [name for name, _, _ in RUNS]
    lines = [
        "# Bow budget at code 64",
        "",
        f"Written by `make bow` (newkel/bow.py) from the bow bench at commit {commit}, on the extracted core.",
        "Nonlinearity is the largest distance from the least-squares line over 0 to 70 C, over its slope.",
        "",
        "| Run | " + " | ".join(result["corner"] for result in results) + " |",
        "|---|" + "---|" * len(results),
    ]
    labels = {"design": "design", "single": "single res_xhigh_po, its own law",
              "flat": "single res_xhigh_po, no coefficient", "rising": "single res_xhigh_po, +3e-4/C"}
    for name in names:
        lines.append(f"| {labels[name]} | "
                     + " | ".join(f"{result['nonlinearity_c'][name]:.4f} C" for result in results) + " |")
    lines += ["", "Terms of the single res_xhigh_po's bow, as the parabola's coefficient and its bow over the "
              "line (positive: the ends lie above the line).", "",
              "| Term | " + " | ".join(result["corner"] for result in results) + " |",
              "|---|" + "---|" * len(results)]
    for name in results[0]["terms"]:
        lines.append(f"| {name} | " + " | ".join(
            f"{result['terms'][name]['uv_per_c2']:+.4f} uV/C^2, {result['terms'][name]['bow_c']:+.4f} C"
            for result in results) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = bench_parser(__doc__)
    parser.add_argument("--record", type=Path, help="write the record from these run folders instead")
    parser.add_argument("--commit", default="unknown")
    parser.add_argument("folders", nargs="*")
    args = parser.parse_args(argv)
    if not args.record:
        return run_bench("bow", bench, args.blocks, errors=(BowError,))
    try:
        args.record.write_text(record(args.folders, args.commit))
    except (BowError, OSError, ValueError, KeyError) as error:
        print(f"bow record failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
