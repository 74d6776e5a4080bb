# ----------------------------------------------------------------------
# test_study.py    fcota operating points and output range
# ----------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from zamtile.design import sizing, study
from zamtile.errors import ToolError
from zamtile.design.study import Corner

NETLIST = Path("build/xschem/sky130/fcota.spice")
TT = Corner("tt", "tt", 1.8, 27)

SMALL = """\
.subckt fcota vdd vss inp inn out ibias
XM0_0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=54 nf=4
XM0_1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=54 nf=4
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=5 nf=1
XCC_0 out vss sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
.ends
"""


def op_output(devices=("M0", "MB0"), idd="2.8e-04", extra=""):
    lines = [f"IDD {idd}"] + [f"NODE {node} 0.5" for node in study.NODES]
    lines += [f"DEVICE {name} 1e-05 2e-04 0.9 0.6 0.1" for name in devices]
    return "\n".join(lines) + extra + "\nDONE\n"


def range_output(corner, gain=80.0, skip=None, offset=0.0):
    lines = []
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
    assert found["ss_cold"] == Corner("ss_cold", "ss", 1.62, -40.0)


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
    assert "let id_M0 = abs(@m.x1.xm0_0.msky130_fd_pr__pfet_01v8[id]) * 2" in deck
    assert "let gm_MB0 = @m.x1.xmb0.msky130_fd_pr__nfet_01v8[gm] * 1" in deck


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
    assert len(sweep) == 161 and sweep[0] == (0.1, 0.1, 80.0)


@pytest.mark.parametrize("output, message", [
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


def test_level_missed_by_the_servo_is_outside():
    sweep = sweep_of([80, 80, 80, 80])
    sweep[3] = (0.3, 0.3 + 0.0011, 80)
    assert study.output_range(sweep, 0.1) == (0.0, 0.2)
    sweep[3] = (0.3, 0.3 + 0.0009, 80)
    assert study.output_range(sweep, 0.1) == (0.0, 0.3)


def test_empty_sweep_fails():
    with pytest.raises(ToolError, match="empty"):
        study.output_range([], 0.9)


# --------------------------------------------------------------------
# Rest level and the band that the range must hold
# --------------------------------------------------------------------

def test_rest_level_and_band_by_hand():
    # vcm = 0.56 V + vdd/4; band = (vdd - 0.6 V) x 0.2 + 50 mV
    assert [study.vcm(vdd) for vdd in (1.62, 1.8, 1.98)] == [0.965, 1.01, 1.055]
    assert [round(study.band(vdd), 6) for vdd in (1.62, 1.8, 1.98)] == [0.254, 0.29, 0.326]


@pytest.mark.parametrize("bench", ["ac", "noise", "op"])
def test_benches_hold_out_at_the_study_rest_level(bench):
    text = Path(f"xschem/sky130/{bench}.sch").read_text()
    formula = f"{study.VCM_BASE:g}+{study.VCM_SLOPE:g}*vdd"
    assert f"name=Vcm value=\\{{{formula}\\}}" in text
    assert f".nodeset v(out)='{formula}'" in text


def test_spare_on_each_side():
    assert study.spare((0.60, 1.30), 0.95, 0.25) == (0.1, 0.1)
    assert study.spare((0.70, 1.20), 0.95, 0.25) == (0.0, 0.0)
    assert study.spare((0.71, 1.25), 0.95, 0.25) == (-0.01, 0.05)


@pytest.mark.parametrize("span, message", [(None, "no output range"), ((1.2, 0.7), "upside down")])
def test_spare_of_a_missing_or_garbled_range_fails(span, message):
    with pytest.raises(ToolError, match=message):
        study.spare(span, 0.95, 0.25)


def test_spare_just_at_and_just_past_the_margin():
    assert study.misses({"ss_hot": (0.04, 0.05)}) == []
    assert study.misses({"ss_hot": (0.039, 0.05)}) == ["ss_hot"]
    assert study.misses({"ss_hot": (0.05, 0.039)}) == ["ss_hot"]


def test_misses_name_every_short_corner_in_either_order():
    spares = {"tt": (0.2, 0.1), "ss_hot": (0.03, 0.06), "ss_cold": (0.09, -0.01)}
    assert study.misses(spares) == ["ss_hot", "ss_cold"]
    assert study.misses(dict(reversed(list(spares.items())))) == ["ss_cold", "ss_hot"]


def test_corner_without_a_range_is_a_miss():
    corner = Corner("ss_hot", "ss", 1.62, 125)
    sweep = [(level, level, 60.0) for level in study.levels(corner)]
    table, spares = study.range_table({"ss_hot": corner}, {"ss_hot": sweep})
    assert re.search(r"^ss_hot +none +none +0.965 +60.0 +0.254 +none +none$", table, re.MULTILINE)
    assert study.misses(spares) == ["ss_hot"]


def test_range_table_gives_the_spare_beyond_the_band():
    corner = Corner("ss_hot", "ss", 1.62, 125)
    sweep = [(level, level, 75.0 if 0.66 <= level <= 1.27 else 60.0) for level in study.levels(corner)]
    table, spares = study.range_table({"ss_hot": corner}, {"ss_hot": sweep})
    assert spares["ss_hot"] == (0.051, 0.051)
    assert re.search(r"^ss_hot +0.66 +1.27 +0.965 +75.0 +0.254 +51 +51$", table, re.MULTILINE)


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
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists")
    return NETLIST


@pytest.fixture(scope="module")
def bench_figures():
    """Figures printed by the ac and op testbenches at tt, from signoff on the same schematic."""
    found = {}
    for bench in ("ac", "op"):
        result = subprocess.run(["signoff", "sim", "signoff/csa_sky130.toml", bench, "--corner", "tt",
                                 "--schematic"], capture_output=True, text=True)
        for name, value in re.findall(r"\b(\w+)=([-0-9.e+]+)", result.stdout):
            found.setdefault(name, float(value))
    missing = {"gain_db", "vfold_v", "idd_ua"} - set(found)
    assert not missing, f"signoff sim printed no {sorted(missing)}"
    return found


def test_operating_point_against_the_testbenches_and_the_tables(netlist, bench_figures, tmp_path):
    point = study.operating_point(netlist, study.corners()["tt"], tmp_path, study.pdk())

    # signoff runs the kit's combined models and the study its model library
    assert point.idd * 1e6 == pytest.approx(bench_figures["idd_ua"], rel=0.01)
    lower = min(point.devices["M3"].vds, point.devices["M4"].vds)
    assert lower == pytest.approx(bench_figures["vfold_v"], abs=0.01)

    pair = sizing.operating_points(Path("build/tables/sky130"), "tt",
                                   {"tail": point.devices["M0"].id * 1e6, "sink": point.devices["M3"].id * 1e6})
    assert point.devices["M1"].gm_id == pytest.approx(pair["pair"].gm_id, rel=0.05)
    assert point.devices["M1"].vdsat == pytest.approx(pair["pair"].vdsat, rel=0.1)


def test_gain_at_rest_against_the_ac_bench(netlist, bench_figures, tmp_path):
    corner = study.corners()["tt"]
    sweep = study.sweep_range(netlist, corner, tmp_path, study.pdk())
    vcm = study.vcm(corner.vdd)
    rest = [gain for level, _, gain in sweep if abs(level - vcm) < 1e-6]
    assert rest and rest[0] == pytest.approx(bench_figures["gain_db"], abs=1.0)
    low, high = study.output_range(sweep, vcm)
    assert low < vcm < high
