# ----------------------------------------------------------------------
# test_theory.py    Eq. 2 and the charge-gain budget terms
# ----------------------------------------------------------------------

import math
import re

import pytest

from zamtile.design import theory
from zamtile.design.theory import TheoryError

VALUES_HEADER = "row,where,value,unit,netlist\n"


# --------------------------------------------------------------------
# Calculated from the formulas
# --------------------------------------------------------------------

def test_output_step_of_the_cv_testbench_at_tt():
    # 1.2 V x (2.1 pF - 1.9 pF) / 1 pF = 0.24 V, and the other sign
    assert theory.output_step(1.2, 2.1e-12, 1.9e-12, 1e-12) == pytest.approx(0.24, rel=1e-12)
    assert theory.output_step(1.2, 1.9e-12, 2.1e-12, 1e-12) == pytest.approx(-0.24, rel=1e-12)


def test_feedback_factor_of_the_sky130_front_end():
    # 1 / (1 + 2 + 2 + 0.7) = 0.17544
    assert theory.feedback_factor(1e-12, 2e-12, 2e-12, 0.7e-12) == pytest.approx(0.175439, rel=1e-5)


def test_finite_gain_term_of_table_9():
    # 10^(75.9 / 20) = 6237.3, times 0.15 = 935.6, so 1 / 935.6 = 0.1069 %
    assert theory.finite_gain_pct(75.9, 0.15) == pytest.approx(0.10688, rel=1e-3)


def test_settling_term_of_table_9():
    # 2 pi x 0.15 x 21.3 MHz x 290 ns = 5.8215, exp(-5.8215) = 0.2965 %
    assert theory.settling_pct(0.15, 21.3e6, 290e-9) == pytest.approx(0.29655, rel=1e-3)


def test_settling_term_is_the_whole_step_at_zero_time():
    assert theory.settling_pct(0.15, 21.3e6, 0) == pytest.approx(100)


def test_feedback_factor_with_2_pf_on_the_mass_node():
    # 1 / (1 + 2 + 2 + 0.7 + 2) = 0.12987
    assert theory.feedback_factor(1e-12, 2e-12, 2e-12, 0.7e-12, 2e-12) == pytest.approx(0.129870, rel=1e-5)


def test_terms_of_the_sky130_front_end_with_2_pf_on_the_mass_node():
    # 10^(75.9 / 20) x 0.12987 = 810.05, so 0.12345 %; 2 pi x 0.12987 x 21.3 MHz x 290 ns = 5.0404,
    # exp(-5.0404) = 0.6471 %
    assert theory.finite_gain_pct(75.9, 1 / 7.7) == pytest.approx(0.12345, rel=1e-3)
    assert theory.settling_pct(1 / 7.7, 21.3e6, 290e-9) == pytest.approx(0.6471, rel=1e-3)


# --------------------------------------------------------------------
# Inputs at and past their limits
# --------------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda: theory.output_step(1.2, 2e-12, 2e-12, 0),
    lambda: theory.output_step(1.2, 2e-12, 2e-12, -1e-15),
    lambda: theory.output_step(0, 2e-12, 2e-12, 1e-12),
    lambda: theory.output_step(1.2, -1e-18, 2e-12, 1e-12),
    lambda: theory.output_step(1.2, 2e-12, -1e-18, 1e-12),
    lambda: theory.feedback_factor(1e-12, 2e-12, 2e-12, -1e-18),
    lambda: theory.feedback_factor(0, 2e-12, 2e-12),
    lambda: theory.finite_gain_pct(70, 0),
    lambda: theory.finite_gain_pct(70, 1.000001),
    lambda: theory.settling_pct(0.15, 0, 290e-9),
    lambda: theory.settling_pct(0.15, 20e6, -1e-12),
    lambda: theory.settling_pct(1.000001, 20e6, 290e-9),
])
def test_input_just_past_a_limit_fails(call):
    with pytest.raises(TheoryError):
        call()


@pytest.mark.parametrize("call", [
    lambda: theory.output_step(1e-9, 0, 0, 1e-18),
    lambda: theory.feedback_factor(1e-18, 0, 0),
    lambda: theory.finite_gain_pct(20 * math.log10(1 / 0.15) + 1e-6, 0.15),
    lambda: theory.settling_pct(1, 1e-3, 0),
])
def test_input_just_inside_a_limit_passes(call):
    assert math.isfinite(call())


def test_loop_gain_of_one_holds_no_virtual_ground():
    # A beta just under 1
    with pytest.raises(TheoryError, match="no virtual ground"):
        theory.finite_gain_pct(20 * math.log10(1 / 0.15) - 1e-6, 0.15)


@pytest.mark.parametrize("value", [None, "1p", float("nan"), float("inf"), True, [1e-12]])
def test_garbled_input_fails(value):
    with pytest.raises(TheoryError):
        theory.output_step(1.2, value, 2e-12, 1e-12)
    with pytest.raises(TheoryError):
        theory.settling_pct(0.15, value, 290e-9)


# --------------------------------------------------------------------
# Worst corner
# --------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_budget_picks_the_larger_sum_in_either_order(order):
    corners = {"slow": (72.0, 18e6), "fast": (80.0, 30e6)}
    figures = {name: corners[name] for name in order}
    terms, worst = theory.budget(figures, 0.15)
    assert worst == "slow"
    assert terms["slow"][2] > terms["fast"][2]
    assert terms["slow"][2] == pytest.approx(terms["slow"][0] + terms["slow"][1])


# Each pair has one corner worse by gain and the other worse by settling, at beta 0.15.
# 70 dB, 40 MHz: 0.2108 % + 0.0018 % = 0.2126 %; 85 dB, 15 MHz: 0.0375 % + 1.6576 % = 1.6951 %,
# so the settling term picks the worst. 60 dB, 30 MHz: 0.6667 % + 0.0275 % = 0.6941 %;
# 80 dB, 22 MHz: 0.0667 % + 0.2447 % = 0.3113 %, so the gain term picks it.
@pytest.mark.parametrize("corners, expected", [
    ({"gain_low": (70.0, 40e6), "fu_low": (85.0, 15e6)}, ("fu_low", 0.21260, 1.69512)),
    ({"fu_low": (85.0, 15e6), "gain_low": (70.0, 40e6)}, ("fu_low", 0.21260, 1.69512)),
    ({"gain_low": (60.0, 30e6), "fu_low": (80.0, 22e6)}, ("gain_low", 0.69414, 0.31134)),
    ({"fu_low": (80.0, 22e6), "gain_low": (60.0, 30e6)}, ("gain_low", 0.69414, 0.31134)),
])
def test_budget_picks_the_larger_sum_where_the_terms_disagree(corners, expected):
    worst, gain_low, fu_low = expected
    terms, picked = theory.budget(corners, 0.15)
    assert picked == worst
    assert terms["gain_low"][2] == pytest.approx(gain_low, rel=1e-4)
    assert terms["fu_low"][2] == pytest.approx(fu_low, rel=1e-4)
    assert terms["gain_low"][0] > terms["fu_low"][0]
    assert terms["gain_low"][1] < terms["fu_low"][1]


def test_budget_of_nothing_fails():
    with pytest.raises(TheoryError):
        theory.budget({}, 0.15)


# --------------------------------------------------------------------
# Values of a sign-off run
# --------------------------------------------------------------------

def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEADER + "".join(line + "\n" for line in lines))
    return path


def test_values_are_read_by_corner_and_netlist(tmp_path):
    path = write_values(tmp_path, [
        "dc_gain,tt cload=2p,79.5,dB,layout",
        "unity_gain_frequency,tt cload=2p,24.0,MHz,layout",
        "dc_gain,tt cload=2p,80.0,dB,schematic",
        "unity_gain_frequency,tt cload=2p,25.0,MHz,schematic",
        "phase_margin,tt cload=2p,70,deg,layout",
    ])
    assert theory.read_values(path, "layout") == {"tt": (79.5, 24e6)}
    assert theory.read_values(path, "schematic") == {"tt": (80.0, 25e6)}


@pytest.mark.parametrize("lines, message", [
    (["dc_gain,tt cload=2p,79.5,dB,layout"], "unity_gain_frequency missing at tt"),
    (["dc_gain,tt cload=2p,high,dB,layout",
      "unity_gain_frequency,tt cload=2p,24.0,MHz,layout"], "is not a number"),
    (["dc_gain,tt cload=2p,79.5,V,layout",
      "unity_gain_frequency,tt cload=2p,24.0,MHz,layout"], "not dB"),
    (["phase_margin,tt cload=2p,70,deg,layout"], "no dc_gain"),
    (["dc_gain,tt cload=2p,79.5,dB,layout",
      "unity_gain_frequency,tt cload=2p,24.0,MHz,layout",
      "dc_gain,tt cload=2p,81.0,dB,layout"], "a second dc_gain at tt"),
    (["unity_gain_frequency,tt cload=2p,24.0,MHz,layout",
      "dc_gain,tt cload=2p,79.5,dB,layout",
      "unity_gain_frequency,tt cload=5p,18.0,MHz,layout"], "a second unity_gain_frequency at tt"),
])
def test_garbled_or_missing_values_fail(tmp_path, lines, message):
    with pytest.raises(TheoryError, match=message):
        theory.read_values(write_values(tmp_path, lines), "layout")


def test_values_that_are_no_table_or_no_file_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("dc_gain 79.5\n")
    with pytest.raises(TheoryError, match="not a values table"):
        theory.read_values(path, "layout")
    with pytest.raises(TheoryError, match="cannot be read"):
        theory.read_values(tmp_path / "absent.csv", "layout")


def test_command_prints_the_budget_and_fails_on_a_bad_table(tmp_path, capsys):
    path = write_values(tmp_path, [
        "dc_gain,ss_hot cload=2p,75.9,dB,layout",
        "unity_gain_frequency,ss_hot cload=2p,21.3,MHz,layout",
    ])
    assert theory.main([str(path)]) == 0
    printed = capsys.readouterr().out

    # beta 1/5.7 and 1/7.7. At 0 pF, 10^(75.9 / 20) x 0.17544 = 1094.3, so 0.0914 %, and
    # exp(-2 pi x 0.17544 x 21.3 MHz x 290 ns) = exp(-6.8090) = 0.1104 %. At 2 pF the terms are
    # 0.1234 % and 0.6471 % (test of the terms with 2 pF on the mass node).
    assert "beta = 0.1754 at cpar = 0 pF, 0.1299 at cpar = 2 pF" in printed
    row = re.search(r"^ss_hot\s+(.*)$", printed, re.MULTILINE)
    assert row
    figures = [float(cell) for cell in row.group(1).split()]
    expected = [0.09138, 0.11038, 0.20177, 0.12345, 0.64710, 0.77055]
    assert figures == pytest.approx(expected, abs=6e-4)
    assert "worst: ss_hot at cpar = 0 pF, ss_hot at cpar = 2 pF" in printed

    assert theory.main([str(tmp_path / "absent.csv")]) == 2
    assert theory.main([str(path), "--cpar=-1e-12"]) == 2
    assert "cp = -1e-12 is below 0" in capsys.readouterr().err
