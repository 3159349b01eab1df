"""Shared runs of the real flow, made once a session and in parallel (one folder and one ngspice
thread a run), and the report CI prints at the end: every step's verdict with its counts and wall
time, the figures at each corner beside their rows, and each planted fault with the gate that
caught it."""
from __future__ import annotations

import os
import threading
import tomllib
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from nested_ratio.blocks.sc21_unit.layout import Faults
from nested_ratio.flow import Flow

REPORT: list[str] = []
CASES_FILE = Path(__file__).parent / "cases" / "sc21_unit_faults.toml"
FAULT_CASES = {c["name"]: c for c in tomllib.loads(CASES_FILE.read_text())["case"]}


# ---------------------------------------------------------------------------------------------
# heavy shared runs start early: each registered computation starts in a background thread as soon as
# collection shows that a selected test needs its fixture, so the block flows, the primitives' build and
# the benches overlap and both cores stay busy (one folder and one ngspice thread a run, as always);
# the fixture then waits for its value. A test that monkeypatches a module waits until every early run
# is done, so no patched function is seen by a run in the background.

EARLY: dict[str, tuple] = {}          # fixture name -> (computation(base folder) -> value, folder name)
_STARTED: dict[str, Future] = {}


def starts_early(fixture: str, folder: str):
    """Register `fn(base)` as the computation of fixture `fixture` (its base folder: a fresh temporary
    folder named `folder`), to start in the background when a selected test needs the fixture.
    `fixture` is the pytest fixture's own name (collection knows a test's needs by those names)."""
    def deco(fn):
        if fixture in EARLY:
            raise ValueError(f"early fixture {fixture!r} registered twice")
        EARLY[fixture] = (fn, folder)
        return fn
    return deco


_START_LOCK = threading.Lock()
_FACTORY: list = []                   # the session's tmp_path_factory, once collection has run


def early_value(fixture: str, tmp_path_factory=None):
    """The registered computation's value: the background run's, or computed in this thread when it
    was not started (a fixture asked for outside collection's view, or by another early computation:
    the sizing the drive rail's bench loads come from)."""
    with _START_LOCK:
        f = _STARTED.get(fixture)
        if f is None:
            fn, folder = EARLY[fixture]
            factory = tmp_path_factory or _FACTORY[0]
            f = _STARTED[fixture] = Future()
            base = factory.mktemp(folder)
            own = True
        else:
            own = False
    if own:
        try:
            f.set_result(_timed(fixture, fn, base))
        except BaseException as e:
            f.set_exception(e)
    return f.result()


def _timed(fixture: str, fn, base: Path):
    """`fn(base)`, its wall time a record of the run's profile (kit/tool.py), under its folder's name."""
    import time
    from nested_ratio.kit.tool import profile_record
    t0 = time.time()
    try:
        return fn(base)
    finally:
        profile_record({"early": fixture, "folder": base.name.rstrip("0123456789"), "start": round(t0, 3),
                        "wall": round(time.time() - t0, 3)})


def _in_background(name: str, fn, base: Path) -> Future:
    """`fn(base)` in a daemon thread (a session stopped early does not wait for it)."""
    f: Future = Future()

    def run():
        try:
            f.set_result(_timed(name, fn, base))
        except BaseException as e:          # handed to the fixture that waits for it
            f.set_exception(e)
    threading.Thread(target=run, name=f"early-{name}", daemon=True).start()
    return f


# ---------------------------------------------------------------------------------------------
# one pool of slots for every tool process of the run, and the run's profile (nested_ratio/kit/tool.py):
# the slots' folder and the profile file are set before any run starts, so every thread, the Liberty's
# process pool and every `nested` command a test starts share them; the profile's session record is
# written last and the table printed with the report

_SESSION: dict = {}


@pytest.hookimpl(trylast=True)     # after the tmp_path plugin has made its factory
def pytest_configure(config):
    import time
    from nested_ratio.kit import tool
    if config.option.collectonly or hasattr(config, "workerinput"):
        return
    base = config._tmp_path_factory.getbasetemp()
    tool.slots_folder(base / "tool_slots")
    profile = Path(os.environ.setdefault(tool.PROFILE_ENV, str(base / "profile.jsonl")))
    profile.parent.mkdir(parents=True, exist_ok=True)
    profile.write_text("")                      # this run's records only
    _SESSION.update(t0=time.time(), times=os.times(), root=str(base), profile=profile, cores=tool.jobs())


def _write_session_record() -> None:
    import time
    from nested_ratio.kit.tool import profile_record
    t, t0 = os.times(), _SESSION["times"]
    profile_record({"session": {
        "wall": round(time.time() - _SESSION["t0"], 3), "root": _SESSION["root"], "cores": _SESSION["cores"],
        "self_cpu": round(t.user + t.system - t0.user - t0.system, 3),
        "children_cpu": round(t.children_user + t.children_system - t0.children_user - t0.children_system, 3)}})


@pytest.hookimpl(trylast=True)     # after -k/-m have deselected: start only what the chosen tests need
def pytest_collection_modifyitems(session, config, items):
    if config.option.collectonly:
        return
    needed = {f for it in items for f in getattr(it, "fixturenames", ())}
    factory = config._tmp_path_factory
    _FACTORY[:] = [factory]
    with _START_LOCK:
        for name, (fn, folder) in EARLY.items():
            if name in needed and name not in _STARTED:
                _STARTED[name] = _in_background(name, fn, factory.mktemp(folder))


@pytest.fixture(autouse=True)
def _early_runs_done_before_monkeypatch(request):
    if "monkeypatch" in request.fixturenames:
        for f in list(_STARTED.values()):
            f.exception()              # waits; a failed run raises in its own fixture, not here
    yield


@dataclass
class Case:
    """One layout of a block (its planted layout faults, and for wcomp its schematic fault) through
    the flow steps a test needs, in a folder of its own."""
    name: str
    flow: Flow
    faults: object | None          # the block's layout Faults, or None
    schematic: dict | None = None  # a schematic fault (wcomp: faults.half_width_device)
    verdicts: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)
    pex: Path | None = None
    nets: dict = field(default_factory=dict)
    make_out: str = ""             # what `make gds drc lvs pex geometry` printed (the clean case: make_signoff)

    @property
    def gds(self) -> Path:
        if self.make_out:          # signed off by the make flow in its own folder
            return self.flow.gds_path
        return self.flow.dir / f"{self.flow.cell}_{self.name}.gds"


def _signoff(case: Case, steps: tuple[str, ...], lvs_ref: Path | None = None) -> Case:
    """The case's layout through the sign-off steps named, each in a folder of its own; LVS against
    the block's xschem netlist, or `lvs_ref` (a schematic carrying the case's own fault)."""
    fl = case.flow
    case.verdicts["gds"] = fl.gds(case.faults, out=case.gds)
    for step in steps:
        if step == "drc":
            case.verdicts["drc"] = fl.drc(case.gds, rundir=fl.dir / f"drc_{case.name}")
        elif step == "lvs":
            case.verdicts["lvs"] = fl.lvs(case.gds, rundir=fl.dir / f"lvs_{case.name}", ref=lvs_ref)
        elif step == "pex":
            case.verdicts["pex"], case.pex = fl.pex(case.gds, rundir=fl.dir / f"pex_{case.name}")
        elif step == "geometry":
            case.verdicts["geometry"] = fl.geometry(case.gds)
    return case


SIGNOFF = ("drc", "lvs", "pex", "geometry")
# name -> (layout faults, sign-off steps): the clean cell, then every layout case of the cases file
CASES = {"good": (None, SIGNOFF)} | {
    n: (Faults(**c["layout"]), tuple(st for st in c["steps"] if st in SIGNOFF))
    for n, c in FAULT_CASES.items() if "layout" in c}


@pytest.fixture(scope="session")
def flow_runs(tmp_path_factory):
    return early_value("flow_runs", tmp_path_factory)


@starts_early("flow_runs", "flow")
def _flow_runs(base: Path) -> dict:
    fl = Flow("sc21", base, full=FULL)
    n = max(1, len(os.sched_getaffinity(0)))
    cases = {k: Case(k, fl, f) for k, (f, _) in CASES.items() if k != "good"}
    with ThreadPoolExecutor(max_workers=n) as ex:
        good = ex.submit(make_signoff, base / "make", "sc21")
        done = list(ex.map(lambda k: _signoff(cases[k], CASES[k][1]), cases))
        cases = {"good": good.result()} | {c.name: c for c in done}
        good = cases["good"]
        items = fl.sim_items(extracted=good.pex)
        jobs = [(good, it, False, None) for it in items]
        # the cases the spec gate must judge: one bench on the extracted netlist at the typical condition
        tt_ext = next(it for it in items if it[0] == "extracted" and it[2:4] == ("tt", "tt"))
        for name, c in FAULT_CASES.items():
            if "sim_tt_extracted" not in c["steps"]:
                continue
            case = cases.setdefault(name, Case(name, fl, None))
            netlist = case.pex if "layout" in c else tt_ext[1]
            swap = c.get("bench", {}).get("swap_phases", False)
            jobs.append((case, ("extracted", netlist, *tt_ext[2:]), swap, base / f"sim_{name}"))
        for case, run in zip([j[0] for j in jobs], ex.map(lambda j: fl.sim_one(j[1], j[2], j[3]), jobs)):
            case.runs.append(run)
    for c in cases.values():
        if c.runs:
            c.verdicts["spec"] = fl.check(c.runs) if c.name == "good" else _gate_tt(fl, c.runs)
    return cases


def datasheet_differences(a, b, where="") -> list[str]:
    """Where two datasheets (JSON values) differ, floats to 1e-6 relative: [] when they are the same."""
    import math
    if isinstance(a, dict) and isinstance(b, dict):
        if set(a) != set(b):
            return [f"{where}: keys {sorted(set(a) ^ set(b))} differ"]
        return [x for k in a for x in datasheet_differences(a[k], b[k], f"{where}.{k}")]
    if isinstance(a, list) and isinstance(b, list):
        if len(a) != len(b):
            return [f"{where}: lengths {len(a)} / {len(b)}"]
        return [x for i, (p, q) in enumerate(zip(a, b)) for x in datasheet_differences(p, q, f"{where}[{i}]")]
    if isinstance(a, float) or isinstance(b, float):
        return [] if math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-12) else [f"{where}: {a} / {b}"]
    return [] if a == b else [f"{where}: {a!r} / {b!r}"]


def report_verdict(title: str, verdict) -> None:
    """A verdict's one line in the flow report CI prints."""
    REPORT.append(f"{title:28s} {verdict.line()}")


def _gate_tt(fl: Flow, runs: list) -> object:
    """The spec gate on a run at the typical condition only (device and RC corner tt): the rows each
    hold, at the one condition that was run."""
    from nested_ratio.spec.gate import gate
    spec = fl.spec
    typical = [c for c in spec.bench["conditions"] if tuple(c[:2]) == ("tt", "tt")]
    bench = dict(spec.bench, conditions=typical, netlists=["extracted"])
    return gate(type(spec)(spec.block, spec.title, spec.path, spec.rows, bench), runs)


def pytest_terminal_summary(terminalreporter):
    if REPORT:
        terminalreporter.section("nested-ratio flow report")
        for line in REPORT:
            terminalreporter.write_line(line)
    if _SESSION:
        from nested_ratio.errors import NestedError
        from nested_ratio.kit.tool import profile_table, read_profile
        _write_session_record()
        terminalreporter.section("nested-ratio profile (CPU and wall a heavy run)")
        try:
            terminalreporter.write_line(profile_table(*read_profile(_SESSION["profile"])))
        except NestedError as e:           # a run that started no tool (a narrow -k): said, not hidden
            terminalreporter.write_line(f"no profile table: {e}")


# ---------------------------------------------------------------------------------------------
# the converter's sizing, shared by its tests: the device figures are measured once a session


@pytest.fixture(scope="session")
def rsc_figures(tmp_path_factory):
    return early_value("rsc_figures", tmp_path_factory)


@starts_early("rsc_figures", "rsc_figures")
def _rsc_figures(base: Path):
    from nested_ratio.blocks.rsc import sizing
    return sizing.measured_figures(base, sizing.load_design())


def sized_from(figures):
    """`nested size rsc --vin 1.3:2.2 --vout 1.0 --il 50u:200u --rs 500`, as the library computes it."""
    from nested_ratio.blocks.rsc import sizing
    return sizing.size(sizing.load_from_spec(rs=500), sizing.load_design(), *figures)


@pytest.fixture(scope="session")
def rsc_sized(rsc_figures):
    return sized_from(rsc_figures)


# ---------------------------------------------------------------------------------------------
# the primitives: every catalog build signed off whole, and every case of the primitives' case
# files (tests/cases/*prim*_cases.toml and <package>_cases.toml) run through the steps it names,
# all once a session and in parallel (one folder a run; device cells from Magic cached once)

PRIM_CASE_FILES = [Path(__file__).parent / "cases" / f for f in
                   ("prim_cases.toml", "capbank_cases.toml", "clockline_cases.toml", "ladder_cases.toml")]


def prim_cases() -> dict[str, dict]:
    out = {}
    for f in PRIM_CASE_FILES:
        if not f.is_file():
            continue
        for c in tomllib.loads(f.read_text()).get("case", []):
            assert c["name"] not in out, f"case name {c['name']} used twice"
            out[c["name"]] = {**c, "file": f.name}
    return out


def _prim_case(name: str, case: dict, builds: dict, base: Path, cache: Path) -> dict:
    """A variant of a catalog build (faults, args, ring) through the steps its case names: drc, lvs,
    geometry, and "extra" (the kind's own steps, at the case's `mc` or the bench's sample count)."""
    from nested_ratio.prims import catalog
    from nested_ratio.prims.kinds import hooks
    from nested_ratio.prims.signoff import geometry_expect
    from nested_ratio.signoff.drc import drc as run_drc
    from nested_ratio.signoff.geometry import geometry as run_geometry
    from nested_ratio.signoff.lvs import lvs as run_lvs
    b = builds[case["of"]]
    c = catalog.make(b, args=case.get("args"), faults=case.get("faults"), ring=case.get("ring"), workdir=cache)
    out = base / name
    gds = c.write_gds(out / f"{c.name}.gds")
    nets = c.write_netlists(out)
    v = {}
    for step in case["steps"]:
        if step == "drc":
            v[step] = run_drc(gds, c.name, out / "drc")
        elif step == "lvs":
            v[step] = run_lvs(gds, c.name, nets["lvs"], out / "lvs", c.ports)
        elif step == "geometry":
            v[step] = run_geometry(gds, c.name, {**geometry_expect(c), **case.get("expect", {})})
        elif step == "extra":
            mc = case.get("mc", catalog.default_mc(b["prim"]))
            for ver, _ in hooks(b["prim"]).extra_steps(c, gds, nets, out / "extra", mc, case.get("seed")):
                v[ver.step] = ver
        else:
            raise ValueError(f"case {name}: unknown step {step!r}")
    return {"component": c, "verdicts": v, "dir": out, "gds": gds}


def _prim_build(name: str, builds: dict, base: Path, cache: Path) -> dict:
    """A catalog build signed off whole, as `nested prim` does it, its kind's steps included."""
    from nested_ratio.prims import catalog
    from nested_ratio.prims.signoff import signoff
    b = builds[name]
    c = catalog.make(b, workdir=cache)
    sheet, verdicts = signoff(c, base / name, mc=catalog.default_mc(b["prim"]), seed=None, echo=lambda s: None)
    return {"component": c, "verdicts": {v.step: v for v in verdicts}, "dir": base / name, "sheet": sheet,
            "gds": base / name / f"{c.name}.gds"}


@pytest.fixture(scope="session")
def prim_runs(tmp_path_factory):
    return early_value("prim_runs", tmp_path_factory)


@starts_early("prim_runs", "prims")
def _prim_runs(base: Path) -> dict:
    from nested_ratio.prims import catalog
    cache = base / "units"
    builds = catalog.builds()
    jobs = [(n, lambda n=n: _prim_build(n, builds, base, cache)) for n in builds]
    jobs += [(n, lambda n=n, c=c: _prim_case(n, c, builds, base, cache)) for n, c in prim_cases().items()]
    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as ex:
        done = list(ex.map(lambda j: j[1](), jobs))
    return {j[0]: r for j, r in zip(jobs, done)}


# ---------------------------------------------------------------------------------------------
# the window comparators (wcomp): the clean block through every sign-off step, its corner benches on
# both netlists, its offset Monte Carlo on both, and each planted fault of tests/cases/wcomp_faults.toml
# through the steps it names; all once a session, in parallel (one folder and one ngspice thread a run)

WCOMP_CASES_FILE = Path(__file__).parent / "cases" / "wcomp_faults.toml"
WCOMP_FAULTS = {c["name"]: c for c in tomllib.loads(WCOMP_CASES_FILE.read_text())["case"]}


def _wcomp_netlists(case: Case) -> dict:
    """The schematic's LVS and simulation netlists of a case, with its schematic fault applied."""
    from nested_ratio.blocks.wcomp.faults import half_width_device
    out = {}
    for form, lvs in (("lvs", True), ("sim", False)):
        p = case.flow.schematic_netlist(lvs=lvs)
        if case.schematic:
            text = half_width_device(p.read_text(), case.schematic["half_width_device"])
            p = case.flow.dir / f"schematic_{case.name}" / (p.name)
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(text)
        out[form] = p
    return out


def _wcomp_signoff(case: Case, steps) -> Case:
    case.nets = _wcomp_netlists(case)
    return _signoff(case, steps, lvs_ref=case.nets["lvs"])


WCOMP_SIGNOFF = ("drc", "lvs", "pex", "geometry")


# NESTED_FULL=1: the full form of every sweep (each bench's every condition on both netlists)
FULL = os.environ.get("NESTED_FULL") == "1"
TYPICAL = ("tt", "tt", 27.0)


def wcomp_short_form(netlist_kind: str, cond: tuple) -> bool:
    """A wcomp corner run of the form this session runs: in the short form the extracted netlist at
    every condition and the schematic at the typical one only (printed beside; the gate holds the
    extracted figures); in the full form every one."""
    return FULL or netlist_kind == "extracted" or tuple(cond[:2]) + (float(cond[2]),) == TYPICAL


@pytest.fixture(scope="session")
def wcomp_runs(tmp_path_factory):
    return early_value("wcomp_runs", tmp_path_factory)


@starts_early("wcomp_runs", "wcomp")
def _wcomp_runs(base: Path) -> dict:
    from nested_ratio.spec.gate import gate
    fl = Flow("wcomp", base, full=FULL)
    n = max(1, len(os.sched_getaffinity(0)))
    from nested_ratio.blocks.wcomp.layout import Faults as WF
    cases, steps = {}, {}
    for name, c in WCOMP_FAULTS.items():
        cases[name] = Case(name, fl, WF(**c["layout"]) if "layout" in c else None, c.get("schematic"))
        steps[name] = tuple(s for s in c["steps"] if s in WCOMP_SIGNOFF)
    # the schematic netlists once, before the parallel runs share them
    fl.schematic_netlist(lvs=True), fl.schematic_netlist(lvs=False)
    with ThreadPoolExecutor(max_workers=n) as ex:
        made = ex.submit(make_signoff, base / "make", "wcomp")
        done = list(ex.map(lambda k: _wcomp_signoff(cases[k], steps[k]), cases))
        good = made.result()
        # the clean case's netlists: the one its make flow's LVS read, the simulation form beside it
        good.nets = {"lvs": good.flow.schematic_netlist(lvs=True), "sim": fl.schematic_netlist(lvs=False)}
        cases = {"good": good} | {c.name: c for c in done}
        # the short form (CI): every condition on the extracted netlist, which the gate holds, and the
        # schematic at the typical one; the offset Monte Carlo on the extracted netlist. The full form
        # (NESTED_FULL=1) runs the schematic at every condition and its Monte Carlo too.
        items = [it for it in fl.sim_items(extracted=good.pex) if wcomp_short_form(it[0], it[2:])]
        sims = list(ex.map(fl.sim_one, items))
        nets = [("schematic", str(good.nets["sim"]))] if FULL else []
        nets += [("extracted", str(good.pex))]
        mc_runs = fl.mc_runs(nets, ex, rundir=base / "sim_mc")
        good.runs = sims + mc_runs
        for name, c in WCOMP_FAULTS.items():
            if "mc" in c["steps"]:
                cases[name].runs = fl.mc_runs([("extracted", str(cases[name].pex))], ex,
                                              rundir=base / f"sim_mc_{name}", samples=c.get("mc_samples"))
    good.verdicts["spec"] = fl.check(good.runs)
    spec = fl.spec
    for name, c in cases.items():
        if name != "good" and c.runs:
            # the spec gate on the Monte Carlo rows only, on the extracted netlist: what the fault can reach
            rows = [r for r in spec.rows if r.bench == "mc"]
            sub = type(spec)(spec.block, spec.title, spec.path, rows, dict(spec.bench, netlists=["extracted"]))
            # (the Monte Carlo's own checks are the clean block's: a fault run has too few samples for them)
            c.verdicts["spec"] = gate(sub, [dict(r, checks=[]) for r in c.runs])
    return cases


# ---------------------------------------------------------------------------------------------
# the interface a designer types, for any block


def check_signed_off(label: str, v: dict, pins: int, geometry_zero=("guard-ring violations",)) -> None:
    """A block's clean sign-off, each step printed: DRC zero on both decks, LVS a unique match with
    every one of `pins` pins, PEX done, the geometry step passing with each count of `geometry_zero` 0."""
    for step in ("gds", "drc", "lvs", "pex", "geometry"):
        report_verdict(label, v[step])
    assert v["drc"].ok and v["drc"].counts == {"klayout violations": 0, "magic error tiles": 0}, v["drc"].details
    assert v["lvs"].ok and v["lvs"].counts["result"] == "match" and v["lvs"].counts["pins"] == f"{pins}/{pins}", \
        v["lvs"].details
    assert v["pex"].ok
    g = v["geometry"]
    assert g.ok and all(g.counts.get(k) == 0 for k in geometry_zero), g.details


def check_row_limits(row) -> None:
    """A spec row passes at each of its limits, fails one part in 1e9 past it (or 1e-15 of its unit),
    and passes as far inside."""
    for lim, past in ((row.max, 1), (row.min, -1)):
        if lim is None:
            continue
        assert row.passes(lim), (row.name, lim)
        step = max(abs(lim) * 1e-9, 1e-15)
        assert not row.passes(lim + past * step), (row.name, lim)
        assert row.passes(lim - past * step), (row.name, lim)


def _make_env(folder: Path) -> dict:
    import sys
    # the flow's own evidence folder: what `make check` prints is what this flow showed built
    return dict(os.environ, NESTED=f"{sys.executable} -m nested_ratio", NESTED_EVIDENCE=str(folder / "evidence"))


def make_signoff(folder: Path, block: str) -> Case:
    """The block's clean sign-off as a designer types it, `nested build <block> && make -k -j4 gds drc
    lvs pex geometry` in the empty `folder` (the four steps after gds in parallel, each a slot of the
    session's tool pool): the one run of those decks that every test reads, the make-flow test
    included. The case's verdicts are the ones the steps saved, its extraction the flow's."""
    import subprocess
    import sys
    folder.mkdir(parents=True, exist_ok=True)
    r = subprocess.run([sys.executable, "-m", "nested_ratio", "build", block], cwd=folder,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        raise RuntimeError(f"nested build {block} failed: {r.stderr}")
    r = subprocess.run(["make", "-k", "-j4", "gds", "drc", "lvs", "pex", "geometry"], cwd=folder,
                       env=_make_env(folder), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    fl = Flow(block, folder)
    case = Case("good", fl, None, verdicts=fl.saved_verdicts(), pex=fl.pex_netlist,
                make_out=f"make exit {r.returncode}\n{r.stdout}{r.stderr}")
    missing = [s for s in ("gds",) + SIGNOFF if s not in case.verdicts]
    if missing:                    # a step that crashed saved no verdict: the run cannot be judged
        raise RuntimeError(f"{block}: no verdict of {missing} from make:\n{case.make_out[-3000:]}")
    return case


def make_flow(case: Case, cell: str, runs: list, check_passes: bool = True) -> str:
    """The make flow of the session's clean case (make_signoff): every step printed PASS and make
    exited 0; then `make check` on `runs` (the session's benches, written as `make sim` writes them),
    which exits 0 when `check_passes` and non-zero otherwise (a block whose rows miss). Returns what
    `make check` printed."""
    import json
    import subprocess
    folder = case.flow.dir
    assert case.make_out.startswith("make exit 0\n"), case.make_out
    for step in ("GDS", "DRC", "LVS", "PEX", "GEOMETRY"):
        assert f"{step} {cell}: PASS" in case.make_out
    (folder / "sim").mkdir()
    (folder / "sim" / "results.json").write_text(json.dumps({"block": cell, "runs": runs}))
    env = _make_env(folder)
    r = subprocess.run(["make", "check"], cwd=folder, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert (r.returncode == 0) == check_passes, r.stdout + r.stderr
    return r.stdout


# ---------------------------------------------------------------------------------------------
# the run's evidence (nested_ratio/spec/evidence.py): what this run showed built, read by the brief's
# checklist that `nested unmet` prints after the tests. Recorded from the verdicts themselves, pass
# or fail, so a fault no longer caught or a failed sign-off takes its item back onto the list.


def record_case(case_set: str, name: str, case: dict, verdicts: dict) -> None:
    """A planted fault or limit case judged as its cases file says: every `caught_by` gate failed
    and every `passes` gate passed."""
    from nested_ratio.spec import evidence
    caught = {s: bool(s in verdicts and not verdicts[s].ok) for s in case.get("caught_by", [])}
    passed = {s: bool(s in verdicts and verdicts[s].ok) for s in case.get("passes", [])}
    wrong = [f"{s} did not catch it" for s, c in caught.items() if not c] + \
            [f"{s} did not pass" for s, p in passed.items() if not p]
    evidence.record(f"case:{case_set}.{name}", not wrong, caught_by=caught, passes=passed, why="; ".join(wrong))


def judge_case(label: str, case_set: str, name: str, case: dict, v: dict) -> None:
    """Record a planted fault or limit case (record_case), print each gate's answer, and hold it to
    its cases file: every `caught_by` gate failed, every `passes` gate passed, and a failing gate
    failed for the words `because` names (not for something else)."""
    record_case(case_set, name, case, v)
    kind = case.get("kind", "fault" if case.get("caught_by") else "case")
    for step in case.get("caught_by", []):
        REPORT.append(f"{label} {kind:5s} {name:32s} caught by {step.upper():8s}: "
                      f"{'YES' if not v[step].ok else 'NO'} -- {v[step].line()}")
        assert not v[step].ok, f"{name}: {step} did not catch it"
    for step in case.get("passes", []):
        REPORT.append(f"{label} {kind:5s} {name:32s} passes    {step.upper():8s}: "
                      f"{'YES' if v[step].ok else 'NO'} -- {v[step].line()}")
        assert v[step].ok, v[step].details
    for step, words in case.get("because", {}).items():
        text = " | ".join(v[step].details)
        assert words in text, f"{name}: {step} failed, but not for {words!r}: {text}"


def record_check(name: str, ok: bool, why: str = "", **data) -> None:
    """A test of the contract passed (the limits are the brief's, nokit is refused, ...)."""
    from nested_ratio.spec import evidence
    evidence.record(f"check:{name}", ok, why=why, **data)


def nested(*args, cwd, env=None):
    """`nested ARGS` in `cwd` as a designer runs it (no stdin; the run's environment)."""
    import subprocess
    import sys
    return subprocess.run([sys.executable, "-m", "nested_ratio", *args], cwd=cwd, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=env)
