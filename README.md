# zamtile

zamtile is a Python library of matched analog layout primitives (pairs, mirrors, capacitor arrays, switches and guard rings) for the open SKY130 and SG13G2 kits, and a low-noise switched-capacitor charge amplifier for capacitive MEMS accelerometers built only from those primitives. This release holds the pair, mirror and guard ring on both kits. The amplifier, the front end, the capacitor array and the switch are open items in `signoff/pending`.

## 1 Commands

Two commands do the whole set-up on a fresh machine, the Python environment in `.venv` included.

| Command        | Does                                                                         |
|----------------|------------------------------------------------------------------------------|
| `make signoff` | builds every case and runs `signoff run signoff/$(BLOCK)_$(KIT).toml` (KIT=sky130 BLOCK=csa by default) |
| `make check`   | builds every case, runs pytest, runs `signoff run` on every configuration and prints `signoff/pending` |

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
```

In the primitive interface `w` is the width of one finger, as Magic's generators take it. In the schematics and netlists the width is the total width, as the kit's symbols define it (`W` with `nf` fingers on SKY130, `w` with `ng` fingers on SG13G2). A parameter outside its allowed values raises `zamtile.ParameterError`, whose one-line message names the parameter and the allowed values. An unknown kit name raises it with the list of known kits. Placing one primitive twice, or two primitives that share a device cell, writes each cell once. A different primitive under a cell name already placed in that layout is refused, so every primitive of a block must have its own name.

## 4 Command line

The command line takes the same parameters as the Python calls. `zamtile prim KIND --help` lists every flag with its default.

```
zamtile prim mirror --kit sky130 --ratio 1:4 --w 2 --l 1 --dummies 1 -o build/mirror.gds
zamtile prim pair   --kit sky130 --device pmos --w 15 --l 0.5 --fingers 32 --pattern ABBA
zamtile prim guard  --kit sky130 --kind ntap --width 0.5 --box 20,12
zamtile prim pair   --kit sg13g2 --w 4 --l 0.5 --fingers 8 --pattern ABBA --guard ring
zamtile case tests/cases/sg13g2/pair_input.toml
```

A command writes FILE.gds (one top cell), FILE.sch (xschem), FILE.spice (netlisted by xschem from FILE.sch) and FILE.json (the intent record). Without `-o` the files go to `build/KIT/PRIMITIVE.*`. Bad input stops with one line on stderr, exit status 2 and no file written.

## 5 Primitives

Table 1 lists the primitives of this release.

Table 1. Primitives.

| Primitive | Parameters                                                       | Ports                  |
|-----------|------------------------------------------------------------------|------------------------|
| pair      | device, w, l, fingers (per device), pattern (ABAB, ABBA, two-row), dummies, guard | da, db, ga, gb, s, b |
| mirror    | device, w, l, ratio m:n, fingers (per unit), pattern (ABBA, ABAB), dummies, guard, cascode_w, cascode_l | in, out, s, b (and vc with a cascode) |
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

## 6 Layout

Magic draws each device cell in batch with the kit's `gencell`, one process for all devices of a call, and caches it under `build/cache/KIT` by a hash of generator and parameters. klayout.db places the unit cells on a common pitch, row by row. Every row has a gate channel below it and a source and drain channel above it, both on metal 2, reached by metal 1 stripes and stubs. Nets that appear in more than one row are joined by metal 1 spines at the right of the array. Between rows a tap bar joined to the ring keeps every diffusion within the latch-up distance of a tap. Each bar is contacted up to metal 1 and joins the left side of the ring, and it stops short of the spines, which it would otherwise cross. The drawing code takes every layer, rule and contact stack from the kit file (zamtile/kits/sky130.py, zamtile/kits/sg13g2.py), and a test compares each layer number with the kit's own KLayout layer table.
