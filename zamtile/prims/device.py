# ----------------------------------------------------------------------
# device.py    single transistor in units, for bias devices
# ----------------------------------------------------------------------

from zamtile import devices, schematic
from zamtile.array import Row
from zamtile.primitive import (CORE, GUARDS, build, check_choice, check_count, check_size, fingers_per_unit, make_unit,
                               with_dummies)


def device(kit, w, l, fingers=2, units=1, device="nmos", dummies=1, guard="ring", name="device"):
    """A lone transistor in one row of equal units; w per finger, fingers per unit."""
    device = check_choice("device", device, CORE)
    w = check_size(kit, device, "w", w, "min_w")
    l = check_size(kit, device, "l", l, "min_l")
    fingers = check_count("fingers", fingers)
    units = check_count("units", units)
    dummies = check_count("dummies", dummies, least=0)
    guard = check_choice("guard", guard, GUARDS)

    unit_fingers = fingers_per_unit(kit, device, fingers, l)
    count = units * (fingers // unit_fingers)
    split = None
    if unit_fingers != fingers:
        split = {"units": {"A": count}, "fingers_per_unit": unit_fingers}

    spec = devices.DeviceSpec(device, w, l, unit_fingers)
    nets = {"A": ("s", "d", "g")}
    rows = [Row(spec, [make_unit(group, nets, unit_fingers) for group in with_dummies(["A"] * count, dummies)])]

    total = fingers * units
    schematic_devices = [schematic.Device("MA", device, "d", "g", "s", "b", w * total, l, total)]
    parameters = dict(kit=kit.name, device=device, w=w, l=l, fingers=fingers, units=units, dummies=dummies,
                      guard=guard)
    return build(kit, "device", name, parameters, rows, ["s", "d", "g", "b"], ["d", "g", "s", "b"],
                 schematic_devices, device, guard, {"A": False}, split=split, matched=[])
