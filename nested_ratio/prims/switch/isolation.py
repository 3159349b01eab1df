"""The library's isolation rule: the ring rule extended to isolated wells, on the written GDS alone.

A switch's body is its source, not the substrate: it sits in a p-well of its own over a deep n-well
(dnwell, 64/18), closed at the sides by n-well. One deep n-well may hold several such p-wells, each a
hole of the n-well over it, each its own body node (the switch cell's wells on its source, on bf and
on vrep). The geometry step (signoff.geometry) runs this rule on every layout. For every deep n-well:

- its whole edge lies under one n-well whose holes (the isolated p-wells) lie over the deep n-well,
  overlapping the edge by NWELL_OVER_DNWELL_IN inside and NWELL_OVER_DNWELL_OUT outside (the kit's
  nwell.7 / nwell.5a; the mr deck's nwell.6), measured;
- the n-well carries n+ tap closing around every isolated p-well, and that tap is tied: its net
  (tap, licon, li and the metal stack up to met4) carries a label, the ring's rail;
- each isolated p-well holds a p+ body tap, tied to a labelled net (and, when the request says so,
  to the body net of the devices in it; two devices of different bodies never share one p-well);
- every NMOS active over it lies wholly inside one isolated p-well: not sticking out of the deep
  n-well (measured, nm), not under the n-well.

A request may name devices (`isolated`: name, model, polarity, gate, drain and source nets, body
net, ring net: the switch kind's geometry_expect). Each is found in the layout by its channels'
polarity, gate and source/drain nets. An NMOS must sit in an isolated p-well whose body tap is on
its body net: without a deep n-well under it its body is the substrate, which is what the message
says. A PMOS must sit in an n-well whose n+ tap is on its body net (a floating well is one too).
Without such a list, the devices over a deep n-well are checked and named by their place.
"""
from __future__ import annotations

import klayout.db as db

from ...kit.layers import LAYERS, NWELL_OVER_DNWELL_IN, NWELL_OVER_DNWELL_OUT
from ...signoff.geometry import find_units, stack_netlist
from ..guard_ring import _holes, _region

_FAR_UM = 10.0       # enclosures are measured up to this far


def _xy(p: db.Point, dbu: float) -> str:
    return f"({p.x * dbu:.3f}, {p.y * dbu:.3f}) um"


def _inside_point(poly: db.Polygon) -> db.Point:
    """A point inside `poly` (its first trapezoid's centre): a ring's own box centre lies in its hole."""
    return poly.decompose_trapezoids()[0].bbox().center()


def _min_enclosure(outer: db.Region, inner: db.Region, dbu: float) -> float | None:
    """How far `outer` encloses `inner` at the closest (um), when `inner` lies inside it; None if not."""
    if not (inner - outer).is_empty():
        return None
    pairs = outer.enclosing_check(inner, int(round(_FAR_UM / dbu)))
    d = [ep.distance() for ep in pairs.each()]
    return round(min(d) * dbu, 4) if d else _FAR_UM


def _protrusion_nm(piece: db.Region, dbu: float) -> float:
    """How far a region sticking out of another reaches (nm): the thickest of its pieces' boxes."""
    return max(min(p.bbox().width(), p.bbox().height()) for p in piece.each()) * dbu * 1e3


def netlist_view(ly: db.Layout, cell: db.Cell) -> tuple[db.Layout, db.Cell]:
    """The layout the rule extracts its nets from: the library's metal stack (signoff.geometry) knows
    no capm, so the via3 on a MiM's top plate (capm to met4) would join the top plate to the bottom
    plate's met3; a flat copy without those vias keeps the two plates apart. Without a MiM, the
    layout itself."""
    capm = _region(ly, cell, "capm")
    if capm.is_empty():
        return ly, cell
    out = db.Layout()
    out.dbu = ly.dbu
    top = out.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(-1, True)
    shapes = top.shapes(out.layer(*LAYERS["via3"]))
    kept = db.Region(shapes).not_interacting(capm)
    shapes.clear()
    shapes.insert(kept)
    return out, top


class _Actives:
    """The MOS actives of the layout (NMOS: n+ diff outside n-well; PMOS: p+ diff in n-well), each
    with the devices whose channels it holds (named from the request by polarity, gate and
    source/drain nets, otherwise by their place)."""

    def __init__(self, ly: db.Layout, cell: db.Cell, named: list[dict]):
        diff, poly, nsdm, psdm, nwell = (_region(ly, cell, n) for n in ("diff", "poly", "nsdm", "psdm", "nwell"))
        self.dbu = ly.dbu
        self.expected = {e["name"]: e for e in named}
        self.units = units = find_units(ly, cell)
        self.items = []        # (polygon, polarity, [device names], what a message calls it)
        self.found = set()
        self.polarity_of = {}  # unit -> n | p
        for pol, acts in (("n", diff.interacting(poly).interacting(nsdm).not_interacting(nwell)),
                          ("p", diff.interacting(poly).interacting(psdm).interacting(nwell))):
            for p in acts.each():
                names = []
                for u in units:
                    if p.inside(db.Point(u.x, u.y)):
                        self.polarity_of[u] = pol
                        n = self.name(u, pol)
                        if n not in names:
                            names.append(n)
                self.found.update(names)
                self.items.append((p, pol, names, self.label(names, p, pol)))

    def name(self, u, pol: str) -> str:
        for n, e in self.expected.items():
            if e.get("polarity", "n") == pol and {e["d"], e["s"]} == set(u.sd) and e.get("g", u.gate) == u.gate:
                return n
        return f"{pol}fet at {_xy(db.Point(u.x, u.y), self.dbu)}"

    def label(self, names: list[str], p: db.Polygon, pol: str = "n") -> str:
        """`M0 (nfet_01v8), active at ...` for the request's devices, else the active's place."""
        named = [n for n in names if n in self.expected]
        if not named:
            return f"the {pol}fet active at {_xy(p.bbox().center(), self.dbu)}"
        models = sorted({self.expected[n]["model"] for n in named})
        return f"{', '.join(named)} ({', '.join(models)}), active at {_xy(p.bbox().center(), self.dbu)}"

    def nmos(self):
        return [it for it in self.items if it[1] == "n"]


def isolation_problems(ly: db.Layout, cell: db.Cell, isolated: list[dict] | None = None) -> tuple[dict, list[str]]:
    """The isolation rule (see the module's docstring). Returns (figures, problems); both empty when
    the layout has no deep n-well and the request names no device."""
    dnw = _region(ly, cell, "dnwell")
    isolated = list(isolated or [])
    if dnw.is_empty() and not isolated:
        return {}, []
    ly, cell = netlist_view(ly, cell)
    dbu = ly.dbu
    nwell, tap, nsdm, psdm = (_region(ly, cell, n) for n in ("nwell", "tap", "nsdm", "psdm"))
    acts = _Actives(ly, cell, isolated)
    problems: list[str] = []
    wells = []
    nets = _TapNets(ly, cell)
    ntap = (tap & nsdm & nwell).merged()
    ptap = ((tap & psdm) - nwell).merged()
    inside_in = int(round(NWELL_OVER_DNWELL_IN / dbu))
    inside_out = int(round(NWELL_OVER_DNWELL_OUT / dbu))
    in_pwell: dict[str, str | None] = {}      # NMOS name -> the body net of the p-well it sits in
    for dp in dnw.each():
        d = db.Region(dp)
        over = [it for it in acts.nmos() if not (db.Region(it[0]) & d).is_empty()]
        names = [n for it in over for n in it[2]]
        who = "; ".join(it[3] for it in over) or f"the deep n-well at {_xy(dp.bbox().center(), dbu)}"
        fig = {"dnwell_um": [round(v * dbu, 3) for v in (dp.bbox().left, dp.bbox().bottom, dp.bbox().right,
                                                          dp.bbox().top)], "devices": names, "pwells": []}
        wells.append(fig)
        ring = nwell.interacting(d.edges())
        holes = _holes(ring).interacting(d)
        if holes.is_empty():
            problems.append(f"{who}: no closed n-well ring around its deep n-well (its edge must lie under "
                            "one n-well whose holes are the isolated p-wells)")
        else:
            hull = db.Region([db.Polygon(list(p.each_point_hull())) for p in ring.each()])
            fig["ring_over_dnwell_inside_um"] = into = _min_enclosure(d, holes, dbu)
            fig["ring_over_dnwell_outside_um"] = out = _min_enclosure(hull, d, dbu)
            band = d.sized(inside_out) - d.sized(-inside_in)
            uncovered = band - nwell
            if into is None or out is None or into < NWELL_OVER_DNWELL_IN - 1e-6 or \
                    out < NWELL_OVER_DNWELL_OUT - 1e-6 or not uncovered.is_empty():
                fin = "nothing (an isolated p-well reaches past it)" if into is None else f"{into:g} um"
                fout = "nothing (it reaches past the ring)" if out is None else f"{out:g} um"
                problems.append(
                    f"{who}: the n-well ring overlaps its deep n-well's edge by {fin} inside and {fout} outside; "
                    f"it must by {NWELL_OVER_DNWELL_IN:g} um inside and {NWELL_OVER_DNWELL_OUT:g} um outside "
                    "(nwell.7, nwell.5a)")
            taps = ntap.interacting(ring)
            if taps.is_empty():
                problems.append(f"{who}: the n-well ring around its deep n-well has no n+ tap")
            else:
                rnets = {nets.name(_inside_point(t)) for t in taps.each()}
                fig["ring_net"] = rnet = sorted(rnets, key=str)[0] if len(rnets) == 1 else sorted(map(str, rnets))
                want = {e.get("ring") for n in names if (e := acts.expected.get(n)) and e.get("ring")}
                if None in rnets:
                    problems.append(f"{who}: the n-well ring around its deep n-well is not tied: its tap's net "
                                    "reaches no label")
                elif len(rnets) > 1:
                    problems.append(f"{who}: the n-well ring's taps are on {', '.join(sorted(rnets))}, not one net")
                elif want and rnet not in want:
                    problems.append(f"{who}: the n-well ring around its deep n-well is tied to {rnet}, "
                                    f"not to {', '.join(sorted(want))}")
            tap_holes = _holes(taps)
            for hp in sorted(holes.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
                h = db.Region(hp)
                inside = [it for it in over if db.Region(it[0]).inside(h).count() == 1]
                hnames = [n for it in inside for n in it[2]]
                hwho = "; ".join(it[3] for it in inside) or f"the isolated p-well at {_xy(hp.bbox().center(), dbu)}"
                hb = hp.bbox()
                pfig = {"pwell_um": [round(v * dbu, 3) for v in (hb.left, hb.bottom, hb.right, hb.top)],
                        "devices": hnames}
                fig["pwells"].append(pfig)
                if not taps.is_empty() and h.inside(tap_holes).is_empty():
                    problems.append(f"{hwho}: the n+ tap around its isolated p-well is open (a gap): it does "
                                    "not close around the p-well")
                body = ptap & h
                want = {e["body"] for n in hnames if (e := acts.expected.get(n)) and e.get("body")}
                if len(want) > 1:
                    problems.append(f"{hwho}: one isolated p-well is one body node, but its devices ask for "
                                    f"bodies {', '.join(sorted(want))}")
                if body.is_empty():
                    problems.append(f"{hwho}: its isolated p-well holds no p+ body tap")
                    bnet = None
                else:
                    bnets = {nets.name(_inside_point(b)) for b in body.merged().each()}
                    pfig["body_net"] = bnet = sorted(bnets, key=str)[0] if len(bnets) == 1 else sorted(map(str, bnets))
                    if None in bnets:
                        problems.append(f"{hwho}: the body tap of its isolated p-well is tied to no labelled net")
                    elif len(bnets) > 1:
                        problems.append(f"{hwho}: the body taps of one isolated p-well are on "
                                        f"{', '.join(sorted(bnets))}")
                    elif want and bnet not in want:
                        problems.append(f"{hwho}: the body tap of its isolated p-well is on {bnet}, its body net "
                                        f"is {', '.join(sorted(want))}")
                for n in hnames:
                    in_pwell[n] = bnet if isinstance(bnet, str) else None
        for p, _, ns, lab in over:
            a = db.Region(p)
            out_of = a - d
            if not out_of.is_empty():
                problems.append(f"{lab}: sticks out of the deep n-well by {_protrusion_nm(out_of, dbu):.0f} nm")
            elif holes.is_empty() or a.inside(holes).is_empty():
                problems.append(f"{lab}: lies over the deep n-well but in no closed isolated p-well (under the "
                                "n-well, or its p-well open to the substrate)")
    for p, pol, ns, lab in acts.nmos():
        if (db.Region(p) & dnw).is_empty() and any(n in acts.expected for n in ns):
            problems.append(f"{lab}: no deep n-well under it: its body is the substrate, not an isolated p-well")
    # PMOS: each in an n-well whose n+ tap is on its body net
    nwells = []
    for p, pol, ns, lab in acts.items:
        if pol != "p":
            continue
        want = {acts.expected[n]["body"] for n in ns if n in acts.expected and acts.expected[n].get("body")}
        well = nwell.interacting(db.Region(p))
        wtaps = ntap.interacting(well)
        got = sorted({str(nets.name(_inside_point(t))) for t in wtaps.each()})
        nwells.append({"devices": [n for n in ns if n in acts.expected], "tap_nets": got})
        if not got:
            problems.append(f"{lab}: its n-well holds no n+ tap")
        elif "None" in got:
            problems.append(f"{lab}: the n+ tap of its n-well is tied to no labelled net")
        elif want and (len(got) != 1 or got[0] not in want):
            problems.append(f"{lab}: its n-well's tap is on {', '.join(got)}, its body net is "
                            f"{', '.join(sorted(want))}")
    for n, e in acts.expected.items():
        if n not in acts.found:
            problems.append(f"{n} ({e['model']}): no channel with gate {e.get('g', '?')} between {e['d']} and "
                            f"{e['s']} in the layout")
    return {"wells": wells, "nwells": nwells, "isolated_devices": sorted(acts.expected)}, problems


class _TapNets:
    """The nets of the taps through the metal stack, named by the labels (None: no label)."""

    def __init__(self, ly: db.Layout, cell: db.Cell):
        self.dbu = ly.dbu
        keep = {}

        def lower(l2n, mk):
            keep["tap"] = mk(LAYERS["tap"], "tap")
            return {"tap": keep["tap"]}

        self.l2n, _ = stack_netlist(ly, cell, lower)
        self.tap = keep["tap"]

    def name(self, at: db.Point) -> str | None:
        n = self.l2n.probe_net(self.tap, db.DPoint(at.x * self.dbu, at.y * self.dbu))
        if n is None:
            return None
        name = n.expanded_name()
        return None if not name or name.startswith("$") else name


def finger_rule(ly: db.Layout, cell: db.Cell, expect: dict) -> tuple[dict, list[str]]:
    """The switch kind's own rule: every MOS channel found in the layout is a finger of one of the
    request's devices (by polarity, gate and source/drain nets), and each device has the fingers
    asked."""
    ly, cell = netlist_view(ly, cell)
    acts = _Actives(ly, cell, expect.get("devices", expect.get("isolated", [])))
    per: dict[str, int] = {}
    for u, pol in acts.polarity_of.items():
        n = acts.name(u, pol)
        per[n] = per.get(n, 0) + 1
    problems = [f"{n} is no finger of the request's devices" for n in per if n not in acts.expected]
    total = sum(per.values())
    if total != expect["fingers"]:
        problems.append(f"{total} MOS fingers found in the layout, {expect['fingers']} asked")
    for n, e in acts.expected.items():
        if per.get(n, 0) != e.get("fingers", per.get(n, 0)) or not per.get(n):
            problems.append(f"{n}: {per.get(n, 0)} fingers found in the layout, {e.get('fingers', '>= 1')} asked")
    return {"fingers_found": total, "fingers_by_device": per}, problems
