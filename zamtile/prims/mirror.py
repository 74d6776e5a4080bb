# ----------------------------------------------------------------------
# mirror.py    current mirror, plain or wide-swing cascode
# ----------------------------------------------------------------------

from zamtile import devices, schematic
from zamtile.array import Row
from zamtile.errors import ParameterError
from zamtile.primitive import (CORE, GUARDS, build, check_choice, check_count, check_size, fingers_per_unit, make_unit,
                               parse_ratio, spread, symmetric_order, with_dummies)

PATTERNS = ("ABBA", "ABAB")


def mirror(kit, w, l, ratio="1:1", fingers=2, device="nmos", pattern="ABBA", dummies=1, guard="ring",
           cascode_w=None, cascode_l=None, name="mirror"):
    """Current mirror, diode A and output B in equal units, optionally with a wide-swing cascode."""
    device = check_choice("device", device, CORE)
    w = check_size(kit, device, "w", w, "min_w")
    l = check_size(kit, device, "l", l, "min_l")
    first, second = parse_ratio(ratio)
    fingers = check_count("fingers", fingers)
    pattern = check_choice("pattern", pattern, list(PATTERNS))
    dummies = check_count("dummies", dummies, least=0)
    guard = check_choice("guard", guard, GUARDS)
    if (cascode_w is None) != (cascode_l is None):
        raise ParameterError("cascode_w" if cascode_w is None else "cascode_l", None,
                             "both cascode sizes, or neither")
    cascode = cascode_w is not None
    if cascode:
        cascode_w = check_size(kit, device, "cascode_w", cascode_w, "min_w")
        cascode_l = check_size(kit, device, "cascode_l", cascode_l, "min_l")

    shortest = min(l, cascode_l) if cascode else l
    unit_fingers = fingers_per_unit(kit, device, fingers, shortest)
    per_unit = fingers // unit_fingers
    counts = {"A": first * per_unit, "B": second * per_unit}

    # odd counts on both sides cannot mirror about the centre, so such units are halved
    if pattern == "ABBA" and counts["A"] % 2 and counts["B"] % 2:
        if unit_fingers % 2:
            raise ParameterError("fingers", fingers,
                                 f"an even number for pattern ABBA with ratio {first}:{second}")
        counts = {"A": 2 * counts["A"], "B": 2 * counts["B"]}
        unit_fingers //= 2
    split = None
    if unit_fingers != fingers:
        split = {"units": counts, "fingers_per_unit": unit_fingers}
    order = symmetric_order(counts) if pattern == "ABBA" else spread(counts)

    spec = devices.DeviceSpec(device, w, l, unit_fingers)
    if cascode:
        nets = {"A": ("s", "xa", "in"), "B": ("s", "xb", "in")}
        cascode_nets = {"A": ("xa", "in", "vc"), "B": ("xb", "out", "vc")}
        cascode_spec = devices.DeviceSpec(device, cascode_w, cascode_l, unit_fingers)
        rows = [Row(spec, [make_unit(group, nets, unit_fingers) for group in with_dummies(order, dummies)]),
                Row(cascode_spec, [make_unit(group, cascode_nets, unit_fingers, suffix="C")
                                   for group in with_dummies(order, dummies)], "cascode_w")]
        # in and out keep to the outer tracks of the cascode channel, so that the other
        # branch's node never runs beside the gate node or the output
        net_order = ["s", "in", "xa", "xb", "out", "vc", "b"]
        ports = ["in", "out", "vc", "s", "b"]
    else:
        nets = {"A": ("s", "in", "in"), "B": ("s", "out", "in")}
        rows = [Row(spec, [make_unit(group, nets, unit_fingers) for group in with_dummies(order, dummies)])]
        net_order = ["s", "in", "out", "b"]
        ports = ["in", "out", "s", "b"]

    total = {"A": first * fingers, "B": second * fingers}
    schematic_devices = [
        schematic.Device("MA", device, "xa" if cascode else "in", "in", "s", "b", w * total["A"], l, total["A"]),
        schematic.Device("MB", device, "xb" if cascode else "out", "in", "s", "b", w * total["B"], l, total["B"]),
    ]
    if cascode:
        schematic_devices += [
            schematic.Device("MAC", device, "in", "vc", "xa", "b", cascode_w * total["A"], cascode_l, total["A"]),
            schematic.Device("MBC", device, "out", "vc", "xb", "b", cascode_w * total["B"], cascode_l, total["B"]),
        ]
    parameters = dict(kit=kit.name, device=device, w=w, l=l, ratio=f"{first}:{second}", fingers=fingers,
                      pattern=pattern, dummies=dummies, guard=guard, cascode_w=cascode_w, cascode_l=cascode_l)
    common = pattern == "ABBA"
    promises = {"A": common, "B": common}
    matched = [["A", "B"]]
    if cascode:
        promises.update({"AC": common, "BC": common})
        matched.append(["AC", "BC"])
    return build(kit, "mirror", name, parameters, rows, net_order, ports, schematic_devices, device, guard,
                  promises, split=split, matched=matched)

