# zamtile

zamtile is a Python library of matched analog layout primitives (pairs, mirrors, capacitor arrays, switches and guard rings) for the open SKY130 and SG13G2 kits, and a low-noise switched-capacitor charge amplifier for capacitive MEMS accelerometers built only from those primitives. This release holds the pair, mirror, MIM capacitor array and guard ring on both kits, a layout check that finds a missing guard ring or dummy, which extraction cannot see, and the SKY130 amplifier fcota at schematic level, sized from ngspice device tables, with its testbenches, operating points and output range (doc/fcota.rst). The amplifier's layout, the SG13G2 amplifier, the front end and the switch are open items in `signoff/pending`.

## 1 Commands

Two commands do the whole set-up on a fresh machine, the Python environment in `.venv` included.

| Command        | Does                                                                         |
|----------------|------------------------------------------------------------------------------|
| `make signoff` | builds every case and runs `signoff run signoff/$(BLOCK)_$(KIT).toml` (KIT=sky130 BLOCK=csa by default) |
| `make check-layout` | builds every case and runs `zamtile check` on each (Section 7)           |
| `make netlists` | netlists xschem/sky130/fcota.sch and its testbenches into build/xschem/sky130 |
| `make sizing`  | sizes fcota from the device tables and writes every device size into xschem/sky130/fcota.sch (doc/fcota.rst, Section 2) |
| `make study`   | prints every device's operating point at tt and ss_hot, the output range against the sense step's band at every corner, and the fit of vcm, into build/study/sky130.txt |
| `make tables`  | sweeps nfet_01v8 and pfet_01v8 at tt and ss_hot in ngspice once, into build/tables/sky130 (261 s on two cores, doc/ci.rst Table 4) |
| `make check`   | builds every case and netlist, runs the layout check, the tables and pytest, runs `signoff run` on every configuration and prints `signoff/pending` |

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
zamtile prim guard  --kit sky130 --kind ntap --width 0.5 --box 20,12
zamtile prim pair   --kit sg13g2 --w 4 --l 0.5 --fingers 8 --pattern ABBA --guard ring
zamtile prim caparray --kit sky130 --units 1,1,4 --centroid
zamtile case tests/cases/sg13g2/pair_input.toml
zamtile check build/sky130/pair_input.gds build/sky130/caparray_request.gds
```

A command writes FILE.gds (one top cell), FILE.sch (xschem), FILE.spice (netlisted by xschem from FILE.sch) and FILE.json (the intent record). Without `-o` the files go to `build/KIT/PRIMITIVE.*`. Bad input stops with one line on stderr, exit status 2 and no file written.

## 5 Primitives

Table 1 lists the primitives of this release.

Table 1. Primitives.

| Primitive | Parameters                                                       | Ports                  |
|-----------|------------------------------------------------------------------|------------------------|
| pair      | device, w, l, fingers (per device), pattern (ABAB, ABBA, two-row), dummies, guard | da, db, ga, gb, s, b |
| mirror    | device, w, l, ratio m:n, fingers (per unit), pattern (ABBA, ABAB), dummies, guard, cascode_w, cascode_l | in, out, s, b (and vc with a cascode) |
| caparray  | units (count of each capacitor, as 1,1,4), w, l (of one unit), centroid, dummies (rings) | top1, bot1, top2, bot2, ..., gnd |
| guard     | kind (ptap, ntap), width, box or around, net                     | net, and the enclosed primitive's ports |

A pair's finger count is a multiple of 2 for ABAB, 4 for ABBA and 8 for two-row. A mirror places diode A and output B in units of equal size, in a row that is mirror-symmetric about its centre for ABBA. Where both counts are odd, every unit is split into two half units, and the intent record holds the split. With cascode sizes, the mirror becomes a wide-swing cascode mirror: the cascode row sits above the mirror row, A's and B's gates are tied to `in` at the cascode's drain, and the cascodes take their gate from `vc`.

Dummies are whole devices at each row end with gate, source and drain tied to the body `b`, so LVS drops them as shorted dummies. A ring is the body contact of the primitive and carries `b`. A pair or mirror drawn with `guard="none"` has no closed ring, but its body is still tapped: tap strips below, above and to the left of the rows, and a tap bar between rows, carry `b` and its label, so the cell is DRC and LVS clean on its own and can be enclosed by a guard ring of the cell that places it. An n-tap guard ring sits in an n-well of its own width, so it can enclose NMOS as well as PMOS. Around a primitive that has a well of its own, the n-tap ring keeps the spacing of wells on different nets (1.27 um on SKY130, 1.8 um on SG13G2). A p-tap ring shares the substrate with any NMOS body inside it, so around such a primitive its net must be that body's port `b`, and elsewhere a ring's net must differ from every port of the primitive that it encloses. A ring around an empty box holds no device, so signoff's LVS cannot judge it (a `tool:` row of `signoff/pending`), and a test shows instead that each layer of the ring is one closed piece under its label.

Table 2 gives the sizes that each kit accepts. A finger so wide that the middle of its diffusion would lie beyond the kit's latch-up distance from the taps above and below its row is refused, and the message gives the widest finger that the primitive can take. With one gate track and the source and drain tracks of a pair this is about 20 um on SKY130 and 30 um on SG13G2.

Table 2. Sizes accepted on each kit.

| Item                          | SKY130                          | SG13G2                            |
|-------------------------------|---------------------------------|-----------------------------------|
| Devices                       | sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 | sg13_lv_nmos, sg13_lv_pmos |
| Least finger width w          | 0.42 um                         | 0.15 um                           |
| Least gate length l           | 0.15 um                         | 0.13 um                           |
| Step of w and l               | 10 nm                           | 10 nm                             |
| Latch-up distance to a tap    | 15 um (LU.2, LU.3)              | 20 um (LU.a, LU.b)                |
| Least p-tap ring width        | 0.41 um                         | 0.30 um                           |
| Least n-tap ring width        | 0.48 um (nwell.1)               | 0.30 um                           |
| Step of ring width and box    | 5 nm                            | 5 nm                              |

Magic's generators draw w and l on a 10 nm grid and round a finer size, which would leave layout and schematic apart, so both kits take sizes in 10 nm steps. On SG13G2 this also keeps every finger narrower than 0.3 um clear of the kit's trap of devices without contacts (`signoff help drawn`). A device whose own metal 1 breaks the kit's spacing as Magic draws it is refused too; on SG13G2 this is a finger of 0.16 um at a length of 0.3 um or more. On SKY130, below a gate length of 0.26 um Magic's generator alternates the gate contacts above and below a multi-finger device, so units are then drawn one finger each.

A capacitor array draws capacitors C1, C2, ... of `units` unit cells each in one grid of rows and columns, as near square as the total count allows. Each capacitor has its own two plate ports, top plate `topK` and bottom plate `botK`. With `centroid` set (the default), every capacitor's units are point-symmetric about the array centre, so all the capacitors share one centroid. At most one count can then be odd, and that capacitor takes the centre unit. Where two or more counts are odd, every unit is drawn as two half units of half the area (1,1,4 is drawn as 2,2,8), the longer side of the unit halved and rounded down to the 10 nm step where it falls between two steps. The intent record holds the split and the schematic repeats the half-unit instance, never with `m=`. The ratios of the capacitors are exact in either case. With `dummies` set to 1 or 2, one or two rings of dummy units enclose the grid on all four sides, with both plates on `gnd`, so LVS drops them as shorted dummies. The intent record gives each capacitor's nominal capacitance from the kit symbol's area and edge terms. For the amplifier's compensation capacitor CC (case caparray_cc, ten units with a dummy ring) this is 4.493 pF on SKY130 (14.8 um units) and 4.517 pF on SG13G2 (17.3 um units), against 4.478 pF and 4.517 pF from an ngspice ac run of the netlist with the kits' typical models (tests/test_caparray.py::test_capacitance_against_ngspice).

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

## 6 Layout

Magic draws each device cell in batch with the kit's `gencell`, one process for all devices of a call, and caches it under `build/cache/KIT` by a hash of generator and parameters. klayout.db places the unit cells on a common pitch, row by row. Every row has a gate channel below it and a source and drain channel above it, both on metal 2, reached by metal 1 stripes and stubs. Nets that appear in more than one row are joined by metal 1 spines at the right of the array. Between rows a tap bar joined to the ring keeps every diffusion within the latch-up distance of a tap. Each bar is contacted up to metal 1 and joins the left side of the ring, and it stops short of the spines, which it would otherwise cross. The drawing code takes every layer, rule and contact stack from the kit file (zamtile/kits/sky130.py, zamtile/kits/sg13g2.py), and a test compares each layer number with the kit's own KLayout layer table.

In a capacitor array every unit, dummies included, has one stub from its top plate and one from its bottom plate, at the same place in every unit, down into the channel below its row. There each stub lands on the track of its net, so every unit sees the same wiring except for the length of its two stubs. The tracks run on metal 2 on SKY130 and Metal4 on SG13G2, and spines on metal 1 (SKY130) or Metal3 (SG13G2) at the right of the array join each net's tracks. The unit pitch keeps every metal 3 shape that is not a unit's own bottom plate 1.34 um from its capm on SKY130 (capm.11), and TopMetal1 0.6 um from any MIM that it does not cover on SG13G2 (MIM.e).

## 7 Layout check

`zamtile check FILE.gds ...` reads each layout and its intent record FILE.json, which the primitive call writes from its parameters and never from the drawing. It prints one row for each matched group (A/B of a pair, A/B and AC/BC of a cascode mirror, C1/C2/... of a capacitor array): the centroid offset, the dummies of the intent found in the drawing, and whether a closed guard ring encloses the group. The centroid of a device group is the area centroid of its gate shapes (poly over diffusion), and of a capacitor the centroid of its MIM shapes. The offset of a group is the largest distance between the centroids of two of its members, so an ABAB pair of four units on pitch p has an offset of exactly p. Every dummy position of the intent is looked for, on all four sides of a capacitor array. A ring counts as closed only where no gap in its tap joins the inside to the outside.

The exit status is given in Table 4.

Table 4. Exit status of `zamtile check`.

| Status | Meaning                                                                                      |
|--------|----------------------------------------------------------------------------------------------|
| 0      | every file passes                                                                            |
| 1      | a ring or dummy is missing, or an offset is above 1 nm where the pattern promises zero; one line names the cell, the group and the cause |
| 2      | a GDS is missing or unreadable, its intent record is missing or garbled, or the intent's cell is not in the GDS |

Two planted faults of both signoff configurations guard the check: `ring_deleted` leaves out the guard ring of every ring-guarded pair and mirror, the input pair among them, and `dummy_removed` leaves out an inner dummy of the top row of each capacitor array. Each is a patch under `tests/faults` that signoff applies to a copy of the project before `make build`, and `zamtile check` must report "guard ring" and "dummy".
