# ----------------------------------------------------------------------
# csa.py    charge amplifier front end, topology, schematic and layout
# ----------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import zamtile
import zamtile.prims.switch
from zamtile import schematic
from zamtile.block import Pin
from zamtile.blocks import fcota

PORTS = ["vdd", "vss", "ibias", "vref", "vcm", "vsp", "vsn", "vf", "clear", "autozero", "sense", "drive",
         "ena", "enb", "top", "bot", "mass", "vha", "vhs"]

# --------------------------------------------------------------------
# Topology
# --------------------------------------------------------------------

# name, role, a, b, control line. A switch that is closed in two or three phases is one switch
# for each phase line in parallel, because the front end has no logic of its own.
SWITCHES = [
    # inn to vref and CF's output plate to vcm in clear and drive
    ("SR1", "reset",     "inn",  "vref", "clear"),
    ("SR2", "reset",     "inn",  "vref", "drive"),
    ("SV1", "vcm",       "cfo",  "vcm",  "clear"),
    ("SV2", "vcm",       "cfo",  "vcm",  "drive"),

    # CF between inn and out in autozero and sense
    ("SL1", "loop",      "cfo",  "out",  "autozero"),
    ("SL2", "loop",      "cfo",  "out",  "sense"),

    # samples
    ("SHA", "hold",      "out",  "vha",  "autozero"),
    ("SHS", "hold",      "out",  "vhs",  "sense"),

    # proof mass to inn while at vref, to vf in drive
    ("SM1", "mass",      "mass", "inn",  "clear"),
    ("SM2", "mass",      "mass", "inn",  "autozero"),
    ("SM3", "mass",      "mass", "inn",  "sense"),
    ("SF",  "force",     "mass", "vf",   "drive"),

    # electrodes, at vsp and vsn only
    ("SE1", "electrode", "top",  "vsp",  "ena"),
    ("SE2", "electrode", "top",  "vsn",  "enb"),
    ("SE3", "electrode", "bot",  "vsn",  "ena"),
    ("SE4", "electrode", "bot",  "vsp",  "enb"),
]

# unit MIM capacitors: name, top plate, bottom plate, units
CAPACITORS = [
    ("CF",  "inn", "cfo", 10),
    ("CHA", "vha", "vss", 5),
    ("CHS", "vhs", "vss", 5),
]

AMPLIFIER = {"vdd": "vdd", "vss": "vss", "inp": "vref", "inn": "inn", "out": "out", "ibias": "ibias"}


@dataclass(frozen=True)
class SwitchSize:
    wn: float           # um, one finger
    wp: float           # um, one finger
    l: float            # um
    fingers: int


# Sizes at ss_cold (front-end datasheet, Section 3): seven time constants of each load within its
# phase at the highest on-resistance of the levels passed, and the loop switches' poles five
# times above beta f_u.
SIZES = {
    "sky130": {
        "reset":     SwitchSize(8, 8, 0.35, 2),
        "vcm":       SwitchSize(2, 2, 0.35, 1),
        "loop":      SwitchSize(4, 4, 0.35, 1),
        "hold":      SwitchSize(0.5, 0.5, 0.35, 1),
        "mass":      SwitchSize(8, 8, 0.35, 2),
        "force":     SwitchSize(4, 4, 0.35, 1),
        "electrode": SwitchSize(8, 8, 0.35, 1),
    },
}

# the unit of every MIM capacitor of the front end and of the testbench's sense capacitors
UNITS = {"sky130": (6.9, 6.9)}

# What each switch passes and drives, for the sizing rules. Levels are names of the front
# end's levels at a corner (vref, vcm, vsp, vsn, vf) or vcm - band and vcm + band, the output's
# range (band as in the fcota testbenches). load is the capacitance that the switch charges,
# time the part of its phase in which it must settle (ns), and behind the capacitance in
# series with a loop switch, which sets its pole; None outside the loop.
@dataclass(frozen=True)
class Role:
    levels: tuple       # the lowest and highest level passed, or the levels passed
    load: float         # pF
    time: float         # ns
    behind: float       # pF, or None


ROLES = {
    # inn jumps towards vf when the mass joins it at the start of clear, and the electrode
    # swap at 45 to 55 ns must settle by the end of clear
    "reset":     Role(("vref", "vf"), 4.7, 95, None),
    "vcm":       Role(("vcm - band", "vcm + band"), 1.0, 150, None),
    # CF in series with the input node: CS1 + CS2 and the pair's 0.7 pF
    "loop":      Role(("vcm - band", "vcm + band"), 1.0, 240, 0.82),
    "hold":      Role(("vcm - band", "vcm + band"), 0.5, 240, None),
    "mass":      Role(("vref", "vf"), 4.0, 95, 4.0),
    "force":     Role(("vref", "vf"), 4.0, 280, None),
    "electrode": Role(("vsn", "vsp"), 2.1, 290, None),
}


def switch_devices(kit, size, name, a, b, control):
    """The four devices of one switch, named and wired for the front end."""
    devices = zamtile.prims.switch.switch_devices(kit, size.wn, size.wp, size.l, size.fingers)
    nets = {"a": a, "b": b, "on": control, "vdd": "vdd", "vss": "vss", "onb": f"{name.lower()}_onb"}
    return [schematic.Device(f"{name}_{device.name}", device.kind, nets[device.drain], nets[device.gate],
                             nets[device.source], nets[device.body], device.w, device.l, device.nf)
            for device in devices]


# --------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------

def instances(kit, sizes=None, capacitors=None, symbol=None):
    kit = zamtile.kit(getattr(kit, "name", kit))
    sizes = sizes or SIZES[kit.name]
    capacitors = capacitors or CAPACITORS
    w, l = UNITS[kit.name]
    symbol = Path(symbol) if symbol else Path("xschem") / kit.name / "fcota.sym"

    placed = [schematic.Subcircuit("x1", "fcota.sym", symbol, AMPLIFIER)]
    for name, top, bottom, units in capacitors:
        placed += [schematic.Capacitor(f"{name}_{index}", top, bottom, w, l) for index in range(units)]
    for name, role, a, b, control in SWITCHES:
        placed += switch_devices(kit, sizes[role], name, a, b, control)
    return placed


def write(path, kit="sky130", generator="zamtile/blocks/csa.py"):
    kit = zamtile.kit(getattr(kit, "name", kit))
    symbol = Path(path).with_name("fcota.sym")
    schematic.write(kit, path, instances(kit, symbol=symbol), PORTS, generator=generator)
    return Path(path)


# --------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------

def read_sizes(kit, netlist):
    """Switch sizes by role and capacitor units by name, read from the xschem netlist of csa.

    Every switch must hold the four devices that the switch primitive draws at the size that
    its MN and MP give, and every capacitor's units one size.
    """
    found = fcota.read_netlist(netlist, cell="csa", ports=PORTS, subcircuits=("fcota",))
    sizes = {}
    for name, role, *_ in SWITCHES:
        try:
            mn, mp = found[f"{name}_MN"], found[f"{name}_MP"]
        except KeyError:
            raise ValueError(f"{netlist}: switch {name} has no MN or MP") from None
        if mn.l != mp.l or mn.nf != mp.nf:
            raise ValueError(f"{netlist}: MN and MP of {name} differ in length or fingers")
        size = SwitchSize(round(mn.w / mn.nf, 4), round(mp.w / mp.nf, 4), mn.l, mn.nf)
        expected = switch_devices(kit, size, name, "a", "b", "on")
        drawn = {device.name: device for device in expected}
        for device in drawn.values():
            there = found.get(device.name)
            if there is None or (there.w, there.l, there.nf) != (device.w, device.l, device.nf):
                raise ValueError(f"{netlist}: {device.name} is not the switch primitive's device at {size}")
        if sizes.setdefault(role, size) != size:
            raise ValueError(f"{netlist}: the {role} switches differ in size")
    capacitors = {}
    for name, *_ in CAPACITORS:
        units = [device for key, device in found.items() if key.rsplit("_", 1)[0] == name]
        if not units or len({(unit.w, unit.l) for unit in units}) != 1:
            raise ValueError(f"{netlist}: capacitor {name} has no units or units of two sizes")
        capacitors[name] = Units(units[0].w, units[0].l, len(units))
    return sizes, capacitors


@dataclass(frozen=True)
class Units:
    w: float            # um
    l: float            # um
    count: int


# --------------------------------------------------------------------
# Layout
# --------------------------------------------------------------------

GAP   = 2.0         # um between neighbouring primitives of the switch row
PITCH = 1.5         # um between trunks of the buses

# Nets of the bus between fcota and the switch row, from fcota up. inn lies lowest, so that no
# other trunk lies between its riser from the amplifier and its own trunk. A held sample lies
# between lines at a fixed level, so that neither out nor the other sample couples into it.
LOWER = ("inn", "vref", "cfo", "out", "vcm", "vha", "vss", "vhs", "vf", "mass", "vdd")

# Phase and electrode lines run in the bus above the row, on the side away from inn
UPPER = ("clear", "autozero", "sense", "drive", "ena", "enb", "top", "bot", "vsp", "vsn")

# the switch row from left to right, CF among the switches that join inn
ROW = ("SV1", "SV2", "SL1", "SL2", "CF", "SM1", "SM2", "SM3", "SR1", "SR2", "SF",
       "SE1", "SE2", "SE3", "SE4", "SHA", "SHS", "CHA", "CHS")

# Every capacitor is an array of its own. CHa and CHs are kept apart, because interleaved units
# couple the two samples through the wiring between their plates.
ARRAYS = {name for name, *_ in CAPACITORS}


def plate_columns(array):
    """Where each port of a capacitor array leaves it downwards, in um from its left edge.

    A port with a metal 1 spine leaves along the spine; one of a single row has no spine, so
    its track is carried out to a column left of the array, 1.5 um apart.
    """
    left = array.cell.dbbox().left
    columns, outside = {}, 0
    for port in array.ports:
        spines = [box for layer, box in array.pins[port] if layer == "m1"]
        if spines:
            columns[port] = (spines[-1][0] + spines[-1][2]) / 2 - left
        else:
            outside += 1
            columns[port] = -1.5 * outside
    return columns


def layout(kit, netlist, amplifier_netlist):
    """csa drawn from the switch and caparray primitives around fcota placed whole."""
    sizes, capacitors = read_sizes(kit, netlist)
    amplifier, _ = fcota.layout(kit, amplifier_netlist)
    block = zamtile.Block(kit, "csa", PORTS)
    placed = {}

    # --------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------

    # fcota at the bottom, the lower bus over it, then the row of switches and capacitors
    amp = placed["x1"] = block.add(amplifier, 0, 0, dict(AMPLIFIER), name="x1")
    lower = {net: amp.bbox[3] + 2.5 + index * PITCH for index, net in enumerate(LOWER)}
    row = lower[LOWER[-1]] + 4.0

    switches = {name: (role, a, b, control) for name, role, a, b, control in SWITCHES}
    plates = {name: (top, bottom) for name, top, bottom, _ in CAPACITORS}
    primitives = {}
    for role, size in sizes.items():
        primitives[role] = zamtile.switch(kit, wn=size.wn, wp=size.wp, l=size.l, fingers=size.fingers,
                                          name=f"csa_{role}")
    x = 0.0
    for name in ROW:
        if name in switches:
            role, a, b, control = switches[name]
            nets = {"a": a, "b": b, "on": control, "vdd": "vdd", "vss": "vss"}
            placed[name] = block.add(primitives[role], x, row, nets, name=name.lower(),
                                     devices={"MN": f"{name}_MN", "MP": f"{name}_MP",
                                              "MIN": f"{name}_MIN", "MIP": f"{name}_MIP"})
        else:
            top, bottom = plates[name]
            units = capacitors[name]
            array = zamtile.caparray(kit, units=[units.count], w=units.w, l=units.l, dummies=1,
                                     name=f"csa_{name.lower()}")
            columns = plate_columns(array)
            if top == "inn":
                # CF's top-plate riser over the amplifier's inn riser, so that inn runs straight up
                target = amp.pin("inn").centre[0] - columns["top1"]
                if target < x:
                    raise ValueError("the switches left of CF reach past the amplifier's inn riser")
                x = target
            else:
                # room for the columns that leave a single-row array on its left
                x += max(0.0, -min(columns.values()))
            placed[name] = block.add(array, x, row, {"top1": top, "bot1": bottom, "gnd": "vss"},
                                     name=name.lower(), devices={"C1": name})
        x = placed[name].bbox[2] + GAP
    upper = {net: max(instance.bbox[3] for instance in placed.values()) + 2.5 + index * PITCH
             for index, net in enumerate(UPPER)}

    # --------------------------------------------------------------
    # Risers
    # --------------------------------------------------------------

    pins = {net: [] for net in LOWER + UPPER}
    places = {net: [] for net in LOWER + UPPER}

    def riser(pin, place):
        pins[pin.net].append(pin)
        places[pin.net].append(place)

    # the amplifier's pins: inn and vref straight up from the input pair, out from its riser
    # between the sinks and the mirror, the supplies from their rails
    riser(amp.pin("inn"), None)
    riser(amp.pin("inp"), None)
    out = max(amp.pins("out"), key=lambda pin: pin.box[3] - pin.box[1])
    riser(out, out.box[3] - 0.25)
    vss = max((pin for pin in amp.pins("vss") if pin.layer == "m3" and pin.box[3] - pin.box[1] > 10),
              key=lambda pin: pin.box[0])
    riser(vss, vss.box[3] - 0.25)

    for name in ROW:
        instance = placed[name]
        left = instance.origin[0]
        if name in ARRAYS:
            # spines carried down on metal 1 under the array, then up the stack to the bus; a net
            # of a single row has no spine, so its track is carried out to the left of the array
            for port, offset in plate_columns(instance.primitive).items():
                column = instance.bbox[0] + offset
                spines = [pin for pin in instance.pins(port) if pin.layer == "m1"]
                if spines:
                    level = instance.bbox[1] - 1.0
                    block.wire(spines[-1].net, "m1", column, level, column, spines[-1].box[1] + 0.25)
                    block.stack(spines[-1].net, "m1", "m3", column, level)
                else:
                    track = instance.pin(port, 0)
                    level = track.centre[1]
                    block.wire(track.net, "m2", column, level, track.box[0] + 0.25, level)
                    block.stack(track.net, "m2", "m3", column, level)
                half = kit.rule("route_width", "m3") / 2
                riser(Pin(instance.name, port, instance.nets[port], "m3",
                          (column - half, level - half, column + half, level + half)), None)
            continue

        # a and b risers at the two ends of their tracks, so that a held sample couples little to out
        electrode = switches[name][0] == "electrode"
        track = instance.pin("b", 1 if electrode else 0)
        riser(instance.pin("a", 1 if electrode else 0), left + 0.5)
        riser(track, track.box[2] - 0.5)
        riser(instance.pin("vss", 0), track.box[2] + 1.0)
        riser(instance.pin("vdd", 0), track.box[2] + 2.5)
        column = instance.pins("on")[-1]
        riser(column, column.box[3] - 0.25)

    # the amplifier's supply rises where its rail lies farthest from every riser of the row
    rail = amp.pin("vdd")
    def riser_x(pin, place):
        along = pin.box[2] - pin.box[0] >= pin.box[3] - pin.box[1]
        return place if along and place is not None else pin.centre[0]

    taken = [riser_x(pin, place) for net in LOWER for pin, place in zip(pins[net], places[net])]
    spots = [rail.box[0] + 1.0 + 0.5 * step for step in range(int((rail.box[2] - rail.box[0] - 2.0) / 0.5) + 1)]
    riser(rail, max(spots, key=lambda spot: min(abs(spot - other) for other in taken)))

    # --------------------------------------------------------------
    # Trunks
    # --------------------------------------------------------------

    for net in LOWER + UPPER:
        trunk = lower.get(net, upper.get(net))
        block.connect(net, pins[net], x=places[net], trunk=trunk)

    # ibias straight down from the amplifier's bias trunk, to a pad under the block
    bias = amp.pin("ibias")
    column = bias.box[0] + 6.6
    block.connect("ibias", [bias], x=column)
    block.wire("ibias", "m3", column, bias.centre[1], column, amp.bbox[1] - 2.0)

    # --------------------------------------------------------------
    # Labels: the ports, and the nodes that the benches probe
    # --------------------------------------------------------------

    for net in PORTS:
        layer = "m4" if block.boxes.get("m4", {}).get(net) else "m3"
        block.label(net, layer, *block.point(net, layer))
    for net in ("inn", "cfo", "out"):
        block.label(net, "m4", *block.point(net, "m4"))
    return block, placed


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.blocks.csa",
                                     description="Writes the front-end schematic of a kit, or draws its layout.")
    parser.add_argument("--kit", default="sky130", choices=sorted(SIZES))
    parser.add_argument("--write", metavar="FILE.sch", help="writes the schematic from the topology")
    parser.add_argument("--layout", nargs=2, metavar=("CSA.spice", "FCOTA.spice"),
                        help="draws the layout from the xschem netlists of csa and fcota")
    parser.add_argument("-o", "--output", type=Path, help="FILE.gds of the layout, with its other views beside it")
    arguments = parser.parse_args(argv)
    if bool(arguments.write) == bool(arguments.layout):
        parser.error("give exactly one of --write and --layout")
    if arguments.write:
        write(arguments.write, arguments.kit)
        print(arguments.write)
        return 0
    output = arguments.output or Path("build") / arguments.kit / "csa.gds"
    try:
        block, _ = layout(zamtile.kit(arguments.kit), *arguments.layout)
        written = block.write(output)
    except (ValueError, zamtile.ParameterError, zamtile.ToolError) as error:
        print(f"csa: {error}", file=sys.stderr)
        return 1
    for path in written.values():
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
