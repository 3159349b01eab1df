"""nested_ratio: matched layout primitives on SKY130 and the switched-capacitor converter built from them."""
from .errors import NestedError, NoKitError
from .prims.guard_ring import guard_ring
from .prims.matched import mirror, pair

__all__ = ["NestedError", "NoKitError", "pair", "mirror", "guard_ring"]
