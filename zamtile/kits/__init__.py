# ----------------------------------------------------------------------
# __init__.py    kit registry
# ----------------------------------------------------------------------

import importlib
import os
from dataclasses import dataclass, field

from zamtile.errors import ParameterError

KNOWN = ("sky130", "sg13g2")


@dataclass(frozen=True)
class Kit:
    name: str
    signoff: str
    pdk: str
    supply: float
    dbu: float
    layers: dict = field(repr=False)
    gate: tuple = field(repr=False)
    rules: dict = field(repr=False)
    devices: dict = field(repr=False)
    switch_devices: tuple = field(repr=False)
    taps: dict = field(repr=False)
    magicrc: str = field(repr=False)
    xschemrc: str = field(repr=False)
    layer_properties: str = field(repr=False)
    symbol_attributes: str = field(repr=False)
    generator_options: dict = field(repr=False)
    capacitor: dict = field(repr=False)
    simulation: dict = field(repr=False)

    def layer(self, name):
        """GDS layer and datatype."""
        return self.layers[name][:2]

    def rule(self, *path):
        value = self.rules
        for key in path:
            value = value[key]
        return value

    def device(self, kind):
        if kind not in self.devices:
            raise ParameterError("device", kind, ", ".join(sorted(self.devices)))
        return self.devices[kind]

    def path(self, template):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ParameterError("PDK_ROOT", root, "the folder that holds " + self.pdk)
        return template.replace("$PDK_ROOT", root)

    def environment(self):
        """The process environment for the kit's tools, which read PDK to find their files."""
        return dict(os.environ, PDK=self.pdk)

    def um(self, value):
        """um to database units, on the manufacturing grid."""
        return int(round(value / self.dbu))


def kit(name):
    if name not in KNOWN:
        raise ParameterError("kit", name, ", ".join(KNOWN))
    module = importlib.import_module(f"zamtile.kits.{name}")
    return Kit(
        name=module.NAME,
        signoff=module.SIGNOFF,
        pdk=module.PDK,
        supply=module.SUPPLY,
        dbu=module.DBU,
        layers=module.LAYERS,
        gate=module.GATE,
        rules=module.RULES,
        devices=module.DEVICES,
        switch_devices=module.SWITCH_DEVICES,
        taps=module.TAPS,
        magicrc=module.MAGICRC,
        xschemrc=module.XSCHEMRC,
        layer_properties=module.LAYER_PROPERTIES,
        symbol_attributes=module.SYMBOL_ATTRIBUTES,
        generator_options=module.GENERATOR_OPTIONS,
        capacitor=module.CAPACITOR,
        simulation=module.SIMULATION,
    )
