# ----------------------------------------------------------------------
# test_sweeps.py    device sweeps: decks, output checks, command line
# ----------------------------------------------------------------------

import re
import subprocess
import sys

import pytest

import zamtile
from zamtile.design import ngspice, sweeps
from zamtile.errors import ToolError

RUN = sweeps.Run("sky130", "nfet", "tt", 0.5)


def output(figure="1e-05", shift=(0, 0), thermal="1e-23", at=5):
    """What the deck echoes, with the device voltages shifted from the applied ones at one point."""
    lines = []
    for vds in sweeps.DRAINS:
        for index, vgs in enumerate(RUN.gates):
            gate, drain = float(vgs), vds
            if (vds, index) == (sweeps.DRAINS[0], at):
                gate, drain = gate + shift[0], drain + shift[1]
            lines.append(f"OP {vgs} {vds:g} {gate:.6g} {drain:.6g} {figure} 2e-4 1e-6 0.1 1e-14")
            lines.append(f"NOISE {vgs} {vds:g} 2e-23 {thermal}")
    return "\n".join(["Circuit: sweep", *lines, "DONE"]) + "\n"


# --------------------------------------------------------------------
# Runs and decks
# --------------------------------------------------------------------

def test_run_plans_of_both_kits():
    assert len(sweeps.runs("sky130")) == len(sweeps.runs("sg13g2")) == 44
    assert sweeps.Run("sky130", "pfet", "ss_hot", 1).gates[::70] == ["0.20", "0.90", "1.60"]
    assert sweeps.Run("sg13g2", "nfet", "tt", 1).gates[::55] == ["0.10", "0.65", "1.20"]
    assert sweeps.Run("sg13g2", "nfet", "ss_hot", 1).gates[-1] == "1.08"


def test_models_come_from_the_kit_files():
    for kit in ("sky130", "sg13g2"):
        for device, kind in (("nfet", "nmos"), ("pfet", "pmos")):
            assert sweeps.Run(kit, device, "tt", 1).model == zamtile.kit(kit).device(kind)["model"]


def test_sg13g2_deck_calls_the_kit_subcircuit():
    deck = sweeps.deck(sweeps.Run("sg13g2", "pfet", "ss_hot", 0.5), "/pdk")
    assert ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in deck
    assert ".temp 125" in deck
    assert "XM1 d g rail rail sg13_lv_pmos w=10u l=0.5u ng=2\n" in deck
    assert "VDD rail 0 dc 1.08" in deck and "VG g rail dc -0.10 ac 1" in deck
    assert "abs(@n.xm1.nsg13_lv_pmos[ids])" in deck and "abs(@n.xm1.nsg13_lv_pmos[vdss])" in deck
    assert ("let sth = onoise_n.xm1.nsg13_lv_pmos_idid^2 + onoise_n.xm1.nsg13_lv_pmos_igig^2 + "
            "onoise_n.xm1.nsg13_lv_pmos_ididedge^2") in deck


def test_sky130_thermal_noise_is_the_channel_source_alone():
    deck = sweeps.deck(RUN, "/pdk")
    assert "let sth = onoise.m.xm1.msky130_fd_pr__nfet_01v8.id^2\n" in deck
    assert ".lib /pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt" in deck


# --------------------------------------------------------------------
# Output checks, with a stand-in for ngspice
# --------------------------------------------------------------------

def test_sweep_output_gives_a_row_a_point():
    rows = sweeps.parse(RUN, output())
    assert len(rows) == 2 * len(RUN.gates) == 2 * 161
    assert dict(zip(sweeps.COLUMNS, rows[0])) == pytest.approx(
        {"l": 0.5, "vds": 0.6, "vgs": 0.2, "id": 1e-5, "gm": 2e-4, "gds": 1e-6, "gm_id": 20, "id_w": 1e-6,
         "vdsat": 0.1, "cgg": 1e-14, "sid": 2e-23, "sid_thermal": 1e-23})


@pytest.mark.parametrize("shift", [(0.9e-3, 0), (-0.9e-3, 0), (0, 0.9e-3), (0, -0.9e-3)])
def test_device_voltage_within_a_millivolt_passes(shift):
    assert len(sweeps.parse(RUN, output(shift=shift))) == 322


@pytest.mark.parametrize("shift", [(1.1e-3, 0), (-1.1e-3, 0), (0, 1.1e-3), (0, -1.1e-3)])
def test_device_voltage_past_a_millivolt_fails(shift):
    with pytest.raises(ToolError, match="nfet_tt_l0.5: device sees vgs .* at vgs 0.25, vds 0.6"):
        sweeps.parse(RUN, output(shift=shift))


@pytest.mark.parametrize("thermal", ["1e-23", "2e-23"])
def test_thermal_noise_up_to_the_total_passes(thermal):
    assert sweeps.parse(RUN, output(thermal=thermal))[0][-1] == pytest.approx(float(thermal))


@pytest.mark.parametrize("thermal", ["2.1e-23", "4e-23"])
def test_thermal_noise_above_the_total_fails(thermal):
    with pytest.raises(ToolError, match=f"nfet_tt_l0.5: thermal noise {thermal} above the total 2e-23"):
        sweeps.parse(RUN, output(thermal=thermal))


@pytest.mark.parametrize("text, message", [
    (output("1.0e-05x"), "unparsable figure"),
    (output(""), "expected 9 figures"),
    (output("-1e-05"), "nonpositive"),
    (output(thermal="0"), "nonpositive"),
    (output().replace("DONE", ""), "stopped before the end"),
    (output().replace("OP 0.21 0.6", "OP 0.21 0.3", 1), "point mismatch"),
    (output().replace("NOISE 0.20 0.6 2e-23 1e-23\n", "", 1), "points of 322"),
])
def test_bad_sweep_output_names_the_run(text, message):
    with pytest.raises(ToolError, match=f"nfet_tt_l0.5: .*{message}"):
        sweeps.parse(RUN, text)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A folder at the head of PATH, in which a test can place its own ngspice."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))

    def install(script):
        program = folder / "ngspice"
        program.write_text("#!/bin/sh\n" + script + "\n")
        program.chmod(0o755)
    return install


def test_missing_ngspice_names_the_run(tmp_path, fake_ngspice):
    with pytest.raises(ToolError, match="nfet_tt_l0.5: ngspice is not installed"):
        sweeps.simulate(RUN, tmp_path / "run", "/nowhere")


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such vector gm'; echo DONE", "no such vector gm"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'; echo 'simulation(s) aborted'", "aborted"),
    ("exit 3", "status 3"),
])
def test_ngspice_failure_names_the_run(tmp_path, fake_ngspice, script, message):
    fake_ngspice(script)
    with pytest.raises(ToolError, match=f"nfet_tt_l0.5: .*{message}"):
        sweeps.simulate(RUN, tmp_path / "run", "/nowhere")
    assert (tmp_path / "run" / "sweep.cir").is_file()


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_failed_run_leaves_no_table(tmp_path, fake_ngspice, monkeypatch, kit):
    fake_ngspice("echo 'Error: no such vector gm'")
    for line in zamtile.kit(kit).simulation["libraries"]:
        library = tmp_path / "pdk" / line.split()[0].replace("$PDK_ROOT/", "")
        library.parent.mkdir(parents=True, exist_ok=True)
        library.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(ToolError, match="no such vector gm"):
        sweeps.build(tmp_path / "tables", kit, workers=2)
    assert not list((tmp_path / "tables").glob("*.csv*"))


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

def test_unknown_kit_is_refused(tmp_path):
    result = subprocess.run([sys.executable, "-m", "zamtile.design.sweeps", str(tmp_path / "tables"),
                             "--kit", "nokit"], capture_output=True, text=True)
    assert result.returncode == 2
    assert "nokit" in result.stderr and "sky130" in result.stderr and "sg13g2" in result.stderr
    assert not (tmp_path / "tables").exists()


# --------------------------------------------------------------------
# One SG13G2 run against PSP's own operating point
# --------------------------------------------------------------------

def test_sg13g2_thermal_noise_equals_the_psp_operating_point(tmp_path):
    """The channel's thermal noise from .noise against the sid that PSP reports at .op."""
    run = sweeps.Run("sg13g2", "nfet", "tt", 1)
    rows = sweeps.simulate(run, tmp_path / "sweep", ngspice.pdk_root("sg13g2"))
    row = dict(zip(sweeps.COLUMNS, next(row for row in rows if row[1:3] == (0.6, 0.6))))

    deck = "\n".join([
        "* sg13_lv_nmos at vgs = vds = 0.6 V",
        *ngspice.models("sg13g2", "tt"),
        ".temp 27",
        "XM1 d g 0 0 sg13_lv_nmos w=10u l=1u ng=2",
        "VG g 0 dc 0.6",
        "VD d 0 dc 0.6",
        ".control",
        "set num_threads=1",
        "op",
        "print @n.xm1.nsg13_lv_nmos[sid] @n.xm1.nsg13_lv_nmos[ids]",
        ".endc",
        ".end",
    ])
    printed = ngspice.run(deck + "\n", tmp_path / "op", "op", kit="sg13g2")
    found = dict(re.findall(r"^@n\.xm1\.nsg13_lv_nmos\[(\w+)\] = (\S+)", printed, re.MULTILINE))
    assert set(found) == {"sid", "ids"}, printed[-500:]
    assert row["id"] == pytest.approx(float(found["ids"]), rel=1e-4)
    assert row["sid_thermal"] == pytest.approx(float(found["sid"]), rel=1e-3)
    # the total holds the flicker noise too, which at L = 1 um is larger at 1 MHz
    assert row["sid_thermal"] < 0.5 * row["sid"]
