# ----------------------------------------------------------------------
# test_sizing.py    fcota noise sizing against Eq. 5 and .noise
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zamtile import fcota, sizing
from zamtile.sizing import Point, SizingError
from zamtile.tables import TableError

BUILT = Path(__file__).resolve().parent.parent / "build" / "tables" / "sky130"

# signoff .noise of the whole schematic at 1 MHz, doc/fcota.rst Table 4,
# signoff run signoff/csa_sky130.toml at commit 61ca137
SIGNOFF = {"tt": 5.64, "ss_hot": 7.12}


@pytest.fixture(scope="module")
def built():
    for device in ("nfet", "pfet"):
        for corner in sizing.CORNERS:
            path = BUILT / f"{device}_{corner}.csv"
            if not path.is_file():
                pytest.fail(f"{path} is missing; run make tables")
    return BUILT


def point(gm, sid):
    return Point("M", "pmos", 10.0, 1.0, 1e-5, 0.8, gm, 10.0, 0.1, sid, sid)


# --------------------------------------------------------------------
# Eq. 5 and the noise of the tables
# --------------------------------------------------------------------

def test_eq5_by_hand():
    # kT at 300.15 K         = 1.380649e-23 * 300.15 = 4.14402e-21 J
    # 16 kT / (3 gm1)        = 2.21014e-20 / 1.5e-3  = 1.47343e-17 V^2/Hz
    # 1 + (gm4 + gm10) / gm1 = 1 + 0.7 / 1.5         = 1.46667
    # e_n^2                  = 2.16103e-17 V^2/Hz, so e_n = 4.6487 nV/rtHz
    assert sizing.eq5(1.5e-3, 0.5e-3, 0.2e-3, 27) == pytest.approx(4.6487, rel=1e-3)


def test_eq5_follows_absolute_temperature():
    ratio = sizing.eq5(1.5e-3, 0.5e-3, 0.2e-3, 125) / sizing.eq5(1.5e-3, 0.5e-3, 0.2e-3, 27)
    assert ratio == pytest.approx(math.sqrt(398.15 / 300.15), rel=1e-9)


def test_predicted_noise_by_hand():
    # 2 (3 x 1e-23 A^2/Hz) = 6e-23, sqrt = 7.7460e-12 A/rtHz, over gm 1 mS = 7.7460 nV/rtHz
    points = {"pair": point(1e-3, 1e-23), "sink": point(5e-4, 1e-23), "mirror": point(2e-4, 1e-23)}
    assert sizing.predicted_noise(points) == pytest.approx(7.7460, rel=1e-4)


# --------------------------------------------------------------------
# Worst corner
# --------------------------------------------------------------------

@pytest.mark.parametrize("figures", [{"tt": 5.6, "ss_hot": 7.1}, {"ss_hot": 7.1, "tt": 5.6}])
def test_worst_is_the_largest_noise(figures):
    assert sizing.worst(figures) == "ss_hot"


@pytest.mark.parametrize("figures", [{"tt": 7.1, "ss_hot": 5.6}, {"ss_hot": 5.6, "tt": 7.1}])
def test_worst_does_not_follow_the_order(figures):
    assert sizing.worst(figures) == "tt"


@pytest.mark.parametrize("figures, first", [({"tt": 6.0, "ss_hot": 6.0}, "tt"),
                                            ({"ss_hot": 6.0, "tt": 6.0}, "ss_hot")])
def test_worst_of_equal_figures_is_the_first_given(figures, first):
    assert sizing.worst(figures) == first


@pytest.mark.parametrize("figures, message", [({}, "no corner figures"),
                                              ({"tt": 5.6, "ss_hot": math.nan}, "ss_hot is nan")])
def test_worst_without_figures_fails(figures, message):
    with pytest.raises(SizingError, match=message):
        sizing.worst(figures)


def test_sizing_error_is_a_value_error():
    assert issubclass(SizingError, ValueError)


# --------------------------------------------------------------------
# Tables that cannot be used
# --------------------------------------------------------------------

def test_missing_table_folder_fails(tmp_path):
    with pytest.raises(TableError, match="no such table folder, run make tables"):
        sizing.operating_points(tmp_path / "sky130", "tt")


def test_missing_table_fails(built, tmp_path):
    shutil.copy(built / "nfet_tt.csv", tmp_path)
    with pytest.raises(TableError, match="pfet_tt.csv: no such table, run make tables"):
        sizing.operating_points(tmp_path, "tt")


def test_garbled_table_fails(built, tmp_path):
    for path in built.glob("*.csv"):
        shutil.copy(path, tmp_path)
    broken = tmp_path / "pfet_ss_hot.csv"
    lines = broken.read_text().splitlines()
    lines[100] = lines[100].rsplit(",", 3)[0]
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=r"pfet_ss_hot.csv:101: 9 fields, header has 12"):
        sizing.size(tmp_path)


def test_density_past_the_table_fails(built):
    with pytest.raises(TableError, match=r"M1 at l 0.5: .*id/W 41.67 uA/um is outside the table"):
        sizing.operating_points(built, "tt", {"tail": 40000, "sink": 20100})


def test_mirror_without_current_fails(built):
    with pytest.raises(SizingError, match=r"M7 \(mirror\) would carry -20 uA"):
        sizing.operating_points(built, "tt", {"tail": 300, "sink": 130})


def test_length_not_in_table_is_refused(built, monkeypatch):
    devices = [row[:7] + (1.2,) + row[8:] if row[0] == "M7" else row for row in fcota.DEVICES]
    monkeypatch.setattr(fcota, "DEVICES", devices)
    with pytest.raises(TableError, match=r"l 1.2 is not in the table"):
        sizing.operating_points(built, "tt")


def test_unknown_corner_fails(built):
    with pytest.raises(SizingError, match="corner 'ff_cold' is not one of tt, ss_hot"):
        sizing.operating_points(built, "ff_cold")


# --------------------------------------------------------------------
# Sizing on the built tables
# --------------------------------------------------------------------

def test_reachable_target_takes_the_smallest_tail(built):
    chosen = sizing.size(built, target_nv=8.0)
    assert (chosen.tail, chosen.sink, chosen.total) == (200, 120, 265)
    assert chosen.worst == "ss_hot"
    assert chosen.noise["ss_hot"] <= 8.0


def test_schematic_tail_meets_seven_nanovolts(built):
    chosen = sizing.size(built, target_nv=7.0)
    assert (chosen.tail, chosen.sink) == (220, 130)
    assert chosen.noise[chosen.worst] <= 7.0


def test_target_past_the_budget_is_refused(built):
    best = sizing.size(built, target_nv=100.0, steps=[230])
    assert best.total <= 300
    figure = best.noise[best.worst]
    with pytest.raises(SizingError, match=rf"target {figure - 0.01:g} nV/rtHz is not met within 300 uA; "
                                          rf"best is {figure:.3f} nV/rtHz at ss_hot, tail 230 uA"):
        sizing.size(built, target_nv=figure - 0.01)
    with pytest.raises(SizingError, match="target 1 nV/rtHz is not met"):
        sizing.size(built, target_nv=1.0)


def test_budget_below_every_step_is_refused(built):
    with pytest.raises(SizingError, match="no tail step fits the budget of 250 uA"):
        sizing.size(built, budget_ua=250.0)


# --------------------------------------------------------------------
# Against the signoff .noise of the schematic
# --------------------------------------------------------------------

@pytest.mark.parametrize("corner", list(SIGNOFF))
def test_prediction_near_signoff_noise(built, corner):
    points = sizing.operating_points(built, corner, {"tail": 220, "sink": 130})
    predicted = sizing.predicted_noise(points)
    thermal = sizing.eq5_at(points, corner)
    measured = SIGNOFF[corner]
    print(f"{corner}: tables {predicted:.3f}, Eq. 5 {thermal:.3f}, .noise {measured} nV/rtHz, "
          f"tables/.noise {predicted / measured:.3f}, Eq. 5/.noise {thermal / measured:.3f}")

    assert abs(predicted / measured - 1) <= 0.2, f"{corner}: {predicted:.3f} against {measured} nV/rtHz"
    # Eq. 5 leaves out flicker noise and takes gamma = 2/3, so it must lie under .noise
    assert thermal < measured, f"{corner}: Eq. 5 {thermal:.3f} against {measured} nV/rtHz"


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

def test_command_line_prints_the_table(built, capsys):
    assert sizing.main([str(built)]) == 0
    printed = capsys.readouterr().out
    for device in ("M1", "M3", "M7"):
        assert printed.count(device) == 2
    assert "tail 220 uA, sink 130 uA, 285 uA in all" in printed


def test_command_line_names_a_missing_folder(tmp_path, capsys):
    assert sizing.main([str(tmp_path / "sky130")]) == 1
    assert "run make tables" in capsys.readouterr().err


# --------------------------------------------------------------------
# Input device against its own ngspice operating point
# --------------------------------------------------------------------

def test_pair_gm_against_an_ngspice_operating_point(built, tmp_path):
    """gm of M1 at 110 uA from the tables against sixteen drawn units swept in ngspice."""
    point = sizing.operating_points(built, "tt")["pair"]
    root = os.environ["PDK_ROOT"]
    units = 16
    deck = "\n".join([
        "* input pair unit swept through the sizing's current",
        f".lib {root}/sky130A/libs.tech/ngspice/sky130.lib.spice tt",
        ".temp 27",
        "XM1 d g 0 0 sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' "
        "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
        "ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'",
        "Vg g 0 -1",
        "Vd d 0 -0.6",
        ".control",
        "set num_threads=1",
        "dc Vg -1.3 -0.7 0.001",
        f"let drain = i(Vd) * {units}",
        "let slope = abs(deriv(drain))",
        f"meas dc conductance find slope when drain={point.id:.6e}",
        "meas dc gate find v(g) when drain=" + f"{point.id:.6e}",
        ".endc",
        ".end",
    ])
    (tmp_path / "pair.cir").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "pair.cir"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^(conductance|gate)\s+=\s+(\S+)", result.stdout, re.MULTILINE))
    assert set(found) == {"conductance", "gate"}, result.stdout[-500:] + result.stderr[-500:]

    # the table holds a 10 um device of two fingers and the pair 15 um fingers, so the gate
    # voltages differ a little at one current while gm must agree
    assert float(found["conductance"]) == pytest.approx(point.gm, rel=0.05), found
