"""What each kind of primitive adds to the common sign-off (GDS, DRC, LVS, the geometry rules).

A primitive's package (prims.matched, prims.capbank, prims.flycap, prims.clockline, prims.ladder,
prims.switch) provides three functions, looked up here by the component's `info["kind"]`:

  geometry_expect(c) -> dict
      what the kind's geometry rule holds the layout to, taken from the request (the component's
      own record); it always holds "kind". Everything measured comes from the GDS.
  geometry_rule(layout, cell, expect) -> (figures: dict, problems: list[str])
      the kind's own geometry rule, run on the written GDS after the rules every layout gets
      (guard rings, clock shields).
  extra_steps(c, gds, netlists, workdir, mc, seed) -> list[(Verdict, sheet_key)]
      the kind's further steps (matching Monte Carlo, capacitance from extraction, tap ratios);
      each Verdict's figures go into the datasheet under sheet_key.

and may declare `REPLACES`, the library-wide geometry rules (LIBRARY_RULES) its own rule stands in
for on its layouts (the logic cells of prims.stdcell have in-cell taps, not guard rings).
"""
from __future__ import annotations

import importlib

from ..errors import NestedError

MODULES = {
    "pair": "nested_ratio.prims.matched",
    "mirror": "nested_ratio.prims.matched",
    "capbank": "nested_ratio.prims.capbank",
    "flycap": "nested_ratio.prims.flycap",
    "clockline": "nested_ratio.prims.clockline",
    "ladder": "nested_ratio.prims.ladder",
    "switch": "nested_ratio.prims.switch",
    "stdcell": "nested_ratio.prims.stdcell",
}
# the geometry rules signoff.geometry runs on every layout, unless its kind replaces them
LIBRARY_RULES = ("guard_ring", "clock_shield", "isolation")


def hooks(kind: str):
    """The module that holds `kind`'s three functions."""
    if kind not in MODULES:
        raise NestedError(f"unknown primitive kind {kind!r}; known: {', '.join(sorted(MODULES))}")
    return importlib.import_module(MODULES[kind])


def replaced_rules(kind: str | None) -> tuple[str, ...]:
    """The library-wide geometry rules `kind`'s own rule replaces (its package's REPLACES); none for a
    layout of no kind."""
    if kind is None:
        return ()
    out = tuple(getattr(hooks(kind), "REPLACES", ()))
    unknown = [r for r in out if r not in LIBRARY_RULES]
    if unknown:
        raise NestedError(f"primitive kind {kind!r} replaces unknown geometry rules {unknown}; "
                          f"the library's: {', '.join(LIBRARY_RULES)}")
    return out


def row_steps(kind: str) -> tuple[str, ...]:
    """The kind's steps that are spec rows (`ROW_STEPS` of its package): their verdicts go into the
    datasheet and the run's evidence, and a miss stands on the one unmet list (brief.toml names the
    evidence) instead of stopping the sign-off; every other step gates it."""
    return tuple(getattr(hooks(kind), "ROW_STEPS", ()))


def gating(kind: str, verdicts) -> list:
    """The verdicts that decide a sign-off: all but the kind's row steps."""
    rows = row_steps(kind)
    return [v for v in verdicts if v.step not in rows]

