# ----------------------------------------------------------------------
# test_cv.py    cv testbench figures against Eq. 2 and calculations
# ----------------------------------------------------------------------

import re
import subprocess

import pytest

from test_sizing import ROOT, netlisted
from zamtile.design import theory

FIGURE = re.compile(r"(\w+)=(-?[0-9.]+(?:e[-+]?\d+)?)")


def bench(name, corner="tt"):
    """What a testbench prints at one corner on the schematic, run by signoff."""
    for cell in ("fcota", "csa", name):
        netlisted(cell)
    result = subprocess.run(["signoff", "sim", "signoff/csa_sky130.toml", name, "--corner", corner, "--schematic"],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"signoff sim {name} ended with {result.returncode}:\n{(result.stdout + result.stderr)[-1000:]}")
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name} {corner} ")]
    if len(lines) != 1:
        pytest.fail(f"signoff sim {name} printed {len(lines)} result lines at {corner}")
    return {key: float(value) for key, value in FIGURE.findall(lines[0].split(":", 1)[1])}


@pytest.fixture(scope="module")
def cv():
    return bench("cv")


@pytest.fixture(scope="module")
def ac():
    return bench("ac")


# --------------------------------------------------------------------
# Eq. 2
# --------------------------------------------------------------------

def test_both_steps_follow_eq2_at_tt(cv):
    # CS1 - CS2 is +0.2 pF in xp and -0.2 pF in xn, CF 1 pF
    positive = theory.output_step(cv["vs_v"], 2.1e-12, 1.9e-12, 1e-12) * 1000
    negative = theory.output_step(cv["vs_v"], 1.9e-12, 2.1e-12, 1e-12) * 1000
    assert cv["step_pos_mv"] == pytest.approx(positive, rel=0.02)
    assert cv["step_neg_mv"] == pytest.approx(negative, rel=0.02)


def test_gain_error_is_the_slope_between_the_steps(cv):
    slope = (cv["step_pos_mv"] - cv["step_neg_mv"]) / 1000 / (0.4e-12 / 1e-12 * cv["vs_v"])
    # signoff prints five digits, so the steps carry 0.01 mV
    assert cv["gain_error_pct"] == pytest.approx((slope - 1) * 100, abs=0.01)


# --------------------------------------------------------------------
# Figures that no row judges
# --------------------------------------------------------------------

def test_drive_level_is_vsp_less_vsn(cv):
    # vsp = 1.8 - 0.3 V and vsn = 0.3 V at tt
    assert cv["vs_v"] == pytest.approx(1.2, abs=1e-4)


def test_autozero_sample_is_the_larger_offset_from_vcm_in_mv(cv):
    offsets = [(cv[name] - cv["level_cm"]) * 1000 for name in ("ha_p", "ha_n")]
    assert cv["vha_mv"] == pytest.approx(max(offsets, key=abs), abs=0.1)
    # vcm = 0.56 + 0.25 x 1.8 V at tt, and the sample lies well inside the output band
    assert cv["level_cm"] == pytest.approx(1.01, abs=1e-6)
    assert abs(cv["vha_mv"]) < 60


def test_sink_vds_is_the_least_folding_node_and_near_the_ac_operating_point(cv, ac):
    sinks = [cv[name] for name in ("sink_pa", "sink_ps", "sink_na", "sink_ns")]
    assert cv["vds_sink_mv"] == pytest.approx(min(sinks) * 1000, abs=0.01)
    # a second simulation: the ac testbench's folding node with out held at vcm
    assert cv["vds_sink_mv"] == pytest.approx(ac["vfold_v"] * 1000, rel=0.05)


def test_cascode_vds_is_out_less_fold2_at_the_lower_sample(cv):
    cascodes = [cv[name] for name in ("cascode_pa", "cascode_ps", "cascode_na", "cascode_ns")]
    assert cv["vds_cascode_mv"] == pytest.approx(min(cascodes) * 1000, abs=0.01)
    # at the end of sense in xn, out = vcm + vha + the negative step, and fold2 = sink_ns
    out = cv["level_cm"] * 1000 + cv["vha_mv"] + cv["step_neg_mv"]
    assert cv["vds_cascode_mv"] == pytest.approx(out - cv["sink_ns"] * 1000, abs=5)
