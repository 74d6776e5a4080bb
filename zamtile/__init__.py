# ----------------------------------------------------------------------
# __init__.py    zamtile public interface
# ----------------------------------------------------------------------

from zamtile.errors import ParameterError, ToolError
from zamtile.kits import kit
from zamtile.primitives import Primitive, guard, mirror, pair

__all__ = ["ParameterError", "Primitive", "ToolError", "guard", "kit", "mirror", "pair"]
