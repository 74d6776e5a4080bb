# ----------------------------------------------------------------------
# fcota.py    folded-cascode amplifier schematic, SKY130
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import zamtile
from zamtile import schematic

PORTS = ["vdd", "vss", "inp", "inn", "out", "ibias"]

# --------------------------------------------------------------------
# Devices of the first sizing (doc/fcota.rst, Section 2)
# --------------------------------------------------------------------

# name, kind, drain, gate, source, body, total W (um), L (um), fingers, instances
#
# The SKY130 models take at most 100 um of total width in one instance, so the tail and the
# input pair are repeated instances of one unit, never one instance with m=.
DEVICES = [
    # bias from 10 uA sunk at ibias
    ("MB0", "nmos", "ibias", "ibias", "vss",  "vss",  5.0,   8.0, 1,  1),
    ("MB1", "nmos", "vbp",   "ibias", "vss",  "vss",  2.5,   8.0, 1,  1),
    ("MB2", "pmos", "vbp",   "vbp",   "vdd",  "vdd",  8.73,  1.0, 1,  1),
    ("MB3", "nmos", "vcn",   "vcn",   "vss",  "vss",  1.0,   8.0, 1,  1),
    ("MB4", "pmos", "vcn",   "vbp",   "vdd",  "vdd",  8.73,  1.0, 1,  1),
    ("MB5", "pmos", "vcp",   "vcp",   "vdd",  "vdd",  0.5,   3.0, 1,  1),
    ("MB6", "nmos", "vcp",   "ibias", "vss",  "vss",  2.5,   8.0, 1,  1),

    # tail, input pair with its well on the common source, sinks
    ("M0",  "pmos", "tail",  "vbp",   "vdd",  "vdd",  54.0,  1.0, 4,  8),
    ("M1",  "pmos", "fold1", "inp",   "tail", "tail", 30.0,  0.5, 2,  16),
    ("M2",  "pmos", "fold2", "inn",   "tail", "tail", 30.0,  0.5, 2,  16),
    ("M3",  "nmos", "fold1", "ibias", "vss",  "vss",  65.0,  8.0, 13, 1),
    ("M4",  "nmos", "fold2", "ibias", "vss",  "vss",  65.0,  8.0, 13, 1),

    # cascodes and the wide-swing PMOS mirror
    ("M5",  "nmos", "mir",   "vcn",   "fold1", "vss", 36.0,  1.2, 6,  1),
    ("M6",  "nmos", "out",   "vcn",   "fold2", "vss", 36.0,  1.2, 6,  1),
    ("M7",  "pmos", "a",     "mir",   "vdd",  "vdd",  36.0,  1.0, 3,  1),
    ("M8",  "pmos", "b",     "mir",   "vdd",  "vdd",  36.0,  1.0, 3,  1),
    ("M9",  "pmos", "mir",   "vcp",   "a",    "vdd",  48.0,  1.2, 8,  1),
    ("M10", "pmos", "out",   "vcp",   "b",    "vdd",  48.0,  1.2, 8,  1),
]

# compensation capacitor CC: ten MIM units from out to vss, as the caparray draws it
COMPENSATION = {"top": "out", "bottom": "vss", "w": 19.0, "l": 19.0, "units": 10}


def instances():
    """Every schematic instance, repeated units named NAME_0, NAME_1, ..."""
    placed = []
    for name, kind, drain, gate, source, body, w, l, fingers, count in DEVICES:
        for index in range(count):
            label = name if count == 1 else f"{name}_{index}"
            placed.append(schematic.Device(label, kind, drain, gate, source, body, w, l, fingers))
    for index in range(COMPENSATION["units"]):
        placed.append(schematic.Capacitor(f"CC_{index}", COMPENSATION["top"], COMPENSATION["bottom"],
                                          COMPENSATION["w"], COMPENSATION["l"]))
    return placed


def write(path):
    kit = zamtile.kit("sky130")
    schematic.write(kit, path, instances(), PORTS, generator="zamtile/fcota.py")
    return Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.fcota",
                                     description="Writes the fcota schematic of SKY130.")
    parser.add_argument("output", help="xschem schematic to write, as xschem/sky130/fcota.sch")
    arguments = parser.parse_args(argv)
    write(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
