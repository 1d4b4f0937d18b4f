from pathlib import Path

import pytest

from newkel import resistors
from newkel.resistors import ResistorError

CASES = Path(__file__).parent / "cases" / "extracted"


def case():
    return (CASES / "bias_resistors.spice").read_text()


# KINDS AND CHAIN ENDS

def test_kinds_and_their_ends():
    kinds = resistors.kinds_of(case(), "newkel_bias")
    assert sorted(kinds) == ["nplus", "xhigh"]
    assert kinds["xhigh"][1] == ["rmid", "rtop"]
    assert kinds["nplus"][1] == ["rmid", "vss"]
    assert [device.name for device in kinds["xhigh"][0]] == ["X0", "X1", "X2"]
    assert kinds["nplus"][0][1].parameters == "w=0.5 l=625"


def test_the_other_cell_alone():
    kinds = resistors.kinds_of(case(), "newkel_buffer")
    assert list(kinds) == ["high"]
    assert kinds["high"][1] == ["stage1", "zero"]


def test_a_bridged_segment_drops_out_of_the_chain():
    bridged = case().replace("X1 a_120_40# rmid vss", "X1 rmid rmid vss").replace(
        "X0 rtop a_120_40# vss", "X0 rtop rmid vss")
    devices, ends = resistors.kinds_of(bridged, "newkel_bias")["xhigh"]
    assert ends == ["rmid", "rtop"]
    lines = resistors.network_lines("t", devices, ends)
    assert "Xt_X0 0 t_a 0 sky130_fd_pr__res_xhigh_po_0p35 l=6.81" in lines
    assert not any(line.startswith(("Xt_X1 ", "Xt_X2 ")) for line in lines)


@pytest.mark.parametrize("text", [
    case().replace("X2 vss vss vss", "X2 vss a_9_9# vss"),
    case().replace("X1 a_120_40# rmid", "X1 a_99_99# rmid"),
])
def test_a_chain_without_two_ends_fails(text):
    with pytest.raises(ResistorError):
        resistors.kinds_of(text, "newkel_bias")


@pytest.mark.parametrize("text", [
    "",
    case().replace(".ends\n* newkel_buffer", "* newkel_buffer"),
    case() + case(),
    case().replace("X0 rtop a_120_40# vss sky130", "X0 rtop a_120_40# sky130"),
])
def test_garbled_netlists_fail(text):
    with pytest.raises(ResistorError):
        resistors.kinds_of(text, "newkel_bias")


def test_network_renames_internal_nets_and_grounds_the_second_end():
    devices, ends = resistors.kinds_of(case(), "newkel_bias")["nplus"]
    lines = resistors.network_lines("n", devices, ends)
    assert lines[0] == "In 0 n_a dc 1e-07"
    assert "Xn_X3 n_a n_a_300_10# 0 sky130_fd_pr__res_generic_nd w=0.5 l=625" in lines
    assert "Xn_X4 n_a_300_10# 0 0 sky130_fd_pr__res_generic_nd w=0.5 l=625" in lines


# WORST ERROR

def test_worst_error_of_known_ratios_in_both_orders():
    assert resistors.worst_error_pct({"xhigh": 1.004, "nplus": 0.98}) == pytest.approx(2.0)
    assert resistors.worst_error_pct({"nplus": 0.98, "xhigh": 1.004}) == pytest.approx(2.0)
    assert resistors.worst_error_pct({"xhigh": 1.03, "nplus": 0.995}) == pytest.approx(3.0)
    assert resistors.worst_error_pct({"high": 1.0}) == 0.0


@pytest.mark.parametrize("ratios", [{}, {"xhigh": float("nan")}, {"xhigh": -1.0}, {"xhigh": "1.0"},
                                    {"xhigh": float("inf")}])
def test_worst_error_of_garbled_ratios_fails(ratios):
    with pytest.raises(ResistorError):
        resistors.worst_error_pct(ratios)
