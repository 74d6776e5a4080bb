# ----------------------------------------------------------------------
# test_study.py    fcota operating points and output range
# ----------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import pytest

from zamtile.design import sizing, study
from zamtile.errors import ToolError
from zamtile.design.study import Corner

TT = Corner("tt", "tt", 1.8, 27)
SKY130 = study.KITS["sky130"]

SMALL = """\
.subckt fcota vdd vss inp inn out ibias
XM0_0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=54 nf=4
XM0_1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=54 nf=4
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=5 nf=1
XCC_0 out vss sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
.ends
"""


def op_output(devices=("M0", "MB0"), idd="2.8e-04", extra=""):
    lines = [f"IDD {idd}"] + [f"NODE {node} 0.5" for node in SKY130.nodes]
    lines += [f"DEVICE {name} 1e-05 2e-04 0.9 0.6 0.1" for name in devices]
    return "\n".join(lines) + extra + "\nDONE\n"


def range_output(corner, gain=80.0, skip=None, offset=0.0, rest="REST 1.0128 0.29"):
    lines = [rest]
    for level in study.levels(corner):
        if level == skip:
            continue
        lines += [f"LEVEL {level:g} {level + offset:g}", f"GAIN {gain:g}"]
    return "\n".join(lines + ["DONE"]) + "\n"


# --------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------

def test_corners_of_the_configuration_with_its_limits_first():
    found = study.corners()
    assert list(found) == ["tt", "ss_hot", "ff_cold", "ss_cold"]
    assert found["ss_cold"] == Corner("ss_cold", "ss", 1.62, -40.0, "high")
    assert found["tt"].cap == "typ"


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ToolError, match="no such configuration"):
        study.corners(tmp_path / "none.toml")


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(ToolError, match="bad.toml"):
        study.corners(path)


def test_corner_without_supply_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\n")
    with pytest.raises(ToolError, match="corner tt lacks process, vdd or temp"):
        study.corners(path)


def test_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("name = 'x'\n")
    with pytest.raises(ToolError, match="no corner"):
        study.corners(path)


# --------------------------------------------------------------------
# Devices and decks
# --------------------------------------------------------------------

def test_repeated_instances_are_counted(tmp_path):
    path = tmp_path / "fcota.spice"
    path.write_text(SMALL)
    assert study.devices(path) == {"M0": (2, "sky130_fd_pr__pfet_01v8"), "MB0": (1, "sky130_fd_pr__nfet_01v8")}


def test_instances_out_of_order_fail(tmp_path):
    path = tmp_path / "fcota.spice"
    path.write_text(SMALL.replace("XM0_0 ", "XM0_2 ", 1))
    with pytest.raises(ToolError, match="XM0_2 is out of order"):
        study.devices(path)


def test_netlist_without_devices_fails(tmp_path):
    path = tmp_path / "fcota.spice"
    path.write_text(".subckt fcota a b\n.ends\n")
    with pytest.raises(ToolError, match="no MOS device"):
        study.devices(path)
    with pytest.raises(ToolError, match="run make netlists"):
        study.devices(tmp_path / "none.spice")


def test_operating_point_deck_scales_the_first_instance(tmp_path):
    path = tmp_path / "fcota.spice"
    path.write_text(SMALL)
    deck = study.op_deck(path, TT, study.devices(path), "/pdk")
    assert deck.startswith("* fcota operating point at tt\n")
    assert ".lib /pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt" in deck
    assert f".include {Path(SKY130.levels).resolve()}" in deck and "Vcm cm 0 {vcm}" in deck
    assert "let id_M0 = abs(@m.x1.xm0_0.msky130_fd_pr__pfet_01v8[id]) * 2" in deck
    assert "let gm_MB0 = @m.x1.xmb0.msky130_fd_pr__nfet_01v8[gm] * 1" in deck


def test_missing_level_file_fails(tmp_path):
    path = tmp_path / "fcota.spice"
    path.write_text(SMALL)
    with pytest.raises(ToolError, match="none.spice: no such parameter file"):
        study.range_deck(path, TT, "/pdk", tmp_path / "none.spice")


def test_levels_cover_the_supply_inside_the_edges():
    assert study.levels(TT)[0] == 0.1 and study.levels(TT)[-1] == 1.7 and len(study.levels(TT)) == 161
    assert study.levels(Corner("ss_hot", "ss", 1.62, 125))[-1] == 1.52


# --------------------------------------------------------------------
# Parsing
# --------------------------------------------------------------------

def test_operating_point_is_read():
    point = study.parse_op(op_output(), "tt", {"M0": None, "MB0": None})
    assert point.idd == pytest.approx(2.8e-4)
    assert point.devices["M0"].gm_id == pytest.approx(20.0)
    assert point.devices["M0"].headroom == pytest.approx(0.5)


@pytest.mark.parametrize("output, message", [
    (op_output().replace("DONE\n", ""), "stopped before the end"),
    (op_output(devices=("M0",)), "no figure for MB0 at tt"),
    (op_output(idd="nan"), "not finite"),
    (op_output(idd="2.8e-04x"), "unparsable figure"),
    (op_output().replace("IDD 2.8e-04\n", ""), "no supply current at tt"),
    (op_output().replace("DEVICE M0 1e-05", "DEVICE M0 -1e-05"), "M0 at tt: current"),
    (op_output().replace("DEVICE M0 1e-05 2e-04 0.9 0.6 0.1", "DEVICE M0 1e-05 2e-04 0.9 0.6"), "expected 5 figures"),
    (op_output().replace("NODE tail 0.5\n", ""), "no figure for tail"),
    (op_output(extra="\nLEVEL 0.1 0.1"), "unexpected LEVEL line"),
])
def test_broken_operating_point_fails(output, message):
    with pytest.raises(ToolError, match=message):
        study.parse_op(output, "tt", {"M0": None, "MB0": None})


def test_range_sweep_is_read():
    sweep = study.parse_range(range_output(TT), TT)
    assert len(sweep.points) == 161 and sweep.points[0] == (0.1, 0.1, 80.0)
    assert (sweep.vcm, sweep.band) == (1.0128, 0.29)


@pytest.mark.parametrize("output, message", [
    (range_output(TT, rest=""), "no rest level"),
    (range_output(TT, rest="REST 1.0128"), "expected 2 figures"),
    (range_output(TT, rest="REST 1.0128 nan"), "not finite"),
    (range_output(TT, skip=0.5), "160 output levels of 161"),
    (range_output(TT).replace("DONE\n", ""), "stopped before the end"),
    (range_output(TT).replace("GAIN 80\n", "", 1), "without its gain|unexpected"),
    (range_output(TT).replace("GAIN 80", "GAIN x", 1), "unparsable figure"),
])
def test_broken_range_sweep_fails(output, message):
    with pytest.raises(ToolError, match=message):
        study.parse_range(output, TT)


# --------------------------------------------------------------------
# Output range
# --------------------------------------------------------------------

def sweep_of(gains, step=0.1):
    return [(round(index * step, 6), round(index * step, 6), gain) for index, gain in enumerate(gains)]


def test_range_is_the_span_around_rest():
    sweep = sweep_of([60, 71, 75, 80, 75, 72, 65])
    assert study.output_range(sweep, 0.3) == (0.1, 0.5)


def test_range_does_not_follow_the_order_of_the_sweep():
    sweep = sweep_of([60, 71, 75, 80, 75, 72, 65])
    assert study.output_range(list(reversed(sweep)), 0.3) == (0.1, 0.5)


def test_range_edges_just_at_and_just_past_the_limit():
    assert study.output_range(sweep_of([69.99, 70.0, 80, 70.0, 69.99]), 0.2) == (0.1, 0.3)


def test_second_island_of_gain_is_not_joined():
    assert study.output_range(sweep_of([80, 80, 60, 80, 80]), 0.0) == (0.0, 0.1)


def test_rest_below_the_limit_gives_no_range():
    assert study.output_range(sweep_of([80, 69.9, 80]), 0.1) is None


@pytest.mark.parametrize("miss, expected", [
    (+0.0011, (0.0, 0.2)),
    (+0.0009, (0.0, 0.3)),
    (-0.0011, (0.0, 0.2)),
    (-0.0009, (0.0, 0.3)),
])
def test_level_missed_by_the_servo_is_outside(miss, expected):
    sweep = sweep_of([80, 80, 80, 80])
    sweep[3] = (0.3, 0.3 + miss, 80)
    assert study.output_range(sweep, 0.1) == expected


def test_empty_sweep_fails():
    with pytest.raises(ToolError, match="empty"):
        study.output_range([], 0.9)


def test_gain_is_interpolated_between_levels():
    sweep = sweep_of([60, 70, 80])
    assert study.gain_at(sweep, 0.1) == pytest.approx(70.0)
    assert study.gain_at(sweep, 0.125) == pytest.approx(72.5)
    assert study.gain_at(list(reversed(sweep)), 0.175) == pytest.approx(77.5)


@pytest.mark.parametrize("level", [-0.001, 0.201])
def test_gain_outside_the_sweep_fails(level):
    with pytest.raises(ToolError, match="outside the output range sweep"):
        study.gain_at(sweep_of([60, 70, 80]), level)


# --------------------------------------------------------------------
# Range against the band
# --------------------------------------------------------------------

def band_row(low=0.60, high=1.38, vcm=1.0, band=0.29, corner="tt", vdd=1.8):
    return study.BandRow(corner, vdd, None if low is None else (low, high), vcm, band, 80.0)


def test_band_of_the_sense_step():
    assert study.band_required(1.8) == pytest.approx(0.29)
    assert study.band_required(1.62) == pytest.approx(0.254)
    assert study.band_required(1.98) == pytest.approx(0.326)


@pytest.mark.parametrize("low, high, passed", [
    (0.709, 1.40, True),        # low edge 1 mV inside the band's lower end
    (0.711, 1.40, False),       # 1 mV outside
    (0.60, 1.291, True),        # high edge 1 mV inside the band's upper end
    (0.60, 1.289, False),       # 1 mV outside
    (0.71, 1.29, True),         # both edges exactly on the band
])
def test_edges_just_inside_and_outside_the_band(low, high, passed):
    row = band_row(low, high)
    assert row.passed is passed
    assert row.margins == pytest.approx((0.71 - low, high - 1.29), abs=1e-9)


def test_corner_without_a_range_fails():
    row = band_row(low=None)
    assert row.margins is None and row.middle is None and not row.passed


def band_sweep(corner, vcm, band, low, high):
    points = [(level, level, 80.0 if low - 1e-9 <= level <= high + 1e-9 else 60.0) for level in study.levels(corner)]
    return study.Sweep(corner, vcm, band, points)


CORNERS = {"tt": TT, "ss_hot": Corner("ss_hot", "ss", 1.62, 125)}


def test_band_report_from_the_sweeps():
    sweeps = {"tt": band_sweep(TT, 1.0128, 0.29, 0.60, 1.38),
              "ss_hot": band_sweep(CORNERS["ss_hot"], 0.97032, 0.254, 0.78, 1.16)}
    rows = study.band_report(CORNERS, sweeps)
    assert [row.corner for row in rows] == ["tt", "ss_hot"]
    assert rows[0].span == (0.6, 1.38) and rows[0].passed
    assert rows[1].margins == pytest.approx((-0.06368, -0.06432)) and not rows[1].passed
    table = study.band_table(rows)
    assert re.search(r"^tt +1\.80 +0\.60 +1\.38 +0\.990 +1\.013 +80\.0 +0\.290 +123 +77 +pass$", table, re.MULTILINE)
    assert re.search(r"^ss_hot .* +-64 +-64 +fail$", table, re.MULTILINE)
    assert table.endswith("least margin: -64 mV at ss_hot, high side")


def test_rest_level_below_the_gain_gives_a_failing_corner():
    sweeps = {"tt": band_sweep(TT, 0.5, 0.29, 0.60, 1.38),
              "ss_hot": band_sweep(CORNERS["ss_hot"], 0.97, 0.254, 0.60, 1.30)}
    rows = study.band_report(CORNERS, sweeps)
    assert rows[0].span is None and not rows[0].passed and rows[1].passed
    assert "least margin: no 70 dB range around vcm at tt" in study.band_table(rows)


def test_corner_without_its_sweep_fails():
    with pytest.raises(ToolError, match="no output range sweep at ss_hot"):
        study.band_report(CORNERS, {"tt": band_sweep(TT, 1.0, 0.29, 0.6, 1.38)})


@pytest.mark.parametrize("vcm, band, message", [
    (1.0, 0.2, "band at tt is 200.0 mV, where the sense step needs 290.0 mV"),
    (1.0, 0.2902, "band at tt is 290.2 mV"),
    (math.nan, 0.29, "not usable at tt"),
    (1.0, -0.29, "not usable at tt"),
])
def test_garbled_rest_or_band_fails(vcm, band, message):
    with pytest.raises(ToolError, match=message):
        study.band_report({"tt": TT}, {"tt": band_sweep(TT, vcm, band, 0.6, 1.38)})


def test_band_within_a_tenth_of_a_millivolt_is_taken():
    rows = study.band_report({"tt": TT}, {"tt": band_sweep(TT, 1.0, 0.29009, 0.6, 1.38)})
    assert rows[0].passed


@pytest.mark.parametrize("rows, expected", [
    ([band_row(0.70, 1.38), band_row(0.60, 1.20, corner="ss_hot")], ("ss_hot", "high", -0.09)),
    ([band_row(0.60, 1.20), band_row(0.70, 1.38, corner="ss_hot")], ("tt", "high", -0.09)),
    ([band_row(0.69, 1.32)], ("tt", "low", 0.02)),
    ([band_row(0.68, 1.30)], ("tt", "high", 0.01)),
    ([band_row(0.70, 1.30), band_row(corner="ss_hot")], ("tt", "low", 0.01)),
    ([band_row(0.70, 1.38), band_row(0.60, 1.30, corner="ss_hot")], ("tt", "low", 0.01)),
    ([band_row(0.70, 1.38), band_row(low=None, corner="ss_hot")], ("ss_hot", "none", None)),
])
def test_least_margin_in_either_order(rows, expected):
    corner, side, margin = study.least_margin(rows)
    assert (corner, side) == expected[:2]
    assert margin == pytest.approx(expected[2], abs=1e-9) if expected[2] is not None else margin is None


def test_least_margin_of_nothing_fails():
    with pytest.raises(ToolError, match="no corner"):
        study.least_margin([])


def test_fit_passes_through_the_middle_at_both_ends_of_the_supply():
    rows = [band_row(0.60, 1.38), band_row(0.78, 1.16, corner="ss_hot", vdd=1.62),
            band_row(0.49, 1.62, corner="ff_cold", vdd=1.98), band_row(0.51, 1.28, corner="ss_cold", vdd=1.62)]
    base, slope = study.fit_levels(rows)
    assert (base, slope) == (0.588, 0.236)
    assert base + slope * 1.62 == pytest.approx(0.97, abs=0.001)
    assert base + slope * 1.98 == pytest.approx(1.055, abs=0.001)


@pytest.mark.parametrize("first, second", [((0.78, 1.16), (0.51, 1.28)), ((0.51, 1.28), (0.78, 1.16))])
def test_fit_takes_the_range_that_the_corners_share_in_either_order(first, second):
    rows = [band_row(*first, corner="ss_hot", vdd=1.62), band_row(*second, corner="ss_cold", vdd=1.62),
            band_row(0.50, 1.60, corner="ff_cold", vdd=1.98)]
    base, slope = study.fit_levels(rows)
    assert base + slope * 1.62 == pytest.approx(0.97, abs=0.001)


def test_fit_without_a_range_or_a_second_supply_fails():
    with pytest.raises(ToolError, match="no 70 dB range at ss_hot, so no fit"):
        study.fit_levels([band_row(), band_row(low=None, corner="ss_hot", vdd=1.62)])
    with pytest.raises(ToolError, match="same supply"):
        study.fit_levels([band_row(), band_row(corner="tt_hot")])


# --------------------------------------------------------------------
# Testbenches
# --------------------------------------------------------------------

BENCHES = sorted(path for path in Path("xschem/sky130").glob("*.sch") if path.stem not in ("fcota", "csa"))


def test_every_testbench_takes_its_levels_from_the_parameter_file():
    assert {path.stem for path in BENCHES} >= {"ac", "noise", "op", "swing"}
    for path in BENCHES:
        text = path.read_text()
        assert f'value=".include {SKY130.levels}\n' in text, path
        assert "vdd/2" not in text and ".param vcm" not in text and ".param band" not in text, path


# --------------------------------------------------------------------
# Headroom of the signal path
# --------------------------------------------------------------------

def point_with(headrooms):
    devices = {name: study.Device(name, 1e-5, 1e-4, 0.9, 0.5, 0.5 - headrooms.get(name, 0.3))
               for name in study.STACK}
    return study.OperatingPoint("tt", 2.8e-4, {}, devices)


@pytest.mark.parametrize("headrooms, expected", [
    ({"M5": 0.05, "M6": 0.10}, "M5"),
    ({"M5": 0.10, "M6": 0.05}, "M6"),
    ({"M5": -0.06, "M3": 0.05}, "M5"),
])
def test_least_headroom_is_found_in_either_order(headrooms, expected):
    assert study.least(point_with(headrooms))[0] == expected


def test_equal_headroom_names_the_first_of_the_stack():
    assert study.least(point_with({"M9": 0.01, "M4": 0.01}))[0] == "M4"


def test_headroom_table_has_a_column_a_corner():
    table = study.headroom_table([point_with({"M5": -0.061}), point_with({})])
    assert re.search(r"^M5 +-61 +300$", table, re.MULTILINE)
    assert re.search(r"^least +M5 +M0$", table, re.MULTILINE)


# --------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------

def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="empty: ngspice is not installed"):
        study.simulate("* empty\n.end\n", tmp_path, "empty")


def test_simulator_error_fails(tmp_path):
    deck = "* broken\nX1 a b missing_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ToolError, match="broken: ngspice"):
        study.simulate(deck, tmp_path, "broken")


def test_missing_model_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ToolError, match="no model library"):
        study.pdk()


# --------------------------------------------------------------------
# Against a second simulation and the tables
# --------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench_figures():
    """Figures printed by the ac, op and swing testbenches at tt, from signoff on the same schematic."""
    found = {}
    for bench in ("ac", "op", "swing"):
        result = subprocess.run(["signoff", "sim", "signoff/csa_sky130.toml", bench, "--corner", "tt",
                                 "--schematic"], capture_output=True, text=True)
        for name, value in re.findall(r"\b(\w+)=([-0-9.e+]+)", result.stdout):
            found.setdefault(name, float(value))
    missing = {"gain_db", "vfold_v", "idd_ua", "gain_low_db", "gain_high_db", "out_low_v", "out_high_v"} - set(found)
    assert not missing, f"signoff sim printed no {sorted(missing)}"
    return found


@pytest.fixture(scope="module")
def tt_point(netlist, tmp_path_factory):
    return study.operating_point(netlist, study.corners()["tt"], tmp_path_factory.mktemp("op"), study.pdk())


def test_operating_point_against_the_testbenches_and_the_tables(tt_point, bench_figures):
    point = tt_point

    # signoff runs the kit's combined models and the study its model library
    assert point.idd * 1e6 == pytest.approx(bench_figures["idd_ua"], rel=0.01)
    lower = min(point.devices["M3"].vds, point.devices["M4"].vds)
    assert lower == pytest.approx(bench_figures["vfold_v"], abs=0.01)

    pair = sizing.operating_points(Path("build/tables/sky130"), "tt",
                                   {"tail": point.devices["M0"].id * 1e6, "sink": point.devices["M3"].id * 1e6})
    assert point.devices["M1"].gm_id == pytest.approx(pair["pair"].gm_id, rel=0.05)
    assert point.devices["M1"].vdsat == pytest.approx(pair["pair"].vdsat, rel=0.1)


@pytest.fixture(scope="module")
def tt_sweep(netlist, tmp_path_factory):
    return study.sweep_range(netlist, study.corners()["tt"], tmp_path_factory.mktemp("range"), study.pdk())


def test_gain_at_rest_against_the_ac_bench(tt_sweep, bench_figures):
    assert study.gain_at(tt_sweep.points, tt_sweep.vcm) == pytest.approx(bench_figures["gain_db"], abs=1.0)
    low, high = study.output_range(tt_sweep.points, tt_sweep.vcm)
    assert low < tt_sweep.vcm < high


def test_floor_follows_the_folding_node_and_the_cascode(tt_point, tt_sweep):
    # vfold_v as the ac testbench takes it, the lower folding node, and M6's Vdsat from the same point
    vfold = min(tt_point.nodes["fold1"], tt_point.nodes["fold2"])
    expected = vfold + tt_point.devices["M6"].vdsat
    low, _ = study.output_range(tt_sweep.points, tt_sweep.vcm)
    print(f"tt floor {low:.3f} V, vfold {vfold:.3f} V + Vdsat(M6) {tt_point.devices['M6'].vdsat:.3f} V "
          f"= {expected:.3f} V")
    assert low == pytest.approx(expected, abs=0.1)


def test_swing_bench_against_the_study(tt_sweep, bench_figures):
    # the levels catch a swapped sign or edge; the gains, a figure measured elsewhere than at 10 Hz
    low, high = tt_sweep.vcm - tt_sweep.band, tt_sweep.vcm + tt_sweep.band
    assert bench_figures["out_low_v"] == pytest.approx(low, abs=1e-3)
    assert bench_figures["out_high_v"] == pytest.approx(high, abs=1e-3)
    assert bench_figures["gain_low_db"] == pytest.approx(study.gain_at(tt_sweep.points, low), abs=1.0)
    assert bench_figures["gain_high_db"] == pytest.approx(study.gain_at(tt_sweep.points, high), abs=1.0)
