"""Flip-flops: clock to Q, the asynchronous clear/preset arc, pin capacitance, leakage and the
constraint tables (setup, hold, recovery, removal)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ...errors import FlowStepFailed, NestedError
from .run import LEAK_ABSTOL, PIN_CAP_WINDOW_S, NotSettled, map_nodes, model_line, num, render, run, \
    subckt_ports, with_longer_waits

SETTLED = 0.02


@dataclass(frozen=True)
class FF:
    """A flip-flop's roles, read from its cells.toml `ff` group."""
    clock: str
    data: str
    async_pin: str
    async_on: int        # the level that asserts it
    kind: str            # clear | preset
    q0: int              # Q while it is asserted
    q: str               # the output whose function is IQ


def ff_roles(cell) -> FF:
    ff = cell.ff
    kinds = [k for k in ("clear", "preset") if k in ff]
    if len(kinds) != 1 or "clocked_on" not in ff or "next_state" not in ff:
        raise NestedError(f"{cell.name}: its ff group must have clocked_on, next_state and one of clear/preset")
    kind = kinds[0]
    m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", ff[kind])
    n = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*", ff["clocked_on"])
    d = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*", ff["next_state"])
    if not (m and n and d):
        raise NestedError(f"{cell.name}: the characteriser knows a single-pin clock, data and {kind}")
    qs = [o for o, f in cell.function.items() if f.strip() == "IQ"]
    if len(qs) != 1:
        raise NestedError(f"{cell.name}: one output must have the function IQ")
    return FF(clock=n.group(1), data=d.group(1), async_pin=m.group(2), async_on=0 if m.group(1) else 1,
              kind=kind, q0=0 if kind == "clear" else 1, q=qs[0])


# the waits of the flip-flop decks are stretched by these factors in turn (a slow corner needs more)
SETTLE_SCALES = (1, 3, 10)


def characterise_seq_timing(cell, netlist: Path, corner, spec, axes, rundir: Path) -> dict:
    """{clk_q: {cell_rise, rise_transition, cell_fall, fall_transition}, async: {cell_x, x_transition}}
    over (transition, load), ns. Repeated with longer waits while Q has not settled (SETTLE_SCALES)."""
    return with_longer_waits(SETTLE_SCALES,
                             lambda scale: _seq_timing(cell, netlist, corner, spec, axes, rundir, scale))


def _seq_timing(cell, netlist, corner, spec, axes, rundir, scale) -> dict:
    f = ff_roles(cell)
    ports = subckt_ports(netlist, cell.name)

    def nodes(c, d, r, q):
        return map_nodes(cell, ports, {f.clock: c, f.data: d, f.async_pin: r, f.q: q})

    points = [dict(i=i, j=j, slew=s * 1e-9, load=c * 1e-12)
              for i, s in enumerate(axes.slew_ns) for j, c in enumerate(axes.load_pf)]
    deck = render("seq.spice.j2", cell=cell.name, corner=str(corner), kind=f.kind, async_pin=f.async_pin,
                  q0=f.q0, async_on=f.async_on, library=model_line(rundir, corner.process),
                  netlist=Path(netlist).resolve(), temp=corner.temp, vdd=corner.vdd, points=points,
                  fast=spec.slew_ns[0] * 1e-9, lo=spec.slew_lo_pct / 100, hi=spec.slew_hi_pct / 100,
                  mid=spec.delay_pct / 100, settle_scale=scale, nodes_a=nodes("ca", "da", "ra", "qa"),
                  nodes_b1=nodes("cb1", "db", "rb", "qb1"), nodes_b2=nodes("cb2", "db", "rb", "qb2"))
    rows = run(deck, rundir, f"{cell.name}_seq_x{scale}")
    v = corner.vdd
    n_s, n_l = len(axes.slew_ns), len(axes.load_pf)
    a, b = {}, {}
    for r in rows:
        i, j = int(r[1]), int(r[2])
        where = f"{cell.name} at {corner}, transition {axes.slew_ns[i]} ns, load {axes.load_pf[j]} pF"
        if r[0] == "@A" and len(r) == 9:
            va, vb = float(r[7]), float(r[8])
            if abs(va - v * (1 - f.q0)) > SETTLED * v or abs(vb - v * f.q0) > SETTLED * v:
                raise NotSettled(f"{where}: Q did not settle after a clock edge ({va:.3f} V, {vb:.3f} V)")
            d1, s1, d2, s2 = (num(x, f"{where}: clock to Q") for x in r[3:7])
            a[(i, j)] = (d1 * 1e9, s1 * 1e9, d2 * 1e9, s2 * 1e9)
        elif r[0] == "@B" and len(r) == 8:
            k = int(r[3])
            va, vb = float(r[6]), float(r[7])
            if abs(va - v * (1 - f.q0)) > SETTLED * v or abs(vb - v * f.q0) > SETTLED * v:
                raise NotSettled(f"{where}: Q did not settle around the {f.kind} ({va:.3f} V, {vb:.3f} V)")
            d, s = (num(x, f"{where}: {f.async_pin} to Q") for x in r[4:6])
            b[(i, j, k)] = (d * 1e9, s * 1e9)
        else:
            raise FlowStepFailed(f"{cell.name}: unexpected result line {' '.join(r)}")

    def table(fn):
        try:
            return [[fn(i, j) for j in range(n_l)] for i in range(n_s)]
        except KeyError as e:
            raise FlowStepFailed(f"{cell.name}: no result at point {e} at {corner}") from None

    # edge 1 takes Q away from q0 (a rise for a clear flop), edge 2 back to it
    up, down = (0, 2) if f.q0 == 0 else (2, 0)
    clk_q = dict(cell_rise=table(lambda i, j: a[(i, j)][up]), rise_transition=table(lambda i, j: a[(i, j)][up + 1]),
                 cell_fall=table(lambda i, j: a[(i, j)][down]),
                 fall_transition=table(lambda i, j: a[(i, j)][down + 1]))
    edge = "fall" if f.q0 == 0 else "rise"
    # the worse (larger) of the clock's two levels while the async pin is asserted
    asy = {f"cell_{edge}": table(lambda i, j: max(b[(i, j, 1)][0], b[(i, j, 2)][0])),
           f"{edge}_transition": table(lambda i, j: max(b[(i, j, 1)][1], b[(i, j, 2)][1]))}
    return dict(clk_q=clk_q, asynch=asy, roles=f)


# how long the leakage states are held (s): the inner nodes of off stacks settle by leakage itself
LEAK_HOLD_S = 10e-3


def characterise_seq_static(cell, netlist: Path, corner, spec, axes, rundir: Path) -> dict:
    """{leakage: [(when, nW)], pins: {pin: {rise, fall}}} of a flip-flop. The data pin's capacitance is
    the larger of the clock low (master open) and high, the async pin released; the clock's with the async
    pin asserted (nothing captured); both from a settled operating point. The async pin's over its
    release and its assertion (which flips Q)."""
    f = ff_roles(cell)
    ports = subckt_ports(netlist, cell.name)
    caps = []

    def cap(kind, pin, what, names, edge="both"):
        k = len(caps)
        q = f"c{k}"
        caps.append(dict(kind=kind, pin=pin, what=what, q=q, edge=edge,
                         nodes=map_nodes(cell, ports, names | {pin: f"p{k}", f.q: q})))

    off = "hi" if f.async_on == 0 else "0"
    on = "0" if f.async_on == 0 else "hi"
    for e in ("rise", "fall"):
        cap("dc", f.data, f"{f.data} {e}, {f.clock} low", {f.clock: "0", f.async_pin: off}, e)
        cap("dc", f.data, f"{f.data} {e}, {f.clock} high", {f.clock: "hi", f.async_pin: off}, e)
        cap("dc", f.clock, f"{f.clock} {e}, {f.async_pin} asserted", {f.data: "qd", f.async_pin: on}, e)
    k = len(caps)
    cap("async", f.async_pin, f"{f.async_pin}, released then asserted over a Q = {1 - f.q0}",
        {f.data: "nqd", f.clock: f"ck{k}"})
    leak = []
    for d in (0, 1):
        for c in (0, 1):
            for a_on in (0, 1):
                for q in ((f.q0,) if a_on else (0, 1)):
                    k = len(leak)
                    lv = {f.data: d, f.clock: c, f.async_pin: f.async_on if a_on else 1 - f.async_on}
                    w = "&".join(p if lv[p] else f"!{p}" for p in (f.data, f.clock, f.async_pin))
                    w += f"&{f.q}" if q else f"&!{f.q}"
                    leak.append(dict(when=w, d=d, c=c, a_on=a_on, q=q, qnode=f"lq{k}", nodes=map_nodes(
                        cell, ports, {f.data: f"ld{k}", f.clock: f"lc{k}", f.async_pin: f"lr{k}", f.q: f"lq{k}",
                                      "VPWR": f"vl{k}"})))
    common = dict(cell=cell.name, corner=str(corner), async_pin=f.async_pin, q0=f.q0, async_on=f.async_on,
                  netlist=Path(netlist).resolve(), temp=corner.temp, vdd=corner.vdd,
                  slew=axes.slew_ns[len(axes.slew_ns) // 2] * 1e-9, fast=spec.slew_ns[0] * 1e-9,
                  load=axes.load_pf[0] * 1e-12, hold=LEAK_HOLD_S, abstol=LEAK_ABSTOL, window=PIN_CAP_WINDOW_S,
                  lo=spec.slew_lo_pct / 100, hi=spec.slew_hi_pct / 100)
    rows = []
    # two runs of the same template: the pins (a short transient, fine steps), the leakage (a long one)
    for part, kw in (("caps", dict(caps=caps, leak=[])), ("leak", dict(caps=[], leak=leak))):
        folder = Path(rundir) / part
        folder.mkdir(parents=True, exist_ok=True)
        deck = render("ffstatic.spice.j2", library=model_line(folder, corner.process), **common, **kw)
        rows += run(deck, folder, f"{cell.name}_{part}")
    v = corner.vdd
    pins: dict[str, dict] = {}
    got_c = {int(r[1]): r[2:] for r in rows if r[0] == "@C"}
    for k, c in enumerate(caps):
        if k not in got_c or len(got_c[k]) != (2 if c["kind"] == "async" else 1):
            raise FlowStepFailed(f"{cell.name}: no pin charge for {c['what']} at {corner}")
        qs = [abs(num(x, f"{cell.name} pin charge ({c['what']}) at {corner}")) / v * 1e12 for x in got_c[k]]
        if c["kind"] == "async":
            # the release comes first: a rise for an active-low pin
            rise, fall = (qs[0], qs[1]) if f.async_on == 0 else (qs[1], qs[0])
            got = {"rise": rise, "fall": fall}
        else:
            got = {c["edge"]: qs[0]}
        p = pins.setdefault(c["pin"], dict(rise=0.0, fall=0.0))
        for e, x in got.items():
            p[e] = max(p[e], x)       # the larger over the states (the data pin: clock low and high)
    out = []
    got_l = {int(r[1]): r[2:] for r in rows if r[0] == "@L"}
    for k, st in enumerate(leak):
        if k not in got_l:
            raise FlowStepFailed(f"{cell.name}: no leakage for state {st['when']} at {corner}")
        i_end, i_half = (num(x, f"{cell.name} leakage ({st['when']}) at {corner}") for x in got_l[k][:2])
        vq = float(got_l[k][2])
        if abs(vq - v * st["q"]) > SETTLED * v:
            raise FlowStepFailed(f"{cell.name}: leakage state {st['when']} did not hold Q ({vq:.3f} V) at {corner}")
        if abs(i_end - i_half) > 0.01 * abs(i_end) + 1e-15:
            raise FlowStepFailed(f"{cell.name}: leakage in state {st['when']} still moves after {LEAK_HOLD_S} s "
                                 f"({i_half:.4g} A, then {i_end:.4g} A) at {corner}")
        out.append((st["when"], max(i_end, 0.0) * v * 1e9))
    return dict(leakage=out, pins=pins)
