# ----------------------------------------------------------------------
# test_check.py    layout check: centroids, dummies, rings, bad input
# ----------------------------------------------------------------------

import json
import shutil

import klayout.db as db
import pytest

import zamtile
from zamtile import cli
from zamtile.check import check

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
    primitive.cell.flatten(True)
    dummy = primitive.intent["dummies"][0]
    box = db.Region(db.DBox(*dummy["box"]).to_itype(kit.dbu))
    shapes = primitive.cell.shapes(primitive.layout.layer(*kit.layer("poly")))
    for shape in list(shapes.each()):
        if not (db.Region(shape.polygon) & box).is_empty():
            shapes.erase(shape)
    report = check(rewrite(primitive, tmp_path / "bare", "pair_input"))
    assert report.failures == [f"pair_input: group A/B: dummy {dummy['side']} 1 missing (row 0, slot 0)"]


def test_bare_guard_ring_has_a_row_of_its_own(kit, tmp_path):
    written = zamtile.guard(kit, kind="ntap", box=(4, 3), name="bare").write(tmp_path / "bare.gds")
    report = check(written["gds"])
    assert [(row.group, row.ring, row.verdict) for row in report.rows] == [("ring", "closed", "pass")]


def test_guard_around_a_pair_shifts_the_inner_intent(kit, tmp_path):
    inner = zamtile.pair(kit, w=1, l=0.5, fingers=4, pattern="ABAB", dummies=1, guard="none", name="inner")
    written = zamtile.guard(kit, kind="ptap", around=inner, name="outer").write(tmp_path / "outer.gds")
    report = check(written["gds"])
    assert report.passed, report.failures
    assert [(row.group, row.found, row.ring) for row in report.rows] == [("A/B", 2, "closed")]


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
])
def test_what_cannot_be_judged_gives_status_2(sky130, tmp_path, capsys, spoil, words):
    probe = Probe(sky130)
    abba(probe)
    gds = probe.write(tmp_path)
    spoil(gds)
    assert cli.main(["check", str(gds)]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("zamtile: ") and words in error[0]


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
