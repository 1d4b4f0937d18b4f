from pathlib import Path

import numpy as np
import pytest

from newkel import longrecords, model

CASES = Path(__file__).parent / "cases" / "longrecords"
TEMPS = np.array(model.RECORD_TEMPS)
SLOPE = -3e-3


def line(code, vdd, bend=0.0, shift=0.0):
    # OUT falls 3 mV/C; bend is a parabola's height at the ends of 0 to 70 C over its middle
    return 0.9 + 0.001 * code + SLOPE * (TEMPS - 35) + bend * ((TEMPS - 35) / 35) ** 2 + shift


def sweeps(bend=0.0, shifts=None):
    shifts = shifts or {1.7: 0.0, 1.8: 0.0, 1.9: 0.0}
    return {(code, vdd): line(code, vdd, bend, shifts[vdd]) for code in (0, 1) for vdd in (1.7, 1.8, 1.9)}


# PER-CODE FIGURES

def test_a_straight_line_has_no_error_bow_or_supply_share():
    rows = model.record_rows(sweeps(), {0: SLOPE, 1: SLOPE}, 1.8, [1.7, 1.8, 1.9])
    for code, error, _, bow, share, total in rows:
        assert error < 1e-9 and bow < 1e-9 and share < 1e-9 and total < 1e-9


def test_a_known_bend_gives_its_error():
    # 3 mV of bend at the ends: at 20 and 50 C the parabola stands (15/35)^2 * 3 mV above 35 C
    rows = model.record_rows(sweeps(bend=3e-3), {0: SLOPE, 1: SLOPE}, 1.8, [1.7, 1.8, 1.9])
    expected = (15 / 35) ** 2 * 3e-3 / 3e-3
    assert rows[0][1] == pytest.approx(expected, rel=1e-6)
    assert rows[0][2] in (20.0, 50.0)
    # a parabola's least-squares line leaves 2/3 of its height at the ends, over 0 to 70 C
    assert rows[0][3] == pytest.approx(2 / 3 * 3e-3 / 3e-3, rel=0.02)


def test_the_supply_share_takes_the_larger_step_either_way():
    for low, high in ((0.3e-3, -0.6e-3), (0.6e-3, -0.3e-3)):
        rows = model.record_rows(sweeps(shifts={1.7: low, 1.8: 0.0, 1.9: high}), {0: SLOPE, 1: SLOPE}, 1.8,
                                 [1.7, 1.8, 1.9])
        assert rows[1][4] == pytest.approx(0.6e-3 / 3e-3, rel=1e-6)
        assert rows[1][5] == pytest.approx(0.2, rel=1e-6)


def test_a_sweep_without_35_c_is_refused():
    short = {key: value[:60] for key, value in sweeps().items()}
    with pytest.raises(model.SimulationError):
        model.record_rows(short, {0: SLOPE, 1: SLOPE}, 1.8, [1.7, 1.9], temps=TEMPS[:60])


def test_a_rising_slope_is_refused():
    with pytest.raises(model.measure.MeasureError):
        model.record_rows(sweeps(), {0: -SLOPE, 1: SLOPE}, 1.8, [1.7, 1.9])


# TABLES

def table(tmp_path, rows, header=",".join(longrecords.COLUMNS)):
    path = tmp_path / "records.csv"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def good_rows(worst_code=None, value=0.2):
    return [f"{code},{value if code == worst_code else 0.1},35,0.3,0.01,0.11" for code in range(128)]


def test_read_table_reads_every_code(tmp_path):
    rows = longrecords.read_table(table(tmp_path, good_rows()))
    assert len(rows) == 128 and rows[5]["nonlinearity_c"] == 0.3


@pytest.mark.parametrize("case", ["missing_code", "garbled", "not_finite", "wrong_header"])
def test_read_table_refuses_a_bad_table(case):
    with pytest.raises(longrecords.RecordsError):
        longrecords.read_table(CASES / f"{case}.csv")


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(longrecords.RecordsError):
        longrecords.read_table(tmp_path / "absent.csv")


def test_worst_finds_the_corner_and_code_either_way(tmp_path):
    first = longrecords.read_table(table(tmp_path, good_rows(7, 0.9)))
    second = longrecords.read_table(table(tmp_path, good_rows(90, 0.5)))
    assert longrecords.worst({"tt": first, "sf_hot": second}, "trim_error_c") == (0.9, "tt", 7)
    assert longrecords.worst({"tt": second, "sf_hot": first}, "trim_error_c") == (0.9, "sf_hot", 7)


def test_misses_lists_what_is_over_the_limit(tmp_path):
    rows = longrecords.read_table(table(tmp_path, good_rows(12, 1.6)))
    assert longrecords.misses({"fs_cold": rows}, "trim_error_c", 1.5) == [("fs_cold", 12, 1.6)]
    assert longrecords.misses({"fs_cold": rows}, "supply_share_c", None) == []


def test_render_marks_a_miss(tmp_path):
    rows = longrecords.read_table(table(tmp_path, good_rows(12, 1.6)))
    runs = {"tt": {"command": "signoff sim x", "seconds": 10.0}}
    text = longrecords.render({"tt": rows}, runs, {"date": "today", "commit": "abc"})
    assert "| 12 | 1.6000 (over) |" in text
    assert "1 of 128 code and corner pairs" in text
