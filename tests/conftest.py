# ----------------------------------------------------------------------
# conftest.py    shared fixtures
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

import zamtile
from zamtile.kits import KNOWN


@pytest.fixture(scope="session")
def sky130():
    return zamtile.kit("sky130")


@pytest.fixture(scope="session", params=KNOWN)
def kit(request):
    """Each kit of the library in turn."""
    return zamtile.kit(request.param)


@pytest.fixture(autouse=True)
def cache(tmp_path_factory, monkeypatch):
    """Every test shares one device cache outside the project's build folder."""
    folder = tmp_path_factory.getbasetemp() / "cache"
    monkeypatch.setenv("ZAMTILE_CACHE", str(folder))
    return folder


def _fcota_netlist(kit):
    path = Path(__file__).resolve().parent.parent / "build" / "xschem" / kit / "fcota.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make netlists")
    return path


@pytest.fixture(scope="session")
def netlist():
    """The xschem netlist of the SKY130 fcota schematic, as make netlists writes it."""
    return _fcota_netlist("sky130")


@pytest.fixture(scope="session")
def sg13g2_netlist():
    """The xschem netlist of the SG13G2 fcota schematic, as make netlists writes it."""
    return _fcota_netlist("sg13g2")
