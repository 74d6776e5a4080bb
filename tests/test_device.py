# ----------------------------------------------------------------------
# test_device.py    single-transistor primitive
# ----------------------------------------------------------------------

import json

import pytest

import zamtile
from test_primitives import gate_region, group_area, netlist_devices


def texts(kit, primitive, layer):
    index = primitive.layout.find_layer(*kit.layer(layer))
    if index is None:
        return {}
    return {shape.text.string: (shape.text.trans.disp.x * kit.dbu, shape.text.trans.disp.y * kit.dbu)
            for shape in primitive.cell.shapes(index).each() if shape.is_text()}


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


# --------------------------------------------------------------------
# Drawn gate area against the netlist
# --------------------------------------------------------------------

@pytest.mark.parametrize("parameters", [
    dict(w=1, l=1),
    dict(w=13.5, l=1, fingers=4, units=8, device="pmos"),
    dict(w=1, l=8, fingers=1),
    dict(w=1.5, l=0.5, fingers=3, units=2, dummies=2),
    dict(w=2, l=0.5, fingers=2, units=2, device="pmos", dummies=0, guard="none"),
])
def test_drawn_gate_area_equals_netlist(kit, tmp_path, parameters):
    written = zamtile.device(kit, name="device", **parameters).write(tmp_path / "device.gds")
    gates = gate_region(kit, written["gds"])
    intent = json.loads(written["json"].read_text())
    netlist = netlist_devices(written["spice"])

    fingers = parameters.get("fingers", 2) * parameters.get("units", 1)
    width, length, drawn_fingers = netlist["MA"]
    assert (width, length, drawn_fingers) == pytest.approx((parameters["w"] * fingers, parameters["l"], fingers))
    record = intent["groups"]["A"]
    assert group_area(kit, gates, record["units"]) == pytest.approx(width * length, rel=1e-6)
    assert record["fingers_per_unit"] * len(record["units"]) == fingers

    dummies = [name for name in netlist if name.startswith("MD")]
    assert len(dummies) == len(intent["dummies"]) == 2 * parameters.get("dummies", 1)
    assert group_area(kit, gates, intent["dummies"]) == pytest.approx(
        sum(netlist[name][0] * netlist[name][1] for name in dummies), rel=1e-6)
    assert gates.area() * kit.dbu ** 2 == pytest.approx(
        sum(values[0] * values[1] for values in netlist.values()), rel=1e-6)


def test_split_unit_has_the_netlist_gate_area(sky130, tmp_path):
    written = zamtile.device(sky130, w=1, l=0.15, fingers=3, units=2, name="device").write(tmp_path / "device.gds")
    gates = gate_region(sky130, written["gds"])
    record = json.loads(written["json"].read_text())["groups"]["A"]
    width, length, fingers = netlist_devices(written["spice"])["MA"]
    assert (width, length, fingers) == pytest.approx((6, 0.15, 6))
    assert group_area(sky130, gates, record["units"]) == pytest.approx(width * length, rel=1e-6)


# --------------------------------------------------------------------
# Units split below the shared contact length
# --------------------------------------------------------------------

@pytest.mark.parametrize("length, split", [(0.25, True), (0.26, False)])
def test_split_just_below_the_shared_contact_length(sky130, length, split):
    assert sky130.device("nmos")["shared_contact_l"] == 0.26
    intent = zamtile.device(sky130, w=1, l=length, fingers=3, units=2).intent
    if split:
        assert intent["split"] == {"units": {"A": 6}, "fingers_per_unit": 1}
        assert len(intent["groups"]["A"]["units"]) == 6
        assert intent["groups"]["A"]["fingers_per_unit"] == 1
    else:
        assert intent["split"] is None
        assert len(intent["groups"]["A"]["units"]) == 2
        assert intent["groups"]["A"]["fingers_per_unit"] == 3


def test_single_finger_is_never_split(sky130):
    assert zamtile.device(sky130, w=1, l=0.15, fingers=1, units=3).intent["split"] is None


def test_least_length_on_sg13g2_keeps_whole_units():
    kit = zamtile.kit("sg13g2")
    intent = zamtile.device(kit, w=0.5, l=0.13, fingers=3).intent
    assert intent["split"] is None
    assert intent["groups"]["A"]["fingers_per_unit"] == 3


# --------------------------------------------------------------------
# Intent record and units
# --------------------------------------------------------------------

def test_intent_holds_one_unmatched_group(kit):
    primitive = zamtile.device(kit, w=2, l=1, fingers=4, units=3, device="pmos", dummies=2)
    intent = primitive.intent
    assert intent["primitive"] == "device"
    assert intent["parameters"] == {"kit": kit.name, "device": "pmos", "w": 2.0, "l": 1.0, "fingers": 4,
                                    "units": 3, "dummies": 2, "guard": "ring"}
    assert list(intent["groups"]) == ["A"]
    assert intent["matched"] == []
    record = intent["groups"]["A"]
    assert record["common_centroid"] is False
    assert [unit["slot"] for unit in record["units"]] == [2, 3, 4]
    assert [unit["side"] for unit in intent["dummies"]] == ["left", "left", "right", "right"]
    assert intent["ring"]["kind"] == kit.device("pmos")["tap"]
    assert intent["ports"] == ["d", "g", "s", "b"]


def test_units_are_instances_of_the_drawn_unit(sky130):
    primitive = zamtile.device(sky130, w=1, l=0.15, fingers=2, units=2, dummies=1)
    drawn = [device for group, device in primitive.units if group == "A"]
    dummies = [device for group, device in primitive.units if group == "dummy"]
    assert [device.name for device in drawn] == ["A_0", "A_1", "A_2", "A_3"]
    for device in drawn:
        assert (device.drain, device.gate, device.source, device.body) == ("d", "g", "s", "b")
        assert (device.w, device.l, device.nf) == pytest.approx((1, 0.15, 1))
    assert len(dummies) == 2
    assert all((device.drain, device.gate, device.source) == ("b", "b", "b") for device in dummies)


def test_unsplit_units_carry_their_fingers(kit):
    primitive = zamtile.device(kit, w=13.5, l=1, fingers=4, units=8, device="pmos")
    drawn = [device for group, device in primitive.units if group == "A"]
    assert len(drawn) == 8
    assert sum(device.w for device in drawn) == pytest.approx(13.5 * 32)
    assert {device.nf for device in drawn} == {4}


# --------------------------------------------------------------------
# Pins
# --------------------------------------------------------------------

@pytest.mark.parametrize("guard", ["ring", "none"])
def test_pins_on_tracks_and_ring(kit, guard):
    primitive = zamtile.device(kit, w=2, l=0.5, fingers=2, units=2, guard=guard)
    assert sorted(primitive.pins) == ["b", "d", "g", "s"]
    labels = texts(kit, primitive, "m2_label")
    for port in ("d", "g", "s"):
        assert [layer for layer, _ in primitive.pins[port]] == ["m2"]
        assert inside(labels[port], primitive.pins[port][0][1]), port
    heights = [primitive.pins[port][0][1][1] for port in ("d", "g", "s")]
    assert len(set(heights)) == 3

    outline = primitive.intent["ring"] or primitive.intent["strips"]
    left, bottom, right, top = outline["outer"]
    width = outline["width"]
    assert primitive.pins["b"] == [("m1", (left, bottom, right, bottom + width)),
                                   ("m1", (left, top - width, right, top))]
    assert any(inside(texts(kit, primitive, "m1_label")["b"], box) for _, box in primitive.pins["b"])


# --------------------------------------------------------------------
# Bad input
# --------------------------------------------------------------------

def _bad(name):
    model = zamtile.kit(name).device("nmos")
    least_w, least_l = model["min_w"], model["min_l"]
    cases = [
        (dict(w=0), "w", "positive"),
        (dict(w=-1), "w", "positive"),
        (dict(l=0), "l", "positive"),
        (dict(l=-0.5), "l", "positive"),
        (dict(w="wide"), "w", "positive number"),
        (dict(l=float("nan")), "l", "positive number"),
        (dict(w=round(least_w - 0.01, 2)), "w", f"at least {least_w}"),
        (dict(l=round(least_l - 0.01, 2)), "l", f"at least {least_l}"),
        (dict(w=least_w + 0.005), "w", f"multiple of 0.01 um on {name}"),
        (dict(l=1.005), "l", f"multiple of 0.01 um on {name}"),
        (dict(fingers=0), "fingers", "whole number of at least 1"),
        (dict(fingers=2.5), "fingers", "whole number of at least 1"),
        (dict(units=0), "units", "whole number of at least 1"),
        (dict(units="two"), "units", "whole number of at least 1"),
        (dict(units=True), "units", "whole number of at least 1"),
        (dict(dummies=-1), "dummies", "whole number of at least 0"),
        (dict(device="npn"), "device", "nmos, pmos"),
        (dict(guard="moat"), "guard", "ring, none"),
    ]
    return [pytest.param(name, *case, id=f"{name}-{case[1]}-{index}") for index, case in enumerate(cases)]


@pytest.mark.parametrize("name, changes, parameter, allowed", _bad("sky130") + _bad("sg13g2"))
def test_bad_input_is_refused_naming_the_parameter(name, changes, parameter, allowed):
    values = dict(w=1, l=1)
    values.update(changes)
    with pytest.raises(zamtile.ParameterError) as raised:
        zamtile.device(zamtile.kit(name), **values)
    message = str(raised.value)
    assert raised.value.parameter == parameter
    assert "\n" not in message
    assert message.startswith(f"{parameter}:")
    assert allowed in message


def test_unknown_kit_is_refused():
    with pytest.raises(zamtile.ParameterError) as raised:
        zamtile.kit("nokit")
    assert raised.value.parameter == "kit"
    assert "sky130" in str(raised.value) and "\n" not in str(raised.value)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_sizes_at_the_least_pass(kit_name):
    kit = zamtile.kit(kit_name)
    model = kit.device("nmos")
    zamtile.device(kit, w=max(model["min_w"], 0.5), l=model["min_l"], fingers=1)
    zamtile.device(kit, w=model["min_w"], l=1, fingers=1)


# --------------------------------------------------------------------
# Latch-up reach
# --------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_widest_finger_is_drawn_and_the_next_refused(kit, device):
    with pytest.raises(zamtile.ParameterError) as raised:
        zamtile.device(kit, w=60, l=0.5, fingers=1, device=device, guard="none", dummies=0)
    assert raised.value.parameter == "w"
    assert f"within {kit.rule('latchup'):g} um of a tap" in str(raised.value)
    widest = float(str(raised.value).split("at most ")[1].split(" um")[0])
    assert 15 < widest < 60

    zamtile.device(kit, w=widest, l=0.5, fingers=1, device=device, guard="none", dummies=0)
    with pytest.raises(zamtile.ParameterError) as raised:
        zamtile.device(kit, w=round(widest + 0.01, 2), l=0.5, fingers=1, device=device, guard="none", dummies=0)
    assert raised.value.parameter == "w"
