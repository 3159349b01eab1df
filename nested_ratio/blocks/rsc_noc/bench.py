"""Bench of rsc_noc, on a schematic or an extracted netlist, one run folder and one ngspice thread a run.

The testbench is the xschem schematic rsc_noc_tb.sch beside this file (netlisted in batch for every
run); its code block includes `settings.spice` and `control.spice`, which this module renders into
the run folder from spec.toml, with `dut.spice` (the netlist under test, wrapped so that its ports are
bound by name). A run at one condition (device corner, RC corner, temperature) is one deck of six
transients: each mode of [operating] modes at each vdd_ctl of [operating] vdd, the clock at f_sw
(50 % duty, its rising edge a quarter period into each period), cload on every enable,
settle_periods + window_periods periods and a quarter, from rest (uic); every figure over the
window_periods whole periods that start at the clock's rising edge in period settle_periods (timeline).

Which enables a case judges: those the mode switches (topology.MODES: phase 1's and phase 2's
positions); the others must stay low (`stuck` check). ngspice's figures (control_tran.spice.j2): each
enable's first rising and falling crossing of vdd_ctl/2 in the window (meas WHEN), the dead times from
them, the overlap time (from the crossings of overlap_level x vdd_ctl: the last phase-2 enable's fall
less the first phase-1 enable's rise at the rising edge, and the other way round at the falling edge,
each counted when positive) and the supply charge (meas INTEG of the ammeter). measure_raw() takes the same figures from
the raw files with numpy, on its own: interpolated crossings, the overlap as the length of the
intersection of the two groups' on-intervals, the charge by the trapezoid rule.

Rows (spec.toml): dead_time_rise/_fall the shortest over the cases, dead_time_longest the longest of
either, overlap and supply_current the largest.
"""
from __future__ import annotations

import json
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np

from ...bench.common import fmt as _fmt
from ...bench.common import fresh_testbench, jinja_env, netlist_kind_of
from ...bench.dut import write_dut as _write_dut
from ...bench.ngspice import read_raw, run_deck
from ...errors import FlowStepFailed
from ...kit.models import Condition, library_line
from ...spec import load as load_spec
from .layout import OUTPUTS

BLOCK = "rsc_noc"
HERE = Path(__file__).resolve().parent
PINS = ("clk", "m31", "m32", "vdd_ctl", "vss") + OUTPUTS     # the symbol's port order


@lru_cache(maxsize=1)
def spec():
    return load_spec(BLOCK)


def _env() -> jinja2.Environment:
    return jinja_env(HERE)


def write_dut(netlist: Path, rundir: Path, kind: str) -> None:
    """dut.spice: the netlist's `.subckt rsc_noc` renamed rsc_noc_core, and a `rsc_noc` wrapper with the
    symbol's port order whose instance binds every port by name (bench/dut.py)."""
    _write_dut(netlist, rundir, BLOCK, PINS, kind)


def decode(m31: int, m32: int) -> dict[str, tuple[int, ...]]:
    """The block's truth table (analysis.md Sec. 1, Decoder): enable -> the phases it is on in, for mode
    inputs (m31, m32). Held against topology.MODES by the tests."""
    on = {"t1": (1,), "m2b": (1,), "m1t": (2,), "b2": (2,),
          "t2": () if m31 else (1,), "m1b": () if m31 else (1,),
          "m2t": () if m32 else (2,), "b1": () if m32 else (2,),
          "x": tuple(p for p, m in ((1, m31), (2, m32)) if m)}
    return on


def timeline() -> dict:
    """Times of the bench from [operating] f_sw and [bench]: period T, the clock's rising edge at T/4
    in every period; the window window_periods whole periods from the clock's rising edge in period
    settle_periods, so that each edge's response (phase off, dead time, other phase on: up to ~15 ns
    on the extracted netlist at 0.95 V, -40 C) lies inside it. A window from the period's start cut
    the falling edge's response off at its end (the enable of phase 2 rose past it, 12.5 ns after the
    clock fell), and the first crossing after its start was then the previous period's."""
    b, op = spec().bench, spec().operating
    T = 1.0 / op["f_sw"]
    n_s, n_w = int(b["settle_periods"]), int(b["window_periods"])
    if n_s < 1 or n_w != 1:
        raise FlowStepFailed("rsc_noc [bench]: settle_periods must be a whole number >= 1 and window_periods 1 "
                             "(the dead times and the overlap are read from one edge of each kind)")
    return {"period": T, "tclk": T / 4, "clk_high": T / 2 - b["clk_edge"], "t_from": n_s * T + T / 4,
            "t_to": (n_s + n_w) * T + T / 4, "n_periods": n_s + n_w}


def cases() -> list[dict]:
    """Every (mode, vdd_ctl) of [operating]: its name, inputs and the enables of each phase."""
    op, b = spec().operating, spec().bench
    out = []
    for mode, (m31, m32) in op["modes"].items():
        on = decode(m31, m32)
        p1 = [o for o in (n[3:] for n in OUTPUTS) if on[o] == (1,)]
        p2 = [o for o in (n[3:] for n in OUTPUTS) if on[o] == (2,)]
        off = [o for o in (n[3:] for n in OUTPUTS) if not on[o]]
        for vdd in op["vdd"]:
            name = f"m{mode.replace(':', '')}_v{_fmt(vdd).replace('.', 'p')}"
            out.append({"name": name, "mode": mode, "vdd": float(vdd), "s31": m31, "s32": m32,
                        "p1": p1, "p2": p2, "off": off, "half": float(vdd) / 2,
                        "level": b["overlap_level"] * float(vdd)})
    return out


def _prepare(folder: Path, netlist: Path, kind: str) -> Path:
    return fresh_testbench(folder, HERE / "rsc_noc_tb.sch", netlist, kind, write_dut)


def run(netlist: Path, corner: str, rc: str, temp: float, rundir: Path, netlist_kind: str | None = None,
        only: list[str] | None = None) -> dict:
    """The bench at one condition in `rundir/<kind>_<corner>_<rc>_<temp>`: ngspice's figures by row name,
    each case's figures (`cases`), the run folder and wall time. `only` names the cases to run (a
    planted fault runs at the case that judges it); every case by default."""
    kind = netlist_kind or netlist_kind_of(netlist)
    b, op = spec().bench, spec().operating
    folder = Path(rundir).resolve() / f"{kind}_{Condition(corner, rc, temp).tag()}"
    tb = _prepare(folder, netlist, kind)
    tl = timeline()
    cs = cases()
    if only is not None:
        unknown = set(only) - {c["name"] for c in cs}
        if unknown or not only:
            raise FlowStepFailed(f"rsc_noc bench: no case named {sorted(unknown)}; the cases are "
                                 f"{[c['name'] for c in cs]}")
        cs = [c for c in cs if c["name"] in only]
    (folder / "settings.spice").write_text(_env().get_template("settings.spice.j2").render(
        corner=corner, rc=rc, temp=_fmt(temp), netlist_kind=kind, netlist_name=Path(netlist).name,
        model_lib_line=library_line(folder, corner, rc), vdd0=_fmt(op["vdd"][0]), period=_fmt(tl["period"]),
        tclk=_fmt(tl["tclk"]), clk_edge=_fmt(b["clk_edge"]), clk_high=_fmt(tl["clk_high"]),
        cload=_fmt(op["cload"])))
    (folder / "control.spice").write_text(_env().get_template("control_tran.spice.j2").render(
        cases=[{k: (_fmt(v) if isinstance(v, float) else v) for k, v in c.items()} for c in cs],
        outputs=[n[3:] for n in OUTPUTS], tstep=_fmt(b["max_step"]), max_step=_fmt(b["max_step"]),
        t_from=_fmt(tl["t_from"]), t_to=_fmt(tl["t_to"]), window=_fmt(tl["t_to"] - tl["t_from"]),
        n_periods=tl["n_periods"], window_periods=b["window_periods"]))
    want = [f"{m}_{c['name']}" for c in cs for m in ("dr", "df", "ov", "idd")]
    r = run_deck(tb.read_text(), folder, "rsc_noc_tb", expect_meas=want)
    m = r.meas
    per = {c["name"]: {"mode": c["mode"], "vdd": c["vdd"], "dead_rise": m[f"dr_{c['name']}"],
                       "dead_fall": m[f"df_{c['name']}"], "overlap": m[f"ov_{c['name']}"],
                       "i_vdd": m[f"idd_{c['name']}"]} for c in cs}
    (folder / "cases.json").write_text(json.dumps(per, indent=1))
    ind = measure_raw(folder)
    return {**rows_of(per), "cases": per, "checks": ind["checks"], "raw": folder, "rundir": folder,
            "wall_s": r.wall}


def rows_of(per: dict) -> dict:
    """The rows' figures from the cases' (the worst over modes and vdd_ctl)."""
    c = list(per.values())
    return {"dead_time_rise": min(x["dead_rise"] for x in c),
            "dead_time_fall": min(x["dead_fall"] for x in c),
            "dead_time_longest": max(max(x["dead_rise"], x["dead_fall"]) for x in c),
            "overlap": max(x["overlap"] for x in c),
            "supply_current": max(x["i_vdd"] for x in c)}


# ---------------------------------------------------------------------------------------------
# the independent figures


def crossings(t: np.ndarray, x: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Every interpolated crossing of `level` in the given direction."""
    s = (x[:-1] < level) & (x[1:] >= level) if rising else (x[:-1] >= level) & (x[1:] < level)
    i = np.nonzero(s)[0]
    return t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def _on_intervals(t: np.ndarray, x: np.ndarray, level: float, t0: float, t1: float) -> list[tuple[float, float]]:
    """The intervals of [t0, t1] where x is above `level` (interpolated edges)."""
    edges = sorted([(c, 1) for c in crossings(t, x, level, True)] + [(c, -1) for c in crossings(t, x, level, False)])
    state = bool(np.interp(t0, t, x) > level)
    out, start = [], (t0 if state else None)
    for tc, d in edges:
        if tc <= t0 or tc >= t1:
            continue
        if d > 0 and start is None:
            start = tc
        elif d < 0 and start is not None:
            out.append((start, tc))
            start = None
    if start is not None:
        out.append((start, t1))
    return out


def _union(iv: list[tuple[float, float]]) -> list[tuple[float, float]]:
    out: list[list[float]] = []
    for a, b in sorted(iv):
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return [(a, b) for a, b in out]


def measure_case(raw: Path, c: dict, t0: float, t1: float) -> dict:
    """A case's figures from its raw file with numpy, and whether the enables the mode leaves off stayed
    low (below the overlap level) the whole window."""
    p = read_raw(raw)[0]
    t = p.scale.real
    if t[-1] < t1 * (1 - 1e-9):
        raise FlowStepFailed(f"{raw} ends at {t[-1]:g} s, before the window's end {t1:g} s")
    v = {o: p[f"v(en_{o})"].real for o in (n[3:] for n in OUTPUTS)}
    half, lvl = c["vdd"] / 2, c["level"]

    def first(o, rising):
        xs = crossings(t, v[o], half, rising)
        xs = xs[xs > t0]
        return float(xs[0]) if len(xs) else float("nan")
    r1 = min(first(o, True) for o in c["p1"])
    f1 = max(first(o, False) for o in c["p1"])
    r2 = min(first(o, True) for o in c["p2"])
    f2 = max(first(o, False) for o in c["p2"])
    g1 = _union([iv for o in c["p1"] for iv in _on_intervals(t, v[o], lvl, t0, t1)])
    g2 = _union([iv for o in c["p2"] for iv in _on_intervals(t, v[o], lvl, t0, t1)])
    ov = sum(max(0.0, min(b1, b2) - max(a1, a2)) for a1, b1 in g1 for a2, b2 in g2)
    k = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[k], [t1]))
    ii = np.interp(tt, t, p["i(vidd)"].real)
    i_avg = float(np.trapezoid(ii, tt) / (t1 - t0))
    stuck = max((float(np.max(v[o][k])) for o in c["off"]), default=0.0)
    return {"dead_rise": r1 - f2, "dead_fall": r2 - f1, "overlap": ov, "i_vdd": i_avg,
            "off_max": stuck, "off_ok": stuck < lvl}


def measure_raw(folder: Path) -> dict:
    """Every row's figure from the run folder's raw files with numpy (independent of ngspice's meas),
    and the check that every enable the mode does not switch stayed off. The cases are those the run
    wrote in its cases.json (every case, or those `run` was given)."""
    folder = Path(folder)
    tl = timeline()
    ran = set(json.loads((folder / "cases.json").read_text())) if (folder / "cases.json").is_file() else None
    out = {}
    for c in cases():
        if ran is not None and c["name"] not in ran:
            continue
        raw = folder / f"{c['name']}.raw"
        if not raw.is_file():
            raise FlowStepFailed(f"{folder}: case {c['name']} wrote no raw file")
        out[c["name"]] = {**measure_case(raw, c, tl["t_from"], tl["t_to"]), "mode": c["mode"], "vdd": c["vdd"]}
    checks = [{"name": "off_enables", "ok": all(x["off_ok"] for x in out.values()),
               "text": "the enables each mode leaves off stay below the overlap level: " +
                       ", ".join(f"{n} {x['off_max']:.3f} V" for n, x in sorted(out.items()))}]
    return {**rows_of(out), "cases": out, "checks": checks}


def table(runs: list[dict]) -> list[str]:
    """Every case's figures at every condition and netlist."""
    lines = [f"  {'netlist':9s} {'condition':13s} {'case':10s} {'dead rise ns':>12s} {'dead fall ns':>12s} "
             f"{'overlap ps':>10s} {'I(vdd) uA':>9s}"]
    for r in runs:
        cond = f"{r['corner']}/{r['rc']}/{r['temp']:g}"
        for n, c in sorted(r["cases"].items()):
            lines.append(f"  {r['netlist']:9s} {cond:13s} {n:10s} {c['dead_rise'] * 1e9:12.3f} {c['dead_fall'] * 1e9:12.3f} "
                         f"{c['overlap'] * 1e12:10.3f} {c['i_vdd'] * 1e6:9.3f}")
    return lines
