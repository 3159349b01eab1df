"""Matched primitives: `pair` (two devices of m units each) and `mirror` (a current mirror in a ratio).

    >>> from nested_ratio import pair, guard_ring
    >>> c = pair('nfet_01v8', w=2, l=0.5, m=4); guard_ring(c, 'p')

Each returns a Component (nested_ratio.prims.component): klayout cell, LVS and simulation netlists,
pins and devices. Ports: pair `da db ga gb s b`, mirror `ref out s b` (b: the body, dummies' rail).
"""
from __future__ import annotations

from pathlib import Path

from ...kit.devices import sized
from .layout import Faults, Role, build
from .patterns import (MIRROR_PATTERNS, PAIR_PATTERNS, is_common_centroid, mirror_rows, pair_rows,
                       parse_ratio)

PAIR_ROLES = {"A": Role("A", "da", "ga"), "B": Role("B", "db", "gb")}
MIRROR_ROLES = {"R": Role("ref", "ref", "ref"), "O": Role("out", "out", "ref")}


def _mos(dev: str, w: float, l: float) -> None:
    sized(dev, "mos", "the matched primitives", w, l)


def _tag(x: float) -> str:
    return f"{x:g}".replace(".", "p")


def pair(dev: str, w: float = 2.0, l: float = 0.5, m: int = 4, pattern: str = "ABBA/BAAB", dummies: int = 1, *,
         faults: Faults | None = None, workdir: Path | None = None):
    """Two devices A and B of `m` units each (W x L a unit), common source, placed in `pattern`
    with `dummies` dummy units at each row end tied to the body rail."""
    _mos(dev, w, l)
    rows = pair_rows(pattern, m)
    name = f"pair_{dev}_w{_tag(w)}_l{_tag(l)}_m{m}_{pattern.replace('/', '_').lower()}_d{dummies}"
    info = {"kind": "pair", "device": dev, "w_um": float(w), "l_um": float(l), "m": m, "pattern": pattern,
            "placement": rows, "common_centroid": is_common_centroid(rows, "A", "B"),
            "groups": {"A": "da", "B": "db"}, "source_net": "s",
            "summary": f"{dev} pair, 2 x {m} units of W={w:g} L={l:g} um, {pattern}, {dummies} dummies a row end"}
    return build(name, dev, float(w), float(l), rows, PAIR_ROLES, top_tracks=["s", "da", "db"],
                 gate_tracks=["ga", "gb"], dummies=dummies, info=info, ports=["da", "db", "ga", "gb", "s", "b"], faults=faults, workdir=workdir)


def mirror(dev: str, ratio: str = "1:1", w: float = 2.0, l: float = 1.0, dummies: int = 1,
           pattern: str = "centroid", m: int | None = None, *, faults: Faults | None = None,
           workdir: Path | None = None):
    """A current mirror: reference and output in `ratio` (REF:OUT units, m units a ratio unit),
    common source, the reference diode-connected, `dummies` at each row end."""
    _mos(dev, w, l)
    rows, m = mirror_rows(ratio, pattern, m)
    r, o = parse_ratio(ratio)
    name = f"mirror_{dev}_{r * m}to{o * m}_w{_tag(w)}_l{_tag(l)}_{pattern}_d{dummies}"
    info = {"kind": "mirror", "device": dev, "w_um": float(w), "l_um": float(l), "ratio": f"{r}:{o}",
            "units": {"ref": r * m, "out": o * m}, "m": m, "pattern": pattern, "placement": rows,
            "common_centroid": is_common_centroid(rows, "R", "O"),
            "groups": {"ref": "ref", "out": "out"}, "source_net": "s",
            "summary": f"{dev} mirror {r}:{o} ({r * m}:{o * m} units of W={w:g} L={l:g} um), {pattern}, "
                       f"{dummies} dummies a row end"}
    return build(name, dev, float(w), float(l), rows, MIRROR_ROLES, top_tracks=["s", "ref", "out"],
                 gate_tracks=["ref"], dummies=dummies, info=info, ports=["ref", "out", "s", "b"], faults=faults, workdir=workdir)


# --- the kind's sign-off hooks (prims.kinds)

def geometry_expect(c) -> dict:
    return {"kind": c.info["kind"],
            **{k: c.info[k] for k in ("groups", "source_net", "body_net", "dummies", "common_centroid")}}


def geometry_rule(layout, cell, expect: dict):
    from ...signoff.geometry import matching_check
    return matching_check(layout, cell, expect)


def default_mc() -> int:
    from .mc import bench
    return bench()["run"]["n"]


def extra_steps(c, gds, netlists, workdir, mc, seed) -> list:
    """The matching Monte Carlo, when a sample count is asked."""
    if not mc:
        return []
    from .matching import matching
    v, _ = matching(c, mc, seed, Path(workdir) / "mc")
    return [(v, "matching")]


__all__ = ["pair", "mirror", "Faults", "PAIR_PATTERNS", "MIRROR_PATTERNS"]
