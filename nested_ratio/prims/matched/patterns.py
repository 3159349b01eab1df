"""Placement patterns of matched devices: which unit goes where, before anything is drawn.

A placement is a list of rows (bottom row first), each a string with one letter a unit:
A/B for a pair, R/O for a mirror's reference and output units. Dummies are added by the layout.
Centroids are computed here in unit-pitch coordinates with exact fractions, so whether a pattern is
common-centroid is a property computed from the placement, not a name.
"""
from __future__ import annotations

from fractions import Fraction

from ...errors import NestedError

# the pair's patterns: a tile repeated along the row until each side has m units
PAIR_PATTERNS = {
    "ABBA/BAAB": "cross-quad, two rows",
    "AB/BA": "common centroid, two rows",
    "ABBA": "common centroid, one row",
    "ABAB": "interdigitated, one row",
}
MIRROR_PATTERNS = {
    "centroid": "common centroid, one row, symmetric about its centre",
    "interdigitated": "one row, the two devices spread evenly",
}


def _count(rows: list[str], letter: str) -> int:
    return sum(r.count(letter) for r in rows)


def pair_rows(pattern: str, m: int) -> list[str]:
    """The pair's rows for `m` units a side: the pattern's tile repeated along the row."""
    if pattern not in PAIR_PATTERNS:
        raise NestedError(f"unknown pair pattern {pattern!r}; known: "
                          + ", ".join(f"{p} ({d})" for p, d in PAIR_PATTERNS.items()))
    if not isinstance(m, int) or isinstance(m, bool) or m < 1:
        raise NestedError(f"pair: m must be a whole number of units >= 1, got {m!r}")
    tile = pattern.split("/")
    per_tile = _count(tile, "A")
    if m % per_tile:
        raise NestedError(f"pair: m={m} does not fill pattern {pattern}: it holds {per_tile} units of A and "
                          f"of B a tile, so m must be a multiple of {per_tile}")
    return [row * (m // per_tile) for row in tile]


def parse_ratio(ratio: str) -> tuple[int, int]:
    parts = str(ratio).split(":")
    try:
        r, o = (int(p) for p in parts)
    except ValueError:
        raise NestedError(f"mirror ratio {ratio!r} is not of the form REF:OUT in whole units, e.g. 1:4") from None
    if r < 1 or o < 1:
        raise NestedError(f"mirror ratio {ratio!r}: both sides need at least one unit")
    return r, o


def _spread(n_slots: int, n_marked: int) -> list[bool]:
    """n_marked of n_slots spread as evenly as a Bresenham line does it."""
    return [((i + 1) * n_marked) // n_slots > (i * n_marked) // n_slots for i in range(n_slots)]


def mirror_rows(ratio: str, pattern: str = "centroid", m: int | None = None) -> tuple[list[str], int]:
    """The mirror's row and the units a ratio unit (m). m=None takes the smallest m (1 or 2) that
    fits the pattern; an m given that does not fit is an error."""
    if pattern not in MIRROR_PATTERNS:
        raise NestedError(f"unknown mirror pattern {pattern!r}; known: "
                          + ", ".join(f"{p} ({d})" for p, d in MIRROR_PATTERNS.items()))
    r, o = parse_ratio(ratio)
    if m is not None and (not isinstance(m, int) or isinstance(m, bool) or m < 1):
        raise NestedError(f"mirror: m must be a whole number of units >= 1, got {m!r}")

    def fits(k: int) -> bool:
        # a row symmetric about its centre holds an odd count of at most one device (at the centre)
        return pattern != "centroid" or ((r * k) % 2) + ((o * k) % 2) <= 1

    if m is None:
        m = 1 if fits(1) else 2
    elif not fits(m):
        raise NestedError(f"mirror ratio {ratio} with m={m} has {r * m} reference and {o * m} output units, both "
                          f"odd: no placement in a row is common-centroid. Use m={2 * m} or pattern interdigitated")
    nr, no = r * m, o * m
    n = nr + no
    if pattern == "interdigitated":
        marks = _spread(n, nr)
        return ["".join("R" if x else "O" for x in marks)], m
    half = n // 2
    centre = ""
    if n % 2:
        centre = "R" if nr % 2 else "O"
    left = "".join("R" if x else "O" for x in _spread(half, nr // 2)) if half else ""
    return [left + centre + left[::-1]], m


def centroid(rows: list[str], letter: str) -> tuple[Fraction, Fraction]:
    """Centroid of a letter's units in unit pitches (column, row), exactly."""
    pts = [(c, r) for r, row in enumerate(rows) for c, ch in enumerate(row) if ch == letter]
    if not pts:
        raise NestedError(f"placement has no unit {letter!r}")
    n = len(pts)
    return Fraction(sum(p[0] for p in pts), n), Fraction(sum(p[1] for p in pts), n)


def is_common_centroid(rows: list[str], a: str, b: str) -> bool:
    return centroid(rows, a) == centroid(rows, b)
