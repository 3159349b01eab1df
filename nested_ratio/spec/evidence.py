"""Evidence of one run: what the run showed built, one record a fact, read by the checklist.

A run (CI, or a designer's session) points NESTED_EVIDENCE at a folder of its own; every producer
(a test that saw a block signed off, a fault caught, a row measured; the CLI when a command ran to
its end) writes one JSON record there. Nothing is ever marked built by hand: the checklist
(spec/checklist.py) counts an item built only on records of that folder, and only on the last
record of each key, so a later failure of the same fact takes it back. `.ci/run` empties the folder
before the tests, so what CI prints is the evidence of that run alone.

Keys say what a record is about:

    prim:<catalog build>        a shipped primitive signed off whole (DRC, LVS, geometry, its kind's steps)
    block:<block>               a block signed off: gds, drc, lvs, pex, geometry and its spec gate
    row:<block>.<row>           a spec row measured: value, netlist, worst condition
    case:<set>.<case>           a planted fault or limit case judged as its cases file says
    mc:<bench>                  a fixed-seed Monte Carlo run by count (seed, samples)
    view:<block>.<view>         a hand-over view written and checked
    check:<name>                a test of the contract passed (limits are the brief's, nokit ...)
    command:<line>              a command that ran to its end with exit 0, as typed
"""
from __future__ import annotations

import json
import os
import re
import time
from pathlib import Path

from ..files import atomic_write

ENV = "NESTED_EVIDENCE"


def folder() -> Path | None:
    """The run's evidence folder, or None when the run keeps none (NESTED_EVIDENCE unset)."""
    f = os.environ.get(ENV, "").strip()
    return Path(f) if f else None


def _file_name(key: str) -> str:
    # one file a record: the key made file-safe, then the time and the process, so parallel
    # producers (pytest threads, CLI subprocesses) never write the same file
    safe = re.sub(r"[^A-Za-z0-9_.-]+", "_", key)[:120]
    return f"{safe}.{time.time_ns()}.{os.getpid()}.json"


def record(key: str, ok: bool, **data) -> Path | None:
    """Write one record of `key` into the run's folder (nothing when the run keeps none)."""
    f = folder()
    if f is None:
        return None
    rec = {"key": key, "ok": bool(ok), "t_ns": time.time_ns(), **data}
    path = f / _file_name(key)
    atomic_write(path, json.dumps(rec, default=str) + "\n")
    return path


def load(where: Path | None = None) -> dict[str, dict]:
    """The last record of every key in the folder (`where`, else the run's); empty without one."""
    f = Path(where) if where is not None else folder()
    out: dict[str, dict] = {}
    if f is None or not f.is_dir():
        return out
    for p in f.glob("*.json"):
        try:
            rec = json.loads(p.read_text())
        except (OSError, ValueError):
            continue        # a record being written by another process: its rename has not landed
        k = rec.get("key")
        if k is None:
            continue
        if k not in out or rec.get("t_ns", 0) >= out[k].get("t_ns", 0):
            out[k] = rec
    return out


# the producers every flow shares (the block flow's `check`, the tests' session runs)
SIGNOFF_STEPS = ("gds", "drc", "lvs", "pex", "geometry", "spec")


def record_block(block: str, verdicts: dict, steps=SIGNOFF_STEPS) -> Path | None:
    """A block signed off in this run: every step ran and passed (`verdicts`: step -> Verdict), its
    spec gate on the extracted netlist included."""
    missing = [s for s in steps if s not in verdicts]
    failed = [s for s in steps if s in verdicts and not verdicts[s].ok]
    why = "; ".join(([f"not run: {', '.join(missing)}"] if missing else [])
                    + ([f"failed: {', '.join(failed)}"] if failed else []))
    return record(f"block:{block}", not why, steps={s: verdicts[s].ok for s in steps if s in verdicts}, why=why)


def record_rows(block: str, sheet: dict) -> None:
    """Every row of a block's datasheet built in this run (spec/datasheet.py): its worst figure on the
    gated netlist, and whether it held its limit at every condition."""
    for r in sheet["rows"]:
        w = r.get("worst") or {}
        record(f"row:{block}.{r['name']}", bool(r.get("pass")), value=w.get("value"),
               netlist=sheet["gated_netlist"], corner=w.get("corner"), rc=w.get("rc"), temp=w.get("temp"),
               unit=r["unit"], why="" if r.get("pass") else "outside its limit, or not measured at every condition")
