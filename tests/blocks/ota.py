# ----------------------------------------------------------------------
# ota.py    block example: NMOS pair with a PMOS mirror load
# ----------------------------------------------------------------------

import sys

import zamtile


def draw(kit):
    block = zamtile.Block(kit, "ota", ports=["vdd", "vss", "inp", "inn", "out", "tail"])

    # the pair at the origin, its load 3 um above it
    pair = block.add(zamtile.pair(kit, w=2, l=0.5, fingers=4, name="ota_pair"), 0, 0,
                     nets={"da": "x", "db": "out", "ga": "inp", "gb": "inn", "s": "tail", "b": "vss"})
    load = block.add(zamtile.mirror(kit, w=2, l=1, device="pmos", name="ota_load"), 0, pair.bbox[3] + 3,
                     nets={"in": "x", "out": "out", "s": "vdd", "b": "vdd"})

    # metal 3 risers from each pin, at 2 um steps along the tracks
    block.connect("x", [pair.pin("da"), load.pin("in")], x=3)
    block.connect("out", [pair.pin("db"), load.pin("out")], x=5)
    block.connect("vdd", [load.pin("s"), load.pin("b", 1)], x=7)
    for net, pin, x in (("inp", pair.pin("ga"), 3), ("inn", pair.pin("gb"), 5), ("tail", pair.pin("s"), 9),
                        ("vss", pair.pin("b"), 9)):
        block.connect(net, [pin], x=x)

    # every port labelled on its metal 3
    for net in block.ports:
        block.label(net, "m3", *block.point(net, "m3"))
    return block


if __name__ == "__main__":
    draw(zamtile.kit(sys.argv[1])).write(sys.argv[2])
