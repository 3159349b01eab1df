"""Leakage (every input state) and input pin capacitance of combinational and tie cells."""
from __future__ import annotations

from pathlib import Path

from ...errors import FlowStepFailed
from .logic import comb_arcs, input_states, when
from .run import LEAK_ABSTOL, PIN_CAP_WINDOW_S, map_nodes, model_line, num, render, run, subckt_ports


def characterise_static(cell, netlist: Path, corner, spec, axes, rundir: Path) -> dict:
    """{leakage: [(when, nW)], pins: {pin: {rise, fall}} (pF)} of a combinational or tie cell."""
    ports = subckt_ports(netlist, cell.name)
    leak = []
    for k, st in enumerate(input_states(cell)):
        own = {o: f"l{k}_{o}" for o in cell.outputs} | {"VPWR": f"vl{k}"}
        leak.append(dict(when=when(st), state=st, nodes=map_nodes(cell, ports, own, st)))
    caps = []
    for arc in comb_arcs(cell) if cell.inputs else []:
        for s in arc.states:
            k = len(caps)
            own = {arc.pin: f"p{k}"} | {o: f"c{k}_{o}" for o in cell.outputs}
            caps.append(dict(pin=arc.pin, when=s.when(), nodes=map_nodes(cell, ports, own, dict(s.side)),
                             loads=[f"c{k}_{o}" for o in cell.outputs]))
    slew = axes.slew_ns[len(axes.slew_ns) // 2] * 1e-9
    deck = render("static.spice.j2", cell=cell.name, corner=str(corner),
                  library=model_line(rundir, corner.process), netlist=Path(netlist).resolve(),
                  temp=corner.temp, vdd=corner.vdd, leak=leak, caps=caps, slew=slew,
                  load=axes.load_pf[0] * 1e-12, abstol=LEAK_ABSTOL, window=PIN_CAP_WINDOW_S, lo=spec.slew_lo_pct / 100, hi=spec.slew_hi_pct / 100)
    rows = run(deck, rundir, f"{cell.name}_static")
    return dict(leakage=_leakage(cell, rows, leak, corner), pins=_pincaps(cell, rows, caps, corner))


def _leakage(cell, rows, leak, corner) -> list[tuple[str, float]]:
    got = {int(r[1]): num(r[2], f"{cell.name} leakage at {corner}") for r in rows if r[0] == "@L"}
    out = []
    for k, st in enumerate(leak):
        if k not in got:
            raise FlowStepFailed(f"{cell.name}: no leakage result for state {st['when']} at {corner}")
        # W -> nW; a leakage current out of the supply would be a bench error
        if got[k] < -1e-15:
            raise FlowStepFailed(f"{cell.name}: VPWR delivers {got[k]:.3g} A in state {st['when']} at {corner}")
        out.append((st["when"], max(got[k], 0.0) * corner.vdd * 1e9))
    return out


def _pincaps(cell, rows, caps, corner) -> dict:
    got = {int(r[1]): (num(r[2], f"{cell.name} pin charge at {corner}"),
                       num(r[3], f"{cell.name} pin charge at {corner}")) for r in rows if r[0] == "@C"}
    pins: dict[str, dict] = {}
    for k, c in enumerate(caps):
        if k not in got:
            raise FlowStepFailed(f"{cell.name}: no pin charge for {c['pin']} at {corner}")
        qr, qf = got[k]
        # the source's current is positive flowing into its + node: charging the pin draws it negative
        rise, fall = -qr / corner.vdd * 1e12, qf / corner.vdd * 1e12
        if rise <= 0 or fall <= 0:
            raise FlowStepFailed(f"{cell.name}: pin {c['pin']} took no charge ({rise:.3g}, {fall:.3g} pF) at {corner}")
        p = pins.setdefault(c["pin"], dict(rise=0.0, fall=0.0))
        # the larger over the side states that sensitise the pin
        p["rise"], p["fall"] = max(p["rise"], rise), max(p["fall"], fall)
    return pins
