"""A primitive through its sign-off: GDS, netlists, DRC, LVS against its own netlist, the library's
geometry rules, and the steps its kind adds (prims.kinds: matching Monte Carlo, capacitance from
extraction, tap ratios); all of it into one JSON datasheet.

Every step returns a Verdict and prints its one line. Files are written atomically, the datasheet
last: a run that stops half way leaves no datasheet that looks finished.
"""
from __future__ import annotations

import json
from pathlib import Path

from ..files import atomic_write
from ..signoff.common import Verdict, timed
from ..signoff.drc import drc as run_drc
from ..signoff.geometry import geometry as run_geometry
from ..signoff.lvs import lvs as run_lvs
from .component import Component
from .kinds import hooks


def _verdict_json(v: Verdict) -> dict:
    # no wall time and no path: the same primitive gives the same datasheet on any machine
    return {"ok": v.ok, "counts": v.counts, "details": v.details}


def geometry_expect(c: Component) -> dict:
    """What the geometry rules hold the layout to: the request, from the component's own record."""
    return hooks(c.info["kind"]).geometry_expect(c)


def signoff(c: Component, outdir: Path, steps=("drc", "lvs", "geometry"), mc: int | None = None,
            seed: int | None = None, echo=print, extra: bool = True) -> tuple[dict, list[Verdict]]:
    """Sign `c` off into `outdir`; returns the datasheet and the verdicts (one a step). `extra`:
    also run the steps the component's kind adds (mc and seed go to them)."""
    outdir = Path(outdir).resolve()
    t = timed()
    gds = c.write_gds(outdir / f"{c.name}.gds")
    nets = c.write_netlists(outdir)
    verdicts = [Verdict("gds", c.name, True, counts={"devices": len(c.devices), "pins": len(c.pins)},
                        details=[gds.name], wall=t())]
    echo(verdicts[-1].line())
    work = outdir / f"{c.name}.signoff"
    for step in steps:
        if step == "drc":
            v = run_drc(gds, c.name, work / "drc")
        elif step == "lvs":
            v = run_lvs(gds, c.name, nets["lvs"], work / "lvs")
        elif step == "geometry":
            v = run_geometry(gds, c.name, geometry_expect(c))
        else:
            raise ValueError(f"unknown sign-off step {step!r}")
        verdicts.append(v)
        echo(v.line())
    sheet = c.datasheet()
    sheet["signoff"] = {v.step: _verdict_json(v) for v in verdicts}
    geo = next((v for v in verdicts if v.step == "geometry"), None)
    if geo is not None:
        sheet["geometry"] = geo.figures
    sheet["netlists"] = {k: p.name for k, p in nets.items()}
    if extra:
        for v, key in hooks(c.info["kind"]).extra_steps(c, gds, nets, work, mc, seed):
            verdicts.append(v)
            echo(v.line())
            sheet["signoff"][v.step] = _verdict_json(v)
            sheet[key] = v.figures
    atomic_write(outdir / f"{c.name}.json", json.dumps(sheet, indent=1) + "\n")
    return sheet, verdicts
