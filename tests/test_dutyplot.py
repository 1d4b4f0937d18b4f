import pytest

from newkel import dutyplot
from newkel.plots import PlotsError

LOG = """corner tt, process tt, vdd 1.8 V, 27 C, passives typical, seed none
code = 25
sample_error_mv = 0.0708668
reading_charge_nc = 1.48058
pd_na = 0.2272
sequencer_na = 24.2778
average_na = 25.9856
"""


def write_run(folder, log=LOG, command="python3 -m newkel.duty"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(log)
    (folder / "command.log.cmd").write_text(command + "\n")
    return folder


def test_a_duty_run_gives_the_average_at_any_interval(tmp_path):
    run = dutyplot.read_duty_run(write_run(tmp_path / "tt"), "tt")
    assert run.code == 25
    assert run.average(1.0) == pytest.approx(25.9856e-9, rel=1e-4)
    assert run.average(10.0) == pytest.approx((0.2272 + 0.148058 + 24.2778) * 1e-9)
    assert run.average(0.1) > run.average(1.0) > run.average(10.0)


@pytest.mark.parametrize("old, new", [
    ("average_na = 25.9856", "average_na = 27.4"),
    ("pd_na = 0.2272\n", ""),
    ("reading_charge_nc = 1.48058", "reading_charge_nc = lots"),
])
def test_a_garbled_or_inconsistent_duty_log_fails(tmp_path, old, new):
    with pytest.raises(PlotsError):
        dutyplot.read_duty_run(write_run(tmp_path / "tt", LOG.replace(old, new)), "tt")


def test_a_run_of_another_bench_is_refused(tmp_path):
    with pytest.raises(PlotsError):
        dutyplot.read_duty_run(write_run(tmp_path / "tt", command="python3 -m newkel.benches wake"), "tt")


def test_only_a_missed_typical_average_row_elsewhere_leaves_a_run_to_plot():
    missed = "row average_current, missed on the schematic: 311 nA (at most 100) at ff_hot\n"
    assert dutyplot.sim_problem(0, "", "tt") is None
    assert dutyplot.sim_problem(1, missed, "ff_hot") is None
    assert dutyplot.sim_problem(1, missed.replace("ff_hot", "tt"), "tt")
    assert dutyplot.sim_problem(1, missed.replace("average_current", "duty_sample"), "ff_hot")
    assert dutyplot.sim_problem(1, "duty failed: no conversion\n", "ff_hot")
    assert dutyplot.sim_problem(2, missed, "ff_hot")
