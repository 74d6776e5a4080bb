# ----------------------------------------------------------------------
# test_tools.py    missing tools and garbled cache fail
# ----------------------------------------------------------------------

import pytest

import zamtile
from zamtile import devices


def test_missing_magic_fails(sky130, monkeypatch, tmp_path):
    monkeypatch.setenv("ZAMTILE_CACHE", str(tmp_path / "empty"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(zamtile.ToolError, match="magic"):
        zamtile.pair(sky130, w=1, l=0.5)


def test_missing_xschem_fails(sky130, monkeypatch, tmp_path):
    primitive = zamtile.pair(sky130, w=1, l=0.5)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(zamtile.ToolError, match="xschem"):
        primitive.write(tmp_path / "pair.gds")


def test_garbled_cache_entry_fails(sky130, monkeypatch, tmp_path):
    monkeypatch.setenv("ZAMTILE_CACHE", str(tmp_path / "cache"))
    spec = devices.DeviceSpec("nmos", 1.0, 0.5, 2)
    folder = tmp_path / "cache" / "sky130"
    folder.mkdir(parents=True)
    (folder / f"{spec.key(sky130)}.gds").write_bytes(b"not a layout")
    with pytest.raises(zamtile.ToolError, match="cannot be read"):
        zamtile.pair(sky130, w=1, l=0.5)


def test_missing_pdk_root_fails(sky130, monkeypatch, tmp_path):
    monkeypatch.setenv("ZAMTILE_CACHE", str(tmp_path / "empty"))
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(zamtile.ParameterError, match="PDK_ROOT"):
        zamtile.pair(sky130, w=1, l=0.5)


def test_magic_failure_leaves_no_cache_entry(sky130, monkeypatch, tmp_path):
    monkeypatch.setenv("ZAMTILE_CACHE", str(tmp_path / "cache"))
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "magic").write_text("#!/bin/sh\nexit 1\n")
    (fake / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    with pytest.raises(zamtile.ToolError, match="magic did not draw"):
        zamtile.pair(sky130, w=1, l=0.5)
    assert not list((tmp_path / "cache" / "sky130").iterdir())
