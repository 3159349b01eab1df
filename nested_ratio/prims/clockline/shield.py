"""The library's shield rule: every clock line is shielded along its whole route. Run on every layout
(signoff.geometry.geometry, like the guard-ring rule); it finds nothing where there is no clock.

Clock and ground are found from the layout alone. A net is a *clock* when a text label on it (a
metal's label or pin purpose, kit.layers LABEL_PURPOSE / PIN_PURPOSE) matches CLOCK_NAME, and
*ground* when one matches GROUND_NAME; shapes belong to nets by connectivity (KLayout's
LayoutToNetlist, as signoff.geometry.find_units does).

Naming convention (the one place it is written):
    clock:  clk, clk_b, clkb, clk2, phi1, phi2_n ...   a name that starts with "clk" or "phi"
    ground: vss, vssa, gnd, gnd1 ...                   a name that starts with "vss" or "gnd"
(letters, digits and "_" may follow; case is ignored).

What is checked, on every metal (met1..met5) the clock has shapes on, along every edge of the clock's
metal (each point p of an edge, with the edge's outward normal n):
  - the shield: walking out from p along n, the first metal of that layer met within the reach R
    (limits.toml shield_reach) is ground. No metal within R, or another net's metal first, leaves p
    unshielded. The clock's own metal is seen through (it faces itself, not an aggressor).
  - the strip below: walking in from p along -n, under the clock, up to where the clock ends or R,
    the metal below (li under met1 ... met4 under met5) is ground all the way.
An *unshielded stretch* is a maximal interval of an edge where either fails. It fails the rule when
it is longer than the limit (limits.toml unshielded_max); one at the limit passes. Lengths are
exact, in database units (1 nm).
Not stretches:
  - what lies inside or on a clock pin box (a pin-purpose box holding a clock label, on any metal,
    seen from above): the clock leaves the shielded route there, through its pins (their end caps
    included);
  - at a concave corner of the clock (the inside of a bend), the first part of an edge runs into the
    channel between the other edge and that edge's shield: it is shielded by that shield, which the
    other edge's own check holds. So an edge's unshielded run that starts at a concave corner is not
    a stretch when it is no longer than the other edge's distance to its shield there.
A via landing pad of the clock on another metal is checked like any clock metal; being small, its
edges stay below the limit.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ...kit.layers import LABEL_PURPOSE, LAYERS, PIN_PURPOSE

CLOCK_NAME = re.compile(r"^(clk|phi)\w*$", re.IGNORECASE)
GROUND_NAME = re.compile(r"^(vss|gnd)\w*$", re.IGNORECASE)

LIMITS_FILE = Path(__file__).with_name("limits.toml")
METALS = ("met1", "met2", "met3", "met4", "met5")
BELOW = {"met1": "li", "met2": "met1", "met3": "met2", "met4": "met3", "met5": "met4"}
_CONDUCTORS = ("tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3",
               "met4", "via4", "met5")
_STACK = ("li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5")


def limits() -> dict[str, dict]:
    """limits.toml, by row name."""
    return {r["name"]: r for r in tomllib.loads(LIMITS_FILE.read_text())["limit"]}


def unshielded_max_um() -> float:
    return float(limits()["unshielded_max"]["max"])


def shield_reach_um() -> float:
    return float(limits()["shield_reach"]["max"])


def is_clock(name: str) -> bool:
    return bool(CLOCK_NAME.match(name))


def is_ground(name: str) -> bool:
    return bool(GROUND_NAME.match(name))


@dataclass
class Stretch:
    metal: str
    facing: str            # +x | -x | +y | -y: the side of the clock the edge faces
    at: int                # the edge's coordinate across (nm)
    start: int             # along the edge (nm)
    end: int
    why: set = field(default_factory=set)

    @property
    def length(self) -> int:
        return self.end - self.start

    def text(self, clocks: str, limit_um: float) -> str:
        across, along = ("y", "x") if self.facing[1] == "y" else ("x", "y")
        return (f"clock {clocks} on {self.metal}: unshielded stretch of {self.length / 1000:.3f} um, longer than "
                f"the limit {limit_um:.3f} um, along its edge facing {self.facing} at {across}={self.at / 1000:.3f} um "
                f"from {along}={self.start / 1000:.3f} to {self.end / 1000:.3f} um ({'; '.join(sorted(self.why))})")


def _texts(ly: db.Layout, cell: db.Cell) -> list[tuple[str, str, db.Point]]:
    """Every text label on a metal's label or pin purpose: (metal, string, position in dbu)."""
    out = []
    for metal in PIN_PURPOSE:               # the metals a clock line or its shield is drawn on
        for purpose in {LABEL_PURPOSE[metal], PIN_PURPOSE[metal]}:
            idx = ly.find_layer(*purpose)
            if idx is None:
                continue
            it = cell.begin_shapes_rec(idx)
            while not it.at_end():
                s = it.shape()
                if s.is_text():
                    t = s.text.transformed(it.trans())
                    out.append((metal, t.string, db.Point(t.x, t.y)))
                it.next()
    return out


def _pin_boxes(ly: db.Layout, cell: db.Cell, texts) -> list[db.Box]:
    """Pin-purpose boxes that hold a clock label of their metal."""
    out = []
    for metal in PIN_PURPOSE:
        idx = ly.find_layer(*PIN_PURPOSE[metal])
        if idx is None:
            continue
        pts = [p for m, s, p in texts if m == metal and is_clock(s)]
        if not pts:
            continue
        for poly in db.Region(cell.begin_shapes_rec(idx)).each():
            b = poly.bbox()
            if any(b.contains(p) for p in pts):
                out.append(b)
    return out


def _flat(ly: db.Layout, cell: db.Cell) -> tuple[db.Layout, db.Cell]:
    if not cell.child_cells():
        return ly, cell
    fl = db.Layout()
    fl.dbu = ly.dbu
    top = fl.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(-1, True)
    return fl, top


@dataclass
class _Nets:
    clock: dict          # metal -> Region
    ground: dict
    all: dict
    clock_names: list
    ground_names: list
    problems: list


def _nets(ly: db.Layout, cell: db.Cell, texts) -> _Nets:
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    cond = {}
    for name in _CONDUCTORS:
        cond[name] = l2n.make_layer(ly.layer(*LAYERS[name]), name)
        l2n.connect(cond[name])
    for lower in ("tap", "poly"):
        l2n.connect(cond[lower], cond["licon"])
    l2n.connect(cond["licon"], cond["li"])
    for a, b in zip(_STACK, _STACK[1:]):
        l2n.connect(cond[a], cond[b])
    l2n.extract_netlist()

    by_id: dict[int, tuple[db.Net, set]] = {}
    for metal, s, p in texts:
        net = l2n.probe_net(cond[metal], db.DPoint(p.x * ly.dbu, p.y * ly.dbu))
        if net is None:
            continue        # a label beside its metal names nothing
        by_id.setdefault(net.cluster_id, (net, set()))[1].add(s)
    problems = []
    clocks, grounds = [], []
    for net, names in by_id.values():
        c = sorted(n for n in names if is_clock(n))
        g = sorted(n for n in names if is_ground(n))
        if c and g:
            problems.append(f"clock net {','.join(c)} is also ground net {','.join(g)}: they are shorted")
        if c:
            clocks.append((net, c))
        elif g:
            grounds.append((net, g))
    regions = {}
    for role, nets in (("clock", clocks), ("ground", grounds)):
        regions[role] = {}
        for metal in ("li",) + METALS:
            r = db.Region()
            for net, _ in nets:
                r += l2n.shapes_of_net(net, cond[metal], True)
            regions[role][metal] = r.merged()
    all_ = {m: db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[m]))).merged() for m in ("li",) + METALS}
    return _Nets(regions["clock"], regions["ground"], all_, sorted({n for _, c in clocks for n in c}),
                 sorted({n for _, g in grounds for n in g}), problems)


def _pieces(region: db.Region, u, n, o_edge: int) -> list[tuple[int, int, int]]:
    """The region (already cut to a zone on one side of an edge) as boxes: (along lo, along hi,
    distance from the edge's line along n)."""
    out = []
    for poly in region.each():
        for tz in poly.decompose_trapezoids():
            b = tz.bbox()
            cs = [(b.left, b.bottom), (b.right, b.top)]
            al = sorted(c[0] * u[0] + c[1] * u[1] for c in cs)
            ac = sorted(c[0] * n[0] + c[1] * n[1] for c in cs)
            out.append((al[0], al[1], ac[0] - o_edge))
    return out


def _race(s0: int, s1: int, kinds: dict[str, list]) -> list[tuple[int, int, dict]]:
    """Elementary intervals of [s0, s1] with, for each kind, the nearest piece's distance (or None)."""
    cuts = {s0, s1}
    for pieces in kinds.values():
        for lo, hi, _ in pieces:
            cuts.update(v for v in (lo, hi) if s0 < v < s1)
    cuts = sorted(cuts)
    out = []
    for a, b in zip(cuts, cuts[1:]):
        near = {}
        for k, pieces in kinds.items():
            ds = [d for lo, hi, d in pieces if lo <= a and hi >= b]
            near[k] = min(ds) if ds else None
        out.append((a, b, near))
    return out


def _zone(p, q, n, depth: int) -> db.Region:
    xs = [p[0], q[0], p[0] + n[0] * depth, q[0] + n[0] * depth]
    ys = [p[1], q[1], p[1] + n[1] * depth, q[1] + n[1] * depth]
    return db.Region(db.Box(min(xs), min(ys), max(xs), max(ys)))


@dataclass
class _Edge:
    p: tuple
    q: tuple
    u: tuple
    n: tuple
    s0: int
    s1: int
    o: int
    side: list           # [(a, b, ground_dist, why or None)]: why None = shielded
    below: list          # [(a, b, why or None)]
    exempt: list = field(default_factory=list)   # [(a, b)]


def _side_status(e: _Edge, clock: db.Region, ground: db.Region, foreign: db.Region, reach: int, metal: str):
    z = _zone(e.p, e.q, e.n, reach + 1)      # + 1 nm: ground exactly at the reach is within it
    kinds = {"g": _pieces(ground & z, e.u, e.n, e.o), "f": _pieces(foreign & z, e.u, e.n, e.o)}
    out = []
    for a, b, near in _race(e.s0, e.s1, kinds):
        g, f = near["g"], near["f"]
        if g is not None and (f is None or g < f):
            out.append((a, b, g, None))
        elif f is not None:
            out.append((a, b, None, f"{metal} of another net between it and any shield"))
        else:
            out.append((a, b, None, f"no ground shield on {metal} within {reach / 1000:g} um beside it"))
    return out


def _below_status(e: _Edge, clock: db.Region, ground_below: db.Region, reach: int, metal: str):
    inward = (-e.n[0], -e.n[1])
    z = _zone(e.p, e.q, inward, reach)
    kinds = {"miss": _pieces((clock & z) - ground_below, e.u, inward, -e.o),
             "exit": _pieces(z - clock, e.u, inward, -e.o)}
    out = []
    for a, b, near in _race(e.s0, e.s1, kinds):
        m, x = near["miss"], near["exit"]
        if m is not None and (x is None or m < x):
            out.append((a, b, f"no ground strip on {BELOW[metal]} below it"))
        else:
            out.append((a, b, None))
    return out


def _contours(poly: db.Polygon):
    yield list(poly.each_point_hull())
    for i in range(poly.holes()):
        yield list(poly.each_point_hole(i))


def _end_run(side: list, from_start: bool) -> tuple[int, int | None]:
    """Length of the unshielded run at one end of an edge, and the ground distance just past it."""
    seq = side if from_start else list(reversed(side))
    run = 0
    for a, b, g, why in seq:
        if why is None:
            return run, g
        run += b - a
    return run, None


def _exempt_end(side: list, from_start: bool) -> list:
    """Mark the unshielded run at one end as shielded (a concave corner's channel)."""
    seq = list(side) if from_start else list(reversed(side))
    for i, (a, b, g, why) in enumerate(seq):
        if why is None:
            break
        seq[i] = (a, b, None, None)
    return seq if from_start else list(reversed(seq))


def measure(ly: db.Layout, cell: db.Cell, reach_um: float | None = None) -> dict | None:
    """The clock lines of a layout, their edges and unshielded stretches (None: no clock)."""
    texts = _texts(ly, cell)
    if not any(is_clock(s) for _, s, _ in texts):
        return None
    ly, cell = _flat(ly, cell)
    reach = int(round((shield_reach_um() if reach_um is None else reach_um) / ly.dbu))
    nets = _nets(ly, cell, texts)
    if not nets.clock_names:
        return None          # clock labels that lie on no metal name no net
    pins = _pin_boxes(ly, cell, texts)
    stretches: list[Stretch] = []
    edge_len = {}
    for metal in METALS:
        clock = nets.clock[metal]
        if clock.is_empty():
            continue
        ground = nets.ground[metal]
        foreign = nets.all[metal] - clock - ground
        ground_below = nets.ground[BELOW[metal]]
        total = 0
        for poly in clock.each():
            for pts in _contours(poly):
                pts = [(p.x, p.y) for p in pts]
                edges = []
                for k in range(len(pts)):
                    p, q = pts[k], pts[(k + 1) % len(pts)]
                    dx, dy = q[0] - p[0], q[1] - p[1]
                    if dx and dy:
                        stretches.append(Stretch(metal, "?", 0, 0, 0, {f"a non-Manhattan clock edge at {p}: not checked"}))
                        continue
                    u = ((dx > 0) - (dx < 0), (dy > 0) - (dy < 0))
                    n = (-u[1], u[0])          # outward: the metal lies right of the direction of travel
                    s0, s1 = p[0] * u[0] + p[1] * u[1], q[0] * u[0] + q[1] * u[1]
                    e = _Edge(p, q, u, n, s0, s1, p[0] * n[0] + p[1] * n[1], [], [])
                    e.side = _side_status(e, clock, ground, foreign, reach, metal)
                    e.below = _below_status(e, clock, ground_below, reach, metal)
                    for b in pins:
                        lo_o = min(b.left * n[0] + b.bottom * n[1], b.right * n[0] + b.top * n[1])
                        hi_o = max(b.left * n[0] + b.bottom * n[1], b.right * n[0] + b.top * n[1])
                        lo_s = min(b.left * u[0] + b.bottom * u[1], b.right * u[0] + b.top * u[1])
                        hi_s = max(b.left * u[0] + b.bottom * u[1], b.right * u[0] + b.top * u[1])
                        if lo_o <= e.o <= hi_o and max(lo_s, s0) < min(hi_s, s1):
                            e.exempt.append((max(lo_s, s0), min(hi_s, s1)))
                    edges.append(e)
                # the inside of a bend: each edge's run from the corner lies in the other's channel
                for k, e1 in enumerate(edges):
                    e2 = edges[(k + 1) % len(edges)]
                    if e1.q != e2.p or e1.u[0] * e2.u[1] - e1.u[1] * e2.u[0] <= 0:
                        continue       # not a concave corner (a left turn with the metal on the right)
                    r1, g1 = _end_run(e1.side, from_start=False)
                    r2, g2 = _end_run(e2.side, from_start=True)
                    if r1 and g2 is not None and r1 <= g2:
                        e1.side = _exempt_end(e1.side, from_start=False)
                    if r2 and g1 is not None and r2 <= g1:
                        e2.side = _exempt_end(e2.side, from_start=True)
                for e in edges:
                    total += (e.s1 - e.s0) - sum(b - a for a, b in _union(e.exempt))
                    stretches += _runs(e, metal)
        edge_len[metal] = total
    route_metal = max(edge_len, key=edge_len.get) if edge_len else None
    return {"clock_names": nets.clock_names, "ground_names": nets.ground_names, "problems": nets.problems,
            "stretches": stretches, "route_metal": route_metal,
            "route_length_nm": edge_len.get(route_metal, 0) / 2, "dbu": ly.dbu}


def _union(iv: list) -> list:
    out = []
    for a, b in sorted(iv):
        if out and a <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], b))
        else:
            out.append((a, b))
    return out


def _runs(e: _Edge, metal: str) -> list[Stretch]:
    """The maximal unshielded intervals of one edge, outside the clock's pin boxes."""
    cuts = sorted({a for a, *_ in e.side} | {b for _, b, *_ in e.side} | {a for a, *_ in e.below}
                  | {b for _, b, *_ in e.below} | {v for iv in e.exempt for v in iv if e.s0 < v < e.s1})
    exempt = _union(e.exempt)
    facing = {(1, 0): "+x", (-1, 0): "-x", (0, 1): "+y", (0, -1): "-y"}[e.n]
    out: list[Stretch] = []
    for a, b in zip(cuts, cuts[1:]):
        if any(lo <= a and b <= hi for lo, hi in exempt):
            continue
        why = {w for lo, hi, _, w in e.side if lo <= a and b <= hi and w} | \
              {w for lo, hi, w in e.below if lo <= a and b <= hi and w}
        if not why:
            continue
        if out and out[-1].end == a:
            out[-1].end = b
            out[-1].why |= why
        else:
            out.append(Stretch(metal, facing, e.o * (1 if e.n[0] + e.n[1] > 0 else -1), a, b, set(why)))
    # along coordinates are measured along u; report them as plain x or y
    for s in out:
        if e.u[0] + e.u[1] < 0:
            s.start, s.end = -s.end, -s.start
    return out


def shield_problems(layout: db.Layout, cell: db.Cell) -> tuple[dict, list[str]]:
    """The shield rule on a layout: ({}, []) when it holds no clock; else its figures and problems."""
    m = measure(layout, cell)
    if m is None:
        return {}, []
    limit_um = unshielded_max_um()
    limit = int(round(limit_um / m["dbu"]))
    clocks = ",".join(m["clock_names"])
    problems = list(m["problems"])
    bad = [s for s in m["stretches"] if s.facing == "?"]
    problems += [f"clock {clocks}: {next(iter(s.why))}" for s in bad]
    runs = [s for s in m["stretches"] if s.facing != "?"]
    problems += [s.text(clocks, limit_um) for s in runs if s.length > limit]
    if not m["ground_names"]:
        problems.append(f"clock {clocks}: no ground net (a label {GROUND_NAME.pattern}) in the layout to shield it")
    longest = max((s.length for s in runs), default=0)
    figures = {"clock_nets": m["clock_names"], "ground_nets": m["ground_names"], "route_metal": m["route_metal"],
               "route_length_um": round(m["route_length_nm"] * m["dbu"], 4),
               "longest_unshielded_um": round(longest * m["dbu"], 4),
               "unshielded_stretches": len(runs), "unshielded_max_um": limit_um,
               "shield_reach_um": shield_reach_um()}
    return figures, problems
