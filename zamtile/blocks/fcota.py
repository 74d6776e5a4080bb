# ----------------------------------------------------------------------
# fcota.py    folded-cascode amplifier topology, schematic and layout, SKY130
# ----------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import zamtile
from zamtile import schematic

PORTS = ["vdd", "vss", "inp", "inn", "out", "ibias"]

# --------------------------------------------------------------------
# Topology
# --------------------------------------------------------------------

# name, kind, drain, gate, source, body
TOPOLOGY = [
    # bias from 10 uA sunk at ibias
    ("MB0", "nmos", "ibias", "ibias", "vss",   "vss"),
    ("MB1", "nmos", "vbp",   "ibias", "vss",   "vss"),
    ("MB2", "pmos", "vbp",   "vbp",   "vdd",   "vdd"),
    ("MB3", "nmos", "vcn",   "vcn",   "vss",   "vss"),
    ("MB4", "pmos", "vcn",   "vbp",   "vdd",   "vdd"),
    ("MB5", "pmos", "vcp",   "vcp",   "vdd",   "vdd"),
    ("MB6", "nmos", "vcp",   "ibias", "vss",   "vss"),

    # tail, input pair with its well on the common source, sinks
    ("M0",  "pmos", "tail",  "vbp",   "vdd",   "vdd"),
    ("M1",  "pmos", "fold1", "inp",   "tail",  "tail"),
    ("M2",  "pmos", "fold2", "inn",   "tail",  "tail"),
    ("M3",  "nmos", "fold1", "ibias", "vss",   "vss"),
    ("M4",  "nmos", "fold2", "ibias", "vss",   "vss"),

    # cascodes and the wide-swing PMOS mirror
    ("M5",  "nmos", "mir",   "vcn",   "fold1", "vss"),
    ("M6",  "nmos", "out",   "vcn",   "fold2", "vss"),
    ("M7",  "pmos", "a",     "mir",   "vdd",   "vdd"),
    ("M8",  "pmos", "b",     "mir",   "vdd",   "vdd"),
    ("M9",  "pmos", "mir",   "vcp",   "a",     "vdd"),
    ("M10", "pmos", "out",   "vcp",   "b",     "vdd"),
]

# compensation capacitor CC, MIM units from out to vss as the caparray draws them
COMPENSATION = ("out", "vss")


@dataclass(frozen=True)
class Size:
    w: float            # um, one instance, as the kit symbol takes it
    l: float            # um
    fingers: int
    count: int          # repeated instances

    @property
    def total(self):
        return self.w * self.count


@dataclass(frozen=True)
class Units:
    w: float            # um
    l: float            # um
    count: int


def kinds():
    return {name: kind for name, kind, *_ in TOPOLOGY}


# --------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------

def instances(sizes, capacitor):
    """Every schematic instance; repeated units are named NAME_0, NAME_1, ..."""
    missing = [name for name, *_ in TOPOLOGY if name not in sizes]
    extra = sorted(set(sizes) - {name for name, *_ in TOPOLOGY})
    if missing or extra:
        raise ValueError(f"sizes do not match the topology: missing {missing}, unknown {extra}")

    placed = []
    for name, kind, drain, gate, source, body in TOPOLOGY:
        size = sizes[name]
        for index in range(size.count):
            label = name if size.count == 1 else f"{name}_{index}"
            placed.append(schematic.Device(label, kind, drain, gate, source, body,
                                           size.w, size.l, size.fingers))
    top, bottom = COMPENSATION
    for index in range(capacitor.count):
        placed.append(schematic.Capacitor(f"CC_{index}", top, bottom, capacitor.w, capacitor.l))
    return placed


def write(path, sizes, capacitor, generator):
    kit = zamtile.kit("sky130")
    schematic.write(kit, path, instances(sizes, capacitor), PORTS, generator=generator)
    return Path(path)


# --------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------

@dataclass(frozen=True)
class NetlistDevice:
    name: str
    model: str
    nets: tuple
    w: float
    l: float
    nf: int


def read_netlist(path):
    """Every instance of the fcota subcircuit in an xschem netlist, continuation lines joined."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such netlist, run make netlists") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found = False, {}
    for line in lines:
        # quoted expressions (junction areas) hold spaces and no size that the layout needs
        fields = re.sub(r"'[^']*'", "''", line).split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "fcota"
            if inside and fields[2:] != PORTS:
                raise ValueError(f"{path}: fcota ports {fields[2:]}, expected {PORTS}")
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not fields[0].upper().startswith("X"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        positional = [field for field in fields if "=" not in field]
        try:
            if len(positional) == 6:
                nets, model = tuple(positional[1:5]), positional[5]
                instance = NetlistDevice(positional[0][1:], model, nets, float(values["W"]), float(values["L"]),
                                    int(values["nf"]))
            elif len(positional) == 4:
                nets, model = tuple(positional[1:3]), positional[3]
                instance = NetlistDevice(positional[0][1:], model, nets, float(values["W"]), float(values["L"]), 1)
            else:
                raise KeyError("nets")
        except (KeyError, ValueError):
            raise ValueError(f"{path}: cannot read the instance line {line[:80]!r}") from None
        found[instance.name] = instance
    if not found:
        raise ValueError(f"{path}: no instance in a subcircuit fcota")
    return found


def sizes_of(instances):
    """name -> (W of one instance, L, fingers, count) of every device, its units alike."""
    grouped = {}
    for instance in instances.values():
        base = instance.name.split("_")[0]
        grouped.setdefault(base, []).append(instance)
    found = {}
    for base, units in grouped.items():
        first = units[0]
        if any((unit.w, unit.l, unit.nf, unit.model) != (first.w, first.l, first.nf, first.model) for unit in units):
            raise ValueError(f"the units of {base} differ in size or model")
        found[base] = (first.w, first.l, first.nf, len(units))
    return found


# --------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------

GAP = 2.0           # um between the bounding boxes of neighbouring primitives


def primitives(kit, sizes):
    """Every primitive of fcota with its sizes from the netlist; name -> (primitive, nets, devices)."""
    def finger(name):
        w, _, nf, _ = sizes[name]
        return round(w / nf, 4)

    def length(name):
        return sizes[name][1]

    def fingers(name):
        _, _, nf, count = sizes[name]
        return nf * count

    for left, right in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10"), ("MB2", "MB4")):
        if sizes[left] != sizes[right]:
            raise ValueError(f"{left} and {right} differ, so they cannot be one matched primitive")
    if fingers("M3") != fingers("M5") or fingers("M7") != fingers("M9"):
        raise ValueError("a cascode must have as many fingers as the device under it")
    reference, branch = sizes["MB0"], sizes["MB1"]
    if reference[:3] != branch[:3]:
        raise ValueError("MB0 and MB1 must be units of one size")

    found = {
        "pair": (zamtile.pair(kit, w=finger("M1"), l=length("M1"), fingers=fingers("M1"), device="pmos",
                              pattern="two-row", name="fcota_pair"),
                 {"da": "fold1", "db": "fold2", "ga": "inp", "gb": "inn", "s": "tail", "b": "tail"},
                 {"A": "M1", "B": "M2"}),
        "sinks": (zamtile.pair(kit, w=finger("M3"), l=length("M3"), fingers=fingers("M3"), device="nmos",
                               pattern="ABBA", cascode_w=finger("M5"), cascode_l=length("M5"), name="fcota_sinks"),
                  {"da": "mir", "db": "out", "ga": "ibias", "gb": "ibias", "vc": "vcn", "xa": "fold1",
                   "xb": "fold2", "s": "vss", "b": "vss"},
                  {"A": "M3", "B": "M4", "AC": "M5", "BC": "M6"}),
        "mirror": (zamtile.mirror(kit, w=finger("M7"), l=length("M7"), ratio="1:1", fingers=fingers("M7"),
                                  device="pmos", pattern="ABBA", cascode_w=finger("M9"), cascode_l=length("M9"),
                                  name="fcota_mirror"),
                   {"in": "mir", "out": "out", "vc": "vcp", "s": "vdd", "b": "vdd", "xa": "a", "xb": "b"},
                   {"A": "M7", "B": "M8", "AC": "M9", "BC": "M10"}),
        "tail": (zamtile.device(kit, w=finger("M0"), l=length("M0"), fingers=sizes["M0"][2], units=sizes["M0"][3],
                                device="pmos", name="fcota_tail"),
                 {"d": "tail", "g": "vbp", "s": "vdd", "b": "vdd"}, {"A": "M0"}),
        "pbias": (zamtile.mirror(kit, w=finger("MB2"), l=length("MB2"), ratio="1:1", fingers=fingers("MB2"),
                                 device="pmos", pattern="ABAB", name="fcota_pbias"),
                  {"in": "vbp", "out": "vcn", "s": "vdd", "b": "vdd"}, {"A": "MB2", "B": "MB4"}),
        "nbias": (zamtile.mirror(kit, w=finger("MB0"), l=length("MB0"), fingers=reference[2],
                                 ratio=f"{reference[3]}:{branch[3]}", device="nmos", pattern="ABBA",
                                 name="fcota_nbias"),
                  {"in": "ibias", "out": "vbp", "s": "vss", "b": "vss"}, {"A": "MB0", "B": "MB1"}),
        "vcp_sink": (zamtile.device(kit, w=finger("MB6"), l=length("MB6"), fingers=sizes["MB6"][2],
                                    units=sizes["MB6"][3], device="nmos", name="fcota_vcp_sink"),
                     {"d": "vcp", "g": "ibias", "s": "vss", "b": "vss"}, {"A": "MB6"}),
        "vcn_diode": (zamtile.device(kit, w=finger("MB3"), l=length("MB3"), fingers=sizes["MB3"][2],
                                     units=sizes["MB3"][3], device="nmos", name="fcota_vcn_diode"),
                      {"d": "vcn", "g": "vcn", "s": "vss", "b": "vss"}, {"A": "MB3"}),
        "vcp_diode": (zamtile.device(kit, w=finger("MB5"), l=length("MB5"), fingers=sizes["MB5"][2],
                                     units=sizes["MB5"][3], device="pmos", name="fcota_vcp_diode"),
                      {"d": "vcp", "g": "vcp", "s": "vdd", "b": "vdd"}, {"A": "MB5"}),
        "cc": (zamtile.caparray(kit, units=[sizes["CC"][3]], w=sizes["CC"][0], l=sizes["CC"][1], dummies=1,
                                name="fcota_cc"),
               {"top1": "out", "bot1": "vss", "gnd": "vss"}, {"C1": "CC"}),
    }
    return found


def layout(kit, netlist):
    """fcota placed and routed from the primitives, sized by the xschem netlist of its schematic."""
    parts = primitives(kit, sizes_of(read_netlist(netlist)))
    block = zamtile.Block(kit, "fcota", PORTS)
    placed = {}

    def add(name, x, y):
        primitive, nets, devices = parts[name]
        placed[name] = block.add(primitive, x, y, nets, name=name, devices=devices)
        return placed[name]

    def width(name):
        box = parts[name][0].cell.dbbox()
        return box.width()

    def height(name):
        box = parts[name][0].cell.dbbox()
        return box.height()

    # bottom row: NMOS bias, then the sinks with their cascodes
    x = 0.0
    for name in ("nbias", "vcp_sink", "vcn_diode"):
        add(name, x, 0.0)
        x += width(name) + GAP
    sinks = add("sinks", x, 0.0)

    # middle row: the input pair over the sinks, the PMOS mirror beside it
    middle = sinks.bbox[3] + GAP
    pair = add("pair", sinks.bbox[0], middle)
    mirror = add("mirror", pair.bbox[2] + GAP, middle)

    # top row: the tail over the pair, the PMOS bias beside it
    top = max(pair.bbox[3], mirror.bbox[3]) + GAP
    tail = add("tail", pair.bbox[0], top)
    pbias = add("pbias", tail.bbox[2] + GAP, top)
    add("vcp_diode", pbias.bbox[2] + GAP, top)

    # the compensation capacitor on the right, clear of every route
    right = max(instance.bbox[2] for instance in placed.values()) + GAP
    add("cc", right, 0.0)
    return block, placed


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.blocks.fcota",
                                     description="Draws fcota from the xschem netlist of its schematic.")
    parser.add_argument("netlist", help="xschem netlist of fcota, as build/xschem/sky130/fcota.spice")
    parser.add_argument("-o", "--output", type=Path, default=Path("build/sky130/fcota.gds"),
                        help="FILE.gds, with FILE.sch, FILE.spice and FILE.json beside it")
    arguments = parser.parse_args(argv)
    try:
        block, _ = layout(zamtile.kit("sky130"), arguments.netlist)
        written = block.write(arguments.output)
    except (ValueError, zamtile.ParameterError, zamtile.ToolError) as error:
        print(f"fcota: {error}", file=sys.stderr)
        return 1
    for path in written.values():
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
