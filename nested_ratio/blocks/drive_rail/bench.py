"""Benches of drive_rail, on a schematic or an extracted netlist, one run folder and one ngspice
thread a run.

The testbench is the xschem schematic drive_rail_tb.sch beside this file (netlisted in batch for
every run); its code block includes `settings.spice` and `control.spice`, which this module renders
into the run folder from spec.toml, with `dut.spice` (the netlist under test, wrapped so that its
ports are bound by name). A run at one condition (device corner, RC corner, temperature) is two
decks:

  op     (control_op.spice.j2): vrep at ibias, the operating point (ngspice's figure), and a DC sweep
         of ibias about it, read at ibias by numpy (the independent figure);
  tran   (control_tran.spice.j2): one transient a case, VIN 1.3 and 2.2 V x load demand and rated
         (load.py: the drivers' charge a driver-cycle x the worst state's positions x units x f_SW),
         each from an empty rail (every node at 0 V but vrep, at its operating point; vin and vout
         applied at t = 0; clock and load running), figures over the last window_periods whole clock
         periods, the start-up time from t = 0. ngspice's meas gives the figures; measure_raw() takes
         the same from the raw files with numpy, on its own: extremes of the raw points in the window,
         means over a uniform grid of the window, the first interpolated crossing.

Every transient is also the SOA sign-off of the run (signoff/soa.py): every device of the block,
every pair of its terminals, over every case, the empty start included.

Rows (spec.toml): the worse over VIN of each figure; `cases` keeps every case's figures, demand
included (VH, its ripple, efficiency, start-up), for the printout.
"""
from __future__ import annotations

import argparse
import math
import re
import shutil
import sys
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np

from ...bench.ngspice import read_raw, run_deck
from ...errors import FlowStepFailed, NestedError
from ...kit.models import Condition, library_line
from ...signoff import soa
from ...spec import load as load_spec
from ...bench.common import fmt as _fmt
from ...bench.common import fresh_testbench, jinja_env, netlist_kind_of
from ...bench.dut import write_dut as _write_dut
from . import load as loadmod

BLOCK = "drive_rail"
HERE = Path(__file__).resolve().parent
PINS = ("vin", "vout", "vss", "clk", "ibias", "vh", "vrep")   # the symbol's port order
DUT = "x1"
LOADS = loadmod.KINDS                  # demand, rated
SWEEP_SPAN = 0.1                       # the ibias sweep: +-10 % about ibias ...
SWEEP_STEPS = 8                        # ... in this many steps (ibias itself a sweep point)
GRID = 20000                           # numpy's uniform grid points over the measure window


@lru_cache(maxsize=1)
def spec():
    return load_spec(BLOCK)


def _env() -> jinja2.Environment:
    return jinja_env(HERE)


def conditions(full: bool = False) -> list[tuple[str, str, float]]:
    """The short form (spec [bench] conditions) or the full form (conditions_full)."""
    from ...spec.gate import _triple, bench_conditions
    if not full:
        return bench_conditions(spec())
    return [_triple(spec(), c, "[bench] conditions_full") for c in spec().bench["conditions_full"]]


def write_dut(netlist: Path, rundir: Path, kind: str) -> None:
    """dut.spice: the netlist's `.subckt drive_rail` renamed drive_rail_core, and a `drive_rail` wrapper with the
    symbol's port order whose instance binds every port by name (bench/dut.py)."""
    _write_dut(netlist, rundir, BLOCK, PINS, kind)


def timeline(f_in: float) -> dict:
    """Times of the rail bench, from [bench] and the converter's clock: period T = 1 / f_in, the
    clock's first rising edge at T/4, a load pulse load_delay after every clock edge (both edges:
    the converter's switching edges, half an input period apart), the measure window the last
    window_periods whole periods after settle_periods."""
    b = spec().bench
    T = 1.0 / f_in
    n_settle, n_win = int(b["settle_periods"]), int(b["window_periods"])
    if n_settle < 1 or n_win < 1:
        raise NestedError("drive_rail [bench]: settle_periods and window_periods must be whole numbers >= 1")
    tclk = T / 4
    return {"period": T, "tclk": tclk, "clk_high": T / 2 - b["clk_edge"],
            "tload": tclk + b["load_delay"], "load_period": T / 2,
            "t_from": n_settle * T, "t_to": (n_settle + n_win) * T}


def pulse_amplitude(i_avg: float, f_in: float) -> float:
    """The stand-in load's pulse height for an average current: a pulse every half period carries
    i_avg / (2 f_in); its area is height x (load_width + load_edge) (a trapezoid with load_edge edges)."""
    b = spec().bench
    return i_avg / (2 * f_in) / (b["load_width"] + b["load_edge"])


def cases(loads: dict) -> list[dict]:
    """VIN (each of [operating] vin) x load (demand, rated): the transient cases of a run."""
    op = spec().operating
    f_in = loads["f_in"]
    out = []
    for kind in LOADS:
        for vin in op["vin"]:
            name = f"{kind[0]}{_fmt(vin).replace('.', 'p')}"
            i_vh, i_rep = loads[kind]["i_vh"], loads[kind]["i_rep"]
            out.append({"name": name, "load": kind, "vin": float(vin), "i_vh": i_vh, "i_rep": i_rep,
                        "amp_vh": pulse_amplitude(i_vh, f_in), "amp_rep": pulse_amplitude(i_rep, f_in)})
    return out


def _settings(what: str, corner: str, rc: str, temp: float, kind: str, netlist: Path, folder: Path,
              f_in: float, vrep0: float | None) -> str:
    b, op = spec().bench, spec().operating
    tl = timeline(f_in)
    return _env().get_template("settings.spice.j2").render(
        what=what, corner=corner, rc=rc, temp=_fmt(temp), netlist_kind=kind, netlist_name=Path(netlist).name,
        model_lib_line=library_line(folder, corner, rc), vin0=_fmt(op["vin"][0]), vout=_fmt(op["vout"]),
        ibias=_fmt(op["ibias"]), supply_edge=_fmt(b["supply_edge"]), period=_fmt(tl["period"]),
        tclk=_fmt(tl["tclk"]), clk_edge=_fmt(b["clk_edge"]), clk_high=_fmt(tl["clk_high"]),
        tload=_fmt(tl["tload"]), load_edge=_fmt(b["load_edge"]), load_width=_fmt(b["load_width"]),
        load_period=_fmt(tl["load_period"]), vknee=_fmt(b["vknee"]),
        vrep0=None if vrep0 is None else _fmt(vrep0))


def _prepare(folder: Path, netlist: Path, kind: str) -> Path:
    return fresh_testbench(folder, HERE / "drive_rail_tb.sch", netlist, kind, write_dut)


# ---------------------------------------------------------------------------------------------
# one run


def run(netlist: Path, corner: str, rc: str, temp: float, rundir: Path, netlist_kind: str | None = None,
        loads: dict | None = None) -> dict:
    """The bench at one condition in `rundir/<kind>_<corner>_<rc>_<temp>/{op,tran}`: ngspice's figures by
    row name, each case's figures (`cases`), the loads, the SOA record, the run folder and wall time.
    `loads`: load.bench_loads() of a sizing (default: the converter's sizing, measured now)."""
    kind = netlist_kind or netlist_kind_of(netlist)
    loads = loads or loadmod.bench_loads()
    f_in = loads["f_in"]
    op = spec().operating
    folder = Path(rundir).resolve() / f"{kind}_{Condition(corner, rc, temp).tag()}"
    if folder.exists():
        shutil.rmtree(folder)
    # the reference: operating point and the ibias sweep
    fo = folder / "op"
    tb = _prepare(fo, netlist, kind)
    (fo / "settings.spice").write_text(_settings("reference bench", corner, rc, temp, kind, netlist, fo, f_in, None))
    ib = op["ibias"]
    (fo / "control.spice").write_text(_env().get_template("control_op.spice.j2").render(
        ibias=_fmt(ib), sweep_from=_fmt(ib * (1 - SWEEP_SPAN)), sweep_to=_fmt(ib * (1 + SWEEP_SPAN)),
        sweep_step=_fmt(2 * SWEEP_SPAN * ib / SWEEP_STEPS)))
    r_op = run_deck(tb.read_text(), fo, "drive_rail_tb", expect_meas=["vrep_op"])
    vrep = r_op.meas["vrep_op"]
    # the rail: every case from an empty start
    ft = folder / "tran"
    tb = _prepare(ft, netlist, kind)
    (ft / "settings.spice").write_text(_settings("rail bench", corner, rc, temp, kind, netlist, ft, f_in, vrep))
    tl = timeline(f_in)
    cs = cases(loads)
    b = spec().bench
    (ft / "control.spice").write_text(_env().get_template("control_tran.spice.j2").render(
        cases=[{k: (_fmt(v) if isinstance(v, float) else v) for k, v in c.items()} for c in cs],
        tstep=_fmt(b["max_step"]), max_step=_fmt(b["max_step"]), t_from=_fmt(tl["t_from"]),
        t_to=_fmt(tl["t_to"]), t_mid=_fmt((tl["t_from"] + tl["t_to"]) / 2), vout=_fmt(op["vout"]),
        startup_fraction=_fmt(b["startup_fraction"])))
    want = [f"{m}_{c['name']}" for c in cs for m in ("vhavg", "vhmin", "vhmax", "vrmin", "ivin", "ivout",
                                                      "iload", "pclk", "pout", "pin", "eta", "tup", "vha", "vhb", "vra", "vrb")]
    r_tr = run_deck(tb.read_text(), ft, "drive_rail_tb", expect_meas=want)
    m = r_tr.meas
    per = {}
    for c in cs:
        n = c["name"]
        per[n] = {"load": c["load"], "vin": c["vin"], "i_vh": c["i_vh"], "i_rep": c["i_rep"],
                  "vh_avg": m[f"vhavg_{n}"], "vh_min": m[f"vhmin_{n}"], "vh_max": m[f"vhmax_{n}"],
                  "headroom": m[f"vhmin_{n}"] - c["vin"], "ripple": m[f"vhmax_{n}"] - m[f"vhmin_{n}"],
                  "efficiency": m[f"eta_{n}"], "startup": m[f"tup_{n}"], "vrep_min": m[f"vrmin_{n}"],
                  "droop": vrep - m[f"vrmin_{n}"], "i_load_meas": m[f"iload_{n}"],
                  "p_out": m[f"pout_{n}"], "p_in": m[f"pin_{n}"], "i_vin": m[f"ivin_{n}"],
                  "i_vout": m[f"ivout_{n}"], "p_clk": m[f"pclk_{n}"], "drift": m[f"vhb_{n}"] - m[f"vha_{n}"],
                  "drift_rep": m[f"vrb_{n}"] - m[f"vra_{n}"]}
    figs = rows_of(per, vrep)
    import json
    (folder / "cases.json").write_text(json.dumps(per, indent=1))   # what measure_raw reads back
    plots = [p for c in cs for p in read_raw(ft / f"{c['name']}.raw")]
    verdict = soa.soa_scan_plots(ft / "drive_rail_tb.cir", plots, dut=DUT, cell=BLOCK)
    return {**figs, "cases": per, "vrep_op": vrep, "checks": settled_checks(per), "raw": folder, "rundir": folder,
            "wall_s": r_op.wall + r_tr.wall, "soa": soa.as_record(verdict),
            "loads": {k: loads[k] for k in LOADS} | {"state": vars(loads["state"]), "rate": loads["rate"],
                                                     "count": loads["count"], "f_in": f_in}}


def settled_checks(per: dict) -> list[dict]:
    """Each rated case settled before its window: vh's and vrep's drift (the window's second half's mean
    less its first half's) within [bench] settle_drift (a run that has not settled reads its start-up,
    not its steady state: vh from the empty start, or vrep when the netlist splits its net into more
    nodes than the one the bench starts at the operating point). The demand cases, collapsed, are not
    held to it."""
    lim = spec().bench["settle_drift"]
    out = []
    for n, c in sorted(per.items()):
        if c["load"] != "rated":
            continue
        ok = abs(c["drift"]) <= lim and abs(c["drift_rep"]) <= lim
        out.append({"name": f"settled_{n}", "ok": ok,
                    "text": f"{n}: vh drifts {c['drift'] * 1e3:+.2f} mV and vrep {c['drift_rep'] * 1e3:+.2f} mV "
                            f"over the window (limit {lim * 1e3:g} mV)"})
    return out


def rows_of(per: dict, vrep: float) -> dict:
    """The rows' figures from the cases' (the worse over VIN of each)."""
    def of(kind):
        return [c for c in per.values() if c["load"] == kind]
    d, r = of("demand"), of("rated")
    return {"vh_headroom": min(c["headroom"] for c in d),
            "vh_headroom_rated": min(c["headroom"] for c in r),
            "vh_ripple_rated": max(c["ripple"] for c in r),
            "efficiency_rated": min(c["efficiency"] for c in r),
            "startup_time_rated": max(c["startup"] for c in r),
            "vrep": vrep,
            "vrep_droop": max(vrep - c["vrep_min"] for c in d),
            "vrep_droop_rated": max(vrep - c["vrep_min"] for c in r)}


# ---------------------------------------------------------------------------------------------
# the independent figures


def _window(t: np.ndarray, x: np.ndarray, t0: float, t1: float) -> np.ndarray:
    """The raw points inside [t0, t1] with the two ends interpolated."""
    k = (t > t0) & (t < t1)
    return np.concatenate(([np.interp(t0, t, x)], x[k], [np.interp(t1, t, x)]))


def _first_crossing(t: np.ndarray, x: np.ndarray, level: float) -> float:
    """First time x reaches `level` from below (linear interpolation); NaN if never."""
    i = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0]
    if not len(i):
        return math.nan
    i = i[0]
    return float(t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i]))


def measure_case(raw: Path, vin: float, t0: float, t1: float) -> dict:
    """A case's figures from its raw file with numpy."""
    b, op = spec().bench, spec().operating
    p = read_raw(raw)[0]
    t = p.scale.real
    if t[-1] < t1 * (1 - 1e-9):
        raise FlowStepFailed(f"{raw} ends at {t[-1]:g} s, before the measure window's end {t1:g} s")
    vh, vrep = p["v(vh)"].real, p["v(vrep)"].real
    grid = t0 + (t1 - t0) * (np.arange(GRID) + 0.5) / GRID        # midpoints: a mean over the window

    def mean(x):
        return float(np.mean(np.interp(grid, t, x)))

    w = _window(t, vh, t0, t1)
    iv, io, il = p["i(vimin)"].real, p["i(vimout)"].real, p["i(vildvh)"].real
    pc = p["v(clk)"].real * p["i(viclk)"].real
    p_out = mean(vh * il)
    p_in = vin * mean(iv) + op["vout"] * mean(io) + mean(np.clip(pc, 0.0, None))
    avg = mean(vh)
    half = t0 + (t1 - t0) * (np.arange(GRID) + 0.5) / GRID / 2      # the window's first half

    def drift_of(x):
        return float(np.mean(np.interp(half + (t1 - t0) / 2, t, x)) - np.mean(np.interp(half, t, x)))

    return {"vh_avg": avg, "drift": drift_of(vh), "drift_rep": drift_of(vrep),
            "vh_min": float(w.min()), "vh_max": float(w.max()),
            "headroom": float(w.min()) - vin, "ripple": float(w.max() - w.min()),
            "efficiency": 100.0 * p_out / p_in, "p_out": p_out, "p_in": p_in,
            "startup": _first_crossing(t, vh, b["startup_fraction"] * avg),
            "vrep_min": float(_window(t, vrep, t0, t1).min())}


def vrep_from_sweep(raw: Path) -> float:
    """vrep at ibias from the DC sweep's raw file (numpy interpolation)."""
    p = read_raw(raw)[0]
    i, v = p.scale.real, p["v(vrep)"].real
    order = np.argsort(i)
    return float(np.interp(spec().operating["ibias"], i[order], v[order]))


def measure_raw(folder: Path, per: dict | None = None) -> dict:
    """Every row's figure from the run folder's raw files with numpy (independent of ngspice's meas)."""
    folder = Path(folder)
    vrep = vrep_from_sweep(folder / "op" / "sweep.raw")
    names = sorted(p.stem for p in (folder / "tran").glob("*.raw"))
    if per is None:
        import json
        per = json.loads((folder / "cases.json").read_text()) if (folder / "cases.json").is_file() else None
    out = {}
    f_in = None
    for n in names:
        c = (per or {}).get(n)
        if c is None:
            raise FlowStepFailed(f"{folder}: case {n} has no recorded VIN and load")
        if f_in is None:
            f_in = 1.0 / _period_of(folder)
        tl = timeline(f_in)
        out[n] = {**measure_case(folder / "tran" / f"{n}.raw", c["vin"], tl["t_from"], tl["t_to"]),
                  "load": c["load"], "vin": c["vin"]}
    return {**rows_of(out, vrep), "cases": out}


def _period_of(folder: Path) -> float:
    """The clock period the run used (its settings.spice)."""
    text = (folder / "tran" / "settings.spice").read_text()
    m = re.search(r"\bperiod=(\S+)", text)
    if not m:
        raise FlowStepFailed(f"{folder}/tran/settings.spice has no period")
    return float(m.group(1))


# ---------------------------------------------------------------------------------------------
# the datasheet-like printout


def table(runs: list[dict], loads: dict) -> list[str]:
    """Every case's figures at every condition and netlist, the loads, the rows' worst."""
    st = loads["state"]
    st = st if isinstance(st, dict) else vars(st)
    lines = [f"drive_rail: loads of the converter's worst state {st['index']} (CR {st['cr']}, {st['config']}, "
             f"f_SW {st['f_sw'] / 1e6:g} MHz): {st['operated']} positions a unit operated ({st['switching']} "
             f"switching) x {st['units']} units x f_SW = {loads['rate']:.4g} driver-cycles/s ({loads['count']})"]
    for k in LOADS:
        L = loads[k]
        lines.append(f"  {k:7s} q_vh {L['q_vh'] * 1e15:g} fC -> I(vh) {L['i_vh'] * 1e6:.3f} uA;  "
                     f"q_refresh {L['q_refresh'] * 1e15:g} fC -> I(vrep) {L['i_rep'] * 1e6:.3f} uA")
    lines.append(f"  {'netlist':9s} {'corner':12s} {'case':6s} {'VH avg':>8s} {'VH-VIN':>8s} {'ripple':>8s} "
                 f"{'eff %':>7s} {'t_up ns':>8s} {'vrep':>7s} {'droop':>8s} {'drift mV':>9s}")
    for r in runs:
        cond = f"{r['corner']}/{r['rc']}/{r['temp']:g}"
        for n, c in sorted(r["cases"].items()):
            lines.append(f"  {r['netlist']:9s} {cond:12s} {n:6s} {c['vh_avg']:8.4f} {c['headroom']:8.4f} "
                         f"{c['ripple']:8.4f} {c['efficiency']:7.2f} {c['startup'] * 1e9:8.1f} "
                         f"{r['vrep_op']:7.4f} {c['droop']:8.4f} {c['drift'] * 1e3:9.2f}")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nested_ratio.blocks.drive_rail.bench",
                                 description="drive_rail benches at the spec's conditions, printed as a table")
    ap.add_argument("--full", action="store_true", help="the full form: conditions_full (every corner and temperature)")
    ap.add_argument("--extracted", type=Path, default=None, help="an extracted netlist to run beside the schematic")
    ap.add_argument("--dir", type=Path, default=Path("drive_rail_bench"), help="run folder")
    ap.add_argument("--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    from concurrent.futures import ThreadPoolExecutor
    from ...schematic import netlist as sch_netlist
    nets = [("schematic", sch_netlist(BLOCK, a.dir / "schematic", lvs=False))]
    if a.extracted:
        nets.append(("extracted", a.extracted))
    loads = loadmod.bench_loads()
    items = [(k, p, c, rc, t) for k, p in nets for c, rc, t in conditions(a.full)]

    def one(it):
        k, p, c, rc, t = it
        f = run(p, c, rc, t, a.dir / "sim", netlist_kind=k, loads=loads)
        return {"netlist": k, "corner": c, "rc": rc, "temp": t, **f}
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        runs = list(ex.map(one, items))
    print("\n".join(table(runs, loads)))
    for r in runs:
        print(f"  SOA {r['netlist']} {r['corner']}/{r['rc']}/{r['temp']:g}: {'PASS' if r['soa']['ok'] else 'FAIL'} "
              f"({r['soa']['counts'].get('worst', '')})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
