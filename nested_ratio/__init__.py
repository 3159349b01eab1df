"""nested_ratio: matched layout primitives on SKY130 and the switched-capacitor converter built from them."""
from .errors import NestedError, NoKitError

__all__ = ["NestedError", "NoKitError"]
