"""Kit access: where the process kit's generators, models and decks lie.

Only sky130A is known. Everything is used where the kit installed it ($PDK_ROOT);
nothing of the kit is copied into the project.
"""
from __future__ import annotations

import os
import shutil
from dataclasses import dataclass
from pathlib import Path

from ..errors import NestedError, NoKitError, ToolMissing

KNOWN_KITS = ("sky130A",)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path  # $PDK_ROOT/<name>

    @property
    def tech(self) -> Path:
        return self.root / "libs.tech"

    @property
    def magicrc(self) -> Path:
        return self.tech / "magic" / f"{self.name}.magicrc"

    @property
    def klayout_drc_deck(self) -> Path:
        # the kit's full rule deck; every rule group is switched on by the caller
        return self.tech / "klayout" / "drc" / f"{self.name}_mr.drc"

    @property
    def netgen_setup(self) -> Path:
        return self.tech / "netgen" / f"{self.name}_setup.tcl"

    @property
    def model_lib(self) -> Path:
        # the combined library loads several times faster than libs.tech/ngspice's (TOOLNOTES)
        return self.tech / "combined" / "sky130.lib.spice"

    @property
    def xschemrc(self) -> Path:
        return self.tech / "xschem" / "xschemrc"


def get_kit(name: str | None = None) -> Kit:
    """Return the kit `name` (default sky130A); stop with a `nokit` error for any other."""
    name = name or "sky130A"
    if name not in KNOWN_KITS:
        raise NoKitError(
            f"nokit: kit '{name}' is not known to nested_ratio; known kits: {', '.join(KNOWN_KITS)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NestedError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise NoKitError(f"nokit: kit '{name}' is not installed under PDK_ROOT={pdk_root}")
    return Kit(name, root)


def require_tool(name: str) -> str:
    """Path of an EDA tool on PATH, or a clear error naming it."""
    path = shutil.which(name)
    if not path:
        raise ToolMissing(f"tool '{name}' is not on PATH; the flow step that needs it cannot run")
    return path
