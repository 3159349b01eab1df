"""Running sign-off tools in their own folders, and the one-line verdict every step prints."""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import FlowStepFailed
from ..kit import get_kit, require_tool
from ..kit.tool import run_tool

TCL = Path(__file__).with_name("tcl")


@dataclass
class Verdict:
    step: str          # drc | lvs | pex | geometry | spec
    cell: str
    ok: bool
    counts: dict = field(default_factory=dict)
    details: list[str] = field(default_factory=list)
    wall: float = 0.0
    figures: dict = field(default_factory=dict)   # measured values a datasheet keeps

    def as_json(self) -> dict:
        """The verdict's step, outcome and counts (no wall time, no details): what a datasheet keeps."""
        return {"step": self.step, "ok": self.ok,
                "counts": {k: x if isinstance(x, (int, float)) else str(x) for k, x in self.counts.items()}}

    def line(self) -> str:
        c = ", ".join(f"{k} {v}" for k, v in self.counts.items())
        return f"{self.step.upper()} {self.cell}: {'PASS' if self.ok else 'FAIL'} ({c}) [{self.wall:.1f} s]"


def run_magic(script_body: str, rundir: Path, name: str) -> str:
    """Run a Magic batch Tcl script in `rundir`; return its output."""
    kit = get_kit()
    magic = require_tool("magic")
    rundir.mkdir(parents=True, exist_ok=True)
    script = rundir / f"{name}.tcl"
    script.write_text(script_body)
    proc = run_tool([magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)], rundir)
    out = proc.out + proc.err
    (rundir / f"{name}.log").write_text(out)
    err = [ln for ln in out.splitlines() if ln.startswith("NESTED_ERROR")]
    if err:
        raise FlowStepFailed(f"Magic {name} failed: {err[0][13:]}")
    return out


def magic_extract(gds: Path, top: str, rundir: Path, mode: str, outputs: list[str],
                  ports: list[str] | None = None) -> list[Path]:
    """Magic's extraction of `top` (tcl/magic_extract.tcl in `mode`: lvs, pex or cap) into `rundir`;
    the netlists it must write (`outputs`, file names) are removed first, so none left from an
    earlier run can pass for this one's. `ports`: the layout's declared port order, which the
    `.subckt` line then follows (otherwise Magic's order, the GDS labels' reading order)."""
    rundir = Path(rundir).resolve()
    paths = [rundir / o for o in outputs]
    for p in paths:
        if p.exists():
            p.unlink()
    order = {} if ports is None else {"ports": " ".join(ports)}
    run_magic(tcl_set(gds=Path(gds).resolve(), top=top, outdir=rundir, mode=mode, **order)
              + f"source {TCL / 'magic_extract.tcl'}\n", rundir, f"extract_{mode}")
    missing = [p.name for p in paths if not p.is_file()]
    if missing:
        raise FlowStepFailed(f"Magic extraction ({mode}) of {top} wrote no {', '.join(missing)}; "
                             f"see {rundir}/extract_{mode}.log")
    return paths


def tcl_set(**kw) -> str:
    return "".join(f"set {k} {{{v}}}\n" for k, v in kw.items())


def timed():
    t0 = time.monotonic()
    return lambda: time.monotonic() - t0
