# ----------------------------------------------------------------------
# study.py    fcota operating points and output range from ngspice
# ----------------------------------------------------------------------

import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import zamtile
from zamtile.design import ngspice
from zamtile.design.ngspice import LIBRARY
from zamtile.errors import ToolError

MODELS   = {kind: zamtile.kit("sky130").device(kind)["model"] for kind in ("nmos", "pmos")}
CONFIG   = "signoff/csa_sky130.toml"
LEVELS   = "xschem/sky130/levels.spice"
VREF     = 0.3          # V at inp
CLOAD    = "2p"
REFERENCE = "10u"       # sunk at ibias
GAIN_MIN = 70.0         # dB, the dc_gain row's limit
STEP     = 0.01         # V between output levels
EDGE     = 0.1          # V, the sweep stays this far inside the rails


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Device:
    name: str
    id: float           # A, all instances
    gm: float           # S, all instances
    vgs: float          # V, magnitude
    vds: float          # V, magnitude
    vdsat: float        # V, magnitude

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def headroom(self):
        return self.vds - self.vdsat


@dataclass
class Sweep:
    corner: Corner
    vcm: float          # V, the testbenches' rest level of out
    band: float         # V, the testbenches' swing either side of vcm
    points: list        # (level, out, gain in dB)


@dataclass
class OperatingPoint:
    corner: str
    idd: float          # A from vdd, reference included
    nodes: dict         # name -> V
    devices: dict       # name -> Device


# --------------------------------------------------------------------
# Corners, from the sign-off configuration
# --------------------------------------------------------------------

def corners(config=CONFIG):
    """The [[corner]] tables of a sign-off configuration, those of its included file first."""
    found = _corners(Path(config))
    if not found:
        raise ToolError(f"{config}: no corner")
    return found


def _corners(path):
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ToolError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise ToolError(f"{path}: {error}") from None

    found = _corners(Path(data["include"])) if "include" in data else {}
    for table in data.get("corner", []):
        try:
            corner = Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]))
        except (KeyError, TypeError, ValueError):
            raise ToolError(f"{path}: corner {table.get('name', '?')} lacks process, vdd or temp") from None
        found[corner.name] = corner
    return found


# --------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------

def devices(netlist):
    """name -> (instance count, model) of every MOS device of the fcota subcircuit.

    Repeated units are named NAME_0, NAME_1, ... as zamtile/blocks/fcota.py writes them.
    """
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise ToolError(f"{netlist}: no such netlist, run make netlists") from None
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("XM") or fields[5] not in MODELS.values():
            continue
        name, _, index = fields[0][1:].partition("_")
        count, model = found.get(name, (0, fields[5]))
        if model != fields[5] or (index and int(index) != count):
            raise ToolError(f"{netlist}: instance {fields[0]} is out of order or of another model")
        found[name] = (count + 1, model)
    if not found:
        raise ToolError(f"{netlist}: no MOS device")
    return found


def _probes(found):
    """name -> (instance count, ngspice device path) of the first instance of every device."""
    probes = {}
    for name, (count, model) in found.items():
        instance = name.lower() if count == 1 else f"{name.lower()}_0"
        probes[name] = (count, f"@m.x1.x{instance}.m{model}")
    return probes


def _levels(level_file):
    path = Path(level_file)
    if not path.is_file():
        raise ToolError(f"{level_file}: no such parameter file")
    return path.resolve()


def _bench(netlist, corner, pdk_root, title, level_file=LEVELS):
    # the servo of the ac testbench holds out at vcm at DC, so the amplifier sees its own loop open;
    # Vband only carries the testbenches' band, so that the deck can print it
    return [
        f"* {title} at {corner.name}",
        f".lib {pdk_root}/{LIBRARY} {corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} vref={VREF:g}",
        f".include {_levels(level_file)}",
        f".include {Path(netlist).resolve()}",
        "",
        "Vdd vdd 0 {vdd}",
        f"Iref vdd ibias {REFERENCE}",
        "X1 vdd 0 inp inn out ibias fcota",
        "Vp inp 0 dc {vref} ac 1",
        "Vcm cm 0 {vcm}",
        "Vband band 0 {band}",
        "Gs 0 servo out cm 1u",
        "Rs servo 0 1e12",
        "Cs servo 0 1",
        "Es inn 0 servo 0 1",
        f"Cl out 0 {CLOAD}",
        ".nodeset v(out)='vcm' v(servo)={vref}",
        "",
        ".control",
        "set num_threads=1",
    ]


NODES = ("out", "inn", "tail", "fold1", "fold2", "mir", "a", "b", "vbp", "vcn", "vcp", "vcs")


def op_deck(netlist, corner, found, pdk_root, level_file=LEVELS):
    lines = _bench(netlist, corner, pdk_root, "fcota operating point", level_file)
    lines += ["op", "let idd = -i(vdd)", 'echo "IDD $&idd"']
    for node in NODES:
        path = node if node in ("out", "inn") else f"x1.{node}"
        lines.append(f'echo "NODE {node} $&v({path})"')
    for name, (count, probe) in _probes(found).items():
        lines += [
            f"let id_{name} = abs({probe}[id]) * {count}",
            f"let gm_{name} = {probe}[gm] * {count}",
            f"let vgs_{name} = abs({probe}[vgs])",
            f"let vds_{name} = abs({probe}[vds])",
            f"let vdsat_{name} = abs({probe}[vdsat])",
            f'echo "DEVICE {name} $&id_{name} $&gm_{name} $&vgs_{name} $&vds_{name} $&vdsat_{name}"',
        ]
    lines += ['echo "DONE"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels(corner):
    """Output levels of the range sweep, on a 10 mV grid inside the rails."""
    count = math.floor((corner.vdd - 2 * EDGE) / STEP + 1e-9) + 1
    return [round(EDGE + index * STEP, 6) for index in range(count)]


def range_deck(netlist, corner, pdk_root, level_file=LEVELS):
    lines = _bench(netlist, corner, pdk_root, "fcota output range", level_file)
    lines += [
        "let rest = @vcm[dc]",
        "let band = @vband[dc]",
        'echo "REST $&rest $&band"',
        f"foreach level {' '.join(f'{level:g}' for level in levels(corner))}",
        "  alter Vcm dc = $level",
        "  op",
        "  let level_out = v(out)",
        '  echo "LEVEL $level $&level_out"',
        "  ac lin 1 10 10",
        "  let gain = vdb(out)",
        '  echo "GAIN $&gain"',
        "  destroy all",
        "end",
        'echo "DONE"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------

def simulate(deck, folder, name):
    return ngspice.run(deck, folder, name)


def _records(output):
    records = [line.split(maxsplit=1) for line in output.splitlines()
               if line.split()[:1] in (["IDD"], ["NODE"], ["DEVICE"], ["REST"], ["LEVEL"], ["GAIN"], ["DONE"])]
    if not records or records[-1][0] != "DONE":
        raise ToolError("ngspice stopped before the end of the deck")
    return [(record[0], record[1] if len(record) > 1 else "") for record in records[:-1]]


def parse_op(output, corner, names):
    idd, nodes, devices = None, {}, {}
    for kind, rest in _records(output):
        if kind == "IDD":
            (idd,) = ngspice.numbers(rest, 1)
        elif kind == "NODE":
            node, value = rest.split(maxsplit=1) if " " in rest else (rest, "")
            (nodes[node],) = ngspice.numbers(value, 1)
        elif kind == "DEVICE":
            name, values = rest.split(maxsplit=1) if " " in rest else (rest, "")
            current, gm, vgs, vds, vdsat = ngspice.numbers(values, 5)
            if current <= 0 or gm <= 0:
                raise ToolError(f"{name} at {corner}: current {current:g} A, gm {gm:g} S")
            devices[name] = Device(name, current, gm, vgs, vds, vdsat)
        else:
            raise ToolError(f"unexpected {kind} line in an operating point")
    if idd is None:
        raise ToolError(f"no supply current at {corner}")
    missing = [name for name in names if name not in devices] + [node for node in NODES if node not in nodes]
    if missing:
        raise ToolError(f"no figure for {', '.join(missing)} at {corner}")
    return OperatingPoint(corner, idd, nodes, devices)


def parse_range(output, corner):
    expected = levels(corner)
    records = _records(output)
    if not records or records[0][0] != "REST":
        raise ToolError(f"no rest level before the output range sweep at {corner.name}")
    vcm, band = ngspice.numbers(records[0][1], 2)
    records = records[1:]
    if len(records) % 2:
        raise ToolError(f"an output level without its gain at {corner.name}")
    found = []
    for (first, level_line), (second, gain_line) in zip(records[::2], records[1::2]):
        if (first, second) != ("LEVEL", "GAIN"):
            raise ToolError(f"unexpected {first} and {second} lines in an output range sweep")
        level, out = ngspice.numbers(level_line, 2)
        (gain,) = ngspice.numbers(gain_line, 1)
        found.append((level, out, gain))
    if [round(level, 6) for level, _, _ in found] != expected:
        raise ToolError(f"{len(found)} output levels of {len(expected)} at {corner.name}")
    return Sweep(corner, vcm, band, found)


# --------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------

SERVO = 1e-3            # V, the most that out may miss its level by


def _held(point, limit):
    level, out, gain = point
    return abs(out - level) <= SERVO and gain >= limit


def output_range(sweep, rest, limit=GAIN_MIN):
    """The span of output levels around rest at which the gain holds limit; None if rest misses it.

    sweep holds (level, out, gain) points. A level that the servo could not reach is outside.
    """
    ordered = sorted(sweep)
    if not ordered:
        raise ToolError("empty output range sweep")
    index = min(range(len(ordered)), key=lambda position: (abs(ordered[position][0] - rest), position))
    if not _held(ordered[index], limit):
        return None
    low = high = index
    while low > 0 and _held(ordered[low - 1], limit):
        low -= 1
    while high < len(ordered) - 1 and _held(ordered[high + 1], limit):
        high += 1
    return ordered[low][0], ordered[high][0]


def gain_at(points, level):
    """Gain at level in dB, interpolated between the two levels of the sweep around it."""
    ordered = sorted(points)
    if not ordered or not ordered[0][0] <= level <= ordered[-1][0]:
        raise ToolError(f"{level:.3f} V lies outside the output range sweep")
    for (left, _, gain_left), (right, _, gain_right) in zip(ordered, ordered[1:]):
        if left <= level <= right and right > left:
            return gain_left + (gain_right - gain_left) * (level - left) / (right - left)
    return ordered[0][2]


# --------------------------------------------------------------------
# Output range against the band
# --------------------------------------------------------------------

# The sense step moves out from vcm by Vs x 0.2 pF / CF, with Vs = vdd - 0.6 V and CF = 1 pF,
# and 50 mV more is kept for the offset (design review, DR-13).
SENSE_DROP  = 0.6       # V, vdd less Vs
SENSE_RATIO = 0.2       # 0.2 pF over CF
OFFSET      = 0.05      # V
BAND_MATCH  = 1e-4      # V, the most that the testbenches' band may differ from it by


def band_required(vdd):
    return (vdd - SENSE_DROP) * SENSE_RATIO + OFFSET


@dataclass(frozen=True)
class BandRow:
    corner: str
    vdd: float
    span: tuple         # (low, high) of the range around vcm in V, None if vcm misses the gain
    vcm: float
    band: float
    gain: float         # dB at vcm

    @property
    def middle(self):
        return None if self.span is None else (self.span[0] + self.span[1]) / 2

    @property
    def margins(self):
        """(low side, high side) in V, positive where the range holds the band; None without a range."""
        if self.span is None:
            return None
        low, high = self.span
        # rounded, so that an edge exactly on the band is not lost to the last bit
        return round(self.vcm - self.band - low, 9), round(high - self.vcm - self.band, 9)

    @property
    def passed(self):
        return self.margins is not None and min(self.margins) >= 0


def band_report(found, sweeps, limit=GAIN_MIN):
    """A BandRow for every corner of found, in its order, from the Sweep of each corner."""
    rows = []
    for name, corner in found.items():
        if name not in sweeps:
            raise ToolError(f"no output range sweep at {name}")
        sweep = sweeps[name]
        values = (corner.vdd, sweep.vcm, sweep.band)
        if not all(math.isfinite(value) for value in values) or corner.vdd <= 0 or sweep.band <= 0:
            raise ToolError(f"vdd, vcm or band not usable at {name}: {values}")
        required = band_required(corner.vdd)
        if abs(sweep.band - required) > BAND_MATCH:
            raise ToolError(f"the testbenches' band at {name} is {sweep.band * 1e3:.1f} mV, "
                            f"where the sense step needs {required * 1e3:.1f} mV")
        span = output_range(sweep.points, sweep.vcm, limit)
        rows.append(BandRow(name, corner.vdd, span, sweep.vcm, sweep.band, gain_at(sweep.points, sweep.vcm)))
    return rows


def least_margin(rows):
    """(corner, side, margin in V) of the least margin; a corner without a range is least, margin None.

    Of equal margins, the first corner and the low side are named.
    """
    if not rows:
        raise ToolError("no corner in the band report")
    candidates = []
    for order, row in enumerate(rows):
        if row.margins is None:
            candidates.append((-math.inf, order, 0, row.corner, "none"))
            continue
        for side, margin in enumerate(row.margins):
            candidates.append((margin, order, side, row.corner, ("low", "high")[side]))
    margin, _, _, corner, side = min(candidates)
    return corner, side, None if side == "none" else margin


def fit_levels(rows):
    """(vcm_base, vcm_slope) of the line in vdd through the middle of the range that the corners
    share at the lowest and at the highest supply."""
    missing = [row.corner for row in rows if row.span is None]
    if missing:
        raise ToolError(f"no {GAIN_MIN:g} dB range at {', '.join(missing)}, so no fit")
    supplies = sorted({row.vdd for row in rows})
    if len(supplies) < 2:
        raise ToolError("every corner has the same supply, so no slope")

    def centre(vdd):
        spans = [row.span for row in rows if row.vdd == vdd]
        return (max(low for low, _ in spans) + min(high for _, high in spans)) / 2

    # both are kept to a thousandth, the base after the slope, so that the line still passes
    # through the middle at the lowest supply, where the range is narrowest
    lowest, highest = supplies[0], supplies[-1]
    slope = round((centre(highest) - centre(lowest)) / (highest - lowest), 3)
    return round(centre(lowest) - slope * lowest, 3), slope


# --------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------

def operating_point(netlist, corner, folder, pdk_root, level_file=LEVELS):
    found = devices(netlist)
    deck = op_deck(netlist, corner, found, pdk_root, level_file)
    return parse_op(simulate(deck, folder, f"op_{corner.name}"), corner.name, found)


def sweep_range(netlist, corner, folder, pdk_root, level_file=LEVELS):
    deck = range_deck(netlist, corner, pdk_root, level_file)
    return parse_range(simulate(deck, folder, f"range_{corner.name}"), corner)


def pdk():
    return ngspice.pdk_root()


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

def op_table(points):
    lines = [f"{'device':<8}" + "".join(f"{point.corner + ' ' + label:>16}" for point in points
                                        for label in ("uA", "gm/Id", "Vdsat mV", "Vds mV"))]
    for name in points[0].devices:
        cells = []
        for point in points:
            device = point.devices[name]
            cells += [f"{device.id * 1e6:.1f}", f"{device.gm_id:.2f}",
                      f"{device.vdsat * 1e3:.0f}", f"{device.vds * 1e3:.0f}"]
        lines.append(f"{name:<8}" + "".join(f"{cell:>16}" for cell in cells))
    lines.append(f"{'idd':<8}" + "".join(f"{point.idd * 1e6:>16.1f}" + " " * 48 for point in points))
    return "\n".join(lines)


STACK = ("M0", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10")


def headroom_table(points):
    """Vds - Vdsat of every device in the signal path, in mV, a column a corner."""
    points = list(points)
    lines = [f"{'device':<8}" + "".join(f"{point.corner:>10}" for point in points)]
    for name in STACK:
        lines.append(f"{name:<8}" + "".join(f"{point.devices[name].headroom * 1e3:>10.0f}" for point in points))
    lines.append(f"{'least':<8}" + "".join(f"{least(point)[0]:>10}" for point in points))
    return "\n".join(lines)


def least(point):
    """The device of the signal path with the least Vds - Vdsat; of equal ones, the first in STACK."""
    name = min(STACK, key=lambda device: (point.devices[device].headroom, STACK.index(device)))
    return name, point.devices[name].headroom


def band_table(rows):
    columns = (("corner", 9), ("vdd (V)", 9), ("low (V)", 9), ("high (V)", 10), ("middle (V)", 12),
               ("vcm (V)", 9), ("gain at vcm (dB)", 18), ("band (V)", 10), ("low margin (mV)", 17),
               ("high margin (mV)", 18), ("result", 8))
    lines = ["".join(f"{title:<{width}}" if index == 0 else f"{title:>{width}}"
                     for index, (title, width) in enumerate(columns))]
    for row in rows:
        if row.span is None:
            edges = ("none", "none", "none", "none", "none")
        else:
            edges = (f"{row.span[0]:.2f}", f"{row.span[1]:.2f}", f"{row.middle:.3f}",
                     f"{row.margins[0] * 1e3:.0f}", f"{row.margins[1] * 1e3:.0f}")
        cells = (row.corner, f"{row.vdd:.2f}", edges[0], edges[1], edges[2], f"{row.vcm:.3f}",
                 f"{row.gain:.1f}", f"{row.band:.3f}", edges[3], edges[4], "pass" if row.passed else "fail")
        lines.append("".join(f"{cell:<{width}}" if index == 0 else f"{cell:>{width}}"
                             for index, (cell, (_, width)) in enumerate(zip(cells, columns))))
    corner, side, margin = least_margin(rows)
    if margin is None:
        lines.append(f"least margin: no {GAIN_MIN:g} dB range around vcm at {corner}")
    else:
        lines.append(f"least margin: {margin * 1e3:.0f} mV at {corner}, {side} side")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.design.study",
                                     description="Operating points and output range of the fcota schematic.")
    parser.add_argument("netlist", help="fcota subcircuit, as build/xschem/sky130/fcota.spice")
    parser.add_argument("--output", type=Path, default=Path("build/study/sky130"), help="run folders")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration holding the corners")
    parser.add_argument("--levels", default=LEVELS, help="parameter file of the testbenches' vcm and band")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be 1 or more")
    try:
        root = pdk()
        found = corners(arguments.config)
        for name in ("tt", "ss_hot"):
            if name not in found:
                raise ToolError(f"{arguments.config}: no corner {name}")

        # every run has its own folder; the first failure is raised when its result is read
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            points = {name: pool.submit(operating_point, arguments.netlist, corner,
                                        arguments.output / f"op_{name}", root, arguments.levels)
                      for name, corner in found.items()}
            sweeps = {name: pool.submit(sweep_range, arguments.netlist, corner,
                                        arguments.output / f"range_{name}", root, arguments.levels)
                      for name, corner in found.items()}
            points = {name: future.result() for name, future in points.items()}
            sweeps = {name: future.result() for name, future in sweeps.items()}

        print(op_table([points["tt"], points["ss_hot"]]))
        print()
        print(headroom_table(points.values()))
        print()
        rows = band_report(found, sweeps)
        print(band_table(rows))
        base, slope = fit_levels(rows)
        supplies = sorted({row.vdd for row in rows})
        print(f"fit: vcm_base = {base:.3f}, vcm_slope = {slope:.3f}, through the middle of the common range "
              f"at {supplies[0]:.2f} V and {supplies[-1]:.2f} V")
    except ToolError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
