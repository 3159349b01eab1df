"""The check's own ngspice runs: a plain netlist a checked point, `.meas` statements, a run in a folder
of its own with one thread; results read from `name = value` lines of the log."""
from __future__ import annotations

import os
import re
from pathlib import Path

from ...errors import FlowStepFailed, NestedError
from ...kit import get_kit, require_tool
from ...kit.tool import run_tool

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_RES = re.compile(rf"^\s*([a-z_][\w]*)\s*=\s*({_NUM})", re.M)
# the check's runs end by the simulator's own limits; this only turns a hung ngspice into an error
HANG_S = 3600


def model_include(process: str, folder: Path) -> str:
    """The kit's device corner `process` (its own section of the kit's combined library: typical R and
    C), written as a one-section library into `folder` with every include made absolute. (ngspice reads
    every section's files when a deck names a section of the kit's library itself: 4.6 s a run; the
    one section alone loads in 0.2 s.)"""
    lib = Path(get_kit().model_lib)
    body, inside = [], False
    for line in lib.read_text().splitlines():
        tok = line.split()
        if len(tok) == 2 and tok[0].lower() == ".lib" and tok[1] == process:
            inside = True
            continue
        if inside and tok and tok[0].lower() == ".endl":
            break
        if inside:
            m = re.match(r"^(\s*\.include\s+)(\S+)", line, re.I)
            if m:
                target = m.group(2).strip("\"'")
                line = m.group(1) + str(target if Path(target).is_absolute() else (lib.parent / target))
            body.append(line)
    if not inside or not body:
        raise NestedError(f"the kit's library {lib} has no section {process}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"check_{process}.lib"
    text = "\n".join([f".lib {process}", *body, f".endl {process}", ""])
    if not out.is_file() or out.read_text() != text:
        out.write_text(text)
    return f".lib {out} {process}"


def simulate(netlist: str, folder: Path, name: str) -> dict[str, float | None]:
    """Run `netlist` (a deck with `.tran` and `.meas`, no control block) in batch; every `.meas`
    of the deck is in the result, None where it failed."""
    ngspice = require_tool("ngspice")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    cir = folder / f"{name}.sp"
    cir.write_text(netlist)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = run_tool([ngspice, "-b", cir.name], folder, HANG_S, env=env)
    if p.rc is None:
        raise FlowStepFailed(f"check run {cir} hung")
    log = p.out + "\n" + p.err
    (folder / f"{name}.log").write_text(log)
    if p.rc != 0:
        raise FlowStepFailed(f"check run {cir}: ngspice exited {p.rc}\n" + "\n".join(log.splitlines()[-15:]))
    if re.search(r"singular matrix", log, re.I) or (re.search(r"simulation\(s\) aborted", log, re.I)
                                                    and not _aborted_at_end(netlist, log)):
        raise FlowStepFailed(f"check run {cir}: the transient did not finish\n" + "\n".join(log.splitlines()[-15:]))
    wanted = [m.lower() for m in re.findall(r"^\s*\.meas\w*\s+\w+\s+(\w+)", netlist, re.I | re.M)]
    got = {k.lower(): float(v) for k, v in _RES.findall(p.out)}
    return {w: got.get(w) for w in wanted}


def _aborted_at_end(netlist: str, log: str) -> bool:
    """ngspice 45 now and then reports 'timestep too small' at a run's very last step: the run is whole
    when every such report is at the `.tran`'s end (within 0.1 %)."""
    m = re.search(rf"^\s*\.tran\s+\S+\s+({_NUM})", netlist, re.I | re.M)
    times = [float(x) for x in re.findall(rf"timestep too small; time = ({_NUM})", log, re.I)]
    if not m or not times:
        return False
    end = float(m.group(1))
    return all(abs(x - end) <= 1e-3 * end for x in times)


def ports_of(netlist: Path, cell: str) -> list[str]:
    text = re.sub(r"\n[ \t]*\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise NestedError(f"{netlist} holds no .subckt {cell}")


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.14g} {v:.6g}" for t, v in points) + ")"
