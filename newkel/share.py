import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from newkel import post, records
from newkel.harness import ROOT, SimulationError

CONFIG = "signoff/newkel.toml"
BENCH = "linearity"
RECORD = "records/composite_share.md"
OUT = "build/share"
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")
SHARES = (0.60, 0.65, 0.70, 0.75, 0.80, 0.85)
CHOSEN_SHARE = 0.75
MAX_JOBS = 2
# A smooth run's second difference of OUT over 1 C steps stays under half a
# millivolt at every corner here, the solver's default tolerance included.
# A point that landed off the running state jumps by a millivolt or more.
ROUGH_LIMIT_V = 1e-3
SIGNOFF_TIMEOUT_S = 900
NGSPICE_TIMEOUT_S = 900
POST_TIMEOUT_S = 120

# COMPOSITE LENGTHS
# The composite at the chosen share, 391.23 kohm at 35 C at tt
ANCHOR_SHARE = 0.75
ANCHOR_XHIGH_UM = 13.622
ANCHOR_ND_UM = 1249.9
# At this LX the kit model's two heads and its 0.0592 um length loss cancel
# (35 C, w 0.35), so the xhigh part's resistance scales with LX less this
# length. The n+ model has neither.
XHIGH_ZERO_UM = 0.0297

CELL = "newkel_bias"
XHIGH_NAME = "xr1"
ND_NAME = "xr2"

FIGURE_LINE = re.compile(r"^nonlinearity_c = (\S+)\s*$", re.MULTILINE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


class ShareError(RuntimeError):
    pass


def lengths(share):
    """LX and LN in um that keep the composite's resistance at an n+ share."""
    if not 0.0 < share < 1.0:
        raise ValueError(f"n+ share {share!r} lies outside (0, 1)")
    xhigh = XHIGH_ZERO_UM + (ANCHOR_XHIGH_UM - XHIGH_ZERO_UM) * (1.0 - share) / (1.0 - ANCHOR_SHARE)
    return round(xhigh, 3), round(ANCHOR_ND_UM * share / ANCHOR_SHARE, 1)


# NETLIST

def resistor_line(card, length):
    """card with its l replaced, its nodes, model and other parameters kept."""
    body = card.split("$", 1)[0].strip()
    first = PARAMETER.search(body)
    if not first:
        raise ValueError(f"{body.split()[0]} has no parameters")
    positional = body[:first.start()].split()
    parameters = PARAMETER.findall(body[first.start():])
    if len(positional) < 3 or PARAMETER.sub("", body[first.start():]).strip():
        raise ValueError(f"unparsed resistor card: {body!r}")
    names = [name.lower() for name, _ in parameters]
    if names.count("l") != 1:
        raise ValueError(f"{positional[0]} has {names.count('l')} lengths, not one")
    return " ".join(positional + [f"{name}={length}" if name.lower() == "l" else f"{name}={value}"
                                  for name, value in parameters])


def resistor_cards(lines):
    """First and past-last line of newkel_bias's XR1 and XR2, continuation lines included."""
    cards, inside, seen = {}, False, 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CELL
            seen += inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword in (XHIGH_NAME, ND_NAME):
            if keyword in cards:
                raise ValueError(f"{CELL} holds {words[0]} twice")
            stop = index + 1
            while stop < len(lines) and lines[stop].lstrip().startswith("+"):
                stop += 1
            cards[keyword] = (index, stop)
    if seen != 1:
        raise ValueError(f"the netlist defines {CELL} {seen} times, not once")
    for name in (XHIGH_NAME, ND_NAME):
        if name not in cards:
            raise ValueError(f"{CELL} has no {name.upper()}")
    return cards


def card_text(lines, start, stop):
    return " ".join([lines[start]] + [line.lstrip()[1:] for line in lines[start + 1:stop]])


def bias_resistors(netlist):
    """newkel_bias's XR1 and XR2 cards, each on one line and without its comment."""
    lines = netlist.splitlines()
    cards = resistor_cards(lines)
    return [" ".join(card_text(lines, *cards[name]).split("$", 1)[0].split()) for name in (XHIGH_NAME, ND_NAME)]


def replace_resistors(netlist, xhigh_um, nd_um):
    """netlist with newkel_bias's XR1 and XR2 at lengths xhigh_um and nd_um.

    XR1's length keeps the xhigh_tc factor that stands in for the kit's
    dropped temperature coefficient.
    """
    lines = netlist.splitlines()
    cards = resistor_cards(lines)

    replaced = {}
    for name, length in ((XHIGH_NAME, f"{{{xhigh_um:.3f}*xhigh_tc}}"), (ND_NAME, f"{nd_um:.1f}")):
        start, stop = cards[name]
        card = card_text(lines, start, stop)
        if name == XHIGH_NAME and "xhigh_tc" not in card.split("$", 1)[0]:
            raise ValueError(f"{CELL}'s XR1 length has no xhigh_tc factor: {card.strip()!r}")
        replaced[start] = (stop, resistor_line(card, length))
    out, index = [], 0
    while index < len(lines):
        if index in replaced:
            stop, line = replaced[index]
            out.append(line)
            index = stop
        else:
            out.append(lines[index])
            index += 1
    return "\n".join(out) + "\n"


# RUNS

def run(command, log, timeout, cwd, env=None):
    """Runs a tool with its output in log; a failure or a time-out raises."""
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout, cwd=cwd,
                                    env=env, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise SimulationError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{Path(command[0]).name} timed out after {timeout} s, see {log}") from error
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return text


def nonlinearity(text, where):
    """The one nonlinearity_c that the post step printed, in C."""
    found = FIGURE_LINE.findall(text)
    if len(found) != 1:
        raise ShareError(f"{where} printed {len(found)} nonlinearity figures, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise ShareError(f"{where} printed nonlinearity_c {found[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ShareError(f"{where} printed nonlinearity_c {found[0]!r}")
    return value


def roughness(folder):
    """Largest second difference of OUT between neighbouring 1 C points of a linearity run, in volts."""
    try:
        data = post.read_points(folder / "linearity.txt", 3)
    except post.measure.MeasureError as error:
        raise ShareError(f"{folder}: {error}") from error
    if len(data) < 3:
        raise ShareError(f"{folder}: {len(data)} points, too few for a second difference")
    return float(np.max(np.abs(np.diff(data[:, 2], 2))))


def base_run(corner, out):
    """signoff's own linearity run of the schematic at a corner.

    Returns the run's folder, its start-up file and the figure of the design
    as committed.
    """
    folder = ROOT / out / corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--schematic", "--samples", "0", "-j", "1",
               "--out", str(folder.relative_to(ROOT))]
    log = ROOT / out / f"{corner}.log"
    run(command, log, SIGNOFF_TIMEOUT_S, ROOT)
    decks = sorted(folder.glob("spec/**/run.sp"))
    startups = sorted(folder.glob("**/.spiceinit"))
    if len(decks) != 1 or len(startups) != 1:
        raise ShareError(f"{folder} holds {len(decks)} decks and {len(startups)} start-up files, not one each")
    deck = decks[0].parent
    for name in ("cells.spice", "run.log", "post.log"):
        if not (deck / name).is_file():
            raise ShareError(f"signoff left no {name} in {deck}")
    if not re.search(r"^\.include\s+cells\.spice\s*$", (deck / "run.sp").read_text(), re.MULTILINE | re.IGNORECASE):
        raise ShareError(f"{deck}/run.sp does not include cells.spice")
    value = nonlinearity((deck / "post.log").read_text(errors="replace"), f"{corner} as committed")
    return deck, startups[0], (value, roughness(deck))


def share_run(deck, startup, folder, share):
    """The base run's deck again with the composite at share, and its nonlinearity_c."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(deck, folder, ignore=shutil.ignore_patterns("linearity.txt", "*.log", "*.cmd"))
    cells = folder / "cells.spice"
    cells.write_text(replace_resistors(cells.read_text(), *lengths(share)))
    # ngspice reads .spiceinit from its working folder. One thread, because
    # other runs share the machine.
    (folder / ".spiceinit").write_text(startup.read_text().rstrip("\n") + "\nset num_threads=1\n")

    text = run(["ngspice", "-b", "run.sp"], folder / "run.log", NGSPICE_TIMEOUT_S, folder)
    errors = [line for line in text.splitlines() if re.match(r"^\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise ShareError(f"{folder}/run.log: {errors[0].strip()}")
    text = run([sys.executable, "-m", "newkel.post", BENCH], folder / "post.log", POST_TIMEOUT_S, ROOT,
               env=os.environ | {"SIGNOFF_DIR": str(folder)})
    return nonlinearity(text, str(folder.relative_to(ROOT))), roughness(folder)


def sweep(out, jobs, corners=CORNERS, shares=SHARES):
    """Figures and roughness at every share and corner, at every corner as committed, and the resistor lines.

    The lines are newkel_bias's two cards as committed and at the chosen
    share, from the first corner's netlist.
    """
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        bases = dict(zip(corners, pool.map(lambda corner: base_run(corner, out), corners)))
        keys = [(share, corner) for share in shares for corner in corners]
        folders = {key: ROOT / out / "shares" / f"{key[1]}_{key[0]:.2f}" for key in keys}
        values = pool.map(lambda key: share_run(*bases[key[1]][:2], folders[key], key[0]), keys)
        results = dict(zip(keys, values))
    netlist = (bases[corners[0]][0] / "cells.spice").read_text()
    lines = {"committed": bias_resistors(netlist),
             "chosen": bias_resistors(replace_resistors(netlist, *lengths(CHOSEN_SHARE)))}
    return results, {corner: bases[corner][2] for corner in corners}, lines


# RECORD

def rough(value):
    """Whether a run's (nonlinearity, roughness) pair comes from a run with a point off the running state."""
    if not (math.isfinite(value[1]) and value[1] >= 0):
        raise ShareError(f"roughness {value[1]!r} is not a number")
    return value[1] > ROUGH_LIMIT_V


def worst(values, corners):
    """The largest figure of the smooth runs and its corner, or None where every run is rough.

    Every corner must have a (nonlinearity, roughness) pair.
    """
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise ShareError(f"no figure at {', '.join(missing)}")
    for corner in corners:
        if not math.isfinite(values[corner][0]):
            raise ShareError(f"the figure at {corner} is {values[corner][0]!r}")
    smooth = [corner for corner in corners if not rough(values[corner])]
    if not smooth:
        return None
    corner = max(smooth, key=lambda name: values[name][0])
    return values[corner][0], corner


def cell(value):
    return f"{value[0]:.4f}" + (" *" if rough(value) else "")


def table(results, corners=CORNERS, shares=SHARES):
    lines = ["| n+ share | LX, um | LN, um | " + " | ".join(corners) + " | Worst |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for share in shares:
        figures = {corner: results[(share, corner)] for corner in corners if (share, corner) in results}
        found = worst(figures, corners)
        xhigh, nd = lengths(share)
        cells = [cell(figures[name]) for name in corners]
        last = "none smooth" if found is None else f"{found[0]:.4f} {found[1]}"
        lines.append(f"| {share:.2f} | {xhigh:.3f} | {nd:.1f} | " + " | ".join(cells) + f" | {last} |")
    return lines


def record(results, committed, lines, header, corners=CORNERS, shares=SHARES):
    found = worst(committed, corners)
    committed_text = ", ".join(f"{cell(committed[corner])} C at {corner}" for corner in corners)
    committed_worst = "no smooth run" if found is None else f"{found[0]:.4f} C at {found[1]} at worst"
    text = [
        "# Share of n+ in the reference resistor",
        "",
        f"Generated by `make share` (newkel/share.py) on {header['date']}, at commit {header['commit']}. "
        "Do not edit by hand.",
        "",
        "The table gives the nonlinearity at code 64 (the largest distance from the least-squares line over 0 to "
        "70 C, over its slope) against the n+ share of the composite reference resistor at 35 C. Every figure is "
        "from the schematic of the design as committed. At each corner, signoff's own linearity run gives the "
        "deck and its cells netlist, and ngspice then runs that deck again with signoff's start-up file after "
        f"the two resistor lines of {CELL} are replaced. The post step of the linearity bench reads each run. "
        "The lines as committed",
        "",
        *(f"    {line}" for line in lines["committed"]),
        "",
        f"become, at an n+ share of {CHOSEN_SHARE:.2f},",
        "",
        *(f"    {line}" for line in lines["chosen"]),
        "",
        "and take the table's LX and LN at the other shares. The lengths keep 391.23 kohm at 35 C at tt. LN "
        f"scales with the n+ share, and LX less {XHIGH_ZERO_UM} um scales with the rest, because res_xhigh_po's "
        "two heads and its length loss cancel at that length.",
        "",
        *table(results, corners, shares),
        "",
        f"A figure marked * comes from a run whose OUT jumped between neighbouring 1 C points by more than "
        f"{ROUGH_LIMIT_V * 1e3:g} mV in its second difference: a point that landed off the running state at "
        "ngspice's default tolerance (see the design failures). The worst column leaves such runs out.",
        "",
        f"The design takes {CHOSEN_SHARE:.2f}. The lines as committed, which the base run at each corner "
        f"reads, gave {committed_text}, so {committed_worst}.",
        "",
        f"Command at each corner: `signoff sim {CONFIG} {BENCH} --corner CORNER --schematic --samples 0 -j 1 "
        f"--out {header['out']}/CORNER`, then `ngspice -b run.sp` on each copy of its deck folder, at most "
        f"{header['jobs']} runs at once. The sweep took {header['seconds']:.0f} s.",
    ]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Nonlinearity at code 64 against the n+ share of the "
                                                 "reference resistor, written to its record.")
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)
    try:
        started = time.monotonic()
        header = {"date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                  "commit": records.commit_text(ROOT), "out": args.out, "jobs": args.jobs}
        results, committed, lines = sweep(args.out, args.jobs)
        header["seconds"] = time.monotonic() - started
        (ROOT / args.record).write_text(record(results, committed, lines, header))
    except (ShareError, SimulationError, ValueError, OSError) as error:
        print(f"share failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.record} in {header['seconds']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
