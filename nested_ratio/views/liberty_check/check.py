"""The independent check of a Liberty file: every entry type at several table points, each against a
simulation of this module's own (a plain netlist with `.meas` statements a checked point, inputs driven
by PWL ramps placed by their 20 % and 80 % points), within spec.toml [check] tolerance.

It reads only the Liberty file, spec.toml and the cells' netlists; it shares no code with the
characteriser (nested_ratio.views.liberty). What each entry means is restated here, as the check
simulates it:

- delay: input 50 % to output 50 %; transition: the output's 20-80 % time; every table of an arc is
  the larger over the side-input states that sensitise it (the Liberty's function decides them);
- pin capacitance: the charge the pin's driver delivers over an edge and its settling, over VPWR;
  rise and fall separately, `capacitance` their mean; a combinational pin in the states that make
  it switch the output (the larger), a flip-flop's data pin with the clock low and high (the larger),
  its clock with D = Q, its async pin over its release and over its assertion flipping Q;
- leakage: VPWR's current times VPWR after the state has been held for tens of ms, every `when` of
  the Liberty; cell_leakage_power the mean over them;
- clock to Q: the clock's 50 % to Q's 50 % with D long settled, Q's 20-80 %; the async arc: the
  assertion's 50 % to Q's 50 % (the larger of the clock held low and high);
- setup, hold, recovery, removal: the constrained edge's 50 % against the clock's 50 %, the boundary
  where clock to Q has grown by spec [liberty] pushout over the settled value (removal: where Q's
  level at the end stays within pushout of VPWR); found from a row of instances around the Liberty's value,
  interpolated; a boundary outside that row fails the check. Their error is taken against the larger
  of the value and the clock-to-Q delay it is defined by.
"""
from __future__ import annotations

import importlib.util
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from ...errors import FlowStepFailed, NestedError
from .libread import Group, parse
from .sim import model_include, ports_of, pwl, simulate


@dataclass(frozen=True)
class Comparison:
    corner: str          # the Liberty's library name
    cell: str
    entry: str           # cell_rise, rise_transition, rise_capacitance, leakage_power, setup_rising/rise_constraint, ...
    what: str            # the arc or pin and the point
    liberty: float
    independent: float   # nan when the check could not place it (then ok is False)
    error: float         # relative (see the module's note for constraints)
    tolerance: float
    ok: bool
    note: str = ""

    def line(self) -> str:
        return (f"{'ok  ' if self.ok else 'MISS'} {self.corner} {self.cell:9s} {self.entry:34s} {self.what:46s} "
                f"lib {self.liberty:11.5g} ind {self.independent:11.5g} err {self.error * 100:7.2f} %"
                + (f"  ({self.note})" if self.note else ""))


# ------------------------------------------------------------------------------------------------
# what the check reads: spec.toml and the Liberty

def _spec_path() -> Path:
    found = importlib.util.find_spec("nested_ratio.prims.stdcell")
    if found is None or not found.submodule_search_locations:
        raise NestedError("cannot find nested_ratio/prims/stdcell/spec.toml")
    return Path(list(found.submodule_search_locations)[0]) / "spec.toml"


def read_spec(path: Path | None = None) -> dict:
    raw = tomllib.loads(Path(path or _spec_path()).read_text())
    lib, chk = raw["liberty"], raw["check"]
    return dict(lo=lib["slew_lower_pct"] / 100, hi=lib["slew_upper_pct"] / 100, mid=lib["delay_threshold_pct"] / 100,
                pushout=float(lib["pushout"]), tol=float(chk["tolerance"]),
                check_corners=[tuple(c) for c in chk["corners"]], slew_ns=list(lib["input_transition_ns"]),
                load_pf=list(lib["output_load_pf"]))


def _logic(expr: str):
    """A Liberty function as a callable of {pin: 0/1} (! ^ & | and parentheses)."""
    src = re.sub(r"!\s*([A-Za-z_]\w*|[01])", r"(1-\1)", expr)
    src = src.replace("!(", "1-(").replace("&", " and ").replace("*", " and ").replace("|", " or ").replace("+", " or ")
    src = src.strip()
    names = sorted(set(re.findall(r"[A-Za-z_]\w*", expr)))
    for n in names:
        if n in ("not", "and", "or"):
            raise NestedError(f"pin name {n} clashes with the check's evaluator")
    # precedence as read here: ! then ^ then & then | (Python's ^ binds tighter than and/or)
    code = compile(src, "<liberty function>", "eval")

    def f(env: dict) -> int:
        return int(bool(eval(code, {"__builtins__": {}}, {n: int(env[n]) for n in names if n in env})))
    return f


def _when_levels(when: str) -> dict[str, int]:
    out = {}
    for term in when.split("&"):
        term = term.strip()
        if not term:
            continue
        out[term.lstrip("!").strip()] = 0 if term.startswith("!") else 1
    return out


@dataclass
class Lib:
    name: str
    process: str
    temp: float
    vdd: float
    root: Group
    templates: dict

    def cell(self, name: str) -> Group:
        return self.root.one("cell", name)

    def axes(self, table: Group) -> tuple[list[float], list[float]]:
        t = self.templates[table.args[0]]
        i1, i2 = table.index(1) or t.index(1), table.index(2) or t.index(2)
        return i1, i2


def read_lib(path: Path) -> Lib:
    root = parse(Path(path).read_text())
    name = root.args[0]
    m = re.fullmatch(r".*__([a-z]+)_(n?\d+)C_(\d+)v(\d+)", name)
    if not m:
        raise NestedError(f"{path}: library name {name} does not say its corner (..__tt_027C_1v00)")
    temp = float(root.attrs["nom_temperature"])
    vdd = float(root.attrs["nom_voltage"])
    t_name = -int(m.group(2)[1:]) if m.group(2).startswith("n") else int(m.group(2))
    if abs(t_name - temp) > 1e-9 or abs(float(f"{m.group(3)}.{m.group(4)}") - vdd) > 1e-9:
        raise NestedError(f"{path}: the name {name} and nom_temperature/nom_voltage disagree")
    templates = {g.args[0]: g for g in root.find("lu_table_template")}
    return Lib(name, m.group(1), temp, vdd, root, templates)


# ------------------------------------------------------------------------------------------------
# helpers

def _ramp(t20: float, s: float, v0: float, v1: float, lo: float, hi: float) -> list[tuple[float, float]]:
    """A linear edge from v0 to v1 whose lo and hi points (fractions of the swing) are s apart, the lo
    point at t20."""
    ext = s * lo / (hi - lo)
    full = s / (hi - lo)
    return [(t20 - ext, v0), (t20 - ext + full, v1)]


def _err(lib: float, ind: float, scale: float | None = None) -> float:
    den = max(abs(ind), scale or 0.0)
    if not math.isfinite(ind) or den == 0:
        return math.inf
    return abs(lib - ind) / den


def _points(n1: int, n2: int, main: bool) -> list[tuple[int, int]]:
    if not main:
        return [(n1 // 2, n2 // 2)] if n1 > 2 and n2 > 2 else [(0, 0)]
    pts = [(0, 0), (n1 - 1, n2 - 1)]
    if n1 > 2 and n2 > 2:
        pts.append((n1 // 2, n2 // 2))
    out = []
    for p in pts:
        if p not in out:
            out.append(p)
    return out


class _Ctx:
    def __init__(self, lib: Lib, spec: dict, netlists: dict, workdir: Path):
        self.lib, self.spec, self.netlists, self.workdir = lib, spec, netlists, workdir
        self.v = lib.vdd

    def head(self, title: str, cell: str) -> list[str]:
        if cell not in self.netlists:
            raise NestedError(f"no netlist for {cell}")
        return [f"* liberty check: {title}", model_include(self.lib.process, self.workdir),
                f".include {Path(self.netlists[cell]).resolve()}", f".temp {self.lib.temp:g}",
                ".options reltol=1e-4 noinit", f"vdd vdd 0 {self.v:g}", f"vhi hi 0 {self.v:g}"]

    def inst(self, name: str, cell: str, nodes: dict) -> str:
        ports = ports_of(Path(self.netlists[cell]), cell)
        missing = [p for p in ports if p not in nodes and p not in ("VPWR", "VGND")]
        if missing:
            raise NestedError(f"{cell}: the check drives no node for port(s) {missing}")
        return f"X{name} " + " ".join(nodes.get(p, "vdd" if p == "VPWR" else "0") for p in ports) + f" {cell}"

    def comp(self, cell, entry, what, lib_v, ind_v, scale=None, note=""):
        tol = self.spec["tol"]
        e = _err(lib_v, ind_v, scale)
        return Comparison(self.lib.name, cell, entry, what, lib_v, ind_v, e, tol, e <= tol, note)


# ------------------------------------------------------------------------------------------------
# combinational arcs

def _comb_point(ctx: _Ctx, cell: str, out: str, tg: Group, i: int, j: int) -> list[Comparison]:
    lib, sp, v = ctx.lib, ctx.spec, ctx.v
    cg = lib.cell(cell)
    pin = tg.attrs["related_pin"]
    f = _logic(cg.one("pin", out).attrs["function"])
    ins = [p.args[0] for p in cg.find("pin") if p.attrs.get("direction") == "input"]
    side = [p for p in ins if p != pin]
    tabs = {k: tg.one(k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    s_ax, l_ax = lib.axes(tabs["cell_rise"])
    slew, load = s_ax[i] * 1e-9, l_ax[j] * 1e-12
    libv = {k: t.table()[i][j] for k, t in tabs.items()}
    states = []
    for lv in product((0, 1), repeat=len(side)):
        env = dict(zip(side, lv))
        a, b = f({**env, pin: 0}), f({**env, pin: 1})
        if a != b:
            states.append((env, b == 1))
    span = max(abs(libv["cell_rise"]), abs(libv["cell_fall"])) + max(libv["rise_transition"], libv["fall_transition"])
    wait = 1e-9 + 10 * span * 1e-9 + slew / (sp["hi"] - sp["lo"])
    full = slew / (sp["hi"] - sp["lo"])
    t1 = 0.05e-9 + full * sp["lo"]
    r1 = _ramp(t1, slew, 0, v, sp["lo"], sp["hi"])
    t2 = r1[-1][0] + wait + full * sp["lo"]
    r2 = _ramp(t2, slew, v, 0, sp["lo"], sp["hi"])
    end = r2[-1][0] + wait
    step = max(0.1e-12, min(full, 1e-9 * min(libv["rise_transition"], libv["fall_transition"])) / 40)
    L = ctx.head(f"{cell} {pin}->{out} at ({i}, {j})", cell)
    L.append("vin in 0 " + pwl([(0, 0)] + r1 + r2))
    meas = []
    for k, (env, pos) in enumerate(states):
        nodes = {pin: "in", out: f"y{k}"} | {p: ("hi" if env[p] else "0") for p in side}
        L.append(ctx.inst(f"S{k}", cell, nodes))
        L.append(f"cy{k} y{k} 0 {load:.6g}")
        up, dn = ("rise", "fall") if pos else ("fall", "rise")
        m = sp["mid"] * v
        meas += [f".meas tran dr{k} trig v(in) val={m:.6g} {up}=1 targ v(y{k}) val={m:.6g} rise=1",
                 f".meas tran df{k} trig v(in) val={m:.6g} {dn}=1 targ v(y{k}) val={m:.6g} fall=1",
                 f".meas tran tr{k} trig v(y{k}) val={sp['lo'] * v:.6g} rise=1 targ v(y{k}) val={sp['hi'] * v:.6g} rise=1",
                 f".meas tran tf{k} trig v(y{k}) val={sp['hi'] * v:.6g} fall=1 targ v(y{k}) val={sp['lo'] * v:.6g} fall=1",
                 f".meas tran ya{k} find v(y{k}) at={t2 - full * sp['lo'] - 1e-12:.9g}",
                 f".meas tran yb{k} find v(y{k}) at={end * 0.9999:.9g}"]
    L.append(f".tran {step:.4g} {end:.6g} 0 {step:.4g}")
    L += meas + [".end", ""]
    r = simulate("\n".join(L), ctx.workdir / f"{cell}_{pin}_{out}_{i}_{j}", "point")
    out_c = []
    what = f"{pin}->{out} ({tg.attrs.get('timing_sense')}) at ({s_ax[i]:g} ns, {l_ax[j]:g} pF)"
    for key, lib_key in (("dr", "cell_rise"), ("df", "cell_fall"), ("tr", "rise_transition"), ("tf", "fall_transition")):
        vals = [r.get(f"{key}{k}") for k in range(len(states))]
        settled = all(r.get(f"ya{k}") is not None and abs(r[f"ya{k}"] - (v if pos else 0)) < 0.02 * v
                      and r.get(f"yb{k}") is not None and abs(r[f"yb{k}"] - (0 if pos else v)) < 0.02 * v
                      for k, (_, pos) in enumerate(states))
        if any(x is None for x in vals) or not settled:
            out_c.append(ctx.comp(cell, lib_key, what, libv[lib_key], math.nan, note="no edge / not settled"))
            continue
        ind = max(vals) * 1e9
        note = f"max over {len(states)} side states" if len(states) > 1 else ""
        out_c.append(ctx.comp(cell, lib_key, what, libv[lib_key], ind, note=note))
    return out_c


# ------------------------------------------------------------------------------------------------
# flip-flops: roles from the Liberty's ff group

@dataclass(frozen=True)
class _FF:
    clock: str
    data: str
    asy: str
    asy_on: int
    kind: str
    q0: int
    q: str


def _ff(cg: Group) -> _FF:
    ff = cg.find("ff")
    if len(ff) != 1:
        raise NestedError(f"{cg.args[0]}: no single ff group")
    a = ff[0].attrs
    kind = "clear" if "clear" in a else "preset"
    m = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", a[kind])
    q = [p.args[0] for p in cg.find("pin") if p.attrs.get("function", "").strip() == ff[0].args[0]]
    if not m or len(q) != 1:
        raise NestedError(f"{cg.args[0]}: the check reads a single-pin {kind} and one output with the ff's state")
    return _FF(a["clocked_on"].strip(), a["next_state"].strip(), m.group(2), 0 if m.group(1) else 1, kind,
               0 if kind == "clear" else 1, q[0])


def _timing(cg: Group, pin: str, related: str, ttype: str) -> Group:
    got = [t for t in cg.one("pin", pin).find("timing")
           if t.attrs.get("related_pin") == related and t.attrs.get("timing_type", "combinational") == ttype]
    if len(got) != 1:
        raise NestedError(f"{cg.args[0]}: {len(got)} timing groups {related}->{pin} of type {ttype}")
    return got[0]


def _ff_unit(lib: Lib, cg: Group, f: _FF) -> float:
    """The check's time unit for a flip-flop (s): twice its slowest clock to Q of the Liberty, at least 1 ns."""
    t = _timing(cg, f.q, f.clock, "rising_edge")
    worst = max(max(max(r) for r in t.one(k).table()) for k in ("cell_rise", "cell_fall"))
    return max(1e-9, 2 * worst * 1e-9)


def _clkq_point(ctx: _Ctx, cell: str, i: int, j: int) -> list[Comparison]:
    lib, sp, v = ctx.lib, ctx.spec, ctx.v
    cg = lib.cell(cell)
    f = _ff(cg)
    tg = _timing(cg, f.q, f.clock, "rising_edge")
    tabs = {k: tg.one(k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    s_ax, l_ax = lib.axes(tabs["cell_rise"])
    slew, load = s_ax[i] * 1e-9, l_ax[j] * 1e-12
    u = _ff_unit(lib, cg, f)
    fast = sp["slew_ns"][0] * 1e-9
    on, off = v * f.asy_on, v * (1 - f.asy_on)
    L = ctx.head(f"{cell} clock to Q at ({i}, {j})", cell)
    meas = []
    t_meas = 1e-9 + 4 * u
    end = t_meas + slew / (sp["hi"] - sp["lo"]) + 3 * u
    for k, c in enumerate((1, 0)):
        prep = f.q0 == c
        # async asserted from the start, released at 0.3 ns; a preparing edge when Q must change first
        L.append(f"vr{k} r{k} 0 " + pwl([(0, on), (0.3e-9, on), (0.3e-9 + fast, off)]))
        clk = [(0, 0)]
        if prep:
            clk += _ramp(0.5e-9 + u * 0.25, fast, 0, v, sp["lo"], sp["hi"])
            clk += _ramp(0.5e-9 + 1.5 * u, fast, v, 0, sp["lo"], sp["hi"])
        clk += _ramp(t_meas, slew, 0, v, sp["lo"], sp["hi"])
        L.append(f"vc{k} c{k} 0 " + pwl(clk))
        d = [(0, v * (1 - c)), (0.5e-9 + u, v * (1 - c)), (0.5e-9 + u + fast, v * c)] if prep else [(0, v * c)]
        L.append(f"vd{k} d{k} 0 " + pwl(d))
        L.append(ctx.inst(f"F{k}", cell, {f.clock: f"c{k}", f.data: f"d{k}", f.asy: f"r{k}", f.q: f"q{k}"}))
        L.append(f"cq{k} q{k} 0 {load:.6g}")
        e = "rise" if c else "fall"
        n = 2 if prep else 1
        m = sp["mid"] * v
        a, b = (sp["lo"], sp["hi"]) if c else (sp["hi"], sp["lo"])
        meas += [f".meas tran d{k} trig v(c{k}) val={m:.6g} rise={n} targ v(q{k}) val={m:.6g} {e}=1",
                 f".meas tran s{k} trig v(q{k}) val={a * v:.6g} {e}=1 targ v(q{k}) val={b * v:.6g} {e}=1",
                 f".meas tran qb{k} find v(q{k}) at={t_meas - slew:.9g}",
                 f".meas tran qe{k} find v(q{k}) at={end * 0.9999:.9g}"]
    step = max(0.1e-12, min(1e-9 * min(tabs["rise_transition"].table()[i][j], tabs["fall_transition"].table()[i][j]),
                            slew / (sp["hi"] - sp["lo"])) / 40)
    L.append(f".tran {step:.4g} {end:.6g} 0 {step:.4g}")
    L += meas + [".end", ""]
    r = simulate("\n".join(L), ctx.workdir / f"{cell}_clkq_{i}_{j}", "point")
    what = f"{f.clock}->{f.q} at ({s_ax[i]:g} ns, {l_ax[j]:g} pF)"
    res = []
    for k, c in enumerate((1, 0)):
        okq = (r.get(f"qb{k}") is not None and abs(r[f"qb{k}"] - v * (1 - c)) < 0.05 * v
               and r.get(f"qe{k}") is not None and abs(r[f"qe{k}"] - v * c) < 0.02 * v)
        for key, lk in ((f"d{k}", "cell_rise" if c else "cell_fall"), (f"s{k}", "rise_transition" if c else "fall_transition")):
            lv = tabs[lk].table()[i][j]
            x = r.get(key)
            res.append(ctx.comp(cell, lk, what, lv, x * 1e9 if (x is not None and okq) else math.nan,
                                note="" if okq else "Q did not settle"))
    return res


def _async_point(ctx: _Ctx, cell: str, i: int, j: int) -> list[Comparison]:
    lib, sp, v = ctx.lib, ctx.spec, ctx.v
    cg = lib.cell(cell)
    f = _ff(cg)
    tg = _timing(cg, f.q, f.asy, f.kind)
    e = "fall" if f.q0 == 0 else "rise"
    tabs = {k: tg.one(k) for k in (f"cell_{e}", f"{e}_transition")}
    s_ax, l_ax = lib.axes(tabs[f"cell_{e}"])
    slew, load = s_ax[i] * 1e-9, l_ax[j] * 1e-12
    u = _ff_unit(lib, cg, f)
    fast = sp["slew_ns"][0] * 1e-9
    on, off = v * f.asy_on, v * (1 - f.asy_on)
    t_a = 1e-9 + 4 * u
    end = t_a + slew / (sp["hi"] - sp["lo"]) + 3 * u
    L = ctx.head(f"{cell} {f.kind} at ({i}, {j})", cell)
    # the assertion ramp shared by both instances: released at 0.3 ns, asserted again at t_a
    rel = [(0, on), (0.3e-9, on), (0.3e-9 + fast, off)]
    L.append("vr r 0 " + pwl(rel + _ramp(t_a, slew, off, on, sp["lo"], sp["hi"])))
    L.append(f"vd d 0 {v * (1 - f.q0):g}")
    m = sp["mid"] * v
    meas = []
    for k, high in enumerate((False, True)):
        clk = [(0, 0)] + _ramp(0.5e-9 + 0.25 * u, fast, 0, v, sp["lo"], sp["hi"])
        if not high:
            clk += _ramp(0.5e-9 + 2 * u, fast, v, 0, sp["lo"], sp["hi"])
        L.append(f"vc{k} c{k} 0 " + pwl(clk))
        L.append(ctx.inst(f"F{k}", cell, {f.clock: f"c{k}", f.data: "d", f.asy: "r", f.q: f"q{k}"}))
        L.append(f"cq{k} q{k} 0 {load:.6g}")
        a, b = (sp["hi"], sp["lo"]) if f.q0 == 0 else (sp["lo"], sp["hi"])
        ae = "fall" if f.asy_on == 0 else "rise"
        meas += [f".meas tran d{k} trig v(r) val={m:.6g} {ae}=1 targ v(q{k}) val={m:.6g} {e}=1",
                 f".meas tran s{k} trig v(q{k}) val={a * v:.6g} {e}=1 targ v(q{k}) val={b * v:.6g} {e}=1",
                 f".meas tran qb{k} find v(q{k}) at={t_a - slew:.9g}",
                 f".meas tran qe{k} find v(q{k}) at={end * 0.9999:.9g}"]
    step = max(0.1e-12, min(1e-9 * tabs[f"{e}_transition"].table()[i][j], slew / (sp["hi"] - sp["lo"])) / 40)
    L.append(f".tran {step:.4g} {end:.6g} 0 {step:.4g}")
    L += meas + [".end", ""]
    r = simulate("\n".join(L), ctx.workdir / f"{cell}_async_{i}_{j}", "point")
    what = f"{f.asy}->{f.q} ({f.kind}) at ({s_ax[i]:g} ns, {l_ax[j]:g} pF)"
    okq = all(r.get(f"qb{k}") is not None and abs(r[f"qb{k}"] - v * (1 - f.q0)) < 0.05 * v and
              r.get(f"qe{k}") is not None and abs(r[f"qe{k}"] - v * f.q0) < 0.02 * v for k in (0, 1))
    res = []
    for key, lk in (("d", f"cell_{e}"), ("s", f"{e}_transition")):
        vals = [r.get(f"{key}{k}") for k in (0, 1)]
        ind = max(vals) * 1e9 if okq and None not in vals else math.nan
        res.append(ctx.comp(cell, lk, what, tabs[lk].table()[i][j], ind, note="max of clock low and high"))
    return res


# the largest step of a constraint row's run (s)
CONS_STEP = 15e-12


def _constraint_point(ctx: _Ctx, cell: str, pin: str, ttype: str, which: str, i: int, j: int,
                      n_inst: int = 9) -> list[Comparison]:
    """One constraint table point: a row of instances with the constrained edge around the Liberty's
    value (spacing 2.5 % of the larger of |value| and half the Liberty's clock to Q), a reference
    instance with the edge long settled; the boundary interpolated between the last failing and first
    passing. Removal: the clock edge must leave Q at its asserted level at the end of the run."""
    lib, sp, v = ctx.lib, ctx.spec, ctx.v
    cg = lib.cell(cell)
    f = _ff(cg)
    tg = _timing(cg, pin, f.clock, ttype)
    tab = tg.one(which)
    d_ax, c_ax = lib.axes(tab)
    L_val = tab.table()[i][j]
    kind = ttype.replace("_rising", "")
    edge = which.replace("_constraint", "")
    ds, cs = d_ax[i] * 1e-9, c_ax[j] * 1e-9
    # Q's load while a constraint is found: the middle of the spec's load axis
    loads = ctx.spec["load_pf"]
    stride_loads = loads  # the middle point of the full axis is the short form's middle too
    load = stride_loads[len(stride_loads) // 2] * 1e-12
    cq_t = _timing(cg, f.q, f.clock, "rising_edge")
    # the Liberty's clock to Q at this clock transition (nearest index) and the middle load: the row's
    # spacing and the run's waits are sized by it
    s_ax, l_ax = lib.axes(cq_t.one("cell_rise"))
    si = min(range(len(s_ax)), key=lambda n: abs(s_ax[n] - c_ax[j]))
    li = min(range(len(l_ax)), key=lambda n: abs(l_ax[n] - load * 1e12))
    cq_scale = max(cq_t.one(k).table()[si][li] for k in ("cell_rise", "cell_fall")) * 1e-9
    u = max(1e-9, 1.5 * cq_scale)
    fast = sp["slew_ns"][0] * 1e-9
    on, off = v * f.asy_on, v * (1 - f.asy_on)
    full_d, full_c = ds / (sp["hi"] - sp["lo"]), cs / (sp["hi"] - sp["lo"])
    scale = max(abs(L_val) * 1e-9, 0.5 * cq_scale)
    dx = 0.025 * scale
    xs = [L_val * 1e-9 + (k - (n_inst - 1) / 2) * dx for k in range(n_inst)]
    x_far = max(abs(xs[0]), abs(xs[-1])) + full_d + full_c + 2 * u
    xs_all = xs + [x_far]
    if kind in ("setup", "hold"):
        cap = (1 if edge == "rise" else 0) if kind == "setup" else (0 if edge == "rise" else 1)
    else:
        cap = 1 - f.q0
    prep = kind in ("setup", "hold") and (1 - cap) != f.q0
    t_free = 0.5e-9 + (3 * u if prep else u)
    ext = max(abs(x) for x in xs_all) + full_d + full_c
    tc = t_free + ext + 0.5e-9
    # after the clock edge: the edges that follow it (hold, removal), then two units for Q to settle
    end = tc + (ext if kind in ("hold", "removal") else full_c) + 2 * u
    L = ctx.head(f"{cell} {ttype} {which} at ({i}, {j})", cell)
    clk = [(0, 0)]
    if prep:
        clk += _ramp(0.5e-9, fast, 0, v, sp["lo"], sp["hi"]) + _ramp(0.5e-9 + 1.5 * u, fast, v, 0, sp["lo"], sp["hi"])
    # the measured clock edge: its 50 % point at tc
    c20 = tc - cs * (sp["mid"] - sp["lo"]) / (sp["hi"] - sp["lo"])
    clk += _ramp(c20, cs, 0, v, sp["lo"], sp["hi"])
    L.append("vc c 0 " + pwl(clk))
    m = sp["mid"] * v
    meas = []
    for k, x in enumerate(xs_all):
        te = tc - x if kind in ("setup", "recovery") else tc + x      # the constrained edge's 50 % time
        e20 = te - ds * (sp["mid"] - sp["lo"]) / (sp["hi"] - sp["lo"])
        if kind == "setup":
            d = [(0, v * (1 - cap))] + _ramp(e20, ds, v * (1 - cap), v * cap, sp["lo"], sp["hi"])
            r = [(0, on), (0.3e-9, on), (0.3e-9 + fast, off)]
        elif kind == "hold":
            d = [(0, v * (1 - cap)), (t_free - 0.3e-9, v * (1 - cap)), (t_free - 0.3e-9 + fast, v * cap)]
            d += _ramp(e20, ds, v * cap, v * (1 - cap), sp["lo"], sp["hi"])
            r = [(0, on), (0.3e-9, on), (0.3e-9 + fast, off)]
        else:
            d = [(0, v * (1 - f.q0))]
            r = [(0, on)] + _ramp(e20, ds, on, off, sp["lo"], sp["hi"])
        L.append(f"vd{k} d{k} 0 " + pwl(d))
        L.append(f"vr{k} r{k} 0 " + pwl(r))
        L.append(ctx.inst(f"F{k}", cell, {f.clock: "c", f.data: f"d{k}", f.asy: f"r{k}", f.q: f"q{k}"}))
        L.append(f"cq{k} q{k} 0 {load:.6g}")
        if kind == "removal":
            meas.append(f".meas tran x{k} find v(q{k}) at={end * 0.9999:.9g}")
        else:
            meas += [f".meas tran d{k} trig v(c) val={m:.6g} rise={2 if prep else 1} "
                     f"targ v(q{k}) val={m:.6g} {'rise' if cap else 'fall'}=1",
                     f".meas tran e{k} find v(q{k}) at={end * 0.9999:.9g}"]
    L.append(f".tran 2e-12 {end:.6g} 0 {CONS_STEP:g}")
    L += meas + [".end", ""]
    res = simulate("\n".join(L), ctx.workdir / f"{cell}_{ttype}_{which}_{i}_{j}", "point")
    what = f"{pin} vs {f.clock} at ({d_ax[i]:g} ns, {c_ax[j]:g} ns)"
    p = ctx.spec["pushout"]
    n = len(xs)
    if kind == "removal":
        g = [abs(res[f"x{k}"] - v * f.q0) / v - p if res.get(f"x{k}") is not None else math.inf for k in range(n + 1)]
        ref = None
    else:
        ref = res.get(f"d{n}")
        if ref is None or res.get(f"e{n}") is None or abs(res[f"e{n}"] - v * cap) > 0.1 * v:
            return [ctx.comp(cell, f"{ttype}/{which}", what, L_val, math.nan, note="reference did not capture")]
        g = []
        for k in range(n + 1):
            d, e = res.get(f"d{k}"), res.get(f"e{k}")
            g.append(d / ref - (1 + p) if (d is not None and e is not None and abs(e - v * cap) <= 0.1 * v and d > 0)
                     else math.inf)
    if g[n] > 0:
        return [ctx.comp(cell, f"{ttype}/{which}", what, L_val, math.nan, note="the settled instance fails")]
    passing = [k for k in range(n) if g[k] <= 0]
    if not passing:
        return [ctx.comp(cell, f"{ttype}/{which}", what, L_val, math.nan,
                         note=f"boundary above {xs[-1] * 1e9:.4g} ns (no instance of the row passes)")]
    if passing[0] == 0:
        return [ctx.comp(cell, f"{ttype}/{which}", what, L_val, math.nan,
                         note=f"boundary below {xs[0] * 1e9:.4g} ns (every instance of the row passes)")]
    kp = passing[0]
    kf = kp - 1
    note = ""
    if any(g[k] > 0 for k in range(kp, n)):
        note = "not monotonic in the row; first passing instance taken"
    if math.isfinite(g[kf]):
        x = xs[kp] - g[kp] * (xs[kf] - xs[kp]) / (g[kf] - g[kp])
    else:
        x = (xs[kf] + xs[kp]) / 2
        note = (note + "; " if note else "") + "midpoint (the failing neighbour did not capture)"
    sc = max(abs(x), (ref if ref else cq_scale))
    return [ctx.comp(cell, f"{ttype}/{which}", what, L_val, x * 1e9, scale=sc * 1e9, note=note)]


# ------------------------------------------------------------------------------------------------
# pin capacitance and leakage

# a pin's charge is taken from 50 ps before its edge to this long after the edge's end (s): the edge's own
# charge (an off device charges a stack's inner node behind a transmission gate over microseconds)
PIN_CAP_WINDOW = 2e-9


def _pincap(ctx: _Ctx, cell: str) -> list[Comparison]:
    lib, sp, v = ctx.lib, ctx.spec, ctx.v
    cg = lib.cell(cell)
    ins = [p.args[0] for p in cg.find("pin") if p.attrs.get("direction") == "input"]
    outs = [p.args[0] for p in cg.find("pin") if p.attrs.get("direction") == "output"]
    if not ins:
        return []
    slew = sp["slew_ns"][len(sp["slew_ns"]) // 2] * 1e-9
    full = slew / (sp["hi"] - sp["lo"])
    fast = sp["slew_ns"][0] * 1e-9
    load = sp["load_pf"][0] * 1e-12
    seq = bool(cg.find("ff"))
    # a data or clock edge is taken straight from the operating point at 1 ns (every node settled: a pin
    # behind a transmission gate keeps charging the inner nodes of off stacks for microseconds, so an
    # edge's charge depends on how long the pin sat before it); the async pin is released from the
    # operating point at 1 ns too, a clock edge 8 ns after it captures !q0, and it is asserted 24 ns after
    t_e = 1e-9 + full * sp["lo"]
    t_up = t_e
    t_dn = t_e + full + 24e-9
    # the charge from 50 ps before an edge to PIN_CAP_WINDOW after its end: the edge's own charge
    we = (t_e - full * sp["lo"] - 50e-12, t_e - full * sp["lo"] + full + PIN_CAP_WINDOW)
    w1 = we
    w2 = (t_dn - full * sp["lo"] - 50e-12, t_dn - full * sp["lo"] + full + PIN_CAP_WINDOW)
    end = (w2[1] if seq else we[1]) + 1e-9
    L = ctx.head(f"{cell} pin capacitance", cell)
    jobs = []    # (pin, instance index, edges: "rise" | "fall" | "release-assert")
    k = 0

    def add(pin, nodes, edges, src, outs_load):
        nonlocal k
        L.append(f"vp{k} p{k} 0 " + src)
        L.append(ctx.inst(f"P{k}", cell, nodes | {pin: f"p{k}"} | {o: f"o{k}_{o}" for o in outs_load}))
        for o in outs_load:
            L.append(f"co{k}_{o} o{k}_{o} 0 {load:.6g}")
        jobs.append((pin, k, edges))
        k += 1

    def edge_src(e):
        a, b = (0, v) if e == "rise" else (v, 0)
        return pwl([(0, a)] + _ramp(t_e, slew, a, b, sp["lo"], sp["hi"]))

    if seq:
        f = _ff(cg)
        on, off = v * f.asy_on, v * (1 - f.asy_on)
        L.append(f"von aon 0 {on:g}")
        L.append(f"voff aoff 0 {off:g}")
        L.append(f"vqd qd 0 {v * f.q0:g}")
        L.append(f"vnqd nqd 0 {v * (1 - f.q0):g}")
        for e in ("rise", "fall"):
            add(f.data, {f.clock: "0", f.asy: "aoff"}, e, edge_src(e), [f.q])
            add(f.data, {f.clock: "hi", f.asy: "aoff"}, e, edge_src(e), [f.q])
            add(f.clock, {f.data: "qd", f.asy: "aon"}, e, edge_src(e), [f.q])
        # the async pin: released at 1 ns, a clock edge captures !q0, asserted again
        a_src = pwl([(0, on)] + _ramp(t_up, slew, on, off, sp["lo"], sp["hi"])
                    + _ramp(t_dn, slew, off, on, sp["lo"], sp["hi"]))
        ck = [(0, 0)] + _ramp(t_e + full + 8e-9, fast, 0, v, sp["lo"], sp["hi"]) + \
            _ramp(t_e + full + 16e-9, fast, v, 0, sp["lo"], sp["hi"])
        L.append("vck ck 0 " + pwl(ck))
        add(f.asy, {f.data: "nqd", f.clock: "ck"}, "release-assert", a_src, [f.q])
    else:
        f_out = {o: _logic(cg.one("pin", o).attrs["function"]) for o in outs}
        for pin in ins:
            side = [p for p in ins if p != pin]
            for lv in product((0, 1), repeat=len(side)):
                env = dict(zip(side, lv))
                if not any(fn({**env, pin: 0}) != fn({**env, pin: 1}) for fn in f_out.values()):
                    continue
                for e in ("rise", "fall"):
                    add(pin, {p: ("hi" if env[p] else "0") for p in side}, e, edge_src(e), outs)
    meas = []
    for pin, k, edges in jobs:
        if edges == "release-assert":
            meas += [f".meas tran qa{k} integ i(vp{k}) from={w1[0]:.14g} to={w1[1]:.14g}",
                     f".meas tran qb{k} integ i(vp{k}) from={w2[0]:.14g} to={w2[1]:.14g}"]
        else:
            meas.append(f".meas tran qa{k} integ i(vp{k}) from={we[0]:.14g} to={we[1]:.14g}")
    L.append(f".tran {full / 50:.4g} {end:.6g} 0 {full / 50:.4g}")
    L += meas + [".end", ""]
    r = simulate("\n".join(L), ctx.workdir / f"{cell}_pincap", "pincap")
    got: dict[str, list] = {}
    for pin, k, edges in jobs:
        a = r.get(f"qa{k}")
        b = r.get(f"qb{k}") if edges == "release-assert" else 0.0
        if a is None or b is None:
            raise FlowStepFailed(f"check of {cell}: no charge for pin {pin}")
        g = got.setdefault(pin, [0.0, 0.0])
        if edges == "release-assert":
            f = _ff(cg)
            c1, c2 = abs(a) / v * 1e12, abs(b) / v * 1e12
            rise, fall = (c1, c2) if f.asy_on == 0 else (c2, c1)
            g[0], g[1] = max(g[0], rise), max(g[1], fall)
        else:
            g[0 if edges == "rise" else 1] = max(g[0 if edges == "rise" else 1], abs(a) / v * 1e12)
    out = []
    for pin, (rise, fall) in got.items():
        pg = cg.one("pin", pin)
        for key, ind in (("rise_capacitance", rise), ("fall_capacitance", fall), ("capacitance", (rise + fall) / 2)):
            out.append(ctx.comp(cell, key, pin, float(pg.attrs[key]), ind))
    return out


LEAK_HOLD_S = 20e-3
# the leakage runs' current tolerance (A): a leakage below ABSTOL x VPWR is not resolved by the
# simulation, so errors are taken against at least that (tie cells leak nothing to speak of)
ABSTOL = 1e-15


def _leakage(ctx: _Ctx, cell: str) -> list[Comparison]:
    lib, sp, v = ctx.lib, ctx.spec, ctx.v
    cg = lib.cell(cell)
    states = [(g.attrs.get("when", ""), float(g.attrs["value"])) for g in cg.find("leakage_power")]
    if not states:
        return []
    ins = [p.args[0] for p in cg.find("pin") if p.attrs.get("direction") == "input"]
    outs = [p.args[0] for p in cg.find("pin") if p.attrs.get("direction") == "output"]
    seq = bool(cg.find("ff"))
    fast = sp["slew_ns"][0] * 1e-9
    L = ctx.head(f"{cell} leakage", cell)
    meas = []
    for k, (when, _) in enumerate(states):
        lv = _when_levels(when)
        L.append(f"vs{k} s{k} 0 {v:g}")
        if seq:
            f = _ff(cg)
            on, off = v * f.asy_on, v * (1 - f.asy_on)
            q = lv.get(f.q, f.q0)
            a_on = lv[f.asy] == f.asy_on
            # Q set by the async pin, then a clock edge capturing the state's Q, then the state's levels
            L.append(f"vr{k} r{k} 0 " + pwl([(0, on), (1e-9, on), (1e-9 + fast, off), (40e-9, off),
                                             (40e-9 + fast, on if a_on else off)]))
            L.append(f"vd{k} d{k} 0 " + pwl([(0, v * q), (40e-9, v * q), (40e-9 + fast, v * lv[f.data])]))
            # the clock rises at 5 ns (capturing Q) and stays high for a state with the clock high
            ck = [(0, 0), (5e-9, 0), (5e-9 + fast, v)]
            if not lv[f.clock]:
                ck += [(30e-9, v), (30e-9 + fast, 0)]
            L.append(f"vc{k} c{k} 0 " + pwl(ck))
            nodes = {f.data: f"d{k}", f.clock: f"c{k}", f.asy: f"r{k}", f.q: f"q{k}", "VPWR": f"s{k}"}
            meas.append(f".meas tran vq{k} find v(q{k}) at={LEAK_HOLD_S * 0.999:.6g}")
        else:
            nodes = {p: ("hi" if lv[p] else "0") for p in ins} | {o: f"o{k}_{o}" for o in outs} | {"VPWR": f"s{k}"}
        L.append(ctx.inst(f"L{k}", cell, nodes))
        meas.append(f".meas tran i{k} find i(vs{k}) at={LEAK_HOLD_S * 0.999:.6g}")
    L.append(f".options method=gear abstol={ABSTOL:g}")
    L.append(f".tran 1e-10 {LEAK_HOLD_S:.6g} 0 {LEAK_HOLD_S / 100:.6g}")
    L += meas + [".end", ""]
    r = simulate("\n".join(L), ctx.workdir / f"{cell}_leakage", "leakage")
    out = []
    own = []
    for k, (when, lv_lib) in enumerate(states):
        i = r.get(f"i{k}")
        note = ""
        if seq:
            f = _ff(cg)
            want_q = _when_levels(when).get(f.q, f.q0)
            if r.get(f"vq{k}") is None or abs(r[f"vq{k}"] - v * want_q) > 0.02 * v:
                i, note = None, "the state's Q was not held"
        ind = -i * v * 1e9 if i is not None else math.nan
        own.append(ind)
        floor = ABSTOL * v * 1e9
        out.append(ctx.comp(cell, "leakage_power", when or "(one state)", lv_lib, ind, scale=floor, note=note))
    out.append(ctx.comp(cell, "cell_leakage_power", "mean of the states", float(cg.attrs["cell_leakage_power"]),
                        sum(own) / len(own), scale=ABSTOL * v * 1e9))
    return out


# ------------------------------------------------------------------------------------------------
# the plan of a check and its run

def plan(lib: Lib, spec: dict, points: str = "short", cells: list[str] | None = None) -> list[tuple]:
    main_corner = tuple(spec["check_corners"][0]) if spec["check_corners"] else None
    here = (lib.process, lib.temp, lib.vdd)
    main = main_corner is not None and here[0] == main_corner[0] and abs(here[1] - main_corner[1]) < 1e-9 \
        and abs(here[2] - main_corner[2]) < 1e-9
    if points == "full":
        main = True
    jobs = []
    for cg in lib.root.find("cell"):
        cell = cg.args[0]
        if not cg.find("pin") or (cells is not None and cell not in cells):
            continue
        jobs.append(("leak", cell))
        ins = [p for p in cg.find("pin") if p.attrs.get("direction") == "input"]
        if ins:
            jobs.append(("cap", cell))
        if cg.find("ff"):
            f = _ff(cg)
            tg = _timing(cg, f.q, f.clock, "rising_edge")
            s_ax, l_ax = lib.axes(tg.one("cell_rise"))
            for i, j in _points(len(s_ax), len(l_ax), main):
                jobs.append(("clkq", cell, i, j))
            ta = _timing(cg, f.q, f.asy, f.kind)
            s_ax, l_ax = lib.axes(ta.groups[0])
            for i, j in _points(len(s_ax), len(l_ax), main):
                jobs.append(("async", cell, i, j))
            for pin in (f.data, f.asy):
                for t in cg.one("pin", pin).find("timing"):
                    for tab in t.groups:
                        if not tab.kind.endswith("_constraint"):
                            continue
                        n1, n2 = len(tab.table()), len(tab.table()[0])
                        for i, j in _points(n1, n2, main):
                            jobs.append(("cons", cell, pin, t.attrs["timing_type"], tab.kind, i, j))
        else:
            for op in cg.find("pin"):
                if op.attrs.get("direction") != "output":
                    continue
                tgs = op.find("timing")
                for t in (tgs if main else tgs[:1]):
                    s_ax, l_ax = lib.axes(t.one("cell_rise"))
                    for i, j in _points(len(s_ax), len(l_ax), main):
                        jobs.append(("comb", cell, op.args[0], t, i, j))
    return jobs


def _run_job(ctx: _Ctx, job) -> list[Comparison]:
    kind = job[0]
    if kind == "leak":
        return _leakage(ctx, job[1])
    if kind == "cap":
        return _pincap(ctx, job[1])
    if kind == "clkq":
        return _clkq_point(ctx, *job[1:])
    if kind == "async":
        return _async_point(ctx, *job[1:])
    if kind == "cons":
        return _constraint_point(ctx, *job[1:])
    if kind == "comb":
        return _comb_point(ctx, *job[1:])
    raise NestedError(f"unknown check job {kind}")


def check_liberty(lib_path: Path, netlists: dict, points: str = "short", workdir: Path | None = None,
                  jobs: int = 1, cells: list[str] | None = None, only=None) -> list[Comparison]:
    """Check the Liberty `lib_path` against this module's own simulations of `netlists` (cell -> SPICE
    file with its .subckt); `points` "short" (the spec's check subset) or "full"; `only`, a predicate
    on plan()'s jobs, keeps the jobs of one arc (a planted fault's). Returns every comparison (a
    failed simulation is a comparison that is not ok)."""
    if points not in ("short", "full"):
        raise NestedError(f"points must be 'short' or 'full', got {points!r}")
    lib = read_lib(Path(lib_path))
    spec = read_spec()
    workdir = Path(workdir) if workdir else Path(lib_path).parent / ".liberty_check" / lib.name
    ctx = _Ctx(lib, spec, {k: Path(v) for k, v in netlists.items()}, workdir)
    todo = [j for j in plan(lib, spec, points, cells) if only is None or only(j)]

    def one(job):
        try:
            return _run_job(ctx, job)
        except FlowStepFailed as e:
            return [Comparison(lib.name, job[1], job[0], "the check's run failed", math.nan, math.nan, math.inf,
                               spec["tol"], False, str(e).splitlines()[0])]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        results = list(ex.map(one, todo))
    return [c for r in results for c in r]
