from pathlib import Path

import pytest

from newkel import share
from newkel.share import ShareError

CASES = Path(__file__).parent / "cases" / "share"
CORNERS = ("tt", "fs_cold")


def cells():
    return (CASES / "cells.spice").read_text()


def card(text, cell, name):
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == cell
        elif inside and words[:1] == [name]:
            return line
    raise AssertionError(f"no {name} in {cell}")


# LENGTHS

def test_lengths_at_the_chosen_share():
    assert share.lengths(0.75) == (pytest.approx(13.622), pytest.approx(1249.9))


def test_lengths_at_other_shares_follow_the_record():
    assert share.lengths(0.60) == (pytest.approx(21.778, abs=2e-3), pytest.approx(999.9, abs=0.1))
    assert share.lengths(0.85) == (pytest.approx(8.185, abs=2e-3), pytest.approx(1416.6, abs=0.1))


@pytest.mark.parametrize("value", [0.0, 1.0, -0.25, 1.5, float("nan")])
def test_a_share_outside_zero_to_one_is_refused(value):
    with pytest.raises(ValueError):
        share.lengths(value)


# NETLIST

def test_both_resistors_of_the_bias_are_replaced():
    text = share.replace_resistors(cells(), 21.778, 999.9)
    assert card(text, "newkel_bias", "XR1") == "XR1 rtop rmid vss sky130_fd_pr__res_xhigh_po w=0.35 l={21.778*xhigh_tc}"
    assert card(text, "newkel_bias", "XR2") == "XR2 rmid vss vss sky130_fd_pr__res_generic_nd w=0.5 l=999.9"
    assert card(text, "newkel_buffer", "XR1") == card(cells(), "newkel_buffer", "XR1")
    assert text.count("\n") == cells().count("\n")


def test_a_renamed_model_without_a_width_is_kept():
    text = cells().replace("sky130_fd_pr__res_xhigh_po w=0.35 l={13.62*xhigh_tc}",
                           "sky130_fd_pr__res_xhigh_po_0p35 l={13.62*xhigh_tc}")
    replaced = share.replace_resistors(text, 8.185, 1416.6)
    assert card(replaced, "newkel_bias", "XR1") == \
        "XR1 rtop rmid vss sky130_fd_pr__res_xhigh_po_0p35 l={8.185*xhigh_tc}"


def test_a_card_continued_on_a_second_line_is_replaced_whole():
    text = cells().replace("w=0.5 l=1250 $ 293 kohm at 35 C", "w=0.5\n+ l=1250")
    replaced = share.replace_resistors(text, 13.622, 1249.9)
    assert card(replaced, "newkel_bias", "XR2") == "XR2 rmid vss vss sky130_fd_pr__res_generic_nd w=0.5 l=1249.9"
    assert "+ l=1250" not in replaced


@pytest.mark.parametrize("old, new", [
    ("XR2 rmid vss vss sky130_fd_pr__res_generic_nd w=0.5 l=1250 $ 293 kohm at 35 C\n", ""),
    ("XR1 rtop rmid vss sky130_fd_pr__res_xhigh_po w=0.35 l={13.62*xhigh_tc} $ 98 kohm at 35 C\n", ""),
    ("l={13.62*xhigh_tc}", "l=13.62"),
    ("w=0.5 l=1250", "w=0.5"),
    (".subckt newkel_bias", ".subckt newkel_bias_old"),
    ("XMCL", "XR2 a b vss sky130_fd_pr__res_generic_nd w=0.5 l=10\nXMCL"),
])
def test_a_netlist_without_its_two_resistors_fails(old, new):
    text = cells()
    assert old in text
    with pytest.raises(ValueError):
        share.replace_resistors(text.replace(old, new, 1), 13.622, 1249.9)


# FIGURES AND TABLE

def test_the_post_steps_figure_is_read():
    assert share.nonlinearity("xhigh_tc at 0 C 1.06\nnonlinearity_c = 0.0666741\n", "run") == pytest.approx(0.0666741)


@pytest.mark.parametrize("text", ["", "nonlinearity_c = nan\n", "nonlinearity_c = -0.1\n",
                                  "nonlinearity_c = 0.1\nnonlinearity_c = 0.2\n", "nonlinearity_c = 0.1x\n"])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(ShareError):
        share.nonlinearity(text, "run")


SMOOTH = 2e-6
ROUGH = 1.5e-3


def test_the_worst_corner_in_either_order():
    figures = {"tt": (0.0669, SMOOTH), "fs_cold": (0.1211, SMOOTH)}
    assert share.worst(figures, ("tt", "fs_cold")) == (0.1211, "fs_cold")
    assert share.worst(figures, ("fs_cold", "tt")) == (0.1211, "fs_cold")
    figures = {"tt": (0.1211, SMOOTH), "fs_cold": (0.0669, SMOOTH)}
    assert share.worst(figures, ("tt", "fs_cold")) == (0.1211, "tt")
    assert share.worst(figures, ("fs_cold", "tt")) == (0.1211, "tt")


def test_the_worst_leaves_rough_runs_out_in_either_order():
    figures = {"tt": (0.0669, SMOOTH), "fs_cold": (64.63, ROUGH)}
    assert share.worst(figures, ("tt", "fs_cold")) == (0.0669, "tt")
    assert share.worst(figures, ("fs_cold", "tt")) == (0.0669, "tt")
    assert share.worst({"tt": (0.2, ROUGH), "fs_cold": (0.1, ROUGH)}, ("tt", "fs_cold")) is None


def test_the_table_has_every_share_and_its_worst():
    results = {(0.60, "tt"): (0.1104, SMOOTH), (0.60, "fs_cold"): (0.1568, SMOOTH),
               (0.75, "tt"): (0.0669, SMOOTH), (0.75, "fs_cold"): (0.0615, SMOOTH)}
    lines = share.table(results, CORNERS, (0.60, 0.75))
    assert lines[0] == "| n+ share | LX, um | LN, um | tt | fs_cold | Worst |"
    assert lines[2] == f"| 0.60 | {share.lengths(0.60)[0]:.3f} | 999.9 | 0.1104 | 0.1568 | 0.1568 fs_cold |"
    assert lines[3] == "| 0.75 | 13.622 | 1249.9 | 0.0669 | 0.0615 | 0.0669 tt |"


def test_a_rough_run_is_marked_and_left_out_of_the_worst():
    results = {(0.65, "tt"): (0.0950, SMOOTH), (0.65, "fs_cold"): (107.358, ROUGH)}
    lines = share.table(results, CORNERS, (0.65,))
    assert lines[2].endswith("| 0.0950 | 107.3580 * | 0.0950 tt |")
    results[(0.65, "tt")] = (0.0950, ROUGH)
    assert share.table(results, CORNERS, (0.65,))[2].endswith("| none smooth |")


def test_a_missing_figure_fails_the_table():
    results = {(0.60, "tt"): (0.1104, SMOOTH), (0.60, "fs_cold"): (0.1568, SMOOTH), (0.75, "tt"): (0.0669, SMOOTH)}
    with pytest.raises(ShareError):
        share.table(results, CORNERS, (0.60, 0.75))
    results[(0.75, "fs_cold")] = (float("nan"), SMOOTH)
    with pytest.raises(ShareError):
        share.table(results, CORNERS, (0.60, 0.75))
    results[(0.75, "fs_cold")] = (0.0615, float("nan"))
    with pytest.raises(ShareError):
        share.table(results, CORNERS, (0.60, 0.75))


# ROUGHNESS

def write_points(folder, volts):
    lines = [f"point {index} 1.0 {value:.9f}" for index, value in enumerate(volts)]
    (folder / "linearity.txt").write_text("\n".join(lines) + "\n")


def test_roughness_of_a_smooth_bow_and_of_one_point_off(tmp_path):
    temps = range(71)
    write_points(tmp_path, [1.0 - 3.5e-3 * t + 1e-6 * t * t for t in temps])
    assert share.roughness(tmp_path) == pytest.approx(2e-6, rel=1e-3)
    volts = [1.0 - 3.5e-3 * t for t in temps]
    volts[40] += 1e-3
    write_points(tmp_path, volts)
    assert share.roughness(tmp_path) == pytest.approx(2e-3, rel=1e-3)
    assert share.rough((0.3, share.roughness(tmp_path)))
    assert not share.rough((0.1, 2e-6))


def test_roughness_of_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(ShareError):
        share.roughness(tmp_path)
    (tmp_path / "linearity.txt").write_text("point 0 1.0 nope\n")
    with pytest.raises(ShareError):
        share.roughness(tmp_path)
    write_points(tmp_path, [1.0, 0.99])
    with pytest.raises(ShareError):
        share.roughness(tmp_path)


def test_the_record_names_its_generator_first():
    results = {(0.75, corner): (0.07, SMOOTH) for corner in CORNERS}
    header = {"date": "DATE", "commit": "COMMIT", "out": "build/share", "jobs": 2, "seconds": 10.0}
    lines = {"committed": share.bias_resistors(cells()),
             "chosen": share.bias_resistors(share.replace_resistors(cells(), *share.lengths(0.75)))}
    text = share.record(results, {"tt": (0.0667, SMOOTH), "fs_cold": (0.1207, SMOOTH)}, lines, header, CORNERS,
                        (0.75,))
    lines = text.splitlines()
    assert lines[0] == "# Share of n+ in the reference resistor"
    assert lines[2].startswith("Generated by `make share` (newkel/share.py)")
    assert "0.1207 C at fs_cold at worst" in text
    assert "    XR1 rtop rmid vss sky130_fd_pr__res_xhigh_po w=0.35 l={13.62*xhigh_tc}\n" in text
    assert "    XR2 rmid vss vss sky130_fd_pr__res_generic_nd w=0.5 l=1249.9\n" in text
