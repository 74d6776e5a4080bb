# ----------------------------------------------------------------------
# test_csa_layout.py    csa's layout against its schematic's netlist
# ----------------------------------------------------------------------

import re

import klayout.db as db
import pytest

import zamtile
from zamtile import check, schematic
from zamtile.blocks import csa, fcota
from test_sizing import netlisted

PROBED = {"inn", "cfo", "out"}


@pytest.fixture(scope="module")
def netlists():
    return netlisted("csa"), netlisted("fcota")


@pytest.fixture(scope="module")
def built(netlists, tmp_path_factory):
    kit = zamtile.kit("sky130")
    block, placed = csa.layout(kit, *netlists)
    written = block.write(tmp_path_factory.mktemp("csa") / "csa.gds")
    return kit, block, placed, written


def drawn_devices(block):
    return {device.name: device for device in block.devices() if not re.search(r"_D\d+$", device.name)}


def terminals(device):
    if isinstance(device, schematic.Capacitor):
        return (device.top, device.bottom)
    return (device.drain, device.gate, device.source, device.body)


# --------------------------------------------------------------------
# Every device of both netlists, as drawn
# --------------------------------------------------------------------

def test_every_front_end_instance_is_drawn_alike(netlists, built):
    _, block, _, _ = built
    drawn = {name: device for name, device in drawn_devices(block).items() if not name.startswith("x1_")}
    wanted = fcota.read_netlist(netlists[0], cell="csa", ports=csa.PORTS, subcircuits=("fcota",))
    assert set(drawn) == set(wanted)
    for name, instance in wanted.items():
        device = drawn[name]
        assert terminals(device) == instance.nets, name
        if isinstance(device, schematic.Device):
            assert device.nf == instance.nf, name
        assert (device.w, device.l) == pytest.approx((instance.w, instance.l), abs=1e-6), name


def test_the_amplifier_inside_is_fcota_with_the_front_end_nets(netlists, built):
    _, block, _, _ = built
    drawn = {name[len("x1_"):]: device for name, device in drawn_devices(block).items() if name.startswith("x1_")}
    wanted = fcota.read_netlist(netlists[1])
    assert set(drawn) == set(wanted)

    # ports of fcota carry the front end's nets, its inner nets the instance's prefix
    def outside(net):
        return csa.AMPLIFIER.get(net, f"x1_{net}")

    for name, instance in wanted.items():
        assert terminals(drawn[name]) == tuple(outside(net) for net in instance.nets), name
        assert (drawn[name].w, drawn[name].l) == pytest.approx((instance.w, instance.l), abs=1e-6), name


def test_dummies_are_shorted_to_a_supply(built):
    _, block, _, _ = built
    dummies = [device for device in block.devices() if re.search(r"_D\d+$", device.name)]
    assert dummies
    for device in dummies:
        nets = set(terminals(device))
        assert len(nets) == 1 and nets <= {"vss", "vdd", "x1_tail"}, device.name


def test_gate_area_equals_the_netlist(built):
    kit, block, _, written = built
    layout = db.Layout()
    layout.read(str(written["gds"]))
    poly, diff = (db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*kit.layer(name))))
                  for name in kit.gate)
    area = (poly & diff).area() * layout.dbu ** 2
    wanted = sum(device.w * device.l for device in block.devices() if isinstance(device, schematic.Device))
    assert area == pytest.approx(wanted, rel=1e-6)


# --------------------------------------------------------------------
# Labels, floorplan and the layout check
# --------------------------------------------------------------------

def test_ports_and_probed_nodes_are_labelled_once_in_the_top_cell(built):
    kit, _, _, written = built
    layout = db.Layout()
    layout.read(str(written["gds"]))
    texts = []
    for name in (name for name in kit.layers if name.endswith("_label")):
        index = layout.find_layer(*kit.layer(name))
        if index is not None:
            texts += [shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()]
    assert sorted(texts) == sorted(set(csa.PORTS) | PROBED)


def test_no_phase_or_electrode_line_crosses_inn(built):
    kit, block, _, _ = built
    inn = db.Region()
    for layer in ("m3", "m4"):
        for box in block.boxes.get(layer, {}).get("inn", []):
            inn.insert(db.Box(*(kit.um(value) for value in box)))
    assert not inn.is_empty()
    for net in csa.UPPER:
        for layer in ("m3", "m4"):
            for box in block.boxes.get(layer, {}).get(net, []):
                line = db.Region(db.Box(*(kit.um(value) for value in box)))
                assert (line & inn).is_empty(), f"{net} on {layer} crosses inn at {box}"


def test_cf_and_the_inn_switches_sit_beside_the_input_pair(built):
    _, _, placed, _ = built
    amplifier_inn = placed["x1"].pin("inn").centre[0]
    assert placed["CF"].bbox[0] <= amplifier_inn <= placed["CF"].bbox[2]
    joined = [name for name, _, a, b, _ in csa.SWITCHES if "inn" in (a, b)]
    assert len(joined) == 5
    for name in joined:
        assert abs(placed[name].bbox[0] - amplifier_inn) < 100, name


def test_layout_check_passes_with_the_amplifier_groups_inside(built):
    _, _, _, written = built
    report = check.check(written["gds"])
    assert report.passed
    inside = {row.instance for row in report.rows if row.instance and row.instance.startswith("x1/")}
    assert {"x1/pair", "x1/sinks", "x1/mirror", "x1/cc"} <= inside


# --------------------------------------------------------------------
# The netlist that sizes the layout
# --------------------------------------------------------------------

def spoiled(netlists, tmp_path, change):
    text = netlists[0].read_text()
    path = tmp_path / "csa.spice"
    path.write_text(change(text))
    return path


@pytest.mark.parametrize("change, words", [
    (lambda text: re.sub(r"^XSR2_MN .*\n(\+.*\n)*", "", text, flags=re.MULTILINE), "switch SR2 has no MN or MP"),
    (lambda text: text.replace("XSR2_MP vref sr2_onb inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16",
                               "XSR2_MP vref sr2_onb inn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=14"),
     "SR2_M[A-Z]+ is not the switch primitive's device"),
    (lambda text: text.replace("XCHS_4 vhs vss sky130_fd_pr__cap_mim_m3_1 W=6.9",
                               "XCHS_4 vhs vss sky130_fd_pr__cap_mim_m3_1 W=7.9"), "units of two sizes"),
    (lambda text: text.replace(".subckt csa ", ".subckt csa2 "), "no instance in a subcircuit csa"),
])
def test_a_netlist_that_the_switches_cannot_draw_is_refused(netlists, tmp_path, change, words):
    path = spoiled(netlists, tmp_path, change)
    assert path.read_text() != netlists[0].read_text()
    with pytest.raises(ValueError, match=words):
        csa.read_sizes(zamtile.kit("sky130"), path)


def test_command_line_refuses_a_missing_netlist_with_one_line(tmp_path, capsys):
    assert csa.main(["--layout", str(tmp_path / "none.spice"), str(tmp_path / "none.spice"),
                     "-o", str(tmp_path / "csa.gds")]) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and "no such netlist" in error[0]
    assert not (tmp_path / "csa.gds").exists()


def wiring_length(block, net):
    return sum(max(box[2] - box[0], box[3] - box[1]) for layer in ("m3", "m4")
               for box in block.boxes.get(layer, {}).get(net, []))


@pytest.mark.xfail(strict=True, reason="inn joins fcota, CF and five switches across the row, about 350 um of "
                                       "metal 3 and metal 4, while vha joins one switch and its array in about "
                                       "75 um; the floorplan keeps inn straight and unshared, not shortest")
def test_inn_has_the_shortest_wiring_of_the_block(built):
    _, block, _, _ = built
    nets = {net for layer in ("m3", "m4") for net in block.boxes.get(layer, {})}
    lengths = {net: wiring_length(block, net) for net in nets}
    assert min(lengths, key=lengths.get) == "inn", sorted(lengths.items(), key=lambda item: item[1])[:4]
