# ----------------------------------------------------------------------
# check.py    centroids, dummies and guard rings of a built cell
# ----------------------------------------------------------------------

import json
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

import zamtile
from zamtile.errors import ParameterError

LIMIT   = 1         # largest centroid offset of a promised common centroid, nm
MARGIN  = 1000      # frame around everything checked, in database units
CAPACITOR = "mim"
COLUMNS = ("cell", "kit", "group", "centroid", "offset (nm)", "dummies", "ring", "verdict")


class CheckError(Exception):
    """A file that the check cannot judge; the message is one line."""


@dataclass
class Row:
    cell: str
    kit: str
    group: str
    instance: str = None        # placed primitive of a block, None in a primitive's own cell
    promised: bool = None       # None on a row of a bare ring
    offset: float = None        # nm, None where it is not judged
    found: int = 0
    dummies: int = 0
    ring: str = "not promised"
    failures: list = field(default_factory=list)

    @property
    def verdict(self):
        return "fail" if self.failures else "pass"

    def fail(self, cause):
        instance = "" if self.instance is None else f"{self.instance}: "
        group = "" if self.promised is None else "group "
        self.failures.append(f"{self.cell}: {instance}{group}{self.group}: {cause}")

    def columns(self):
        group = self.group if self.instance is None else f"{self.instance} {self.group}"
        centroid = "-" if self.promised is None else ("yes" if self.promised else "no")
        offset = "-" if self.offset is None else f"{self.offset:.1f}"
        return (self.cell, self.kit, group, centroid, offset, f"{self.found}/{self.dummies}", self.ring,
                self.verdict)


@dataclass
class Report:
    path: Path
    cell: str
    kit: str
    rows: list

    @property
    def failures(self):
        return [line for row in self.rows for line in row.failures]

    @property
    def passed(self):
        return not self.failures

    @property
    def worst(self):
        """The row of largest offset among those that promise a common centroid, or None."""
        judged = [row for row in self.rows if row.promised and row.offset is not None]
        return max(judged, key=lambda row: row.offset, default=None)


# --------------------------------------------------------------------
# Intent record
# --------------------------------------------------------------------

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


KINDS = {
    "name":   (lambda value: isinstance(value, str) and value != "", "a name"),
    "flag":   (lambda value: isinstance(value, bool), "true or false"),
    "list":   (lambda value: isinstance(value, list), "a list"),
    "object": (lambda value: isinstance(value, dict), "an object"),
    "maybe":  (lambda value: value is None or isinstance(value, dict), "an object or null"),
    "number": (_number, "a number"),
    "box":    (lambda value: isinstance(value, list) and len(value) == 4 and all(map(_number, value))
               and value[0] < value[2] and value[1] < value[3], "a box [left, bottom, right, top] in um"),
    "shift":  (lambda value: isinstance(value, list) and len(value) == 2 and all(map(_number, value)),
               "a shift [dx, dy] in um"),
}


@dataclass
class Level:
    """One primitive of the intent, with its boxes in database units of the top cell."""
    cell: str
    groups: dict            # name -> (device, common centroid, [(box, label)])
    matched: list
    dummies: list           # (box, side, record)
    ring: dict = None       # kind, outer and inner box, cell
    rings: list = field(default_factory=list)     # rings around some groups alone, each with its groups


@dataclass
class Tree:
    """The levels of one placed primitive of a block, or of the whole cell."""
    instance: str           # None for the cell's own record
    levels: list
    outer: list = field(default_factory=list)     # rings of the block around it


class Intent:
    def __init__(self, path, record, dbu):
        self.path = path
        self.dbu = dbu
        self.cell = self.need(record, "cell", "name", "intent")
        self.kit = self.need(record, "kit", "name", "intent")
        try:
            self.devices = sorted(zamtile.kit(self.kit).devices) + [CAPACITOR]
        except ParameterError as error:
            raise CheckError(f"{path}: {error}") from None
        top = Tree(None, [])
        self.read(record, "intent", (0, 0), top.levels)
        self.trees = [top]
        if "instances" in record:
            self.read_instances(record, top)

    def read_instances(self, record, top, prefix="", base=(0, 0), where="intent"):
        instances = self.need(record, "instances", "list", where)
        if not instances and not any(level.groups for level in top.levels):
            raise CheckError(f"{self.path}: nothing to check, a block with no instance and no group")

        # the block's own ring encloses every primitive placed in it, as a guard's ring its inner one
        outer = top.outer + ([top.levels[0].ring] if top.levels[0].ring else [])
        first = {}
        for index, instance in enumerate(instances):
            place = f"{where}.instances[{index}]"
            name = self.need(instance, "name", "name", place)
            if name in first:
                raise self.garbled(f"{place} repeats the name {name!r} of {where}.instances[{first[name]}]")
            first[name] = index
            offset = self.need(instance, "offset", "shift", place)
            inside = self.need(instance, "intent", "object", place)
            tree = Tree(prefix + name, [], outer)
            shift = self.shift(offset, base)
            self.read(inside, f"{place}.intent", shift, tree.levels)
            self.trees.append(tree)

            # a block placed whole: its primitives in rows named through it, as fcota/pair
            if "instances" in inside:
                self.read_instances(inside, tree, f"{prefix}{name}/", shift, f"{place}.intent")

    def garbled(self, problem):
        return CheckError(f"{self.path}: garbled intent record, {problem}")

    def need(self, record, key, kind, where):
        test, words = KINDS[kind]
        if not isinstance(record, dict):
            raise self.garbled(f"{where} is not an object")
        if key not in record:
            raise self.garbled(f"{where} has no {key!r}")
        if not test(record[key]):
            raise self.garbled(f"{where}.{key} is not {words}")
        return record[key]

    def shift(self, offset, base):
        return tuple(int(round(value / self.dbu)) + start for value, start in zip(offset, base))

    def box(self, values, shift):
        left, bottom, right, top = (int(round(value / self.dbu)) for value in values)
        return db.Box(left + shift[0], bottom + shift[1], right + shift[0], top + shift[1])

    def ring(self, record, where, shift, cell):
        kind = self.need(record, "kind", "name", where)
        outer = self.box(self.need(record, "outer", "box", where), shift)
        width = int(round(self.need(record, "width", "number", where) / self.dbu))
        inner = outer.enlarged(-width, -width)
        if width <= 0 or inner.empty() or inner.width() <= 0 or inner.height() <= 0:
            raise self.garbled(f"{where} is wider than its outline")
        return {"kind": kind, "outer": outer, "inner": inner, "cell": cell}

    def read(self, record, where, shift, levels):
        cell = self.need(record, "cell", "name", where)
        kit = self.need(record, "kit", "name", where)
        if kit != self.kit:
            raise self.garbled(f"{where} is on kit {kit}, the cell on {self.kit}")

        groups = {}
        for name, group in self.need(record, "groups", "object", where).items():
            place = f"{where}.groups.{name}"
            device = self.need(group, "device", "name", place)
            if device not in self.devices:
                raise self.garbled(f"{place}.device is {device!r}, not one of {', '.join(self.devices)}")
            common = self.need(group, "common_centroid", "flag", place)
            units = self.need(group, "units", "list", place)
            if not units:
                raise self.garbled(f"{place} has no units")
            boxes = [(self.box(self.need(unit, "box", "box", f"{place}.units[{index}]"), shift),
                      name + _position(unit)) for index, unit in enumerate(units)]
            groups[name] = (device, common, boxes)

        matched = []
        for index, names in enumerate(self.need(record, "matched", "list", where)):
            if not isinstance(names, list) or not names or not all(name in groups for name in names):
                raise self.garbled(f"{where}.matched[{index}] is not a list of its groups")
            matched.append(names)

        dummies = []
        for index, dummy in enumerate(self.need(record, "dummies", "list", where)):
            place = f"{where}.dummies[{index}]"
            side = self.need(dummy, "side", "name", place)
            dummies.append((self.box(self.need(dummy, "box", "box", place), shift), side, dummy))
        if dummies and not groups:
            raise self.garbled(f"{where} has dummies but no group for them")

        ring = self.need(record, "ring", "maybe", where)
        if ring is not None:
            ring = self.ring(ring, f"{where}.ring", shift, cell)

        # a primitive of two parts, such as a switch, has a ring around each part's groups
        rings = []
        for index, entry in enumerate(self.need(record, "rings", "list", where) if "rings" in record else []):
            place = f"{where}.rings[{index}]"
            part = self.ring(entry, place, shift, cell)
            names = self.need(entry, "groups", "list", place)
            if not names or not all(isinstance(name, str) and name in groups for name in names):
                raise self.garbled(f"{place}.groups is not a list of its groups")
            part["groups"] = names
            rings.append(part)
        levels.append(Level(cell, groups, matched, dummies, ring, rings))

        inside = self.need(record, "inner", "maybe", where) if "inner" in record else None
        if inside is not None:
            offset = self.need(inside, "offset", "shift", f"{where}.inner")
            self.read(inside, f"{where}.inner", self.shift(offset, shift), levels)


def _position(record):
    """Row and slot of a unit or dummy in parentheses, as far as the record gives them."""
    where = ", ".join(f"{key} {record[key]}" for key in ("row", "slot") if isinstance(record.get(key), int))
    return f" ({where})" if where else ""


# --------------------------------------------------------------------
# Drawn shapes
# --------------------------------------------------------------------

class Drawn:
    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self._regions = {}

    def layer(self, name):
        if name not in self._regions:
            try:
                number = self.kit.layer(name)
            except KeyError:
                raise CheckError(f"kit {self.kit.name} has no {name} layer to check") from None
            index = self.layout.find_layer(*number)
            shapes = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self._regions[name] = shapes.merged()
        return self._regions[name]

    def shapes(self, device):
        """Gate area of a MOS device, or the MIM plate of a capacitor."""
        if device == CAPACITOR:
            return self.layer("mim")
        if "gate" not in self._regions:
            poly, diff = (self.layer(name) for name in self.kit.gate)
            self._regions["gate"] = (poly & diff).merged()
        return self._regions["gate"]

    def encloses(self, ring, boxes):
        """True when the tap of the ring's outline closes around every box."""
        band = db.Region(ring["outer"]) - db.Region(ring["inner"])
        # only tap inside the promised outline counts, because on SG13G2 device diffusion
        # is on the tap layer and could otherwise plug a gap from the inside
        taps = self.layer("tap") & band
        frame = self.cell.bbox() + ring["outer"]
        for box in boxes:
            frame += box
        frame = frame.enlarged(MARGIN, MARGIN)
        free = (db.Region(frame) - taps).merged()
        border = db.Region(frame) - db.Region(frame.enlarged(-1, -1))
        outside = free.interacting(border)
        targets = db.Region()
        for box in boxes:
            targets.insert(box)
        return targets.interacting(outside).is_empty()


def _moments(polygon):
    """Twice the area and six times the first moments, exact in database units."""
    total = [0, 0, 0]
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for index, points in enumerate(contours):
        area = moment_x = moment_y = 0
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            area += cross
            moment_x += (first.x + second.x) * cross
            moment_y += (first.y + second.y) * cross
        sign = (1 if area > 0 else -1) * (1 if index == 0 else -1)
        total = [value + sign * part for value, part in zip(total, (area, moment_x, moment_y))]
    return total


def centroid(pieces):
    """Area centroid of the pieces as exact fractions of a database unit."""
    area = moment_x = moment_y = 0
    for polygon in pieces.each():
        twice, six_x, six_y = _moments(polygon)
        area += twice
        moment_x += six_x
        moment_y += six_y
    return Fraction(moment_x, 3 * area), Fraction(moment_y, 3 * area)


def _distance(first, second):
    across = max(0, first.left - second.right, second.left - first.right)
    along = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(across, along)


# --------------------------------------------------------------------
# The check
# --------------------------------------------------------------------

def check(gds_path):
    """Checks the cell of gds_path against the intent record beside it; raises CheckError if it cannot."""
    path = Path(gds_path)
    record_path = path.with_suffix(".json")
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read ({_one_line(error)})") from None
    if not record_path.is_file():
        raise CheckError(f"{record_path}: intent record missing")
    try:
        record = json.loads(record_path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{record_path}: intent record is not JSON ({_one_line(error)})") from None

    intent = Intent(record_path, record, layout.dbu)
    try:
        kit = zamtile.kit(intent.kit)
    except ParameterError as error:
        raise CheckError(f"{record_path}: {error}") from None
    cell = layout.cell(intent.cell)
    if cell is None:
        raise CheckError(f"{path}: cell {intent.cell} of the intent record is not in the GDS")
    drawn = Drawn(kit, layout, cell)
    nanometre = Fraction(str(layout.dbu)) * 1000

    rows = []
    for tree in intent.trees:
        rows += _tree_rows(intent, drawn, tree, nanometre)
    if not rows:
        raise CheckError(f"{record_path}: nothing to check, no group and no ring")
    return Report(path, intent.cell, intent.kit, rows)


def _tree_rows(intent, drawn, tree, nanometre):
    """Rows of one placed primitive, judged with its own rings and dummies and those of levels around it."""
    rows = []
    for depth, level in enumerate(tree.levels):
        rings = tree.outer + [outer.ring for outer in tree.levels[:depth + 1] if outer.ring]
        rows += _level_rows(intent, drawn, tree.instance, level, rings, nanometre)
    if not any(level.groups for level in tree.levels):
        for level in tree.levels:
            if level.ring:
                rows.append(_ring_row(intent, drawn, tree, level))
    return rows


def _level_rows(intent, drawn, instance, level, rings, nanometre):
    sets = list(level.matched)
    sets += [[name] for name in level.groups if not any(name in names for names in level.matched)]
    units = [[box for name in names for box, _ in level.groups[name][2]] for names in sets]
    rows = [Row(intent.cell, intent.kit, "/".join(names), instance,
                promised=len(names) > 1 and all(level.groups[name][1] for name in names)) for names in sets]

    # centroids
    for names, row in zip(sets, rows):
        centres = {}
        for name in names:
            device, _, placed = level.groups[name]
            shapes = drawn.shapes(device)
            pieces = db.Region()
            for box, label in placed:
                found = shapes.overlapping(db.Region(box))
                if found.is_empty():
                    row.fail(f"unit {label} missing, so the centroid is not judged")
                pieces += found
            centres[name] = centroid(pieces.merged()) if not pieces.is_empty() else None
        if len(names) > 1 and not row.failures:
            _offset(row, names, centres, nanometre)

    # dummies, each counted with the nearest set
    counted = {}
    for box, side, record in level.dummies:
        counted[side] = counted.get(side, 0) + 1
        nearest = min(range(len(sets)), key=lambda index: min(_distance(box, unit) for unit in units[index]))
        row = rows[nearest]
        row.dummies += 1
        if drawn.shapes(level.groups[sets[nearest][0]][0]).overlapping(db.Region(box)).is_empty():
            row.fail(f"dummy {side} {counted[side]} missing{_position(record)}")
        else:
            row.found += 1

    # guard rings, those of one part around its own groups alone
    for names, boxes, row in zip(sets, units, rows):
        judged = [(ring, boxes) for ring in rings]
        for ring in level.rings:
            inside = [box for name in names if name in ring["groups"] for box, _ in level.groups[name][2]]
            if inside:
                judged.append((ring, inside))
        if not judged:
            continue
        row.ring = "closed"
        for ring, enclosed in judged:
            if not drawn.encloses(ring, enclosed):
                row.ring = "missing"
                row.fail(f"guard ring missing (no closed {ring['kind']} ring of {ring['cell']} around it)")
    return rows


def _offset(row, names, centres, nanometre):
    """Largest distance between the centroids of two members, failed above the limit if promised."""
    spread, farthest = -1, None
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            across, along = (a - b for a, b in zip(centres[first], centres[second]))
            square = (across * across + along * along) * nanometre * nanometre
            if square > spread:
                spread, farthest = square, (first, second)
    row.offset = math.sqrt(spread)
    if row.promised and spread > LIMIT * LIMIT:
        shown = f"{row.offset:.1f}"
        if float(shown) <= LIMIT:
            shown = f"{row.offset:.4f}"
        between = f" ({farthest[0]} to {farthest[1]})" if len(names) > 2 else ""
        row.fail(f"centroid offset {shown} nm above {LIMIT} nm{between}")


def _ring_row(intent, drawn, tree, level):
    label = "ring" if level is tree.levels[0] else f"ring of {level.cell}"
    row = Row(intent.cell, intent.kit, label, tree.instance)
    ring = level.ring
    row.ring = "closed" if drawn.encloses(ring, [ring["inner"]]) else "missing"
    if row.ring == "missing":
        row.fail(f"guard ring missing ({ring['kind']} ring not closed around its inner box)")
    return row


def _one_line(error):
    return " ".join(str(error).split())


# --------------------------------------------------------------------
# Table and command
# --------------------------------------------------------------------

def table(reports):
    lines = [COLUMNS] + [row.columns() for report in reports for row in report.rows]
    widths = [max(len(line[index]) for line in lines) for index in range(len(COLUMNS))]
    right = {COLUMNS.index("offset (nm)"), COLUMNS.index("dummies")}
    text = []
    for line in lines:
        cells = [value.rjust(width) if index in right else value.ljust(width)
                 for index, (value, width) in enumerate(zip(line, widths))]
        text.append("  ".join(cells).rstrip())
    return "\n".join(text)


def run(paths, out=None, err=None):
    """Checks every file and prints the table; 0 if all pass, 1 if one fails, 2 if one cannot be judged."""
    out = out or sys.stdout
    err = err or sys.stderr
    reports, status = [], 0
    for path in paths:
        try:
            reports.append(check(path))
        except CheckError as error:
            print(f"zamtile: {error}", file=err)
            status = 2
        except Exception as error:
            # a crash is a check that did not run, never a pass
            print(f"zamtile: {path}: the check stopped ({type(error).__name__}: {_one_line(error)})", file=err)
            status = 2
    if reports:
        print(table(reports), file=out)
    failures = [line for report in reports for line in report.failures]
    for line in failures:
        print(line, file=out)
    if failures and status == 0:
        status = 1
    return status
