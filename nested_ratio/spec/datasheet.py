"""A block's datasheet: every row of its spec table at every condition (gated netlist, the schematic
beside it, the independent figure), its worst condition and margin, the Monte Carlo statistics and
the sign-off counts. Written by `nested check` into the build folder; the committed copy
(nested_ratio/blocks/<block>/datasheet.json) is what the unmet list reads, and CI rebuilds it and
compares. It holds no path and no wall time, so the same design gives the same file.

Given the GDS it signs off, it records that file's sha256 (`gds_sha256`), its bounding box and area
and the active device area as a fraction of the box (signoff.footprint), and the versions of the
tools and the kit (kit.versions). Beside every Monte Carlo `sigma` stands `sigma_3`, three of it.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from . import PKG, Spec
from .gate import find_run, row_conditions

SIG = 6      # significant digits kept: far below any limit's resolution, above simulator noise


def _r(x):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return None
    return float(f"{float(x):.{SIG}g}")


def committed_path(block: str) -> Path:
    return PKG / "blocks" / block / "datasheet.json"


def margin(row, value: float) -> float:
    """Distance to the nearest limit, positive inside (in the row's unit)."""
    m = []
    if row.max is not None:
        m.append(row.max - value)
    if row.min is not None:
        m.append(value - row.min)
    return min(m)


def _stats(st: dict) -> dict:
    """A Monte Carlo side's statistics as kept (6 digits), with sigma_3 beside sigma."""
    out = {}
    for k, v in st.items():
        out[k] = _r(v) if isinstance(v, float) else v
        if k == "sigma" and isinstance(v, (int, float)):
            out["sigma_3"] = _r(3 * v)
    return out


def build(spec: Spec, runs: list[dict], verdicts: dict, gds: Path | None = None) -> dict:
    """The datasheet of `spec.block` from the gate's runs and the sign-off verdicts (step -> Verdict);
    with `gds`, the layout those verdicts were made on, its sha256 and layout figures."""
    b = spec.bench
    gated = b["gated_netlist"]
    rows = []
    for row in spec.rows:
        if row.kind != "cell":
            continue
        conds = []
        for corner, rc, temp in row_conditions(spec, row):
            cell = {"corner": corner, "rc": rc, "temp": temp}
            for kind in b["netlists"]:
                r = find_run(runs, row, kind, corner, rc, temp)
                if r is not None:
                    cell[kind] = _r(r["figures"].get(row.name))
                    if kind == gated:
                        cell["independent"] = _r(r.get("numpy", {}).get(row.name))
            conds.append(cell)
        vals = [(c[gated], c) for c in conds if c.get(gated) is not None]
        worst = min(vals, key=lambda vc: margin(row, vc[0])) if vals else None
        rows.append({"name": row.name, "unit": row.unit, "min": row.min, "max": row.max,
                     "condition": row.condition, "source": row.source, "conditions": conds,
                     "worst": None if worst is None else {"value": worst[0], "corner": worst[1]["corner"],
                                                          "rc": worst[1]["rc"], "temp": worst[1]["temp"],
                                                          "margin": _r(margin(row, worst[0]))},
                     "pass": bool(vals) and len(vals) == len(conds) and all(row.passes(v) for v, _ in vals)})
    mc = {}
    for r in runs:
        if r.get("bench") == "mc":
            mc[r["netlist"]] = {"corner": r["corner"], "rc": r["rc"], "temp": r["temp"],
                                "seed": b["mc"]["seed"], "samples": b["mc"]["samples"],
                                "stats": {s: _stats(st) for s, st in r["stats"].items()},
                                "checks": [{"name": c["name"], "ok": c["ok"]} for c in r.get("checks", [])]}
    signoff = {step: {k: x for k, x in v.as_json().items() if k != "step"} for step, v in verdicts.items()}
    spec_v = verdicts.get("spec")
    sheet = {"block": spec.block, "title": spec.title, "gated_netlist": gated,
             "spec_pass": bool(spec_v.ok) if spec_v is not None else False}
    if gds is not None:
        from ..signoff.footprint import footprint
        sheet.update(footprint(gds))
    from ..kit.versions import versions
    return sheet | {"rows": rows, "monte_carlo": mc, "signoff": signoff, "tools": versions()}


def write(sheet: dict, path: Path) -> Path:
    from ..files import atomic_write
    atomic_write(Path(path), json.dumps(sheet, indent=1, sort_keys=False) + "\n")
    return Path(path)


def load_committed(block: str) -> dict | None:
    p = committed_path(block)
    return json.loads(p.read_text()) if p.is_file() else None


def compare(new: dict, old: dict, rel: float = 1e-3, abs_floor: float = 1e-9) -> list[str]:
    """Where `new` differs from `old`: the GDS signed off (sha256, box, active areas), the tools'
    versions, every row's figures (relative `rel`, or within `abs_floor` of zero), the verdicts,
    the Monte Carlo statistics. Empty when they agree."""
    out = []

    def close(a, b):
        if a is None or b is None:
            return a is b
        return abs(a - b) <= max(rel * max(abs(a), abs(b)), abs_floor)

    if new.get("spec_pass") != old.get("spec_pass"):
        out.append(f"spec_pass {old.get('spec_pass')} -> {new.get('spec_pass')}")
    # the layout signed off (the same GDS bytes: it is written without time stamps) and the tools
    for key in ("gds_sha256", "tools"):
        if new.get(key) != old.get(key):
            out.append(f"{key} {old.get(key)} -> {new.get(key)}")
    nl, ol = new.get("layout") or {}, old.get("layout") or {}
    for k in ("bbox_um", "area_um2"):
        if nl.get(k) != ol.get(k):
            out.append(f"layout {k} {ol.get(k)} -> {nl.get(k)}")
    for kind in set(nl.get("active", {})) | set(ol.get("active", {})):
        a, b = nl.get("active", {}).get(kind, {}), ol.get("active", {}).get(kind, {})
        if a != b:
            out.append(f"layout active {kind} {b} -> {a}")
    old_rows = {r["name"]: r for r in old.get("rows", [])}
    for r in new.get("rows", []):
        o = old_rows.get(r["name"])
        if o is None:
            out.append(f"row {r['name']} is new")
            continue
        if len(r["conditions"]) != len(o["conditions"]):
            out.append(f"{r['name']}: {len(o['conditions'])} conditions -> {len(r['conditions'])}")
        for c, oc in zip(r["conditions"], o["conditions"]):
            for k in set(c) | set(oc):
                if k in ("corner", "rc", "temp"):
                    if c.get(k) != oc.get(k):
                        out.append(f"{r['name']}: condition {oc.get(k)} -> {c.get(k)}")
                elif not close(c.get(k), oc.get(k)):
                    at = f"{c['corner']} {c.get('rc')} {c['temp']:g}C"
                    out.append(f"{r['name']} {at} {k}: {oc.get(k)} -> {c.get(k)}")
    for k in set(old_rows) - {r["name"] for r in new.get("rows", [])}:
        out.append(f"row {k} is gone")
    for kind, m in new.get("monte_carlo", {}).items():
        om = old.get("monte_carlo", {}).get(kind)
        if om is None:
            out.append(f"Monte Carlo on {kind} is new")
            continue
        for k in ("corner", "rc", "temp"):
            if m.get(k) != om.get(k):
                out.append(f"MC {kind} {k}: {om.get(k)} -> {m.get(k)}")
        for side, st in m["stats"].items():
            for k, v in st.items():
                if isinstance(v, (int, float)) and not close(v, om["stats"][side].get(k)):
                    out.append(f"MC {kind} {side} {k}: {om['stats'][side].get(k)} -> {v}")
    return out
