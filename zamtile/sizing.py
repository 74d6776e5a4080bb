# ----------------------------------------------------------------------
# sizing.py    fcota noise sizing from the device tables
# ----------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from zamtile import fcota, tables
from zamtile.tables import TableError

BOLTZMANN = 1.380649e-23        # J/K
KELVIN    = 273.15

CORNERS   = {"tt": 27.0, "ss_hot": 125.0}       # temperature, C
DRAIN     = 0.6                                 # |Vds| of every device, V
TABLE_W   = 10.0                                # um, the width of the swept device

# roles of the devices that set the noise, one half of the amplifier
ROLES     = {"pair": "M1", "sink": "M3", "mirror": "M7"}
SCHEMATIC = {"tail": 220.0, "sink": 130.0}      # uA, doc/fcota.rst

# tail steps of size(), in uA
STEPS     = tuple(range(200, 281, 10))
CASCODE   = 20.0                                # uA in each cascode branch
BIAS      = 25.0                                # uA of reference and bias branches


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


# --------------------------------------------------------------------
# Operating points
# --------------------------------------------------------------------

def _device(name):
    for row in fcota.DEVICES:
        if row[0] == name:
            _, kind, _, _, _, _, w, l, _, count = row
            return kind, w * count, l
    raise KeyError(name)


def load(tables_folder, corner):
    """The nfet and pfet tables of one corner."""
    if corner not in CORNERS:
        raise SizingError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    folder = Path(tables_folder)
    if not folder.is_dir():
        raise TableError(f"{folder}: no such table folder, run make tables")
    return {kind: tables.read(folder / f"{prefix}_{corner}.csv")
            for kind, prefix in (("nmos", "nfet"), ("pmos", "pfet"))}


def _search(table, name, l, density):
    """The row at which the current density id/W equals density."""
    try:
        return tables.point(table, l, id_w=density, vds=DRAIN)
    except TableError as error:
        raise TableError(f"{name} at l {l:g}: {error}") from None


def _points(loaded, currents):
    tail, sink = currents["tail"], currents["sink"]
    drains = {"pair": tail / 2, "sink": sink, "mirror": sink - tail / 2}
    found = {}
    for role, name in ROLES.items():
        kind, w, l = _device(name)
        current = drains[role] * 1e-6
        if current <= 0:
            raise SizingError(f"{name} ({role}) would carry {drains[role]:g} uA, "
                              f"tail {tail:g} uA and sink {sink:g} uA")
        row = _search(loaded[kind], name, l, current / w)

        # Gm and the noise are scaled with the total width at the table's current density. The
        # table's fingers (nf = 2) are not matched to the device's, so edge effects are neglected.
        scale = w / TABLE_W
        found[role] = Point(name, kind, w, l, current, row["vgs"], row["gm"] * scale, row["gm_id"],
                            row["vdsat"], row["sid"] * scale, row["sid_thermal"] * scale)
    return found


def operating_points(tables_folder, corner, currents=None):
    """Points of the pair M1, sink M3 and mirror M7; currents in uA, keys tail and sink."""
    return _points(load(tables_folder, corner), {**SCHEMATIC, **(currents or {})})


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


def eq5_at(points, corner):
    return eq5(points["pair"].gm, points["sink"].gm, points["mirror"].gm, CORNERS[corner])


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

def size(tables_folder, target_nv=7.0, budget_ua=300.0, steps=STEPS, cascode_ua=CASCODE, bias_ua=BIAS):
    """The smallest tail current whose noise at the worst corner meets target_nv within budget_ua."""
    loaded = {corner: load(tables_folder, corner) for corner in CORNERS}
    best = None
    for tail in sorted(steps):
        total = tail + 2 * cascode_ua + bias_ua
        if total > budget_ua:
            break
        currents = {"tail": tail, "sink": tail / 2 + cascode_ua}
        points = {corner: _points(loaded[corner], currents) for corner in CORNERS}
        noise = {corner: predicted_noise(points[corner]) for corner in CORNERS}
        corner = worst(noise)
        found = Sizing(tail, currents["sink"], cascode_ua, total, noise,
                       {corner: eq5_at(points[corner], corner) for corner in CORNERS}, corner, points)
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


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

def report(tables_folder, target_nv, budget_ua):
    lines = [f"schematic currents: tail {SCHEMATIC['tail']:g} uA, sink {SCHEMATIC['sink']:g} uA", ""]
    lines.append(f"{'corner':<8}{'device':<8}{'gm (mS)':>10}{'gm/Id':>8}{'vdsat (mV)':>12}")
    figures = []
    for corner in CORNERS:
        points = operating_points(tables_folder, corner)
        for point in points.values():
            lines.append(f"{corner:<8}{point.device:<8}{point.gm * 1e3:>10.3f}"
                         f"{point.gm_id:>8.2f}{point.vdsat * 1e3:>12.0f}")
        figures.append((corner, predicted_noise(points), eq5_at(points, corner)))

    lines += ["", f"{'corner':<8}{'tables (nV/rtHz)':>18}{'Eq. 5 (nV/rtHz)':>18}{'ratio':>8}"]
    for corner, predicted, thermal in figures:
        lines.append(f"{corner:<8}{predicted:>18.3f}{thermal:>18.3f}{thermal / predicted:>8.3f}")

    chosen = size(tables_folder, target_nv, budget_ua)
    lines += ["", f"target {target_nv:g} nV/rtHz within {budget_ua:g} uA: tail {chosen.tail:g} uA, "
                  f"sink {chosen.sink:g} uA, {chosen.total:g} uA in all, "
                  f"{chosen.noise[chosen.worst]:.3f} nV/rtHz at {chosen.worst}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.sizing",
                                     description="Prints the noise sizing of fcota from the device tables.")
    parser.add_argument("tables", help="folder of the device tables, as build/tables/sky130")
    parser.add_argument("--target", type=float, default=7.0, help="input noise at 1 MHz, nV/rtHz")
    parser.add_argument("--budget", type=float, default=300.0, help="supply current, uA")
    arguments = parser.parse_args(argv)
    try:
        print(report(arguments.tables, arguments.target, arguments.budget))
    except (SizingError, TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
