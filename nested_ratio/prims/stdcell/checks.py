"""The stdcell kind's geometry rule, on the written GDS alone. It replaces the library's guard-ring
rule for these cells (REPLACES in the package; signoff.geometry reads it):

  - the outline: the VGND and VPWR rails (met1 pin boxes labelled so) span the same x range, their
    centre lines are the bottom and top edges; the width is a whole number of sites (the request's
    count) and the height the row height, exactly (database units), each rail RAIL_W wide and
    covered by met1 over its whole length;
  - inside the outline: every shape within it, except what straddles an edge symmetrically (the
    part beyond an edge, mirrored about it, lies inside the same layer: a cell flipped about its rail
    or abutted at its side meets the same shapes) and no further than the row draws (STRADDLE);
  - the pins: each signal pin of the request exactly once, a met2 pin box, taller than wide, centred
    on a site centre exactly; no other pin;
  - the taps: every transistor's diffusion (diff under poly) within the tap reach (limits.toml) of a
    tap of its kind: an NMOS (outside the n-well) of a p+ tap (tap and psdm) outside the n-well, a
    PMOS of an n+ tap (tap and nsdm) in it; the distance is Euclidean, compared exactly in database
    units.

What is expected (the sites, the pins, the limits) comes from the request; everything measured from
the GDS.
"""
from __future__ import annotations

import tomllib
from pathlib import Path

import klayout.db as db

from ...kit.layers import IMPLANT_ENCLOSURE, LAYERS, NWELL_ENCLOSURE, PIN_PURPOSE
from .cells import GROUND, POWER, cell
from .layout import NWELL_SIDE, RAIL_W, SITE, TAP_W, row

HERE = Path(__file__).resolve().parent
# how far a shape may reach past an edge (um): past the bottom and top edges the tap strips' implants
# and the n-well over the n+ tap; past the side edges the n-well only
STRADDLE_Y = max(RAIL_W / 2, TAP_W / 2 + IMPLANT_ENCLOSURE, TAP_W / 2 + NWELL_ENCLOSURE)
STRADDLE_X = NWELL_SIDE
DRAWN = ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3",
         "nsdm", "psdm", "npc", "hvi", "capm", "dnwell", (125, 44))       # (125, 44): lvtn


def limits() -> dict[str, dict]:
    return {r["name"]: r for r in tomllib.loads((HERE / "limits.toml").read_text())["limit"]}


def expect_from(c) -> dict:
    """What the rule holds a cell's layout to, from its request."""
    i = c.info
    cd = cell(i["cell"])
    return {"kind": "stdcell", "cell": cd.name, "sites": i["sites"], "site_um": SITE,
            "row_height_um": row().height, "rail_w_um": RAIL_W,
            "pins": {p: d for p, d in cd.pins.items()},
            "tap_reach_um": limits()["tap_reach"]["max"], "pin_grid_um": limits()["pin_grid"]["max"]}


def _nm(v: float, dbu: float) -> int:
    return int(round(v / dbu))


def _region(ly: db.Layout, top: db.Cell, layer) -> db.Region:
    spec = LAYERS[layer] if isinstance(layer, str) else layer
    idx = ly.find_layer(*spec)
    return db.Region() if idx is None else db.Region(top.begin_shapes_rec(idx)).merged()


def pin_boxes(ly: db.Layout, top: db.Cell) -> list[tuple[str, str, db.Box]]:
    """(label, metal, box) of every pin-purpose box that a pin-purpose text names."""
    out = []
    for metal, purpose in PIN_PURPOSE.items():
        idx = ly.find_layer(*purpose)
        if idx is None:
            continue
        shapes = list(top.shapes(idx).each())
        boxes = [s.box for s in shapes if s.is_box()]
        for s in shapes:
            if not s.is_text():
                continue
            p = s.text.trans.disp
            inside = [b for b in boxes if b.contains(db.Point(p.x, p.y))]
            for b in inside:
                out.append((s.text.string, metal, b))
    return sorted(out, key=lambda t: (t[0], t[1], t[2].left, t[2].bottom))


def _box_gap2(a: db.Box, b: db.Box) -> int:
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dx * dx + dy * dy


def _rects(r: db.Region) -> list[db.Box]:
    return [p.bbox() for p in r.decompose_trapezoids_to_region().each()]


def tap_distances(ly: db.Layout, top: db.Cell) -> dict[str, list[tuple]]:
    """Each transistor diffusion (box, distance um, distance squared in database units; the distances
    None: no tap of its kind at all) to the nearest tap of its kind, by polarity "n" / "p"."""
    diff, poly, tap = (_region(ly, top, n) for n in ("diff", "poly", "tap"))
    nsdm, psdm, nwell = (_region(ly, top, n) for n in ("nsdm", "psdm", "nwell"))
    actives = diff.interacting(poly)
    taps = {"n": _rects(((tap & psdm) - nwell).merged()), "p": _rects(((tap & nsdm) & nwell).merged())}
    groups = {"n": actives.not_interacting(nwell), "p": actives.interacting(nwell)}
    out = {}
    for pol, act in groups.items():
        rows = []
        for poly_ in act.each():
            pieces = _rects(db.Region(poly_))
            d2 = min((_box_gap2(a, t) for a in pieces for t in taps[pol]), default=None)
            rows.append((poly_.bbox(), None if d2 is None else d2 ** 0.5 * ly.dbu, d2))
        out[pol] = rows
    return out


def stdcell_check(ly: db.Layout, top: db.Cell, expect: dict) -> tuple[dict, list[str]]:
    dbu = ly.dbu
    problems: list[str] = []
    figures: dict = {}
    site = _nm(expect["site_um"], dbu)

    # --- the outline, from the rails
    pins = pin_boxes(ly, top)
    rails = {n: [b for lab, m, b in pins if lab == n and m == "met1"] for n in (GROUND, POWER)}
    for n, bs in rails.items():
        if len(bs) != 1:
            problems.append(f"{len(bs)} {n} rails (met1 pin boxes labelled {n}); one expected")
    if problems:
        return figures, problems
    gnd, pwr = rails[GROUND][0], rails[POWER][0]
    x0, x1 = gnd.left, gnd.right
    y0, y1 = gnd.center().y, pwr.center().y
    outline = db.Box(x0, y0, x1, y1)
    figures["outline_um"] = [round(v * dbu, 4) for v in (x0, y0, x1, y1)]
    if (pwr.left, pwr.right) != (x0, x1):
        problems.append(f"the rails do not both run the full width: VGND {gnd.left * dbu:.3f}..{gnd.right * dbu:.3f}, "
                        f"VPWR {pwr.left * dbu:.3f}..{pwr.right * dbu:.3f} um")
    met1 = _region(ly, top, "met1")
    for n, b in ((GROUND, gnd), (POWER, pwr)):
        if b.height() != _nm(expect["rail_w_um"], dbu):
            problems.append(f"the {n} rail is {b.height() * dbu:.3f} um wide, the row's rails {expect['rail_w_um']:g} um")
        if not (db.Region(b) - met1).is_empty():
            problems.append(f"the {n} rail's pin box is not covered by met1 over its whole length")
    width, height = x1 - x0, y1 - y0
    whole, rest = divmod(width, site)
    figures["sites"] = whole if not rest else round(width / site, 4)
    figures["row_height_um"] = round(height * dbu, 4)
    if rest:
        problems.append(f"the outline is {width * dbu:.3f} um wide: not a whole number of {expect['site_um']:g} um sites")
    elif whole != expect["sites"]:
        problems.append(f"the outline is {whole} sites wide, {expect['sites']} asked")
    if height != _nm(expect["row_height_um"], dbu):
        problems.append(f"the outline is {height * dbu:.3f} um tall, the row {expect['row_height_um']:g} um")

    # --- everything inside it, or straddling an edge symmetrically and no further than the row draws
    sy, sx = _nm(STRADDLE_Y, dbu), _nm(STRADDLE_X, dbu)
    limit_box = outline.enlarged(sx, sy)
    big = 10 ** 9
    beyond = {"bottom": (db.Box(-big, -big, big, y0), db.Trans(db.Trans.M0, db.Vector(0, 2 * y0))),
              "top": (db.Box(-big, y1, big, big), db.Trans(db.Trans.M0, db.Vector(0, 2 * y1))),
              "left": (db.Box(-big, -big, x0, big), db.Trans(db.Trans.M90, db.Vector(2 * x0, 0))),
              "right": (db.Box(x1, -big, big, big), db.Trans(db.Trans.M90, db.Vector(2 * x1, 0)))}
    for layer in DRAWN:
        reg = _region(ly, top, layer)
        if reg.is_empty():
            continue
        name = layer if isinstance(layer, str) else "lvtn"
        if not (reg - db.Region(limit_box)).is_empty():
            problems.append(f"{name} reaches past the outline by more than the row's straddle "
                            f"({STRADDLE_X:g} um at the sides, {STRADDLE_Y:g} um at the rails)")
            continue
        for edge, (half, mirror) in beyond.items():
            out = reg & db.Region(half)
            if out.is_empty():
                continue
            if edge in ("left", "right") and name != "nwell":
                problems.append(f"{name} crosses the {edge} edge (only the n-well straddles the side edges)")
            elif not (out.transformed(mirror) - reg).is_empty():
                problems.append(f"{name} straddles the {edge} edge unsymmetrically: its part beyond the edge, "
                                "mirrored, is not inside the cell's own")

    # --- the pins
    want = expect["pins"]
    sig = [(lab, m, b) for lab, m, b in pins if lab not in (GROUND, POWER)]
    seen: dict[str, int] = {}
    on_grid = 0
    for lab, m, b in sig:
        seen[lab] = seen.get(lab, 0) + 1
        if lab not in want:
            problems.append(f"pin {lab} is not a pin of the cell ({', '.join(want) or 'none'})")
            continue
        if m != "met2":
            problems.append(f"pin {lab} is on {m}; signal pins are met2 lines")
        if b.height() <= b.width():
            problems.append(f"pin {lab} is {b.width() * dbu:.3f} x {b.height() * dbu:.3f} um: not a vertical line")
        cx2 = b.left + b.right - 2 * x0          # twice the centre, from the outline's left edge
        off2 = (cx2 - site) % (2 * site)          # twice the distance past a site centre
        off = min(off2, 2 * site - off2) / 2
        if off > _nm(expect["pin_grid_um"], dbu):
            problems.append(f"pin {lab} is centred {off * dbu * 1e3:.1f} nm off the site grid (x = "
                            f"{(b.left + b.right) / 2 * dbu:.4f} um)")
        else:
            on_grid += 1
    for p in want:
        if seen.get(p, 0) != 1:
            problems.append(f"pin {p} appears {seen.get(p, 0)} times; once expected")
    figures["pins_on_grid"] = on_grid

    # --- the taps
    reach = _nm(expect["tap_reach_um"], dbu)
    dist = tap_distances(ly, top)
    worst = {}
    kind_name = {"n": ("NMOS", "p+ tap outside the n-well"), "p": ("PMOS", "n+ tap in the n-well")}
    for pol, rows in dist.items():
        what, tap_name = kind_name[pol]
        ds = [d for _, d, _ in rows if d is not None]
        worst[pol] = round(max(ds), 4) if ds else None
        for b, d, d2 in rows:
            where = f"({b.center().x * dbu:.3f}, {b.center().y * dbu:.3f}) um"
            if d2 is None:
                problems.append(f"{what} at {where}: no {tap_name} in the cell")
            elif d2 > reach * reach:
                problems.append(f"{what} at {where} is {d:.4f} um from the nearest {tap_name}, "
                                f"beyond the tap reach {expect['tap_reach_um']:g} um")
    figures["tap_distance_max_um"] = {"nmos": worst.get("n"), "pmos": worst.get("p")}
    figures["tap_reach_um"] = expect["tap_reach_um"]
    figures["transistor_diffusions"] = {"nmos": len(dist["n"]), "pmos": len(dist["p"])}
    return figures, problems
