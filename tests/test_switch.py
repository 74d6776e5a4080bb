# ----------------------------------------------------------------------
# test_switch.py    transmission-gate switch primitive
# ----------------------------------------------------------------------

import pytest

import zamtile
from zamtile.prims.switch import switch_devices


# --------------------------------------------------------------------
# Device list
# --------------------------------------------------------------------

def test_device_list_names_and_nets(kit):
    least = kit.device("nmos")["min_l"]
    listed = {device.name: device for device in switch_devices(kit, 1.0, 2.0, least, 5)}
    assert list(listed) == ["MN", "MP", "MIN", "MIP"]
    terminals = {name: (device.kind, device.drain, device.gate, device.source, device.body)
                 for name, device in listed.items()}
    assert terminals == {"MN":  ("nmos", "b",   "on",  "a",   "vss"),
                         "MP":  ("pmos", "b",   "onb", "a",   "vdd"),
                         "MIN": ("nmos", "onb", "on",  "vss", "vss"),
                         "MIP": ("pmos", "onb", "on",  "vdd", "vdd")}
    expected = {"MN": (5.0, least, 5), "MP": (10.0, least, 5), "MIN": (2.0, least, 2), "MIP": (4.0, least, 2)}
    for name, (width, length, fingers) in expected.items():
        assert (listed[name].w, listed[name].l, listed[name].nf) == pytest.approx((width, length, fingers))


@pytest.mark.parametrize("fingers, inverter", [(1, 1), (4, 1), (5, 2), (20, 5)])
def test_inverter_fingers(sky130, fingers, inverter):
    listed = {device.name: device for device in switch_devices(sky130, 0.5, 0.5, 0.15, fingers)}
    assert listed["MIN"].nf == listed["MIP"].nf == inverter
    assert listed["MIN"].w == pytest.approx(0.5 * inverter)


@pytest.mark.parametrize("parameters, name", [
    (dict(wn=0.41, wp=1, l=0.15, fingers=1), "wn"),
    (dict(wn=1, wp=0.41, l=0.15, fingers=1), "wp"),
    (dict(wn=1, wp=1, l=0.14, fingers=1), "l"),
    (dict(wn=1.005, wp=1, l=0.15, fingers=1), "wn"),
    (dict(wn=1, wp=1, l=0.15, fingers=0), "fingers"),
    (dict(wn="wide", wp=1, l=0.15, fingers=1), "wn"),
])
def test_device_list_refuses_bad_sizes(sky130, parameters, name):
    with pytest.raises(zamtile.ParameterError) as error:
        switch_devices(sky130, **parameters)
    assert error.value.parameter == name
