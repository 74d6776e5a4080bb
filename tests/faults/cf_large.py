# ----------------------------------------------------------------------
# cf_large.py    writes the cf_large fault from the csa schematic
# ----------------------------------------------------------------------

import difflib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SCHEMATIC = "xschem/sky130/csa.sch"
PATCH = Path(__file__).with_name("cf_large.patch")
UNITS = 10          # MIM units of CF in the committed schematic
SHIFT = -600        # the extra unit sits above the schematic's grid

HEADER = f"""Deliberate test bug, planted by signoff in a copy of the project: the csa schematic gets an
eleventh MIM unit in CF, beside the {UNITS} that it holds, so CF is drawn 10 % large and the
charge gain falls by about 9 %. make build netlists the schematic again, and the charge-gain row
must then fail. Written by tests/faults/cf_large.py from the committed schematic; run it again
after the schematic is written anew.

"""


def faulted(lines):
    """The schematic with a copy of the last CF unit and its pin labels, named CF_10 and moved."""
    last = f"CF_{UNITS - 1}"
    start = next(index for index, line in enumerate(lines) if f"{{name={last} " in line)
    block = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("C {lab_pin.sym}"):
            break
        block.append(line)

    copy = []
    for line in block:
        fields = line.split(" ", 4)
        fields[3] = str(int(fields[3]) + SHIFT)
        line = " ".join(fields)
        line = line.replace(f"name={last} ", f"name=CF_{UNITS} ")
        line = re.sub(r"name=l(\d+)(c[01])", r"name=lx\1\2", line)
        copy.append(line)
    end = start + len(block)
    return lines[:end] + copy + lines[end:]


def patch_text(schematic_text):
    lines = schematic_text.splitlines(keepends=True)
    body = difflib.unified_diff(lines, faulted(lines), f"a/{SCHEMATIC}", f"b/{SCHEMATIC}")
    return HEADER + "".join(body)


def main():
    PATCH.write_text(patch_text((ROOT / SCHEMATIC).read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
