# ----------------------------------------------------------------------
# caparray.py    MIM capacitor array with a dummy ring
# ----------------------------------------------------------------------

import dataclasses
import math
import re

import klayout.db as db

from zamtile import devices, schematic
from zamtile.drawing import Drawing
from zamtile.errors import ParameterError, ToolError
from zamtile.primitive import Primitive, check_count, on_step, spread

MOST_CAPACITORS = 8
MOST_UNITS      = 128       # drawn units of all capacitors, dummies not counted
MOST_RINGS      = 2
GROUND          = "gnd"


# --------------------------------------------------------------------
# Parameter checks
# --------------------------------------------------------------------

def parse_units(value):
    """Unit counts of each capacitor, from 1,1,4 or a sequence of whole numbers."""
    allowed = f"one to {MOST_CAPACITORS} whole numbers of at least 1, as 1,1,4"
    given = value
    if isinstance(value, str):
        parts = [part.strip() for part in value.split(",")]
        if not all(re.fullmatch(r"\d+", part) for part in parts):
            raise ParameterError("units", given, allowed)
        value = [int(part) for part in parts]
    elif isinstance(value, int) and not isinstance(value, bool):
        value = [value]
    if not isinstance(value, (list, tuple)) or not 1 <= len(value) <= MOST_CAPACITORS:
        raise ParameterError("units", given, allowed)
    try:
        return [check_count("units", count) for count in value]
    except ParameterError:
        raise ParameterError("units", given, allowed) from None


def _side(kit, name, value):
    capacitor = kit.capacitor
    least, most, step = capacitor["min"], capacitor["max"], capacitor["size_step"]
    allowed = f"a number from {least:g} to {most:g} um on {kit.name}, a multiple of {step} um"
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ParameterError(name, value, allowed) from None
    if not (math.isfinite(value) and least - 1e-9 <= value <= most + 1e-9 and on_step(value, step)):
        raise ParameterError(name, value, allowed)
    return value


def _halve(kit, w, l):
    """Sub-unit of half the unit area: the longer side halved, or the other where it must.

    A half that falls between two 10 nm steps is rounded down, which changes every sub-unit
    alike, so the ratios of the capacitors stay exact.
    """
    capacitor = kit.capacitor
    step = capacitor["size_step"]
    for side in sorted(("w", "l"), key=lambda side: -{"w": w, "l": l}[side]):
        half = math.floor({"w": w, "l": l}[side] / 2 / step + 1e-6) * step
        half = round(half, 4)
        if half >= capacitor["min"] - 1e-9:
            return (half, l) if side == "w" else (w, half)
    raise ParameterError("w", w, f"a unit with a side of at least {2 * capacitor['min']:g} um, because two or "
                                 f"more odd counts are drawn as half units with centroid set")


# --------------------------------------------------------------------
# Unit grids
# --------------------------------------------------------------------

def _shape(total):
    """Rows and columns of a full grid of total units, as near square as the count allows."""
    rows = max(divisor for divisor in range(1, int(math.isqrt(total)) + 1) if total % divisor == 0)
    return rows, total // rows


def centroid_grid(names, counts):
    """(row, column) -> name, every name's units point-symmetric about the grid centre.

    At most one count may be odd, and that one takes the centre unit.
    """
    rows, columns = _shape(sum(counts))
    odd = [name for name, count in zip(names, counts) if count % 2]
    if len(odd) > 1:
        raise ValueError("two odd counts cannot share one centre")
    grid = {}
    if odd:
        grid[(rows // 2, columns // 2)] = odd[0]

    def mirror(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    def distance(place):
        return ((2 * place[0] - rows + 1) ** 2 + (2 * place[1] - columns + 1) ** 2, place)

    # each name takes pairs at every distance from the centre, not only near or far ones
    pairs = sorted({min(place, mirror(place)) for place in
                    ((row, column) for row in range(rows) for column in range(columns))
                    if place != mirror(place)}, key=distance)
    order = spread({name: count // 2 for name, count in zip(names, counts)})
    for place, name in zip(pairs, order):
        grid[place] = name
        grid[mirror(place)] = name
    return rows, columns, grid


def interleaved_grid(names, counts):
    rows, columns = _shape(sum(counts))
    order = spread(dict(zip(names, counts)))
    return rows, columns, {(index // columns, index % columns): name for index, name in enumerate(order)}


# --------------------------------------------------------------------
# Primitive
# --------------------------------------------------------------------

def caparray(kit, units=(1, 1), w=5.0, l=5.0, centroid=True, dummies=1, name="caparray"):
    """MIM capacitors C1, C2, ... of units[k] unit cells each, in one grid with a dummy ring."""
    counts = parse_units(units)
    w = _side(kit, "w", w)
    l = _side(kit, "l", l)
    if not isinstance(centroid, bool):
        raise ParameterError("centroid", centroid, "true or false")
    dummies = check_count("dummies", dummies, least=0)
    if dummies > MOST_RINGS:
        raise ParameterError("dummies", dummies, f"a whole number of rings from 0 to {MOST_RINGS}")

    # two odd counts cannot both sit on the centre, so every unit becomes two half units
    names = [f"C{index + 1}" for index in range(len(counts))]
    drawn, unit_w, unit_l, split = list(counts), w, l, None
    if centroid and sum(count % 2 for count in counts) > 1:
        unit_w, unit_l = _halve(kit, w, l)
        drawn = [2 * count for count in counts]
        split = {"units": dict(zip(names, drawn)), "w": unit_w, "l": unit_l, "parts_per_unit": 2}
    if sum(drawn) > MOST_UNITS:
        raise ParameterError("units", units, f"at most {MOST_UNITS} drawn units in all")
    rows, columns, grid = (centroid_grid if centroid else interleaved_grid)(names, drawn)

    spec = devices.CapacitorSpec(unit_w, unit_l)
    devices.generate(kit, [spec])
    unit = _without_end_contact(kit, devices.load_capacitor(kit, spec))

    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(name)
    nets = {name: (f"top{index + 1}", f"bot{index + 1}") for index, name in enumerate(names)}
    placed, pins = _draw(kit, layout, cell, unit, rows, columns, grid, dummies, nets)

    schematic_devices = []
    for group, count in zip(names, drawn):
        for index in range(count):
            schematic_devices.append(schematic.Capacitor(f"{group}_{index}", *nets[group], unit_w, unit_l))
    dummy_places = [place for place in placed if place["group"] is None]
    for index, _ in enumerate(dummy_places):
        schematic_devices.append(schematic.Capacitor(f"CD{index}", GROUND, GROUND, unit_w, unit_l))

    capacitor = kit.capacitor
    unit_ff = (capacitor["area_cap"] * unit_w * unit_l + capacitor["edge_cap"] * 2 * (unit_w + unit_l))
    groups = {}
    for group, count in zip(names, drawn):
        groups[group] = {"device": "mim", "w": unit_w, "l": unit_l, "common_centroid": centroid,
                         "units": [_record(place) for place in placed if place["group"] == group],
                         "ports": list(nets[group]), "nominal_ff": round(count * unit_ff, 2)}
    ports = [net for group in names for net in nets[group]] + ([GROUND] if dummies else [])
    parameters = dict(kit=kit.name, units=counts, w=w, l=l, centroid=centroid, dummies=dummies)
    intent = {"primitive": "caparray", "cell": name, "kit": kit.name, "parameters": parameters,
              "groups": groups, "matched": [names],
              "dummies": [dict(_record(place), side=place["side"]) for place in dummy_places],
              "ring": None, "strips": None, "split": split, "ports": ports}
    units = [(device.name.rsplit("_", 1)[0] if device.top != GROUND else "dummy", device)
             for device in schematic_devices]
    return Primitive(kit, "caparray", name, parameters, layout, cell, schematic_devices, ports, intent, None,
                     units, pins)


def _record(place):
    return {key: place[key] for key in ("row", "slot", "x", "y", "box")}


# --------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------

def _without_end_contact(kit, unit):
    """The unit with no top-plate metal or cut that touches no MIM.

    Magic's SKY130 generator contacts the bottom plate a second time, on metal 4 with a via3
    column at the right end of the unit. The array reaches that plate on its own metal 3 stub,
    and the strip beside the top plate would only add capacitance between the plates.
    """
    capacitor = kit.capacitor

    def layer(name):
        return unit.layout.find_layer(*kit.layer(name))

    def region(name):
        index = layer(name)
        return db.Region() if index is None else db.Region(unit.cell.shapes(index)).merged()

    mim = region("mim")
    metal = region(capacitor["top"])
    cuts = region(capacitor["top_via"])
    strip = metal.not_interacting(mim)
    if strip.is_empty():
        return unit

    # cuts under the strip alone go with it
    kept_metal = metal - strip
    kept_cuts = cuts.interacting(kept_metal)
    extents = dict(unit.extents)
    for name, kept in ((capacitor["top"], kept_metal), (capacitor["top_via"], kept_cuts)):
        shapes = unit.cell.shapes(layer(name))
        shapes.clear()
        shapes.insert(kept)
        extents.pop(name, None)
        if not kept.is_empty():
            extents[name] = kept.bbox().to_dtype(kit.dbu)
    return dataclasses.replace(unit, extents=extents)


def _track_order(names, nets, present):
    """Nets of a channel from its row down: bottom plates, gnd, top plates.

    gnd then lies between the two plates of every capacitor, and no bottom-plate stub
    crosses a top-plate track on its way down.
    """
    bottoms = [nets[name][1] for name in names if name in present]
    tops = [nets[name][0] for name in names if name in present]
    return bottoms + ([GROUND] if None in present else []) + tops


def _spine_order(names, nets):
    """Spines from the array outwards: top plates, gnd, bottom plates."""
    return [nets[name][0] for name in names] + [GROUND] + [nets[name][1] for name in names]


def _draw(kit, layout, cell, unit, rows, columns, grid, rings, nets):
    """Places the units and routes both plates of each to tracks under its row.

    Every unit has one stub from its top plate and one from its bottom plate, at the same
    place in every unit, down into the channel below its row. There each stub lands on the
    track of its net, and spines to the right join a net's tracks across the channels.
    """
    capacitor = kit.capacitor
    bottom, top = capacitor["bottom"], capacitor["top"]
    track, spine = capacitor["track"], capacitor["spine"]
    top_via, track_via, spine_via = capacitor["top_via"], capacitor["track_via"], capacitor["spine_via"]
    plate_space = capacitor["plate_space"]
    bottom_width, top_width = capacitor["width"][bottom], capacitor["width"][top]
    pad = capacitor["pad"]
    track_width = kit.rule("track_width")
    track_pitch = kit.rule("track_pitch")
    grid_step = kit.rule("grid")
    pen = Drawing(kit, layout, cell)

    target = layout.create_cell(unit.cell.name)
    target.copy_shapes(unit.cell)

    # stub places within a unit: top plate at its left edge, bottom plate at its right edge
    top_x = _grid(unit.top.left + top_width / 2, grid_step)
    bottom_x = _grid(unit.bottom.right - bottom_width / 2, grid_step)
    if bottom_x - top_x < pad / 2 + bottom_width / 2 + plate_space[bottom]:
        raise ToolError(f"{unit.spec} leaves no room between its two plate stubs")

    # column pitch from every layer of the unit and the plate spacings
    spaces = kit.rule("space")
    pitch_x = max([unit.extents[name].width() + spaces[name] for name in unit.extents if name in spaces] +
                  [unit.bottom.width() + plate_space[bottom],
                   unit.extents[top].width() + plate_space[top],
                   unit.mim.width() + capacitor["mim_space"],
                   max(unit.bottom.right - unit.mim.left, unit.mim.right - unit.bottom.left) +
                   capacitor["keepout"]])
    pitch_x = _step_up(pitch_x)

    # channel below each row: the first track clear of the row above, the last clear of the row below
    mim = unit.mim
    top_end = kit.rule("contact", top_via) / 2 + kit.rule("enclosure", f"{top}_{top_via}")
    above = pad / 2 + max(capacitor["keepout"], mim.bottom - unit.bottom.bottom + plate_space[bottom])
    below = max(pad / 2 + max(capacitor["keepout"], unit.bottom.top - mim.top + plate_space[bottom]),
                top_end + max(capacitor["top_keepout"], unit.extents[top].top - mim.top + plate_space[top]))

    # the expanded grid: dummies in the rings around the capacitors' rows and columns
    all_rows, all_columns = rows + 2 * rings, columns + 2 * rings
    places = []
    for row in range(all_rows):
        for column in range(all_columns):
            group = grid.get((row - rings, column - rings))
            side = ""
            if group is None:
                side = ("bottom" if row < rings else "top" if row >= rows + rings
                        else "left" if column < rings else "right")
            places.append({"group": group, "row": row, "slot": column, "side": side})
    names = list(nets)
    row_nets = [_track_order(names, nets, {place["group"] for place in places if place["row"] == row})
                for row in range(all_rows)]
    slots = max(len(listed) for listed in row_nets)
    pitch_y = _step_up(mim.height() + above + (slots - 1) * track_pitch + below)

    tracks = {}
    pins = {}
    for place in places:
        x = place["slot"] * pitch_x
        y = place["row"] * pitch_y
        cell.insert(db.CellInstArray(target.cell_index(), db.Trans(kit.um(x), kit.um(y))))
        box = mim.moved(x, y)
        place.update(x=round(x, 4), y=round(y, 4),
                     box=[round(value, 4) for value in (box.left, box.bottom, box.right, box.top)])

        top_net, bottom_net = nets[place["group"]] if place["group"] else (GROUND, GROUND)
        listed = row_nets[place["row"]]
        level = {net: _grid(y + mim.bottom - above - index * track_pitch, grid_step)
                 for index, net in enumerate(listed)}

        # top plate: stub down to its track, then through a pad on the bottom metal
        stub_x = x + top_x
        pen.box(top, stub_x - top_width / 2, level[top_net] - top_end,
                stub_x + top_width / 2, y + unit.top.bottom + top_width)
        pen.via(top_via, bottom, top, stub_x, level[top_net])
        pen.square(bottom, stub_x, level[top_net], pad)
        pen.via(track_via, track, bottom, stub_x, level[top_net])

        # bottom plate: stub down to its track
        stub_x = x + bottom_x
        pen.box(bottom, stub_x - bottom_width / 2, level[bottom_net] - bottom_width / 2,
                stub_x + bottom_width / 2, y + unit.bottom.bottom + bottom_width)
        pen.via(track_via, track, bottom, stub_x, level[bottom_net])

        for net in (top_net, bottom_net):
            tracks.setdefault(net, {}).setdefault(level[net], []).append(x)

    # tracks, and a spine for each net on more than one track
    left = min(top_x, bottom_x) - pad / 2
    right_edge = (all_columns - 1) * pitch_x + max(box.right for box in unit.extents.values())
    column = right_edge + kit.rule("clearance") + track_width / 2
    spine_x = {}
    ordered = _spine_order(names, nets)
    for net in ordered:
        if net in tracks and len(tracks[net]) > 1:
            spine_x[net] = _grid(column, grid_step)
            column += track_pitch
    for net in ordered:
        if net not in tracks:
            continue
        levels = sorted(tracks[net])
        for level in levels:
            end = spine_x.get(net, max(tracks[net][level]) + max(top_x, bottom_x))
            box = (left, level - track_width / 2, end + track_width / 2, level + track_width / 2)
            pen.box(track, *box)
            pins.setdefault(net, []).append((track, box))
            if net in spine_x:
                pen.via(spine_via, spine, track, spine_x[net], level)
        if net in spine_x:
            box = (spine_x[net] - track_width / 2, levels[0] - track_width / 2,
                   spine_x[net] + track_width / 2, levels[-1] + track_width / 2)
            pen.box(spine, *box)
            pins[net].append((spine, box))
        pen.label(track, net, left + track_width / 2, levels[0])
    return places, pins


def _grid(value, grid):
    return round(value / grid) * grid


def _step_up(value):
    """Up to the next 10 nm, so that every place on a whole pitch is on the 5 nm grid."""
    return math.ceil(value / 0.01 - 1e-9) * 0.01
