"""The capbank's geometry rule, on the written GDS alone.

The units are found in the layout: every capm shape is a unit; its top net is the net of the capm
itself (capm -> via3 over capm -> met4), its bottom net the net of the met3 under it (via3 off capm
joins met3 and met4; the capm is no conductor to met3). Nets are named by the pin labels, through
KLayout's netlist extraction. Then
  - each capacitor (its top and bottom nets, from the request) has the unit count asked;
  - each capacitor's centroid (of its units' capm centres, exactly, in database units) lies at the
    array's centre within one grid step, on each axis. The centre is measured too: the middle of the
    dummy ring's bounding box (of its units' centres), or of all units without a ring;
  - the dummy ring is complete: every position of the outer ring of the grid (the request's rows,
    columns and pitch, about that centre) holds a unit with both plates on the dummy net.
What is expected comes from the request (the component's record); everything measured from the GDS.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ...kit.layers import LABEL_PURPOSE, LAYERS, PIN_PURPOSE
from ...signoff.geometry import centroid_misses

HERE = Path(__file__).resolve().parent
_METALS = ("met2", "met3", "met4", "met5")


def limits() -> dict[str, dict]:
    """The limits table (limits.toml), by name."""
    return {r["name"]: r for r in tomllib.loads((HERE / "limits.toml").read_text())["limit"]}


@dataclass(frozen=True)
class Unit:
    x: int          # capm centre, database units
    y: int
    top: str
    bot: str


def expect_from(c) -> dict:
    """What the rule holds a bank's layout to, from its request."""
    i = c.info
    return {"kind": "capbank", "groups": i["groups"], "units_per_cap": i["units_per_cap"],
            "dummies": i["dummies"], "dummy_net": i["dummy_net"],
            "grid": {"rows": i["rows"], "columns": i["columns"], "pitch_um": i["pitch_um"]}}


def find_units(ly: db.Layout, cell: db.Cell) -> list[Unit]:
    """Every capm shape with its top and bottom nets, from the layout."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))

    def mk(name: str) -> db.Region:
        return l2n.make_layer(ly.layer(*LAYERS[name]), name)

    m = {n: mk(n) for n in _METALS}
    capm, via2, via3, via4 = mk("capm"), mk("via2"), mk("via3"), mk("via4")
    via3_top = via3 & capm          # the top plate's contacts: capm up to met4
    via3_bot = via3 - capm          # met3 up to met4
    l2n.register(via3_top, "via3_capm")
    l2n.register(via3_bot, "via3_met3")
    for r in (*m.values(), capm):
        l2n.connect(r)
    for a, v, b in ((m["met2"], via2, m["met3"]), (m["met3"], via3_bot, m["met4"]),
                    (capm, via3_top, m["met4"]), (m["met4"], via4, m["met5"])):
        l2n.connect(a, v)
        l2n.connect(v, b)
    for metal in ("met2", "met3", "met4"):
        for purpose in (LABEL_PURPOSE[metal], PIN_PURPOSE[metal]):
            idx = ly.find_layer(*purpose)
            if idx is not None:
                l2n.connect(m[metal], l2n.make_text_layer(idx, f"{metal}_{purpose[1]}"))
    l2n.extract_netlist()

    def net(region: db.Region, p: db.Point) -> str:
        n = l2n.probe_net(region, db.DPoint(p.x * ly.dbu, p.y * ly.dbu))
        return n.expanded_name() if n is not None else "?"

    units = []
    for poly in capm.merged().each():
        c = poly.bbox().center()
        units.append(Unit(c.x, c.y, net(capm, c), net(m["met3"], c)))
    return sorted(units, key=lambda u: (u.y, u.x))


def bank_check(ly: db.Layout, cell: db.Cell, expect: dict) -> tuple[dict, list[str]]:
    units = find_units(ly, cell)
    dbu = ly.dbu
    groups, dummy = expect["groups"], expect.get("dummy_net")
    by_pair = {(g["top"], g["bot"]): x for x, g in groups.items()}
    members: dict[str, list[Unit]] = {x: [] for x in groups}
    dummies, stray = [], []
    for u in units:
        if dummy is not None and u.top == dummy and u.bot == dummy:
            dummies.append(u)
        elif (u.top, u.bot) in by_pair:
            members[by_pair[(u.top, u.bot)]].append(u)
        else:
            stray.append(u)
    problems = []
    figures: dict = {"units_found": len(units), "units_by_cap": {x: len(us) for x, us in members.items()},
                     "dummy_units_found": len(dummies)}
    for u in stray:
        problems.append(f"unit at ({u.x * dbu:.3f}, {u.y * dbu:.3f}) um has top net {u.top} and bottom net "
                        f"{u.bot}: no capacitor's pair{'' if dummy is None else ' and not the dummy net'}")
    want = expect["units_per_cap"]
    for x, us in members.items():
        if len(us) != want:
            problems.append(f"capacitor {x} has {len(us)} units in the layout, {want} asked")

    # the array's centre, measured: the ring's middle (or all units' without a ring)
    frame = dummies if expect["dummies"] == "edge" and dummies else units
    if not frame:
        return figures, problems + ["no unit found in the layout"]
    cx = Fraction(min(u.x for u in frame) + max(u.x for u in frame), 2)
    cy = Fraction(min(u.y for u in frame) + max(u.y for u in frame), 2)
    figures["centre_um"] = [round(float(cx) * dbu, 4), round(float(cy) * dbu, 4)]

    # centroids, exactly, against one grid step
    tol_nm = limits()["centroid_offset"]["max"]
    offsets, p = centroid_misses({x: [(u.x, u.y) for u in us] for x, us in members.items()}, (cx, cy), tol_nm, dbu,
                                 label=lambda x: f"capacitor {x}")
    problems += p
    figures["centroid_offset_nm_by_cap"] = offsets
    if offsets:
        # the worst axis of any capacitor, with its sign: the figure the verdict line shows
        figures["centroid_offset_nm"] = [max((o[k] for o in offsets.values()), key=abs) for k in (0, 1)]

    # the ring
    if expect["dummies"] == "edge":
        rows, cols = expect["grid"]["rows"], expect["grid"]["columns"]
        px, py = (round(p / dbu) for p in expect["grid"]["pitch_um"])
        near = min(px, py) // 4
        missing, wrong = [], []
        ring = [(r, c) for r in range(rows) for c in range(cols) if r in (0, rows - 1) or c in (0, cols - 1)]
        for r, c in ring:
            ex = cx + Fraction((2 * c - (cols - 1)) * px, 2)
            ey = cy + Fraction((2 * r - (rows - 1)) * py, 2)
            at = [u for u in units if abs(u.x - ex) <= near and abs(u.y - ey) <= near]
            if not at:
                missing.append((r, c))
                problems.append(f"dummy ring position (row {r}, col {c}) at ({float(ex) * dbu:.3f}, "
                                f"{float(ey) * dbu:.3f}) um holds no unit")
            elif not any(u.top == dummy and u.bot == dummy for u in at):
                u = at[0]
                wrong.append((r, c))
                problems.append(f"dummy ring position (row {r}, col {c}) holds a unit with top net {u.top} and "
                                f"bottom net {u.bot}, not both plates on the dummy net {dummy}")
        figures["dummy_ring"] = {"positions": len(ring), "complete": len(ring) - len(missing) - len(wrong),
                                 "missing": [list(p) for p in missing], "wrong": [list(p) for p in wrong]}
    return figures, problems
