# ----------------------------------------------------------------------
# array.py    rows of unit devices, routed on two metals
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as db

from zamtile import devices
from zamtile.drawing import SIDES, Drawing

DUMMY = "dummy"


@dataclass
class Unit:
    group: str           # device name (A, B, ...) or DUMMY
    terminals: list      # net of each source or drain stripe, left to right
    gate: str


@dataclass
class Row:
    spec: devices.DeviceSpec
    units: list
    width_parameter: str = "w"      # the call's parameter that sets this row's finger width


@dataclass
class Placed:
    group: str
    row: int
    slot: int
    x: float
    y: float
    side: str = ""
    box: tuple = ()


@dataclass
class ArrayResult:
    units: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)     # net -> heights of its metal 2 tracks
    ring: tuple = None                              # outer edge of the tap ring or strips
    closed: bool = True                             # a closed ring, or strips open on the right
    reach: list = field(default_factory=list)       # farthest diffusion from a tap, each row
    devices: dict = field(default_factory=dict)     # device cell of each row, by cache key
    bbox: tuple = None
    pins: dict = field(default_factory=dict)        # net -> [(layer, box)] that a block can reach
    well: tuple = None                              # the well around the rows, if the device has one


def unit_terminals(nf, source, drain):
    """Stripe nets of one unit: sources on the outer stripes when nf is even."""
    return [source if index % 2 == 0 else drain for index in range(nf + 1)]


def draw(kit, layout, cell, rows, nets, body, tap, well=None, closed=True, ring_width=0.5):
    """Places and routes the rows bottom to top; nets orders the tracks of every channel.

    The body is tapped by a closed ring, or with closed unset by strips below, above and
    left of the rows, and by a tap bar between rows.
    """
    pen = Drawing(kit, layout, cell)
    track_width = kit.rule("track_width")
    track_pitch = kit.rule("track_pitch")
    stripe_width = kit.rule("stripe_width")
    clearance = kit.rule("clearance")
    grid = kit.rule("grid")
    pad = kit.rule("contact", "via1") + 2 * kit.rule("enclosure", "m1_via1")

    cells = {}
    for row in rows:
        key = row.spec.key(kit)
        if key not in cells:
            cells[key] = devices.load(kit, row.spec)
    device_cells = {}
    for key, device in cells.items():
        target = layout.cell(device.cell.name)
        if target is None:
            target = layout.create_cell(device.cell.name)
            target.copy_shapes(device.cell)
        device_cells[key] = (device, target)

    # rows bottom to top
    result = ArrayResult(devices=cells)
    tracks = result.tracks
    bars = []
    diffs = []
    y = 0.0
    widths = [_pitch(kit, device_cells[row.spec.key(kit)][0]) * len(row.units) for row in rows]
    array_width = max(widths)
    for row_index, row in enumerate(rows):
        device, target = device_cells[row.spec.key(kit)]
        pitch = _pitch(kit, device)
        gate_nets = [net for net in nets if any(unit.gate == net for unit in row.units)]
        drain_nets = [net for net in nets if any(net in unit.terminals for unit in row.units
                                                 if unit.group != DUMMY)]

        low = min(box.bottom for box in device.extents.values())
        first_gate = y + track_width / 2
        gate_y = {net: first_gate + index * track_pitch for index, net in enumerate(reversed(gate_nets))}
        top_gate = first_gate + (len(gate_nets) - 1) * track_pitch
        centre_y = _grid(top_gate + track_width / 2 + clearance - low, grid)

        diff_top = centre_y + device.diff.top
        high = centre_y + max(box.top for box in device.extents.values())
        first_drain = _grid(max(high, diff_top) + clearance + track_width / 2, grid)
        drain_y = {net: first_drain + index * track_pitch for index, net in enumerate(drain_nets)}

        row_left = _grid((array_width - pitch * len(row.units)) / 2, grid)

        # one implant and one threshold shape over the whole row, so no narrow gap is left between units
        model = kit.device(row.spec.kind)
        for layer in (model["implant"], model["threshold"]):
            if layer and layer in device.extents:
                extent = device.extents[layer]
                pen.box(layer, row_left + pitch / 2 + extent.left, centre_y + extent.bottom,
                        row_left + pitch * (len(row.units) - 0.5) + extent.right, centre_y + extent.top)
        for slot, unit in enumerate(row.units):
            x = _grid(row_left + pitch * (slot + 0.5), grid)
            cell.insert(db.CellInstArray(target.cell_index(), db.Trans(kit.um(x), kit.um(centre_y))))
            side = ""
            if unit.group == DUMMY:
                side = "left" if slot < len(row.units) / 2 else "right"
            diff = device.diff.moved(x, centre_y)
            result.units.append(Placed(unit.group, row_index, slot, x, centre_y, side,
                                       (diff.left, diff.bottom, diff.right, diff.top)))

            stripes = [box.moved(x, centre_y) for box in device.stripes]
            gate_pads = [box.moved(x, centre_y) for box in device.gate_pads]
            gate_x = _grid((gate_pads[0].left + gate_pads[-1].right) / 2, grid)
            pad_low = min(box.bottom for box in gate_pads)
            pad_high = max(box.top for box in gate_pads)
            if len(gate_pads) > 1:
                # a narrow device's source and drain pads come close above the gate pads, so
                # the bar joining the gate pads drops below them to keep the metal 1 space
                bar_top = min(pad_high, min(box.bottom for box in stripes) - kit.rule("space", "m1"))
                pad_low = min(pad_low, bar_top - (pad_high - pad_low))
                pen.box("m1", gate_pads[0].left, pad_low, gate_pads[-1].right, bar_top)

            if unit.group == DUMMY:
                # gate, source and drain of a dummy in one metal 1 plate
                pen.box("m1", stripes[0].left, pad_low, stripes[-1].right, stripes[0].bottom + 0.1)
            else:
                for stripe, net in zip(stripes, unit.terminals):
                    track = drain_y[net]
                    pen.box("m1", stripe.left, stripe.top - 0.1, stripe.right, track)
                    pen.via1(stripe.center().x, track)

            track = gate_y[unit.gate]
            pen.box("m1", gate_x - stripe_width / 2, track, gate_x + stripe_width / 2, pad_low + 0.1)
            pen.via1(gate_x, track)

        for net, track in list(gate_y.items()) + list(drain_y.items()):
            tracks.setdefault(net, []).append(track)
        diffs.append((centre_y + device.diff.bottom, centre_y + device.diff.top))
        y = first_drain + (len(drain_nets) - 1) * track_pitch + track_width / 2 + clearance

        # a tap bar between rows keeps every diffusion within the latch-up distance of a tap
        if row_index < len(rows) - 1:
            bars.append(y)
            y += ring_width + clearance

    # tracks, and spines on the right joining each net's tracks
    array_right = array_width + clearance
    array_left = 0.0
    ring_nets = {body}
    spine_x = {}
    column = array_right
    for net in nets:
        if net in tracks and len(tracks[net]) > 1 and net not in ring_nets:
            spine_x[net] = _grid(column + track_width / 2, grid)
            column += track_pitch
    content_right = column

    ring_left = array_left - clearance - ring_width
    ring_bottom = -clearance - ring_width
    ring_right = content_right + clearance + ring_width
    ring_top = y + ring_width
    result.ring = (ring_left, ring_bottom, ring_right, ring_top)
    result.closed = closed

    # the middle of each row's diffusion, or the point of it nearest the middle between its taps
    lines = [ring_bottom + ring_width / 2] + [bar + ring_width / 2 for bar in bars] + [ring_top - ring_width / 2]
    for (low, high), below, above in zip(diffs, lines, lines[1:]):
        worst = min(max((below + above) / 2, low), high)
        result.reach.append(min(worst - below, above - worst))

    for net, levels in tracks.items():
        right = spine_x.get(net, array_width) + track_width / 2
        left = array_left
        if net in ring_nets:
            left = result.ring[0] + ring_width / 2 - pad / 2
        for level in levels:
            pen.box("m2", left, level - track_width / 2, right, level + track_width / 2)
            if net not in ring_nets:
                result.pins.setdefault(net, []).append(("m2", (left, level - track_width / 2,
                                                               right, level + track_width / 2)))
            if net in ring_nets:
                pen.via1(result.ring[0] + ring_width / 2, level)
        if net in spine_x:
            spine = (spine_x[net] - track_width / 2, min(levels) - track_width / 2,
                     spine_x[net] + track_width / 2, max(levels) + track_width / 2)
            pen.box("m1", *spine)
            result.pins[net].append(("m1", spine))
            for level in levels:
                pen.via1(spine_x[net], level)

    sides = SIDES if closed else ("bottom", "top", "left")
    pen.ring(tap, *result.ring, ring_width, sides)
    # the body is reached on the metal 1 of the ring's or strips' bottom and top sides
    result.pins[body] = [("m1", (ring_left, ring_bottom, ring_right, ring_bottom + ring_width)),
                         ("m1", (ring_left, ring_top - ring_width, ring_right, ring_top))]
    # bars stop short of the spines, where a metal 1 bar would cross them
    for bar in bars:
        pen.bar(tap, ring_left + ring_width, bar, array_width + clearance / 2, bar + ring_width)
    content = result.ring
    if well:
        grow = kit.rule("enclosure", "nwell_tap")
        result.well = (content[0] - grow, content[1] - grow, content[2] + grow, content[3] + grow)
        pen.box(well, *result.well)
    result.bbox = content
    return result


def _pitch(kit, device):
    """Unit pitch: each layer's extent plus its own spacing, on a 10 nm step."""
    pitch = 0.0
    for name, space in kit.rule("space").items():
        if name in device.extents:
            pitch = max(pitch, device.extents[name].width() + space)
    return math.ceil(pitch / 0.01 - 1e-9) * 0.01


def _grid(value, grid):
    return round(value / grid) * grid
