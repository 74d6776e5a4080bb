# ----------------------------------------------------------------------
# theory.py    charge gain of the front end and its error terms
# ----------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

SETTLING_TIME = 290e-9      # s, the sense phase less its non-overlap gap
PAIR_INPUT    = {"sky130": 0.7e-12, "sg13g2": 2.5e-12}     # F, the input pair's gate capacitance
MASS_NODE     = 2e-12       # F, C_P on the mass node of the row charge_gain_cp


class TheoryError(ValueError):
    """An input that the formulas cannot take; the message is one line."""


def _number(name, value, least=None, above=None, most=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TheoryError(f"{name} = {value!r} is not a finite number")
    if least is not None and value < least:
        raise TheoryError(f"{name} = {value:g} is below {least:g}")
    if above is not None and value <= above:
        raise TheoryError(f"{name} = {value:g} must be above {above:g}")
    if most is not None and value > most:
        raise TheoryError(f"{name} = {value:g} is above {most:g}")
    return float(value)


# --------------------------------------------------------------------
# Charge gain
# --------------------------------------------------------------------

def output_step(vs, cs1, cs2, cf):
    """Eq. 2 of the reference: the output step Vs (CS1 - CS2) / CF, in V."""
    vs = _number("vs", vs, above=0)
    cs1 = _number("cs1", cs1, least=0)
    cs2 = _number("cs2", cs2, least=0)
    cf = _number("cf", cf, above=0)
    return vs * (cs1 - cs2) / cf


def feedback_factor(cf, cs1, cs2, cin=0.0, cp=0.0):
    """beta of the sense configuration, CF over everything at the input node and CF."""
    cf = _number("cf", cf, above=0)
    others = [_number(name, value, least=0) for name, value in (("cs1", cs1), ("cs2", cs2), ("cin", cin),
                                                               ("cp", cp))]
    return cf / (cf + sum(others))


# --------------------------------------------------------------------
# Error terms of the gain budget
# --------------------------------------------------------------------

def finite_gain_pct(gain_db, beta):
    """The error 1 / (A beta) that the amplifier's finite gain leaves, in %."""
    gain_db = _number("gain_db", gain_db)
    beta = _number("beta", beta, above=0, most=1)
    loop = 10 ** (gain_db / 20) * beta
    if loop <= 1:
        raise TheoryError(f"loop gain A beta = {loop:.3g} at {gain_db:g} dB and beta {beta:g}, "
                          "so the loop holds no virtual ground")
    return 100 / loop


def settling_pct(beta, fu_hz, time=SETTLING_TIME):
    """What a one-pole loop leaves of the sense step after time, exp(-2 pi beta f_u t), in %."""
    beta = _number("beta", beta, above=0, most=1)
    fu_hz = _number("fu_hz", fu_hz, above=0)
    time = _number("time", time, least=0)
    return 100 * math.exp(-2 * math.pi * beta * fu_hz * time)


def budget(figures, beta, time=SETTLING_TIME):
    """Finite-gain and settling error at each corner, and the corner of the largest sum.

    figures maps a corner to (gain_db, fu_hz). Returns ({corner: (gain, settling, sum)}, worst).
    """
    if not figures:
        raise TheoryError("no corner to budget")
    terms = {}
    for corner, (gain_db, fu_hz) in figures.items():
        gain = finite_gain_pct(gain_db, beta)
        settling = settling_pct(beta, fu_hz, time)
        terms[corner] = (gain, settling, gain + settling)
    worst = max(terms, key=lambda corner: terms[corner][2])
    return terms, worst


# --------------------------------------------------------------------
# Figures from a sign-off run
# --------------------------------------------------------------------

ROWS = {"dc_gain": ("dB", 1.0), "unity_gain_frequency": ("MHz", 1e6)}


def read_values(path, netlist):
    """(gain_db, fu_hz) at each corner from signoff's values.csv, for one netlist kind."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TheoryError(f"{path}: cannot be read ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    needed = {"row", "where", "value", "unit", "netlist"}
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise TheoryError(f"{path}: not a values table (columns {', '.join(sorted(needed))})")

    found = {}
    for number, line in enumerate(reader, start=2):
        if line["row"] not in ROWS or line["netlist"] != netlist:
            continue
        unit, scale = ROWS[line["row"]]
        if line["unit"] != unit:
            raise TheoryError(f"{path}:{number}: {line['row']} in {line['unit']!r}, not {unit}")
        try:
            value = float(line["value"]) * scale
        except (TypeError, ValueError):
            raise TheoryError(f"{path}:{number}: {line['row']} value {line['value']!r} is not a number") from None
        corner = (line["where"] or "").split(" ")[0]
        if not corner:
            raise TheoryError(f"{path}:{number}: no corner in {line['where']!r}")
        rows = found.setdefault(corner, {})
        if line["row"] in rows:
            raise TheoryError(f"{path}:{number}: a second {line['row']} at {corner} ({netlist})")
        rows[line["row"]] = value

    figures = {}
    for corner, rows in found.items():
        missing = [row for row in ROWS if row not in rows]
        if missing:
            raise TheoryError(f"{path}: {', '.join(missing)} missing at {corner} ({netlist})")
        figures[corner] = (rows["dc_gain"], rows["unity_gain_frequency"])
    if not figures:
        raise TheoryError(f"{path}: no dc_gain or unity_gain_frequency of the {netlist} netlist")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zamtile.design.theory",
                                     description="Finite-gain and settling terms of the charge-gain budget.")
    parser.add_argument("values", help="values.csv of a signoff run of the amplifier rows")
    parser.add_argument("--kit", default="sky130", choices=sorted(PAIR_INPUT))
    parser.add_argument("--netlist", default="layout", choices=("schematic", "layout"))
    parser.add_argument("--cf", type=float, default=1e-12)
    parser.add_argument("--csense", type=float, default=2e-12, help="each sense capacitor, F")
    parser.add_argument("--cpar", type=float, default=MASS_NODE,
                        help="C_P on the mass node for the second budget, F (default 2e-12)")
    arguments = parser.parse_args(argv)
    cpars = (0.0, arguments.cpar)
    try:
        figures = read_values(arguments.values, arguments.netlist)
        betas = [feedback_factor(arguments.cf, arguments.csense, arguments.csense, PAIR_INPUT[arguments.kit], cp)
                 for cp in cpars]
        budgets = [budget(figures, beta) for beta in betas]
    except TheoryError as error:
        print(f"theory: {error}", file=sys.stderr)
        return 2

    # one group of columns for each C_P
    titles = [f"cpar = {cp * 1e12:g} pF" for cp in cpars]
    print(f"beta = {betas[0]:.4f} at {titles[0]}, {betas[1]:.4f} at {titles[1]}, "
          f"settling time {SETTLING_TIME * 1e9:.0f} ns, {arguments.netlist} netlist")
    print(f"{'':<10}" + "".join(f"{title:>34}" for title in titles))
    print(f"{'corner':<10}" + f"{'gain (%)':>10}{'settling (%)':>14}{'sum (%)':>10}" * len(cpars))
    for corner in figures:
        print(f"{corner:<10}" + "".join(f"{gain:>10.3f}{settling:>14.3f}{total:>10.3f}"
                                        for gain, settling, total in (terms[corner] for terms, _ in budgets)))
    print("worst: " + ", ".join(f"{worst} at {title}" for (_, worst), title in zip(budgets, titles)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
