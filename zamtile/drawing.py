# ----------------------------------------------------------------------
# drawing.py    boxes, vias, tap rings and labels in um
# ----------------------------------------------------------------------

import math

import klayout.db as db

SIDES = ("bottom", "top", "left", "right")


class Drawing:
    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self._indexes = {}

    def index(self, name):
        if name not in self._indexes:
            layer, datatype = self.kit.layer(name)
            self._indexes[name] = self.layout.layer(layer, datatype)
        return self._indexes[name]

    def box(self, name, left, bottom, right, top):
        um = self.kit.um
        shape = db.Box(um(min(left, right)), um(min(bottom, top)), um(max(left, right)), um(max(bottom, top)))
        self.cell.shapes(self.index(name)).insert(shape)

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, metal, text, x, y):
        um = self.kit.um
        self.cell.shapes(self.index(f"{metal}_label")).insert(db.Text(text, db.Trans(um(x), um(y))))

    def via1(self, x, y):
        """One via between metal 1 and metal 2, with a pad on each."""
        size = self.kit.rule("contact", "via1")
        pad = size + 2 * max(self.kit.rule("enclosure", "m1_via1"), self.kit.rule("enclosure", "m2_via1"))
        self.square("via1", x, y, size)
        self.square("m1", x, y, pad)
        self.square("m2", x, y, pad)

    def via(self, cut, below, above, x, y):
        """One cut between two metals, with a square pad on each."""
        size = self.kit.rule("contact", cut)
        self.square(cut, x, y, size)
        for metal in (below, above):
            self.square(metal, x, y, size + 2 * self.kit.rule("enclosure", f"{metal}_{cut}"))

    def implant(self, name, left, bottom, right, top):
        """An implant box, where the kit draws one for this device or tap."""
        if name:
            self.box(name, left, bottom, right, top)

    def ring(self, tap, left, bottom, right, top, width, sides=SIDES):
        """A tap ring, outer edge on the given box, contacted up to metal 1.

        With fewer sides the ring is open: bottom, top and left alone make the strips of a
        primitive drawn without a guard ring.
        """
        kit = self.kit
        stack = kit.rule("tap_stack")
        inner = (left + width, bottom + width, right - width, top - width)
        for layer in ["tap"] + [metal for _, metal in stack]:
            self._annulus(layer, (left, bottom, right, top), inner, sides)

        grow = kit.rule("enclosure", "implant_tap")
        implant = kit.taps[tap]["implant"]
        if implant:
            self._annulus(implant, (left - grow, bottom - grow, right + grow, top + grow),
                          (inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow), sides)

        # contact centres on the grid, so that every contact edge is on it too
        grid = kit.rule("grid")
        middle = width / 2
        line = [_grid(value, grid) for value in (left + middle, bottom + middle, right - middle, top - middle)]
        for cut, _ in stack:
            self._contacts(cut, *line, width, sides)

    def bar(self, tap, left, bottom, right, top):
        """A tap bar joined to the left side of a ring, contacted up to metal 1."""
        kit = self.kit
        grow = kit.rule("enclosure", "implant_tap")
        self.box("tap", left, bottom, right, top)
        self.implant(kit.taps[tap]["implant"], left - grow, bottom - grow, right + grow, top + grow)
        pitch = kit.rule("ring_contact_pitch")
        middle = _grid((bottom + top) / 2, kit.rule("grid"))
        for cut, metal in kit.rule("tap_stack"):
            self.box(metal, left, bottom, right, top)
            size = kit.rule("contact", cut)
            count = int(math.floor((right - left - 2 * size) / pitch)) + 1
            first = left + ((right - left) - (count - 1) * pitch) / 2
            for step in range(count):
                self.square(cut, _grid(first + step * pitch, kit.rule("grid")), middle, size)

    def _annulus(self, name, outer, inner, sides=SIDES):
        left, bottom, right, top = outer
        in_left, in_bottom, in_right, in_top = inner
        boxes = {
            "bottom": (left, bottom, right, in_bottom),
            "top":    (left, in_top, right, top),
            "left":   (left, in_bottom, in_left, in_top),
            "right":  (in_right, in_bottom, right, in_top),
        }
        for side in sides:
            self.box(name, *boxes[side])

    def _contacts(self, name, left, bottom, right, top, width, sides=SIDES):
        """Contacts along the centre line of a ring, none within a ring width of a corner."""
        size = self.kit.rule("contact", name)
        pitch = self.kit.rule("ring_contact_pitch")
        lines = {
            "bottom": (left, right, bottom, True),
            "top":    (left, right, top, True),
            "left":   (bottom + width, top - width, left, False),
            "right":  (bottom + width, top - width, right, False),
        }
        for side in sides:
            start, end, fixed, horizontal = lines[side]
            count = int(math.floor((end - start - size) / pitch)) + 1
            if count <= 0:
                continue
            first = start + ((end - start) - (count - 1) * pitch) / 2
            for step in range(count):
                along = _grid(first + step * pitch, self.kit.rule("grid"))
                x, y = (along, fixed) if horizontal else (fixed, along)
                self.square(name, x, y, size)


def _grid(value, grid):
    return round(value / grid) * grid
