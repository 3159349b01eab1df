"""The library's own geometry rules, checked on the written GDS: every device group inside its
guard ring (more rules, such as shielded clock lines, join here as primitives arrive)."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ..prims.guard_ring import ring_problems
from .common import Verdict, timed


def geometry(gds: Path, top: str) -> Verdict:
    t = timed()
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    problems = ring_problems(ly, cell)
    v = Verdict("geometry", top, ok=not problems, counts={"guard-ring violations": len(problems)},
                details=problems)
    v.wall = t()
    return v
