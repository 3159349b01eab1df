"""The flycap's geometry rule, on the written GDS alone.

The units are found in the layout as the capbank finds them (capbank.checks.find_units: every capm
shape, its top net the capm's own through via3 and met4, its bottom net the met3 under it, named by
the pin labels through KLayout's netlist extraction). Then
  - every unit has its top plate on the top net and its bottom plate on the bot net (all in
    parallel: a unit opened or on another net is named);
  - the units on top/bot are as many as the request's;
  - the MiM density, the merged capm area over the area of the cell's bounding box, is at least the
    limit (limits.toml mim_density), compared exactly in database units.
What is expected comes from the request (the component's record); everything measured from the GDS.
"""
from __future__ import annotations

import tomllib
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ...kit.layers import LAYERS
from ..capbank.checks import find_units

HERE = Path(__file__).resolve().parent


def limits() -> dict[str, dict]:
    """The limits table (limits.toml), by name."""
    return {r["name"]: r for r in tomllib.loads((HERE / "limits.toml").read_text())["limit"]}


def expect_from(c) -> dict:
    """What the rule holds a flying cap's layout to, from its request."""
    i = c.info
    return {"kind": "flycap", "units": i["units"], "top": i["top_net"], "bot": i["bot_net"]}


def density(ly: db.Layout, cell: db.Cell) -> tuple[int, int]:
    """(merged capm area, bounding-box area) of `cell`, in database units squared."""
    idx = ly.find_layer(*LAYERS["capm"])
    capm = db.Region(cell.begin_shapes_rec(idx)).merged().area() if idx is not None else 0
    box = cell.bbox()
    return capm, box.width() * box.height()


def density_gate(capm_area: int, box_area: int, limit: float | None = None) -> tuple[bool, float, str]:
    """capm / box >= the limit, exactly (a density at the limit passes). Returns ok, the density and the
    line for a miss."""
    lim = limits()["mim_density"]
    limit = lim["min"] if limit is None else limit
    if box_area <= 0:
        return False, 0.0, "the cell is empty: no bounding box"
    d = Fraction(capm_area, box_area)
    ok = d >= Fraction(str(limit))
    return ok, float(d), (f"MiM density {float(d) * 100:.3f} % of the bounding box "
                          f"{'>=' if ok else 'is below'} {limit * 100:g} % ({lim['source']})")


def flycap_check(ly: db.Layout, cell: db.Cell, expect: dict) -> tuple[dict, list[str]]:
    dbu = ly.dbu
    units = find_units(ly, cell)
    pair = (expect["top"], expect["bot"])
    ours = [u for u in units if (u.top, u.bot) == pair]
    problems = [f"unit at ({u.x * dbu:.3f}, {u.y * dbu:.3f}) um has top net {u.top} and bottom net {u.bot}, "
                f"not {pair[0]}/{pair[1]}: not in parallel with the others" for u in units if (u.top, u.bot) != pair]
    if len(ours) != expect["units"]:
        problems.append(f"{len(ours)} units on {pair[0]}/{pair[1]} in the layout, {expect['units']} asked")
    capm_area, box_area = density(ly, cell)
    ok, d, text = density_gate(capm_area, box_area)
    if not ok:
        problems.append(text)
    box = cell.dbbox()
    figures = {"units_found": len(units), "units_in_parallel": len(ours),
               "capm_area_um2": round(capm_area * dbu * dbu, 6), "bbox_area_um2": round(box_area * dbu * dbu, 6),
               "bbox_um": [round(v, 4) for v in (box.left, box.bottom, box.right, box.top)],
               "mim_density": round(d, 6), "mim_density_min": limits()["mim_density"]["min"]}
    return figures, problems
