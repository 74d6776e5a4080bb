# ----------------------------------------------------------------------
# fcota.py    folded-cascode amplifier topology, schematic and layout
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

    # vcp from a self-cascode: MB5 runs in triode under the diode MB7, so the drop across
    # MB5 follows the overdrive of the PMOS cascodes over the corners
    ("MB5", "pmos", "vcs",   "vcp",   "vdd",   "vdd"),
    ("MB7", "pmos", "vcp",   "vcp",   "vcs",   "vdd"),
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

# SG13G2: the cascodes are gain-boosted. M5 and M6 take a PMOS-input amplifier each, whose
# tail sits at the folding node plus a PMOS Vsg, with its input wells on vdd so that the body
# effect widens the room between tail and output. M9 and M10 take a current-mirror amplifier
# with NMOS inputs, whose output reaches down to the PMOS cascode's gate. The folding nodes
# follow vfr, and a and b follow vbr, each from a self-cascode that tracks the overdrive of
# the devices under the cascodes.
def _nmos_booster(name, fold, gate):
    tail, diode = f"q{name}t", f"q{name}d"
    return [
        (f"MQ{name}", "pmos", tail,  "vbp",  "vdd", "vdd"),
        (f"MR{name}", "pmos", diode, "vfr",  tail,  "vdd"),
        (f"MS{name}", "pmos", gate,  fold,   tail,  "vdd"),
        (f"MU{name}", "nmos", diode, diode,  "vss", "vss"),
        (f"MV{name}", "nmos", gate,  diode,  "vss", "vss"),
    ]


def _pmos_booster(name, node, gate):
    tail, sense, ref, fold = f"q{name}t", f"q{name}a", f"q{name}b", f"q{name}c"
    return [
        (f"MQ{name}", "nmos", tail,  "ibias", "vss", "vss"),
        (f"MS{name}", "nmos", sense, node,    tail,  "vss"),
        (f"MR{name}", "nmos", ref,   "vbr",   tail,  "vss"),
        (f"MU{name}", "pmos", sense, sense,   "vdd", "vdd"),
        (f"MW{name}", "pmos", ref,   ref,     "vdd", "vdd"),
        (f"MX{name}", "pmos", fold,  sense,   "vdd", "vdd"),
        (f"MY{name}", "pmos", gate,  ref,     "vdd", "vdd"),
        (f"MZ{name}", "nmos", fold,  fold,    "vss", "vss"),
        (f"MV{name}", "nmos", gate,  fold,    "vss", "vss"),
    ]


SG13G2_TOPOLOGY = [
    # bias from 10 uA sunk at ibias; MB8 holds the drain of MB1 at the folding nodes' level,
    # so that the tail reference and the sinks err alike
    ("MB0", "nmos", "ibias", "ibias", "vss",   "vss"),
    ("MB1", "nmos", "nb1",   "ibias", "vss",   "vss"),
    ("MB8", "nmos", "vbp",   "vgn",   "nb1",   "vss"),
    ("MB2", "pmos", "vbp",   "vbp",   "vdd",   "vdd"),

    # vfr, the level of the folding nodes, from MB5 in triode under the diode MB4
    ("MB3", "pmos", "vgn",   "vbp",   "vdd",   "vdd"),
    ("MB4", "nmos", "vgn",   "vgn",   "vfr",   "vss"),
    ("MB5", "nmos", "vfr",   "vgn",   "vss",   "vss"),

    # vbr, the level of a and b, from MB9 in triode over the diode MB7
    ("MB6", "nmos", "vgp",   "ibias", "vss",   "vss"),
    ("MB7", "pmos", "vgp",   "vgp",   "vbr",   "vdd"),
    ("MB9", "pmos", "vbr",   "vgp",   "vdd",   "vdd"),

    # tail, input pair with its well on the common source, sinks
    ("M0",  "pmos", "tail",  "vbp",   "vdd",   "vdd"),
    ("M1",  "pmos", "fold1", "inp",   "tail",  "tail"),
    ("M2",  "pmos", "fold2", "inn",   "tail",  "tail"),
    ("M3",  "nmos", "fold1", "ibias", "vss",   "vss"),
    ("M4",  "nmos", "fold2", "ibias", "vss",   "vss"),

    # boosted cascodes and the wide-swing PMOS mirror
    ("M5",  "nmos", "mir",   "vcn1",  "fold1", "vss"),
    ("M6",  "nmos", "out",   "vcn2",  "fold2", "vss"),
    ("M7",  "pmos", "a",     "mir",   "vdd",   "vdd"),
    ("M8",  "pmos", "b",     "mir",   "vdd",   "vdd"),
    ("M9",  "pmos", "mir",   "vcp1",  "a",     "vdd"),
    ("M10", "pmos", "out",   "vcp2",  "b",     "vdd"),

    *_nmos_booster("5", "fold1", "vcn1"),
    *_nmos_booster("6", "fold2", "vcn2"),
    *_pmos_booster("9", "a", "vcp1"),
    *_pmos_booster("10", "b", "vcp2"),
]

TOPOLOGIES = {"sky130": TOPOLOGY, "sg13g2": SG13G2_TOPOLOGY}

# MIM capacitors, units from top to bottom plate: CC at the output, and on SG13G2 one at each
# boost amplifier's output, which sets its unity-gain frequency
CAPACITORS = {
    "sky130": {"CC": ("out", "vss")},
    "sg13g2": {"CC": ("out", "vss"), "CB5": ("vcn1", "vss"), "CB6": ("vcn2", "vss"),
               "CB9": ("vcp1", "vss"), "CB10": ("vcp2", "vss")},
}
COMPENSATION = CAPACITORS["sky130"]["CC"]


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


def topology(kit="sky130"):
    name = getattr(kit, "name", kit)
    if name not in TOPOLOGIES:
        raise ValueError(f"fcota has no topology on kit {name!r}; kits: {', '.join(TOPOLOGIES)}")
    return TOPOLOGIES[name]


def kinds(kit="sky130"):
    return {name: kind for name, kind, *_ in topology(kit)}


# --------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------

def instances(sizes, capacitors, kit="sky130"):
    """Every schematic instance; repeated units are named NAME_0, NAME_1, ...

    capacitors maps each capacitor of the kit's topology to its Units; a lone Units is CC.
    """
    devices = topology(kit)
    missing = [name for name, *_ in devices if name not in sizes]
    extra = sorted(set(sizes) - {name for name, *_ in devices})
    if missing or extra:
        raise ValueError(f"sizes do not match the topology: missing {missing}, unknown {extra}")
    if isinstance(capacitors, Units):
        capacitors = {"CC": capacitors}
    plates = CAPACITORS[getattr(kit, "name", kit)]
    if set(capacitors) != set(plates):
        raise ValueError(f"capacitors {sorted(capacitors)} do not match the topology's {sorted(plates)}")

    placed = []
    for name, kind, drain, gate, source, body in devices:
        size = sizes[name]
        for index in range(size.count):
            label = name if size.count == 1 else f"{name}_{index}"
            placed.append(schematic.Device(label, kind, drain, gate, source, body,
                                           size.w, size.l, size.fingers))
    for name, (top, bottom) in plates.items():
        units = capacitors[name]
        for index in range(units.count):
            placed.append(schematic.Capacitor(f"{name}_{index}", top, bottom, units.w, units.l))
    return placed


def write(path, sizes, capacitors, generator, kit="sky130"):
    kit = zamtile.kit(getattr(kit, "name", kit))
    schematic.write(kit, path, instances(sizes, capacitors, kit.name), PORTS, generator=generator)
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


def joined_lines(text):
    """The lines of a SPICE netlist with every continuation line joined to the one before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(path, cell="fcota", ports=PORTS, subcircuits=()):
    """Every device of a subcircuit in an xschem netlist, continuation lines joined.

    Instances of the cells named in subcircuits, the project's own blocks placed inside, are
    left out, so that each block reads only the devices it draws itself.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such netlist, run make netlists") from None
    inside, found = False, {}
    for line in joined_lines(text):
        # quoted expressions (junction areas) hold spaces and no size that the layout needs
        fields = re.sub(r"'[^']*'", "''", line).split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == cell
            if inside and fields[2:] != ports:
                raise ValueError(f"{path}: {cell} ports {fields[2:]}, expected {ports}")
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not fields[0].upper().startswith("X"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        positional = [field for field in fields if "=" not in field]
        if positional[-1] in subcircuits:
            continue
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
        raise ValueError(f"{path}: no instance in a subcircuit {cell}")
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

    for left, right in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10")):
        if sizes[left] != sizes[right]:
            raise ValueError(f"{left} and {right} differ, so they cannot be one matched primitive")
    if fingers("M3") != fingers("M5") or fingers("M7") != fingers("M9"):
        raise ValueError("a cascode must have as many fingers as the device under it")

    def single(name, kind, cell):
        w, l, nf, count = sizes[name]
        return zamtile.device(kit, w=round(w / nf, 4), l=l, fingers=nf, units=count, device=kind, name=cell)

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
        "tail": (single("M0", "pmos", "fcota_tail"),
                 {"d": "tail", "g": "vbp", "s": "vdd", "b": "vdd"}, {"A": "M0"}),
        "tail_ref": (single("MB2", "pmos", "fcota_tail_ref"), {"d": "vbp", "g": "vbp", "s": "vdd", "b": "vdd"},
                     {"A": "MB2"}),
        "vcn_source": (single("MB4", "pmos", "fcota_vcn_source"), {"d": "vcn", "g": "vbp", "s": "vdd", "b": "vdd"},
                       {"A": "MB4"}),
        "nbias": (zamtile.mirror(kit, w=finger("MB0"), l=length("MB0"), fingers=reference[2],
                                 ratio=f"{reference[3]}:{branch[3]}", device="nmos", pattern="ABBA",
                                 name="fcota_nbias"),
                  {"in": "ibias", "out": "vbp", "s": "vss", "b": "vss"}, {"A": "MB0", "B": "MB1"}),
        "vcp_sink": (single("MB6", "nmos", "fcota_vcp_sink"), {"d": "vcp", "g": "ibias", "s": "vss", "b": "vss"},
                     {"A": "MB6"}),
        "vcn_diode": (single("MB3", "nmos", "fcota_vcn_diode"), {"d": "vcn", "g": "vcn", "s": "vss", "b": "vss"},
                      {"A": "MB3"}),
        "vcp_diode": (single("MB7", "pmos", "fcota_vcp_diode"), {"d": "vcp", "g": "vcp", "s": "vcs", "b": "vdd"},
                      {"A": "MB7"}),
        "vcp_lower": (single("MB5", "pmos", "fcota_vcp_lower"), {"d": "vcs", "g": "vcp", "s": "vdd", "b": "vdd"},
                      {"A": "MB5"}),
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

    # --------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------

    # CC on the left with its spines facing the amplifier, the sinks and cascodes beside it
    cc = add("cc", 0.0, 0.0)
    sinks = add("sinks", cc.bbox[2] + GAP, 0.0)

    # the input pair over the sinks, so that the folding nodes run straight down
    middle = sinks.bbox[3] + GAP
    pair = add("pair", sinks.bbox[0], middle)
    mirror = add("mirror", pair.bbox[2] + GAP, middle)

    # the NMOS bias stacked right of the sinks
    y = 0.0
    for name in ("nbias", "vcp_sink", "vcn_diode"):
        add(name, sinks.bbox[2] + GAP, y)
        y = placed[name].bbox[3] + GAP
    nbias, vcp_sink, vcn_diode = placed["nbias"], placed["vcp_sink"], placed["vcn_diode"]

    # the tail over the pair, the PMOS bias beside it
    top = max(pair.bbox[3], mirror.bbox[3]) + GAP
    x = pair.bbox[0]
    for name in ("tail", "tail_ref", "vcn_source", "vcp_lower", "vcp_diode"):
        add(name, x, top)
        x = placed[name].bbox[2] + GAP
    tail, tail_ref, vcn_source = placed["tail"], placed["tail_ref"], placed["vcn_source"]
    vcp_lower, vcp_diode = placed["vcp_lower"], placed["vcp_diode"]

    # --------------------------------------------------------------
    # Routes
    # --------------------------------------------------------------

    def at(instance, offset):
        return instance.bbox[0] + offset

    def on(instance, share):
        """A place along a single device's tracks, as a share of their length."""
        left, _, right, _ = instance.pin("d").box
        return round(left + 0.25 + share * (right - left - 0.5), 2)

    row_top = max(placed[name].bbox[3] for name in ("tail", "tail_ref", "vcn_source", "vcp_lower", "vcp_diode"))
    below = sinks.bbox[1] - 2.0                 # out trunk under the sinks
    ground = sinks.bbox[1] - 4.0                # vss trunk under everything
    channel = (sinks.bbox[3] + pair.bbox[1]) / 2
    upper = (max(pair.bbox[3], mirror.bbox[3]) + tail.bbox[1]) / 2
    roof = row_top + 2.0

    # folding nodes straight from the pair's lower drains to the cascodes' sources, 6 um apart
    block.connect("fold1", [pair.pin("da", 0), sinks.pin("xa", 1)], x=at(pair, 6.0))
    block.connect("fold2", [pair.pin("db", 0), sinks.pin("xb", 1)], x=at(pair, 12.0))

    # tail: the pair's sources and well up to the tail device
    block.connect("tail", [pair.pin("s", 1), pair.pin("b", 1), tail.pin("d")], x=at(pair, 10.0))

    # mirror gate node, and out down to CC, whose spine is carried under the array on metal 1
    block.connect("mir", [sinks.pin("da"), mirror.pin("in", 0)], x=at(mirror, 4.0))
    spines = {port: cc.pin(port, -1) for port in ("top1", "bot1", "gnd")}
    for port, level in (("top1", below), ("bot1", ground), ("gnd", ground)):
        spine = spines[port]
        x = spine.centre[0]
        block.wire(spine.net, "m1", x, level, x, spine.box[1] + 0.25)
        block.stack(spine.net, "m1", "m3", x, level)
    out_x = at(mirror, 6.0)
    block.connect("out", [sinks.pin("db"), mirror.pin("out")], x=out_x)
    block.wire("out", "m3", out_x, below, out_x, sinks.pin("db").centre[1])
    block.stack("out", "m3", "m4", out_x, below)
    block.stack("out", "m3", "m4", spines["top1"].centre[0], below)
    block.wire("out", "m4", spines["top1"].centre[0], below, out_x, below)

    # bias lines
    bias_x = {name: at(nbias, offset) for name, offset in
              (("ibias", 5.0), ("vbp", 10.0), ("vcn", 2.5), ("vcp", 20.0))}
    block.connect("ibias", [sinks.pin("gb"), sinks.pin("ga"), nbias.pin("in", 0), vcp_sink.pin("g")],
                  x=[sinks.pin("gb").box[2] - 1.0, sinks.pin("gb").box[2] - 1.0, bias_x["ibias"], bias_x["ibias"]],
                  trunk=sinks.bbox[1] + 6.0)
    block.connect("vbp", [tail.pin("g"), tail_ref.pin("g"), tail_ref.pin("d"), vcn_source.pin("g"),
                          nbias.pin("out")],
                  x=[at(tail, 14.0), on(tail_ref, 0.2), on(tail_ref, 0.2), on(vcn_source, 0.2), bias_x["vbp"]],
                  trunk=tail.pin("g").centre[1])
    block.connect("vcn", [sinks.pin("vc"), vcn_diode.pin("g"), vcn_diode.pin("d"), vcn_source.pin("d")],
                  x=[sinks.pin("vc").box[2] - 4.0, bias_x["vcn"], bias_x["vcn"], on(vcn_source, 0.5)],
                  trunk=channel)
    block.connect("vcp", [mirror.pin("vc"), vcp_diode.pin("g"), vcp_diode.pin("d"), vcp_lower.pin("g"),
                          vcp_sink.pin("d")],
                  x=[at(mirror, 12.0), on(vcp_diode, 0.2), on(vcp_diode, 0.2), on(vcp_lower, 0.2), bias_x["vcp"]],
                  trunk=upper)
    block.connect("vcs", [vcp_lower.pin("d"), vcp_diode.pin("s")], x=[on(vcp_lower, 0.5), on(vcp_diode, 0.5)],
                  trunk=vcp_diode.pin("s").centre[1])

    # supplies: a metal 4 rail over the top row and one under the bottom row
    rails = {
        "vdd": (roof, [([tail.pin("s")] + tail.pins("b"), at(tail, 20.0)),
                       ([tail_ref.pin("s")] + tail_ref.pins("b"), on(tail_ref, 0.8)),
                       ([vcn_source.pin("s")] + vcn_source.pins("b"), on(vcn_source, 0.8)),
                       ([vcp_lower.pin("s")] + vcp_lower.pins("b"), on(vcp_lower, 0.8)),
                       (vcp_diode.pins("b"), on(vcp_diode, 0.8)),
                       ([mirror.pin("s")] + mirror.pins("b"), at(mirror, 2.0))]),
        "vss": (ground, [([instance.pin("s")] + instance.pins("b"), at(instance, offset))
                         for instance, offset in ((sinks, 3.0), (nbias, 30.0), (vcp_sink, 26.0),
                                                  (vcn_diode, 24.0))]),
    }
    for net, (level, columns) in rails.items():
        xs = []
        for pins, x in columns:
            block.connect(net, pins, x=x)
            ends = [pin.centre[1] for pin in pins]
            reach = max(ends) if level > max(ends) else min(ends)
            block.wire(net, "m3", x, reach, x, level)
            block.stack(net, "m3", "m4", x, level)
            xs.append(x)
        if net == "vss":
            xs += [spines["bot1"].centre[0], spines["gnd"].centre[0]]
            for port in ("bot1", "gnd"):
                block.stack(net, "m3", "m4", spines[port].centre[0], level)
        block.wire(net, "m4", min(xs), level, max(xs), level)

    # inputs on short metal 3 pads
    block.connect("inp", [pair.pin("ga", 0)], x=at(pair, 2.5))
    block.connect("inn", [pair.pin("gb", 0)], x=at(pair, 4.0))

    # --------------------------------------------------------------
    # Labels: the ports, and the nodes that the benches probe
    # --------------------------------------------------------------

    for net, layer in (("vdd", "m4"), ("vss", "m4"), ("ibias", "m4"), ("inp", "m3"), ("inn", "m3"),
                       ("out", "m3"), ("fold1", "m3"), ("fold2", "m3")):
        block.label(net, layer, *block.point(net, layer))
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
