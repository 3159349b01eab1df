"""The switch driver study: candidate gate drivers of one switch position on one table.

Each candidate is a SPICE fragment beside this file (the landed driver is its own schematic,
switch_driver.sch, netlisted), run in schematic with the switch device(s) of a kind (single or back to
back) and an explicit wiring capacitance on every node (study.toml [conditions]). Per run it reads, from
the raw file:
- the charge a switching cycle from each supply, and the energy that costs at the source it is drawn
  from (vh at the drive_rail block's efficiency, vdrv through a linear regulator from VIN, the replica
  through its buffer from vh, vdd_ctl, vin, and en's own charge from the non-overlap generator's buffer);
- V_GS at the end of the on phase, t_on and t_off (en 50 % to 90 % / 10 % of the end-of-phase
  conductance, as the switch bench);
- the largest voltage across any two terminals of every thin device, over the whole run;
- with the source stepped while off (the immunity runs): the largest |V(g) - V(s)| from the step to
  the next turn-on, and V_GS at the end of that on phase.

vdrv, the candidates' drive rail, is what the replica would hold: each point runs twice, the second
with vdrv scaled so V_GS on is vgs_of_vrep x the replica's voltage at that corner (the replica's own
DC point). `python -m nested_ratio.prims.switch.study [--check]` writes study.json and study.md.
"""
from __future__ import annotations

import hashlib
import itertools
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np

from ....bench.ngspice import read_raw, run_deck
from ....errors import NestedError
from ....kit.models import library_line

HERE = Path(__file__).resolve().parent
CONFIG = HERE / "study.toml"
TABLE = HERE / "study.json"
REPORT = HERE / "study.md"
THICK = "g5v0d10v5"


@lru_cache(maxsize=1)
def config() -> dict:
    return tomllib.loads(CONFIG.read_text())


def eta_vh() -> float:
    """The drive_rail block's efficiency row as a fraction, as the switch bench's e_drive counts it
    (energy.rail_efficiency: the row spec.toml names): what a coulomb of vh costs beyond its volts."""
    from ..energy import rail_efficiency
    return rail_efficiency()


def config_sha() -> str:
    """The hash of what the table depends on: study.toml, the bench and the candidates' templates, and
    the landed driver's schematic."""
    from ..driver import SCHEMATIC
    h = hashlib.sha256()
    for f in [CONFIG, *sorted(HERE.glob("*.spice.j2")), SCHEMATIC]:
        h.update(f.name.encode() + b"\0" + f.read_bytes())
    return h.hexdigest()[:16]


def thin_rating() -> float:
    """The thin-oxide rating across any two terminals (kit/ratings.toml, the SOA step's own table): the
    least of nfet_01v8's and pfet_01v8's pairs."""
    from ....signoff.soa import load_ratings
    r = load_ratings()
    return min(v for d in ("nfet_01v8", "pfet_01v8") for v in r.by_device(d).max_v.values())


def cost_per_coulomb(vin: float) -> dict:
    """What a coulomb from each supply costs the converter, in volts: vh (VIN + VOUT, the drive_rail
    block) and the replica's buffer (from vh) over the rail's efficiency; vdrv through a linear
    regulator from VIN; VIN; VOUT for vdd_ctl and the enables (the non-overlap generator's buffers)."""
    c = config()["conditions"]
    vh = (vin + c["vctl"]) / eta_vh()
    return {"vdd_ctl": c["vctl"], "en": c["vctl"], "enb": c["vctl"], "enx": c["vctl"], "vin": vin, "vh": vh,
            "vrep": vh, "vdrv": vin}


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vin: float
    vs_fraction: float

    @property
    def vs(self) -> float:
        return self.vin * self.vs_fraction

    def tag(self) -> str:
        return f"{self.corner}_{self.temp:g}C_vin{self.vin:g}_x{self.vs_fraction:.3f}".replace("-", "m")


def points() -> list[Point]:
    c = config()["conditions"]
    corner, temp = c["typical"]
    out = [Point(corner, float(temp), float(v), float(x)) for v in c["vin"] for x in c["vs_fractions"]]
    for (k, t), (v, x) in itertools.product(c["extremes"], c["extreme_points"]):
        out.append(Point(k, float(t), float(v), float(x)))
    return out


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def landed_fragment() -> str:
    """The landed driver (switch_driver.sch) as top-level device lines: its ports on the bench's nets of
    the same names, its internal nets prefixed (its own enb is not the bench's)."""
    from ..driver import PORTS, _netlist_text, parse
    lines = []
    for name, model, params, nets in parse(_netlist_text()):
        nets = [n if n in PORTS else f"l_{n}" for n in nets]
        ps = " ".join(f"{k.upper() if k in ('w', 'l') else k}={v}" for k, v in params.items())
        lines.append(f"X{name} {' '.join(nets)} sky130_fd_pr__{model} {ps}")
    return "\n".join(lines)


def fragment(topology: str, kind: str) -> str:
    t = config()["topology"][topology]
    if t["template"] == "landed":
        return landed_fragment()
    sizes = t["sizes"].get(kind)
    if sizes is None:
        raise NestedError(f"study.toml: topology {topology} has no sizes for the {kind} switch")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    return env.get_template(t["template"]).render(**sizes, positions=int(t.get("positions", 1)),
                                                  devices=config()["kinds"][kind]["devices"],
                                                  pair=config()["kinds"][kind]["held"] != "s")


_DEV = re.compile(r"^X(\S+)\s+(.*?)\s+sky130_fd_pr__(\S+)\s+(.*)$", re.I)


def devices(text: str) -> list[tuple[str, str, list[str], dict]]:
    """(name, model, nets, params) of each X line of a fragment."""
    out = []
    for ln in text.splitlines():
        m = _DEV.match(ln.strip())
        if m:
            name, nets, model, rest = m.groups()
            params = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", rest)}
            out.append((name, model, nets.split(), params))
    return out


def switch_lines(kind: str) -> list[str]:
    """The switch device(s) of a kind on the gate g and the common source s (the devices' body)."""
    return [f"XSW{term.upper()} {term} g s s sky130_fd_pr__nfet_01v8 W={w} L=0.15 nf=1"
            for term, w in config()["kinds"][kind]["devices"]]


def source_net(kind: str) -> str:
    """The net the bench holds at the source voltage: s for a single device; for a pair its drain b,
    the pair's common source floating between its devices as it does in the converter."""
    return config()["kinds"][kind]["held"]


def en_pwl(n: int) -> tuple[dict, dict]:
    """en (on in the second half of each period), enb its inverse, enx the opposite phase's enable
    (high in the first half, `dead` inside each of en's edges), as PWL texts; and the run's times."""
    c = config()["conditions"]
    T, e, v, dead = 1.0 / c["f_sw"], c["edge"], c["vctl"], c["dead"]
    en, enx = [(0.0, 0.0)], [(0.0, 0.0)]
    for k in range(n + 1):
        r, fa = (k + 0.5) * T, (k + 1) * T
        en += [(r, 0.0), (r + e, v), (fa, v), (fa + e, 0.0)]
        if k == 0:
            enx += [(dead, 0.0), (dead + e, v)]
        enx += [(r - dead - e, v), (r - dead, 0.0), (fa + e + dead, 0.0), (fa + 2 * e + dead, v)]
    tl = {"T": T, "t_on50": (n - 0.5) * T + e / 2, "t_off50": n * T + e / 2, "t_end": n * T - 0.5e-9,
          "t_q0": (n - 0.75) * T, "t_q1": (n + 0.25) * T, "t_step": (n - 1) * T + 5e-9,
          "t_offend": (n - 0.5) * T - dead - e, "t_offwin": (n + 0.5) * T - dead - e, "tstop": (n + 0.5) * T}

    def text(pts):
        return " ".join(f"{_fmt(t)} {_fmt(y)}" for t, y in pts)
    return {"en": text(en), "enb": text([(t, v - y) for t, y in en]), "enx": text(enx)}, tl


def wire_caps(text: str, extra_nodes=(), extra: dict | None = None) -> list[tuple[str, str]]:
    """Every node of the driver and the gate with its wiring capacitance; the MiM's bottom plate adds
    its own to the node that drives it; `extra` adds a topology's own (a line that runs past cells)."""
    c = config()["conditions"]
    extra = extra or {}
    fixed = {"vss", "vdd_ctl", "vh", "vin", "vrep", "vdrv", "s", "a", "b"}
    nodes, bottom = set(extra_nodes), {}
    for name, model, nets, p in devices(text):
        nodes.update(nets)
        if model.startswith("cap_mim"):
            bottom[nets[1]] = bottom.get(nets[1], 0.0) + float(p["w"]) * float(p["l"]) * c["mim_bottom_per_um2"]
    out = []
    for n in sorted(nodes - fixed):
        if n == "enx":
            continue        # the opposite phase's line: its wire is its own positions'
        cap = ((c["wire_gate"] if n == "g" else c["wire_en"] if n in ("en", "enb") else c["wire_node"])
               + bottom.get(n, 0.0) + float(extra.get(n, 0.0)))
        out.append((n, _fmt(cap)))
    return out


def replica_v(p: Point, rundir: Path) -> float:
    """The replica nfet_01v8's V_GS at its bias (the voltage the landed driver calls vrep)."""
    c = config()["conditions"]
    r = c["replica"]
    deck = "\n".join([
        "* replica DC point (nested_ratio.prims.switch.study)", library_line(rundir, p.corner, "tt"),
        f".temp {p.temp:g}", f"I1 0 n {r['ibias']}",
        f"XM n n 0 0 sky130_fd_pr__nfet_01v8 W={r['w']} L={r['l']} nf=1",
        ".control", "set num_threads=1", "op", "print v(n)", "quit", ".endc", ".end", ""])
    res = run_deck(deck, rundir, "replica", expect_meas=None)
    m = re.search(r"^v\(n\)\s*=\s*(\S+)", res.log, re.M)
    if not m:
        raise NestedError(f"{rundir}: the replica's DC point printed no v(n)")
    return float(m.group(1))


def render(topology: str, kind: str, p: Point, vdrv: float | None, rundir: Path, step: float = 0.0) -> tuple[str, dict]:
    c = config()["conditions"]
    t = config()["topology"][topology]
    n = int(t["periods"])
    pwl, tl = en_pwl(n)
    drv = fragment(topology, kind)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=True)
    r = c["replica"]
    deck = env.get_template("tran.spice.j2").render(
        topology=topology, kind=kind, corner=p.corner, temp=_fmt(p.temp), vin=p.vin, vs=_fmt(p.vs),
        step=step, step_rise=_fmt(c["step_rise"]), t_step=_fmt(tl["t_step"]),
        t_step_end=_fmt(tl["t_step"] + c["step_rise"]), vs_step=_fmt(p.vs + step),
        model_lib_line=library_line(rundir, p.corner, "tt"), switch_lines=switch_lines(kind), driver=drv, held=source_net(kind),
        wire_caps=wire_caps(drv, ["g"], t.get("wire_extra")), vctl=c["vctl"], vdrv=_fmt(vdrv or 0.0), rails=t["rails"],
        ibias=r["ibias"], wrep=r["w"], lrep=r["l"], vprobe=c["vprobe"], en_pwl=pwl["en"], enb_pwl=pwl["enb"], enx_pwl=pwl["enx"],
        tstep=_fmt(c["tstep"]), tstop=_fmt(tl["tstop"]), max_step=_fmt(c["max_step"]))
    return deck, tl


def _vec(plot, name: str) -> np.ndarray:
    try:
        return plot.data[:, plot.names.index(name)]
    except ValueError:
        raise NestedError(f"the study's raw file holds no vector {name}") from None


def _cross_last(t, y, level, t0, t1, rising: bool) -> float:
    """The last time in [t0, t1] that y crosses `level` going up (rising) or down."""
    k = np.nonzero((t >= t0) & (t <= t1))[0]
    tt, yy = t[k], y[k]
    s = (yy >= level) if rising else (yy <= level)
    idx = np.nonzero(~s[:-1] & s[1:])[0]
    if not len(idx):
        return math.nan
    i = idx[-1]
    return float(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))


def _charge(t, i, t0, t1) -> float:
    k = (t >= t0) & (t <= t1)
    return float(np.trapezoid(i[k], t[k]))


def figures(raw: Path, topology: str, kind: str, p: Point, vdrv: float | None, vrep: float, tl: dict,
            text: str) -> dict:
    c = config()["conditions"]
    if not Path(raw).is_file():
        raise NestedError(f"the study's run left no raw file {raw}")
    plots = [q for q in read_raw(raw) if "tran" in q.plotname.lower()]
    if not plots:
        raise NestedError(f"{raw} holds no transient")
    plot = plots[0]
    t = _vec(plot, "time")

    def V(n):
        if n in ("0", "gnd"):
            return np.zeros_like(t)
        return _vec(plot, f"v({n})") if f"v({n})" in plot.names else _vec(plot, n)

    g = _vec(plot, "i(vva)") / c["vprobe"]    # the current into the switch's drain
    ke = np.argmin(abs(t - tl["t_end"]))
    g_fin = float(g[ke])
    vgs = float(V("g")[ke] - V("s")[ke])
    t_on = _cross_last(t, g, 0.9 * g_fin, tl["t_on50"], tl["t_end"], True) - tl["t_on50"]
    # t_off: the last fall through 10 % before the other phase's enable falls again (a pair's floating
    # common source is pushed about by that edge, a precursor of the next turn-on, not this turn-off)
    t_off = _cross_last(t, g, 0.1 * g_fin, tl["t_off50"], tl["t_offwin"], False) - tl["t_off50"]
    # the charge each supply delivers over one whole cycle (a source's current is into its + node)
    rails = config()["topology"][topology]["rails"]
    # an enable's buffer delivers charge on its rising edge from vdd_ctl (what it takes back on the
    # falling edge goes to ground): the charge out of the source's + node while it delivers
    q = {"vdd_ctl": -_charge(t, _vec(plot, "i(vvctl)"), tl["t_q0"], tl["t_q1"])}
    for e_ in ("en", "enb", "enx"):
        q[e_] = -_charge(t, np.clip(_vec(plot, f"i(v{e_})"), None, 0.0), tl["t_q0"], tl["t_q1"])
    for r in rails:
        q[r] = -_charge(t, _vec(plot, f"i(v{r})"), tl["t_q0"], tl["t_q1"])
    cost = cost_per_coulomb(p.vin)
    per = int(config()["topology"][topology].get("positions", 1))      # the group's energy a position
    energy = {k: q[k] * cost[k] / per for k in q}
    # the largest voltage across two terminals of a thin device, over the whole run
    thin = 0.0, ""
    for name, model, nets, _ in devices(text) + [(ln.split()[0][1:], "nfet_01v8", ln.split()[1:5], {})
                                                 for ln in switch_lines(kind) if ln.startswith("XSW")]:
        if THICK in model or model.startswith("cap"):
            continue
        vs_ = [V(n) for n in nets]
        for i, j in itertools.combinations(range(len(vs_)), 2):
            m = float(np.max(np.abs(vs_[i] - vs_[j])))
            if m > thin[0]:
                thin = m, f"{name} {nets[i]}-{nets[j]}"
    from ..bench import UNITS as units       # the interleaved units whose devices make the position
    out = {"vgs_on": vgs, "r_on_cell": 1.0 / g_fin if g_fin > 0 else math.inf,
           "r_on": (1.0 / g_fin if g_fin > 0 else math.inf) / units, "t_on": t_on, "t_off": t_off,
           "q": q, "energy": energy, "e_total": sum(energy.values()), "thin_max": thin[0], "thin_where": thin[1],
           "vdrv": vdrv, "vrep": vrep}
    ks = (t >= tl["t_step"]) & (t <= tl["t_offend"])
    out["gs_off_max"] = float(np.max(np.abs(V("g")[ks] - V(source_net(kind))[ks])))
    return out


def run_one(topology: str, kind: str, p: Point, rundir: Path, step: float = 0.0) -> dict:
    """One candidate at one point: the replica's voltage, then (candidates with a vdrv rail) a first
    run at a guess and a second at the vdrv that holds V_GS on at vgs_of_vrep x vrep."""
    c = config()["conditions"]
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    vrep = replica_v(p, rundir)
    text = fragment(topology, kind)
    vdrv, fig = None, None
    tries = 2 if "vdrv" in config()["topology"][topology]["rails"] else 1
    target = c["vgs_of_vrep"] * vrep
    for k in range(tries):
        if tries > 1:
            vdrv = target * 1.1 if k == 0 else vdrv * target / fig["vgs_on"]
            vdrv = min(vdrv, p.vin - c["dropout"])      # a regulator from VIN cannot give more
        deck, tl = render(topology, kind, p, vdrv, rundir, 0.0)
        run_deck(deck, rundir, f"tran{k}")
        fig = figures(rundir / "tran.raw", topology, kind, p, vdrv, vrep, tl, text)
    if step:
        deck, tl = render(topology, kind, p, vdrv, rundir, step)
        run_deck(deck, rundir, "step")
        s = figures(rundir / "tran.raw", topology, kind, p, vdrv, vrep, tl, text)
        fig = {"step": step, "gs_off_max": s["gs_off_max"], "vgs_on_after": s["vgs_on"],
               "vgs_on_settled": fig["vgs_on"], "thin_max": s["thin_max"], "thin_where": s["thin_where"]}
    return {"topology": topology, "kind": kind, "point": p.__dict__, **fig}


def mc(topology: str, kind: str, rundir: Path) -> dict:
    """R_on over the Monte Carlo ([conditions] mc): each sample redraws the kit's mismatch of every
    device (ngspice's mc_source), vdrv held at the typical run's value at the same point."""
    c = config()["conditions"]
    m = c["mc"]
    rundir = Path(rundir)
    p = Point(m["corner"].removesuffix("_mm"), float(m["temp"]), float(m["vin"]), float(m["vs_fraction"]))
    typ = run_one(topology, kind, p, rundir / "typical")
    q = Point(m["corner"], p.temp, p.vin, p.vs_fraction)
    deck, tl = render(topology, kind, q, typ["vdrv"], rundir, 0.0)
    from ..bench import UNITS
    control = "\n".join([
        ".control", "set noaskquit", "set num_threads=1", f"setseed {int(m['seed'])}", "let k = 0",
        f"while k < {int(m['samples'])}", "  mc_source", f"  tran {c['tstep']:.6g} {tl['tstop']:.6g} 0 {c['max_step']:.6g}",
        f"  meas tran gk find i(vva) at={tl['t_end']:.6g}", f"  let rk = {c['vprobe']} / gk", "  echo mcsample $&k $&rk",
        "  destroy all", "  let k = k + 1", "end", "quit", ".endc", ".end", ""])
    deck = deck[:deck.index(".control")] + control
    res = run_deck(deck, rundir, "mc", expect_meas=[])
    rs = [float(x) / UNITS for x in re.findall(r"^mcsample\s+\S+\s+(\S+)", res.log, re.M)]
    if len(rs) != int(m["samples"]) or not all(math.isfinite(r) and r > 0 for r in rs):
        raise NestedError(f"{rundir}: the Monte Carlo gave {len(rs)} of {m['samples']} samples, or one not a resistance")
    return {"topology": topology, "kind": kind, "mc": {"samples": len(rs), "seed": int(m["seed"]),
            "r_on_min": min(rs), "r_on_max": max(rs), "r_on_mean": float(np.mean(rs)), "vdrv": typ["vdrv"]}}


def run_all(workdir: Path, topologies=None, kinds=None, pts=None, workers: int = 1) -> list[dict]:
    c = config()
    tops = topologies or list(c["topology"])
    kinds = kinds or list(c["kinds"])
    jobs = [(t, k, p, 0.0) for t in tops for k in kinds for p in (pts or points())]
    sp = Point(c["conditions"]["step_point"][0], float(c["conditions"]["step_point"][1]),
               float(c["conditions"]["step_point"][2]), float(c["conditions"]["step_point"][3]))
    jobs += [(t, k, sp, float(s)) for t in tops for k in kinds for s in c["conditions"]["step"]]

    jobs += [(t, k, None, None) for t in tops for k in kinds if "vdrv" in c["topology"][t]["rails"]]

    def one(j):
        t, k, p, s = j
        if p is None:
            return mc(t, k, Path(workdir) / t / k / "mc")
        return run_one(t, k, p, Path(workdir) / t / k / (p.tag() + (f"_step{s:+g}" if s else "")), s)
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(one, jobs))


def summary(rows: list[dict]) -> dict:
    """Per topology and kind: the worst figures over the points (energy greatest, V_GS least and
    greatest, timing greatest, thin greatest) and the immunity runs'."""
    from ..bench import spec
    c = config()["conditions"]
    r_lo, r_hi = spec().row("r_on").min, spec().row("r_on").max
    out = {}
    for (t, k), rs in itertools.groupby(sorted(rows, key=lambda r: (r["topology"], r["kind"])),
                                         key=lambda r: (r["topology"], r["kind"])):
        rs = list(rs)
        mcs = [r["mc"] for r in rs if "mc" in r]
        rs = [r for r in rs if "mc" not in r]
        run = [r for r in rs if "step" not in r]
        stp = [r for r in rs if "step" in r]
        e = [r["e_total"] for r in run]
        by_supply = {}
        for r in run:
            for s, x in r["energy"].items():
                by_supply[s] = max(by_supply.get(s, -math.inf), x)
        vd = [r["vdrv"] for r in run if r["vdrv"] is not None]
        headroom = min((r["point"]["vin"] - r["vdrv"] for r in run if r["vdrv"] is not None), default=None)
        out[f"{t}/{k}"] = {
            "e_min": min(e), "e_max": max(e), "e_by_supply_max": by_supply,
            "vgs_min": min(r["vgs_on"] for r in run), "vgs_max": max(r["vgs_on"] for r in run),
            "r_on_min": min(r["r_on"] for r in run), "r_on_max": max(r["r_on"] for r in run),
            "r_on_ok": r_lo <= min(r["r_on"] for r in run) and max(r["r_on"] for r in run) <= r_hi
            and all(r_lo <= m["r_on_min"] and m["r_on_max"] <= r_hi for m in mcs),
            "mc": mcs[0] if mcs else None,
            "t_on_max": max(r["t_on"] for r in run), "t_off_max": max(r["t_off"] for r in run),
            "thin_max": max(r["thin_max"] for r in rs), "thin_ok": max(r["thin_max"] for r in rs) <= thin_rating(),
            "vdrv_max": max(vd) if vd else None, "vdrv_headroom_min": headroom,
            "step": {f"{r['step']:+g}": {"gs_off_max": r["gs_off_max"], "vgs_on_after": r["vgs_on_after"],
                                         "vgs_on_settled": r["vgs_on_settled"],
                                         "immune": r["gs_off_max"] <= c["gate_to_source_max"]
                                         and r["vgs_on_after"] > 0.5 * r["vgs_on_settled"]} for r in stp},
        }
    return out


def markdown(summ: dict) -> str:
    c = config()
    L = ["# Switch driver study (schematic, every node with its wiring capacitance)", "",
         "Written by `python -m nested_ratio.prims.switch.study` from study.toml; the rows of study.json in one table.",
         f"20 MHz, tt 27 C over VIN {c['conditions']['vin']} x source {[round(x, 3) for x in c['conditions']['vs_fractions']]} of VIN,",
         f"and {', '.join(f'{a} {b} C' for a, b in c['conditions']['extremes'])} at (VIN, source) "
         f"{c['conditions']['extreme_points']}. Energy a cycle at its source (vh / {eta_vh():.2f}, vdrv at VIN).", "",
         "| candidate | switch | energy a cycle (fJ) | largest by supply (fJ) | V_GS on (V) | R_on (ohm), Monte Carlo | t_on / t_off max (ns) | thin max (V) | vdrv max / headroom (V) | source +0.6 / -0.6 V: max abs(g-s) off (V), V_GS after |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for key, s in summ.items():
        t, k = key.split("/")
        sup = ", ".join(f"{n} {x * 1e15:.1f}" for n, x in sorted(s["e_by_supply_max"].items(), key=lambda a: -a[1]) if abs(x) > 5e-17)
        stp = "; ".join(f"{d}: {v['gs_off_max']:.2f}, {v['vgs_on_after']:.2f}{'' if v['immune'] else ' (NOT immune)'}"
                        for d, v in s["step"].items())
        vd = "-" if s["vdrv_max"] is None else f"{s['vdrv_max']:.2f} / {s['vdrv_headroom_min']:.2f}"
        L.append(f"| {t} | {k} | {s['e_min'] * 1e15:.1f} .. {s['e_max'] * 1e15:.1f} | {sup} | {s['vgs_min']:.3f} .. {s['vgs_max']:.3f} | "
                 f"{s['r_on_min']:.1f} .. {s['r_on_max']:.1f}"
                 + (f"; MC {s['mc']['samples']}: {s['mc']['r_on_min']:.1f} .. {s['mc']['r_on_max']:.1f}" if s["mc"] else "")
                 + f"{'' if s['r_on_ok'] else ' (outside the window)'} | {s['t_on_max'] * 1e9:.2f} / {s['t_off_max'] * 1e9:.2f} | "
                 f"{s['thin_max']:.2f}{'' if s['thin_ok'] else f' (over {thin_rating():g})'} | {vd} | {stp} |")
    return "\n".join(L) + "\n"


def main(argv: list[str]) -> int:
    import tempfile
    import os
    workers = int(os.environ.get("NESTED_JOBS") or len(os.sched_getaffinity(0)))
    with tempfile.TemporaryDirectory(prefix="nested_study_") as tmp:
        rows = run_all(Path(tmp), workers=workers)
    summ = summary(rows)
    TABLE.write_text(json.dumps({"config_sha": config_sha(), "rows": rows, "summary": summ}, indent=1) + "\n")
    REPORT.write_text(markdown(summ))
    print(REPORT.read_text())
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
