# ----------------------------------------------------------------------
# test_sizing_sg13g2.py    fcota sizing on SG13G2
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from test_sizing import signoff_noise

from zamtile.blocks import fcota
from zamtile.design import sizing
from zamtile.design.sizing import SizingError
from zamtile.design.tables import TableError

ROOT  = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables" / "sg13g2"
KIT   = "sg13g2"


@pytest.fixture(scope="module")
def built():
    for device in ("nfet", "pfet"):
        for corner in ("tt", "ss_hot"):
            path = BUILT / f"{device}_{corner}.csv"
            if not path.is_file():
                pytest.fail(f"{path} is missing; run make tables KIT=sg13g2")
    return BUILT


@pytest.fixture(scope="module")
def chosen(built):
    return sizing.size(built, kit=KIT)


# --------------------------------------------------------------------
# Design choices
# --------------------------------------------------------------------

def test_the_kits_corners_come_from_the_kit_file():
    assert sizing.corners_of(KIT) == {"tt": 27, "ss_hot": 125}


def test_bias_and_boosts_fit_the_current_row():
    # the pair takes 220 uA and the cascode branches 20 uA each; the bias network, the
    # reference and the four boost amplifiers share the 40 uA that remain of 300 uA
    design = sizing.design_of(KIT)
    assert design.cascode == 20.0
    assert design.bias <= 300.0 - 220.0 - 2 * design.cascode


def test_every_device_of_the_topology_is_sized(chosen):
    assert list(chosen.sizes) == [name for name, *_ in fcota.SG13G2_TOPOLOGY]


def test_sinks_are_whole_reference_units(chosen):
    reference, sink = chosen.sizes["MB0"], chosen.sizes["M3"]
    assert sink.l == reference.l
    # 130 uA over the reference's 10 uA: thirteen units of the reference's total width
    assert sink.total == pytest.approx(reference.total * 13, abs=0.01 * sink.count)


def test_tail_shares_follow_the_tail_reference(chosen):
    reference = chosen.sizes["MB2"]
    for name, current in sizing.design_of(KIT).tail_shares.items():
        assert chosen.sizes[name].w == round(reference.w * current / 5.0, 2), name
        assert chosen.sizes[name].l == reference.l, name


def test_matched_halves_and_boosts_are_sized_alike(chosen):
    sizes = chosen.sizes
    for left, right in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10")):
        assert sizes[left] == sizes[right], (left, right)
    for role in ("MQ", "MR", "MS", "MU", "MV"):
        assert sizes[f"{role}5"] == sizes[f"{role}6"], role
    for role in ("MQ", "MR", "MS", "MU", "MW", "MX", "MY", "MZ", "MV"):
        assert sizes[f"{role}9"] == sizes[f"{role}10"], role


def test_no_instance_is_wider_than_the_models_hold_a_finger(chosen):
    # the SG13G2 models are stated for fingers of 0.15 um to 10 um
    for name, size in chosen.sizes.items():
        assert 0.15 <= size.w / size.fingers <= 10.0, name


# --------------------------------------------------------------------
# Noise target and supply budget
# --------------------------------------------------------------------

def test_sizing_takes_the_smallest_tail_that_meets_the_target(chosen):
    # 200 uA of tail leaves 7.05 nV/rtHz at ss_hot in the tables, 220 uA leaves 6.77
    assert (chosen.tail, chosen.total, chosen.worst) == (220, 284.0, "ss_hot")
    assert chosen.noise["ss_hot"] == pytest.approx(6.770, abs=0.005)


def test_target_just_past_what_the_budget_allows_is_refused(built):
    # the best within 300 uA is 6.770 nV/rtHz at a 220 uA tail; the 240 uA step draws 304 uA
    with pytest.raises(SizingError, match=r"6.76 nV/rtHz is not met within 300 uA; best is 6.770 "
                                          r"nV/rtHz at ss_hot, tail 220 uA, 284 uA in all"):
        sizing.size(built, target_nv=6.76, kit=KIT)
    assert sizing.size(built, target_nv=6.78, kit=KIT).tail == 220


def test_budget_just_under_the_smallest_step_is_refused(built):
    with pytest.raises(SizingError, match=r"no tail step fits the budget of 263.9 uA"):
        sizing.size(built, budget_ua=263.9, kit=KIT)


# --------------------------------------------------------------------
# Tables that cannot be used, and a kit that is not there
# --------------------------------------------------------------------

def test_missing_table_fails(built, tmp_path):
    shutil.copy(built / "nfet_tt.csv", tmp_path)
    with pytest.raises(TableError, match="pfet_tt.csv: no such table, run make tables"):
        sizing.size(tmp_path, kit=KIT)


def test_garbled_table_fails(built, tmp_path):
    for path in built.glob("*.csv"):
        shutil.copy(path, tmp_path)
    broken = tmp_path / "nfet_ss_hot.csv"
    lines = broken.read_text().splitlines()
    lines[60] = lines[60].replace(",", ";", 1)
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=r"nfet_ss_hot.csv:61: 11 fields, header has 12"):
        sizing.size(tmp_path, kit=KIT)


def test_kit_nokit_is_refused(built):
    with pytest.raises(SizingError, match="no sizing on kit 'nokit'"):
        sizing.size(built, kit="nokit")


def test_command_line_refuses_kit_nokit(built, capsys):
    assert sizing.main([str(built), "--kit", "nokit"]) == 1
    assert "no sizing on kit 'nokit'" in capsys.readouterr().err


# --------------------------------------------------------------------
# Prediction against .noise of the whole schematic
# --------------------------------------------------------------------

@pytest.fixture(scope="module")
def trimmed(built, tmp_path_factory):
    """The sizes of the committed schematic (tests/test_fcota.py holds the two alike)."""
    return sizing.design(built, tmp_path_factory.mktemp("trim"), kit=KIT)


@pytest.fixture(scope="module")
def measured_noise():
    return signoff_noise(KIT, ("tt", "ss_hot"))


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_prediction_near_signoff_noise(built, trimmed, measured_noise, corner):
    # The tables hold the pair, the sinks and the mirror. The boost amplifiers' noise reaches the
    # folding nodes through the sinks' and the pair's output conductance and is left out, so the
    # prediction reads below .noise, by about 8 % at the schematic of the sizing.
    points = sizing.operating_points(built, corner, sizes=trimmed.sizes, kit=KIT)
    predicted = sizing.predicted_noise(points)
    thermal = sizing.eq5_at(points, corner, KIT)
    measured = measured_noise[corner]
    print(f"{corner}: tables {predicted:.3f}, Eq. 5 {thermal:.3f}, .noise {measured:.3f} nV/rtHz, "
          f"tables/.noise {predicted / measured:.3f}, Eq. 5/.noise {thermal / measured:.3f}")
    assert abs(predicted / measured - 1) <= 0.2, f"{corner}: {predicted:.3f} against {measured:.3f} nV/rtHz"
    assert predicted < measured and thermal < measured
