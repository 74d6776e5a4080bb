# ----------------------------------------------------------------------
# __init__.py    zamtile public interface
# ----------------------------------------------------------------------

from zamtile.block import Block, Instance, Pin
from zamtile.errors import ParameterError, ToolError
from zamtile.kits import kit
from zamtile.primitive import Primitive
from zamtile.prims.caparray import caparray
from zamtile.prims.device import device
from zamtile.prims.guard import guard
from zamtile.prims.mirror import mirror
from zamtile.prims.pair import pair
from zamtile.prims.switch import switch

__all__ = ["Block", "Instance", "ParameterError", "Pin", "Primitive", "ToolError", "caparray", "device", "guard",
           "kit", "mirror", "pair", "switch"]
