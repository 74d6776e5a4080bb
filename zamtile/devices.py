# ----------------------------------------------------------------------
# devices.py    Magic device cells, generated in batch and cached
# ----------------------------------------------------------------------

import hashlib
import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from zamtile.errors import ToolError

MAGIC_STEPS = 20000


@dataclass(frozen=True)
class DeviceSpec:
    kind: str
    w: float
    l: float
    nf: int

    def parameters(self, kit):
        device = kit.device(self.kind)
        values = {"w": _number(self.w), "l": _number(self.l), "nf": str(self.nf)}
        values.update({key: str(value) for key, value in kit.generator_options.items()})
        return device["generator"], values

    def key(self, kit):
        return _key(*self.parameters(kit))

    def cell_name(self, kit):
        model = kit.device(self.kind)["model"].split("__")[-1]
        return f"zt_{model}_w{_number(self.w)}_l{_number(self.l)}_nf{self.nf}".replace(".", "p")


@dataclass(frozen=True)
class CapacitorSpec:
    w: float
    l: float

    def parameters(self, kit):
        values = {"w": _number(self.w), "l": _number(self.l)}
        values.update({key: str(value) for key, value in kit.capacitor["options"].items()})
        return kit.capacitor["generator"], values

    def key(self, kit):
        return _key(*self.parameters(kit))

    def cell_name(self, kit):
        model = kit.capacitor["model"].split("__")[-1]
        return f"zt_{model}_w{_number(self.w)}_l{_number(self.l)}".replace(".", "p")


@dataclass
class DeviceCell:
    """A generated device, read back with its terminals in um."""

    spec: DeviceSpec
    layout: db.Layout
    cell: db.Cell
    stripes: list       # metal 1 boxes over source and drain, left to right
    gate_pads: list     # metal 1 boxes over the gate contacts
    diff: db.DBox
    extents: dict       # layer name -> bounding DBox


@dataclass
class CapacitorCell:
    """A generated MIM unit, read back with its plates in um, the MIM centre on the origin."""

    spec: CapacitorSpec
    layout: db.Layout
    cell: db.Cell
    mim: db.DBox
    bottom: db.DBox     # bottom plate metal
    top: db.DBox        # top plate metal over the MIM
    extents: dict       # layer name -> bounding DBox


def _key(generator, values):
    text = json.dumps([generator, values], sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def _number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def cache_folder(kit):
    root = Path(os.environ.get("ZAMTILE_CACHE", "build/cache"))
    return root / kit.name


def generate(kit, specs):
    """Draws every spec that the cache lacks, in one Magic process."""
    folder = cache_folder(kit)
    folder.mkdir(parents=True, exist_ok=True)
    missing = {}
    for spec in specs:
        key = spec.key(kit)
        if not (folder / f"{key}.gds").exists():
            missing[key] = spec
    if not missing:
        return

    if shutil.which("magic") is None:
        raise ToolError("magic is not on PATH")

    with tempfile.TemporaryDirectory(prefix="zamtile-magic-") as work:
        script = []
        for index, (key, spec) in enumerate(sorted(missing.items())):
            generator, values = spec.parameters(kit)
            words = " ".join(f"{name} {value}" for name, value in values.items())
            script += [
                f"load zt_top_{key}",
                "box 0 0 0 0",
                f"magic::gencell {generator} zt_dev{index} {words}",
                "select top cell",
                f"gds write {work}/{key}.gds",
            ]
        script.append("quit -noprompt")
        Path(work, "generate.tcl").write_text("\n".join(script) + "\n")

        command = ["magic", "-dnull", "-noconsole", "-rcfile", kit.path(kit.magicrc), "generate.tcl"]
        result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, env=kit.environment())
        for key in missing:
            produced = Path(work, f"{key}.gds")
            if result.returncode != 0 or not produced.exists() or produced.stat().st_size == 0:
                tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
                raise ToolError(f"magic did not draw {missing[key]}:\n{tail}")

        # move in only once every device is drawn, so a failed call leaves no part of the cache
        for key in missing:
            partial = folder / f".{key}.gds.part"
            shutil.copyfile(Path(work, f"{key}.gds"), partial)
            os.replace(partial, folder / f"{key}.gds")


def _read(kit, spec, centre_layer):
    """The cached cell of spec, flattened, with the centre of centre_layer moved to the origin."""
    path = cache_folder(kit) / f"{spec.key(kit)}.gds"
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise ToolError(f"cached device {path} cannot be read: {error}") from None
    tops = [cell for cell in source.top_cells()]
    if len(tops) != 1:
        raise ToolError(f"{path} holds {len(tops)} top cells, expected one")
    top = tops[0]
    top.flatten(True)

    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(spec.cell_name(kit))
    cell.copy_shapes(top)

    # generator labels would name every unit's nets alike in the array
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)

    # moving by whole grid steps only, so that no shape leaves the manufacturing grid
    centre = _region(layout, cell, kit, centre_layer).bbox()
    if centre.empty():
        raise ToolError(f"{path} has no {centre_layer} shape")
    step = kit.um(kit.rule("grid"))
    cell.transform(db.Trans(-round(centre.center().x / step) * step, -round(centre.center().y / step) * step))

    extents = {}
    for name in kit.layers:
        box = _region(layout, cell, kit, name).bbox()
        if not box.empty():
            extents[name] = box.to_dtype(kit.dbu)
    return layout, cell, extents


def load(kit, spec):
    # the diffusion centre on the origin, so every placement is relative to the channel
    layout, cell, extents = _read(kit, spec, "diff")
    diff_box = extents["diff"]

    metal = [polygon.bbox().to_dtype(kit.dbu) for polygon in _region(layout, cell, kit, "m1").each()]
    middle = diff_box.center().y
    stripes = sorted((box for box in metal if box.bottom < middle < box.top), key=lambda box: box.left)
    gate_pads = sorted((box for box in metal if box.top < diff_box.bottom), key=lambda box: box.left)
    above = [box for box in metal if box.bottom > diff_box.top]
    if above:
        raise ToolError(f"{spec} has gate contacts above the channel, which the rows cannot route")
    if len(stripes) != spec.nf + 1 or len(gate_pads) == 0:
        raise ToolError(f"{spec} drew {len(stripes)} contact stripes and {len(gate_pads)} gate pads")

    return DeviceCell(spec, layout, cell, stripes, gate_pads, diff_box, extents)


def load_capacitor(kit, spec):
    layout, cell, extents = _read(kit, spec, "mim")
    capacitor = kit.capacitor
    for name in (capacitor["bottom"], capacitor["top"]):
        if name not in extents:
            raise ToolError(f"{spec} has no {name} plate")
    bottom = extents[capacitor["bottom"]]
    mim = extents["mim"]
    plates = [polygon.bbox().to_dtype(kit.dbu) for polygon in _region(layout, cell, kit, capacitor["top"]).each()]
    over = [box for box in plates if box.overlaps(mim)]
    if len(over) != 1 or not bottom.contains(mim.p1) or not bottom.contains(mim.p2):
        raise ToolError(f"{spec} does not hold one top plate over its MIM and a bottom plate under it")
    return CapacitorCell(spec, layout, cell, mim, bottom, over[0], extents)


def metal_too_close(kit, device):
    """True where the generator drew two metal 1 shapes of the device closer than the kit allows."""
    metal = _region(device.layout, device.cell, kit, "m1")
    return not metal.space_check(kit.um(kit.rule("space", "m1"))).is_empty()


def _region(layout, cell, kit, name):
    layer, datatype = kit.layer(name)
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
