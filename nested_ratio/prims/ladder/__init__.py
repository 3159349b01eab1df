"""The tapped resistor ladder: a series string of equal res_xhigh_po units from Magic's generator.

    >>> from nested_ratio.prims.ladder import ladder
    >>> from nested_ratio.prims.guard_ring import guard_ring
    >>> c = ladder(); guard_ring(c, "p")     # 48 units, taps 38/48 and 42/48 of REF

Ports `bot tap<k>... top sub`: the string from bot to top, a pin at each tap (k units above bot), and
the substrate/dummy rail sub (the rail the guard ring ties to). The units are interdigitated in nested
symmetric shells (placement.py) so that each segment's centroid is the row's centre: a linear
gradient along the row moves no tap ratio. A dummy at each row end has both ends on sub.
"""
from __future__ import annotations

import math
from pathlib import Path

from ...errors import NestedError
from ...kit.devices import check_size, of_kind
from .layout import Faults, build
from .placement import plan as make_plan

# Default unit length: the window comparators (blocks/wcomp) may spend 1.0 uW together
# (blocks/rsc/design.toml [power_budget] comparators); the ladder gets at most half of it, 0.5 uW
# from a 1.2 V REF, so R_total >= 1.2^2 / 0.5e-6 = 2.88 Mohm, 60 kohm a unit of 48. The kit's model
# (combined/continuous/models_resistors.spice, sky130_fd_pr__res_xhigh_po) gives a 0.35 um unit of
# L = 10 um about 73.5 kohm at tt (2000 ohm/sq) and 62.5 kohm at its low-resistance corner
# (1700 ohm/sq, parameters_res_low.spice): 3.0 Mohm and 0.48 uW even there, 0.41 uW at tt. The DC
# step measures the power at tt; tests/test_ladder.py holds it to the 0.5 uW row of limits.toml.
DEFAULT_L = 10.0
DEFAULT_DEV = "res_xhigh_po_0p35"
DEFAULT_UNITS = 48
DEFAULT_TAPS = (38, 42)     # 0.95 V and 1.05 V from a 1.2 V REF (the window comparator's thresholds)


def _tag(x: float) -> str:
    return f"{x:g}".replace(".", "p")


def _request(dev, l, units, taps, dummies):
    d = of_kind(dev, "res", "the ladder")
    if isinstance(l, bool) or not isinstance(l, (int, float)) or not math.isfinite(l):
        raise NestedError(f"{dev}: the unit length l must be a number of um, got {l!r}")
    l = float(l)
    check_size(dev, d.wmin, l)
    # the generator centres the body on the unit's origin: each end at +-l/2 must be on the 5 nm grid
    if abs(round(l / 0.01) * 0.01 - l) > 1e-9:
        raise NestedError(f"{dev}: l={l:g} um puts the body's ends (+-l/2 about the unit's centre) off the "
                          "5 nm grid; give l in steps of 0.01 um")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise NestedError(f"dummies must be a whole number >= 1 at each row end (the ladder has a dummy "
                          f"unit at each end), got {dummies!r}")
    if isinstance(taps, (int, str)):
        taps = (taps,)
    p = make_plan(units, taps)    # NestedError for counts that cannot be split common-centroid
    return d, l, p


def ladder(dev: str = DEFAULT_DEV, l: float = DEFAULT_L, units: int = DEFAULT_UNITS, taps=DEFAULT_TAPS,
           dummies: int = 1, *, faults: Faults | None = None, workdir: Path | None = None):
    """A string of `units` equal `dev` units of length `l` (um) from bot to top, a pin tap<k> after k
    units for each k in `taps`, interdigitated common-centroid in one row, `dummies` dummy units at
    each row end tied to sub."""
    d, l, p = _request(dev, l, units, taps, dummies)
    name = f"ladder_{dev}_l{_tag(l)}_u{p.units}_t{'_'.join(map(str, p.taps))}_d{dummies}"
    letters = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"
    if len(p.counts) > len(letters):
        raise NestedError(f"at most {len(letters)} segments ({len(letters) - 1} taps), got {len(p.counts)}")
    seg_nets = ["bot", *[f"tap{t}" for t in p.taps], "top"]
    ratios = {f"tap{t}": t / p.units for t in p.taps}
    info = {
        "kind": "ladder", "device": dev, "w_um": d.wmin, "l_um": l, "units": p.units, "taps": list(p.taps),
        "dummies": dummies,
        "segments": [{"name": letters[s], "from": seg_nets[s], "to": seg_nets[s + 1], "units": c}
                     for s, c in enumerate(p.counts)],
        # the row left to right, a letter a unit (D a dummy), and the row position of each unit from bot
        "placement": "D" * dummies + "".join(letters[s] for s in p.row) + "D" * dummies,
        "electrical_order": list(p.order),
        "tap_ratios_expected": ratios,
        "common_centroid": True,
        "summary": (f"{dev} ladder, {p.units} units of L={l:g} um (W={d.wmin:g} um), taps "
                    f"{', '.join(f'{t}/{p.units}' for t in p.taps)}, nested common-centroid shells, "
                    f"{dummies} dumm{'y' if dummies == 1 else 'ies'} a row end"),
    }
    return build(name, dev, l, p, dummies, info, faults, workdir)


# --- the kind's sign-off hooks (prims.kinds)

def geometry_expect(c) -> dict:
    """What the ladder's geometry rule holds the layout to, from the component's own record."""
    i = c.info
    return {"kind": "ladder", "units": i["units"], "taps": list(i["taps"]), "dummies": i["dummies"],
            "body_net": i["body_net"], "l_um": i["l_um"], "w_um": i["w_um"], "ring": i.get("ring")}


def geometry_rule(layout, cell, expect: dict):
    from .rule import ladder_rule
    return ladder_rule(layout, cell, expect)


def default_mc() -> int:
    from .bench import settings
    return settings()["mc"]["n"]


def extra_steps(c, gds, netlists, workdir, mc, seed) -> list:
    """The DC tap-ratio step (extracted netlist gated, schematic printed) and, when a sample count
    is asked, the mismatch Monte Carlo of the tap ratios."""
    from .bench import dc_step, mc_step
    out = [(dc_step(c, gds, netlists, Path(workdir) / "dc"), "dc")]
    if mc:
        out.append((mc_step(c, netlists, Path(workdir) / "mc", mc, seed), "mc"))
    return out


__all__ = ["ladder", "Faults", "geometry_expect", "geometry_rule", "extra_steps", "default_mc", "DEFAULT_L"]
