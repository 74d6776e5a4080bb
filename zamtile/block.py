# ----------------------------------------------------------------------
# block.py    placed primitives routed on the block metals
# ----------------------------------------------------------------------

import math
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from zamtile import schematic
from zamtile.array import DUMMY
from zamtile.drawing import Drawing
from zamtile.errors import ParameterError
from zamtile.primitive import Primitive, write_views

# cut between each metal and the one above
CUTS = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}
ORDER = ("m1", "m2", "m3", "m4")
BLOCK = "block"         # kind of a placed block's stand-in primitive


@dataclass(frozen=True)
class Pin:
    """A shape of a placed primitive's port that a route can land on, in block um."""
    instance: str
    port: str
    net: str
    layer: str
    box: tuple

    @property
    def centre(self):
        return ((self.box[0] + self.box[2]) / 2, (self.box[1] + self.box[3]) / 2)

    def at(self, x=None, y=None):
        """A point of the pin, its centre where a coordinate is not given; refused off the pin."""
        centre = self.centre
        point = (centre[0] if x is None else x, centre[1] if y is None else y)
        left, bottom, right, top = self.box
        if not (left - 1e-9 <= point[0] <= right + 1e-9 and bottom - 1e-9 <= point[1] <= top + 1e-9):
            raise ParameterError("at", point, f"a point on {self.instance}.{self.port} "
                                              f"({left:g}, {bottom:g}) to ({right:g}, {top:g})")
        return point


@dataclass
class Instance:
    name: str
    primitive: object
    origin: tuple                   # um, where the primitive's own origin sits
    nets: dict                      # port -> block net
    names: dict                     # group -> device name in the block netlist

    def net(self, inner):
        """The block net of a primitive net; nets that are no port get the instance's prefix."""
        return self.nets.get(inner, f"{self.name}_{inner}")

    def pins(self, port):
        if port not in self.primitive.ports:
            raise ParameterError("port", port, ", ".join(self.primitive.ports))
        found = self.primitive.pins.get(port, [])
        if not found:
            raise ParameterError("port", port, f"a port of {self.name} that has a pin")
        dx, dy = self.origin
        return [Pin(self.name, port, self.nets[port], layer, (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy))
                for layer, box in found]

    def pin(self, port, index=0):
        found = self.pins(port)
        if not -len(found) <= index < len(found):
            raise ParameterError("index", index, f"0 to {len(found) - 1} for {self.name}.{port}")
        return found[index]

    @property
    def bbox(self):
        box = self.primitive.cell.dbbox()
        return (box.left + self.origin[0], box.bottom + self.origin[1],
                box.right + self.origin[0], box.top + self.origin[1])


@dataclass
class Block:
    """Primitives placed in one cell and joined on the two metals above their own."""
    kit: object
    name: str
    ports: list
    metals: tuple = ("m3", "m4")
    instances: list = field(default_factory=list)

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ParameterError("name", self.name, "a cell name of letters, digits and underscores")
        self.layout = db.Layout()
        self.layout.dbu = self.kit.dbu
        self.cell = self.layout.create_cell(self.name)
        self.pen = Drawing(self.kit, self.layout, self.cell)
        self.drawn = {}             # layer -> net -> Region of the block's own shapes
        self.cuts = {}              # cut layer -> Region of the block's own cuts
        self.labels = {}            # net -> (layer, x, y)
        self.blocked = {}           # layer, or (layer, net) -> Region of the primitives' own shapes
        self.boxes = {}             # layer -> net -> boxes in the order drawn
        self._pending = None        # shapes of the route being drawn, (layer, box)

    # ----------------------------------------------------------------
    # Placement
    # ----------------------------------------------------------------

    def add(self, primitive, x, y, nets, name=None, devices=None):
        """Places primitive with the lower left corner of its bounding box at (x, y) um.

        primitive may also be a block that the library has built, placed whole with its ports,
        its pins on the labelled port shapes and its intent record. nets maps every port to a
        block net, and may name inner nets too; devices maps a group of a primitive (A, B, AC,
        C1, ...) to the device name that the block's netlist gives its units.
        """
        if isinstance(primitive, Block):
            if devices:
                raise ParameterError("devices", sorted(devices)[0], "no device names for a placed block, "
                                                                    "whose devices keep their own")
            primitive = primitive.placeable()
        name = name or primitive.name
        if any(instance.name == name for instance in self.instances):
            raise ParameterError("name", name, "a name not yet placed in this block")
        if primitive.kit.name != self.kit.name:
            raise ParameterError("primitive", primitive.name, f"a primitive on kit {self.kit.name}")
        # inner nets (a cascode's middle node) may be named too, or keep the instance's prefix
        inner = {net for _, unit in primitive.units for net in _terminals(unit)}
        missing = [port for port in primitive.ports if port not in nets]
        unknown = sorted(set(nets) - set(primitive.ports) - inner)
        if missing or unknown:
            raise ParameterError("nets", f"missing {missing}, unknown {unknown}",
                                 "a block net for every port of " + primitive.name + ": " + ", ".join(primitive.ports))
        groups = {group for group, _ in primitive.units if group != DUMMY}
        names = dict(devices or {})
        if set(names) - groups:
            raise ParameterError("devices", sorted(set(names) - groups)[0], ", ".join(sorted(groups)))

        grid = self.kit.rule("grid")
        box = primitive.cell.dbbox()
        origin = (_snap(x - box.left, grid), _snap(y - box.bottom, grid))
        self._check_substrate(primitive, nets)
        self._check_place(primitive, origin, nets, name, (x, y))
        placed = primitive.place(self.cell, *origin)
        # the block labels its own nets, so the primitive's port labels would only rename them
        for layer in (layer for layer in self.kit.layers if layer.endswith("_label")):
            index = self.layout.find_layer(*self.kit.layer(layer))
            if index is not None:
                placed.shapes(index).clear()
        instance = Instance(name, primitive, origin, dict(nets), names)
        self.instances.append(instance)
        self.blocked = {}
        return instance

    def _check_substrate(self, primitive, nets):
        """Refuses a second substrate net, because every body in the substrate is one net in silicon."""
        if not primitive.substrate:
            return
        net = nets[primitive.substrate]
        for other in self.instances:
            if other.primitive.substrate and other.nets[other.primitive.substrate] != net:
                shared = other.nets[other.primitive.substrate]
                raise ParameterError("nets", f"{primitive.substrate}: {net}",
                                     f"{primitive.substrate}: {shared}, the substrate net of {other.name}, "
                                     f"which every body in the substrate shares")

    def _check_place(self, primitive, origin, nets, name, corner):
        """Refuses a place where the primitive would break a spacing rule with one already placed.

        Each primitive is clean on its own, so only the layers near the other's outline are compared.
        """
        kit = self.kit
        shift = db.Trans(kit.um(origin[0]), kit.um(origin[1]))
        outline = primitive.cell.bbox().transformed(shift)
        halo = kit.um(max(kit.rule("well_space"), kit.rule("well_notch"), *kit.rule("space").values(),
                          kit.capacitor["mim_space"], kit.capacitor["keepout"], kit.capacitor["top_keepout"]))

        def refuse(reason):
            raise ParameterError("x, y", corner, f"a place where {reason}")

        for other in self.instances:
            other_shift = db.Trans(kit.um(other.origin[0]), kit.um(other.origin[1]))
            other_outline = other.primitive.cell.bbox().transformed(other_shift)
            if outline.overlaps(other_outline):
                refuse(f"{name} does not overlap {other.name}")
            window = outline.enlarged(halo, halo) & other_outline.enlarged(halo, halo)
            if window.empty():
                continue
            mine = _Shapes(kit, primitive, shift, window)
            theirs = _Shapes(kit, other.primitive, other_shift, window)

            # one layer against itself, and the capacitor layers against each other
            for first, second, space in _placement_rules(kit):
                for a, b in ((mine, theirs), (theirs, mine)):
                    if _too_close(a.layer(first), b.layer(second), space, kit):
                        refuse(f"{first} of {name} keeps {space:g} um from {second} of {other.name}")
                    if first == second:
                        break

            # wells: the notch rule on one net, the wider space between nets
            for port, box in primitive.wells:
                for other_port, other_box in other.primitive.wells:
                    same = nets.get(port, f"{name}_{port}") == other.net(other_port)
                    space = kit.rule("well_notch" if same else "well_space")
                    gap = _distance(_moved(box, origin), _moved(other_box, other.origin))
                    if gap < space - 1e-9:
                        refuse(f"the well of {name} keeps {space:g} um from the well of {other.name} "
                               f"({'one net' if same else 'two nets'}, {gap:.3g} um here)")

            # active outside a well keeps the kit's distance from it
            for a, b, named in ((mine, theirs, other.name), (theirs, mine, name)):
                for kind, space in kit.rule("well_active").items():
                    if _too_close(a.wells(), b.active(kind), space, kit):
                        refuse(f"{kind} of {named} keeps {space:g} um from the wells around it")

    # ----------------------------------------------------------------
    # Routing
    # ----------------------------------------------------------------

    @contextmanager
    def _route(self):
        """Draws a route whole or not at all: a refused route leaves no shape behind."""
        if self._pending is not None:
            yield
            return
        saved = ({layer: dict(nets) for layer, nets in self.drawn.items()},
                 {layer: {net: list(boxes) for net, boxes in nets.items()} for layer, nets in self.boxes.items()},
                 dict(self.cuts))
        self._pending = []
        try:
            yield
        except BaseException:
            self.drawn, self.boxes, self.cuts = saved
            self._pending = None
            raise
        pending, self._pending = self._pending, None
        for layer, box in pending:
            self.pen.box(layer, *box)

    def connect(self, net, pins, x=None, trunk=None):
        """Joins pins of one net: a metal 3 riser from each pin, and a metal 4 trunk between risers.

        x gives each pin's riser position along the pin (one number for all, or one a pin; default
        the pin's centre), x on a horizontal pin and y on a vertical one. Where every riser has the
        same position one metal 3 line joins them; otherwise trunk is the height of the metal 4 line.
        """
        with self._route():
            self._connect(net, pins, x, trunk)

    def _connect(self, net, pins, x, trunk):
        pins = list(pins)
        if not pins:
            raise ParameterError("pins", pins, "at least one pin")
        for pin in pins:
            if pin.net != net:
                raise ParameterError("pins", f"{pin.instance}.{pin.port}", f"a pin of net {net}")
        if x is None or isinstance(x, (int, float)):
            places = [x] * len(pins)
        else:
            places = list(x)
            if len(places) != len(pins):
                raise ParameterError("x", x, f"one position or {len(pins)} of them")
        # a place runs along the pin: x on a track, y on a spine
        points = [pin.at(place, None) if pin.box[2] - pin.box[0] >= pin.box[3] - pin.box[1]
                  else pin.at(None, place) for pin, place in zip(pins, places)]
        # on the grid, so that every via stays square; the pins' edges are on it too
        grid = self.kit.rule("grid")
        points = [(_snap(point[0], grid), _snap(point[1], grid)) for point in points]
        riser, lines = self.metals
        for pin, point in zip(pins, points):
            self.stack(net, pin.layer, riser, *point)
        columns = {round(point[0], 6) for point in points}
        if len(columns) == 1:
            column = points[0][0]
            low, high = min(point[1] for point in points), max(point[1] for point in points)
            if high > low:
                self.wire(net, riser, column, low, column, high)
            return
        if trunk is None:
            raise ParameterError("trunk", trunk, "the height of the metal 4 line joining risers at "
                                                 "different positions")
        for point in points:
            if abs(point[1] - trunk) > 1e-9:
                self.wire(net, riser, point[0], point[1], point[0], trunk)
            self.stack(net, riser, lines, point[0], trunk)
        left, right = min(point[0] for point in points), max(point[0] for point in points)
        self.wire(net, lines, left, trunk, right, trunk)

    def wire(self, net, layer, x0, y0, x1, y1):
        """A straight wire of the layer's route width between two points, ends included."""
        if x0 != x1 and y0 != y1:
            raise ParameterError("wire", (x0, y0, x1, y1), "a horizontal or vertical wire")
        half = self.kit.rule("route_width", layer) / 2
        grid = self.kit.rule("grid")
        x0, y0, x1, y1 = (_snap(value, grid) for value in (x0, y0, x1, y1))
        with self._route():
            self._draw(net, layer, (min(x0, x1) - half, min(y0, y1) - half,
                                    max(x0, x1) + half, max(y0, y1) + half))

    def stack(self, net, lower, upper, x, y):
        """Vias between metals lower and upper at (x, y), either way up, with a pad on every metal.

        With lower and upper alike it draws one pad, so a route can start on a pin of a block metal.
        """
        low, high = sorted((ORDER.index(lower), ORDER.index(upper)))
        x, y = _snap(x, self.kit.rule("grid")), _snap(y, self.kit.rule("grid"))
        with self._route():
            if low == high:
                self._draw(net, ORDER[low], self._pad(ORDER[low], None, x, y))
            for below, above in zip(ORDER[low:high], ORDER[low + 1:high + 1]):
                cut = CUTS[(below, above)]
                self._cut(cut, x, y)
                for metal in (below, above):
                    self._draw(net, metal, self._pad(metal, cut, x, y))

    def _pad(self, metal, cut, x, y):
        """A square pad that encloses the cut, holds the metal's least area and, on a block metal, its width."""
        pad = 0.0 if cut is None else self.kit.rule("contact", cut) + 2 * self.kit.rule("enclosure", f"{metal}_{cut}")
        pad = max(pad, math.ceil(math.sqrt(self.kit.rule("min_area", metal)) / 0.01) * 0.01)
        if metal in self.metals:
            pad = max(pad, self.kit.rule("route_width", metal))
        return (x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def _cut(self, cut, x, y):
        """One via, refused closer than the cut spacing to another via that it does not coincide with."""
        size = self.kit.rule("contact", cut)
        box = db.Box(*(self.kit.um(_snap(value, self.kit.rule("grid")))
                       for value in (x - size / 2, y - size / 2, x + size / 2, y + size / 2)))
        space = self.kit.um(self.kit.rule("space", cut))
        others = self.cuts.get(cut, db.Region()) + self._obstacles(cut)
        near = others.interacting(db.Region(box.enlarged(space - 1, space - 1)))
        if any(polygon.bbox() != box for polygon in near.each()):
            raise ParameterError("route", cut, f"{cut} {self.kit.rule('space', cut):g} um clear of every other "
                                               f"{cut} at ({x:g}, {y:g})")
        if not near.is_empty():
            return
        self.cuts[cut] = (self.cuts.get(cut, db.Region()) + db.Region(box)).merged()
        self._pending.append((cut, tuple(value * self.kit.dbu for value in (box.left, box.bottom, box.right,
                                                                              box.top))))

    def point(self, net, layer):
        """The centre of the first box that the block drew for a net on a layer."""
        found = self.boxes.get(layer, {}).get(net)
        if not found:
            raise ParameterError("net", net, f"a net that the block drew on {layer}")
        left, bottom, right, top = found[0]
        return (left + right) / 2, (bottom + top) / 2

    def label(self, net, layer, x, y):
        """The net's one label, on a metal that the block drew there."""
        if net in self.labels:
            raise ParameterError("label", net, "a net not yet labelled")
        shapes = self.drawn.get(layer, {}).get(net)
        spot = db.Box(self.kit.um(x), self.kit.um(y), self.kit.um(x), self.kit.um(y))
        if shapes is None or shapes.interacting(db.Region(spot.enlarged(1, 1))).is_empty():
            raise ParameterError("label", (layer, x, y), f"a point on {layer} of net {net} drawn by the block")
        self.pen.label(layer, net, x, y)
        self.labels[net] = (layer, x, y)

    def _draw(self, net, layer, box):
        """Adds a box of a net to the route, refused where it comes too close to another net's shapes.

        The primitives' own shapes that touch a pin of the net are the net's, and every other one
        of theirs is another net's. Within one net a box must touch or keep the full space, so that
        no notch is left.
        """
        kit = self.kit
        grid = kit.rule("grid")
        box = tuple(_snap(value, grid) for value in box)
        region = db.Region(db.Box(*(kit.um(value) for value in box)))
        space = kit.um(kit.rule("space", layer))
        reach = region.sized(space - 1)
        for other, shapes in self.drawn.get(layer, {}).items():
            if other != net and not shapes.interacting(reach).is_empty():
                raise ParameterError("route", net, f"{layer} clear of net {other} by "
                                                   f"{kit.rule('space', layer):g} um at {box}")
        own = self._own(layer, net)
        if not self._obstacles(layer).not_interacting(own).interacting(reach).is_empty():
            raise ParameterError("route", net, f"{layer} clear of the primitives' own {layer} of other nets "
                                               f"at {box}")
        capacitor = kit.capacitor
        for plate, keepout in ((capacitor["bottom"], capacitor["keepout"]), (capacitor["top"], capacitor["top_keepout"])):
            if layer == plate and keepout > 0:
                if not self._obstacles("mim").interacting(region.sized(kit.um(keepout) - 1)).is_empty():
                    raise ParameterError("route", net, f"{layer} {keepout:g} um clear of every capacitor at {box}")
        nets = self.drawn.setdefault(layer, {})
        joined = (nets.get(net, db.Region()) + region).merged()
        whole = (joined + own.interacting(reach)).merged().interacting(reach)
        if not whole.space_check(space).polygons().interacting(region.sized(space)).is_empty():
            raise ParameterError("route", net, f"{layer} of one net touching or {kit.rule('space', layer):g} um "
                                               f"apart at {box}")
        nets[net] = joined
        self.boxes.setdefault(layer, {}).setdefault(net, []).append(box)
        self._pending.append((layer, box))

    def _obstacles(self, layer):
        """The primitives' own shapes on a layer, merged."""
        if layer not in self.blocked:
            index = self.layout.find_layer(*self.kit.layer(layer))
            found = db.Region()
            if index is not None:
                for instance in self.cell.each_inst():
                    found += db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.cplx_trans)
            self.blocked[layer] = found.merged()
        return self.blocked[layer]

    def _own(self, layer, net):
        """The primitives' own shapes on a layer that touch a pin of the net."""
        key = (layer, net)
        if key not in self.blocked:
            pins = db.Region()
            for instance in self.instances:
                for port, found in instance.primitive.pins.items():
                    if instance.nets.get(port) != net:
                        continue
                    for pin_layer, box in found:
                        if pin_layer == layer:
                            moved = _moved(box, instance.origin)
                            pins.insert(db.Box(*(self.kit.um(value) for value in moved)))
            self.blocked[key] = self._obstacles(layer).interacting(pins) if not pins.is_empty() else db.Region()
        return self.blocked[key]

    # ----------------------------------------------------------------
    # Views
    # ----------------------------------------------------------------

    def devices(self):
        """Every drawn unit as a block instance, dummies included, nets in block names."""
        found = []
        for instance in self.instances:
            if instance.primitive.kind == BLOCK:
                found += [_renamed(unit, f"{instance.name}_{unit.name}", instance.net)
                          for _, unit in instance.primitive.units]
                continue
            counts = {}
            for group, _ in instance.primitive.units:
                counts[group] = counts.get(group, 0) + 1
            seen = {}
            for group, unit in instance.primitive.units:
                index = seen.get(group, 0)
                seen[group] = index + 1
                if group == DUMMY:
                    label = f"{instance.name}_D{index}"
                else:
                    base = instance.names.get(group, f"{instance.name}_{group}")
                    label = base if counts[group] == 1 else f"{base}_{index}"
                if isinstance(unit, schematic.Capacitor):
                    found.append(schematic.Capacitor(label, instance.net(unit.top), instance.net(unit.bottom),
                                                     unit.w, unit.l))
                else:
                    found.append(schematic.Device(label, unit.kind, instance.net(unit.drain), instance.net(unit.gate),
                                                  instance.net(unit.source), instance.net(unit.body),
                                                  unit.w, unit.l, unit.nf))
        return found

    def intent(self):
        return {"block": self.name, "cell": self.name, "kit": self.kit.name, "ports": list(self.ports),
                "groups": {}, "matched": [], "dummies": [], "ring": None,
                "instances": [{"name": instance.name, "offset": [round(value, 4) for value in instance.origin],
                               "nets": instance.nets, "intent": instance.primitive.intent}
                              for instance in self.instances]}

    # ----------------------------------------------------------------
    # Placement in another block
    # ----------------------------------------------------------------

    def placeable(self):
        """The block as a primitive of kind block, for placing whole in another block.

        Its pins are the shapes under its port labels, and every port must have one.
        """
        unlabelled = [port for port in self.ports if port not in self.labels]
        if unlabelled:
            raise ParameterError("ports", unlabelled, f"every port of {self.name} labelled before it is placed")
        # the largest shape under the label first, then every other shape of the port's net
        pins = {}
        for port in self.ports:
            layer, x, y = self.labels[port]
            under = [box for box in self.boxes.get(layer, {}).get(port, [])
                     if box[0] - 1e-9 <= x <= box[2] + 1e-9 and box[1] - 1e-9 <= y <= box[3] + 1e-9]
            first = (layer, max(under, key=lambda box: (box[2] - box[0]) * (box[3] - box[1])))
            rest = [(metal, box) for metal in self.metals for box in self.boxes.get(metal, {}).get(port, [])]
            pins[port] = [first] + [pin for index, pin in enumerate(rest) if pin != first and pin not in rest[:index]]
        wells = [(instance.net(port), _moved(box, instance.origin))
                 for instance in self.instances for port, box in instance.primitive.wells]
        devices = self.devices()
        # what the parent compares before it takes a cell of this name as already placed
        intent = self.intent()
        box = self.cell.dbbox()
        intent["parameters"] = {"block": self.name, "box": [box.left, box.bottom, box.right, box.top],
                                "devices": [repr(device) for device in devices]}
        return Primitive(self.kit, BLOCK, self.name, intent["parameters"], self.layout, self.cell, devices,
                         list(self.ports), intent, self.substrate(), [(BLOCK, unit) for unit in devices], pins, wells)

    def substrate(self):
        """The port that every body in the substrate shares, or None where no body lies in it.

        A substrate net that is no port is refused, because the parent could not join it to its own.
        """
        nets = {instance.nets[instance.primitive.substrate] for instance in self.instances
                if instance.primitive.substrate}
        if not nets:
            return None
        if len(nets) > 1 or not nets <= set(self.ports):
            raise ParameterError("ports", sorted(nets), f"the substrate net of {self.name} among its ports")
        return next(iter(nets))

    def write(self, path):
        """Writes FILE.gds, FILE.sch, FILE.spice and FILE.json for path FILE.gds."""
        unlabelled = [port for port in self.ports if port not in self.labels]
        if unlabelled:
            raise ParameterError("ports", unlabelled, "every port labelled on the block's metal")
        if Path(path).name != f"{self.name}.gds":
            raise ParameterError("output", str(path), f"a file named {self.name}.gds")
        return write_views(self.kit, path, self.layout, self.devices(), self.ports, self.intent())


def _renamed(unit, label, net):
    """A unit of a placed block under its name in the parent, its nets in the parent's names."""
    if isinstance(unit, schematic.Capacitor):
        return schematic.Capacitor(label, net(unit.top), net(unit.bottom), unit.w, unit.l)
    return schematic.Device(label, unit.kind, net(unit.drain), net(unit.gate), net(unit.source), net(unit.body),
                            unit.w, unit.l, unit.nf)


def _terminals(unit):
    if isinstance(unit, schematic.Capacitor):
        return (unit.top, unit.bottom)
    return (unit.drain, unit.gate, unit.source, unit.body)


def _snap(value, grid):
    return round(round(value / grid) * grid, 6)


def _moved(box, origin):
    return (box[0] + origin[0], box[1] + origin[1], box[2] + origin[0], box[3] + origin[1])


def _distance(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0.0)
    dy = max(second[1] - first[3], first[1] - second[3], 0.0)
    return math.hypot(dx, dy)


def _too_close(first, second, space, kit):
    """True where shapes of two primitives touch or come closer than space."""
    if first.is_empty() or second.is_empty():
        return False
    if not first.interacting(second).is_empty():
        return True
    return not first.separation_check(second, kit.um(space)).is_empty()


def _placement_rules(kit):
    """(layer, layer, space) that two neighbouring primitives keep."""
    rules = [(layer, layer, space) for layer, space in kit.rule("space").items()]
    implants = {model["implant"] for model in kit.devices.values()} | {tap["implant"] for tap in kit.taps.values()}
    rules += [(implant, implant, kit.rule("implant_space")) for implant in sorted(implants - {None})]
    capacitor = kit.capacitor
    rules.append(("mim", "mim", capacitor["mim_space"]))
    for plate, keepout in ((capacitor["bottom"], capacitor["keepout"]), (capacitor["top"], capacitor["top_keepout"])):
        if keepout > 0:
            rules.append(("mim", plate, keepout))
    return rules


class _Shapes:
    """A placed primitive's shapes near a window, moved into the block, by layer name."""

    def __init__(self, kit, primitive, shift, window):
        self.kit = kit
        self.primitive = primitive
        self.shift = shift
        self.window = window
        self.found = {}

    def layer(self, name):
        if name not in self.found:
            region = db.Region()
            if name in self.kit.layers:
                index = self.primitive.layout.find_layer(*self.kit.layer(name))
                if index is not None:
                    local = self.window.transformed(self.shift.inverted())
                    region = db.Region(self.primitive.cell.begin_shapes_rec_touching(index, local))
                    region = region.transformed(self.shift).merged()
            self.found[name] = region
        return self.found[name]

    def wells(self):
        found = db.Region()
        for tap in self.kit.taps.values():
            if tap["well"]:
                found += self.layer(tap["well"])
        return found.merged()

    def active(self, kind):
        """n+ diffusion (ndiff) or p+ tap (ptap) outside the wells."""
        outside = (self.layer("diff") + self.layer("tap")).merged() - self.wells()
        implant = self.kit.taps["ptap"]["implant"]
        ptap = outside & self.layer(implant)
        return ptap if kind == "ptap" else outside - ptap
