"""What nested size predicts for one stage of one unit: its charge multipliers in each mode, and its
R_S from them with the stage's flying capacitance and its positions' R_on, by the size model's own
equations (blocks/rsc/sizing.py: Eq. 7 r_ssl, Eq. 8 r_fsl, Eq. 6 r_s).

The converter's charge flow (blocks/rsc/topology.py charge_flow) solves the three stages together; a
stage alone is the same cell with its output M as the only delivering node, T and B its sources:
per period one unit of charge leaves through M; KCL holds per phase at each cap plate; where KCL
leaves a split open (the two caps of 2:1 in parallel) the minimum-dissipation split is taken, as
there (topology.min_weighted_norm).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction as F
from functools import lru_cache

from ...errors import NestedError
from ..rsc import sizing
from ..rsc.topology import CAP_SHARE, CELL_CAPS, CELL_SWITCHES, MODES, min_weighted_norm

# the no-load output of each mode as (weight of T, weight of B) (topology.MODES)
RATIO = {m: MODES[m][2] for m in MODES}


@dataclass(frozen=True)
class StageFlow:
    mode: str
    a_c: dict        # cap -> charge it moves a phase, per unit of output charge
    a_s: dict        # (position, phase) -> charge through it
    share: dict      # cap -> its fraction of the stage's flying capacitance

    @property
    def rho(self) -> F:
        """sum a_c^2 / share: R_SSL = rho / (f C_stage) (Eq. 7)."""
        return sum((q * q / self.share[c] for c, q in self.a_c.items()), F(0))

    def k_fsl(self, r_on: dict | None = None) -> float:
        """sum 2 a_s^2 R_on(position) / R_ref; with r_on None every R_on is 1 (Eq. 8's k)."""
        return float(sum(2 * q * q * (1 if r_on is None else r_on[p]) for (p, _), q in self.a_s.items()))


@lru_cache(maxsize=None)
def stage_flow(mode: str) -> StageFlow:
    if mode not in MODES:
        raise NestedError(f"unknown mode {mode!r}; a stage runs {', '.join(MODES)}")
    p1, p2, _ = MODES[mode]
    caps = list(CELL_CAPS)
    sws = [(pos, k) for pos in CELL_SWITCHES for k, on in ((1, p1), (2, p2)) if pos in on]
    var = [("cap", c) for c in caps] + [("sw", s) for s in sws]
    idx = {v: i for i, v in enumerate(var)}
    rows, rhs = [], []
    internal = sorted({n for c in CELL_CAPS.values() for n in c})
    for k in (1, 2):
        sign = 1 if k == 1 else -1      # charge into a top plate: +a_c in phase 1, -a_c in phase 2
        for n in internal:
            r = [F(0)] * len(var)
            for c, (top, bot) in CELL_CAPS.items():
                if top == n:
                    r[idx[("cap", c)]] -= sign
                if bot == n:
                    r[idx[("cap", c)]] += sign
            for pos, kk in sws:
                if kk != k:
                    continue
                a, b = CELL_SWITCHES[pos]
                if b == n:
                    r[idx[("sw", (pos, kk))]] += 1     # a switch's charge flows a -> b
                if a == n:
                    r[idx[("sw", (pos, kk))]] -= 1
            rows.append(r)
            rhs.append(F(0))
    r = [F(0)] * len(var)                  # one unit of charge out of M over the period
    for pos, kk in sws:
        a, b = CELL_SWITCHES[pos]
        if b == "M":
            r[idx[("sw", (pos, kk))]] += 1
        if a == "M":
            r[idx[("sw", (pos, kk))]] -= 1
    rows.append(r)
    rhs.append(F(1))
    share = {c: CAP_SHARE for c in caps}
    weight = [1 / share[c] for c in caps] + [F(1)] * len(sws)
    x = min_weighted_norm(rows, rhs, weight)
    return StageFlow(mode, {c: abs(x[idx[("cap", c)]]) for c in caps},
                     {s: abs(x[idx[("sw", s)]]) for s in sws}, share)


def noload_vout(mode: str, t: float, b: float) -> float:
    wt, wb = RATIO[mode]
    return float(wt) * t + float(wb) * b


def r_s(mode: str, f_sw: float, c_stage: float, r_on: dict) -> dict:
    """R_SSL, R_FSL and R_S of the stage (ohm): `c_stage` the stage's flying capacitance (both caps),
    `r_on` {position: R_on of the unit's device(s)} (ohm)."""
    fl = stage_flow(mode)
    missing = {p for p, _ in fl.a_s} - set(r_on)
    if missing:
        raise NestedError(f"no R_on for position(s) {sorted(missing)}")
    rssl = float(fl.rho) / (f_sw * c_stage)
    rfsl = fl.k_fsl(r_on)
    return {"r_ssl": rssl, "r_fsl": rfsl, "r_s": math.hypot(rssl, rfsl)}


def size_figures(rundir, corner: str, temp: float) -> tuple[dict, dict]:
    """The size model's measured unit figures (sizing.measured_figures: the widths solved where
    `nested size` solves them, their r_on and C_g measured at device `corner` and `temp` C, the MiM
    unit's C at the RC corners): the size model evaluated at a bench's condition, which its own run
    (tt, ss, ff at 27 C) does not reach."""
    design = sizing.load_design()
    corners = list(dict.fromkeys([design["switch"]["sizing_corner"], corner]))
    design = dict(design, switch=dict(design["switch"], corners=corners))
    return sizing.measured_figures(rundir, design, temp=temp)


def unit_r_on(figures: dict, kind: str, corner: str) -> float:
    """R_on of one unit's device(s) of a position of `kind` ("single" or "b2b") at `corner` (ohm):
    the size model's position R_on times the interleaved units."""
    design = sizing.load_design()
    units = design["topology"]["units"]
    k = sizing.kind_name("nfet_01v8", 1 if kind == "single" else 2)
    return sizing.position_r_on(figures, k, corner, units) * units


def predicted_r_s(mode: str, figures: dict, c_mim: dict, corner: str, rc: str, f_sw: float,
                  kinds: dict) -> dict:
    """nested size's R_S of the stage in `mode` from unit figures measured at device `corner`
    (size_figures) and RC corner `rc` (its MiM C): `kinds` {position: single | b2b}."""
    design = sizing.load_design()
    if corner not in next(iter(figures.values())):
        raise NestedError(f"no unit figures at device corner {corner!r}: measure them there (size_figures)")
    if rc not in c_mim:
        raise NestedError(f"no MiM unit C at RC corner {rc!r}; measured at {sorted(c_mim)}")
    c_stage = len(CELL_CAPS) * design["flying_cap"]["mim_per_cap"] * c_mim[rc]
    r_on = {p: unit_r_on(figures, kinds[p], corner) for p in kinds}
    return dict(r_s(mode, f_sw, c_stage, r_on), c_stage=c_stage, device_corner=corner,
                r_on={p: r_on[p] for p in sorted(r_on)})
