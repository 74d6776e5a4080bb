# ----------------------------------------------------------------------
# guard.py    closed tap ring, empty or around a primitive
# ----------------------------------------------------------------------

import math

import klayout.db as db

from zamtile.drawing import Drawing
from zamtile.errors import ParameterError
from zamtile.primitive import Primitive, check_choice, on_step

KINDS = ("ptap", "ntap")


def guard(kit, kind="ptap", width=0.5, box=(10.0, 10.0), around=None, net="b", name="guard"):
    """A closed tap ring around an empty box of box[0] by box[1] um, or around a primitive."""
    kind = check_choice("kind", kind, KINDS)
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
    if not (math.isfinite(width) and width >= least - 1e-9 and on_step(width, grid)):
        raise ParameterError("width", width, allowed)
    if not isinstance(net, str) or not net.isidentifier():
        raise ParameterError("net", net, "a net name of letters, digits and underscores")

    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(name)
    pen = Drawing(kit, layout, cell)
    inner_devices, ports, groups, dummies, inner_intent = [], [net], {}, [], None
    units, pins, wells = [], {}, []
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
        units = around.units
        pins = {port: [(layer, _moved(box, origin)) for layer, box in found] for port, found in around.pins.items()}
        ports = around.ports + ([] if shared else [net])
        wells = [(port, _moved(box, origin)) for port, box in around.wells]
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
    if len(inside) != 2 or not all(math.isfinite(value) and value >= smallest - 1e-9 and on_step(value, grid)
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
        wells.append((net, (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)))
    pen.label("m1", net, outer[0] + width / 2, outer[1] + width / 2)
    pins.setdefault(net, [])
    pins[net] += [("m1", (outer[0], outer[1], outer[2], outer[1] + width)),
                  ("m1", (outer[0], outer[3] - width, outer[2], outer[3]))]

    parameters = dict(kit=kit.name, kind=kind, width=width, box=[round(value, 4) for value in inside], net=net,
                      around=around.name if around is not None else None)
    intent = {"primitive": "guard", "cell": name, "kit": kit.name, "parameters": parameters,
              "groups": groups, "matched": [], "dummies": dummies, "ports": ports, "inner": inner_intent,
              "ring": {"kind": kind, "outer": [round(value, 4) for value in outer], "width": width}}
    substrate = net if kind == "ptap" else (around.substrate if around is not None else None)
    return Primitive(kit, "guard", name, parameters, layout, cell, inner_devices, ports, intent, substrate,
                     units, pins, wells)


def _moved(box, origin):
    return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])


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

