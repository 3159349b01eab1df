"""What every block's layout generator shares: its fault set's label, the start of a build and the
built cell it returns."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


class FaultSet:
    """A block's planted faults (a dataclass of fields, each None/False when off)."""

    def label(self) -> str:
        on = [k for k, v in self.__dict__.items() if v not in (None, False)]
        return ",".join(f"{k}={getattr(self, k)}" for k in on) or "none"


@dataclass
class Built:
    """A block's cell, built in memory: its layout, its top cell, its pins and its devices."""
    layout: db.Layout
    cell: db.Cell
    pins: dict = field(default_factory=dict)   # name -> (metal, DBox)
    devices: dict = field(default_factory=dict)


def start_build(workdir: Path, cell: str):
    """A build's start: its work folder (made; Magic's device GDS are cached there), a fresh layout on
    the kit's 1 nm grid with its top cell `cell`, and a canvas on that cell.
    Returns (workdir as a Path, layout, top cell, canvas, the Built that the build fills in)."""
    from ..prims.draw import new_canvas
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    ly, top, cv = new_canvas(cell)
    return wd, ly, top, cv, Built(ly, top)


def write_gds(built: Built, out: Path) -> Path:
    """Write a block's cell flat (one level: no black box of own cells in LVS); atomically."""
    from ..prims.component import write_flat_gds
    return write_flat_gds(built.cell, out)
