# ----------------------------------------------------------------------
# switches.py    front-end switch on-resistance and sizing rules
# ----------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import zamtile
from zamtile.blocks import csa
from zamtile.design import ngspice, study
from zamtile.design.sweeps import geometry
from zamtile.errors import ToolError
from zamtile.prims.switch import switch_devices

PITCH     = 0.005       # V, widest step between swept levels
PROBE     = 0.001       # V, step of one end for R
FREQUENCY = 1e6         # Hz, where C_term is read
SETTLE    = 7           # time constants of the load within the role's time (RV-2)
MARGIN    = 5           # least ratio of a loop switch's pole to beta f_u (DR-14)
CF        = 1.0         # pF
CS        = 4.0         # pF, CS1 + CS2
CIN       = 0.7         # pF, the input pair's gate
CPARS     = (0.0, 2.0)  # pF on the mass node, C_P of the two charge-gain rows (DR-26)
RULES_AT  = "ss_cold"


# --------------------------------------------------------------------
# Kits
# --------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    config: str         # sign-off configuration holding the corners and the ac bench
    levels: str         # parameter file of vcm and band
    fixed: dict         # level name -> expression in vdd, as the cv testbench sets it
    points: tuple       # levels passed as such, never swept between
    instance: str       # deck line of one MOS device


KITS = {
    "sky130": Kit(
        name     = "sky130",
        config   = "signoff/csa_sky130.toml",
        levels   = "xschem/sky130/levels.spice",
        fixed    = {"vref": "0.3", "vsp": "vdd - 0.3", "vsn": "0.3", "vf": "vdd / 2"},
        points   = ("vsn", "vsp"),
        instance = "X{name} {drain} {gate} {source} {body} {model} L={l:g} W={w:g} nf={nf} {shape} "
                   "sa=0 sb=0 sd=0 mult=1 m=1",
    ),
}


def kit_of(kit):
    """The Kit of a name, or the Kit itself; a kit without front-end sizes is refused."""
    if isinstance(kit, Kit):
        return kit
    if kit not in KITS or kit not in csa.SIZES:
        raise ToolError(f"no front-end switches on kit {kit!r}; kits: {', '.join(sorted(KITS))}")
    return KITS[kit]


def switches_of(role):
    names = [name for name, each, *_ in csa.SWITCHES if each == role]
    if not names:
        raise ToolError(f"no switch of role {role!r}")
    return names


def swept(kit, role):
    """True where the role passes every level between its two, False where it passes only those."""
    levels = role.levels
    if len(levels) != 2:
        raise ToolError(f"a role passes two levels or the range between them, not {levels}")
    return not all(level in kit_of(kit).points for level in levels)


# --------------------------------------------------------------------
# Figures and rules
# --------------------------------------------------------------------

def _capacitance(cpar):
    if isinstance(cpar, bool) or not isinstance(cpar, (int, float)) or not 0 <= cpar < math.inf:
        raise ToolError(f"C_P of {cpar!r} pF on the mass node")
    return float(cpar)


def beta(cpar=0.0):
    return CF / (CF + CS + CIN + _capacitance(cpar))


def behind(role_name, cpar=0.0):
    """pF in series with a loop switch with C_P of cpar pF on the mass node."""
    cpar = _capacitance(cpar)
    if role_name == "mass":
        return CS + cpar

    # CF in series with the input node, which holds the mass node while the mass switch is closed
    if role_name == "loop":
        node = CS + CIN + cpar
        return CF * node / (CF + node)
    raise ToolError(f"no capacitance behind role {role_name!r} inside the loop")


def time_constant(resistance, load, terminal):
    """tau in s of R in Ohm charging load in F, with half of the gate's own terminal capacitance."""
    return resistance * (load + terminal / 2)


def pole(resistance, behind):
    """Hz of R in Ohm in series with the capacitance behind it, in F."""
    return 1 / (2 * math.pi * resistance * behind)


def greatest(points):
    """(level, R) of the greatest R; of equal ones, the first."""
    points = list(points)
    if not points:
        raise ToolError("no on-resistance to pick from")
    index = max(range(len(points)), key=lambda position: (points[position][1], -position))
    return points[index]


@dataclass(frozen=True)
class Measurement:
    role: str
    corner: str
    size: csa.SwitchSize
    first: float        # V, the lowest level passed
    last: float         # V, the highest level passed
    points: tuple       # (level in V, R in Ohm)
    terminal: float     # F, C_term at the level of R_max

    @property
    def worst(self):
        return greatest(self.points)

    @property
    def level(self):
        return self.worst[0]

    @property
    def resistance(self):
        return self.worst[1]


@dataclass(frozen=True)
class Pole:
    cpar: float             # pF on the mass node
    behind: float           # pF
    frequency: float        # Hz
    loop_bandwidth: float   # Hz, beta f_u with this cpar

    @property
    def ratio(self):
        return self.frequency / self.loop_bandwidth

    @property
    def clear(self):
        return self.frequency >= MARGIN * self.loop_bandwidth


def binding(poles):
    """The Pole of the least ratio to beta f_u; of equal ones, the first."""
    poles = list(poles)
    if not poles:
        raise ToolError("no loop pole to pick from")
    return min(poles, key=lambda each: each.ratio)


@dataclass(frozen=True)
class Verdict:
    measurement: Measurement
    role: csa.Role
    poles: tuple            # Pole at each cpar, none outside the loop

    @property
    def tau(self):
        return time_constant(self.measurement.resistance, self.role.load * 1e-12, self.measurement.terminal)

    @property
    def settling(self):
        return SETTLE * self.tau

    @property
    def settles(self):
        return self.settling <= self.role.time * 1e-9

    @property
    def pole_clear(self):
        return all(each.clear for each in self.poles)

    @property
    def binding(self):
        return binding(self.poles) if self.poles else None

    @property
    def misses(self):
        found = [] if self.settles else ["RV-2"]
        return found + [f"DR-14 at {each.cpar:g} pF" for each in self.poles if not each.clear]

    @property
    def passed(self):
        return self.settles and self.pole_clear


def verdict(measurement, role, unity_gain, cpars=CPARS):
    """Both rules of one switch; a switch inside the loop is judged at every cpar."""
    if isinstance(unity_gain, bool) or not isinstance(unity_gain, (int, float)) or not 0 < unity_gain < math.inf:
        raise ToolError(f"f_u of {unity_gain!r} Hz cannot judge a pole")
    if measurement.corner != RULES_AT:
        raise ToolError(f"the rules hold at {RULES_AT}, not at {measurement.corner}")
    if not cpars:
        raise ToolError("no C_P on the mass node to judge a pole at")
    poles = []
    if role.behind is not None:
        for cpar in cpars:
            capacitance = behind(measurement.role, cpar)
            poles.append(Pole(float(cpar), capacitance, pole(measurement.resistance, capacitance * 1e-12),
                              beta(cpar) * unity_gain))
    return Verdict(measurement, role, tuple(poles))


# --------------------------------------------------------------------
# Amplifier bandwidth, from the sign-off ac bench
# --------------------------------------------------------------------

def parse_unity_gain(text, corner=RULES_AT):
    """f_u in Hz from what signoff sim printed for the ac bench at one corner."""
    found = []
    for line in text.splitlines():
        if not line.startswith(f"ac {corner} ") and not line.startswith(f"ac {corner}:"):
            continue
        match = re.search(r"\bugf_mhz=([^,\s]+)", line)
        if not match:
            raise ToolError(f"no ugf_mhz in {line.strip()!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise ToolError(f"unparsable ugf_mhz in {line.strip()!r}") from None
        found.append(value)
    if len(found) != 1:
        raise ToolError(f"{len(found)} ugf_mhz figures of the ac bench at {corner}, where one is needed")
    value = found[0]
    if not math.isfinite(value) or value <= 0:
        raise ToolError(f"ugf_mhz of {value:g} at {corner}")
    return value * 1e6


def unity_gain(kit, corner=RULES_AT, command="signoff"):
    """f_u in Hz of the amplifier's schematic at a corner, as signoff sim prints it."""
    arguments = [command, "sim", kit_of(kit).config, "ac", "--corner", corner, "--schematic"]
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ToolError(f"{command} is not installed, so no f_u") from None
    if result.returncode != 0:
        last = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise ToolError(f"{' '.join(arguments)} exited with status {result.returncode}: {last[0]}")
    return parse_unity_gain(result.stdout, corner)


# --------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------

NETS = {"a": "a", "b": "b", "on": "on", "onb": "onb", "vdd": "vdd", "vss": "0"}


def deck(kit, role_name, corner, pdk_root, size=None):
    kit = kit_of(kit)
    role = csa.ROLES[role_name]
    size = size or csa.SIZES[kit.name][role_name]
    devices = switch_devices(zamtile.kit(kit.name), size.wn, size.wp, size.l, size.fingers)
    first, last = role.levels
    steps = f"ceil((last - first) / {PITCH:g} - 1e-6)" if swept(kit, role) else "1"
    levels = Path(kit.levels)
    if not levels.is_file():
        raise ToolError(f"{kit.levels}: no such parameter file")

    lines = [
        f"* switch {role_name} at {corner.name}, MN {size.wn:g}/{size.l:g} and MP {size.wp:g}/{size.l:g} "
        f"x {size.fingers}",
        *ngspice.models(kit.name, corner.process, corner.cap, pdk_root),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {levels.resolve()}",
        *(f".param {name} = '{value}'" for name, value in kit.fixed.items()),

        # R is the difference of two currents of a few hundred nA, so the solution is held tight
        ".options reltol=1e-6 abstol=1e-15",
        "",
        "Vdd vdd 0 {vdd}",
        "Von on 0 {vdd}",
        f"Vfirst first_level 0 {{{first}}}",
        f"Vlast last_level 0 {{{last}}}",
        "Vlevel mid 0 dc 0 ac 1",
        "Va a mid dc 0",
        "Vb b mid dc 0",
    ]
    for device in devices:
        model = zamtile.kit(kit.name).device(device.kind)["model"]
        shape = " ".join(f"{key}={value:.6g}" for key, value in geometry(device.w, device.nf).items())
        lines.append(kit.instance.format(name=device.name, drain=NETS[device.drain], gate=NETS[device.gate],
                                         source=NETS[device.source], body=NETS[device.body], model=model,
                                         l=device.l, w=device.w, nf=device.nf, shape=shape))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let first = v(first_level)",
        "let last = v(last_level)",
        f"let steps = {steps}",
        "let pitch = (last - first) / steps",
        'echo "RANGE $&first $&last $&steps"',
        "let stop = last + pitch / 2",
        "set first = $&first",
        "set stop = $&stop",
        "set pitch = $&pitch",

        # Both ends at each level, then b one probe step above it. The sweep stops half a pitch
        # past the last level, because ngspice drops a last point that rounding puts beyond it.
        "dc Vlevel $first $stop $pitch",
        f"alter Vb dc = {PROBE:g}",
        "dc Vlevel $first $stop $pitch",
        f"let r = {PROBE:g} / (dc1.vb#branch - vb#branch)",
        "let level = v(mid)",
        "let count = length(r)",
        "let index = 0",
        "while index < count",
        "  let here = level[index]",
        "  let value = r[index]",
        '  echo "LEVEL $&here $&value"',
        "  let index = index + 1",
        "end",

        # first level of the greatest R
        "let largest = vecmax(r)",
        "let index = 0",
        "let found = -1",
        "while index < count",
        "  if found < 0 & r[index] >= largest",
        "    let found = index",
        "  end",
        "  let index = index + 1",
        "end",
        "let at = level[found]",
        "set at = $&at",

        # both ends moved together, gates at AC ground
        "alter Vb dc = 0",
        "alter Vlevel dc = $at",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c = abs(imag(vlevel#branch)) / (2 * pi * {FREQUENCY:g})",
        'echo "TERM $at $&c"',
        'echo "DONE"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------
# Results
# --------------------------------------------------------------------

TAGS      = ("RANGE", "LEVEL", "TERM", "DONE")
TOLERANCE = 1e-5        # V between a printed level and the one expected


def parse(output, role_name, corner, size, points_only=False):
    """The Measurement of one run from what its deck printed; anything missing or garbled fails."""
    where = f"{role_name} at {corner}"
    records = [line.split(maxsplit=1) for line in output.splitlines() if line.split()[:1] and line.split()[0] in TAGS]
    if not records or records[-1][0] != "DONE":
        raise ToolError(f"{where}: ngspice stopped before the end of the deck")
    records = [(record[0], record[1] if len(record) > 1 else "") for record in records[:-1]]
    if [kind for kind, _ in records[:1]] != ["RANGE"] or [kind for kind, _ in records[-1:]] != ["TERM"]:
        raise ToolError(f"{where}: no range or no terminal capacitance")

    try:
        first, last, steps = ngspice.numbers(records[0][1], 3)
        points = [tuple(ngspice.numbers(rest, 2)) for kind, rest in records[1:-1] if kind == "LEVEL"]
        at, terminal = ngspice.numbers(records[-1][1], 2)
    except ToolError as error:
        raise ToolError(f"{where}: {error}") from None
    if len(points) != len(records) - 2:
        raise ToolError(f"{where}: unexpected line among the levels")

    # the grid must reach both ends in steps of at most PITCH
    if not last > first:
        raise ToolError(f"{where}: levels {first:g} V to {last:g} V")
    expected = 1 if points_only else math.ceil((last - first) / PITCH - 1e-6)
    if steps != expected or len(points) != expected + 1:
        raise ToolError(f"{where}: {len(points)} levels in {steps:g} steps, where {expected + 1} are due")
    if abs(points[0][0] - first) > TOLERANCE or abs(points[-1][0] - last) > TOLERANCE:
        raise ToolError(f"{where}: the sweep runs from {points[0][0]:g} V to {points[-1][0]:g} V, "
                        f"not {first:g} V to {last:g} V")
    bad = [(level, value) for level, value in points if not value > 0]
    if bad:
        raise ToolError(f"{where}: on-resistance {bad[0][1]:g} Ohm at {bad[0][0]:g} V")
    if not terminal > 0:
        raise ToolError(f"{where}: terminal capacitance {terminal:g} F")

    measurement = Measurement(role_name, corner, size, first, last, tuple(points), terminal)
    if abs(at - measurement.level) > TOLERANCE:
        raise ToolError(f"{where}: C_term was read at {at:g} V, R_max lies at {measurement.level:g} V")
    return measurement


def measure(kit, role_name, corner, folder, pdk_root=None, size=None):
    """One ngspice run of one role's switch at a corner, in its own folder."""
    kit = kit_of(kit)
    if role_name not in csa.ROLES:
        raise ToolError(f"no role {role_name!r}; roles: {', '.join(csa.ROLES)}")
    size = size or csa.SIZES[kit.name][role_name]
    root = pdk_root or ngspice.pdk_root(kit.name)
    text = deck(kit, role_name, corner, root, size)
    output = ngspice.run(text, folder, f"{role_name}_{corner.name}", kit=kit.name)
    return parse(output, role_name, corner.name, size, not swept(kit, csa.ROLES[role_name]))


# --------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------

def _row(cells, columns, verdict=False, names=2):
    """Names to the left and figures to the right; a verdict stands two spaces after the figures."""
    figures = cells[:-1] if verdict else cells
    line = "".join(f"{cell:<{width}}" if index < names else f"{cell:>{width}}"
                   for index, (cell, width) in enumerate(zip(figures, columns)))
    return line + f"  {cells[-1]}" if verdict else line


def _devices(size):
    return f"{size.wn:g}/{size.l:g}/{size.fingers}", f"{size.wp:g}/{size.l:g}/{size.fingers}"


def _where(measurement, role):
    """The role's name of the level of R_max, or inside for a level between its two."""
    for name, level in zip(role.levels, (measurement.first, measurement.last)):
        if abs(measurement.level - level) <= TOLERANCE:
            return name
    return "inside"


def _verdict(misses):
    return "miss " + ", ".join(misses) if misses else "pass"


def rules_table(verdicts):
    titles = ("role", "switches", "MN W/L/nf", "MP W/L/nf", "R_max at", "level (V)", "R_max (kOhm)",
              "C_term (fF)", "tau (ns)", "7 tau (ns)", "time (ns)", "verdict")
    widths = (11, 16, 14, 14, 14, 11, 14, 13, 10, 12, 11)
    lines = [_row(titles, widths, verdict=True)]
    for item in verdicts:
        measurement, role = item.measurement, item.role
        cells = (measurement.role, " ".join(switches_of(measurement.role)), *_devices(measurement.size),
                 _where(measurement, role), f"{measurement.level:.3f}",
                 f"{measurement.resistance / 1e3:.2f}", f"{measurement.terminal * 1e15:.1f}",
                 f"{item.tau * 1e9:.2f}", f"{item.settling * 1e9:.1f}", f"{role.time:g}", _verdict(item.misses))
        lines.append(_row(cells, widths, verdict=True))
    return "\n".join(lines)


def poles_table(verdicts):
    titles = ("role", "cpar (pF)", "beta", "C_behind (pF)", "pole (MHz)", "5 beta f_u (MHz)",
              "pole / beta f_u", "verdict")
    widths = (11, 10, 8, 15, 12, 18, 17)
    lines = [_row(titles, widths, verdict=True, names=1)]
    for item in verdicts:
        for each in item.poles:
            held = _verdict([] if each.clear else ["DR-14"])
            cells = (item.measurement.role, f"{each.cpar:g}", f"{beta(each.cpar):.4f}", f"{each.behind:.3f}",
                     f"{each.frequency / 1e6:.1f}", f"{MARGIN * each.loop_bandwidth / 1e6:.1f}",
                     f"{each.ratio:.2f}", held + (", binds" if each is item.binding else ""))
            lines.append(_row(cells, widths, verdict=True, names=1))
    return "\n".join(lines)


def corners_table(measurements, names):
    lines = [f"{'role':<11}" + "".join(f"{name:>12}" for name in names)]
    for role in dict.fromkeys(role for role, _ in measurements):
        lines.append(f"{role:<11}" + "".join(f"{measurements[(role, name)].resistance / 1e3:>12.2f}"
                                             for name in names))
    return "\n".join(lines)


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

def _size(text):
    role, _, values = text.partition("=")
    try:
        wn, wp, l, fingers = values.split(",")
        size = csa.SwitchSize(float(wn), float(wp), float(l), int(fingers))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not ROLE=WN,WP,L,FINGERS") from None
    return role, size


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.design.switches",
                                     description="On-resistance of the front-end switches and their sizing rules.")
    parser.add_argument("--kit", default="sky130", help="kit (default sky130)")
    parser.add_argument("--output", type=Path, help="run folders (default build/switches/KIT)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--role", action="append", help="measure this role only (repeatable)")
    parser.add_argument("--size", action="append", type=_size, default=[], metavar="ROLE=WN,WP,L,FINGERS",
                        help="try a size in place of the front end's own, WN and WP of one finger in um")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be 1 or more")
    try:
        kit = kit_of(arguments.kit)
        output = arguments.output or Path("build/switches") / kit.name
        roles = list(dict.fromkeys(arguments.role or csa.ROLES))
        sizes = {**csa.SIZES[kit.name], **dict(arguments.size)}
        unknown = [role for role in [*roles, *sizes] if role not in csa.ROLES]
        if unknown:
            raise ToolError(f"no role {unknown[0]!r}; roles: {', '.join(csa.ROLES)}")
        found = study.corners(kit.config)
        if RULES_AT not in found:
            raise ToolError(f"{kit.config}: no corner {RULES_AT}")
        root = ngspice.pdk_root(kit.name)

        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            bandwidth = pool.submit(unity_gain, kit)
            runs = {(role, name): pool.submit(measure, kit, role, corner, output / f"{role}_{name}", root,
                                              sizes[role])
                    for role in roles for name, corner in found.items()}
            f_u = bandwidth.result()
            measurements = {key: future.result() for key, future in runs.items()}
        verdicts = [verdict(measurements[(role, RULES_AT)], csa.ROLES[role], f_u) for role in roles]
    except ToolError as error:
        print(f"switches: {error}", file=sys.stderr)
        return 1

    others = [name for name in found if name != RULES_AT] + [RULES_AT]
    print(f"{kit.name} front-end switches at {RULES_AT}: f_u = {f_u / 1e6:.2f} MHz, CF {CF:g} pF, "
          f"CS1 + CS2 {CS:g} pF, C_in {CIN:g} pF")
    print(rules_table(verdicts))
    print()
    print(f"Loop poles at {RULES_AT} with C_P on the mass node, beta = CF / (CF + CS1 + CS2 + C_P + C_in)")
    print(poles_table(verdicts))
    print()
    print("R_max (kOhm) at every corner")
    print(corners_table(measurements, others))
    missed = [item.measurement.role for item in verdicts if not item.passed]
    print()
    print(f"missed at {RULES_AT}: {', '.join(missed)}" if missed else f"every role meets its rules at {RULES_AT}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
