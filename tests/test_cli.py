# ----------------------------------------------------------------------
# test_cli.py    command line: equal files, bad input, help
# ----------------------------------------------------------------------

import subprocess
import sys

import pytest

import zamtile
from zamtile import cli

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
    (["prim", "pair", "--dummies", "-1"], "dummies", "whole number of at least 0"),
    (["prim", "pair", "--guard", "moat"], "guard", "ring, none"),
    (["prim", "mirror", "--ratio", "1:0"], "ratio", "m:n"),
    (["prim", "mirror", "--ratio", "a:b"], "ratio", "m:n"),
    (["prim", "mirror", "--ratio", "3"], "ratio", "m:n"),
    (["prim", "mirror", "--ratio", "1:3", "--fingers", "1"], "fingers", "even number for pattern ABBA"),
    (["prim", "mirror", "--cascode-w", "2"], "cascode_l", "both cascode sizes"),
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
