"""The spec gate and the one unmet list.

The gate holds every measured figure against its row at every condition the block's bench names
(device corner, RC corner, temperature), on the netlist the table names as gated (the extracted
one), and it holds ngspice's figure against the independent numpy figure. The one unmet list is
spec/checklist.py's.
"""
from __future__ import annotations

import math

from . import Row, Spec
from ..errors import NestedError
from ..signoff.common import Verdict

AGREEMENT = 0.02   # ngspice vs numpy, relative: catches a factor of 2, a swapped sign, min for max


def agree(reported: float, independent: float, rel: float = AGREEMENT, abs_tol: float | None = None) -> bool:
    """The independent figure lies within `rel` of the reported one (relative to the reported), or,
    where the row gives one, within the absolute band `abs_tol` (a figure that sits near zero)."""
    if reported is None or independent is None or any(math.isnan(x) for x in (reported, independent)):
        return False
    if abs_tol is not None:
        return abs(reported - independent) <= abs_tol
    return abs(reported - independent) <= rel * abs(reported)


def bench_conditions(spec: Spec) -> list[tuple[str, str, float]]:
    """(device corner, RC corner, temperature) of every run of the block's bench: the triples of its
    [bench] conditions. A condition written as anything but a triple is refused."""
    conds = spec.bench.get("conditions")
    if not conds:
        raise NestedError(f"{spec.path}: [bench] names no conditions; each is a triple "
                          "[device corner, RC corner, temperature C], e.g. [\"tt\", \"tt\", 27]")
    return [_triple(spec, c, "[bench] conditions") for c in conds]


def _triple(spec: Spec, c, where: str) -> tuple[str, str, float]:
    ok = (isinstance(c, (list, tuple)) and len(c) == 3 and all(isinstance(x, str) for x in c[:2])
          and isinstance(c[2], (int, float)) and not isinstance(c[2], bool))
    if not ok:
        raise NestedError(f"{spec.path}: {where} holds {c!r}; a condition is a triple "
                          "[device corner, RC corner, temperature C], e.g. [\"ss\", \"ll\", 125]")
    return str(c[0]), str(c[1]), float(c[2])


def condition_problems(conds: list[tuple[str, str, float]]) -> list[str]:
    """What a block's bench conditions lack against the brief's "typical and at least two extreme
    corners": the typical triple, and at least two extremes (an extreme: a device corner other than
    typical AND a temperature other than 27 C); a triple run twice; a name the kit does not have."""
    out = []
    if ("tt", "tt", 27.0) not in conds:
        out.append("no typical triple (tt, tt, 27)")
    extremes = [c for c in conds if c[0] not in ("tt", "tt_mm") and float(c[2]) != 27.0]
    if len(extremes) < 2:
        out.append(f"{len(extremes)} extreme triple(s); at least two")
    if len(set(conds)) != len(conds):
        out.append("a triple is run twice")
    from ..kit import models
    for c in conds:
        try:
            models.check(*c)
        except NestedError as e:
            out.append(str(e))
    return out


def row_conditions(spec: Spec, row: Row) -> list[tuple[str, str, float]]:
    """Where a row is measured: a Monte Carlo row at the Monte Carlo's (corner, rc, temp), any other
    row at every condition of the bench."""
    if row.bench == "mc":
        mc = spec.bench["mc"]
        return [_triple(spec, (mc.get("corner"), mc.get("rc"), mc.get("temp")), "[bench.mc] corner, rc, temp")]
    return bench_conditions(spec)


def find_run(runs: list[dict], row: Row, netlist: str, corner: str, rc: str, temp: float) -> dict | None:
    """The run that measures `row` on `netlist` at (corner, rc, temp): a Monte Carlo row's from the
    Monte Carlo, any other row's from the corner bench (a run without a bench is a corner bench's)."""
    want = "mc" if row.bench == "mc" else "tran"
    return next((r for r in runs if r["netlist"] == netlist and r["corner"] == corner and r.get("rc") == rc
                 and float(r["temp"]) == float(temp) and r.get("bench", "tran") == want), None)


def gate(spec: Spec, runs: list[dict]) -> Verdict:
    """`runs`: one dict per simulation: netlist, corner, rc, temp, bench (tran or mc), figures {row: value},
    numpy {row: value} and, for a Monte Carlo, its checks (each {name, ok, text})."""
    b = spec.bench
    lines, fails = [], []
    for row in spec.rows:
        if row.kind != "cell":
            continue
        for corner, rc, temp in row_conditions(spec, row):
            at = f"{corner} {rc} {temp:g}C"
            cells = []
            for kind in b["netlists"]:
                run = find_run(runs, row, kind, corner, rc, temp)
                val = None if run is None else run["figures"].get(row.name)
                indep = None if run is None else run.get("numpy", {}).get(row.name)
                gated = kind == b["gated_netlist"]
                if val is None:
                    cells.append(f"{kind} missing")
                    if gated:
                        fails.append(f"{row.name} {at} {kind}: not measured")
                    continue
                ok = row.passes(val)
                cells.append(f"{kind} {val:.4g}{'' if ok else ' OUT'}")
                if gated and not ok:
                    fails.append(f"{row.name} {at} {kind}: {val:.4g} {row.unit} against {row.limit_text()}")
                if not agree(val, indep, abs_tol=row.agree_abs):
                    band = f"{row.agree_abs:g} {row.unit}" if row.agree_abs is not None else f"{AGREEMENT:.0%}"
                    fails.append(f"{row.name} {at} {kind}: ngspice {val!r} and numpy {indep!r} disagree by more than {band}")
            lines.append(f"  {row.name:18s} {row.limit_text():18s} {at}  " + " | ".join(cells))
    for r in runs:
        for c in r.get("checks", []):
            lines.append(f"  check {r['netlist']:9s} {c['name']:12s} {'pass' if c['ok'] else 'FAIL'}: {c['text']}")
            if not c["ok"]:
                fails.append(f"{r['netlist']} {c['name']}: {c['text']}")
    v = Verdict("spec", spec.block, ok=not fails,
                counts={"rows": sum(1 for r in spec.rows if r.kind == 'cell'), "misses": len(fails)},
                details=lines + [f"  MISS {f}" for f in fails])
    return v
