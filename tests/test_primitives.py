# ----------------------------------------------------------------------
# test_primitives.py    intent records, gate area, cache, placement
# ----------------------------------------------------------------------

import json
import re
import subprocess

import klayout.db as db
import pytest

import zamtile
from zamtile import devices
from zamtile.primitive import spread, symmetric_order


def gate_region(kit, path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly, diff = (db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))) for name in kit.gate)
    return poly & diff


def netlist_devices(path):
    """Instance name -> (W, L, fingers) in um from an xschem netlist of either kit."""
    found = {}
    for line in path.read_text().splitlines():
        if line[:1] in ("X", "M"):
            values = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}
            fingers = values.get("nf", values.get("ng"))
            width, length = (float(values[key].removesuffix("u")) for key in ("w", "l"))
            found[line.split()[0][1:]] = (width, length, int(fingers))
    return found


def group_area(kit, gates, units):
    area = 0.0
    for unit in units:
        left, bottom, right, top = (kit.um(value) for value in unit["box"])
        area += (gates & db.Region(db.Box(left, bottom, right, top))).area() * kit.dbu ** 2
    return area


@pytest.mark.parametrize("build", [
    lambda kit: zamtile.pair(kit, w=15, l=0.5, fingers=32, device="pmos", pattern="ABBA", name="pair"),
    lambda kit: zamtile.pair(kit, w=1, l=0.5, fingers=8, pattern="two-row", name="pair"),
    lambda kit: zamtile.pair(kit, w=8, l=0.5, fingers=8, device="pmos", dummies=0, guard="none", name="pair"),
    lambda kit: zamtile.pair(kit, w=15, l=4, fingers=4, cascode_w=9, cascode_l=1, name="pair"),
    lambda kit: zamtile.pair(kit, w=2, l=0.15, fingers=4, device="pmos", pattern="ABAB", cascode_w=3,
                             cascode_l=0.5, guard="none", name="pair"),
    lambda kit: zamtile.mirror(kit, w=2, l=1, ratio="1:4", name="mirror"),
    lambda kit: zamtile.mirror(kit, w=3, l=1.5, ratio="1:1", fingers=4, device="pmos",
                               cascode_w=10, cascode_l=1, name="mirror"),
])
def test_drawn_gate_area_equals_netlist(kit, tmp_path, build):
    written = build(kit).write(tmp_path / "cell.gds")
    gates = gate_region(kit, written["gds"])
    intent = json.loads(written["json"].read_text())
    netlist = netlist_devices(written["spice"])
    assert netlist, "no device read from the netlist"

    for group, record in intent["groups"].items():
        width, length, fingers = netlist["M" + group]
        drawn = group_area(kit, gates, record["units"])
        assert drawn == pytest.approx(width * length, rel=1e-6), group
        assert fingers == record["fingers_per_unit"] * len(record["units"])

    dummies = [name for name in netlist if name.startswith("MD")]
    assert len(dummies) == len(intent["dummies"])
    dummy_area = group_area(kit, gates, intent["dummies"])
    assert dummy_area == pytest.approx(sum(netlist[name][0] * netlist[name][1] for name in dummies), rel=1e-6)


def test_pair_intent_matches_call(sky130):
    primitive = zamtile.pair(sky130, w=15, l=0.5, fingers=32, device="pmos", pattern="ABBA", dummies=2)
    intent = primitive.intent
    assert intent["parameters"] == {"kit": "sky130", "device": "pmos", "w": 15.0, "l": 0.5, "fingers": 32,
                                    "pattern": "ABBA", "dummies": 2, "guard": "ring"}
    assert sorted(intent["groups"]) == ["A", "B"]
    for record in intent["groups"].values():
        assert len(record["units"]) == 16
        assert record["common_centroid"] is True
    assert [unit["side"] for unit in intent["dummies"]] == ["left", "left", "right", "right"]
    assert intent["ring"]["kind"] == "ntap"

    order = sorted((unit["slot"], name) for name, record in intent["groups"].items() for unit in record["units"])
    assert "".join(name for _, name in order)[:8] == "ABBAABBA"


def test_two_row_pair_is_point_symmetric(sky130):
    intent = zamtile.pair(sky130, w=1, l=0.5, fingers=16, pattern="two-row").intent
    centroids = []
    for record in intent["groups"].values():
        rows = [unit["row"] for unit in record["units"]]
        assert rows.count(0) == rows.count(1) == 4
        count = len(record["units"])
        centroids.append((sum(unit["x"] for unit in record["units"]) / count,
                          sum(unit["y"] for unit in record["units"]) / count))
    assert centroids[0] == pytest.approx(centroids[1])


def test_abab_pair_promises_no_centroid(sky130):
    intent = zamtile.pair(sky130, w=1, l=0.5, fingers=4, pattern="ABAB", guard="none").intent
    assert intent["ring"] is None
    assert all(record["common_centroid"] is False for record in intent["groups"].values())


def test_mirror_split_of_odd_counts(sky130):
    intent = zamtile.mirror(sky130, w=2, l=1, ratio="1:3", fingers=2).intent
    assert intent["split"] == {"units": {"A": 2, "B": 6}, "fingers_per_unit": 1}
    assert len(intent["groups"]["A"]["units"]) == 2
    assert len(intent["groups"]["B"]["units"]) == 6


def test_cascode_mirror_ports(sky130):
    primitive = zamtile.mirror(sky130, w=3, l=1.5, ratio="1:1", fingers=4, device="pmos",
                               cascode_w=10, cascode_l=1)
    assert primitive.ports == ["in", "out", "vc", "s", "b"]
    assert sorted(primitive.intent["groups"]) == ["A", "AC", "B", "BC"]


@pytest.mark.parametrize("counts, expected", [
    ({"A": 1, "B": 4}, "BBABB"),
    ({"A": 4, "B": 1}, "AABAA"),
    ({"A": 2, "B": 2}, "ABBA"),
    ({"A": 2, "B": 3}, "BABAB"),
    ({"A": 3, "B": 2}, "ABABA"),
])
def test_symmetric_order(counts, expected):
    assert "".join(symmetric_order(counts)) == expected


def test_symmetric_order_refuses_two_odd_counts():
    assert symmetric_order({"A": 1, "B": 3}) is None
    assert symmetric_order({"A": 3, "B": 1}) is None


def test_spread_keeps_counts():
    order = spread({"A": 3, "B": 5})
    assert order.count("A") == 3 and order.count("B") == 5
    assert "AA" not in "".join(order)


def test_second_call_reads_cache(kit, tmp_path, monkeypatch, cache):
    first = zamtile.pair(kit, w=2.5, l=0.35, fingers=4, name="pair").write(tmp_path / "one" / "pair.gds")
    spec = devices.DeviceSpec("nmos", 2.5, 0.35, 2)
    assert (cache / kit.name / f"{spec.key(kit)}.gds").exists()

    original = subprocess.run

    def refuse_magic(command, *arguments, **options):
        assert command[0] != "magic", "a cached device was drawn again"
        return original(command, *arguments, **options)

    monkeypatch.setattr(subprocess, "run", refuse_magic)
    second = zamtile.pair(kit, w=2.5, l=0.35, fingers=4, name="pair").write(tmp_path / "two" / "pair.gds")
    assert first["gds"].read_bytes() == second["gds"].read_bytes()


def test_cache_key_follows_parameters(sky130):
    keys = {devices.DeviceSpec("nmos", 1, 0.5, 2).key(sky130), devices.DeviceSpec("nmos", 1, 0.5, 4).key(sky130),
            devices.DeviceSpec("pmos", 1, 0.5, 2).key(sky130), devices.DeviceSpec("nmos", 1, 0.6, 2).key(sky130)}
    assert len(keys) == 4


def test_place_copies_cell(sky130):
    primitive = zamtile.mirror(sky130, w=2, l=1, ratio="1:2", name="m12")
    layout = db.Layout()
    layout.dbu = sky130.dbu
    top = layout.create_cell("top")
    primitive.place(top, 10, 20)
    instance = next(top.each_inst())
    assert instance.cell.name == "m12"
    assert instance.dcplx_trans.disp == db.DVector(10, 20)


def test_primitives_sharing_a_device_cell_write_one_copy(sky130, tmp_path):
    first = zamtile.pair(sky130, w=1, l=0.5, fingers=4, name="first")
    second = zamtile.pair(sky130, w=1, l=0.5, fingers=8, name="second")
    layout = db.Layout()
    layout.dbu = sky130.dbu
    top = layout.create_cell("top")
    first.place(top, 0, 0)
    second.place(top, 0, 40)
    first.place(top, 60, 0)
    path = tmp_path / "top.gds"
    layout.write(str(path))

    again = db.Layout()
    again.read(str(path))
    names = [cell.name for cell in again.each_cell()]
    assert len(names) == len(set(names)) == 4
    placed = gate_region(sky130, path).area()
    alone = sum(gate_region(sky130, primitive.write(tmp_path / f"{primitive.name}.gds")["gds"]).area()
                for primitive in (first, second, first))
    assert placed == alone


def test_another_primitive_under_a_placed_name_is_refused(sky130):
    layout = db.Layout()
    layout.dbu = sky130.dbu
    top = layout.create_cell("top")
    zamtile.pair(sky130, w=1, l=0.5, fingers=4, name="pair").place(top, 0, 0)
    with pytest.raises(zamtile.ParameterError, match="name"):
        zamtile.pair(sky130, w=2, l=0.5, fingers=4, name="pair").place(top, 0, 40)
    with pytest.raises(zamtile.ParameterError, match="name"):
        zamtile.pair(sky130, w=1, l=0.5, fingers=4, name="top").place(top, 0, 80)


@pytest.mark.parametrize("device", ["nmos_lvt", "pmos_lvt"])
def test_low_threshold_devices_are_the_switch_alone(sky130, device):
    for call in (lambda: zamtile.pair(sky130, w=1, l=0.5, fingers=4, device=device),
                 lambda: zamtile.mirror(sky130, w=1, l=1, device=device),
                 lambda: zamtile.device(sky130, w=1, l=1, device=device)):
        with pytest.raises(zamtile.ParameterError) as error:
            call()
        assert error.value.parameter == "device" and "allowed: nmos, pmos" in str(error.value)


@pytest.mark.parametrize("value", ["--3", "4.5", "four", "", True])
def test_garbled_counts_are_refused(sky130, value):
    with pytest.raises(zamtile.ParameterError, match="fingers"):
        zamtile.pair(sky130, w=1, l=0.5, fingers=value)


def test_guard_around_lifts_labels(sky130):
    inner = zamtile.mirror(sky130, w=2, l=1, ratio="1:4", name="inner")
    ring = zamtile.guard(sky130, kind="ntap", around=inner, net="moat", name="outer")
    labels = {shape.text.string for index in ring.layout.layer_indexes()
              for shape in ring.cell.shapes(index).each() if shape.is_text()}
    assert labels == {"in", "out", "s", "b", "moat"}
    assert ring.ports == ["in", "out", "s", "b", "moat"]


def test_guard_net_may_not_repeat_a_port(sky130):
    inner = zamtile.mirror(sky130, w=2, l=1, ratio="1:4", name="inner")
    with pytest.raises(zamtile.ParameterError):
        zamtile.guard(sky130, kind="ntap", around=inner, net="b")


class _Extents:
    def __init__(self, widths):
        self.extents = {name: db.DBox(0, 0, width, 1) for name, width in widths.items()}


@pytest.mark.parametrize("widths, expected", [
    ({"diff": 2.0, "m1": 1.5}, 2.27),
    ({"diff": 1.5, "m1": 2.5}, 2.64),
])
def test_pitch_takes_the_widest_layer(sky130, widths, expected):
    from zamtile.array import _pitch
    assert _pitch(sky130, _Extents(widths)) == pytest.approx(expected)


@pytest.mark.parametrize("length, cascode_length", [(0.15, 1.0), (1.0, 0.15)])
def test_short_channel_in_either_row_makes_single_finger_units(sky130, length, cascode_length):
    intent = zamtile.mirror(sky130, w=1, l=length, ratio="1:1", fingers=2, cascode_w=1,
                            cascode_l=cascode_length).intent
    assert intent["split"] == {"units": {"A": 2, "B": 2}, "fingers_per_unit": 1}


def test_long_channels_keep_shared_drains(sky130):
    intent = zamtile.mirror(sky130, w=1, l=1, ratio="1:1", fingers=4, cascode_w=1, cascode_l=0.5).intent
    assert intent["split"] == {"units": {"A": 2, "B": 2}, "fingers_per_unit": 2}


class _Device:
    def __init__(self, kit, gap):
        self.layout = db.Layout()
        self.layout.dbu = kit.dbu
        self.cell = self.layout.create_cell("device")
        metal = self.layout.layer(*kit.layer("m1"))
        self.cell.shapes(metal).insert(db.Box(0, 0, 300, 160))
        self.cell.shapes(metal).insert(db.Box(300 + kit.um(gap), 0, 600 + kit.um(gap), 160))


@pytest.mark.parametrize("margin, too_close", [(-0.005, True), (0.0, False)])
def test_metal_space_inside_a_device(kit, margin, too_close):
    device = _Device(kit, kit.rule("space", "m1") + margin)
    assert devices.metal_too_close(kit, device) is too_close


def test_device_with_metal_too_close_is_refused():
    kit = zamtile.kit("sg13g2")
    with pytest.raises(zamtile.ParameterError) as raised:
        zamtile.mirror(kit, w=1, l=1, ratio="1:2", cascode_w=0.16, cascode_l=1)
    assert raised.value.parameter == "cascode_w"
    for width in (0.15, 0.17):
        zamtile.pair(kit, w=width, l=1, fingers=4)
