"""One stimulus for all three simulations: a vector list (one row a clock cycle, from a TOML case
file) timed by the SDC's numbers, and the per-cycle samples each simulation returns.

Timing (spec.toml [sdc] and [operating]): period T = 1 / f_clk; rising edge k at T/2 + k T; row k is
applied the input delay (input_delay_frac T) after edge k (row 0 from t = 0); the outputs are sampled
the output delay (output_delay_frac T) before edge k + 1. Sample k is thus the state edge k made from
row k - 1, unless row k resets it between the edges. The analog decks ramp every input over the full
swing of the SDC's input transition and the clock over that of its clock transition, each edge's
50 % point at its nominal time.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..bench.common import fmt
from ..bench.ngspice import read_raw
from ..errors import NestedError
from .config import DigitalSpec


@dataclass(frozen=True)
class Stimulus:
    top: str
    clock: str
    inputs: tuple          # port names, the columns of a row
    vectors: tuple         # rows of ints (a bus column holds its integer value)
    period_ns: float
    input_delay_ns: float
    output_delay_ns: float
    input_ramp_ns: float   # 0-100 % of an input edge
    clock_ramp_ns: float   # 0-100 % of a clock edge

    @property
    def cycles(self) -> int:
        return len(self.vectors)

    def edge(self, k: int) -> float:
        return self.period_ns / 2 + k * self.period_ns

    def apply_time(self, k: int) -> float:
        return 0.0 if k == 0 else self.edge(k) + self.input_delay_ns

    def sample_time(self, k: int) -> float:
        return self.edge(k + 1) - self.output_delay_ns

    @property
    def stop_ns(self) -> float:
        return self.edge(self.cycles)

    def value(self, k: int, port: str) -> int:
        return int(self.vectors[k][self.inputs.index(port)])

    def changes(self) -> list[tuple[float, dict]]:
        """(time ns, {port: value}) for row 0 and every later row that changes something."""
        out, last = [], None
        for k, row in enumerate(self.vectors):
            if row != last:
                out.append((self.apply_time(k), dict(zip(self.inputs, row))))
            last = row
        return out

    # --- the analog decks' sources

    def clock_source(self, vdd: float) -> str:
        """The clock as a SPICE PULSE: low at t = 0, each rising edge's 50 % point on edge(k)."""
        r = self.clock_ramp_ns
        td = self.edge(0) - r / 2
        pw = self.period_ns / 2 - r
        return (f"PULSE(0 {fmt(vdd)} {fmt(td)}n {fmt(r)}n {fmt(r)}n {fmt(pw)}n {fmt(self.period_ns)}n)")

    def bit_pwl(self, port: str, bit: int, vdd: float) -> str:
        """One input bit as a SPICE PWL: each change ramps over input_ramp_ns, centred on its time."""
        r = self.input_ramp_ns
        v0 = (self.value(0, port) >> bit) & 1
        pts = [(0.0, v0 * vdd)]
        cur = v0
        for k in range(1, self.cycles):
            b = (self.value(k, port) >> bit) & 1
            if b != cur:
                t = self.apply_time(k)
                pts += [(t - r / 2, cur * vdd), (t + r / 2, b * vdd)]
                cur = b
        return "PWL(" + " ".join(f"{fmt(t)}n {fmt(v)}" for t, v in pts) + ")"


def sources(stim: Stimulus, netlist, vdd: float) -> tuple[list[str], list[str]]:
    """The analog source of every input bit of `netlist` (the clock's PULSE, each other bit's PWL) and
    the nodes they drive: the same lines in the XSPICE and the transistor-level deck."""
    lines, nodes = [], []
    for p in netlist.inputs():
        for k, b in enumerate(p.bits):
            node = netlist.net(b)
            if p.name == stim.clock:
                src = stim.clock_source(vdd)
            elif p.name in stim.inputs:
                src = stim.bit_pwl(p.name, k, vdd)
            else:
                raise NestedError(f"the stimulus does not drive input {p.name} of {netlist.top}")
            lines.append(f"v{node} {node} 0 {src}")
            nodes.append(node)
    missing = sorted(set(stim.inputs) - {p.name for p in netlist.inputs()})
    if missing:
        raise NestedError(f"the stimulus drives {', '.join(missing)}, which {netlist.top} has not as inputs")
    return lines, nodes


def sample_raw(raw: Path, netlist: Netlist, stim: Stimulus, vdd: float) -> Trace:
    """Each output port at every sample time: a bit 1 above 80 % of VDD, 0 below 20 %, x between."""
    plot = read_raw(raw)[0]
    t = plot.scale * 1e9
    times = np.array([stim.sample_time(k) for k in range(stim.cycles)])
    trace: Trace = [dict() for _ in range(stim.cycles)]
    for p in netlist.outputs():
        bits = []
        for b in p.bits:
            v = np.interp(times, t, np.real(plot[netlist.net(b)]))
            bits.append(["1" if x > 0.8 * vdd else "0" if x < 0.2 * vdd else "x" for x in v])
        for k in range(stim.cycles):
            trace[k][p.name] = bits_text([col[k] for col in bits])
    return trace


def load(path: Path, spec: DigitalSpec) -> Stimulus:
    """The vector list of a case file, timed by `spec`."""
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise NestedError(f"stimulus {path}: {e}") from None
    inputs = tuple(raw.get("inputs", ()))
    rows = raw.get("vectors", [])
    if raw.get("clock") != spec.clock_port:
        raise NestedError(f"stimulus {path}: clock {raw.get('clock')!r} is not the SDC's clock port "
                          f"{spec.clock_port!r} ({spec.path.name} [sdc])")
    if not inputs or spec.clock_port in inputs:
        raise NestedError(f"stimulus {path}: inputs must name the non-clock inputs")
    bad = [k for k, r in enumerate(rows) if not (isinstance(r, list) and len(r) == len(inputs)
                                                 and all(isinstance(x, int) and x >= 0 for x in r))]
    if not rows or bad:
        raise NestedError(f"stimulus {path}: every row holds {len(inputs)} non-negative integers "
                          f"({', '.join(inputs)}); rows {bad[:5]} do not")
    T = spec.period_ns
    return Stimulus(top=raw.get("top", ""), clock=spec.clock_port, inputs=inputs,
                    vectors=tuple(tuple(r) for r in rows), period_ns=T,
                    input_delay_ns=spec.input_delay_frac * T, output_delay_ns=spec.output_delay_frac * T,
                    input_ramp_ns=spec.full_swing_ns(spec.input_transition_ns),
                    clock_ramp_ns=spec.full_swing_ns(spec.clock_transition_ns))


# ------------------------------------------------------------------------------------------------
# samples and their comparison

Trace = list   # one dict a cycle: output port -> its bits as a string, MSB first ("0101", "x" unknown)


def bits_text(bits_lsb_first: list[str]) -> str:
    return "".join(reversed(bits_lsb_first))


@dataclass(frozen=True)
class Agreement:
    ok: bool
    cycles: int
    mismatches: list       # (cycle, port, {simulation: value})

    def first(self) -> str:
        if not self.mismatches:
            return "none"
        k, p, vals = self.mismatches[0]
        return f"cycle {k} {p}: " + ", ".join(f"{s} {v}" for s, v in vals.items())


def compare(traces: dict[str, Trace]) -> Agreement:
    """Every simulation's trace against every other's, cycle by cycle and port by port; an unknown
    bit (x) anywhere is a disagreement, as is a trace of another length."""
    names = list(traces)
    if len(names) < 2:
        raise NestedError("a comparison needs two traces at least")
    n = min(len(t) for t in traces.values())
    mism = []
    if any(len(t) != n for t in traces.values()):
        mism.append((n, "*", {s: f"{len(t)} cycles" for s, t in traces.items()}))
    for k in range(n):
        ports = sorted(set().union(*(traces[s][k].keys() for s in names)))
        for p in ports:
            vals = {s: traces[s][k].get(p, "missing") for s in names}
            if len(set(vals.values())) != 1 or any("x" in v.lower() or "z" in v.lower() for v in vals.values()):
                mism.append((k, p, vals))
    return Agreement(ok=not mism, cycles=n, mismatches=mism)
