# ----------------------------------------------------------------------
# test_caparray.py    MIM capacitor array: grids, split, netlist, ports
# ----------------------------------------------------------------------

import json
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
from zamtile import check
from zamtile.prims import caparray as capacitor_array
from zamtile.errors import ParameterError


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
