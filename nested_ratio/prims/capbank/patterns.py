"""Where each unit of a MiM bank goes, before anything is drawn.

A placement is a list of rows (bottom row first), each a string with one letter a unit: the
capacitors are a, b, c ... and D is a dummy. The active units fill a rectangle of rows x columns,
as square as the count allows (rows <= columns); `--dummies edge` adds a complete ring of D around it.

Common centroid by point-symmetric pairs: every cell of the rectangle and its mirror through the
centre go to the same capacitor, so each capacitor's centroid is the centre exactly. Pairs are dealt
out so that letters alternate along rows and columns (a checkerboard for two capacitors). Centroids
are computed here with exact fractions in unit pitches: common centroid is a property computed from
the placement, not a name.

When a split cannot be common-centroid: if the rectangle has an even side, its centre lies half a
pitch off the grid along that side, so a capacitor of an odd unit count cannot have its centroid
there (n * (d - 1) / 2 is no whole number for odd n and even d): every capacitor needs an even
count. If both sides are odd, the point-symmetric pairs leave one centre cell, which only one
capacitor can take; with two or more capacitors each of an odd count this generator does not place
them (and says so).
"""
from __future__ import annotations

from fractions import Fraction

from ...errors import NestedError

PATTERNS = {"centroid": "common centroid: point-symmetric pairs dealt out as a checkerboard"}
DUMMIES = {"edge": "a complete ring of dummy units around the array, both plates on the dummy net",
           "none": "no dummy units"}
DUMMY = "D"
MAX_CAPS = 20          # letters a..t; a bank of more capacitors is no longer one matched structure


def cap_letters(caps: int) -> list[str]:
    return [chr(ord("a") + k) for k in range(caps)]


def array_shape(units: int) -> tuple[int, int]:
    """rows x columns of `units` cells, as square as the count allows, rows <= columns."""
    rows = max(r for r in range(1, int(units ** 0.5) + 1) if units % r == 0)
    return rows, units // rows


def check_split(units, caps) -> int:
    """Units per capacitor; a clear error for a request that cannot be split or placed."""
    for v, what in ((units, "units"), (caps, "caps")):
        if not isinstance(v, int) or isinstance(v, bool):
            raise NestedError(f"capbank: {what} must be a whole number, got {v!r}")
    if caps < 2:
        raise NestedError(f"capbank: caps={caps}: a bank splits its units into at least 2 capacitors")
    if caps > MAX_CAPS:
        raise NestedError(f"capbank: caps={caps}: at most {MAX_CAPS} capacitors (a..{cap_letters(MAX_CAPS)[-1]})")
    if units < caps:
        raise NestedError(f"capbank: units={units} cannot give each of {caps} capacitors a unit")
    if units % caps:
        raise NestedError(f"capbank: units={units} cannot be split evenly into {caps} capacitors "
                          f"({units} is not a multiple of {caps})")
    n = units // caps
    rows, cols = array_shape(units)
    if n % 2:
        if rows % 2 == 0 or cols % 2 == 0:
            raise NestedError(
                f"capbank: {units} units as {caps} capacitors of {n} cannot be common-centroid: any "
                f"array of {units} units (here {rows} x {cols}) has an even side, so its centre lies half "
                f"a pitch off the grid and no odd count of units ({n}) can have its centroid there; use "
                f"an even count per capacitor (units a multiple of {2 * caps})")
        raise NestedError(
            f"capbank: {units} units as {caps} capacitors of {n}: the {rows} x {cols} array's "
            f"point-symmetric pairs leave one centre unit, and {caps} capacitors of an odd count would "
            f"each need it; this generator places such a split not common-centroid, so it refuses it "
            f"(use an even count per capacitor, units a multiple of {2 * caps})")
    return n


def bank_rows(units: int, caps: int, pattern: str = "centroid") -> list[str]:
    """The active rectangle (bottom row first), without dummies."""
    if pattern not in PATTERNS:
        raise NestedError(f"unknown capbank pattern {pattern!r}; known: "
                          + ", ".join(f"{p} ({d})" for p, d in PATTERNS.items()))
    n = check_split(units, caps)
    rows, cols = array_shape(units)
    letters = cap_letters(caps)
    grid = [[""] * cols for _ in range(rows)]
    first_half = [(r, c) for r in range(rows) for c in range(cols) if r * cols + c < (rows * cols) // 2]
    # a checkerboard first (letter by r + c), then, should a letter have too many pairs, round robin
    want = n // 2
    deal = [(r + c) % caps for r, c in first_half]
    if any(deal.count(k) != want for k in range(caps)):
        deal = [j % caps for j in range(len(first_half))]
    for (r, c), k in zip(first_half, deal):
        grid[r][c] = letters[k]
        grid[rows - 1 - r][cols - 1 - c] = letters[k]
    placement = ["".join(row) for row in grid]
    for letter in letters:
        if centroid(placement, letter) != centre(placement):
            raise NestedError(f"capbank: internal: capacitor {letter} is not at the centre of {placement}")
        if sum(row.count(letter) for row in placement) != n:
            raise NestedError(f"capbank: internal: capacitor {letter} has not {n} units in {placement}")
    return placement


def with_ring(rows: list[str]) -> list[str]:
    cols = len(rows[0])
    edge = DUMMY * (cols + 2)
    return [edge] + [DUMMY + r + DUMMY for r in rows] + [edge]


def centroid(rows: list[str], letter: str) -> tuple[Fraction, Fraction]:
    """Centroid of a letter's units in unit pitches (column, row), exactly."""
    pts = [(c, r) for r, row in enumerate(rows) for c, ch in enumerate(row) if ch == letter]
    if not pts:
        raise NestedError(f"placement has no unit {letter!r}")
    return Fraction(sum(p[0] for p in pts), len(pts)), Fraction(sum(p[1] for p in pts), len(pts))


def centre(rows: list[str]) -> tuple[Fraction, Fraction]:
    return Fraction(len(rows[0]) - 1, 2), Fraction(len(rows) - 1, 2)


def is_common_centroid(rows: list[str], letters: list[str]) -> bool:
    return all(centroid(rows, x) == centre(rows) for x in letters)
