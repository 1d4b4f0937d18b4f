import argparse
import math
import numbers
import re
import sys

# Typical OUT at code 25 and 35 C (trim search at tt, 1.8 V)
TARGET_V = 0.905
TRIM_TEMP_C = 35.0
WINDOW_V = (0.3, 1.6)
MAX_RESIDUAL_V = 0.020
CODES = range(128)

# A slope outside these limits is taken as a unit or sign error in the table
# (mV/C written as V/C, for example), so it is rejected rather than used.
SLOPE_LIMITS_V_PER_C = (-0.020, -0.0005)

SLOPE_HEADER = ("code", "slope_v_per_c")

_INTEGER = re.compile(r"[+-]?[0-9]+")
_DECIMAL = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")


class TrimError(ValueError):
    pass


class UntrimmableError(TrimError):
    pass


# FIELD PARSING

def _parse_code(field, where):
    if field == "":
        raise TrimError(f"{where}: missing code")
    if not _INTEGER.fullmatch(field):
        raise TrimError(f"{where}: code {field!r} is not an integer")
    return int(field)


def _parse_number(field, where, name):
    if field == "":
        raise TrimError(f"{where}: missing {name}")
    if _DECIMAL.fullmatch(field):
        return float(field)

    # float() also takes nan, inf, infinity and underscores, so only use it
    # to tell a non-finite value from plain text.
    try:
        value = float(field)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise TrimError(f"{where}: {name} {field!r} is not finite")
    raise TrimError(f"{where}: {name} {field!r} is not a number")


def _split_record(line, where, count):
    fields = [field.strip() for field in line.split(",")]
    if len(fields) < count:
        raise TrimError(f"{where}: expected {count} fields, found {len(fields)}")
    if len(fields) > count:
        raise TrimError(f"{where}: extra fields")
    return fields


# READINGS

def _check_record(code, volts, where):
    if code not in CODES:
        raise TrimError(f"{where}: code {code} outside {CODES.start} to {CODES.stop - 1}")
    if not math.isfinite(volts):
        raise TrimError(f"{where}: value {volts!r} is not finite")
    low, high = WINDOW_V
    if not low <= volts <= high:
        raise TrimError(f"{where}: value {volts} V outside {low} to {high} V")


def _check_unique(records):
    if not records:
        raise TrimError("no readings")
    seen = {}
    for code, _, where in records:
        if code in seen:
            raise TrimError(f"{where}: code {code} repeats {seen[code]}")
        seen[code] = where


def parse_readings(text):
    """Parse tester text with one "code,volts" record a line."""
    records = []
    for index, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        where = f"record {index} {stripped!r}"
        code_field, volts_field = _split_record(stripped, where, 2)
        code = _parse_code(code_field, where)
        volts = _parse_number(volts_field, where, "value")
        _check_record(code, volts, where)
        records.append((code, volts, where))
    _check_unique(records)
    return [(code, volts) for code, volts, _ in records]


def check_readings(pairs):
    """Validate (code, volts) pairs given as Python values and return them as (int, float)."""
    records = []
    for index, pair in enumerate(pairs):
        where = f"record {index} {pair!r}"
        try:
            code, volts = pair
        except (TypeError, ValueError):
            raise TrimError(f"{where}: not a (code, volts) pair") from None
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise TrimError(f"{where}: code {code!r} is not an integer")
        if isinstance(volts, bool) or not isinstance(volts, numbers.Real):
            raise TrimError(f"{where}: value {volts!r} is not a number")
        code = int(code)
        volts = float(volts)
        _check_record(code, volts, where)
        records.append((code, volts, where))
    _check_unique(records)
    return [(code, volts) for code, volts, _ in records]


def pick_code(pairs, target=TARGET_V):
    """Return the (code, volts) reading nearest target, the lower code on a tie."""
    readings = check_readings(pairs)
    target = float(target)
    if not math.isfinite(target):
        raise TrimError(f"target {target!r} is not finite")
    code, volts = min(readings, key=lambda reading: (abs(reading[1] - target), reading[0]))
    residual = volts - target
    if abs(residual) > MAX_RESIDUAL_V:
        raise UntrimmableError(
            f"best code {code} reads {volts:.4f} V, {residual * 1e3:+.1f} mV from "
            f"target {target:.4f} V (limit {MAX_RESIDUAL_V * 1e3:.0f} mV)")
    return code, volts


# SLOPE TABLE

def load_slopes(path):
    """Read the code,slope_v_per_c table and return a dict code -> slope (V/C)."""
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()

    slopes = {}
    seen = {}
    header_found = False
    low, high = SLOPE_LIMITS_V_PER_C
    for index, line in enumerate(lines, start=1):
        stripped = line.strip()
        if not stripped:
            continue
        where = f"{path} record {index} {stripped!r}"
        if not header_found:
            if stripped.startswith("#"):
                continue
            fields = tuple(field.strip() for field in stripped.split(","))
            if fields != SLOPE_HEADER:
                raise TrimError(f"{where}: expected header {','.join(SLOPE_HEADER)}")
            header_found = True
            continue

        code_field, slope_field = _split_record(stripped, where, 2)
        code = _parse_code(code_field, where)
        slope = _parse_number(slope_field, where, "slope")
        if code not in CODES:
            raise TrimError(f"{where}: code {code} outside {CODES.start} to {CODES.stop - 1}")
        if code in seen:
            raise TrimError(f"{where}: code {code} repeats {seen[code]}")
        if slope >= 0:
            raise TrimError(f"{where}: slope {slope} is not negative")
        if not low <= slope <= high:
            raise TrimError(f"{where}: slope {slope} V/C outside {low} to {high} V/C")
        seen[code] = f"record {index}"
        slopes[code] = slope

    if not header_found:
        raise TrimError(f"{path}: no header {','.join(SLOPE_HEADER)}")
    missing = [code for code in CODES if code not in slopes]
    if missing:
        shown = ", ".join(str(code) for code in missing[:10])
        more = f" and {len(missing) - 10} more" if len(missing) > 10 else ""
        raise TrimError(f"{path}: missing codes {shown}{more}")
    return slopes


# CONVERSION

def convert(volts, code, v35, slopes):
    """Convert a reading to temperature in C from the trim code and its V35."""
    for name, value in (("reading", volts), ("v35", v35)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise TrimError(f"{name} {value!r} is not a number")
        if not math.isfinite(value):
            raise TrimError(f"{name} {value!r} is not finite")
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"code {code!r} is not an integer")
    if int(code) not in slopes:
        raise TrimError(f"code {code} is not in the slope table")
    slope = slopes[int(code)]
    if not math.isfinite(slope) or slope >= 0:
        raise TrimError(f"slope {slope!r} of code {code} is not a finite negative number")
    return TRIM_TEMP_C + (float(volts) - float(v35)) / slope


# COMMAND LINE

def _pick(args):
    with open(args.file, encoding="utf-8") as handle:
        readings = parse_readings(handle.read())
    code, volts = pick_code(readings, args.target)
    print(f"code = {code}")
    print(f"v35 = {volts:.6f}")
    print(f"residual_mv = {(volts - args.target) * 1e3:.3f}")


def _convert(args):
    slopes = load_slopes(args.slopes)
    v35 = _parse_number(args.v35.strip(), "v35", "value")
    for field in args.volts:
        volts = _parse_number(field.strip(), f"reading {field!r}", "value")
        print(f"temp_c = {convert(volts, args.code, v35, slopes):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m newkel.trim")
    commands = parser.add_subparsers(dest="command", required=True)

    pick = commands.add_parser("pick", help="pick the trim code from tester readings")
    pick.add_argument("file")
    pick.add_argument("--target", type=float, default=TARGET_V)
    pick.set_defaults(run=_pick)

    conversion = commands.add_parser("convert", help="convert readings to temperature")
    conversion.add_argument("--slopes", required=True)
    conversion.add_argument("--code", type=int, required=True)
    conversion.add_argument("--v35", required=True)
    conversion.add_argument("volts", nargs="+")
    conversion.set_defaults(run=_convert)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except UntrimmableError as error:
        print(f"untrimmable: {error}", file=sys.stderr)
        return 3
    except (TrimError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
