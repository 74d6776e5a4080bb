# ----------------------------------------------------------------------
# switch.py    transmission gate with its own inverter
# ----------------------------------------------------------------------

import math

import klayout.db as db

from zamtile import array, devices, schematic
from zamtile.array import DUMMY, Row, Unit, unit_terminals
from zamtile.drawing import Drawing
from zamtile.primitive import (GUARDS, RING_WIDTH, Primitive, check_choice, check_count, check_finger_metal,
                               check_latchup, check_size, fingers_per_unit, placement)

FINGERS_PER_INVERTER_FINGER = 4
PORTS   = ["a", "b", "on", "vdd", "vss"]
CROSSED = ["a", "b", "on", "onb"]       # nets joined between the two parts on metal 1 columns

# the two parts, each with its rows bottom to top and the order of its tracks
PARTS = {
    "nmos": {"body": "vss", "rows": ["MN", "MIN"], "tracks": ["a", "b", "onb", "vss", "on"]},
    "pmos": {"body": "vdd", "rows": ["MIP", "MP"], "tracks": ["onb", "vdd", "a", "b", "on"]},
}
WIDTHS = {"nmos": "wn", "pmos": "wp"}


# --------------------------------------------------------------------
# Parameter checks and devices
# --------------------------------------------------------------------

def inverter_fingers(fingers):
    return max(1, math.ceil(fingers / FINGERS_PER_INVERTER_FINGER))


def device_kinds(kit):
    """The kit's device of each part, the inverter's included."""
    nmos, pmos = kit.switch_devices
    return {"nmos": nmos, "pmos": pmos}


def least_length(kit):
    return max(kit.device(kind)["min_l"] for kind in kit.switch_devices)


def _sizes(kit, wn, wp, l, fingers):
    kinds = device_kinds(kit)
    wn = check_size(kit, kinds["nmos"], "wn", wn, "min_w")
    wp = check_size(kit, kinds["pmos"], "wp", wp, "min_w")
    longest = max(kit.switch_devices, key=lambda kind: kit.device(kind)["min_l"])
    l = check_size(kit, longest, "l", l, "min_l")
    fingers = check_count("fingers", fingers)
    return wn, wp, l, fingers


def switch_devices(kit, wn, wp, l, fingers=1):
    """MN, MP, MIN and MIP of a switch, with total widths as the kit's symbols take them.

    Nothing is drawn. The parameters are checked as the primitive checks them, except the
    latch-up reach, which only the drawing knows.
    """
    wn, wp, l, fingers = _sizes(kit, wn, wp, l, fingers)
    inverter = inverter_fingers(fingers)
    nmos, pmos = kit.switch_devices
    return [
        schematic.Device("MN",  nmos, "b",   "on",  "a",   "vss", round(wn * fingers, 4),  l, fingers),
        schematic.Device("MP",  pmos, "b",   "onb", "a",   "vdd", round(wp * fingers, 4),  l, fingers),
        schematic.Device("MIN", nmos, "onb", "on",  "vss", "vss", round(wn * inverter, 4), l, inverter),
        schematic.Device("MIP", pmos, "onb", "on",  "vdd", "vdd", round(wp * inverter, 4), l, inverter),
    ]


# --------------------------------------------------------------------
# Primitive
# --------------------------------------------------------------------

def switch(kit, wn, wp, l, fingers=1, dummies=1, guard="ring", name="switch"):
    """Transmission gate MN and MP between a and b, with the inverter MIN and MIP that drives MP.

    The NMOS part sits in its own p-tap ring, the PMOS part above it in an n-tap ring in its well.
    """
    listed = switch_devices(kit, wn, wp, l, fingers)
    wn, wp, l, fingers = _sizes(kit, wn, wp, l, fingers)
    dummies = check_count("dummies", dummies, least=0)
    guard = check_choice("guard", guard, GUARDS)
    devices_by_name = {device.name: device for device in listed}
    kinds = device_kinds(kit)

    # units of every device: one finger each where the generator would alternate its gate contacts
    rows, specs = {}, []
    for role, part in PARTS.items():
        rows[role] = []
        for group in part["rows"]:
            device = devices_by_name[group]
            width = device.w / device.nf
            unit_fingers = fingers_per_unit(kit, device.kind, device.nf, l)
            spec = devices.DeviceSpec(device.kind, round(width, 4), l, unit_fingers)
            source, drain = device.source, device.drain
            units = [Unit(group, unit_terminals(unit_fingers, source, drain), device.gate)
                     for _ in range(device.nf // unit_fingers)]
            dummy = Unit(DUMMY, [part["body"]] * (unit_fingers + 1), part["body"])
            units = [dummy] * dummies + units + [dummy] * dummies
            rows[role].append(Row(spec, units, WIDTHS[role]))
            specs.append(spec)
    devices.generate(kit, sorted(set(specs), key=lambda spec: spec.key(kit)))

    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(name)
    closed = guard == "ring"

    # NMOS part at the origin, the PMOS part drawn apart and moved up until its well lies one
    # clearance above the NMOS ring
    parts = {}
    parts["nmos"] = _part(kit, layout, cell, "nmos", rows["nmos"], closed, 0.0)
    clearance = kit.rule("clearance")
    lift = parts["nmos"].ring[3] + clearance + kit.rule("enclosure", "nwell_tap") + clearance + RING_WIDTH
    parts["pmos"] = _part(kit, layout, cell, "pmos", rows["pmos"], closed, _grid(kit, lift))

    for role in PARTS:
        check_finger_metal(kit, rows[role], parts[role])
        check_latchup(kit, rows[role], parts[role].reach)

    columns = _columns(kit, layout, cell, parts)

    # port labels: a, b and on on their NMOS tracks, each rail on its ring or strips
    pen = Drawing(kit, layout, cell)
    nmos, pmos = parts["nmos"], parts["pmos"]
    for port in ("a", "b", "on"):
        pen.label("m2", port, 0.3, min(nmos.tracks[port]))
    for port, drawn in (("vss", nmos), ("vdd", pmos)):
        pen.label("m1", port, drawn.ring[0] + RING_WIDTH / 2, drawn.ring[1] + RING_WIDTH / 2)

    # schematic devices, the dummies of each part tied to its rail
    dummy_devices, units, counted = [], [], {}
    for role in PARTS:
        body = PARTS[role]["body"]
        for placed in parts[role].units:
            spec = rows[role][placed.row].spec
            if placed.group == DUMMY:
                dummy = schematic.Device(f"MD{len(dummy_devices)}", kinds[role], body, body, body, body,
                                         round(spec.w * spec.nf, 4), spec.l, spec.nf)
                dummy_devices.append(dummy)
                continue
            unit = rows[role][placed.row].units[placed.slot]
            index = counted.get(placed.group, 0)
            counted[placed.group] = index + 1
            units.append((placed.group, schematic.Device(f"{placed.group}_{index}", kinds[role], unit.terminals[1],
                                                         unit.gate, unit.terminals[0], body,
                                                         round(spec.w * spec.nf, 4), spec.l, spec.nf)))
    units += [(DUMMY, dummy) for dummy in dummy_devices]

    # intent record, each part's groups inside their own ring
    groups, dummy_records, rings, strips = {}, [], [], []
    for role in PARTS:
        drawn = parts[role]
        for placed in drawn.units:
            if placed.group == DUMMY:
                dummy_records.append(dict(placement(placed), side=placed.side))
                continue
            spec = rows[role][placed.row].spec
            group = groups.setdefault(placed.group, {"device": kinds[role], "w": spec.w, "l": spec.l,
                                                     "fingers_per_unit": spec.nf, "common_centroid": False,
                                                     "units": []})
            group["units"].append(placement(placed))
        taps = {"kind": kit.device(kinds[role])["tap"], "outer": [round(value, 4) for value in drawn.ring],
                "width": RING_WIDTH, "groups": list(PARTS[role]["rows"])}
        if closed:
            rings.append(taps)
        else:
            strips.append(dict(taps, sides=["bottom", "top", "left"]))
    parameters = dict(kit=kit.name, wn=wn, wp=wp, l=l, fingers=fingers, dummies=dummies, guard=guard)
    intent = {"primitive": "switch", "cell": name, "kit": kit.name, "parameters": parameters,
              "groups": groups, "matched": [], "dummies": dummy_records, "ring": None, "rings": rings,
              "strips": strips or None, "split": None, "ports": list(PORTS)}

    # onb is no port, so its column is left out
    pins = {port: nmos.pins[port] + pmos.pins[port] + columns[port] for port in ("a", "b", "on")}
    pins["vss"] = nmos.pins["vss"]
    pins["vdd"] = pmos.pins["vdd"]
    return Primitive(kit, "switch", name, parameters, layout, cell, listed + dummy_devices, list(PORTS), intent,
                     "vss", units, pins, [("vdd", pmos.well)])


# --------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------

def _part(kit, layout, cell, role, rows, closed, lift):
    """One part drawn by the array code in a scratch cell, then moved up by lift um into cell."""
    part = PARTS[role]
    model = kit.device(device_kinds(kit)[role])
    scratch = layout.create_cell(f"{cell.name}_{role}")
    drawn = array.draw(kit, layout, scratch, rows, part["tracks"], part["body"], model["tap"], well=model["well"],
                       closed=closed, ring_width=RING_WIDTH)
    scratch.transform(db.Trans(0, kit.um(lift)))
    cell.copy_shapes(scratch)
    cell.copy_instances(scratch)
    layout.delete_cell(scratch.cell_index())

    def up(box):
        return (box[0], box[1] + lift, box[2], box[3] + lift)

    for placed in drawn.units:
        placed.y += lift
        placed.box = up(placed.box)
    drawn.tracks = {net: [level + lift for level in levels] for net, levels in drawn.tracks.items()}
    drawn.pins = {net: [(layer, up(box)) for layer, box in found] for net, found in drawn.pins.items()}
    drawn.ring = up(drawn.ring)
    drawn.bbox = up(drawn.bbox)
    if drawn.well:
        drawn.well = up(drawn.well)
    return drawn


def _columns(kit, layout, cell, parts):
    """Metal 1 columns right of both parts, one for each net that runs in both.

    Each part's first track of the net is led out on metal 2 over the ring's right side to the
    column. Returns the columns as pins.
    """
    pen = Drawing(kit, layout, cell)
    track_width = kit.rule("track_width")
    right = max(drawn.ring[2] for drawn in parts.values())
    pins = {}
    for index, net in enumerate(CROSSED):
        x = _grid(kit, right + kit.rule("clearance") + track_width / 2 + index * kit.rule("track_pitch"))
        levels = [min(drawn.tracks[net]) for drawn in parts.values()]
        for level in levels:
            pen.box("m2", 0.0, level - track_width / 2, x + track_width / 2, level + track_width / 2)
            pen.via1(x, level)
        column = (x - track_width / 2, min(levels) - track_width / 2, x + track_width / 2,
                  max(levels) + track_width / 2)
        pen.box("m1", *column)
        pins[net] = [("m1", column)]
    return pins


def _grid(kit, value):
    step = kit.rule("grid")
    return round(round(value / step) * step, 6)
