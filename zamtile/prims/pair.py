# ----------------------------------------------------------------------
# pair.py    matched pair with a shared source, plain or cascoded
# ----------------------------------------------------------------------

from zamtile import devices, schematic
from zamtile.array import Row
from zamtile.errors import ParameterError
from zamtile.primitive import (CORE, GUARDS, build, check_choice, check_count, check_size, fingers_per_unit, make_unit,
                               with_dummies)

PATTERNS     = {"ABAB": 2, "ABBA": 4, "two-row": 8}
UNIT_FINGERS = 2


def pair(kit, w, l, fingers=4, device="nmos", pattern="ABBA", dummies=1, guard="ring",
         cascode_w=None, cascode_l=None, name="pair"):
    """Matched pair A and B with a shared source; w per finger, fingers per device.

    With both cascode sizes, cascodes AC and BC sit in a second row above A and B, in the same order.
    """
    device = check_choice("device", device, CORE)
    w = check_size(kit, device, "w", w, "min_w")
    l = check_size(kit, device, "l", l, "min_l")
    pattern = check_choice("pattern", pattern, list(PATTERNS))
    if (cascode_w is None) != (cascode_l is None):
        raise ParameterError("cascode_w" if cascode_w is None else "cascode_l", None,
                             "both cascode sizes, or neither")
    cascode = cascode_w is not None
    if cascode and pattern == "two-row":
        raise ParameterError("pattern", pattern, "ABAB or ABBA with cascode sizes")
    fingers = check_count("fingers", fingers)
    step = PATTERNS[pattern]
    if fingers % step:
        raise ParameterError("fingers", fingers, f"a multiple of {step} for pattern {pattern}")
    dummies = check_count("dummies", dummies, least=0)
    guard = check_choice("guard", guard, GUARDS)
    if cascode:
        cascode_w = check_size(kit, device, "cascode_w", cascode_w, "min_w")
        cascode_l = check_size(kit, device, "cascode_l", cascode_l, "min_l")

    shortest = min(l, cascode_l) if cascode else l
    unit_fingers = fingers_per_unit(kit, device, UNIT_FINGERS, shortest)
    units = fingers // unit_fingers
    if pattern == "ABAB":
        orders = [["A", "B"] * units]
    elif pattern == "ABBA":
        orders = [["A", "B", "B", "A"] * (units // 2)]
    else:
        orders = [["A", "B", "B", "A"] * (units // 4), ["B", "A", "A", "B"] * (units // 4)]

    spec = devices.DeviceSpec(device, w, l, unit_fingers)
    if cascode:
        nets = {"A": ("s", "xa", "ga"), "B": ("s", "xb", "gb")}
        cascode_nets = {"A": ("xa", "da", "vc"), "B": ("xb", "db", "vc")}
        cascode_spec = devices.DeviceSpec(device, cascode_w, cascode_l, unit_fingers)
        order = with_dummies(orders[0], dummies)
        rows = [Row(spec, [make_unit(group, nets, unit_fingers) for group in order]),
                Row(cascode_spec, [make_unit(group, cascode_nets, unit_fingers, suffix="C") for group in order],
                    "cascode_w")]
        # Below the cascodes the source track parts xa from xb, and above them da lies beside xa
        # alone. Coupling between the two branches loads both folding nodes of a folded cascode,
        # whose mirror gate is da.
        net_order = ["da", "xa", "s", "db", "xb", "ga", "gb", "vc", "b"]
        ports = ["da", "db", "ga", "gb", "vc", "xa", "xb", "s", "b"]
    else:
        nets = {"A": ("s", "da", "ga"), "B": ("s", "db", "gb")}
        rows = [Row(spec, [make_unit(group, nets, unit_fingers) for group in with_dummies(order, dummies)])
                for order in orders]
        # the source track between the drains keeps them from coupling
        net_order = ["da", "s", "db", "ga", "gb", "b"]
        ports = ["da", "db", "ga", "gb", "s", "b"]

    schematic_devices = [
        schematic.Device("MA", device, "xa" if cascode else "da", "ga", "s", "b", w * fingers, l, fingers),
        schematic.Device("MB", device, "xb" if cascode else "db", "gb", "s", "b", w * fingers, l, fingers),
    ]
    if cascode:
        schematic_devices += [
            schematic.Device("MAC", device, "da", "vc", "xa", "b", cascode_w * fingers, cascode_l, fingers),
            schematic.Device("MBC", device, "db", "vc", "xb", "b", cascode_w * fingers, cascode_l, fingers),
        ]
    parameters = dict(kit=kit.name, device=device, w=w, l=l, fingers=fingers, pattern=pattern,
                      dummies=dummies, guard=guard)
    common = pattern in ("ABBA", "two-row")
    promises = {"A": common, "B": common}
    matched = [["A", "B"]]
    if cascode:
        parameters.update(cascode_w=cascode_w, cascode_l=cascode_l)
        promises.update({"AC": common, "BC": common})
        matched.append(["AC", "BC"])
    return build(kit, "pair", name, parameters, rows, net_order, ports, schematic_devices, device, guard,
                  promises, split=None, matched=matched)
