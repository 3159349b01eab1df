"""Flip-flop constraint tables: setup and hold of the data pin, recovery and removal of the async pin,
each against the clock's rising edge, found by bisection in ngspice (constraint.spice.j2) with the
pushout criterion of spec.toml [liberty]."""
from __future__ import annotations

from pathlib import Path

from ...errors import FlowStepFailed
from .run import map_nodes, model_line, num, render, run, subckt_ports, with_longer_waits
from .seq import SETTLE_SCALES, NotSettled, ff_roles

ENABLED = True
# halvings of each search's bracket (a count): the bracket is (clock + edge ramps) + 2 units wide (a unit:
# twice the cell's slowest clock to Q, at least 1 ns), so 13 halvings leave about 1-3 ps at tt
N_ITER = 13
# the largest time step of a search's run (s): the searches read only Q's 50 % crossing. Setup and hold
# moved by at most 9 ps against 20 ps at tt, 27 C, 1.00 V; recovery and removal decide a race between
# the async pin's release and the master's keeper (dffs_x1 at ff, 125 C: 0.25 ns apart at 60 ps), so
# they take the finer step
TMAX = {"setup_hold": 60e-12, "recovery_removal": 20e-12}
GROUPS = {"setup_hold": ("setup", "hold"), "recovery_removal": ("recovery", "removal")}


def _searches(f, axes, spec, scale: int, kinds, tmax: float, unit: float) -> list[dict]:
    """The searches of a group. `unit` (s): twice the cell's slowest clock to Q at the constraint
    load (its own clock-to-Q tables), at least 1 ns: the bracket's margin, the preparing clock pulse,
    the waits after it and after the measured edge, times `scale`."""
    lo_pct, hi_pct = spec.slew_lo_pct / 100, spec.slew_hi_pct / 100
    tf = spec.slew_ns[0] * 1e-9 / (hi_pct - lo_pct)
    u = unit * scale
    B = u
    out = []
    for kind in kinds:
        # (edge of the constrained pin, value captured at the measured edge)
        if kind in ("setup", "hold"):
            edges = [("rise", 1 if kind == "setup" else 0), ("fall", 0 if kind == "setup" else 1)]
        else:
            rel = "rise" if f.async_on == 0 else "fall"
            edges = [(rel, 1 - f.q0)]
        for edge, cap in edges:
            for i, ds in enumerate(axes.constraint_ns):
                for j, cs in enumerate(axes.constraint_ns):
                    trd = ds * 1e-9 / (hi_pct - lo_pct)
                    trc = cs * 1e-9 / (hi_pct - lo_pct)
                    prep = kind in ("setup", "hold") and (1 - cap) != f.q0
                    t_rel = 0.1e-9
                    t_p = t_rel + tf + u / 2
                    w = u
                    t_free = (t_p + 2 * tf + w + u / 2) if prep else t_p
                    lo = -(trc + trd) / 2 - B
                    hi = (trc + trd) / 2 + B
                    tc = t_free + trd + (trc + trd) / 2 + B + 0.3e-9
                    tstop = tc + max(trc / 2, hi + trd / 2) + 2 * u
                    out.append(dict(kind=kind, edge=edge, cap=cap, i=i, j=j, trd=trd, trc=trc, tf=tf,
                                    t_rel=t_rel, t_p=t_p, w_p=w, t_free=t_free, tc=tc, lo=lo, hi=hi,
                                    tstop=tstop, tmax=tmax * scale, prep=prep,
                                    clk_rise=2 if prep else 1, q_cross=1,
                                    what=f"{kind} of the {edge} edge, transitions {ds} ns (constrained) "
                                         f"and {cs} ns (clock)"))
    return out


def characterise_constraints(cell, netlist: Path, corner, spec, axes, rundir: Path, group: str,
                             clk_q: dict) -> list[dict]:
    """[{pin, related, type, tables: {rise_constraint|fall_constraint: [[ns]]}}] of `group`
    (setup_hold or recovery_removal); `clk_q` the cell's clock-to-Q tables (ns) at this corner, which
    size the runs' waits. Run again with wider brackets and longer waits (SETTLE_SCALES) when a
    reference fails or a boundary lies at a bracket's end."""
    j = len(axes.load_pf) // 2          # the constraint load is the load axis's middle point
    cq = max(clk_q[k][i][j] for k in ("cell_rise", "cell_fall") for i in range(len(axes.slew_ns)))
    unit = max(1e-9, 2 * cq * 1e-9)
    return with_longer_waits(
        SETTLE_SCALES, lambda scale: _constraints(cell, netlist, corner, spec, axes, rundir, group, scale, unit),
        "brackets and waits")


def _constraints(cell, netlist, corner, spec, axes, rundir, group, scale, unit):
    f = ff_roles(cell)
    ports = subckt_ports(netlist, cell.name)
    nodes = map_nodes(cell, ports, {f.clock: "c", f.data: "d", f.async_pin: "r", f.q: "q"})
    v = corner.vdd
    searches = _searches(f, axes, spec, scale, GROUPS[group], TMAX[group], unit)
    deck = render("constraint.spice.j2", cell=cell.name, group=group, corner=str(corner), async_pin=f.async_pin,
                  q0=f.q0, async_on=f.async_on, library=model_line(rundir, corner.process),
                  netlist=Path(netlist).resolve(), temp=corner.temp, vdd=v, nodes=nodes,
                  load=axes.constraint_load_pf * 1e-12, searches=searches, n_iter=N_ITER,
                  pushout=spec.pushout, mid=spec.delay_pct / 100)
    rows = run(deck, rundir, f"{cell.name}_{group}_x{scale}", retried_aborts=True)
    errs = [r for r in rows if r[0] == "@E"]
    if errs:
        k = int(errs[0][1])
        raise NotSettled(f"{cell.name} at {corner}: {searches[k]['what']}: {' '.join(errs[0][2:])}")
    got = {int(r[1]): r[2:] for r in rows if r[0] == "@S"}
    tables: dict = {}
    n = len(axes.constraint_ns)
    for k, s in enumerate(searches):
        if k not in got:
            raise FlowStepFailed(f"{cell.name} at {corner}: no result for {s['what']}")
        hi, lo = num(got[k][0], s["what"]), num(got[k][1], s["what"])
        nhi, nlo = int(float(got[k][3])), int(float(got[k][4]))
        if nhi == 0 or nlo == 0:
            raise NotSettled(f"{cell.name} at {corner}: {s['what']}: the boundary lies at the bracket's "
                             f"{'top' if nhi == 0 else 'bottom'}")
        del lo
        pin = f.data if s["kind"] in ("setup", "hold") else f.async_pin
        key = (pin, s["kind"])
        t = tables.setdefault(key, {})
        tab = t.setdefault(f"{s['edge']}_constraint", [[None] * n for _ in range(n)])
        tab[s["i"]][s["j"]] = hi * 1e9
    out = []
    for (pin, kind), t in tables.items():
        out.append(dict(pin=pin, related=f.clock, type=f"{kind}_rising", tables=t))
    return out
