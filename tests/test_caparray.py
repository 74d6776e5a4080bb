# ----------------------------------------------------------------------
# test_caparray.py    MIM capacitor array: grids, split, netlist, ports
# ----------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

import zamtile
from zamtile import check, devices
from zamtile.prims import caparray as capacitor_array
from zamtile.errors import ParameterError

ROOT = Path(__file__).resolve().parent.parent


def centre_of(units):
    return (sum(unit["x"] for unit in units) / len(units), sum(unit["y"] for unit in units) / len(units))


# --------------------------------------------------------------------
# Unit grids
# --------------------------------------------------------------------

@pytest.mark.parametrize("counts", [[2, 2, 8], [1, 4, 4], [3], [2, 6], [1, 2, 2, 4], [5, 2, 2], [12]])
def test_centroid_grid_is_point_symmetric(counts):
    names = [f"C{index + 1}" for index in range(len(counts))]
    rows, columns, grid = capacitor_array.centroid_grid(names, counts)
    assert len(grid) == rows * columns == sum(counts)
    assert Counter(grid.values()) == dict(zip(names, counts))
    for (row, column), name in grid.items():
        assert grid[(rows - 1 - row, columns - 1 - column)] == name


def test_centroid_grid_refuses_two_odd_counts():
    with pytest.raises(ValueError):
        capacitor_array.centroid_grid(["C1", "C2", "C3"], [1, 1, 4])


def test_grid_shape_is_as_square_as_the_count_allows():
    assert capacitor_array._shape(12) == (3, 4)
    assert capacitor_array._shape(10) == (2, 5)
    assert capacitor_array._shape(13) == (1, 13)
    assert capacitor_array._shape(16) == (4, 4)


# --------------------------------------------------------------------
# The request's array, 1,1,4 with centroid
# --------------------------------------------------------------------

def test_request_array_is_split_into_half_units(kit, tmp_path):
    """Two single units cannot both sit on the centre, so 1,1,4 is drawn as 2,2,8 half units (DR-7)."""
    result = subprocess.run([sys.executable, "-m", "zamtile", "prim", "caparray", "--kit", kit.name,
                             "--units", "1,1,4", "--centroid", "-o", str(tmp_path / "caparray.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    intent = json.loads((tmp_path / "caparray.json").read_text())
    assert intent["split"] == {"units": {"C1": 2, "C2": 2, "C3": 8}, "w": 2.5, "l": 5.0, "parts_per_unit": 2}
    assert intent["matched"] == [["C1", "C2", "C3"]]

    # every capacitor's units centre exactly on the array centre
    everything = [unit for group in intent["groups"].values() for unit in group["units"]]
    middle = centre_of(everything)
    for group in intent["groups"].values():
        assert group["common_centroid"]
        assert centre_of(group["units"]) == pytest.approx(middle, abs=1e-9)

    # the schematic repeats the half unit, never multiplying one instance
    netlist = (tmp_path / "caparray.spice").read_text()
    # the SKY130 symbol netlists a subcircuit call (XC1_0), the SG13G2 one a C element (CC1_0)
    instances = [line for line in netlist.splitlines() if re.match(r"[XC]C", line)]
    groups = Counter(re.match(r"[XC](C\d+|CD)", line).group(1) for line in instances)
    assert groups == {"C1": 2, "C2": 2, "C3": 8, "CD": 18}
    assert all(re.search(r"\bm=1\b", line, re.IGNORECASE) for line in instances)
    assert not re.search(r"\b(mult|MF|m)=(?!1\b)", netlist)


def test_request_array_passes_the_layout_check(kit, tmp_path):
    zamtile.caparray(kit, units=(1, 1, 4), centroid=True, name="request").write(tmp_path / "request.gds")
    report = check.check(tmp_path / "request.gds")
    assert report.passed, report.failures
    [row] = report.rows
    assert row.group == "C1/C2/C3" and row.promised and row.offset == 0
    assert row.found == row.dummies == 18


def test_request_array_draws_the_intent(kit, tmp_path):
    primitive = zamtile.caparray(kit, units=(1, 1, 4), centroid=True, name="request")
    primitive.write(tmp_path / "request.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "request.gds"))
    top = layout.top_cell()
    index = layout.find_layer(*kit.layer("mim"))
    shapes = db.Region(top.begin_shapes_rec(index)).merged()
    boxes = {tuple(round(value, 3) for value in unit["box"])
             for group in primitive.intent["groups"].values() for unit in group["units"]}
    boxes |= {tuple(round(value, 3) for value in dummy["box"]) for dummy in primitive.intent["dummies"]}
    drawn = {tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))
             for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in shapes.each())}
    assert drawn == boxes


# --------------------------------------------------------------------
# Dummies, ports and capacitance
# --------------------------------------------------------------------

def test_dummy_ring_of_the_compensation_capacitor(sky130):
    """Ten units in 2 by 5 with a ring: 7 by 4 places, 18 dummies on four sides (DR-8)."""
    primitive = zamtile.caparray(sky130, units=(10,), w=18.85, l=18.85, name="cc")
    sides = Counter(dummy["side"] for dummy in primitive.intent["dummies"])
    assert sides == {"bottom": 7, "top": 7, "left": 2, "right": 2}
    assert primitive.ports == ["top1", "bot1", "gnd"]


def test_nominal_capacitance_against_a_hand_calculation(sky130):
    # 10 units of 18.85 um: 2 fF/um2 * 18.85^2 = 710.645 fF, 0.19 fF/um * 75.4 um = 14.326 fF,
    # so 10 * 724.971 fF = 7249.71 fF, the compensation capacitor of fcota
    primitive = zamtile.caparray(sky130, units=(10,), w=18.85, l=18.85, name="cc")
    assert primitive.intent["groups"]["C1"]["nominal_ff"] == pytest.approx(7249.71, abs=0.01)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_compensation_case_is_the_sized_capacitor(name):
    # the case that signoff judges alone is fcota's own CC, as the sizing writes it
    from zamtile.design import sizing
    cc = sizing.design_of(name).capacitors["CC"]
    case = tomllib.loads((Path(__file__).parent / "cases" / name / "caparray_cc.toml").read_text())
    assert (case["units"], case["w"], case["l"]) == ([cc.count], cc.w, cc.l)


def test_every_port_is_labelled_on_its_track(kit, tmp_path):
    primitive = zamtile.caparray(kit, units=(1, 3), centroid=False, name="ports")
    primitive.write(tmp_path / "ports.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "ports.gds"))
    label = layout.find_layer(*kit.layer(f"{kit.capacitor['track']}_label"))
    texts = {shape.text.string for shape in layout.top_cell().shapes(label).each() if shape.is_text()}
    assert texts == set(primitive.ports) == {"top1", "bot1", "top2", "bot2", "gnd"}


def test_plain_array_keeps_odd_counts_whole(sky130):
    primitive = zamtile.caparray(sky130, units=(1, 1, 4), centroid=False, dummies=0, name="plain")
    assert primitive.intent["split"] is None
    assert [len(group["units"]) for group in primitive.intent["groups"].values()] == [1, 1, 4]
    assert not any(group["common_centroid"] for group in primitive.intent["groups"].values())
    assert "gnd" not in primitive.ports and primitive.intent["dummies"] == []


def test_one_odd_count_takes_the_centre(sky130):
    primitive = zamtile.caparray(sky130, units=(1, 4, 4), name="odd")
    assert primitive.intent["split"] is None
    single = primitive.intent["groups"]["C1"]["units"]
    assert len(single) == 1 and (single[0]["row"], single[0]["slot"]) == (2, 2)


# --------------------------------------------------------------------
# Plate wiring
# --------------------------------------------------------------------

def regions(kit, path):
    """Merged region of a kit layer in the top cell of path, in database units."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        index = layout.find_layer(*kit.layer(name))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return region


def um(kit, box):
    return db.Box(*(kit.um(value) for value in box))


def places(primitive):
    return [unit for group in primitive.intent["groups"].values() for unit in group["units"]] + \
        primitive.intent["dummies"]


def channels(kit, primitive):
    """Track nets of the channel under each row, from the row down."""
    track = kit.capacitor["track"]
    levels = [((box[1] + box[3]) / 2, net) for net, pins in primitive.pins.items()
              for layer, box in pins if layer == track]
    bottoms = sorted({unit["box"][1] for unit in places(primitive)})
    found = {}
    for row, bottom in enumerate(bottoms):
        floor = bottoms[row - 1] if row else -math.inf
        found[row] = [net for level, net in sorted(levels, reverse=True) if floor < level < bottom]
    return found


def test_end_contact_alone_is_left_out(kit):
    spec = devices.CapacitorSpec(5.0, 5.0)
    devices.generate(kit, [spec])
    unit = devices.load_capacitor(kit, spec)
    capacitor = kit.capacitor

    def region(cell, name):
        index = cell.layout().find_layer(*kit.layer(name))
        return db.Region() if index is None else db.Region(cell.shapes(index)).merged()

    mim = region(unit.cell, "mim")
    metal, cuts = region(unit.cell, capacitor["top"]), region(unit.cell, capacitor["top_via"])
    kept = capacitor_array._without_end_contact(kit, unit)
    kept_metal, kept_cuts = region(kept.cell, capacitor["top"]), region(kept.cell, capacitor["top_via"])

    # the top plate and every cut under it stay whole, and nothing of the top metal lies off the MIM
    assert (kept_metal ^ metal.interacting(mim)).is_empty()
    assert (kept_cuts ^ cuts.interacting(metal.interacting(mim))).is_empty()
    assert (kept_metal - mim).is_empty()
    assert kept.extents[capacitor["top"]] == kept_metal.bbox().to_dtype(kit.dbu)

    # Magic's SKY130 unit draws the strip and its via3 column; the SG13G2 unit has none to lose
    if kit.name == "sky130":
        assert not (metal - mim).is_empty() and kept_cuts.count() < cuts.count()
    else:
        assert (kept_metal ^ metal).is_empty() and (kept_cuts ^ cuts).is_empty()


def test_no_top_metal_beside_the_plates_but_the_stubs(kit, tmp_path):
    """Off the MIM the top metal holds one stub a unit, down from its plate into the channel."""
    primitive = zamtile.caparray(kit, units=(1, 3), centroid=False, name="stubs")
    primitive.write(tmp_path / "stubs.gds")
    region = regions(kit, tmp_path / "stubs.gds")
    mim = region("mim")
    outside = region(kit.capacitor["top"]) - mim
    boxes = [um(kit, unit["box"]) for unit in places(primitive)]

    stubs = [polygon.bbox() for polygon in outside.each()]
    owners = [[box for box in boxes if stub.top == box.bottom and box.left <= stub.left and stub.right <= box.right]
              for stub in stubs]
    assert all(len(owner) == 1 for owner in owners)
    assert sorted((owner[0].left, owner[0].bottom) for owner in owners) == \
        sorted((box.left, box.bottom) for box in boxes)

    # the only cut of the top via off the MIM is the one at the foot of each stub
    cuts = region(kit.capacitor["top_via"]) - mim
    assert cuts.count() == len(boxes)
    assert (cuts - outside).is_empty()


@pytest.mark.parametrize("units, centroid, dummies", [((1, 1, 4), True, 1), ((2, 4), False, 0)])
def test_tracks_run_bottom_plates_gnd_top_plates(kit, units, centroid, dummies):
    primitive = zamtile.caparray(kit, units=units, centroid=centroid, dummies=dummies, name="order")
    names = list(primitive.intent["groups"])
    rows = {}
    for name, group in primitive.intent["groups"].items():
        for unit in group["units"]:
            rows.setdefault(unit["row"], set()).add(name)
    for dummy in primitive.intent["dummies"]:
        rows.setdefault(dummy["row"], set()).add(None)

    found = channels(kit, primitive)
    assert sorted(found) == sorted(rows)
    for row, present in rows.items():
        expected = ([f"bot{index}" for index, name in enumerate(names, 1) if name in present] +
                    (["gnd"] if None in present else []) +
                    [f"top{index}" for index, name in enumerate(names, 1) if name in present])
        assert found[row] == expected, f"row {row}"

    # spines outwards from the array: top plates, gnd, bottom plates, for every net on two rows or more
    spine = kit.capacitor["spine"]
    columns = sorted(((box[0] + box[2]) / 2, net) for net, pins in primitive.pins.items()
                     for layer, box in pins if layer == spine)
    order = ([f"top{index}" for index in range(1, len(names) + 1)] + (["gnd"] if dummies else []) +
             [f"bot{index}" for index in range(1, len(names) + 1)])
    spined = [net for net in order if sum(net in row for row in found.values()) > 1]
    assert [net for _, net in columns] == spined
    assert len(spined) >= 2 * len(names) - 2 + dummies


def test_no_bottom_plate_stub_crosses_a_top_plate_track(kit, tmp_path):
    primitive = zamtile.caparray(kit, units=(1, 1, 4), centroid=True, name="crossing")
    primitive.write(tmp_path / "crossing.gds")
    region = regions(kit, tmp_path / "crossing.gds")

    # each bottom plate merges with its stub, apart from the top stubs' pads on the same metal
    plates = region(kit.capacitor["bottom"]).interacting(region("mim"))
    tracks = db.Region([um(kit, box) for net, pins in primitive.pins.items() if net.startswith("top")
                        for layer, box in pins if layer == kit.capacitor["track"]])
    assert not tracks.is_empty()
    assert (plates & tracks).is_empty()


def test_every_capacitor_lands_alike_in_every_unit(kit):
    """In the request's array the stubs of one plate reach their track at one depth in every unit."""
    primitive = zamtile.caparray(kit, units=(1, 1, 4), centroid=True, name="alike")
    track = kit.capacitor["track"]
    for index, group in enumerate(primitive.intent["groups"].values(), 1):
        for net in (f"top{index}", f"bot{index}"):
            levels = [(box[1] + box[3]) / 2 for layer, box in primitive.pins[net] if layer == track]
            depths = {round(unit["box"][1] - max(level for level in levels if level < unit["box"][1]), 4)
                      for unit in group["units"]}
            assert len(depths) == 1, f"{net}: {sorted(depths)}"


# --------------------------------------------------------------------
# Plate-to-plate capacitance of the wiring, from signoff's extraction
# --------------------------------------------------------------------

def plate_overlap_af(path=None):
    """aF/um2 of metal 4 over metal 3 in the typical extraction of Magic's SKY130 tech file.

    The file gives the value once for each group of variants, and the typical one is the
    group that holds the unnamed variant ().
    """
    path = path or Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing")
    variants, found = ["()"], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            variants = "".join(words[1:]).split(",")
        elif words[:5] == ["defaultoverlap", "allm4", "metal4", "allm3", "metal3"] and \
                ("()" in variants or "*" in variants):
            found.append(words[5:])
    if len(found) != 1 or len(found[0]) != 1 or not re.fullmatch(r"\d+(\.\d+)?", found[0][0]):
        pytest.fail(f"{path} gives no single typical metal 4 to metal 3 overlap: {found}")
    return float(found[0][0])


def capacitance_between(netlist, first, second):
    """Sum in fF of the extracted capacitors between two nets, in either order."""
    total, seen = 0.0, False
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("C") and {words[1], words[2]} == {first, second}:
            total += float(words[3]) * 1e15
            seen = True
    if not seen:
        raise ValueError(f"no capacitor between {first} and {second}")
    return total


def test_overlap_of_the_typical_variants_alone(tmp_path):
    tech = tmp_path / "sky130A.tech"
    tech.write_text("extract\n variants (),(orig)\n defaultoverlap allm4 metal4 allm3 metal3 84.03\n"
                    " variants (hrhc)\n defaultoverlap allm4 metal4 allm3 metal3 57.6\nend\n")
    assert plate_overlap_af(tech) == 84.03
    tech.write_text("extract\n variants (hrhc)\n defaultoverlap allm4 metal4 allm3 metal3 57.6\nend\n")
    with pytest.raises(pytest.fail.Exception):
        plate_overlap_af(tech)
    tech.write_text("extract\n variants (),(orig)\n defaultoverlap allm4 metal4 allm3 metal3 high\nend\n")
    with pytest.raises(pytest.fail.Exception):
        plate_overlap_af(tech)


def test_capacitance_between_reads_both_orders_and_refuses_none():
    netlist = "Cw0 bot1 top1 3.1e-14\nCw1 top1 bot1 1.2e-15\nCw2 top1 gnd 9e-15\n"
    assert capacitance_between(netlist, "top1", "bot1") == pytest.approx(32.2)
    with pytest.raises(ValueError):
        capacitance_between(netlist, "bot1", "gnd")


def test_plate_wiring_of_the_feedback_capacitor(sky130, tmp_path):
    """CF's size, ten 6.9 um units with a ring: wiring between the plates under 15 fF.

    Magic also counts metal 4 over metal 3 under every top plate, so that term is taken off.
    The rest holds about 9.4 fF of the top plates' edges over their own bottom plates, which no
    layout removes, and 2.6 fF of wiring. With the generator's end-contact strip and the top-plate
    track first in each channel the same array leaves 27.7 fF.
    """
    primitive = zamtile.caparray(sky130, units=(10,), w=6.9, l=6.9, dummies=1, name="plates")
    written = primitive.write(tmp_path / "plates.gds")
    config = tmp_path / "plates.toml"
    config.write_text("\n".join([
        'include = "signoff/csa_sky130.limits.toml"',
        'name = "caparray_plates"',
        "[[cell]]",
        'name      = "plates"',
        f'layout    = "{written["gds"]}"',
        f'schematic = "{written["spice"]}"',
    ]) + "\n")
    try:
        result = subprocess.run(["signoff", "extract", str(config), "plates", "--to", str(tmp_path / "extracted")],
                                cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        pytest.fail(f"signoff extract cannot run: {error}")
    extracted = tmp_path / "extracted" / "plates.spice"
    assert result.returncode == 0 and extracted.is_file(), (result.stdout + result.stderr)[-1000:]
    between = capacitance_between(extracted.read_text(), "top1", "bot1")

    region = regions(sky130, written["gds"])
    units = db.Region([um(sky130, unit["box"]) for unit in primitive.intent["groups"]["C1"]["units"]])
    plates = region("m4") & region("mim") & units
    area = plates.area() * sky130.dbu ** 2
    wiring = between - area * plate_overlap_af() / 1000
    print(f"top1 to bot1 {between:.2f} fF, {area:.1f} um2 of plate, wiring {wiring:.2f} fF")
    assert 0 < wiring < 15


# --------------------------------------------------------------------
# Refusals
# --------------------------------------------------------------------

@pytest.mark.parametrize("units", ["0", "1,0", "1,x", "", "1.5", "1,,2", "-1", "1,1,1,1,1,1,1,1,1", [], [1, 2.5],
                                   [True], "129"])
def test_bad_unit_counts(sky130, units):
    with pytest.raises(ParameterError) as error:
        zamtile.caparray(sky130, units=units)
    assert error.value.args and "units" in str(error.value)


@pytest.mark.parametrize("kit_name, side, value, allowed", [
    ("sky130", "w", 1.99, "from 2 to 30 um"),
    ("sky130", "l", 30.01, "from 2 to 30 um"),
    ("sky130", "w", 5.005, "multiple of 0.01 um"),
    ("sg13g2", "l", 1.99, "from 2 to 30 um"),
    ("sg13g2", "w", 30.01, "from 2 to 30 um"),
    ("sg13g2", "w", "wide", "from 2 to 30 um"),
])
def test_unit_size_out_of_the_kit(kit_name, side, value, allowed):
    with pytest.raises(ParameterError) as error:
        zamtile.caparray(zamtile.kit(kit_name), units=(2,), **{side: value})
    assert allowed in str(error.value)


def test_sizes_at_the_kit_limits_pass(kit):
    zamtile.caparray(kit, units=(2,), w=2.0, l=2.0, dummies=0, name="least")
    zamtile.caparray(kit, units=(1,), w=30.0, l=2.0, dummies=0, name="most")


def test_a_unit_that_cannot_halve_is_refused(sky130):
    # neither 2.01 nor 2 um halves to the least side of 2 um
    with pytest.raises(ParameterError) as error:
        zamtile.caparray(sky130, units=(1, 1), w=2.01, l=2.0)
    assert "a side of at least 4 um" in str(error.value)
    assert zamtile.caparray(sky130, units=(1, 1), w=4.0, l=2.0, name="halves").intent["split"]["w"] == 2.0


def test_a_half_between_two_steps_rounds_down(sky130):
    # 11.25 / 2 = 5.625 um, so every half unit is 5.62 um and the ratios stay exact
    primitive = zamtile.caparray(sky130, units=(1, 3), w=11.25, l=5.0, name="rounded")
    assert primitive.intent["split"] == {"units": {"C1": 2, "C2": 6}, "w": 5.62, "l": 5.0, "parts_per_unit": 2}
    assert {(group["w"], group["l"]) for group in primitive.intent["groups"].values()} == {(5.62, 5.0)}


def test_too_many_units_and_rings_are_refused(sky130):
    with pytest.raises(ParameterError, match="at most 128 drawn units"):
        zamtile.caparray(sky130, units=(65, 1), w=2, l=4)
    with pytest.raises(ParameterError, match="dummies"):
        zamtile.caparray(sky130, units=(2,), dummies=3)
    with pytest.raises(ParameterError, match="centroid"):
        zamtile.caparray(sky130, units=(2,), centroid="yes")


# --------------------------------------------------------------------
# Capacitance against the kit's own model
# --------------------------------------------------------------------

LIBRARIES = {
    "sky130": ".lib {root}/sky130A/libs.tech/ngspice/sky130.lib.spice tt",
    "sg13g2": ".lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
}


def test_capacitance_against_ngspice(kit, tmp_path):
    """The nominal capacitance of the compensation capacitor against an ac run of its netlist."""
    size = {"sky130": 18.85, "sg13g2": 22.6}[kit.name]
    primitive = zamtile.caparray(kit, units=(10,), w=size, l=size, name="cc")
    written = primitive.write(tmp_path / "cc.gds")

    # the SG13G2 LVS netlist writes each MIM as a C element, which ngspice needs as a subcircuit call
    netlist = re.sub(r"^C(C\w+)", r"X\1", written["spice"].read_text(), flags=re.MULTILINE)
    (tmp_path / "sim.spice").write_text(netlist)
    root = os.environ["PDK_ROOT"]
    deck = "\n".join([
        "* compensation capacitor, capacitance at 1 MHz",
        LIBRARIES[kit.name].format(root=root),
        ".include sim.spice",
        "X1 top 0 0 cc",
        "V1 top 0 dc 0.6 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let farad = -imag(i(V1)) / (2 * pi * 1meg)",
        "print farad",
        ".endc",
        ".end",
    ])
    (tmp_path / "cc.cir").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "cc.cir"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^farad = (\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout[-500:] + result.stderr[-500:]
    simulated = float(found.group(1)) * 1e15
    print(f"{kit.name}: {simulated:.1f} fF simulated, {primitive.intent['groups']['C1']['nominal_ff']:.1f} fF nominal")
    assert simulated == pytest.approx(primitive.intent["groups"]["C1"]["nominal_ff"], rel=0.01)
