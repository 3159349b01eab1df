"""What a datasheet says of the GDS it signs off, measured from the written file alone: its sha256,
the top cell's bounding box and area, and the area of the active devices in it as a fraction of the
box (MOS gates diff AND poly, MiM capm, poly resistor bodies poly AND the poly-resistor marker;
every drawn unit counts, dummies included).
"""
from __future__ import annotations

import hashlib
from pathlib import Path

import klayout.db as db

from ..errors import NestedError
from ..kit.layers import LAYERS

# kind -> (the layers whose overlap is the kind's active area, as a datasheet names them)
ACTIVE = {"mos_gate": ("diff", "poly"), "mim": ("capm",), "res_body": ("poly", "poly_res")}


def sha256(path: Path) -> str:
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def _region(ly: db.Layout, cell: db.Cell, layer: str) -> db.Region:
    idx = ly.find_layer(*LAYERS[layer])
    if idx is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(idx)).merged()


def footprint(gds: Path, cell: str | None = None) -> dict:
    """The GDS's sha256 and its `layout` figures: bbox_um [left, bottom, right, top], width, height,
    area_um2 of the top cell (`cell`, or the file's one top cell), and for each kind of active
    device its layers, area_um2 and fraction of the box area."""
    gds = Path(gds)
    if not gds.is_file():
        raise NestedError(f"{gds} does not exist: no GDS to sign off")
    ly = db.Layout()
    ly.read(str(gds))
    if cell is not None:
        if not ly.has_cell(cell):
            raise NestedError(f"{gds} has no cell {cell!r}")
        top = ly.cell(cell)
    else:
        top = ly.top_cell()
    box = top.dbbox()
    if box.empty():
        raise NestedError(f"{gds}: cell {top.name} is empty")
    dbu2 = ly.dbu * ly.dbu
    area = box.width() * box.height()
    active = {}
    for kind, layers in ACTIVE.items():
        reg = _region(ly, top, layers[0])
        for other in layers[1:]:
            reg &= _region(ly, top, other)
        a = reg.area() * dbu2
        active[kind] = {"layers": " AND ".join(layers), "area_um2": round(a, 6),
                        "fraction_of_bbox": round(a / area, 6)}
    return {"gds_sha256": sha256(gds),
            "layout": {"cell": top.name, "bbox_um": [round(v, 4) for v in (box.left, box.bottom, box.right, box.top)],
                       "width_um": round(box.width(), 4), "height_um": round(box.height(), 4),
                       "area_um2": round(area, 6), "active": active}}
