# ----------------------------------------------------------------------
# study.py    fcota operating points, range, settling and boost gain
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import zamtile
from zamtile.design import ngspice
from zamtile.errors import ToolError

CLOAD     = "2p"
REFERENCE = "10u"       # sunk at ibias
STEP      = 0.01        # V between output levels
EDGE      = 0.1         # V, the sweep stays this far inside the rails


# --------------------------------------------------------------------
# Kits
# --------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    config: str         # sign-off configuration holding the corners
    levels: str         # parameter file of the testbenches' vcm and band
    vref: float         # V at inp
    sense_drop: float   # V, vdd less Vs
    gain_min: float     # dB, the limit of the range row and of the fit
    limits: tuple       # dB, every gain at which the output range is reported
    servo: str          # element that drives inn from the servo node
    extra: tuple        # device parameters read at the operating point beyond id, gm, vgs, vds, vdsat
    nodes: tuple        # nodes printed at the operating point
    boosts: dict = field(default_factory=dict)     # boosted cascode -> its boost amplifier's devices
    boosted: dict = field(default_factory=dict)    # boost whose gain is measured -> (sensed, output node)


SKY130_NODES = ("out", "inn", "tail", "fold1", "fold2", "mir", "a", "b", "vbp", "vcn", "vcp", "vcs")
SG13G2_NODES = ("out", "inn", "ibias", "tail", "fold1", "fold2", "mir", "a", "b", "vbp", "vgn", "vgp",
                "vfr", "vbr", "vcn1", "vcn2", "vcp1", "vcp2")

NMOS_BOOST = ("MQ", "MR", "MS", "MU", "MV")
PMOS_BOOST = ("MQ", "MS", "MR", "MU", "MW", "MX", "MY", "MZ", "MV")

# The SG13G2 servo is limited because at ff_cold the boost loops otherwise let the DC solution
# settle on a false operating point, with inn driven far outside the pair's range.
KITS = {
    "sky130": Kit(
        name       = "sky130",
        config     = "signoff/csa_sky130.toml",
        levels     = "xschem/sky130/levels.spice",
        vref       = 0.3,
        sense_drop = 0.6,
        gain_min   = 70.0,
        limits     = (70.0,),
        servo      = "Es{suffix} {inn} 0 {servo} 0 1",
        extra      = (),
        nodes      = SKY130_NODES,
    ),
    "sg13g2": Kit(
        name       = "sg13g2",
        config     = "signoff/csa_sg13g2.toml",
        levels     = "xschem/sg13g2/levels.spice",
        vref       = 0.25,
        sense_drop = 0.5,
        gain_min   = 60.0,
        limits     = (60.0, 70.0),
        servo      = "Bs{suffix} {inn} 0 V=0.25+0.4*tanh((v({servo})-0.25)/0.4)",
        extra      = ("gds", "gmb", "cgg"),
        nodes      = SG13G2_NODES,
        boosts     = {"5": NMOS_BOOST, "6": NMOS_BOOST, "9": PMOS_BOOST, "10": PMOS_BOOST},
        boosted    = {"6": ("fold2", "vcn2"), "10": ("b", "vcp2")},
    ),
}

GAIN_MIN = KITS["sky130"].gain_min


def kit_of(kit):
    """The Kit of a name, or the Kit itself."""
    if isinstance(kit, Kit):
        return kit
    if kit not in KITS:
        raise ToolError(f"the study has no kit {kit!r}; kits: {', '.join(KITS)}")
    return KITS[kit]


def models(kit):
    """model -> kind of the kit's MOS devices."""
    kit = kit_of(kit)
    return {zamtile.kit(kit.name).device(kind)["model"]: kind for kind in ("nmos", "pmos")}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"    # MIM corner, where the kit's models have one


@dataclass
class Device:
    name: str
    id: float           # A, all instances
    gm: float           # S, all instances
    vgs: float          # V, magnitude
    vds: float          # V, magnitude
    vdsat: float        # V, magnitude
    gds: float = None   # S, all instances
    gmb: float = None   # S, all instances
    cgg: float = None   # F, all instances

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

def corners(config=None, kit="sky130"):
    """The [[corner]] tables of a sign-off configuration, those of its included file first."""
    config = config or kit_of(kit).config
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
            corner = Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]),
                            str(table.get("cap", "typ")))
        except (KeyError, TypeError, ValueError):
            raise ToolError(f"{path}: corner {table.get('name', '?')} lacks process, vdd or temp") from None
        found[corner.name] = corner
    return found


# --------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------

def _subcircuit(netlist):
    try:
        return Path(netlist).read_text()
    except FileNotFoundError:
        raise ToolError(f"{netlist}: no such netlist, run make netlists") from None


def devices(netlist, kit="sky130"):
    """name -> (instance count, model) of every MOS device of the fcota subcircuit.

    Repeated units are named NAME_0, NAME_1, ... as zamtile/blocks/fcota.py writes them.
    """
    known = models(kit)
    found = {}
    for line in _subcircuit(netlist).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("XM") or fields[5] not in known:
            continue
        name, _, index = fields[0][1:].partition("_")
        count, model = found.get(name, (0, fields[5]))
        if model != fields[5] or (index and int(index) != count):
            raise ToolError(f"{netlist}: instance {fields[0]} is out of order or of another model")
        found[name] = (count + 1, model)
    if not found:
        raise ToolError(f"{netlist}: no MOS device")
    return found


def _probes(found, kit="sky130", top="x1"):
    """name -> (instance count, ngspice device path) of the first instance of every device."""
    kit = kit_of(kit)
    probes = {}
    for name, (count, model) in found.items():
        instance = name.lower() if count == 1 else f"{name.lower()}_0"
        path = zamtile.kit(kit.name).simulation["device_path"]
        probes[name] = (count, "@" + path.format(instance=f"{top}.x{instance}", model=model))
    return probes


def _levels(level_file):
    path = Path(level_file)
    if not path.is_file():
        raise ToolError(f"{level_file}: no such parameter file")
    return path.resolve()


def _header(netlist, corner, pdk_root, title, level_file, kit):
    kit = kit_of(kit)
    return [
        f"* {title} at {corner.name}",
        *ngspice.models(kit.name, corner.process, corner.cap, pdk_root),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} vref={kit.vref:g}",
        f".include {_levels(level_file or kit.levels)}",
        f".include {Path(netlist).resolve()}",
        "",
    ]


def _servo(kit, suffix="", inn=None):
    # the servo holds out at vcm at DC, so the amplifier sees its own loop open
    kit = kit_of(kit)
    return [
        f"Gs{suffix} 0 servo{suffix} out{suffix} cm 1u",
        f"Rs{suffix} servo{suffix} 0 1e12",
        f"Cs{suffix} servo{suffix} 0 1",
        kit.servo.format(suffix=suffix, inn=inn or f"inn{suffix}", servo=f"servo{suffix}"),
    ]


def _bench(netlist, corner, pdk_root, title, level_file=None, kit="sky130"):
    # Vband only carries the testbenches' band, so that the deck can print it
    return _header(netlist, corner, pdk_root, title, level_file, kit) + [
        "Vdd vdd 0 {vdd}",
        f"Iref vdd ibias {REFERENCE}",
        "X1 vdd 0 inp inn out ibias fcota",
        "Vp inp 0 dc {vref} ac 1",
        "Vcm cm 0 {vcm}",
        "Vband band 0 {band}",
        *_servo(kit),
        f"Cl out 0 {CLOAD}",
        f".nodeset v(out)='vcm' v(servo)={kit_of(kit).vref:g}",
        "",
        ".control",
        "set num_threads=1",
    ]


def _node_path(node, top="x1", suffix=""):
    return f"{node}{suffix}" if node in ("out", "inn", "ibias") else f"{top}.{node}"


def op_deck(netlist, corner, found, pdk_root, level_file=None, kit="sky130"):
    kit = kit_of(kit)
    lines = _bench(netlist, corner, pdk_root, "fcota operating point", level_file, kit)
    lines += ["op", "let idd = -i(vdd)", 'echo "IDD $&idd"']
    for node in kit.nodes:
        lines.append(f'echo "NODE {node} $&v({_node_path(node)})"')
    simulation = zamtile.kit(kit.name).simulation
    current, gm, vgs, vds, vdsat, extra = (simulation["current"], "gm", "vgs", "vds", simulation["saturation"],
                                           kit.extra)
    for name, (count, probe) in _probes(found, kit).items():
        lines += [
            f"let id_{name} = abs({probe}[{current}]) * {count}",
            f"let gm_{name} = {probe}[{gm}] * {count}",
            f"let vgs_{name} = abs({probe}[{vgs}])",
            f"let vds_{name} = abs({probe}[{vds}])",
            f"let vdsat_{name} = abs({probe}[{vdsat}])",
        ]
        lines += [f"let {figure}_{name} = abs({probe}[{figure}]) * {count}" for figure in extra]
        names = ["id", "gm", "vgs", "vds", "vdsat", *extra]
        lines.append(f'echo "DEVICE {name} ' + " ".join(f"$&{figure}_{name}" for figure in names) + '"')
    lines += ['echo "DONE"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def levels(corner):
    """Output levels of the range sweep, on a 10 mV grid inside the rails."""
    count = math.floor((corner.vdd - 2 * EDGE) / STEP + 1e-9) + 1
    return [round(EDGE + index * STEP, 6) for index in range(count)]


def range_deck(netlist, corner, pdk_root, level_file=None, kit="sky130"):
    lines = _bench(netlist, corner, pdk_root, "fcota output range", level_file, kit)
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

def simulate(deck, folder, name, kit="sky130"):
    return ngspice.run(deck, folder, name, kit=kit_of(kit).name)


TAGS = ("IDD", "NODE", "DEVICE", "REST", "LEVEL", "GAIN", "HELD", "AC", "CIN", "STEP", "BOOST")


def _records(output):
    records = [line.split(maxsplit=1) for line in output.splitlines()
               if line.split()[:1] and (line.split()[0] in TAGS or line.split()[0] == "DONE")]
    if not records or records[-1][0] != "DONE":
        raise ToolError("ngspice stopped before the end of the deck")
    return [(record[0], record[1] if len(record) > 1 else "") for record in records[:-1]]


def _split(rest):
    return rest.split(maxsplit=1) if " " in rest else (rest, "")


def parse_op(output, corner, names, kit="sky130"):
    kit = kit_of(kit)
    idd, nodes, devices = None, {}, {}
    for kind, rest in _records(output):
        if kind == "IDD":
            (idd,) = ngspice.numbers(rest, 1)
        elif kind == "NODE":
            node, value = _split(rest)
            (nodes[node],) = ngspice.numbers(value, 1)
        elif kind == "DEVICE":
            name, values = _split(rest)
            figures = ngspice.numbers(values, 5 + len(kit.extra))
            current, gm = figures[:2]
            if current <= 0 or gm <= 0:
                raise ToolError(f"{name} at {corner}: current {current:g} A, gm {gm:g} S")
            devices[name] = Device(name, *figures)
        else:
            raise ToolError(f"unexpected {kind} line in an operating point")
    if idd is None:
        raise ToolError(f"no supply current at {corner}")
    missing = [name for name in names if name not in devices] + [node for node in kit.nodes if node not in nodes]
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

# The sense step moves out from vcm by Vs x 0.2 pF / CF, with Vs = vdd less the kit's sense
# drop and CF = 1 pF, and 50 mV more is kept for the offset (design review, DR-13).
SENSE_RATIO = 0.2       # 0.2 pF over CF
OFFSET      = 0.05      # V
BAND_MATCH  = 1e-4      # V, the most that the testbenches' band may differ from it by


def band_required(vdd, kit="sky130"):
    return (vdd - kit_of(kit).sense_drop) * SENSE_RATIO + OFFSET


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


def band_report(found, sweeps, limit=None, kit="sky130"):
    """A BandRow for every corner of found, in its order, from the Sweep of each corner."""
    kit = kit_of(kit)
    limit = kit.gain_min if limit is None else limit
    rows = []
    for name, corner in found.items():
        if name not in sweeps:
            raise ToolError(f"no output range sweep at {name}")
        sweep = sweeps[name]
        values = (corner.vdd, sweep.vcm, sweep.band)
        if not all(math.isfinite(value) for value in values) or corner.vdd <= 0 or sweep.band <= 0:
            raise ToolError(f"vdd, vcm or band not usable at {name}: {values}")
        required = band_required(corner.vdd, kit)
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


def fit_levels(rows, limit=GAIN_MIN):
    """(vcm_base, vcm_slope) of the line in vdd through the middle of the range that the corners
    share at the lowest and at the highest supply."""
    missing = [row.corner for row in rows if row.span is None]
    if missing:
        raise ToolError(f"no {limit:g} dB range at {', '.join(missing)}, so no fit")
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
# Closed-loop step
# --------------------------------------------------------------------

# The amplifier closes its loop through CF from out to inn and CIN from inn to a step source.
# CIN is set at every corner from the pair's input capacitance, measured at inn in the ac
# deck, so that beta = CF / (CF + CIN + Cin) is exactly BETA with Cin counted. The feedback
# network loads out with CF (1 - beta), so the step deck's own load is LOAD less that, and
# out carries the same total as in the ac deck.
BETA       = 0.125
CF         = 1e-12      # F
LOAD       = 2e-12      # F at out, the feedback network included
SENSE_STEP = 0.1        # V at out
SETTLE     = 290e-9     # s after the step
STEP_AT    = 100e-9     # s
RISE       = 1e-9       # s
RESET_OPEN = 40e-9      # s, the reset switch opens before the step
RUN        = 2e-6       # s after the step, where out is taken as settled
CIN_AT     = 1e6        # Hz

# The measured time constant must lie within SETTLE_MATCH of the one-pole one, either way. A
# factor of 2 in it moves the error at 290 ns some thirtyfold at tt. f_u is read where the gain
# is 1, below the low-frequency gain-bandwidth by the second pole's share, so a plain one-pole
# loop settles some 10 % faster than the figure (60 to 70 deg of phase margin).
SETTLE_MATCH = 1.25


@dataclass(frozen=True)
class Loop:
    corner: str
    gain: float         # dB at 10 Hz
    ugf: float          # Hz into LOAD
    phase_margin: float # deg
    cin: float          # F at inn

    @property
    def input_capacitor(self):
        """CIN in F that sets the feedback factor to BETA with the pair's capacitance counted."""
        value = CF / BETA - CF - self.cin
        if value <= 0:
            raise ToolError(f"the pair's {self.cin * 1e12:.2f} pF at inn leave no room for CIN "
                            f"at beta {BETA:g} at {self.corner}")
        return value


@dataclass(frozen=True)
class Settling:
    corner: str
    loop: Loop
    errors: dict        # "up", "down" -> error left SETTLE after the step, a share of the step
    steps: dict         # "up", "down" -> settled step of out in V

    @property
    def one_pole(self):
        return math.exp(-2 * math.pi * BETA * self.loop.ugf * SETTLE)

    @property
    def worst(self):
        """(direction, error) of the larger error in magnitude; of equal ones, up."""
        return max(self.errors.items(), key=lambda item: (abs(item[1]), item[0] == "up"))

    @property
    def time_constant(self):
        """The one-pole time constant in s that leaves the worst error in magnitude; None if no decay
        leaves it."""
        error = abs(self.worst[1])
        if not 0 < error < 1:
            return None
        return -SETTLE / math.log(error)

    @property
    def one_pole_time_constant(self):
        return 1 / (2 * math.pi * BETA * self.loop.ugf)

    @property
    def ratio(self):
        """The measured time constant over the one-pole one; None without a decay."""
        tau = self.time_constant
        return None if tau is None else tau / self.one_pole_time_constant

    @property
    def matched(self):
        return self.ratio is not None and 1 / SETTLE_MATCH <= self.ratio <= SETTLE_MATCH


def _amplifier(netlist, point, kit):
    """The subcircuit name and the deck lines that define it: fcota, or fcota_plain at point."""
    if point is None:
        return "fcota", []
    return "fcota_plain", [plain_subcircuit(netlist, point, kit)]


def _rest(name, out, vcm):
    return f'echo "HELD {name} $&{out} $&{vcm}"'


def _check_rest(rest, corner):
    """out at rest against vcm, from a HELD line; a miss of more than SERVO fails."""
    name, values = _split(rest)
    out, vcm = ngspice.numbers(values, 2)
    if abs(out - vcm) > SERVO:
        raise ToolError(f"out of {name} rests at {out:.4f} V at {corner}, where vcm is {vcm:.4f} V")
    return name


def ac_deck(netlist, corner, pdk_root, level_file=None, kit="sky130", plain=None):
    """Open-loop gain into LOAD, and the capacitance at inn. plain, an OperatingPoint, holds the
    boosted gates at it."""
    kit = kit_of(kit)
    subcircuit, definition = _amplifier(netlist, plain, kit)
    lines = _header(netlist, corner, pdk_root, "fcota loop gain and input capacitance", level_file, kit) + [
        *definition,
        "Vdd vdd 0 {vdd}",
        f"Iref vdd ibias {REFERENCE}",
        f"X1 vdd 0 inp inn out ibias {subcircuit}",
        "Vp inp 0 dc {vref} ac 1",
        "Vcm cm 0 {vcm}",
        "Vi hold inn dc 0 ac 0",
        *_servo(kit, inn="hold"),
        f"Cl out 0 {LOAD:g}",
        f".nodeset v(out)='vcm' v(servo)={kit.vref:g}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let rest = v(out)",
        "let vcm = @vcm[dc]",
        _rest("ac", "rest", "vcm"),
        "ac dec 100 1 10g",
        "let phase = 180 / pi * cph(v(out))",
        "meas ac gain find vdb(out) at=10",
        "meas ac ugf when vdb(out)=0",
        "meas ac phase_u find phase at=ugf",
        "let margin = 180 + phase_u",
        'echo "AC $&gain $&ugf $&margin"',

        # inn driven alone, inp held
        "alter @vp[acmag] = 0",
        "alter @vi[acmag] = 1",
        f"ac lin 1 {CIN_AT:g} {CIN_AT:g}",
        f"let cin = abs(imag(i(vi))) / (2 * pi * {CIN_AT:g})",
        'echo "CIN $&cin"',
        'echo "DONE"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_ac(output, corner):
    gain = ugf = margin = cin = None
    held = False
    for kind, rest in _records(output):
        if kind == "HELD":
            held = bool(_check_rest(rest, corner))
        elif kind == "AC":
            gain, ugf, margin = ngspice.numbers(rest, 3)
        elif kind == "CIN":
            (cin,) = ngspice.numbers(rest, 1)
        else:
            raise ToolError(f"unexpected {kind} line in a loop gain run")
    if not held:
        raise ToolError(f"no rest level of out in the loop gain run at {corner}")
    if gain is None or cin is None:
        raise ToolError(f"no {'loop gain' if gain is None else 'input capacitance'} at {corner}")
    if ugf <= 0 or cin <= 0:
        raise ToolError(f"unity-gain frequency {ugf:g} Hz or input capacitance {cin:g} F at {corner}")
    return Loop(corner, gain, ugf, margin, cin)


DIRECTIONS = {"up": 1, "down": -1}
COPIES     = (*DIRECTIONS, "still")


def step_deck(netlist, corner, loop, point, pdk_root, level_file=None, kit="sky130", plain=False):
    """Three copies in the loop of CF and CIN, stepping up, down and not at all. Every node of
    point is set as a start for the DC solution. plain holds the boosted gates at point."""
    kit = kit_of(kit)
    subcircuit, definition = _amplifier(netlist, point if plain else None, kit)
    capacitor = loop.input_capacitor
    load = LOAD - CF * (1 - BETA)
    at, settle, end = STEP_AT, STEP_AT + SETTLE, STEP_AT + RUN
    lines = _header(netlist, corner, pdk_root, "fcota closed-loop step", level_file, kit) + [
        *definition,
        "Vdd vdd 0 {vdd}",
        "Vp inp 0 dc {vref}",
        "Vcm cm 0 {vcm}",
        f"Vreset reset 0 pwl(0 1 {RESET_OPEN:g} 1 {RESET_OPEN + RISE:g} 0)",
        ".model opening sw vt=0.5 vh=0.1 ron=1 roff=1e15",
    ]

    # The pair's gate current moves the charge held at inn once the reset opens, so out drifts
    # by a few tenths of a millivolt a microsecond. A third copy without a step carries the same
    # drift, and every level is taken against it.
    for direction, sign in (*DIRECTIONS.items(), ("still", 0)):
        suffix = f"_{direction}"
        # out moves by -CIN / CF times the source's step
        source = -sign * SENSE_STEP * CF / capacitor
        lines += [
            "",
            f"Iref{suffix} vdd ibias{suffix} {REFERENCE}",
            f"X{suffix} vdd 0 inp inn{suffix} out{suffix} ibias{suffix} {subcircuit}",
            *_servo(kit, suffix, inn=f"hold{suffix}"),
            f"S{suffix} hold{suffix} inn{suffix} reset 0 opening",
            f"CF{suffix} out{suffix} inn{suffix} {CF:g}",
            f"CIN{suffix} inn{suffix} step{suffix} {capacitor:.6g}",
            f"Vstep{suffix} step{suffix} 0 pwl(0 0 {at:g} 0 {at + RISE:g} {source:.6g})",
            f"Cl{suffix} out{suffix} 0 {load:.6g}",
            # the servo has a second DC solution, saturated with out at a rail, which a start
            # from the amplifier's own operating point avoids
            f".nodeset v(out{suffix})='vcm' v(servo{suffix})={kit.vref:g} v(hold{suffix})={point.nodes['inn']:.6g}",
            ".nodeset " + " ".join(f"v({_node_path(node, f'x{suffix}', suffix)})={point.nodes[node]:.6g}"
                                   for node in kit.nodes if node != "out"),
        ]
    lines += [
        "",
        # a tight tolerance, because the error at SETTLE is near a thousandth of the step
        ".options reltol=1e-5 vntol=1e-8",
        "",
        ".control",
        "set num_threads=1",
        f"tran 0.1n {end:g} 0 0.5n",
        "let vcm = @vcm[dc]",
    ]
    for copy in COPIES:
        lines += [f"meas tran rest_{copy} find v(out_{copy}) at={at:g}", _rest(copy, f"rest_{copy}", "vcm")]
    for direction in DIRECTIONS:
        lines += [
            f"let moved_{direction} = v(out_{direction}) - v(out_still)",
            f"meas tran start_{direction} find moved_{direction} at={at:g}",
            f"meas tran settle_{direction} find moved_{direction} at={settle:g}",
            f"meas tran end_{direction} find moved_{direction} at={end:g}",
            f"let step_{direction} = end_{direction} - start_{direction}",
            f"let error_{direction} = (end_{direction} - settle_{direction}) / step_{direction}",
            f'echo "STEP {direction} $&error_{direction} $&step_{direction}"',
        ]
    lines += ['echo "DONE"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


STEP_MATCH = 0.2        # the settled step may differ from SENSE_STEP by this share


def parse_step(output, loop):
    errors, steps, held = {}, {}, set()
    for kind, rest in _records(output):
        if kind == "HELD":
            held.add(_check_rest(rest, loop.corner))
            continue
        if kind != "STEP":
            raise ToolError(f"unexpected {kind} line in a closed-loop step")
        direction, values = _split(rest)
        if direction not in DIRECTIONS:
            raise ToolError(f"unknown step direction {direction!r} at {loop.corner}")
        error, step = ngspice.numbers(values, 2)
        expected = DIRECTIONS[direction] * SENSE_STEP
        if abs(step - expected) > STEP_MATCH * SENSE_STEP:
            raise ToolError(f"the {direction} step of out at {loop.corner} is {step * 1e3:.1f} mV, "
                            f"where {expected * 1e3:.0f} mV was asked")
        errors[direction], steps[direction] = error, step
    missing = [copy for copy in COPIES if copy not in held]
    if missing:
        raise ToolError(f"no rest level of out before the step in {', '.join(missing)} at {loop.corner}")
    missing = [direction for direction in DIRECTIONS if direction not in errors]
    if missing:
        raise ToolError(f"no {' or '.join(missing)} step at {loop.corner}")
    return Settling(loop.corner, loop, errors, steps)


# --------------------------------------------------------------------
# Boost amplifiers
# --------------------------------------------------------------------

def instance_lines(netlist, names):
    """The netlist lines of every instance of names, units and their MIM capacitors included."""
    pattern = re.compile(r"X(" + "|".join(map(re.escape, names)) + r")(_\d+)?$", re.IGNORECASE)
    found = [line for line in _subcircuit(netlist).splitlines()
             if line.split()[:1] and pattern.match(line.split()[0])]
    seen = {pattern.match(line.split()[0]).group(1).upper() for line in found}
    missing = [name for name in names if name.upper() not in seen]
    if missing:
        raise ToolError(f"{netlist}: no instance {', '.join(missing)}")
    return found


def _boost_names(kit, boost):
    kit = kit_of(kit)
    if boost not in kit.boosts:
        raise ToolError(f"no boost amplifier {boost!r} on {kit.name}")
    return [f"{prefix}{boost}" for prefix in kit.boosts[boost]] + [f"CB{boost}"]


def boost_deck(netlist, corner, point, boost, pdk_root, kit="sg13g2"):
    """The boost amplifier of one cascode alone, every outer net held at the operating point."""
    kit = kit_of(kit)
    lines = instance_lines(netlist, _boost_names(kit, boost))
    if boost not in kit.boosted:
        raise ToolError(f"boost amplifier {boost} has no sensed and output node on {kit.name}")
    sensed, output = kit.boosted[boost]
    nets = []
    for line in lines:
        fields = line.split()
        for net in fields[1:5] if fields[0].upper().startswith("XM") else fields[1:3]:
            if net not in nets:
                nets.append(net)
    inner = [net for net in nets if net.startswith(f"q{boost}")]
    held = [net for net in nets if net not in inner and net not in ("vdd", "vss", output)]
    if sensed not in held or output not in nets:
        raise ToolError(f"{netlist}: boost {boost} does not sense {sensed} or drive {output}")
    missing = [net for net in held if net not in point.nodes]
    if missing:
        raise ToolError(f"no operating point of {', '.join(missing)} for boost {boost} at {corner.name}")

    deck = [
        f"* fcota boost amplifier {boost} at {corner.name}",
        *ngspice.models(kit.name, corner.process, corner.cap, pdk_root),
        f".temp {corner.temp:g}",
        "",
        f"Vdd vdd 0 {corner.vdd:g}",
        "Vss vss 0 0",
    ]
    for net in held:
        ac = " ac 1" if net == sensed else ""
        deck.append(f"Vh_{net} {net} 0 dc {point.nodes[net]:.6g}{ac}")
    deck += lines + [
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"let level = v({output})",
        "set level = $&level",
        "ac dec 20 1 10g",
        f"let gain = -real(v({output}))",
        "meas ac boost find gain at=10",
        f"meas ac ugf when vdb({output})=0",
        f'echo "BOOST {boost} $level $&boost $&ugf"',
        'echo "DONE"',
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


@dataclass(frozen=True)
class Boost:
    name: str
    level: float        # V at the output, inputs held at the operating point
    gain: float         # at 10 Hz, positive when it inverts, as a boost must
    ugf: float          # Hz, loaded by its own MIM capacitor only

    @property
    def gain_db(self):
        return 20 * math.log10(abs(self.gain))


BOOST_LEVEL = 0.02      # V, the most that the boost's output may miss its operating point by


def parse_boost(output, corner, point, boost, kit="sg13g2"):
    _, node = kit_of(kit).boosted[boost]
    found = None
    for kind, rest in _records(output):
        if kind != "BOOST":
            raise ToolError(f"unexpected {kind} line in a boost amplifier run")
        name, values = _split(rest)
        if name != boost:
            raise ToolError(f"boost {name} in the run of boost {boost}")
        found = Boost(boost, *ngspice.numbers(values, 3))
    if found is None:
        raise ToolError(f"no gain of boost {boost} at {corner}")
    # a boost whose inputs sit where the loop put them must land where the loop found its output
    if abs(found.level - point.nodes[node]) > BOOST_LEVEL:
        raise ToolError(f"boost {boost} at {corner} rests at {found.level:.3f} V, "
                        f"where the amplifier holds {node} at {point.nodes[node]:.3f} V")
    return found


def plain_subcircuit(netlist, point, kit="sg13g2"):
    """fcota_plain, the fcota subcircuit with every boosted gate held at its operating point."""
    kit = kit_of(kit)
    outputs = {}
    for boost in kit.boosts:
        gates = {line.split()[2] for line in instance_lines(netlist, [f"M{boost}"])}
        if len(gates) != 1:
            raise ToolError(f"{netlist}: the units of M{boost} have gates {sorted(gates)}")
        outputs[f"M{boost}"] = gates.pop()
    pattern = re.compile(r"XM(" + "|".join(name[1:] for name in outputs) + r")(_\d+)?$", re.IGNORECASE)

    lines, inside = [], False
    for line in _subcircuit(netlist).splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "fcota"]:
            inside = True
            lines.append(line.replace(" fcota ", " fcota_plain ", 1))
            lines += [f"Vhold_{gate} held_{gate} vss dc {point.nodes[gate]:.6g}" for gate in outputs.values()]
            continue
        if not inside:
            continue
        if fields[:1] == [".ends"]:
            lines.append(line)
            break
        match = pattern.match(fields[0]) if fields else None
        if match:
            fields[2] = f"held_{fields[2]}"
            line = " ".join(fields)
        lines.append(line)
    if not inside or lines[-1].split()[:1] != [".ends"]:
        raise ToolError(f"{netlist}: no complete fcota subcircuit")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------
# Output resistance from the operating point
# --------------------------------------------------------------------

def cascode_resistance(cascode, below, boost=0.0):
    """Resistance into the drain of a cascode over a source resistance below, its gate driven
    by -boost times its source: ro + R + (gm (1 + boost) + gmb) ro R."""
    ro = 1 / cascode.gds
    return ro + below + (cascode.gm * (1 + boost) + cascode.gmb) * ro * below


@dataclass(frozen=True)
class HandGain:
    rn: float           # Ohm into M6
    rp: float           # Ohm into M10
    gm: float           # S, the pair's mean

    @property
    def rout(self):
        return self.rn * self.rp / (self.rn + self.rp)

    @property
    def gain_db(self):
        return 20 * math.log10(self.gm * self.rout)


def hand_gain(point, boosts=None):
    """DC gain of the folded cascode as gm of the pair times Rout_n || Rout_p.

    boosts maps "6" and "10" to the boost gains of M6 and M10; without them the cascodes are plain.
    Rout_n stands on the folding node, sink M4 and pair M2 in parallel, and Rout_p on M8.
    """
    boosts = boosts or {}
    inverting = [name for name, gain in boosts.items() if not gain > 0]
    if inverting:
        raise ToolError(f"boost {', '.join(inverting)} at {point.corner} does not invert, so it cannot boost")
    devices = point.devices
    missing = [name for name in ("M1", "M2", "M4", "M6", "M8", "M10")
               if name not in devices or None in (devices[name].gds, devices[name].gmb)]
    if missing:
        raise ToolError(f"no gds or gmb of {', '.join(missing)} at {point.corner}")
    fold = 1 / (devices["M4"].gds + devices["M2"].gds)
    rn = cascode_resistance(devices["M6"], fold, boosts.get("6", 0.0))
    rp = cascode_resistance(devices["M10"], 1 / devices["M8"].gds, boosts.get("10", 0.0))
    return HandGain(rn, rp, (devices["M1"].gm + devices["M2"].gm) / 2)


# --------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------

def operating_point(netlist, corner, folder, pdk_root, level_file=None, kit="sky130"):
    found = devices(netlist, kit)
    deck = op_deck(netlist, corner, found, pdk_root, level_file, kit)
    return parse_op(simulate(deck, folder, f"op_{corner.name}", kit), corner.name, found, kit)


def sweep_range(netlist, corner, folder, pdk_root, level_file=None, kit="sky130"):
    deck = range_deck(netlist, corner, pdk_root, level_file, kit)
    return parse_range(simulate(deck, folder, f"range_{corner.name}", kit), corner)


def loop_gain(netlist, corner, folder, pdk_root, level_file=None, kit="sky130", plain=None):
    deck = ac_deck(netlist, corner, pdk_root, level_file, kit, plain)
    return parse_ac(simulate(deck, folder, f"ac_{corner.name}", kit), corner.name)


def settling(netlist, corner, loop, point, folder, pdk_root, level_file=None, kit="sky130", plain=False):
    deck = step_deck(netlist, corner, loop, point, pdk_root, level_file, kit, plain)
    return parse_step(simulate(deck, folder, f"step_{corner.name}", kit), loop)


def boost_gain(netlist, corner, point, boost, folder, pdk_root, kit="sg13g2"):
    deck = boost_deck(netlist, corner, point, boost, pdk_root, kit)
    return parse_boost(simulate(deck, folder, f"boost{boost}_{corner.name}", kit), corner.name, point, boost, kit)


def pdk(kit="sky130"):
    return ngspice.pdk_root(kit_of(kit).name)


# --------------------------------------------------------------------
# Tables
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


def boost_devices(kit):
    """Every device of the kit's boost amplifiers, by cascode."""
    return tuple(f"{prefix}{boost}" for boost, prefixes in kit_of(kit).boosts.items() for prefix in prefixes)


def headroom_table(points, names=STACK):
    """Vds - Vdsat of every device of names, in mV, a column a corner."""
    points = list(points)
    lines = [f"{'device':<8}" + "".join(f"{point.corner:>10}" for point in points)]
    for name in names:
        lines.append(f"{name:<8}" + "".join(f"{point.devices[name].headroom * 1e3:>10.0f}" for point in points))
    lines.append(f"{'least':<8}" + "".join(f"{least(point, names)[0]:>10}" for point in points))
    return "\n".join(lines)


def least(point, names=STACK):
    """The device of names with the least Vds - Vdsat; of equal ones, the first in names."""
    names = tuple(names)
    missing = [name for name in names if name not in point.devices]
    if missing:
        raise ToolError(f"no operating point of {', '.join(missing)} at {point.corner}")
    name = min(names, key=lambda device: (point.devices[device].headroom, names.index(device)))
    return name, point.devices[name].headroom


def band_table(rows, limit=GAIN_MIN):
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
        lines.append(f"least margin: no {limit:g} dB range around vcm at {corner}")
    else:
        lines.append(f"least margin: {margin * 1e3:.0f} mV at {corner}, {side} side")
    return "\n".join(lines)


def fit_line(rows, limit=GAIN_MIN):
    base, slope = fit_levels(rows, limit)
    supplies = sorted({row.vdd for row in rows})
    return (f"fit: vcm_base = {base:.3f}, vcm_slope = {slope:.3f}, through the middle of the common range "
            f"at {supplies[0]:.2f} V and {supplies[-1]:.2f} V")


def settling_table(results):
    columns = (("corner", 9), ("gain (dB)", 11), ("f_u (MHz)", 11), ("PM (deg)", 10), ("Cin (pF)", 10),
               ("CIN (pF)", 10), ("error up", 11), ("error down", 12), ("one pole", 11),
               ("tau (ns)", 10), ("one pole (ns)", 15), ("ratio", 8), ("match", 7))
    lines = ["".join(f"{title:<{width}}" if index == 0 else f"{title:>{width}}"
                     for index, (title, width) in enumerate(columns))]
    for result in results:
        loop = result.loop
        tau = result.time_constant
        cells = (result.corner, f"{loop.gain:.1f}", f"{loop.ugf / 1e6:.1f}", f"{loop.phase_margin:.1f}",
                 f"{loop.cin * 1e12:.2f}", f"{loop.input_capacitor * 1e12:.2f}",
                 f"{result.errors['up']:.2e}", f"{result.errors['down']:.2e}", f"{result.one_pole:.2e}",
                 "none" if tau is None else f"{tau * 1e9:.1f}", f"{result.one_pole_time_constant * 1e9:.1f}",
                 "none" if tau is None else f"{result.ratio:.3f}", "yes" if result.matched else "no")
        lines.append("".join(f"{cell:<{width}}" if index == 0 else f"{cell:>{width}}"
                             for index, (cell, (_, width)) in enumerate(zip(cells, columns))))
    worst = max(results, key=lambda result: (abs(result.worst[1]), -results.index(result)))
    lines.append(f"worst error: {abs(worst.worst[1]) * 100:.3f} % at {worst.corner}, {worst.worst[0]} step")
    return "\n".join(lines)


def boost_table(rows):
    columns = (("corner", 9), ("A6 (dB)", 9), ("f6 (MHz)", 10), ("A10 (dB)", 10), ("f10 (MHz)", 11),
               ("boosted sim", 13), ("boosted hand", 14), ("plain sim", 11), ("plain hand", 12),
               ("Rn gain", 9), ("Rp gain", 9))
    lines = ["".join(f"{title:<{width}}" if index == 0 else f"{title:>{width}}"
                     for index, (title, width) in enumerate(columns))]
    for corner, boosts, boosted, plain, with_boost, without in rows:
        cells = (corner, f"{boosts['6'].gain_db:.1f}", f"{boosts['6'].ugf / 1e6:.1f}",
                 f"{boosts['10'].gain_db:.1f}", f"{boosts['10'].ugf / 1e6:.1f}",
                 f"{boosted:.1f}", f"{with_boost.gain_db:.1f}", f"{plain:.1f}", f"{without.gain_db:.1f}",
                 f"{with_boost.rn / without.rn:.1f}", f"{with_boost.rp / without.rp:.1f}")
        lines.append("".join(f"{cell:<{width}}" if index == 0 else f"{cell:>{width}}"
                             for index, (cell, (_, width)) in enumerate(zip(cells, columns))))
    return "\n".join(lines)


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

REPORTED = ("tt", "ss_hot")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.design.study",
                                     description="Operating points and output range of the fcota schematic.")
    parser.add_argument("netlist", help="fcota subcircuit, as build/xschem/KIT/fcota.spice")
    parser.add_argument("--kit", default="sky130", help="sky130 (default) or sg13g2")
    parser.add_argument("--output", type=Path, help="run folders (default build/study/KIT)")
    parser.add_argument("--config", help="sign-off configuration holding the corners")
    parser.add_argument("--levels", help="parameter file of the testbenches' vcm and band")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be 1 or more")
    try:
        kit = kit_of(arguments.kit)
        output = arguments.output or Path("build/study") / kit.name
        config = arguments.config or kit.config
        level_file = arguments.levels or kit.levels
        root = pdk(kit)
        found = corners(config)
        for name in REPORTED:
            if name not in found:
                raise ToolError(f"{config}: no corner {name}")
        netlist = arguments.netlist

        # every run has its own folder; the first failure is raised when its result is read
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            def each(function, label):
                return {name: pool.submit(function, netlist, corner, output / f"{label}_{name}", root,
                                          level_file, kit)
                        for name, corner in found.items()}

            points = each(operating_point, "op")
            sweeps = each(sweep_range, "range")
            if kit.boosts:
                loops = each(loop_gain, "ac")
            points = {name: future.result() for name, future in points.items()}
            if kit.boosts:
                held = {name: pool.submit(loop_gain, netlist, corner, output / f"ac_held_{name}", root,
                                          level_file, kit, points[name])
                        for name, corner in found.items()}
                boosts = {(name, boost): pool.submit(boost_gain, netlist, found[name], points[name], boost,
                                                     output / f"boost{boost}_{name}", root, kit)
                          for name in REPORTED for boost in kit.boosted}
                loops = {name: future.result() for name, future in loops.items()}
                steps = {name: pool.submit(settling, netlist, corner, loops[name], points[name],
                                           output / f"step_{name}", root, level_file, kit)
                         for name, corner in found.items()}
                held = {name: future.result() for name, future in held.items()}
                held_steps = {name: pool.submit(settling, netlist, corner, held[name], points[name],
                                                output / f"step_held_{name}", root, level_file, kit, True)
                              for name, corner in found.items()}
                boosts = {key: future.result() for key, future in boosts.items()}
                steps = {name: future.result() for name, future in steps.items()}
                held_steps = {name: future.result() for name, future in held_steps.items()}
            sweeps = {name: future.result() for name, future in sweeps.items()}

        print(op_table([points[name] for name in REPORTED]))
        print()
        print(headroom_table(points.values()))
        print()
        if kit.boosts:
            print(headroom_table(points.values(), boost_devices(kit)))
            print()
        fitted = None
        for limit in kit.limits:
            if len(kit.limits) > 1:
                print(f"output range for {limit:g} dB")
            rows = band_report(found, sweeps, limit, kit)
            print(band_table(rows, limit))
            if limit == kit.gain_min:
                fitted = fit_line(rows, limit)
            if len(kit.limits) > 1:
                print()
        print(fitted)
        if kit.boosts:
            print()
            print(f"closed-loop step of {SENSE_STEP * 1e3:.0f} mV at beta {BETA:g}, CF {CF * 1e12:g} pF, "
                  f"{LOAD * 1e12:g} pF at out in all, error {SETTLE * 1e9:.0f} ns after the step")
            print(settling_table(list(steps.values())))
            print()
            print("the same step with the boosted gates held at the operating point")
            print(settling_table(list(held_steps.values())))
            print()
            print("DC gain in dB with the boosts and with the boosted gates held, simulated and calculated")
            rows = []
            for name in REPORTED:
                measured = {boost: boosts[(name, boost)] for boost in kit.boosted}
                hand = hand_gain(points[name], {boost: value.gain for boost, value in measured.items()})
                rows.append((name, measured, loops[name].gain, held[name].gain, hand, hand_gain(points[name])))
            print(boost_table(rows))
    except ToolError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
