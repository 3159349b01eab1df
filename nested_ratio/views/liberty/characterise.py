"""Orchestration: the runs of one corner (each ngspice process in a folder of its own, one thread), the
Liberty written atomically, all corners through a process pool."""
from __future__ import annotations

import json
import os
import re
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from ...errors import FlowStepFailed, NestedError
from ...files import atomic_write
from ...prims.stdcell import cells as cells_mod
from .comb import characterise_comb
from .config import Corner, lib_name, load_spec
from .constraints import ENABLED as CONSTRAINTS, characterise_constraints
from .seq import characterise_seq_static, characterise_seq_timing, ff_roles
from .static import characterise_static
from .writer import write_liberty

DATASHEETS = Path(cells_mod.__file__).parent.parent / "datasheets"
LEF = Path(cells_mod.__file__).with_name(f"{cells_mod.library_name()}.lef")


# the committed Liberty files (the short form at every corner): the view the digital path reads
COMMITTED = Path(__file__).resolve().with_name("lib")

def sim_netlists(folder: Path) -> dict[str, Path]:
    """Every cell's simulation-form subcircuit (cells.py) written to `<folder>/<cell>.sim.spice`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = {}
    for n in cells_mod.names():
        p = folder / f"{n}.sim.spice"
        atomic_write(p, cells_mod.netlist(n, "sim"))
        out[n] = p
    return out


def default_netlists(folder: Path, form: str = "extracted") -> dict[str, Path]:
    """The cells' netlists: "extracted" (C-only extraction of the layout, the layout helper's
    `extracted_netlists`; the filler has none and needs none) or "sim" (cells.py's simulation form)."""
    if form == "sim":
        return sim_netlists(folder)
    if form != "extracted":
        raise NestedError(f"netlist form must be 'extracted' or 'sim', got {form!r}")
    from ...prims.stdcell import extracted_netlists
    return dict(extracted_netlists(Path(folder)))


def _area(name: str, cell) -> tuple[float, str]:
    """(um2, source): the layout datasheet's area (prims/datasheets/<cell>.json, written by the layout
    flow), else the library LEF's SIZE, else a placeholder (marked in the Liberty)."""
    for ds in (DATASHEETS / f"{name}.json", DATASHEETS / f"stdcell_{name}.json"):
        if not ds.is_file():
            continue
        try:
            d = json.loads(ds.read_text())
        except json.JSONDecodeError:
            continue
        v = d.get("area_um2") if isinstance(d, dict) else None
        if isinstance(d, dict) and d.get("cell", name) == name and isinstance(v, (int, float)) and v > 0:
            return float(v), "layout"
    if LEF.is_file():
        m = re.search(rf"^MACRO\s+{re.escape(name)}\b.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", LEF.read_text(),
                      re.M | re.S)
        if m:
            return float(m.group(1)) * float(m.group(2)), \
                f"from the library LEF's SIZE ({LEF.name}), no layout datasheet"
    return 1.0 + len(cell.devices), "PLACEHOLDER (no layout datasheet, no LEF): 1 + number of devices"


def _tasks(netlists: dict, names: list[str], constraints: bool = True) -> list[tuple[str, str]]:
    out = []
    for n in names:
        c = cells_mod.cell(n)
        if not c.devices:
            continue
        if n not in netlists:
            raise NestedError(f"no netlist for cell {n}: the netlists given hold {', '.join(sorted(netlists))}")
        if c.sequential:
            out += [(n, "seq"), (n, "ffstatic")] + ([(n, "setup_hold"), (n, "recovery_removal")]
                                                    if CONSTRAINTS and constraints else [])
        elif c.inputs:
            out += [(n, "comb"), (n, "static")]
        else:
            out.append((n, "static"))
    return out


def _run_task(task, netlists, corner, spec, axes, workdir, seq_future=None):
    n, kind = task
    c = cells_mod.cell(n)
    rundir = Path(workdir) / f"{n}_{kind}"
    w0 = time.perf_counter()
    if kind == "comb":
        res = characterise_comb(c, netlists[n], corner, spec, axes, rundir)
    elif kind == "static":
        res = characterise_static(c, netlists[n], corner, spec, axes, rundir)
    elif kind == "seq":
        res = characterise_seq_timing(c, netlists[n], corner, spec, axes, rundir)
    elif kind == "ffstatic":
        res = characterise_seq_static(c, netlists[n], corner, spec, axes, rundir)
    else:
        # the flip-flop's own clock to Q sizes the constraint runs: they wait for its timing task
        res = characterise_constraints(c, netlists[n], corner, spec, axes, rundir, kind,
                                       seq_future.result()[0]["clk_q"])
    return res, time.perf_counter() - w0


def characterise(netlists: dict[str, Path], corner, out_dir: Path, full: bool = False, jobs: int = 1,
                 workdir: Path | None = None, form: str = "given", cells: list[str] | None = None,
                 constraints: bool = True) -> Path:
    """Characterise every cell (or `cells`) at `corner` (a Corner, or [process, temp, VPWR] from
    spec.toml) and write `<out_dir>/nested_ctl__<corner>.lib`; returns its path. `jobs` ngspice
    processes at a time (each one thread, each in a folder of its own under `workdir`, default
    `<out_dir>/.liberty_work/<corner>`). The file is written under a temporary name and renamed when
    whole; a failed run leaves no Liberty. `constraints=False` leaves out the flip-flops' setup, hold,
    recovery and removal tables (a cheaper file; the Liberty's header says so)."""
    spec = load_spec()
    if not isinstance(corner, Corner):
        try:
            corner = spec.corner(*corner)
        except TypeError:
            raise NestedError(f"corner must be [process, temp, VPWR], got {corner!r}") from None
    axes = spec.axes(full)
    out_dir = Path(out_dir)
    name = lib_name(spec, corner)
    workdir = Path(workdir) if workdir else out_dir / ".liberty_work" / corner.tag
    netlists = {k: Path(v) for k, v in netlists.items()}
    names = cells_mod.names()
    if cells is not None:
        unknown = [c for c in cells if c not in names]
        if unknown:
            raise NestedError(f"unknown cell(s) {', '.join(unknown)}; the library's cells: {', '.join(names)}")
        names = [n for n in names if n in cells]
    tasks = _tasks(netlists, names, constraints)
    if jobs < 1:
        raise NestedError(f"jobs must be at least 1, got {jobs}")
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {}
        for t in tasks:       # a cell's seq task comes before its constraint tasks (see _tasks)
            dep = futs.get((t[0], "seq")) if t[1] in ("setup_hold", "recovery_removal") else None
            futs[t] = ex.submit(_run_task, t, netlists, corner, spec, axes, workdir, dep)
        results = {}
        walls = {}
        errors = []
        for t in tasks:
            try:
                results[t], walls[f"{t[0]}:{t[1]}"] = futs[t].result()
            except NestedError as e:
                errors.append(f"{t[0]} ({t[1]}): {e}")
    # each run's wall time, for whoever weighs the runs (not part of the Liberty)
    atomic_write(workdir / "timing.json", json.dumps({k: round(v, 2) for k, v in walls.items()}, indent=1))
    if errors:
        raise FlowStepFailed(f"Liberty at {corner}: {len(errors)} run(s) failed:\n" + "\n".join(errors))
    recs = {}
    for n in names:
        c = cells_mod.cell(n)
        rec = dict(cell=c, area=_area(n, c), pins={}, leakage=[], arcs=[])
        if c.sequential:
            seq = results[(n, "seq")]
            st = results[(n, "ffstatic")]
            f = ff_roles(c)
            rec.update(roles=f, pins=st["pins"], leakage=st["leakage"])
            rec["arcs"] = [
                dict(pin=f.clock, output=f.q, sense="non_unate", type="rising_edge", tables=seq["clk_q"]),
                dict(pin=f.async_pin, output=f.q,
                     sense="positive_unate" if (f.kind == "clear") == (f.async_on == 0) else "negative_unate",
                     type=f.kind, tables=seq["asynch"])]
            cons = {}
            for kind in ("setup_hold", "recovery_removal"):
                for item in results.get((n, kind), []):
                    cons.setdefault(item["pin"], []).append(item)
            rec["constraints"] = cons
        elif c.devices:
            st = results[(n, "static")]
            rec.update(pins=st["pins"], leakage=st["leakage"])
            if c.inputs:
                rec["arcs"] = [dict(a, type="combinational") for a in results[(n, "comb")]]
        recs[n] = rec
    notes = [f"Characterised by nested_ratio.views.liberty with ngspice (kit models {corner.process}, typical R and C),",
             f"{corner.temp:g} C, VPWR {corner.vdd:g} V; netlists: {form}; tables: {'full' if full else 'short'} form.",
             "Delays 50 % to 50 %, transitions 20-80 %, input ramps linear with the indexed 20-80 % time.",
             "Non-unate arcs: every table the larger over the side-input states that sensitise the arc.",
             ("Constraints: pushout criterion (spec.toml [liberty] pushout), Q loaded by the load axis's middle point."
              if constraints else "NO constraint tables (setup/hold/recovery/removal) in this file: built without them.")]
    text = write_liberty(name, corner, spec, axes, recs, dict(notes=notes))
    path = out_dir / f"{name}.lib"
    atomic_write(path, text)
    return path


def _one_corner(args):
    netlists, corner, out_dir, full, workdir, form, constraints = args
    t0 = time.perf_counter()
    p = characterise(netlists, corner, out_dir, full=full, jobs=1, workdir=workdir, form=form,
                     constraints=constraints)
    return p, time.perf_counter() - t0


def characterise_all(netlists: dict[str, Path], out_dir: Path, full: bool = False, jobs: int = 1,
                     corners=None, workdir: Path | None = None, form: str = "given",
                     constraint_corners=None) -> list[Path]:
    """Every corner of spec.toml [liberty] (or `corners`), `jobs` corners at a time in a process pool.
    `constraint_corners`: the corners whose files get the constraint tables (None: every one; "check":
    the spec's [check] corners, which hold the SDC's setup and hold corners)."""
    spec = load_spec()
    cs = [c if isinstance(c, Corner) else spec.corner(*c) for c in (corners or spec.corners)]
    out_dir = Path(out_dir)
    base = Path(workdir) if workdir else out_dir / ".liberty_work"
    if constraint_corners is None:
        with_cons = set(cs)
    elif constraint_corners == "check":
        import tomllib
        raw = tomllib.loads(spec.path.read_text()).get("check", {})
        with_cons = {spec.corner(*c) for c in raw.get("corners", [])}
    else:
        with_cons = {c if isinstance(c, Corner) else spec.corner(*c) for c in constraint_corners}
    args = [(netlists, c, out_dir, full, base / c.tag, form, c in with_cons) for c in cs]
    if jobs <= 1:
        return [_one_corner(a)[0] for a in args]
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        return [p for p, _ in ex.map(_one_corner, args)]


def build_liberty(out_dir: Path, full: bool = False, netlists: dict | str | None = None, corners=None,
                  jobs: int | None = None, constraint_corners=None) -> list[Path]:
    """Write the Liberty of every corner into `out_dir` and return their paths. `netlists`: a dict
    cell -> SPICE file, or "extracted" (the default: the layout's C-only extraction) or "sim".
    `constraint_corners` as characterise_all (None: constraint tables at every corner)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    form = "given"
    if netlists is None or isinstance(netlists, str):
        form = netlists or "extracted"
        netlists = default_netlists(out_dir / ".liberty_work" / f"netlists_{form}", form)
    if jobs is None:
        jobs = max(1, min(3, len(os.sched_getaffinity(0))))
    return characterise_all(netlists, out_dir, full=full, jobs=jobs, corners=corners, form=form,
                            constraint_corners=constraint_corners)
