"""Capacitance extraction: Magic's extraction of a flat GDS cell with every capacitance it finds
(cthresh 0: no coupling or substrate capacitance dropped, however small), flat, with the devices.

No resistance: a capacitance matrix at low frequency needs none, and extresist would fold the
coupling capacitances into grounded ones (Magic issue #550, see pex.py).
"""
from __future__ import annotations

from pathlib import Path

from ..errors import FlowStepFailed
from .common import TCL, run_magic, tcl_set


def extract_cap(gds: Path, top: str, rundir: Path) -> Path:
    """`<rundir>/<top>.cap.spice`: devices and every capacitance of `top` in `gds`."""
    rundir = Path(rundir).resolve()
    out = rundir / f"{top}.cap.spice"
    if out.exists():
        out.unlink()
    run_magic(tcl_set(gds=Path(gds).resolve(), top=top, outdir=rundir, mode="cap")
              + f"source {TCL / 'magic_extract.tcl'}\n", rundir, "extract_cap")
    if not out.is_file():
        raise FlowStepFailed(f"Magic extraction wrote no capacitance netlist for {top}; see {rundir}/extract_cap.log")
    return out
