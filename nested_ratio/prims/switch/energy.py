"""What the switches' drive costs the converter: the bench's charge a cycle, per supply, turned into
the drive loss of every state of the rsc sizing, beside the first milestone's budget, and the
efficiency `nested size` then estimates.

Energy a switching cycle of one position's cell (one interleaved unit's device), from the supplies
the bench counts: q_vh from the rail VIN + VOUT (the drive_rail pump, which takes each coulomb it
delivers once from VIN and once from VOUT: its own losses come on top, in its own bench), q_vctl from
VOUT, q_vrm from the replica reference (fed from VOUT), q_vin from VIN (the level shifter's cascode
bias). The position's source node gives or takes q_sw; it is the converter's own node and is left
out here (the flying caps' charge balance carries it). The spec's row e_drive counts the same charges
at their sources (e_drive_split): vh's and the replica's at the rail's efficiency, and the enable's
from its driver beside them. A state's drive loss is the sum over the
positions it toggles, in all eight units, of that energy times its f_SW; the static current of the
positions it holds on, and the off current of the others, are added.
"""
from __future__ import annotations

import re
from pathlib import Path

from ...errors import FlowStepFailed, NestedError

# e_drive's supplies, each with the charge a bench run records for it (bench.run_point's figures)
E_DRIVE_SUPPLIES = (("vh", "q_vh"), ("vrep", "q_vrm"), ("vdd_ctl", "q_vctl"), ("vin", "q_vin"), ("en", "q_en"))


def rail_efficiency() -> float:
    """The drive rail's efficiency as a fraction: the row spec.toml [operating] rail_efficiency names
    ("block: row"), its min in % (the rated limit: drive_rail commits no measured figure). Refused when
    the row is not there or is not a lower bound in %: the vh charge cannot be counted without it."""
    from ...spec import load as load_spec
    from .bench import spec
    ref = spec().operating.get("rail_efficiency")
    m = re.fullmatch(r"\s*(\w+)\s*:\s*(\w+)\s*", ref or "")
    if not m:
        raise NestedError(f"switch spec [operating] rail_efficiency must name a row as 'block: row', got {ref!r}")
    row = load_spec(m.group(1)).row(m.group(2))
    if row.unit != "%" or row.min is None or not 0 < row.min <= 100:
        raise NestedError(f"{m.group(1)} row {m.group(2)} is not an efficiency floor in % ({row.limit_text()})")
    return row.min / 100.0


def e_drive_split(fig: dict, vin: float, vctl: float, eta_rail: float) -> dict:
    """J a cycle of one position from each supply at its source (spec.toml row e_drive): vh's charge
    and the replica's (its buffer draws from vh) at VIN + VOUT over the rail's efficiency, vdd_ctl's
    and the enable's (the non-overlap generator's buffer runs from vdd_ctl) at VOUT, vin's at VIN.
    A charge the run did not record fails the step: a supply left out would read as a smaller energy."""
    missing = [q for _, q in E_DRIVE_SUPPLIES if q not in fig]
    if missing:
        raise FlowStepFailed(f"e_drive: the run recorded no {', '.join(missing)}")
    vh = vin + vctl
    return {"vh": fig["q_vh"] * vh / eta_rail, "vrep": fig["q_vrm"] * vh / eta_rail,
            "vdd_ctl": fig["q_vctl"] * vctl, "vin": fig["q_vin"] * vin, "en": fig["q_en"] * vctl}


def cycle_energy(fig: dict, vin: float, vctl: float, vrep: float) -> float:
    """J a cycle of one cell, from a bench run's charges (C) at its VIN."""
    return (fig["q_vh"] * (vin + vctl) + fig["q_vctl"] * vctl + fig["q_vrm"] * vrep + fig["q_vin"] * vin)


def static_power(fig: dict, on: bool, vin: float, vctl: float, vrep: float) -> float:
    k = "on" if on else "off"
    return (fig[f"i_vh_{k}"] * (vin + vctl) + fig[f"i_vctl_{k}"] * vctl + fig[f"i_vrm_{k}"] * vrep
            + fig[f"i_vin_{k}"] * vin)


def kind_of(position_kind: str) -> str | None:
    """The cell that draws a sizing position kind: 'single', 'b2b', or None (the thick static switch,
    whose drive the switch bench does not measure)."""
    if position_kind == "nfet_01v8":
        return "single"
    if position_kind == "nfet_01v8 x2":
        return "b2b"
    return None


def drive_loss(per_kind: dict, workdir: Path, vin: float = 1.3, il: float = 200e-6) -> dict:
    """Per state of the sizing: the drive loss from the measured cells and the milestone's budget
    beside it; and the efficiency estimate at (vin, il) with it.

    per_kind: {"single"|"b2b": {f_sw: fig}} with each fig a bench run's charges and static currents at
    that f_SW (and its own vin, vctl, vrep)."""
    from ...blocks.rsc import sizing
    ld = sizing.load_from_spec()
    design = sizing.load_design()
    mos, mim = sizing.measured_figures(Path(workdir), design)
    sz = sizing.size(ld, design, mos, mim)
    units = design["topology"]["units"]
    budget = design["power_budget"]
    other_ctrl = sum(v for k, v in budget.items() if k != "drivers") * 1e-6
    rows = []
    for s in sz.states:
        toggled = {n for n, _ in s.flow.a_s if n not in s.flow.static}
        held = set(s.flow.static)
        p_drive, unmeasured = 0.0, set()
        for p in sz.positions:
            if not p.used:
                continue
            k = kind_of(p.kind)
            if k is None:
                unmeasured.add(p.name)
                continue
            figs = per_kind[k]
            f_key = min(figs, key=lambda f: abs(f - s.f_sw))
            fig = figs[f_key]
            v = (fig["vin"], fig["vctl"], fig["vrep"])
            if p.name in toggled:
                # the bench's charge a cycle at its f, scaled to the state's f_SW by the cycle count
                p_drive += units * cycle_energy(fig, *v) * s.f_sw
            else:
                p_drive += units * static_power(fig, p.name in held, *v)
        gate = sizing.gate_power(s, sz.positions, sz.figures, design["switch"]["drive_vgs"])
        rows.append({"state": s.index, "cr": str(s.cr), "f_sw": s.f_sw, "toggled": len(toggled),
                     "p_drive_w": p_drive, "budget_w": budget["drivers"] * 1e-6 + gate,
                     "budget_gate_w": gate, "unmeasured": sorted(unmeasured)})
    # the efficiency estimate at (vin, il): the best state inside the window, as `nested size` does,
    # with the measured drive loss in place of the budget's drivers line and Eq. 15's gate charge
    best = None
    for s, r in zip(sz.states, rows):
        vout = s.vout(vin, il)
        if ld.lo <= vout <= ld.hi:
            eta = vout * il / (vin * float(s.cr) * il + r["p_drive_w"] + other_ctrl)
            eta_budget = vout * il / (vin * float(s.cr) * il + r["budget_w"] + other_ctrl)
            if best is None or eta > best["eta"]:
                best = {"state": s.index, "vout": vout, "eta": eta, "eta_budget": eta_budget}
    return {"states": rows, "efficiency": best, "vin": vin, "il": il, "other_control_w": other_ctrl}


__all__ = ["cycle_energy", "static_power", "drive_loss", "kind_of", "rail_efficiency", "e_drive_split",
           "E_DRIVE_SUPPLIES"]
