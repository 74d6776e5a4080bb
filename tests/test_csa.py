# ----------------------------------------------------------------------
# test_csa.py    front-end topology, schematic and the cf_large fault
# ----------------------------------------------------------------------

import re
import sys

import pytest

import zamtile
from test_sizing import ROOT
from zamtile import schematic
from zamtile.blocks import csa

sys.path.insert(0, str(ROOT / "tests" / "faults"))
import cf_large  # noqa: E402

COMMITTED = ROOT / "xschem" / "sky130" / "csa.sch"
TABLE_8 = ["vdd", "vss", "ibias", "vref", "vcm", "vsp", "vsn", "vf", "clear", "autozero", "sense", "drive",
           "ena", "enb", "top", "bot", "mass", "vha", "vhs"]


@pytest.fixture(scope="module")
def placed():
    return csa.instances(zamtile.kit("sky130"), symbol=ROOT / "xschem" / "sky130" / "fcota.sym")


def switches_on(net):
    return sorted(name for name, _, a, b, _ in csa.SWITCHES if net in (a, b))


# --------------------------------------------------------------------
# Topology
# --------------------------------------------------------------------

def test_ports_are_those_of_table_8():
    assert csa.PORTS == TABLE_8
    symbol = (ROOT / "xschem" / "sky130" / "csa.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\w+) ", symbol, re.MULTILINE) == TABLE_8


def test_every_control_is_a_phase_or_electrode_line():
    lines = {"clear", "autozero", "sense", "drive", "ena", "enb"}
    assert {control for *_, control in csa.SWITCHES} == lines


def test_phases_of_table_7():
    closed = {}
    for name, _, a, b, control in csa.SWITCHES:
        closed.setdefault(control, set()).add(frozenset((a, b)))
    pair = frozenset
    assert closed["clear"] == {pair(("inn", "vref")), pair(("cfo", "vcm")), pair(("mass", "inn"))}
    assert closed["drive"] == {pair(("inn", "vref")), pair(("cfo", "vcm")), pair(("mass", "vf"))}
    assert closed["autozero"] == {pair(("cfo", "out")), pair(("out", "vha")), pair(("mass", "inn"))}
    assert closed["sense"] == {pair(("cfo", "out")), pair(("out", "vhs")), pair(("mass", "inn"))}
    assert closed["ena"] == {pair(("top", "vsp")), pair(("bot", "vsn"))}
    assert closed["enb"] == {pair(("top", "vsn")), pair(("bot", "vsp"))}


def test_electrodes_pass_only_vsp_and_vsn():
    for name, _, a, b, _ in csa.SWITCHES:
        if "top" in (a, b) or "bot" in (a, b):
            assert {a, b} - {"top", "bot"} <= {"vsp", "vsn"}, name


def test_every_switch_is_a_switch_primitive_of_its_role(placed):
    kit = zamtile.kit("sky130")
    devices = {device.name: device for device in placed if isinstance(device, schematic.Device)}
    for name, role, a, b, control in csa.SWITCHES:
        size = csa.SIZES["sky130"][role]
        expected = zamtile.prims.switch.switch_devices(kit, size.wn, size.wp, size.l, size.fingers)
        for device in expected:
            drawn = devices[f"{name}_{device.name}"]
            assert (drawn.kind, drawn.w, drawn.l, drawn.nf) == (device.kind, device.w, device.l, device.nf)
        assert devices[f"{name}_MN"].gate == control
        assert {devices[f"{name}_MN"].source, devices[f"{name}_MN"].drain} == {a, b}
    assert len(devices) == 4 * len(csa.SWITCHES)


def test_capacitors_are_units_of_one_mim_device(placed):
    capacitors = [device for device in placed if isinstance(device, schematic.Capacitor)]
    assert {(device.w, device.l) for device in capacitors} == {csa.UNITS["sky130"]}
    counted = {}
    for device in capacitors:
        counted[device.name.rsplit("_", 1)[0]] = counted.get(device.name.rsplit("_", 1)[0], 0) + 1
    # CF 1 pF, CHa and CHs 0.5 pF each, in units of 0.1 pF
    assert counted == {"CF": 10, "CHA": 5, "CHS": 5}
    unit = zamtile.kit("sky130").capacitor
    w, l = csa.UNITS["sky130"]
    assert (unit["area_cap"] * w * l + unit["edge_cap"] * 2 * (w + l)) / 1000 == pytest.approx(0.1, rel=0.01)


def test_no_ideal_element(placed):
    kinds = {type(device).__name__ for device in placed}
    assert kinds == {"Subcircuit", "Capacitor", "Device"}


def test_amplifier_input_sits_at_vref_and_loops_through_cf_only():
    assert csa.AMPLIFIER["inp"] == "vref"
    assert switches_on("out") == ["SHA", "SHS", "SL1", "SL2"]


# --------------------------------------------------------------------
# Committed files
# --------------------------------------------------------------------

def test_committed_schematic_is_the_writer_s(tmp_path):
    path = tmp_path / "csa.sch"
    csa.schematic.write(zamtile.kit("sky130"), path,
                        csa.instances("sky130", symbol=ROOT / "xschem" / "sky130" / "fcota.sym"), csa.PORTS,
                        generator="zamtile/blocks/csa.py")
    assert path.read_text() == COMMITTED.read_text(), "run make csa KIT=sky130 and commit the schematic"


def test_cf_large_patch_is_written_from_the_committed_schematic():
    assert cf_large.PATCH.read_text() == cf_large.patch_text(COMMITTED.read_text()), \
        "run python tests/faults/cf_large.py and commit the patch"


def test_cf_large_adds_exactly_one_unit_of_cf():
    lines = COMMITTED.read_text().splitlines()
    faulted = cf_large.faulted(lines)
    units = [line for line in faulted if re.search(r"\{name=CF_\d+ ", line)]
    assert len(units) == cf_large.UNITS + 1
    added = [line for line in faulted if line not in lines]
    assert len(added) == 3 and "name=CF_10 " in added[0]
    assert {re.search(r"lab=(\w+)", line).group(1) for line in added[1:]} == {"inn", "cfo"}
    assert all(line in faulted for line in lines)
