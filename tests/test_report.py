import pytest

from newkel import report
from newkel.harness import SimulationError


def sweep_line(temp, volts):
    millivolts = volts * 1e3
    whole = int(millivolts // 1)
    return f"sweep {temp:g} {whole} {(millivolts - whole) * 1e6:.6g} 1.3 0.6 0.4 0.06 0.24 1.0"


def test_curve_prints_the_known_slope(tmp_path, capsys):
    # -3.2 mV/C through 0.905 V at 35 C
    log = tmp_path / "sweep.log"
    log.write_text("\n".join(sweep_line(t, 0.905 - 3.2e-3 * (t - 35)) for t in (0, 35, 70)) + "\n")
    assert report.main(["curve", str(log)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["0.0", "1.01700"]
    assert [float(line.split()[2]) for line in lines[2:]] == pytest.approx([-3.2, -3.2], abs=1e-3)


@pytest.mark.parametrize("text", ["", "sweep 35\n", "sweep 35 904 x\n", "no sweep here\n"])
def test_curve_refuses_garbled_logs(tmp_path, text):
    log = tmp_path / "sweep.log"
    log.write_text(text)
    with pytest.raises(SimulationError):
        report.curve(log)


def test_curve_of_a_missing_log_fails(tmp_path):
    assert report.main(["curve", str(tmp_path / "none.log")]) == 1
