# ----------------------------------------------------------------------
# pair_fingers.py    writes the pair_fingers fault from the fcota schematic
# ----------------------------------------------------------------------

import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SCHEMATIC = "xschem/sky130/fcota.sch"
PATCH = Path(__file__).with_name("pair_fingers.patch")
KEPT = 4            # units of M1 and of M2 left in the faulted schematic

HEADER = f"""Deliberate test bug, planted by signoff in a copy of the project: the fcota schematic keeps
only {KEPT} of the 16 units of each input device M1 and M2, so both the finger count and the total
width of the pair fall to a quarter (8 fingers of 15 um a side, still a legal two-row pair).
make build netlists the schematic again and draws the layout from that netlist, and the input
noise at 1 MHz must then fail its row. Written by tests/faults/pair_fingers.py from the committed
schematic; run it again after make sizing.

"""


def faulted(lines):
    """The schematic without the instances M1_k and M2_k for k >= KEPT, and their pin labels."""
    kept, dropping = [], False
    for line in lines:
        if line.startswith("C {"):
            found = re.search(r"\{name=(M[12])_(\d+) ", line)
            if line.startswith("C {sky130_fd_pr/"):
                dropping = bool(found and int(found.group(2)) >= KEPT)
            elif not line.startswith("C {lab_pin.sym}"):
                dropping = False
        if not dropping:
            kept.append(line)
    return kept


def patch_text(schematic_text):
    lines = schematic_text.splitlines(keepends=True)
    body = difflib.unified_diff(lines, faulted(lines), f"a/{SCHEMATIC}", f"b/{SCHEMATIC}")
    return HEADER + "".join(body)


def main():
    PATCH.write_text(patch_text((ROOT / SCHEMATIC).read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
