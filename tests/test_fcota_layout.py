# ----------------------------------------------------------------------
# test_fcota_layout.py    fcota's layout against its schematic's netlist
# ----------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as db
import pytest

import zamtile
from zamtile import schematic
from zamtile.blocks import fcota

ROOT = Path(__file__).resolve().parent.parent
PROBED = {"fold1", "fold2", "out"}


@pytest.fixture(scope="module")
def built(netlist, tmp_path_factory):
    kit = zamtile.kit("sky130")
    block, placed = fcota.layout(kit, netlist)
    written = block.write(tmp_path_factory.mktemp("fcota") / "fcota.gds")
    return kit, block, placed, written


def drawn_devices(block):
    return {device.name: device for device in block.devices() if not re.search(r"_D\d+$", device.name)}


# --------------------------------------------------------------------
# Every device of the netlist, as drawn
# --------------------------------------------------------------------

def test_every_schematic_instance_is_drawn_alike(netlist, built):
    _, block, _, _ = built
    drawn = drawn_devices(block)
    wanted = fcota.read_netlist(netlist)
    assert set(drawn) == set(wanted)
    for name, instance in wanted.items():
        device = drawn[name]
        if isinstance(device, schematic.Capacitor):
            assert (device.top, device.bottom) == instance.nets, name
        else:
            assert (device.drain, device.gate, device.source, device.body) == instance.nets, name
            assert device.nf == instance.nf, name
        assert (device.w, device.l) == pytest.approx((instance.w, instance.l), abs=1e-6), name


def test_dummies_are_shorted_to_a_supply(built):
    _, block, _, _ = built
    dummies = [device for device in block.devices() if re.search(r"_D\d+$", device.name)]
    assert dummies
    for device in dummies:
        nets = {device.top, device.bottom} if isinstance(device, schematic.Capacitor) else \
            {device.drain, device.gate, device.source, device.body}
        assert len(nets) == 1 and nets <= {"vss", "vdd", "tail"}, device.name


def test_gate_area_equals_the_netlist(built):
    kit, block, _, written = built
    layout = db.Layout()
    layout.read(str(written["gds"]))
    poly, diff = (db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*kit.layer(name))))
                  for name in kit.gate)
    area = (poly & diff).area() * layout.dbu ** 2
    wanted = sum(device.w * device.l for device in block.devices() if isinstance(device, schematic.Device))
    assert area == pytest.approx(wanted, rel=1e-6)


def test_ports_and_probed_nodes_are_labelled_once_in_the_top_cell(built):
    kit, _, _, written = built
    layout = db.Layout()
    layout.read(str(written["gds"]))
    texts = []
    for name in (name for name in kit.layers if name.endswith("_label")):
        index = layout.find_layer(*kit.layer(name))
        if index is not None:
            texts += [shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()]
    assert sorted(texts) == sorted(set(fcota.PORTS) | PROBED)


def test_no_route_crosses_the_compensation_capacitor(built):
    kit, block, placed, _ = built
    mim = db.Region(db.Box(*(kit.um(value) for value in placed["cc"].bbox)))
    for layer in block.metals:
        for net, shapes in block.drawn.get(layer, {}).items():
            assert (shapes & mim).is_empty(), (layer, net)


# --------------------------------------------------------------------
# Netlist reader
# --------------------------------------------------------------------

LINES = [
    "** sch_path: fcota.sch",
    ".subckt fcota vdd vss inp inn out ibias",
    "XM1_0 fold1 inp tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'",
    "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' m=1",
    "XM1_1 fold1 inp tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=2",
    "XCC_0 out vss sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1",
    ".ends",
]


def write(tmp_path, lines):
    path = tmp_path / "fcota.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reader_joins_continuation_lines(tmp_path):
    found = fcota.read_netlist(write(tmp_path, LINES))
    assert found["M1_0"] == fcota.NetlistDevice("M1_0", "sky130_fd_pr__pfet_01v8",
                                                 ("fold1", "inp", "tail", "tail"), 30.0, 0.5, 2)
    assert found["CC_0"].nets == ("out", "vss")
    assert fcota.sizes_of(found) == {"M1": (30.0, 0.5, 2, 2), "CC": (19.0, 19.0, 1, 1)}


@pytest.mark.parametrize("lines, message", [
    ([line for line in LINES if not line.startswith(".subckt")], "no instance in a subcircuit fcota"),
    ([LINES[1].replace(" ibias", ""), *LINES[2:]], "fcota ports"),
    ([*LINES[:4], "XM1_1 fold1 inp tail sky130_fd_pr__pfet_01v8 L=0.5 W=30 nf=2", *LINES[5:]],
     "cannot read the instance line"),
    ([*LINES[:4], LINES[4].replace("W=30", "W=3x0"), *LINES[5:]], "cannot read the instance line"),
])
def test_reader_refuses_a_garbled_netlist(tmp_path, lines, message):
    with pytest.raises(ValueError, match=message):
        fcota.read_netlist(write(tmp_path, lines))


def test_reader_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(ValueError, match="run make netlists"):
        fcota.read_netlist(tmp_path / "none.spice")


def test_units_of_one_device_must_be_alike(tmp_path):
    lines = [*LINES[:4], LINES[4].replace("W=30", "W=31"), *LINES[5:]]
    with pytest.raises(ValueError, match="the units of M1 differ"):
        fcota.sizes_of(fcota.read_netlist(write(tmp_path, lines)))


@pytest.mark.parametrize("left, right", [("M1", "M2"), ("M2", "M1"), ("M8", "M7")])
def test_matched_halves_must_be_alike(netlist, left, right):
    sizes = fcota.sizes_of(fcota.read_netlist(netlist))
    w, l, nf, count = sizes[left]
    sizes[left] = (w + 0.02, l, nf, count)
    with pytest.raises(ValueError, match="cannot be one matched primitive"):
        fcota.primitives(zamtile.kit("sky130"), sizes)


def test_cascode_needs_the_fingers_of_its_device(netlist):
    sizes = fcota.sizes_of(fcota.read_netlist(netlist))
    for name in ("M5", "M6"):
        w, l, nf, count = sizes[name]
        sizes[name] = (w, l, nf, count * 2)
    with pytest.raises(ValueError, match="as many fingers as the device under it"):
        fcota.primitives(zamtile.kit("sky130"), sizes)


# --------------------------------------------------------------------
# The quarter pair of the planted fault still builds
# --------------------------------------------------------------------

def test_quarter_pair_is_still_a_legal_layout(netlist, tmp_path):
    kept = []
    for line in fcota.joined_lines(netlist.read_text()):
        match = re.match(r"XM[12]_(\d+) ", line)
        if match and int(match.group(1)) >= 4:
            continue
        kept.append(line)
    block, placed = fcota.layout(zamtile.kit("sky130"), write(tmp_path, kept))
    pair = placed["pair"].primitive
    assert pair.parameters["fingers"] == 8 and pair.parameters["pattern"] == "two-row"
    assert sum(device.name.startswith("M1_") for device in block.devices()) == 4

