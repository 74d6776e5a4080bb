# ----------------------------------------------------------------------
# test_switch.py    transmission-gate switch primitive
# ----------------------------------------------------------------------

import json

import klayout.db as db
import pytest

import zamtile
from test_primitives import gate_region, group_area, netlist_devices
from zamtile.check import check
from zamtile.prims.switch import least_length, switch_devices


# --------------------------------------------------------------------
# Device list
# --------------------------------------------------------------------

def test_device_list_names_and_nets(kit):
    least = least_length(kit)
    listed = {device.name: device for device in switch_devices(kit, 1.0, 2.0, least, 5)}
    assert list(listed) == ["MN", "MP", "MIN", "MIP"]
    terminals = {name: (device.kind, device.drain, device.gate, device.source, device.body)
                 for name, device in listed.items()}
    nmos, pmos = kit.switch_devices
    assert terminals == {"MN":  (nmos, "b",   "on",  "a",   "vss"),
                         "MP":  (pmos, "b",   "onb", "a",   "vdd"),
                         "MIN": (nmos, "onb", "on",  "vss", "vss"),
                         "MIP": (pmos, "onb", "on",  "vdd", "vdd")}
    expected = {"MN": (5.0, least, 5), "MP": (10.0, least, 5), "MIN": (2.0, least, 2), "MIP": (4.0, least, 2)}
    for name, (width, length, fingers) in expected.items():
        assert (listed[name].w, listed[name].l, listed[name].nf) == pytest.approx((width, length, fingers))


@pytest.mark.parametrize("fingers, inverter", [(1, 1), (4, 1), (5, 2), (20, 5)])
def test_inverter_fingers(sky130, fingers, inverter):
    listed = {device.name: device for device in switch_devices(sky130, 0.5, 0.5, 0.35, fingers)}
    assert listed["MIN"].nf == listed["MIP"].nf == inverter
    assert listed["MIN"].w == pytest.approx(0.5 * inverter)


@pytest.mark.parametrize("parameters, name", [
    (dict(wn=0.41, wp=1, l=0.35, fingers=1), "wn"),
    (dict(wn=1, wp=0.41, l=0.35, fingers=1), "wp"),
    (dict(wn=1, wp=1, l=0.34, fingers=1), "l"),
    (dict(wn=1, wp=1, l=0.15, fingers=1), "l"),
    (dict(wn=1.005, wp=1, l=0.35, fingers=1), "wn"),
    (dict(wn=1, wp=1, l=0.35, fingers=0), "fingers"),
    (dict(wn="wide", wp=1, l=0.35, fingers=1), "wn"),
])
def test_device_list_refuses_bad_sizes(sky130, parameters, name):
    with pytest.raises(zamtile.ParameterError) as error:
        switch_devices(sky130, **parameters)
    assert error.value.parameter == name


# --------------------------------------------------------------------
# Drawn switch against its netlist
# --------------------------------------------------------------------

def least(kit):
    return least_length(kit)


def test_least_length_is_the_longer_of_the_two_devices(sky130):
    sg13g2 = zamtile.kit("sg13g2")
    assert sky130.switch_devices == ("nmos_lvt", "pmos_lvt")
    assert sg13g2.switch_devices == ("nmos", "pmos")
    assert least_length(sky130) == 0.35 and least_length(sg13g2) == 0.13
    assert sky130.device("nmos_lvt")["min_l"] < sky130.device("pmos_lvt")["min_l"]


def test_least_length_takes_the_larger_in_either_order(sky130, monkeypatch):
    short = dict(sky130.device("nmos_lvt"), min_l=0.2)
    long = dict(sky130.device("nmos_lvt"), min_l=0.5)
    for first, second in ((short, long), (long, short)):
        monkeypatch.setitem(sky130.devices, "nmos_lvt", first)
        monkeypatch.setitem(sky130.devices, "pmos_lvt", second)
        assert least_length(sky130) == 0.5
        with pytest.raises(zamtile.ParameterError) as error:
            switch_devices(sky130, 1, 1, 0.49)
        assert error.value.parameter == "l" and "at least 0.5 um" in str(error.value)
        switch_devices(sky130, 1, 1, 0.5)


SETS = [
    lambda kit: dict(wn=kit.device(kit.switch_devices[0])["min_w"], wp=kit.device(kit.switch_devices[1])["min_w"],
                     l=least(kit)),
    lambda kit: dict(wn=1, wp=2, l=least(kit), fingers=5),
    lambda kit: dict(wn=1.5, wp=3, l=0.5, fingers=6, dummies=2),
    lambda kit: dict(wn=2, wp=1, l=0.4, fingers=4, dummies=0, guard="none"),
]


@pytest.mark.parametrize("sizes", SETS)
def test_drawn_gate_area_equals_netlist(kit, tmp_path, sizes):
    parameters = sizes(kit)
    written = zamtile.switch(kit, name="switch", **parameters).write(tmp_path / "switch.gds")
    gates = gate_region(kit, written["gds"])
    intent = json.loads(written["json"].read_text())
    netlist = netlist_devices(written["spice"])

    for group in ("MN", "MP", "MIN", "MIP"):
        width, length, _ = netlist[group]
        record = intent["groups"][group]
        assert record["device"] == kit.switch_devices[0 if group in ("MN", "MIN") else 1]
        assert group_area(kit, gates, record["units"]) == pytest.approx(width * length, rel=1e-6), group
    fingers = parameters.get("fingers", 1)
    assert netlist["MN"][0] == pytest.approx(parameters["wn"] * fingers)
    assert netlist["MP"][0] == pytest.approx(parameters["wp"] * fingers)

    dummies = [name for name in netlist if name.startswith("MD")]
    assert len(dummies) == len(intent["dummies"]) == 8 * parameters.get("dummies", 1)
    assert group_area(kit, gates, intent["dummies"]) == pytest.approx(
        sum(netlist[name][0] * netlist[name][1] for name in dummies), rel=1e-6)
    assert gates.area() * kit.dbu ** 2 == pytest.approx(
        sum(values[0] * values[1] for values in netlist.values()), rel=1e-6)


def test_written_netlist_holds_the_four_devices_and_their_nets(kit, tmp_path):
    written = zamtile.switch(kit, 1, 2, least(kit), fingers=5, name="switch").write(tmp_path / "switch.gds")
    lines = written["spice"].read_text().splitlines()
    assert ".subckt switch a b on vdd vss" in lines
    terminals = {line.split()[0][1:]: line.split()[1:6] for line in lines if line[:1] in ("X", "M")}
    nmos, pmos = (kit.device(kind)["model"] for kind in kit.switch_devices)
    assert terminals["MN"] == ["b", "on", "a", "vss", nmos]
    assert terminals["MP"] == ["b", "onb", "a", "vdd", pmos]
    assert terminals["MIN"] == ["onb", "on", "vss", "vss", nmos]
    assert terminals["MIP"] == ["onb", "on", "vdd", "vdd", pmos]
    dummies = {tuple(nets) for name, nets in terminals.items() if name.startswith("MD")}
    assert dummies == {("vss", "vss", "vss", "vss", nmos), ("vdd", "vdd", "vdd", "vdd", pmos)}


@pytest.mark.parametrize("fingers, inverter", [(1, 1), (4, 1), (5, 2)])
def test_inverter_is_drawn_with_a_quarter_of_the_fingers(kit, fingers, inverter):
    primitive = zamtile.switch(kit, 1, 1, 0.5, fingers=fingers)
    for group, expected in (("MN", fingers), ("MP", fingers), ("MIN", inverter), ("MIP", inverter)):
        record = primitive.intent["groups"][group]
        assert record["fingers_per_unit"] * len(record["units"]) == expected, group
    devices = {device.name: device.nf for device in primitive.devices}
    assert (devices["MIN"], devices["MIP"]) == (inverter, inverter)


def test_units_keep_every_finger_at_the_least_length(sky130):
    # the least l of the low-threshold pair lies above the length where the generator
    # alternates the gate contacts
    record = zamtile.switch(sky130, 1, 1, least(sky130), fingers=5).intent["groups"]
    assert [len(record[group]["units"]) for group in ("MN", "MP", "MIN", "MIP")] == [1, 1, 1, 1]
    assert [record[group]["fingers_per_unit"] for group in ("MN", "MP", "MIN", "MIP")] == [5, 5, 2, 2]


def test_low_threshold_layer_is_one_shape_a_row_over_every_gate(sky130):
    primitive = zamtile.switch(sky130, 1, 2, least(sky130), fingers=3, dummies=2)
    marker = db.Region(primitive.cell.begin_shapes_rec(primitive.layout.layer(*sky130.layer("lvtn")))).merged()
    poly, diff = (db.Region(primitive.cell.begin_shapes_rec(primitive.layout.layer(*sky130.layer(name))))
                  for name in sky130.gate)
    gates = (poly & diff).merged()
    assert (gates - marker).is_empty()
    # five units a row with their dummies, of three fingers for MN and MP and one for the inverter
    assert sorted(gates.interacting(db.Region(piece)).count() for piece in marker.each()) == [5, 5, 15, 15]


def test_standard_kit_switch_draws_no_low_threshold_layer():
    sg13g2 = zamtile.kit("sg13g2")
    assert "lvtn" not in sg13g2.layers
    assert all(sg13g2.device(kind)["threshold"] is None for kind in sg13g2.switch_devices)


# --------------------------------------------------------------------
# Ports, rings and wells
# --------------------------------------------------------------------

def labels(kit, primitive):
    found = {}
    for layer in ("m1_label", "m2_label"):
        index = primitive.layout.find_layer(*kit.layer(layer))
        for shape in primitive.cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (layer[:2], shape.text.trans.disp.x * kit.dbu,
                                            shape.text.trans.disp.y * kit.dbu)
    return found


def touches(kit, primitive, metal, point):
    index = primitive.layout.find_layer(*kit.layer(metal))
    shapes = db.Region(primitive.cell.begin_shapes_rec(index))
    spot = db.Box(kit.um(point[0]) - 1, kit.um(point[1]) - 1, kit.um(point[0]) + 1, kit.um(point[1]) + 1)
    return not shapes.interacting(db.Region(spot)).is_empty()


@pytest.mark.parametrize("guard", ["ring", "none"])
def test_every_port_is_labelled_on_metal_and_has_pins(kit, guard):
    primitive = zamtile.switch(kit, 1, 2, least(kit), fingers=3, guard=guard)
    found = labels(kit, primitive)
    assert sorted(found) == sorted(primitive.ports) == ["a", "b", "on", "vdd", "vss"]
    for port, (metal, x, y) in found.items():
        assert touches(kit, primitive, metal, (x, y)), port
    assert set(primitive.pins) == set(primitive.ports)
    for port, pins in primitive.pins.items():
        for metal, box in pins:
            assert touches(kit, primitive, metal, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)), port
    assert primitive.substrate == "vss"
    assert [port for port, _ in primitive.wells] == ["vdd"]


def test_each_part_lies_in_its_own_ring_and_the_pmos_in_the_well(kit):
    intent = zamtile.switch(kit, 1, 2, least(kit), fingers=3).intent
    assert intent["ring"] is None and intent["strips"] is None
    rings = {ring["kind"]: ring for ring in intent["rings"]}
    assert rings["ptap"]["groups"] == ["MN", "MIN"] and rings["ntap"]["groups"] == ["MIP", "MP"]
    primitive = zamtile.switch(kit, 1, 2, least(kit), fingers=3)
    well = primitive.wells[0][1]
    for kind, ring in rings.items():
        left, bottom, right, top = ring["outer"]
        for group in ring["groups"]:
            for unit in intent["groups"][group]["units"]:
                box = unit["box"]
                assert left < box[0] < box[2] < right and bottom < box[1] < box[3] < top, group
        inside = well[0] < left and well[1] < bottom and right < well[2] and top < well[3]
        assert inside == (kind == "ntap")


def test_no_guard_records_open_strips(kit):
    intent = zamtile.switch(kit, 1, 2, least(kit), guard="none").intent
    assert intent["rings"] == []
    assert [strip["groups"] for strip in intent["strips"]] == [["MN", "MIN"], ["MIP", "MP"]]
    assert all(strip["sides"] == ["bottom", "top", "left"] for strip in intent["strips"])


def test_built_switch_passes_the_layout_check(kit, tmp_path):
    written = zamtile.switch(kit, 1, 2, least(kit), fingers=5, dummies=2).write(tmp_path / "switch.gds")
    report = check(written["gds"])
    assert report.passed, report.failures
    assert sorted(row.group for row in report.rows) == ["MIN", "MIP", "MN", "MP"]
    assert all(row.ring == "closed" and row.found == row.dummies == 4 for row in report.rows)


# --------------------------------------------------------------------
# Parameters
# --------------------------------------------------------------------

@pytest.mark.parametrize("kit_name, parameter, widest", [("sky130", "wn", 21.86), ("sky130", "wp", 21.68),
                                                          ("sg13g2", "wn", 31.95), ("sg13g2", "wp", 31.82)])
def test_widest_finger_passes_and_one_step_more_is_refused(kit_name, parameter, widest):
    kit = zamtile.kit(kit_name)
    sizes = dict(wn=1, wp=1, l=least(kit), fingers=2)
    zamtile.switch(kit, **dict(sizes, **{parameter: widest}))
    with pytest.raises(zamtile.ParameterError) as error:
        zamtile.switch(kit, **dict(sizes, **{parameter: round(widest + 0.01, 2)}))
    assert error.value.parameter == parameter
    assert f"at most {widest:g} um" in str(error.value)


def test_unknown_kit_is_refused():
    with pytest.raises(zamtile.ParameterError) as error:
        zamtile.switch(zamtile.kit("nokit"), 1, 1, 0.35)
    assert error.value.parameter == "kit"


@pytest.mark.parametrize("parameters, name", [
    (dict(dummies=-1), "dummies"),
    (dict(dummies=1.5), "dummies"),
    (dict(guard="moat"), "guard"),
    (dict(fingers="many"), "fingers"),
])
def test_switch_refuses_bad_counts_and_guards(sky130, parameters, name):
    with pytest.raises(zamtile.ParameterError) as error:
        zamtile.switch(sky130, 1, 1, 0.35, **parameters)
    assert error.value.parameter == name


# --------------------------------------------------------------------
# In a block
# --------------------------------------------------------------------

def test_block_joins_a_switch_and_a_device(kit, tmp_path):
    block = zamtile.Block(kit, "gate", ports=["vdd", "vss", "in", "out", "on"])
    switch = block.add(zamtile.switch(kit, 1, 2, least(kit), fingers=2, name="gate_switch"), 0, 0,
                       nets={"a": "in", "b": "mid", "on": "on", "vdd": "vdd", "vss": "vss"})
    load = block.add(zamtile.device(kit, w=1, l=1, name="gate_load"), switch.bbox[2] + 4, 0,
                     nets={"d": "out", "g": "on", "s": "mid", "b": "vss"})
    column = switch.pin("b", -1)
    block.connect("mid", [column, load.pin("s")], x=[column.box[1] + 1, load.pin("s").box[0] + 1],
                  trunk=switch.bbox[1] - 3)
    on = switch.pin("on", -1)
    block.connect("on", [on, load.pin("g")], x=[on.box[1] + 2, load.pin("g").box[0] + 2],
                  trunk=switch.bbox[1] - 5)
    block.connect("vss", [switch.pin("vss"), load.pin("b")], x=[switch.pin("vss").box[0] + 1,
                                                                load.pin("b").box[0] + 1], trunk=switch.bbox[1] - 7)
    block.connect("vdd", [switch.pin("vdd", 1)])
    block.connect("in", [switch.pin("a")])
    block.connect("out", [load.pin("d")])
    for net in block.ports:
        block.label(net, "m3", *block.point(net, "m3"))
    written = block.write(tmp_path / "gate.gds")

    # units of a group drawn apart are numbered, as in every primitive of a block
    names = {line.split()[0][1:] for line in written["spice"].read_text().splitlines() if line[:1] in ("X", "M")}
    for group in ("MN", "MP", "MIN", "MIP"):
        base = f"gate_switch_{group}"
        assert any(name == base or name.startswith(base + "_") and name[len(base) + 1:].isdigit()
                   for name in names), group
    report = check(written["gds"])
    assert report.passed, report.failures
    rows = {(row.instance, row.group): row for row in report.rows}
    assert set(rows) == {("gate_switch", group) for group in ("MN", "MP", "MIN", "MIP")} | {("gate_load", "A")}
    assert all(row.ring == "closed" and row.found == row.dummies == 2 for row in rows.values())
