# ----------------------------------------------------------------------
# ngspice.py    one ngspice run in its own folder
# ----------------------------------------------------------------------

import math
import os
import subprocess
from pathlib import Path

import zamtile
from zamtile.errors import ParameterError, ToolError


def _kit(kit):
    if isinstance(kit, str):
        try:
            return zamtile.kit(kit)
        except ParameterError as error:
            raise ToolError(str(error)) from None
    return kit


def pdk_root(kit="sky130"):
    """$PDK_ROOT, once it is known to hold every model library of the kit."""
    kit = _kit(kit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    for line in kit.simulation["libraries"]:
        path = line.split()[0].replace("$PDK_ROOT", root)
        if not Path(path).is_file():
            raise ToolError(f"no model library at {path}")
    return root


def models(kit, process, cap="typ", root=None):
    """The .lib lines of the kit's MOS and MIM models at a process corner."""
    kit = _kit(kit)
    root = root or pdk_root(kit)
    return [".lib " + line.replace("$PDK_ROOT", root).format(process=process, cap=cap)
            for line in kit.simulation["libraries"]]


def init(kit, root=None):
    """The .spiceinit that the kit's models need."""
    kit = _kit(kit)
    root = root or pdk_root(kit)
    return "\n".join(line.replace("$PDK_ROOT", root) for line in kit.simulation["init"]) + "\n"


def run(deck, folder, name, deck_name=None, log_name=None, kit="sky130"):
    """Runs a deck in batch mode with one thread and returns what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_name = deck_name or f"{name}.cir"
    log = folder / (log_name or f"{name}.log")

    # ngspice reads .spiceinit from its working folder, and the kit's models need its settings
    (folder / ".spiceinit").write_text(init(kit))
    (folder / deck_name).write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise ToolError(f"{name}: ngspice is not installed") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ToolError(f"{name}: ngspice exited with status {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower() or "aborted" in line.lower():
            raise ToolError(f"{name}: ngspice: {line.strip()}")
    return result.stdout


def numbers(text, count):
    """count finite numbers from a line that a deck echoed, its tag taken off."""
    fields = text.split()
    if len(fields) != count:
        raise ToolError(f"expected {count} figures in {text!r}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ToolError(f"unparsable figure in {text!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise ToolError(f"figure not finite in {text!r}")
    return values
