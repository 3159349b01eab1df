"""The library sheet: every cell of the table side by side, abutted in one row, and that row mirrored
about its VPWR rail above it (a row flipped as a placer flips every other row). DRC on the sheet, both
decks, is the abutment check: no rule may break where two cells meet at a side or share a rail.

    >>> from nested_ratio.prims.stdcell.sheet import library_sheet
    >>> gds = library_sheet(Path("sheet/nested_ctl_sheet.gds"), Path("sheet/units"))
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ..component import write_flat_gds
from .cells import GROUND, library_name, names
from .checks import pin_boxes
from .layout import row

SHEET = f"{library_name()}_sheet"


def library_sheet(out: Path, workdir: Path, gds: dict[str, Path] | None = None) -> Path:
    """Write the sheet as the flat GDS `out` (top cell SHEET). Each cell comes from `gds` (cell name ->
    its written GDS) when given, else it is drawn afresh (device cells cached in `workdir`)."""
    from . import stdcell
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(SHEET)
    h = row().height
    x = 0.0
    for name in names():
        src = db.Layout()
        if gds is not None:
            if name not in gds:
                raise NestedError(f"the library sheet needs every cell's GDS; {name} is missing")
            src.read(str(gds[name]))
        else:
            c = stdcell(name, workdir=Path(workdir) / "units")
            src.read(str(c.write_gds(Path(workdir) / f"{name}.gds")))
        sc = src.cell(name)
        dst = ly.create_cell(name)
        dst.copy_tree(sc)
        # the outline's width: the VGND rail's pin box runs exactly across it
        rail = [b for lab, m, b in pin_boxes(src, sc) if lab == GROUND and m == "met1"]
        if len(rail) != 1:
            raise NestedError(f"{name}: {len(rail)} VGND rails; one expected")
        w = rail[0].width() * src.dbu
        top.insert(db.DCellInstArray(dst.cell_index(), db.DTrans(db.DVector(x, 0.0))))
        top.insert(db.DCellInstArray(dst.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x, 2 * h))))
        x += w
    return write_flat_gds(top, Path(out))
