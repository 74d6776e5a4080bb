# ----------------------------------------------------------------------
# tables.py    gm/Id and noise tables, read and interpolated
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

COLUMNS   = ("l", "vds", "vgs", "id", "gm", "gds", "gm_id", "id_w", "vdsat", "sid")
OPTIONAL  = ("cgg", "sid_thermal")
TOLERANCE = 1e-9


class TableError(ValueError):
    """A table that is missing, garbled, or asked for a point it does not hold."""


@dataclass
class Table:
    path: Path
    columns: tuple
    sweeps: dict                # (l, vds) -> rows in rising vgs, each a dict

    @property
    def lengths(self):
        return sorted({l for l, _ in self.sweeps})

    def drains(self, l):
        return sorted(vds for length, vds in self.sweeps if length == l)


# --------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------

def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: no such table, run make tables") from None
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None

    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines:
        raise TableError(f"{path}: no header line")
    _, header = lines[0]
    columns = tuple(name.strip() for name in header.split(","))
    if len(set(columns)) != len(columns):
        raise TableError(f"{path}: repeated column in header {header!r}")
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise TableError(f"{path}: missing column {', '.join(missing)}")

    sweeps = {}
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(columns):
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: non-numeric value in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value not finite in {line!r}")
        row = dict(zip(columns, values))
        sweep = sweeps.setdefault((row["l"], row["vds"]), [])
        if sweep and row["vgs"] <= sweep[-1]["vgs"]:
            raise TableError(f"{path}:{number}: vgs {row['vgs']:g} does not rise "
                             f"in the sweep at l {row['l']:g}, vds {row['vds']:g}")
        sweep.append(row)
    if not sweeps:
        raise TableError(f"{path}: no data rows")
    for (l, vds), sweep in sweeps.items():
        if len(sweep) < 2:
            raise TableError(f"{path}: the sweep at l {l:g}, vds {vds:g} has one point")
    return Table(path, columns, sweeps)


# --------------------------------------------------------------------
# Interpolation
# --------------------------------------------------------------------

def _match(value, choices, name, path):
    for choice in choices:
        if abs(choice - value) <= TOLERANCE * max(1, abs(choice)):
            return choice
    listed = ", ".join(f"{choice:g}" for choice in choices)
    raise TableError(f"{path}: {name} {value:g} is not in the table ({listed})")


def _between(low, high, fraction):
    return {name: low[name] + fraction * (high[name] - low[name]) for name in low}


def _at_gate(sweep, vgs, path):
    first, last = sweep[0]["vgs"], sweep[-1]["vgs"]
    if not first <= vgs <= last:
        raise TableError(f"{path}: vgs {vgs:g} is outside the sweep, {first:g} to {last:g}")
    for low, high in zip(sweep, sweep[1:]):
        if vgs <= high["vgs"]:
            return _between(low, high, (vgs - low["vgs"]) / (high["vgs"] - low["vgs"]))


def _at_gm_id(sweep, gm_id, path):
    # Only the branch on which gm/Id falls up to the end of the sweep is searched, because the
    # flat top in weak inversion can wobble in the last printed digit and would give two answers.
    start = len(sweep) - 1
    while start > 0 and sweep[start - 1]["gm_id"] > sweep[start]["gm_id"]:
        start -= 1
    branch = sweep[start:]
    if len(branch) < 2:
        raise TableError(f"{path}: gm/Id does not fall at the end of the sweep")
    top, bottom = branch[0]["gm_id"], branch[-1]["gm_id"]
    if not bottom <= gm_id <= top:
        raise TableError(f"{path}: gm/Id {gm_id:g} is outside the table, {bottom:g} to {top:g}")
    for low, high in zip(branch, branch[1:]):
        if gm_id >= high["gm_id"]:
            return _between(low, high, (low["gm_id"] - gm_id) / (low["gm_id"] - high["gm_id"]))


def _at_density(sweep, density, path):
    if any(high["id_w"] <= low["id_w"] for low, high in zip(sweep, sweep[1:])):
        raise TableError(f"{path}: id/W does not rise with vgs")
    first, last = sweep[0]["id_w"], sweep[-1]["id_w"]
    if not first <= density <= last:
        raise TableError(f"{path}: id/W {density * 1e6:.4g} uA/um is outside the table, "
                         f"{first * 1e6:.4g} to {last * 1e6:.4g} uA/um")
    for low, high in zip(sweep, sweep[1:]):
        if density <= high["id_w"]:
            return _between(low, high, (density - low["id_w"]) / (high["id_w"] - low["id_w"]))


def point(table, l, gm_id=None, vgs=None, id_w=None, vds=None):
    """The row at channel length l, interpolated in gm/Id, vgs or id/W, at the largest vds unless one is given."""
    if sum(value is not None for value in (gm_id, vgs, id_w)) != 1:
        raise TableError("give exactly one of gm_id, vgs and id_w")
    length = _match(l, table.lengths, "l", table.path)
    drains = table.drains(length)
    drain = drains[-1] if vds is None else _match(vds, drains, "vds", table.path)
    sweep = table.sweeps[(length, drain)]
    if vgs is not None:
        row = _at_gate(sweep, vgs, table.path)
    elif id_w is not None:
        row = _at_density(sweep, id_w, table.path)
    else:
        row = _at_gm_id(sweep, gm_id, table.path)
    row.update(l=length, vds=drain)
    return row
