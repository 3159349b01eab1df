"""Synthesis onto the library's own cells: Yosys with synth.ys.j2 in a run folder of its own.

`synthesise(verilog, top, liberty, out_dir)` reads the Verilog, synthesises and flattens it, maps the
flip-flops (`dfflegalize` to the two kinds the library has, then `dfflibmap`), the logic with ABC
(`abc -liberty` with abc.script.j2), the constants to the tie cells (`hilomap`), and writes
the gate-level Verilog (`<top>.mapped.v`) and JSON (`<top>.mapped.json`). A cell in the result that
is not one of cells.toml's, or a Yosys internal cell left unmapped, is an error.

ABC's script is ours because Yosys's default for `-liberty` ends in `&nf`, and ABC 1.01 as built into
Yosys 0.69 crashes in `&nf` on a library without a buffer cell (ours has none): Yosys reports
"ABC failed with status B". `map` gives the same kind of mapping.

Yosys runs with a TMPDIR of the run's own (its ABC files and its Liberty cache), made short under
/tmp and removed afterwards: with a TMPDIR path longer than about 30 characters and TERM unset or
`dumb` (CI's environment), Yosys 0.69 waits forever on the ABC process it drives through a pipe
(measured: 25 characters finish, 35 hang; TERM=xterm finishes at any length). A path in the run
folder (pytest's are 60 and more) hung every digital test in CI.
"""
from __future__ import annotations

import os
import re
import shutil
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from ..bench.common import jinja_env
from ..errors import FlowStepFailed, NestedError
from ..kit import require_tool
from ..kit.tool import run_tool
from ..prims.stdcell import cells as stdcells
from . import netlist as nl

TEMPLATES = Path(__file__).parent
YOSYS_LIMIT_S = 120      # a hang guard: the counter maps in under a second
# cells that are never logic for ABC (no function it could use, or a constant hilomap places)
_NOT_LOGIC = ("fill_x1", "tiehi", "tielo")


@dataclass(frozen=True)
class SynthResult:
    top: str
    verilog: Path        # the gate-level netlist
    json: Path           # the same in Yosys JSON
    netlist: nl.Netlist
    counts: dict         # cell -> instances
    log: Path
    wall: float
    liberty: Path

    @property
    def cells_total(self) -> int:
        return sum(self.counts.values())


def _tie(name: str) -> tuple[str, str]:
    c = stdcells.cell(name)
    if c.inputs or len(c.outputs) != 1:
        raise NestedError(f"cells.toml: {name} is not a tie cell (one output, no input)")
    return name, c.outputs[0]


def synthesise(verilog: Path, top: str, liberty: Path, out_dir: Path) -> SynthResult:
    """Map `top` of `verilog` onto the library's cells with the Liberty `liberty`; everything is made
    in `out_dir` (emptied first)."""
    yosys = require_tool("yosys")
    verilog, liberty = Path(verilog).resolve(), Path(liberty).resolve()
    for p, what in ((verilog, "Verilog"), (liberty, "Liberty")):
        if not p.is_file():
            raise NestedError(f"synthesis: the {what} file {p} does not exist")
    out = Path(out_dir).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / "abc.script").write_text(jinja_env(TEMPLATES).get_template("abc.script.j2").render())
    v_out, j_out = out / f"{top}.mapped.v", out / f"{top}.mapped.json"
    script = jinja_env(TEMPLATES).get_template("synth.ys.j2").render(
        top=top, verilog=verilog, liberty=liberty, abc_script=out / "abc.script",
        dont_use=[c for c in _NOT_LOGIC if c in stdcells.names()],
        tiehi=_tie("tiehi"), tielo=_tie("tielo"), netlist_v=v_out, netlist_json=j_out)
    (out / "synth.ys").write_text(script)
    log = out / "synth.log"
    tmp = tempfile.mkdtemp(prefix="ny", dir="/tmp")       # short: see the module's doc
    env = dict(os.environ, TMPDIR=tmp)
    t0 = time.perf_counter()
    try:
        proc = run_tool([yosys, "-q", "-l", str(log), "-s", "synth.ys"], out, YOSYS_LIMIT_S, env=env, short=True)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    if proc.rc is None:
        raise FlowStepFailed(f"yosys did not finish {out / 'synth.ys'} within {YOSYS_LIMIT_S} s")
    wall = time.perf_counter() - t0
    if proc.rc != 0 or not j_out.is_file() or not v_out.is_file():
        text = (log.read_text() if log.is_file() else "") + proc.out + proc.err
        errs = [ln for ln in text.splitlines() if "ERROR" in ln]
        raise FlowStepFailed(f"yosys failed on {top} ({verilog.name}, Liberty {liberty.name}), exit "
                             f"{proc.rc}: {errs[-1] if errs else _tail(text)}\n(log: {log})")
    netlist = nl.read_json(j_out, top)
    known = set(stdcells.names())
    foreign = sorted({i.cell for i in netlist.instances if i.cell not in known})
    if foreign:
        raise FlowStepFailed(f"the mapped {top} uses cells that are not the library's: {', '.join(foreign)} "
                             f"(the library's: {', '.join(sorted(known))}); see {v_out}")
    return SynthResult(top=top, verilog=v_out, json=j_out, netlist=netlist, counts=netlist.counts(), log=log,
                       wall=wall, liberty=liberty)


def stat_area(log: Path) -> float | None:
    """The chip area Yosys's `stat -liberty` printed (the Liberty's area unit), or None."""
    m = re.findall(r"Chip area for (?:module|top module) '\\?\S+':\s*([0-9.eE+-]+)", Path(log).read_text())
    return float(m[-1]) if m else None


def _tail(text: str, n: int = 15) -> str:
    return "\n".join(text.strip().splitlines()[-n:])
