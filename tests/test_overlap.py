# ----------------------------------------------------------------------
# test_overlap.py    charge gain without the plate double count
# ----------------------------------------------------------------------

import json

import pytest

import zamtile
from zamtile.design import overlap
from zamtile.design.overlap import OverlapError

HEADER = "row,where,value,unit,netlist\n"
WHERE = "cfb=1p csense=2p fsample=1meg"


def values(tmp_path, lines, header=HEADER):
    path = tmp_path / "values.csv"
    path.write_text(header + "".join(f"{line}\n" for line in lines))
    return path


def every_row(value="-3.0"):
    return [f"{row},{corner} {WHERE},{value},%,layout" for row in overlap.ROWS for corner in ("tt", "ss_hot")]


# --------------------------------------------------------------------
# Calculated from the formulas
# --------------------------------------------------------------------

def test_correction_of_a_calculated_case():
    # CF read as 1.0 pF + 50 fF: a true gain of exactly 1 reads 1/1.05, -4.762 %
    assert overlap.corrected(-100 * (1 - 1 / 1.05), 50e-15, 1e-12) == pytest.approx(0.0, abs=1e-9)
    # -3 % read with 40 fF over 1.12 pF: 0.97 x 1.035714 - 1 = +0.4643 %
    assert overlap.corrected(-3.0, 40e-15, 1.12e-12) == pytest.approx(0.46429, rel=1e-4)


def test_no_double_count_changes_nothing():
    assert overlap.corrected(-1.25, 0.0, 1e-12) == pytest.approx(-1.25, abs=1e-12)


def test_drawn_overlap_of_a_caparray_is_its_top_plates_over_the_mim(tmp_path):
    # one 10 um unit: Magic's top plate lies 0.195 um inside capm on every side, 9.61 um square
    array = zamtile.caparray(zamtile.kit("sky130"), units=[1], w=10, l=10, dummies=0, name="holder")
    gds = array.write(tmp_path / "holder.gds")["gds"]
    record = {"kit": "sky130", "cell": "holder", "instances": [{"name": "c", "offset": [0, 0],
                                                               "intent": array.intent}]}
    gds.with_suffix(".json").write_text(json.dumps(record))
    double, nominal = overlap.plate_overlap(gds, "c")
    assert double == pytest.approx(9.61 ** 2 * 0.08403e-15, rel=0.02)
    assert nominal == pytest.approx(array.intent["groups"]["C1"]["nominal_ff"] * 1e-15)


# --------------------------------------------------------------------
# Limits and the worst row
# --------------------------------------------------------------------

@pytest.mark.parametrize("value, passed", [(2.0, True), (2.0001, False), (-2.0, True), (-2.0001, False)])
def test_corrected_figure_is_judged_at_the_limit(value, passed):
    rows, worst = overlap.judge({("charge_gain", f"tt {WHERE}"): value}, 0.0, 1e-12, 0.0)
    assert rows[0][4] is passed and worst[3] == pytest.approx(value)


@pytest.mark.parametrize("first, second", [(-1.5, -2.5), (-2.5, -1.5)])
def test_worst_row_is_the_largest_corrected_error_in_either_order(first, second):
    found = {("charge_gain", f"tt {WHERE}"): first, ("charge_gain", f"ss_hot {WHERE}"): second}
    _, worst = overlap.judge(found, 0.0, 1e-12, 0.0)
    assert worst[3] == pytest.approx(-2.5)


def test_largest_feedback_capacitance_gives_the_smaller_correction():
    rows, _ = overlap.judge({("charge_gain", f"tt {WHERE}"): -3.0}, 40e-15, 1e-12, 0.12)
    assert rows[0][3] == pytest.approx(overlap.corrected(-3.0, 40e-15, 1.12e-12))
    assert rows[0][3] < overlap.corrected(-3.0, 40e-15, 1e-12)


def test_values_file_gives_every_extracted_row(tmp_path):
    lines = every_row() + [f"charge_gain,tt {WHERE},-0.1,%,schematic", "dc_gain,tt cload=2p,80,dB,layout"]
    found = overlap.read_rows(values(tmp_path, lines))
    assert len(found) == 6 and set(found.values()) == {-3.0}


# --------------------------------------------------------------------
# Missing and garbled inputs
# --------------------------------------------------------------------

@pytest.mark.parametrize("lines, header, words", [
    (every_row()[1:], HEADER, "charge_gain lacks tt"),
    ([line for line in every_row() if not line.startswith("charge_gain_alt")], HEADER, "no extracted charge_gain_alt"),
    (every_row() + [every_row()[0]], HEADER, "a second charge_gain at tt"),
    (every_row("-3.0x"), HEADER, "is not a number"),
    ([line.replace(",%,", ",pct,") for line in every_row()], HEADER, "not %"),
    (every_row(), "row,where,value\n", "not a values table"),
])
def test_garbled_values_are_refused(tmp_path, lines, header, words):
    with pytest.raises(OverlapError, match=words):
        overlap.read_rows(values(tmp_path, lines, header))


@pytest.mark.parametrize("call", [
    lambda: overlap.corrected(float("nan"), 0, 1e-12),
    lambda: overlap.corrected(-1, -1e-15, 1e-12),
    lambda: overlap.corrected(-1, 1e-15, 0),
    lambda: overlap.corrected(-1, True, 1e-12),
])
def test_inputs_that_are_no_capacitance_are_refused(call):
    with pytest.raises(OverlapError):
        call()


def test_missing_files_give_status_2(tmp_path, capsys):
    assert overlap.main([str(tmp_path / "none.gds"), str(tmp_path / "none.csv")]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("overlap: ")


def test_an_instance_that_is_not_in_the_record_is_refused(tmp_path):
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"")
    gds.with_suffix(".json").write_text(json.dumps({"kit": "sky130", "cell": "block", "instances": []}))
    with pytest.raises(OverlapError, match="no group C1 of an instance cf"):
        overlap.plate_overlap(gds, "cf")


def test_a_kit_of_no_known_overlap_is_refused(tmp_path):
    gds = tmp_path / "block.gds"
    gds.with_suffix(".json").write_text(json.dumps({"kit": "nokit", "cell": "block", "instances": []}))
    with pytest.raises(OverlapError):
        overlap.plate_overlap(gds, "cf")
