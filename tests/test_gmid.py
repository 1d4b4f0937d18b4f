import math
import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from newkel import gmid
from newkel.gmid import GmidError

CASES = Path(__file__).parent / "cases" / "gmid"
ROOT = Path(__file__).resolve().parent.parent
LVT = "sky130_fd_pr__nfet_01v8_lvt"


def grid(start, stop, step=0.002):
    return np.arange(start, stop + step / 2, step)


def ekv_share(inversion):
    root = math.sqrt(inversion)
    return (1 - math.exp(-root)) / root


def inversion_at_share(share):
    low, high = 1e-9, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if ekv_share(middle) > share:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# NUMERICAL DIFFERENTIATION

@pytest.mark.parametrize("temp_c", [0.0, 27.0, 70.0])
def test_exponential_gives_one_over_n_ut(temp_c):
    slope = 1.3
    exact = 1 / (slope * gmid.thermal_voltage(temp_c))
    vgs = grid(-0.3, 0.5)
    _, _, gm_id = gmid.gm_over_id(vgs, 1e-12 * np.exp(vgs * exact))
    assert gm_id == pytest.approx(exact, rel=1e-9)
    assert gmid.weak_inversion_plateau(vgs, gm_id) == pytest.approx(exact, rel=1e-9)
    assert gmid.slope_factor(exact, temp_c) == pytest.approx(slope, rel=1e-12)


def test_square_law_gives_two_over_overdrive():
    threshold = 0.45
    vgs = grid(threshold + 0.1, 1.8)
    _, _, gm_id = gmid.gm_over_id(vgs, 2e-4 * (vgs - threshold) ** 2)
    exact = 2 / (vgs - threshold)
    assert gm_id[1:-1] == pytest.approx(exact[1:-1], rel=2e-4)
    assert gm_id[[0, -1]] == pytest.approx(exact[[0, -1]], rel=1e-3)


def test_square_law_share_of_a_given_plateau():
    threshold = 0.45
    vgs, current, gm_id = gmid.gm_over_id(grid(0.5, 1.2), 1e-4 * (grid(0.5, 1.2) - threshold) ** 2)
    sweep = gmid.Sweep(LVT, "vds_0.9", 1.0, 27.0, 0.0, vgs, current, gm_id, plateau=20.0)
    # 2 / (VGS - VT) = 10 at 0.65 V, half of the plateau given.
    gm, share, at = gmid.interpolate(sweep, 1e-4 * 0.2 ** 2)
    assert gm == pytest.approx(10.0, rel=1e-3)
    assert share == pytest.approx(0.5, rel=1e-3)
    assert at == pytest.approx(0.65, abs=1e-6)


def test_ekv_share_of_weak_inversion():
    slope, temp_c, specific = 1.3, 27.0, 1e-7
    thermal = gmid.thermal_voltage(temp_c)
    vgs = grid(-0.2, 1.4)
    threshold = 0.4
    current = specific * np.log1p(np.exp((vgs - threshold) / (2 * slope * thermal))) ** 2
    sweep = gmid.make_sweep(LVT, "vds_0.9", 1.0, temp_c, 0.0, vgs, current, width_um=1.0)
    assert sweep.plateau == pytest.approx(1 / (slope * thermal), rel=2e-4)

    for inversion in (0.01, 0.3, 1.0, 10.0):
        _, share, _ = gmid.interpolate(sweep, specific * inversion)
        assert share == pytest.approx(ekv_share(inversion), rel=2e-4)

    for share in (0.93, 0.91, 0.5):
        density, gm, _ = gmid.density_at_share(sweep, share)
        assert density == pytest.approx(specific * inversion_at_share(share), rel=5e-3)
        assert gm == pytest.approx(share * sweep.plateau)


def test_diode_drain_term_is_removed_from_plateau():
    slope, temp_c = 1.25, 70.0
    thermal = gmid.thermal_voltage(temp_c)
    exact = 1 / (slope * thermal)
    vgs = grid(-0.3, 0.6)
    current = 1e-12 * np.exp(vgs * exact) * -np.expm1(-vgs / thermal)
    sweep = gmid.make_sweep(LVT, "diode", 1.0, temp_c, 0.0, vgs, current)
    assert sweep.plateau == pytest.approx(exact, rel=1e-4)
    assert sweep.vgs[0] == pytest.approx(gmid.PLATEAU_MIN_VDS_V, abs=0.0021)
    assert np.max(gmid.gm_over_id(vgs, current)[2]) > 1.5 * exact


def test_per_square_scaling():
    vgs = grid(0.0, 0.4)
    sweep = gmid.make_sweep(LVT, "vds_0.9", 2.0, 27.0, 0.0, vgs, 1e-9 * np.exp(vgs / 0.04))
    assert sweep.id_per_sq[0] == pytest.approx(1e-9 * 2.0 / gmid.WIDTH_UM)


def test_current_below_zero_is_cut_off():
    vgs = grid(-0.1, 0.3)
    current = 1e-12 * np.exp(vgs / 0.035) - 2e-12
    kept, positive, gm_id = gmid.gm_over_id(vgs, current)
    assert np.all(positive > 0)
    assert kept[0] > math.log(2) * 0.035 - 0.002
    assert np.all(np.isfinite(gm_id))


@pytest.mark.parametrize("vgs, current", [
    ([0.0, 0.1, 0.2], [1e-9, 2e-9]),
    ([0.0, 0.2, 0.1], [1e-9, 2e-9, 3e-9]),
    ([0.0, 0.1, 0.2], [1e-9, float("nan"), 3e-9]),
    ([0.0, 0.1, 0.2, 0.3], [-1e-9, 0.0, 1e-9, 2e-9]),
    ([], []),
])
def test_bad_sweep_is_rejected(vgs, current):
    with pytest.raises(GmidError):
        gmid.gm_over_id(vgs, current)


def test_plateau_needs_a_usable_point():
    vgs = grid(0.0, 0.08)
    with pytest.raises(GmidError):
        gmid.weak_inversion_plateau(vgs, np.full(vgs.shape, 30.0), vgs)


# NGSPICE OUTPUT

PROBES = ["i(vd1)", "i(vd2)"]
GOOD_WRDATA = (" v-sweep i(vd1) i(vd2)\n"
               " 0.0e+00 -1.0e-12 2.0e-12\n"
               " 2.0e-03 -1.1e-12 2.2e-12\n")


def test_wrdata_is_parsed():
    sweep, currents = gmid.parse_wrdata(GOOD_WRDATA, PROBES)
    assert sweep.tolist() == [0.0, 0.002]
    assert currents["i(vd2)"].tolist() == [2.0e-12, 2.2e-12]


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " v-sweep i(vd1) i(vd2)\n",
    " v-sweep i(vd1)\n 0.0 1e-12\n",
    " v-sweep i(vd2) i(vd1)\n 0.0 1e-12 1e-12\n",
    " v-sweep i(vd1) i(vd2)\n 0.0 1e-12\n",
    " v-sweep i(vd1) i(vd2)\n 0.0 1e-12 abc\n",
    " v-sweep i(vd1) i(vd2)\n 0.0 1e-12 nan\n",
    " 0.0 1e-12 1e-12\n",
])
def test_garbled_wrdata_is_rejected(text):
    with pytest.raises(GmidError):
        gmid.parse_wrdata(text, PROBES)


@pytest.mark.parametrize("log", [
    "Error: unknown subckt: xm1 d1 g1 s1 0 nfet",
    "could not find a valid modelname",
    "doAnalyses: TRAN:  Timestep too small\nError: simulation(s) aborted",
])
def test_log_errors_are_caught(log):
    with pytest.raises(GmidError):
        gmid.check_log("Circuit: test\n" + log + "\n")


def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


@pytest.mark.parametrize("script", [
    "exit 0\n",
    ": > sweep.txt\n",
    "echo 'Error: no such device' \nexit 1\n",
    "echo 'Error: unknown model'\necho ' v-sweep i(vd1)' > sweep.txt\n",
])
def test_failed_ngspice_run_is_loud(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    text, probes = gmid.deck(LVT, 27.0, "* no models\n")
    with pytest.raises(GmidError):
        _, data = gmid.run_ngspice(text)
        gmid.parse_wrdata(data, probes)


def test_ngspice_runs_in_its_own_folder(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "cat .spiceinit > sweep.txt\n")
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    _, data = gmid.run_ngspice("title\n.end\n")
    assert data == gmid.SPICEINIT


# DECK

def test_deck_covers_every_combination():
    text, probes = gmid.deck(LVT, 70.0, "* models\n")
    lines = text.splitlines()
    devices = [line for line in lines if line.startswith("xm")]
    assert len(devices) == len(probes) == 2 * len(gmid.LENGTHS_UM) * 3
    assert all(" ad=2.9 as=2.9 pd=20.58 ps=20.58" in line for line in devices)
    assert any(line.startswith("vs") and line.endswith(" 0.6") for line in lines)
    assert ".temp 70" in lines
    assert not any(line.lower().startswith(".lib") for line in lines)


def test_pfet_deck_ties_bulk_to_source():
    text, _ = gmid.deck("sky130_fd_pr__pfet_01v8", 27.0, "* models\n")
    devices = [line.split() for line in text.splitlines() if line.startswith("xm")]
    assert len(devices) == 2 * len(gmid.LENGTHS_UM)
    assert all(fields[3] == fields[4] for fields in devices)
    assert "eg1 g1 s1 sweep 0 -1" in text


@pytest.mark.skipif(not Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A").is_dir(),
                    reason="PDK not installed")
def test_model_header_from_pdk():
    header = gmid.model_header()
    includes = [line for line in header.splitlines() if line.startswith(".include")]
    assert len(includes) == len(gmid.MODEL_INCLUDES)
    assert includes[0].endswith("continuous/parameters_fet_tt.spice")


def test_model_header_without_pdk(tmp_path):
    with pytest.raises(GmidError):
        gmid.model_header(tmp_path)


# TABLE LOOKUP

def test_lookup_between_rows():
    gm_id, share, vgs = gmid.lookup(LVT, 1.0, 27.0, math.sqrt(1e-9 * 1e-8), directory=CASES)
    assert gm_id == pytest.approx(24.5)
    assert share == pytest.approx(0.98)
    assert vgs == pytest.approx(0.25)

    gm_id, share, vgs = gmid.lookup("nfet_01v8_lvt", 2, 70, 2e-8, vsb=0.6, directory=CASES)
    assert (gm_id, share, vgs) == pytest.approx((27.0, 0.9, 0.4))


def test_lookup_share_between_rows():
    density, gm_id, vgs = gmid.lookup_share(LVT, 1.0, 27.0, 0.88, directory=CASES)
    assert density == pytest.approx(math.sqrt(1e-8 * 1e-7))
    assert gm_id == pytest.approx(22.0)
    assert vgs == pytest.approx(0.35)

    density, gm_id, vgs = gmid.lookup_share(LVT, 2.0, 70.0, 0.8, vsb=0.6, directory=CASES)
    assert density == pytest.approx(math.sqrt(2e-8 * 2e-7))
    assert vgs == pytest.approx(0.45)


def test_lookup_round_trip():
    for density in (1.3e-9, 4e-8, 7.7e-7):
        gm_id, share, _ = gmid.lookup(LVT, 1.0, 27.0, density, directory=CASES)
        back, _, _ = gmid.lookup_share(LVT, 1.0, 27.0, share, directory=CASES)
        assert back == pytest.approx(density, rel=1e-9)


@pytest.mark.parametrize("args, keywords", [
    ((LVT, 1.0, 27.0, 1e-10), {}),
    ((LVT, 1.0, 27.0, 2e-6), {}),
    ((LVT, 1.0, 27.0, 0.0), {}),
    ((LVT, 1.0, 27.0, float("nan")), {}),
    ((LVT, 4.0, 27.0, 1e-8), {}),
    ((LVT, 1.0, 70.0, 1e-8), {}),
    ((LVT, 1.0, 27.0, 1e-8), {"vsb": 0.3}),
    ((LVT, 1.0, 27.0, 1e-8), {"drain": "vds_0.9"}),
    (("sky130_fd_pr__pfet_01v8", 1.0, 27.0, 1e-8), {}),
    (("nfet_03v3_nvt", 1.0, 27.0, 1e-8), {}),
])
def test_lookup_outside_the_table_fails(args, keywords):
    with pytest.raises(GmidError):
        gmid.lookup(*args, directory=CASES, **keywords)


def test_share_never_reached_fails():
    with pytest.raises(GmidError):
        gmid.lookup_share(LVT, 1.0, 27.0, 0.3, directory=CASES)
    with pytest.raises(GmidError):
        gmid.lookup_share(LVT, 1.0, 27.0, 1.2, directory=CASES)


def test_table_round_trip(tmp_path):
    vgs = grid(0.0, 1.0)
    current = 1e-7 * np.log1p(np.exp((vgs - 0.4) / 0.07)) ** 2
    sweeps = [gmid.make_sweep(LVT, drain, 1.0, 27.0, vsb, vgs, current)
              for drain in gmid.DRAINS for vsb in (0.0, 0.6)]
    path = gmid.table_path(tmp_path, LVT)
    gmid.write_table(path, sweeps)
    back = gmid.read_table(path)
    assert [sweep.key() for sweep in back] == [sweep.key() for sweep in sweeps]
    for original, read in zip(sweeps, back):
        assert read.id_per_sq == pytest.approx(original.id_per_sq, rel=1e-6)
        assert read.gm_id == pytest.approx(original.gm_id, abs=1e-6)
        assert read.plateau == pytest.approx(original.plateau, abs=1e-6)


GOOD_TABLE = (CASES / "nfet_01v8_lvt.csv").read_text()
GOOD_ROW = "sky130_fd_pr__nfet_01v8_lvt,diode,1,27,0,0.3000,1.0000000e-08,24.000000,25.000000"


@pytest.mark.parametrize("text", [
    "",
    "# comment only\n",
    GOOD_TABLE.replace("gm_id_per_v,", "gm_id,"),
    GOOD_TABLE.split("\n", 2)[2],
    GOOD_TABLE.replace(GOOD_ROW, GOOD_ROW.rsplit(",", 1)[0]),
    GOOD_TABLE.replace(GOOD_ROW, GOOD_ROW + ",1"),
    GOOD_TABLE.replace(GOOD_ROW, GOOD_ROW.replace("24.000000", "abc")),
    GOOD_TABLE.replace(GOOD_ROW, GOOD_ROW.replace("24.000000", "nan")),
    GOOD_TABLE.replace(GOOD_ROW, GOOD_ROW.replace("1.0000000e-08", "-1.0000000e-08")),
    GOOD_TABLE.replace(GOOD_ROW, GOOD_ROW.replace("diode", "mirror")),
    GOOD_TABLE.replace(GOOD_ROW, GOOD_ROW.replace("nfet_01v8_lvt", "nfet_g5v0d10v5")),
    GOOD_TABLE.replace(GOOD_ROW, GOOD_ROW.replace("0.3000", "0.1000")),
    GOOD_TABLE.replace(GOOD_ROW, GOOD_ROW.replace(",25.000000", ",26.000000")),
    GOOD_TABLE.rsplit("\n", 3)[0] + "\n",
])
def test_garbled_table_is_rejected(tmp_path, text):
    path = tmp_path / "nfet_01v8_lvt.csv"
    path.write_text(text)
    with pytest.raises(GmidError):
        gmid.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(GmidError, match="build"):
        gmid.lookup(LVT, 1.0, 27.0, 1e-8, directory=tmp_path)


# COMMAND LINE

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "newkel.gmid", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_lookup():
    result = run_cli("lookup", "nfet_01v8_lvt", 1, 27, 1e-8, "--dir", CASES)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "gm_id = 24.0000" in lines
    assert "share = 0.9600" in lines
    assert "vgs = 0.3000" in lines


def test_cli_share():
    result = run_cli("share", "nfet_01v8_lvt", 2, 70, 0.8, "--vsb", 0.6, "--dir", CASES)
    assert result.returncode == 0, result.stderr
    assert "id_per_sq = 6.3246e-08" in result.stdout.splitlines()


@pytest.mark.parametrize("args", [
    ["lookup", "nfet_01v8_lvt", 1, 27, 1e-12],
    ["lookup", "nfet_01v8_lvt", 3, 27, 1e-8],
    ["lookup", "pfet_01v8", 1, 27, 1e-8],
])
def test_cli_lookup_fails_loudly(args):
    result = run_cli(*args, "--dir", CASES)
    assert result.returncode == 1
    assert result.stderr.startswith("error:")
