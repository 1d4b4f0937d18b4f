import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from newkel import trim
from newkel.trim import TrimError, UntrimmableError

CASES = Path(__file__).parent / "cases" / "trim"
ROOT = Path(__file__).resolve().parent.parent


# SYNTHETIC TESTER DATA

def log_law(known, offset=0.0002):
    """Stack-like readings, about 3.3 mV a code near `known`, nearest TARGET_V at `known`."""
    return [
        (code, trim.TARGET_V + offset + 0.11 * math.log((8 + code) / (8 + known)))
        for code in trim.CODES
    ]


def as_text(pairs):
    return "".join(f"{code},{volts:.6f}\n" for code, volts in pairs)


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "newkel.trim", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True)


# PICKING

@pytest.mark.parametrize("known", [0, 25, 64, 127])
def test_log_law_picks_known_code(known):
    pairs = log_law(known)
    assert trim.pick_code(pairs) == (known, pairs[known][1])


def test_linear_line_picks_known_code():
    known = 25
    pairs = [(code, trim.TARGET_V + 0.0015 - 0.003 * (code - known)) for code in range(0, 100)]
    assert trim.pick_code(pairs) == (known, pairs[known][1])


def test_parsed_text_picks_known_code():
    readings = trim.parse_readings("# die 112\n\n" + as_text(log_law(25)))
    code, volts = trim.pick_code(readings)
    assert code == 25
    assert volts == pytest.approx(trim.TARGET_V + 0.0002, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_nearer_candidate_wins_in_either_order(order):
    near = (40, trim.TARGET_V + 0.004)
    far = (41, trim.TARGET_V - 0.009)
    assert trim.pick_code([near, far][::order]) == near

    near = (41, trim.TARGET_V - 0.003)
    far = (40, trim.TARGET_V + 0.008)
    assert trim.pick_code([near, far][::order]) == near


@pytest.mark.parametrize("order", [1, -1])
def test_equal_readings_tie_goes_to_lower_code(order):
    pairs = [(41, trim.TARGET_V + 0.005), (40, trim.TARGET_V + 0.005)]
    assert trim.pick_code(pairs[::order]) == (40, trim.TARGET_V + 0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_symmetric_tie_goes_to_lower_code(order):
    # Binary fractions keep both distances exactly equal in floating point.
    pairs = [(52, 0.859375), (51, 0.890625)]
    assert trim.pick_code(pairs[::order], target=0.875) == (51, 0.890625)


def test_non_monotonic_set_is_accepted():
    # The DAC steps back by 6 mV at the 63 to 64 carry.
    pairs = [
        (code, volts - (0.006 if code >= 64 else 0.0))
        for code, volts in log_law(64, offset=0.0055)
    ]
    assert pairs[64][1] < pairs[63][1]
    assert trim.pick_code(pairs) == (64, pairs[64][1])


def test_subset_of_codes_is_accepted():
    pairs = log_law(25)[10:40:3]
    assert trim.pick_code(pairs) == (25, pairs[5][1])


def test_numpy_values_are_accepted():
    pairs = [(np.int64(code), np.float64(volts)) for code, volts in log_law(25)]
    code, volts = trim.pick_code(pairs)
    assert (code, volts) == (25, log_law(25)[25][1])
    assert type(code) is int and type(volts) is float


@pytest.mark.parametrize("offset", [0.0205, -0.0205, 0.1])
def test_untrimmable_part(offset):
    pairs = [(code, trim.TARGET_V + offset + 0.0001 * code * math.copysign(1, offset))
             for code in trim.CODES]
    with pytest.raises(UntrimmableError):
        trim.pick_code(pairs)


def test_residual_inside_limit_is_trimmable():
    assert trim.pick_code([(30, trim.TARGET_V - 0.0195)]) == (30, trim.TARGET_V - 0.0195)


# TESTER DATA VALIDATION

GARBLED_FILES = [
    "empty.txt",
    "comments_only.txt",
    "missing_code.txt",
    "missing_value.txt",
    "extra_field.txt",
    "repeated_code.txt",
    "code_negative.txt",
    "code_128.txt",
    "code_text.txt",
    "code_fraction.txt",
    "value_text.txt",
    "value_nan.txt",
    "value_inf.txt",
    "value_minus_inf.txt",
    "value_low.txt",
    "value_high.txt",
]


@pytest.mark.parametrize("name", GARBLED_FILES)
def test_garbled_file_is_rejected(name):
    text = (CASES / "garbled" / name).read_text()
    with pytest.raises(TrimError) as caught:
        trim.parse_readings(text)
    assert not isinstance(caught.value, UntrimmableError)


def test_every_garbled_file_is_listed():
    assert sorted(path.name for path in (CASES / "garbled").iterdir()) == sorted(GARBLED_FILES)


@pytest.mark.parametrize("record", [
    "12,", ",0.9", "12", "12,0.9,0.9", "12;0.9", "1 2,0.9", "0x1f,0.9", "1e1,0.9",
    "12,NaN", "12,INF", "12,-inf", "12,+Infinity", "12,0.9_0", "12,0.9V", "12,",
    "-1,0.9", "128,0.9", "12,0.2999", "12,1.6001",
])
def test_garbled_record_is_rejected(record):
    with pytest.raises(TrimError):
        trim.parse_readings(f"10,0.9\n{record}\n")


def test_error_names_the_record():
    with pytest.raises(TrimError, match=r"record 3 '25,nan'.*not finite"):
        trim.parse_readings("24,0.8968\n\n25,nan\n")
    with pytest.raises(TrimError, match=r"record 3 '24,0.8971'.*repeats record 1"):
        trim.parse_readings("24,0.8968\n25,0.9004\n24,0.8971\n")


def test_window_edges_are_accepted():
    assert trim.parse_readings("0,0.3\n127,1.6\n") == [(0, 0.3), (127, 1.6)]


@pytest.mark.parametrize("pairs", [
    [],
    [(True, 0.9)],
    [(12.0, 0.9)],
    [("12", 0.9)],
    [(12, "0.9")],
    [(12, None)],
    [(12, False)],
    [(12, float("nan"))],
    [(12, float("inf"))],
    [(12, -math.inf)],
    [(12, 0.29)],
    [(12, 1.61)],
    [(-1, 0.9)],
    [(128, 0.9)],
    [(12, 0.9), (np.int32(12), 0.91)],
    [(12,)],
    [(12, 0.9, 0.9)],
    [12],
])
def test_bad_pairs_are_rejected(pairs):
    with pytest.raises(TrimError):
        trim.check_readings(pairs)
    with pytest.raises(TrimError):
        trim.pick_code(pairs)


# SLOPE TABLE

def test_good_slope_table():
    slopes = trim.load_slopes(CASES / "slopes_good.csv")
    assert sorted(slopes) == list(trim.CODES)
    assert slopes[0] == pytest.approx(-3.2e-3)
    assert slopes[127] == pytest.approx(-2.85e-3)
    assert all(slope < 0 for slope in slopes.values())


@pytest.mark.parametrize("name", [
    "slopes_missing_code.csv",
    "slopes_positive.csv",
    "slopes_zero.csv",
    "slopes_nan.csv",
    "slopes_garbled.csv",
    "slopes_extra_field.csv",
    "slopes_repeated_code.csv",
    "slopes_millivolt_units.csv",
    "slopes_no_header.csv",
])
def test_bad_slope_table_is_rejected(name):
    with pytest.raises(TrimError):
        trim.load_slopes(CASES / name)


def test_missing_code_is_named():
    with pytest.raises(TrimError, match=r"missing codes 77$"):
        trim.load_slopes(CASES / "slopes_missing_code.csv")


def test_empty_slope_table_is_rejected(tmp_path):
    path = tmp_path / "slopes.csv"
    path.write_text("# nothing\ncode,slope_v_per_c\n")
    with pytest.raises(TrimError):
        trim.load_slopes(path)


# CONVERSION

def test_conversion_known_answer():
    slopes = {25: -3.0e-3}
    v35 = 0.9
    assert trim.convert(v35 - 0.045, 25, v35, slopes) == pytest.approx(50.0, abs=0.01)
    assert trim.convert(v35 + 0.045, 25, v35, slopes) == pytest.approx(20.0, abs=0.01)
    assert trim.convert(v35, 25, v35, slopes) == trim.TRIM_TEMP_C


def test_conversion_uses_the_code_slope():
    slopes = trim.load_slopes(CASES / "slopes_good.csv")
    v35 = 0.88
    volts = v35 + slopes[100] * 25.0
    assert trim.convert(volts, 100, v35, slopes) == pytest.approx(60.0, abs=1e-9)
    assert trim.convert(volts, 0, v35, slopes) != pytest.approx(60.0, abs=0.5)


@pytest.mark.parametrize("volts, code, v35", [
    (0.9, 26, 0.9),
    (0.9, True, 0.9),
    (0.9, 25.0, 0.9),
    (float("nan"), 25, 0.9),
    (0.9, 25, float("inf")),
    ("0.9", 25, 0.9),
])
def test_bad_conversion_inputs(volts, code, v35):
    with pytest.raises(TrimError):
        trim.convert(volts, code, v35, {25: -3.0e-3})


@pytest.mark.parametrize("slope", [3.0e-3, 0.0, float("nan")])
def test_conversion_rejects_bad_slope(slope):
    with pytest.raises(TrimError):
        trim.convert(0.9, 25, 0.9, {25: slope})


# COMMAND LINE

def test_cli_pick(tmp_path):
    path = tmp_path / "die.txt"
    path.write_text(as_text(log_law(25)))
    result = run_cli("pick", path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "code = 25" in lines
    assert "residual_mv = 0.200" in lines


def test_cli_pick_rejects_garbled_file():
    result = run_cli("pick", CASES / "garbled" / "value_nan.txt")
    assert result.returncode == 1
    assert "not finite" in result.stderr
    assert result.stdout == ""


def test_cli_pick_untrimmable(tmp_path):
    path = tmp_path / "die.txt"
    path.write_text(as_text([(code, trim.TARGET_V + 0.05) for code in range(10)]))
    result = run_cli("pick", path)
    assert result.returncode == 3
    assert "untrimmable" in result.stderr


def test_cli_convert():
    result = run_cli("convert", "--slopes", CASES / "slopes_good.csv", "--code", 0,
                     "--v35", "0.9", "0.8520", "0.9", "0.964")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["temp_c = 50.000", "temp_c = 35.000", "temp_c = 15.000"]


@pytest.mark.parametrize("args", [
    ["--slopes", CASES / "slopes_positive.csv", "--code", 0, "--v35", "0.9", "0.85"],
    ["--slopes", CASES / "slopes_good.csv", "--code", 0, "--v35", "nan", "0.85"],
    ["--slopes", CASES / "slopes_good.csv", "--code", 0, "--v35", "0.9", "abc"],
    ["--slopes", CASES / "slopes_good.csv", "--code", 200, "--v35", "0.9", "0.85"],
    ["--slopes", CASES / "absent.csv", "--code", 0, "--v35", "0.9", "0.85"],
])
def test_cli_convert_rejects_bad_input(args):
    result = run_cli("convert", *args)
    assert result.returncode == 1
    assert result.stderr.startswith("error:")
