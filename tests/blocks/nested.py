# ----------------------------------------------------------------------
# nested.py    block case: the ota placed whole beside a switch
# ----------------------------------------------------------------------

import sys

import zamtile
from ota import draw
from zamtile.prims.switch import least_length


def nested(kit):
    block = zamtile.Block(kit, "nested", ports=["vdd", "vss", "inp", "inn", "tail", "out", "hold", "on"])

    # the ota at the origin, the switch 3 um to its right
    amp = block.add(draw(kit), 0, 0, name="amp",
                    nets={"vdd": "vdd", "vss": "vss", "inp": "inp", "inn": "inn", "out": "out", "tail": "tail"})
    switch = block.add(zamtile.switch(kit, wn=1, wp=1, l=least_length(kit), fingers=1, name="nested_switch"),
                       amp.bbox[2] + 3, 0, nets={"a": "out", "b": "hold", "on": "on", "vdd": "vdd", "vss": "vss"})

    # out from the ota's riser to the spine of a, on a metal 4 line level with both ends
    out = amp.pin("out")
    spine = switch.pin("a", -1)
    level = out.box[1] + 3
    block.connect("out", [out, spine], x=[level, level], trunk=level)

    # the supplies from the ota's own pins to the switch's rings
    supply = amp.pin("vdd")
    ring = switch.pin("vdd", 0)
    block.connect("vdd", [supply, ring], x=[supply.box[3] - 0.5, ring.box[0] + 2], trunk=supply.box[3] - 0.5)
    ground = amp.pin("vss")
    ring = switch.pin("vss", 0)
    block.connect("vss", [ground, ring], x=[ground.centre[0], ring.box[0] + 2], trunk=ground.centre[1])

    # the ota's inputs and tail on pads over its own pins, the switch's b and on on risers
    for net in ("inp", "inn", "tail"):
        block.connect(net, [amp.pin(net)])
    block.connect("hold", [switch.pin("b", 0)], x=switch.pin("b", 0).box[0] + 1)
    block.connect("on", [switch.pin("on", 0)], x=switch.pin("on", 0).box[0] + 3)

    # every port labelled on its metal 3
    for net in block.ports:
        block.label(net, "m3", *block.point(net, "m3"))
    return block


if __name__ == "__main__":
    nested(zamtile.kit(sys.argv[1])).write(sys.argv[2])
