# ----------------------------------------------------------------------
# test_theory.py    Eq. 2 and the charge-gain budget terms
# ----------------------------------------------------------------------

import math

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


def test_settling_term_has_no_error_only_at_infinite_time():
    assert theory.settling_pct(0.15, 21.3e6, 0) == pytest.approx(100)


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
    assert "worst: ss_hot" in printed
    assert theory.main([str(tmp_path / "absent.csv")]) == 2
