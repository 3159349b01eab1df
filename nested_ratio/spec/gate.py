"""The spec gate and the one unmet list.

The gate holds every measured figure against its row at every corner and temperature the block's
bench names, on the netlist the table names as gated (the extracted one), and it holds ngspice's
figure against the independent numpy figure. The unmet list gathers every binding row that no
bench measures yet or that a bench measures outside its limit; it is printed by CI and blocks a
release while it holds a row.
"""
from __future__ import annotations

import math

from . import Spec, load
from ..signoff.common import Verdict

AGREEMENT = 0.02   # ngspice vs numpy, relative: catches a factor of 2, a swapped sign, min for max
SPEC_TABLES = ("rsc", "sc21_unit")


def agree(reported: float, independent: float, rel: float = AGREEMENT) -> bool:
    """The independent figure lies within `rel` of the reported one (relative to the reported)."""
    if reported is None or independent is None or any(math.isnan(x) for x in (reported, independent)):
        return False
    return abs(reported - independent) <= rel * abs(reported)


def gate(spec: Spec, runs: list[dict]) -> Verdict:
    """`runs`: one dict per simulation: netlist, corner, temp, figures {row: value}, numpy {row: value}."""
    b = spec.bench
    lines, fails = [], []
    for row in spec.rows:
        if row.kind != "cell":
            continue
        for corner in b["corners"]:
            for temp in b["temperatures"]:
                cells = []
                for kind in b["netlists"]:
                    run = next((r for r in runs if r["netlist"] == kind and r["corner"] == corner
                                and float(r["temp"]) == float(temp)), None)
                    val = None if run is None else run["figures"].get(row.name)
                    indep = None if run is None else run.get("numpy", {}).get(row.name)
                    gated = kind == b["gated_netlist"]
                    if val is None:
                        cells.append(f"{kind} missing")
                        if gated:
                            fails.append(f"{row.name} {corner} {temp}C {kind}: not measured")
                        continue
                    ok = row.passes(val)
                    cells.append(f"{kind} {val:.4g}{'' if ok else ' OUT'}")
                    if gated and not ok:
                        fails.append(f"{row.name} {corner} {temp}C {kind}: {val:.4g} {row.unit} against {row.limit_text()}")
                    if not agree(val, indep):
                        fails.append(f"{row.name} {corner} {temp}C {kind}: ngspice {val!r} and numpy {indep!r} disagree by more than {AGREEMENT:.0%}")
                lines.append(f"  {row.name:16s} {row.limit_text():14s} {corner} {temp:g}C  " + " | ".join(cells))
    v = Verdict("spec", spec.block, ok=not fails,
                counts={"rows": sum(1 for r in spec.rows if r.kind == 'cell'), "misses": len(fails)},
                details=lines + [f"  MISS {f}" for f in fails])
    return v


def unmet(measured: dict[tuple[str, str], bool] | None = None) -> list[str]:
    """Binding rows of every spec table that no bench meets yet.

    `measured` maps (block, row) to pass/fail for rows a bench measured in this run.
    """
    measured = measured or {}
    out = []
    for block in SPEC_TABLES:
        s = load(block)
        for r in s.rows:
            if r.kind != "binding":
                continue
            key = (s.block, r.name)
            if key in measured and measured[key]:
                continue
            why = "no bench yet" if not r.bench else ("not measured in this run" if key not in measured else "measured outside its limit")
            limit = r.limit_text() + (f" (brief: {r.revised_from})" if r.revised_from else "")
            out.append(f"{s.block}.{r.name}: {limit} -- {r.condition} -- {why} [brief: {r.brief}]")
    return out


def stretch_rows() -> list[str]:
    out = []
    for block in SPEC_TABLES:
        s = load(block)
        for r in s.rows:
            if r.kind == "stretch":
                limit = r.limit_text() + (f" (brief: {r.revised_from})" if r.revised_from else "")
                out.append(f"{s.block}.{r.name}: {limit} -- {r.condition} -- "
                           f"{'measured by ' + r.bench if r.bench else 'not measured yet'} (gates nothing)")
    return out


def print_unmet(measured=None) -> list[str]:
    rows = unmet(measured)
    print(f"UNMET LIST ({len(rows)} rows; no release while it holds a row)")
    for r in rows:
        print(f"  - {r}")
    print("STRETCH ROWS (printed, gate nothing)")
    for r in stretch_rows():
        print(f"  - {r}")
    return rows


