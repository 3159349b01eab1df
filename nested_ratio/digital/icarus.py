"""The RTL reference: Icarus Verilog on the design's own Verilog with the shared stimulus
(tb.v.j2), one line a cycle. The Icarus on PATH is used (iverilog and vvp from one install)."""
from __future__ import annotations

import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from ..bench.common import fmt, jinja_env
from ..errors import FlowStepFailed, NestedError
from ..kit import require_tool
from ..kit.tool import run_tool
from .netlist import Port
from .stimulus import Stimulus, Trace

TEMPLATES = Path(__file__).parent
LIMIT_S = 300
_SAMPLE = re.compile(r"^SAMPLE (\d+)((?: \w+=[01xzXZ]+)*)\s*$", re.M)


@dataclass(frozen=True)
class IcarusResult:
    trace: Trace
    log: Path
    wall: float


def _io(ports: list[Port], stim: Stimulus):
    ins = [dict(name=p.name, width=len(p.bits)) for p in ports if p.direction == "input" and p.name != stim.clock]
    outs = [dict(name=p.name, width=len(p.bits)) for p in ports if p.direction == "output"]
    missing = sorted(set(stim.inputs) - {p["name"] for p in ins})
    undriven = sorted({p["name"] for p in ins} - set(stim.inputs))
    if missing or undriven or stim.clock not in [p.name for p in ports]:
        raise NestedError(f"the stimulus does not fit {stim.top}'s ports: not ports {missing}, ports it does "
                          f"not drive {undriven}, clock {stim.clock}")
    return ins, outs


def run_rtl(verilog: Path, stim: Stimulus, ports: list[Port], out_dir: Path,
            vectors_file: str = "") -> IcarusResult:
    """Simulate `stim.top` of `verilog` (ports as the mapped netlist has them) in `out_dir`."""
    iverilog, vvp = require_tool("iverilog"), require_tool("vvp")
    out = Path(out_dir).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    ins, outs = _io(ports, stim)
    changes, now = [], 0.0
    for t, row in stim.changes():
        changes.append((fmt(t - now), [(n, row[n]) for n in stim.inputs]))
        now = t
    T = stim.period_ns
    tb = jinja_env(TEMPLATES).get_template("tb.v.j2").render(
        top=stim.top, clock=stim.clock, inputs=ins, outputs=outs, ports=[p.name for p in ports],
        first_edge=fmt(stim.edge(0)), period=fmt(T), high=fmt(T / 2), low=fmt(T - T / 2),
        input_delay=fmt(stim.input_delay_ns), output_delay=fmt(stim.output_delay_ns),
        first_sample=fmt(stim.sample_time(0)), cycles=stim.cycles, changes=changes,
        vectors_file=vectors_file or "(given)")
    (out / "tb.v").write_text(tb)
    log = out / "icarus.log"
    t0 = time.perf_counter()
    text = ""
    for cmd in ([iverilog, "-g2001", "-o", "tb.vvp", "-s", "tb", "tb.v", str(Path(verilog).resolve())],
                [vvp, "-n", "tb.vvp"]):
        p = run_tool(cmd, out, LIMIT_S, short=True)
        if p.rc is None:
            raise FlowStepFailed(f"{Path(cmd[0]).name} did not finish within {LIMIT_S} s in {out}")
        text += f"$ {' '.join(cmd)}\n{p.out}{p.err}"
        if p.rc != 0:
            log.write_text(text)
            raise FlowStepFailed(f"{Path(cmd[0]).name} failed (exit {p.rc}) in {out}:\n{p.err.strip()[-2000:]}")
    log.write_text(text)
    trace: Trace = [None] * stim.cycles
    for m in _SAMPLE.finditer(text):
        k = int(m.group(1))
        trace[k] = {kv.split("=")[0]: kv.split("=")[1].lower() for kv in m.group(2).split()}
    if any(t is None for t in trace):
        raise FlowStepFailed(f"Icarus printed {sum(t is not None for t in trace)} of {stim.cycles} samples ({log})")
    return IcarusResult(trace=trace, log=log, wall=time.perf_counter() - t0)
