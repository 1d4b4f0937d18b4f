import pytest

from newkel import benches, trim
from newkel.harness import SimulationError


def line(slope, offset=0.7):
    return [(code, offset + slope * code) for code in benches.COARSE_CODES]


# SECOND PASS OF A MISMATCH SAMPLE'S SEARCH

def test_the_second_pass_brackets_the_target_with_its_margin():
    # 0.7 V + 3 mV a code crosses 0.905 V at code 68.3, between 64 and 72
    assert benches.fine_codes(line(0.003)) == list(range(56, 81))


def test_the_second_pass_moves_with_the_crossing():
    # 5 mV a code crosses at code 41, between 40 and 48
    assert benches.fine_codes(line(0.005)) == list(range(32, 57))
    assert trim.TARGET_V == pytest.approx(0.905)


def test_a_target_beyond_either_end_steps_the_end_codes():
    assert benches.fine_codes(line(0.003), target=0.5) == list(range(0, 17))
    assert benches.fine_codes(line(0.003), target=2.0) == list(range(119, 128))


def test_a_first_pass_that_falls_or_stands_still_fails():
    falling = [(code, 1.2 - 0.003 * code) for code in benches.COARSE_CODES]
    with pytest.raises(SimulationError):
        benches.fine_codes(falling)
    flat = line(0.003)
    flat[5] = (flat[5][0], flat[4][1])
    with pytest.raises(SimulationError):
        benches.fine_codes(flat)


@pytest.mark.parametrize("pairs", [line(0.003)[1:], line(0.003)[:-1], line(0.003)[::-1], []])
def test_a_first_pass_without_its_codes_in_order_fails(pairs):
    with pytest.raises(SimulationError):
        benches.fine_codes(pairs)


def test_the_first_pass_spans_every_code():
    assert benches.COARSE_CODES[0] == 0 and benches.COARSE_CODES[-1] == 127
    assert all(later - earlier <= 8 for earlier, later in zip(benches.COARSE_CODES, benches.COARSE_CODES[1:]))


def test_a_fixed_code_serves_startup_and_stability_alone():
    assert benches.FIXED_CODE_BENCHES == ("startup", "stability")
    with pytest.raises(SystemExit):
        benches.main(["trim", "--code", "25"])
    with pytest.raises(SystemExit):
        benches.main(["startup", "--code", "128"])
