"""The flying capacitor drawn: MiM units from Magic's generator in rows x columns at the kit's minimum
capm spacing, all in parallel, over one met3 sheet, their top plates joined by wide met4 straps.

Every unit is Magic's cap_mim_m3_1 of W x L (nx = ny = 1): capm with its met4 top plate and the
generator's own top contact (a via3 array over the whole capm), on a met3 bottom plate (c1, the plate
toward the substrate) whose contact comes up as a met4 strip beside the capm, on one side. Columns
stand in mirrored pairs, the strips on the pair's outer sides, so the two capms of a pair face each
other across capm.2a alone (0.84 um); rows stand at capm.2a too. Where two pairs meet (more than two
columns) the strips face each other and set the gap (kept m4.2 apart); a last odd column stands
unmirrored, its strip on the outside.

Bottom plates: one met3 box under the whole array closes every gap between the plates, so no capm
sees another bottom plate (capm.2b, Magic capm.11 do not apply) and the sheet is the `bot` net.
Top plates: a met4 strap across every gap between neighbouring top plates of a column group (the
columns with no strip between them), as wide as the plates' shared edge; only the small square where
four gaps cross stays open. With more than one group, each group comes down onto a met4 bar along the
bottom edge, below the strips' ends.

Pins on the bottom edge, side by side: `bot` a met3 box (the sheet brought down, left half), `top`
a met4 box (the top plates brought down, right half), each PIN_H tall and about half the cell wide, so
a stage connects to both with wide straps from below. The cell's origin is its lower-left corner.
No dummies, no ring: a power device over the substrate, not a matched one.
"""
from __future__ import annotations

import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ..capbank.layout import check_on_grid, check_squeeze
from ..component import Cap, Component, Pin
from ..device import Placed, device_cell, place, probe, unit_cell_name
from ..draw import new_canvas, snap

# --- drawing numbers (um); the rule each one serves is named, the deck checks every one
CAPM_SPACE = 0.84     # capm.2a: capm to capm (both decks); the units of a group sit at exactly this
M4_SPACE = 0.30       # m4.2: a bottom-plate strip (met4, bot net) to the bar (top net) below its end
M4_WIDE_SPACE = 0.40  # m4.5b: a strip to a top plate beside it (met4 wider than 3 um)
PIN_H = 2.0           # pin boxes (and the bar, with more than one column group): 2 um tall
PIN_MIN_W = 1.0       # the narrowest pin box drawn (a one-column array of small units)
PIN_SEP = 1.0         # between the bot (met3) and the top (met4) pin boxes, for the stage's two straps


@dataclass
class Faults:
    """Layout faults and limit cases the tests plant through the real generator (the netlist stays the
    intended one). Grid positions (row, col) from the bottom left, (0, 0)."""
    squeeze: tuple[int, int, float] | None = None   # (row, col, gap um): that unit moved down until its
                                                    # capm is `gap` above the capm of the unit below it
    squeeze_x: tuple[int, int, float] | None = None  # (row, col, gap um): that unit moved left until its
                                                    # capm is `gap` right of the capm of the unit left of it
    spread: tuple[float, float] = (0.0, 0.0)        # (dx, dy) um added to every column and row gap: a
                                                    # wider unit pitch, a lower MiM density
    open_unit: tuple[int, int] | None = None        # that unit's top plate strapped to nothing (opened)

    def label(self) -> str:
        on = {k: v for k, v in self.__dict__.items() if v not in (None, False, (0.0, 0.0))}
        return ",".join(f"{k}={v}" for k, v in on.items()) or "none"


def _unit_params(w: float, l: float) -> dict:
    return {"w": w, "l": l, "nx": 1, "ny": 1}


def column_groups(cols: int) -> list[list[int]]:
    """Columns in mirrored pairs (0, 1), (2, 3) ..., a last odd column alone."""
    return [list(range(c, min(c + 2, cols))) for c in range(0, cols, 2)]


def mirrored(col: int, cols: int) -> bool:
    """A pair's left column is mirrored (its strip on its left, the pair's outside)."""
    return col % 2 == 0 and col + 1 < cols


def check_faults(f: Faults, rows: int, cols: int) -> None:
    if f.squeeze is not None:
        check_squeeze(f.squeeze, rows, cols)
    if f.squeeze_x is not None:
        check_squeeze(f.squeeze_x, rows, cols, "squeeze_x", along="x")
    if f.open_unit is not None:
        check_on_grid(f.open_unit, rows, cols, "open_unit")
        if rows * cols < 2:
            raise NestedError("fault open_unit: a single unit has no strap to open")
    if any(d < 0 for d in f.spread):
        raise NestedError(f"fault spread: (dx, dy) must be >= 0 um, got {f.spread}")


def build(name: str, dev: str, w: float, l: float, rows: int, cols: int, info: dict,
          faults: Faults | None = None, workdir: Path | None = None) -> Component:
    f = faults or Faults()
    check_faults(f, rows, cols)
    with tempfile.TemporaryDirectory(prefix="nested_units_") as tmp:
        wd = Path(workdir) if workdir else Path(tmp)
        return _draw(name, dev, w, l, rows, cols, info, f, wd)


def _mirror_cell(ly: db.Layout, ucell: db.Cell) -> db.Cell:
    """The generator's unit mirrored about its y axis (x -> -x): the same shapes, the strip on the left."""
    name = f"{ucell.name}_mx"
    if ly.has_cell(name):
        return ly.cell(name)
    mc = ly.create_cell(name)
    mc.copy_shapes(ucell)
    mc.transform(db.Trans(db.Trans.M90))
    return mc


def _gap(left_strip: bool, right_strip: bool, strip_out: float, tp_inset: float) -> float:
    """capm to capm across a column gap whose left capm has (or not) its strip on that side, and the
    right capm too: capm.2a with no strip between them, else the strips kept m4.2 from each other or
    m4.5b (wide metal) from the top plate across."""
    if left_strip and right_strip:
        return snap(max(CAPM_SPACE, 2 * strip_out + M4_SPACE))
    if left_strip or right_strip:
        return snap(max(CAPM_SPACE, strip_out + M4_WIDE_SPACE - tp_inset))
    return CAPM_SPACE


def _draw(name, dev, w, l, rows, cols, info, f: Faults, wd: Path) -> Component:
    ly, top, cv = new_canvas(name)
    ucell = device_cell(ly, wd, dev, _unit_params(w, l), unit_cell_name(dev, w, l))
    mcell = _mirror_cell(ly, ucell)
    u, um = probe(top, ucell), probe(top, mcell)
    capm = u.capm
    # the generator's geometry about its capm (normal orientation: the strip on the right)
    plate_lo = capm.left - u.bbox.left              # met3 beyond capm on the plain sides (0.2)
    plate_strip = u.bbox.right - capm.right          # met3 beyond capm on the strip's side (1.66)
    strip_out = u.bot_contact.right - capm.right     # the strip's outer met4 edge beyond capm (1.64)
    strip_ext_y = u.bot_contact.top - capm.top       # the strip beyond capm in y (0.14)
    tp_inset = u.top_plate.left - capm.left          # the top plate inside capm (0.195)
    cw, ch = capm.width(), capm.height()

    # capm lower-left corners, in a frame whose origin is the cell's lower-left corner
    x0 = plate_strip if mirrored(0, cols) else plate_lo
    y0 = snap(strip_ext_y + M4_SPACE + PIN_H)       # the pin band (and bar) below the strips' ends
    cx = [x0]
    for c in range(1, cols):
        left_strip = not mirrored(c - 1, cols)      # an unmirrored column has its strip on its right
        right_strip = mirrored(c, cols)
        cx.append(snap(cx[-1] + cw + _gap(left_strip, right_strip, strip_out, tp_inset) + f.spread[0]))
    cy = [y0]
    for r in range(1, rows):
        cy.append(snap(cy[-1] + ch + CAPM_SPACE + f.spread[1]))
    at = {(r, c): (cx[c], cy[r]) for r in range(rows) for c in range(cols)}
    if f.squeeze is not None:
        r, c, gap = f.squeeze
        x, y = at[(r, c)]
        at[(r, c)] = (x, snap(at[(r - 1, c)][1] + ch + gap))
    if f.squeeze_x is not None:
        r, c, gap = f.squeeze_x
        x, y = at[(r, c)]
        at[(r, c)] = (snap(at[(r, c - 1)][0] + cw + gap), y)

    comp = Component(name, ly, top, ports=["top", "bot"], info=dict(info))
    placed: dict[tuple[int, int], Placed] = {}
    for (r, c), (x, y) in sorted(at.items()):
        cell, pr = (mcell, um) if mirrored(c, cols) else (ucell, u)
        # place the unit so that its capm's lower-left corner lands on (x, y)
        p = place(top, cell, f"C{r}_{c}", snap(x - pr.capm.left), snap(y - pr.capm.bottom))
        placed[(r, c)] = p
        comp.devices.append(Cap(f"C{r}_{c}", dev, w, l, top="top", bot="bot", role="unit", row=r, col=c,
                                center=(round(p.capm.center().x, 4), round(p.capm.center().y, 4))))

    # --- the bottom plates: one met3 sheet under everything (the pin band's bot tab below it)
    plates = [p.bbox for p in placed.values()]
    s_left, s_right = min(b.left for b in plates), max(b.right for b in plates)
    s_bottom, s_top = min(b.bottom for b in plates), max(b.top for b in plates)
    xm = snap((s_left + s_right) / 2)
    groups = column_groups(cols)
    tp_right = max(placed[(0, c)].top_plate.right for c in groups[-1])
    pin_left = snap(xm + PIN_SEP / 2)
    if tp_right - pin_left < PIN_MIN_W:
        raise NestedError(f"flycap: a {w:g} um wide unit in one column leaves the top pin "
                          f"{tp_right - pin_left:.3f} um (at least {PIN_MIN_W:g} um); "
                          f"give a wider unit or more columns")
    cv.box("met3", s_left, s_bottom, s_right, s_top)
    bot_box = cv.pin("met3", "bot", s_left, 0.0, snap(xm - PIN_SEP / 2), PIN_H)
    cv.box("met3", s_left, 0.0, snap(xm - PIN_SEP / 2), s_bottom + 0.1)

    # --- the top plates: wide met4 straps across every gap inside a column group
    opened = f.open_unit
    straps = 0
    for g in groups:
        for r in range(rows):
            for c in g:
                a = placed[(r, c)].top_plate
                if c + 1 in g and opened not in ((r, c), (r, c + 1)):
                    b = placed[(r, c + 1)].top_plate
                    cv.box("met4", a.right - 0.1, max(a.bottom, b.bottom), b.left + 0.1, min(a.top, b.top))
                    straps += 1
                if r + 1 < rows and opened not in ((r, c), (r + 1, c)):
                    b = placed[(r + 1, c)].top_plate
                    cv.box("met4", max(a.left, b.left), a.top - 0.1, min(a.right, b.right), b.bottom + 0.1)
                    straps += 1
    # --- down to the pin: the last group's bottom row straight down; more groups join on a bar
    if len(groups) == 1:
        if opened in ((0, c) for c in groups[0]) and len(groups[0]) == 1:
            raise NestedError("fault open_unit: the unit the top pin comes down from cannot be opened")
        lo = min(placed[(0, c)].top_plate.bottom for c in groups[0])
        cv.box("met4", pin_left, 0.0, tp_right, lo + 0.1)
    else:
        for g in groups:
            for c in g:
                if opened == (0, c):
                    continue
                a = placed[(0, c)].top_plate
                cv.box("met4", a.left, 0.0, a.right, a.bottom + 0.1)
            if len(g) == 2 and opened not in ((0, g[0]), (0, g[1])):     # the pair's gap, down to the bar
                a, b = placed[(0, g[0])].top_plate, placed[(0, g[1])].top_plate
                cv.box("met4", a.right - 0.1, 0.0, b.left + 0.1, min(a.top, b.top))
        bar_left = min(placed[(0, c)].top_plate.left for c in groups[0])
        cv.box("met4", bar_left, 0.0, tp_right, PIN_H)
    top_box = cv.pin("met4", "top", pin_left, 0.0, tp_right, PIN_H)
    comp.pins["bot"] = Pin("bot", "met3", bot_box)
    comp.pins["top"] = Pin("top", "met4", top_box)

    comp.devices.sort(key=lambda d: (d.row, d.col))
    comp.info.update({
        "rows": rows, "columns": cols,
        "capm_gap_um": {"x": sorted({round(cx[c] - cx[c - 1] - cw, 4) for c in range(1, cols)}),
                        "y": sorted({round(cy[r] - cy[r - 1] - ch, 4) for r in range(1, rows)})},
        "column_groups": groups, "top_straps": straps,
        "faults": f.label()})
    return comp
