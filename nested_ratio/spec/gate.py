"""The spec gate and the one unmet list.

The gate holds every measured figure against its row at every corner and temperature the block's
bench names, on the netlist the table names as gated (the extracted one), and it holds ngspice's
figure against the independent numpy figure. The unmet list gathers every binding row that no
bench measures yet or that a bench measures outside its limit; it is printed by CI and blocks a
release while it holds a row.
"""
from __future__ import annotations

import math

from . import Row, Spec, load
from ..signoff.common import Verdict

AGREEMENT = 0.02   # ngspice vs numpy, relative: catches a factor of 2, a swapped sign, min for max
SPEC_TABLES = ("rsc", "sc21_unit", "wcomp")


def agree(reported: float, independent: float, rel: float = AGREEMENT, abs_tol: float | None = None) -> bool:
    """The independent figure lies within `rel` of the reported one (relative to the reported), or,
    where the row gives one, within the absolute band `abs_tol` (a figure that sits near zero)."""
    if reported is None or independent is None or any(math.isnan(x) for x in (reported, independent)):
        return False
    if abs_tol is not None:
        return abs(reported - independent) <= abs_tol
    return abs(reported - independent) <= rel * abs(reported)


def bench_conditions(spec: Spec) -> list[tuple[str, float]]:
    """(corner, temperature) of every run of the block's bench: [bench] conditions where the table
    lists them, else every corner at every temperature."""
    b = spec.bench
    if "conditions" in b:
        return [(str(c), float(t)) for c, t in b["conditions"]]
    return [(c, float(t)) for c in b["corners"] for t in b["temperatures"]]


def row_conditions(spec: Spec, row: Row) -> list[tuple[str, float]]:
    """Where a row is measured: a Monte Carlo row at the Monte Carlo's corner and temperature, any
    other row at every condition of the bench."""
    if row.bench == "mc":
        mc = spec.bench["mc"]
        return [(mc["corner"], float(mc["temp"]))]
    return bench_conditions(spec)


def find_run(runs: list[dict], row: Row, netlist: str, corner: str, temp: float) -> dict | None:
    """The run that measures `row` on `netlist` at (corner, temp): a Monte Carlo row's from the
    Monte Carlo, any other row's from the corner bench (a run without a bench is a corner bench's)."""
    want = "mc" if row.bench == "mc" else "tran"
    return next((r for r in runs if r["netlist"] == netlist and r["corner"] == corner
                 and float(r["temp"]) == float(temp) and r.get("bench", "tran") == want), None)


def gate(spec: Spec, runs: list[dict]) -> Verdict:
    """`runs`: one dict per simulation: netlist, corner, temp, bench (tran or mc), figures {row: value},
    numpy {row: value} and, for a Monte Carlo, its checks (each {name, ok, text})."""
    b = spec.bench
    lines, fails = [], []
    for row in spec.rows:
        if row.kind != "cell":
            continue
        for corner, temp in row_conditions(spec, row):
            cells = []
            for kind in b["netlists"]:
                run = find_run(runs, row, kind, corner, temp)
                val = None if run is None else run["figures"].get(row.name)
                indep = None if run is None else run.get("numpy", {}).get(row.name)
                gated = kind == b["gated_netlist"]
                if val is None:
                    cells.append(f"{kind} missing")
                    if gated:
                        fails.append(f"{row.name} {corner} {temp:g}C {kind}: not measured")
                    continue
                ok = row.passes(val)
                cells.append(f"{kind} {val:.4g}{'' if ok else ' OUT'}")
                if gated and not ok:
                    fails.append(f"{row.name} {corner} {temp:g}C {kind}: {val:.4g} {row.unit} against {row.limit_text()}")
                if not agree(val, indep, abs_tol=row.agree_abs):
                    band = f"{row.agree_abs:g} {row.unit}" if row.agree_abs is not None else f"{AGREEMENT:.0%}"
                    fails.append(f"{row.name} {corner} {temp:g}C {kind}: ngspice {val!r} and numpy {indep!r} disagree by more than {band}")
            lines.append(f"  {row.name:18s} {row.limit_text():18s} {corner} {temp:g}C  " + " | ".join(cells))
    for r in runs:
        for c in r.get("checks", []):
            lines.append(f"  check {r['netlist']:9s} {c['name']:12s} {'pass' if c['ok'] else 'FAIL'}: {c['text']}")
            if not c["ok"]:
                fails.append(f"{r['netlist']} {c['name']}: {c['text']}")
    v = Verdict("spec", spec.block, ok=not fails,
                counts={"rows": sum(1 for r in spec.rows if r.kind == 'cell'), "misses": len(fails)},
                details=lines + [f"  MISS {f}" for f in fails])
    return v


def datasheet_verdict(ref: str, row: Row) -> tuple[bool, str]:
    """Whether a binding row is met by a block's committed datasheet. `ref` is the row's bench:
    "<block>: <row> <row> ..." - every named row of that block's datasheet measured at every condition
    on its gated netlist, that block's spec gate passed, and the worst figure of each inside THIS
    row's limit (the brief's). CI rebuilds the datasheet and fails when it differs."""
    from .datasheet import load_committed
    block, _, names = ref.partition(":")
    sheet = load_committed(block.strip())
    if sheet is None:
        return False, f"no datasheet of {block.strip()} yet"
    if not sheet.get("spec_pass"):
        return False, f"{block.strip()}'s spec gate did not pass"
    rows = {r["name"]: r for r in sheet["rows"]}
    worst = []
    for n in names.split():
        r = rows.get(n)
        if r is None or r.get("worst") is None:
            return False, f"{block.strip()}.{n} not measured"
        v = r["worst"]["value"]
        if not row.passes(v):
            return False, f"{block.strip()}.{n} measured {v:.4g} {row.unit}, outside"
        worst.append(f"{n} {v:.4g} {row.unit} ({r['worst']['corner']} {r['worst']['temp']:g}C)")
    return True, "met by " + block.strip() + ": " + ", ".join(worst)


def unmet(measured: dict[tuple[str, str], bool] | None = None) -> list[str]:
    """Binding rows of every spec table that no bench meets yet.

    `measured` maps (block, row) to pass/fail for rows a bench measured in this run; a row whose
    bench names a block's rows ("<block>: <row> ...") is met by that block's committed datasheet.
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
            if ":" in r.bench:
                ok, why = datasheet_verdict(r.bench, r)
                if ok:
                    continue
            else:
                why = "no bench yet" if not r.bench else ("not measured in this run" if key not in measured else "measured outside its limit")
            limit = r.limit_text()
            out.append(f"{s.block}.{r.name}: {limit} -- {r.condition} -- {why} [brief: {r.brief}]")
    return out


def met_rows() -> list[str]:
    """Binding rows met by a block's datasheet, with their worst figures (printed by the unmet list)."""
    out = []
    for block in SPEC_TABLES:
        s = load(block)
        for r in s.rows:
            if r.kind == "binding" and ":" in r.bench:
                ok, why = datasheet_verdict(r.bench, r)
                if ok:
                    out.append(f"{s.block}.{r.name}: {r.limit_text()} -- {why}")
    return out


def stretch_rows() -> list[str]:
    out = []
    for block in SPEC_TABLES:
        s = load(block)
        for r in s.rows:
            if r.kind == "stretch":
                limit = r.limit_text()
                out.append(f"{s.block}.{r.name}: {limit} -- {r.condition} -- "
                           f"{'measured by ' + r.bench if r.bench else 'not measured yet'} (gates nothing)")
    return out


def print_unmet(measured=None) -> list[str]:
    rows = unmet(measured)
    print(f"UNMET LIST ({len(rows)} rows; no release while it holds a row)")
    for r in rows:
        print(f"  - {r}")
    met = met_rows()
    if met:
        print("MET BY A BLOCK'S DATASHEET (blocks/<block>/datasheet.json, rebuilt and compared by CI)")
        for r in met:
            print(f"  - {r}")
    print("STRETCH ROWS (printed, gate nothing)")
    for r in stretch_rows():
        print(f"  - {r}")
    return rows


