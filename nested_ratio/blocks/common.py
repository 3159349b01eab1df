"""What every block's layout generator shares: its fault set's label and the built cell it returns."""
from __future__ import annotations

from dataclasses import dataclass, field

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
