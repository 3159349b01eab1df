"""Combinational cells: the NLDM tables of every arc (one ngspice process a cell and corner)."""
from __future__ import annotations

from pathlib import Path

from ...errors import FlowStepFailed
from .logic import comb_arcs
from .run import NotSettled, model_line, num, render, run, subckt_ports, with_longer_waits

# an output counts as settled within this fraction of the supply of its rail (the runs' own sanity check)
SETTLED = 0.02


def instances(cell, ports: list[str]) -> list[dict]:
    """One instance a (arc, side state): its node list in the subcircuit's port order."""
    out = []
    for arc in comb_arcs(cell):
        for st in arc.states:
            side = dict(st.side)
            k = len(out)
            nodes = []
            for p in ports:
                if p == arc.pin:
                    nodes.append("in")
                elif p in side:
                    nodes.append("vdd" if side[p] else "0")
                elif p == arc.output:
                    nodes.append(f"y{k}")
                elif p in cell.outputs:
                    nodes.append(f"o{k}_{p}")
                elif p == "VPWR":
                    nodes.append("vdd")
                elif p == "VGND":
                    nodes.append("0")
                else:
                    raise FlowStepFailed(f"{cell.name}: netlist port {p} is no pin of the cell")
            out.append(dict(pin=arc.pin, output=arc.output, when=st.when(), positive=st.positive,
                            nodes=nodes, arc=arc))
    return out


SETTLE_SCALES = (1, 2, 4, 8)


def characterise_comb(cell, netlist: Path, corner, spec, axes, rundir: Path) -> list[dict]:
    """Every arc of `cell`: [{pin, output, sense, states, tables: {cell_rise, rise_transition,
    cell_fall, fall_transition} (ns, [slew][load]), worst: {table: [[side state]]}}]. Run again with
    longer waits (SETTLE_SCALES) while an output has not settled between the edges."""
    return with_longer_waits(SETTLE_SCALES, lambda scale: _comb(cell, netlist, corner, spec, axes, rundir, scale))


def _comb(cell, netlist, corner, spec, axes, rundir, scale):
    ports = subckt_ports(netlist, cell.name)
    insts = instances(cell, ports)
    points = [dict(i=i, j=j, slew=s * 1e-9, load=c * 1e-12)
              for i, s in enumerate(axes.slew_ns) for j, c in enumerate(axes.load_pf)]
    deck = render("comb.spice.j2", cell=cell.name, corner=str(corner), library=model_line(rundir, corner.process),
                  netlist=Path(netlist).resolve(), temp=corner.temp, vdd=corner.vdd, instances=insts,
                  points=points, settle_scale=scale, lo=spec.slew_lo_pct / 100, hi=spec.slew_hi_pct / 100, mid=spec.delay_pct / 100)
    rows = run(deck, rundir, f"{cell.name}_comb_x{scale}")
    got = {}
    for r in rows:
        if r[0] != "@T" or len(r) != 10:
            raise FlowStepFailed(f"{cell.name}: unexpected result line {' '.join(r)}")
        i, j, k = int(r[1]), int(r[2]), int(r[3])
        inst = insts[k]
        what = (f"{cell.name} {inst['pin']}->{inst['output']} (side {inst['when'] or 'none'}) at {corner}, "
                f"transition {axes.slew_ns[i]} ns, load {axes.load_pf[j]} pF")
        va, vb = float(r[8]), float(r[9])
        # after the input's rise the output sits at the rail the sense gives, after its fall at the other
        want_a = corner.vdd if inst["positive"] else 0.0
        if abs(va - want_a) > SETTLED * corner.vdd or abs(vb - (corner.vdd - want_a)) > SETTLED * corner.vdd:
            raise NotSettled(f"{what}: the output did not settle between the edges ({va:.3f} V and {vb:.3f} V)")
        dr, sr, df, sf = (num(x, what) for x in r[4:8])
        got[(i, j, k)] = (dr * 1e9, sr * 1e9, df * 1e9, sf * 1e9)
    n_s, n_l = len(axes.slew_ns), len(axes.load_pf)
    arcs = []
    for arc in comb_arcs(cell):
        ks = [k for k, inst in enumerate(insts) if (inst["pin"], inst["output"]) == (arc.pin, arc.output)]
        tables, worst = {}, {}
        for t, name in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition")):
            tab, arg = [], []
            for i in range(n_s):
                row, arow = [], []
                for j in range(n_l):
                    if any((i, j, k) not in got for k in ks):
                        raise FlowStepFailed(f"{cell.name}: no result at point ({i}, {j}) at {corner}")
                    # the worse (larger) of the side states that sensitise the arc
                    kbest = max(ks, key=lambda k: got[(i, j, k)][t])
                    row.append(got[(i, j, kbest)][t])
                    arow.append(insts[kbest]["when"])
                tab.append(row)
                arg.append(arow)
            tables[name], worst[name] = tab, arg
        arcs.append(dict(pin=arc.pin, output=arc.output, sense=arc.sense,
                         states=[s.when() for s in arc.states], tables=tables, worst=worst))
    return arcs
