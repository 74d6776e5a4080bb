# ----------------------------------------------------------------------
# test_taps.py    body taps: rings, open strips and latch-up reach
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

import zamtile
from zamtile import array, devices
from zamtile.drawing import Drawing
from zamtile.primitive import check_latchup


def labels(primitive):
    found = set()
    for index in primitive.layout.layer_indexes():
        for shape in primitive.cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


def tap_region(kit, primitive):
    layout = primitive.layout
    return db.Region(primitive.cell.begin_shapes_rec(layout.layer(*kit.layer("tap"))))


def side(kit, outline, name):
    left, bottom, right, top = (kit.um(value) for value in outline["outer"])
    width = kit.um(outline["width"])
    boxes = {"left": db.Box(left, bottom + width, left + width, top - width),
             "right": db.Box(right - width, bottom + width, right, top - width)}
    return db.Region(boxes[name])


# --------------------------------------------------------------------
# Rings and strips
# --------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_no_guard_draws_open_strips_with_a_labelled_body(kit, device):
    primitive = zamtile.pair(kit, w=1.5, l=0.25, fingers=2, device=device, pattern="ABAB", dummies=0,
                             guard="none")
    strips = primitive.intent["strips"]
    assert primitive.intent["ring"] is None
    assert strips["sides"] == ["bottom", "top", "left"]
    assert strips["kind"] == kit.device(device)["tap"]
    assert "b" in labels(primitive)

    taps = tap_region(kit, primitive)
    assert (taps & side(kit, strips, "right")).is_empty()
    assert (side(kit, strips, "left") - taps).is_empty()


def test_ring_is_closed(kit):
    primitive = zamtile.pair(kit, w=1.5, l=0.25, fingers=2, pattern="ABAB", dummies=0)
    ring = primitive.intent["ring"]
    assert primitive.intent["strips"] is None
    for name in ("left", "right"):
        assert (side(kit, ring, name) - tap_region(kit, primitive)).is_empty()


@pytest.mark.parametrize("guard", ["ring", "none"])
def test_a_bar_lies_between_rows(kit, guard):
    primitive = zamtile.pair(kit, w=1, l=0.5, fingers=8, pattern="two-row", guard=guard)
    boxes = sorted({tuple(unit["box"]) for record in primitive.intent["groups"].values()
                    for unit in record["units"]}, key=lambda box: box[1])
    lower_top, upper_bottom = boxes[0][3], boxes[-1][1]
    outline = primitive.intent["ring"] or primitive.intent["strips"]
    left, right = outline["outer"][0], outline["outer"][2]
    between = db.Region(db.Box(kit.um(left), kit.um(lower_top), kit.um(right), kit.um(upper_bottom)))
    pieces = list((tap_region(kit, primitive) & between).merged().each())
    joined = [piece for piece in pieces if piece.bbox().left == kit.um(left)]
    assert len(joined) == 1
    assert joined[0].bbox().right >= kit.um(max(box[2] for box in boxes))


# --------------------------------------------------------------------
# Latch-up reach
# --------------------------------------------------------------------

def _rows(*widths):
    return [array.Row(devices.DeviceSpec("nmos", width, 1.0, 1), [], name)
            for width, name in zip(widths, ("w", "cascode_w"))]


def test_reach_at_the_limit_passes(kit):
    check_latchup(kit, _rows(20.0), [kit.rule("latchup")])


def test_reach_just_past_the_limit_fails(kit):
    with pytest.raises(zamtile.ParameterError) as raised:
        check_latchup(kit, _rows(20.0), [kit.rule("latchup") + 0.005])
    assert raised.value.parameter == "w"
    assert "at most 19.99 um" in str(raised.value)


@pytest.mark.parametrize("reach, parameter", [((16.0, 17.0), "cascode_w"), ((17.0, 16.0), "w")])
def test_the_farthest_row_is_named(sky130, reach, parameter):
    with pytest.raises(zamtile.ParameterError) as raised:
        check_latchup(sky130, _rows(30.0, 30.0), list(reach))
    assert raised.value.parameter == parameter
    assert "at most 26 um" in str(raised.value)


def test_reach_of_one_row_by_hand(sky130):
    """One row between the bottom and top strips: half the distance between their centre lines."""
    primitive = zamtile.pair(sky130, w=10, l=0.5, fingers=2, pattern="ABAB", dummies=0, guard="none")
    _, bottom, _, top = primitive.intent["strips"]["outer"]
    width = primitive.intent["strips"]["width"]
    unit = primitive.intent["groups"]["A"]["units"][0]
    below, above = bottom + width / 2, top - width / 2
    assert unit["box"][1] < (below + above) / 2 < unit["box"][3]

    spec = devices.DeviceSpec("nmos", 10.0, 0.5, 2)
    rows = [array.Row(spec, [array.Unit("A", ["s", "da", "s"], "ga"), array.Unit("B", ["s", "db", "s"], "gb")])]
    layout = db.Layout()
    layout.dbu = sky130.dbu
    drawn = array.draw(sky130, layout, layout.create_cell("probe"), rows, ["s", "da", "db", "ga", "gb", "b"],
                       "b", "ptap", closed=False)
    assert drawn.reach == [pytest.approx((above - below) / 2, abs=1e-6)]


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_too_wide_a_finger_is_refused_and_the_widest_is_drawn(kit, device):
    with pytest.raises(zamtile.ParameterError) as raised:
        zamtile.pair(kit, w=50, l=0.5, fingers=2, device=device, pattern="ABAB", guard="none")
    assert raised.value.parameter == "w"
    widest = float(str(raised.value).split("at most ")[1].split(" um")[0])
    assert 15 < widest < 50
    zamtile.pair(kit, w=widest, l=0.5, fingers=2, device=device, pattern="ABAB", guard="none")
    with pytest.raises(zamtile.ParameterError):
        zamtile.pair(kit, w=widest + 0.01, l=0.5, fingers=2, device=device, pattern="ABAB", guard="none")


def test_cascode_row_width_is_named(sky130):
    with pytest.raises(zamtile.ParameterError) as raised:
        zamtile.mirror(sky130, w=2, l=1, ratio="1:1", fingers=2, cascode_w=45, cascode_l=1)
    assert raised.value.parameter == "cascode_w"


# --------------------------------------------------------------------
# Guard rings around a primitive
# --------------------------------------------------------------------

def well_gap(kit, primitive):
    """Least distance between the ring's well and the well inside it, in um."""
    layout = primitive.layout
    wells = db.Region(primitive.cell.begin_shapes_rec(layout.layer(*kit.layer("nwell")))).merged()
    pieces = sorted(wells.each(), key=lambda polygon: polygon.area())
    inner, ring = db.Region(pieces[0]), db.Region(pieces[-1])
    gap = kit.um(10)
    for edge_pair in inner.separation_check(ring, gap).each():
        gap = min(gap, edge_pair.distance())
    return gap * kit.dbu


def test_ntap_ring_around_a_well_keeps_the_well_spacing(kit):
    inner = zamtile.pair(kit, w=2, l=0.5, fingers=4, device="pmos", guard="none", name="inner")
    primitive = zamtile.guard(kit, kind="ntap", around=inner, net="moat", name="outer")
    assert well_gap(kit, primitive) >= kit.rule("well_space") - 1e-9


def test_ntap_ring_around_no_well_keeps_the_usual_clearance(kit):
    inner = zamtile.mirror(kit, w=2, l=1, ratio="1:4", name="inner")
    primitive = zamtile.guard(kit, kind="ntap", around=inner, net="moat", name="outer")
    assert primitive.intent["inner"]["offset"] == [pytest.approx(value + kit.rule("clearance"))
                                                   for value in (-inner.cell.dbbox().left,
                                                                 -inner.cell.dbbox().bottom)]


def test_ptap_ring_around_a_substrate_body_carries_the_body(kit):
    inner = zamtile.pair(kit, w=2, l=0.5, fingers=4, device="nmos", guard="none", name="inner")
    primitive = zamtile.guard(kit, kind="ptap", around=inner, net="b", name="outer")
    assert primitive.ports == inner.ports
    assert primitive.substrate == "b"
    with pytest.raises(zamtile.ParameterError) as raised:
        zamtile.guard(kit, kind="ptap", around=inner, net="sub", name="outer")
    assert raised.value.parameter == "net" and "substrate" in str(raised.value)


@pytest.mark.parametrize("kind, device", [("ptap", "pmos"), ("ntap", "nmos"), ("ntap", "pmos")])
def test_ring_on_its_own_net_may_not_take_a_port(kit, kind, device):
    inner = zamtile.pair(kit, w=2, l=0.5, fingers=4, device=device, guard="none", name="inner")
    with pytest.raises(zamtile.ParameterError) as raised:
        zamtile.guard(kit, kind=kind, around=inner, net="b", name="outer")
    assert raised.value.parameter == "net"
    primitive = zamtile.guard(kit, kind=kind, around=inner, net="moat", name="outer")
    assert primitive.ports == inner.ports + ["moat"]


# --------------------------------------------------------------------
# A ring around an empty box
# --------------------------------------------------------------------

def ring_problems(kit, layout, cell, net):
    """What keeps a bare ring from being one closed net under its label (empty if nothing)."""
    problems = []
    stack = kit.rule("tap_stack")
    regions = {}
    for name in ["tap"] + [name for pair in stack for name in pair]:
        index = layout.find_layer(*kit.layer(name))
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    for name in ["tap"] + [metal for _, metal in stack]:
        pieces = list(regions[name].each())
        if len(pieces) != 1 or pieces[0].holes() != 1:
            problems.append(f"{name} is not one closed ring")
    below = "tap"
    for cut, metal in stack:
        if regions[cut].is_empty() or not (regions[cut] - regions[below]).is_empty() \
                or not (regions[cut] - regions[metal]).is_empty():
            problems.append(f"{cut} does not join {below} and {metal}")
        below = metal
    top_metal = stack[-1][1]
    label = layout.find_layer(*kit.layer(f"{top_metal}_label"))
    texts = [shape.text for shape in cell.shapes(label).each() if shape.is_text()] if label is not None else []
    if not any(text.string == net and regions[top_metal].interacting(db.Region(db.Box(
            text.trans.disp.x - 1, text.trans.disp.y - 1, text.trans.disp.x + 1, text.trans.disp.y + 1))).count()
            for text in texts):
        problems.append(f"no label {net} on {top_metal}")
    return problems


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_bare_ring_is_one_closed_net(kit, kind):
    primitive = zamtile.guard(kit, kind=kind, width=0.5, box=(20, 12), net="b")
    assert ring_problems(kit, primitive.layout, primitive.cell, "b") == []


def test_open_ring_and_wrong_label_are_found(kit):
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell("open")
    pen = Drawing(kit, layout, cell)
    pen.ring("ptap", 0, 0, 10, 10, 0.5, ("bottom", "top", "left"))
    pen.label("m1", "b", 0.25, 0.25)
    problems = ring_problems(kit, layout, cell, "sub")
    assert "tap is not one closed ring" in problems
    assert "m1 is not one closed ring" in problems
    assert "no label sub on m1" in problems
