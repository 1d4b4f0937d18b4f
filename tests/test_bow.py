import json

import numpy as np
import pytest

from newkel import bow, measure
from newkel.fit import K_OVER_Q

TEMPS = np.arange(0.0, 71.0)

BIAS = """.subckt newkel_core a b
XR1 a b b sky130_fd_pr__res_xhigh_po w=0.35 l=1
.ends
.subckt newkel_bias vdd vss pbias nbias pd pd_b
XMN2 sense nref rtop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
XR1 rtop rmid vss sky130_fd_pr__res_xhigh_po w=0.35 l={13.62*xhigh_tc}
XR2 rmid vss vss sky130_fd_pr__res_generic_nd w=0.5 l=1250
.ends newkel_bias
"""


# CURVATURE AND BOW

def test_curvature_of_a_known_parabola():
    assert bow.curvature(TEMPS, 0.5 - 3e-3 * TEMPS + 2e-6 * TEMPS ** 2) == pytest.approx(2e-6, rel=1e-9)
    assert bow.curvature(TEMPS, 0.5 - 3e-3 * TEMPS - 2e-6 * TEMPS ** 2) == pytest.approx(-2e-6, rel=1e-9)


def test_bow_matches_the_nonlinearity_of_a_parabola():
    volts = 0.5 - 3.2e-3 * TEMPS + 2e-6 * TEMPS ** 2
    slope = measure.best_fit_slope(TEMPS, volts)
    expected = measure.nonlinearity(TEMPS, volts)
    assert bow.bow_of(2e-6, slope) == pytest.approx(expected, rel=1e-9)
    assert bow.bow_of(-2e-6, slope) == pytest.approx(-expected, rel=1e-9)
    assert bow.bow_of(2e-6, 2 * slope) == pytest.approx(expected / 2, rel=1e-9)


def test_reference_term_is_zero_for_a_ptat_rtop():
    rtop = 0.07 * (TEMPS + 273.15) / 308.15
    assert np.max(np.abs(bow.reference_term(TEMPS, rtop))) < 1e-12


def test_reference_term_follows_a_rising_rtop():
    # rtop 1 % above proportional at 70 C: OUT rises by B U_T ln(1.01) there
    kelvin = TEMPS + 273.15
    excess = 1 + 0.01 * ((TEMPS - 35) / 35) ** 2
    term = bow.reference_term(TEMPS, 0.07 * kelvin / 308.15 * excess)
    assert term[-1] == pytest.approx(bow.STACK_B * K_OVER_Q * 343.15 * np.log(1.01), rel=1e-6)
    assert bow.curvature(TEMPS, term) > 0


def test_reference_term_refuses_a_dead_reference():
    with pytest.raises(measure.MeasureError):
        bow.reference_term(TEMPS, np.zeros_like(TEMPS))


def runs_with(resistor_term, rest_term):
    out = {}
    line = 0.6 - 3.4e-3 * TEMPS
    rtop = 0.07 * (TEMPS + 273.15) / 308.15
    for name, volts in [("design", line), ("single", line + (resistor_term + rest_term) * TEMPS ** 2),
                        ("flat", line + rest_term * TEMPS ** 2), ("rising", line)]:
        out[name] = np.column_stack([TEMPS, np.ones_like(TEMPS), volts, rtop])
    return out


@pytest.mark.parametrize("resistor_term, rest_term", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_budget_splits_the_terms(resistor_term, rest_term):
    terms, slope = bow.budget(runs_with(resistor_term, rest_term))
    assert slope == pytest.approx(measure.best_fit_slope(TEMPS, runs_with(resistor_term, rest_term)["single"][:, 2]))
    assert terms["resistor"][0] == pytest.approx(resistor_term, rel=1e-6)
    assert terms["reference pair"][0] == pytest.approx(0, abs=1e-12)
    assert terms["mobility"][0] == pytest.approx(bow.mobility_curvature())
    assert terms["n's drift and the rest"][0] == pytest.approx(rest_term - bow.mobility_curvature(), rel=1e-6)
    assert sum(value for value, _ in terms.values()) == pytest.approx(resistor_term + rest_term, rel=1e-6)


def test_mobility_term_has_the_design_notes_size():
    # B (k/q) (m - 1) / T over 2, about 0.05 uV/C^2
    assert bow.mobility_curvature() == pytest.approx(4.53 * 8.617333e-5 * 0.08 / (2 * 308.15), rel=1e-5)


# DECKS

def test_replace_resistor_touches_the_bias_alone():
    out = bow.replace_resistor(BIAS, bow.SINGLE_RESISTOR)
    assert "XR2 rmid vss vss sky130_fd_pr__res_generic_nd w=0.5 l=0.5" in out
    assert "l=1250" not in out
    assert out.count("l={54.4*xhigh_tc}") == 1
    assert "XR1 a b b sky130_fd_pr__res_xhigh_po w=0.35 l=1" in out
    assert "XMN2 sense nref rtop vss" in out


def test_replace_resistor_needs_both_parts():
    with pytest.raises(bow.BowError):
        bow.replace_resistor(BIAS.replace("XR2 rmid", "* XR2 rmid"), bow.SINGLE_RESISTOR)
    with pytest.raises(bow.BowError):
        bow.replace_resistor(BIAS.replace("newkel_bias", "other"), bow.SINGLE_RESISTOR)


def test_control_lines_change_the_law_and_the_echo():
    body, control = bow.split_deck(bow.DECK.read_text())
    assert ".include" not in body
    out = bow.control_lines(control, "1", "flat")
    assert "  let factor = 1" in out
    assert any("v(xdut.xbias.rtop) >> flat.txt" in line for line in out)
    with pytest.raises(bow.BowError):
        bow.control_lines([line for line in control if "let factor" not in line], "1", "flat")


# READING

def test_read_run_takes_a_whole_sweep(tmp_path):
    path = tmp_path / "flat.txt"
    path.write_text("".join(f"point {t} 1 {0.6 - 3e-3 * t:.6f} 0.07\n" for t in range(71)))
    assert bow.read_run(path).shape == (71, 4)


@pytest.mark.parametrize("text", ["", "point 0 1 0.6\n", "point 0 1 0.6 nan\n" * 71,
                                  "".join(f"point {t} 1 0.6 0.07\n" for t in range(70))])
def test_read_run_refuses_a_garbled_sweep(tmp_path, text):
    path = tmp_path / "flat.txt"
    path.write_text(text)
    with pytest.raises(bow.BowError):
        bow.read_run(path)


def test_read_run_refuses_a_missing_file(tmp_path):
    with pytest.raises(bow.BowError):
        bow.read_run(tmp_path / "flat.txt")


def test_record_needs_one_result_a_folder(tmp_path):
    with pytest.raises(bow.BowError):
        bow.record([tmp_path], "abc1234")
    result = {"corner": "tt", "slope_mv_per_c": -3.4,
              "nonlinearity_c": {name: 0.1 for name, _, _ in bow.RUNS},
              "terms": {"resistor": {"uv_per_c2": 1.0, "bow_c": 0.2}}}
    (tmp_path / "bow.json").write_text(json.dumps(result))
    text = bow.record([tmp_path], "abc1234")
    assert "commit abc1234" in text and "| resistor | +1.0000 uV/C^2, +0.2000 C |" in text
