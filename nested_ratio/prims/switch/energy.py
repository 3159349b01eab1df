"""What the switches' drive costs the converter: the bench's charge a cycle, per supply, turned into
the drive loss of every state of the rsc sizing, beside the first milestone's budget, and the
efficiency `nested size` then estimates.

Energy a switching cycle of one position's cell (one interleaved unit's device), from the supplies
the bench counts: q_vh from the rail VIN + VOUT (the drive_rail pump, which takes each coulomb it
delivers once from VIN and once from VOUT: its own losses come on top, in its own bench), q_vctl from
VOUT, q_vrm from the replica reference (fed from VOUT), q_vin from VIN (the level shifter's cascode
bias). The position's source node gives or takes q_sw; it is the converter's own node and is left
out here (the flying caps' charge balance carries it). A state's drive loss is the sum over the
positions it toggles, in all eight units, of that energy times its f_SW; the static current of the
positions it holds on, and the off current of the others, are added.
"""
from __future__ import annotations

from pathlib import Path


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
    by = {p.name: p for p in sz.positions}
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


__all__ = ["cycle_energy", "static_power", "drive_loss", "kind_of"]
