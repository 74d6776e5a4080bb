# ----------------------------------------------------------------------
# test_switches.py    front-end switch on-resistance and sizing rules
# ----------------------------------------------------------------------

import math
import re

import pytest

import zamtile
from zamtile.blocks import csa
from zamtile.design import ngspice, study, switches
from zamtile.design.sweeps import geometry
from zamtile.errors import ToolError
from zamtile.prims.switch import switch_devices

LOOP = csa.ROLES["loop"]
SIZE = csa.SwitchSize(4, 4, 0.35, 1)
F_U  = 30e6

# R_max at the loop-pole rule's limit, 1 / (2 pi C_behind 5 beta f_u), with beta 1/5.7 at cpar = 0
# and 1/7.7 at cpar = 2 pF
LIMITS = {
    ("loop", 0.0): 1 / (2 * math.pi * (4.7 / 5.7) * 1e-12 * 5 * F_U / 5.7),
    ("loop", 2.0): 1 / (2 * math.pi * (6.7 / 7.7) * 1e-12 * 5 * F_U / 7.7),
    ("mass", 0.0): 1 / (2 * math.pi * 4e-12 * 5 * F_U / 5.7),
    ("mass", 2.0): 1 / (2 * math.pi * 6e-12 * 5 * F_U / 7.7),
}


def measurement(resistance, terminal=20e-15, corner="ss_cold", role="loop"):
    return switches.Measurement(role, corner, SIZE, 0.7, 1.2, ((0.7, resistance / 2), (0.9, resistance)),
                                terminal)


def output(levels=((0.711, 1327.7), (0.716, 1366.7), (0.719, 1400.0)), first=0.711, last=0.719, steps=2,
           term="0.719 2.79e-14", done=True):
    lines = [f"RANGE {first:g} {last:g} {steps:g}"] + [f"LEVEL {level:g} {value:g}" for level, value in levels]
    lines += [f"TERM {term}"] if term is not None else []
    return "\n".join(lines + (["DONE"] if done else [])) + "\n"


# --------------------------------------------------------------------
# Hand calculations
# --------------------------------------------------------------------

def test_time_constant_by_hand():
    # 10 kOhm into 1 pF and half of 20 fF
    assert switches.time_constant(10e3, 1e-12, 20e-15) == pytest.approx(10.1e-9, rel=1e-9)


def test_pole_by_hand():
    # 1 / (2 pi 10 kOhm 0.82 pF)
    assert switches.pole(10e3, 0.82e-12) == pytest.approx(19.41e6, rel=1e-3)


def test_beta_by_hand():
    assert switches.beta() == pytest.approx(1 / 5.7, rel=1e-9)
    assert switches.beta(2.0) == pytest.approx(1 / 7.7, rel=1e-9)


def test_capacitance_behind_by_hand():
    # CF in series with 4.7 pF and 6.7 pF, and the sense capacitors with C_P
    assert switches.behind("loop", 0.0) == pytest.approx(4.7 / 5.7, rel=1e-9)
    assert switches.behind("loop", 2.0) == pytest.approx(6.7 / 7.7, rel=1e-9)
    assert switches.behind("mass", 0.0) == pytest.approx(4.0, rel=1e-9)
    assert switches.behind("mass", 2.0) == pytest.approx(6.0, rel=1e-9)


def test_capacitance_behind_matches_the_front_end_roles():
    # csa.ROLES gives it at cpar = 0 to 10 fF
    inside = [name for name, role in csa.ROLES.items() if role.behind is not None]
    assert inside == ["loop", "mass"]
    for name in inside:
        assert switches.behind(name, 0.0) == pytest.approx(csa.ROLES[name].behind, abs=0.005)


# --------------------------------------------------------------------
# Rules, just inside and just past
# --------------------------------------------------------------------

@pytest.mark.parametrize("factor, held", [(0.999, True), (1.001, False)])
def test_seven_time_constants(factor, held):
    role = csa.Role(LOOP.levels, 1.0, 70.0, None)
    limit = 70e-9 / (7 * (1e-12 + 20e-15 / 2))
    result = switches.verdict(measurement(limit * factor), role, 1e6)
    assert result.settles is held
    assert result.passed is held


@pytest.mark.parametrize("role_name, cpar", list(LIMITS))
@pytest.mark.parametrize("factor, held", [(0.999, True), (1.001, False)])
def test_loop_pole_at_each_cpar(role_name, cpar, factor, held):
    result = switches.verdict(measurement(LIMITS[(role_name, cpar)] * factor, role=role_name),
                              csa.ROLES[role_name], F_U, cpars=(cpar,))
    assert result.settles
    assert result.pole_clear is held
    assert result.passed is held


# The loop switch's limit at 2 pF lies 28 % above its limit at 0, and the mass switch's limit at 0
# lies 11 % above its limit at 2 pF, so each is past one limit only.
@pytest.mark.parametrize("role_name, cpar, other", [("loop", 0.0, 2.0), ("mass", 2.0, 0.0)])
def test_switch_past_its_limit_at_one_cpar_fails(role_name, cpar, other):
    result = switches.verdict(measurement(LIMITS[(role_name, cpar)] * 1.001, role=role_name),
                              csa.ROLES[role_name], F_U)
    assert {each.cpar: each.clear for each in result.poles} == {cpar: False, other: True}
    assert result.misses == [f"DR-14 at {cpar:g} pF"]
    assert not result.passed


# pole / beta f_u goes as 1 / (C_behind beta): for the loop switch 0.8246 x 0.1754 = 0.1447 at 0 pF
# and 0.8701 x 0.1299 = 0.1130 at 2 pF, so it binds at 0; for the mass switch 4 x 0.1754 = 0.7018
# and 6 x 0.1299 = 0.7792, so it binds at 2 pF
@pytest.mark.parametrize("cpars", [(0.0, 2.0), (2.0, 0.0)])
@pytest.mark.parametrize("role_name, binds", [("loop", 0.0), ("mass", 2.0)])
def test_binding_cpar_in_either_order(role_name, binds, cpars):
    result = switches.verdict(measurement(1e3, role=role_name), csa.ROLES[role_name], F_U, cpars)
    assert [each.cpar for each in result.poles] == list(cpars)
    assert result.binding.cpar == binds


def test_binding_pole_in_both_orders():
    tight, loose = switches.Pole(0.0, 1.0, 30e6, 5e6), switches.Pole(2.0, 1.0, 40e6, 5e6)
    assert switches.binding([tight, loose]) is tight
    assert switches.binding([loose, tight]) is tight


def test_binding_of_equal_poles_is_the_first():
    first, second = switches.Pole(0.0, 1.0, 30e6, 5e6), switches.Pole(2.0, 1.0, 30e6, 5e6)
    assert switches.binding([first, second]) is first


def test_binding_of_no_pole_fails():
    with pytest.raises(ToolError, match="no loop pole"):
        switches.binding([])


def test_switch_outside_the_loop_has_no_pole():
    result = switches.verdict(measurement(1e3), csa.ROLES["hold"], 1e6)
    assert result.poles == () and result.pole_clear and result.binding is None


@pytest.mark.parametrize("cpar", [-1e-3, math.nan, math.inf, "2p", None, True])
def test_garbled_cpar_fails(cpar):
    with pytest.raises(ToolError, match="C_P of"):
        switches.verdict(measurement(1e3), LOOP, F_U, cpars=(0.0, cpar))


def test_no_cpar_fails():
    with pytest.raises(ToolError, match="no C_P"):
        switches.verdict(measurement(1e3), LOOP, F_U, cpars=())


def test_role_inside_the_loop_without_its_capacitance_fails():
    role = csa.Role(LOOP.levels, 1.0, 240.0, 0.5)
    with pytest.raises(ToolError, match="no capacitance behind role 'hold'"):
        switches.verdict(measurement(1e3, role="hold"), role, F_U)


def test_rules_only_at_ss_cold():
    with pytest.raises(ToolError, match="ss_cold"):
        switches.verdict(measurement(1e3, corner="tt"), LOOP, 1e6)


@pytest.mark.parametrize("bandwidth", [0.0, -1e6, math.nan, math.inf, "30e6"])
def test_unusable_unity_gain_frequency_fails(bandwidth):
    with pytest.raises(ToolError, match="f_u of"):
        switches.verdict(measurement(1e3), LOOP, bandwidth)


# --------------------------------------------------------------------
# Greatest on-resistance
# --------------------------------------------------------------------

def test_greatest_in_both_orders():
    assert switches.greatest([(0.3, 1.0e3), (0.8, 2.0e3)]) == (0.8, 2.0e3)
    assert switches.greatest([(0.3, 2.0e3), (0.8, 1.0e3)]) == (0.3, 2.0e3)


def test_greatest_of_equal_is_the_first():
    assert switches.greatest([(0.3, 2.0e3), (0.8, 2.0e3)]) == (0.3, 2.0e3)


def test_greatest_of_none_fails():
    with pytest.raises(ToolError):
        switches.greatest([])


# --------------------------------------------------------------------
# ngspice results
# --------------------------------------------------------------------

def parse(text, points_only=False):
    return switches.parse(text, "loop", "ss_cold", SIZE, points_only)


def test_result_parsed():
    result = parse(output())
    assert result.level == 0.719 and result.resistance == 1400.0
    assert result.terminal == pytest.approx(2.79e-14)


def test_two_levels_parsed():
    result = parse(output(levels=((0.3, 190.5), (1.32, 746.4)), first=0.3, last=1.32, steps=1,
                          term="1.32 4.96e-14"), points_only=True)
    assert result.worst == (1.32, 746.4)


@pytest.mark.parametrize("text, message", [
    ("", "stopped before the end"),
    (output(done=False), "stopped before the end"),
    (output(term=None), "no range or no terminal capacitance"),
    (output(term="0.719 nan"), "not finite"),
    (output(term="0.719 2.79e-14x"), "unparsable"),
    (output(levels=((0.711, 1327.7), (0.716, 1366.7))), "2 levels in 2 steps"),
    (output(steps=3), "in 3 steps, where 3 are due"),
    (output(levels=((0.711, 1327.7), (0.716, -1.0), (0.719, 1400.0))), "on-resistance -1"),
    (output(term="0.716 2.79e-14"), "C_term was read at 0.716"),
    (output(term="0.719 0"), "terminal capacitance 0"),
    (output(first=0.719, last=0.711), "levels 0.719 V to 0.711 V"),
    (output().replace("LEVEL 0.716 1366.7", "LEVEL 0.716"), "expected 2 figures"),
])
def test_garbled_result_fails(text, message):
    with pytest.raises(ToolError, match=message):
        parse(text)


TT = study.Corner("tt", "tt", 1.8, 27)


def test_run_that_ends_in_error_fails(tmp_path):
    with pytest.raises(ToolError, match="loop_tt: ngspice"):
        switches.measure("sky130", "loop", TT, tmp_path, pdk_root=str(tmp_path))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="ngspice is not installed"):
        switches.measure("sky130", "loop", TT, tmp_path, pdk_root=str(tmp_path))


# --------------------------------------------------------------------
# Amplifier bandwidth
# --------------------------------------------------------------------

PRINTED = ("ac ss_cold cload=2p: vfold_v=0.31021, gain_db=78.31, ugf=3.2252e+07, phase=-1.8836, "
           "ugf_mhz=32.252, pm_deg=72.078\n"
           "row unity_gain_frequency, met on the schematic: 32.25196 MHz (at least 20) at ss_cold cload=2p\n")


def test_unity_gain_parsed():
    assert switches.parse_unity_gain(PRINTED) == pytest.approx(32.252e6)


@pytest.mark.parametrize("text, message", [
    ("", "0 ugf_mhz figures"),
    (PRINTED.replace("ss_cold cload", "tt cload"), "0 ugf_mhz figures"),
    (PRINTED + PRINTED.splitlines()[0] + "\n", "2 ugf_mhz figures"),
    (PRINTED.replace("ugf_mhz=32.252", "ugf_mhz=fast"), "unparsable ugf_mhz"),
    (PRINTED.replace("ugf_mhz=32.252, ", ""), "no ugf_mhz"),
    (PRINTED.replace("ugf_mhz=32.252", "ugf_mhz=-3"), "ugf_mhz of -3"),
])
def test_garbled_unity_gain_fails(text, message):
    with pytest.raises(ToolError, match=message):
        switches.parse_unity_gain(text)


def test_missing_sign_off_command_fails():
    with pytest.raises(ToolError, match="not installed"):
        switches.unity_gain("sky130", command="nokit-signoff")


def test_failing_sign_off_command_fails():
    with pytest.raises(ToolError, match="exited with status 1"):
        switches.unity_gain("sky130", command="false")


# --------------------------------------------------------------------
# Kits and command line
# --------------------------------------------------------------------

def test_unknown_kit_refused():
    with pytest.raises(ToolError, match="nokit"):
        switches.kit_of("nokit")


def test_unknown_kit_refused_on_the_command_line(capsys):
    assert switches.main(["--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


# Each switch's R_max 1 % past its limit at the cpar where it binds. Its pole there is the limit's
# 5 beta f_u over 1.01, and at the other cpar it scales with the ratio of C_behind.
@pytest.mark.parametrize("role_name, cpar, rows", [
    ("loop", 0.0, [("0", "0.1754", "0.825", "26.1", "26.3", "4.95", "miss DR-14, binds"),
                   ("2", "0.1299", "0.870", "24.7", "19.5", "6.34", "pass")]),
    ("mass", 2.0, [("0", "0.1754", "4.000", "28.9", "26.3", "5.50", "pass"),
                   ("2", "0.1299", "6.000", "19.3", "19.5", "4.95", "miss DR-14, binds")]),
])
def test_missed_rule_fails_the_command(role_name, cpar, rows, monkeypatch, tmp_path, capsys):
    def fake(kit, role, corner, folder, root, size):
        value = LIMITS[(role_name, cpar)] * 1.01 if role == role_name else 1e3
        return switches.Measurement(role, corner.name, size, 0.7, 1.2, ((0.7, value),), 20e-15)

    monkeypatch.setattr(switches, "measure", fake)
    monkeypatch.setattr(switches, "unity_gain", lambda kit: F_U)
    monkeypatch.setattr(ngspice, "pdk_root", lambda kit: "/none")
    assert switches.main(["--output", str(tmp_path), "--workers", "1"]) == 1
    printed = capsys.readouterr().out
    assert re.search(rf"^{role_name} .* miss DR-14 at {cpar:g} pF$", printed, re.MULTILINE)
    poles = printed.split("\nLoop poles")[1].split("\n\n")[0].splitlines()[2:]
    assert [tuple(line.split(maxsplit=7)[1:]) for line in poles if line.split()[0] == role_name] == rows
    assert f"missed at ss_cold: {role_name}" in printed


# --------------------------------------------------------------------
# One real run against the lone devices' operating points
# --------------------------------------------------------------------

UNIT = csa.SwitchSize(1, 1, 0.35, 1)


def lone_resistance(corner, level, folder):
    """1 / (gds_n + gds_p) of the gate's two devices, each alone with drain and source at level."""
    kit = zamtile.kit("sky130")
    lines = ["* lone devices", *ngspice.models(kit, corner.process, corner.cap), f".temp {corner.temp:g}",
             f"Vdd vdd 0 {corner.vdd:g}", f"Vn n 0 {level:g}", f"Vp p 0 {level:g}"]
    paths = []
    for device, node, gate, body in zip(switch_devices(kit, UNIT.wn, UNIT.wp, UNIT.l, UNIT.fingers)[:2],
                                        ("n", "p"), ("vdd", "0"), ("0", "vdd")):
        model = kit.device(device.kind)["model"]
        shape = " ".join(f"{key}={value:.6g}" for key, value in geometry(device.w, device.nf).items())
        lines.append(f"X{device.name} {node} {gate} {node} {body} {model} L={device.l:g} W={device.w:g} "
                     f"nf={device.nf} {shape} sa=0 sb=0 sd=0 mult=1 m=1")
        paths.append(kit.simulation["device_path"].format(instance=f"x{device.name.lower()}", model=model))
    lines += [".control", "set num_threads=1", "op",
              f"let conductance = @{paths[0]}[gds] + @{paths[1]}[gds]",
              'echo "GDS $&conductance"', 'echo "DONE"', ".endc", ".end"]
    printed = ngspice.run("\n".join(lines) + "\n", folder, "lone", kit="sky130")
    found = [line.split(maxsplit=1) for line in printed.splitlines() if line.startswith(("GDS", "DONE"))]
    assert [line[0] for line in found] == ["GDS", "DONE"]
    (conductance,) = ngspice.numbers(found[0][1], 1)
    return 1 / conductance


@pytest.mark.parametrize("name", ["tt", "ss_cold"])
def test_on_resistance_against_the_lone_devices(name, tmp_path):
    corner = study.corners("signoff/csa_sky130.toml")[name]
    result = switches.measure("sky130", "electrode", corner, tmp_path / "switch", size=UNIT)
    levels = [level for level, _ in result.points]
    assert levels == pytest.approx([0.3, corner.vdd - 0.3], abs=1e-6)

    # vsn, where the nmos is strongly on, and vsp, where the pmos is
    for index, (level, value) in enumerate(result.points):
        assert value == pytest.approx(lone_resistance(corner, level, tmp_path / f"lone{index}"), rel=0.10)
