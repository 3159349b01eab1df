"""The library's own digital cells (cells.toml), laid out as standard cells: `stdcell`.

    >>> from nested_ratio.prims.stdcell import stdcell
    >>> c = stdcell("nand2_x1")

One row height for every cell, a width of whole sites (layout.SITE, 0.46 um), met1 rails VGND along
the bottom edge and VPWR along the top, in-cell taps under them, every transistor from Magic's
generator (layout.py draws, plan.py places and routes). Ports: the table's inputs, outputs, VPWR,
VGND (cells.py's order); signal pins are met2 lines on site centres.

Sign-off beyond DRC and LVS (against cells.py's netlist):
  - the geometry rule (checks.py), which replaces the library's guard-ring rule for this kind (a
    logic row has no rings: every device lies within the tap reach of an in-cell tap of its kind),
    and checks the outline (whole sites by one row height), the rails and the pins on the site grid;
  - `pex`: Magic's C-only extraction, its subcircuit's ports in cells.py's order (what the Liberty
    characteriser simulates, `extracted_netlists`);
  - `lef`: the cell's abstract (lef.py), MACRO with its class, size, site, symmetry, pins and
    obstructions; `nested_ctl.lef` beside this file is the whole library's.
"""
from __future__ import annotations

from pathlib import Path

from ...errors import NestedError
from .cells import cell, names
from .layout import Faults, draw

# the library-wide geometry rules this kind's own rule replaces (signoff.geometry reads it, through
# prims.kinds.replaced_rules): a logic row has no guard rings (its taps are in every cell, under the
# rails: checks.py holds every device within reach of one), and a cell's clock input is a gate's pin,
# not a routed clock line (the shield rule applies to the routing a parent draws to it)
REPLACES = ("guard_ring", "clock_shield")


def stdcell(name: str, faults: Faults | None = None, workdir: Path | None = None):
    """The library cell `name` (cells.toml) drawn and returned as a Component."""
    if not isinstance(name, str):
        raise NestedError(f"stdcell name must be one of {', '.join(names())}, got {name!r}")
    cell(name)
    return draw(name, faults=faults, workdir=workdir)


# --- the kind's sign-off hooks (prims.kinds)

def geometry_expect(c) -> dict:
    from .checks import expect_from
    return expect_from(c)


def geometry_rule(layout, cell_, expect: dict):
    from .checks import stdcell_check
    return stdcell_check(layout, cell_, expect)


def extra_steps(c, gds, netlists, workdir, mc, seed) -> list:
    """C-only extraction with the ports in cells.py's order, then the cell's LEF."""
    from .views import lef_step, pex_step
    v, _ = pex_step(c, Path(gds), Path(workdir) / "pex")
    out = [(v, "pex")]
    lv = lef_step(c, Path(gds), Path(workdir))
    out.append((lv, "lef"))
    return out


def extracted_netlists(workdir: Path, only: list[str] | None = None) -> dict[str, Path]:
    """Every cell (or those `only` names) drawn, written and extracted C-only in `workdir`: cell name
    -> a SPICE file holding `.subckt <cell> <inputs> <outputs> VPWR VGND` (cells.py's order) of the
    extracted layout, its devices the kit's subcircuits (sky130_fd_pr__...), to be run with the kit's
    sky130.lib.spice. The filler has no devices and is left out."""
    from .views import extract_cell
    workdir = Path(workdir).resolve()
    units = workdir / "units"
    out = {}
    for n in only or names():
        if not cell(n).devices:
            continue
        c = stdcell(n, workdir=units)
        out[n] = extract_cell(c, workdir / n)
    return out


__all__ = ["stdcell", "Faults", "geometry_expect", "geometry_rule", "extra_steps", "extracted_netlists",
           "REPLACES"]
