# ----------------------------------------------------------------------
# test_block.py    placing and routing primitives in a block
# ----------------------------------------------------------------------

import importlib
import json
import subprocess
import sys
import textwrap
from pathlib import Path

import klayout.db as db
import pytest

import zamtile
from zamtile import cli
from zamtile.check import check
from zamtile.errors import ParameterError

ROOT = Path(__file__).resolve().parent.parent
EXAMPLE = ROOT / "tests" / "blocks" / "ota.py"


def two(kit, name="blk"):
    block = zamtile.Block(kit, name, ["x", "vss"])
    pair = block.add(zamtile.pair(kit, w=2, l=0.5, fingers=4, name=f"{name}_pair"), 0, 0,
                     {"da": "x", "db": "y", "ga": "g", "gb": "g", "s": "s", "b": "vss"}, devices={"A": "MA"})
    load = block.add(zamtile.mirror(kit, w=2, l=1, device="pmos", name=f"{name}_load"), 0, pair.bbox[3] + 3,
                     {"in": "x", "out": "y", "s": "vdd", "b": "vdd"})
    return block, pair, load


# --------------------------------------------------------------------
# Placement
# --------------------------------------------------------------------

def test_lower_left_corner_lands_where_asked(kit):
    block, pair, load = two(kit)
    assert pair.bbox[:2] == pytest.approx((0, 0), abs=kit.rule("grid"))
    assert load.bbox[1] == pytest.approx(pair.bbox[3] + 3, abs=kit.rule("grid"))


def test_every_port_needs_a_net(kit):
    block = zamtile.Block(kit, "blk", ["x"])
    pair = zamtile.pair(kit, w=2, l=0.5, fingers=4, name="blk_pair")
    with pytest.raises(ParameterError, match=r"missing \['gb'\], unknown \['zz'\]"):
        block.add(pair, 0, 0, {"da": "x", "db": "y", "ga": "g", "zz": "g", "s": "s", "b": "vss"})


def test_unknown_device_group_is_refused(kit):
    block = zamtile.Block(kit, "blk", ["x"])
    pair = zamtile.pair(kit, w=2, l=0.5, fingers=4, name="blk_pair")
    with pytest.raises(ParameterError, match="devices: 'C'"):
        block.add(pair, 0, 0, {"da": "x", "db": "y", "ga": "g", "gb": "g", "s": "s", "b": "vss"},
                  devices={"C": "MC"})


def test_a_name_is_placed_once(kit):
    block, pair, _ = two(kit)
    with pytest.raises(ParameterError, match="a name not yet placed"):
        block.add(pair.primitive, 50, 0, pair.nets, name=pair.name)


def test_primitive_of_another_kit_is_refused(sky130):
    block = zamtile.Block(sky130, "blk", ["x"])
    pair = zamtile.pair(zamtile.kit("sg13g2"), w=2, l=0.5, fingers=4, name="blk_pair")
    with pytest.raises(ParameterError, match="a primitive on kit sky130"):
        block.add(pair, 0, 0, {"da": "x", "db": "y", "ga": "g", "gb": "g", "s": "s", "b": "vss"})


def test_placed_primitive_keeps_no_port_label(kit):
    block, pair, _ = two(kit)
    for name in (name for name in kit.layers if name.endswith("_label")):
        index = block.layout.find_layer(*kit.layer(name))
        if index is not None:
            assert block.cell.begin_shapes_rec(index).at_end(), name


def test_pins_are_shifted_with_the_primitive(kit):
    block, pair, load = two(kit)
    own = load.primitive.pins["in"][0][1]
    moved = load.pin("in").box
    assert moved[0] - own[0] == pytest.approx(load.origin[0])
    assert moved[1] - own[1] == pytest.approx(load.origin[1])
    assert load.pin("in").net == "x"


def test_unknown_port_and_index_are_refused(kit):
    _, pair, _ = two(kit)
    with pytest.raises(ParameterError, match="port: 'in'"):
        pair.pin("in")
    with pytest.raises(ParameterError, match="index: 2"):
        pair.pin("b", 2)


def test_point_off_the_pin_is_refused(kit):
    _, pair, _ = two(kit)
    pin = pair.pin("da")
    assert pin.at(pin.box[2], None)[0] == pin.box[2]
    with pytest.raises(ParameterError, match="a point on blk_pair.da"):
        pin.at(pin.box[2] + 0.01, None)


def nmos(kit, name):
    return zamtile.device(kit, w=1, l=0.5, fingers=2, name=name)


def pmos(kit, name):
    return zamtile.device(kit, w=1, l=0.5, fingers=2, device="pmos", name=name)


def device_nets(body):
    return {"d": "d", "g": "g", "s": "s", "b": body}


def test_second_substrate_net_is_refused(kit):
    block = zamtile.Block(kit, "blk", ["vss"])
    block.add(nmos(kit, "blk_one"), 0, 0, device_nets("vss"))
    with pytest.raises(ParameterError, match="nets: 'b: gnd'.*b: vss, the substrate net of blk_one"):
        block.add(nmos(kit, "blk_two"), 30, 0, device_nets("gnd"))
    block.add(nmos(kit, "blk_two"), 30, 0, device_nets("vss"))
    # a well is no substrate, so its own body net is free
    block.add(pmos(kit, "blk_three"), 60, 0, device_nets("vdd"))


def test_overlapping_primitives_are_refused(kit):
    block = zamtile.Block(kit, "blk", ["vss"])
    first = block.add(nmos(kit, "blk_one"), 0, 0, device_nets("vss"))
    with pytest.raises(ParameterError, match="x, y: .*blk_two does not overlap blk_one"):
        block.add(nmos(kit, "blk_two"), first.bbox[2] - 1, 0, device_nets("vss"))


@pytest.mark.parametrize("same", [True, False])
def test_wells_keep_their_space(kit, same):
    space = kit.rule("well_notch" if same else "well_space")
    block = zamtile.Block(kit, "blk", ["vdd"])
    first = block.add(pmos(kit, "blk_one"), 0, 0, device_nets("vdd"))
    body = "vdd" if same else "vdd2"
    with pytest.raises(ParameterError, match=f"the well of blk_two keeps {space:g} um from the well of blk_one"):
        block.add(pmos(kit, "blk_two"), first.bbox[2] + space - 0.005, 0, device_nets(body))
    block.add(pmos(kit, "blk_two"), first.bbox[2] + space, 0, device_nets(body))


@pytest.mark.parametrize("well_first", [True, False])
def test_tap_keeps_its_space_from_a_neighbouring_well(kit, well_first):
    # the outline of the NMOS ends at the implant of its p-tap ring
    ptap = kit.rule("well_active", "ptap")
    least = ptap - kit.rule("enclosure", "implant_tap")
    block = zamtile.Block(kit, "blk", ["vss"])
    parts = [(nmos(kit, "blk_n"), "vss"), (pmos(kit, "blk_p"), "vdd")]
    if well_first:
        parts.reverse()
    (left, left_body), (right, right_body) = parts
    first = block.add(left, 0, 0, device_nets(left_body))
    with pytest.raises(ParameterError, match=f"ptap of blk_n keeps {ptap:g} um from the wells around it"):
        block.add(right, first.bbox[2] + least - kit.rule("grid"), 0, device_nets(right_body))
    block.add(right, first.bbox[2] + least, 0, device_nets(right_body))


def test_implants_of_two_rings_keep_their_space(kit):
    space = kit.rule("implant_space")
    block = zamtile.Block(kit, "blk", ["vss"])
    first = block.add(nmos(kit, "blk_one"), 0, 0, device_nets("vss"))
    with pytest.raises(ParameterError, match=f"keeps {space:g} um from"):
        block.add(nmos(kit, "blk_two"), first.bbox[2] + space - 0.005, 0, device_nets("vss"))
    block.add(nmos(kit, "blk_two"), first.bbox[2] + space, 0, device_nets("vss"))


# --------------------------------------------------------------------
# Routing
# --------------------------------------------------------------------

def test_one_column_needs_no_trunk(kit):
    block, pair, load = two(kit)
    block.connect("x", [pair.pin("da"), load.pin("in")], x=3)
    assert "m4" not in block.drawn
    riser = block.drawn["m3"]["x"].bbox()
    assert riser.top >= kit.um(load.pin("in").centre[1])
    assert riser.bottom <= kit.um(pair.pin("da").centre[1])


def test_two_columns_need_a_trunk(kit):
    block, pair, load = two(kit)
    with pytest.raises(ParameterError, match="trunk"):
        block.connect("x", [pair.pin("da"), load.pin("in")], x=[3, 6])
    block.connect("x", [pair.pin("da"), load.pin("in")], x=[3, 6], trunk=pair.bbox[3] + 1.5)
    assert not block.drawn["m4"]["x"].is_empty()


def test_pin_of_another_net_is_refused(kit):
    block, pair, load = two(kit)
    with pytest.raises(ParameterError, match="a pin of net x"):
        block.connect("x", [pair.pin("db"), load.pin("in")], x=3)


def test_risers_of_two_nets_keep_the_metal_space(kit):
    width = kit.rule("route_width", "m3")
    space = kit.rule("space", "m3")
    block, pair, load = two(kit)
    block.connect("x", [pair.pin("da"), load.pin("in")], x=3)
    # just inside the space is refused, exactly at it is drawn
    with pytest.raises(ParameterError, match="m3 clear of net x"):
        block.connect("y", [pair.pin("db"), load.pin("out")], x=3 + width + space - 0.005)
    block.connect("y", [pair.pin("db"), load.pin("out")], x=3 + width + space)


def shape_count(block):
    return {index: block.cell.shapes(index).size() for index in block.layout.layer_indexes()}


def test_refused_route_leaves_no_shape(kit):
    block, pair, load = two(kit)
    block.connect("x", [pair.pin("da"), load.pin("in")], x=3)
    before = shape_count(block)
    # the via and the lower pads would fit; the metal 3 pad is what breaks the space to net x
    with pytest.raises(ParameterError, match="m3 clear of net x"):
        block.connect("y", [pair.pin("db")], x=3.4)
    assert shape_count(block) == before
    block.connect("y", [pair.pin("db")], x=3 + kit.rule("route_width", "m3") + kit.rule("space", "m3"))
    assert shape_count(block) != before


def test_stack_on_a_spine_keeps_clear_of_crossing_tracks(kit):
    block = zamtile.Block(kit, "blk", ["s"])
    pair = block.add(zamtile.pair(kit, w=1, l=0.5, fingers=8, pattern="two-row", name="blk_pair"), 0, 0,
                     {"da": "da", "db": "db", "ga": "ga", "gb": "gb", "s": "s", "b": "vss"})
    spine = pair.pin("s", -1)
    assert spine.layer == "m1"
    crossing = [pin for port in ("da", "db") for pin in pair.pins(port) if pin.layer == "m2"
                and pin.box[0] < spine.centre[0] < pin.box[2] and spine.box[1] < pin.centre[1] < spine.box[3]]
    assert crossing
    with pytest.raises(ParameterError, match="m2 clear of the primitives' own m2 of other nets"):
        block.connect("s", [spine], x=crossing[0].centre[1])
    # the widest stretch of the spine that no track crosses
    levels = sorted([spine.box[1], spine.box[3]] + [pin.centre[1] for port in pair.primitive.ports
                                                     for pin in pair.pins(port) if pin.layer == "m2"
                                                     and spine.box[1] < pin.centre[1] < spine.box[3]])
    low, high = max(zip(levels, levels[1:]), key=lambda pair: pair[1] - pair[0])
    block.connect("s", [spine], x=(low + high) / 2)


def test_route_off_the_grid_lands_on_it(kit):
    block, pair, _ = two(kit)
    block.connect("x", [pair.pin("da")], x=3.0025)
    grid = kit.um(kit.rule("grid"))
    size = kit.um(kit.rule("contact", "via2"))
    index = block.layout.find_layer(*kit.layer("via2"))
    (via,) = [shape.bbox() for shape in block.cell.shapes(index).each()]
    assert (via.width(), via.height()) == (size, size)
    assert all(value % grid == 0 for value in (via.left, via.bottom, via.right, via.top))


def test_vias_of_one_net_keep_the_cut_space(kit):
    space = kit.rule("contact", "via3") + kit.rule("space", "via3")
    block, pair, load = two(kit)
    pins = [pair.pin("da"), load.pin("in")]
    trunk = pair.bbox[3] + 1.5
    with pytest.raises(ParameterError, match="via3 .* clear of every other via3"):
        block.connect("x", pins, x=[3, 3 + space - 0.01], trunk=trunk)
    block.connect("x", pins, x=[3, 3 + space], trunk=trunk)


def test_pins_on_the_block_metals_are_reached(tmp_path):
    kit = zamtile.kit("sg13g2")
    block = zamtile.Block(kit, "blk", ["top", "bot"])
    array = block.add(zamtile.caparray(kit, units=[4], w=5, l=5, dummies=0, name="blk_cc"), 0, 0,
                      {"top1": "top", "bot1": "bot"})
    track, spine = array.pin("top1", 0), array.pin("bot1", -1)
    assert (track.layer, spine.layer) == ("m4", "m3")
    block.connect("top", [track], x=track.centre[0])
    block.connect("bot", [spine], x=spine.centre[1])
    via = block.layout.find_layer(*kit.layer("via3"))
    assert block.cell.shapes(via).size() == 1
    for net in ("top", "bot"):
        block.label(net, "m3", *block.point(net, "m3"))
    block.write(tmp_path / "blk.gds")


def test_metal3_keeps_clear_of_the_capacitors(sky130):
    keepout = sky130.capacitor["keepout"]
    block = zamtile.Block(sky130, "blk", ["top"])
    block.add(zamtile.caparray(sky130, units=[2], w=5, l=5, dummies=0, name="blk_cc"), 0, 0,
              {"top1": "top", "bot1": "bot"})
    index = block.layout.find_layer(*sky130.layer("mim"))
    mim = db.Region(block.cell.begin_shapes_rec(index)).bbox().to_dtype(sky130.dbu)
    half = sky130.rule("route_width", "m3") / 2
    x = mim.left - keepout - half
    with pytest.raises(ParameterError, match="m3 1.34 um clear of every capacitor"):
        block.wire("top", "m3", x + 0.005, mim.bottom, x + 0.005, mim.top)
    block.wire("top", "m3", x, mim.bottom, x, mim.top)


def test_route_over_a_capacitor_array_is_refused(sky130):
    block = zamtile.Block(sky130, "blk", ["top", "bot"])
    array = block.add(zamtile.caparray(sky130, units=[2], w=5, l=5, dummies=0, name="blk_cc"), 0, 0,
                      {"top1": "top", "bot1": "bot"})
    box = array.bbox
    with pytest.raises(ParameterError, match="clear of the primitives' own m4"):
        block.wire("top", "m4", box[0] - 2, (box[1] + box[3]) / 2, box[2] + 2, (box[1] + box[3]) / 2)


def test_label_must_sit_on_the_net(kit):
    block, pair, load = two(kit)
    block.connect("x", [pair.pin("da"), load.pin("in")], x=3)
    with pytest.raises(ParameterError, match="a point on m3 of net x"):
        block.label("x", "m3", 10, 0)
    block.label("x", "m3", *block.point("x", "m3"))
    with pytest.raises(ParameterError, match="a net not yet labelled"):
        block.label("x", "m3", *block.point("x", "m3"))


# --------------------------------------------------------------------
# Views
# --------------------------------------------------------------------

def test_netlist_repeats_every_unit_with_block_nets(kit):
    block, pair, load = two(kit)
    found = {device.name: device for device in block.devices()}
    # the pair's A units take the given name, its B units and the load the instance's prefix
    assert {"MA_0", "MA_1", "blk_pair_B_0", "blk_pair_B_1"} <= set(found)
    assert (found["MA_0"].drain, found["MA_0"].gate, found["MA_0"].source, found["MA_0"].body) == \
        ("x", "g", "s", "vss")
    assert found["MA_0"].w == pytest.approx(4.0) and found["MA_0"].nf == 2
    dummies = [device for device in found.values() if "_D" in device.name]
    assert dummies and all({device.drain, device.gate, device.source} <= {"vss", "vdd"} for device in dummies)


def test_unlabelled_port_and_wrong_file_are_refused(kit, tmp_path):
    block, pair, load = two(kit)
    with pytest.raises(ParameterError, match=r"ports: \['x', 'vss'\]"):
        block.write(tmp_path / "blk.gds")
    block.connect("x", [pair.pin("da"), load.pin("in")], x=3)
    block.connect("vss", [pair.pin("b")], x=3)
    block.label("x", "m3", *block.point("x", "m3"))
    block.label("vss", "m3", *block.point("vss", "m3"))
    with pytest.raises(ParameterError, match="a file named blk.gds"):
        block.write(tmp_path / "other.gds")


def test_example_block_writes_its_views(kit, tmp_path):
    output = tmp_path / "ota.gds"
    result = subprocess.run([sys.executable, str(EXAMPLE), kit.name, str(output)], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    for suffix in (".gds", ".sch", ".spice", ".json"):
        assert output.with_suffix(suffix).is_file(), suffix

    layout = db.Layout()
    layout.read(str(output))
    top = layout.top_cell()
    labels = set()
    for name in (name for name in kit.layers if name.endswith("_label")):
        index = layout.find_layer(*kit.layer(name))
        if index is not None:
            labels |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == {"vdd", "vss", "inp", "inn", "out", "tail"}

    record = json.loads(output.with_suffix(".json").read_text())
    assert [instance["name"] for instance in record["instances"]] == ["ota_pair", "ota_load"]
    assert record["instances"][0]["intent"]["primitive"] == "pair"


def test_readme_shows_the_example():
    readme = (ROOT / "README.md").read_text()
    body = EXAMPLE.read_text().split("\n\n", 1)[1].strip()
    assert body in readme


# --------------------------------------------------------------------
# Blocks placed whole
# --------------------------------------------------------------------

NESTED = ROOT / "tests" / "blocks" / "nested.py"
OTA_NETS = {"vdd": "vdd", "vss": "vss", "inp": "inp", "inn": "inn", "out": "out", "tail": "tail"}


@pytest.fixture
def cases(monkeypatch):
    """The block scripts, imported as make runs them, with their own folder on the path."""
    monkeypatch.syspath_prepend(str(NESTED.parent))
    return importlib.import_module("ota"), importlib.import_module("nested")


def write_nested(kit, folder):
    output = folder / "nested.gds"
    result = subprocess.run([sys.executable, str(NESTED), kit.name, str(output)], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return output


def netlisted(spice):
    """name -> nets, model and sizes of every device line of a netlist (X on SKY130, M on SG13G2)."""
    return {words[0][1:]: words[1:] for words in (line.split() for line in spice.read_text().splitlines())
            if words and words[0][0] in "XM"}


def test_nested_block_writes_its_views(kit, tmp_path, cases):
    ota, _ = cases
    output = write_nested(kit, tmp_path)
    for suffix in (".gds", ".sch", ".spice", ".json"):
        assert output.with_suffix(suffix).is_file(), suffix

    # every device of the ota's own netlist under the instance's name, its inner net with the prefix
    own = netlisted(ota.draw(kit).write(tmp_path / "ota" / "ota.gds")["spice"])
    found = netlisted(output.with_suffix(".spice"))
    for name, words in own.items():
        assert found[f"amp_{name}"] == ["amp_x" if word == "x" else word for word in words[:4]] + words[4:], name
    assert found["amp_ota_pair_B_0"][:4] == ["out", "inn", "tail", "vss"]
    assert found["nested_switch_MN"][:4] == ["hold", "on", "out", "vss"]
    assert len(found) == len(own) + 12


def test_check_names_the_groups_of_a_placed_block_through_it(kit, tmp_path, capsys):
    output = write_nested(kit, tmp_path)
    report = check(output)
    assert report.passed, report.failures
    assert [(row.instance, row.group, row.ring) for row in report.rows][:2] == [
        ("amp/ota_pair", "A/B", "closed"), ("amp/ota_load", "A/B", "closed")]
    assert {row.instance for row in report.rows[2:]} == {"nested_switch"}

    assert cli.main(["check", str(output)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[:4] for line in lines[1:3]] == [["nested", kit.name, "amp/ota_pair", "A/B"],
                                                         ["nested", kit.name, "amp/ota_load", "A/B"]]


def test_check_finds_the_ring_of_a_pair_deleted_inside_a_placed_block(kit, tmp_path, capsys):
    output = write_nested(kit, tmp_path)
    record = json.loads(output.with_suffix(".json").read_text())
    (pair,) = [item for item in record["instances"][0]["intent"]["instances"] if item["name"] == "ota_pair"]
    ring = pair["intent"]["ring"]

    # the ring's tap taken out of the pair's own cell, in a copy of the GDS
    layout = db.Layout()
    layout.read(str(output))
    band = db.Region(db.DBox(*ring["outer"]).to_itype(layout.dbu))
    band -= band.sized(-kit.um(ring["width"]))
    shapes = layout.cell("ota_pair").shapes(layout.layer(*kit.layer("tap")))
    erased = [shape for shape in shapes.each() if not (db.Region(shape.polygon) & band).is_empty()]
    assert erased
    for shape in erased:
        shapes.erase(shape)
    folder = tmp_path / "open"
    folder.mkdir()
    layout.write(str(folder / "nested.gds"))
    (folder / "nested.json").write_text(json.dumps(record))

    report = check(folder / "nested.gds")
    assert report.failures == [f"nested: amp/ota_pair: group A/B: guard ring missing "
                               f"(no closed {ring['kind']} ring of ota_pair around it)"]
    assert {row.instance: row.ring for row in report.rows if row.instance.startswith("amp/")} == {
        "amp/ota_pair": "missing", "amp/ota_load": "closed"}
    assert cli.main(["check", str(folder / "nested.gds")]) == 1
    (row,) = [line for line in capsys.readouterr().out.splitlines() if "guard ring" in line]
    assert "amp/ota_pair" in row


def test_route_keeps_its_space_to_the_metal3_of_a_placed_block(kit, cases):
    _, nested = cases
    block = nested.nested(kit)
    (amp,) = [instance for instance in block.instances if instance.name == "amp"]
    riser = amp.pin("out").box
    low, high = riser[1] + 5, riser[1] + 8
    before = shape_count(block)
    drawn = block.drawn["m3"]["hold"].dup()

    # across the ota's out riser, and beside it just inside the space
    with pytest.raises(ParameterError, match="m3 clear of the primitives' own m3 of other nets"):
        block.wire("hold", "m3", riser[0] - 0.5, low, riser[2] + 0.5, low)
    beside = riser[2] + kit.rule("space", "m3") + kit.rule("route_width", "m3") / 2
    with pytest.raises(ParameterError, match="m3 clear of the primitives' own m3 of other nets"):
        block.wire("hold", "m3", beside - kit.rule("grid"), low, beside - kit.rule("grid"), high)
    assert shape_count(block) == before
    assert (block.drawn["m3"]["hold"] ^ drawn).is_empty()

    block.wire("hold", "m3", beside, low, beside, high)
    assert shape_count(block) != before


def test_placed_block_needs_a_net_for_every_port(kit, cases):
    ota, _ = cases
    parent = zamtile.Block(kit, "parent", ["out"])
    nets = {port: net for port, net in OTA_NETS.items() if port != "tail"}
    with pytest.raises(ParameterError) as refused:
        parent.add(ota.draw(kit), 0, 0, nets, name="amp")
    message = str(refused.value)
    assert "\n" not in message and "missing ['tail'], unknown []" in message
    assert parent.instances == []


def test_block_with_an_unlabelled_port_cannot_be_placed(kit):
    child, pair, load = two(kit, "child")
    child.connect("x", [pair.pin("da"), load.pin("in")], x=3)
    child.label("x", "m3", *child.point("x", "m3"))
    parent = zamtile.Block(kit, "parent", ["x"])
    with pytest.raises(ParameterError, match=r"ports: \['vss'\]") as refused:
        parent.add(child, 0, 0, {"x": "x", "vss": "vss"}, name="inner")
    assert "\n" not in str(refused.value) and "every port of child labelled" in str(refused.value)
    assert parent.instances == []


def test_device_names_of_a_placed_block_are_refused(kit, cases):
    ota, _ = cases
    parent = zamtile.Block(kit, "parent", ["out"])
    with pytest.raises(ParameterError, match="devices: 'A'.*no device names for a placed block"):
        parent.add(ota.draw(kit), 0, 0, OTA_NETS, name="amp", devices={"A": "M1"})
    assert parent.instances == []


def test_another_block_under_a_placed_name_is_refused(kit, cases):
    ota, _ = cases
    other, pair, load = two(kit, "ota")
    other.connect("x", [pair.pin("da"), load.pin("in")], x=3)
    other.connect("vss", [pair.pin("b")], x=3)
    for net in ("x", "vss"):
        other.label(net, "m3", *other.point(net, "m3"))
    parent = zamtile.Block(kit, "parent", ["out"])
    parent.add(ota.draw(kit), 0, 0, OTA_NETS, name="amp")
    with pytest.raises(ParameterError, match="a name not yet given to another primitive here"):
        parent.add(other, 60, 0, {"x": "x", "vss": "vss"}, name="small")


def test_placed_block_with_its_substrate_on_an_inner_net_is_refused(kit):
    child = zamtile.Block(kit, "child", ["d"])
    sink = child.add(nmos(kit, "child_sink"), 0, 0, {"d": "d", "g": "gnd", "s": "gnd", "b": "gnd"})
    child.connect("d", [sink.pin("d")], x=2)
    child.label("d", "m3", *child.point("d", "m3"))
    parent = zamtile.Block(kit, "parent", ["vss"])
    parent.add(nmos(kit, "parent_sink"), 0, 0, device_nets("vss"))
    with pytest.raises(ParameterError, match=r"ports: \['gnd'\].*the substrate net of child among its ports"):
        parent.add(child, 30, 0, {"d": "d"}, name="inner")
    assert [instance.name for instance in parent.instances] == ["parent_sink"]


def test_readme_shows_the_nested_block():
    lines = NESTED.read_text().splitlines()
    first = lines.index("    # the ota at the origin, the switch 3 um to its right")
    last = next(index for index, line in enumerate(lines) if line.startswith('    block.connect("out"'))
    assert textwrap.dedent("\n".join(lines[first:last + 1])) in (ROOT / "README.md").read_text()
