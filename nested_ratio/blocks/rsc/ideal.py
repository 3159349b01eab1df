"""An ngspice bench of the RSC converter with ideal switches and ideal caps: the check of `nested size rsc`.

What it models: the switch network of topology.network(cfg) (the caps and operated switches of ONE
unit), copied for `units` interleaved units that share only the DC nodes vin, gnd, a, mid and out;
every other node (cap plates, stage 3's T3 and B3) is the unit's own. A unit's cap is
share * C_tot / units; a unit's switch is an ngspice voltage-controlled switch of R_on * units (so
one position of the converter, its units in parallel, is R_on); a static position (on in both
phases) is a plain resistor of R_on * units. Unit u runs the two-phase clock offset by
(u mod phases) / phases * T, with dead_fraction * T of both-off at each phase change. vin is an
ideal DC source, the load a DC current sink on out (one transient segment a load), with a
capacitor CL on out; a and mid have no capacitor.

Why it is independent of the hand analysis: the circuit knows nothing of charge multipliers,
conversion ratios or DC nodes. It is built from the network's element list alone (which plates a
cap joins, which nodes a switch joins and in which phase it is closed), and ngspice solves
Kirchhoff's laws in time. VOUT/VIN at no load and R_S = -dVOUT/dIL from two loads come out of the
waveforms; sizing.py's CR (Config.dc) and R_S (charge_flow: rho_norm and k_fsl in Eqs. 6-8) are
what the tests compare them with. Nothing of Config.dc, node_voltages or charge_flow is used here:
the run starts from ngspice's own operating point and settles by a count of periods.

The network is linear (an ideal switch is a time-varying resistor), so the periodic average of
VOUT is exactly affine in VIN and IL: VOUT = CR * VIN - R_S * IL for any two loads, and a no-load
segment gives CR alone.

What it needs that the hand analysis does not (each one measured, see tests/test_rsc_ideal.py):
- a tiny cap (node_cap, 1 aF) from every unit's own node to ground: in a unit's dead time its
  plates float behind 1e12 ohm of open switches and ngspice found the matrix singular (timestep too
  small). 1 fF worked too but its charging at 270 MHz drew 5 uA from vin at no load.
- the trapezoidal rule: it chatters in i(vvin) from step to step, yet its average is the charge
  that flowed (iin = CR * IL within 0.1 %); Gear's current samples, averaged, came out 4-8 % low.
"""
from __future__ import annotations

import hashlib
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from ...bench.ngspice import run_deck
from ...errors import NestedError
from .topology import BRIDGES, MODES, SPS, Config, network

HERE = Path(__file__).resolve().parent
TEMPLATE = "ideal_rsc.spice.j2"
DECK = "ideal_rsc"
SHARED_NODES = {"vin": "vin", "gnd": "0", "a": "a", "mid": "mid", "out": "out"}
METHODS = ("trap", "gear")
# the bench's options beyond the brief's list, with their defaults
OPTIONS = dict(edge_fraction=1e-3, node_cap=1e-18, c_dc=0.0, method="trap", reltol=1e-3, parasitics=())


def _fmt(x: float) -> str:
    return format(float(x), ".12g")


def _tfmt(t: float) -> str:
    return format(float(t), ".15g")


def _san(name: str) -> str:
    """A network name as a SPICE name: dots (and anything else not a word character) -> `_`."""
    return re.sub(r"\W", "_", name).lower()


def _node(name: str, unit: int) -> str:
    """The shared DC nodes keep their name (gnd -> 0); every other node is the unit's own."""
    if name in SHARED_NODES:
        return SHARED_NODES[name]
    return f"u{unit}_{_san(name)}"


def check_config(cfg: Config) -> None:
    """A clear NestedError for anything that is not a configuration of the cell."""
    if not isinstance(cfg, Config):
        raise NestedError(f"not a configuration: {cfg!r}")
    bad = [m for m in cfg.modes if m not in MODES]
    if bad:
        raise NestedError(f"configuration {cfg.name}: unknown stage mode(s) {', '.join(map(repr, bad))}; "
                          f"known: {', '.join(MODES)}")
    if cfg.bridge not in BRIDGES:
        raise NestedError(f"configuration {cfg.name}: unknown bridge {cfg.bridge!r}; known: {', '.join(BRIDGES)}")
    if cfg.sp not in SPS:
        raise NestedError(f"configuration {cfg.name}: unknown use {cfg.sp!r}; known: {', '.join(SPS)}")


def _positive(name: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise NestedError(f"{name} must be a positive number, got {v!r}")
    return float(v)


def bench_params(*, c_tot, r_on, f_sw, vin, loads, cl, units=8, phases=8, dead_fraction=0.01,
                 settle_periods=60, measure_periods=10, steps_per_period=100, **options) -> dict:
    """Every parameter of one run, checked; raises NestedError before anything is written."""
    unknown = set(options) - set(OPTIONS)
    if unknown:
        raise NestedError(f"unknown bench option(s) {', '.join(sorted(unknown))}; known: {', '.join(OPTIONS)}")
    p = dict(OPTIONS, **options)
    p.update(c_tot=_positive("c_tot", c_tot), r_on=_positive("r_on", r_on), f_sw=_positive("f_sw", f_sw),
             vin=_positive("vin", vin))
    if isinstance(loads, (int, float)):
        loads = [loads]
    try:
        loads = [float(x) for x in loads]
    except (TypeError, ValueError):
        raise NestedError(f"loads must be a list of currents in A, got {loads!r}") from None
    if not loads:
        raise NestedError("loads is empty: give at least one load current (0 for no load)")
    if any(not math.isfinite(x) or x < 0 for x in loads):
        raise NestedError(f"loads {loads} A: a load is a current the converter sources, never negative")
    p["loads"] = loads
    for k, v in (("cl", cl), ("node_cap", p["node_cap"]), ("c_dc", p["c_dc"])):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise NestedError(f"{k} must be a capacitance >= 0 F, got {v!r}")
        p[k] = float(v)
    for k, v in (("units", units), ("phases", phases), ("settle_periods", settle_periods),
                 ("measure_periods", measure_periods), ("steps_per_period", steps_per_period)):
        if isinstance(v, bool) or not isinstance(v, int) or v < 1:
            raise NestedError(f"{k} must be a positive integer, got {v!r}")
        p[k] = v
    if measure_periods < 2:
        raise NestedError("measure_periods must be at least 2 (the settling check compares the window's halves)")
    if units % phases:
        raise NestedError(f"phases {phases} does not divide units {units}: the clock plan needs as many "
                          "units in every phase group")
    if steps_per_period < 10:
        raise NestedError(f"steps_per_period {steps_per_period} is too coarse (at least 10)")
    if isinstance(dead_fraction, bool) or not isinstance(dead_fraction, (int, float)) \
            or not 0 <= dead_fraction < 0.25:
        raise NestedError(f"dead_fraction {dead_fraction!r} must lie in [0, 0.25)")
    p["dead_fraction"] = float(dead_fraction)
    if not 0 < p["edge_fraction"] <= 0.01:
        raise NestedError(f"edge_fraction {p['edge_fraction']!r} must lie in (0, 0.01]")
    if dead_fraction and p["edge_fraction"] > dead_fraction:
        raise NestedError(f"the clock edges ({p['edge_fraction']} T) are longer than the dead time "
                          f"({dead_fraction} T)")
    try:
        par = tuple((str(a), str(b), float(c)) for a, b, c in p["parasitics"])
    except (TypeError, ValueError):
        raise NestedError(f"parasitics must be (node, node, F) triples, got {p['parasitics']!r}") from None
    if any(not math.isfinite(c) or c < 0 for _, _, c in par):
        raise NestedError(f"parasitics: every capacitance must be >= 0 F, got {[c for _, _, c in par]}")
    p["parasitics"] = par
    if p["method"] not in METHODS:
        raise NestedError(f"method {p['method']!r}; known: {', '.join(METHODS)}")
    if not 0 < p["reltol"] <= 1e-2:
        raise NestedError(f"reltol {p['reltol']!r} must lie in (0, 0.01]")
    return p


def render(cfg: Config, *, c_tot: float, r_on: float, f_sw: float, vin: float, loads, cl: float,
           units: int = 8, phases: int = 8, dead_fraction: float = 0.01, settle_periods: int = 60,
           measure_periods: int = 10, steps_per_period: int = 100, raw_name: str | None = None,
           **options) -> str:
    """The deck for one configuration, f_sw and list of loads (one transient segment a load).

    c_tot: all the flying capacitance (F); r_on: one switch position at converter level (ohm);
    loads: DC load currents (A), each held for settle_periods + measure_periods whole periods and
    measured over the last measure_periods; cl: the capacitor on out (F). options (OPTIONS):
    edge_fraction (clock edge / T), node_cap (F from every unit node to ground), c_dc (F on a and
    mid: a diagnostic only, the converter has none), method (trap or gear), reltol, parasitics
    ((node, node, F) triples added to every unit, nodes named as topology.network names them, "gnd"
    for ground: the plates' parasitics and junctions the loss model counts, loss_model.bench_parasitics).
    """
    check_config(cfg)
    p = bench_params(c_tot=c_tot, r_on=r_on, f_sw=f_sw, vin=vin, loads=loads, cl=cl, units=units,
                     phases=phases, dead_fraction=dead_fraction, settle_periods=settle_periods,
                     measure_periods=measure_periods, steps_per_period=steps_per_period, **options)
    return _render(cfg, p, raw_name)


def _clock(offset: float, start: float, end: float, T: float, edge: float) -> tuple[float, float]:
    """(delay, width) of a PULSE whose 0.5 V crossings are at offset+start and offset+end (mod T)."""
    delay = ((offset + start) % T - edge / 2) % T
    return delay, (end - start) - edge


def _render(cfg: Config, p: dict, raw_name: str | None) -> str:
    caps, switches = network(cfg)
    n, T = p["units"], 1.0 / p["f_sw"]
    edge = p["edge_fraction"] * T
    dead = p["dead_fraction"] * T
    r_sw = p["r_on"] * n
    # phase windows (0.5 V crossings) in the unit's own period: dead/2 of both-off either side of
    # every phase change, i.e. dead_fraction * T of both-off at each
    if dead > 0:
        windows = {1: (dead / 2, T / 2 - dead / 2), 2: (T / 2 + dead / 2, T - dead / 2)}
    else:
        windows = {1: (edge / 2, T / 2 + edge / 2), 2: (T / 2 + edge / 2, T + edge / 2)}

    clocks, unit_elems, nodes = [], [], set()
    for u in range(n):
        offset = (u % p["phases"]) / p["phases"] * T
        ctrl = {}
        for ph in (1, 2):
            delay, width = _clock(offset, *windows[ph], T, edge)
            ctrl[ph] = f"ck{u}_{ph}"
            clocks.append({"node": ctrl[ph], "delay": _tfmt(delay), "width": _tfmt(width)})
        ucaps = [{"name": f"u{u}_{_san(c.name)}", "top": _node(c.top, u), "bot": _node(c.bot, u),
                  "value": _fmt(float(c.share) * p["c_tot"] / n)} for c in caps]
        usw, ustat = [], []
        for s in switches:
            a, b = _node(s.a, u), _node(s.b, u)
            ph = tuple(sorted(s.phases))
            if ph == (1, 2):
                ustat.append({"name": f"u{u}_{_san(s.name)}", "a": a, "b": b, "value": _fmt(r_sw)})
            elif ph in ((1,), (2,)):
                usw.append({"name": f"u{u}_{_san(s.name)}", "a": a, "b": b, "ctrl": ctrl[ph[0]]})
            else:
                raise NestedError(f"{cfg.name}: switch {s.name} has phases {s.phases}; expected (1,), (2,) or (1, 2)")
        known = {n for c in caps for n in (c.top, c.bot)} | {n for sw in switches for n in (sw.a, sw.b)} | {"gnd"}
        upar = []
        for k, (a, b, c) in enumerate(p["parasitics"]):
            bad = [x for x in (a, b) if x not in known]
            if bad:
                raise NestedError(f"{cfg.name}: parasitic {k} names {bad}, no node of the network")
            upar.append({"name": f"u{u}_p{k}", "a": _node(a, u), "b": _node(b, u), "value": _fmt(c / 1.0)})
        for e in ucaps:
            nodes.update((e["top"], e["bot"]))
        for e in usw + ustat:
            nodes.update((e["a"], e["b"]))
        unit_elems.append({"index": u, "offset": _tfmt(offset), "caps": ucaps, "switches": usw,
                           "statics": ustat, "parasitics": upar})

    loads = p["loads"]
    seg = p["settle_periods"] + p["measure_periods"]
    # Periods are counted from tw = T / (4 phases): half-way between two clock edges (edges fall
    # on multiples of T / (2 phases)), where no unit is in its dead time. Load steps and window ends
    # sit on such instants: a load step on an edge, with a unit's plates floating in its dead time,
    # made ngspice stop (timestep too small, singular matrix).
    # The load is 0 at t = 0 and steps to loads[0] at tw: the operating point, with every clocked
    # switch open and the caps open, would push a DC load through 1e12 ohm (out at -1e7 V seen).
    tw = T / (4 * p["phases"])
    pts, prev = [(0.0, 0.0)], 0.0
    for k, il in enumerate(loads):
        ts = tw + k * seg * T
        pts += [(ts, prev), (ts + edge, il)]
        prev = il
    load_source = "PWL(" + " ".join(f"{_tfmt(t)} {_fmt(i)}" for t, i in pts) + ")"
    wins, marks = [], []
    half = p["measure_periods"] // 2
    for k, il in enumerate(loads):
        p_from, p_to = k * seg + p["settle_periods"], (k + 1) * seg
        w = {"k": k, "load": _fmt(il), "p_from": p_from, "p_to": p_to,
             "t_from": _tfmt(tw + p_from * T), "t_to": _tfmt(tw + p_to * T),
             "t_half": _tfmt(tw + (p_from + half) * T), "t_half_from": _tfmt(tw + (p_to - half) * T)}
        wins.append(w)
        marks += [w["t_from"], w["t_half_from"]]
        marks += [x for t in (w["t_half"], w["t_to"]) for x in (t, _tfmt(float(t) + 1e-6 * T))]
    # ngspice-45's AVG sums the samples in [from, to] without interpolating its ends and echoes as
    # `to` the first sample PAST `to` (which run_deck compares with the deck's `to`). A marker
    # source puts breakpoints, i.e. samples, exactly on every window end (the meas's own digits)
    # and 1e-6 T after each AVG end: the window is the one asked for, to the sample, and the echoed
    # `to` is 1e-6 T off.
    marks = sorted(set(marks), key=float)
    n_periods = seg * len(loads)
    # every unit's own node (cap plates, T3, B3) floats in the unit's dead time behind the 1e12 ohm
    # of open switches; node_cap to ground keeps the matrix regular
    node_caps = sorted(x for x in nodes if x not in SHARED_NODES.values()) if p["node_cap"] > 0 else []

    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template(TEMPLATE).render(
        config=cfg.name, units=n, phases=p["phases"], c_tot=_fmt(p["c_tot"]), r_on=_fmt(p["r_on"]),
        r_sw=_fmt(r_sw), f_sw=_fmt(p["f_sw"]), vin=_fmt(p["vin"]), loads=[_fmt(x) for x in loads],
        settle_periods=p["settle_periods"], measure_periods=p["measure_periods"], cl=_fmt(p["cl"]),
        node_cap=_fmt(p["node_cap"]) if node_caps else "", node_caps=node_caps,
        c_dc=_fmt(p["c_dc"]) if p["c_dc"] > 0 else "", method=p["method"], reltol=_fmt(p["reltol"]),
        load_source=load_source, dead=_tfmt(dead), edge=_tfmt(edge), period=_tfmt(T), clocks=clocks,
        unit_elems=unit_elems, n_periods=n_periods, steps_per_period=p["steps_per_period"],
        tmax=_tfmt(T / p["steps_per_period"]), tstop=_tfmt((n_periods + 0.5 / p["phases"]) * T),
        windows=wins, marks=marks, raw_name=raw_name or "")


def run_name(cfg: Config, p: dict) -> str:
    """A folder name: the configuration, f_sw, phases/units and a short hash of every parameter."""
    cfgtag = _san(f"{cfg.s1}_{cfg.s2}_{cfg.s3}_{cfg.bridge[0]}{cfg.sp[0]}".replace(":", "-"))
    key = repr((cfg, sorted((k, tuple(v) if isinstance(v, list) else v) for k, v in p.items())))
    h = hashlib.sha1(key.encode()).hexdigest()[:8]
    f = f"{p['f_sw']:.4g}".replace("+", "")
    return f"{cfgtag}_f{f}_p{p['phases']}u{p['units']}_{h}"


def run(cfg: Config, rundir: Path, *, raw: bool = False, **kw) -> dict:
    """Simulate one (configuration, f_sw, loads) in its own folder `rundir/<run_name>`.

    Keyword arguments: those of render(). raw=True also writes v(out) and i(vvin) to ideal_rsc.raw.
    Returns a dict:
      vout, ripple_pp, iin   lists, one a load: average and peak-to-peak of v(out), average current
                             vin delivers, over the load's measure window
      drift                  per load: v(out) averaged over the window's last half minus its first
                             half (a settled run has ~0)
      cr_sim                 VOUT/VIN of the first no-load segment (None without a 0 load)
      r_s                    with two loads -(vout[1]-vout[0])/(loads[1]-loads[0]); with more
                             distinct loads the least-squares slope (the network is linear, so
                             they agree); None with one
      loads, vin, f_sw, config, folder, wall (s, the whole call)
    """
    check_config(cfg)
    p = bench_params(**kw)
    folder = Path(rundir) / run_name(cfg, p)
    deck = _render(cfg, p, f"{DECK}.raw" if raw else None)
    nl = len(p["loads"])
    want = [f"{q}_{k}" for k in range(nl) for q in ("vout", "vpp", "ivin", "vh1", "vh2")]
    t0 = time.perf_counter()
    res = run_deck(deck, folder, DECK, expect_meas=want)
    m = res.meas
    loads = p["loads"]
    out = {"config": cfg, "folder": folder, "loads": list(loads), "vin": p["vin"], "f_sw": p["f_sw"],
           "vout": [m[f"vout_{k}"] for k in range(nl)],
           "ripple_pp": [m[f"vpp_{k}"] for k in range(nl)],
           "iin": [-m[f"ivin_{k}"] for k in range(nl)],
           "drift": [m[f"vh2_{k}"] - m[f"vh1_{k}"] for k in range(nl)],
           "wall": time.perf_counter() - t0}
    out["cr_sim"] = next((v / p["vin"] for v, il in zip(out["vout"], loads) if il == 0), None)
    out["r_s"] = None
    if len(set(loads)) >= 2:
        if nl == 2:
            out["r_s"] = -(out["vout"][1] - out["vout"][0]) / (loads[1] - loads[0])
        else:
            mi, mv = sum(loads) / nl, sum(out["vout"]) / nl
            sxy = sum((i - mi) * (v - mv) for i, v in zip(loads, out["vout"]))
            sxx = sum((i - mi) ** 2 for i in loads)
            out["r_s"] = -sxy / sxx
    return out


def run_many(jobs, rundir: Path, workers: int | None = None) -> list[dict]:
    """Run several benches in parallel, each in its own folder with one ngspice thread; results in order.

    A job is (cfg, kwargs) with run()'s keyword arguments. Every job is checked before any runs.
    """
    jobs = [(cfg, dict(kw)) for cfg, kw in jobs]
    for cfg, kw in jobs:
        check_config(cfg)
        bench_params(**{k: v for k, v in kw.items() if k != "raw"})
    workers = workers or max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(lambda j: run(j[0], rundir, **j[1]), jobs))
