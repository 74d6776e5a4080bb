# ----------------------------------------------------------------------
# test_study_sg13g2.py    fcota study on SG13G2, settling and boost gain
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from zamtile.design import study
from zamtile.design.study import Corner, Device, Loop, OperatingPoint, Settling
from zamtile.errors import ToolError

KIT = "sg13g2"
TT = Corner("tt", "tt", 1.2, 27)
SS_HOT = Corner("ss_hot", "ss", 1.08, 125, "wcs")

SMALL = """\
** sch_path: fcota.sch
.subckt fcota vdd vss inp inn out ibias
XM2_0 fold2 inn tail tail sg13_lv_pmos w=15u l=1u ng=2 m=1
XM2_1 fold2 inn tail tail sg13_lv_pmos w=15u l=1u ng=2 m=1
XM5 mir vcn1 fold1 vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1
XM6_0 out vcn2 fold2 vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1
XM6_1 out vcn2 fold2 vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1
XM9 mir vcp1 a vdd sg13_lv_pmos w=20u l=0.5u ng=1 m=1
XM10 out vcp2 b vdd sg13_lv_pmos w=20u l=0.5u ng=1 m=1
XMQ6 q6t vbp vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XMR6 q6d vfr q6t vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMS6 vcn2 fold2 q6t vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
XMU6 q6d q6d vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XMV6 vcn2 q6d vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XCB6_0 vcn2 vss cap_cmim w=20u l=20u m=1
XCB6_1 vcn2 vss cap_cmim w=20u l=20u m=1
.ends
"""


@pytest.fixture
def small(tmp_path):
    path = tmp_path / "fcota.spice"
    path.write_text(SMALL)
    return path


def point_of(nodes=None, devices=None, corner="tt"):
    nodes = {node: 0.5 for node in study.SG13G2_NODES} | (nodes or {})
    return OperatingPoint(corner, 2.7e-4, nodes, devices or {})


# --------------------------------------------------------------------
# Kits
# --------------------------------------------------------------------

def test_unknown_kit_is_refused():
    with pytest.raises(ToolError, match="no kit 'nokit'; kits: sky130, sg13g2"):
        study.kit_of("nokit")
    with pytest.raises(ToolError, match="no kit 'nokit'"):
        study.corners(kit="nokit")
    with pytest.raises(ToolError, match="no kit 'nokit'"):
        study.band_required(1.2, "nokit")


def test_unknown_kit_fails_on_the_command_line(small, capsys):
    assert study.main([str(small), "--kit", "nokit"]) == 1
    assert "no kit 'nokit'" in capsys.readouterr().err


def test_each_kit_has_its_own_constants():
    sky130, sg13g2 = study.KITS["sky130"], study.KITS["sg13g2"]
    assert (sky130.vref, sky130.sense_drop, sky130.gain_min, sky130.limits) == (0.3, 0.6, 70.0, (70.0,))
    assert (sg13g2.vref, sg13g2.sense_drop, sg13g2.gain_min, sg13g2.limits) == (0.25, 0.5, 60.0, (60.0, 70.0))
    assert sg13g2.levels == "xschem/sg13g2/levels.spice" and sg13g2.config == "signoff/csa_sg13g2.toml"
    assert study.models(KIT) == {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def test_corners_of_the_configuration_with_their_mim_corners():
    found = study.corners(kit=KIT)
    assert list(found) == ["tt", "ss_hot", "ff_cold", "ss_cold"]
    assert found["ss_hot"] == SS_HOT
    assert [corner.cap for corner in found.values()] == ["typ", "wcs", "bcs", "wcs"]


def test_level_file_holds_the_fitted_line_and_the_band():
    text = Path(study.KITS[KIT].levels).read_text()
    assert re.search(r"^\.param vcm_base  = 0\.270$", text, re.MULTILINE)
    assert re.search(r"^\.param vcm_slope = 0\.292$", text, re.MULTILINE)
    assert ".param band      = '(vdd - 0.5) * 0.2 + 0.05'" in text


# --------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------

def test_devices_of_the_kit_are_counted(small):
    found = study.devices(small, KIT)
    assert found["M2"] == (2, "sg13_lv_pmos") and found["M6"] == (2, "sg13_lv_nmos") and found["MQ6"][0] == 1
    with pytest.raises(ToolError, match="no MOS device"):
        study.devices(small)


def test_operating_point_deck_probes_the_psp_instances(small):
    deck = study.op_deck(small, SS_HOT, study.devices(small, KIT), "/pdk", kit=KIT)
    assert ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in deck
    assert ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs" in deck
    assert f".include {Path(study.KITS[KIT].levels).resolve()}" in deck
    assert "let id_M6 = abs(@n.x1.xm6_0.nsg13_lv_nmos[ids]) * 2" in deck
    assert "let vdsat_M6 = abs(@n.x1.xm6_0.nsg13_lv_nmos[vdss])" in deck
    assert "let gds_MQ6 = abs(@n.x1.xmq6.nsg13_lv_pmos[gds]) * 1" in deck
    assert "Bs inn 0 V=0.25+0.4*tanh((v(servo)-0.25)/0.4)" in deck and "Es inn" not in deck
    assert 'echo "NODE vcn2 $&v(x1.vcn2)"' in deck and 'echo "NODE ibias $&v(ibias)"' in deck


def test_step_deck_sets_beta_with_the_pair_counted(small):
    loop = Loop("tt", 90.0, 35e6, 66.0, 2.0e-12)
    deck = study.step_deck(small, TT, loop, point_of({"inn": 0.250002, "fold2": 0.255516}), "/pdk", kit=KIT)
    assert "CIN_up inn_up step_up 5e-12" in deck
    assert "CF_up out_up inn_up 1e-12" in deck
    assert "Cl_down out_down 0 1.125e-12" in deck
    # out moves by -CIN / CF times the source's step
    assert "Vstep_up step_up 0 pwl(0 0 1e-07 0 1.01e-07 -0.02)" in deck
    assert "Vstep_down step_down 0 pwl(0 0 1e-07 0 1.01e-07 0.02)" in deck
    assert "Vstep_still step_still 0 pwl(0 0 1e-07 0 1.01e-07 0)" in deck
    assert "Bs_still hold_still 0 V=0.25+0.4*tanh((v(servo_still)-0.25)/0.4)" in deck
    assert "S_up hold_up inn_up reset 0 opening" in deck
    assert "meas tran settle_up find moved_up at=3.9e-07" in deck
    # every copy starts from the amplifier's operating point
    assert "v(hold_down)=0.250002" in deck and "v(inn_down)=0.250002" in deck
    assert "v(x_still.fold2)=0.255516" in deck and "v(ibias_still)=0.5" in deck
    assert "subckt fcota_plain" not in deck


@pytest.mark.parametrize("cin, passed", [(6.99e-12, True), (7.0e-12, False), (7.01e-12, False)])
def test_input_capacitor_leaves_room_for_the_pair(cin, passed):
    loop = Loop("tt", 90.0, 35e6, 66.0, cin)
    if passed:
        assert loop.input_capacitor == pytest.approx(7e-12 - cin)
        assert study.CF / (study.CF + loop.input_capacitor + cin) == pytest.approx(study.BETA)
    else:
        with pytest.raises(ToolError, match="no room for CIN"):
            loop.input_capacitor


def test_held_deck_defines_the_plain_subcircuit(small):
    point = point_of({"vcn1": 0.51, "vcn2": 0.512491, "vcp1": 0.5, "vcp2": 0.505728})
    text = study.plain_subcircuit(small, point, KIT)
    assert text.startswith(".subckt fcota_plain vdd vss inp inn out ibias\n")
    assert "Vhold_vcn2 held_vcn2 vss dc 0.512491" in text
    assert "XM6_1 out held_vcn2 fold2 vss sg13_lv_nmos" in text and "XM10 out held_vcp2 b vdd" in text
    assert "XMS6 vcn2 fold2 q6t vdd" in text and "XMV6 vcn2 q6d vss vss" in text
    assert text.rstrip().endswith(".ends")
    deck = study.ac_deck(small, TT, "/pdk", kit=KIT, plain=point)
    assert "X1 vdd 0 inp inn out ibias fcota_plain" in deck and ".subckt fcota_plain" in deck


@pytest.mark.parametrize("change, message", [
    (("XM6_1 out vcn2", "XM6_1 out vcn1"), "units of M6 have gates"),
    ((".ends", ""), "no complete fcota subcircuit"),
    (("XM10 ", "XN10 "), "no instance M10"),
])
def test_broken_netlist_for_the_held_gates_fails(tmp_path, change, message):
    path = tmp_path / "fcota.spice"
    path.write_text(SMALL.replace(*change))
    with pytest.raises(ToolError, match=message):
        study.plain_subcircuit(path, point_of(), KIT)


def test_boost_deck_holds_every_outer_net(small):
    point = point_of({"fold2": 0.255516, "vfr": 0.262763, "vbp": 0.643366})
    deck = study.boost_deck(small, TT, point, "6", "/pdk", KIT)
    assert "Vh_fold2 fold2 0 dc 0.255516 ac 1" in deck
    assert "Vh_vfr vfr 0 dc 0.262763\n" in deck and "Vh_vbp vbp 0 dc 0.643366\n" in deck
    assert "Vh_vcn2" not in deck and "Vh_q6t" not in deck
    assert "XCB6_1 vcn2 vss cap_cmim" in deck and "XM6_0" not in deck
    assert 'echo "BOOST 6 $level $&boost $&ugf"' in deck


def test_boost_deck_without_an_operating_point_fails(small):
    point = point_of()
    del point.nodes["vfr"]
    with pytest.raises(ToolError, match="no operating point of vfr for boost 6"):
        study.boost_deck(small, TT, point, "6", "/pdk", KIT)
    with pytest.raises(ToolError, match="no instance MQ10"):
        study.boost_deck(small, TT, point_of(), "10", "/pdk", KIT)
    with pytest.raises(ToolError, match="no boost amplifier '7'"):
        study.boost_deck(small, TT, point_of(), "7", "/pdk", KIT)


def test_boost_that_senses_another_node_fails(tmp_path):
    path = tmp_path / "fcota.spice"
    path.write_text(SMALL.replace("XMS6 vcn2 fold2 q6t", "XMS6 vcn2 fold1 q6t"))
    with pytest.raises(ToolError, match="boost 6 does not sense fold2 or drive vcn2"):
        study.boost_deck(path, TT, point_of(), "6", "/pdk", KIT)


# --------------------------------------------------------------------
# Parsing
# --------------------------------------------------------------------

def op_output(devices=("M6", "MS6"), extra=""):
    lines = ["IDD 2.7e-04"] + [f"NODE {node} 0.5" for node in study.SG13G2_NODES]
    lines += [f"DEVICE {name} 2e-05 5e-04 0.26 0.37 0.11 2e-05 5e-05 6e-14" for name in devices]
    return "\n".join(lines) + extra + "\nDONE\n"


def test_operating_point_of_the_kit_is_read():
    point = study.parse_op(op_output(), "tt", {"M6": None, "MS6": None}, KIT)
    device = point.devices["M6"]
    assert (device.gds, device.gmb, device.cgg) == (2e-05, 5e-05, 6e-14)
    assert device.headroom == pytest.approx(0.26)


@pytest.mark.parametrize("output, message", [
    (op_output().replace(" 6e-14\n", "\n", 1), "expected 8 figures"),
    (op_output().replace("NODE vcn2 0.5\n", ""), "no figure for vcn2"),
    (op_output(devices=("M6",)), "no figure for MS6"),
    (op_output().replace("DONE\n", ""), "stopped before the end"),
])
def test_broken_operating_point_of_the_kit_fails(output, message):
    with pytest.raises(ToolError, match=message):
        study.parse_op(output, "tt", {"M6": None, "MS6": None}, KIT)


def ac_output(rest="HELD ac 0.6296 0.6296", ac="AC 90.7 3.55e+07 66.0", cin="CIN 2.09e-12"):
    return "\n".join(line for line in (rest, ac, cin) if line) + "\nDONE\n"


def test_loop_gain_is_read():
    assert study.parse_ac(ac_output(), "tt") == Loop("tt", 90.7, 3.55e7, 66.0, 2.09e-12)


@pytest.mark.parametrize("output, message", [
    (ac_output(rest=""), "no rest level of out in the loop gain run"),
    (ac_output(rest="HELD ac 0.6307 0.6296"), "rests at 0.6307 V at tt, where vcm is 0.6296"),
    (ac_output(rest="HELD ac 0.6285 0.6296"), "rests at 0.6285 V"),
    (ac_output(cin=""), "no input capacitance at tt"),
    (ac_output(ac=""), "no loop gain at tt"),
    (ac_output(ac="AC 90.7 3.55e+07"), "expected 3 figures"),
    (ac_output(cin="CIN x"), "unparsable figure"),
    (ac_output(ac="AC 90.7 -1 66.0"), "unity-gain frequency -1 Hz"),
    (ac_output().replace("DONE\n", ""), "stopped before the end"),
    (ac_output() .replace("CIN", "STEP up 0.1 0.1\nCIN"), "unexpected STEP line"),
])
def test_broken_loop_gain_fails(output, message):
    with pytest.raises(ToolError, match=message):
        study.parse_ac(output, "tt")


def test_rest_just_inside_the_servo_limit_is_taken():
    study.parse_ac(ac_output(rest="HELD ac 0.6305 0.6296"), "tt")
    study.parse_ac(ac_output(rest="HELD ac 0.6287 0.6296"), "tt")


LOOP = Loop("tt", 90.7, 3.55e7, 66.0, 2.09e-12)
RESTS = "HELD up 0.63 0.63\nHELD down 0.63 0.63\nHELD still 0.63 0.63\n"


def step_output(up="STEP up 1.2e-04 0.0999", down="STEP down 1.1e-04 -0.0999", rests=RESTS):
    return rests + "\n".join(line for line in (up, down) if line) + "\nDONE\n"


def test_closed_loop_step_is_read():
    result = study.parse_step(step_output(), LOOP)
    assert result.errors == {"up": 1.2e-4, "down": 1.1e-4}
    assert result.steps == {"up": 0.0999, "down": -0.0999}
    assert result.one_pole == pytest.approx(math.exp(-2 * math.pi * 0.125 * 3.55e7 * 290e-9))


@pytest.mark.parametrize("output, message", [
    (step_output(down=""), "no down step at tt"),
    (step_output(up="STEP sideways 1e-4 0.1"), "unknown step direction 'sideways'"),
    (step_output(up="STEP up 1e-4 0.0799"), "up step of out at tt is 79.9 mV, where 100 mV"),
    (step_output(up="STEP up 1e-4 0.1201"), "up step of out at tt is 120.1 mV"),
    (step_output(down="STEP down 1e-4 0.1"), "down step of out at tt is 100.0 mV, where -100 mV"),
    (step_output(up="STEP up nan 0.1"), "not finite"),
    (step_output(rests=RESTS.replace("HELD still 0.63 0.63\n", "")), "before the step in still"),
    (step_output(rests=RESTS.replace("still 0.63 0.63", "still 0.6312 0.63")), "out of still rests at 0.6312"),
    (step_output().replace("DONE\n", ""), "stopped before the end"),
])
def test_broken_closed_loop_step_fails(output, message):
    with pytest.raises(ToolError, match=message):
        study.parse_step(output, LOOP)


def test_step_just_inside_its_size_is_taken():
    study.parse_step(step_output(up="STEP up 1e-4 0.0801", down="STEP down 1e-4 -0.1199"), LOOP)


def settled(up, down, ugf=3.55e7):
    return Settling("tt", Loop("tt", 90.0, ugf, 66.0, 2e-12), {"up": up, "down": down}, {"up": 0.1, "down": -0.1})


@pytest.mark.parametrize("up, down, expected", [
    (3e-4, -4e-4, ("down", -4e-4)),
    (-4e-4, 3e-4, ("up", -4e-4)),
    (2e-4, 2e-4, ("up", 2e-4)),
])
def test_worst_error_in_either_order(up, down, expected):
    assert settled(up, down).worst == expected


def error_at(ratio, ugf=3.55e7):
    """The error that a decay of ratio times the one-pole time constant leaves at 290 ns."""
    return math.exp(-study.SETTLE * 2 * math.pi * study.BETA * ugf / ratio)


@pytest.mark.parametrize("ratio, matched", [
    (1.0, True), (1.24, True), (1.26, False), (1 / 1.24, True), (1 / 1.26, False), (2.0, False), (0.5, False),
])
def test_one_pole_bound_just_inside_and_outside(ratio, matched):
    result = settled(error_at(ratio), error_at(ratio) / 2)
    assert result.ratio == pytest.approx(ratio)
    assert result.matched is matched


def test_factor_of_two_in_the_time_constant_moves_the_error_far():
    assert error_at(2.0) / error_at(1.0) > 20


@pytest.mark.parametrize("error", [0.0, 1.0, -1.5])
def test_error_that_is_no_decay_never_matches(error):
    result = settled(error, 0.0)
    assert result.time_constant is None and result.ratio is None and not result.matched


def test_settling_table_names_the_worst_corner():
    first = settled(3e-4, 1e-4)
    second = Settling("ss_hot", first.loop, {"up": 1e-4, "down": -5e-4}, first.steps)
    for results in ([first, second], [second, first]):
        table = study.settling_table(results)
        assert table.endswith("worst error: 0.050 % at ss_hot, down step")
    assert re.search(r"^tt +90\.0 +35\.5 +66\.0 +2\.00 +5\.00 +3\.00e-04 +1\.00e-04 ", study.settling_table([first]),
                     re.MULTILINE)


def boost_output(level="0.5125", name="6"):
    return f"BOOST {name} {level} 37.8 2.26e+06\nDONE\n"


def test_boost_gain_is_read():
    boost = study.parse_boost(boost_output(), "tt", point_of({"vcn2": 0.5125}), "6", KIT)
    assert boost.gain == 37.8 and boost.gain_db == pytest.approx(31.55, abs=0.01)


@pytest.mark.parametrize("output, message", [
    (boost_output(level="0.5326"), "boost 6 at tt rests at 0.533 V, where the amplifier holds vcn2 at 0.512"),
    (boost_output(level="0.4924"), "rests at 0.492 V"),
    (boost_output(name="10"), "boost 10 in the run of boost 6"),
    ("DONE\n", "no gain of boost 6 at tt"),
    (boost_output().replace("37.8 ", ""), "expected 3 figures"),
    (boost_output().replace("DONE\n", ""), "stopped before the end"),
])
def test_broken_boost_gain_fails(output, message):
    with pytest.raises(ToolError, match=message):
        study.parse_boost(output, "tt", point_of({"vcn2": 0.5125}), "6", KIT)


def test_boost_level_just_inside_its_limit_is_taken():
    study.parse_boost(boost_output(level="0.5324"), "tt", point_of({"vcn2": 0.5125}), "6", KIT)
    study.parse_boost(boost_output(level="0.4926"), "tt", point_of({"vcn2": 0.5125}), "6", KIT)


# --------------------------------------------------------------------
# Headroom and calculated gain
# --------------------------------------------------------------------

def device(name, headroom=0.3, gm=5e-4, gds=2e-5, gmb=5e-5):
    return Device(name, 2e-5, gm, 0.3, 0.5, 0.5 - headroom, gds, gmb, 1e-13)


def boost_point(headrooms):
    names = study.boost_devices(KIT)
    return point_of(devices={name: device(name, headrooms.get(name, 0.3)) for name in names})


def test_boost_devices_of_every_cascode():
    names = study.boost_devices(KIT)
    assert names[:5] == ("MQ5", "MR5", "MS5", "MU5", "MV5") and len(names) == 28
    assert "MZ10" in names and "MW9" in names


@pytest.mark.parametrize("headrooms, expected", [
    ({"MS6": 0.09, "MZ10": 0.10}, "MS6"),
    ({"MS6": 0.10, "MZ10": 0.09}, "MZ10"),
    ({"MS6": 0.05, "MS5": 0.05}, "MS5"),
])
def test_least_boost_headroom_in_either_order(headrooms, expected):
    assert study.least(boost_point(headrooms), study.boost_devices(KIT))[0] == expected


def test_least_headroom_of_a_missing_device_fails():
    with pytest.raises(ToolError, match="no operating point of M0"):
        study.least(boost_point({}))


def test_cascode_resistance_by_hand():
    cascode = device("M6", gm=5e-4, gds=2e-5, gmb=5e-5)
    assert study.cascode_resistance(cascode, 1e4) == pytest.approx(5e4 + 1e4 + 5.5e-4 * 5e4 * 1e4)
    assert study.cascode_resistance(cascode, 1e4, 30) == pytest.approx(5e4 + 1e4 + (5e-4 * 31 + 5e-5) * 5e4 * 1e4)


def gain_point(**changes):
    devices = {name: device(name) for name in ("M1", "M2", "M4", "M6", "M8", "M10")}
    devices.update(changes)
    return point_of(devices=devices)


def test_boost_raises_rout_by_one_plus_its_gain():
    plain, boosted = study.hand_gain(gain_point()), study.hand_gain(gain_point(), {"6": 30.0, "10": 30.0})
    # gm alone is boosted, so gmb and ro + R keep the rise a little below 1 + A
    assert 20 < boosted.rn / plain.rn < 31 and 20 < boosted.rp / plain.rp < 31
    assert 26 < boosted.gain_db - plain.gain_db < 20 * math.log10(31)


def test_boost_of_one_side_only_raises_its_side():
    boosted = study.hand_gain(gain_point(), {"6": 30.0})
    assert boosted.rp == study.hand_gain(gain_point()).rp and boosted.rn > 20 * boosted.rp / 30


@pytest.mark.parametrize("gain", [0.0, -30.0])
def test_boost_that_does_not_invert_fails(gain):
    with pytest.raises(ToolError, match="boost 10 at tt does not invert"):
        study.hand_gain(gain_point(), {"6": 30.0, "10": gain})


def test_gain_by_hand_without_output_conductance_fails():
    with pytest.raises(ToolError, match="no gds or gmb of M8"):
        study.hand_gain(gain_point(M8=Device("M8", 2e-5, 5e-4, 0.3, 0.5, 0.2)))
    with pytest.raises(ToolError, match="no gds or gmb of M1"):
        study.hand_gain(point_of(devices={}))


# --------------------------------------------------------------------
# Range at both gains
# --------------------------------------------------------------------

def test_band_of_the_sense_step():
    assert study.band_required(1.2, KIT) == pytest.approx(0.19)
    assert study.band_required(1.08, KIT) == pytest.approx(0.166)
    assert study.band_required(1.32, KIT) == pytest.approx(0.214)


def band_sweep(corner, vcm, band, gains):
    points = [(level, level, gains(level)) for level in study.levels(corner)]
    return study.Sweep(corner, vcm, band, points)


@pytest.mark.parametrize("band, passed", [(0.19009, True), (0.18991, True), (0.19011, False), (0.18989, False)])
def test_band_match_just_inside_and_outside(band, passed):
    sweeps = {"tt": band_sweep(TT, 0.63, band, lambda level: 80.0)}
    if passed:
        study.band_report({"tt": TT}, sweeps, kit=KIT)
    else:
        with pytest.raises(ToolError, match="band at tt"):
            study.band_report({"tt": TT}, sweeps, kit=KIT)


@pytest.mark.parametrize("limit, edge", [(60.0, 59.99), (70.0, 69.99)])
def test_range_at_each_gain_just_at_and_past_its_limit(limit, edge):
    # the gain is the limit itself from 0.40 V to 0.85 V, and just below it outside
    sweep = band_sweep(TT, 0.63, 0.19, lambda level: limit if 0.40 - 1e-9 <= level <= 0.85 + 1e-9 else edge)
    rows = study.band_report({"tt": TT}, {"tt": sweep}, limit, KIT)
    assert rows[0].span == (0.4, 0.85) and rows[0].passed
    assert study.band_report({"tt": TT}, {"tt": sweep}, limit + 0.01, KIT)[0].span is None


def test_range_at_60_db_is_wider_than_at_70_db():
    sweep = band_sweep(TT, 0.63, 0.19, lambda level: 90.0 - 120 * abs(level - 0.63))
    wide, narrow = (study.band_report({"tt": TT}, {"tt": sweep}, limit, KIT)[0] for limit in (60.0, 70.0))
    assert wide.span == pytest.approx((0.38, 0.88), abs=0.011) and narrow.span == pytest.approx((0.47, 0.79))
    assert wide.passed and not narrow.passed
    assert "least margin: no 70 dB range around vcm at tt" in study.band_table(
        study.band_report({"tt": TT}, {"tt": band_sweep(TT, 0.63, 0.19, lambda level: 65.0)}, 70.0, KIT), 70.0)


# --------------------------------------------------------------------
# Runs at tt, against the one-pole figure and the hand calculation
# --------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_runs(sg13g2_netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sg13g2")
    corner = study.corners(kit=KIT)["tt"]
    root = study.pdk(KIT)
    point = study.operating_point(sg13g2_netlist, corner, folder / "op", root, kit=KIT)
    return sg13g2_netlist, corner, root, point, folder


@pytest.fixture(scope="module")
def tt_loops(tt_runs):
    netlist, corner, root, point, folder = tt_runs
    return (study.loop_gain(netlist, corner, folder / "ac", root, kit=KIT),
            study.loop_gain(netlist, corner, folder / "ac_held", root, kit=KIT, plain=point))


def test_step_at_tt_settles_as_one_pole(tt_runs, tt_loops):
    netlist, corner, root, point, folder = tt_runs
    result = study.settling(netlist, corner, tt_loops[0], point, folder / "step", root, kit=KIT)
    print(study.settling_table([result]))
    assert result.matched


def test_boosts_are_faster_than_the_closed_loop(tt_runs, tt_loops):
    # a boost slower than beta f_u leaves a slow doublet in the step (architecture Section 5.5)
    netlist, corner, root, point, folder = tt_runs
    crossover = study.BETA * tt_loops[0].ugf
    for boost in study.KITS[KIT].boosted:
        found = study.boost_gain(netlist, corner, point, boost, folder / f"boost_speed{boost}", root, KIT)
        assert found.ugf > crossover, f"boost {boost}: {found.ugf / 1e6:.2f} MHz against {crossover / 1e6:.2f} MHz"


def test_step_at_tt_with_the_boosted_gates_held_settles_as_one_pole(tt_runs, tt_loops):
    netlist, corner, root, point, folder = tt_runs
    result = study.settling(netlist, corner, tt_loops[1], point, folder / "step_held", root, kit=KIT, plain=True)
    print(study.settling_table([result]))
    assert result.matched
    # the error lies between the one-pole figure of SETTLE_MATCH times and 1 / SETTLE_MATCH times tau
    low, high = (math.exp(-study.SETTLE / (ratio * result.one_pole_time_constant))
                 for ratio in (1 / study.SETTLE_MATCH, study.SETTLE_MATCH))
    assert low <= abs(result.worst[1]) <= high


# 1.5 dB, a factor 1.19 in gain, catches a factor of 2 (6 dB) and a lost (1 + A) term (some 30 dB)
GAIN_MATCH = 1.5        # dB


def test_gain_at_tt_against_the_hand_calculation(tt_runs, tt_loops):
    netlist, corner, root, point, folder = tt_runs
    boosts = {boost: study.boost_gain(netlist, corner, point, boost, folder / f"boost{boost}", root, KIT)
              for boost in study.KITS[KIT].boosted}
    boosted, plain = study.hand_gain(point, {name: boost.gain for name, boost in boosts.items()}), study.hand_gain(point)
    print(f"boosted {tt_loops[0].gain:.2f} dB, calculated {boosted.gain_db:.2f} dB; "
          f"held {tt_loops[1].gain:.2f} dB, calculated {plain.gain_db:.2f} dB")
    assert all(boost.gain > 1 for boost in boosts.values())
    assert tt_loops[0].gain == pytest.approx(boosted.gain_db, abs=GAIN_MATCH)
    assert tt_loops[1].gain == pytest.approx(plain.gain_db, abs=GAIN_MATCH)
    assert tt_loops[0].gain - tt_loops[1].gain == pytest.approx(boosted.gain_db - plain.gain_db, abs=GAIN_MATCH)
