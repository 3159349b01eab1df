"""The flying capacitor as a power device: `flycap`, a dense array of identical MiM units all in parallel.

    >>> from nested_ratio.prims.flycap import flycap
    >>> c = flycap("cap_mim_m3_1", units=4, w=30, l=30)

`nested prim flycap --dev cap_mim_m3_1 --units 4 --w 30 --l 30 [--cols N]` is the same. `units` units
of the kit's cap_mim_m3_1, W x L um each, in rows x cols (as square as possible unless `cols` is
given), at the kit's minimum capm spacing, over one met3 sheet, their top plates joined by wide met4
straps (prims.flycap.layout). A power device, not a matched one: no dummies, no ring, no centroid.

Ports: `top bot`. top is the kit's c0 (capm with met4 over it), bot its c1 (the met3 bottom plate, the
plate toward the substrate, whose parasitic to the substrate over C is the alpha the converter's
efficiency analysis uses: put bot on the quieter node). Pins: both on the bottom edge, bot a met3 box
on the left half, top a met4 box on the right half.

Sign-off beyond DRC/LVS: the geometry rule (checks.py: the units found in the layout, all on top/bot,
their count the request's, capm at least 80 % of the bounding box) and the "cap" step (capacitance.py:
C between top and bot from Magic's extraction with every parasitic, alpha, the top plate's parasitic).
"""
from __future__ import annotations

from pathlib import Path

from ...errors import NestedError
from ...kit.devices import sized
from .layout import Faults, build

# The converter's flying-cap unit (blocks/rsc/design.toml [flying_cap]: 30 x 30 um, the generator's
# maximum side): the fewest edges, so the most capm per bounding box
DEFAULT_W = DEFAULT_L = 30.0


def _tag(x: float) -> str:
    return f"{x:g}".replace(".", "p")


def grid(units, cols=None) -> tuple[int, int]:
    """(rows, cols) of `units` units: `cols` as given (it must divide units), else the divisor of
    units nearest its square root, the wider side along the pins (cols >= rows)."""
    if isinstance(units, bool) or not isinstance(units, int) and not (isinstance(units, float) and units.is_integer()):
        raise NestedError(f"flycap units must be a whole number >= 1, got {units!r}")
    units = int(units)
    if units < 1:
        raise NestedError(f"flycap units must be a whole number >= 1, got {units}")
    if cols is None:
        cols = min((c for c in range(1, units + 1) if units % c == 0 and c * c >= units))
        return units // cols, cols
    if isinstance(cols, bool) or not isinstance(cols, int) and not (isinstance(cols, float) and cols.is_integer()):
        raise NestedError(f"flycap cols must be a whole number >= 1, got {cols!r}")
    cols = int(cols)
    if cols < 1 or units % cols:
        raise NestedError(f"flycap cols {cols} does not divide {units} units into full rows")
    return units // cols, cols


def flycap(dev: str = "cap_mim_m3_1", units: int = 4, w: float = DEFAULT_W, l: float = DEFAULT_L,
           cols: int | None = None, *, faults: Faults | None = None, workdir: Path | None = None):
    """`units` MiM units of W x L um in parallel, in rows x cols (as square as possible by default)."""
    w, l = sized(dev, "mim", "flycap", w, l)
    rows, cols = grid(units, cols)
    units = rows * cols
    name = f"flycap_{dev}_{units}u_{rows}x{cols}_w{_tag(w)}_l{_tag(l)}"
    info = {"kind": "flycap", "device": dev, "w_um": w, "l_um": l, "units": units,
            "top_net": "top", "bot_net": "bot",
            "summary": f"{dev} flying cap, {units} units of W={w:g} L={l:g} um in parallel, {rows} x {cols}"}
    return build(name, dev, w, l, rows, cols, info, faults=faults, workdir=workdir)


# --- the kind's sign-off hooks (prims.kinds)

def geometry_expect(c) -> dict:
    from .checks import expect_from
    return expect_from(c)


def geometry_rule(layout, cell, expect: dict):
    from .checks import flycap_check
    return flycap_check(layout, cell, expect)


def extra_steps(c, gds, netlists, workdir, mc, seed) -> list:
    """The capacitance step: C between top and bot from Magic's extraction, alpha, the top plate's
    parasitic."""
    from .capacitance import cap_step
    v = cap_step(c, Path(gds), Path(workdir) / "cap")
    return [(v, "capacitance")]


__all__ = ["flycap", "Faults", "grid", "geometry_expect", "geometry_rule", "extra_steps"]
