"""Where each unit of a tapped resistor string goes, and the order the string runs through them.

The string of `units` equal units runs from `bot` to `top`; a tap after k units (counted from bot)
splits it into segments. Each segment must be insensitive to a linear gradient along the row: the
mean position of its units must be the row's centre, exactly. The placement is nested symmetric
shells in one row: the first segment takes half its units at each end of the row, the next segment
the next positions inwards, and so on. A shell of an odd count can only be centred by holding the
row's centre position, so:

- an even number of units: every segment must be even;
- an odd number of units: exactly one segment is odd, and it becomes the innermost shell.

Anything else cannot be made common-centroid this way and is refused with a NestedError.

The string then runs through the positions segment by segment: it enters a segment at the end of
one of its runs nearest to where the previous segment left off, runs along that run between
neighbours, jumps to the nearer end of the segment's other run and runs along it. So every series
connection is between neighbours except the one jump a segment makes between its two runs and the
one between segments: a few long wires.
"""
from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction

from ...errors import NestedError


def _whole(x, what: str, lo: int) -> int:
    if isinstance(x, bool) or not isinstance(x, int) or x < lo:
        raise NestedError(f"{what} must be a whole number >= {lo}, got {x!r}")
    return x


def segments(units: int, taps) -> list[int]:
    """Unit counts of the segments bot..tap1, tap1..tap2, ..., tapN..top (taps strictly increasing
    inside (0, units))."""
    units = _whole(units, "units", 2)
    try:
        taps = [int(t) if not isinstance(t, bool) and int(t) == t else None for t in taps]
    except (TypeError, ValueError):
        raise NestedError(f"taps must be a list of whole numbers of units counted from bot, got {taps!r}") from None
    if not taps or None in taps:
        raise NestedError(f"taps must be a non-empty list of whole numbers of units counted from bot, got {taps!r}")
    edges = [0, *taps, units]
    for a, b in zip(edges, edges[1:]):
        if not a < b:
            raise NestedError(f"taps {taps} must be strictly increasing and inside (0, {units}): "
                              f"{b} does not follow {a}")
    return [b - a for a, b in zip(edges, edges[1:])]


def shell_order(counts: list[int]) -> list[int]:
    """The segments from the outermost shell inwards: electrical order, the odd one (if any) last.
    NestedError when the counts cannot be centred by nested shells."""
    n = sum(counts)
    odd = [i for i, c in enumerate(counts) if c % 2]
    if n % 2 == 0 and odd:
        raise NestedError(
            f"segment counts {counts} cannot be common-centroid in one row of {n} units: with an even "
            f"number of units every segment must be even (segment(s) {', '.join(map(str, odd))} are odd, and "
            f"an odd shell can only be centred on the row's centre unit, which an even row lacks)")
    if n % 2 == 1 and len(odd) != 1:
        raise NestedError(
            f"segment counts {counts} cannot be common-centroid in one row of {n} units: with an odd "
            f"number of units exactly one segment may be odd (it takes the centre unit); "
            f"{len(odd)} are odd")
    return [i for i in range(len(counts)) if i not in odd] + odd


def shells(counts: list[int]) -> list[int]:
    """Segment index at each position 0 .. n-1 of the row (nested symmetric shells)."""
    n = sum(counts)
    row: list[int | None] = [None] * n
    lo, hi = 0, n - 1
    for s in shell_order(counts):
        half = counts[s] // 2
        for _ in range(half):
            row[lo], row[hi] = s, s
            lo, hi = lo + 1, hi - 1
        if counts[s] % 2:
            row[lo] = s          # the centre (lo == hi here: the odd shell is the last)
            lo += 1
    assert None not in row
    return row


def centroid_offsets(row: list[int]) -> dict[int, Fraction]:
    """Each segment's mean position minus the row's centre, exact (in positions)."""
    n = len(row)
    centre = Fraction(n - 1, 2)
    out = {}
    for s in sorted(set(row)):
        pos = [i for i, x in enumerate(row) if x == s]
        out[s] = Fraction(sum(pos), len(pos)) - centre
    return out


def _runs(positions: list[int]) -> list[tuple[int, int]]:
    """Maximal runs of consecutive positions, as (first, last)."""
    runs, start = [], positions[0]
    for a, b in zip(positions, positions[1:]):
        if b != a + 1:
            runs.append((start, a))
            start = b
    runs.append((start, positions[-1]))
    return runs


def chain(row: list[int], n_segments: int) -> list[int]:
    """The positions in electrical order (bot first): segment by segment, each run traversed between
    neighbours, entering each run at its end nearest to the previous unit."""
    order: list[int] = []
    last = -1     # bot comes in at the left end of the row
    for s in range(n_segments):
        runs = _runs(sorted(i for i, x in enumerate(row) if x == s))
        while runs:
            # the run end nearest to where the string is; ties go to the lower position
            k, start = min(((k, e) for k, r in enumerate(runs) for e in r), key=lambda t: (abs(t[1] - last), t[1]))
            a, b = runs.pop(k)
            seq = list(range(a, b + 1)) if start == a else list(range(b, a - 1, -1))
            order += seq
            last = seq[-1]
    return order


@dataclass(frozen=True)
class Plan:
    units: int
    taps: tuple[int, ...]
    counts: tuple[int, ...]      # units a segment, electrical order
    row: tuple[int, ...]         # segment index at each position
    order: tuple[int, ...]       # position of the k-th unit from bot

    @property
    def segment_of_unit(self) -> list[int]:
        """Segment of the k-th unit from bot."""
        return [self.row[p] for p in self.order]

    def jumps(self) -> int:
        """Series connections that are not between neighbours (long wires)."""
        return sum(1 for a, b in zip(self.order, self.order[1:]) if abs(a - b) != 1)


def plan(units: int, taps) -> Plan:
    counts = segments(units, taps)
    row = shells(counts)
    off = centroid_offsets(row)
    assert all(v == 0 for v in off.values()), off   # the shells are centred by construction
    order = chain(row, len(counts))
    seg_of = [row[p] for p in order]
    assert seg_of == sorted(seg_of)                 # the string runs segment after segment
    return Plan(units, tuple(int(t) for t in taps), tuple(counts), tuple(row), tuple(order))
