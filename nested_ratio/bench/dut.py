"""The device under test of a bench: a netlist (schematic or extracted) wrapped in a subcircuit with
the bench symbol's port order, whose one instance binds every port BY NAME (Magic's extracted
netlists order their ports otherwise).

    write_dut(netlist, rundir, cell="wcomp", pins=PINS, kind="schematic")

writes `dut_core.spice` (the netlist, its `.subckt <cell>` renamed `<wrapper>_core` when the wrapper
takes the cell's own name) and `dut.spice` (the wrapper, `.subckt <wrapper> <pins>`).
"""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import FlowStepFailed
from ..spice import subckt_pins


def write_dut(netlist: Path, rundir: Path, cell: str, pins, kind: str, wrapper: str | None = None) -> list[str]:
    """Write the DUT files into `rundir`; return the netlist's own port order (lower case)."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise FlowStepFailed(f"bench netlist {netlist} does not exist")
    wrapper = wrapper or cell
    text = netlist.read_text()
    got = subckt_pins(text, cell)
    low = [p.lower() for p in got]
    if sorted(low) != sorted(p.lower() for p in pins):
        raise FlowStepFailed(f".subckt {cell} of {netlist.name} has ports {got}; the bench needs {list(pins)}")
    core = cell
    if wrapper.lower() == cell.lower():
        core = f"{cell}_core"
        text = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{core}", text, flags=re.M | re.I)
        text = re.sub(rf"^(\.ends\s+){cell}\b", rf"\g<1>{core}", text, flags=re.M | re.I)
    (Path(rundir) / "dut_core.spice").write_text(text)
    (Path(rundir) / "dut.spice").write_text(
        f"* the device under test (rendered by nested_ratio.bench.dut)\n"
        f"* {kind} netlist {netlist.name}, its subcircuit {core}; the wrapper below has the bench symbol's\n"
        f"* port order and binds each port by NAME (an extracted netlist orders them otherwise)\n"
        f".include dut_core.spice\n.subckt {wrapper} {' '.join(pins)}\n"
        f"X0 {' '.join(low)} {core}\n.ends {wrapper}\n")
    return low
