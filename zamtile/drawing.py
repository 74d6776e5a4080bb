# ----------------------------------------------------------------------
# drawing.py    boxes, vias, tap rings and labels in um
# ----------------------------------------------------------------------

import math

import klayout.db as db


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

    def ring(self, tap, left, bottom, right, top, width):
        """A closed tap ring, outer edge on the given box, contacted up to metal 1."""
        kit = self.kit
        inner = (left + width, bottom + width, right - width, top - width)
        for layer in ("tap", "li", "m1"):
            self._annulus(layer, (left, bottom, right, top), inner)

        implant = kit.taps[tap]["implant"]
        grow = kit.rule("enclosure", "implant_tap")
        self._annulus(implant, (left - grow, bottom - grow, right + grow, top + grow),
                      (inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow))

        middle = width / 2
        self._contacts("licon", left + middle, bottom + middle, right - middle, top - middle, width)
        self._contacts("mcon", left + middle, bottom + middle, right - middle, top - middle, width)

    def bar(self, tap, left, bottom, right, top):
        """A tap bar joined to a ring at both ends, contacted up to local interconnect only."""
        grow = self.kit.rule("enclosure", "implant_tap")
        for layer in ("tap", "li"):
            self.box(layer, left, bottom, right, top)
        self.box(self.kit.taps[tap]["implant"], left - grow, bottom - grow, right + grow, top + grow)
        size = self.kit.rule("contact", "licon")
        pitch = self.kit.rule("ring_contact_pitch")
        middle = (bottom + top) / 2
        count = int(math.floor((right - left - 2 * size) / pitch)) + 1
        first = left + ((right - left) - (count - 1) * pitch) / 2
        for step in range(count):
            self.square("licon", _grid(first + step * pitch, self.kit.rule("grid")), middle, size)

    def _annulus(self, name, outer, inner):
        left, bottom, right, top = outer
        in_left, in_bottom, in_right, in_top = inner
        self.box(name, left, bottom, right, in_bottom)
        self.box(name, left, in_top, right, top)
        self.box(name, left, in_bottom, in_left, in_top)
        self.box(name, in_right, in_bottom, right, in_top)

    def _contacts(self, name, left, bottom, right, top, width):
        """Contacts along the centre line of a ring, none within a ring width of a corner."""
        size = self.kit.rule("contact", name)
        pitch = self.kit.rule("ring_contact_pitch")
        for start, end, fixed, horizontal in (
            (left, right, bottom, True), (left, right, top, True),
            (bottom + width, top - width, left, False), (bottom + width, top - width, right, False),
        ):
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
