"""Flow bench: the stock OpenROAD flow on newkel_seq, and the routed block's timing and power."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from newkel import duty
from newkel.benches import figure, note
from newkel.cosim import TICK_S
from newkel.harness import ROOT, SimulationError
from newkel.measure import MeasureError

FLOW_DIR = ROOT / "flow"
DESIGN = "newkel_seq"
PLATFORM = "sky130hd"
VARIANT = "base"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
POWER_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
POWER_SUPPLY_V = 1.8
FLOW_TIMEOUT_S = 900
STA_TIMEOUT_S = 120
THREADS = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(SimulationError):
    """A report or log that is missing a section, or does not parse."""


def finite(text, where):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not a finite number")
    return value


# TIMING REPORTS

def report_paths(text):
    """(path type, slack in ns) of every path that report_checks printed.

    Each path must name its type (max or min) and end on one slack line,
    whose MET or VIOLATED must agree with the slack's sign.
    """
    blocks = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]
    paths = []
    for block in blocks:
        name = block.splitlines()[0].strip()
        kinds = re.findall(r"^Path Type: (\S+)\s*$", block, re.MULTILINE)
        if len(kinds) != 1 or kinds[0] not in ("max", "min"):
            raise ReportError(f"path from {name} has no single max or min path type")
        slacks = re.findall(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        if len(slacks) != 1:
            raise ReportError(f"path from {name} has {len(slacks)} slack lines, not one")
        value = finite(slacks[0][0], f"path from {name}")
        if (slacks[0][1] == "MET") != (value >= 0):
            raise ReportError(f"path from {name}: slack {value:g} marked {slacks[0][1]}")
        paths.append((kinds[0], value))
    return paths


def worst_slack(text, side):
    """Worst slack in ns on side max (setup) or min (hold).

    report_worst_slack's line must be there once, and must agree with the
    worst path of that side that report_checks printed.
    """
    if side not in ("max", "min"):
        raise ValueError(f"side {side!r} is neither max nor min")
    lines = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(lines) != 1:
        raise ReportError(f"{len(lines)} lines of worst {side} slack, not one")
    if not re.fullmatch(NUMBER, lines[0]):
        raise ReportError(f"worst {side} slack {lines[0]!r} is not a number")
    value = finite(lines[0], f"worst {side} slack")
    paths = [slack for kind, slack in report_paths(text) if kind == side]
    if not paths:
        raise ReportError(f"report_checks printed no {side} path")
    if abs(min(paths) - value) > 1e-3:
        raise ReportError(f"worst {side} slack {value:g} differs from its worst path, {min(paths):g}")
    return value


def check_sta_log(text):
    """A timing session's log must show a clean check_setup and annotated parasitics."""
    section = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise ReportError("the timing log has no check_setup section")
    if section.group(1).strip():
        raise ReportError("check_setup found: " + section.group(1).strip().splitlines()[0])
    loose = re.findall(r"^drivers without a load: (\d+)\s*$", text, re.MULTILINE)
    unannotated = re.findall(r"^Found (\d+) unannotated drivers\.\s*$", text, re.MULTILINE)
    partial = re.findall(r"^Found (\d+) partially unannotated drivers\.\s*$", text, re.MULTILINE)
    if len(loose) != 1 or len(unannotated) != 1 or len(partial) != 1:
        raise ReportError("the timing log lacks its parasitic annotation counts")
    if int(partial[0]) or int(unannotated[0]) > int(loose[0]):
        raise ReportError(f"{unannotated[0]} drivers without parasitics and {partial[0]} partly without, "
                          f"where {loose[0]} drive nothing")
    errors = re.findall(r"^\[ERROR [^\]]+\].*$", text, re.MULTILINE)
    if errors:
        raise ReportError(errors[0])


# POWER REPORT

POWER_HEADER = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$")
POWER_RULE = re.compile(r"^-{20,}$")
POWER_GROUP = re.compile(rf"^([A-Za-z]\w*)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")


def power_table(text):
    """Total power and the power of each group from report_power's table, in watts.

    duty.parse_power reads the Total row. Each group row must add up across,
    and the groups' dynamic and leakage power must each come to the Total
    row's.
    """
    lines = [line.strip() for line in text.splitlines()]
    heads = [index for index, line in enumerate(lines) if POWER_HEADER.match(line)]
    if len(heads) != 1:
        raise ReportError(f"{len(heads)} power tables in the report, not one")
    rules = [index for index in range(heads[0] + 1, len(lines)) if POWER_RULE.match(lines[index])][:2]
    if len(rules) != 2 or rules[0] != heads[0] + 2:
        raise ReportError("the power table is not ruled above and below its groups")
    top, bottom = rules
    if bottom + 1 >= len(lines) or not lines[bottom + 1].startswith("Total "):
        raise ReportError("the power table has no Total row under its groups")

    groups, columns = {}, []
    for line in lines[top + 1:bottom]:
        match = POWER_GROUP.match(line)
        if not match:
            raise ReportError(f"unparsed row of the power table: {line!r}")
        name = match.group(1)
        internal, switching, leakage, total = (finite(value, f"power of {name}") for value in match.groups()[1:])
        if min(internal, switching, leakage, total) < 0:
            raise ReportError(f"negative power in the {name} row")
        if not math.isclose(internal + switching + leakage, total, rel_tol=0.02):
            raise ReportError(f"the {name} row's parts do not add up to its total")
        if name in groups:
            raise ReportError(f"the power table lists {name} twice")
        groups[name] = total
        columns.append((internal + switching, leakage))
    if not groups:
        raise ReportError("the power table has no group rows")

    try:
        dynamic, leakage = duty.parse_power("\n".join(lines[bottom + 1:bottom + 2]))
    except MeasureError as error:
        raise ReportError(str(error)) from error
    total = dynamic + leakage
    sums = {"dynamic": sum(part for part, _ in columns), "leakage": sum(part for _, part in columns)}
    for column, value in (("dynamic", dynamic), ("leakage", leakage)):
        if not math.isclose(sums[column], value, rel_tol=0.02, abs_tol=1e-3 * total):
            raise ReportError(f"the groups' {column} power adds up to {sums[column]:.3g} W, "
                              f"the Total row's is {value:.3g} W")
    return total, groups


# ROUTE AND ANTENNA REPORTS

def route_violations(log_text, report_text):
    """The detailed router's violations after its last iteration.

    The last "Number of violations" of the route log must match the count
    of entries in its final DRC report, which is empty when there are none.
    """
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log_text, re.MULTILINE)
    if not counts:
        raise ReportError("the route log has no count of violations")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", log_text, re.MULTILINE):
        raise ReportError("the route log does not say that detailed routing completed")
    entries = drc_entries(report_text)
    final = int(counts[-1])
    if final != entries:
        raise ReportError(f"the route log ends on {final} violations, its DRC report lists {entries}")
    return final


def drc_entries(text):
    """Entries of a detailed router's DRC report: a type line, its sources, and one box on a layer."""
    entries = 0
    boxed = True
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            if not boxed:
                raise ReportError(f"DRC entry {entries} has no box")
            entries += 1
            boxed = False
        elif entries and re.match(r"\s+srcs:", line):
            continue
        elif entries and not boxed and re.match(rf"\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - "
                                                rf"\(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+\s*$", line):
            boxed = True
        else:
            raise ReportError(f"unparsed line of the DRC report: {line.strip()!r}")
    if not boxed:
        raise ReportError(f"DRC entry {entries} has no box")
    return entries


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas's log."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text, re.MULTILINE)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(f"the antenna log has {len(nets)} net counts and {len(pins)} pin counts, not one each")
    nets, pins = int(nets[0]), int(pins[0])
    if (nets == 0) != (pins == 0):
        raise ReportError(f"the antenna log counts {nets} nets but {pins} pins")
    return nets


# RUNS

def run(command, log, timeout, env=None, cwd=None):
    """Runs a tool with its output in log; a failure or a time-out raises."""
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout,
                                    env=env, cwd=cwd, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise SimulationError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{Path(command[0]).name} timed out after {timeout} s, see {log}") from error
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").strip().splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        raise SimulationError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def required(path):
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return path


def openroad(script, log, env):
    return run(["openroad", "-no_init", "-exit", "-threads", "1", str(script)], log, STA_TIMEOUT_S,
               env=os.environ | env)


def work_home():
    """The flow's WORK_HOME: under $SIGNOFF_DIR when signoff runs the bench."""
    base = os.environ.get("SIGNOFF_DIR")
    return (Path(base) / "orfs") if base else ROOT / "build" / "flow_bench"


def bench(threads=THREADS):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    libs = {corner: required(Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / name)
            for corner, name in LIBERTY.items()}
    power_lib = required(Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / POWER_LIBERTY)
    work = work_home()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    start = time.monotonic()
    run([str(FLOW_DIR / "run.sh"), str(work)], work / "flow.log", FLOW_TIMEOUT_S,
        env=os.environ | {"NUM_CORES": str(threads)})
    note(f"flow: {time.monotonic() - start:.0f} s with {threads} threads, results under {work}")

    stem = f"{PLATFORM}/{DESIGN}/{VARIANT}"
    results, logs, reports = (work / part / stem for part in ("results", "logs", "reports"))
    odb = required(results / "6_final.odb")
    spef = required(results / "6_final.spef")
    required(results / "6_final.gds")

    slacks = {}
    for corner, lib in libs.items():
        text = openroad(FLOW_DIR / "sta.tcl", work / f"sta_{corner}.log",
                        {"NEWKEL_LIBERTY": str(lib), "NEWKEL_ODB": str(odb), "NEWKEL_SPEF": str(spef),
                         "NEWKEL_SDC": str(required(FLOW_DIR / "constraint.sdc"))})
        check_sta_log(text)
        slacks[corner] = (worst_slack(text, "max"), worst_slack(text, "min"))

    text = openroad(FLOW_DIR / "power.tcl", work / "power.log",
                    {"NEWKEL_LIBERTY": str(power_lib), "NEWKEL_ODB": str(odb), "NEWKEL_SPEF": str(spef),
                     "NEWKEL_PERIOD": f"{TICK_S * 1e9:.3f}"})
    power, groups = power_table(text)
    note("routed power at " + ", ".join(f"{name} {value * 1e9:.2f} nW" for name, value in groups.items())
         + f", with {POWER_LIBERTY} at 32.768 kHz and the inputs still")

    drc = route_violations(required(logs / "5_2_route.log").read_text(errors="replace"),
                           required(reports / "5_route_drc.rpt").read_text(errors="replace"))
    text = openroad(FLOW_DIR / "antennas.tcl", work / "antennas.log",
                    {"NEWKEL_ODB": str(odb), "NEWKEL_ANTENNAS": str(work / "antennas.rpt")})
    antennas = antenna_violations(text)
    note(f"route DRC violations {drc}, antenna violations {antennas}")

    for corner in LIBERTY:
        figure(f"setup_slack_{corner}_ns", slacks[corner][0])
    for corner in LIBERTY:
        figure(f"hold_slack_{corner}_ns", slacks[corner][1])
    figure("violations", drc + antennas)
    figure("routed_power_nw", power * 1e9)
    if "Clock" in groups:
        figure("routed_clock_tree_nw", groups["Clock"] * 1e9)
    else:
        note("report_power gave no Clock group, so the clock tree has no figure of its own")
    figure("routed_current_na", power / POWER_SUPPLY_V * 1e9)
    note(f"bench: {time.monotonic() - start:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--threads", type=int, default=THREADS, help="the flow's NUM_CORES")
    args = parser.parse_args(argv)
    try:
        if args.threads < 1:
            raise ValueError("--threads must be at least 1")
        bench(args.threads)
    except (SimulationError, ValueError, OSError) as error:
        print(f"flow failed: {error}".replace("=", ":"), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
