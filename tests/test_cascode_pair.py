# ----------------------------------------------------------------------
# test_cascode_pair.py    pair with a cascode row
# ----------------------------------------------------------------------

import re

import pytest

import zamtile
from zamtile.check import check

SINKS = {"sky130": dict(w=15.01, l=8, cascode_w=9, cascode_l=1),
         "sg13g2": dict(w=15, l=4, cascode_w=7.5, cascode_l=0.5)}


@pytest.fixture(scope="module")
def sinks(kit):
    return zamtile.pair(kit, fingers=4, pattern="ABBA", **SINKS[kit.name], name="sinks")


def places(intent):
    """(row, slot) -> (group, placement), dummies included."""
    found = {(unit["row"], unit["slot"]): ("dummy", unit) for unit in intent["dummies"]}
    for group, record in intent["groups"].items():
        for unit in record["units"]:
            found[(unit["row"], unit["slot"])] = (group, unit)
    return found


# --------------------------------------------------------------------
# Rows and intent
# --------------------------------------------------------------------

@pytest.mark.parametrize("pattern, fingers", [("ABBA", 4), ("ABAB", 2)])
def test_cascode_unit_sits_above_its_pair_unit(kit, pattern, fingers):
    intent = zamtile.pair(kit, w=2, l=1, fingers=fingers, pattern=pattern, cascode_w=3, cascode_l=0.5).intent
    found = places(intent)
    slots = sorted(slot for row, slot in found if row == 0)
    assert slots == sorted(slot for row, slot in found if row == 1)
    for slot in slots:
        (lower, below), (upper, above) = found[(0, slot)], found[(1, slot)]
        assert upper == lower if lower == "dummy" else upper == lower + "C"
        assert above["box"][1] > below["box"][3]


def test_equal_lengths_stack_each_cascode_on_its_unit(kit):
    intent = zamtile.pair(kit, w=2, l=1, fingers=4, cascode_w=3, cascode_l=1).intent
    found = places(intent)
    for (row, slot), (group, unit) in found.items():
        if row == 1:
            assert unit["x"] == pytest.approx(found[(0, slot)][1]["x"], abs=1e-6), (group, slot)


def test_cascode_intent(sinks, kit):
    intent = sinks.intent
    sizes = SINKS[kit.name]
    assert intent["parameters"] == {"kit": kit.name, "device": "nmos", "fingers": 4, "pattern": "ABBA",
                                    "dummies": 1, "guard": "ring", **{key: float(value)
                                                                      for key, value in sizes.items()}}
    assert sorted(intent["groups"]) == ["A", "AC", "B", "BC"]
    assert intent["matched"] == [["A", "B"], ["AC", "BC"]]
    for group, record in intent["groups"].items():
        assert record["common_centroid"] is True
        assert len(record["units"]) == 2
        assert record["fingers_per_unit"] == 2
        cascode = group.endswith("C")
        assert record["w"] == sizes["cascode_w" if cascode else "w"]
        assert record["l"] == sizes["cascode_l" if cascode else "l"]
        assert {unit["row"] for unit in record["units"]} == {1 if cascode else 0}
    assert len(intent["dummies"]) == 4
    assert sinks.ports == ["da", "db", "ga", "gb", "vc", "xa", "xb", "s", "b"]
    assert intent["ports"] == sinks.ports


def test_abab_cascode_promises_no_centroid(sky130):
    intent = zamtile.pair(sky130, w=2, l=1, fingers=2, pattern="ABAB", cascode_w=2, cascode_l=1).intent
    assert {group: record["common_centroid"] for group, record in intent["groups"].items()} == {
        "A": False, "B": False, "AC": False, "BC": False}


def test_abba_cascode_rows_share_one_centroid(sinks, tmp_path):
    report = check(sinks.write(tmp_path / "sinks.gds")["gds"])
    assert report.passed, report.failures
    assert [(row.group, row.offset, row.ring) for row in report.rows] == [
        ("A/B", 0.0, "closed"), ("AC/BC", 0.0, "closed")]


def test_plain_pair_is_unchanged(sky130):
    primitive = zamtile.pair(sky130, w=2, l=1, cascode_w=None, cascode_l=None)
    assert primitive.ports == ["da", "db", "ga", "gb", "s", "b"]
    assert "cascode_w" not in primitive.intent["parameters"]
    assert primitive.intent["matched"] == [["A", "B"]]
    assert [device.name for device in primitive.devices][:2] == ["MA", "MB"]
    assert [(device.drain, device.source) for device in primitive.devices[:2]] == [("da", "s"), ("db", "s")]


@pytest.mark.parametrize("length, cascode_length, unit_fingers", [
    (0.25, 1.0, 1), (1.0, 0.25, 1), (0.26, 1.0, 2), (1.0, 0.26, 2)])
def test_unit_fingers_follow_the_shorter_row(sky130, length, cascode_length, unit_fingers):
    intent = zamtile.pair(sky130, w=1, l=length, fingers=4, cascode_w=1, cascode_l=cascode_length).intent
    assert {record["fingers_per_unit"] for record in intent["groups"].values()} == {unit_fingers}
    assert {len(record["units"]) for record in intent["groups"].values()} == {4 // unit_fingers}


# --------------------------------------------------------------------
# Schematic, units and pins
# --------------------------------------------------------------------

def test_schematic_devices(sinks, kit):
    sizes = SINKS[kit.name]
    found = {device.name: device for device in sinks.devices}
    expected = {
        "MA":  ("xa", "ga", "s", sizes["w"], sizes["l"]),
        "MB":  ("xb", "gb", "s", sizes["w"], sizes["l"]),
        "MAC": ("da", "vc", "xa", sizes["cascode_w"], sizes["cascode_l"]),
        "MBC": ("db", "vc", "xb", sizes["cascode_w"], sizes["cascode_l"]),
    }
    for name, (drain, gate, source, width, length) in expected.items():
        device = found[name]
        assert (device.drain, device.gate, device.source, device.body) == (drain, gate, source, "b"), name
        assert (device.w, device.l, device.nf) == (pytest.approx(4 * width), length, 4), name
    assert sorted(name for name in found if name.startswith("MD")) == ["MD0", "MD1", "MD2", "MD3"]


def test_units_hold_the_folding_nodes(sinks):
    nets = {}
    for group, device in sinks.units:
        nets.setdefault(group, set()).add((device.drain, device.gate, device.source, device.body))
    assert nets["A"] == {("xa", "ga", "s", "b")}
    assert nets["B"] == {("xb", "gb", "s", "b")}
    assert nets["AC"] == {("da", "vc", "xa", "b")}
    assert nets["BC"] == {("db", "vc", "xb", "b")}
    assert sum(group == "dummy" for group, _ in sinks.units) == 4


def test_pins_of_the_cascode_nets(sinks):
    rows = {}
    for record in sinks.intent["groups"].values():
        for unit in record["units"]:
            rows.setdefault(unit["row"], []).append(unit["box"])
    pair_top = max(box[3] for box in rows[0])
    cascode_bottom = min(box[1] for box in rows[1])
    cascode_top = max(box[3] for box in rows[1])

    def heights(net):
        return sorted((box[1] + box[3]) / 2 for layer, box in sinks.pins[net] if layer == "m2")

    assert set(sinks.ports) <= set(sinks.pins)
    for net in ("xa", "xb"):
        low, high = heights(net)
        assert pair_top < low < cascode_bottom < cascode_top < high, net
        assert any(layer == "m1" and box[1] < low and box[3] > high for layer, box in sinks.pins[net]), net
    for net in ("da", "db"):
        assert [height > cascode_top for height in heights(net)] == [True], net
    assert [pair_top < height < cascode_bottom for height in heights("vc")] == [True]


# --------------------------------------------------------------------
# Refusals
# --------------------------------------------------------------------

@pytest.mark.parametrize("options, parameter, allowed", [
    (dict(cascode_w=2), "cascode_l", "both cascode sizes, or neither"),
    (dict(cascode_l=1), "cascode_w", "both cascode sizes, or neither"),
    (dict(cascode_w=2, cascode_l=1, pattern="two-row", fingers=8), "pattern", "ABAB or ABBA with cascode sizes"),
    (dict(cascode_w=0.415, cascode_l=1), "cascode_w", "at least 0.42 um on sky130"),
    (dict(cascode_w=2, cascode_l=0.145), "cascode_l", "at least 0.15 um on sky130"),
    (dict(cascode_w=2, cascode_l=0.155), "cascode_l", "a multiple of 0.01 um on sky130"),
    (dict(cascode_w="wide", cascode_l=1), "cascode_w", "a positive number in um"),
    (dict(cascode_w=2, cascode_l=float("nan")), "cascode_l", "a positive number in um"),
])
def test_refusals(sky130, options, parameter, allowed):
    with pytest.raises(zamtile.ParameterError) as raised:
        zamtile.pair(sky130, **{"w": 2, "l": 1, **options})
    assert raised.value.parameter == parameter
    message = str(raised.value)
    assert "\n" not in message
    assert message.startswith(f"{parameter}: ") and message.endswith(allowed)


def test_two_row_without_cascode_still_draws(sky130):
    assert sorted(zamtile.pair(sky130, w=1, l=0.5, fingers=8, pattern="two-row").intent["groups"]) == ["A", "B"]


def test_device_with_metal_too_close_names_the_cascode():
    kit = zamtile.kit("sg13g2")
    with pytest.raises(zamtile.ParameterError) as raised:
        zamtile.pair(kit, w=1, l=1, cascode_w=0.16, cascode_l=1)
    assert raised.value.parameter == "cascode_w"


@pytest.mark.parametrize("parameter", ["w", "cascode_w"])
def test_latchup_limit_of_each_row(kit, parameter):
    sizes = {"w": 2, "cascode_w": 2}

    def draw(width):
        return zamtile.pair(kit, l=1, fingers=2, pattern="ABAB", cascode_l=1, **{**sizes, parameter: width})

    with pytest.raises(zamtile.ParameterError) as raised:
        draw(45)
    assert raised.value.parameter == parameter
    assert f"within {kit.rule('latchup'):g} um of a tap" in str(raised.value)
    widest = float(re.search(r"at most ([0-9.]+) um", str(raised.value)).group(1))
    assert draw(widest).intent["parameters"][parameter] == widest
    with pytest.raises(zamtile.ParameterError) as raised:
        draw(round(widest + 0.01, 2))
    assert raised.value.parameter == parameter
