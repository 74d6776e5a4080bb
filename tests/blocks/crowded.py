# ----------------------------------------------------------------------
# crowded.py    block case: primitives at their least gaps
# ----------------------------------------------------------------------

import sys

import zamtile

kit = zamtile.kit(sys.argv[1])
block = zamtile.Block(kit, "crowded", ports=["vss", "vdd", "tail", "bias", "in", "out", "da", "db", "inp", "inn"])
grid = kit.rule("grid")

# NMOS sink and PMOS load as close as the p-tap ring may come to the well
sink = block.add(zamtile.device(kit, w=1, l=0.5, fingers=2, units=2, name="crowded_sink"), 0, 0,
                 nets={"d": "out", "g": "bias", "s": "vss", "b": "vss"})
gap = kit.rule("well_active", "ptap") - kit.rule("enclosure", "implant_tap")
load = block.add(zamtile.mirror(kit, w=1, l=1, device="pmos", name="crowded_load"), sink.bbox[2] + gap, 0,
                 nets={"in": "in", "out": "out", "s": "vdd", "b": "vdd"})

# a PMOS pair with its well on its source, at the space of wells on two nets
pair = block.add(zamtile.pair(kit, w=1, l=0.5, fingers=8, pattern="two-row", device="pmos", name="crowded_pair"),
                 load.bbox[2] + kit.rule("well_space"), 0,
                 nets={"da": "da", "db": "db", "ga": "inp", "gb": "inn", "s": "tail", "b": "tail"})

# four MIM units over the sink; on SG13G2 their tracks and spines lie on the block metals
top = max(sink.bbox[3], load.bbox[3], pair.bbox[3])
cc = block.add(zamtile.caparray(kit, units=[4], w=3, l=3, dummies=0, name="crowded_cc"), 0, top + 3,
               nets={"top1": "out", "bot1": "vss"})

# --------------------------------------------------------------------
# Routes
# --------------------------------------------------------------------

# out from the sink, the load and the array's track to one trunk under the row, clear of the
# array's stubs at the left of each unit
below = -2.0
block.connect("out", [sink.pin("d"), load.pin("out"), cc.pin("top1", 0)],
              x=[sink.bbox[0] + 3, load.bbox[0] + 3, cc.pin("top1", 0).box[2] - 0.75], trunk=below)

# vss from the sink's source and ring and the array's spine, on a second trunk
block.connect("vss", [sink.pin("s"), sink.pin("b"), cc.pin("bot1", -1)],
              x=[sink.bbox[0] + 5, sink.bbox[0] + 5, cc.pin("bot1", -1).centre[1]], trunk=below - 2)

# two risers of vdd one cut space apart, the least that their vias allow
step = kit.rule("contact", "via3") + kit.rule("space", "via3")
block.connect("vdd", [load.pin("s"), load.pin("b", 1)], x=[load.bbox[0] + 6, load.bbox[0] + 6 + step],
              trunk=load.bbox[3] + 1)

# the pair's source spine, reached where no track crosses it, and its well
spine = pair.pin("s", -1)
levels = sorted([spine.box[1], spine.box[3]] + [pin.centre[1] for port in pair.primitive.ports
                                                 for pin in pair.pins(port) if pin.layer == "m2"
                                                 and spine.box[1] < pin.centre[1] < spine.box[3]])
low, high = max(zip(levels, levels[1:]), key=lambda pair: pair[1] - pair[0])
block.connect("tail", [spine, pair.pin("b", 1)], x=[(low + high) / 2, spine.centre[0]])

# one riser for each remaining port
for net, pin, x in (("bias", sink.pin("g"), sink.bbox[0] + 7), ("in", load.pin("in"), load.bbox[0] + 4),
                    ("da", pair.pin("da"), pair.bbox[0] + 3), ("db", pair.pin("db"), pair.bbox[0] + 5),
                    ("inp", pair.pin("ga"), pair.bbox[0] + 3), ("inn", pair.pin("gb"), pair.bbox[0] + 5)):
    block.connect(net, [pin], x=x)

for net in block.ports:
    block.label(net, "m3", *block.point(net, "m3"))
block.write(sys.argv[2])
