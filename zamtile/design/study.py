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
VREF     = 0.3          # V at inp
CLOAD    = "2p"
REFERENCE = "10u"       # sunk at ibias
GAIN_MIN = 70.0         # dB, the dc_gain row's limit
STEP     = 0.01         # V between output levels
EDGE     = 0.1          # V, the sweep stays this far inside the rails

# rest level of out in the benches and the front end, vcm = VCM_BASE + VCM_SLOPE x vdd
VCM_BASE  = 0.56        # V
VCM_SLOPE = 0.25

# The sense step moves out from vcm by Vs x 0.2 pF / CF either way, with Vs = vdd - 0.6 V and
# CF = 1 pF, and the offset adds 50 mV (DR-13). The schematic keeps SPARE beyond that band on
# each side for the capacitance that extraction adds.
SENSE_SHARE = 0.2       # 0.2 pF over CF
DRIVE_INSET = 0.6       # V, vdd - Vs
OFFSET      = 0.05      # V
SPARE       = 0.04      # V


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


def _bench(netlist, corner, pdk_root, title):
    # the servo of the ac testbench holds out at vcm at DC, so the amplifier sees its own loop open
    return [
        f"* {title} at {corner.name}",
        f".lib {pdk_root}/{LIBRARY} {corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} vref={VREF:g}",
        f".include {Path(netlist).resolve()}",
        "",
        "Vdd vdd 0 {vdd}",
        f"Iref vdd ibias {REFERENCE}",
        "X1 vdd 0 inp inn out ibias fcota",
        "Vp inp 0 dc {vref} ac 1",
        f"Vcm cm 0 {{{VCM_BASE:g}+{VCM_SLOPE:g}*vdd}}",
        "Gs 0 servo out cm 1u",
        "Rs servo 0 1e12",
        "Cs servo 0 1",
        "Es inn 0 servo 0 1",
        f"Cl out 0 {CLOAD}",
        f".nodeset v(out)='{VCM_BASE:g}+{VCM_SLOPE:g}*vdd' v(servo)={{vref}}",
        "",
        ".control",
        "set num_threads=1",
    ]


NODES = ("out", "inn", "tail", "fold1", "fold2", "mir", "a", "b", "vbp", "vcn", "vcp", "vcs")


def op_deck(netlist, corner, found, pdk_root):
    lines = _bench(netlist, corner, pdk_root, "fcota operating point")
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


def range_deck(netlist, corner, pdk_root):
    lines = _bench(netlist, corner, pdk_root, "fcota output range")
    lines += [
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
               if line.split()[:1] in (["IDD"], ["NODE"], ["DEVICE"], ["LEVEL"], ["GAIN"], ["DONE"])]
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
    return found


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


def operating_point(netlist, corner, folder, pdk_root):
    found = devices(netlist)
    deck = op_deck(netlist, corner, found, pdk_root)
    return parse_op(simulate(deck, folder, f"op_{corner.name}"), corner.name, found)


def sweep_range(netlist, corner, folder, pdk_root):
    deck = range_deck(netlist, corner, pdk_root)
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


def vcm(vdd):
    return round(VCM_BASE + VCM_SLOPE * vdd, 6)


def band(vdd):
    """Half width in V of the swing around vcm that the 70 dB range must hold."""
    return (vdd - DRIVE_INSET) * SENSE_SHARE + OFFSET


def spare(span, rest, half):
    """(low, high) in V that a range keeps beyond rest - half and rest + half; negative where it misses.

    A missing range fails, because a corner without one cannot be judged.
    """
    if span is None:
        raise ToolError(f"no output range around {rest:g} V")
    low, high = span
    if not low <= high:
        raise ToolError(f"output range {low:g} V to {high:g} V is upside down")
    return round(rest - half - low, 6), round(high - rest - half, 6)


def misses(spares, least=SPARE):
    """Corners whose range keeps less than least on either side; spares holds corner -> (low, high)."""
    return [name for name, (low, high) in spares.items() if min(low, high) < least - 1e-9]


def range_table(found, sweeps):
    """The range table and corner -> (low, high) spare beyond the band."""
    lines = [f"{'corner':<10}{'low (V)':>10}{'high (V)':>10}{'vcm (V)':>10}{'gain at vcm (dB)':>18}"
             f"{'band (V)':>10}{'spare low (mV)':>16}{'spare high (mV)':>17}"]
    spares = {}
    for name, corner in found.items():
        sweep = sweeps[name]
        rest = vcm(corner.vdd)
        half = band(corner.vdd)
        span = output_range(sweep, rest)
        gain = min(sweep, key=lambda point: abs(point[0] - rest))[2]
        if span is None:
            lines.append(f"{name:<10}{'none':>10}{'none':>10}{rest:>10.3f}{gain:>18.1f}{half:>10.3f}"
                         f"{'none':>16}{'none':>17}")
            spares[name] = (-math.inf, -math.inf)
            continue
        spares[name] = spare(span, rest, half)
        lines.append(f"{name:<10}{span[0]:>10.2f}{span[1]:>10.2f}{rest:>10.3f}{gain:>18.1f}{half:>10.3f}"
                     f"{spares[name][0] * 1e3:>16.0f}{spares[name][1] * 1e3:>17.0f}")
    return "\n".join(lines), spares


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.design.study",
                                     description="Operating points and output range of the fcota schematic.")
    parser.add_argument("netlist", help="fcota subcircuit, as build/xschem/sky130/fcota.spice")
    parser.add_argument("--output", type=Path, default=Path("build/study/sky130"), help="run folders")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration holding the corners")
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
                                        arguments.output / f"op_{name}", root)
                      for name, corner in found.items()}
            sweeps = {name: pool.submit(sweep_range, arguments.netlist, corner,
                                        arguments.output / f"range_{name}", root)
                      for name, corner in found.items()}
            points = {name: future.result() for name, future in points.items()}
            sweeps = {name: future.result() for name, future in sweeps.items()}

        print(op_table([points["tt"], points["ss_hot"]]))
        print()
        print(headroom_table(points.values()))
        print()
        table, spares = range_table(found, sweeps)
        print(table)
        short = misses(spares)
        if short:
            print(f"study: the 70 dB range keeps less than {SPARE * 1e3:.0f} mV beyond the band at "
                  f"{', '.join(short)}", file=sys.stderr)
            return 1
    except ToolError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
