import re
from pathlib import Path

import pytest

from newkel import flow
from newkel.flow import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def reordered(text):
    """The same report with its paths in the opposite order."""
    head, *paths = re.split(r"(?=^Startpoint: )", text, flags=re.MULTILINE)
    last, tail = re.split(r"(?=^worst slack )", paths[-1], maxsplit=1, flags=re.MULTILINE)
    paths[-1] = last
    return head + "".join(reversed(paths)) + tail


# TIMING

def test_worst_setup_and_hold_of_a_known_report():
    text = case("sta_good.log")
    # the setup figure is the clk group's path, not the recovery path, and hold is the removal path
    assert flow.worst_slack(text, "max") == pytest.approx(75.776, abs=1e-6)
    assert flow.worst_slack(text, "min") == pytest.approx(0.1543, abs=1e-6)


def test_worst_slack_in_either_order_of_paths():
    text = reordered(case("sta_good.log"))
    assert text != case("sta_good.log")
    assert flow.worst_slack(text, "max") == pytest.approx(75.776, abs=1e-6)
    assert flow.worst_slack(text, "min") == pytest.approx(0.1543, abs=1e-6)


def test_violated_slacks_stay_negative():
    text = case("sta_violated.log")
    assert flow.worst_slack(text, "max") == pytest.approx(-1.2345, abs=1e-6)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.0321, abs=1e-6)


def test_paths_keep_their_type():
    assert flow.report_paths(case("sta_good.log")) == [
        ("max", pytest.approx(79.3494)), ("max", pytest.approx(75.776)),
        ("min", pytest.approx(0.3032)), ("min", pytest.approx(0.1543))]


def test_a_side_other_than_max_or_min_is_refused():
    with pytest.raises(ValueError):
        flow.worst_slack(case("sta_good.log"), "setup")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 75.7760", "worst slack max INF"),
    ("worst slack max 75.7760\n", ""),
    ("worst slack max 75.7760", "worst slack max 79.3494"),
    ("            75.7760   slack (MET)", "           -75.7760   slack (MET)"),
    ("            79.3494   slack (MET)", "            79.3494   slack"),
    ("Path Type: min", "Path Type: hold"),
    ("            79.3494   slack (MET)", "            79.3494   slack (MET)\n            70.0000   slack (MET)"),
])
def test_a_garbled_timing_report_fails(old, new):
    text = case("sta_good.log")
    assert old in text
    with pytest.raises(ReportError):
        garbled = text.replace(old, new, 1)
        flow.worst_slack(garbled, "max")
        flow.worst_slack(garbled, "min")


def test_a_report_with_no_path_fails():
    with pytest.raises(ReportError):
        flow.worst_slack("No paths found.\nworst slack max 1.0\n", "max")


def test_a_clean_timing_log_passes_its_checks():
    flow.check_sta_log(case("sta_good.log"))


@pytest.mark.parametrize("old, new", [
    ("check_setup begin\ncheck_setup end", "check_setup begin\nWarning: There are 2 unconstrained endpoints.\n"
                                           "check_setup end"),
    ("check_setup end\n", ""),
    ("Found 7 unannotated drivers.", "Found 519 unannotated drivers."),
    ("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers."),
    ("drivers without a load: 7\n", ""),
    ("OpenROAD 26Q2\n", "[ERROR STA-0164] spef: net not found.\n"),
])
def test_a_timing_log_with_a_flaw_fails(old, new):
    text = case("sta_good.log")
    assert old in text
    with pytest.raises(ReportError):
        flow.check_sta_log(text.replace(old, new, 1))


# ROUTE AND ANTENNAS

def test_route_violations_are_the_last_count():
    assert flow.route_violations(case("route_clean.log"), case("drc_empty.rpt")) == 0
    assert flow.route_violations(case("route_stuck.log"), case("drc_three.rpt")) == 3


def test_route_log_and_report_must_agree():
    with pytest.raises(ReportError):
        flow.route_violations(case("route_clean.log"), case("drc_three.rpt"))
    with pytest.raises(ReportError):
        flow.route_violations(case("route_stuck.log"), case("drc_empty.rpt"))


@pytest.mark.parametrize("log, report", [
    ("", "drc_empty.rpt"),
    ("route_no_end", "drc_empty.rpt"),
    ("route_stuck.log", "drc_cut.rpt"),
    ("route_stuck.log", "garbled"),
])
def test_a_missing_or_garbled_route_report_fails(log, report):
    texts = {"": "", "route_no_end": case("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", ""),
             "garbled": case("drc_three.rpt").replace("on Layer met1", "on met1")}
    with pytest.raises(ReportError):
        flow.route_violations(texts.get(log) if log in texts else case(log),
                              texts.get(report) if report in texts else case(report))


def test_antenna_counts():
    assert flow.antenna_violations(case("antennas_clean.log")) == 0
    assert flow.antenna_violations(case("antennas_two.log")) == 2


@pytest.mark.parametrize("old, new", [
    ("[INFO ANT-0002] Found 2 net violations.\n", ""),
    ("[INFO ANT-0001] Found 3 pin violations.", "[INFO ANT-0001] Found some pin violations."),
    ("Found 2 net violations", "Found 0 net violations"),
])
def test_a_missing_or_garbled_antenna_log_fails(old, new):
    text = case("antennas_two.log")
    assert old in text
    with pytest.raises(ReportError):
        flow.antenna_violations(text.replace(old, new, 1))


def test_the_antenna_log_of_two_runs_fails():
    with pytest.raises(ReportError):
        flow.antenna_violations(case("antennas_clean.log") + case("antennas_two.log"))


# POWER

def test_routed_power_of_a_known_report():
    total, groups = flow.power_table(case("power_routed.log"))
    assert total == pytest.approx(8.06e-08 + 1.75e-08 + 2.07e-09)
    assert groups == {"Sequential": pytest.approx(4.26e-08), "Combinational": pytest.approx(1.63e-09),
                      "Clock": pytest.approx(5.60e-08), "Macro": 0.0, "Pad": 0.0}


@pytest.mark.parametrize("old, new", [
    ("8.08e-11   5.60e-08", "8.08e-11   1.12e-07"),
    ("8.08e-11   5.60e-08", "8.08e-11  -5.60e-08"),
    ("Clock                  3.83e-08", "Clock                  n/a"),
    ("Clock                  3.83e-08   1.75e-08   8.08e-11   5.60e-08  55.9%\n", ""),
    ("Macro ", "Pad "),
    ("3.59e-10   4.26e-08", "3.59e-10   4.26e-07"),
    ("2.07e-09   1.00e-07", "2.07e-09   2.00e-07"),
    ("8.06e-08   1.75e-08   2.07e-09", "8.06e-08   2.07e-09   1.75e-08"),
    ("1.75e-08   2.07e-09   1.00e-07", "1.75e-08   0.00e+00   1.00e-07"),
    ("Total                  8.06e-08", "Sum                    8.06e-08"),
])
def test_a_garbled_power_report_fails(old, new):
    text = case("power_routed.log")
    assert old in text
    with pytest.raises(ReportError):
        flow.power_table(text.replace(old, new, 1))


@pytest.mark.parametrize("cut", ["Group ", "----", "Total "])
def test_a_power_report_without_its_table_fails(cut):
    text = case("power_routed.log")
    kept = "\n".join(line for line in text.splitlines() if not line.startswith(cut))
    with pytest.raises(ReportError):
        flow.power_table(kept)


def test_a_log_with_no_power_report_or_two_fails():
    with pytest.raises(ReportError):
        flow.power_table(case("sta_good.log"))
    with pytest.raises(ReportError):
        flow.power_table(case("power_routed.log") + case("power_routed.log"))
