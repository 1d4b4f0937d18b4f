"""Runs the trim and start-up benches at each corner and draws the datasheet plots."""

import argparse
import datetime
import math
import re
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from newkel import benches, harness, measure, records, trim

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/newkel.toml"
GDS = "build/gds/newkel_core.gds"
OUT = "build/plots"
PLOTS = "doc/plots"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
BENCHES = ["trim", "startup"]  # longest first, so the pool ends sooner
MAX_JOBS = 5

READ_RANGE_C = (20.0, 50.0)
ERROR_LIMIT_C = 1.5

# The bench prints error_c to six digits from the same fields that are read here.
ERROR_AGREEMENT_C = 1e-4

FIGURE_SIZE = (6.0, 3.6)
DPI = 100
CAPTION_WIDTH = 120  # characters of 7 pt text across the figure
STARTUP_SHOWN_S = 100e-6  # the startup row's limit; OUT is flat after it

CODE_LINE = re.compile(r"^code\s*=\s*(.*?)\s*$", re.MULTILINE)
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$", re.MULTILINE)
WHOLE_NUMBER = re.compile(r"[+-]?[0-9]+")
CORNER_LINE = re.compile(r"^corner \S+, process \S+, vdd (\S+) V, (\S+) C,", re.MULTILINE)


class PlotsError(RuntimeError):
    pass


@dataclass
class TrimRun:
    corner: str
    code: int
    temps: np.ndarray
    volts: np.ndarray
    v35: float
    slope: float
    errors: np.ndarray
    worst: float
    run: "RunInfo"


@dataclass
class StartupRun:
    corner: str
    code: int
    vdd: float
    temp: float
    times: np.ndarray
    volts: np.ndarray
    run: "RunInfo"


@dataclass
class RunInfo:
    command: str
    date: datetime.datetime
    core: str


# READING LOGS

def read_figure(text, name):
    """The one value of a figure line "name = value" in a bench log."""
    values = [value for found, value in FIGURE_LINE.findall(text) if found == name]
    if not values:
        raise PlotsError(f"the log has no {name} line")
    if len(values) > 1:
        raise PlotsError(f"the log prints {name} {len(values)} times")
    try:
        number = float(values[0])
    except ValueError:
        raise PlotsError(f"{name} = {values[0]!r} is not a number") from None
    if not math.isfinite(number):
        raise PlotsError(f"{name} = {values[0]!r} is not finite")
    return number


def read_code(text):
    codes = CODE_LINE.findall(text)
    if len(codes) != 1:
        raise PlotsError(f"the log has {len(codes)} code lines, expected one")
    if not WHOLE_NUMBER.fullmatch(codes[0]):
        raise PlotsError(f"code {codes[0]!r} is not an integer")
    code = int(codes[0])
    if code not in trim.CODES:
        raise PlotsError(f"code {code} lies outside 0 to 127")
    return code


def _records(text, tag):
    try:
        return harness.records(text, tag)
    except harness.SimulationError as error:
        raise PlotsError(str(error)) from None


def _precise(whole, rest, where):
    try:
        return harness.join_precise(whole, rest)
    except harness.SimulationError as error:
        raise PlotsError(f"{where}: {error}") from None


def read_sweep(text, expected=benches.SWEEP_TEMPS):
    """Temperatures and OUT in volts from the sweep records, which must cover expected once each."""
    rows = _records(text, "sweep")
    for row in rows:
        if len(row) < 3:
            raise PlotsError(f"a sweep record has {len(row)} fields, expected at least 3")
    rows.sort(key=lambda row: row[0])
    temps = [row[0] for row in rows]
    if temps != list(expected):
        missing = sorted(set(expected) - set(temps))
        repeated = sorted({temp for temp in temps if temps.count(temp) > 1})
        extra = sorted(set(temps) - set(expected))
        raise PlotsError(f"the sweep has {len(temps)} of {len(expected)} points "
                         f"(missing {missing}, repeated {repeated}, unexpected {extra})")
    volts = [_precise(row[1], row[2], f"sweep at {row[0]:g} C") for row in rows]
    return np.array(temps), np.array(volts)


def read_search_value(text, code):
    """OUT at the given code from the 35 C search records."""
    found = []
    for row in _records(text, "search"):
        if len(row) < 3 or row[0] != math.floor(row[0]):
            raise PlotsError(f"a search record starts with {row[:3]}, expected a code and two fields")
        if int(row[0]) == code:
            found.append(row)
    if len(found) != 1:
        raise PlotsError(f"the search holds {len(found)} records of code {code}, expected one")
    return _precise(found[0][1], found[0][2], f"search at code {code}")


def read_waveform(folder):
    try:
        times, volts, _ = benches.read_waveform(SimpleNamespace(workdir=Path(folder)))
    except harness.SimulationError as error:
        raise PlotsError(f"{folder}: {error}") from None
    except ValueError as error:
        raise PlotsError(f"{folder}: garbled waveform ({error})") from None
    if len(times) < 2 or not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
        raise PlotsError(f"{folder}: the waveform has fewer than two finite points")
    return times, volts


# ERROR AFTER TRIM

def trim_errors(temps, volts, v35, slope):
    """Read temperature less the true one at every point, after the one-point trim at 35 C."""
    try:
        return measure.reading_temperature(volts, v35, slope) - np.asarray(temps, dtype=float)
    except measure.MeasureError as error:
        raise PlotsError(str(error)) from None


def worst_error(temps, volts, v35, slope, low=READ_RANGE_C[0], high=READ_RANGE_C[1]):
    try:
        return measure.trim_error(temps, volts, v35, slope, low, high)
    except measure.MeasureError as error:
        raise PlotsError(str(error)) from None


# RUN FOLDERS

def run_command(bench, corner, out=OUT):
    return f"signoff sim {CONFIG} {bench} --corner {corner} --samples 0 --out {out}/{bench}_{corner}"


def bench_folder(out, bench, corner):
    """The one corner folder of a run; a row at a fixed temperature adds it to the name (tt_temp_0)."""
    runs = Path(out) / f"{bench}_{corner}" / "spec" / bench
    if not runs.is_dir():
        raise PlotsError(f"{runs} is missing")
    found = [folder for folder in runs.iterdir() if folder.is_dir()]
    if len(found) != 1 or not (found[0].name == corner or found[0].name.startswith(f"{corner}_temp_")):
        raise PlotsError(f"{runs} holds {sorted(folder.name for folder in found)}, expected one folder of {corner}")
    return found[0]


def read_corner_line(text):
    """Supply and temperature of the run from the bench's first note."""
    found = CORNER_LINE.findall(text)
    if len(found) != 1:
        raise PlotsError(f"the log has {len(found)} corner lines, expected one")
    try:
        vdd, temp = float(found[0][0]), float(found[0][1])
    except ValueError:
        raise PlotsError(f"garbled corner line with {found[0]}") from None
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise PlotsError(f"garbled corner line with {found[0]}")
    return vdd, temp


def run_info(folder, bench, command):
    """The run's date and core from its folder, after checking that it ran the named bench."""
    folder = Path(folder)
    for name in ("command.log", "command.log.cmd", "cells.spice"):
        if not (folder / name).exists():
            raise PlotsError(f"{folder} has no {name}")
    if f"newkel.benches {bench}" not in (folder / "command.log.cmd").read_text():
        raise PlotsError(f"{folder}/command.log.cmd does not run the {bench} bench")
    try:
        core = benches.core_source((folder / "cells.spice").read_text())
    except harness.SimulationError as error:
        raise PlotsError(f"{folder}: {error}") from None
    stamp = (folder / "command.log").stat().st_mtime
    date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
    return RunInfo(command, date, "extracted core" if core.startswith("its layout") else "schematic core")


def read_trim_run(folder, corner, slopes, command=""):
    folder = Path(folder)
    info = run_info(folder, "trim", command)
    log = (folder / "command.log").read_text()
    code = read_code(log)
    for name in ("sweep.log", "search.log"):
        if not (folder / name).exists():
            raise PlotsError(f"{folder} has no {name}")
    temps, volts = read_sweep((folder / "sweep.log").read_text())
    v35 = read_search_value((folder / "search.log").read_text(), code)
    if code not in slopes:
        raise PlotsError(f"code {code} is not in the slope table")
    slope = slopes[code]
    errors = trim_errors(temps, volts, v35, slope)
    worst = worst_error(temps, volts, v35, slope)
    printed = read_figure(log, "error_c")
    if abs(worst - printed) > ERROR_AGREEMENT_C:
        raise PlotsError(f"{corner}: the sweep gives a worst error of {worst:.6f} C with newkel/slopes.csv, "
                         f"but the run printed error_c = {printed:g}, so the table has changed since the run")
    return TrimRun(corner, code, temps, volts, v35, slope, errors, worst, info)


def read_startup_run(folder, corner, command=""):
    folder = Path(folder)
    info = run_info(folder, "startup", command)
    log = (folder / "command.log").read_text()
    code = read_code(log)
    vdd, temp = read_corner_line(log)
    times, volts = read_waveform(folder)
    return StartupRun(corner, code, vdd, temp, times, volts, info)


# RUNNING

def run_one(bench, corner, out):
    command = run_command(bench, corner, out)
    commit = records.commit_text(ROOT)
    started = time.monotonic()
    try:
        result = subprocess.run(command.split(), cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return command, "signoff is not installed", 0.0
    seconds = time.monotonic() - started
    folder = ROOT / out / f"{bench}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    (folder / "commit.txt").write_text(commit + "\n")
    problem = None if result.returncode == 0 else f"signoff exited with {result.returncode}"
    return command, problem, seconds


def run_all(out, jobs):
    """Every bench at every corner in a pool; returns the problem of each run, None where it ran."""
    problems = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {(bench, corner): pool.submit(run_one, bench, corner, out)
                   for bench in BENCHES for corner in CORNERS}
        for future in as_completed(futures.values()):
            bench, corner = next(key for key, value in futures.items() if value is future)
            command, problem, seconds = future.result()
            problems[bench, corner] = problem
            print(f"{command}: {problem or 'ran'} in {seconds:.0f} s", flush=True)
    return problems


def gather(out, slopes, problems):
    trims, startups, failures = [], [], []
    for bench in BENCHES:
        for corner in CORNERS:
            command = run_command(bench, corner, out)
            if problems.get((bench, corner)):
                failures.append(f"{command}: left out, {problems[bench, corner]}, "
                                f"see {out}/{bench}_{corner}/sim.log")
                continue
            try:
                folder = bench_folder(ROOT / out, bench, corner)
                if bench == "trim":
                    trims.append(read_trim_run(folder, corner, slopes, command))
                else:
                    startups.append(read_startup_run(folder, corner, command))
            except (PlotsError, OSError) as error:
                failures.append(f"{command}: left out, {error}")
    return trims, startups, failures


# DRAWING

def utc(date):
    return date.strftime("%Y-%m-%d %H:%M UTC")


def dates_text(runs):
    dates = sorted(run.run.date for run in runs)
    if utc(dates[0]) == utc(dates[-1]):
        return utc(dates[0])
    return f"{dates[0]:%Y-%m-%d %H:%M} to {utc(dates[-1])}"


def source_text(runs, bench):
    cores = sorted({run.run.core for run in runs})
    return (f"Transistors, {' and '.join(cores)}, signoff sim {bench} at each corner, "
            f"{dates_text(runs)}")


def new_figure(pyplot):
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.tick_params(labelsize=8)
    return figure, axes


def finish(pyplot, figure, axes, caption, path):
    axes.xaxis.label.set_size(9)
    axes.yaxis.label.set_size(9)
    lines = textwrap.wrap(caption, CAPTION_WIDTH)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, 0.035 * len(lines) + 0.01, 1, 1))
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def draw_out(pyplot, trims, path):
    figure, axes = new_figure(pyplot)
    for run in trims:
        axes.plot(run.temps, run.volts, linewidth=1.2, label=f"{run.corner}, code {run.code}")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("OUT (V)")
    axes.set_xlim(0, 70)
    axes.legend(fontsize=7)
    finish(pyplot, figure, axes, source_text(trims, "trim"), path)


def draw_error(pyplot, trims, path):
    figure, axes = new_figure(pyplot)
    axes.axvspan(*READ_RANGE_C, color="0.9", zorder=0)
    for limit in (ERROR_LIMIT_C, -ERROR_LIMIT_C):
        axes.hlines(limit, *READ_RANGE_C, color="tab:red", linestyle="--", linewidth=1.0)
    for run in trims:
        axes.plot(run.temps, run.errors, linewidth=1.2,
                  label=f"{run.corner}, code {run.code}, worst {run.worst:.2f} C")
    axes.text(35, ERROR_LIMIT_C * 0.95, "limit from 20 to 50 C", fontsize=7, color="tab:red",
              ha="center", va="top")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Read less true temperature (C)")
    axes.set_xlim(0, 70)
    low = min(-ERROR_LIMIT_C, *(float(np.min(run.errors)) for run in trims))
    high = max(ERROR_LIMIT_C, *(float(np.max(run.errors)) for run in trims))
    axes.set_ylim(low - 0.2, high + 0.2)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, 0.8), ncol=2)
    caption = source_text(trims, "trim") + ", trimmed at 35 C with the slopes of newkel/slopes.csv"
    finish(pyplot, figure, axes, caption, path)


def draw_slopes(pyplot, slopes, table_date, path):
    figure, axes = new_figure(pyplot)
    codes = sorted(slopes)
    axes.plot(codes, [-slopes[code] * 1e3 for code in codes], linewidth=1.2, marker=".", markersize=3)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("|dOUT/dT| (mV/C)")
    axes.set_xlim(0, 127)
    finish(pyplot, figure, axes, f"Typical model, newkel/slopes.csv ({table_date})", path)


def draw_startup(pyplot, startups, path):
    figure, axes = new_figure(pyplot)
    for run in startups:
        axes.plot(run.times * 1e6, run.volts, linewidth=1.0, label=f"{run.corner}, code {run.code}, {run.vdd:g} V, {run.temp:g} C")
    axes.set_xlabel("Time from the start of the supply ramp (us)")
    axes.set_ylabel("OUT (V)")
    end = max(float(run.times[-1]) for run in startups)
    axes.set_xlim(0, min(end, STARTUP_SHOWN_S) * 1e6)
    axes.legend(fontsize=7)
    caption = source_text(startups, "startup") + f", 10 us supply ramp, first {STARTUP_SHOWN_S * 1e6:g} us " \
        f"of {end * 1e6:g} us runs"
    finish(pyplot, figure, axes, caption, path)


# RUN LIST

def table_date(path):
    """Commit and date of the last change to a committed file, or its file time if it differs."""
    relative = Path(path).resolve().relative_to(ROOT)
    try:
        changed = subprocess.run(["git", "status", "--porcelain", "--", str(relative)], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
        last = subprocess.run(["git", "log", "-1", "--format=%h %ct", "--", str(relative)], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError):
        changed, last = "uncommitted", []
    if changed or len(last) != 2:
        stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
        return f"file of {utc(stamp)}"
    stamp = datetime.datetime.fromtimestamp(int(last[1]), datetime.timezone.utc)
    return f"commit {last[0]} of {utc(stamp)}"


def run_list(trims, startups, table, commits):
    def cited(runs):
        return "; ".join(f"`{run.run.command}` ({utc(run.run.date)})" for run in runs) or "no run"

    lines = ["Generated by `make plots` (newkel/plots.py). Do not edit by hand."]
    if commits:
        lines.append("Runs made at " + "; ".join(sorted(commits)) + ".")
    lines += [
        f"out_vs_temperature.png: {cited(trims)}",
        f"trim_error.png: {cited(trims)}; slopes from newkel/slopes.csv ({table})",
        f"slope_vs_code.png: newkel/slopes.csv ({table}), written by `make slopes` from the typical model",
        f"startup.png: {cited(startups)}",
    ]
    return "\n".join(lines) + "\n"


def run_commits(out, runs, bench):
    commits = set()
    for run in runs:
        path = ROOT / out / f"{bench}_{run.corner}" / "commit.txt"
        commits.add(f"commit {path.read_text().strip()}" if path.exists() else "an unrecorded commit")
    return commits


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="plot the runs already in the run folder")
    parser.add_argument("--out", default=OUT, help="run folder, relative to the project root")
    parser.add_argument("--plots", default=PLOTS)
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)
    started = time.monotonic()

    if args.reuse:
        problems = {}
    else:
        if not (ROOT / GDS).exists():
            print(f"plots failed: {GDS} is missing, so run `make layout` first", file=sys.stderr)
            return 1
        problems = run_all(args.out, args.jobs)

    # The table is read after the runs, because each trim run reads it after its search.
    try:
        slopes = trim.load_slopes(benches.SLOPE_TABLE)
    except (trim.TrimError, OSError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1

    trims, startups, failures = gather(args.out, slopes, problems)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    plots = ROOT / args.plots
    plots.mkdir(parents=True, exist_ok=True)
    table = table_date(benches.SLOPE_TABLE)
    drawn = [("slope_vs_code.png", lambda path: draw_slopes(pyplot, slopes, table, path))]
    if trims:
        drawn += [("out_vs_temperature.png", lambda path: draw_out(pyplot, trims, path)),
                  ("trim_error.png", lambda path: draw_error(pyplot, trims, path))]
    else:
        failures.append("no trim run was read, so out_vs_temperature.png and trim_error.png are not redrawn")
    if startups:
        drawn.append(("startup.png", lambda path: draw_startup(pyplot, startups, path)))
    else:
        failures.append("no startup run was read, so startup.png is not redrawn")
    for name, draw in drawn:
        draw(plots / name)
        print(f"wrote {args.plots}/{name} ({(plots / name).stat().st_size / 1024:.0f} kB)")
    commits = run_commits(args.out, trims, "trim") | run_commits(args.out, startups, "startup")
    (plots / "runs.txt").write_text(run_list(trims, startups, table, commits))

    for run in trims:
        print(f"{run.corner}: code {run.code}, worst error {run.worst:.4f} C from 20 to 50 C, "
              f"run {utc(run.run.date)}")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    print(f"plots took {time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
