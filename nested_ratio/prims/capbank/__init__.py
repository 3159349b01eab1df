"""The common-centroid MiM bank: `capbank`, a bank of identical MiM units split into k capacitors.

    >>> from nested_ratio.prims.capbank import capbank
    >>> c = capbank("cap_mim_m3_1", units=16, pattern="centroid", dummies="edge")

`nested prim capbank --dev cap_mim_m3_1 --units 16 --pattern centroid --dummies edge` is the same.
`units` active units (dummies not counted) of the kit's cap_mim_m3_1, W x L um each, are split evenly
into `caps` capacitors a, b, c ... placed so that each capacitor's centroid is the array's centre
(prims.capbank.patterns), optionally inside a complete ring of dummy units (prims.capbank.layout).

Ports: `top_a bot_a top_b bot_b ... dummy`. top_x is capacitor x's top plate (the kit's c0: capm
with met4 over it); bot_x its bottom plate (the kit's c1: met3, the plate toward the substrate, whose
parasitic to the substrate is the alpha the converter's efficiency analysis uses). `dummy` is the
net both plates of every dummy unit are tied to (only with dummies "edge").

Sign-off beyond DRC/LVS: the geometry rule (checks.py: units found in the layout, each capacitor's
centroid at the centre within one grid step, the dummy ring complete, each capacitor's unit count),
and the "cap" step (capacitance.py: each capacitor's capacitance from Magic's extraction with every
parasitic, the ratio check and alpha).
"""
from __future__ import annotations

from pathlib import Path

from ...errors import NestedError
from ...kit.devices import sized
from .layout import Faults, build
from .patterns import DUMMIES, PATTERNS, bank_rows, cap_letters, is_common_centroid, with_ring

# The unit's default size: 10 x 10 um. The kit's mismatch figure for its MiM (sw_mm_cmim / sqrt(W L),
# models_capacitors.spice with models_global.spice) is then 0.047 % a unit, ten times below the
# 0.5 % ratio gate for a single unit; the edge term (sw_cap_mim_dw) adds 3 % to every unit alike; and
# the brief's 16-unit bank with its ring stays about 100 um on a side, where 30 x 30 units (the
# kit's maximum) would make it 250 um and the 2 x 2 minimum would put the routing's parasitics and a
# 0.24 % unit mismatch on the same scale as the gate.
DEFAULT_W = DEFAULT_L = 10.0


def _tag(x: float) -> str:
    return f"{x:g}".replace(".", "p")


def capbank(dev: str = "cap_mim_m3_1", units: int = 16, pattern: str = "centroid", dummies: str = "edge",
            caps: int = 2, w: float = DEFAULT_W, l: float = DEFAULT_L, *, faults: Faults | None = None,
            workdir: Path | None = None):
    """`units` MiM units of W x L um split into `caps` capacitors placed common-centroid (`pattern`),
    with a ring of dummies (`dummies` "edge") or none."""
    w, l = sized(dev, "mim", "capbank", w, l)
    if dummies not in DUMMIES:
        raise NestedError(f"unknown capbank dummies {dummies!r}; known: "
                          + ", ".join(f"{d} ({t})" for d, t in DUMMIES.items()))
    active = bank_rows(units, caps, pattern)      # checks units, caps and pattern
    letters = cap_letters(caps)
    rows = with_ring(active) if dummies == "edge" else active
    n = units // caps
    name = f"capbank_{dev}_{units}u{caps}c_w{_tag(w)}_l{_tag(l)}_{pattern}_{dummies}"
    info = {"kind": "capbank", "device": dev, "w_um": w, "l_um": l, "units": units, "caps": caps,
            "units_per_cap": n, "pattern": pattern, "dummies": dummies, "placement": rows,
            "common_centroid": is_common_centroid(active, letters),
            "groups": {x: {"top": f"top_{x}", "bot": f"bot_{x}"} for x in letters},
            "dummy_net": "dummy" if dummies == "edge" else None,
            "dummy_units": sum(r.count("D") for r in rows),
            "summary": f"{dev} bank, {units} units of W={w:g} L={l:g} um as {caps} capacitors of {n}, "
                       f"{pattern}, dummies {dummies}"}
    return build(name, dev, w, l, rows, letters, dummies, info, faults=faults, workdir=workdir)


# --- the kind's sign-off hooks (prims.kinds)

def geometry_expect(c) -> dict:
    from .checks import expect_from
    return expect_from(c)


def geometry_rule(layout, cell, expect: dict):
    from .checks import bank_check
    return bank_check(layout, cell, expect)


def extra_steps(c, gds, netlists, workdir, mc, seed) -> list:
    """The capacitance step: each capacitor from Magic's extraction, the ratio check and alpha."""
    from .capacitance import cap_step
    v = cap_step(c, Path(gds), Path(workdir) / "cap")
    return [(v, "capacitance")]


__all__ = ["capbank", "Faults", "PATTERNS", "DUMMIES", "geometry_expect", "geometry_rule", "extra_steps"]
