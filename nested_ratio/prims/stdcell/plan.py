"""Where a cell's transistors stand and how its nets are routed, before anything is drawn: pure data.

The cell is a row of columns, NMOS at the bottom and PMOS at the top of each. A column holds one NMOS
and one PMOS of the same gate net where the table has such a pair (one met2 line joins their two gate
contacts), else one of each with different gates (two met2 lines, one from each side), else one device
alone. A column of one-finger devices is three sites wide: its gate's met2 line on the middle site,
the source/drain strips' met2 lines on the sites left and right of it. A column of two-finger devices
(inv_x2) is five sites wide: the shared drain on the middle site, the gate on the site beside it.

Positions are site indices k (x = SITE/2 + k SITE in the cell). At each site the channel between the
rows holds at most one met2 line coming up from the NMOS row (its `b` net) and one coming down from the
PMOS row (its `t` net). A net with lines at more than one site gets a horizontal met1 track in the
channel; a line meets its net's track with a via. Tracks are given by the left-edge algorithm with the
vertical constraints (where a site holds b and t lines of different nets, b's track must lie below
t's, so the two lines do not meet). A net whose only lines are one b and one t line at the same site
needs no track: one line joins them.

Which strip of a one-finger device is its drain (`flip`) and the order of the columns are chosen by a
seeded local search that minimises the tracks, then the track length: the same table gives the same
plan every time.
"""
from __future__ import annotations

import random
from dataclasses import dataclass, field
from functools import lru_cache

from ...errors import NestedError
from .cells import GROUND, POWER, CellDef, DevRow, cell

SEARCH_STEPS = 250        # local-search moves a seed, per column (the flip-flops settle within about 2000)
SEARCH_SEEDS = (1, 2)     # the best plan over these seeds is taken
NF_DRAWN = (1, 2)         # fingers a device the layout draws


def is_n(d: DevRow) -> bool:
    return d.model.startswith("nfet")


@dataclass(frozen=True)
class Column:
    n: DevRow | None
    p: DevRow | None

    @property
    def devices(self) -> tuple:
        return tuple(d for d in (self.n, self.p) if d is not None)

    @property
    def fingers(self) -> int:
        return max(d.nf for d in self.devices)

    @property
    def sites(self) -> int:
        """Three sites for one-finger devices (gate line in the middle, a strip line each side), five
        for two fingers (drain line in the middle, gate line beside it)."""
        return 3 if self.fingers == 1 else 5

    @property
    def shared_gate(self) -> bool:
        return self.n is not None and self.p is not None and self.n.g == self.p.g


@dataclass
class Plan:
    cell: str
    columns: list[Column]                 # left to right
    first_site: list[int]                 # each column's leftmost site
    flip: dict[str, bool]                 # device -> drain on the right (one finger)
    slots: dict[int, dict[str, str]]      # site -> {"b": net, "t": net}
    track: dict[str, int]                 # net -> track index (0 lowest)
    tracks: int
    sites: int
    wire_sites: int                       # the tracks' total length, in sites

    def centre(self, j: int) -> int:
        return self.first_site[j] + self.columns[j].sites // 2

    def gate_site(self, j: int) -> int:
        """The site of column j's gate line(s)."""
        return self.centre(j) + (1 if self.columns[j].fingers == 2 else 0)

    def strip_sites(self, j: int, d: DevRow) -> tuple[int, int] | None:
        """One-finger device: the sites of its left and right strips' lines."""
        c = self.centre(j)
        return (c - 1, c + 1) if d.nf == 1 else None

    def strip_nets(self, d: DevRow) -> tuple[str, str]:
        """One-finger device: (left strip's net, right strip's net)."""
        return (d.s, d.d) if self.flip[d.name] else (d.d, d.s)


def pair_columns(c: CellDef) -> list[Column]:
    """Columns in the table's order: each NMOS with the first free PMOS of its gate net; the NMOS left
    over each with a PMOS left over; then the rest alone."""
    ns = [d for d in c.devices if is_n(d)]
    ps = [d for d in c.devices if not is_n(d)]
    for d in c.devices:
        if d.nf not in NF_DRAWN:
            raise NestedError(f"{c.name}.{d.name}: nf={d.nf}; the cell layout draws {NF_DRAWN} fingers a device")
    cols: list[list] = []
    used: set[str] = set()
    for n in ns:
        p = next((p for p in ps if p.name not in used and p.g == n.g and p.nf == n.nf), None)
        if p is not None:
            used.add(p.name)
        cols.append([n, p])
    left = [p for p in ps if p.name not in used]
    for col in cols:
        if col[1] is None and left and left[0].nf == col[0].nf == 1:
            col[1] = left.pop(0)
    cols += [[None, p] for p in left]
    out = [Column(n, p) for n, p in cols]
    for col in out:
        if col.fingers == 2:
            _check_two_finger(c, col)
    return out


def _check_two_finger(c: CellDef, col: Column) -> None:
    """A two-finger column is drawn as one NMOS and one PMOS of one gate net, each with its source on its
    rail (the two outer strips) and its drain in the middle."""
    if not col.shared_gate or any(d.nf != 2 for d in col.devices):
        raise NestedError(f"{c.name}: a two-finger device is drawn only beside one of the other polarity, "
                          f"two fingers and the same gate ({', '.join(d.name for d in col.devices)})")
    for d in col.devices:
        rail = GROUND if is_n(d) else POWER
        if d.s != rail or d.d == rail:
            raise NestedError(f"{c.name}.{d.name}: a two-finger device is drawn with its source on {rail} "
                              f"(the outer strips) and its drain in the middle; the table gives d={d.d} s={d.s}")


def _slots(cols: list[Column], order: list[int], flip: dict) -> tuple[dict, list[int], int]:
    slots: dict[int, dict[str, str]] = {}
    first, s = [], 0
    for j in order:
        col = cols[j]
        first.append(s)
        c = s + col.sites // 2
        if col.fingers == 2:
            g = c + 1
            for side, d in (("b", col.n), ("t", col.p)):
                slots.setdefault(c, {})[side] = d.d
                slots.setdefault(g, {})[side] = d.g
        else:
            for side, d, rail in (("b", col.n, GROUND), ("t", col.p, POWER)):
                if d is None:
                    continue
                left, right = (d.s, d.d) if flip[d.name] else (d.d, d.s)
                for k, net in ((c - 1, left), (c + 1, right)):
                    if net != rail:
                        slots.setdefault(k, {})[side] = net
                slots.setdefault(c, {})[side] = d.g
        s += col.sites
    return slots, first, s


def route(slots: dict[int, dict[str, str]]) -> tuple[dict[str, int], int, int] | None:
    """Tracks by the constrained left-edge algorithm: (net -> track, tracks, wire length in sites), or
    None when the vertical constraints form a cycle (this plan cannot be routed in one channel)."""
    pos: dict[str, set[int]] = {}
    for k, sd in slots.items():
        for net in sd.values():
            pos.setdefault(net, set()).add(k)
    span = {}
    for net, ks in pos.items():
        if len(ks) == 1:
            sd = slots[next(iter(ks))]
            if sd.get("b") == net and sd.get("t") == net:
                continue                    # one line from the NMOS to the PMOS: no track
        span[net] = (min(ks), max(ks))
    below = {n: set() for n in span}
    for sd in slots.values():
        b, t = sd.get("b"), sd.get("t")
        if b is not None and t is not None and b != t:
            below[t].add(b)
    track: dict[str, int] = {}
    todo = sorted(span, key=lambda n: (span[n], n))
    t = 0
    while todo:
        last = None
        for n in todo:
            if all(b in track for b in below[n]) and (last is None or span[n][0] > last):
                track[n] = t
                last = span[n][1]
        placed = [n for n in todo if n in track]
        if not placed:
            return None
        todo = [n for n in todo if n not in track]
        t += 1
    return track, t, sum(b - a for a, b in span.values())


def _cost(cols, order, flip):
    slots, first, sites = _slots(cols, order, flip)
    r = route(slots)
    if r is None:
        return (10 ** 6, 0), None
    return (r[1], r[2]), (slots, first, sites, r)


def _search(c: CellDef, cols: list[Column], seed: int):
    rng = random.Random(seed)
    flippable = [d.name for col in cols for d in col.devices if d.nf == 1]
    order = list(range(len(cols)))
    flip = {d.name: False for col in cols for d in col.devices}
    cur, res = _cost(cols, order, flip)
    best = (cur, order[:], dict(flip), res)
    for _ in range(SEARCH_STEPS * len(cols) if len(cols) > 1 or flippable else 0):
        o, f = order[:], dict(flip)
        if len(o) > 1 and (not flippable or rng.random() < 0.5):
            a, b = rng.sample(range(len(o)), 2)
            o[a], o[b] = o[b], o[a]
        elif flippable:
            d = rng.choice(flippable)
            f[d] = not f[d]
        cc, r = _cost(cols, o, f)
        if cc <= cur:
            order, flip, cur = o, f, cc
            if cc < best[0]:
                best = (cc, o[:], dict(f), r)
    return best


@lru_cache(maxsize=None)
def plan(name: str) -> Plan:
    """The cell's plan (cached: the search is deterministic)."""
    c = cell(name)
    cols = pair_columns(c)
    if not cols:
        return Plan(name, [], [], {}, {}, {}, 0, 0, 0)
    best = min((_search(c, cols, s) for s in SEARCH_SEEDS), key=lambda b: b[0])
    cost, order, flip, res = best
    if res is None:
        raise NestedError(f"{name}: no column order and strip orientation routes in one channel")
    slots, first, sites, (track, tracks, wire) = res
    return Plan(name, [cols[j] for j in order], first, flip, slots, track, tracks, sites, wire)


@dataclass
class Line:
    """One met2 line of the channel at a site: from its lower end (`lo`) to its upper end (`hi`), each
    a terminal ("n": the NMOS row's contact, "p": the PMOS row's) or a track index."""
    site: int
    net: str
    lo: object
    hi: object
    extra_tracks: tuple = field(default_factory=tuple)   # tracks it crosses and lands on (a via each)


def lines(p: Plan) -> list[Line]:
    """The channel's met2 lines, site by site."""
    out = []
    for k in sorted(p.slots):
        sd = p.slots[k]
        b, t = sd.get("b"), sd.get("t")
        if b is not None and b == t:
            lands = (p.track[b],) if b in p.track else ()
            out.append(Line(k, b, "n", "p", lands))
            continue
        if b is not None:
            out.append(Line(k, b, "n", p.track[b]))
        if t is not None:
            out.append(Line(k, t, p.track[t], "p"))
    return out
