# zamtile

zamtile is a Python library of matched analog layout primitives (pairs, mirrors, single devices, capacitor arrays, switches and guard rings) for the open SKY130 and SG13G2 kits, and a low-noise switched-capacitor charge amplifier for capacitive MEMS accelerometers built only from those primitives. This release holds the pair (plain or with a cascode row), mirror, single device, MIM capacitor array, transmission-gate switch and guard ring on both kits, blocks that place and route primitives, a layout check that finds a missing guard ring or dummy, which extraction cannot see, and the amplifier fcota, sized from ngspice device tables of each kit. On SKY130 fcota is drawn from the primitives and held to its rows after extraction at four corners. On SG13G2 its cascodes are gain-boosted, and signoff holds its schematic to every amplifier row at four corners (doc/fcota.rst, Section 9). The SKY130 front end csa, sixteen switches of the primitive around fcota with CF, CHa and CHs of MIM units, is drawn with fcota placed whole as one block in another, and signoff judges it in DRC, LVS and extraction at four corners. Its schematic meets the charge_gain row and the project's rows force_pct, charge_gain_cp (2 pF on the mass node) and charge_gain_alt (the step alternating every cycle). After extraction force_pct is met and the three charge-gain rows are missed, about 5 % to 6 % low, most of it from capacitance that the extraction counts between CF's plates (doc/csa.rst, Section 8). Those rows, the SG13G2 layout of fcota and the SG13G2 front end are open items in `signoff/pending`.

## 1 Commands

Two commands do the whole set-up on a fresh machine, the Python environment in `.venv` included.

| Command        | Does                                                                         |
|----------------|------------------------------------------------------------------------------|
| `make signoff` | builds every case and runs `signoff run signoff/$(BLOCK)_$(KIT).toml` (KIT=sky130 BLOCK=csa by default) |
| `make build`   | draws every primitive case, the block examples, fcota and csa into build/KIT, and netlists every schematic |
| `make check-layout` | builds every case and block and runs `zamtile check` on each (Section 8) |
| `make netlists` | netlists fcota.sch, csa.sch and their testbenches of each kit, xschem/sky130 and xschem/sg13g2, into build/xschem/sky130 and build/xschem/sg13g2 |
| `make sizing`  | sizes fcota of KIT from its device tables and writes every device size into xschem/KIT/fcota.sch (doc/fcota.rst, Sections 2 and 9.2); on SKY130 it writes the pair_fingers fault again |
| `make study`   | prints every device's operating point of KIT's fcota at tt and ss_hot, the output range against the sense step's band at every corner, and the fit of vcm, into build/study/KIT.txt; on SG13G2 also the headroom of the boost devices, the range for 60 dB and 70 dB, the closed-loop step at beta 0.125 and the boost gains against a hand calculation |
| `make csa`    | writes the front end's schematic xschem/KIT/csa.sch from zamtile/blocks/csa.py, and on SKY130 the planted fault cf_large from it |
| `make switches` | runs each front-end switch role of KIT at its drawn size over the levels that it passes at every corner, and checks the settling and loop-pole rules at ss_cold, into build/switches/KIT.txt (doc/csa.rst, Section 3) |
| `make tables`  | sweeps the low-voltage nfet and pfet of KIT (nfet_01v8 and pfet_01v8 on SKY130, sg13_lv_nmos and sg13_lv_pmos on SG13G2) at tt and ss_hot in ngspice once, into build/tables/KIT (44 runs each, 296 s for SKY130 and 7.0 s for SG13G2 on two cores, doc/ci.rst Table 6); `make test` sweeps both kits |
| `make overlap` | prints the charge-gain rows of the last SKY130 signoff run with CF's plate overlap, which the extraction counts twice, counted once (doc/csa.rst, Section 8) |
| `make check`   | builds every case and netlist, runs the layout check, the tables and pytest, runs `signoff run` on every configuration, `make overlap` and prints `signoff/pending` |

`make check` is the test command, and `.ci/run` calls it. `make bench` prints the time to build the input pair from a cold and from a warm device cache.

## 2 Tools

The project needs these tools on the machine: Magic, xschem, netgen, ngspice, KLayout with its Python module, and `signoff`, the sign-off command of this machine. The kits are read from `$PDK_ROOT` as installed.

`signoff` judges DRC, LVS, extraction and the specification rows. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and is not a sign-off.

The LVS of every cell on both kits is signoff's own, in which Magic extracts the layout and netgen compares it with the xschem netlist. The kit's KLayout LVS deck for SG13G2 is not run, because signoff's LVS already judges every SG13G2 cell.

## 3 Python interface

A call checks its parameters, draws the device cells with Magic, places them with klayout.db and returns a primitive, which draws itself into a layout and can be placed in another cell.

```python
import zamtile

kit = zamtile.kit("sky130")
pair = zamtile.pair(kit, w=15, l=0.5, fingers=32, device="pmos", pattern="ABBA", guard="ring")
pair.write("build/pair.gds")        # pair.gds, pair.sch, pair.spice, pair.json
pair.place(top, 0, 0)               # top is a klayout.db.Cell

k = zamtile.kit("sg13g2")
p = zamtile.pair(k, w=4, l=0.5, fingers=8, pattern="ABBA", guard="ring")
p.write("build/sg13g2/pair.gds")

c = zamtile.caparray(kit, units=(1, 1, 4), w=5, l=5, centroid=True, dummies=1)
c.write("build/caparray.gds")
```

In the primitive interface `w` is the width of one finger, as Magic's generators take it. In the schematics and netlists the width is the total width, as the kit's symbols define it (`W` with `nf` fingers on SKY130, `w` with `ng` fingers on SG13G2). A parameter outside its allowed values raises `zamtile.ParameterError`, whose one-line message names the parameter and the allowed values. An unknown kit name raises it with the list of known kits. Placing one primitive twice, or two primitives that share a device cell, writes each cell once. A different primitive under a cell name already placed in that layout is refused, so every primitive of a block must have its own name.

## 4 Command line

The command line takes the same parameters as the Python calls. `zamtile prim KIND --help` lists every flag with its default.

```
zamtile prim mirror --kit sky130 --ratio 1:4 --w 2 --l 1 --dummies 1 -o build/mirror.gds
zamtile prim pair   --kit sky130 --device pmos --w 15 --l 0.5 --fingers 32 --pattern ABBA
zamtile prim pair   --kit sky130 --w 15.01 --l 8 --fingers 4 --cascode-w 9 --cascode-l 1
zamtile prim guard  --kit sky130 --kind ntap --width 0.5 --box 20,12
zamtile prim pair   --kit sg13g2 --w 4 --l 0.5 --fingers 8 --pattern ABBA --guard ring
zamtile prim caparray --kit sky130 --units 1,1,4 --centroid
zamtile prim device --kit sky130 --device pmos --w 13.5 --l 1 --fingers 4 --units 8
zamtile prim switch --kit sky130 --wn 4 --wp 4 --l 0.35 --fingers 1
zamtile case tests/cases/sg13g2/pair_input.toml
zamtile check build/sky130/pair_input.gds build/sky130/caparray_request.gds
```

A command writes FILE.gds (one top cell), FILE.sch (xschem), FILE.spice (netlisted by xschem from FILE.sch) and FILE.json (the intent record), and prints the four paths as `-o` gave them. Without `-o` the files go to `build/KIT/PRIMITIVE.*`. Bad input stops with one line on stderr, exit status 2 and no file written.

## 5 Primitives

Table 1 lists the primitives of this release.

Table 1. Primitives.

| Primitive | Parameters                                                       | Ports                  |
|-----------|------------------------------------------------------------------|------------------------|
| pair      | device, w, l, fingers (per device), pattern (ABAB, ABBA, two-row), dummies, guard, cascode_w, cascode_l | da, db, ga, gb, s, b (and vc, xa, xb with a cascode) |
| mirror    | device, w, l, ratio m:n, fingers (per unit), pattern (ABBA, ABAB), dummies, guard, cascode_w, cascode_l | in, out, s, b (and vc with a cascode) |
| device    | device, w, l, fingers (per unit), units, dummies, guard         | d, g, s, b             |
| caparray  | units (count of each capacitor, as 1,1,4), w, l (of one unit), centroid, dummies (rings) | top1, bot1, top2, bot2, ..., gnd |
| switch    | wn, wp (of one finger), l, fingers (of MN and of MP), dummies, guard | a, b, on, vdd, vss     |
| guard     | kind (ptap, ntap), width, box or around, net                     | net, and the enclosed primitive's ports |

A pair's finger count is a multiple of 2 for ABAB, 4 for ABBA and 8 for two-row. A mirror places diode A and output B in units of equal size, in a row that is mirror-symmetric about its centre for ABBA. Where both counts are odd, every unit is split into two half units, and the intent record holds the split. With cascode sizes, the mirror becomes a wide-swing cascode mirror: the cascode row sits above the mirror row, A's and B's gates are tied to `in` at the cascode's drain, and the cascodes take their gate from `vc`.

With cascode sizes, a pair gains a row of cascodes AC and BC above A and B, which makes the sinks and cascodes of a folded cascode one primitive. Each cascode unit sits above the pair unit at the same place of the pattern and has the same number of fingers, with its own finger width `cascode_w` and length `cascode_l`. The drains of A and B are the folding nodes `xa` and `xb`. These are the cascodes' sources and ports of their own, so that a block can join the input pair's drains there. The cascodes take their gate from `vc` and bring the drains out at `da` and `db`. As in the mirror, the fingers of a unit follow the shorter of `l` and `cascode_l`, and only both cascode sizes or neither are accepted. The cascode row is drawn for ABAB and ABBA, and a two-row pair with cascode sizes is refused. The latch-up limit below holds for each row, and a cascode finger beyond it is refused under the name `cascode_w`.

A device is one transistor for a bias network, such as a diode that sets a cascode gate or a tail source. It is drawn as `units` units of `fingers` fingers each in one row, with `dummies` dummy units at each end, and its schematic holds one device of total width w times fingers times units. Its one group A promises no common centroid, so the layout check reports its dummies and ring but judges no offset. At the short lengths where units are drawn one finger each, given below for SKY130, the intent record holds the split, as a mirror's does. Case device_tail draws the tail source M0 of fcota on SKY130 (pmos, w = 13.5 um, l = 1 um, 4 fingers, 8 units), and cases device_vcn and device_vcp its bias diodes MB3 and MB5.

A switch is a transmission gate for the front end, with its own inverter, so that one active-high control line `on` drives it. MN (NMOS, body `vss`) and MP (PMOS, body `vdd`) join `a` and `b`. The inverter MIN and MIP drives MP's gate from `on` on the inner net `onb`, and takes the switch's length and finger widths with ceil(fingers / 4) fingers, at least one. The NMOS devices sit in a lower part in their own p-tap ring, and the PMOS devices in an upper part in an n-tap ring inside their well. Each part is drawn as the rows of a primitive, one row a device with its dummies at both ends tied to the part's rail. The nets `a`, `b`, `on` and `onb` leave each part on their metal 2 tracks over the ring's right side and are joined by metal 1 columns to the right of both parts. With `guard="none"` each part has open tap strips in place of its ring. On SKY130 the switch is drawn with the low-threshold devices (nfet_01v8_lvt and pfet_01v8_lvt), because a gate of the standard devices leaves a dead band near mid-supply at ss_cold, and its least l is 0.35 um, the shortest that the pfet_01v8_lvt is modelled at. Their lvtn layer is drawn as one shape over each row, as the implants are. The pair, mirror and device offer the standard devices alone. The four schematic devices, with total widths, come from `zamtile.prims.switch.switch_devices(kit, wn, wp, l, fingers)`, which draws nothing, so that a schematic writer can list a switch's devices. The latch-up limit below refuses a finger beyond it under `wn` or `wp`. On SKY130 the cases switch_loop (4 um by one finger), switch_electrode (8 um by one finger), switch_reset (8 um by two fingers) and switch_hold (0.5 um by one finger), all at l = 0.35 um, carry the sizes of the front end, and switch_widest takes the widest fingers accepted (21.86 um for MN and 21.68 um for MP, 10 fingers). On SG13G2 case switch_loop is 4.5 um by 4 fingers, and switch_widest a switch of 40 um a device.

Dummies are whole devices at each row end with gate, source and drain tied to the body `b`, so LVS drops them as shorted dummies. A ring is the body contact of the primitive and carries `b`. A pair, mirror or device drawn with `guard="none"` has no closed ring, but its body is still tapped: tap strips below, above and to the left of the rows, and a tap bar between rows, carry `b` and its label, so the cell is DRC and LVS clean on its own and can be enclosed by a guard ring of the cell that places it. An n-tap guard ring sits in an n-well of its own width, so it can enclose NMOS as well as PMOS. Around a primitive that has a well of its own, the n-tap ring keeps the spacing of wells on different nets (1.27 um on SKY130, 1.8 um on SG13G2). A p-tap ring shares the substrate with any NMOS body inside it, so around such a primitive its net must be that body's port `b`, and elsewhere a ring's net must differ from every port of the primitive that it encloses. A ring around an empty box holds no device, so signoff's LVS cannot judge it (a `tool:` row of `signoff/pending`), and a test shows instead that each layer of the ring is one closed piece under its label.

Table 2 gives the sizes that each kit accepts. A finger so wide that the middle of its diffusion would lie beyond the kit's latch-up distance from the taps above and below its row is refused, and the message gives the widest finger that the primitive can take. With one gate track and the source and drain tracks of a pair this is about 20 um on SKY130 and 30 um on SG13G2, and about 22 um and 32 um for a device or a switch.

Table 2. Sizes accepted on each kit.

| Item                          | SKY130                          | SG13G2                            |
|-------------------------------|---------------------------------|-----------------------------------|
| Devices                       | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 | sg13_lv_nmos, sg13_lv_pmos |
| Devices of the switch         | sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8_lvt | sg13_lv_nmos, sg13_lv_pmos |
| Least finger width w          | 0.42 um                         | 0.15 um                           |
| Least gate length l           | 0.15 um (0.35 um for the switch) | 0.13 um                          |
| Step of w and l               | 10 nm                           | 10 nm                             |
| Latch-up distance to a tap    | 15 um (LU.2, LU.3)              | 20 um (LU.a, LU.b)                |
| Least p-tap ring width        | 0.41 um                         | 0.30 um                           |
| Least n-tap ring width        | 0.48 um (nwell.1)               | 0.30 um                           |
| Step of ring width and box    | 5 nm                            | 5 nm                              |

Magic's generators draw w and l on a 10 nm grid and round a finer size, which would leave layout and schematic apart, so both kits take sizes in 10 nm steps. On SG13G2 this also keeps every finger narrower than 0.3 um clear of the kit's trap of devices without contacts (`signoff help drawn`). A device whose own metal 1 breaks the kit's spacing as Magic draws it is refused too; on SG13G2 this is a finger of 0.16 um at a length of 0.3 um or more. On SKY130, below a gate length of 0.26 um Magic's generator alternates the gate contacts above and below a multi-finger device, so units are then drawn one finger each.

A capacitor array draws capacitors C1, C2, ... of `units` unit cells each in one grid of rows and columns, as near square as the total count allows. Each capacitor has its own two plate ports, top plate `topK` and bottom plate `botK`. With `centroid` set (the default), every capacitor's units are point-symmetric about the array centre, so all the capacitors share one centroid. At most one count can then be odd, and that capacitor takes the centre unit. Where two or more counts are odd, every unit is drawn as two half units of half the area (1,1,4 is drawn as 2,2,8), the longer side of the unit halved and rounded down to the 10 nm step where it falls between two steps. The intent record holds the split and the schematic repeats the half-unit instance, never with `m=`. The ratios of the capacitors are exact in either case. With `dummies` set to 1 or 2, one or two rings of dummy units enclose the grid on all four sides, with both plates on `gnd`, so LVS drops them as shorted dummies. The intent record gives each capacitor's nominal capacitance from the kit symbol's area and edge terms. The case caparray_cc is the amplifier's compensation capacitor CC, ten units with a dummy ring. On SKY130 it is fcota's own CC, 7.250 pF nominal in 18.85 um units, and a test holds it to the sizing's. On SG13G2 it is the SG13G2 fcota's CC, ten 22.6 um units, and the same test holds it to that sizing. An ngspice ac run of the netlist with the kits' typical models agrees with the nominal capacitance within 1 % on both kits (tests/test_caparray.py::test_capacitance_against_ngspice).

Table 3 gives the unit sizes that each kit accepts.

Table 3. MIM capacitor units on each kit.

| Item                          | SKY130                          | SG13G2                            |
|-------------------------------|---------------------------------|-----------------------------------|
| Device                        | sky130_fd_pr__cap_mim_m3_1      | cap_cmim                          |
| Plates (bottom, top)          | metal 3, metal 4                | Metal5, TopMetal1                 |
| Unit side w, l                | 2 um to 30 um, 10 nm step       | 2 um to 30 um, 10 nm step         |
| Capacitance, area and edge    | 2.0 fF/um2, 0.19 fF/um          | 1.5 fF/um2, 0.04 fF/um            |
| Drawn units in one array      | 128 at most, dummies not counted | 128 at most, dummies not counted |
| Capacitors in one array       | 8 at most                       | 8 at most                         |

## 6 Blocks

A block places primitives in one cell and joins them on the two metals above those that the primitives use inside, metal 3 and metal 4 on both kits. `zamtile.Block(kit, name, ports)` makes the cell. `add(primitive, x, y, nets, name, devices)` places a primitive with the lower left corner of its bounding box at (x, y) um and gives every port, and any inner net that the block wants to name, a block net. `devices` names the units of each group in the block's netlist (A of the input pair as M1, so its units are M1_0, M1_1, ...).

Each primitive is clean on its own, and `add` keeps it clean beside the others. A place where the primitive would overlap one already placed, or break a spacing rule with it, is refused with `ParameterError` under `x, y`. The rules are the spacing of each layer to itself, the implant spacing, the spacing of wells (the notch rule where both carry one block net, the wider rule where they differ) and the distance of n+ diffusion and p+ taps outside a well from that well. Table 4 gives the values that involve a well. Every body in the substrate is one net in silicon, so a substrate port (`b` of an NMOS primitive, the net of a p-tap ring) on another net than the block's substrate net so far is refused under `nets`.

Table 4. Spacing at wells between the primitives of a block.

| Item                                  | SKY130               | SG13G2            |
|---------------------------------------|----------------------|-------------------|
| Wells on one net                      | 1.27 um (nwell.2a)   | 0.62 um (NW.b)    |
| Wells on two nets                     | 1.27 um (nwell.2a)   | 1.8 um (NW.b1)    |
| n+ diffusion outside a well           | 0.34 um (difftap.9)  | 0.31 um (NW.d)    |
| p+ tap outside a well                 | 0.13 um (difftap.11) | 0.24 um (NW.f)    |

A placed primitive's `pin(port, index)` is one shape of that port on which a route can land: a metal 2 track, a metal 1 spine, or the metal 1 of the ring for the body. `connect(net, pins, x, trunk)` draws a via stack and a metal 3 riser from each pin at position `x` along it, and a metal 4 trunk at height `trunk` where the risers do not line up. `wire` and `stack` draw one wire or one via stack, each pad at least the metal's least area. A pin on metal 3 or metal 4, as the tracks and spines of a capacitor array on SG13G2, is reached by a pad or by a via down to the riser.

A route is drawn whole or not at all. It is refused with `ParameterError` where any of its shapes would come closer than the spacing of its layer to another net, whether the block's or a primitive's own, such as a track that crosses a spine under a via pad, or the plates of a capacitor array. The shapes of a primitive that touch a pin of the net count as the net's own. Within one net, shapes touch or keep the full spacing, and vias coincide or keep the cut spacing. On SKY130 metal 3 also keeps 1.34 um from every MIM capacitor (capm.11). `label(net, layer, x, y)` labels a net once, on a metal that the block drew, and `write(FILE.gds)` refuses a port without a label.

`write` writes FILE.gds, FILE.sch, FILE.spice and FILE.json. The schematic repeats every drawn unit as an instance, dummies included, with the block's net names. The intent record holds each placed primitive's own record and its offset, so `zamtile check` judges every matched group of every primitive against its own ring and dummies.

The script below (tests/blocks/ota.py) places an NMOS pair and its PMOS mirror load and joins them. Its function `draw(kit)` returns the block, so that another block can place it, and run as a script it writes the four views. `make build` runs it on both kits, and signoff judges the cell ota in DRC, LVS and extraction on both. The amplifier fcota is drawn the same way (zamtile/blocks/fcota.py, doc/fcota.rst Section 7). The block crowded (tests/blocks/crowded.py) places its primitives at the least gaps that `add` accepts and routes at the least spaces, and signoff judges it on both kits too.

```python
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
```

A block that the library has built is placed in another block as a primitive is. `add(block, x, y, nets, name)` copies its cell whole into the parent's layout, and `pin(port)` of the placed block is the largest shape under the port's label, with the port's other metal 3 and metal 4 shapes at the next indices, so every port must be labelled before the block is placed. A block whose bodies in the substrate lie on a net that is no port of it is refused, because the parent could not join that net to its own. In the parent's netlist each device of the placed block is named NAME_DEVICE (amp_ota_pair_A_0) and each inner net NAME_NET (amp_x), and `devices` is refused, because the devices keep their own names. The parent's intent record nests the placed block's record, and `zamtile check` names its rows through the instance (amp/ota_pair). The parent's routes keep the spacing to every shape of the placed block, its own metal 3 and metal 4 included. The script tests/blocks/nested.py places the ota beside a switch and joins the switch's `a` to the ota's `out`, as below. `make build` runs it on both kits, and signoff judges the cell nested in DRC, LVS and extraction on both. The front end csa places fcota the same way (zamtile/blocks/csa.py, doc/csa.rst Section 7).

```python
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
```

## 7 Layout

Magic draws each device cell in batch with the kit's `gencell`, one process for all devices of a call, and caches it under `build/cache/KIT` by a hash of generator and parameters. klayout.db places the unit cells on a common pitch, row by row. Every row has a gate channel below it and a source and drain channel above it, both on metal 2, reached by metal 1 stripes and stubs. Nets that appear in more than one row are joined by metal 1 spines at the right of the array. Between rows a tap bar joined to the ring keeps every diffusion within the latch-up distance of a tap. Each bar is contacted up to metal 1 and joins the left side of the ring, and it stops short of the spines, which it would otherwise cross. The drawing code takes every layer, rule and contact stack from the kit file (zamtile/kits/sky130.py, zamtile/kits/sg13g2.py), and a test compares each layer number with the kit's own KLayout layer table.

In a capacitor array every unit, dummies included, has one stub from its top plate and one from its bottom plate, at the same place in every unit, down into the channel below its row. There each stub lands on the track of its net, so every unit sees the same wiring except for the length of its two stubs. The tracks run on metal 2 on SKY130 and Metal4 on SG13G2, and spines on metal 1 (SKY130) or Metal3 (SG13G2) at the right of the array join each net's tracks. From the row down, a channel holds the bottom-plate tracks, then `gnd`, then the top-plate tracks, and the spines stand top plates first, then `gnd`, then bottom plates, outwards from the array. A grounded track and spine thus lie between the two plates of every capacitor of an array with dummies, and no bottom-plate stub crosses a top-plate track. Magic's SKY130 unit also contacts its bottom plate on metal 4, with a via3 column, at its right end. The array leaves that strip out, because it reaches the bottom plate on its own metal 3 stub and the strip would only add capacitance between the plates. The SG13G2 unit has no such strip. The unit pitch keeps every metal 3 shape that is not a unit's own bottom plate 1.34 um from its capm on SKY130 (capm.11), and TopMetal1 0.6 um from any MIM that it does not cover on SG13G2 (MIM.e).

## 8 Layout check

`zamtile check FILE.gds ...` reads each layout and its intent record FILE.json, which the primitive call writes from its parameters and never from the drawing. It prints one row for each matched group (A/B of a pair, A/B and AC/BC of a cascode pair or mirror, C1/C2/... of a capacitor array, the lone group A of a device, and MN, MP, MIN and MIP of a switch): the centroid offset, the dummies of the intent found in the drawing, and whether a closed guard ring encloses the group. The centroid of a device group is the area centroid of its gate shapes (poly over diffusion), and of a capacitor the centroid of its MIM shapes. The offset of a group is the largest distance between the centroids of two of its members, so an ABAB pair of four units on pitch p has an offset of exactly p. Every dummy position of the intent is looked for, on all four sides of a capacitor array. A ring counts as closed only where no gap in its tap joins the inside to the outside. A primitive of two parts, such as the switch, lists its rings under `rings`, each with the groups that it must enclose, and each group is judged against its own part's ring alone.

The intent record of a block holds the record of each placed primitive with the offset of its origin in the top cell. Each placed primitive's groups are checked with its own ring and dummies, never a neighbour's, in rows named by instance (`pair A/B`), and a ring in the block's own record must enclose every placed primitive.

The exit status is given in Table 5.

Table 5. Exit status of `zamtile check`.

| Status | Meaning                                                                                      |
|--------|----------------------------------------------------------------------------------------------|
| 0      | every file passes                                                                            |
| 1      | a ring or dummy is missing, or an offset is above 1 nm where the pattern promises zero; one line names the cell, the instance of a block, the group and the cause |
| 2      | a GDS is missing or unreadable, its intent record is missing or garbled, or the intent's cell is not in the GDS |

Two planted faults of both signoff configurations guard the check: `ring_deleted` leaves out the guard ring of every ring-guarded pair, mirror and device, the input pair and the tail device among them, and `dummy_removed` leaves out an inner dummy of the top row of each capacitor array. Each is a patch under `tests/faults` that signoff applies to a copy of the project, which then draws again the cells that the check reads (on SKY130 fcota among them), and `zamtile check` must report "guard ring" and "dummy". A third fault of the SKY130 configuration, `pair_fingers`, cuts the input pair of the fcota schematic to a quarter; `make build` netlists and draws fcota again, and the noise row must fail (doc/fcota.rst). tests/faults/pair_fingers.py writes that patch from the committed schematic, and `make sizing` runs it.
