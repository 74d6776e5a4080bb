# ----------------------------------------------------------------------
# sweeps.py    gm/Id and noise tables from ngspice sweeps
# ----------------------------------------------------------------------

import argparse
import os
import shutil
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import zamtile
from zamtile.design import ngspice
from zamtile.errors import ToolError

DEVICES   = {"nfet": "nmos", "pfet": "pmos"}      # table name, kit device
DRAINS    = (0.6, 0.3)                            # |Vds|, V
WIDTH     = 10                                    # total width, um
FINGERS   = 2
STEP      = 0.01                                  # V
FREQUENCY = "1meg"
TOLERANCE = 1e-3                                  # V between applied and device voltages
COLUMNS   = ("l", "vds", "vgs", "id", "gm", "gds", "gm_id", "id_w", "vdsat", "cgg", "sid", "sid_thermal")
UNITS     = ("um", "V", "V", "A", "S", "S", "1/V", "A/um", "V", "F", "A^2/Hz", "A^2/Hz")


@dataclass(frozen=True)
class Plan:
    first: float        # first |Vgs|, V
    lengths: tuple      # um


# The SG13G2 nmos threshold falls to 0.14 V at ss_hot and L = 8 um, where a sweep from 0.2 V
# would begin at gm/Id = 14 /V. Its sweep starts at 0.1 V, so that ss_hot reaches 20 /V at
# every length.
PLANS = {
    "sky130": Plan(0.20, (0.15, 0.3, 0.5, 0.8, 1, 1.2, 1.5, 2, 3, 4, 8)),
    "sg13g2": Plan(0.10, (0.13, 0.3, 0.5, 0.8, 1, 1.2, 1.5, 2, 3, 4, 8)),
}


@dataclass(frozen=True)
class Family:
    noise: str          # noise vector of one source
    channel: tuple      # noise sources of the channel's thermal noise


# The channel's thermal noise is one source in BSIM4 ("id"). The body resistors of SKY130
# (rbodymod = 1) and the series resistors are left out, as they are not the channel's.
# PSP splits the channel's thermal noise in two: "idid" is the part that is not correlated
# with the induced gate noise, and "igig" reaches the drain as the correlated part. Their
# sum equals PSP's own operating-point sid. "ididedge" is the edge transistor's channel
# noise, zero while the kit's models keep swedge = 0.
FAMILIES = {
    "sky130": Family("onoise.{path}.{source}", ("id",)),
    "sg13g2": Family("onoise_{path}_{source}",
                     ("idid", "igig", "ididedge")),
}


@dataclass(frozen=True)
class Corner:
    process: str
    celsius: float
    supply: float


def corners(kit):
    """The kit's table corners by name."""
    return {name: Corner(*values) for name, values in zamtile.kit(kit).simulation["table_corners"].items()}


@dataclass(frozen=True)
class Run:
    kit: str
    device: str
    corner: str
    length: float

    @property
    def name(self):
        return f"{self.device}_{self.corner}_l{self.length:g}"

    @property
    def model(self):
        return zamtile.kit(self.kit).device(DEVICES[self.device])["model"]

    @property
    def settings(self):
        return corners(self.kit)[self.corner]

    @property
    def gates(self):
        first = PLANS[self.kit].first
        count = round((self.settings.supply - first) / STEP) + 1
        return [f"{first + index * STEP:.2f}" for index in range(count)]


def runs(kit):
    return [Run(kit, device, corner, length)
            for device in DEVICES for corner in corners(kit) for length in PLANS[kit].lengths]


# --------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------

def geometry(width, fingers):
    """SKY130 drain and source area and perimeter by the formula of the kit symbol's template."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {"ad": drains * finger * 0.29, "as": sources * finger * 0.29,
            "pd": 2 * drains * (finger + 0.29), "ps": 2 * sources * (finger + 0.29),
            "nrd": 0.29 / width, "nrs": 0.29 / width}


def instance(run):
    # SKY130 sizes are in um under the kit's scale option. SG13G2's subcircuit works out
    # its own junction areas when none are given, as its symbol leaves them out.
    if run.kit == "sky130":
        shape = " ".join(f"{key}={value:.6g}" for key, value in geometry(WIDTH, FINGERS).items())
        return (f"XM1 d g rail rail {run.model} L={run.length:g} W={WIDTH:g} nf={FINGERS} {shape} "
                "sa=0 sb=0 sd=0 mult=1 m=1")
    return f"XM1 d g rail rail {run.model} w={WIDTH:g}u l={run.length:g}u ng={FINGERS}"


def deck(run, pdk_root):
    corner = run.settings
    family = FAMILIES[run.kit]
    simulation = zamtile.kit(run.kit).simulation
    path = simulation["device_path"].format(instance="xm1", model=run.model)
    probe = f"@{path}"
    sign = "-" if run.device == "pfet" else ""
    thermal = " + ".join(family.noise.format(path=path, source=source) + "^2" for source in family.channel)

    # The pfet hangs from the supply, so both bias sources are negative to the rail. The drain
    # current noise is read as the voltage of a 1 ohm CCVS on the drain's 0 V source, and the
    # summary count of 1 on the noise line makes ngspice keep each noise source of the device.
    lines = [
        f"* {run.name}: {run.model}, W = {WIDTH} um, L = {run.length:g} um, {FINGERS} fingers",
        *ngspice.models(run.kit, corner.process, root=pdk_root),
        f".temp {corner.celsius:g}",
        "",
        f"VDD rail 0 dc {corner.supply if run.device == 'pfet' else 0:g}",
        instance(run),
        f"VG g rail dc {sign}{run.gates[0]} ac 1",
        f"VD feed rail dc {sign}{DRAINS[0]:g}",
        "VS feed d dc 0",
        "HS sense 0 VS 1",
        "",
        ".control",
        "set num_threads=1",
        f"foreach vds {' '.join(f'{value:g}' for value in DRAINS)}",
        f"  alter VD dc = {sign}$vds",
        f"  foreach vgs {' '.join(run.gates)}",
        f"    alter VG dc = {sign}$vgs",
        "    op",
        f"    let id = abs({probe}[{simulation['current']}])",
        f"    let gm = {probe}[gm]",
        f"    let gds = {probe}[gds]",
        f"    let vdsat = abs({probe}[{simulation['saturation']}])",
        f"    let cgg = {probe}[cgg]",
        f"    let vgsm = abs({probe}[vgs])",
        f"    let vdsm = abs({probe}[vds])",
        '    echo "OP $vgs $vds $&vgsm $&vdsm $&id $&gm $&gds $&vdsat $&cgg"',
        "    destroy all",
        f"    noise v(sense) VG lin 1 {FREQUENCY} {FREQUENCY} 1",
        "    let sid = onoise_spectrum^2",
        f"    let sth = {thermal}",
        '    echo "NOISE $vgs $vds $&sid $&sth"',
        "    destroy all",
        "  end",
        "end",
        'echo "DONE"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------

def simulate(run, folder, pdk_root):
    output = ngspice.run(deck(run, pdk_root), folder, run.name, "sweep.cir", "ngspice.log", kit=run.kit)
    return parse(run, output)


def _numbers(run, line, count):
    try:
        return ngspice.numbers(" ".join(line.split()[1:]), count)
    except ToolError as error:
        raise ToolError(f"{run.name}: {error}") from None


def parse(run, output):
    lines = [line for line in output.splitlines() if line.split()[:1] in (["OP"], ["NOISE"], ["DONE"])]
    if not lines or lines[-1].strip() != "DONE":
        raise ToolError(f"{run.name}: ngspice stopped before the end of the sweep")
    lines = lines[:-1]
    expected = [(vds, vgs) for vds in DRAINS for vgs in run.gates]
    if len(lines) != 2 * len(expected):
        raise ToolError(f"{run.name}: {len(lines) // 2} points of {len(expected)}")

    rows = []
    for index, (vds, vgs) in enumerate(expected):
        op, noise = lines[2 * index], lines[2 * index + 1]
        if not op.startswith("OP") or not noise.startswith("NOISE"):
            raise ToolError(f"{run.name}: output out of order at vds {vds:g}, vgs {vgs}")
        gate, drain, vgs_model, vds_model, current, gm, gds, vdsat, cgg = _numbers(run, op, 9)
        gate_noise, drain_noise, sid, thermal = _numbers(run, noise, 4)
        if (gate, drain) != (gate_noise, drain_noise) or (gate, drain) != (float(vgs), vds):
            raise ToolError(f"{run.name}: point mismatch at vds {vds:g}, vgs {vgs}")

        # a wrong bias or instance path shows as a device voltage far from the one applied
        if abs(vgs_model - gate) > TOLERANCE or abs(vds_model - drain) > TOLERANCE:
            raise ToolError(f"{run.name}: device sees vgs {vgs_model:g}, vds {vds_model:g} "
                            f"at vgs {gate:g}, vds {drain:g}")
        if current <= 0 or gm <= 0 or sid <= 0 or thermal <= 0:
            raise ToolError(f"{run.name}: nonpositive current, gm or noise at vds {vds:g}, vgs {vgs}")
        if thermal > sid * (1 + 1e-5):
            raise ToolError(f"{run.name}: thermal noise {thermal:g} above the total {sid:g} "
                            f"at vds {vds:g}, vgs {vgs}")
        rows.append((run.length, drain, gate, current, gm, gds, gm / current, current / WIDTH,
                     vdsat, cgg, sid, thermal))
    return rows


# --------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------

def write_table(path, kit, device, corner, rows):
    settings = corners(kit)[corner]
    model = zamtile.kit(kit).device(DEVICES[device])["model"]
    sources = " + ".join(FAMILIES[kit].channel)
    header = [
        "# generated by zamtile/design/sweeps.py, do not edit",
        f"# {model}, corner {corner} ({settings.process}, {settings.celsius:g} C, "
        f"{settings.supply:g} V), W = {WIDTH} um, {FINGERS} fingers, noise at 1 MHz",
        f"# sid_thermal is the channel's thermal noise, noise sources {sources}",
        "# units: " + ", ".join(f"{name} {unit}" for name, unit in zip(COLUMNS, UNITS)),
        ",".join(COLUMNS),
    ]
    body = [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(header + body) + "\n")


def build(output, kit, workers=2):
    pdk_root = ngspice.pdk_root(kit)
    if shutil.which("ngspice") is None:
        raise ToolError("ngspice is not installed")
    output.mkdir(parents=True, exist_ok=True)
    planned = runs(kit)

    # the first failed run stops the sweep, and runs not yet started are dropped
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, run, output / "runs" / run.name, pdk_root): run for run in planned}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in done:
            if future.exception() is not None:
                raise future.exception()
            results[futures[future]] = future.result()
    missing = [run.name for run in planned if run not in results]
    if missing:
        raise ToolError(f"runs without a result: {', '.join(missing)}")

    # every table is written under a temporary name and moved in only when all are written
    written = []
    for device in DEVICES:
        for corner in corners(kit):
            rows = [row for run in planned if (run.device, run.corner) == (device, corner)
                    for row in results[run]]
            part = output / f".{device}_{corner}.csv.part"
            write_table(part, kit, device, corner, rows)
            written.append((part, output / f"{device}_{corner}.csv"))
    for part, path in written:
        os.replace(part, path)
    return [path for _, path in written]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.design.sweeps",
                                     description="gm/Id and noise tables of a kit's low-voltage devices")
    parser.add_argument("output", type=Path, help="table folder, with one run folder each under runs/")
    parser.add_argument("--kit", choices=PLANS, default="sky130", help="kit (default sky130)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be 1 or more")
    try:
        paths = build(arguments.output, arguments.kit, arguments.workers)
    except ToolError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    print(f"{len(runs(arguments.kit))} runs")
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
