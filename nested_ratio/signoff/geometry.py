"""The library's own geometry rules, checked on the written GDS alone.

- every transistor inside a closed guard ring of its kind (prims.guard_ring.ring_problems), unless the
  layout's kind replaces that rule with its own (prims.kinds.replaced_rules: the logic cells of
  prims.stdcell hold every device within reach of an in-cell tap instead);
- every deep n-well closed by a tied n-well ring with a body tap in its p-well, and every device the
  request names as isolated inside one (prims.switch.isolation);
- for matched primitives: the units are found and named from the layout itself (KLayout's netlist
  extraction: each channel's gate net and its two source/drain nets, named by the pin labels), then
  - the centroids of the two devices (A and B, reference and output) coincide within one grid step
    (5 nm) on both axes, for a common-centroid pattern;
  - every row ends, at both ends, with exactly the dummies asked for (gate, source and drain on the
    body net).
What is expected (the groups' drain nets, the dummies asked for) comes from the request; everything
measured comes from the layout.
"""
from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..kit.layers import GRID, LABEL_PURPOSE, LAYERS, PIN_PURPOSE
from ..prims.guard_ring import ring_problems
from .common import Verdict, timed

CENTROID_TOL_UM = GRID     # one manufacturing grid step
ROW_GAP_NM = 500           # channel centres closer than this in y share a row (rows are microns apart)
_CONDUCTORS = ("licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5")


@dataclass(frozen=True)
class Unit:
    x: int            # channel centre, database units (1 nm)
    y: int
    gate: str
    sd: tuple[str, str]   # left, right source/drain nets


def stack_netlist(ly: db.Layout, cell: db.Cell, lower) -> tuple[db.LayoutToNetlist, dict[str, db.Region]]:
    """KLayout's netlist extraction of `cell` over the metal stack (licon up to met5, every metal's
    label and pin texts naming its nets). `lower(l2n, mk)` makes the caller's layers below licon (mk(
    (layer, datatype), name) makes one) and returns {name: region} of those licon lands on; it may
    register others of its own (a gate). Returns the extracted l2n and those regions."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))

    def mk(lay: tuple, name: str) -> db.Region:
        return l2n.make_layer(ly.layer(*lay), name)

    regions = lower(l2n, mk)
    cond = {n: mk(LAYERS[n], n) for n in _CONDUCTORS}
    for r in regions.values():
        l2n.connect(r)
        l2n.connect(r, cond["licon"])
    for a, b in zip(_CONDUCTORS, _CONDUCTORS[1:]):
        l2n.connect(cond[a])
        l2n.connect(cond[a], cond[b])
    l2n.connect(cond[_CONDUCTORS[-1]])
    for metal in ("li", "met1", "met2", "met3", "met4", "met5"):
        for purpose in (LABEL_PURPOSE[metal], PIN_PURPOSE.get(metal)):
            if purpose is None:
                continue
            idx = ly.find_layer(*purpose)
            if idx is not None:
                l2n.connect(cond[metal], l2n.make_text_layer(idx, f"{metal}_{purpose[1]}"))
    l2n.extract_netlist()
    return l2n, regions


def find_units(ly: db.Layout, cell: db.Cell) -> list[Unit]:
    """Every channel (diff under poly) with its gate net and its source/drain nets, from the layout."""
    gates = {}

    def lower(l2n, mk):
        diff, poly, tap = mk(LAYERS["diff"], "diff"), mk(LAYERS["poly"], "poly"), mk(LAYERS["tap"], "tap")
        gates["gate"] = diff & poly
        sd = diff - poly
        l2n.register(gates["gate"], "gate")
        l2n.register(sd, "sd")
        return {"poly": poly, "sd": sd, "tap": tap}

    l2n, r = stack_netlist(ly, cell, lower)
    gate, poly, sd = gates["gate"], r["poly"], r["sd"]

    def net(region: db.Region, x: int, y: int) -> str:
        n = l2n.probe_net(region, db.DPoint(x * ly.dbu, y * ly.dbu))
        return n.expanded_name() if n is not None else "?"

    step = int(round(0.02 / ly.dbu))
    units = []
    for p in gate.each():
        b = p.bbox()
        c = b.center()
        units.append(Unit(c.x, c.y, net(poly, c.x, c.y), (net(sd, b.left - step, c.y), net(sd, b.right + step, c.y))))
    return sorted(units, key=lambda u: (u.y, u.x))


def centroid_offset(units: list[Unit], groups: dict[str, str], source: str) -> tuple[dict, list[str]]:
    """Centroid of each group (by its drain net) and the offset between the two, exact, in nm."""
    pts: dict[str, list[Unit]] = {g: [] for g in groups}
    by_drain = {net: g for g, net in groups.items()}
    for u in units:
        drains = [n for n in u.sd if n != source]
        if len(drains) == 1 and drains[0] in by_drain:
            pts[by_drain[drains[0]]].append(u)
    problems = [f"no unit of {g} (drain net {groups[g]}) found in the layout" for g, us in pts.items() if not us]
    if problems:
        return {}, problems
    cen = {g: (Fraction(sum(u.x for u in us), len(us)), Fraction(sum(u.y for u in us), len(us)))
           for g, us in pts.items()}
    a, b = list(groups)
    return {"dx": cen[a][0] - cen[b][0], "dy": cen[a][1] - cen[b][1], "units": {g: len(us) for g, us in pts.items()}}, []


def centroid_misses(groups: dict, centre: tuple[Fraction, Fraction], tol_nm: float, dbu: float,
                    label=str) -> tuple[dict, list[str]]:
    """Each group's centroid (of its points, database units, exactly) against `centre`, per axis:
    the offsets in nm by group, and a problem for each axis beyond `tol_nm` (`label(group)` names it)."""
    tol = Fraction(round(tol_nm * 1e-3 / dbu))
    offsets, problems = {}, []
    for g, pts in groups.items():
        if not pts:
            continue
        d = [Fraction(sum(p[k] for p in pts), len(pts)) - centre[k] for k in (0, 1)]
        offsets[g] = [round(float(v) * dbu * 1e3, 3) for v in d]
        for axis, v in zip("xy", d):
            if abs(v) > tol:
                problems.append(f"centroid of {label(g)} is {float(v) * dbu * 1e3:+.1f} nm off the array's centre "
                                f"in {axis} (tolerance {tol_nm:g} nm, one grid step)")
    return offsets, problems


def centroid_problems(offset: dict, groups: dict[str, str], tol_um: float = CENTROID_TOL_UM, dbu: float = 0.001) -> list[str]:
    tol = Fraction(round(tol_um / dbu))
    a, b = list(groups)
    out = []
    for axis in ("dx", "dy"):
        d = offset[axis]
        if abs(d) > tol:
            out.append(f"centroids of {a} and {b} differ by {float(d) * dbu * 1e3:+.1f} nm in {axis[1]} "
                       f"(tolerance {tol_um * 1e3:.0f} nm, one grid step)")
    return out


def dummy_problems(units: list[Unit], body: str, dummies: int) -> tuple[dict, list[str]]:
    """Every row must end, at both ends, with exactly `dummies` dummy units. A row is a run of units
    whose channel centres lie within ROW_GAP of the next in y (a unit moved a little stays in its row)."""
    rows: list[list[Unit]] = []
    for u in sorted(units, key=lambda u: u.y):
        if rows and u.y - rows[-1][-1].y <= ROW_GAP_NM:
            rows[-1].append(u)
        else:
            rows.append([u])
    found, problems = [], []
    for k, row in enumerate(rows):
        y = row[0].y
        row = sorted(row, key=lambda u: u.x)
        is_dummy = [u.gate == body and u.sd == (body, body) for u in row]
        left = next((i for i, d in enumerate(is_dummy) if not d), len(row))
        right = next((i for i, d in enumerate(reversed(is_dummy)) if not d), len(row))
        found.append((left, right))
        for end, n in (("left", left), ("right", right)):
            if n != dummies:
                problems.append(f"row {k} (y={y / 1000:.3f} um) has {n} dummies at its {end} end, {dummies} asked")
        if left + right >= len(row):
            problems.append(f"row {k} holds dummies only")
    return {"dummies_at_row_ends": found}, problems


def matching_check(ly: db.Layout, cell: db.Cell, expect: dict) -> tuple[dict, list[str]]:
    """Centroid and dummy rules of a matched primitive; `expect` is its datasheet's request."""
    units = find_units(ly, cell)
    figures, problems = {"units_found": len(units)}, []
    if expect.get("common_centroid"):
        off, p = centroid_offset(units, expect["groups"], expect["source_net"])
        problems += p
        if off:
            figures["centroid_offset_nm"] = [round(float(off["dx"]) * ly.dbu * 1e3, 3),
                                             round(float(off["dy"]) * ly.dbu * 1e3, 3)]
            problems += centroid_problems(off, expect["groups"], dbu=ly.dbu)
    d, p = dummy_problems(units, expect["body_net"], expect["dummies"])
    figures.update(d)
    problems += p
    return figures, problems


RULE_NAME = {"pair": "matching", "mirror": "matching", "switch": "finger", "stdcell": "cell"}   # the rule's name in the verdict line


def geometry(gds: Path, top: str, expect: dict | None = None) -> Verdict:
    """The library's geometry rules on a written GDS: the guard-ring rule and the clock-shield rule on
    every layout, then, when `expect` names a primitive kind, that kind's own rule (prims.kinds)."""
    from ..prims.clockline import shield_problems
    from ..prims.kinds import hooks, replaced_rules
    t = timed()
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    # a kind may replace a library-wide rule with its own (prims.kinds: REPLACES of its package)
    replaced = replaced_rules(expect["kind"] if expect is not None else None)
    counts, problems, figures = {}, [], {}
    if "guard_ring" not in replaced:
        ring = ring_problems(ly, cell)
        counts["guard-ring violations"] = len(ring)
        problems += ring
    shield_figs, shield = shield_problems(ly, cell) if "clock_shield" not in replaced else ({}, [])
    if shield_figs:      # the layout has a clock line
        counts["shield violations"] = len(shield)
        counts["longest unshielded"] = (f"{shield_figs['longest_unshielded_um']:.3f} um "
                                        f"(limit {shield_figs['unshielded_max_um']:g} um)")
        figures["clock_shield"] = shield_figs
    problems += shield
    from ..prims.switch.isolation import isolation_problems
    iso_figs, iso = (isolation_problems(ly, cell, (expect or {}).get("isolated"))
                     if "isolation" not in replaced else ({}, []))
    if iso_figs:         # the layout has a deep n-well, or its request names devices to isolate
        counts["isolation violations"] = len(iso)
        figures["isolation"] = iso_figs
    problems += iso
    if expect is not None:
        kfig, kp = hooks(expect["kind"]).geometry_rule(ly, cell, expect)
        figures.update(kfig)
        counts[f"{RULE_NAME.get(expect['kind'], expect['kind'])} violations"] = len(kp)
        if "centroid_offset_nm" in kfig:
            dx, dy = kfig["centroid_offset_nm"]
            counts["centroid offset"] = f"{dx:+.1f}/{dy:+.1f} nm"
        problems += kp
    v = Verdict("geometry", top, ok=not problems, counts=counts, details=problems, figures=figures)
    v.wall = t()
    return v
