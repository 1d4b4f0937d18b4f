import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from newkel import plots
from newkel.plots import PlotsError

CASES = Path(__file__).parent / "cases" / "plots"
RUNS = CASES / "runs"
TRIM_RUN = RUNS / "trim_tt" / "spec" / "trim" / "tt"
STARTUP_RUN = RUNS / "startup_tt" / "spec" / "startup" / "tt_temp_0"

# The trim case holds OUT = V35 + SLOPE (T - 35) + BEND (T - 35)^2 at code 25.
V35, SLOPE, BEND = 0.905123456, -3.0e-3, 2.0e-6
SLOPES = {24: -3.1e-3, 25: SLOPE, 26: -2.9e-3}
TEMPS = np.arange(0.0, 71.0)


def precise_fields(volts):
    millivolts = volts * 1e3
    whole = math.floor(millivolts)
    return f"{whole} {round((millivolts - whole) * 1e6)}"


def sweep_text(temps, volts):
    return "".join(f"sweep {temp:g} {precise_fields(value)} 1.1 0.6 0.39 0.06 0.24 0.9\n"
                   for temp, value in zip(temps, volts))


def copy_run(source, tmp_path):
    target = tmp_path / source.name
    shutil.copytree(source, target)
    return target


# ERROR AFTER TRIM

def test_straight_line_has_no_error():
    volts = V35 + SLOPE * (TEMPS - 35)
    errors = plots.trim_errors(TEMPS, volts, V35, SLOPE)
    assert np.max(np.abs(errors)) < 1e-9
    assert plots.worst_error(TEMPS, volts, V35, SLOPE) < 1e-9


def test_bend_gives_known_error_and_sign():
    volts = V35 + SLOPE * (TEMPS - 35) + BEND * (TEMPS - 35) ** 2
    errors = plots.trim_errors(TEMPS, volts, V35, SLOPE)
    assert errors[20] == pytest.approx(-0.15, abs=1e-9)
    assert errors[50] == pytest.approx(-0.15, abs=1e-9)
    assert errors[0] == pytest.approx(-2.45 / 3, abs=1e-9)
    assert errors[35] == pytest.approx(0.0, abs=1e-12)
    assert plots.worst_error(TEMPS, volts, V35, SLOPE) == pytest.approx(0.15, abs=1e-9)


def test_slope_off_by_a_tenth_reads_high_above_the_trim():
    volts = V35 + 1.1 * SLOPE * (TEMPS - 35)
    errors = plots.trim_errors(TEMPS, volts, V35, SLOPE)
    assert errors[50] == pytest.approx(1.5, abs=1e-9)
    assert errors[20] == pytest.approx(-1.5, abs=1e-9)


@pytest.mark.parametrize("hot", [True, False])
def test_worst_error_only_from_20_to_50_in_either_order(hot):
    volts = V35 + SLOPE * (TEMPS - 35)
    bumps = {20: 0.3e-3, 50: 0.6e-3, 70: 6e-3} if hot else {20: 0.6e-3, 50: 0.3e-3, 0: 6e-3}
    for temp, bump in bumps.items():
        volts[temp] += bump
    assert plots.worst_error(TEMPS, volts, V35, SLOPE) == pytest.approx(0.2, abs=1e-9)


def test_positive_slope_is_refused():
    volts = V35 - SLOPE * (TEMPS - 35)
    with pytest.raises(PlotsError):
        plots.trim_errors(TEMPS, volts, V35, -SLOPE)


def test_short_sweep_has_no_worst_error():
    volts = V35 + SLOPE * (TEMPS - 35)
    with pytest.raises(PlotsError):
        plots.worst_error(TEMPS[25:], volts[25:], V35, SLOPE)


# LOG LINES

def test_code_line():
    assert plots.read_code("corner tt\ncode = 25\nresidual_mv = 0.5\n") == 25
    assert plots.read_code("code = 0\n") == 0


@pytest.mark.parametrize("text", ["residual_mv = 0.5\n", "code = 25\ncode = 26\n", "code = 25.5\n",
                                  "code = twelve\n", "code = 128\n", "code = -1\n", "code =\n"])
def test_missing_or_garbled_code_line(text):
    with pytest.raises(PlotsError):
        plots.read_code(text)


def test_figure_line():
    assert plots.read_figure("error_c = 0.15\nerror_narrow_c = 0.03\n", "error_c") == 0.15
    for text in ("", "error_c = 0.1\nerror_c = 0.2\n", "error_c = nan\n", "error_c = x\n"):
        with pytest.raises(PlotsError):
            plots.read_figure(text, "error_c")


def test_corner_line():
    text = "corner ss_cold_temp_0, process ss, vdd 1.7 V, 0 C, passives high, seed none\n"
    assert plots.read_corner_line(text) == (1.7, 0.0)
    for garbled in ("", text + text, text.replace("1.7", "high")):
        with pytest.raises(PlotsError):
            plots.read_corner_line(garbled)


# SWEEP AND SEARCH

def test_sweep_in_bench_order_is_sorted():
    volts = V35 + SLOPE * (TEMPS - 35)
    order = list(range(35, -1, -1)) + list(range(36, 71))
    temps, read = plots.read_sweep("noise line\n" + sweep_text(TEMPS[order], volts[order]))
    assert list(temps) == list(TEMPS)
    assert np.max(np.abs(read - volts)) < 1e-9


@pytest.mark.parametrize("change", ["missing", "repeated", "outside", "short", "garbled"])
def test_bad_sweep_is_refused(change):
    temps, volts = list(TEMPS), list(V35 + SLOPE * (TEMPS - 35))
    text = sweep_text(temps, volts)
    if change == "missing":
        text = sweep_text(temps[:40] + temps[41:], volts[:40] + volts[41:])
    elif change == "repeated":
        text = sweep_text(temps[:40] + [39.0] + temps[41:], volts)
    elif change == "outside":
        text = sweep_text(temps + [71.0], volts + [volts[-1]])
    elif change == "short":
        text = "".join("sweep 35 905\n" if line.startswith("sweep 35 ") else line
                       for line in text.splitlines(keepends=True))
    else:
        text = text.replace("sweep 35 905", "sweep 35 9o5")
    with pytest.raises(PlotsError):
        plots.read_sweep(text)


def test_empty_sweep_is_refused():
    with pytest.raises(PlotsError):
        plots.read_sweep("no records here\n")


def test_search_value_of_the_code():
    text = "search 24 901 0 -4E-06 1 2\nsearch 25 905 123456 -4E-06 1 2\nsearch 26 908 500000 -4E-06 1 2\n"
    assert plots.read_search_value(text, 25) == pytest.approx(0.905123456, abs=1e-12)
    assert plots.read_search_value(text, 26) == pytest.approx(0.9085, abs=1e-12)
    for bad in (text.replace("search 25", "search 27"), text + "search 25 905 0 -4E-06 1 2\n",
                text.replace("search 25", "search 25.5"), text.replace("123456", "-5")):
        with pytest.raises(PlotsError):
            plots.read_search_value(bad, 25)


# RUN FOLDERS

def test_known_trim_run():
    run = plots.read_trim_run(TRIM_RUN, "tt", SLOPES, "the command")
    assert run.code == 25
    assert run.slope == SLOPE
    assert run.v35 == pytest.approx(V35, abs=1e-12)
    assert run.worst == pytest.approx(0.15, abs=1e-6)
    assert run.errors[20] == pytest.approx(-0.15, abs=1e-6)
    assert run.run.core == "extracted core"
    assert run.run.command == "the command"


def test_known_startup_run():
    run = plots.read_startup_run(STARTUP_RUN, "tt")
    assert (run.code, run.vdd, run.temp) == (25, 1.8, 0.0)
    assert list(run.times * 1e6) == pytest.approx([0, 10, 20, 40, 80])
    assert list(run.volts) == [0, 0.5, 1.2, 1.0, 1.0]


def test_schematic_core_is_named(tmp_path):
    folder = copy_run(TRIM_RUN, tmp_path)
    cells = folder / "cells.spice"
    cells.write_text(cells.read_text().replace("extracted by Magic", "schematic"))
    assert plots.read_trim_run(folder, "tt", SLOPES).run.core == "schematic core"


@pytest.mark.parametrize("name", ["command.log", "command.log.cmd", "cells.spice", "sweep.log", "search.log"])
def test_trim_run_missing_a_file(tmp_path, name):
    folder = copy_run(TRIM_RUN, tmp_path)
    (folder / name).unlink()
    with pytest.raises(PlotsError):
        plots.read_trim_run(folder, "tt", SLOPES)


@pytest.mark.parametrize("old, new", [("code = 25\n", ""), ("code = 25\n", "code = 25\ncode = 25\n"),
                                      ("error_c = 0.15", "error_c = 0.3"), ("error_c = 0.15", "error_c = -0.15"),
                                      ("error_c = 0.15\n", "")])
def test_trim_run_with_a_garbled_log(tmp_path, old, new):
    folder = copy_run(TRIM_RUN, tmp_path)
    log = folder / "command.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(PlotsError):
        plots.read_trim_run(folder, "tt", SLOPES)


def test_trim_run_of_another_bench(tmp_path):
    folder = copy_run(TRIM_RUN, tmp_path)
    command = folder / "command.log.cmd"
    command.write_text(command.read_text().replace("benches trim", "benches startup"))
    with pytest.raises(PlotsError):
        plots.read_trim_run(folder, "tt", SLOPES)


def test_trim_run_with_a_code_outside_the_table():
    with pytest.raises(PlotsError):
        plots.read_trim_run(TRIM_RUN, "tt", {24: -3.1e-3})


@pytest.mark.parametrize("text", ["", " time v(OUT) i(Vsupply)\n",
                                  " time v(OUT)\n 0 0\n 1e-6 0.5\n",
                                  " time v(OUT) i(Vsupply)\n 0 0 0\n 1e-6 x 0\n"])
def test_empty_or_garbled_waveform(tmp_path, text):
    folder = copy_run(STARTUP_RUN, tmp_path)
    (folder / "waveform.txt").write_text(text)
    with pytest.raises(PlotsError):
        plots.read_startup_run(folder, "tt")


def test_missing_waveform(tmp_path):
    folder = copy_run(STARTUP_RUN, tmp_path)
    (folder / "waveform.txt").unlink()
    with pytest.raises(PlotsError):
        plots.read_startup_run(folder, "tt")


def test_run_folder_of_the_corner(tmp_path):
    assert plots.bench_folder(RUNS, "startup", "tt") == STARTUP_RUN
    assert plots.bench_folder(RUNS, "trim", "tt") == TRIM_RUN
    with pytest.raises(PlotsError):
        plots.bench_folder(RUNS, "trim", "ss_cold")
    runs = tmp_path / "trim_tt" / "spec" / "trim"
    (runs / "tt").mkdir(parents=True)
    (runs / "tt_sample_1").mkdir()
    with pytest.raises(PlotsError):
        plots.bench_folder(tmp_path, "trim", "tt")


def test_gather_keeps_going_past_missing_runs():
    problems = {("startup", "tt"): "signoff exited with 1"}
    trims, startups, failures = plots.gather(RUNS, SLOPES, problems)
    assert [run.corner for run in trims] == ["tt"]
    assert startups == []
    assert len(failures) == 2 * len(plots.CORNERS) - 1
    assert sum("signoff exited with 1" in failure for failure in failures) == 1
    trims, startups, failures = plots.gather(RUNS, SLOPES, {})
    assert [run.corner for run in startups] == ["tt"]
    assert len(failures) == 2 * (len(plots.CORNERS) - 1)
    assert trims[0].run.command == ("signoff sim signoff/newkel.toml trim --corner tt --samples 0 "
                                    f"--out {RUNS}/trim_tt")


# RUN LIST

def test_run_list_names_every_plot_and_command():
    trims, startups, _ = plots.gather(RUNS, SLOPES, {})
    text = plots.run_list(trims, startups, "commit abc1234, 2026-12-24 10:00 UTC", {"commit abc1234"})
    lines = text.splitlines()
    assert lines[0].startswith("Generated by `make plots` (newkel/plots.py)")
    for name in ("out_vs_temperature.png", "trim_error.png", "slope_vs_code.png", "startup.png"):
        assert sum(line.startswith(name + ":") for line in lines) == 1
    assert "--corner tt --samples 0" in next(line for line in lines if line.startswith("startup.png"))
    assert " UTC)" in next(line for line in lines if line.startswith("trim_error.png"))


# WHOLE PROGRAM

def test_missing_layout_fails_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "GDS", str(tmp_path / "none.gds"))
    monkeypatch.setattr(plots, "run_all", lambda *args: pytest.fail("ran without a layout"))
    assert plots.main(["--plots", str(tmp_path / "plots")]) == 1
    assert "make layout" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_reuse_draws_what_it_read_and_fails_for_the_rest(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots.benches, "SLOPE_TABLE", CASES / "slopes.csv")
    assert plots.main(["--reuse", "--out", str(RUNS), "--plots", str(tmp_path)]) == 1
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == ["out_vs_temperature.png", "runs.txt", "slope_vs_code.png", "startup.png", "trim_error.png"]
    for name in names:
        if name.endswith(".png"):
            assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
            assert (tmp_path / name).stat().st_size < 100_000
    output = capsys.readouterr()
    assert "tt: code 25, worst error 0.1500 C" in output.out
    assert "--corner ss_cold" in output.err
