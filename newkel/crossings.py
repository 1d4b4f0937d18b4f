"""Runs the blocks' shortest benches once at each crossing and writes the record."""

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
CONFIG = "records/crossings.toml"
LIMITS = ["signoff/newkel.limits.toml", "signoff/newkel.toml"]  # locked rows, then the project's own
RECORD = "records/crossings.md"
OUT = "build/crossings"
MAX_JOBS = 4

# Figures that a bench must print, beyond those that a row reads
EXPECTED = {
    "bias_block": ["unit_na", "nbias_na", "supply_pct", "startup_us", "idd_ua", "op_error_pct",
                   "latch_unit_na", "pd_idd_na", "restart_us", "restart_ratio"],
    "buffer_block": ["offset_mv", "settle_us", "slew_v_per_us", "supply_shift_mv", "pm_deg"],
    "switch_leak": ["lvt_0c_na", "std_0c_pa", "lvt_70c_na", "std_70c_pa"],
    "inversion": ["gmid_ratio", "stack_ua"],
    "linearity": ["nonlinearity_c", "fit_slope_mv_per_c"],
    "startup": ["code", "residual_mv", "startup_us"],
    "wake": ["code", "residual_mv", "wake_us", "pd_na", "wake_charge_nc"],
}

# Block figures that measure exactly the quantity of a row's figure
SAME_QUANTITY = {
    "buffer_block.pm_deg": "stability.pm_deg",
    "buffer_block.settle_us": "settle.settle_us",
}

# Block figures whose meaning the record spells out
MEANINGS = [
    ("bias_block", "unit_na", "current of one trim DAC unit at the operating point"),
    ("bias_block", "op_error_pct", "operating point against the end of the start-up transient, "
     "large where the operating point is not the running state"),
    ("bias_block", "supply_pct", "unit current at 1.9 V less that at 1.7 V, over that at 1.8 V, "
     "from a supply staircase in transient"),
    ("bias_block", "startup_us", "unit current within 1% of its final value, from the start of a "
     "10 us supply ramp"),
    ("bias_block", "latch_unit_na", "unit current 300 us after a start at the second state's "
     "nodesets and two 50 mV supply steps, equal to unit_na where the reference has one state"),
    ("bias_block", "pd_idd_na", "supply current of the reference alone in power-down"),
    ("bias_block", "restart_us", "unit current within 1% of its final value after PD falls, from the "
     "second state's nodesets and 100 us of power-down"),
    ("bias_block", "restart_ratio", "unit current 180 us after PD falls over the running one"),
    ("buffer_block", "bias_ua", "supply current of the newkel_bias that biases the buffer"),
    ("switch_leak", "std_0c_pa", "leakage of one off trim bit switch (pfet_01v8) at 0 C, "
     "and std_70c_pa at 70 C"),
]

NAME = re.compile(r"[A-Za-z_]\w*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"({NUMBER})(?:\.\.({NUMBER}))?$")
RUN_LINE = re.compile(r"^(\S+) (\S+): (.*)$")


class CrossingsError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    at: dict

    def limit_text(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def holds(self, values):
        if not values or not all(math.isfinite(value) for value in values):
            return False
        if self.low is not None and min(values) < self.low:
            return False
        if self.high is not None and max(values) > self.high:
            return False
        return True


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)
    problem: str | None = None


@dataclass
class Line:
    bench: str
    figure: str
    value: str
    limit: str
    row: str
    result: str

    @property
    def failed(self):
        return self.result.startswith("fail") or self.result == "no figure"


# READING

def parse_value(text):
    """Numbers of one printed figure: a value, or a range low..high when it was printed more than once."""
    match = VALUE.match(text.strip())
    if not match:
        raise CrossingsError(f"{text!r} is not a number")
    values = [float(group) for group in match.groups() if group is not None]
    if not all(math.isfinite(value) for value in values):
        raise CrossingsError(f"{text!r} is not finite")
    return values


def parse_payload(payload):
    """Figures of a run's line, or the run's failure when the line holds no figures."""
    items = [item.strip() for item in payload.split(", ")]
    pairs = [item.split("=", 1) for item in items]
    if not all(len(pair) == 2 and NAME.match(pair[0]) for pair in pairs):
        return {}, payload.strip() or "the run printed an empty line"
    figures = {}
    for name, text in pairs:
        if name in figures:
            return {}, f"figure {name} is printed twice"
        try:
            figures[name] = parse_value(text)
        except CrossingsError as error:
            return {}, f"garbled figure {name}: {error}"
    return figures, None


def parse_output(text, benches, corners):
    """One Run for every bench and corner, from the lines that signoff sim prints."""
    runs = {}
    for line in text.splitlines():
        match = RUN_LINE.match(line)
        if not match or match.group(1) not in benches or match.group(2) not in corners:
            continue
        key = (match.group(1), match.group(2))
        figures, problem = parse_payload(match.group(3))
        if key in runs:
            problem = "two lines were printed for this run"
            figures = {}
        runs[key] = Run(key[0], key[1], figures, problem)
    for bench in benches:
        for corner in corners:
            runs.setdefault((bench, corner), Run(bench, corner, {}, "no line was printed for this run"))
    return runs


def load_rows(path):
    """Rows that can judge a single run: mismatch rows and rows kept to other corners are left out."""
    data = tomllib.loads(Path(path).read_text())
    rows = []
    for spec in data.get("spec", []):
        if "samples" in spec or "corners" in spec:
            continue
        if "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise CrossingsError(f"row {spec.get('name', '?')} has no figure or limit")
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                        spec.get("unit", ""), bool(spec.get("stretch", False)), spec.get("at", {})))
    if not rows:
        raise CrossingsError(f"{path} holds no row")
    return rows


def load_config(path):
    data = tomllib.loads(Path(path).read_text())
    corners = data.get("corner", [])
    benches = [bench["name"] for bench in data.get("bench", [])]
    if not corners or not benches:
        raise CrossingsError(f"{path} has no corner or no bench")
    return corners, benches


# JUDGING

def row_label(row, through=None):
    label = row.name
    notes = []
    if row.at:
        notes.append("its own " + ", ".join(f"{key} {value}" for key, value in row.at.items()))
    if through:
        notes.append("block figure")
    if row.stretch:
        notes.append("stretch")
    return label + (f" ({'; '.join(notes)})" if notes else "")


def value_text(values):
    return "..".join(f"{value:.5g}" for value in values)


def judge_run(run, rows):
    """Table lines of one run: each printed figure against every row that reads it."""
    if run.problem:
        return [Line(run.bench, "", "", "", "", f"fail: {run.problem}")]
    lines = []
    expected = list(EXPECTED.get(run.bench, []))
    for row in rows:
        bench, _, name = row.figure.partition(".")
        if bench == run.bench and name not in expected:
            expected.append(name)
    for name, values in run.figures.items():
        figure = f"{run.bench}.{name}"
        through = SAME_QUANTITY.get(figure)
        judged = [(row, None) for row in rows if row.figure == figure]
        judged += [(row, through) for row in rows if through and row.figure == through]
        if not judged:
            lines.append(Line(run.bench, name, value_text(values), "", "", "no row"))
        for row, via in judged:
            result = "pass" if row.holds(values) else "fail"
            if row.stretch:
                result = f"{result} (stretch)"
            lines.append(Line(run.bench, name, value_text(values), row.limit_text(), row_label(row, via),
                              result))
    for name in expected:
        if name not in run.figures:
            lines.append(Line(run.bench, name, "", "", "", "no figure"))
    return lines


def binding_failures(lines):
    return [line for line in lines if line.failed and "(stretch)" not in line.result]


# RECORD

def passives(corner):
    res = corner.get("res", "typical")
    return res if res == corner.get("cap", "typical") else f"res {res}, cap {corner.get('cap', 'typical')}"


def render(corners, tables, header):
    out = ["# Crossings of the specification's ranges", ""]
    out += [
        f"Generated by `make crossings` (newkel/crossings.py) on {header['date']}, at commit "
        f"{header['commit']}. Do not edit by hand.",
        "",
        f"Command: `{header['command']}`, which took {header['seconds']:.0f} s.",
        "",
        "Every figure is from the schematic, at transistor level, one run at each crossing with no "
        "mismatch. A row of the specification judges a figure at the crossing's own temperature and "
        "supply, where the row names its own conditions too. A bench that failed, or a figure that "
        "a bench should print and did not, is a failure.",
        "",
        "| Figure | Meaning |",
        "|---|---|",
        *[f"| {bench}.{name} | {meaning} |" for bench, name, meaning in MEANINGS],
        "",
        "| Crossing | Process | Temperature (C) | Supply (V) | Passives | Failures |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        failures = binding_failures(tables[corner["name"]])
        out.append(f"| {corner['name']} | {corner['process']} | {corner['temp']:g} | {corner['vdd']:g} | "
                   f"{passives(corner)} | {len(failures)} |")
    for corner in corners:
        out += ["", f"## {corner['name']}", "",
                f"{corner['process']}, {corner['temp']:g} C, {corner['vdd']:g} V, passives {passives(corner)}.",
                "", "| Bench | Figure | Value | Limit | Row | Result |", "|---|---|---|---|---|---|"]
        for line in tables[corner["name"]]:
            out.append(f"| {line.bench} | {line.figure} | {line.value} | {line.limit} | {line.row} | "
                       f"{line.result.replace('|', '/')} |")
    return "\n".join(out) + "\n"


def commit_text():
    return records.commit_text(ROOT)


def run_benches(config, benches, names, out, jobs):
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(names), "-j", str(jobs),
               "--out", out]
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise CrossingsError("signoff is not installed") from error
    seconds = time.monotonic() - started
    text = result.stdout + result.stderr
    log = ROOT / out / "sim.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    return " ".join(command), text, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", nargs="+", default=LIMITS)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)
    try:
        corners, benches = load_config(ROOT / args.config)
        rows = [row for path in args.limits for row in load_rows(ROOT / path)]
        names = [corner["name"] for corner in corners]
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        commit = commit_text()
        command, text, seconds = run_benches(args.config, benches, names, args.out, args.jobs)
        runs = parse_output(text, benches, names)
        tables = {name: [line for bench in benches for line in judge_run(runs[(bench, name)], rows)]
                  for name in names}
        header = {"date": date, "commit": commit, "command": command, "seconds": seconds}
        (ROOT / args.record).write_text(render(corners, tables, header))
    except (CrossingsError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        return 1
    failures = sum(len(binding_failures(lines)) for lines in tables.values())
    print(f"wrote {args.record}: {failures} failures over {len(names)} crossings in {seconds:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
