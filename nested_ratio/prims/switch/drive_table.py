"""The drive's charge a switching cycle of each toggling switch cell, at every VIN and source voltage
of the switch's operating grid (spec.toml [operating] vin x vs_fractions): what the converter's loss
model (blocks/rsc/loss_model.py) takes for each position at its own source voltage.

The datasheet's energy record holds one point (VIN 1.3 V, source VIN/3); the drivers' charge from vh
grows with VIN (the stage's own drive, measured at 1.75 V, is a third above that point's), so the
loss model needs the grid. Each point is the switch bench's transient (bench.run_point) on the cell's
extracted netlist at tt, 27 C and the clock plan's 10 MHz (the charge a cycle is the same at 20 MHz
within 0.5 %: the datasheet holds both).

`python -m nested_ratio.prims.switch.drive_table <single build> <b2b build>` writes drive_charges.json
beside this file from two folders where `nested prim switch` built the catalog's cells (their
pex/<cell>.pex.spice); `--check` compares instead. tests/test_switch.py re-runs two points of the
committed table on the cells CI builds.
"""
from __future__ import annotations

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ...errors import NestedError

HERE = Path(__file__).resolve().parent
COMMITTED = HERE / "drive_charges.json"
CELLS = {"single": "switch_single", "b2b": "switch_b2b"}      # kind -> catalog build
CONDITION = ("tt", "tt", 27.0)
F_TABLE = 10e6
CHARGES = ("q_vh", "q_vctl", "q_vrm", "q_vin")


def grid() -> list[tuple[float, float]]:
    """(VIN, source fraction) of the switch spec's operating grid."""
    from . import bench
    op = bench.spec().operating
    return [(float(v), float(x)) for v in op["vin"] for x in op["vs_fractions"]]


def measure_point(pex: Path, cell: str, vin: float, vs_fraction: float, rundir: Path) -> dict:
    from . import bench
    p = bench.Point(*CONDITION, vin, vs_fraction, F_TABLE)
    r = bench.run_point(Path(pex), cell, p, Path(rundir) / f"drive_{p.tag()}")
    if not r["soa"]["ok"]:
        raise NestedError(f"{cell} at {p.label()}: {r['soa']['line']}")
    return {"vin": vin, "vs_fraction": vs_fraction, "vrep": r["vrep"], **{k: r[k] for k in CHARGES}}


def measure(pex: dict, cells: dict, rundir: Path, points=None, workers: int | None = None) -> dict:
    """{kind: [point record]} for `pex` {kind: extracted netlist} and `cells` {kind: cell name}."""
    pts = points or grid()
    jobs = [(k, v, x) for k in pex for v, x in pts]
    import os
    with ThreadPoolExecutor(max_workers=workers or max(1, len(os.sched_getaffinity(0)))) as ex:
        got = list(ex.map(lambda j: measure_point(pex[j[0]], cells[j[0]], j[1], j[2], Path(rundir) / j[0]), jobs))
    out: dict = {k: [] for k in pex}
    for (k, _, _), r in zip(jobs, got):
        out[k].append(r)
    return out


def table(points: dict, cells: dict) -> dict:
    return {"source": "prims/switch/drive_table.py: bench.run_point on each cell's extracted netlist",
            "condition": list(CONDITION), "f_hz": F_TABLE, "cells": cells,
            "charges": CHARGES, "points": points}


def load(path: Path = COMMITTED) -> dict:
    if not Path(path).is_file():
        raise NestedError(f"{path} does not exist: `python -m nested_ratio.prims.switch.drive_table <single build> "
                          "<b2b build>` writes it from two built switch cells")
    return json.loads(Path(path).read_text())


def charges_at(tab: dict, kind: str, vin: float, vs_fraction: float) -> dict:
    """The charges a cycle of `kind` at (vin, vs_fraction), bilinear on the table's grid (clamped to
    its edges: the converter's VIN range and source fractions are the grid's own)."""
    if kind not in tab["points"]:
        raise NestedError(f"no drive charges for switch kind {kind!r}; the table holds {sorted(tab['points'])}")
    pts = tab["points"][kind]
    vs_ = sorted({p["vin"] for p in pts})
    xs_ = sorted({p["vs_fraction"] for p in pts})
    at = {(p["vin"], p["vs_fraction"]): p for p in pts}

    def bracket(grid, x):
        x = min(max(x, grid[0]), grid[-1])
        for a, b in zip(grid, grid[1:]):
            if a <= x <= b:
                return a, b, (x - a) / (b - a)
        return grid[0], grid[0], 0.0

    v0, v1, tv = bracket(vs_, vin)
    x0, x1, tx = bracket(xs_, vs_fraction)
    out = {}
    for k in CHARGES + ("vrep",):
        c00, c01 = at[(v0, x0)][k], at[(v0, x1)][k]
        c10, c11 = at[(v1, x0)][k], at[(v1, x1)][k]
        out[k] = (1 - tv) * ((1 - tx) * c00 + tx * c01) + tv * ((1 - tx) * c10 + tx * c11)
    return out


def _pex_of(build: Path) -> tuple[Path, str]:
    hits = sorted(Path(build).glob("*.signoff/pex/*.pex.spice")) or sorted(Path(build).glob("pex/*.pex.spice"))
    if len(hits) != 1:
        raise NestedError(f"{build}: expected one pex/<cell>.pex.spice of a built switch, found {len(hits)}")
    return hits[0], hits[0].name.removesuffix(".pex.spice")


def main(argv: list[str]) -> int:
    import tempfile
    from ...files import write_or_check
    args = [a for a in argv if a != "--check"]
    if len(args) != 2:
        print("usage: python -m nested_ratio.prims.switch.drive_table [--check] <single build> <b2b build>",
              file=sys.stderr)
        return 2
    found = {k: _pex_of(Path(a)) for k, a in zip(CELLS, args)}
    with tempfile.TemporaryDirectory(prefix="nested_drive_") as tmp:
        pts = measure({k: p for k, (p, _) in found.items()}, {k: c for k, (_, c) in found.items()}, Path(tmp))
    text = json.dumps(table(pts, {k: c for k, (_, c) in found.items()}), indent=1) + "\n"
    return write_or_check(COMMITTED, text, "--check" in argv)


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
