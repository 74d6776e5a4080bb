# ----------------------------------------------------------------------
# switch.py    transmission gate with its own inverter
# ----------------------------------------------------------------------

import math

from zamtile import schematic
from zamtile.primitive import check_count, check_size

FINGERS_PER_INVERTER_FINGER = 4


# --------------------------------------------------------------------
# Parameter checks and devices
# --------------------------------------------------------------------

def inverter_fingers(fingers):
    return max(1, math.ceil(fingers / FINGERS_PER_INVERTER_FINGER))


def _sizes(kit, wn, wp, l, fingers):
    wn = check_size(kit, "nmos", "wn", wn, "min_w")
    wp = check_size(kit, "pmos", "wp", wp, "min_w")
    least = "nmos" if kit.device("nmos")["min_l"] >= kit.device("pmos")["min_l"] else "pmos"
    l = check_size(kit, least, "l", l, "min_l")
    fingers = check_count("fingers", fingers)
    return wn, wp, l, fingers


def switch_devices(kit, wn, wp, l, fingers=1):
    """MN, MP, MIN and MIP of a switch, with total widths as the kit's symbols take them.

    Nothing is drawn. The parameters are checked as the primitive checks them, except the
    latch-up reach, which only the drawing knows.
    """
    wn, wp, l, fingers = _sizes(kit, wn, wp, l, fingers)
    inverter = inverter_fingers(fingers)
    return [
        schematic.Device("MN",  "nmos", "b",   "on",  "a",   "vss", round(wn * fingers, 4),  l, fingers),
        schematic.Device("MP",  "pmos", "b",   "onb", "a",   "vdd", round(wp * fingers, 4),  l, fingers),
        schematic.Device("MIN", "nmos", "onb", "on",  "vss", "vss", round(wn * inverter, 4), l, inverter),
        schematic.Device("MIP", "pmos", "onb", "on",  "vdd", "vdd", round(wp * inverter, 4), l, inverter),
    ]
