# ----------------------------------------------------------------------
# overlap.py    charge gain without the extraction's plate double count
# ----------------------------------------------------------------------

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import klayout.db as db

import zamtile
from zamtile.errors import ParameterError

# Magic's sky130A.tech puts the capm plane after metal 4 in its planeorder, so its defaultoverlap of
# metal 4 over metal 3 (84.03 aF/um2) is also counted under every MIM top plate, beside the MIM
# device whose model already holds that area. Only the area part is taken out here, not the
# plate-edge fringe, so the figure left stays on the pessimistic side.
PLATE_OVERLAP = {"sky130": 0.08403e-15}     # F/um2
CAP_SPREAD    = {"sky130": 0.115}           # MIM density at the cap corners, architecture Table 1
LIMIT         = 2.0                         # %, charge_gain and the project's rows alike
ROWS          = ("charge_gain", "charge_gain_cp", "charge_gain_alt")


class OverlapError(ValueError):
    """An input that the correction cannot take; the message is one line."""


# --------------------------------------------------------------------
# Drawn overlap
# --------------------------------------------------------------------

def plate_overlap(gds, instance, group="C1"):
    """(double-counted F, nominal F) of one capacitor of a placed array in a block's GDS.

    The top plate's area over the MIM of every unit of the group, from the drawing, times the
    extraction's overlap capacitance; the nominal capacitance is the intent record's.
    """
    gds = Path(gds)
    record_path = gds.with_suffix(".json")
    try:
        record = json.loads(record_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise OverlapError(f"{record_path}: no intent record ({error})") from None
    try:
        kit = zamtile.kit(record["kit"])
        placed = next(item for item in record["instances"] if item["name"] == instance)
        units = placed["intent"]["groups"][group]["units"]
        nominal = placed["intent"]["groups"][group]["nominal_ff"] * 1e-15
        dx, dy = placed["offset"]
    except (KeyError, TypeError, StopIteration, ParameterError):
        raise OverlapError(f"{record_path}: no group {group} of an instance {instance}") from None
    if kit.name not in PLATE_OVERLAP:
        raise OverlapError(f"no plate overlap is known for kit {kit.name}")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise OverlapError(f"{gds}: cannot be read ({' '.join(str(error).split())})") from None
    cell = layout.cell(record["cell"])
    if cell is None:
        raise OverlapError(f"{gds}: no cell {record['cell']}")

    def region(name):
        index = layout.find_layer(*kit.layer(name))
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    plates = region(kit.capacitor["top"]) & region("mim")
    area = 0.0
    for unit in units:
        left, bottom, right, top = unit["box"]
        box = db.Box(*(round(value / layout.dbu) for value in (left + dx, bottom + dy, right + dx, top + dy)))
        drawn = plates & db.Region(box)
        if drawn.is_empty():
            raise OverlapError(f"{gds}: unit {unit} of {instance} {group} has no top plate over its MIM")
        area += drawn.area() * layout.dbu ** 2
    return area * PLATE_OVERLAP[kit.name], nominal


# --------------------------------------------------------------------
# Correction
# --------------------------------------------------------------------

def corrected(error_pct, double, feedback):
    """The gain error in % with the double count taken out of the feedback capacitance.

    The gain goes as 1/CF, so with CF read as feedback + double it is low by that ratio.
    """
    for name, value in (("error_pct", error_pct), ("double", double), ("feedback", feedback)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OverlapError(f"{name} = {value!r} is not a finite number")
    if double < 0 or feedback <= 0:
        raise OverlapError(f"double = {double:g} F and feedback = {feedback:g} F cannot be a capacitance")
    return ((1 + error_pct / 100) * (1 + double / feedback) - 1) * 100


def read_rows(path):
    """{(row, where): value in %} of the charge-gain rows on the extracted netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise OverlapError(f"{path}: cannot be read ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
        raise OverlapError(f"{path}: not a values table")
    found = {}
    for number, line in enumerate(reader, start=2):
        if line["row"] not in ROWS or line["netlist"] != "layout":
            continue
        if line["unit"] != "%":
            raise OverlapError(f"{path}:{number}: {line['row']} in {line['unit']!r}, not %")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise OverlapError(f"{path}:{number}: {line['row']} value {line['value']!r} is not a number") from None
        key = (line["row"], line["where"])
        if key in found:
            raise OverlapError(f"{path}:{number}: a second {line['row']} at {line['where']}")
        found[key] = value
    missing = [row for row in ROWS if not any(key[0] == row for key in found)]
    if missing:
        raise OverlapError(f"{path}: no extracted {', '.join(missing)}")
    corners = {where.split(" ")[0] for _, where in found}
    for row in ROWS:
        lacking = sorted(corners - {where.split(" ")[0] for name, where in found if name == row})
        if lacking:
            raise OverlapError(f"{path}: {row} lacks {', '.join(lacking)}")
    return found


def judge(values, double, nominal, spread):
    """Rows of (row, where, extracted, corrected, passed) and the worst corrected figure.

    The largest feedback capacitance of the cap corners gives the smallest correction, so every
    corner is taken at it.
    """
    feedback = nominal * (1 + spread)
    rows = []
    for (row, where), value in sorted(values.items()):
        figure = corrected(value, double, feedback)
        rows.append((row, where, value, figure, abs(figure) <= LIMIT + 1e-9))
    worst = max(rows, key=lambda item: abs(item[3]))
    return rows, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.design.overlap",
                                     description="Charge-gain rows of a signoff run without the extraction's "
                                                 "double count of CF's plate overlap.")
    parser.add_argument("gds", help="the front end's layout, with its intent record beside it")
    parser.add_argument("values", help="spec/values.csv of the signoff run")
    parser.add_argument("--instance", default="cf")
    arguments = parser.parse_args(argv)
    try:
        double, nominal = plate_overlap(arguments.gds, arguments.instance)
        kit = json.loads(Path(arguments.gds).with_suffix(".json").read_text())["kit"]
        rows, worst = judge(read_rows(arguments.values), double, nominal, CAP_SPREAD[kit])
    except OverlapError as error:
        print(f"overlap: {error}", file=sys.stderr)
        return 2
    print(f"CF {nominal * 1e15:.1f} fF nominal, {nominal * (1 + CAP_SPREAD[kit]) * 1e15:.1f} fF at cap high, "
          f"plate overlap counted twice {double * 1e15:.2f} fF")
    print(f"{'row':<16}  {'where':<44}  {'extracted (%)':>13}  {'corrected (%)':>13}  verdict")
    for row, where, value, figure, passed in rows:
        print(f"{row:<16}  {where:<44}  {value:>13.3f}  {figure:>13.3f}  {'pass' if passed else 'miss'}")
    print(f"worst {worst[0]} at {worst[1].split(' ')[0]}: {worst[3]:+.3f} % against +-{LIMIT:g} %")
    return 0 if all(passed for *_, passed in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
