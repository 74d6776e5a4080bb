# ----------------------------------------------------------------------
# test_cv.py    cv testbench figures against Eq. 2 and calculations
# ----------------------------------------------------------------------

import re
import subprocess

import pytest

from test_sizing import ROOT, netlisted
from zamtile.design import ngspice, theory

FIGURE = re.compile(r"(\w+)=(-?[0-9.]+(?:e[-+]?\d+)?)")
ROW    = "cfb=1p csense=2p fsample=1meg"
ROW_CP = "cfb=1p cpar=2p csense=2p fsample=1meg"


def runs(name, corner="tt"):
    """What a testbench prints at one corner on the schematic, run by signoff, by the conditions of each run."""
    for cell in ("fcota", "csa", name):
        netlisted(cell)
    result = subprocess.run(["signoff", "sim", "signoff/csa_sky130.toml", name, "--corner", corner, "--schematic"],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"signoff sim {name} ended with {result.returncode}:\n{(result.stdout + result.stderr)[-1000:]}")
    printed = {}
    for line in result.stdout.splitlines():
        found = re.match(rf"{name} {corner}(?: ([^:]*))?: (.*)$", line)
        if found:
            printed[found.group(1) or ""] = {key: float(value) for key, value in FIGURE.findall(found.group(2))}
    if not printed:
        pytest.fail(f"signoff sim {name} printed no result line at {corner}")
    return printed


def run_at(printed, conditions):
    if conditions not in printed:
        pytest.fail(f"no run at {conditions!r}, only at {sorted(printed)}")
    return printed[conditions]


@pytest.fixture(scope="module")
def cv_runs():
    return runs("cv")


@pytest.fixture(scope="module")
def cv(cv_runs):
    return run_at(cv_runs, ROW)


@pytest.fixture(scope="module")
def cv_cp(cv_runs):
    return run_at(cv_runs, ROW_CP)


@pytest.fixture(scope="module")
def headroom():
    return run_at(runs("headroom"), "")


@pytest.fixture(scope="module")
def ac():
    return run_at(runs("ac"), "cload=2p")


def control_script(name):
    text = netlisted(name).read_text()
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < start:
        pytest.fail(f"the {name} deck holds no control script")
    return text[start:end]


# --------------------------------------------------------------------
# Eq. 2
# --------------------------------------------------------------------

def test_both_steps_follow_eq2_at_tt(cv):
    # CS1 - CS2 is +0.2 pF in xp and -0.2 pF in xn, CF 1 pF
    positive = theory.output_step(cv["vs_v"], 2.1e-12, 1.9e-12, 1e-12) * 1000
    negative = theory.output_step(cv["vs_v"], 1.9e-12, 2.1e-12, 1e-12) * 1000
    assert cv["step_pos_mv"] == pytest.approx(positive, rel=0.02)
    assert cv["step_neg_mv"] == pytest.approx(negative, rel=0.02)


def test_alternating_steps_follow_eq2_at_tt(cv):
    # xa has CS1 - CS2 = +0.2 pF in the last cycle and xb -0.2 pF
    positive = theory.output_step(cv["vs_v"], 2.1e-12, 1.9e-12, 1e-12) * 1000
    negative = theory.output_step(cv["vs_v"], 1.9e-12, 2.1e-12, 1e-12) * 1000
    assert cv["step_alt_pos_mv"] == pytest.approx(positive, rel=0.02)
    assert cv["step_alt_neg_mv"] == pytest.approx(negative, rel=0.02)


def test_alternating_front_ends_change_sign_from_cycle_to_cycle(cv):
    # one cycle before the last, xa steps down and xb up by the same Eq. 2 step
    step = theory.output_step(cv["vs_v"], 2.1e-12, 1.9e-12, 1e-12) * 1000
    assert cv["prior_alt_pos_mv"] == pytest.approx(-step, rel=0.02)
    assert cv["prior_alt_neg_mv"] == pytest.approx(step, rel=0.02)


def integrator_deck(models):
    """Two integrators of the front end's MIM units around an ideal amplifier, stepped as in sense."""
    unit = "sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1"
    lines = ["* Eq. 2 against integrators of MIM units", *models, ".param vs = 1.2",
             "Vtop top 0 PWL(0 {vs} 100n {vs} 101n 0)",
             "Vbot bot 0 PWL(0 0 100n 0 101n {vs})"]
    for sign, top, bottom in (("pos", 21, 19), ("neg", 19, 21)):
        lines += [f"XS1{sign}_{index} inn{sign} top {unit}" for index in range(top)]
        lines += [f"XS2{sign}_{index} inn{sign} bot {unit}" for index in range(bottom)]
        lines += [f"XCF{sign}_{index} inn{sign} out{sign} {unit}" for index in range(10)]

        # 120 dB of gain, and 1 TOhm across CF to set the operating point
        lines += [f"E{sign} out{sign} 0 0 inn{sign} 1e6", f"R{sign} inn{sign} out{sign} 1e12"]
    lines += [".control", "set num_threads=1", "tran 1n 500n",
              "meas tran pos_before find v(outpos) at=90n", "meas tran pos_after find v(outpos) at=490n",
              "meas tran neg_before find v(outneg) at=90n", "meas tran neg_after find v(outneg) at=490n",
              "let pos_mv = (pos_after - pos_before) * 1000", "let neg_mv = (neg_after - neg_before) * 1000",
              'echo "STEPS $&pos_mv $&neg_mv"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_eq2_against_a_second_simulation_at_tt(tmp_path):
    # Eq. 2 for 2.1 pF, 1.9 pF and 1 pF against 21, 19 and 10 MIM units around an amplifier of
    # 120 dB at tt. Only the finite gain, 1/(A beta) = 5e-6 at beta 0.2, separates the two, so a
    # factor of 2 or a swapped sign fails.
    output = ngspice.run(integrator_deck(ngspice.models("sky130", "tt")), tmp_path, "integrator")
    lines = [line for line in output.splitlines() if line.startswith("STEPS ")]
    if len(lines) != 1:
        pytest.fail(f"the integrator deck printed {len(lines)} STEPS lines")
    positive, negative = ngspice.numbers(lines[0].removeprefix("STEPS "), 2)
    assert positive == pytest.approx(theory.output_step(1.2, 2.1e-12, 1.9e-12, 1e-12) * 1000, rel=1e-3)
    assert negative == pytest.approx(theory.output_step(1.2, 1.9e-12, 2.1e-12, 1e-12) * 1000, rel=1e-3)


def test_gain_error_is_the_slope_between_the_steps(cv):
    slope = (cv["step_pos_mv"] - cv["step_neg_mv"]) / 1000 / (0.4e-12 / 1e-12 * cv["vs_v"])
    # signoff prints five digits, so the steps carry 0.01 mV
    assert cv["gain_error_pct"] == pytest.approx((slope - 1) * 100, abs=0.01)


def test_alternating_gain_error_is_the_slope_between_its_steps(cv):
    slope = (cv["step_alt_pos_mv"] - cv["step_alt_neg_mv"]) / 1000 / (0.4e-12 / 1e-12 * cv["vs_v"])
    assert cv["gain_error_alt_pct"] == pytest.approx((slope - 1) * 100, abs=0.01)


# --------------------------------------------------------------------
# Parasitic of the mass node
# --------------------------------------------------------------------

def test_every_mass_node_carries_cpar():
    text = netlisted("cv").read_text()
    loaded = re.findall(r"^C\w+ (mass\w*) 0 \{cpar\}", text, re.MULTILINE)
    assert sorted(loaded) == ["massa", "massb", "massn", "massp"]
    assert re.search(r"^\.param cpar = 0$", text, re.MULTILINE)


def test_cpar_is_zero_unless_a_row_sets_it(cv, cv_cp):
    # the charge_gain row names no cpar, so its run holds the deck's own value
    assert cv["cpar_pf"] == 0
    assert cv_cp["cpar_pf"] == pytest.approx(2)

    # 2 pF more at the input node lowers beta and with it the gain
    assert cv_cp["gain_error_pct"] < cv["gain_error_pct"]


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


# --------------------------------------------------------------------
# Headroom of the amplifier inside the front end
# --------------------------------------------------------------------

def test_cv_probes_no_net_inside_fcota():
    # a planted layout fault runs cv on a netlist where only csa's top-cell labels remain
    assert not re.search(r"\bx\w*\.\w+\.\w", control_script("cv"))


def test_sink_vds_is_the_least_folding_node_and_near_the_ac_operating_point(headroom, ac):
    sinks = [headroom[name] for name in ("sink_pa", "sink_ps", "sink_na", "sink_ns")]
    assert headroom["vds_sink_mv"] == pytest.approx(min(sinks) * 1000, abs=0.01)
    # a second simulation: the ac testbench's folding node with out held at vcm
    assert headroom["vds_sink_mv"] == pytest.approx(ac["vfold_v"] * 1000, rel=0.05)


def test_cascode_vds_is_out_less_fold2_at_the_lower_sample(headroom, cv):
    cascodes = [headroom[name] for name in ("cascode_pa", "cascode_ps", "cascode_na", "cascode_ns")]
    assert headroom["vds_cascode_mv"] == pytest.approx(min(cascodes) * 1000, abs=0.01)
    # out at the end of sense in xn is what CHs holds in the cv testbench, whose xn is the same
    assert headroom["vds_cascode_mv"] == pytest.approx((cv["hs_n"] - headroom["sink_ns"]) * 1000, abs=5)
