"""Bench tran_pair of sc21_unit: two cells in antiphase on one VOUT, figures from ngspice and numpy.

`run()` renders tran_pair.spice.j2 from the [bench] table of spec.toml at one condition (device
corner, RC corner, temperature: the kit's library composed for it in the run's own folder,
kit.models), runs it in its own folder and returns the spec rows' figures as ngspice's `meas` gives
them. `measure_raw()` takes the same three figures from the raw waveforms in numpy, independently,
over the same whole switching periods.

Efficiency = P_out / (P_VIN + P_drive) * 100 %, with
  P_out   = avg(v(vout)) * IL                 (the load is a DC sink, so this is exact),
  P_VIN   = VIN * avg(current VIN delivers),
  P_drive = drive_high * sum over the 8 gate sources of the charge each delivers while it charges
            its gate (integral of the positive part of its delivered current) / window.
A real driver draws each charging edge's charge from its rail and never gets it back; an ideal
source's net v*i would hand the discharge energy back and flatter the efficiency.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import jinja2
import numpy as np

from ...bench.ngspice import read_raw, run_deck
from ...errors import FlowStepFailed
from ...kit.models import Condition, library_line
from ...signoff import soa
from ...spice import subckt_pins
from ...spec import load as load_spec

BLOCK = "sc21_unit"
HERE = Path(__file__).resolve().parent
TEMPLATE = "tran_pair.spice.j2"
PINS = ("vin", "vout", "vss", "sw_in_top_b", "sw_top_out", "sw_bot_out", "sw_bot_vss")
CELLS = ("a", "b")          # cell a: phase 1 = S1+S3; cell b: phase 1 = S2+S4
GATE_PINS = ("in_top_b", "top_out", "bot_out", "bot_vss")
DRIVE_LOW = 0.0             # V: the drivers' low rail is ground
ROWS = ("vout_avg", "vout_ripple_pp", "efficiency")


def gate_names() -> list[str]:
    """The 8 gate sources/nodes of the bench, e.g. `a_in_top_b` (source `Va_in_top_b`)."""
    return [f"{c}_{g}" for c in CELLS for g in GATE_PINS]


def bench_conditions() -> dict:
    """The [bench] table of spec.toml, the one place its conditions are written."""
    return dict(load_spec(BLOCK).bench)


def _fmt(x: float) -> str:
    return format(float(x), ".12g")


def timing(bench: dict, swap_phases: bool = False) -> dict:
    """Period, phase windows and the transient/measure times derived from the [bench] table."""
    T = 1.0 / bench["fsw"]
    dead = -bench["dead_time"] if swap_phases else bench["dead_time"]
    edge = bench["edge_time"]
    # window [start, end] holds the whole pulse: rise starts at start, fall ends at end
    p1 = (dead, T / 2 - dead)
    p2 = (T / 2 + dead, T - dead)
    n_settle, n_meas = int(bench["settle_periods"]), int(bench["measure_periods"])
    return {
        "period": T,
        "phase1": p1,
        "phase2": p2,
        "width1": p1[1] - p1[0] - 2 * edge,
        "width2": p2[1] - p2[0] - 2 * edge,
        "tmax": T / bench["steps_per_period"],
        "tstart": 0.0,
        "tstop": (n_settle + n_meas) * T,
        "t_from": n_settle * T,
        "t_to": (n_settle + n_meas) * T,
        "t_window": n_meas * T,
    }


def instance_nodes(netlist_text: str, cell: str, subckt: str = BLOCK) -> list[str]:
    """Bench nodes of one cell in the order of the netlist's own `.subckt` line, bound by pin name."""
    pins = subckt_pins(netlist_text, subckt)
    net = {"vin": "vin", "vout": "vout", "vss": "0"}
    net.update({f"sw_{g}": f"{cell}_{g}" for g in GATE_PINS})
    low = [p.lower() for p in pins]
    extra = [p for p in pins if p.lower() not in net]
    missing = [p for p in PINS if p not in low]
    if extra or missing or len(set(low)) != len(low):
        raise FlowStepFailed(
            f".subckt {subckt} pins {pins} do not match the cell's pins {list(PINS)}"
            + (f"; unknown: {extra}" if extra else "") + (f"; missing: {missing}" if missing else ""))
    return [net[p] for p in low]


def render_deck(netlist: Path, corner: str, rc: str, temp: float, folder: Path, swap_phases: bool = False,
                bench: dict | None = None, raw_name: str = "tran_pair.raw",
                netlist_kind: str | None = None) -> str:
    """The bench deck for one netlist at (device corner, RC corner, temperature), from the [bench]
    table; the model library composed for the corners is written into `folder` (the run's own)."""
    bench = bench or bench_conditions()
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise FlowStepFailed(f"bench netlist {netlist} does not exist")
    text = netlist.read_text()
    tm = timing(bench, swap_phases)
    T = tm["period"]
    hi, lo = bench["drive_high"], DRIVE_LOW

    def pulse(name: str, window: tuple, width: float, active_low: bool) -> dict:
        v1, v2 = (hi, lo) if active_low else (lo, hi)
        return {"name": name, "v1": _fmt(v1), "v2": _fmt(v2),
                "delay": _fmt(window[0] % T), "width": _fmt(width)}

    gates = []
    for cell in CELLS:
        # cell a: S1 (in_top_b) and S3 (bot_out) on in phase 1, S2 and S4 in phase 2; b swapped
        ph_series, ph_shunt = ((tm["phase1"], tm["width1"]), (tm["phase2"], tm["width2"]))
        if cell == "b":
            ph_series, ph_shunt = ph_shunt, ph_series
        gates.append(pulse(f"{cell}_in_top_b", *ph_series, active_low=True))
        gates.append(pulse(f"{cell}_top_out", *ph_shunt, active_low=False))
        gates.append(pulse(f"{cell}_bot_out", *ph_series, active_low=False))
        gates.append(pulse(f"{cell}_bot_vss", *ph_shunt, active_low=False))
    assert [g["name"] for g in gates] == gate_names()

    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    values = dict(
        block=BLOCK, bench_name=bench.get("name", "tran_pair"), corner=corner, rc=rc, temp=_fmt(temp),
        netlist=str(netlist), netlist_name=netlist.name,
        netlist_kind=netlist_kind or netlist_kind_of(netlist), swap_phases=swap_phases,
        model_lib_line=library_line(folder, corner, rc), subckt=BLOCK,
        vin=_fmt(bench["vin"]), il=_fmt(bench["il"]), cl=_fmt(bench["cl"]),
        vout_start=_fmt(bench["vout_start"]), drive_high=_fmt(hi), edge_time=_fmt(bench["edge_time"]),
        period=_fmt(T), gates=gates,
        cells=[{"name": c, "nodes": instance_nodes(text, c)} for c in CELLS],
        tmax=_fmt(tm["tmax"]), tstop=_fmt(tm["tstop"]), tstart=_fmt(tm["tstart"]),
        t_from=_fmt(tm["t_from"]), t_to=_fmt(tm["t_to"]), t_window=_fmt(tm["t_window"]),
        raw_name=raw_name)
    template = env.get_template(TEMPLATE)
    # The SOA scan after the run reads every device terminal of the cells: the raw file gets those the
    # figures' vectors do not already include (a vector written twice makes the raw file unreadable).
    # The deck's one include (the netlist) is absolute: the folder only names where the deck lies.
    deck = template.render(values, soa_vectors=[])
    written = {v.lower() for v in _WRITE.search(deck).group(1).split()}
    need = soa.saved_vectors(Path(folder) / TEMPLATE, DUTS, text=deck)
    return template.render(values, soa_vectors=[v for v in need if v not in written])


DUTS = tuple(f"x{c}" for c in CELLS)    # the cells' instances in the deck (X{{ c.name }})
_WRITE = re.compile(r"^\s*write\s+\S+((?:[ \t]+\S+)*)[ \t]*$", re.M | re.I)


def netlist_kind_of(netlist: Path) -> str:
    """`schematic` for xschem's `<block>.sim.spice`, otherwise `extracted`."""
    return "schematic" if Path(netlist).name.endswith(".sim.spice") else "extracted"


def run(netlist: Path, corner: str, rc: str, temp: float, rundir: Path, swap_phases: bool = False,
        netlist_kind: str | None = None) -> dict:
    """Simulate the bench in `rundir/<kind>_<corner>_<rc>_<temp>[_swap]` (a fresh folder every run).

    Returns {"vout_avg": V, "vout_ripple_pp": V, "efficiency": %} from ngspice's meas, plus "raw"
    (the raw file), "rundir", "wall_s", the power terms p_out, p_vin, p_drive (W) and "soa", the SOA
    sign-off of the run (signoff/soa.py: every device of both cells, as_record's JSON form).
    """
    kind = netlist_kind or netlist_kind_of(netlist)
    name = f"{kind}_{Condition(corner, rc, temp).tag()}" + ("_swap" if swap_phases else "")
    folder = Path(rundir).resolve() / name
    if folder.exists():
        shutil.rmtree(folder)  # one run folder per run: nothing of an earlier run is reused
    folder.mkdir(parents=True)
    deck = render_deck(netlist, corner, rc, temp, folder, swap_phases, raw_name=f"{name}.raw", netlist_kind=kind)
    res = run_deck(deck, folder, name)
    m = res.meas
    # the SOA sign-off of every transient run: each device of both cells over the whole transient
    verdict = soa.soa_scan(folder / f"{name}.cir", res.raw, dut=DUTS, cell=BLOCK)
    return {
        "vout_avg": m["vout_avg"],
        "vout_ripple_pp": m["vout_pp"],
        "efficiency": 100.0 * m["eta"],
        "p_out": m["p_out"], "p_vin": m["p_vin"], "p_drive": m["p_drive"],
        "raw": res.raw, "rundir": folder, "wall_s": res.wall,
        "soa": soa.as_record(verdict),
    }


def measure_raw(raw_path: Path, bench: dict | None = None) -> dict:
    """The three figures from the raw waveforms in numpy, over exactly measure_periods periods.

    The waveforms are interpolated onto a uniform grid of `OVERSAMPLE * steps_per_period` points a
    period over [settle_periods*T, (settle+measure)*T); a mean over that grid is a mean over whole
    periods. Gate charge is the sum of the positive part of each delivered gate current.
    """
    bench = bench or bench_conditions()
    tm = timing(bench)
    plot = read_raw(raw_path)[0]
    t = plot.scale.real
    n = int(bench["measure_periods"]) * int(bench["steps_per_period"]) * OVERSAMPLE
    dt = tm["t_window"] / n
    grid = tm["t_from"] + dt * np.arange(n + 1)     # n+1 points: both ends of the window
    if t[0] > grid[0] + 1e-18 or t[-1] < grid[-1] * (1 - 1e-12):
        raise FlowStepFailed(f"raw file {raw_path} does not cover the measure window "
                             f"[{tm['t_from']:g}, {tm['t_to']:g}] s (it spans {t[0]:g}..{t[-1]:g} s)")

    def on_grid(name: str) -> np.ndarray:
        return np.interp(grid, t, plot[name].real)

    vout = on_grid("v(vout)")
    inner = slice(0, n)                              # [t_from, t_to): whole periods, one end only
    vout_avg = float(vout[inner].mean())
    vout_pp = float(vout.max() - vout.min())
    p_vin = bench["vin"] * float((-on_grid("i(vvin)"))[inner].mean())
    q = 0.0
    for g in gate_names():
        idel = -on_grid(f"i(v{g})")
        q += float(np.clip(idel, 0.0, None)[inner].sum() * dt)
    p_drive = bench["drive_high"] * q / tm["t_window"]
    p_out = vout_avg * bench["il"]
    return {"vout_avg": vout_avg, "vout_ripple_pp": vout_pp,
            "efficiency": 100.0 * p_out / (p_vin + p_drive),
            "p_out": p_out, "p_vin": p_vin, "p_drive": p_drive}


# grid points per maximum simulator step: gate-current spikes last an edge time (5 max steps)
OVERSAMPLE = 10
