"""Every loss of one (configuration, f_SW) entry of the converter at one (VIN, IL): the terms the
state list is chosen on (state_list.py), each counted from a measurement of the library's own cells.

Converter level (all eight interleaved units), nominal case, W:
- conduction: R_S IL^2, Eqs. 6-8 (urso2020 Sec. II.C; VOUT = CR VIN - R_S IL, Eq. 1).
- drive: every position the entry toggles, in every unit, once a period: the charge its driver takes
  from vh, vrep, vdd_ctl and VIN a cycle (prims/switch/drive_table.py: the switch bench on the
  extracted cell, at the position's own source voltage and VIN), at those rails' voltages (vh = VIN +
  VOUT, vdd_ctl = VOUT); the rail's share (vh and vrep) counted at the drive_rail's efficiency limit,
  as the stage's bench counts it (blocks/rsc_stage/bench.py: eta_rail).
- plates: the flying caps' plate parasitics from the stage's extraction (blocks/rsc_stage/losses.json:
  every plate's capacitance to the quiet nets and between the two caps' plates, alpha of the bottom
  plates among them), each stage at its own plates' swings, C dV^2 a cycle.
- junctions: the rest of the stage's no-load loss (the switches' p-well/deep-n-well junctions and the
  drivers' lower plates, which charge from the switches' sources: the stage's measured energy with no
  load less the plates' share), per mode as measured, scaled by each stage's span squared.
- control: what runs whatever the entry: the design's budget lines (design.toml [power_budget]) for
  the comparators, the state machine, the clock and the non-overlap generators (the drivers' own line
  is the drive term, measured).

P_in = CR VIN IL + drive + plates + junctions + control; efficiency = VOUT IL / P_in.
"""
from __future__ import annotations

import math
from contextvars import ContextVar
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ...errors import NestedError
from ..rsc_stage import losses as stage_losses
from .topology import network

TERMS = ("conduction", "drive", "plates", "junctions", "control")
# the budget lines the drive term does not measure (design.toml [power_budget]; `drivers` is measured)
CONTROL_LINES = ("comparators", "fsm", "clock", "noc")
# the switch cells whose driver charge is measured, by the kind a sizing position is drawn as
DRIVEN_KINDS = {"nfet_01v8": "single", "nfet_01v8 x2": "b2b"}


PACKAGE = Path(__file__).resolve().parents[2]


# the drive table the drive term reads: None for the committed one (prims/switch/drive_table.py), or
# another file, set in one thread's context only (a test's copy; the session's other threads keep
# reading the committed table); what is computed from it is cached under the file's name
DRIVE_CHARGES: ContextVar = ContextVar("drive_charges", default=None)


def drive_charges_path() -> Path:
    from ...prims.switch import drive_table
    return Path(DRIVE_CHARGES.get() or drive_table.COMMITTED)


def drive_charges(path: Path | None = None) -> dict:
    """The switch cells' drive charges (prims/switch/drive_table.py), refused in one line when the file
    is missing or is not a complete table of finite charges: the drive term is the converter's largest
    loss, so a table that cannot be read stops the efficiency rather than leaving the term out."""
    from ...prims.switch import drive_table
    path = Path(path or drive_charges_path())
    again = ("`python -m nested_ratio.prims.switch.drive_table <single build> <b2b build>` writes it from two "
             "built switch cells")
    try:
        tab = drive_table.load(path)
    except ValueError as e:     # json.JSONDecodeError and UnicodeDecodeError both are
        raise NestedError(f"{path} is not JSON ({e}): {again}") from None
    bad = _drive_table_faults(tab, drive_table.CHARGES)
    if bad:
        raise NestedError(f"{path} is not a drive charge table ({bad}): {again}")
    return tab


def _drive_table_faults(tab, charges: tuple) -> str:
    """The first fault of a drive table, or "": every drawn kind the drive term reads has a point at
    every (VIN, source fraction) of its grid (charges_at interpolates between them), each with finite
    numbers, a positive vrep and a positive charge from vh (a driver that takes none was not measured)."""
    if not isinstance(tab, dict) or not isinstance(tab.get("points"), dict):
        return "no 'points' table"
    keys = ("vin", "vs_fraction", "vrep") + tuple(charges)
    for kind in sorted(set(DRIVEN_KINDS.values())):
        pts = tab["points"].get(kind)
        if not isinstance(pts, list) or not pts:
            return f"no points for the {kind!r} cell"
        for p in pts:
            if not isinstance(p, dict) or any(k not in p for k in keys):
                return f"a {kind!r} point lacks one of {', '.join(keys)}"
            if any(isinstance(p[k], bool) or not isinstance(p[k], (int, float)) or not math.isfinite(p[k])
                   for k in keys):
                return f"a {kind!r} point holds a value that is not a finite number: {p}"
            if p["vrep"] <= 0 or p["q_vh"] <= 0:
                return f"a {kind!r} point at VIN {p['vin']:g} V has vrep or q_vh not above zero"
        at = {(p["vin"], p["vs_fraction"]) for p in pts}
        vins, fracs = {v for v, _ in at}, {x for _, x in at}
        if len(at) != len(pts) or len(at) != len(vins) * len(fracs):
            return f"the {kind!r} points are not one complete VIN x source-fraction grid"
    return ""


def _tables():
    return _tables_of(drive_charges_path())


@lru_cache(maxsize=None)
def _tables_of(drive_path: Path):
    from ..rsc_stage import bench as stage_bench
    return drive_charges(drive_path), stage_losses.load(), float(stage_bench.converter()["eta_rail"])


def sources() -> dict:
    """{term of TERMS: what the model counts it from}, the files named from the package's folder."""
    def rel(p):
        p = Path(p).resolve()
        return str(p.relative_to(PACKAGE)) if p.is_relative_to(PACKAGE) else str(p)
    stage = rel(stage_losses.COMMITTED)
    return {"conduction": "R_S IL^2, Eqs. 6-8",
            "drive": f"the drivers' measured charges, {rel(drive_charges_path())}, the rail's share at the drive "
                     "rail's efficiency limit",
            "plates": f"the flying caps' plate parasitics, {stage}",
            "junctions": f"the switches' junctions, the rest of the stage's measured no-load loss, {stage}",
            "control": f"blocks/rsc/design.toml [power_budget] {', '.join(CONTROL_LINES)}"}


@dataclass(frozen=True)
class Context:
    """What the model needs of a sizing: the positions' kinds and every unit count and budget."""
    units: int
    vout: float
    kinds: tuple           # (position name, drawn kind: sizing.Position.kind) of the used positions
    control_w: float

    @classmethod
    def of(cls, design: dict, ld, positions: list) -> "Context":
        """From the design, the load and the switch positions (sizing.switch_stress) as drawn."""
        budget = design["power_budget"]
        missing = [k for k in CONTROL_LINES if k not in budget]
        if missing:
            raise NestedError(f"design.toml [power_budget] lacks {missing}")
        return cls(units=int(design["topology"]["units"]), vout=ld.vout,
                   kinds=tuple(sorted((p.name, p.kind) for p in positions if p.used)),
                   control_w=sum(budget[k] for k in CONTROL_LINES) * 1e-6)


@lru_cache(maxsize=None)
def source_fraction(cfg, pos: str) -> float:
    """The source voltage (fraction of VIN) a toggled position turns on at: its node voltage while on
    (body on the source, the lower terminal; both terminals are one node while on, at no load)."""
    from .sizing import _on_phases, _terminals
    ph = _on_phases(cfg, pos)
    if len(ph) != 1:
        raise NestedError(f"{cfg.name}: {pos} does not toggle")
    a, _ = _terminals(cfg, pos)
    return float(cfg.node_voltages(ph[0])[a])


def toggled(state) -> list[str]:
    """The positions the entry's network closes in one phase only (topology.network): each driver
    switches once a period, whatever charge its switch carries."""
    return list(_toggled(state.config))


@lru_cache(maxsize=None)
def _toggled(cfg) -> tuple:
    _, sws = network(cfg)
    return tuple(sorted(s.name for s in sws if len(s.phases) == 1))


def drive_energy(ctx: Context, state, vin: float) -> float:
    """J a period of one unit: every toggled position's driver at its source voltage."""
    return _drive_energy(ctx, state.config, float(vin), drive_charges_path())


@lru_cache(maxsize=None)
def _drive_energy(ctx: Context, cfg, vin: float, drive_path: Path) -> float:
    return sum(stage_drive_energy(ctx, cfg, k, vin) for k in (1, 2, 3))


def stage_drive_energy(ctx: Context, cfg, stage: int, vin: float) -> float:
    """J a period of one unit's stage `stage` (1..3): its toggled positions' drivers, each at its own
    source voltage (stage 3's static positions do not toggle)."""
    drv, _, eta_rail = _tables()
    from ...prims.switch import drive_table, energy
    kinds = dict(ctx.kinds)
    e = 0.0
    for pos in _toggled(cfg):
        if not pos.startswith(f"s{stage}."):
            continue
        kind = kinds.get(pos)
        if kind not in DRIVEN_KINDS:
            raise NestedError(f"{cfg.name}: toggled position {pos} is drawn as {kind!r}, whose drive "
                              f"is not measured (measured: {', '.join(DRIVEN_KINDS)})")
        q = drive_table.charges_at(drv, DRIVEN_KINDS[kind], vin, source_fraction(cfg, pos))
        # the switch cells' drive energy a cycle (prims/switch/drive_charges.json), the rail's charges counted at the rail's efficiency
        e += energy.cycle_energy(dict(q, q_vh=q["q_vh"] / eta_rail, q_vrm=q["q_vrm"] / eta_rail),
                                 vin, ctx.vout, q["vrep"])
    return e


def stage_energies(state, vin: float) -> dict:
    """J a period of one unit, all three stages: {"plates", "junctions"} (rsc_stage/losses.py)."""
    return dict(_stage_energies(state.config, float(vin), drive_charges_path()))


@lru_cache(maxsize=None)
def _stage_energies(cfg, vin: float, drive_path: Path) -> tuple:
    _, lt, _ = _tables()
    e = {"plates": 0.0, "junctions": 0.0}
    for k in (1, 2, 3):
        got = stage_losses.stage_energy(lt, cfg, k, vin)
        e["plates"] += got["plates"]
        e["junctions"] += got["rest"]
    return tuple(e.items())


def terms(ctx: Context, state, vin: float, il: float, case: str = "nom") -> dict:
    """{term: W} of TERMS, and p_in, p_out, vout, efficiency, at (vin, il)."""
    f = state.f_sw
    st = stage_energies(state, vin)
    t = {"conduction": state.r_s(case) * il ** 2,
         "drive": ctx.units * f * drive_energy(ctx, state, vin),
         "plates": ctx.units * f * st["plates"],
         "junctions": ctx.units * f * st["junctions"],
         "control": ctx.control_w}
    vout = state.vout(vin, il, case)
    p_in = float(state.cr) * vin * il + sum(v for k, v in t.items() if k != "conduction")
    p_out = vout * il
    return t | {"vout": vout, "p_in": p_in, "p_out": p_out, "efficiency": p_out / p_in if p_in > 0 else 0.0}


def vin_power(ctx: Context, state, vin: float, il: float, case: str = "nom") -> float:
    """What VIN alone delivers in the ideal-switch bench with the parasitics added: the conversion,
    the plates and the junctions (the drive and the control come from other rails)."""
    st = stage_energies(state, vin)
    return float(state.cr) * vin * il + ctx.units * state.f_sw * (st["plates"] + st["junctions"])


def junction_cap(mode: str) -> float:
    """F on each plate of a stage in `mode` that stores the junctions' energy a cycle as the stage
    measured it: e_rest / sum dV^2 over the four plates at the stage bench's swings."""
    _, lt, _ = _tables()
    if mode not in lt["modes"]:
        raise NestedError(f"no measured losses for mode {mode!r}")
    lm = lt["modes"][mode]
    dv, _ = stage_losses.stage_swings(stage_losses.bench_config(mode), 1, lt["vin_v"])
    return lm["e_rest_j"] / sum(v * v for v in dv.values())


def bench_parasitics(state) -> list[tuple[str, str, float]]:
    """The parasitics the model counts, as capacitors of one unit for the ideal-switch bench
    (ideal.py option `parasitics`): every plate's capacitance to the quiet nets (to ground: they do not
    swing) and to the other cap's plates, from the stage's extraction; and the junctions, as
    junction_cap(mode) on each plate of every stage."""
    _, lt, _ = _tables()
    par = lt["parasitics_f"]
    out = []
    for k, mode in enumerate(state.config.modes, 1):
        cj = junction_cap(mode)
        for plate, qs in par["quiet"].items():
            out.append((f"s{k}.{plate}", "gnd", sum(qs.values()) + cj))
        for pair, c in par["between"].items():
            a, b = pair.split("|")
            out.append((f"s{k}.{a}", f"s{k}.{b}", c))
    return out


__all__ = ["TERMS", "CONTROL_LINES", "Context", "terms", "vin_power", "drive_energy", "stage_energies",
           "source_fraction", "toggled", "bench_parasitics", "junction_cap", "stage_drive_energy",
           "drive_charges", "drive_charges_path", "DRIVE_CHARGES", "sources"]
