"""Transistor-level simulation of the mapped netlist: every instance the cell's SPICE subcircuit, the
kit's models at the typical condition, the shared stimulus, one ngspice thread
(tran.cir.j2), the outputs sampled once a cycle.

The cells' subcircuits are a parameter: by default cells.py's simulation form of every cell the
netlist uses (written into the run folder as cells.spice); any SPICE file holding a `.subckt` of each
(the extracted cells) may stand in. Each instance is connected by port NAME, read from that file's
`.subckt` line, so an extraction's port order is no concern; the supply ports are VPWR and VGND
(any case), to the deck's supply and ground.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from ..bench.common import fmt, jinja_env
from ..bench.ngspice import run_deck
from ..errors import NestedError
from ..kit import models
from ..prims.stdcell import cells as stdcells
from .config import Corner, DigitalSpec
from .netlist import Netlist
from .stimulus import Stimulus, Trace, sample_raw
from .stimulus import sources as stim_sources

TEMPLATES = Path(__file__).parent
RC_CORNER = "tt"          # the cells' wiring is the C-only extraction at the kit's typical RC (spec.toml)
STEP_NS = 2.0             # ngspice's print step and largest step; the edges are the sources' breakpoints (clock-to-Q
#                           at 2 ns and at 0.05 ns agreed within 0.02 ns)
_SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)((?:[ \t]+[^\s=]+(?=\s|$))*)", re.I | re.M)


@dataclass(frozen=True)
class TranResult:
    trace: Trace
    deck: Path
    cells_file: Path
    wall: float


def subckt_ports(text: str) -> dict[str, list[str]]:
    """Every `.subckt`'s name -> its port names, continuation lines (`+`) joined; parameters dropped."""
    joined = re.sub(r"\n\s*\+", " ", text)
    out = {}
    for m in _SUBCKT.finditer(joined):
        out[m.group(1).lower()] = m.group(2).split()
    return out


def default_cells(netlist: Netlist, folder: Path) -> Path:
    """cells.py's simulation form of each cell the netlist uses, in `folder`/cells.spice."""
    used = sorted({i.cell for i in netlist.instances})
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(stdcells.netlist(c, "sim") for c in used))
    return path


def instance_lines(netlist: Netlist, ports: dict[str, list[str]], supply: str, ground: str) -> list[str]:
    lines = []
    for inst in netlist.instances:
        sub = ports.get(inst.cell.lower())
        if sub is None:
            raise NestedError(f"the cells' netlist has no .subckt {inst.cell} (instance {inst.name})")
        nodes = []
        byname = {k.upper(): v for k, v in inst.conns.items()}
        for p in sub:
            u = p.upper()
            if u == stdcells.POWER:
                nodes.append(supply)
            elif u == stdcells.GROUND:
                nodes.append(ground)
            elif u in byname:
                nodes.append(netlist.net(byname[u]))
            else:
                raise NestedError(f".subckt {inst.cell} has a port {p} the mapped instance {inst.name} "
                                  f"does not connect (it connects {', '.join(inst.conns)})")
        unused = sorted(set(byname) - {p.upper() for p in sub})
        if unused:
            raise NestedError(f".subckt {inst.cell} has no port {', '.join(unused)} of instance {inst.name}")
        lines.append(f"x{inst.name} {' '.join(nodes)} {inst.cell}")
    return lines


def deck_text(netlist: Netlist, spec: DigitalSpec, stim: Stimulus, cells_file: Path, lib_line: str,
              corner: Corner, raw_name: str = "tran.raw") -> str:
    ports = subckt_ports(Path(cells_file).read_text())
    sources, _ = stim_sources(stim, netlist, corner.vdd)
    a_out = [netlist.net(b) for p in netlist.outputs() for b in p.bits]
    return jinja_env(TEMPLATES).get_template("tran.cir.j2").render(
        top=netlist.top, cells_source=cells_file, cells_file=Path(cells_file).resolve(), lib_line=lib_line,
        corner=corner.process, rc=RC_CORNER, temp=fmt(corner.temp), vdd=fmt(corner.vdd), sources=sources,
        instances=instance_lines(netlist, ports, "vpwr", "0"), a_out=a_out, cload=fmt(spec.output_load_pf),
        step=fmt(STEP_NS), stop=fmt(stim.stop_ns), raw=raw_name)


def run(netlist: Netlist, spec: DigitalSpec, stim: Stimulus, out_dir: Path, cells_file: Path | None = None,
        corner: Corner | None = None) -> TranResult:
    """Simulate the mapped netlist at `corner` (default the typical one: tt, 27 C, the nominal supply)
    in `out_dir` (emptied first), the cells from `cells_file` (default cells.py's simulation form)."""
    corner = corner or spec.typical
    out = Path(out_dir).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    if cells_file is None:
        cells_file = default_cells(netlist, out)
    elif not Path(cells_file).is_file():
        raise NestedError(f"the cells' netlist {cells_file} does not exist")
    lib_line = models.library_line(out, corner.process, RC_CORNER)
    text = deck_text(netlist, spec, stim, Path(cells_file), lib_line, corner)
    res = run_deck(text, out, "tran", expect_meas=[])
    return TranResult(trace=sample_raw(res.raw, netlist, stim, corner.vdd), deck=out / "tran.cir",
                      cells_file=Path(cells_file), wall=res.wall)
