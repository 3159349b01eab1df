"""Benches of the switch position: on-resistance, timing and energy at 10/20 MHz over corner,
temperature, VIN and source voltage; a mismatch Monte Carlo of R_on; the conventional 0..VIN drive
beside it (Urso Fig. 9(b)); the SOA scan of every transient.

The testbench is the xschem schematic switch_tb.sch beside this file (netlisted in batch for every
run); its code block includes `dut.spice` (the netlist under test, wrapped so that its ports are bound
by name), `settings.spice` and `control.spice`, rendered into the run folder from spec.toml. One run
folder and one ngspice thread a run.

ngspice measures each figure (control_tran.spice.j2); `numpy_figures()` takes the same figures from
the raw file on its own (interpolated crossings, trapezoidal integrals), and `dc_check()` runs a
separate DC deck: the switch device alone, its gate held at the gate-source voltage the transient
reached, which must give the same R_on (a lost factor of 2, a wrong net or a wrong probe shows).
"""
from __future__ import annotations

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np

from ...bench.common import fmt as _fmt
from ...bench.common import jinja_env, netlist_kind_of
from ...bench.dut import write_dut as _write_dut
from ...bench.ngspice import read_raw, run_deck
from ...errors import FlowStepFailed, NestedError
from ...kit.models import library_line
from ...schematic import netlist_sch
from ...signoff.soa import saved_vectors, soa_scan
from ...spec import load_file
from .energy import e_drive_split, rail_efficiency

HERE = Path(__file__).resolve().parent
PINS = ("a", "b", "en", "vdd_ctl", "vss", "vh", "vrep", "vin")     # switch_dut.sym's port order
UNITS = 8              # interleaved units: a position's R_on at converter level is the cell's / 8
# the supplies whose charge is counted: vh (the rail), vdd_ctl (the control domain), vin (the level
# shifter's cascode bias), vrm (the replica reference, into vrep), vb (the switch's source node)
SUPPLIES = ("vvh", "vvctl", "vvin", "vvrm", "vvb", "vva")
# the enable's source (the non-overlap generator's buffer): the charge it delivers while en rises and
# is held high is what its pull-up takes from vdd_ctl (spec.toml row e_drive)
EN_SOURCE = "ven"


@lru_cache(maxsize=1)
def spec():
    return load_file(HERE / "spec.toml")


def _env() -> jinja2.Environment:
    return jinja_env(HERE)


@dataclass(frozen=True)
class Point:
    corner: str
    rc: str
    temp: float
    vin: float
    vs_fraction: float
    f: float = 20e6

    @property
    def vs(self) -> float:
        return round(self.vin * self.vs_fraction, 6)

    def tag(self) -> str:
        t = format(float(self.temp), "g").replace("-", "m")
        return (f"{self.corner}_{self.rc}_{t}_vin{self.vin:g}_vs{self.vs:g}_f{self.f / 1e6:g}M"
                .replace(".", "p"))

    def label(self) -> str:
        return (f"{self.corner} {self.rc} {self.temp:g}C VIN {self.vin:g} V, source {self.vs:.3g} V, "
                f"{self.f / 1e6:g} MHz")


def points(full: bool = False, f: float = 20e6) -> list[Point]:
    """The bench points: spec.toml [bench] points (CI), or every corner x temperature x VIN x source."""
    s = spec()
    if not full:
        return [Point(c, rc, float(t), float(v), float(x), f) for c, rc, t, v, x in s.bench["points"]]
    op = s.operating
    return [Point(c, "tt", float(t), float(v), float(x), f)
            for c in ("tt", "ss", "ff", "sf", "fs") for t in (-40, 27, 125)
            for v in op["vin"] for x in op["vs_fractions"]]


def write_dut(netlist: Path, cell: str, rundir: Path) -> None:
    """dut.spice: the netlist and a `switch_dut` wrapper with the symbol's port order, binding every
    port by name (bench/dut.py; an extracted netlist's port order is Magic's)."""
    _write_dut(netlist, rundir, cell, PINS, netlist_kind_of(netlist), wrapper="switch_dut")


def timeline(f: float, periods: int | None = None) -> dict:
    """The run's times: en's periodic part (on in the second half of each period), the measured on
    phase (the last), then en held high and low for [bench] hold each."""
    b = spec().bench
    T, e, hold = 1.0 / f, float(b["edge"]), float(b["hold"])
    n = int(b["periods"] if periods is None else periods)
    pts = [(0.0, 0.0)]
    for k in range(n + 1):
        r, fa = (k + 0.5) * T, (k + 1) * T
        pts += [(r, 0.0), (r + e, 1.0), (fa, 1.0), (fa + e, 0.0)]
    th = (n + 1.5) * T
    pts += [(th, 0.0), (th + e, 1.0), (th + hold, 1.0), (th + hold + e, 0.0), (th + 2 * hold, 0.0)]
    tl = {"period": T, "edge": e, "hold": hold, "periods": n,
          "t_en_rise": (n + 0.5) * T, "t_en_fall": (n + 1) * T,
          "t_on50": (n + 0.5) * T + e / 2, "t_off50": (n + 1) * T + e / 2, "t_end": (n + 1) * T - 0.5e-9,
          "t_q0": (n + 0.25) * T, "t_q1": (n + 1.25) * T,
          "t_s_on": th + 0.95 * hold, "t_s_off": th + 1.95 * hold, "tstop": th + 2 * hold}
    # every measurement time is also a point of en's PWL (at en's own value there): a breakpoint, so
    # ngspice lands on it and each meas window is exactly the one asked
    ts, vs = [q for q, _ in pts], [v for _, v in pts]
    extra = [(t, float(np.interp(t, ts, vs))) for k, t in tl.items()
             if k.startswith("t_") and not any(abs(t - q) < 1e-15 for q in ts)]
    tl["en_points"] = sorted(pts + extra)
    return tl


def en_wire_c() -> float:
    """F: the enable's own wire, a capacitor on en in the bench: spec.toml [bench.en_wire] length (um)
    x c_per_um (F/um). Refused when either is missing or not a positive number."""
    w = spec().bench.get("en_wire", {})
    vals = [w.get(k) for k in ("length", "c_per_um")]
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0 for v in vals):
        raise NestedError(f"switch spec [bench.en_wire] needs a positive length (um) and c_per_um (F/um), got {w!r}")
    return float(vals[0]) * float(vals[1])


def _pwl(tl: dict, vctl: float) -> str:
    return " ".join(f"{_fmt(t)} {_fmt(v * vctl)}" for t, v in tl["en_points"])


def prepare(rundir: Path, netlist: Path, cell: str, p: Point, what: str, periods: int | None = None,
            replica_w_scale: float = 1.0) -> dict:
    """The run folder: the netlisted testbench, dut.spice, settings.spice; returns the timeline.
    `replica_w_scale` scales the replica's width (a planted fault; 1 otherwise)."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    s = spec()
    op = s.operating
    tl = timeline(p.f, periods)
    write_dut(netlist, cell, rundir)
    rep = op["replica"]
    (rundir / "settings.spice").write_text(_env().get_template("settings.spice.j2").render(
        what=what, corner=p.corner, rc=p.rc, temp=_fmt(p.temp), netlist_kind=netlist_kind_of(netlist),
        netlist_name=Path(netlist).name, model_lib_line=library_line(rundir, p.corner, p.rc),
        vin=_fmt(p.vin), vctl=_fmt(op["vctl"]), vs=_fmt(p.vs), vprobe=_fmt(op["vprobe"]),
        ibias=_fmt(rep["ibias"]), crep=_fmt(rep["c"]), wrep=_fmt(rep["w"] * replica_w_scale), lrep=_fmt(rep["l"]),
        periods=tl["periods"], period=_fmt(tl["period"]), hold=_fmt(tl["hold"]), en_pwl=_pwl(tl, op["vctl"]),
        cenw=_fmt(en_wire_c())))
    netlist_sch(HERE / "switch_tb.sch", rundir, "switch_tb.spice", lvs=False, top_is_subckt=False)
    return tl


def _deck(rundir: Path) -> str:
    return (rundir / "switch_tb.spice").read_text().replace(".include control.spice", (rundir / "control.spice").read_text())


def _vgs_nodes(netlist: Path) -> list[str] | None:
    """The gate and source nodes of the switch inside the bench (schematic netlists only: an
    extracted netlist's internal nets carry Magic's names)."""
    if netlist_kind_of(netlist) != "schematic":
        return None
    src = "xdut.x0.s" if re.search(r"^X\S+\s+\S+\s+g\s+s\s", Path(netlist).read_text(), re.M) else "b"
    return ["xdut.x0.g", src]


def run_point(netlist: Path, cell: str, p: Point, rundir: Path, replica_w_scale: float = 1.0) -> dict:
    """One transient at point `p`: ngspice's figures, numpy's from the raw file, the SOA verdict."""
    rundir = Path(rundir)
    if rundir.exists():
        shutil.rmtree(rundir)
    tl = prepare(rundir, netlist, cell, p, "tran", replica_w_scale=replica_w_scale)
    b, op = spec().bench, spec().operating
    (rundir / "control.spice").write_text("* written below\n")
    vectors = sorted({"v(en)", "v(a)", "v(b)", "v(vrep)", *[f"i({s})" for s in SUPPLIES + (EN_SOURCE,)],
                      *saved_vectors(rundir / "switch_tb.spice", dut="xdut")})
    ctl = _env().get_template("control_tran.spice.j2").render(
        tstep=_fmt(b["tstep"]), tstop=_fmt(tl["tstop"]), max_step=_fmt(b["max_step"]), vprobe=_fmt(op["vprobe"]),
        supplies=SUPPLIES, en_source=EN_SOURCE, vectors=" ".join(vectors), vgs_nodes=_vgs_nodes(netlist),
        **{k: _fmt(v) for k, v in tl.items() if k.startswith("t_")})
    (rundir / "control.spice").write_text(ctl)
    res = run_deck(_deck(rundir), rundir, "tran")
    m = res.meas
    fig = {"r_on_cell": m["r_on_cell"], "r_on": m["r_on_cell"] / UNITS, "t_on": m["t_on"], "t_off": m["t_off"],
           "r_on_hold": 1.0 / m["g_hold"] / UNITS, "vrep": m["vrep_end"]}
    for s in SUPPLIES:
        sign = 1.0 if s == "vvrm" else -1.0        # charge delivered into the cell
        fig[f"q_{s[1:]}"] = sign * m[f"qi_{s}"]
        fig[f"i_{s[1:]}_on"] = sign * m[f"ion_{s}"]
        fig[f"i_{s[1:]}_off"] = sign * m[f"ioff_{s}"]
    # the switch's terminals: the probe's own current flows in at a and out at b; their sum is what
    # the cell takes from (or gives to) the converter's nodes: gate charge returned, the reservoir's refresh
    fig["q_sw"] = fig.pop("q_vb") + fig.pop("q_va")
    fig["i_sw_on"] = fig.pop("i_vb_on") + fig.pop("i_va_on")
    fig["i_sw_off"] = fig.pop("i_vb_off") + fig.pop("i_va_off")
    # the enable's charge from its driver (delivered: the source's current is negative out of it)
    fig["q_en"] = -m[f"qi_{EN_SOURCE}"]
    # the row e_drive: every supply at its source (energy.py), at the point's VIN and f_sw
    eta = rail_efficiency()
    split = e_drive_split(fig, p.vin, float(op["vctl"]), eta)
    fig["e_split"], fig["e_drive"], fig["eta_rail"] = split, sum(split.values()), eta
    if "vg_end" in m:
        fig["vgs"] = m["vg_end"] - m["vs_end"]
        fig["vg"] = m["vg_end"]           # the gate's own voltage: the DC check holds the gate there
    plots = read_raw(res.raw)
    fig["numpy"] = numpy_figures(plots[-1], tl, op["vprobe"], p.vin, float(op["vctl"]), eta)
    v = soa_scan(rundir / "switch_tb.spice", res.raw, dut="xdut", cell=cell)
    # no wall time in what a datasheet keeps: the same run gives the same record on any machine
    fig["soa"] = {"ok": v.ok, "line": re.sub(r" \[[0-9.]+ s\]$", "", v.line()), "counts": v.counts,
                  "details": v.details[:5]}
    fig["point"] = p.__dict__ | {"vs": p.vs}
    fig["wall_s"] = res.wall
    return fig


def _vec(plot, name: str) -> np.ndarray:
    try:
        return np.asarray(plot[name.lower()].real, float)
    except (KeyError, ValueError):
        raise FlowStepFailed(f"raw file has no vector {name}") from None


def _cross(t: np.ndarray, y: np.ndarray, level: float, t0: float, t1: float, rising: bool) -> float:
    """The LAST crossing of `level` in [t0, t1] in the given sense (a coupling spike before it does
    not count), linearly interpolated."""
    m = (t >= t0) & (t <= t1)
    tt, yy = t[m], y[m]
    s = (yy >= level) if rising else (yy <= level)
    idx = np.nonzero(s[1:] & ~s[:-1])[0]
    if not len(idx):
        return math.nan
    i = idx[-1]
    return float(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))


def numpy_figures(plot, tl: dict, vprobe: float, vin: float, vctl: float, eta_rail: float) -> dict:
    """The same figures from the raw file alone: interpolation and trapezoidal integrals."""
    t = np.asarray(plot.scale.real, float)
    g = -_vec(plot, "i(vva)") / vprobe
    gfin = float(np.interp(tl["t_end"], t, g))
    t90 = _cross(t, g, 0.9 * gfin, tl["t_on50"], tl["t_end"], True)
    t10 = _cross(t, g, 0.1 * gfin, tl["t_off50"], tl["t_q1"], False)
    out = {"r_on": 1.0 / gfin / UNITS, "t_on": t90 - tl["t_on50"], "t_off": t10 - tl["t_off50"]}
    m = (t >= tl["t_q0"]) & (t <= tl["t_q1"])
    for s in SUPPLIES:
        sign = 1.0 if s == "vvrm" else -1.0
        out[f"q_{s[1:]}"] = sign * float(np.trapezoid(_vec(plot, f"i({s})")[m], t[m]))
    out["q_sw"] = out.pop("q_vb") + out.pop("q_va")
    w = (t >= tl["t_en_rise"]) & (t <= tl["t_en_fall"])
    out["q_en"] = -float(np.trapezoid(_vec(plot, f"i({EN_SOURCE})")[w], t[w]))
    out["e_drive"] = sum(e_drive_split(out, vin, vctl, eta_rail).values())
    return out


# ---------------------------------------------------------------------------------------------
# the mismatch Monte Carlo of R_on


def mc_chunk(netlist: Path, cell: str, rundir: Path, first: int, n: int, seed: int) -> list[float]:
    """R_on at converter level of samples first .. first + n - 1 (one ngspice run, seed `seed`)."""
    m = spec().bench["mc"]
    op, b = spec().operating, spec().bench
    p = Point(m["corner"], m["rc"], float(m["temp"]), float(m["vin"]), float(m["vs_fraction"]))
    rundir = Path(rundir)
    if rundir.exists():
        shutil.rmtree(rundir)
    tl = prepare(rundir, netlist, cell, p, f"mc samples {first}..{first + n - 1}", periods=int(m["periods"]))
    (rundir / "control.spice").write_text(_env().get_template("control_mc.spice.j2").render(
        first=first, n=n, seed=seed, periods=tl["periods"], tstep=_fmt(b["tstep"]), tstop=_fmt(tl["t_q1"]),
        max_step=_fmt(b["max_step"]), vprobe=_fmt(op["vprobe"]), t_end=_fmt(tl["t_end"])))
    res = run_deck(_deck(rundir), rundir, "mc", expect_meas=[])
    got = [(int(k), float(r)) for k, r in re.findall(r"^mcsample\s+(\d+)\s+(\S+)\s*$", res.log, re.M)]
    if [k for k, _ in got] != list(range(n)):
        raise FlowStepFailed(f"switch Monte Carlo {rundir}: {len(got)} of {n} samples came back")
    return [r / UNITS for _, r in got]


def mc(netlist: Path, cell: str, workdir: Path, samples: int | None = None, seed: int | None = None,
       jobs: int = 2) -> dict:
    """The fixed-seed Monte Carlo: [bench.mc] samples in chunks, chunk j with seed + j (the same
    samples on any number of cores)."""
    m = spec().bench["mc"]
    n = int(m["samples"] if samples is None else samples)
    seed = int(m["seed"] if seed is None else seed)
    chunk = int(m["chunk"])
    parts = [(j, j * chunk, min(chunk, n - j * chunk)) for j in range((n + chunk - 1) // chunk)]
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        res = list(ex.map(lambda q: mc_chunk(netlist, cell, Path(workdir) / f"mc{q[0]}", q[1], q[2], seed + q[0]),
                          parts))
    r = np.array([x for part in res for x in part])
    return {"samples": int(len(r)), "seed": seed, "chunk": chunk, "corner": m["corner"], "temp": m["temp"],
            "vin": m["vin"], "vs_fraction": m["vs_fraction"], "r_on_min": float(r.min()),
            "r_on_max": float(r.max()), "r_on_mean": float(r.mean()), "r_on_sigma": float(r.std(ddof=1)),
            "spread": float(r.max() / r.min()), "r_on": [float(x) for x in r]}


# ---------------------------------------------------------------------------------------------
# the switch device alone at DC: the independent R_on check, and the conventional driver


def switch_lines(sim_netlist: Path) -> list[str]:
    """The switch device(s) of a cell's schematic-form netlist: the devices gated by `g` whose
    channel is on a, b or s."""
    out = []
    for ln in Path(sim_netlist).read_text().splitlines():
        t = ln.split()
        if t and t[0].upper().startswith("X") and len(t) > 5 and t[2] == "g" and {t[1], t[3]} <= {"a", "b", "s"}:
            out.append(ln)
    if not out:
        raise FlowStepFailed(f"{sim_netlist}: no switch device (gate g, channel on a/b/s) found")
    return out


def dc_ron(sim_netlist: Path, rundir: Path, corner: str, rc: str, temp: float, probes: list[dict],
           conventional: bool) -> list[float]:
    """R_on at converter level of the switch alone at DC, one figure a probe {vs, vg} (vg absolute)."""
    op = spec().operating
    rundir = Path(rundir)
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    vp = float(op["vprobe"])
    deck = _env().get_template("dc_ron.spice.j2").render(
        what="conventional drive" if conventional else "DC check", corner=corner, temp=_fmt(temp),
        conventional=conventional, model_lib_line=library_line(rundir, corner, rc),
        devices=switch_lines(sim_netlist), vprobe=_fmt(vp),
        probes=[{"vs": _fmt(q["vs"]), "va": _fmt(q["vs"] + vp), "vg": _fmt(q["vg"])} for q in probes])
    res = run_deck(deck, rundir, "dc", expect_meas=[f"r_{i}" for i in range(len(probes))])
    return [res.meas[f"r_{i}"] / UNITS for i in range(len(probes))]


def conventional(sim_netlist: Path, workdir: Path, full: bool = False) -> list[dict]:
    """R_on with the gate driven from 0..VIN rails (Urso Fig. 9(b)): the switch alone, V_G = VIN,
    over the same source voltages, VIN, corners and temperatures as the bench (full) or its points."""
    op = spec().operating
    conds = ({(c, "tt", float(t)) for c in ("tt", "ss", "ff", "sf", "fs") for t in (-40, 27, 125)} if full
             else {(p.corner, p.rc, p.temp) for p in points()})
    out = []
    for corner, rc, temp in sorted(conds):
        probes = [{"vin": v, "vs": round(v * x, 6), "vg": v} for v in op["vin"] for x in op["vs_fractions"]]
        rs = dc_ron(sim_netlist, Path(workdir) / f"conv_{corner}_{rc}_{temp:g}".replace("-", "m"),
                    corner, rc, temp, probes, conventional=True)
        out += [{"corner": corner, "rc": rc, "temp": temp, "vin": q["vin"], "vs": q["vs"], "r_on": r}
                for q, r in zip(probes, rs)]
    return out


__all__ = ["mc", "conventional", "dc_ron", "switch_lines", "Point", "points", "run_point", "numpy_figures", "spec", "timeline", "prepare", "UNITS"]
