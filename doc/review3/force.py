#!/usr/bin/env python3
# --------------------------------------------------------------------
# force.py  mean electrostatic force on the proof mass per cycle
# --------------------------------------------------------------------

CYCLE_NS = 1000.0
GAP_NS = 10.0

KITS = {
    "sky130": {"vref": 0.30, "margin": 0.30, "supplies": (1.80, 1.62)},
    "sg13g2": {"vref": 0.25, "margin": 0.25, "supplies": (1.20, 1.08)},
}


def levels(kit, vdd):
    spec = KITS[kit]
    return {
        "vdd": vdd,
        "vcm": vdd / 2,
        "vsp": vdd - spec["margin"],
        "vsn": spec["margin"],
        "vref": spec["vref"],
    }


def force(top, bot, mass):
    # equal gaps, force towards the top electrode in units of C0 / (2 d)
    return (top - mass) ** 2 - (bot - mass) ** 2


# phase tables

def phases_present():
    return [
        ("clear", 0, 150, "vsp", "vsn", "vref"),
        ("autozero", 160, 400, "vsp", "vsn", "vref"),
        ("sense", 410, 700, "vsn", "vsp", "vref"),
        ("drive", 710, 990, "vsp", "vsn", "vf"),
    ]


def phases_clear_at_vcm(autozero_end=400):
    return [
        ("clear", 0, 150, "vcm", "vcm", "vref"),
        ("autozero", 160, autozero_end, "vsp", "vsn", "vref"),
        ("sense", autozero_end + GAP_NS, 700, "vsn", "vsp", "vref"),
        ("drive", 710, 990, "vsp", "vsn", "vf"),
    ]


def phases_split_clear(swap_ns):
    return [
        ("clear, swapped", 0, swap_ns, "vsn", "vsp", "vref"),
        ("clear", swap_ns + GAP_NS, 150, "vsp", "vsn", "vref"),
        ("autozero", 160, 400, "vsp", "vsn", "vref"),
        ("sense", 410, 700, "vsn", "vsp", "vref"),
        ("drive", 710, 990, "vsp", "vsn", "vf"),
    ]


def intervals(phases):
    # Every switch is open in a non-overlap gap, so the electrodes and
    # the mass keep the levels of the phase before it.
    spans = []
    for index, phase in enumerate(phases):
        name, start, stop, top, bot, mass = phase
        following = phases[(index + 1) % len(phases)][1]
        if following <= start:
            following += CYCLE_NS
        spans.append((stop - start, top, bot, mass))
        spans.append((following - stop, top, bot, mass))
    return spans


def mean_force(phases, level, vf):
    values = dict(level, vf=vf)
    total = 0.0
    for duration, top, bot, mass in intervals(phases):
        total += duration * force(values[top], values[bot], values[mass])
    return total / CYCLE_NS


def zero_force_vf(phases, level):
    # the mean force is linear in vf
    low = mean_force(phases, level, 0.0)
    high = mean_force(phases, level, level["vdd"])
    return level["vdd"] * low / (low - high)


def full_scale(phases, level):
    return abs(mean_force(phases, level, 0.0) - mean_force(phases, level, level["vcm"]))


def balanced_swap(level):
    # bisection on the length of the swapped part of clear
    low, high = 0.0, 140.0
    for _ in range(60):
        middle = (low + high) / 2
        if mean_force(phases_split_clear(middle), level, level["vcm"]) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def electrode_levels(phases):
    return sorted({phase[3] for phase in phases} | {phase[4] for phase in phases})


# force law check

print("Force law, electrodes at vsp and vsn")
print(f"  {'kit':8}{'vdd':>6}{'vmass':>8}{'(vsp-vm)^2-(vsn-vm)^2':>24}{'2 Vs (vcm-vm)':>16}")
for kit in KITS:
    for vdd in KITS[kit]["supplies"]:
        level = levels(kit, vdd)
        spread = level["vsp"] - level["vsn"]
        for mass in (level["vref"], level["vcm"], vdd):
            exact = round(force(level["vsp"], level["vsn"], mass), 9) + 0.0
            linear = round(2 * spread * (level["vcm"] - mass), 9) + 0.0
            assert abs(exact - linear) < 1e-6
            print(f"  {kit:8}{vdd:6.2f}{mass:8.2f}{exact:24.4f}{linear:16.4f}")
print()

# figure of the case

print("Figure of the case, sense taken as force-free and gaps left out")
print(f"  {'kit':8}{'vdd':>6}{'vf for zero force (V)':>24}")
for kit in KITS:
    level = levels(kit, KITS[kit]["supplies"][0])
    vf = level["vcm"] + (level["vcm"] - level["vref"]) * 390 / 280
    print(f"  {kit:8}{level['vdd']:6.2f}{vf:24.3f}")
print()

# schemes

schemes = [
    ("present (Table 7)", lambda level: phases_present()),
    ("clear at vcm, autozero 240 ns, sense 290 ns", lambda level: phases_clear_at_vcm()),
    ("clear at vcm, autozero 265 ns, sense 265 ns", lambda level: phases_clear_at_vcm(425)),
    ("vsp/vsn only, clear split", lambda level: phases_split_clear(balanced_swap(level))),
]

print("Mean force per cycle with vf = vcm, and vf for zero mean force")
header = (f"  {'scheme':46}{'kit':8}{'vdd':>6}{'F at vf=vcm (V^2)':>19}"
          f"{'vf0 (V)':>9}{'up (V)':>8}{'down (V)':>9}{'F/F_fs (%)':>11}  electrode levels")
print(header)
for title, build in schemes:
    for kit in KITS:
        for vdd in KITS[kit]["supplies"]:
            level = levels(kit, vdd)
            phases = build(level)
            residual = round(mean_force(phases, level, level["vcm"]), 9) + 0.0
            vf0 = zero_force_vf(phases, level)
            share = 100 * abs(residual) / full_scale(phases, level)
            print(f"  {title:46}{kit:8}{vdd:6.2f}{residual:19.4f}{vf0:9.3f}"
                  f"{vdd - vf0:8.3f}{vf0:9.3f}{share:11.1f}  {', '.join(electrode_levels(phases))}")
print()

# swap length of the split clear

print("Split clear, electrodes held at vsn/vsp from 0 ns until the swap, gap of 10 ns")
print(f"  {'kit':8}{'vdd':>6}{'swap (ns)':>11}")
for kit in KITS:
    for vdd in KITS[kit]["supplies"]:
        print(f"  {kit:8}{vdd:6.2f}{balanced_swap(levels(kit, vdd)):11.1f}")
