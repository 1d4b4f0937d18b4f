import argparse
import csv
import functools
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PREFIX = "sky130_fd_pr__"
POLARITY = {  # +1 for n-channel, -1 for p-channel
    "sky130_fd_pr__nfet_01v8_lvt": 1,
    "sky130_fd_pr__nfet_01v8": 1,
    "sky130_fd_pr__pfet_01v8": -1,
    "sky130_fd_pr__pfet_01v8_lvt": -1,
}
BODY_BIAS_V = {"sky130_fd_pr__nfet_01v8_lvt": (0.0, 0.3, 0.6)}
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
TEMPS_C = (0.0, 27.0, 70.0)
WIDTH_UM = 10.0
VDS_FIXED_V = 0.9
VGS_START_V = -0.3  # reaches the plateau of an lvt pfet below VSG = 0
VGS_STOP_V = 1.8
VGS_STEP_V = 0.002
DRAINS = ("diode", "vds_0.9")

# In a diode the weak-inversion factor 1 - exp(-VDS/UT) raises d(ln ID)/dVGS
# at low VDS. Its share is taken out before the plateau search, and points
# below this VDS, where the correction itself grows large, are skipped.
PLATEAU_MIN_VDS_V = 0.1

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS_K = 273.15

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUT = ROOT / "build" / "gmid"

COLUMNS = ("device", "drain", "l_um", "temp_c", "vsb_v", "vgs_v",
           "id_per_sq_a", "gm_id_per_v", "gm_id_weak_per_v")

MODEL_INCLUDES = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

_LOG_ERROR = re.compile(r"^\s*(error|fatal)|could not find a valid modelname|singular matrix"
                        r"|no such vector|simulation\(s\) aborted", re.IGNORECASE)


class GmidError(ValueError):
    pass


@dataclass
class Sweep:
    device: str
    drain: str
    l_um: float
    temp_c: float
    vsb_v: float
    vgs: np.ndarray  # VSG for a pfet
    id_per_sq: np.ndarray  # A per W/L, magnitude
    gm_id: np.ndarray  # 1/V
    plateau: float  # weak-inversion gm/ID of this sweep

    def key(self):
        return (self.device, self.drain, self.l_um, self.temp_c, self.vsb_v)


def full_name(device):
    name = device if device.startswith(PREFIX) else PREFIX + device
    if name not in POLARITY:
        raise GmidError(f"unknown device {device!r}, expected one of "
                        + ", ".join(name.removeprefix(PREFIX) for name in POLARITY))
    return name


def default_drain(device):
    return "diode" if POLARITY[full_name(device)] > 0 else "vds_0.9"


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + ZERO_CELSIUS_K)


def slope_factor(plateau, temp_c):
    """Weak-inversion slope factor n from the plateau gm/ID."""
    return 1.0 / (plateau * thermal_voltage(temp_c))


# GM/ID FROM A SWEEP

def gm_over_id(vgs, current):
    """Return (vgs, current, gm/ID) over the top run of positive current, gm/ID = d ln(ID)/dVGS."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.ndim != 1:
        raise GmidError("sweep and current differ in shape")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise GmidError("sweep holds a non-finite value")
    if vgs.size < 2 or np.any(np.diff(vgs) <= 0):
        raise GmidError("sweep voltage must rise strictly")

    # Leakage can cross zero at the bottom of a sweep, so keep only the
    # positive run that reaches the top.
    bad = np.nonzero(current <= 0)[0]
    start = bad[-1] + 1 if bad.size else 0
    vgs = vgs[start:]
    current = current[start:]
    if vgs.size < 3:
        raise GmidError("fewer than three points of positive current")

    return vgs, current, np.gradient(np.log(current), vgs, edge_order=2)


def weak_inversion_plateau(vgs, gm_id, vds=None, min_vds=PLATEAU_MIN_VDS_V):
    """Maximum gm/ID of a sweep, from interior points with VDS at least min_vds."""
    vgs = np.asarray(vgs, dtype=float)
    gm_id = np.asarray(gm_id, dtype=float)
    usable = np.ones(vgs.size, dtype=bool)
    usable[[0, -1]] = False
    if vds is not None:
        usable &= np.broadcast_to(np.asarray(vds, dtype=float), vgs.shape) >= min_vds
    if not np.any(usable):
        raise GmidError("no sweep point qualifies for the weak-inversion plateau")
    return float(np.max(gm_id[usable]))


def drain_term(vds, temp_c):
    """Share of d(ln ID)/dVGS that the factor 1 - exp(-VDS/UT) adds in a diode, 1/V."""
    thermal = thermal_voltage(temp_c)
    vds = np.asarray(vds, dtype=float)
    with np.errstate(divide="ignore", over="ignore", invalid="ignore"):
        return np.where(vds > 0, 1.0 / (thermal * np.expm1(vds / thermal)), np.inf)


def make_sweep(device, drain, l_um, temp_c, vsb_v, vgs, current, width_um=WIDTH_UM):
    vgs, current, gm_id = gm_over_id(vgs, current)
    if drain == "diode":
        plateau = weak_inversion_plateau(vgs, gm_id - drain_term(vgs, temp_c), vgs)

        # Drop the diode points below the plateau VDS. Their current reaches
        # the solver's noise floor and no bias in the design sits there.
        keep = vgs >= PLATEAU_MIN_VDS_V
        vgs, current, gm_id = vgs[keep], current[keep], gm_id[keep]
    else:
        plateau = weak_inversion_plateau(vgs, gm_id)
    return Sweep(device, drain, float(l_um), float(temp_c), float(vsb_v),
                 vgs, current * l_um / width_um, gm_id, plateau)


# NGSPICE DECK

def model_header(pdk_root=None):
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    combined = pdk_root / "sky130A" / "libs.tech" / "combined"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for include in MODEL_INCLUDES:
        path = combined / include
        if not path.is_file():
            raise GmidError(f"model file {path} not found (check PDK_ROOT)")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def instances(device):
    """Every (drain, L, VSB) combination swept in one deck for a device."""
    return [(drain, l_um, vsb_v)
            for drain in DRAINS
            for l_um in LENGTHS_UM
            for vsb_v in BODY_BIAS_V.get(device, (0.0,))]


def deck(device, temp_c, header):
    sign = POLARITY[device]
    area = 0.29 * WIDTH_UM
    perimeter = 2 * (WIDTH_UM + 0.29)
    lines = [f"gm/ID sweep {device} {temp_c:g} C", header,
             ".option gmin=1e-15 reltol=1e-6",
             f".temp {temp_c:g}",
             "vgs sweep 0 0"]

    # Each gate rides on its own source through a unity VCVS, so one sweep
    # covers every body bias. The bulk stays at ground (source for a pfet).
    probes = []
    for index, (drain, l_um, vsb_v) in enumerate(instances(device), start=1):
        bulk = "0" if sign > 0 else f"s{index}"
        lines.append(f"vs{index} s{index} 0 {sign * vsb_v:g}")
        lines.append(f"eg{index} g{index} s{index} sweep 0 {sign}")
        if drain == "diode":
            lines.append(f"vd{index} d{index} g{index} 0")
        else:
            lines.append(f"vd{index} d{index} s{index} {sign * VDS_FIXED_V:g}")
        lines.append(f"xm{index} d{index} g{index} s{index} {bulk} {device} "
                     f"w={WIDTH_UM:g} l={l_um:g} ad={area:.4g} as={area:.4g} "
                     f"pd={perimeter:.4g} ps={perimeter:.4g}")
        probes.append(f"i(vd{index})")

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgs {VGS_START_V:g} {VGS_STOP_V:g} {VGS_STEP_V:g}",
        "wrdata sweep.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes


def parse_wrdata(text, probes):
    """Parse ngspice wrdata output (one scale, vector names) into (sweep, {probe: values})."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise GmidError("ngspice printed no data")
    names = rows[0][1:]
    if [name.lower() for name in names] != [probe.lower() for probe in probes]:
        raise GmidError(f"unexpected wrdata columns {' '.join(rows[0])}")
    if len(rows) < 2:
        raise GmidError("ngspice printed no data rows")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(probes) + 1:
            raise GmidError(f"wrdata line {number}: {len(row)} columns, expected {len(probes) + 1}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise GmidError(f"wrdata line {number}: not a number in {' '.join(row)!r}") from None
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise GmidError("wrdata holds a non-finite value")
    return table[:, 0], {probe: table[:, column + 1] for column, probe in enumerate(probes)}


def check_log(log):
    problems = [line.strip() for line in log.splitlines() if _LOG_ERROR.search(line)]
    if problems:
        raise GmidError("ngspice reported: " + " | ".join(problems[:5]))


def run_ngspice(text, output="sweep.txt", timeout=600):
    """Run a deck with ngspice -b in a scratch folder and return (log, output text)."""
    with tempfile.TemporaryDirectory(prefix="gmid-") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "run.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, timeout=timeout,
                                    capture_output=True, text=True)
        except FileNotFoundError:
            raise GmidError("ngspice not found on PATH") from None
        except subprocess.TimeoutExpired:
            raise GmidError(f"ngspice ran longer than {timeout} s") from None
        log = result.stdout + result.stderr
        if result.returncode != 0:
            tail = " | ".join(log.strip().splitlines()[-5:])
            raise GmidError(f"ngspice exited with {result.returncode}: {tail}")
        check_log(log)
        path = folder / output
        if not path.is_file():
            raise GmidError("ngspice printed no data")
        return log, path.read_text()


def sweep_device(device, temp_c, header):
    text, probes = deck(device, temp_c, header)
    _, data = run_ngspice(text)
    vgs, currents = parse_wrdata(data, probes)
    sign = POLARITY[device]
    sweeps = []
    for probe, (drain, l_um, vsb_v) in zip(probes, instances(device)):
        # An nfet draws its current into the probe's positive terminal, a pfet
        # pushes it out of there.
        current = -sign * currents[probe]
        sweeps.append(make_sweep(device, drain, l_um, temp_c, vsb_v, vgs, current))
    return sweeps


# TABLE FILES

def table_path(out_dir, device):
    return Path(out_dir) / f"{full_name(device).removeprefix(PREFIX)}.csv"


def write_table(path, sweeps):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="", encoding="utf-8") as handle:
        handle.write(f"# W = {WIDTH_UM:g} um, pfet voltages and currents are magnitudes (VSG, VSD, ID)\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for sweep in sweeps:
            for vgs, density, gm_id in zip(sweep.vgs, sweep.id_per_sq, sweep.gm_id):
                writer.writerow([sweep.device, sweep.drain, f"{sweep.l_um:g}", f"{sweep.temp_c:g}",
                                 f"{sweep.vsb_v:g}", f"{vgs:.4f}", f"{density:.7e}",
                                 f"{gm_id:.6f}", f"{sweep.plateau:.6f}"])


def read_table(path):
    """Read a table file back into a list of sweeps."""
    path = Path(path)
    groups = {}
    header_seen = False
    with open(path, newline="", encoding="utf-8") as handle:
        for number, row in enumerate(csv.reader(handle), start=1):
            if not row or not "".join(row).strip() or row[0].lstrip().startswith("#"):
                continue
            where = f"{path} line {number} {','.join(row)!r}"
            if not header_seen:
                if tuple(field.strip() for field in row) != COLUMNS:
                    raise GmidError(f"{where}: expected header {','.join(COLUMNS)}")
                header_seen = True
                continue
            if len(row) != len(COLUMNS):
                raise GmidError(f"{where}: {len(row)} fields, expected {len(COLUMNS)}")
            device, drain = row[0].strip(), row[1].strip()
            if device not in POLARITY:
                raise GmidError(f"{where}: unknown device {device!r}")
            if drain not in DRAINS:
                raise GmidError(f"{where}: unknown drain connection {drain!r}")
            try:
                numbers = [float(field) for field in row[2:]]
            except ValueError:
                raise GmidError(f"{where}: not a number") from None
            if not all(math.isfinite(value) for value in numbers):
                raise GmidError(f"{where}: non-finite value")
            l_um, temp_c, vsb_v, vgs, density, gm_id, plateau = numbers
            if density <= 0:
                raise GmidError(f"{where}: current density must be positive")
            group = groups.setdefault((device, drain, l_um, temp_c, vsb_v), ([], plateau))
            if group[1] != plateau:
                raise GmidError(f"{where}: plateau differs within one sweep")
            group[0].append((vgs, density, gm_id))

    if not groups:
        raise GmidError(f"{path}: no table rows")
    sweeps = []
    for (device, drain, l_um, temp_c, vsb_v), (points, plateau) in groups.items():
        if len(points) < 2:
            raise GmidError(f"{path}: sweep {device} {drain} L={l_um:g} {temp_c:g} C "
                            f"VSB={vsb_v:g} has fewer than two points")
        vgs, density, gm_id = (np.array(column) for column in zip(*points))
        if np.any(np.diff(vgs) <= 0):
            raise GmidError(f"{path}: VGS does not rise in sweep {device} {drain} "
                            f"L={l_um:g} {temp_c:g} C VSB={vsb_v:g}")
        sweeps.append(Sweep(device, drain, l_um, temp_c, vsb_v, vgs, density, gm_id, plateau))
    return sweeps


@functools.lru_cache(maxsize=16)
def _cached_table(path, stamp):
    return read_table(path)


def load_table(directory, device):
    path = table_path(directory, device)
    try:
        stamp = path.stat().st_mtime_ns
    except FileNotFoundError:
        raise GmidError(f"no gm/ID table {path}; run python3 -m newkel.gmid build") from None
    return _cached_table(path, stamp)


# BUILD

def build(out_dir=DEFAULT_OUT, jobs=2, pdk_root=None):
    """Sweep every device at every temperature and write one CSV table a device."""
    header = model_header(pdk_root)
    runs = [(device, temp_c) for device in POLARITY for temp_c in TEMPS_C]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda run: sweep_device(*run, header), runs))

    tables = {device: [] for device in POLARITY}
    for (device, _), sweeps in zip(runs, results):
        tables[device].extend(sweeps)
    for device, sweeps in tables.items():
        write_table(table_path(out_dir, device), sweeps)
    return tables


# LOOKUP

def find_sweep(sweeps, device, l_um, temp_c, vsb_v=0.0, drain=None):
    device = full_name(device)
    drain = drain or default_drain(device)
    for sweep in sweeps:
        if (sweep.device == device and sweep.drain == drain
                and math.isclose(sweep.l_um, l_um, abs_tol=1e-9)
                and math.isclose(sweep.temp_c, temp_c, abs_tol=1e-6)
                and math.isclose(sweep.vsb_v, vsb_v, abs_tol=1e-6)):
            return sweep
    available = sorted({(s.drain, s.l_um, s.temp_c, s.vsb_v) for s in sweeps if s.device == device})
    raise GmidError(f"no sweep for {device} {drain} L={l_um:g} {temp_c:g} C VSB={vsb_v:g}; "
                    f"the table holds (drain, L, T, VSB) {available}")


def _rising(sweep):
    """Points above the last fall in current, where log density maps one to one."""
    falls = np.nonzero(np.diff(sweep.id_per_sq) <= 0)[0]
    start = falls[-1] + 1 if falls.size else 0
    return slice(start, None)


def interpolate(sweep, density):
    """Return (gm/ID, share of the weak-inversion value, VGS) at a current density per square."""
    if not (density > 0 and math.isfinite(density)):
        raise GmidError(f"current density {density!r} must be positive and finite")
    part = _rising(sweep)
    log_density = np.log(sweep.id_per_sq[part])
    target = math.log(density)
    if not log_density[0] <= target <= log_density[-1]:
        raise GmidError(f"current density {density:.3e} A outside the sweep range "
                        f"{sweep.id_per_sq[part][0]:.3e} to {sweep.id_per_sq[part][-1]:.3e} A")
    gm_id = float(np.interp(target, log_density, sweep.gm_id[part]))
    vgs = float(np.interp(target, log_density, sweep.vgs[part]))
    return gm_id, gm_id / sweep.plateau, vgs


def density_at_share(sweep, share):
    """Return (current density, gm/ID, VGS) where gm/ID first falls to share of the plateau above its peak."""
    if not 0 < share <= 1:
        raise GmidError(f"share {share!r} must lie in (0, 1]")
    part = _rising(sweep)
    density = sweep.id_per_sq[part]
    ratio = sweep.gm_id[part] / sweep.plateau
    vgs = sweep.vgs[part]
    # Start from the last point at the plateau, so a low-VDS diode bump
    # above it is passed over.
    at_plateau = np.nonzero(ratio >= 1 - 1e-6)[0]
    peak = int(at_plateau[-1]) if at_plateau.size else int(np.argmax(ratio))
    below = np.nonzero(ratio[peak:] <= share)[0]
    if not below.size:
        raise GmidError(f"gm/ID stays above {share:g} of the plateau over the sweep")
    upper = peak + int(below[0])
    if upper == peak:
        return float(density[upper]), float(sweep.gm_id[part][upper]), float(vgs[upper])
    lower = upper - 1
    fraction = (ratio[lower] - share) / (ratio[lower] - ratio[upper])
    log_density = math.log(density[lower]) + fraction * math.log(density[upper] / density[lower])
    gm_id = share * sweep.plateau
    return math.exp(log_density), gm_id, float(vgs[lower] + fraction * (vgs[upper] - vgs[lower]))


def lookup(device, L, temp, current_density, vsb=0.0, drain=None, directory=DEFAULT_OUT):
    """Return (gm/ID, share of the weak-inversion value, VGS) from the built tables."""
    sweep = find_sweep(load_table(directory, device), device, L, temp, vsb, drain)
    return interpolate(sweep, current_density)


def lookup_share(device, L, temp, share, vsb=0.0, drain=None, directory=DEFAULT_OUT):
    """Return (current density per square, gm/ID, VGS) where gm/ID falls to share of the plateau."""
    sweep = find_sweep(load_table(directory, device), device, L, temp, vsb, drain)
    return density_at_share(sweep, share)


# COMMAND LINE

def _add_point(parser):
    parser.add_argument("device")
    parser.add_argument("length", type=float, metavar="L")
    parser.add_argument("temp", type=float, metavar="TEMP")
    parser.add_argument("--vsb", type=float, default=0.0)
    parser.add_argument("--drain", choices=DRAINS)
    parser.add_argument("--dir", type=Path, default=DEFAULT_OUT)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m newkel.gmid")
    commands = parser.add_subparsers(dest="command", required=True)

    build_command = commands.add_parser("build", help="run the sweeps and write the tables")
    build_command.add_argument("--out", type=Path, default=DEFAULT_OUT)
    build_command.add_argument("--jobs", type=int, default=2)

    lookup_command = commands.add_parser("lookup", help="gm/ID at a current density per square")
    _add_point(lookup_command)
    lookup_command.add_argument("density", type=float, metavar="ID_PER_SQUARE")

    share_command = commands.add_parser("share", help="current density where gm/ID falls to a share")
    _add_point(share_command)
    share_command.add_argument("share", type=float, metavar="SHARE")

    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            tables = build(args.out, args.jobs)
            for device, sweeps in tables.items():
                print(f"{table_path(args.out, device)}: {len(sweeps)} sweeps")
            return 0

        sweep = find_sweep(load_table(args.dir, args.device), args.device,
                           args.length, args.temp, args.vsb, args.drain)
        if args.command == "lookup":
            gm_id, share, vgs = interpolate(sweep, args.density)
            density = args.density
        else:
            density, gm_id, vgs = density_at_share(sweep, args.share)
            share = gm_id / sweep.plateau
    except (GmidError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"id_per_sq = {density:.4e}")
    print(f"gm_id = {gm_id:.4f}")
    print(f"share = {share:.4f}")
    print(f"vgs = {vgs:.4f}")
    print(f"gm_id_weak = {sweep.plateau:.4f}")
    print(f"n_weak = {slope_factor(sweep.plateau, sweep.temp_c):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
