"""The ladder's own geometry rule, on the written GDS alone.

Units are found from the layout: a resistor body is poly under the kit's poly-resistor id (66/13);
its two ends are the nets of the poly just beyond it (KLayout's netlist extraction through licon,
li, mcon, met1, via1, met2 ..., named by the pin labels). Then:

- every body is xhigh_po (under urpm 79/20) and the layout holds no rpm (86/20, the rppd marker);
- every body has the length and width asked (one 5 nm grid step), so all units are identical;
- the row ends, at both ends, with exactly the dummies asked (both ends on the body net);
- the string runs from the bot pin to the top pin through every other unit, one unit after another,
  and meets each tap pin after the number of units its name says: the segments are read from the
  wiring, not from the request;
- each segment's centroid (mean body centre) lies at the array centre (midway between the row's two
  end units, the dummies) within 5 nm in x and y (limits.toml segment_centroid_offset): the gradient
  insensitivity of every tap ratio;
- when the request holds a guard ring: every body inside the hole of a closed tap ring of its kind
  (the guard-ring rule for devices without a channel, which the library's MOS rule does not see).
"""
from __future__ import annotations

from fractions import Fraction

import klayout.db as db

from ...kit.layers import GRID, LAYERS
from ...signoff.geometry import centroid_misses, stack_netlist
from ..guard_ring import _holes, _region
from .bench import limits
from .layout import POLY_RES, RPM, URPM

SIZE_TOL_UM = GRID


def _layer(ly: db.Layout, cell: db.Cell, lay: tuple) -> db.Region:
    idx = ly.find_layer(*lay)
    return db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx)).merged()


def find_bodies(ly: db.Layout, cell: db.Cell) -> list[dict]:
    """Every resistor body with its centre and size (dbu) and the nets at its two ends."""
    bodies = {}

    def lower(l2n, mk):
        poly, res_id = mk(LAYERS["poly"], "poly"), mk(POLY_RES, "poly_res")
        bodies["body"] = poly & res_id
        term = poly - res_id
        l2n.register(term, "poly_term")
        return {"poly_term": term}

    l2n, r = stack_netlist(ly, cell, lower)
    body, term = bodies["body"], r["poly_term"]
    step = 20   # nm beyond the body's end: on the terminal poly
    out = []
    for p in body.merged().each():
        b = p.bbox()
        c = b.center()
        vertical = b.height() >= b.width()
        if vertical:
            pts = (db.Point(c.x, b.bottom - step), db.Point(c.x, b.top + step))
        else:
            pts = (db.Point(b.left - step, c.y), db.Point(b.right + step, c.y))
        nets = []
        for pt in pts:
            n = l2n.probe_net(term, db.DPoint(pt.x * ly.dbu, pt.y * ly.dbu))
            nets.append(n.expanded_name() if n is not None else "?")
        out.append({"x": c.x, "y": c.y, "box": b, "length": max(b.width(), b.height()),
                    "width": min(b.width(), b.height()), "nets": tuple(nets)})
    return sorted(out, key=lambda u: (u["x"], u["y"]))


def walk(units: list[dict], body: str) -> tuple[list[int], list[tuple[str, int]], list[str]]:
    """The string from the bot net: unit indices in electrical order, the labelled nets met on the
    way with the number of units below them, and the problems found."""
    active = [i for i, u in enumerate(units) if u["nets"] != (body, body)]
    on_net: dict[str, list[int]] = {}
    for i in active:
        for n in set(units[i]["nets"]):
            on_net.setdefault(n, []).append(i)
    problems = []
    for i in active:
        if units[i]["nets"][0] == units[i]["nets"][1]:
            problems.append(f"unit at x={units[i]['x'] / 1000:.3f} um has both ends on net {units[i]['nets'][0]}")
    if len(on_net.get("bot", [])) != 1:
        return [], [], problems + [f"the bot pin reaches {len(on_net.get('bot', []))} units, not 1"]
    order, met, net, seen = [], [], "bot", set()
    while True:
        nxt = [i for i in on_net.get(net, []) if i not in seen]
        if net != "bot" and net != "top" and len(on_net.get(net, [])) != 2:
            problems.append(f"net {net} joins {len(on_net[net])} units: the string branches there")
        if not nxt or net == "top":
            break
        i = nxt[0]
        seen.add(i)
        order.append(i)
        a, b = units[i]["nets"]
        net = b if a == net else a
        if not net.startswith("$") and net not in ("?",):
            met.append((net, len(order)))
    if net != "top":
        problems.append(f"the string from bot ends at net {net} after {len(order)} units without reaching top")
    missed = len(active) - len(order)
    if missed:
        problems.append(f"{missed} unit(s) are not on the string from bot to top")
    return order, met, problems


def ladder_rule(ly: db.Layout, cell: db.Cell, expect: dict) -> tuple[dict, list[str]]:
    dbu = ly.dbu
    units = find_bodies(ly, cell)
    figures: dict = {"units_found": len(units)}
    problems: list[str] = []
    if not units:
        return figures, ["no resistor body (poly under 66/13) in the layout"]
    body_net = expect["body_net"]

    # xhigh_po and nothing else
    rpm = _layer(ly, cell, RPM)
    if not rpm.is_empty():
        problems.append("the layout holds rpm (86/20): an rppd (high_po) resistor, which the ladder must not use")
    bodies = db.Region()
    for u in units:
        bodies.insert(u["box"])
    outside = bodies - _layer(ly, cell, URPM)
    if not outside.is_empty():
        problems.append(f"{outside.count()} resistor body part(s) lie outside urpm (79/20): not xhigh_po")

    # identical units of the size asked
    l_want, w_want = round(expect["l_um"] / dbu), round(expect["w_um"] / dbu)
    tol = round(SIZE_TOL_UM / dbu)
    for u in units:
        if abs(u["length"] - l_want) > tol or abs(u["width"] - w_want) > tol:
            problems.append(f"unit at x={u['x'] * dbu:.3f} um is {u['width'] * dbu:g} x {u['length'] * dbu:g} um, "
                            f"{expect['w_um']:g} x {expect['l_um']:g} asked: the units are not identical")
    figures["unit_w_l_um"] = sorted({(round(u["width"] * dbu, 4), round(u["length"] * dbu, 4)) for u in units})
    figures["unit_w_l_um"] = [list(x) for x in figures["unit_w_l_um"]]

    # dummies at both row ends
    row = sorted(units, key=lambda u: u["x"])
    is_dummy = [u["nets"] == (body_net, body_net) for u in row]
    left = next((i for i, d in enumerate(is_dummy) if not d), len(row))
    right = next((i for i, d in enumerate(reversed(is_dummy)) if not d), len(row))
    figures["dummies_at_row_ends"] = [left, right]
    for end, k in (("left", left), ("right", right)):
        if k != expect["dummies"]:
            problems.append(f"the row has {k} dummies at its {end} end, {expect['dummies']} asked")
    inner = sum(is_dummy) - left - right
    if inner > 0:
        problems.append(f"{inner} dummy unit(s) inside the row")
    ys = sorted(u["y"] for u in units)
    if ys[-1] - ys[0] > tol:
        problems.append(f"the units' centres span {(ys[-1] - ys[0]) * dbu:.3f} um in y: not one row")

    # the string and its segments, read from the wiring
    order, met, p = walk(units, body_net)
    problems += p
    taps_found = [(n, k) for n, k in met if n.startswith("tap")]
    figures["taps_found"] = {n: k for n, k in taps_found}
    want = [(f"tap{t}", t) for t in expect["taps"]]
    if taps_found != want:
        problems.append(f"the string meets the taps as {taps_found} (net, units below it); {want} asked")
    if len(order) != expect["units"]:
        problems.append(f"the string holds {len(order)} units, {expect['units']} asked")
    bounds = [0, *[k for _, k in taps_found], len(order)]
    segs = [order[a:b] for a, b in zip(bounds, bounds[1:])]
    figures["segment_units"] = [len(s) for s in segs]

    # each segment's centroid at the array centre, exactly (Fractions of dbu)
    # the array centre: midway between the centres of the row's two end units (the dummies, which
    # carry no current and which no segment's fault moves)
    x0 = Fraction(row[0]["x"] + row[-1]["x"], 2)
    y0 = Fraction(row[0]["y"] + row[-1]["y"], 2)
    tol_nm = limits()["segment_centroid_offset"]["max"]
    pts = {k: [(units[i]["x"], units[i]["y"]) for i in s] for k, s in enumerate(segs)}
    by_seg, p = centroid_misses(pts, (x0, y0), tol_nm, dbu, label=lambda k: f"segment {k} ({len(segs[k])} units)")
    problems += p
    offsets = list(by_seg.values())
    figures["segment_centroid_offset_nm"] = offsets
    if offsets:
        worst = max(offsets, key=lambda o: max(abs(o[0]), abs(o[1])))
        figures["centroid_offset_nm"] = worst

    # the guard ring, when one is asked
    ring = expect.get("ring")
    if ring in ("p", "n"):
        tap, psdm, nsdm, nwell = (_region(ly, cell, n) for n in ("tap", "psdm", "nsdm", "nwell"))
        rings = ((tap & psdm) - nwell) if ring == "p" else ((tap & nsdm) & nwell)
        holes = _holes(rings.merged())
        name = "p+ tap" if ring == "p" else "n-well n+ tap"
        loose = 0
        for u in units:
            if not db.Region(u["box"]).not_inside(holes).is_empty():
                loose += 1
                if loose <= 3:
                    problems.append(f"resistor body at ({u['x'] * dbu:.3f}, {u['y'] * dbu:.3f}) um is not enclosed by "
                                    f"a closed {name} guard ring")
        if loose > 3:
            problems.append(f"... {loose} resistor bodies in all are not enclosed by a closed {name} guard ring")
        figures["ring_enclosed"] = len(units) - loose
    return figures, problems
