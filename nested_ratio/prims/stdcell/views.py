"""The cells' views beyond GDS and LVS netlist: the extracted subcircuit (C only) with cells.py's port
order, and the abstract (LEF) of a cell and of the library.

Extraction: Magic's, every capacitance with coupling kept (signoff.pex, resistance off: a cell's wires
are a few microns of met1/met2 beside kilohm devices). Magic writes its ports in its own order; the
subcircuit line is rewritten with cells.py's (inputs, outputs, VPWR, VGND), each a node Magic named
from the pin labels, so a bench instantiates every cell the same way.
"""
from __future__ import annotations

from pathlib import Path

from ...errors import FlowStepFailed
from ...files import atomic_write
from ...signoff.common import Verdict, timed
from ...signoff.pex import pex
from .cells import cell


def reorder_ports(text: str, name: str, ports: list[str]) -> str:
    """`text` with the `.subckt name ...` line's ports in the order `ports` (the same set, or an error
    naming what differs)."""
    out, found = [], False
    for ln in text.splitlines():
        toks = ln.split()
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1] == name:
            have = toks[2:]
            if sorted(have) != sorted(ports):
                raise FlowStepFailed(f"{name}: the extracted subcircuit's ports {have} are not the cell's {ports}")
            ln = f".subckt {name} {' '.join(ports)}"
            found = True
        out.append(ln)
    if not found:
        raise FlowStepFailed(f"the extracted netlist holds no .subckt {name}")
    return "\n".join(out) + "\n"


def pex_step(c, gds: Path, rundir: Path) -> tuple[Verdict, Path]:
    """C-only extraction of the cell's GDS, its ports in cells.py's order: `<rundir>/<cell>.pex.spice`."""
    t = timed()
    v, path = pex(gds, c.name, rundir, resistance=False)
    cd = cell(c.name)
    ports = cd.ports
    text = reorder_ports(path.read_text(), c.name, ports)
    atomic_write(path, text)
    caps = [ln.split() for ln in text.splitlines() if ln[:1] in "Cc" and len(ln.split()) >= 4]
    # every finger is one extracted device; a cell without devices (the filler) is judged on its
    # capacitances alone (signoff.pex wants devices)
    fingers = sum(d.nf for d in cd.devices)
    v.ok = v.counts["devices"] == fingers and bool(caps)
    v.details = [] if v.ok else [f"{v.counts['devices']} devices extracted, {fingers} fingers drawn; "
                                 f"{len(caps)} capacitances"]
    v.figures = {"netlist": path.name, "ports": ports, "devices": v.counts["devices"], "caps": len(caps),
                 "pin_cap_ff": {p: round(sum(_ff(t_[3]) for t_ in caps if p in t_[1:3]), 4)
                                for p in ports if p not in ("VPWR", "VGND")}}
    v.wall = t()
    return v, path


def _ff(value: str) -> float:
    """A capacitance as Magic writes it (0.43632f) in fF."""
    scale = {"f": 1.0, "a": 1e-3, "p": 1e3}
    v = value.lower()
    if v[-1] in scale:
        return float(v[:-1]) * scale[v[-1]]
    return float(v) * 1e15


def extract_cell(c, folder: Path) -> Path:
    """Write the cell's GDS into `folder` and extract it: the path of its subcircuit."""
    folder = Path(folder)
    gds = c.write_gds(folder / f"{c.name}.gds")
    v, path = pex_step(c, gds, folder / "pex")
    if not v.ok:
        raise FlowStepFailed(f"{c.name}: the extraction is incomplete ({v.line()})")
    return path


def lef_step(c, gds: Path, workdir: Path) -> Verdict:
    """The cell's LEF (lef.py) from its written GDS: `<workdir>/<cell>.lef`."""
    from .lef import macro, write_cell_lef
    t = timed()
    text = macro(gds, c.name)
    path = write_cell_lef(Path(workdir) / f"{c.name}.lef", text)
    pins = [ln.split()[1] for ln in text.splitlines() if ln.startswith("  PIN ")]
    obs = text.split("\n  OBS\n", 1)[1] if "\n  OBS\n" in text else ""
    v = Verdict("lef", c.name, ok=sorted(pins) == sorted(cell(c.name).ports) and text.endswith(f"END {c.name}\n"),
                counts={"pins": len(pins), "obs rects": obs.count("RECT")},
                figures={"file": path.name, "pins": pins, "sha256_macro": _sha(text)})
    v.wall = t()
    return v


def _sha(text: str) -> str:
    import hashlib
    return hashlib.sha256(text.encode()).hexdigest()
