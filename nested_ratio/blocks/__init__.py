"""The blocks the library builds, by name (with the short names the CLI accepts)."""
from __future__ import annotations

import importlib

from ..errors import NestedError

BLOCKS = {"sc21_unit": ("sc21",), "wcomp": (), "drive_rail": (), "rsc_noc": (), "rsc_stage": ()}


def block_name(name: str) -> str:
    for full, aliases in BLOCKS.items():
        if name == full or name in aliases:
            return full
    known = ", ".join(f"{k} ({', '.join(a)})" if a else k for k, a in BLOCKS.items())
    raise NestedError(f"unknown cell '{name}'; the library builds: {known}")


def block_module(name: str, part: str):
    """`layout` or `bench` module of block `name`."""
    return importlib.import_module(f"{__name__}.{block_name(name)}.{part}")
