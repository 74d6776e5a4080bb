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

from zamtile.blocks import fcota
from zamtile.design import sizing, study, tables
from zamtile.blocks.fcota import Size
from zamtile.design.sizing import Point, SizingError
from zamtile.design.tables import TableError

ROOT  = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "tables" / "sky130"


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
    monkeypatch.setitem(sizing.BY_GM_ID, "M7", (12.75, 0.7, 3, 1, "cascode"))
    with pytest.raises(TableError, match=r"M7 at l 0.7: .*l 0.7 is not in the table"):
        sizing.operating_points(built, "tt")


def test_unknown_corner_fails(built):
    with pytest.raises(SizingError, match="corner 'ff_cold' is not one of tt, ss_hot"):
        sizing.operating_points(built, "ff_cold")


# --------------------------------------------------------------------
# Sizing on the built tables
# --------------------------------------------------------------------

def test_reachable_target_takes_the_smallest_tail(built):
    chosen = sizing.size(built, target_nv=8.0)
    assert (chosen.tail, chosen.sink, chosen.total) == (200, 120, 259.5)
    assert chosen.worst == "ss_hot"
    assert chosen.noise["ss_hot"] <= 8.0


def test_schematic_tail_meets_the_target(built):
    chosen = sizing.size(built)
    assert (chosen.tail, chosen.sink) == (220, 130)
    assert chosen.noise[chosen.worst] <= sizing.TARGET


def test_seven_nanovolts_takes_the_next_tail_step(built):
    # the sinks run at a gm/Id that leaves 7 nV/rtHz out of reach at 220 uA
    chosen = sizing.size(built, target_nv=7.0)
    assert (chosen.tail, chosen.sink, chosen.total) == (240, 140, 299.5)
    assert chosen.noise[chosen.worst] <= 7.0


def test_target_past_the_budget_is_refused(built):
    # 240 uA is the last tail step within 300 uA
    best = sizing.size(built, target_nv=100.0, steps=[240])
    assert best.total <= 300
    figure = best.noise[best.worst]
    with pytest.raises(SizingError, match=rf"target {figure - 0.01:g} nV/rtHz is not met within 300 uA; "
                                          rf"best is {figure:.3f} nV/rtHz at ss_hot, tail 240 uA"):
        sizing.size(built, target_nv=figure - 0.01)
    with pytest.raises(SizingError, match="target 1 nV/rtHz is not met"):
        sizing.size(built, target_nv=1.0)


def test_budget_below_every_step_is_refused(built):
    with pytest.raises(SizingError, match="no tail step fits the budget of 250 uA"):
        sizing.size(built, budget_ua=250.0)


# --------------------------------------------------------------------
# Widths
# --------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt(built):
    return sizing.load(built, "tt")


def test_tail_width_by_hand(tt):
    # 220 uA at the density where gm/Id = 13.05 at L = 1 um, over 8 instances of 4 fingers,
    # each finger rounded to 0.5 um
    row = tables.point(tt["pmos"], 1.0, gm_id=13.05, vds=0.6)
    finger = 220e-6 / row["id_w"] / 32
    assert 13.25 <= finger < 13.75, finger
    assert sizing.widths(tt, 220)["M0"] == Size(54.0, 1.0, 4, 8)


def test_sinks_and_bias_branches_mirror_the_reference(tt):
    # before the trim the sinks hold 13 times the reference diode's width in four fingers a side,
    # each finger on the 10 nm step
    sizes = sizing.widths(tt, 220)
    reference = sizes["MB0"]
    assert (reference.fingers, reference.count) == (1, 2)
    assert sizes["M3"] == Size(round(reference.total * 13 / 4, 2) * 2, reference.l, 2, 2)
    assert sizes["MB1"].total == reference.total / 2
    assert sizes["MB6"].total == pytest.approx(reference.total * 2.25 / 10, abs=0.005)
    assert sizes["MB3"].total == pytest.approx(reference.total * 2.25 / 10 / 1.8, abs=0.005)


def test_reference_units_take_the_fine_grid(tt):
    # 10 uA at gm/Id 5.95 and L = 8 um is 3.25 um a unit, off the 0.5 um step of the others
    assert sizing.widths(tt, 220)["MB0"] == Size(3.25, 8.0, 1, 2)


def test_vcp_and_vcn_branches_take_their_share(tt):
    sizes = sizing.widths(tt, 220)
    assert sizes["MB5"] == Size(round(sizes["MB7"].w / 10, 2), sizes["MB7"].l, 1, 1)
    assert sizes["MB4"] == Size(round(sizes["MB2"].w * 2.25 / 5, 2), sizes["MB2"].l, 1, 1)


def test_sinks_grow_by_one_reference_width_for_20_ua_of_tail(tt):
    # four fingers a side, each rounded to 10 nm
    grown = sizing.widths(tt, 240)["M3"].total - sizing.widths(tt, 220)["M3"].total
    assert grown == pytest.approx(sizing.widths(tt, 220)["MB0"].total, abs=0.04)


def test_sink_between_reference_diodes_is_refused(tt):
    with pytest.raises(SizingError, match=r"a sink of 135 uA is not a whole number of 10 uA reference diodes"):
        sizing.widths(tt, 230)


def test_finger_under_the_grid_is_refused(tt, monkeypatch):
    monkeypatch.setitem(sizing.BY_GM_ID, "M7", (12.75, 1.0, 3, 1, "reference"))
    monkeypatch.setitem(sizing.BY_GM_ID, "MB5", (3.45, 3.0, 40, 1, "branch"))
    with pytest.raises(SizingError, match="MB5 would be narrower than 0.5 um a finger at 5 uA"):
        sizing.widths(tt, 220)


def test_widths_give_the_topology_in_order(tt):
    assert list(sizing.widths(tt, 220)) == [name for name, *_ in fcota.TOPOLOGY]


# --------------------------------------------------------------------
# Trim of the tail reference, on a model of the tail current
# --------------------------------------------------------------------

def fake_tail(monkeypatch, current, sink=lambda finger: 130.0):
    """study.operating_point replaced by current(MB2 width) and sink(sink finger) in uA; no simulator runs."""
    widths = {}

    def written(path, sizes, capacitor, generator, kit="sky130"):
        widths["MB2"] = sizes["MB2"].w
        widths["M3"] = sizes["M3"].w / sizes["M3"].fingers
        return Path(path)

    def point(netlist, corner, folder, root, kit="sky130"):
        tail = study.Device("M0", current(widths["MB2"]) * 1e-6, 1e-3, 1.0, 0.5, 0.1)
        sinks = study.Device("M3", sink(widths["M3"]) * 1e-6, 1e-3, 1.0, 0.5, 0.1)
        return study.OperatingPoint(corner.name, 0.0, {}, {"M0": tail, "M3": sinks})

    monkeypatch.setattr(sizing.fcota, "write", written)
    def netlisted(kit, path, lvs=True):
        # the trim must simulate the netlist that keeps the junction geometry
        assert lvs is False
        return path

    monkeypatch.setattr(sizing.schematic, "netlist", netlisted)
    monkeypatch.setattr(sizing.study, "operating_point", point)


def test_trim_narrows_the_reference_until_the_tail_is_met(tt, monkeypatch, tmp_path):
    # the tail current falls as the diode widens, as in the mirror
    fake_tail(monkeypatch, lambda width: 220 * 8.76 / width)
    sizes, history = sizing.trim(sizing.widths(tt, 220), 220, tmp_path, pdk_root="unused")
    assert sizes["MB4"].w == round(sizes["MB2"].w * 2.25 / 5, 2)
    assert abs(history[-1][1] / 220 - 1) <= 0.005
    assert history[0][0] == 9.82 and history[-1][0] == pytest.approx(8.76, abs=0.05)


def test_trim_that_cannot_meet_the_tail_fails(tt, monkeypatch, tmp_path):
    fake_tail(monkeypatch, lambda width: 100.0)
    with pytest.raises(SizingError, match=r"the tail and sinks do not reach 220 uA and 130 uA within 0.5% at tt "
                                          r"\(MB2 9.82 um: 100.0 uA"):
        sizing.trim(sizing.widths(tt, 220), 220, tmp_path, pdk_root="unused")


def test_trim_widens_or_narrows_the_sinks_until_they_are_met(tt, monkeypatch, tmp_path):
    # a sink's current grows with its finger width
    fake_tail(monkeypatch, lambda width: 220.0, lambda finger: 130 * finger / 15.0)
    sizes, history = sizing.trim(sizing.widths(tt, 220), 220, tmp_path, pdk_root="unused")
    assert sizes["M3"] == sizes["M4"]
    assert history[0][2] == 21.12 and history[-1][2] == pytest.approx(15.0, abs=0.01)
    assert abs(history[-1][3] / 130 - 1) <= 0.005


@pytest.mark.parametrize("current", [130 * 1.0051, 130 * 0.9949])
def test_trim_of_the_sinks_just_past_the_tolerance_goes_on(tt, monkeypatch, tmp_path, current):
    currents = iter([current, 130.0])
    fake_tail(monkeypatch, lambda width: 220.0, lambda finger: next(currents))
    _, history = sizing.trim(sizing.widths(tt, 220), 220, tmp_path, pdk_root="unused")
    assert len(history) == 2


def test_trim_just_inside_the_tolerance_stops(tt, monkeypatch, tmp_path):
    fake_tail(monkeypatch, lambda width: 220 * 1.0049)
    _, history = sizing.trim(sizing.widths(tt, 220), 220, tmp_path, pdk_root="unused")
    assert len(history) == 1


def test_trim_just_past_the_tolerance_goes_on(tt, monkeypatch, tmp_path):
    currents = iter([220 * 1.0051, 220.0])
    fake_tail(monkeypatch, lambda width: next(currents))
    _, history = sizing.trim(sizing.widths(tt, 220), 220, tmp_path, pdk_root="unused")
    assert len(history) == 2


# --------------------------------------------------------------------
# Against the signoff .noise of the schematic
# --------------------------------------------------------------------

NOISE_CORNERS = ("tt", "ss_hot")


def netlisted(name, root=ROOT, kit="sky130"):
    """A netlist of make netlists, refused when it is missing or older than its schematic."""
    path = root / "build" / "xschem" / kit / f"{name}.spice"
    source = root / "xschem" / kit / f"{name}.sch"
    if not path.is_file() or path.stat().st_mtime < source.stat().st_mtime:
        pytest.fail(f"{path} is missing or older than {source.name}; run make netlists")
    return path


def vn_1mhz(output, corner):
    """vn_1mhz of the noise testbench from signoff sim, refused unless its first point is 1 MHz."""
    first = re.search(rf"^noise {corner}: .*\bfirst=([-0-9.e+]+)", output, re.MULTILINE)
    figure = re.search(rf"^noise {corner}: .*\bvn_1mhz=([-0-9.e+]+)", output, re.MULTILINE)
    if not (first and figure):
        pytest.fail(f"signoff sim printed no first and vn_1mhz at {corner}:\n{output[-1000:]}")
    if float(first.group(1)) != pytest.approx(1e6, rel=1e-6):
        pytest.fail(f"the noise testbench starts at {first.group(1)} Hz at {corner}, not at 1 MHz")
    value = float(figure.group(1))
    if not math.isfinite(value) or value <= 0:
        pytest.fail(f"vn_1mhz at {corner} is {value}")
    return value


def signoff_noise(kit, corners):
    """.noise of the whole schematic at 1 MHz, in nV/rtHz, run by signoff on the current netlists."""
    netlisted("fcota", kit=kit)
    netlisted("noise", kit=kit)
    found = {}
    for corner in corners:
        result = subprocess.run(["signoff", "sim", f"signoff/csa_{kit}.toml", "noise", "--corner", corner,
                                 "--schematic"], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"signoff sim noise at {corner} ended with {result.returncode}:\n"
                        f"{(result.stdout + result.stderr)[-1000:]}")
        found[corner] = vn_1mhz(result.stdout, corner)
    return found


@pytest.fixture(scope="module")
def measured_noise():
    return signoff_noise("sky130", NOISE_CORNERS)


@pytest.fixture(scope="module")
def drawn(netlist):
    """The sizes of the netlisted schematic, which the noise testbench simulates."""
    found = fcota.sizes_of(fcota.read_netlist(netlist))
    return {name: Size(w, l, fingers, count) for name, (w, l, fingers, count) in found.items()}


@pytest.mark.parametrize("output, message", [
    ("noise tt: first=1e+06\n", "printed no first and vn_1mhz"),
    ("noise ss_hot: first=1e+06, vn_1mhz=5.78\n", "printed no first and vn_1mhz"),
    ("noise tt: first=1.1e+06, vn_1mhz=5.78\n", "starts at 1.1e\\+06 Hz"),
    ("noise tt: first=1e+06, vn_1mhz=nan\n", "printed no first and vn_1mhz"),
    ("noise tt: first=1e+06, vn_1mhz=-5.78\n", "vn_1mhz at tt is -5.78"),
])
def test_garbled_noise_figure_fails(output, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        vn_1mhz(output, "tt")


def test_missing_or_stale_netlist_fails(tmp_path):
    source = tmp_path / "xschem" / "sky130" / "noise.sch"
    source.parent.mkdir(parents=True)
    source.write_text("v {}\n")
    with pytest.raises(pytest.fail.Exception, match="noise.spice is missing or older than noise.sch"):
        netlisted("noise", tmp_path)

    path = tmp_path / "build" / "xschem" / "sky130" / "noise.spice"
    path.parent.mkdir(parents=True)
    path.write_text("* noise\n")
    os.utime(path, (source.stat().st_mtime - 1, source.stat().st_mtime - 1))
    with pytest.raises(pytest.fail.Exception, match="older than noise.sch; run make netlists"):
        netlisted("noise", tmp_path)

    os.utime(path, (source.stat().st_mtime + 1, source.stat().st_mtime + 1))
    assert netlisted("noise", tmp_path) == path


def test_noise_figure_is_read():
    assert vn_1mhz("noise tt: first=1e+06, vn_1mhz=5.7847\n", "tt") == 5.7847


@pytest.mark.parametrize("corner", NOISE_CORNERS)
def test_prediction_near_signoff_noise(built, drawn, measured_noise, corner):
    points = sizing.operating_points(built, corner, sizes=drawn)
    predicted = sizing.predicted_noise(points)
    thermal = sizing.eq5_at(points, corner)
    measured = measured_noise[corner]
    print(f"{corner}: tables {predicted:.3f}, Eq. 5 {thermal:.3f}, .noise {measured:.3f} nV/rtHz, "
          f"tables/.noise {predicted / measured:.3f}, Eq. 5/.noise {thermal / measured:.3f}")

    assert abs(predicted / measured - 1) <= 0.2, f"{corner}: {predicted:.3f} against {measured:.3f} nV/rtHz"
    # Eq. 5 leaves out flicker noise and takes gamma = 2/3, so it must lie under .noise
    assert thermal < measured, f"{corner}: Eq. 5 {thermal:.3f} against {measured:.3f} nV/rtHz"


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

def test_command_line_prints_the_table(built, capsys):
    assert sizing.main([str(built)]) == 0
    printed = capsys.readouterr().out
    for device in ("M1", "M3", "M7"):
        assert len(re.findall(rf"^(tt|ss_hot) +{device} ", printed, re.MULTILINE)) == 2
    for device, *_ in fcota.TOPOLOGY:
        assert re.search(rf"^{device} +\S+ +\S+ +\d+ +\d+ ", printed, re.MULTILINE), device
    assert "tail 220 uA, sink 130 uA, 279.5 uA in all" in printed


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
