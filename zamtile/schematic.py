# ----------------------------------------------------------------------
# schematic.py    xschem schematics of primitives, and netlisting
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from zamtile.errors import ToolError

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PITCH = 200


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float       # total width, as the kit's symbol takes it
    l: float
    nf: int


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    w: float
    l: float


def symbol_pins(kit, symbol, expected):
    """Pin name -> (x, y) of a kit symbol, read from the .sym file."""
    root = Path(kit.path(kit.xschemrc)).parent
    text = (root / symbol).read_text()
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text, re.MULTILINE):
        x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
        pins[match.group(5)] = ((x0 + x1) / 2, (y0 + y1) / 2)
    if set(pins) != set(expected):
        raise ToolError(f"symbol {symbol} has pins {sorted(pins)}")
    return pins


def _instance(kit, device):
    """Symbol, attributes and pin nets of one device or capacitor."""
    if isinstance(device, Capacitor):
        capacitor = kit.capacitor
        sizes = capacitor["attributes"].format(w=_number(device.w), l=_number(device.l))
        # the kits' MIM symbols put the top plate on c0, which LVS takes first
        return capacitor["symbol"], sizes, {"c0": device.top, "c1": device.bottom}
    model = kit.device(device.kind)
    sizes = kit.symbol_attributes.format(l=_number(device.l), w=_number(device.w), nf=device.nf,
                                         model=model["symbol_model"])
    nets = {"D": device.drain, "G": device.gate, "S": device.source, "B": device.body}
    return model["symbol"], sizes, nets


def write(kit, path, devices, ports):
    lines = [HEADER.rstrip("\n")]
    for index, device in enumerate(devices):
        symbol, sizes, nets = _instance(kit, device)
        pins = symbol_pins(kit, symbol, nets)
        x = (index % 8) * PITCH
        y = (index // 8) * PITCH
        attributes = f"name={device.name} {sizes}"
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, (dx, dy) in pins.items():
            flip = 1 if dx < 0 else 0
            lines.append(f"C {{lab_pin.sym}} {_number(x + dx)} {_number(y + dy)} 0 {flip} "
                         f"{{name=l{index}{pin} lab={nets[pin]}}}")
    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -200 {index * 20} 0 1 {{name=p{index} lab={port}}}")
    Path(path).write_text("\n".join(lines) + "\n")


def netlist(kit, schematic):
    """Netlists a schematic with xschem into a .spice file beside it, as a subcircuit."""
    if shutil.which("xschem") is None:
        raise ToolError("xschem is not on PATH")
    schematic = Path(schematic).resolve()
    output = schematic.with_suffix(".spice")
    if output.exists():
        output.unlink()
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", kit.path(kit.xschemrc),
               "--tcl", "set top_is_subckt 1; set lvs_netlist 1",
               "-o", str(schematic.parent), str(schematic)]
    result = subprocess.run(command, cwd=schematic.parent, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=kit.environment())
    if result.returncode != 0 or not output.exists():
        raise ToolError(f"xschem did not netlist {schematic.name}: {result.stderr.strip()[-400:]}")
    text = output.read_text()
    if f".subckt {schematic.stem}" not in text:
        raise ToolError(f"xschem wrote no subcircuit {schematic.stem} in {output.name}")

    # the schematic's absolute path would make equal calls write unequal netlists
    kept = [line for line in text.splitlines() if not line.startswith("** sch_path:")]
    output.write_text("\n".join(kept) + "\n")
    return output


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"
