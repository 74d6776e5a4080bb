# ----------------------------------------------------------------------
# pair.py    matched pair with a shared source
# ----------------------------------------------------------------------

from zamtile import devices, schematic
from zamtile.array import Row
from zamtile.primitive import (GUARDS, ParameterError, build, check_choice, check_count, check_size, make_unit,
                               fingers_per_unit, with_dummies)

PATTERNS     = {"ABAB": 2, "ABBA": 4, "two-row": 8}
UNIT_FINGERS = 2


def pair(kit, w, l, fingers=4, device="nmos", pattern="ABBA", dummies=1, guard="ring", name="pair"):
    """Matched pair A and B with a shared source; w per finger, fingers per device."""
    device = check_choice("device", device, sorted(kit.devices))
    w = check_size(kit, device, "w", w, "min_w")
    l = check_size(kit, device, "l", l, "min_l")
    pattern = check_choice("pattern", pattern, list(PATTERNS))
    fingers = check_count("fingers", fingers)
    step = PATTERNS[pattern]
    if fingers % step:
        raise ParameterError("fingers", fingers, f"a multiple of {step} for pattern {pattern}")
    dummies = check_count("dummies", dummies, least=0)
    guard = check_choice("guard", guard, GUARDS)

    unit_fingers = fingers_per_unit(kit, device, UNIT_FINGERS, l)
    units = fingers // unit_fingers
    if pattern == "ABAB":
        orders = [["A", "B"] * units]
    elif pattern == "ABBA":
        orders = [["A", "B", "B", "A"] * (units // 2)]
    else:
        orders = [["A", "B", "B", "A"] * (units // 4), ["B", "A", "A", "B"] * (units // 4)]

    spec = devices.DeviceSpec(device, w, l, unit_fingers)
    nets = {"A": ("s", "da", "ga"), "B": ("s", "db", "gb")}
    rows = [Row(spec, [make_unit(group, nets, unit_fingers) for group in with_dummies(order, dummies)])
            for order in orders]
    schematic_devices = [
        schematic.Device("MA", device, "da", "ga", "s", "b", w * fingers, l, fingers),
        schematic.Device("MB", device, "db", "gb", "s", "b", w * fingers, l, fingers),
    ]
    parameters = dict(kit=kit.name, device=device, w=w, l=l, fingers=fingers, pattern=pattern,
                      dummies=dummies, guard=guard)
    common = pattern in ("ABBA", "two-row")
    return build(kit, "pair", name, parameters, rows, ["s", "da", "db", "ga", "gb", "b"],
                  ["da", "db", "ga", "gb", "s", "b"], schematic_devices, device, guard,
                  {"A": common, "B": common}, split=None, matched=[["A", "B"]])

