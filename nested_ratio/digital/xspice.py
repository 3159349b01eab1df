"""Gate-level simulation in XSPICE: the mapped netlist as ngspice digital code models, each instance's
delays taken from the Liberty, the shared stimulus through adc_bridge and the outputs back through
dac_bridge (xspice.cir.j2).

Which model a cell becomes is read from cells.toml, not from its name: a combinational cell whose
truth table is a commutative gate's becomes that gate (d_inverter, d_nand, d_nor, d_xor, ...), any
other a d_lut with its truth table (mux2_x1); a flip-flop a d_dff with its clear or preset on the
reset or set port (inverted with `~` when active low); a tie cell d_pullup or d_pulldown.

Delays (ngspice delays an output by rise_delay or fall_delay after its input event; a d_dff by
clk_delay + rise/fall_delay after the clock, reset_delay + fall_delay after reset, set_delay +
rise_delay after set — seen on ngspice 45): each instance's output load is the sum of the Liberty
input capacitances of the pins its net drives, plus the SDC's output load on a primary output; a
combinational cell's rise (fall) delay is the largest cell_rise (cell_fall) of its arcs at that load and
the SDC's input transition; a flip-flop's clk_delay + rise_delay (fall_delay) is its clock-to-Q
cell_rise (cell_fall) at the SDC's clock transition, clk_delay the common part of the two less 1 ps,
and reset_delay + fall_delay (set_delay + rise_delay) its clear (preset) arc's cell_fall (cell_rise) at
the SDC's input transition. No delay is below 1 ps.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from ..bench.common import jinja_env
from ..bench.ngspice import run_deck
from ..errors import NestedError
from ..prims.stdcell import cells as stdcells
from . import logic
from .config import DigitalSpec
from .liberty import Library
from .netlist import Netlist
from .stimulus import Stimulus, Trace, sample_raw
from .stimulus import sources as stim_sources

TEMPLATES = Path(__file__).parent
FLOOR_S = 1e-12          # the smallest delay a model gets (ngspice refuses 0)
_COMB = ("combinational", "combinational_rise", "combinational_fall")


@dataclass
class InstModel:
    name: str            # the instance
    cell: str
    model: str           # d_nand, d_lut, d_dff, ...
    ports: str           # the instance line's connections
    params: dict         # model parameter -> value (delays in s)
    load_pf: float = 0.0
    notes: list = field(default_factory=list)

    def line(self) -> str:
        return f"a{self.name} {self.ports} m{self.name}"

    def model_line(self) -> str:
        ps = " ".join(f"{k}={_fmt(v)}" for k, v in self.params.items())
        return f".model m{self.name} {self.model}({ps})"


def _fmt(v) -> str:
    if isinstance(v, str):
        return f'"{v}"'
    return format(float(v), ".6g")


def dnet(name: str) -> str:
    """A digital node's name (the analog node keeps the net's own)."""
    return f"d_{name}"


def net_load_pf(netlist: Netlist, lib: Library, bit: int, spec: DigitalSpec) -> float:
    """The Liberty input capacitances a net drives, plus the SDC's output load if it is a primary output."""
    c = sum(lib.cell(i.cell).pins[p].capacitance for i, p in netlist.loads(bit))
    if any(bit in p.bits for p in netlist.outputs()):
        c += spec.output_load_pf
    return c


def _pin_expr(expr: str, cellname: str) -> str:
    """A Liberty clear/preset/clock expression as an XSPICE port: `X` or `~X` (active low)."""
    m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*('?)\s*", expr or "")
    if not m:
        raise NestedError(f"cells.toml: {cellname}: {expr!r} is not a pin or an inverted pin")
    inv = bool(m.group(1)) ^ bool(m.group(3))
    return ("~" if inv else "") + m.group(2)


def instance_model(inst, netlist: Netlist, lib: Library, spec: DigitalSpec, swap: bool = False) -> InstModel:
    cd = stdcells.cell(inst.cell)
    lc = lib.cell(inst.cell)
    net = lambda pin: dnet(netlist.net(inst.conns[pin]))  # noqa: E731
    outs = cd.outputs
    if len(outs) != 1:
        raise NestedError(f"{inst.cell}: the XSPICE netlister knows cells with one output, not {outs}")
    out = outs[0]
    load = net_load_pf(netlist, lib, inst.conns[out], spec)
    notes: list[str] = []
    if cd.sequential:
        ff = cd.ff
        clk = _pin_expr(ff["clocked_on"], cd.name)
        if clk.startswith("~"):
            raise NestedError(f"{cd.name}: a falling-edge flip-flop is not mapped to d_dff here")
        if not re.fullmatch(r"[A-Za-z_]\w*", ff["next_state"].strip()):
            raise NestedError(f"{cd.name}: next_state {ff['next_state']!r} is not one pin")
        cq = lc.arc(out, clk, ("rising_edge",))
        tr = spec.clock_transition_ns
        rise, fall = cq.delay("rise", tr, load), cq.delay("fall", tr, load)
        if swap:
            rise, fall = fall, rise
        # d_dff delays an edge by clk_delay + rise/fall_delay, a reset by reset_delay + fall_delay, a set
        # by set_delay + rise_delay: the common part of clock-to-Q goes into clk_delay, so rise/fall_delay
        # stay small and the clear and preset arcs fit beside them
        clk_d = max(min(rise, fall) * 1e-9 - FLOOR_S, FLOOR_S)
        params = {"clk_delay": clk_d, "rise_delay": max(rise * 1e-9 - clk_d, FLOOR_S),
                  "fall_delay": max(fall * 1e-9 - clk_d, FLOOR_S)}
        ports = {"set": "null", "reset": "null"}
        for kind, port, edge in (("clear", "reset", "fall_delay"), ("preset", "set", "rise_delay")):
            if kind not in ff:
                continue
            p = _pin_expr(ff[kind], cd.name)
            a = lc.arc(out, p.lstrip("~"), (kind,))
            d = a.delay("fall" if kind == "clear" else "rise", spec.input_transition_ns, load) * 1e-9
            params[f"{port}_delay"] = max(d - params[edge], FLOOR_S)
            if d - params[edge] < FLOOR_S:
                notes.append(f"{kind} {d * 1e9:.4g} ns is below the {edge} part {params[edge] * 1e9:.4g} ns: "
                             "XSPICE gives it that")
            ports[port] = ("~" if p.startswith("~") else "") + dnet(netlist.net(inst.conns[p.lstrip("~")]))
        d_pin = ff["next_state"].strip()
        conn = f"{net(d_pin)} {net(clk)} {ports['set']} {ports['reset']} {net(out)} null"
        model = "d_dff"
        params["ic"] = 2          # unknown until a clock edge, a reset or a set decides it
        return InstModel(inst.name, inst.cell, model, conn, params, load, notes)
    f = cd.function[out]
    ins = cd.inputs
    table = logic.truth_table(f, ins)
    if not ins:
        kind = "d_pullup" if table == (1,) else "d_pulldown"
        return InstModel(inst.name, inst.cell, kind, net(out), {}, load)
    arcs = [a for a in lc.arcs(out, _COMB) if a.related in ins]
    missing = sorted(set(ins) - {a.related for a in arcs})
    if missing:
        raise NestedError(f"Liberty {lib.path.name}: {inst.cell} has no arc from {', '.join(missing)} to {out}")
    tr = spec.input_transition_ns
    rise = max(a.delay("rise", tr, load) for a in arcs)
    fall = max(a.delay("fall", tr, load) for a in arcs)
    model = logic.primitive(table, len(ins))
    params = {}
    if model is None:
        model = "d_lut"
        params["table_values"] = "".join(str(b) for b in table)
    if len(ins) == 1:
        conn = f"{net(ins[0])} {net(out)}"
    else:
        conn = f"[{' '.join(net(p) for p in ins)}] {net(out)}"
    if swap:
        rise, fall = fall, rise
    params["rise_delay"] = max(rise * 1e-9, FLOOR_S)
    params["fall_delay"] = max(fall * 1e-9, FLOOR_S)
    return InstModel(inst.name, inst.cell, model, conn, params, load, notes)


@dataclass(frozen=True)
class XspiceResult:
    trace: Trace
    deck: Path
    models: dict          # instance -> InstModel
    wall: float


def deck_text(netlist: Netlist, lib: Library, spec: DigitalSpec, stim: Stimulus, vdd: float,
              raw_name: str = "xspice.raw", swap_rise_fall: tuple = ()) -> tuple[str, dict]:
    """The XSPICE deck and its instance models. `swap_rise_fall` names instances built with rise and
    fall delay exchanged (a planted fault for the tests)."""
    unknown = sorted(set(swap_rise_fall) - {i.name for i in netlist.instances})
    if unknown:
        raise NestedError(f"swap_rise_fall names no instance of {netlist.top}: {unknown}")
    models = {i.name: instance_model(i, netlist, lib, spec, i.name in swap_rise_fall) for i in netlist.instances}
    sources, a_in = stim_sources(stim, netlist, vdd)
    d_in = [dnet(n) for n in a_in]
    a_out = [netlist.net(b) for p in netlist.outputs() for b in p.bits]
    text = jinja_env(TEMPLATES).get_template("xspice.cir.j2").render(
        top=netlist.top, liberty=lib.path, sources=sources, a_in=a_in, d_in=d_in,
        a_out=a_out, d_out=[dnet(n) for n in a_out], models=list(models.values()),
        vth=vdd / 2, vdd=vdd, stop=stim.stop_ns, raw=raw_name)
    return text, models


def run(netlist: Netlist, lib: Library, spec: DigitalSpec, stim: Stimulus, out_dir: Path,
        vdd: float | None = None, swap_rise_fall: tuple = ()) -> XspiceResult:
    """Simulate the mapped netlist in XSPICE in `out_dir` (emptied first) at `vdd` (default the
    spec's nominal) with the Liberty `lib`'s delays."""
    vdd = spec.vdd_nom if vdd is None else vdd
    out = Path(out_dir).resolve()
    if out.exists():
        shutil.rmtree(out)
    text, models = deck_text(netlist, lib, spec, stim, vdd, swap_rise_fall=swap_rise_fall)
    res = run_deck(text, out, "xspice", expect_meas=[])
    return XspiceResult(trace=sample_raw(res.raw, netlist, stim, vdd), deck=out / "xspice.cir", models=models,
                        wall=res.wall)
