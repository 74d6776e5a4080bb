# ----------------------------------------------------------------------
# cli.py    zamtile command line
# ----------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

import zamtile
from zamtile.errors import ParameterError, ToolError

DEFAULTS = {
    "pair":   {"device": "nmos", "w": 1.0, "l": 0.5, "fingers": 4, "pattern": "ABBA", "dummies": 1,
               "guard": "ring", "cascode_w": None, "cascode_l": None},
    "mirror": {"device": "nmos", "w": 1.0, "l": 1.0, "ratio": "1:1", "fingers": 2, "pattern": "ABBA",
               "dummies": 1, "guard": "ring", "cascode_w": None, "cascode_l": None},
    "device": {"device": "nmos", "w": 1.0, "l": 1.0, "fingers": 2, "units": 1, "dummies": 1, "guard": "ring"},
    "guard":  {"kind": "ptap", "width": 0.5, "box": "10,10", "net": "b", "around": None},
    "caparray": {"units": "1,1", "w": 5.0, "l": 5.0, "centroid": True, "dummies": 1},
    "switch": {"wn": 1.0, "wp": 2.0, "l": 0.35, "fingers": 1, "dummies": 1, "guard": "ring"},
}


class _Formatter(argparse.ArgumentDefaultsHelpFormatter):
    """Appends the default, except where the help text names it already."""

    def _get_help_string(self, action):
        if action.default is None:
            return action.help
        return super()._get_help_string(action)


class _Parser(argparse.ArgumentParser):
    """Bad flags stop with one line and status 2."""

    def error(self, message):
        print(f"zamtile: {message}", file=sys.stderr)
        raise SystemExit(2)


def _parser():
    parser = _Parser(prog="zamtile", description="Matched layout primitives for SKY130 and SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    prim = commands.add_parser("prim", help="draw one primitive")
    kinds = prim.add_subparsers(dest="primitive", required=True, parser_class=_Parser)
    for kind, defaults in DEFAULTS.items():
        sub = kinds.add_parser(kind, help=f"draw a {kind}",
                               formatter_class=_Formatter)
        sub.add_argument("--kit", default="sky130", help="process kit, " + " or ".join(zamtile.kits.KNOWN))
        for option, default in defaults.items():
            flag = {"action": argparse.BooleanOptionalAction} if isinstance(default, bool) else {}
            sub.add_argument("--" + option.replace("_", "-"), dest=option, default=default,
                             help=_help(kind, option), **flag)
        sub.add_argument("-o", "--output", default=None,
                         help="FILE.gds, with FILE.sch, FILE.spice and FILE.json beside it "
                              "(default: build/KIT/PRIMITIVE.gds)")

    case = commands.add_parser("case", help="draw a primitive case from its parameter file")
    case.add_argument("file", help="TOML file with primitive, kit and parameters")
    case.add_argument("-o", "--output", default=None, help="FILE.gds (default build/KIT/NAME.gds)")

    layout_check = commands.add_parser("check", help="check centroids, dummies and guard rings of built cells")
    layout_check.add_argument("files", nargs="+", metavar="FILE.gds",
                              help="a built cell, with its intent record FILE.json beside it")
    return parser


def _help(kind, option):
    words = {
        "device": "nmos or pmos",
        "w": "unit width, um" if kind == "caparray" else "width of one finger, um",
        "l": "unit length, um" if kind == "caparray" else "channel length, um",
        "fingers": {"pair": "fingers per device", "switch": "fingers of each gate device, MN and MP"}.get(
            kind, "fingers per unit"),
        "pattern": "ABAB, ABBA or two-row" if kind == "pair" else "ABBA or ABAB",
        "dummies": "rings of dummy units around the array" if kind == "caparray"
                   else "dummy units at each row end",
        "guard": "ring or none",
        "ratio": "units of A and B, as m:n",
        "cascode_w": ("cascode width of one finger, um, for a cascode row above the pair "
                      "(default: none, a plain pair)" if kind == "pair" else
                      "cascode width of one finger, um, for a wide-swing cascode mirror "
                      "(default: none, a plain mirror)"),
        "cascode_l": f"cascode channel length, um (default: none, a plain {kind})",
        "kind": "ptap or ntap",
        "width": "ring width, um",
        "box": "inner size as W,H in um",
        "net": "net name of the ring",
        "around": "case file of a primitive to enclose, in place of --box (default: none)",
        "units": "units of the device, each of --fingers fingers" if kind == "device"
                 else "unit count of each capacitor, as 1,1,4",
        "centroid": "every capacitor point-symmetric about the array centre",
        "wn": "NMOS width of one finger, um",
        "wp": "PMOS width of one finger, um",
    }
    return words[option]


def build(kind, options, output=None, name=None):
    kit = zamtile.kit(options.pop("kit", "sky130"))
    if output is None:
        output = Path("build") / kit.name / f"{name or kind}.gds"
    output = Path(output)
    if output.suffix != ".gds":
        raise ParameterError("output", str(output), "a path ending in .gds")
    zamtile.primitive.writable_folder(output, create=False)
    function = getattr(zamtile, kind)
    if options.get("around"):
        inner_kind, inner_options = read_case(options["around"])
        inner_options.setdefault("kit", kit.name)
        if inner_options["kit"] != kit.name:
            raise ParameterError("around", options["around"], f"a case on kit {kit.name}")
        inner_options.pop("kit")
        options["around"] = getattr(zamtile, inner_kind)(kit, name=Path(options["around"]).stem,
                                                          **inner_options)
    primitive = function(kit, name=output.stem, **options)
    return primitive.write(output)


def read_case(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError("file", str(path), f"a readable TOML case file ({error})") from None
    kind = data.pop("primitive", None)
    if kind not in DEFAULTS:
        raise ParameterError("primitive", kind, ", ".join(DEFAULTS))
    unknown = set(data) - set(DEFAULTS[kind]) - {"kit"}
    if unknown:
        raise ParameterError("parameter", sorted(unknown)[0], ", ".join(["kit", *DEFAULTS[kind]]))
    return kind, data


def main(argv=None):
    arguments = _parser().parse_args(argv)
    if arguments.command == "check":
        from zamtile.check import run
        return run(arguments.files)
    try:
        if arguments.command == "prim":
            options = {key: value for key, value in vars(arguments).items()
                       if key not in ("command", "primitive", "output")}
            written = build(arguments.primitive, options, arguments.output)
        else:
            kind, options = read_case(arguments.file)
            if options.get("around"):
                options["around"] = str(Path(arguments.file).parent / options["around"])
            written = build(kind, options, arguments.output, name=Path(arguments.file).stem)
    except ParameterError as error:
        print(f"zamtile: {error}", file=sys.stderr)
        return 2
    except ToolError as error:
        print(f"zamtile: {error}", file=sys.stderr)
        return 1
    for path in written.values():
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
