# ----------------------------------------------------------------------
# test_check.py    layout check: centroids, dummies, rings, bad input
# ----------------------------------------------------------------------

import json
import math
import shutil

import klayout.db as db
import pytest

import zamtile
from zamtile import cli
from zamtile.check import check
from zamtile.prims.switch import least_length

PITCH = 2000        # unit pitch of the hand-drawn cells, nm
UNIT  = 1000        # side of one hand-drawn unit, nm


class Probe:
    """A hand-drawn cell on a 1 nm grid with its intent record."""

    def __init__(self, kit, name="probe"):
        self.kit = kit
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = kit.dbu
        self.cell = self.layout.create_cell(name)
        self.intent = {"cell": name, "kit": kit.name, "groups": {}, "matched": [], "dummies": [], "ring": None}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*self.kit.layer(layer))).insert(db.Box(left, bottom, right, top))

    def draw(self, device, x, y):
        for layer in (("mim",) if device == "mim" else self.kit.gate):
            self.box(layer, x, y, x + UNIT, y + UNIT)

    def unit(self, group, slot, row=0, moved=(0, 0), device="nmos", common=True):
        """One unit in the intent at slot and row, drawn moved by (dx, dy) nm."""
        x, y = slot * PITCH, row * PITCH
        record = self.intent["groups"].setdefault(group, {"device": device, "common_centroid": common,
                                                          "units": []})
        record["units"].append(place(row, slot, x, y))
        self.draw(device, x + moved[0], y + moved[1])

    def dummy(self, side, slot, row, device="mim", drawn=True):
        self.intent["dummies"].append(dict(place(row, slot, slot * PITCH, row * PITCH), side=side))
        if drawn:
            self.draw(device, slot * PITCH, row * PITCH)

    def ring(self, left, bottom, right, top, width=500, gap=0):
        """A tap ring on the given outer edge, with a gap of gap nm in the middle of its top."""
        middle = (left + right) // 2
        self.box("tap", left, bottom, right, bottom + width)
        self.box("tap", left, bottom, left + width, top)
        self.box("tap", right - width, bottom, right, top)
        self.box("tap", left, top - width, middle, top)
        self.box("tap", middle + gap, top - width, right, top)
        self.intent["ring"] = {"kind": "ptap", "outer": [value / 1000 for value in (left, bottom, right, top)],
                               "width": width / 1000}

    def write(self, folder):
        gds = folder / f"{self.name}.gds"
        self.layout.write(str(gds))
        gds.with_suffix(".json").write_text(json.dumps(self.intent))
        return gds


def place(row, slot, x, y):
    return {"row": row, "slot": slot, "x": (x + UNIT / 2) / 1000, "y": (y + UNIT / 2) / 1000,
            "box": [x / 1000, y / 1000, (x + UNIT) / 1000, (y + UNIT) / 1000]}


def abba(probe, moved=(0, 0), row=0, names=("A", "B")):
    first, second = names
    for slot, group in enumerate((first, second, second, first)):
        probe.unit(group, slot, row, moved if slot == 0 else (0, 0))
    probe.intent["matched"].append(list(names))


def built(kit, tmp_path, name="pair_input"):
    primitive = zamtile.pair(kit, w=1, l=0.5, fingers=4, device="pmos", pattern="ABBA", dummies=1, name=name)
    return primitive, primitive.write(tmp_path / f"{name}.gds")


def rewrite(primitive, folder, name):
    """Writes the primitive's layout and intent into a folder of their own."""
    folder.mkdir()
    gds = folder / f"{name}.gds"
    primitive.layout.write(str(gds))
    gds.with_suffix(".json").write_text(json.dumps(primitive.intent))
    return gds


class Block(Probe):
    """Built primitives placed in one top cell, with the block's intent record."""

    def __init__(self, kit, name="block"):
        super().__init__(kit, name)
        self.intent = {"block": name, "cell": name, "kit": kit.name, "ports": [], "groups": {}, "matched": [],
                       "dummies": [], "ring": None, "instances": []}

    def place(self, primitive, x, y, intent=None):
        """Places the primitive with its origin at (x, y) um; intent stands in for its own record if given."""
        primitive.place(self.cell, x, y)
        self.intent["instances"].append({"name": primitive.name, "offset": [x, y],
                                         "intent": intent or primitive.intent})


def block_parts(kit, open_ring=None, no_dummy=None):
    """A ring-guarded pair and a small mirror; open_ring is drawn with guard none, its record keeping the ring."""
    parts = {}
    for name, build in [("pair", lambda guard: zamtile.pair(kit, w=1, l=0.5, fingers=4, pattern="ABBA",
                                                             dummies=1, guard=guard, name="pair")),
                        ("mirror", lambda guard: zamtile.mirror(kit, w=1, l=1, ratio="1:1", fingers=2,
                                                                dummies=1, guard=guard, name="mirror"))]:
        primitive = build("ring")
        intent = primitive.intent
        if name == open_ring:
            primitive = build("none")
        if name == no_dummy:
            erase_dummy_gate(kit, primitive)
        parts[name] = (primitive, intent)
    return parts


def side_by_side(kit, parts):
    """The pair at (2.5, 4) um and the mirror 4 um to its right."""
    block = Block(kit)
    pair, mirror = parts["pair"], parts["mirror"]
    block.place(pair[0], 2.5, 4.0, pair[1])
    right = 2.5 + pair[0].cell.dbbox().right + 4 - mirror[0].cell.dbbox().left
    block.place(mirror[0], round(right, 3), 1.5, mirror[1])
    return block


def erase_dummy_gate(kit, primitive):
    """Erases the poly over the first dummy of the intent; returns that dummy's record."""
    primitive.cell.flatten(True)
    dummy = primitive.intent["dummies"][0]
    box = db.Region(db.DBox(*dummy["box"]).to_itype(kit.dbu))
    shapes = primitive.cell.shapes(primitive.layout.layer(*kit.layer("poly")))
    for shape in list(shapes.each()):
        if not (db.Region(shape.polygon) & box).is_empty():
            shapes.erase(shape)
    return dummy


# --------------------------------------------------------------------
# Centroids by hand
# --------------------------------------------------------------------

def test_abab_offset_is_the_pitch(sky130, tmp_path):
    """A at slots 0 and 2, B at 1 and 3: the centroids lie at p and 2p, one pitch apart."""
    probe = Probe(sky130)
    for slot, group in enumerate("ABAB"):
        probe.unit(group, slot, common=False)
    probe.intent["matched"] = [["A", "B"]]
    report = check(probe.write(tmp_path))
    assert report.rows[0].offset == PITCH
    assert report.rows[0].promised is False
    assert report.passed


def test_abba_with_one_unit_moved_gives_half_the_move(sky130, tmp_path):
    """A at slots 0 and 3, B at 1 and 2, both centred on 1.5p.

    Moving one of A's two equal units by d moves A's centroid by d/2, so d = 6 nm gives 3 nm.
    """
    probe = Probe(sky130)
    abba(probe, moved=(6, 0))
    report = check(probe.write(tmp_path))
    assert report.rows[0].offset == 3.0
    assert report.failures == ["probe: group A/B: centroid offset 3.0 nm above 1 nm"]


@pytest.mark.parametrize("moved, passed", [((2, 0), True), ((2, 1), False)])
def test_offset_limit(sky130, tmp_path, moved, passed):
    """A move of (2, 0) nm gives exactly 1 nm; (2, 1) nm gives sqrt(5)/2 = 1.118 nm, the next grid point."""
    probe = Probe(sky130)
    abba(probe, moved=moved)
    report = check(probe.write(tmp_path))
    assert report.passed is passed
    if not passed:
        assert report.failures == ["probe: group A/B: centroid offset 1.1 nm above 1 nm"]


def test_a_unit_without_its_gate_is_missing(sky130, tmp_path):
    probe = Probe(sky130)
    abba(probe)
    probe.intent["groups"]["B"]["units"].append(place(0, 4, 4 * PITCH, 0))
    report = check(probe.write(tmp_path))
    assert report.rows[0].offset is None
    assert report.failures == ["probe: group A/B: unit B (row 0, slot 4) missing, so the centroid is not judged"]


@pytest.mark.parametrize("first, second, worst, failing", [
    (4, 1, "A/B", ["A/B"]),
    (1, 4, "C/D", ["C/D"]),
    (6, 4, "A/B", ["A/B", "C/D"]),
    (4, 6, "C/D", ["A/B", "C/D"]),
])
def test_worst_group_is_named(sky130, tmp_path, first, second, worst, failing):
    probe = Probe(sky130)
    abba(probe, moved=(first, 0))
    abba(probe, moved=(second, 0), row=1, names=("C", "D"))
    report = check(probe.write(tmp_path))
    assert report.worst.group == worst
    assert report.worst.offset == max(first, second) / 2
    assert [line.split(":")[1].strip() for line in report.failures] == [f"group {name}" for name in failing]


@pytest.mark.parametrize("first, second, farthest", [(4, 2, "C1 to C3"), (2, 4, "C2 to C3")])
def test_farthest_members_of_three_are_named(sky130, tmp_path, first, second, farthest):
    """C1 C2 C3 C3 C2 C1 share one centroid; moving the left unit of C1 and of C2 moves each by half."""
    probe = Probe(sky130)
    for slot, group in enumerate(["C1", "C2", "C3", "C3", "C2", "C1"]):
        moved = {0: (first, 0), 1: (second, 0)}.get(slot, (0, 0))
        probe.unit(group, slot, moved=moved, device="mim")
    probe.intent["matched"] = [["C1", "C2", "C3"]]
    report = check(probe.write(tmp_path))
    assert report.rows[0].offset == 2.0
    assert report.failures == [f"probe: group C1/C2/C3: centroid offset 2.0 nm above 1 nm ({farthest})"]


# --------------------------------------------------------------------
# Guard rings and dummies
# --------------------------------------------------------------------

@pytest.mark.parametrize("gap", [0, 5])
def test_ring_with_a_gap_of_one_grid_step_is_open(kit, tmp_path, gap):
    probe = Probe(kit)
    abba(probe)
    outer = (-1000, -1000, 4 * PITCH + 1000, UNIT + 1000)
    probe.ring(*outer, gap=gap)
    # diffusion just inside the gap; on SG13G2 it is on the tap layer and must not plug the gap
    middle = (outer[0] + outer[2]) // 2
    probe.box("diff", middle - 200, outer[3] - 700, middle + 200, outer[3] - 500)
    report = check(probe.write(tmp_path))
    assert report.rows[0].ring == ("closed" if gap == 0 else "missing")
    assert report.passed is (gap == 0)
    if gap:
        assert report.failures == ["probe: group A/B: guard ring missing (no closed ptap ring of probe around it)"]


@pytest.mark.parametrize("side", [None, "bottom", "top", "left", "right"])
def test_dummy_ring_of_a_capacitor_array(sky130, tmp_path, side):
    """C1 and C2 on a 2 by 2 common centroid inside a ring of twelve dummies, the second of one side left out."""
    probe = Probe(sky130)
    for row, slot, group in [(1, 1, "C1"), (1, 2, "C2"), (2, 1, "C2"), (2, 2, "C1")]:
        probe.unit(group, slot, row, device="mim")
    probe.intent["matched"] = [["C1", "C2"]]
    places = {"bottom": [(0, slot) for slot in range(4)], "top": [(3, slot) for slot in range(4)],
              "left": [(1, 0), (2, 0)], "right": [(1, 3), (2, 3)]}
    for name, spots in places.items():
        for index, (row, slot) in enumerate(spots):
            probe.dummy(name, slot, row, drawn=not (name == side and index == 1))
    report = check(probe.write(tmp_path))
    row = report.rows[0]
    assert row.offset == 0
    assert row.dummies == 12
    if side is None:
        assert report.passed and row.found == 12
    else:
        row_number, slot = places[side][1]
        assert report.failures == [f"probe: group C1/C2: dummy {side} 2 missing (row {row_number}, slot {slot})"]
        assert row.found == 11


# --------------------------------------------------------------------
# Built primitives
# --------------------------------------------------------------------

def test_built_pair_passes_and_fails_without_its_ring(kit, tmp_path):
    primitive, written = built(kit, tmp_path)
    report = check(written["gds"])
    assert report.passed, report.failures
    assert [row.ring for row in report.rows] == ["closed"]

    ring = primitive.intent["ring"]
    band = db.Region(db.DBox(*ring["outer"]).to_itype(kit.dbu))
    band -= band.sized(-kit.um(ring["width"]))
    tap = primitive.layout.layer(*kit.layer("tap"))
    shapes = primitive.cell.shapes(tap)
    for shape in list(shapes.each()):
        if not (db.Region(shape.polygon) & band).is_empty():
            shapes.erase(shape)
    report = check(rewrite(primitive, tmp_path / "open", "pair_input"))
    assert report.failures == [f"pair_input: group A/B: guard ring missing "
                               f"(no closed {ring['kind']} ring of pair_input around it)"]


def test_built_pair_without_one_dummy_gate_fails(kit, tmp_path):
    primitive, _ = built(kit, tmp_path)
    dummy = erase_dummy_gate(kit, primitive)
    report = check(rewrite(primitive, tmp_path / "bare", "pair_input"))
    assert report.failures == [f"pair_input: group A/B: dummy {dummy['side']} 1 missing (row 0, slot 0)"]


def test_bare_guard_ring_has_a_row_of_its_own(kit, tmp_path):
    written = zamtile.guard(kit, kind="ntap", box=(4, 3), name="bare").write(tmp_path / "bare.gds")
    report = check(written["gds"])
    assert [(row.group, row.ring, row.verdict) for row in report.rows] == [("ring", "closed", "pass")]


def test_bare_guard_ring_with_a_gap_of_one_grid_step_fails(kit, tmp_path, capsys):
    primitive = zamtile.guard(kit, kind="ntap", box=(4, 3), name="bare")
    outer = db.DBox(*primitive.intent["ring"]["outer"]).to_itype(kit.dbu)
    step = kit.um(kit.rule("grid"))
    middle = outer.center()
    gap = db.Region(db.Box(middle.x, middle.y, middle.x + step, outer.top))
    tap = primitive.layout.layer(*kit.layer("tap"))
    shapes = primitive.cell.shapes(tap)
    left = db.Region(shapes) - gap
    shapes.clear()
    shapes.insert(left)
    assert cli.main(["check", str(rewrite(primitive, tmp_path / "open", "bare"))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[2:] == ["ring", "-", "-", "0/0", "missing", "fail"]
    assert lines[2:] == ["bare: ring: guard ring missing (ntap ring not closed around its inner box)"]


def test_guard_around_a_pair_shifts_the_inner_intent(kit, tmp_path):
    inner = zamtile.pair(kit, w=1, l=0.5, fingers=4, pattern="ABAB", dummies=1, guard="none", name="inner")
    written = zamtile.guard(kit, kind="ptap", around=inner, name="outer").write(tmp_path / "outer.gds")
    report = check(written["gds"])
    assert report.passed, report.failures
    assert [(row.group, row.found, row.ring) for row in report.rows] == [("A/B", 2, "closed")]


# --------------------------------------------------------------------
# Blocks
# --------------------------------------------------------------------

def test_block_has_a_row_for_each_placed_group(kit, tmp_path, capsys):
    block = side_by_side(kit, block_parts(kit))
    gds = block.write(tmp_path)
    report = check(gds)
    assert report.passed, report.failures
    assert [(row.instance, row.group, row.found, row.ring) for row in report.rows] == [
        ("pair", "A/B", 2, "closed"), ("mirror", "A/B", 2, "closed")]

    assert cli.main(["check", str(gds)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[:4] for line in lines[1:]] == [["block", kit.name, "pair", "A/B"],
                                                         ["block", kit.name, "mirror", "A/B"]]


@pytest.mark.parametrize("victim, other", [("pair", "mirror"), ("mirror", "pair")])
def test_block_without_the_ring_of_one_instance_names_it(kit, tmp_path, victim, other):
    block = side_by_side(kit, block_parts(kit, open_ring=victim))
    report = check(block.write(tmp_path))
    assert report.failures == [f"block: {victim}: group A/B: guard ring missing "
                               f"(no closed ptap ring of {victim} around it)"]
    assert {row.instance: row.ring for row in report.rows} == {victim: "missing", other: "closed"}


def test_ring_of_a_neighbouring_instance_does_not_count(kit, tmp_path):
    """An empty guard ring placed first holds the pair, whose own ring is in its record but not drawn."""
    parts = block_parts(kit, open_ring="pair")
    pair, intent = parts["pair"]
    inside = pair.cell.dbbox()
    box = (math.ceil(inside.width()) + 6, math.ceil(inside.height()) + 6)
    moat = zamtile.guard(kit, kind="ptap", box=box, name="moat")
    block = Block(kit)
    block.place(moat, 0, 0)
    x, y = round(3 - inside.left, 3), round(3 - inside.bottom, 3)
    block.place(pair, x, y, intent)
    block.place(parts["mirror"][0], box[0] + 4, 0, parts["mirror"][1])

    promised = db.DBox(*intent["ring"]["outer"]).moved(x, y)
    assert db.DBox(0, 0, *box).contains(promised.p1) and db.DBox(0, 0, *box).contains(promised.p2)
    report = check(block.write(tmp_path))
    assert [(row.instance, row.group, row.ring) for row in report.rows] == [
        ("moat", "ring", "closed"), ("pair", "A/B", "missing"), ("mirror", "A/B", "closed")]
    assert report.failures == ["block: pair: group A/B: guard ring missing (no closed ptap ring of pair around it)"]


@pytest.mark.parametrize("victim", ["pair", "mirror"])
def test_missing_dummy_names_its_instance(kit, tmp_path, victim):
    parts = block_parts(kit, no_dummy=victim)
    dummy = parts[victim][0].intent["dummies"][0]
    report = check(side_by_side(kit, parts).write(tmp_path))
    assert report.failures == [f"block: {victim}: group A/B: dummy {dummy['side']} 1 missing "
                               f"(row {dummy['row']}, slot {dummy['slot']})"]
    assert {row.instance: row.found for row in report.rows} == {"pair": 2, "mirror": 2, victim: 1}


@pytest.mark.parametrize("gap", [0, 5])
def test_ring_of_the_block_encloses_every_instance(sky130, tmp_path, gap):
    block = side_by_side(sky130, block_parts(sky130))
    right = block.cell.dbbox().right
    block.ring(-3000, -3000, sky130.um(right) + 3000, 17000, gap=gap)
    report = check(block.write(tmp_path))
    assert [(row.instance, row.group, row.ring) for row in report.rows] == [
        (None, "ring", "closed" if gap == 0 else "missing"),
        ("pair", "A/B", "closed" if gap == 0 else "missing"),
        ("mirror", "A/B", "closed" if gap == 0 else "missing")]
    if gap:
        assert report.failures == [
            "block: ring: guard ring missing (ptap ring not closed around its inner box)",
            "block: pair: group A/B: guard ring missing (no closed ptap ring of block around it)",
            "block: mirror: group A/B: guard ring missing (no closed ptap ring of block around it)"]


def nested_without_name(record):
    """The record placed as a block of its own, whose first instance has lost its name."""
    nested = json.loads(json.dumps(record))
    nested["instances"][0].pop("name")
    return nested


GARBLED_BLOCKS = [
    (lambda record, instances: record.update(instances={item["name"]: item for item in instances}),
     "intent.instances is not a list"),
    (lambda record, instances: instances[0].pop("name"), "intent.instances[0] has no 'name'"),
    (lambda record, instances: instances[1].update(name=""), "intent.instances[1].name is not a name"),
    (lambda record, instances: instances[1].pop("offset"), "intent.instances[1] has no 'offset'"),
    (lambda record, instances: instances[0].update(offset="2.5,4"), "intent.instances[0].offset is not a shift"),
    (lambda record, instances: instances[1].pop("intent"), "intent.instances[1] has no 'intent'"),
    (lambda record, instances: instances[1].update(name="pair"),
     "intent.instances[1] repeats the name 'pair' of intent.instances[0]"),
    (lambda record, instances: instances[1]["intent"].update(kit="sg13g2"),
     "intent.instances[1].intent is on kit sg13g2, the cell on sky130"),
    (lambda record, instances: instances[0]["intent"].update(kit="nokit"),
     "intent.instances[0].intent is on kit nokit, the cell on sky130"),
    (lambda record, instances: instances[0].update(intent=nested_without_name(record)),
     "intent.instances[0].intent.instances[0] has no 'name'"),
    (lambda record, instances: instances.clear(), "nothing to check, a block with no instance and no group"),
]


@pytest.mark.parametrize("spoil, words", GARBLED_BLOCKS)
def test_garbled_block_record_gives_status_2(sky130, tmp_path, capsys, spoil, words):
    gds = side_by_side(sky130, block_parts(sky130)).write(tmp_path)
    record = json.loads(gds.with_suffix(".json").read_text())
    spoil(record, record["instances"])
    gds.with_suffix(".json").write_text(json.dumps(record))
    assert cli.main(["check", str(gds)]) == 2
    captured = capsys.readouterr()
    error = captured.err.splitlines()
    assert len(error) == 1 and error[0].startswith("zamtile: ") and words in error[0], error
    assert captured.out == ""


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

def test_command_prints_the_table_and_the_failures(sky130, tmp_path, capsys):
    passing = Probe(sky130, "good")
    abba(passing)
    failing = Probe(sky130, "bad")
    abba(failing, moved=(3, 0))
    status = cli.main(["check", str(passing.write(tmp_path)), str(failing.write(tmp_path))])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines[0].split() == ["cell", "kit", "group", "centroid", "offset", "(nm)", "dummies", "ring", "verdict"]
    assert lines[1].split() == ["good", "sky130", "A/B", "yes", "0.0", "0/0", "not", "promised", "pass"]
    assert lines[2].split() == ["bad", "sky130", "A/B", "yes", "1.5", "0/0", "not", "promised", "fail"]
    assert len({line.rindex(line.split()[-1]) for line in lines[:3]}) == 1
    assert lines[3:] == ["bad: group A/B: centroid offset 1.5 nm above 1 nm"]
    assert cli.main(["check", str(passing.write(tmp_path))]) == 0


def _no_groups_key(gds):
    record = json.loads(gds.with_suffix(".json").read_text())
    del record["groups"]
    gds.with_suffix(".json").write_text(json.dumps(record))


def _wrong_type(gds):
    record = json.loads(gds.with_suffix(".json").read_text())
    record["groups"]["A"]["units"][0]["box"] = "0,0,1,1"
    gds.with_suffix(".json").write_text(json.dumps(record))


def _unknown_device(gds):
    record = json.loads(gds.with_suffix(".json").read_text())
    record["groups"]["A"]["device"] = "nmos_hvt"
    gds.with_suffix(".json").write_text(json.dumps(record))


def _unknown_kit(gds):
    record = json.loads(gds.with_suffix(".json").read_text())
    record["kit"] = "nokit"
    gds.with_suffix(".json").write_text(json.dumps(record))


def _other_cell(gds):
    record = json.loads(gds.with_suffix(".json").read_text())
    record["cell"] = "elsewhere"
    gds.with_suffix(".json").write_text(json.dumps(record))


@pytest.mark.parametrize("spoil, words", [
    (lambda gds: gds.unlink(), "no such GDS file"),
    (lambda gds: gds.write_text("not a layout"), "cannot be read"),
    (lambda gds: gds.with_suffix(".json").unlink(), "intent record missing"),
    (lambda gds: gds.with_suffix(".json").write_text("{'cell': "), "not JSON"),
    (_no_groups_key, "has no 'groups'"),
    (_wrong_type, "is not a box"),
    (_other_cell, "cell elsewhere"),
    (_unknown_device, "device is 'nmos_hvt', not one of"),
    (_unknown_kit, "kit: 'nokit' is not allowed"),
])
def test_what_cannot_be_judged_gives_status_2(sky130, tmp_path, capsys, spoil, words):
    probe = Probe(sky130)
    abba(probe)
    gds = probe.write(tmp_path)
    spoil(gds)
    assert cli.main(["check", str(gds)]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("zamtile: ") and words in error[0]


@pytest.mark.parametrize("moved, offset", [((0, 0), 0.0), ((3, 0), 1.5)])
def test_low_threshold_groups_are_judged_by_their_gates(sky130, tmp_path, moved, offset):
    probe = Probe(sky130)
    for slot, group in enumerate("ABBA"):
        probe.unit(group, slot, moved=moved if slot == 0 else (0, 0), device="nmos_lvt")
    probe.intent["matched"].append(["A", "B"])
    report = check(probe.write(tmp_path))
    assert [row.offset for row in report.rows] == [pytest.approx(offset)]
    assert report.passed == (offset < 1)


def test_a_crash_gives_status_2(sky130, tmp_path, capsys, monkeypatch):
    probe = Probe(sky130)
    abba(probe)
    monkeypatch.setattr("zamtile.check.centroid", lambda pieces: 1 / 0)
    assert cli.main(["check", str(probe.write(tmp_path))]) == 2
    assert "the check stopped (ZeroDivisionError" in capsys.readouterr().err


def test_one_bad_file_among_good_ones_gives_status_2(sky130, tmp_path, capsys):
    probe = Probe(sky130)
    abba(probe)
    gds = probe.write(tmp_path)
    shutil.copy(gds, tmp_path / "lone.gds")
    assert cli.main(["check", str(gds), str(tmp_path / "lone.gds")]) == 2
    assert "lone.json: intent record missing" in capsys.readouterr().err


# --------------------------------------------------------------------
# Switch: a ring around each part
# --------------------------------------------------------------------

def built_switch(kit, tmp_path, name="switch_cell"):
    primitive = zamtile.switch(kit, 1, 2, least_length(kit), fingers=2, dummies=1, name=name)
    return primitive, primitive.write(tmp_path / f"{name}.gds")


def erase_ring_tap(kit, primitive, ring):
    band = db.Region(db.DBox(*ring["outer"]).to_itype(kit.dbu))
    band -= band.sized(-kit.um(ring["width"]))
    shapes = primitive.cell.shapes(primitive.layout.layer(*kit.layer("tap")))
    for shape in list(shapes.each()):
        if not (db.Region(shape.polygon) & band).is_empty():
            shapes.erase(shape)


def test_built_switch_passes_with_both_rings(kit, tmp_path):
    _, written = built_switch(kit, tmp_path)
    report = check(written["gds"])
    assert report.passed, report.failures
    assert {row.group: row.ring for row in report.rows} == {group: "closed" for group in ("MN", "MP", "MIN", "MIP")}


@pytest.mark.parametrize("part, groups", [(0, ("MIN", "MN")), (1, ("MIP", "MP"))])
def test_switch_without_the_ring_of_one_part_names_its_groups(kit, tmp_path, part, groups):
    primitive, _ = built_switch(kit, tmp_path)
    ring = primitive.intent["rings"][part]
    erase_ring_tap(kit, primitive, ring)
    report = check(rewrite(primitive, tmp_path / "open", "switch_cell"))
    assert sorted(report.failures) == [f"switch_cell: group {group}: guard ring missing "
                                       f"(no closed {ring['kind']} ring of switch_cell around it)" for group in groups]


def test_ring_of_the_other_part_does_not_count(kit, tmp_path):
    """Each group is judged against its own part's ring; the other ring lies wholly beside it."""
    primitive, _ = built_switch(kit, tmp_path)
    record = json.loads(json.dumps(primitive.intent))
    record["rings"][0]["groups"], record["rings"][1]["groups"] = ["MIP"], ["MN"]
    gds = rewrite(primitive, tmp_path / "swapped", "switch_cell")
    gds.with_suffix(".json").write_text(json.dumps(record))
    report = check(gds)
    assert sorted(report.failures) == [f"switch_cell: group {group}: guard ring missing (no closed {kind} ring of "
                                       f"switch_cell around it)" for group, kind in (("MIP", "ptap"), ("MN", "ntap"))]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_switch_without_one_dummy_gate_of_either_part_fails(kit, tmp_path, kind):
    primitive, _ = built_switch(kit, tmp_path)
    # the first dummy of each part's record is moved to the front, so that erase_dummy_gate takes it
    order = [dummy for dummy in primitive.intent["dummies"]]
    ring = primitive.intent["rings"][0 if kind == "nmos" else 1]
    inside = [dummy for dummy in order if ring["outer"][1] < dummy["box"][1] < ring["outer"][3]]
    primitive.intent["dummies"] = [inside[0]] + [dummy for dummy in order if dummy is not inside[0]]
    dummy = erase_dummy_gate(kit, primitive)
    report = check(rewrite(primitive, tmp_path / "bare", "switch_cell"))
    group = "MN" if kind == "nmos" else "MIP"
    assert report.failures == [f"switch_cell: group {group}: dummy {dummy['side']} 1 missing "
                               f"(row 0, slot {dummy['slot']})"]


GARBLED_RINGS = [
    (lambda record: record.update(rings={"kind": "ptap"}), "intent.rings is not a list"),
    (lambda record: record["rings"][0].pop("groups"), "intent.rings[0] has no 'groups'"),
    (lambda record: record["rings"][1].update(groups=[]), "intent.rings[1].groups is not a list of its groups"),
    (lambda record: record["rings"][0].update(groups=["MN", "MX"]),
     "intent.rings[0].groups is not a list of its groups"),
    (lambda record: record["rings"][1].update(groups="MP"), "intent.rings[1].groups is not a list"),
    (lambda record: record["rings"][0].update(width=100), "intent.rings[0] is wider than its outline"),
    (lambda record: record["rings"][1].update(outer=[0, 0, 1]), "intent.rings[1].outer is not a box"),
    (lambda record: record["rings"][0].pop("kind"), "intent.rings[0] has no 'kind'"),
]


@pytest.mark.parametrize("spoil, words", GARBLED_RINGS)
def test_garbled_part_rings_give_status_2(sky130, tmp_path, capsys, spoil, words):
    _, written = built_switch(sky130, tmp_path)
    record = json.loads(written["json"].read_text())
    spoil(record)
    written["json"].write_text(json.dumps(record))
    assert cli.main(["check", str(written["gds"])]) == 2
    captured = capsys.readouterr()
    error = captured.err.splitlines()
    assert len(error) == 1 and error[0].startswith("zamtile: ") and words in error[0], error
    assert captured.out == ""


def test_switch_in_a_block_is_judged_with_its_own_rings(kit, tmp_path):
    switch, _ = built_switch(kit, tmp_path)
    block = Block(kit)
    block.place(switch, 2.0, 3.0)
    report = check(block.write(tmp_path))
    assert report.passed, report.failures
    assert {(row.instance, row.group) for row in report.rows} == {
        ("switch_cell", group) for group in ("MN", "MP", "MIN", "MIP")}
