"""nested_ratio: matched layout primitives on SKY130 and the switched-capacitor converter built from them."""
from .errors import NestedError, NoKitError
from .prims.capbank import capbank
from .prims.clockline import clockline
from .prims.guard_ring import guard_ring
from .prims.ladder import ladder
from .prims.matched import mirror, pair

__all__ = ["NestedError", "NoKitError", "pair", "mirror", "guard_ring", "capbank", "clockline", "ladder"]
