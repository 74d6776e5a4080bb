# ----------------------------------------------------------------------
# sizing.py    fcota sizing from the device tables, into its schematic
# ----------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import zamtile
from zamtile import schematic
from zamtile.blocks import fcota
from zamtile.blocks.fcota import Size, Units
from zamtile.design import study, sweeps, tables
from zamtile.design.tables import TableError
from zamtile.errors import ToolError

BOLTZMANN = 1.380649e-23        # J/K
KELVIN    = 273.15

CORNERS   = {name: corner.celsius for name, corner in sweeps.corners("sky130").items()}   # C, SKY130
DRAIN     = 0.6                                 # |Vds| of every device, V
TABLE_W   = 10.0                                # um, the width of the swept device

# roles of the devices that set the noise, one half of the amplifier
ROLES     = {"pair": "M1", "sink": "M3", "mirror": "M7"}
SCHEMATIC = {"tail": 220.0, "sink": 130.0}      # uA, doc/fcota.rst

# Input noise at 1 MHz that the tail must meet at the worst corner, nV/rtHz. The sinks run at a
# higher gm/Id than the first sizing's 7 nV allowed, so that their Vdsat leaves the output range
# of DR-13; the row is 8 nV/rtHz.
TARGET    = 7.4

# Tail steps of size(), in uA. A step of 20 uA moves each sink by 10 uA, so every sink stays a
# whole number of fingers of the reference diode MB0.
STEPS     = tuple(range(200, 281, 20))
REFERENCE = 10.0                                # uA sunk at ibias
BRANCH    = 5.0                                 # uA in the tail reference branch MB1, MB2
CASCODE_BIAS = 2.25                             # uA in the vcn branch (MB4, MB3) and the vcp branch (MB6, MB5, MB7)
CASCODE   = 20.0                                # uA in each cascode branch
BIAS      = REFERENCE + BRANCH + 2 * CASCODE_BIAS  # uA of reference and bias branches

# --------------------------------------------------------------------
# Design choices
# --------------------------------------------------------------------

# The SKY130 models take at most 100 um of total width in one instance, so the tail and the
# pair are repeated instances of one unit, never one instance with m=. The pair's unit is that
# of the primitive case pair_input (15 um fingers, two a unit).
PAIR      = Size(30.0, 0.5, 2, 16)
CC        = Units(18.85, 18.85, 10)             # 7.24 pF of cap_mim_m3_1
GRID      = 0.5                                 # um, finger step of the devices sized by gm/Id
FINE_GRID = {"MB0": 0.25}                       # um, the reference units, whose density the sinks take
VCN_RATIO = 1.8                                 # MB3's current density over the sinks'
VCP_RATIO = 10.0                                # width of MB7 over that of MB5, at one length

# Devices sized by their gm/Id at tt: gm/Id, L (um), fingers, instances, branch. The figures are
# those at which the sizing meets every amplifier row and the output range of DR-13 at the four
# corners in ngspice. Fingers and instances follow the primitive that draws each device
# (zamtile/blocks/fcota.py): the cascodes and the mirror are two units of two fingers a side, the
# tail eight units of four fingers, and the reference diode two one-finger units of its mirror
# with MB1. The mirror M7, M8 runs at L = 0.5 um, so that its gate node sits high enough for M5
# to stay saturated at ss_cold. The cascodes M5, M6 run at L = 0.8 um, because their gate
# capacitance loads the folding nodes, and at L = 1 um the extracted layout keeps only 60.8 deg
# of phase margin at ff_cold.
BY_GM_ID = {
    "MB0": (5.95,  8.0, 1, 2, "reference"),
    "MB7": (14.6,  1.0, 1, 1, "bias"),
    "M0":  (13.05, 1.0, 4, 8, "tail"),
    "M5":  (20.35, 0.8, 2, 2, "cascode"),
    "M6":  (20.35, 0.8, 2, 2, "cascode"),
    "M7":  (14.85, 0.5, 2, 2, "cascode"),
    "M8":  (14.85, 0.5, 2, 2, "cascode"),
    "M9":  (14.95, 1.0, 2, 2, "cascode"),
    "M10": (14.95, 1.0, 2, 2, "cascode"),
}

# sinks drawn as two units of two fingers a side under their cascodes, trimmed in ngspice
SINK_FINGERS  = 2
SINK_UNITS    = 2

# MB2 and MB4 are trimmed in ngspice until the tail carries its current at tt within this
TRIM_TOLERANCE = 0.005
TRIM_ROUNDS    = 8


@dataclass(frozen=True)
class Design:
    """The design choices of one kit."""
    kit: str
    pair: Size
    capacitors: dict            # name -> Units
    target: float               # nV/rtHz at the worst corner
    schematic: dict             # uA of the committed schematic, keys tail and sink
    steps: tuple                # uA of the tail
    reference: float            # uA sunk at ibias
    branch: float               # uA in the tail reference branch
    cascode: float              # uA in each cascode branch
    bias: float                 # uA of every reference, bias and boost branch
    by_gm_id: dict
    grid: float
    fine_grid: dict
    sink_fingers: int
    sink_units: int
    fixed: dict                 # device -> Size, fixed sizes
    tail_shares: dict           # device -> uA at the tail reference's density, trimmed with it
    reference_shares: dict      # device -> uA at the reference diode's density


SKY130 = Design("sky130", PAIR, {"CC": CC}, TARGET, SCHEMATIC, STEPS, REFERENCE, BRANCH, CASCODE, BIAS,
                BY_GM_ID, GRID, FINE_GRID, SINK_FINGERS, SINK_UNITS, {}, {"MB4": CASCODE_BIAS},
                {"MB6": CASCODE_BIAS})

# SG13G2: the pair runs at L = 0.8 um for its flicker noise, and the tail, the sinks and their
# references at L = 4 um, where the drain voltage moves their currents least. The cascode
# branches stay near 20 uA at every corner, because MB8 holds MB1 near the sinks' drain voltage. The
# boost amplifiers and the references vfr and vbr take fixed sizes from ngspice runs. The boosts'
# output capacitors CB keep each boost loop stable and small enough that every boost stays
# faster than the closed loop at beta 0.125, which would otherwise settle with a slow tail
# (doc/fcota.rst, Section 9).
SG13G2_BOOST = {
    **{f"{role}{name}": size for name in ("5", "6") for role, size in
       (("MR", Size(8.0, 2.0, 1, 1)), ("MS", Size(8.0, 2.0, 1, 1)), ("MU", Size(8.0, 8.0, 1, 1)),
        ("MV", Size(8.0, 8.0, 1, 1)))},
    **{f"{role}{name}": size for name in ("9", "10") for role, size in
       (("MS", Size(1.0, 2.0, 1, 1)), ("MR", Size(1.0, 2.0, 1, 1)), ("MU", Size(8.0, 1.0, 1, 1)),
        ("MW", Size(8.0, 1.0, 1, 1)), ("MX", Size(8.0, 1.0, 1, 1)), ("MY", Size(8.0, 1.0, 1, 1)),
        ("MZ", Size(2.0, 2.0, 1, 1)), ("MV", Size(2.0, 2.0, 1, 1)))},
    "MB8": Size(20.0, 1.0, 2, 1),
    "MB4": Size(4.0, 1.0, 1, 1),
    "MB5": Size(0.5, 8.0, 1, 1),
    "MB7": Size(8.0, 1.0, 1, 1),
    "MB9": Size(1.0, 4.0, 1, 1),
}

SG13G2 = Design(
    kit="sg13g2",
    pair=Size(20.0, 0.8, 2, 36),
    capacitors={"CC": Units(22.6, 22.6, 10), "CB5": Units(11.5, 11.5, 2), "CB6": Units(11.5, 11.5, 2),
                "CB9": Units(6.0, 6.0, 2), "CB10": Units(6.0, 6.0, 2)},
    target=7.0,
    schematic={"tail": 220.0, "sink": 130.0},
    steps=tuple(range(200, 281, 20)),
    reference=10.0,
    branch=5.0,
    cascode=20.0,
    bias=10.0 + 5.0 + 1.0 + 1.0 + 2 * 2.0 + 2 * 1.5,
    by_gm_id={
        "MB0": (8.38,  4.0, 1, 2,  "reference"),
        "M0":  (8.5,   4.0, 2, 22, "tail"),
        "M5":  (26.6,  0.5, 4, 2,  "cascode"),
        "M6":  (26.6,  0.5, 4, 2,  "cascode"),
        "M7":  (12.0,  0.5, 2, 2,  "cascode"),
        "M8":  (12.0,  0.5, 2, 2,  "cascode"),
        "M9":  (18.43, 0.5, 2, 2,  "cascode"),
        "M10": (18.43, 0.5, 2, 2,  "cascode"),
    },
    grid=0.5,
    fine_grid={"MB0": 0.1},
    sink_fingers=2,
    sink_units=13,
    fixed=SG13G2_BOOST,
    tail_shares={"MB3": 1.0, "MQ5": 2.0, "MQ6": 2.0},
    reference_shares={"MB6": 1.0, "MQ9": 0.75, "MQ10": 0.75},
)

DESIGNS = {"sky130": SKY130, "sg13g2": SG13G2}


def design_of(kit):
    name = getattr(kit, "name", kit)
    if name not in DESIGNS:
        raise SizingError(f"fcota has no sizing on kit {name!r}; kits: {', '.join(DESIGNS)}")
    return DESIGNS[name]


def corners_of(kit):
    """Table corners of the kit, name -> temperature in C."""
    design = design_of(kit)
    return {name: corner.celsius for name, corner in sweeps.corners(design.kit).items()}


class SizingError(ValueError):
    """A sizing that cannot be met or a figure that cannot be judged."""


@dataclass
class Point:
    device: str
    kind: str
    w: float                    # um, total
    l: float                    # um
    id: float                   # A
    vgs: float                  # V, magnitude
    gm: float                   # S
    gm_id: float                # 1/V
    vdsat: float                # V, magnitude
    sid: float                  # A^2/Hz at 1 MHz, thermal and flicker
    sid_thermal: float          # A^2/Hz


@dataclass
class Sizing:
    tail: float                 # uA
    sink: float                 # uA
    cascode: float              # uA in each branch
    total: float                # uA from vdd
    noise: dict                 # corner -> nV/rtHz, from the tables
    eq5: dict                   # corner -> nV/rtHz
    worst: str
    points: dict                # corner -> role -> Point
    sizes: dict                 # device -> fcota.Size
    trim: list = None           # (MB2 width, tail, sink finger, sink current) of each round


# --------------------------------------------------------------------
# Widths
# --------------------------------------------------------------------

def load(tables_folder, corner, kit="sky130"):
    """The nfet and pfet tables of one corner."""
    found = corners_of(kit)
    if corner not in found:
        raise SizingError(f"corner {corner!r} is not one of {', '.join(found)}")
    folder = Path(tables_folder)
    if not folder.is_dir():
        raise TableError(f"{folder}: no such table folder, run make tables")
    return {kind: tables.read(folder / f"{prefix}_{corner}.csv")
            for kind, prefix in (("nmos", "nfet"), ("pmos", "pfet"))}


def branches(tail, cascode=None, kit="sky130"):
    """Intended current of each branch in uA."""
    design = design_of(kit)
    cascode = design.cascode if cascode is None else cascode
    return {"reference": design.reference, "branch": design.branch, "bias": CASCODE_BIAS, "tail": tail,
            "cascode": cascode, "sink": tail / 2 + cascode}


def _rounded(value, step):
    return round(round(value / step) * step, 6)


def _by_gm_id(table, name, gm_id, l, fingers, count, current, design=SKY130):
    try:
        row = tables.point(table, l, gm_id=gm_id, vds=DRAIN)
    except TableError as error:
        raise TableError(f"{name} at l {l:g}: {error}") from None
    grid = design.fine_grid.get(name, design.grid)
    finger = _rounded(current * 1e-6 / row["id_w"] / (fingers * count), grid)
    if finger < grid:
        raise SizingError(f"{name} would be narrower than {grid:g} um a finger at {current:g} uA")
    return Size(_rounded(finger * fingers, 0.01), l, fingers, count)


def widths(tt, tail, cascode=None, kit="sky130"):
    """Every device size at a tail current, before the tail reference is trimmed; tt holds the tt tables."""
    design = design_of(kit)
    currents = branches(tail, cascode, kit)
    kinds = fcota.kinds(design.kit)
    sizes = dict(design.fixed)
    for name, (gm_id, l, fingers, count, branch) in design.by_gm_id.items():
        sizes[name] = _by_gm_id(tt[kinds[name]], name, gm_id, l, fingers, count, currents[branch], design)

    # the sinks and the bias branches mirror the reference diode at its length
    reference = sizes["MB0"]
    ratio = currents["sink"] / design.reference
    if ratio < 1 or abs(ratio - round(ratio)) > 1e-9:
        raise SizingError(f"a sink of {currents['sink']:g} uA is not a whole number of "
                          f"{design.reference:g} uA reference diodes")
    sink = _rounded(reference.total * round(ratio) / (design.sink_fingers * design.sink_units), 0.01)
    for name in ("M3", "M4"):
        sizes[name] = Size(_rounded(sink * design.sink_fingers, 0.01), reference.l, design.sink_fingers,
                           design.sink_units)
    sizes["MB1"] = Size(_rounded(reference.total * design.branch / design.reference, 0.01), reference.l, 1, 1)
    for name, current in design.reference_shares.items():
        sizes[name] = Size(_rounded(reference.total * current / design.reference, 0.01), reference.l, 1, 1)
    sizes["M1"] = sizes["M2"] = design.pair

    if design.kit == "sky130":
        sizes["MB3"] = Size(_rounded(reference.total * CASCODE_BIAS / REFERENCE / VCN_RATIO, 0.01),
                            reference.l, 1, 1)

        # the lower device of the vcp self-cascode, narrower than the diode at its length
        diode = sizes["MB7"]
        sizes["MB5"] = Size(_rounded(diode.total / VCP_RATIO, 0.01), diode.l, 1, 1)

    # the tail reference starts at the tail's own density, and its shares follow it
    tail_size = sizes["M0"]
    start = _rounded(tail_size.total * design.branch / tail, 0.01)
    sizes["MB2"] = Size(start, tail_size.l, 1, 1)
    sizes.update(_shares(sizes["MB2"], design))
    return {name: sizes[name] for name, *_ in fcota.topology(design.kit)}


def _shares(reference, design=SKY130):
    """The devices that run at the tail reference's density, as fractions of MB2 at its length."""
    return {name: Size(_rounded(reference.w * current / design.branch, 0.01), reference.l, reference.fingers,
                       reference.count)
            for name, current in design.tail_shares.items()}


def _share(reference):
    """MB4, the vcn branch's source, as a fraction of the tail reference MB2 at its length."""
    return _shares(reference)["MB4"]


# --------------------------------------------------------------------
# Trim of the tail reference
# --------------------------------------------------------------------

def trim(sizes, tail, folder, pdk_root=None, sink=None, kit="sky130"):
    """MB2 and MB4, and the sink fingers, trimmed in ngspice until M0 and M3 carry their currents at tt.

    The reference diode MB2 sits at |Vds| = |Vgs| and the tail at about 0.5 V, and MB1 sees
    less drain voltage than MB0, so the plain width ratio leaves the tail about 10 % short. The
    sinks' fingers are six times as wide as the reference's units, and the narrow units need
    more gate voltage for their current, so the plain ratio puts 7 % too much into the sinks.
    Each round returns (MB2 width, tail current, sink finger width, sink current), in um and uA.
    """
    design = design_of(kit)
    sink = sink if sink is not None else branches(tail, kit=kit)["sink"]
    kit = zamtile.kit(design.kit)
    if kit.name == "sky130":
        root = pdk_root or study.pdk()
        corner = study.corners()["tt"]
        extra = {}
    else:
        root = pdk_root or study.pdk(kit.name)
        corner = study.corners(study.KITS[kit.name].config)["tt"]
        extra = {"kit": kit.name}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = dict(sizes)
    history = []
    for round_number in range(TRIM_ROUNDS):
        netlist = schematic.netlist(kit, write(folder / "fcota.sch", sizes, kit.name), lvs=False)
        found = study.operating_point(netlist, corner, folder / f"round{round_number}", root, **extra)
        tail_current = found.devices["M0"].id * 1e6
        sink_current = found.devices["M3"].id * 1e6
        reference, sinks = sizes["MB2"], sizes["M3"]
        finger = sinks.w / sinks.fingers
        history.append((reference.w, tail_current, finger, sink_current))
        tail_off = abs(tail_current / tail - 1) > TRIM_TOLERANCE
        sink_off = abs(sink_current / sink - 1) > TRIM_TOLERANCE
        if not (tail_off or sink_off):
            return sizes, history

        # the tail falls as its diode widens, and a sink carries more as it widens
        width = _rounded(reference.w * tail_current / tail, 0.01) if tail_off else reference.w
        wider = _rounded(finger * sink / sink_current, 0.01) if sink_off else finger
        if width == reference.w and wider == finger:
            break
        sizes["MB2"] = Size(width, reference.l, reference.fingers, reference.count)
        sizes.update(_shares(sizes["MB2"], design))
        sizes["M3"] = sizes["M4"] = Size(_rounded(wider * sinks.fingers, 0.01), sinks.l, sinks.fingers,
                                         sinks.count)
    steps = ", ".join(f"{width:g} um: {current:.1f} uA" for width, current, *_ in history)
    sink_steps = ", ".join(f"{finger:g} um: {current:.1f} uA" for *_, finger, current in history)
    raise SizingError(f"the tail and sinks do not reach {tail:g} uA and {sink:g} uA within "
                      f"{TRIM_TOLERANCE:.1%} at tt (MB2 {steps}; sink finger {sink_steps})")


# --------------------------------------------------------------------
# Operating points of the noise devices
# --------------------------------------------------------------------

def _search(table, name, l, density):
    """The row at which the current density id/W equals density."""
    try:
        return tables.point(table, l, id_w=density, vds=DRAIN)
    except TableError as error:
        raise TableError(f"{name} at l {l:g}: {error}") from None


def _points(loaded, currents, sizes, kit="sky130"):
    tail, sink = currents["tail"], currents["sink"]
    drains = {"pair": tail / 2, "sink": sink, "mirror": sink - tail / 2}
    kinds = fcota.kinds(design_of(kit).kit)
    found = {}
    for role, name in ROLES.items():
        size = sizes[name]
        w, l = size.total, size.l
        current = drains[role] * 1e-6
        if current <= 0:
            raise SizingError(f"{name} ({role}) would carry {drains[role]:g} uA, "
                              f"tail {tail:g} uA and sink {sink:g} uA")
        row = _search(loaded[kinds[name]], name, l, current / w)

        # Gm and the noise are scaled with the total width at the table's current density. The
        # table's fingers (nf = 2) are not matched to the device's, so edge effects are neglected.
        scale = w / TABLE_W
        found[role] = Point(name, kinds[name], w, l, current, row["vgs"], row["gm"] * scale, row["gm_id"],
                            row["vdsat"], row["sid"] * scale, row["sid_thermal"] * scale)
    return found


def operating_points(tables_folder, corner, currents=None, sizes=None, kit="sky130"):
    """Points of the pair M1, sink M3 and mirror M7; currents in uA, keys tail and sink.

    Without sizes, the devices are those that widths() gives at the schematic's tail.
    """
    design = design_of(kit)
    loaded = load(tables_folder, corner, kit)
    if sizes is None:
        tt = loaded if corner == "tt" else load(tables_folder, "tt", kit)
        sizes = widths(tt, design.schematic["tail"], kit=kit)
    return _points(loaded, {**design.schematic, **(currents or {})}, sizes, kit)


# --------------------------------------------------------------------
# Noise
# --------------------------------------------------------------------

def predicted_noise(points):
    """Input-referred noise at 1 MHz in nV/rtHz from the drain noise of both halves.

    The cascodes M5, M6, M9 and M10 are left out, because the high impedance at their
    sources degenerates their noise current.
    """
    drain_noise = sum(points[role].sid for role in ROLES)
    return math.sqrt(2 * drain_noise) / points["pair"].gm * 1e9


def eq5(gm1, gm4, gm10, temperature_c):
    """Eq. 5 of "High resolution interface circuit for closed-loop accelerometer", in nV/rtHz.

    It holds the thermal noise of the input, sink and mirror devices only.
    """
    kt = BOLTZMANN * (temperature_c + KELVIN)
    return math.sqrt(16 * kt / (3 * gm1) * (1 + (gm4 + gm10) / gm1)) * 1e9


def eq5_at(points, corner, kit="sky130"):
    return eq5(points["pair"].gm, points["sink"].gm, points["mirror"].gm, corners_of(kit)[corner])


def worst(figures):
    """The corner of the largest noise; of equal figures, the one given first."""
    if not figures:
        raise SizingError("no corner figures to judge")
    for corner, figure in figures.items():
        if not math.isfinite(figure):
            raise SizingError(f"noise at {corner} is {figure}, not a number")
    return max(figures, key=figures.get)


# --------------------------------------------------------------------
# Sizing
# --------------------------------------------------------------------

def size(tables_folder, target_nv=None, budget_ua=300.0, steps=None, cascode_ua=None, bias_ua=None, kit="sky130"):
    """The smallest tail current whose noise at the worst corner meets target_nv within budget_ua."""
    design = design_of(kit)
    target_nv = design.target if target_nv is None else target_nv
    steps = design.steps if steps is None else steps
    cascode_ua = design.cascode if cascode_ua is None else cascode_ua
    bias_ua = design.bias if bias_ua is None else bias_ua
    names = corners_of(kit)
    loaded = {corner: load(tables_folder, corner, kit) for corner in names}
    best = None
    for tail in sorted(steps):
        total = tail + 2 * cascode_ua + bias_ua
        if total > budget_ua:
            break
        currents = {"tail": tail, "sink": tail / 2 + cascode_ua}
        sizes = widths(loaded["tt"], tail, cascode_ua, kit)
        points = {corner: _points(loaded[corner], currents, sizes, kit) for corner in names}
        noise = {corner: predicted_noise(points[corner]) for corner in names}
        corner = worst(noise)
        found = Sizing(tail, currents["sink"], cascode_ua, total, noise,
                       {corner: eq5_at(points[corner], corner, kit) for corner in names}, corner, points, sizes)
        if noise[corner] <= target_nv:
            return found
        if best is None or noise[corner] < best.noise[best.worst]:
            best = found

    if best is None:
        raise SizingError(f"no tail step fits the budget of {budget_ua:g} uA "
                          f"(the smallest, {min(steps):g} uA, draws {min(steps) + 2 * cascode_ua + bias_ua:g} uA)")
    raise SizingError(f"noise target {target_nv:g} nV/rtHz is not met within {budget_ua:g} uA; "
                      f"best is {best.noise[best.worst]:.3f} nV/rtHz at {best.worst}, "
                      f"tail {best.tail:g} uA, {best.total:g} uA in all")


def design(tables_folder, work, target_nv=None, budget_ua=300.0, kit="sky130"):
    """The sizing and every device size, the tail reference trimmed in ngspice."""
    chosen = size(tables_folder, target_nv, budget_ua, kit=kit)
    chosen.sizes, chosen.trim = trim(chosen.sizes, chosen.tail, work, kit=kit)
    return chosen


def write(path, sizes, kit="sky130"):
    design = design_of(kit)
    return fcota.write(path, sizes, design.capacitors, generator="zamtile/design/sizing.py", kit=design.kit)


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

def size_table(sizes, kit="sky130"):
    lines = [f"{'device':<8}{'W (um)':>9}{'L (um)':>8}{'fingers':>9}{'instances':>11}{'total (um)':>12}"]
    for name, size in sizes.items():
        lines.append(f"{name:<8}{size.w:>9g}{size.l:>8g}{size.fingers:>9}{size.count:>11}{size.total:>12g}")
    for name, units in design_of(kit).capacitors.items():
        lines.append(f"{name:<8}{units.w:>9g}{units.l:>8g}{'':>9}{units.count:>11}")
    return "\n".join(lines)


def report(tables_folder, chosen, kit="sky130"):
    design = design_of(kit)
    lines = [f"schematic currents: tail {design.schematic['tail']:g} uA, sink {design.schematic['sink']:g} uA", ""]
    lines.append(f"{'corner':<8}{'device':<8}{'gm (mS)':>10}{'gm/Id':>8}{'vdsat (mV)':>12}")
    figures = []
    for corner in corners_of(kit):
        points = operating_points(tables_folder, corner, sizes=chosen.sizes, kit=kit)
        for point in points.values():
            lines.append(f"{corner:<8}{point.device:<8}{point.gm * 1e3:>10.3f}"
                         f"{point.gm_id:>8.2f}{point.vdsat * 1e3:>12.0f}")
        figures.append((corner, predicted_noise(points), eq5_at(points, corner, kit)))

    lines += ["", f"{'corner':<8}{'tables (nV/rtHz)':>18}{'Eq. 5 (nV/rtHz)':>18}{'ratio':>8}"]
    for corner, predicted, thermal in figures:
        lines.append(f"{corner:<8}{predicted:>18.3f}{thermal:>18.3f}{thermal / predicted:>8.3f}")

    lines += ["", f"tail {chosen.tail:g} uA, sink {chosen.sink:g} uA, {chosen.total:g} uA in all, "
                  f"{chosen.noise[chosen.worst]:.3f} nV/rtHz at {chosen.worst}"]
    if chosen.trim:
        rounds = ", ".join(f"{width:g} um: {current:.1f} uA" for width, current, *_ in chosen.trim)
        lines.append(f"MB2 and its shares {', '.join(design.tail_shares)} trimmed at tt ({rounds})")
        rounds = ", ".join(f"{finger:g} um: {current:.1f} uA" for *_, finger, current in chosen.trim)
        lines.append(f"sink fingers trimmed at tt ({rounds})")
    lines += ["", size_table(chosen.sizes, kit)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.design.sizing",
                                     description="Sizes fcota from the device tables and writes its schematic.")
    parser.add_argument("tables", help="folder of the device tables, as build/tables/sky130")
    parser.add_argument("--kit", default="sky130", help="sky130 or sg13g2 (default sky130)")
    parser.add_argument("--target", type=float, help="input noise at 1 MHz, nV/rtHz (default: the kit's)")
    parser.add_argument("--budget", type=float, default=300.0, help="supply current, uA")
    parser.add_argument("--write", type=Path, help="schematic to write, as xschem/sky130/fcota.sch")
    parser.add_argument("--work", type=Path, default=Path("build/sizing"), help="folder of the trim runs")
    arguments = parser.parse_args(argv)
    try:
        kit = design_of(arguments.kit).kit
        if arguments.write:
            chosen = design(arguments.tables, arguments.work, arguments.target, arguments.budget, kit)
            write(arguments.write, chosen.sizes, kit)
        else:
            chosen = size(arguments.tables, arguments.target, arguments.budget, kit=kit)
        print(report(arguments.tables, chosen, kit))
    except (SizingError, TableError, ToolError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
