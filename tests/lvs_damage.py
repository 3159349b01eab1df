"""Damages of an LVS reference netlist (the netlist LVS compares the extracted layout with), applied
by the tests to a copy of it, never by the library: one device's W or L moved to just past or just
inside the netgen setup's tolerance, or two ports of the top `.subckt` line swapped.

"One device" is one device as netgen compares it. The kit's setup (read here, never retyped) merges
parallel devices (MOS: W adds, L must agree), chains series resistors (L adds, W must agree) and
ignores nf and mult; xschem's `m=` is parallel copies. So the damage scales every member of the
chosen device's group by the same ratio: whether a property adds or must agree, the group's
compared value then moves by exactly that ratio. A group taken too wide only scales more devices
by the same ratio (each still compared at that ratio); one taken too narrow would show as a case
that does not fail where it must (the tests hold both sides).

netgen's relative difference of a property is taken against the mean of the two values,
2|a-b|/(a+b) (tests/test_lvs_damage.py confirms it on a one-device pair), so a change by the ratio
(1 + r/2)/(1 - r/2) is a relative difference of exactly r.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from nested_ratio.spice import cards

PAST, INSIDE = 1.001, 0.999       # the relative difference as a fraction of the tolerance


def ratio(r: float) -> float:
    """The factor that moves a value by a relative difference r, as netgen measures it."""
    return (1 + r / 2) / (1 - r / 2)


def relative_difference(a: float, b: float) -> float:
    """netgen's relative difference of two property values: against their mean."""
    return 2 * abs(a - b) / (a + b)


# ---------------------------------------------------------------------------------------------
# the kit's netgen setup


@dataclass
class DeviceClass:
    """What the kit's setup says of one device model, for circuit1 (circuit2 is set the same)."""
    tolerance: dict[str, float] = field(default_factory=dict)   # property (lower case) -> tolerance
    series: bool = False                                        # series devices are chained
    permute: list[tuple[int, int]] = field(default_factory=list)  # pins (1-based) netgen may swap


def setup_classes(setup: Path) -> dict[str, DeviceClass]:
    """Every device model the setup file lists, with its tolerances, series merging and permutable
    pins: the file sets them in blocks (`set devices {}`, `lappend devices ...`, then `foreach dev
    $devices { property "-circuit1 $dev" ... }`)."""
    out: dict[str, DeviceClass] = {}
    devs: list[str] = []
    for raw in Path(setup).read_text().splitlines():
        ln = raw.strip()
        if m := re.match(r"set devices \{(.*)\}$", ln):
            devs = m.group(1).split()
            for d in devs:
                out.setdefault(d, DeviceClass())
        elif ln.startswith("lappend devices "):
            new = ln.split()[2:]
            devs += new
            for d in new:
                out.setdefault(d, DeviceClass())
        elif m := re.match(r'property "-circuit1 \$dev" tolerance (.*)$', ln):
            tol = {k.lower(): float(v) for k, v in re.findall(r"\{(\w+)\s+([0-9.eE+-]+)\}", m.group(1))}
            for d in devs:
                out[d].tolerance.update(tol)
        elif re.match(r'property "-circuit1 \$dev" series enable$', ln):
            for d in devs:
                out[d].series = True
        elif m := re.match(r'permute "-circuit1 \$dev" (\d+) (\d+)$', ln):
            for d in devs:
                out[d].permute.append((int(m.group(1)), int(m.group(2))))
    if not any(c.tolerance for c in out.values()):
        raise ValueError(f"{setup}: no device tolerance found (the setup file's form is not the one read here)")
    return out


# ---------------------------------------------------------------------------------------------
# the reference netlist


@dataclass
class Card:
    """One element card of a subcircuit: a kit device or an instance of another subcircuit."""
    index: int                     # its place in the netlist's cards
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]         # key (lower case) -> value text


@dataclass
class Subckt:
    name: str
    pins: list[str]
    cards: list[Card] = field(default_factory=list)


def parse(text: str, classes: dict[str, DeviceClass]) -> tuple[list[str], dict[str, Subckt]]:
    """The netlist's cards and its subcircuits. Every element card must be a kit device of the
    setup or an instance of a subcircuit of the file: anything else stops the damage (what is not
    understood is not damaged)."""
    all_cards = cards(text)
    subckts: dict[str, Subckt] = {}
    cur = None
    for i, c in enumerate(all_cards):
        tok = c.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            cur = subckts[tok[1]] = Subckt(tok[1], [t for t in tok[2:] if "=" not in t])
        elif head == ".ends":
            cur = None
        elif cur is not None and not head.startswith("."):
            if head[0] != "x":
                raise ValueError(f"card {c!r} of .subckt {cur.name}: only X cards are read here")
            pos = [t for t in tok if "=" not in t]
            params = dict(t.split("=", 1) for t in tok if "=" in t)
            cur.cards.append(Card(i, pos[0], pos[1:-1], pos[-1], {k.lower(): v for k, v in params.items()}))
    for s in subckts.values():
        for c in s.cards:
            if c.model not in classes and c.model not in subckts:
                raise ValueError(f"{c.name} in .subckt {s.name}: {c.model} is neither a device of the kit's "
                                 "netgen setup nor a subcircuit of the netlist")
    return all_cards, subckts


def instance_counts(subckts: dict[str, Subckt], top: str) -> dict[str, int]:
    """How many times each subcircuit stands in the flattened top cell (an instance's m= counted)."""
    counts: dict[str, int] = {}

    def walk(name: str, k: int) -> None:
        counts[name] = counts.get(name, 0) + k
        for c in subckts[name].cards:
            if c.model in subckts:
                walk(c.model, k * int(float(c.params.get("m", "1"))))
    walk(top, 1)
    return counts


def _value(card: Card, prop: str) -> float:
    try:
        return float(card.params[prop])
    except ValueError:
        raise ValueError(f"{card.name}: {prop.upper()}={card.params[prop]} is not a number") from None


@dataclass
class Group:
    """One device as netgen compares it: its members' cards in one subcircuit."""
    subckt: str
    model: str
    members: list[Card]


def choose(subckts: dict[str, Subckt], top: str, prop: str, classes: dict[str, DeviceClass]) -> Group | None:
    """The device whose `prop` (w or l) is damaged: a MOSFET if the cell has one, else a MiM cap,
    else a resistor; one whose model has a tolerance for `prop` and whose card carries it; in a
    subcircuit that stands once in the flattened cell (so one card is one device), the top cell
    first; a dummy (every pin on one net) last. None when no device carries `prop`."""
    counts = instance_counts(subckts, top)
    order = [top] + [n for n in subckts if n != top]
    kind = {4: 0, 2: 1, 3: 2}        # pins: MOSFET (d g s b), MiM (c0 c1), resistor (r0 r1 sub)
    found = [(kind.get(len(c.nodes), 3), len(set(c.nodes)) == 1, order.index(s), c.index, s, c)
             for s in order if counts.get(s) == 1 for c in subckts[s].cards
             if c.model in classes and prop in classes[c.model].tolerance and prop in c.params]
    if not found:
        return None
    *_, s, seed = min(found, key=lambda f: f[:4])
    return Group(s, seed.model, _group(subckts[s], seed, classes[seed.model]))


def _group(sub: Subckt, seed: Card, cls: DeviceClass) -> list[Card]:
    """The seed's parallel and (for a series device) series companions, as the kit's setup merges
    them: same model; in parallel, the same nets (pins netgen may swap taken either way) and the
    same L; in series, joined at a net of the subcircuit that no pin, and nothing else, touches."""
    same = [c for c in sub.cards if c.model == seed.model]
    swaps = list(cls.permute) + ([(1, 2)] if cls.series else [])

    def key(c: Card):
        nodes = list(c.nodes)
        for i, j in swaps:
            a, b = sorted((nodes[i - 1], nodes[j - 1]))
            nodes[i - 1], nodes[j - 1] = a, b
        return tuple(nodes), c.params.get("l")

    parent = {c.name: c.name for c in same}

    def find(n: str) -> str:
        while parent[n] != n:
            n = parent[n]
        return n

    def join(a: str, b: str) -> None:
        parent[find(a)] = find(b)

    by_key: dict = {}
    for c in same:
        by_key.setdefault(key(c), []).append(c.name)
    for names in by_key.values():
        for n in names[1:]:
            join(names[0], n)
    if cls.series:
        touches: dict[str, list[tuple[str, int]]] = {}
        for c in sub.cards:
            for k, n in enumerate(c.nodes):
                touches.setdefault(n, []).append((c.name, k if c.model == seed.model else -1))
        for n, t in touches.items():
            if n not in sub.pins and len(t) == 2 and all(k in (0, 1) for _, k in t):
                join(t[0][0], t[1][0])
    root = find(seed.name)
    return [c for c in same if find(c.name) == root]


# ---------------------------------------------------------------------------------------------
# the damages: each returns the damaged copy's text and what was changed


def scale(text: str, top: str, prop: str, fraction: float,
          classes: dict[str, DeviceClass]) -> tuple[str, dict] | None:
    """The netlist with `prop` (w or l) of one device (choose, its whole group) moved by a relative
    difference of `fraction` times the setup's tolerance for that device; and what changed. None
    when no device of the cell carries `prop`."""
    all_cards, subckts = parse(text, classes)
    g = choose(subckts, top, prop, classes)
    if g is None:
        return None
    f = ratio(fraction * classes[g.model].tolerance[prop])
    old = [_value(c, prop) for c in g.members]
    new = [v * f for v in old]
    for c, v in zip(g.members, new):
        all_cards[c.index] = re.sub(rf"(?i)(\s{prop}=)\S+", lambda m: f"{m.group(1)}{v:.12g}",
                                    all_cards[c.index], count=1)
    what = {"subckt": g.subckt, "model": g.model, "devices": [c.name for c in g.members], "prop": prop.upper(),
            "old": old, "new": new, "tolerance": classes[g.model].tolerance[prop],
            "relative": relative_difference(old[0], new[0])}
    return "\n".join(all_cards) + "\n", what


def swap_ports(text: str, top: str) -> tuple[str, tuple[str, str]]:
    """The netlist with the first two ports of `.subckt top` swapped; and the two ports."""
    all_cards = cards(text)
    for i, c in enumerate(all_cards):
        tok = c.split()
        if len(tok) >= 4 and tok[0].lower() == ".subckt" and tok[1] == top:
            tok[2], tok[3] = tok[3], tok[2]
            all_cards[i] = " ".join(tok)
            return "\n".join(all_cards) + "\n", (tok[3], tok[2])
    raise ValueError(f"the netlist holds no '.subckt {top}' line with two ports")


def device_cards(text: str, top: str, classes: dict[str, DeviceClass]) -> list[Card]:
    """Every kit device card of the netlist's subcircuits."""
    _, subckts = parse(text, classes)
    return [c for s in subckts.values() for c in s.cards if c.model in classes]
