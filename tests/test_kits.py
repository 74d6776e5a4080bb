# ----------------------------------------------------------------------
# test_kits.py    kit files against the kits' own layer tables
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

import zamtile
from zamtile.kits import KNOWN


def layer_table(path):
    """Layer name -> (layer, datatype) from a KLayout layer properties file."""
    text = Path(path).read_text()
    table = {}
    for entry in re.findall(r"<properties>(.*?)</properties>", text, re.DOTALL):
        name = re.search(r"<name>([^<]*)</name>", entry)
        source = re.search(r"<source>(\d+)/(\d+)(@\d+)?</source>", entry)
        if name and source:
            table[name.group(1).split(" - ")[0].strip()] = (int(source.group(1)), int(source.group(2)))
    return table


def mismatches(layers, table):
    """Roles whose layer number differs from the kit's table, or whose name it lacks."""
    wrong = []
    for role, (layer, datatype, name) in layers.items():
        if table.get(name) != (layer, datatype):
            wrong.append(role)
    return wrong


def test_every_layer_matches_the_kit(kit):
    table = layer_table(kit.path(kit.layer_properties))
    assert len(table) > 100, "the layer properties file was not read"
    assert mismatches(kit.layers, table) == []


def test_swapped_layer_is_caught(kit):
    table = layer_table(kit.path(kit.layer_properties))
    layers = dict(kit.layers)
    layers["m1"], layers["m2"] = layers["m2"][:2] + layers["m1"][2:], layers["m1"][:2] + layers["m2"][2:]
    assert mismatches(layers, table) == ["m1", "m2"]


def test_garbled_layer_table_reads_nothing(tmp_path):
    path = tmp_path / "broken.lyp"
    path.write_text("<layer-properties><properties><name>met1.drawing</name></properties>")
    assert layer_table(path) == {}


def test_kit_files_name_the_same_roles(kit):
    assert {"diff", "tap", "poly", "m1", "via1", "m2", "m1_label", "m2_label", "nwell"} <= set(kit.layers)
    for cut, metal in kit.rule("tap_stack"):
        assert cut in kit.layers and metal in kit.layers
        assert kit.rule("contact", cut) > 0
    for name in kit.rule("space"):
        assert name in kit.layers


def test_device_entries_share_their_keys_and_name_known_layers(kit):
    assert len({frozenset(model) for model in kit.devices.values()}) == 1
    assert len(kit.switch_devices) == 2 and set(kit.switch_devices) <= set(kit.devices)
    for model in kit.devices.values():
        for layer in (model["well"], model["implant"], model["threshold"]):
            assert layer is None or layer in kit.layers


def test_unknown_kit_names_every_known_kit():
    with pytest.raises(zamtile.ParameterError) as raised:
        zamtile.kit("nokit")
    for name in KNOWN:
        assert name in str(raised.value)


def test_signoff_names():
    assert zamtile.kit("sky130").signoff == "sky130"
    assert zamtile.kit("sg13g2").signoff == "ihp-sg13g2"
