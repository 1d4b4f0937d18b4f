"""Runs the trim bench's 40 mismatch samples at fs_cold and sf_hot and writes the record."""

import argparse
import datetime
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from newkel import records

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/newkel.toml"
LIMITS = "signoff/newkel.limits.toml"
RECORD = "records/trim_extremes.md"
OUT = "build/extremes"
BENCH = "trim"
CORNERS = ["fs_cold", "sf_hot"]
SAMPLES = 40
MAX_JOBS = 4

COLUMNS = ["code", "residual_mv", "error_c", "error_narrow_c", "slope_mv_per_c", "headroom_mv"]

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
FAILURE_LINE = re.compile(r"^\w+ failed: (.*)$")
SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.MULTILINE | re.IGNORECASE)
SCHEMATIC_LINE = re.compile(r"^Not a sign-off\. (.*)$", re.MULTILINE)


class ExtremesError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    column: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool

    def limit_text(self):
        bound = f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"
        return f"{bound} {self.unit}".strip()

    def holds(self, value):
        if self.low is not None and value < self.low:
            return False
        return self.high is None or value <= self.high

    def worst(self, values):
        return min(values) if self.low is not None else max(values)


@dataclass
class Sample:
    label: str
    seed: int | None
    figures: dict = field(default_factory=dict)
    problem: str | None = None


# READING

def parse_log(text):
    """Figures that a run printed, and the reason it gave for failing, if any.

    A figure line whose value is not a finite number, or a figure printed
    twice, is garbled and raises.
    """
    figures, problem = {}, None
    for line in text.splitlines():
        line = line.rstrip()
        failed = FAILURE_LINE.match(line)
        if failed:
            problem = failed.group(1).strip() or "the bench failed without a reason"
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ExtremesError(f"figure {name} is printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise ExtremesError(f"garbled line {line!r}") from error
        if not math.isfinite(number):
            raise ExtremesError(f"garbled line {line!r}")
        figures[name] = number
    return figures, problem


def parse_seed(header):
    """The mismatch seed of a run's corner header, None where mismatch is off."""
    if re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", header, re.MULTILINE | re.IGNORECASE):
        return None
    seeds = SEED_LINE.findall(header)
    if len(seeds) != 1:
        raise ExtremesError(f"the header holds {len(seeds)} seed lines, expected one")
    return int(seeds[0])


def read_run(folder, label):
    """One run folder of signoff sim. A run that left no log or printed a column short is a failure."""
    log, header = folder / "command.log", folder / "header.spice"
    if not folder.is_dir():
        return Sample(label, None, {}, f"no run folder {folder.name}")
    if not header.exists():
        raise ExtremesError(f"{folder} has no header.spice")
    seed = parse_seed(header.read_text())
    if not log.exists():
        return Sample(label, seed, {}, "the run left no log")
    text = log.read_text()
    figures, problem = parse_log(text)
    missing = [name for name in COLUMNS if name not in figures]
    if missing and not problem:
        last = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "an empty log")
        problem = f"printed no {', '.join(missing)}, and its log ends with: {last}"
    elif missing:
        problem = f"printed no {', '.join(missing)}: {problem}"
    return Sample(label, seed, figures, problem if missing else None)


def collect(out, corner, samples):
    """The corner's run with no mismatch, then every sample from 1 to samples."""
    runs = out / "spec" / BENCH
    found = [read_run(runs / corner, "nominal")]
    for number in range(1, samples + 1):
        folder = runs / f"{corner}_sample_{number}"
        sample = read_run(folder, str(number))
        if folder.is_dir() and sample.seed is None:
            raise ExtremesError(f"{corner} sample {number} ran with mismatch off")
        if sample.seed is not None and sample.seed != number:
            raise ExtremesError(f"{corner} sample {number} ran with seed {sample.seed}")
        found.append(sample)
    if found[0].seed is not None:
        raise ExtremesError(f"the {corner} run with no mismatch has a seed")
    return found


def load_rows(path):
    """Rows that read a column at every corner; mismatch rows and rows kept to some corners are left out."""
    data = tomllib.loads(Path(path).read_text())
    rows = []
    for spec in data.get("spec", []):
        bench, _, column = spec.get("figure", "").partition(".")
        if bench != BENCH or column not in COLUMNS or "samples" in spec or "corners" in spec:
            continue
        if ("min" in spec) == ("max" in spec):
            raise ExtremesError(f"row {spec.get('name', '?')} needs exactly one of min and max")
        rows.append(Row(spec["name"], column, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                        bool(spec.get("stretch", False))))
    if not rows:
        raise ExtremesError(f"{path} holds no row that reads the trim bench's columns")
    return rows


# JUDGING

def judge(samples, rows):
    """For each row, its worst over the samples that printed it, where that lies, and the samples that fail it."""
    verdicts = []
    for row in rows:
        printed = [(sample.figures[row.column], sample.label) for sample in samples if row.column in sample.figures]
        if not printed:
            verdicts.append((row, None, None, []))
            continue
        worst = row.worst([value for value, _ in printed])
        where = next(label for value, label in printed if value == worst)
        failing = [label for value, label in printed if not row.holds(value)]
        verdicts.append((row, worst, where, failing))
    return verdicts


def sample_failures(samples, rows):
    failures = {}
    for sample in samples:
        reasons = [sample.problem] if sample.problem else []
        for row in rows:
            value = sample.figures.get(row.column)
            if value is not None and not row.holds(value) and not row.stretch:
                reasons.append(f"{row.name} {value:.5g}")
        if reasons:
            failures[sample.label] = "; ".join(reasons)
    return failures


# RECORD

def render(results, rows, header):
    out = [
        "# Trim at the ends of the range, with mismatch",
        "",
        f"Generated by `make extremes` (newkel/extremes.py) on {header['date']}, at commit "
        f"{header['commit']}. Do not edit by hand.",
        "",
        "The trim bench runs at fs_cold, where the trim picks the lowest codes, and at sf_hot, where it "
        f"picks the highest, on the part with no mismatch and on {header['samples']} fixed-seed mismatch "
        "samples, sample N with seed N. Sign-off runs these mismatch samples at tt alone. Each sample "
        "is judged against the rows that hold at every corner. A sample that printed a column short "
        "is a failure, with the reason that the bench gave.",
        "",
    ]
    for corner, result in results.items():
        out.append(f"- `{result['command']}` took {result['seconds']:.0f} s. signoff: {result['scope']}")
    out += ["", "| Corner | Column | Row | Limit | Worst | Sample | Failing samples |",
            "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        codes = [sample.figures["code"] for sample in result["samples"] if "code" in sample.figures]
        code_text = f"{min(codes):g} to {max(codes):g}" if codes else "none printed"
        out.append(f"| {corner} | code |  |  | {code_text} |  |  |")
        for row, worst, where, failing in result["verdicts"]:
            name = row.name + (" (stretch)" if row.stretch else "")
            worst_text = "not printed" if worst is None else f"{worst:.5g}"
            out.append(f"| {corner} | {row.column} | {name} | {row.limit_text()} | {worst_text} | "
                       f"{where or ''} | {', '.join(failing) or 'none'} |")
    for corner, result in results.items():
        failures = sample_failures(result["samples"], rows)
        out += ["", f"## {corner}", "",
                "| Sample | Seed | " + " | ".join(COLUMNS) + " | Result |",
                "|---|---|" + "---|" * len(COLUMNS) + "---|"]
        for sample in result["samples"]:
            values = [f"{sample.figures[name]:.6g}" if name in sample.figures else "" for name in COLUMNS]
            verdict = f"fail: {failures[sample.label]}" if sample.label in failures else "pass"
            seed = "none" if sample.seed is None else str(sample.seed)
            out.append(f"| {sample.label} | {seed} | " + " | ".join(values) + f" | {verdict.replace('|', '/')} |")
    return "\n".join(out) + "\n"


def commit_text():
    return records.commit_text(ROOT)


def run_corner(corner, samples, out, jobs):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples), "-j", str(jobs),
               "--out", out]
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ExtremesError("signoff is not installed") from error
    seconds = time.monotonic() - started
    text = result.stdout + result.stderr
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(text)
    scope = SCHEMATIC_LINE.search(text)
    if not scope:
        raise ExtremesError(f"signoff sim at {corner} printed no closing line, see {out}/sim.log")
    return " ".join(command), seconds, scope.group(1).strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)
    try:
        rows = load_rows(ROOT / LIMITS)
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        commit = commit_text()
        results = {}
        for corner in CORNERS:
            out = f"{args.out}/{corner}"
            command, seconds, scope = run_corner(corner, args.samples, out, args.jobs)
            samples = collect(ROOT / out, corner, args.samples)
            results[corner] = {"command": command, "seconds": seconds, "scope": scope, "samples": samples,
                               "verdicts": judge(samples, rows)}
        header = {"date": date, "commit": commit, "samples": args.samples}
        (ROOT / args.record).write_text(render(results, rows, header))
    except (ExtremesError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"extremes failed: {error}", file=sys.stderr)
        return 1
    failed = {corner: sample_failures(result["samples"], rows) for corner, result in results.items()}
    count = sum(len(found) for found in failed.values())
    print(f"wrote {args.record}: {count} failing runs over {len(CORNERS)} corners")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
