"""Benches of wcomp: the corner bench (trip points, decision times, supply current) and the offset
Monte Carlo, each on a schematic or an extracted netlist, one run folder and one ngspice thread a run.

The testbench is the xschem schematic wcomp_tb.sch beside this file (netlisted in batch for every
run); its code block includes `settings.spice` and `control.spice`, which this module renders into
the run folder from spec.toml, with `dut.spice` (the netlist under test, wrapped so that its ports are
bound by name). VOUT is a B source vdc + amp * stp + rate * t; VDD follows VOUT.

Corner bench (control_tran.spice.j2), ngspice's own figures:
  - the DC-start trip point of each comparator by bisection of VOUT (one evaluation edge a step,
    before any kickback has built up): printed beside, and the decision time's reference;
  - decision time: VOUT at that trip point -+ overdrive, stepped while the clock is held low (the
    RC input filters settle), the first edge after each step: clk 50 % to output 50 % (meas
    TRIG/TARG);
  - threshold_error: a slow ramp across each threshold with the 1 MHz clock running (the operating
    condition), the VOUT at the edge whose decision first flips (meas WHEN, FIND) less the threshold;
  - supply current, REF power and total power at VOUT = VDD = 1.0 V (meas AVG).
measure_raw() takes the same figures from the raw files with numpy, on its own: the first decision
that flips on each ramp (each read half a period after its edge), the decision times from
interpolated crossings, the currents as means over whole periods.

Offset Monte Carlo (control_mc.spice.j2): `setseed`, then a sample a loop pass (`mc_source`, `op` for
each tap's own voltage, bisection for each trip point): offset = trip - tap voltage. The first
`ramp_per_chunk` samples of every chunk also run a slow ramp across the searched trip point with a
slow clock (every decision from settled inputs, as each search step's); numpy finds the first flip
(ramp_offsets, ramp_check). Samples are split in chunks of a fixed size, chunk j with seed + j, so the
samples are the same on any number of cores.
"""
from __future__ import annotations

import math
import re
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np

from ...bench.ngspice import read_raw, run_deck
from ...errors import FlowStepFailed, NestedError
from ...kit.models import Condition, library_line
from ...spec import load as load_spec
from ...bench.common import fmt as _fmt
from ...bench.common import fresh_testbench, jinja_env, netlist_kind_of
from ...bench.dut import write_dut as _write_dut

BLOCK = "wcomp"
HERE = Path(__file__).resolve().parent
PINS = ("vdd", "vss", "ref", "vout", "clk", "below", "above")   # the symbol's port order
SIDES = {"lo": "below", "hi": "above"}      # comparator -> its output
_REL = 1e-9        # the gates' slack for floating-point rounding of a value exactly at a limit
_SAMPLE = re.compile(r"^\s*mcsample\s+(lo|hi)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


@lru_cache(maxsize=1)
def spec():
    return load_spec(BLOCK)


def _env() -> jinja2.Environment:
    return jinja_env(HERE)


def write_dut(netlist: Path, rundir: Path, kind: str) -> None:
    """dut.spice: the netlist's `.subckt wcomp` renamed wcomp_core, and a `wcomp` wrapper with the
    symbol's port order whose instance binds every port by name (bench/dut.py)."""
    _write_dut(netlist, rundir, BLOCK, PINS, kind)


def _timeline(b: dict) -> dict:
    """Times of the corner bench, all from [bench] and [operating]: period T, the clock's rising edges
    at T/4 + kT, the decision run's two clock gaps (VOUT steps in each while the clock is held low)."""
    op = spec().operating
    T = 1.0 / op["f_clk"]
    e = b["clk_edge"]
    # decision run, VOUT = trip + amp * stp: 3 periods far (s0 = -10 overdrives) on the side the output
    # starts from; a gap of 12 periods (the input filters settle: tau 2-3 us, 12 us leave < 2 % of a
    # step; at the hh RC corner tau is ~4 us and ~5 % is left, so the figure there is the pessimistic
    # one, analysis.md Sec. 6) in which VOUT steps to one overdrive across; the first edge after it (15.25 T) decides
    # from settled inputs; then VOUT goes far (sfar) on that side for 2 periods, so the output holds
    # whatever the running clock's kickback does; a second gap steps it to one overdrive back, and
    # the first edge after it (30.25 T) decides the other way
    g1, g2, g3, g4 = 3 * T, 15 * T, 18 * T, 30 * T
    return {"period": T, "edge": e, "tclk": T / 4, "thigh": T / 2 - e, "s0": -10.0, "sfar": 10.0,
            "ts1": 3.5 * T, "ts1e": 3.5 * T + e, "tsb": 16 * T, "tsbe": 16 * T + e,
            "ts2": 18.5 * T, "ts2e": 18.5 * T + e,
            "tg1": g1, "tg1e": g1 + e, "tg2": g2, "tg2e": g2 + e, "tg3": g3, "tg3e": g3 + e,
            "tg4": g4, "tg4e": g4 + e, "t_dec": 31 * T, "t_gap1": g2, "t_gap2": g4,
            "slow_period": int(b["mc"]["slow_periods"]) * T}


def _sides(b: dict, span: float) -> list[dict]:
    th = spec().operating["thresholds"]
    # decision run: lo starts with VOUT above its trip (below = 0), then steps under it; hi the other way
    return [{"name": "lo", "out": "below", "th": th["lo"], "amp_sign": -1, "ramp_from": _fmt(th["lo"] - span)},
            {"name": "hi", "out": "above", "th": th["hi"], "amp_sign": 1, "ramp_from": _fmt(th["hi"] - span)}]


def _settings(what: str, corner: str, rc: str, temp: float, kind: str, netlist: Path, b: dict,
              folder: Path) -> str:
    """settings.spice of a run at (device corner, RC corner, temperature); the model library composed
    for the corners is written into `folder` (the run's own)."""
    tl = _timeline(b)
    return _env().get_template("settings.spice.j2").render(
        what=what, corner=corner, rc=rc, temp=_fmt(temp), netlist_kind=kind, netlist_name=Path(netlist).name,
        model_lib_line=library_line(folder, corner, rc), vref=_fmt(spec().operating["ref"]), vdc0=_fmt(1.0),
        cload=_fmt(b["cload"]), **{k: _fmt(v) for k, v in tl.items() if not k.startswith(("t_dec", "t_gap"))})


def _prepare(rundir: Path, netlist: Path, kind: str) -> Path:
    return fresh_testbench(rundir, HERE / "wcomp_tb.sch", netlist, kind, write_dut)


# ---------------------------------------------------------------------------------------------
# the corner bench


def run(netlist: Path, corner: str, rc: str, temp: float, rundir: Path, netlist_kind: str | None = None) -> dict:
    """The corner bench in `rundir/<kind>_<corner>_<rc>_<temp>`; ngspice's figures by row name, plus
    the run folder and wall time."""
    b = spec().bench
    kind = netlist_kind or netlist_kind_of(netlist)
    folder = Path(rundir).resolve() / f"{kind}_{Condition(corner, rc, temp).tag()}"
    tb = _prepare(folder, netlist, kind)
    tl = _timeline(b)
    T = tl["period"]
    n_ramp = int(round(2 * b["ramp_span"] / b["ramp_step"]))
    (folder / "settings.spice").write_text(_settings("corner bench", corner, rc, temp, kind, netlist, b, folder))
    (folder / "control.spice").write_text(_env().get_template("control_tran.spice.j2").render(
        sides=_sides(b, b["ramp_span"]), span=b["search_span"], steps=int(b["search_steps"]),
        tstep=_fmt(b["print_step"]), tsearch=_fmt(b["search_time"]), max_step=_fmt(b["max_step"]),
        overdrive=_fmt(b["overdrive"]), t_dec=_fmt(tl["t_dec"]), v_mid=_fmt(0.5),
        t_gap1=_fmt(tl["t_gap1"]), t_gap2=_fmt(tl["t_gap2"]),
        ramp_rate=_fmt(b["ramp_step"] / T), t_ramp=_fmt((n_ramp + 2) * T), t_first=_fmt(0.75 * T),
        tclk=_fmt(tl["tclk"]), period=_fmt(T), edge_half=_fmt(tl["edge"] / 2),
        v_window=_fmt(1.0), vref=_fmt(spec().operating["ref"]), settle_periods=2,
        t_cur=_fmt(b["current_periods"] * T), t_cur_from=_fmt(2 * T)))
    res = run_deck(tb.read_text(), folder, "wcomp_tb",
                   expect_meas=["trip_dc_lo", "trip_dc_hi", "trip_lo", "trip_hi", "td_lo_1", "td_lo_2",
                                "td_hi_1", "td_hi_2", "i_vdd", "i_ref", "p_total"])
    m = res.meas
    th = spec().operating["thresholds"]
    return {"threshold_error_lo": m["trip_lo"] - th["lo"], "threshold_error_hi": m["trip_hi"] - th["hi"],
            "decision_time_lo": max(m["td_lo_1"], m["td_lo_2"]),
            "decision_time_hi": max(m["td_hi_1"], m["td_hi_2"]),
            "supply_current": m["i_vdd"], "power_total": m["p_total"],
            "ref_power": -spec().operating["ref"] * m["i_ref"],
            "trip_lo": m["trip_lo"], "trip_hi": m["trip_hi"], "trip_dc_lo": m["trip_dc_lo"],
            "trip_dc_hi": m["trip_dc_hi"], "i_ref": -m["i_ref"],
            "raw": folder, "rundir": folder, "wall_s": res.wall}   # raw: the folder of its raw files


def _edges(t: np.ndarray, clk: np.ndarray, level: float) -> np.ndarray:
    """Times where clk rises through `level` (linear interpolation)."""
    i = np.nonzero((clk[:-1] < level) & (clk[1:] >= level))[0]
    return t[i] + (level - clk[i]) * (t[i + 1] - t[i]) / (clk[i + 1] - clk[i])


def _crossing_after(t: np.ndarray, x: np.ndarray, level: float, t0: float) -> float:
    """First time after t0 where x crosses `level` either way (linear interpolation); NaN if none."""
    k = np.searchsorted(t, t0)
    s = np.sign(x[k:] - level)
    i = np.nonzero(s[:-1] * s[1:] < 0)[0]
    if not len(i):
        return math.nan
    i = i[0] + k
    return float(t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i]))


def first_flip(raw: Path, out: str) -> tuple[float, int]:
    """The VOUT of the first evaluation edge whose decision differs from the one before it, on a slow
    ramp: each decision is read half a period after its edge (the SR latch holds it). Returns that
    VOUT and the number of decisions seen; NaN when no decision flips."""
    p = read_raw(raw)[0]
    t = p.scale.real
    clk, vout, q = p["v(clk)"].real, p["v(vout)"].real, p[f"v({out})"].real
    T = 1.0 / spec().operating["f_clk"]     # decisions are read half a 1 MHz period after their edge
    edges = _edges(t, clk, 0.5 * float(np.max(clk)))
    edges = edges[edges + T / 2 <= t[-1]]
    dec = np.interp(edges + T / 2, t, q) > 0.5 * np.interp(edges + T / 2, t, vout)
    flips = np.nonzero(dec[1:] != dec[:-1])[0]
    if not len(flips):
        return math.nan, len(edges)
    k = flips[0] + 1
    return float(np.interp(edges[k], t, vout)), len(edges)


def measure_raw(rundir: Path) -> dict:
    """The corner bench's figures from its raw files with numpy (independent of ngspice's meas)."""
    rundir = Path(rundir)
    th = spec().operating["thresholds"]
    T = 1.0 / spec().operating["f_clk"]
    out = {}
    for side, pin in SIDES.items():
        trip, _ = first_flip(rundir / f"ramp_{side}.raw", pin)
        out[f"threshold_error_{side}"] = trip - th[side]
        p = read_raw(rundir / f"dec_{side}.raw")[0]
        t = p.scale.real
        clk, q = p["v(clk)"].real, p[f"v({pin})"].real
        edges = _edges(t, clk, 0.5)
        tl = _timeline(spec().bench)
        tds = []
        for gap_end in (tl["t_gap1"], tl["t_gap2"]):
            e = edges[edges > gap_end][0]        # the first edge after the gap
            tds.append(_crossing_after(t, q, 0.5, e) - e)
        out[f"decision_time_{side}"] = max(tds)
    p = read_raw(rundir / "cur.raw")[0]
    t = p.scale.real
    b = spec().bench
    n = 20000
    grid = 2 * T + (b["current_periods"] - 2) * T * np.arange(n) / n
    i_vdd = float(np.mean(np.interp(grid, t, p["i(vimeas)"].real)))
    i_ref = -float(np.mean(np.interp(grid, t, p["i(vref)"].real)))
    out["supply_current"] = i_vdd
    out["ref_power"] = spec().operating["ref"] * i_ref
    out["power_total"] = 1.0 * i_vdd + spec().operating["ref"] * i_ref
    return out


# ---------------------------------------------------------------------------------------------
# the offset Monte Carlo


def tap_nodes(netlist: Path) -> tuple[str, str]:
    """The bench's names of the two tap nets inside the DUT (x1.x0.<net>): the net itself in a
    schematic netlist; in an extracted one, a node of that net's resistance network (every node of a
    tap's net is at one DC voltage: the net carries gate and capacitor current only)."""
    text = Path(netlist).read_text()
    out = []
    for net in ("vth_lo", "vth_hi"):
        if re.search(rf"(?<![\w.\[]){net}(?![\w.\[])", text):
            node = net
        else:
            m = re.search(rf"(?<![\w\[]){net}\.[\w.]+", text)
            if not m:
                raise FlowStepFailed(f"{Path(netlist).name} holds no net {net} (the layout labels the taps)")
            node = m.group(0)
        out.append(f"x1.x0.{node}")
    return out[0], out[1]


def run_mc_chunk(netlist: Path, rundir: Path, chunk: int, n: int, netlist_kind: str | None = None) -> dict:
    """One chunk of the offset Monte Carlo: samples chunk*size .. +n-1 with seed + chunk."""
    b, mc = spec().bench, spec().bench["mc"]
    kind = netlist_kind or netlist_kind_of(netlist)
    folder = Path(rundir).resolve() / f"{kind}_mc_{chunk}"
    tb = _prepare(folder, netlist, kind)
    first = chunk * int(mc["chunk"])
    T = 1.0 / spec().operating["f_clk"]
    Ts = int(mc["slow_periods"]) * T       # the check ramp's clock: one decision a slow period
    n_ramp = int(round(2 * mc["ramp_span"] / mc["ramp_step"]))
    lo_tap, hi_tap = tap_nodes(netlist)
    (folder / "settings.spice").write_text(_settings("offset Monte Carlo", mc["corner"], mc["rc"], mc["temp"], kind,
                                                     netlist, b, folder))
    (folder / "control.spice").write_text(_env().get_template("control_mc.spice.j2").render(
        first=first, n=n, seed=int(mc["seed"]) + chunk, sides=_sides(b, mc["ramp_span"]),
        span=b["search_span"], steps=int(b["search_steps"]), tstep=_fmt(b["print_step"]),
        tsearch=_fmt(b["search_time"]), max_step=_fmt(b["max_step"]),
        ramp_samples=int(mc["ramp_per_chunk"]), ramp_span=_fmt(mc["ramp_span"]),
        ramp_rate=_fmt(mc["ramp_step"] / Ts), t_ramp=_fmt((n_ramp + 2) * Ts), slow_max_step=_fmt(mc["slow_max_step"]),
        v_window=_fmt(1.0), tap_lo=lo_tap, tap_hi=hi_tap))
    res = run_deck(tb.read_text(), folder, "wcomp_tb", expect_meas=[])
    samples = {"lo": [], "hi": []}
    for side, k, trip, vtap, off in _SAMPLE.findall(res.log):
        samples[side].append({"k": first + int(float(k)), "trip": float(trip), "tap": float(vtap), "offset": float(off)})
    for side in SIDES:
        if len(samples[side]) != n:
            raise FlowStepFailed(f"MC chunk {chunk} ({kind}): {len(samples[side])} {side} samples of {n}; see {folder}")
    ramps = sorted(folder.glob("mcramp_*.raw"))
    return {"samples": samples, "ramps": [str(r) for r in ramps], "rundir": folder, "wall_s": res.wall}


def ramp_offsets(chunk_result: dict) -> list[dict]:
    """numpy's offsets of the ramp-checked samples: first flip on the ramp less the tap voltage."""
    out = []
    for r in chunk_result["ramps"]:
        m = re.search(r"mcramp_(lo|hi)_(\d+)_(\S+)\.raw$", Path(r).name)
        side, first, k = m.group(1), int(m.group(2)), int(round(float(m.group(3))))  # ngspice may print k as 1.0
        s = next(x for x in chunk_result["samples"][side] if x["k"] == first + k)
        trip, _ = first_flip(Path(r), SIDES[side])
        out.append({"side": side, "k": first + k, "search": s["offset"], "ramp": trip - s["tap"]})
    return out


def offset_3sigma(offsets) -> float:
    """max(|mu - 3 sigma|, |mu + 3 sigma|) of the offsets (sample sigma, N - 1)."""
    x = np.asarray(offsets, dtype=float)
    if len(x) < 2:
        raise NestedError("an offset figure needs at least two samples")
    mu, sd = float(np.mean(x)), float(np.std(x, ddof=1))
    return max(abs(mu - 3 * sd), abs(mu + 3 * sd))


def mc_chunks(samples: int | None = None) -> list[tuple[int, int]]:
    """(chunk index, samples in it) of the Monte Carlo: bench.mc.samples in chunks of bench.mc.chunk."""
    mc = spec().bench["mc"]
    n = int(samples if samples is not None else mc["samples"])
    size = int(mc["chunk"])
    return [(j, min(size, n - j * size)) for j in range((n + size - 1) // size)]


def pelgrom_3sigma() -> float:
    """3 sigma of the input pair's threshold mismatch by Pelgrom's law with the kit's own coefficient
    (read from its model files): 3 A sqrt(2 / (m W L)) of the pair this block draws."""
    from ...kit.mismatch import vt_mismatch_coefficient
    from .layout import PAIR as p     # the input pair as the layout draws it
    return 3.0 * vt_mismatch_coefficient(p["dev"]) * math.sqrt(2.0 / (p["m"] * p["w"] * p["l"]))


def pelgrom_check(three_sigma: float, pelgrom: float) -> tuple[bool, float]:
    """The 3-sigma offset against Pelgrom's 3 sigma of the input pair: the ratio inside
    bench.mc.pelgrom_window (1x: the pair is in it; 3x: a variance taken for a sigma, a lost 3)."""
    lo_x, hi_x = spec().bench["mc"]["pelgrom_window"]
    r = three_sigma / pelgrom
    return (math.isfinite(r) and lo_x * (1 - _REL) <= r <= hi_x * (1 + _REL)), r


def ramp_check(diffs: list[float]) -> tuple[bool, float]:
    """Search and ramp offsets of the compared samples: at least bench.mc.ramp_samples of them, each
    within bench.mc.agree_abs."""
    mc = spec().bench["mc"]
    worst = max((abs(d) for d in diffs), default=math.inf)
    return (len(diffs) >= int(mc["ramp_samples"]) and worst <= mc["agree_abs"]), worst


def mc_gather(parts: list[dict]) -> dict:
    """The chunks of one netlist's Monte Carlo gathered: the offset figures (ngspice's search), the
    same figures with each ramp-checked sample's offset taken from numpy's ramp instead, the sample
    statistics and the checks (pelgrom_check, ramp_check)."""
    mc = spec().bench["mc"]
    samples = {s: sorted((x for p in parts for x in p["samples"][s]), key=lambda x: x["k"]) for s in SIDES}
    ramps = [c for p in parts for c in ramp_offsets(p)]
    figs, indep, stats, checks = {}, {}, {}, []
    pel = pelgrom_3sigma()
    for s in SIDES:
        off = [x["offset"] for x in samples[s]]
        by_k = {c["k"]: c["ramp"] for c in ramps if c["side"] == s}
        alt = [by_k.get(x["k"], x["offset"]) for x in samples[s]]
        figs[f"offset_3sigma_{s}"] = offset_3sigma(off)
        indep[f"offset_3sigma_{s}"] = offset_3sigma(alt)
        ok, r = pelgrom_check(figs[f"offset_3sigma_{s}"], pel)
        stats[s] = {"n": len(off), "mean": float(np.mean(off)), "sigma": float(np.std(off, ddof=1)),
                    "pelgrom_3sigma": pel, "ratio_to_pelgrom": r}
        lo_x, hi_x = mc["pelgrom_window"]
        checks.append({"name": f"pelgrom_{s}", "ok": ok,
                       "text": f"{s}: 3 sigma {figs[f'offset_3sigma_{s}'] * 1e3:.3f} mV is {r:.3f} x Pelgrom's "
                               f"{pel * 1e3:.3f} mV (window [{lo_x:g}, {hi_x:g}])"})
        diffs = [c["ramp"] - c["search"] for c in ramps if c["side"] == s]
        ok, worst = ramp_check(diffs)
        checks.append({"name": f"ramp_{s}", "ok": ok,
                       "text": f"{s}: {len(diffs)} samples by search and by ramp agree within "
                               f"{worst * 1e3:.3f} mV (limit {mc['agree_abs'] * 1e3:g} mV, at least "
                               f"{mc['ramp_samples']} samples)"})
    return {"figures": figs, "numpy": indep, "stats": stats, "samples": samples, "ramp_checks": ramps,
            "checks": checks, "wall_s": sum(p["wall_s"] for p in parts)}
