# ----------------------------------------------------------------------
# csa.py    charge amplifier front end, topology and schematic
# ----------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import zamtile
import zamtile.prims.switch
from zamtile import schematic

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.blocks.csa",
                                     description="Writes the front-end schematic of a kit.")
    parser.add_argument("--kit", default="sky130", choices=sorted(SIZES))
    parser.add_argument("--write", required=True, metavar="FILE.sch")
    arguments = parser.parse_args(argv)
    write(arguments.write, arguments.kit)
    print(arguments.write)
    return 0


if __name__ == "__main__":
    sys.exit(main())
