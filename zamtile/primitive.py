# ----------------------------------------------------------------------
# primitive.py    primitive record, parameter checks and shared drawing
# ----------------------------------------------------------------------

import json
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from zamtile import array, devices, schematic
from zamtile.array import DUMMY, Unit, unit_terminals
from zamtile.drawing import Drawing
from zamtile.errors import ParameterError

GUARDS     = ("ring", "none")
CORE       = ("nmos", "pmos")       # the devices that pair, mirror and device offer
RING_WIDTH = 0.5


@dataclass
class Primitive:
    kit: object
    kind: str
    name: str
    parameters: dict
    layout: db.Layout
    cell: db.Cell
    devices: list
    ports: list
    intent: dict = field(default_factory=dict)
    substrate: str = None       # the port tied to the substrate, if any
    units: list = field(default_factory=list)   # (group, device) of every drawn unit, dummies included
    pins: dict = field(default_factory=dict)    # port -> [(layer, box)] that a block can reach, in um
    wells: list = field(default_factory=list)   # (port, box) of every well that the cell draws, in um

    def place(self, top, x, y):
        """Places the primitive in top with its origin at (x, y) um.

        Cells already in top's layout under the same name are reused, so two primitives that share
        a device cell, or one primitive placed twice, write one copy of it. A different primitive
        under a name already placed is refused, because it would silently become the first one.
        """
        target = top.layout()
        key = f"zamtile.cell.{self.cell.name}"
        record = json.dumps(self.intent.get("parameters", {}), sort_keys=True)
        placed = target.meta_info_value(key)
        if placed is None and target.cell(self.cell.name) is not None:
            raise ParameterError("name", self.cell.name, "a cell name not yet used in the target layout")
        if placed is not None and placed != record:
            raise ParameterError("name", self.cell.name, "a name not yet given to another primitive here")
        target.add_meta_info(db.LayoutMetaInfo(key, record))
        copy = _copy_cell(self.cell, target)
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(self.kit.um(x), self.kit.um(y))))
        return copy

    def write(self, path):
        """Writes FILE.gds, FILE.sch, FILE.spice and FILE.json for path FILE.gds."""
        self.rename(_stem(path))
        return write_views(self.kit, path, self.layout, self.devices, self.ports, self.intent)

    def rename(self, name):
        self.name = name
        self.cell.name = name
        self.intent["cell"] = name


def _stem(path):
    name = Path(path).name
    return name[:-4] if name.endswith(".gds") else name


def write_views(kit, path, layout, devices, ports, intent):
    """FILE.gds, FILE.sch, FILE.spice and FILE.json of a cell, for path FILE.gds."""
    folder = writable_folder(path)
    stem = _stem(path)

    gds = folder / f"{stem}.gds"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(gds), options)

    sch = folder / f"{stem}.sch"
    schematic.write(kit, sch, devices, ports)
    # xschem hands the netlist back resolved; the caller gets it beside the GDS as given
    spice = folder / schematic.netlist(kit, sch).name

    record = folder / f"{stem}.json"
    record.write_text(json.dumps(intent, indent=1, sort_keys=True) + "\n")
    return {"gds": gds, "sch": sch, "spice": spice, "json": record}


def _copy_cell(cell, target):
    twin = target.cell(cell.name)
    if twin is not None:
        return twin
    twin = target.create_cell(cell.name)
    for instance in cell.each_inst():
        child = _copy_cell(instance.cell, target)
        array = instance.cell_inst.dup()
        array.cell_index = child.cell_index()
        twin.insert(array)
    twin.copy_shapes(cell)
    return twin


def writable_folder(path, create=True):
    """The folder of path, made if create is set; refused if it cannot be written."""
    folder = Path(path).parent
    allowed = "a file in a folder that can be written"
    existing = folder
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir() or not os.access(existing, os.W_OK):
        raise ParameterError("output", str(path), allowed)
    if create:
        try:
            folder.mkdir(parents=True, exist_ok=True)
        except OSError:
            raise ParameterError("output", str(path), allowed) from None
    return folder


# --------------------------------------------------------------------
# Parameter checks
# --------------------------------------------------------------------

def check_size(kit, device, name, value, least_key):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ParameterError(name, value, "a positive number in um") from None
    least = kit.device(device)[least_key]
    if not (math.isfinite(value) and value > 0):
        raise ParameterError(name, value, "a positive number in um")
    if value < least - 1e-9:
        raise ParameterError(name, value, f"at least {least} um on {kit.name}")
    step = kit.device(device)["size_step"]
    if not on_step(value, step):
        raise ParameterError(name, value, f"a multiple of {step} um on {kit.name}")
    return value


def on_step(value, step):
    return abs(value / step - round(value / step)) <= 1e-6


def check_count(name, value, least=1):
    allowed = f"a whole number of at least {least}"
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    elif isinstance(value, str) and re.fullmatch(r"\s*-?\d+\s*", value):
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ParameterError(name, value, allowed)
    return value


def check_choice(name, value, allowed):
    if value not in allowed:
        raise ParameterError(name, value, ", ".join(allowed))
    return value


def parse_ratio(value):
    text = str(value)
    parts = text.split(":")
    allowed = "two positive whole numbers as m:n, for example 1:4"
    if len(parts) != 2 or not all(part.strip().isdigit() for part in parts):
        raise ParameterError("ratio", value, allowed)
    first, second = (int(part) for part in parts)
    if first < 1 or second < 1:
        raise ParameterError("ratio", value, allowed)
    return first, second


# --------------------------------------------------------------------
# Unit orders
# --------------------------------------------------------------------

def symmetric_order(counts):
    """One row of units, mirror-symmetric about its centre; None if two counts are odd."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        return None
    half = spread({name: count // 2 for name, count in counts.items()})
    candidates = [left + odd + left[::-1] for left in (half, half[::-1])]
    return min(candidates, key=lambda order: sum(a == b for a, b in zip(order, order[1:])))


def spread(counts):
    """Interleaves the names as evenly as their counts allow, the larger count first."""
    names = sorted(counts, key=lambda name: (-counts[name], name))
    total = sum(counts.values())
    order, placed = [], {name: 0 for name in names}
    for index in range(total):
        # the name furthest behind its even share goes next
        best = max(names, key=lambda name: ((index + 1) * counts[name] / total - placed[name]
                                            if placed[name] < counts[name] else -1e9))
        order.append(best)
        placed[best] += 1
    return order


def with_dummies(names, dummies):
    return [DUMMY] * dummies + list(names) + [DUMMY] * dummies


# --------------------------------------------------------------------
# Shared drawing
# --------------------------------------------------------------------

def placement(placed):
    return {"row": placed.row, "slot": placed.slot, "x": round(placed.x, 4), "y": round(placed.y, 4),
            "box": [round(value, 4) for value in placed.box]}


def check_latchup(kit, rows, reach):
    """Refuses a finger so wide that the middle of its diffusion is out of a tap's reach."""
    limit = kit.rule("latchup")
    distance, row = max(zip(reach, rows), key=lambda pair: pair[0])
    if distance > limit:
        # the taps below a row stay put and those above move with its top, so the
        # farthest point moves by half of any change in width
        widest = math.floor((row.spec.w - 2 * (distance - limit)) * 100 + 1e-6) / 100
        raise ParameterError(row.width_parameter, row.spec.w,
                             f"at most {widest:g} um here, which keeps every diffusion within "
                             f"{limit:g} um of a tap on {kit.name}")


def check_finger_metal(kit, rows, drawn):
    """Refuses a finger width at which the generator's own metal 1 breaks its spacing."""
    for row in rows:
        # the SG13G2 generator puts the gate contacts of a 0.16 um finger too close to its source
        # and drain, and no routing can mend that, so such a device is refused
        if devices.metal_too_close(kit, drawn.devices[row.spec.key(kit)]):
            raise ParameterError(row.width_parameter, row.spec.w,
                                 f"a finger width at which Magic's generator on {kit.name} keeps "
                                 f"the metal 1 space inside the device")


def fingers_per_unit(kit, device, fingers, length):
    """Fingers of one drawn unit: one where the generator would alternate the gate contacts."""
    if fingers > 1 and length < kit.device(device)["shared_contact_l"] - 1e-9:
        return 1
    return fingers


def make_unit(group, nets, fingers, suffix=""):
    if group == DUMMY:
        return Unit(DUMMY, ["b"] * (fingers + 1), "b")
    source, drain, gate = nets[group]
    return Unit(group + suffix, unit_terminals(fingers, source, drain), gate)


def build(kit, kind, name, parameters, rows, net_order, ports, schematic_devices, device, guard_kind,
           promises, split, matched):
    devices.generate(kit, sorted({row.spec for row in rows}, key=lambda spec: spec.key(kit)))

    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(name)
    model = kit.device(device)
    tap = model["tap"]
    drawn = array.draw(kit, layout, cell, rows, net_order, "b", tap, well=model["well"],
                       closed=guard_kind == "ring", ring_width=RING_WIDTH)
    check_finger_metal(kit, rows, drawn)
    check_latchup(kit, rows, drawn.reach)

    # port labels on the first track of each net, the body on the ring or strips
    pen = Drawing(kit, layout, cell)
    for port in ports:
        if port == "b":
            ring = drawn.ring
            pen.label("m1", "b", ring[0] + RING_WIDTH / 2, ring[1] + RING_WIDTH / 2)
        elif port in drawn.tracks:
            pen.label("m2", port, 0.3, min(drawn.tracks[port]))

    dummy_devices = []
    for index, placed in enumerate(unit for unit in drawn.units if unit.group == DUMMY):
        spec = rows[placed.row].spec
        dummy_devices.append(schematic.Device(f"MD{index}", device, "b", "b", "b", "b",
                                              spec.w * spec.nf, spec.l, spec.nf))

    # every unit as its own instance, as a block's netlist repeats them
    units, counted = [], {}
    for placed in drawn.units:
        if placed.group == DUMMY:
            continue
        spec = rows[placed.row].spec
        unit = rows[placed.row].units[placed.slot]
        index = counted.get(placed.group, 0)
        counted[placed.group] = index + 1
        units.append((placed.group, schematic.Device(f"{placed.group}_{index}", device, unit.terminals[1],
                                                     unit.gate, unit.terminals[0], "b",
                                                     spec.w * spec.nf, spec.l, spec.nf)))
    units += [(DUMMY, dummy) for dummy in dummy_devices]
    pins = {port: drawn.pins[port] for port in ports if port in drawn.pins}

    groups = {}
    for placed in drawn.units:
        if placed.group == DUMMY:
            continue
        spec = rows[placed.row].spec
        group = groups.setdefault(placed.group, {"device": device, "w": spec.w, "l": spec.l,
                                                 "fingers_per_unit": spec.nf,
                                                 "common_centroid": promises[placed.group], "units": []})
        group["units"].append(placement(placed))
    dummies = [dict(placement(unit), side=unit.side) for unit in drawn.units if unit.group == DUMMY]
    taps = {"kind": tap, "outer": [round(value, 4) for value in drawn.ring], "width": RING_WIDTH}
    intent = {"primitive": kind, "cell": name, "kit": kit.name, "parameters": parameters,
              "groups": groups, "matched": matched, "dummies": dummies,
              "ring": taps if drawn.closed else None,
              "strips": None if drawn.closed else dict(taps, sides=["bottom", "top", "left"]),
              "split": split, "ports": ports}
    substrate = "b" if model["well"] is None else None
    wells = [("b", drawn.well)] if drawn.well else []
    return Primitive(kit, kind, name, parameters, layout, cell, schematic_devices + dummy_devices, ports, intent,
                     substrate, units, pins, wells)
