# ----------------------------------------------------------------------
# test_cli.py    command line: equal files, bad input, help
# ----------------------------------------------------------------------

import subprocess
import sys

import pytest

import zamtile
from zamtile import cli
from zamtile.prims.switch import least_length

SUFFIXES = (".gds", ".sch", ".spice", ".json")


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "zamtile.cli", *arguments], capture_output=True, text=True)


def test_api_and_command_line_write_equal_files(kit, tmp_path):
    primitive = zamtile.mirror(kit, w=2, l=1, ratio="1:4", dummies=1, name="mirror")
    primitive.write(tmp_path / "api" / "mirror.gds")

    result = run("prim", "mirror", "--kit", kit.name, "--ratio", "1:4", "--w", "2", "--l", "1",
                 "--dummies", "1", "-o", str(tmp_path / "cli" / "mirror.gds"))
    assert result.returncode == 0, result.stderr

    for suffix in SUFFIXES:
        api = (tmp_path / "api" / f"mirror{suffix}").read_bytes()
        command = (tmp_path / "cli" / f"mirror{suffix}").read_bytes()
        assert api == command, suffix


def test_request_pair_on_sg13g2(tmp_path):
    kit = zamtile.kit("sg13g2")
    zamtile.pair(kit, w=4, l=0.5, fingers=8, pattern="ABBA", guard="ring", name="pair").write(tmp_path / "api" / "pair.gds")
    result = run("prim", "pair", "--kit", "sg13g2", "--w", "4", "--l", "0.5", "--fingers", "8", "--pattern", "ABBA",
                 "--guard", "ring", "-o", str(tmp_path / "cli" / "pair.gds"))
    assert result.returncode == 0, result.stderr
    for suffix in SUFFIXES:
        assert (tmp_path / "api" / f"pair{suffix}").read_bytes() == (tmp_path / "cli" / f"pair{suffix}").read_bytes()
    assert "sg13_lv_nmos" in (tmp_path / "cli" / "pair.spice").read_text()


def test_cascode_pair_from_flags_and_case_file(kit, tmp_path):
    sizes = {"w": "2", "l": "1", "cascode_w": "3", "cascode_l": "0.5"}
    zamtile.pair(kit, **sizes, name="pair").write(tmp_path / "api" / "pair.gds")
    flags = [item for key, value in sizes.items() for item in ("--" + key.replace("_", "-"), value)]
    result = run("prim", "pair", "--kit", kit.name, *flags, "-o", str(tmp_path / "cli" / "pair.gds"))
    assert result.returncode == 0, result.stderr
    case = tmp_path / "pair.toml"
    case.write_text(f'primitive = "pair"\nkit = "{kit.name}"\n' +
                    "".join(f"{key} = {value}\n" for key, value in sizes.items()))
    result = run("case", str(case), "-o", str(tmp_path / "case" / "pair.gds"))
    assert result.returncode == 0, result.stderr
    for suffix in SUFFIXES:
        api = (tmp_path / "api" / f"pair{suffix}").read_bytes()
        assert api == (tmp_path / "cli" / f"pair{suffix}").read_bytes(), suffix
        assert api == (tmp_path / "case" / f"pair{suffix}").read_bytes(), suffix


def test_case_file_with_one_cascode_size_fails(tmp_path):
    case = tmp_path / "half.toml"
    case.write_text('primitive = "pair"\nw = 2\nl = 1\ncascode_w = 2\n')
    result = run("case", str(case), "-o", str(tmp_path / "out" / "half.gds"))
    assert result.returncode == 2
    assert result.stderr.strip().splitlines() == [
        "zamtile: cascode_l: None is not allowed; allowed: both cascode sizes, or neither"]
    assert not (tmp_path / "out").exists()


@pytest.mark.xfail(strict=True, reason="a case file without a required size ends in a TypeError traceback, "
                                       "exit status 1, because read_case fills in no default and names no "
                                       "missing parameter")
def test_case_file_without_a_width_fails_in_one_line(tmp_path):
    case = tmp_path / "bare.toml"
    case.write_text('primitive = "pair"\nl = 1\n')
    result = run("case", str(case), "-o", str(tmp_path / "out" / "bare.gds"))
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("zamtile: w:")


def test_device_api_and_command_line_write_equal_files(kit, tmp_path):
    zamtile.device(kit, w=1.5, l=3, fingers=1, units=2, device="pmos", name="device").write(
        tmp_path / "api" / "device.gds")
    result = run("prim", "device", "--kit", kit.name, "--device", "pmos", "--w", "1.5", "--l", "3",
                 "--fingers", "1", "--units", "2", "-o", str(tmp_path / "cli" / "device.gds"))
    assert result.returncode == 0, result.stderr
    for suffix in SUFFIXES:
        assert (tmp_path / "api" / f"device{suffix}").read_bytes() == \
            (tmp_path / "cli" / f"device{suffix}").read_bytes(), suffix


def test_device_defaults_match(sky130, tmp_path):
    zamtile.device(sky130, w=1, l=1, name="device").write(tmp_path / "api" / "device.gds")
    result = run("prim", "device", "-o", str(tmp_path / "cli" / "device.gds"))
    assert result.returncode == 0, result.stderr
    for suffix in SUFFIXES:
        assert (tmp_path / "api" / f"device{suffix}").read_bytes() == \
            (tmp_path / "cli" / f"device{suffix}").read_bytes(), suffix


def test_device_case_draws_its_cell(tmp_path):
    case = tmp_path / "device_vcn.toml"
    case.write_text('primitive = "device"\nkit = "sky130"\nw = 1\nl = 8\nfingers = 1\n')
    result = run("case", str(case), "-o", str(tmp_path / "out" / "device_vcn.gds"))
    assert result.returncode == 0, result.stderr
    assert "XMA d g s b sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1" in (tmp_path / "out" / "device_vcn.spice").read_text()


def test_device_case_refuses_a_pair_parameter(tmp_path):
    case = tmp_path / "device.toml"
    case.write_text('primitive = "device"\nw = 1\nl = 1\npattern = "ABBA"\n')
    result = run("case", str(case), "-o", str(tmp_path / "out" / "device.gds"))
    assert result.returncode == 2
    assert result.stderr.startswith("zamtile: parameter:")
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "out").exists()


def test_python_m_zamtile_runs_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "zamtile", "prim", "guard", "--kit", "sg13g2",
                             "-o", str(tmp_path / "guard.gds")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "guard.gds").exists()
    result = subprocess.run([sys.executable, "-m", "zamtile", "prim", "pair", "--kit", "nokit"],
                            capture_output=True, text=True)
    assert result.returncode == 2


@pytest.mark.parametrize("output", ["out/guard.gds", "{folder}/out/guard.gds", None])
def test_written_paths_are_printed_alike(tmp_path, output):
    """Every path is printed as the output was given, relative or absolute."""
    given = output.format(folder=tmp_path) if output else None
    flags = ["-o", given] if given else []
    result = subprocess.run([sys.executable, "-m", "zamtile", "prim", "guard", *flags], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    stem = given[:-len(".gds")] if given else "build/sky130/guard"
    assert result.stdout.splitlines() == [stem + suffix for suffix in SUFFIXES]
    assert all((tmp_path / (stem + suffix)).is_file() for suffix in SUFFIXES)


def test_switch_api_command_line_and_case_write_equal_files(kit, tmp_path):
    least = least_length(kit)
    zamtile.switch(kit, wn=1.5, wp=3, l=least, fingers=5, dummies=2, guard="none", name="switch_cell").write(
        tmp_path / "api" / "switch_cell.gds")
    result = run("prim", "switch", "--kit", kit.name, "--wn", "1.5", "--wp", "3", "--l", str(least), "--fingers", "5",
                 "--dummies", "2", "--guard", "none", "-o", str(tmp_path / "cli" / "switch_cell.gds"))
    assert result.returncode == 0, result.stderr
    case = tmp_path / "switch_cell.toml"
    case.write_text(f'primitive = "switch"\nkit = "{kit.name}"\nwn = 1.5\nwp = 3\nl = {least}\nfingers = 5\n'
                    'dummies = 2\nguard = "none"\n')
    result = run("case", str(case), "-o", str(tmp_path / "case" / "switch_cell.gds"))
    assert result.returncode == 0, result.stderr
    for suffix in SUFFIXES:
        api = (tmp_path / "api" / f"switch_cell{suffix}").read_bytes()
        assert api == (tmp_path / "cli" / f"switch_cell{suffix}").read_bytes(), suffix
        assert api == (tmp_path / "case" / f"switch_cell{suffix}").read_bytes(), suffix


def test_switch_defaults_match(sky130, tmp_path):
    zamtile.switch(sky130, wn=1, wp=2, l=0.35, name="switch").write(tmp_path / "api" / "switch.gds")
    result = run("prim", "switch", "-o", str(tmp_path / "cli" / "switch.gds"))
    assert result.returncode == 0, result.stderr
    for suffix in SUFFIXES:
        assert (tmp_path / "api" / f"switch{suffix}").read_bytes() == \
            (tmp_path / "cli" / f"switch{suffix}").read_bytes(), suffix


def test_cell_named_like_an_xschem_symbol_keeps_its_ports(tmp_path):
    """xschem's devices library holds switch.sym, whose pins must not become the cell's ports."""
    result = run("prim", "switch", "-o", str(tmp_path / "switch.gds"))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "switch.spice").read_text().splitlines()[0] == ".subckt switch a b on vdd vss"
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"switch{suffix}" for suffix in sorted(SUFFIXES)]


def test_pair_defaults_match(sky130, tmp_path):
    zamtile.pair(sky130, w=1, l=0.5, name="pair").write(tmp_path / "api" / "pair.gds")
    result = run("prim", "pair", "-o", str(tmp_path / "cli" / "pair.gds"))
    assert result.returncode == 0, result.stderr
    for suffix in SUFFIXES:
        assert (tmp_path / "api" / f"pair{suffix}").read_bytes() == (tmp_path / "cli" / f"pair{suffix}").read_bytes()


BAD = [
    (["prim", "pair", "--kit", "nokit"], "kit", "sky130"),
    (["prim", "pair", "--w", "0"], "w", "positive"),
    (["prim", "pair", "--w", "-1"], "w", "positive"),
    (["prim", "mirror", "--l", "-0.5"], "l", "positive"),
    (["prim", "pair", "--w", "0.415"], "w", "at least 0.42"),
    (["prim", "pair", "--l", "0.145"], "l", "at least 0.15"),
    (["prim", "pair", "--l", "0.152"], "l", "multiple of 0.01 um on sky130"),
    (["prim", "pair", "--l", "0.175"], "l", "multiple of 0.01 um on sky130"),
    (["prim", "pair", "--w", "0.425"], "w", "multiple of 0.01 um on sky130"),
    (["prim", "pair", "--w", "wide"], "w", "positive number"),
    (["prim", "pair", "--w", "inf"], "w", "positive number"),
    (["prim", "pair", "--l", "nan"], "l", "positive number"),
    (["prim", "pair", "--fingers", "4.5"], "fingers", "whole number"),
    (["prim", "pair", "--fingers", "6", "--pattern", "ABBA"], "fingers", "multiple of 4"),
    (["prim", "pair", "--fingers", "12", "--pattern", "two-row"], "fingers", "multiple of 8"),
    (["prim", "pair", "--fingers", "3", "--pattern", "ABAB"], "fingers", "multiple of 2"),
    (["prim", "pair", "--fingers", "0"], "fingers", "whole number"),
    (["prim", "pair", "--pattern", "AABB"], "pattern", "ABAB, ABBA, two-row"),
    (["prim", "pair", "--device", "npn"], "device", "nmos, pmos"),
    (["prim", "pair", "--device", "nmos_lvt"], "device", "nmos, pmos"),
    (["prim", "pair", "--dummies", "-1"], "dummies", "whole number of at least 0"),
    (["prim", "pair", "--guard", "moat"], "guard", "ring, none"),
    (["prim", "mirror", "--ratio", "1:0"], "ratio", "m:n"),
    (["prim", "mirror", "--ratio", "a:b"], "ratio", "m:n"),
    (["prim", "mirror", "--ratio", "3"], "ratio", "m:n"),
    (["prim", "mirror", "--ratio", "1:3", "--fingers", "1"], "fingers", "even number for pattern ABBA"),
    (["prim", "mirror", "--cascode-w", "2"], "cascode_l", "both cascode sizes"),
    (["prim", "pair", "--cascode-w", "2"], "cascode_l", "both cascode sizes"),
    (["prim", "pair", "--cascode-l", "1"], "cascode_w", "both cascode sizes"),
    (["prim", "pair", "--pattern", "two-row", "--fingers", "8", "--cascode-w", "2", "--cascode-l", "1"], "pattern",
     "ABAB or ABBA with cascode sizes"),
    (["prim", "pair", "--cascode-w", "0.415", "--cascode-l", "1"], "cascode_w", "at least 0.42"),
    (["prim", "pair", "--cascode-w", "2", "--cascode-l", "0.145"], "cascode_l", "at least 0.15"),
    (["prim", "pair", "--cascode-w", "wide", "--cascode-l", "1"], "cascode_w", "positive number"),
    (["prim", "pair", "--w", "2", "--l", "1", "--cascode-w", "30", "--cascode-l", "1"], "cascode_w",
     "within 15 um of a tap"),
    (["prim", "pair", "--kit", "sg13g2", "--w", "1", "--l", "1", "--cascode-w", "0.16", "--cascode-l", "1"],
     "cascode_w", "metal 1 space inside the device"),
    (["prim", "guard", "--width", "0.405"], "width", "at least 0.41"),
    (["prim", "guard", "--box", "10,-1"], "box", "each at least 0.63 um"),
    (["prim", "guard", "--box", "0.625,10"], "box", "each at least 0.63 um"),
    (["prim", "guard", "--kind", "ntap", "--box", "10,1.625"], "box", "each at least 1.63 um"),
    (["prim", "guard", "--kit", "sg13g2", "--box", "0.855,10"], "box", "each at least 0.86 um"),
    (["prim", "guard", "--kit", "sg13g2", "--kind", "ntap", "--box", "1.095,10"], "box", "each at least 1.1 um"),
    (["prim", "guard", "--box", "10"], "box", "two numbers"),
    (["prim", "guard", "--box", "10,wide"], "box", "two numbers"),
    (["prim", "guard", "--kind", "ntub"], "kind", "ptap, ntap"),
    (["prim", "pair", "--kit", "sg13g2", "--w", "0.145"], "w", "at least 0.15"),
    (["prim", "pair", "--kit", "sg13g2", "--l", "0.125"], "l", "at least 0.13"),
    (["prim", "pair", "--kit", "sg13g2", "--w", "0.255"], "w", "multiple of 0.01 um on sg13g2"),
    (["prim", "pair", "--kit", "sg13g2", "--w", "1.705"], "w", "multiple of 0.01 um on sg13g2"),
    (["prim", "pair", "--kit", "sg13g2", "--l", "0.175"], "l", "multiple of 0.01 um on sg13g2"),
    (["prim", "pair", "--kit", "sg13g2", "--w", "0.16", "--l", "1"], "w", "metal 1 space inside the device"),
    (["prim", "mirror", "--kit", "sg13g2", "--w", "1", "--cascode-w", "0.155", "--cascode-l", "1"],
     "cascode_w", "multiple of 0.01 um on sg13g2"),
    (["prim", "guard", "--width", "0.5025"], "width", "multiple of 0.005 um"),
    (["prim", "guard", "--width", "inf"], "width", "at least 0.41"),
    (["prim", "guard", "--kind", "ntap", "--width", "0.475"], "width", "at least 0.48"),
    (["prim", "guard", "--box", "10,10.0025"], "box", "multiple of 0.005 um"),
    (["prim", "pair", "--kit", "sg13g2", "--w", "40", "--fingers", "2", "--pattern", "ABAB"], "w",
     "within 20 um of a tap"),
    (["prim", "pair", "--kit", "sky130", "--w", "30", "--fingers", "2", "--pattern", "ABAB"], "w",
     "within 15 um of a tap"),
    (["prim", "guard", "--kit", "sg13g2", "--width", "0.295"], "width", "at least 0.3 um"),
    (["prim", "caparray", "--kit", "nokit"], "kit", "sky130"),
    (["prim", "caparray", "--units", "1,0"], "units", "whole numbers of at least 1"),
    (["prim", "caparray", "--units", "1,x"], "units", "whole numbers of at least 1"),
    (["prim", "caparray", "--units", "2.5"], "units", "whole numbers of at least 1"),
    (["prim", "caparray", "--w", "1.99"], "w", "from 2 to 30 um on sky130"),
    (["prim", "caparray", "--kit", "sg13g2", "--l", "30.01"], "l", "from 2 to 30 um on sg13g2"),
    (["prim", "caparray", "--w", "5.005"], "w", "multiple of 0.01 um"),
    (["prim", "caparray", "--dummies", "3"], "dummies", "rings from 0 to 2"),
    (["prim", "device", "--kit", "nokit"], "kit", "sky130"),
    (["prim", "device", "--w", "0"], "w", "positive"),
    (["prim", "device", "--l", "-1"], "l", "positive"),
    (["prim", "device", "--w", "0.41"], "w", "at least 0.42"),
    (["prim", "device", "--l", "0.14"], "l", "at least 0.15"),
    (["prim", "device", "--kit", "sg13g2", "--w", "0.14"], "w", "at least 0.15"),
    (["prim", "device", "--kit", "sg13g2", "--l", "0.12"], "l", "at least 0.13"),
    (["prim", "device", "--w", "1.005"], "w", "multiple of 0.01 um on sky130"),
    (["prim", "device", "--kit", "sg13g2", "--l", "0.135"], "l", "multiple of 0.01 um on sg13g2"),
    (["prim", "device", "--fingers", "0"], "fingers", "whole number of at least 1"),
    (["prim", "device", "--units", "0"], "units", "whole number of at least 1"),
    (["prim", "device", "--units", "two"], "units", "whole number of at least 1"),
    (["prim", "device", "--dummies", "-1"], "dummies", "whole number of at least 0"),
    (["prim", "device", "--device", "npn"], "device", "nmos, pmos"),
    (["prim", "device", "--guard", "moat"], "guard", "ring, none"),
    (["prim", "device", "--w", "21.92", "--fingers", "1"], "w", "at most 21.91 um"),
    (["prim", "switch", "--kit", "nokit"], "kit", "sky130"),
    (["prim", "switch", "--wn", "0"], "wn", "positive"),
    (["prim", "switch", "--wp", "-1"], "wp", "positive"),
    (["prim", "switch", "--l", "-0.15"], "l", "positive"),
    (["prim", "switch", "--wn", "wide"], "wn", "positive number"),
    (["prim", "switch", "--wn", "0.41"], "wn", "at least 0.42"),
    (["prim", "switch", "--wp", "0.41"], "wp", "at least 0.42"),
    (["prim", "switch", "--l", "0.34"], "l", "at least 0.35"),
    (["prim", "switch", "--wn", "1.005"], "wn", "multiple of 0.01 um on sky130"),
    (["prim", "switch", "--wp", "2.005"], "wp", "multiple of 0.01 um on sky130"),
    (["prim", "switch", "--l", "0.355"], "l", "multiple of 0.01 um on sky130"),
    (["prim", "switch", "--kit", "sg13g2", "--wn", "0.14"], "wn", "at least 0.15"),
    (["prim", "switch", "--kit", "sg13g2", "--wp", "0.14"], "wp", "at least 0.15"),
    (["prim", "switch", "--kit", "sg13g2", "--l", "0.12"], "l", "at least 0.13"),
    (["prim", "switch", "--kit", "sg13g2", "--l", "0.135"], "l", "multiple of 0.01 um on sg13g2"),
    (["prim", "switch", "--fingers", "0"], "fingers", "whole number of at least 1"),
    (["prim", "switch", "--fingers", "2.5"], "fingers", "whole number of at least 1"),
    (["prim", "switch", "--dummies", "-1"], "dummies", "whole number of at least 0"),
    (["prim", "switch", "--guard", "moat"], "guard", "ring, none"),
    (["prim", "switch", "--wn", "21.87", "--fingers", "2"], "wn", "at most 21.86 um"),
    (["prim", "switch", "--wp", "21.69", "--fingers", "2"], "wp", "at most 21.68 um"),
    (["prim", "switch", "--kit", "sg13g2", "--wn", "31.96", "--fingers", "2"], "wn", "at most 31.95 um"),
    (["prim", "switch", "--kit", "sg13g2", "--wp", "31.83", "--fingers", "2"], "wp", "at most 31.82 um"),
    (["prim", "switch", "--kit", "sg13g2", "--wn", "0.16", "--l", "1"], "wn", "metal 1 space inside the device"),
    (["prim", "switch", "--kit", "sg13g2", "--wp", "0.16", "--l", "0.3"], "wp", "metal 1 space inside the device"),
]


@pytest.mark.parametrize("arguments, parameter, allowed", BAD)
def test_bad_input_stops_with_one_line(tmp_path, arguments, parameter, allowed):
    output = tmp_path / "out" / "cell.gds"
    result = run(*arguments, "-o", str(output))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"zamtile: {parameter}:"), lines[0]
    assert allowed in lines[0]
    assert not output.parent.exists()


@pytest.mark.parametrize("arguments", [
    ["--kit", "sky130", "--w", "0.42", "--l", "0.15"],
    ["--kit", "sg13g2", "--w", "0.15", "--l", "0.13"],
    ["--kit", "sg13g2", "--w", "0.26", "--l", "0.13"],
    ["--kit", "sg13g2", "--w", "0.31", "--l", "0.13"],
    ["--kit", "sky130", "--w", "0.43", "--l", "0.16"],
])
def test_sizes_at_the_kit_minimum_pass(tmp_path, arguments):
    result = run("prim", "pair", *arguments, "-o", str(tmp_path / "pair.gds"))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("kit, kind, width", [("sky130", "ptap", "0.41"), ("sky130", "ntap", "0.48"),
                                              ("sg13g2", "ptap", "0.3"), ("sg13g2", "ntap", "0.3")])
def test_guard_at_the_least_width_passes(tmp_path, kit, kind, width):
    result = run("prim", "guard", "--kit", kit, "--kind", kind, "--width", width, "-o", str(tmp_path / "guard.gds"))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("kit, kind, box", [("sky130", "ptap", "0.63,0.63"), ("sky130", "ntap", "1.63,1.63"),
                                            ("sg13g2", "ptap", "0.86,0.86"), ("sg13g2", "ntap", "1.1,1.1")])
def test_guard_around_the_least_box_passes(tmp_path, kit, kind, box):
    result = run("prim", "guard", "--kit", kit, "--kind", kind, "--box", box, "-o", str(tmp_path / "guard.gds"))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("kind", sorted(cli.DEFAULTS))
def test_defaults_build(tmp_path, kit, kind):
    result = run("prim", kind, "--kit", kit.name, "-o", str(tmp_path / f"{kind}.gds"))
    assert result.returncode == 0, result.stderr


def test_unwritable_output_folder(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    result = run("prim", "pair", "-o", str(blocker / "pair.gds"))
    assert result.returncode == 2
    assert result.stderr.startswith("zamtile: output:")
    assert len(result.stderr.strip().splitlines()) == 1


def test_output_must_be_gds(tmp_path):
    result = run("prim", "pair", "-o", str(tmp_path / "pair.oas"))
    assert result.returncode == 2
    assert result.stderr.startswith("zamtile: output:")
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("kind", sorted(cli.DEFAULTS))
def test_help_lists_every_flag_with_default(kind):
    result = run("prim", kind, "--help")
    assert result.returncode == 0
    text = " ".join(result.stdout.split())
    for option, default in cli.DEFAULTS[kind].items():
        flag = "--" + option.replace("_", "-")
        assert flag in text
        shown = "none" if default is None else default
        assert f"(default: {shown}" in text, flag
    assert "--kit" in text and "(default: sky130)" in text


def test_garbled_case_file_fails(tmp_path):
    case = tmp_path / "broken.toml"
    case.write_text('primitive = "pair"\nw = \n')
    result = run("case", str(case), "-o", str(tmp_path / "out" / "broken.gds"))
    assert result.returncode == 2
    assert result.stderr.startswith("zamtile: file:")


def test_case_with_unknown_parameter_fails(tmp_path):
    case = tmp_path / "extra.toml"
    case.write_text('primitive = "pair"\nwidth = 2\n')
    result = run("case", str(case), "-o", str(tmp_path / "out" / "extra.gds"))
    assert result.returncode == 2
    assert result.stderr.startswith("zamtile: parameter:")
