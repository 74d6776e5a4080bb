# ----------------------------------------------------------------------
# __init__.py    zamtile public interface
# ----------------------------------------------------------------------

from zamtile.errors import ParameterError, ToolError
from zamtile.kits import kit
from zamtile.capacitors import caparray
from zamtile.primitives import Primitive, guard, mirror, pair

__all__ = ["ParameterError", "Primitive", "ToolError", "caparray", "guard", "kit", "mirror", "pair"]
