"""A primitive through its sign-off: GDS, netlists, DRC, LVS against its own netlist, the library's
geometry rules, and the steps its kind adds (prims.kinds: matching Monte Carlo, capacitance from
extraction, tap ratios); all of it into one JSON datasheet.

Every step returns a Verdict and prints its one line. A run that stops early leaves nothing that
looks finished. In the output folder <dir>, for a primitive <name>:

    at the start     <name>.json .gds .spice .sim.spice of an earlier run are removed, and its
                     folders <name>.signoff/ .partial/ .failed/
    while it runs    everything is written into <name>.partial/ (views, the steps' work, the
                     datasheet last); an interrupted or crashed run leaves only that folder
    every step PASS  the views and the datasheet get their final names <dir>/<name>.{gds,spice,
                     sim.spice,json} (the datasheet last) and the work becomes <name>.signoff/
    a step FAILS     <name>.partial/ becomes <name>.failed/, all of it kept for debugging (its
                     datasheet records the failing verdicts); nothing under a final name

The datasheet records the sha256 of the GDS it signs off, the GDS's bounding box, area and active
device area (signoff.footprint), and the versions of the tools and the kit (kit.versions).
"""
from __future__ import annotations

import json
import os
import shutil
import signal
import threading
from contextlib import contextmanager
from pathlib import Path

from ..files import atomic_write
from ..kit.versions import versions
from ..signoff.common import Verdict, timed
from ..signoff.drc import drc as run_drc
from ..signoff.geometry import geometry as run_geometry
from ..signoff.lvs import lvs as run_lvs
from .component import Component
from .kinds import gating, hooks


def _verdict_json(v: Verdict) -> dict:
    # no wall time and no path: the same primitive gives the same datasheet on any machine
    return {"ok": v.ok, "counts": v.counts, "details": v.details}


def geometry_expect(c: Component) -> dict:
    """What the geometry rules hold the layout to: the request, from the component's own record."""
    return hooks(c.info["kind"]).geometry_expect(c)


# the names a primitive's outputs end under in its folder (the datasheet last), and its run's folders
VIEWS = ("{name}.gds", "{name}.spice", "{name}.sim.spice", "{name}.json")
STAGING, WORK, FAILED = "{name}.partial", "{name}.signoff", "{name}.failed"


def final_paths(outdir: Path, name: str) -> list[Path]:
    """The views and the datasheet under their final names, the datasheet last."""
    return [Path(outdir) / v.format(name=name) for v in VIEWS]


def run_folder(outdir: Path, name: str, which: str) -> Path:
    """<outdir>/<name>.partial (which="staging"), .signoff ("work") or .failed ("failed")."""
    return Path(outdir) / {"staging": STAGING, "work": WORK, "failed": FAILED}[which].format(name=name)


def clear_earlier(outdir: Path, name: str) -> None:
    """Remove what an earlier run of `name` left in `outdir`: its views, its datasheet, its folders."""
    for p in final_paths(outdir, name):
        p.unlink(missing_ok=True)
    for which in ("staging", "work", "failed"):
        shutil.rmtree(run_folder(outdir, name, which), ignore_errors=True)


@contextmanager
def _uninterrupted():
    """Hold SIGINT back while the outputs get their final names (a few renames), so Ctrl-C cannot
    leave half of them named; it is delivered right after. Only the main thread gets SIGINT."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    old = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, old)


def _publish(stage: Path, outdir: Path, name: str) -> None:
    with _uninterrupted():
        for final in final_paths(outdir, name):
            os.replace(stage / final.name, final)
        os.replace(stage, run_folder(outdir, name, "work"))


def signoff(c: Component, outdir: Path, steps=("drc", "lvs", "geometry"), mc: int | None = None,
            seed: int | None = None, echo=print, extra: bool = True) -> tuple[dict, list[Verdict]]:
    """Sign `c` off into `outdir`; returns the datasheet and the verdicts (one a step). `extra`:
    also run the steps the component's kind adds (mc and seed go to them). The outputs get their
    final names only when every verdict passed (see the module's docstring for the folders)."""
    outdir = Path(outdir).resolve()
    clear_earlier(outdir, c.name)
    stage = run_folder(outdir, c.name, "staging")
    stage.mkdir(parents=True)
    try:
        sheet, verdicts = _run(c, stage, steps, mc, seed, echo, extra)
    except KeyboardInterrupt:
        raise
    except BaseException:
        echo(f"the run of {c.name} stopped; its work is kept in {stage}/ (nothing under a final name)")
        raise
    rows = [v for v in verdicts if v.step not in {g.step for g in gating(c.info["kind"], verdicts)}]
    if all(v.ok for v in gating(c.info["kind"], verdicts)):
        _publish(stage, outdir, c.name)
        for v in rows:
            if not v.ok:
                echo(f"{c.name}: its {v.step} are not all met; they stand on the unmet list (`nested unmet`)")
    else:
        failed = run_folder(outdir, c.name, "failed")
        os.replace(stage, failed)
        bad = ", ".join(v.step for v in gating(c.info["kind"], verdicts) if not v.ok)
        echo(f"FAILED {c.name} ({bad}): nothing under a final name; views, datasheet and work kept in {failed}/")
    return sheet, verdicts


def _run(c: Component, work: Path, steps, mc, seed, echo, extra) -> tuple[dict, list[Verdict]]:
    """Every step into `work` (the staging folder): views, verdicts, the datasheet last."""
    t = timed()
    gds = c.write_gds(work / f"{c.name}.gds")
    nets = c.write_netlists(work)
    verdicts = [Verdict("gds", c.name, True, counts={"devices": len(c.devices), "pins": len(c.pins)},
                        details=[gds.name], wall=t())]
    echo(verdicts[-1].line())
    for step in steps:
        if step == "drc":
            v = run_drc(gds, c.name, work / "drc")
        elif step == "lvs":
            v = run_lvs(gds, c.name, nets["lvs"], work / "lvs", c.ports)
        elif step == "geometry":
            v = run_geometry(gds, c.name, geometry_expect(c))
        else:
            raise ValueError(f"unknown sign-off step {step!r}")
        verdicts.append(v)
        echo(v.line())
    sheet = c.datasheet(gds)
    sheet["signoff"] = {v.step: _verdict_json(v) for v in verdicts}
    geo = next((v for v in verdicts if v.step == "geometry"), None)
    if geo is not None:
        sheet["geometry"] = geo.figures
    sheet["netlists"] = {k: p.name for k, p in nets.items()}
    sheet["tools"] = versions()
    if extra:
        for v, key in hooks(c.info["kind"]).extra_steps(c, gds, nets, work, mc, seed):
            verdicts.append(v)
            echo(v.line())
            sheet["signoff"][v.step] = _verdict_json(v)
            sheet[key] = v.figures
    atomic_write(work / f"{c.name}.json", json.dumps(sheet, indent=1) + "\n")
    return sheet, verdicts
