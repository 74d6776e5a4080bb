# ----------------------------------------------------------------------
# ngspice.py    one ngspice run in its own folder
# ----------------------------------------------------------------------

import math
import os
import subprocess
from pathlib import Path

from zamtile.errors import ToolError

LIBRARY = "sky130A/libs.tech/ngspice/sky130.lib.spice"


def pdk_root():
    """$PDK_ROOT, once it is known to hold the SKY130 model library."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / LIBRARY).is_file():
        raise ToolError(f"no model library at $PDK_ROOT/{LIBRARY}")
    return root


def run(deck, folder, name, deck_name=None, log_name=None):
    """Runs a deck in batch mode with one thread and returns what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_name = deck_name or f"{name}.cir"
    log = folder / (log_name or f"{name}.log")

    # ngspice reads .spiceinit from its working folder, and the kit's models need its settings
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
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
