"""The switch's own sign-off steps after DRC, LVS and geometry: extraction, then the benches on the
schematic and the extracted netlists, the spec gate on the extracted figures, the SOA scan of every
transient, the mismatch Monte Carlo, the independent checks and the drive cost.

    steps(c, gds, netlists, workdir, mc, seed) -> [(Verdict, datasheet key), ...]

Every figure the rows hold is printed beside its independent figure (numpy on the raw file; the DC
deck for R_on); a disagreement beyond spec.gate.AGREEMENT fails the step ("check").
"""
from __future__ import annotations

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ...signoff.common import Verdict, timed
from ...signoff.pex import pex as run_pex
from ...spec.gate import agree
from . import bench
from .energy import drive_loss, rail_efficiency

ROWS = ("r_on", "t_on", "t_off", "e_drive")
# the figures held against numpy's from the same raw file (check_runs)
CHECKED = ("r_on", "t_on", "t_off", "q_vh", "q_vctl", "q_vrm", "q_en", "e_drive")


def jobs() -> int:
    """ngspice runs at once: the cores this process may use (CI pins two), at most four."""
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:
        n = os.cpu_count() or 1
    return max(1, min(4, n))


def _run_points(netlist: Path, cell: str, pts: list, workdir: Path, tag: str) -> list[dict]:
    with ThreadPoolExecutor(jobs()) as ex:
        return list(ex.map(lambda p: bench.run_point(netlist, cell, p, Path(workdir) / f"{tag}_{p.tag()}"), pts))


def gate_rows(runs: list[dict], mc: dict | None) -> tuple[dict, list[str]]:
    """Each row's worst figure over the runs (and the Monte Carlo for r_on) and its problems. A run
    that holds no figure for a row, or a NaN, is a problem of that row: never a pass."""
    spec = bench.spec()
    figs, problems = {}, []
    for name in ROWS:
        row = spec.row(name)
        vals = []
        for r in runs:
            v = r.get(name)
            if isinstance(v, bool) or not isinstance(v, (int, float)):
                problems.append(f"{name}: no figure at {r.get('point')}")
                continue
            vals.append((float(v), r.get("point")))
        if name == "r_on" and mc:
            vals += [(x, {"mc": i}) for i, x in enumerate(mc["r_on"])]
        if not vals:
            problems.append(f"{name}: not measured")
            figs[name] = {"min": math.nan, "max": math.nan, "at_min": None, "at_max": None, "limit": row.limit_text()}
            continue
        nums = [v for v in vals if not math.isnan(v[0])] or vals      # a NaN is a problem below, not a worst
        lo = min(nums, key=lambda v: v[0])
        hi = max(nums, key=lambda v: v[0])
        figs[name] = {"min": lo[0], "max": hi[0], "at_min": lo[1], "at_max": hi[1], "limit": row.limit_text()}
        for v, where in vals:
            if not row.passes(v):
                problems.append(f"{name} = {v:.4g} {row.unit} outside {row.limit_text()} at {where}")
    return figs, problems


def check_runs(runs: list[dict]) -> list[str]:
    """ngspice's figures against numpy's from the same raw files."""
    out = []
    for r in runs:
        for k in CHECKED:
            a, b = r[k], r["numpy"][k]
            if not agree(a, b):
                out.append(f"{k}: ngspice {a:.5g}, numpy {b:.5g} (beyond 2 %) at {r['point']}")
    return out


def steps(c, gds: Path, netlists: dict, workdir: Path, mc_n: int | None, seed: int | None,
          full: bool = False) -> list:
    """Extraction and every bench of the thin-oxide switch cells (see the module's docstring)."""
    workdir = Path(workdir)
    out = []
    v_pex, pex_net = run_pex(gds, c.name, workdir / "pex", resistance=bench.spec().bench["pex"] == "rc")
    out.append((v_pex, "pex"))
    if not v_pex.ok:
        return out
    t = timed()
    sim = Path(netlists["sim"])
    pts = bench.points(full)
    runs = {"schematic": _run_points(sim, c.name, pts, workdir, "sch"),
            "extracted": _run_points(pex_net, c.name, pts, workdir, "pex")}
    mc = bench.mc(pex_net, c.name, workdir / "mc_pex", samples=mc_n, seed=seed, jobs=jobs()) if mc_n else None
    gated = runs[bench.spec().bench["gated_netlist"]]
    figs, problems = gate_rows(gated, mc)
    figs_sch, _ = gate_rows(runs["schematic"], None)
    # each point's rows, and e_drive's split by supply (J), on both netlists
    table = [{"point": r["point"], "schematic": {k: s[k] for k in ROWS + ("e_split",)},
              "extracted": {k: r[k] for k in ROWS + ("e_split",)}}
             for s, r in zip(runs["schematic"], runs["extracted"])]
    rows = Verdict("rows", c.name, not problems, counts={"points": len(pts), "violations": len(problems)},
                   details=problems, figures={"extracted": figs, "schematic": figs_sch, "table": table,
                                              "e_drive_counting": {"eta_rail": rail_efficiency(),
                                                                   "c_en_wire_f": bench.en_wire_c()},
                                              "mc": {k: v for k, v in (mc or {}).items() if k != "r_on"}},
                   wall=t())
    out.append((rows, "rows"))
    # independent figures: numpy on every raw file; the DC deck on the schematic runs' gate voltage
    t = timed()
    bad = check_runs(runs["schematic"] + runs["extracted"])
    dc = []
    for r in runs["schematic"]:
        p = bench.Point(**{k: r["point"][k] for k in ("corner", "rc", "temp", "vin", "vs_fraction", "f")})
        (x,) = bench.dc_ron(sim, workdir / f"dc_{p.tag()}", p.corner, p.rc, p.temp,
                            [{"vs": p.vs, "vg": r["vg"]}], conventional=False)
        dc.append({"point": r["point"], "tran": r["r_on"], "dc": x})
        if not agree(r["r_on"], x):
            bad.append(f"r_on: transient {r['r_on']:.5g}, DC deck {x:.5g} (beyond 2 %) at {r['point']}")
    out.append((Verdict("check", c.name, not bad, counts={"figures compared": len(CHECKED) * 2 * len(pts) + len(dc),
                                                           "disagreements": len(bad)},
                        details=bad, figures={"dc": dc}, wall=t()), "check"))
    # SOA over every transient of both netlists
    soa_bad = [f"{kind} {r['point']}: {r['soa']['line']}" for kind, rs in runs.items() for r in rs if not r["soa"]["ok"]]
    worst = [r["soa"]["line"] for rs in runs.values() for r in rs]
    out.append((Verdict("soa", c.name, not soa_bad, counts={"runs": sum(len(v) for v in runs.values()),
                                                            "runs failed": len(soa_bad)},
                        details=soa_bad or worst[:2], figures={"runs": worst}), "soa"))
    # the conventional 0..VIN drive beside (Fig. 9(b)), and the drive cost at 10 and 20 MHz
    t = timed()
    conv = bench.conventional(sim, workdir / "conv", full)
    op = bench.spec().operating
    energy = {}
    for f in op["f_sw"]:
        p = bench.Point("tt", "tt", 27.0, min(op["vin"]), op["vs_fractions"][1], float(f))
        r = bench.run_point(pex_net, c.name, p, workdir / f"energy_{p.tag()}")
        r.update(vin=p.vin, vctl=op["vctl"])
        energy[float(f)] = r
    out.append((Verdict("energy", c.name, True, counts={"frequencies": len(energy)},
                        figures={"conventional": conv,
                                 "per_cycle": {f: {k: v for k, v in r.items()
                                                   if k.startswith(("q_", "i_")) or k in ("vin", "vctl", "vrep")}
                                               for f, r in energy.items()}}, wall=t()), "energy"))
    return out


__all__ = ["steps", "gate_rows", "check_runs", "jobs", "drive_loss"]
