"""The bench of rsc_stage, on a schematic or an extracted netlist, one run folder and one ngspice
thread a run.

The testbench is the xschem schematic rsc_stage_tb.sch beside this file (netlisted in batch for
every run); its code block includes `dut.spice` (the netlist under test, wrapped so that its ports
are bound by name), `settings.spice` and `control.spice`, rendered into the run folder from
spec.toml. A run at one condition (device corner, RC corner, temperature) is one deck with one
transient a mode (control_tran.spice.j2), each from an empty start: the load is stepped 0 -> IL/16
-> IL/8 and each level has its window of whole periods (timeline()).

Figures a mode (row names carry the mode: _21, _31, _32):
  vout_noload_error   |VOUT(w0) / (B + (T - B) r) - 1|, r the mode's ratio (predict.noload_vout)
  r_s_error           |R_S / R_S,size - 1|, R_S = (VOUT(w1) - VOUT(w2)) / (il2 - il1) and R_S,size
                      nested size's for the mode, the stage's C and its positions' R_on (predict.py)
  vout_ripple_pp      max - min of VOUT over w2
  efficiency          P_out / (P_T + P_B + P_vdd_ctl + P_vin + (P_vh + P_vrep) / eta_rail), over w2
and, for the size model's losses (losses.py), P_T + P_B over w0: what the stage draws with no load.
ngspice's meas gives them; measure_raw() takes the same from the raw files with numpy, on its own
(means over a uniform grid of the window, extremes of the raw points). Every transient is also the
SOA sign-off of the run (signoff/soa.py).
"""
from __future__ import annotations

import json
import re
import shutil
import threading
import tomllib
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np

from ...bench.common import fmt as _fmt
from ...bench.common import jinja_env, netlist_kind_of
from ...bench.dut import write_dut as _write_dut
from ...bench.ngspice import read_raw, run_deck
from ...errors import FlowStepFailed, NestedError
from ...kit.models import Condition, library_line
from ...schematic import netlist_sch
from ...signoff import soa
from ...spec import load as load_spec
from ...spec import load_file
from . import predict
from .layout import POSITIONS

BLOCK = "rsc_stage"
HERE = Path(__file__).resolve().parent
PKG = HERE.parents[1]
PINS = ("T", "B", "M", "clk", "m31", "m32", "vdd_ctl", "vss", "vh", "vrep", "vin")   # rsc_stage_dut.sym
DUT = "xdut"
TAGS = {"2:1": "21", "3:1": "31", "3:2": "32"}
MODE_PINS = {"2:1": (0, 0), "3:1": (1, 0), "3:2": (0, 1)}      # (m31, m32) high or low
FIGURES = ("vout_noload_error", "r_s_error", "vout_ripple_pp", "efficiency")
GRID = 20000                     # numpy's uniform grid points over a window
# what a mode's transient measures (control_tran.spice.j2; measure_raw takes the same from the raw file)
QUANTITIES = ("v0", "v1", "v2", "vmax", "vmin", "pt0", "pb0", "pout", "pt", "pb", "pctl", "pvin", "pvh", "pvrep")


@lru_cache(maxsize=1)
def spec():
    return load_spec(BLOCK)


def _env() -> jinja2.Environment:
    return jinja_env(HERE)


@lru_cache(maxsize=1)
def converter() -> dict:
    """What the stage takes from the converter's tables: IL max, CL, units, drive_rail's efficiency
    limit (its share of the rail counted at it), the replica's bias (prims/switch)."""
    rsc = load_spec("rsc")
    design = tomllib.loads((PKG / "blocks" / "rsc" / "design.toml").read_text())
    rail = load_spec("drive_rail")
    eta = next(r for r in rail.rows if r.name == "efficiency_rated").min
    rep = load_file(PKG / "prims" / "switch" / "spec.toml").operating["replica"]
    return {"il_max": float(rsc.operating["il"][1]), "cl": float(rsc.operating["cl"]),
            "units": int(design["topology"]["units"]), "eta_rail": float(eta) / 100.0, "replica": rep}


def conditions(full: bool = False) -> list[tuple[str, str, float]]:
    """The short form (spec [bench] conditions) or the full form (conditions_full)."""
    from ...spec.gate import _triple, bench_conditions
    if not full:
        return bench_conditions(spec())
    return [_triple(spec(), c, "[bench] conditions_full") for c in spec().bench["conditions_full"]]


def modes(only=None) -> list[dict]:
    """The modes a run takes, in the spec's order (`only`: a subset of them, e.g. a fault's)."""
    out = []
    names = list(spec().operating["modes"])
    if only is not None:
        bad = [m for m in only if m not in names]
        if bad:
            raise NestedError(f"unknown mode(s) {bad}; the stage's bench runs {', '.join(names)}")
        names = [m for m in names if m in only]
    for m in names:
        if m not in TAGS:
            raise NestedError(f"rsc_stage spec: unknown mode {m!r}; the stage runs {', '.join(TAGS)}")
        a, b = MODE_PINS[m]
        v = spec().operating["vctl"]
        out.append({"name": m, "tag": TAGS[m], "m31": _fmt(a * v), "m32": _fmt(b * v)})
    return out


_modes = modes


def loads() -> tuple[float, float, float]:
    il = converter()["il_max"]
    return tuple(float(f) * il for f in spec().operating["load_fractions"])


def timeline() -> dict:
    """Times of a run, by count of periods: settle, window w0 (no load), settle, w1 (il1), settle, w2
    (il2); every window whole periods, the clock's rising edge a quarter period in. Each load step
    comes a quarter period after the window before it ends, so no window holds a step's edge."""
    b, op = spec().bench, spec().operating
    T = 1.0 / float(op["f_sw"])
    s, p, w = int(b["settle_periods"]), int(b["step_periods"]), int(b["window_periods"])
    if int(b["hold_periods"]) + int(b["ramp_periods"]) >= s:
        raise NestedError("rsc_stage spec: hold_periods + ramp_periods must end before settle_periods does")
    e = float(b["edge"])
    w0 = (s * T, (s + w) * T)
    w1 = (w0[1] + p * T, w0[1] + (p + w) * T)
    w2 = (w1[1] + p * T, w1[1] + (p + w) * T)
    t1, t2 = w0[1] + T / 4, w1[1] + T / 4
    return {"period": T, "edge": e, "tvin0": int(b["hold_periods"]) * T,
            "tvin1": (int(b["hold_periods"]) + int(b["ramp_periods"])) * T, "tclk": T / 4, "thigh": T / 2 - e, "w0": w0, "w1": w1, "w2": w2,
            "tl1": t1, "tl1e": t1 + e, "tl2": t2, "tl2e": t2 + e, "tstop": w2[1]}


def write_dut(netlist: Path, rundir: Path, kind: str) -> None:
    _write_dut(netlist, rundir, BLOCK, PINS, kind, wrapper="rsc_stage_dut")
    if kind == "schematic":
        core = Path(rundir) / "dut_core.spice"
        core.write_text(with_mim_plate_parasitics(core.read_text()))


_MIM_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.I)


@lru_cache(maxsize=1)
def mim_plate_fractions() -> tuple[float, float, float]:
    """(C of a MiM unit per um^2 of capm, bottom plate to substrate over C, top plate to substrate
    over C) of the flycap primitive as its own extraction measured them (its datasheet)."""
    from ...prims import catalog
    from ...prims.flycap import flycap
    from .layout import flycap_args
    c = flycap(**flycap_args())
    sheet = json.loads(catalog.datasheet_path(c.name).read_text())
    cap = sheet["capacitance"]
    area = sheet["units"] * sheet["w_um"] * sheet["l_um"]
    return (cap["c_pf"] * 1e-12 / area, cap["c_bot_sub_pf"] / cap["c_pf"], cap["c_top_sub_pf"] / cap["c_pf"])


def with_mim_plate_parasitics(text: str) -> str:
    """A schematic netlist with each MiM's plates' capacitance to the substrate (vss) beside it.

    The kit's cap_mim_m3_1 model is the capacitance between its plates only; a real MiM's met3 plate
    lies over the substrate. Without it a flying cap floats through the dead time and the drivers'
    refresh kicks its common mode as no layout would (analysis.md Sec. 6). The figures are the flycap
    primitive's own extraction (mim_plate_fractions), scaled by each instance's area: a pre-layout
    estimate the bench adds, never part of the block's schematic or its LVS netlist."""
    per_um2, bot, top = mim_plate_fractions()
    out, subckt_ports = [], []
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].lower() == ".subckt":
            subckt_ports = [x.lower() for x in f[2:]]
        out.append(ln)
        m = _MIM_LINE.match(ln)
        if not m:
            continue
        params = dict(kv.split("=", 1) for kv in m.group(4).split() if "=" in kv)
        p = {k.lower(): float(v) for k, v in params.items()}
        c = per_um2 * p["w"] * p["l"] * p.get("m", p.get("mf", 1.0))     # m: what ngspice multiplies by
        if "vss" not in subckt_ports:
            raise FlowStepFailed(f"MiM {m.group(1)} sits in a subcircuit without a vss port: no substrate to tie its plates to")
        out.append(f"{m.group(1)}_bot_sub {m.group(3)} vss {_fmt(bot * c)}".replace("X", "C", 1))
        out.append(f"{m.group(1)}_top_sub {m.group(2)} vss {_fmt(top * c)}".replace("X", "C", 1))
    return "\n".join(out) + "\n"


def _prepare(rundir: Path, netlist: Path, corner: str, rc: str, temp: float, kind: str, ms: list) -> Path:
    rundir.mkdir(parents=True, exist_ok=True)
    write_dut(netlist, rundir, kind)
    op, b, cv = spec().operating, spec().bench, converter()
    tl = timeline()
    il0, il1, il2 = loads()
    if il0 != 0.0:
        raise NestedError("rsc_stage spec: the first load fraction is the no-load window (0)")
    rep = cv["replica"]
    (rundir / "settings.spice").write_text(_env().get_template("settings.spice.j2").render(
        corner=corner, rc=rc, temp=_fmt(temp), netlist_kind=kind, netlist_name=Path(netlist).name,
        reltol=_fmt(b["reltol"]),
        model_lib_line=library_line(rundir, corner, rc), vin=_fmt(b["vin"]), vctl=_fmt(op["vctl"]),
        cl=_fmt(cv["cl"]), tvin0=_fmt(tl["tvin0"]), tvin1=_fmt(tl["tvin1"]), period=_fmt(tl["period"]), edge=_fmt(tl["edge"]), tclk=_fmt(tl["tclk"]),
        thigh=_fmt(tl["thigh"]), ibias=_fmt(rep["ibias"]), crep=_fmt(rep["c"]), wrep=_fmt(rep["w"]),
        lrep=_fmt(rep["l"]), tl1=_fmt(tl["tl1"]), tl1e=_fmt(tl["tl1e"]), il1=_fmt(il1), tl2=_fmt(tl["tl2"]),
        tl2e=_fmt(tl["tl2e"]), il2=_fmt(il2)))
    (rundir / "control.spice").write_text(_env().get_template("control_tran.spice.j2").render(
        modes=ms, tstep=_fmt(b["tstep"]), tstop=_fmt(tl["tstop"]), max_step=_fmt(b["max_step"]),
        w0=[_fmt(x) for x in tl["w0"]], w1=[_fmt(x) for x in tl["w1"]], w2=[_fmt(x) for x in tl["w2"]],
        il2=_fmt(il2)))
    tb = netlist_sch(HERE / "rsc_stage_tb.sch", rundir, "rsc_stage_tb.spice", lvs=False, top_is_subckt=False)
    # every node starts empty (uic) but the replica's: its decap starts at the diode's own operating
    # point at this corner, from a deck of the testbench's own replica lines (else vrep would take over
    # a microsecond to charge from its 2 uA)
    vrm = replica_op(tb, rundir, corner, rc, temp)
    with open(rundir / "settings.spice", "a") as fh:
        fh.write(f"* the replica's operating point at this corner (replica_op.cir)\n.ic v(vrm)={_fmt(vrm)}\n")
    return tb


REPLICA_LINES = ("xmrep ", "iibias ")


def replica_op(tb: Path, rundir: Path, corner: str, rc: str, temp: float) -> float:
    """vrm, the replica diode's voltage at its bias, from an op deck of the testbench's own XMREP and
    Iibias lines (the netlist just written), at the run's corner and temperature."""
    lines = [ln for ln in Path(tb).read_text().splitlines() if ln.lower().startswith(REPLICA_LINES)]
    if len(lines) != len(REPLICA_LINES):
        raise FlowStepFailed(f"{tb}: expected the replica's lines {REPLICA_LINES}, found {lines}")
    rep = converter()["replica"]
    deck = "\n".join([
        "* the bench's replica alone: its operating point (rendered by rsc_stage.bench)",
        library_line(rundir, corner, rc), f".temp {_fmt(temp)}",
        f".param wrep={_fmt(rep['w'])} lrep={_fmt(rep['l'])} ibias={_fmt(rep['ibias'])}",
        *lines, ".control", "op", "let vrm0 = v(vrm)", "print vrm0", ".endc", ".end", ""])
    res = run_deck(deck, rundir, "replica_op", expect_meas=["vrm0"])
    v = res.meas["vrm0"]
    if not 0.3 < v < 1.8:
        raise FlowStepFailed(f"replica operating point {v} V at {corner} {rc} {temp} C is not a diode's")
    return v


def _deck(tb: Path, rundir: Path) -> str:
    return tb.read_text().replace(".include control.spice", (rundir / "control.spice").read_text())


_FIG_LOCKS: dict = {}
_FIG_LOCK = threading.Lock()


@lru_cache(maxsize=None)
def _size_figures_once(folder: str, corner: str, temp: float) -> tuple[dict, dict]:
    return predict.size_figures(Path(folder), corner, temp)


def _size_figures(figures_dir: Path, corner: str, temp: float) -> tuple[dict, dict]:
    """The size model's figures at (corner, temp), measured once a process in their own folder; two
    runs at one condition (schematic and extracted) wait for one measurement."""
    key = (str(Path(figures_dir).resolve()), corner, float(temp))
    with _FIG_LOCK:
        lock = _FIG_LOCKS.setdefault(key, threading.Lock())
    with lock:
        return _size_figures_once(str(Path(key[0]) / Condition(corner, "tt", temp).tag()), corner, float(temp))


def prediction(corner: str, rc: str, temp: float, figures_dir: Path) -> dict:
    """nested size's R_S of the stage in every mode at the condition (its equations, the stage's
    positions and caps, unit figures measured at the device corner and temperature, the MiM unit at the
    RC corner), its no-load outputs (V)."""
    figs, mim = _size_figures(figures_dir, corner, temp)
    kinds = {p: k for p, k, *_ in POSITIONS}
    vin = float(spec().bench["vin"])
    f = float(spec().operating["f_sw"])
    out = {}
    for m in spec().operating["modes"]:
        pr = predict.predicted_r_s(m, figs, mim, corner, rc, f, {p: kinds[p] for p, _ in predict.stage_flow(m).a_s})
        out[m] = dict(pr, vout_noload=predict.noload_vout(m, vin, 0.0), temp=float(temp))
    return out


def figures_of(m: dict, mode: str, pred: dict, il1: float, il2: float, eta_rail: float) -> dict:
    """The rows of one mode from its measured quantities (meas or numpy alike)."""
    v_nl = pred["vout_noload"]
    r_s = (m["v1"] - m["v2"]) / (il2 - il1)
    p_in = m["pt"] + m["pb"] + m["pctl"] + m["pvin"] + (m["pvh"] + m["pvrep"]) / eta_rail
    return {"vout_noload_error": abs(m["v0"] / v_nl - 1.0), "r_s_error": abs(r_s / pred["r_s"] - 1.0),
            "vout_ripple_pp": m["vmax"] - m["vmin"], "efficiency": 100.0 * m["pout"] / p_in,
            "r_s": r_s, "r_s_size": pred["r_s"], "vout_noload": m["v0"], "vout_il1": m["v1"], "vout_il2": m["v2"],
            "p_out": m["pout"], "p_in": p_in, "p_t": m["pt"], "p_b": m["pb"], "p_ctl": m["pctl"], "p_vin": m["pvin"],
            "p_vh": m["pvh"], "p_vrep": m["pvrep"], "p_noload": m["pt0"] + m["pb0"]}


def run(netlist: Path, corner: str, rc: str, temp: float, rundir: Path, netlist_kind: str | None = None,
        figures_dir: Path | None = None, modes: list | None = None) -> dict:
    """The bench at one condition in `rundir/<kind>_<corner>_<rc>_<temp>/`: the rows by name (each mode's
    under its suffix), each mode's quantities (`modes`), the SOA record, the raw files, the wall time.
    `modes`: the modes to run (all the spec's when None)."""
    ms = _modes(modes)
    kind = netlist_kind or netlist_kind_of(netlist)
    folder = Path(rundir).resolve() / f"{kind}_{Condition(corner, rc, temp).tag()}"
    if folder.exists():
        shutil.rmtree(folder)
    tb = _prepare(folder, Path(netlist), corner, rc, temp, kind, ms)
    want = [f"{q}_{m['tag']}" for m in ms for q in QUANTITIES]
    res = run_deck(_deck(tb, folder), folder, "rsc_stage_tb", expect_meas=want)
    pred = prediction(corner, rc, temp, figures_dir or Path(rundir).resolve() / "size_figures")
    _, il1, il2 = loads()
    eta = converter()["eta_rail"]
    fig = {"modes": {}, "prediction": pred}
    plots = []
    for m in ms:
        q = {k: res.meas[f"{k}_{m['tag']}"] for k in QUANTITIES}
        f = figures_of(q, m["name"], pred[m["name"]], il1, il2, eta)
        fig["modes"][m["name"]] = f
        for k in FIGURES:
            fig[f"{k}_{m['tag']}"] = f[k]
        plots += read_raw(folder / f"mode_{m['tag']}.raw")
    v = soa.soa_scan_plots(folder / "rsc_stage_tb.cir", plots, dut=DUT, cell=BLOCK)
    fig["soa"] = soa.as_record(v)
    fig["raw"] = str(folder)
    fig["wall_s"] = res.wall
    fig["pred_corner"] = (corner, rc)
    (folder / "prediction.json").write_text(json.dumps(pred, indent=1))
    return fig


def _window_mean(t: np.ndarray, y: np.ndarray, w: tuple) -> float:
    g = np.linspace(w[0], w[1], GRID)
    return float(np.mean(np.interp(g, t, y)))


def _vec(plot, name: str) -> np.ndarray:
    try:
        return np.asarray(plot[name.lower()].real, float)
    except (KeyError, ValueError):
        raise FlowStepFailed(f"raw file has no vector {name}") from None


def measure_raw(folder) -> dict:
    """The rows from the raw files alone (numpy), with the prediction the run used."""
    folder = Path(folder)
    pred = json.loads((folder / "prediction.json").read_text())
    tl = timeline()
    _, il1, il2 = loads()
    eta = converter()["eta_rail"]
    out = {}
    for m in modes([k for k in pred if (folder / f"mode_{TAGS[k]}.raw").is_file()]):
        plot = read_raw(folder / f"mode_{m['tag']}.raw")[-1]     # the mode's one transient
        t = np.asarray(plot.scale.real, float)
        vm = _vec(plot, "v(m)")
        inw2 = (t >= tl["w2"][0]) & (t <= tl["w2"][1])

        def pmean(v, i, sign=-1.0, w=tl["w2"]):
            return _window_mean(t, sign * _vec(plot, v) * _vec(plot, i), w)
        q = {"v0": _window_mean(t, vm, tl["w0"]), "v1": _window_mean(t, vm, tl["w1"]),
             "v2": _window_mean(t, vm, tl["w2"]), "vmax": float(vm[inw2].max()), "vmin": float(vm[inw2].min()),
             "pout": _window_mean(t, vm * il2, tl["w2"]), "pt": pmean("v(t)", "i(vt)"),
             "pt0": pmean("v(t)", "i(vt)", w=tl["w0"]), "pb0": pmean("v(b)", "i(vb)", w=tl["w0"]),
             "pb": pmean("v(b)", "i(vb)"), "pctl": pmean("v(vdd_ctl)", "i(vvctl)"),
             "pvin": pmean("v(vin)", "i(vvin)"), "pvh": pmean("v(vh)", "i(vvh)"),
             "pvrep": pmean("v(vrep)", "i(vvrm)", 1.0)}
        f = figures_of(q, m["name"], pred[m["name"]], il1, il2, eta)
        for k in FIGURES:
            out[f"{k}_{m['tag']}"] = f[k]
    return out
