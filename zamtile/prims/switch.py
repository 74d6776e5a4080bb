# ----------------------------------------------------------------------
# switch.py    transmission gate with its own inverter (stand-in)
# ----------------------------------------------------------------------

import math

from zamtile import schematic

KINDS = {"sky130": ("nmos_lvt", "pmos_lvt"), "sg13g2": ("nmos", "pmos")}


def switch_devices(kit, wn, wp, l, fingers=1):
    nmos, pmos = KINDS[kit.name]
    inverter = max(1, math.ceil(fingers / 4))
    return [
        schematic.Device("MN",  nmos, "b",   "on",  "a",   "vss", wn * fingers, l, fingers),
        schematic.Device("MP",  pmos, "b",   "onb", "a",   "vdd", wp * fingers, l, fingers),
        schematic.Device("MIN", nmos, "onb", "on",  "vss", "vss", wn * inverter, l, inverter),
        schematic.Device("MIP", pmos, "onb", "on",  "vdd", "vdd", wp * inverter, l, inverter),
    ]
