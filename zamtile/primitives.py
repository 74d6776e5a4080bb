# ----------------------------------------------------------------------
# primitives.py    matched pair, current mirror and guard ring
# ----------------------------------------------------------------------

import json
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from zamtile import array, devices, schematic
from zamtile.array import DUMMY, Row, Unit, unit_terminals
from zamtile.drawing import Drawing
from zamtile.errors import ParameterError

PAIR_PATTERNS   = {"ABAB": 2, "ABBA": 4, "two-row": 8}
MIRROR_PATTERNS = ("ABBA", "ABAB")
GUARDS          = ("ring", "none")
TAPS            = ("ptap", "ntap")
PAIR_UNIT_FINGERS = 2
RING_WIDTH        = 0.5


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
        path = Path(path)
        folder = writable_folder(path)
        stem = path.name[:-4] if path.name.endswith(".gds") else path.name
        self.rename(stem)

        gds = folder / f"{stem}.gds"
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(gds), options)

        sch = folder / f"{stem}.sch"
        schematic.write(self.kit, sch, self.devices, self.ports)
        spice = schematic.netlist(self.kit, sch)

        record = folder / f"{stem}.json"
        record.write_text(json.dumps(self.intent, indent=1, sort_keys=True) + "\n")
        return {"gds": gds, "sch": sch, "spice": spice, "json": record}

    def rename(self, name):
        self.name = name
        self.cell.name = name
        self.intent["cell"] = name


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

def _size(kit, device, name, value, least_key):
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
    if not _on_step(value, step):
        raise ParameterError(name, value, f"a multiple of {step} um on {kit.name}")
    return value


def _on_step(value, step):
    return abs(value / step - round(value / step)) <= 1e-6


def _count(name, value, least=1):
    allowed = f"a whole number of at least {least}"
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    elif isinstance(value, str) and re.fullmatch(r"\s*-?\d+\s*", value):
        value = int(value)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ParameterError(name, value, allowed)
    return value


def _choice(name, value, allowed):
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


def _with_dummies(names, dummies):
    return [DUMMY] * dummies + list(names) + [DUMMY] * dummies


# --------------------------------------------------------------------
# Primitives
# --------------------------------------------------------------------

def pair(kit, w, l, fingers=4, device="nmos", pattern="ABBA", dummies=1, guard="ring", name="pair"):
    """Matched pair A and B with a shared source; w per finger, fingers per device."""
    device = _choice("device", device, sorted(kit.devices))
    w = _size(kit, device, "w", w, "min_w")
    l = _size(kit, device, "l", l, "min_l")
    pattern = _choice("pattern", pattern, list(PAIR_PATTERNS))
    fingers = _count("fingers", fingers)
    step = PAIR_PATTERNS[pattern]
    if fingers % step:
        raise ParameterError("fingers", fingers, f"a multiple of {step} for pattern {pattern}")
    dummies = _count("dummies", dummies, least=0)
    guard = _choice("guard", guard, GUARDS)

    unit_fingers = _unit_fingers(kit, device, PAIR_UNIT_FINGERS, l)
    units = fingers // unit_fingers
    if pattern == "ABAB":
        orders = [["A", "B"] * units]
    elif pattern == "ABBA":
        orders = [["A", "B", "B", "A"] * (units // 2)]
    else:
        orders = [["A", "B", "B", "A"] * (units // 4), ["B", "A", "A", "B"] * (units // 4)]

    spec = devices.DeviceSpec(device, w, l, unit_fingers)
    nets = {"A": ("s", "da", "ga"), "B": ("s", "db", "gb")}
    rows = [Row(spec, [_unit(group, nets, unit_fingers) for group in _with_dummies(order, dummies)])
            for order in orders]
    schematic_devices = [
        schematic.Device("MA", device, "da", "ga", "s", "b", w * fingers, l, fingers),
        schematic.Device("MB", device, "db", "gb", "s", "b", w * fingers, l, fingers),
    ]
    parameters = dict(kit=kit.name, device=device, w=w, l=l, fingers=fingers, pattern=pattern,
                      dummies=dummies, guard=guard)
    common = pattern in ("ABBA", "two-row")
    return _build(kit, "pair", name, parameters, rows, ["s", "da", "db", "ga", "gb", "b"],
                  ["da", "db", "ga", "gb", "s", "b"], schematic_devices, device, guard,
                  {"A": common, "B": common}, split=None, matched=[["A", "B"]])


def mirror(kit, w, l, ratio="1:1", fingers=2, device="nmos", pattern="ABBA", dummies=1, guard="ring",
           cascode_w=None, cascode_l=None, name="mirror"):
    """Current mirror, diode A and output B in equal units, optionally with a wide-swing cascode."""
    device = _choice("device", device, sorted(kit.devices))
    w = _size(kit, device, "w", w, "min_w")
    l = _size(kit, device, "l", l, "min_l")
    first, second = parse_ratio(ratio)
    fingers = _count("fingers", fingers)
    pattern = _choice("pattern", pattern, list(MIRROR_PATTERNS))
    dummies = _count("dummies", dummies, least=0)
    guard = _choice("guard", guard, GUARDS)
    if (cascode_w is None) != (cascode_l is None):
        raise ParameterError("cascode_w" if cascode_w is None else "cascode_l", None,
                             "both cascode sizes, or neither")
    cascode = cascode_w is not None
    if cascode:
        cascode_w = _size(kit, device, "cascode_w", cascode_w, "min_w")
        cascode_l = _size(kit, device, "cascode_l", cascode_l, "min_l")

    shortest = min(l, cascode_l) if cascode else l
    unit_fingers = _unit_fingers(kit, device, fingers, shortest)
    per_unit = fingers // unit_fingers
    counts = {"A": first * per_unit, "B": second * per_unit}

    # odd counts on both sides cannot mirror about the centre, so such units are halved
    if pattern == "ABBA" and counts["A"] % 2 and counts["B"] % 2:
        if unit_fingers % 2:
            raise ParameterError("fingers", fingers,
                                 f"an even number for pattern ABBA with ratio {first}:{second}")
        counts = {"A": 2 * counts["A"], "B": 2 * counts["B"]}
        unit_fingers //= 2
    split = None
    if unit_fingers != fingers:
        split = {"units": counts, "fingers_per_unit": unit_fingers}
    order = symmetric_order(counts) if pattern == "ABBA" else spread(counts)

    spec = devices.DeviceSpec(device, w, l, unit_fingers)
    if cascode:
        nets = {"A": ("s", "xa", "in"), "B": ("s", "xb", "in")}
        cascode_nets = {"A": ("xa", "in", "vc"), "B": ("xb", "out", "vc")}
        cascode_spec = devices.DeviceSpec(device, cascode_w, cascode_l, unit_fingers)
        rows = [Row(spec, [_unit(group, nets, unit_fingers) for group in _with_dummies(order, dummies)]),
                Row(cascode_spec, [_unit(group, cascode_nets, unit_fingers, suffix="C")
                                   for group in _with_dummies(order, dummies)], "cascode_w")]
        net_order = ["s", "xa", "xb", "in", "out", "vc", "b"]
        ports = ["in", "out", "vc", "s", "b"]
    else:
        nets = {"A": ("s", "in", "in"), "B": ("s", "out", "in")}
        rows = [Row(spec, [_unit(group, nets, unit_fingers) for group in _with_dummies(order, dummies)])]
        net_order = ["s", "in", "out", "b"]
        ports = ["in", "out", "s", "b"]

    total = {"A": first * fingers, "B": second * fingers}
    schematic_devices = [
        schematic.Device("MA", device, "xa" if cascode else "in", "in", "s", "b", w * total["A"], l, total["A"]),
        schematic.Device("MB", device, "xb" if cascode else "out", "in", "s", "b", w * total["B"], l, total["B"]),
    ]
    if cascode:
        schematic_devices += [
            schematic.Device("MAC", device, "in", "vc", "xa", "b", cascode_w * total["A"], cascode_l, total["A"]),
            schematic.Device("MBC", device, "out", "vc", "xb", "b", cascode_w * total["B"], cascode_l, total["B"]),
        ]
    parameters = dict(kit=kit.name, device=device, w=w, l=l, ratio=f"{first}:{second}", fingers=fingers,
                      pattern=pattern, dummies=dummies, guard=guard, cascode_w=cascode_w, cascode_l=cascode_l)
    common = pattern == "ABBA"
    promises = {"A": common, "B": common}
    matched = [["A", "B"]]
    if cascode:
        promises.update({"AC": common, "BC": common})
        matched.append(["AC", "BC"])
    return _build(kit, "mirror", name, parameters, rows, net_order, ports, schematic_devices, device, guard,
                  promises, split=split, matched=matched)


def guard(kit, kind="ptap", width=0.5, box=(10.0, 10.0), around=None, net="b", name="guard"):
    """A closed tap ring around an empty box of box[0] by box[1] um, or around a primitive."""
    kind = _choice("kind", kind, TAPS)
    cut = kit.rule("tap_stack")[0][0]
    least = kit.rule("contact", cut) + 2 * kit.rule("enclosure", f"tap_{cut}")
    if kit.taps[kind]["well"]:
        least = max(least, kit.rule("well_width") - 2 * kit.rule("enclosure", "nwell_tap"))
    grid = kit.rule("grid")
    allowed = f"a number of at least {least:g} um, a multiple of {grid} um"
    try:
        width = float(width)
    except (TypeError, ValueError):
        raise ParameterError("width", width, allowed) from None
    if not (math.isfinite(width) and width >= least - 1e-9 and _on_step(width, grid)):
        raise ParameterError("width", width, allowed)
    if not isinstance(net, str) or not net.isidentifier():
        raise ParameterError("net", net, "a net name of letters, digits and underscores")

    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(name)
    pen = Drawing(kit, layout, cell)
    inner_devices, ports, groups, dummies, inner_intent = [], [net], {}, [], None
    if around is not None:
        # a p-tap ring and a body in the substrate are one net in silicon
        shared = around.substrate if kind == "ptap" else None
        if shared and net != shared:
            raise ParameterError("net", net, f"{shared}, the enclosed primitive's substrate port, "
                                             f"which a p-tap ring shares")
        if not shared and net in around.ports:
            raise ParameterError("net", net, "a name that is not a port of the enclosed primitive")
        inside = around.cell.dbbox()
        clearance = kit.rule("clearance")
        well = kit.taps[kind]["well"]
        if well and _has_layer(kit, around, well):
            # the ring's well is on another net than the enclosed one, so they keep the wider spacing
            clearance = max(clearance, kit.rule("well_space") + kit.rule("enclosure", "nwell_tap"))
        origin = (-inside.left + clearance, -inside.bottom + clearance)
        around.place(cell, *origin)
        _lift_labels(kit, around.cell, cell, origin)
        box = (inside.width() + 2 * clearance, inside.height() + 2 * clearance)
        inner_devices = around.devices
        ports = around.ports + ([] if shared else [net])
        inner_intent = dict(around.intent, offset=[round(value, 4) for value in origin])
    given = box
    if isinstance(box, str):
        box = box.split(",")
    smallest = _least_box(kit, kind)
    allowed = f"two numbers in um, as 10,10, each at least {smallest:g} um and a multiple of {grid} um"
    try:
        inside = tuple(float(value) for value in box)
    except (TypeError, ValueError):
        raise ParameterError("box", given, allowed) from None
    if len(inside) != 2 or not all(math.isfinite(value) and value >= smallest - 1e-9 and _on_step(value, grid)
                                   for value in inside):
        raise ParameterError("box", given, allowed)

    # an n-tap ring sits in a well of its own width, so it can guard NMOS as well as PMOS
    outer = (-width, -width, inside[0] + width, inside[1] + width)
    pen.ring(kind, *outer, width)
    well = kit.taps[kind]["well"]
    if well:
        grow = kit.rule("enclosure", "nwell_tap")
        pen.box(well, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[1] + width + grow)
        pen.box(well, outer[0] - grow, outer[3] - width - grow, outer[2] + grow, outer[3] + grow)
        pen.box(well, outer[0] - grow, outer[1] - grow, outer[0] + width + grow, outer[3] + grow)
        pen.box(well, outer[2] - width - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    pen.label("m1", net, outer[0] + width / 2, outer[1] + width / 2)

    parameters = dict(kit=kit.name, kind=kind, width=width, box=[round(value, 4) for value in inside], net=net,
                      around=around.name if around is not None else None)
    intent = {"primitive": "guard", "cell": name, "kit": kit.name, "parameters": parameters,
              "groups": groups, "matched": [], "dummies": dummies, "ports": ports, "inner": inner_intent,
              "ring": {"kind": kind, "outer": [round(value, 4) for value in outer], "width": width}}
    substrate = net if kind == "ptap" else (around.substrate if around is not None else None)
    return Primitive(kit, "guard", name, parameters, layout, cell, inner_devices, ports, intent, substrate)


# --------------------------------------------------------------------
# Shared drawing
# --------------------------------------------------------------------

def _placement(placed):
    return {"row": placed.row, "slot": placed.slot, "x": round(placed.x, 4), "y": round(placed.y, 4),
            "box": [round(value, 4) for value in placed.box]}


def _least_box(kit, kind):
    """The narrowest opening of a ring that leaves no notch or small hole in any of its layers."""
    holes = kit.rule("hole")
    layers = [(name, kit.rule("space", name), 0.0) for name in
              ["tap"] + [name for step in kit.rule("tap_stack") for name in step]]
    implant, well = kit.taps[kind]["implant"], kit.taps[kind]["well"]
    if implant:
        layers.append((implant, kit.rule("implant_space"), kit.rule("enclosure", "implant_tap")))
    if well:
        layers.append((well, kit.rule("well_notch"), kit.rule("enclosure", "nwell_tap")))
    return max(max(space, math.sqrt(holes.get(name, 0.0))) + 2 * grow for name, space, grow in layers)


def _has_layer(kit, primitive, name):
    index = primitive.layout.find_layer(*kit.layer(name))
    return index is not None and not db.Region(primitive.cell.begin_shapes_rec(index)).is_empty()


def _lift_labels(kit, child, parent, origin):
    """Copies a placed child's port labels into the parent, where sign-off reads them."""
    shift = db.Trans(kit.um(origin[0]), kit.um(origin[1]))
    layout = parent.layout()
    for name in (name for name in kit.layers if name.endswith("_label")):
        index = layout.find_layer(*kit.layer(name))
        if index is None:
            continue
        for shape in child.shapes(index).each():
            if shape.is_text():
                parent.shapes(index).insert(shape.text.transformed(shift))


def _check_latchup(kit, rows, reach):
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


def _unit_fingers(kit, device, fingers, length):
    """Fingers of one drawn unit: one where the generator would alternate the gate contacts."""
    if fingers > 1 and length < kit.device(device)["shared_contact_l"] - 1e-9:
        return 1
    return fingers


def _unit(group, nets, fingers, suffix=""):
    if group == DUMMY:
        return Unit(DUMMY, ["b"] * (fingers + 1), "b")
    source, drain, gate = nets[group]
    return Unit(group + suffix, unit_terminals(fingers, source, drain), gate)


def _build(kit, kind, name, parameters, rows, net_order, ports, schematic_devices, device, guard_kind,
           promises, split, matched):
    devices.generate(kit, sorted({row.spec for row in rows}, key=lambda spec: spec.key(kit)))

    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(name)
    model = kit.device(device)
    tap = model["tap"]
    drawn = array.draw(kit, layout, cell, rows, net_order, "b", tap, well=model["well"],
                       closed=guard_kind == "ring", ring_width=RING_WIDTH)
    for row in rows:
        # the SG13G2 generator puts the gate contacts of a 0.16 um finger too close to its source
        # and drain, and no routing can mend that, so such a device is refused
        if devices.metal_too_close(kit, drawn.devices[row.spec.key(kit)]):
            raise ParameterError(row.width_parameter, row.spec.w,
                                 f"a finger width at which Magic's generator on {kit.name} keeps "
                                 f"the metal 1 space inside the device")
    _check_latchup(kit, rows, drawn.reach)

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

    groups = {}
    for placed in drawn.units:
        if placed.group == DUMMY:
            continue
        spec = rows[placed.row].spec
        group = groups.setdefault(placed.group, {"device": device, "w": spec.w, "l": spec.l,
                                                 "fingers_per_unit": spec.nf,
                                                 "common_centroid": promises[placed.group], "units": []})
        group["units"].append(_placement(placed))
    dummies = [dict(_placement(unit), side=unit.side) for unit in drawn.units if unit.group == DUMMY]
    taps = {"kind": tap, "outer": [round(value, 4) for value in drawn.ring], "width": RING_WIDTH}
    intent = {"primitive": kind, "cell": name, "kit": kit.name, "parameters": parameters,
              "groups": groups, "matched": matched, "dummies": dummies,
              "ring": taps if drawn.closed else None,
              "strips": None if drawn.closed else dict(taps, sides=["bottom", "top", "left"]),
              "split": split, "ports": ports}
    substrate = "b" if model["well"] is None else None
    return Primitive(kit, kind, name, parameters, layout, cell, schematic_devices + dummy_devices, ports, intent,
                     substrate)
