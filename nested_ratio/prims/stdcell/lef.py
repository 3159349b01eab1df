"""The cells' abstracts (LEF 5.8), written from each cell's GDS with klayout.db, and the library's LEF.

    python -m nested_ratio.prims.stdcell.lef          # rewrite nested_ctl.lef beside this file
    python -m nested_ratio.prims.stdcell.lef --check  # compare only (exit 1 when it differs)

A MACRO holds: its CLASS (CORE; CORE TIEHIGH / TIELOW for the tie cells, CORE SPACER for the filler,
LEF's class for a cell that fills a row), FOREIGN, ORIGIN 0 0, SIZE (the outline: whole sites by the
row height), SYMMETRY X Y (the cells are valid flipped about their rails and mirrored left to right),
its SITE; every pin with its DIRECTION and USE (SIGNAL, POWER, GROUND) and its PORT, the pin boxes the
GDS carries (met2 lines for signals, the met1 rails for VPWR and VGND, SHAPE ABUTMENT); an input's
ANTENNAGATEAREA (the gate area it drives, from cells.toml); and OBS, every other li1, met1 and met2
shape (merged, cut into rectangles), so a router neither shorts to nor crosses the cell's wiring.
The same GDS gives the same text: rectangles in one order, three decimals.
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ...files import atomic_write, write_or_check
from ...kit.layers import LAYERS
from .cells import GROUND, POWER, cell, library_name, names
from .checks import pin_boxes
from .layout import SITE, row

HERE = Path(__file__).resolve().parent
LIBRARY_LEF = HERE / f"{library_name()}.lef"
SITE_NAME = f"{library_name()}_site"
LEF_LAYER = {"li": "li1", "met1": "met1", "met2": "met2"}
CLASS = {"tiehi": "CORE TIEHIGH", "tielo": "CORE TIELOW", "fill_x1": "CORE SPACER"}


def _f(v: float) -> str:
    return f"{v:.3f}"


def header() -> str:
    h = row().height
    return "\n".join([
        "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
        "END UNITS", "", f"SITE {SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
        f"  SIZE {_f(SITE)} BY {_f(h)} ;", f"END {SITE_NAME}", ""]) + "\n"


def _rects(region: db.Region) -> list[db.Box]:
    out = [p.bbox() for p in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _rect_line(b: db.Box, dbu: float) -> str:
    return f"        RECT {_f(b.left * dbu)} {_f(b.bottom * dbu)} {_f(b.right * dbu)} {_f(b.top * dbu)} ;"


def macro(gds: Path, name: str) -> str:
    """The MACRO of cell `name` from its written (flat) GDS."""
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(name):
        raise NestedError(f"{gds} has no cell {name!r}")
    top = ly.cell(name)
    dbu = ly.dbu
    cd = cell(name)
    pins = pin_boxes(ly, top)
    by_pin: dict[str, list] = {}
    for lab, metal, b in pins:
        by_pin.setdefault(lab, []).append((metal, b))
    want = cd.ports
    if sorted(by_pin) != sorted(want):
        raise NestedError(f"{name}: the GDS's pins {sorted(by_pin)} are not the cell's ports {want}")
    gnd = by_pin[GROUND][0][1]
    pwr = by_pin[POWER][0][1]
    x0, y0 = gnd.left, gnd.center().y
    if x0 != 0 or y0 != 0:
        raise NestedError(f"{name}: the outline's origin is ({x0 * dbu}, {y0 * dbu}) um, not (0, 0)")
    w, h = gnd.right - gnd.left, pwr.center().y - gnd.center().y
    lines = [f"MACRO {name}", f"  CLASS {CLASS.get(name, 'CORE')} ;", f"  FOREIGN {name} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {_f(w * dbu)} BY {_f(h * dbu)} ;", "  SYMMETRY X Y ;", f"  SITE {SITE_NAME} ;"]
    for p in want:
        if p == POWER:
            direction, use = "INOUT", "POWER"
        elif p == GROUND:
            direction, use = "INOUT", "GROUND"
        else:
            direction, use = cd.pins[p].upper(), "SIGNAL"
        lines += [f"  PIN {p}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        if direction == "INPUT":
            area = sum(d.w * d.l for d in cd.devices if d.g == p)
            lines.append(f"    ANTENNAGATEAREA {area:.4f} ;")
        lines.append("    PORT")
        for metal in sorted({m for m, _ in by_pin[p]}):
            lines.append(f"      LAYER {LEF_LAYER[metal]} ;")
            lines += [_rect_line(b, dbu) for b in _rects(db.Region([b for m, b in by_pin[p] if m == metal]))]
        lines += ["    END", f"  END {p}"]
    obs = []
    for metal in ("li", "met1", "met2"):
        idx = ly.find_layer(*LAYERS[metal])
        if idx is None:
            continue
        reg = db.Region(top.begin_shapes_rec(idx)).merged()
        reg -= db.Region([b for _, m, b in pins if m == metal])
        rects = _rects(reg)
        if rects:
            obs.append(f"    LAYER {LEF_LAYER[metal]} ;")
            obs += [_rect_line(b, dbu) for b in rects]
    if obs:
        lines += ["  OBS", *obs, "  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def write_cell_lef(path: Path, macro_text: str) -> Path:
    """One cell's LEF file: the header, the site and its MACRO."""
    atomic_write(Path(path), header() + macro_text + "\nEND LIBRARY\n")
    return Path(path)


def library_text(macros: dict[str, str]) -> str:
    """The library's LEF from every cell's MACRO (cell name -> text), in the table's order."""
    missing = [n for n in names() if n not in macros]
    if missing:
        raise NestedError(f"the library LEF needs every cell's MACRO; missing {', '.join(missing)}")
    return header() + "\n".join(macros[n] for n in names()) + "\nEND LIBRARY\n"


def fresh_library_text(workdir: Path) -> str:
    """Every cell drawn and written into `workdir`, its MACRO read back: the library's LEF as the
    generator makes it today."""
    from . import stdcell
    workdir = Path(workdir)
    macros = {}
    for n in names():
        c = stdcell(n, workdir=workdir / "units")
        gds = c.write_gds(workdir / f"{n}.gds")
        macros[n] = macro(gds, n)
    return library_text(macros)


def main(argv: list[str]) -> int:
    import tempfile
    with tempfile.TemporaryDirectory(prefix="nested_lef_") as tmp:
        text = fresh_library_text(Path(tmp))
    return write_or_check(LIBRARY_LEF, text, "--check" in argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
