"""DRC: the kit's full KLayout deck (every rule group on) and Magic's drc(full), both must say zero.

The KLayout deck exits 0 whatever it finds, and runs nothing unless groups are switched on, so the
groups are always set here and violations are counted from the report database.
"""
from __future__ import annotations

from pathlib import Path

import klayout.rdb as rdb

from ..errors import FlowStepFailed
from ..kit import get_kit, require_tool
from ..kit.tool import run_tool
from .common import TCL, Verdict, run_magic, tcl_set, timed

# every rule group of the mr deck that applies to a block (density only on a finished tile)
KLAYOUT_GROUPS = {"feol": "1", "beol": "1", "offgrid": "1", "floating_met": "1"}


def klayout_drc(gds: Path, top: str, rundir: Path, threads: int = 1) -> dict[str, int]:
    """Violations per rule from the kit's KLayout deck."""
    kit = get_kit()
    klayout = require_tool("klayout")
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / f"{top}.lyrdb"
    if report.exists():
        report.unlink()
    args = [klayout, "-b", "-r", str(kit.klayout_drc_deck), "-rd", f"input={Path(gds).resolve()}",
            "-rd", f"report={report}", "-rd", f"top_cell={top}", "-rd", f"thr={threads}"]
    for k, v in KLAYOUT_GROUPS.items():
        args += ["-rd", f"{k}={v}"]
    proc = run_tool(args, rundir)
    (rundir / "klayout_drc.log").write_text(proc.out + proc.err)
    if proc.rc != 0 or not report.is_file():
        raise FlowStepFailed(f"KLayout DRC did not finish on {gds} (exit {proc.rc}); see {rundir}/klayout_drc.log")
    db = rdb.ReportDatabase()
    db.load(str(report))
    return {c.name(): c.num_items() for c in db.each_category() if c.num_items()}


def magic_drc(gds: Path, top: str, rundir: Path) -> dict[str, int]:
    """Error tiles per rule from Magic's drc(full) style."""
    out = run_magic(tcl_set(gds=Path(gds).resolve(), top=top) + f"source {TCL / 'magic_drc.tcl'}\n",
                    Path(rundir), "magic_drc")
    if "NESTED_DRC_TOTAL" not in out:
        raise FlowStepFailed(f"Magic DRC did not finish on {gds}; see {rundir}/magic_drc.log")
    counts = {}
    for ln in out.splitlines():
        if ln.startswith("NESTED_DRC ") :
            _, n, why = ln.split(" ", 2)
            counts[why] = counts.get(why, 0) + int(n)
    return counts


def drc(gds: Path, top: str, rundir: Path, threads: int = 1) -> Verdict:
    t = timed()
    rundir = Path(rundir)
    k = klayout_drc(gds, top, rundir / "klayout", threads)
    m = magic_drc(gds, top, rundir / "magic")
    v = Verdict("drc", top, ok=not k and not m,
                counts={"klayout violations": sum(k.values()), "magic error tiles": sum(m.values())})
    v.details = [f"klayout {r}: {n}" for r, n in sorted(k.items())] + [f"magic {r}: {n}" for r, n in sorted(m.items())]
    v.wall = t()
    return v
