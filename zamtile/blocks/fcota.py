# ----------------------------------------------------------------------
# fcota.py    folded-cascode amplifier topology and schematic, SKY130
# ----------------------------------------------------------------------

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
