"""`nested size rsc`: Section II of Urso et al. 2020 as code ("A Switched-Capacitor DC-DC Converter
Powering an LC Oscillator to Achieve 85% System Peak Power Efficiency and -65 dBc Spurious Tones").

Eq. 2 (CR range), Eq. 5 (CR resolution), Eqs. 6-8 (R_S from R_SSL and R_FSL with the charge
multipliers of topology.py), Eq. 14 (resolution and monotonicity of each state step), Eq. 16 (f_opt),
Eq. 19 (W_opt), Eq. 26 (ripple, with the interleaving of the clock plan), and from the chosen states'
node voltages the stress and device type of every switch position.

Conventions: converter-level figures (the eight interleaved units in parallel): C_tot is all the
flying capacitance, R_on the resistance of one switch position with its eight unit switches in
parallel. VOUT = CR * VIN - R_S * IL (Eq. 1). Switches are sized on the devices as drawn: one unit's
device (nf=1 fingers on the kit's grid), its r_on and C_g measured at its own finger width
(solve_drawn, measured_figures), since r_on per um rises as W narrows.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction as F
from pathlib import Path

from ...errors import NestedError
from ...spec import load as load_spec
from .topology import (CELL_SWITCHES, MODES, STATIC_SWITCHES, ChargeFlow, Config, charge_flow,
                       enumerate_configs)

HERE = Path(__file__).resolve().parent
BLOCK = "rsc"


def load_design(path: Path | None = None) -> dict:
    return tomllib.loads((path or HERE / "design.toml").read_text())


def load_paper_case() -> dict:
    return tomllib.loads((HERE / "paper_case.toml").read_text())


@dataclass(frozen=True)
class Load:
    """The operating range and the window the converter must hold (brief; spec.toml)."""
    vin_min: float
    vin_max: float
    vout: float
    il_min: float
    il_max: float
    rs: float                 # the R_S Eq. 2 is evaluated with
    window: float = 0.05      # VOUT +- window * VOUT
    step_max: float = 0.1     # Eq. 14: a step is finer than step_max * VOUT

    def __post_init__(self):
        if not (self.vin_min < self.vin_max):
            raise NestedError(f"VIN range {self.vin_min:g}:{self.vin_max:g} V is reversed or empty")
        if not (self.il_min < self.il_max):
            raise NestedError(f"IL range {self.il_min:g}:{self.il_max:g} A is reversed or empty")
        if self.il_min < 0:
            raise NestedError(f"IL {self.il_min:g} A is negative: the converter only sources current")
        if self.vin_min <= 0 or self.rs < 0:
            raise NestedError("VIN must be positive and R_S not negative")
        if not (0 < self.vout * (1 + self.window) < self.vin_min):
            raise NestedError(f"VOUT {self.vout:g} V (+{self.window:.0%}) is not below the VIN range "
                              f"{self.vin_min:g}:{self.vin_max:g} V: a buck cannot make it")

    @property
    def lo(self) -> float:
        return self.vout * (1 - self.window)

    @property
    def hi(self) -> float:
        return self.vout * (1 + self.window)

    @property
    def corners(self) -> list[tuple[float, float]]:
        """The four (VIN, IL) corners; Eq. 1 is bilinear in them, so every extreme lies here."""
        return [(v, i) for v in (self.vin_min, self.vin_max) for i in (self.il_min, self.il_max)]

    def scaled(self, k: float) -> "Load":
        """The load scaled by k (currents times k, R_S divided by k: the same drops)."""
        return Load(self.vin_min, self.vin_max, self.vout, self.il_min * k, self.il_max * k, self.rs / k,
                    self.window, self.step_max)


RS_EQ2 = 500.0   # ohm: the R_S of the brief's usage line (`nested size rsc ... --rs 500`)


def load_from_spec(vin=None, vout=None, il=None, rs=None) -> Load:
    """A Load whose window and step limit come from spec.toml; ranges default to its operating range."""
    spec = load_spec(BLOCK)
    reg, step = spec.row("vout_regulation"), spec.row("state_step")
    op = spec.operating
    vout = reg.typ if vout is None else vout
    vin = op["vin"] if vin is None else vin
    il = op["il"] if il is None else il
    rs = RS_EQ2 if rs is None else rs
    return Load(vin[0], vin[1], vout, il[0], il[1], rs, window=(reg.max - reg.typ) / reg.typ,
                step_max=step.max / reg.typ)


# ---------------------------------------------------------------------------------------------
# the paper's equations


def eq2_cr_range(ld: Load) -> tuple[float, float]:
    """Eq. 2: the lowest and highest CR the range needs at the given R_S."""
    return ((ld.lo + ld.rs * ld.il_min) / ld.vin_max, (ld.hi + ld.rs * ld.il_max) / ld.vin_min)


def eq5_resolution(ld: Load) -> float:
    """Eq. 5: the CR step that keeps a VOUT step below step_max * VOUT at VIN,max."""
    return ld.step_max * ld.vout / ld.vin_max


def steps_needed(cr_lo: float, cr_hi: float, res: float) -> int:
    return math.ceil((cr_hi - cr_lo) / res - 1e-12)


def r_ssl(cf: ChargeFlow, f_sw: float, c_tot: float) -> float:
    """Eq. 7."""
    return float(cf.rho_norm) / (f_sw * c_tot)


def r_fsl(cf: ChargeFlow, r_on: float) -> float:
    """Eq. 8 (one R_on for every position)."""
    return float(cf.k_fsl) * r_on


def r_s(rssl: float, rfsl: float) -> float:
    """Eq. 6."""
    return math.hypot(rssl, rfsl)


def f_opt(cf: ChargeFlow, c_tot: float, r_on: float) -> float:
    """Eq. 16: rho / R_FSL."""
    return float(cf.rho_norm) / c_tot / r_fsl(cf, r_on)


def w_opt(cf: ChargeFlow, c_tot: float, r_on_unit: float, c_g_unit: float, v_sw: float,
          il_max: float, n: int | None = None) -> float:
    """Eq. 19, in um, for switches of one device (r_on_unit ohm*um, c_g_unit F/um)."""
    k = float(cf.k_fsl)
    rho = float(cf.rho_norm) / c_tot
    n = cf.n_switching if n is None else n
    return (math.sqrt(2) * k**2 * r_on_unit**2 * il_max**2 / (2 * n * c_g_unit * rho * v_sw**2)) ** (1 / 3)


def eq14(cr_a: float, rs_a: float, cr_b: float, rs_b: float, ld: Load) -> dict:
    """Eq. 14 for the step a -> b: its two printed rows, and the step at all four (VIN, IL) corners.

    `resolution` = step_max*VOUT - (VIN,max dCR - dR IL,min) and `monotonicity` = VIN,min dCR - dR IL,max
    are Eq. 14 as printed (both must be > 0). Eq. 14 takes R_S rising with CR; when it falls the
    extremes move to the other load, so `worst_low`/`worst_high` hold the step's smallest value and
    its largest against the limit over all four corners.
    """
    dcr, dr = cr_b - cr_a, rs_b - rs_a
    steps = [v * dcr - dr * i for v, i in ld.corners]
    limit = ld.step_max * ld.vout
    return {
        "resolution": limit - (ld.vin_max * dcr - dr * ld.il_min),
        "monotonicity": ld.vin_min * dcr - dr * ld.il_max,
        "step_min": min(steps),
        "step_max": max(steps),
        "margin": min(min(steps), limit - max(steps)),
    }


# ---------------------------------------------------------------------------------------------
# candidate states and the chosen set


# the three process cases every state is evaluated at: (switch corner, MiM corner). W is sized at the
# slow switch corner; "high" is the highest R_S (slow switches, low MiM C), "low" the lowest.
CASES = {"nom": ("tt", "tt"), "high": ("ss", "ll"), "low": ("ff", "hh")}


@dataclass
class State:
    config: Config
    flow: ChargeFlow
    division: int
    f_sw: float
    r: dict                   # case -> (R_SSL, R_FSL)
    index: int = 0

    @property
    def cr(self) -> F:
        return self.config.cr

    def r_s(self, case: str = "nom") -> float:
        return r_s(*self.r[case])

    @property
    def r_ssl(self) -> float:
        return self.r["nom"][0]

    @property
    def r_fsl(self) -> float:
        return self.r["nom"][1]

    def vout(self, vin: float, il: float, case: str = "nom") -> float:
        return float(self.cr) * vin - self.r_s(case) * il


def best_configs(space: str) -> dict[F, tuple[Config, ChargeFlow]]:
    """For each CR of a space, the configuration with the least SSL, then FSL, then fewest switches."""
    best: dict[F, tuple] = {}
    for cfg in enumerate_configs(space):
        cf = charge_flow(cfg)
        key = (cf.rho_norm, cf.k_fsl, cf.n_switching)
        if cfg.cr not in best or key < best[cfg.cr][2]:
            best[cfg.cr] = (cfg, cf, key)
    return {cr: (c, f) for cr, (c, f, _) in best.items()}


def candidates(space: str, c_tot: dict, r_on: dict, f_in: float, divisions: list[int],
               every_config: bool = False) -> list[State]:
    """Every (CR, division) of a space, each CR by its best configuration (best_configs), or with
    `every_config` every configuration at every division; `c_tot` and `r_on` map each case of CASES to
    its value."""
    if every_config:
        pairs = [(c, charge_flow(c)) for c in enumerate_configs(space)]
    else:
        pairs = [cf for _, cf in sorted(best_configs(space).items())]
    out = []
    for cfg, cf in pairs:
        for d in divisions:
            f = f_in / d
            r = {k: (r_ssl(cf, f, c_tot[k]), r_fsl(cf, r_on[k])) for k in CASES}
            out.append(State(cfg, cf, d, f, r))
    return out


def _edge(a: State, b: State, ld: Load) -> float:
    """Eq. 14 margin of the step a -> b, the worst of the process cases (all states move together)."""
    return min(eq14(float(a.cr), a.r_s(k), float(b.cr), b.r_s(k), ld)["margin"] for k in CASES)


def _start(s: State, ld: Load) -> float:
    """The lowest state must fall to the window's top at VIN,max and IL,min (lowest R_S is worst)."""
    return ld.hi - s.vout(ld.vin_max, ld.il_min, "low")


def _end(s: State, ld: Load) -> float:
    """The highest state must reach the window's bottom at VIN,min and IL,max (highest R_S is worst)."""
    return s.vout(ld.vin_min, ld.il_max, "high") - ld.lo


KEEP = 0.95   # the fewest states whose worst margin is within 1 - KEEP of the best set's


def choose_states(cands: list[State], ld: Load, keep: float = KEEP) -> tuple[list[State], float]:
    """The ordered state set with the largest worst-case margin (Eq. 14 at all four corners, the
    window at the two range ends), then the fewest states within `keep` of that margin.

    A bottleneck path through the candidates sorted by CR (each CR used once).
    """
    cands = sorted(cands, key=lambda s: (s.cr, s.division))
    n = len(cands)
    if not n:
        raise NestedError("no candidate states")
    kmax = n
    NEG = -math.inf
    # best[k][j]: (bottleneck, previous index) of a path of k+1 states ending at j
    best = [[(NEG, -1)] * n for _ in range(kmax)]
    for j, s in enumerate(cands):
        best[0][j] = (_start(s, ld), -1)
    edge = [[_edge(cands[i], cands[j], ld) if cands[i].cr < cands[j].cr else NEG for j in range(n)]
            for i in range(n)]
    for k in range(1, kmax):
        row_prev, row = best[k - 1], best[k]
        any_ok = False
        for j in range(n):
            bj = (NEG, -1)
            for i in range(j):
                if row_prev[i][0] == NEG or edge[i][j] == NEG:
                    continue
                v = min(row_prev[i][0], edge[i][j])
                if v > bj[0]:
                    bj = (v, i)
            row[j] = bj
            any_ok |= bj[0] != NEG
        if not any_ok:
            kmax = k
            break
    totals = [(min(best[k][j][0], _end(cands[j], ld)), k, j) for k in range(kmax) for j in range(n)
              if best[k][j][0] != NEG]
    top = max(t for t, _, _ in totals)
    floor = top - abs(top) * (1 - keep)
    t, k, j = min((x for x in totals if x[0] >= floor), key=lambda x: (x[1], -x[0]))
    path = []
    while j >= 0:
        path.append(cands[j])
        j = best[k][j][1]
        k -= 1
    path.reverse()
    for i, s in enumerate(path, 1):
        s.index = i
    return path, t


# ---------------------------------------------------------------------------------------------
# switch positions: stress, device type, width


def positions() -> list[str]:
    return [f"s{i}.{p}" for i in (1, 2, 3) for p in CELL_SWITCHES] + list(STATIC_SWITCHES)


def _terminals(cfg: Config, pos: str) -> tuple[str, str]:
    if pos in STATIC_SWITCHES:
        return STATIC_SWITCHES[pos]
    i, p = pos.split(".")
    t, b, m = cfg.stage_terminals()[int(i[1]) - 1]
    glob = {"T": t, "B": b, "M": m}
    return tuple(glob.get(n, f"{i}.{n}") for n in CELL_SWITCHES[p])


def _on_phases(cfg: Config, pos: str) -> tuple[int, ...]:
    if pos in STATIC_SWITCHES:
        return (1, 2) if pos in cfg.static_on else ()
    i, p = pos.split(".")
    p1, p2, _ = MODES[cfg.modes[int(i[1]) - 1]]
    return tuple(k for k, on in ((1, p in p1), (2, p in p2)) if on)


@dataclass
class Position:
    name: str
    used: bool
    v_on: list = field(default_factory=list)      # node voltage while on (fractions of VIN)
    v_off: list = field(default_factory=list)     # V_a - V_b while off
    v_nodes: list = field(default_factory=list)   # every terminal voltage seen
    switching: bool = False
    device: str = ""
    pair: bool = False        # back-to-back pair (the off voltage changes sign)
    stress: float = 0.0       # V at VIN,max, with the design's body connection
    stress_substrate: float = 0.0   # V at VIN,max if the body were the substrate (GND)
    headroom: float = 0.0     # V: the |V_GS| an nfet gets from the rails 0..VIN at VIN,min
    bootstrap: bool = False   # the rails cannot give the driver's |V_GS|: a bootstrapped supply
    w: float = 0.0            # um, converter level (eight units; a pair's two devices summed)
    nf: int = 0               # nf=1 fingers of one unit's device (each device of a pair)
    w_finger: float = 0.0     # um, one finger as drawn (on the kit's grid; r_on measured at it)

    @property
    def kind(self) -> str:
        """Its drawn kind, the key of its figures: the device, or two back to back (switch_kinds)."""
        return kind_name(self.device, 2 if self.pair else 1)


def switch_stress(states: list[State], ld: Load, sw: dict) -> list[Position]:
    """Per position, from the chosen states' no-load node voltages: stress at VIN,max and device.

    Every position is an nfet: at the driver's |V_GS| the thin pfet's r_on is several times the thin
    nfet's and the thick nfet's more (the measured figures, milestone.md), and that drive above the
    source cannot come from the rails 0..VIN anyway for most positions at VIN,min (`headroom`), so the
    constant-Ron driver needs a supply referenced to the switch's source (bootstrapped) either way.
    Body: `source` (design.toml switch.nfet_body) puts each nfet in its own p-well in deep n-well
    with the body on its source, the lower terminal, as the paper does for its pfets (Sec. III.A):
    the stress is then V_DS off (or the drive), and where V_DS changes sign between states the
    position is two nfets back to back (the paper's SW3). `substrate` ties every body to GND: the
    stress is then the highest terminal voltage. Above `rated_v` the device is nfet_g5v0d10v5.
    """
    drive, rated = sw["drive_vgs"], sw["rated_v"]
    out = []
    for pos in positions():
        p = Position(pos, used=False)
        for s in states:
            ph_on = _on_phases(s.config, pos)
            for k in (1, 2):
                v = s.config.node_voltages(k)
                a, b = _terminals(s.config, pos)
                p.v_nodes += [v[a], v[b]]
                if k in ph_on:
                    p.used = True
                    p.v_on.append(v[a])
                else:
                    p.v_off.append(v[a] - v[b])
            p.switching |= len(ph_on) == 1
        if p.used:
            on_max = float(max(p.v_on))
            offs = [float(x) for x in p.v_off]
            p.headroom = ld.vin_min * (1 - on_max)
            p.bootstrap = p.headroom < drive
            p.stress_substrate = max(ld.vin_max * float(max(p.v_nodes)), ld.vin_max * on_max + drive)
            if sw["nfet_body"] == "source":
                p.pair = bool(offs) and min(offs) < 0 < max(offs)
                p.stress = max(ld.vin_max * max((abs(x) for x in offs), default=0.0), drive)
            elif sw["nfet_body"] == "substrate":
                p.stress = p.stress_substrate
            else:
                raise NestedError(f"switch.nfet_body must be 'source' or 'substrate', not {sw['nfet_body']!r}")
            p.device = "nfet_01v8" if p.stress <= rated else "nfet_g5v0d10v5"
        out.append(p)
    return out


# the devices a position can be (switch_stress), each drawn once per interleaved unit, alone or as two
# back to back; their figures are measured as drawn (measured_figures)
POSITION_DEVICES = ("nfet_01v8", "nfet_g5v0d10v5")
# a finger's width on 10 nm steps: Magic's generator centres the diffusion on the device's origin, so a
# width of an odd number of the kit's 5 nm grid steps is drawn one step wider (seen: 4.265 um drawn as
# 4.27 um; prims/switch records the drawn width); on 10 nm steps the drawn width is the one sized
GRID_UM = 0.010


def kind_name(device: str, series: int) -> str:
    """A drawn kind: the device alone, or `<device> x2` for two back to back (a pair)."""
    return device if series == 1 else f"{device} x{series}"


def switch_kinds() -> dict[str, tuple[str, int]]:
    """{kind: (device, devices in series)}: every switch device alone (the device-type comparison of
    milestone.md), and a back-to-back pair of each device a position can be."""
    from ...kit.unit_figures import SWITCH_DEVICES
    return {kind_name(d, 1): (d, 1) for d in SWITCH_DEVICES} | {kind_name(d, 2): (d, 2) for d in POSITION_DEVICES}


def drawn(figures: dict, kind: str) -> dict:
    """How a kind is drawn: {device, series, nf, w_finger_um} (the same at every corner of figures)."""
    first = next(iter(figures[kind].values()))
    return {k: first[k] for k in ("device", "series", "nf", "w_finger_um")}


def position_r_on(figures: dict, kind: str, corner: str, units: int) -> float:
    """ohm: a position of `kind` at converter level, its drawn devices at `corner` (units in parallel,
    each `series` devices of nf fingers in series)."""
    f = figures[kind][corner]
    return f["series"] * f["r_on_ohm_um"] / (units * f["nf"] * f["w_finger_um"])


def _grid_up(w: float) -> float:
    return round(math.ceil(w / GRID_UM - 1e-6) * GRID_UM, 3)


def unit_device(r_on_ohm_um: float, series: int, sw: dict, units: int) -> tuple[tuple[int, float], float]:
    """((nf, w_finger), need) of one unit's device of a kind for R_on = sw["r_on"] at converter level,
    given the r_on per um of a finger: `need` is the width one device must have (um, off the grid),
    split into the fewest equal fingers no wider than sw["finger_w_max"], each rounded up to the grid."""
    need = series * r_on_ohm_um / (units * sw["r_on"])
    nf = max(1, math.ceil(need / sw["finger_w_max"] - 1e-9))
    return (nf, _grid_up(need / nf)), need


DRAWN_ROUNDS = 10   # rounds of the width solve before it is called unsettled (4 seen at 1.0 V)


def solve_drawn(measure_at, design: dict) -> dict[str, tuple[int, float]]:
    """{kind: (nf, w_finger)}: for every kind of switch_kinds, the unit device on the grid that meets
    R_on at the sizing corner with r_on measured at its own finger width, while a finger one grid step
    narrower misses it with r_on measured at that width.

    r_on per um depends on W, so the width is a fixed point: w -> unit_device(r_on(w)). Each round
    measures every unsettled kind's candidate and its two grid neighbours in one deck
    (`measure_at(widths, round)` -> {(device, w): r_on_ohm_um}); the chain of the update through the
    measured widths then either stops at a width that gives itself, or cycles (take the widest of the
    cycle: its own r_on meets R_on), and that width is kept once the step below it is measured and
    misses; or the chain leaves the measured widths, and the next candidate is a Newton step on the
    measured slope. The first candidate is one finger of the largest width.
    """
    sw, units = design["switch"], design["topology"]["units"]
    from ...kit.devices import device
    kinds = switch_kinds()
    fmax = sw["finger_w_max"]
    for d, _ in kinds.values():
        if fmax < device(d).wmin or abs(_grid_up(fmax) - fmax) > 1e-9:
            raise NestedError(f"switch.finger_w_max {fmax:g} um must be on the {GRID_UM * 1e3:g} nm grid and at "
                              f"least {d}'s minimum width {device(d).wmin:g} um")
    r: dict[tuple[str, float], float] = {}
    cand = {k: fmax for k in kinds}
    out: dict[str, tuple[int, float]] = {}
    for n in range(DRAWN_ROUNDS):
        ask = set()
        for k in set(kinds) - set(out):
            d = kinds[k][0]
            ask |= {(d, w) for w in (round(cand[k] + i * GRID_UM, 3) for i in (-1, 0, 1))
                    if w >= device(d).wmin - 1e-9 and (d, w) not in r}
        if ask:
            r |= {(d, round(w, 3)): v for (d, w), v in measure_at(sorted(ask), n).items()}
        for k in sorted(set(kinds) - set(out)):
            d, series = kinds[k]

            def update(w):      # (nf, w_finger) that r_on measured at w asks for, and the width needed
                return unit_device(r[(d, round(w, 3))], series, sw, units)

            # follow the update through the measured widths (the state is fingers and finger width)
            seen, x = [], update(cand[k])[0]
            while (d, x[1]) in r and x not in seen:
                seen.append(x)
                x = update(x[1])[0]
            if x in seen:
                nf, w = max(seen[seen.index(x):], key=lambda y: y[0] * y[1])
                # settled only when one grid step narrower misses R_on with its own r_on
                wl = round(w - GRID_UM, 3)
                misses = (d, wl) in r and series * r[(d, wl)] / (units * nf * wl) > sw["r_on"]
                if wl < device(d).wmin - 1e-9 or misses:
                    out[k] = (nf, w)
                else:                           # not measured yet, or it meets: look there next round
                    cand[k] = wl if (d, wl) in r else w
                continue
            # it left the measured widths at x: a Newton step on g(w) = need(w) / nf - w from the
            # candidate, the slope from its neighbours (the narrow-width effect: need falls slowly as w
            # grows); where that lands on a width already measured, x itself
            w0, nf = cand[k], x[0]
            nb = [w for w in (round(w0 - GRID_UM, 3), round(w0 + GRID_UM, 3)) if (d, w) in r]
            slope = ((update(nb[1])[1] - update(nb[0])[1]) / nf / (nb[1] - nb[0])) if len(nb) == 2 else 0.0
            if not -1.0 <= slope <= 0.0:    # a bin edge of the models between the neighbours
                slope = 0.0
            nxt = max(_grid_up(w0 - (update(w0)[1] / nf - w0) / (slope - 1)), device(d).wmin)
            cand[k] = x[1] if (d, nxt) in r else nxt
        if len(out) == len(kinds):
            break
    else:
        raise NestedError(f"the drawn switch widths do not settle in {DRAWN_ROUNDS} rounds: "
                          + ", ".join(sorted(set(kinds) - set(out))))
    for k, (nf, wf) in out.items():      # the invariant the rest of the sizing rests on
        d, series = kinds[k]
        assert series * r[(d, wf)] / (units * nf * wf) <= sw["r_on"] * (1 + 1e-9), (k, nf, wf)
    return out


def size_widths(pos: list[Position], figures: dict, units: int) -> None:
    """W of every used position as drawn: `units` unit devices (two a unit for a back-to-back pair),
    each nf fingers of w_finger (measured_figures solved them for R_on at the sizing corner)."""
    for p in pos:
        if p.used:
            d = drawn(figures, p.kind)
            p.nf, p.w_finger = d["nf"], d["w_finger_um"]
            p.w = units * d["series"] * p.nf * p.w_finger


def gate_power(s: State, pos: list[Position], figures: dict, drive: float, corner: str = "tt") -> float:
    """W: Eq. 15's n C_g V_sw^2 f_SW over the switches the state toggles (V_sw = the driver's |V_GS|).

    The driver's supply sits |V_GS| above the switch's source (bootstrapped), so each toggle costs
    C_g W V_sw^2; a back-to-back pair toggles both of its devices (their widths sum to p.w).
    """
    by = {p.name: p for p in pos}
    toggled = {n for n, _ in s.flow.a_s if n not in s.flow.static}
    return sum(figures[by[n].kind][corner]["c_g_f_per_um"] * by[n].w for n in toggled) * drive**2 * s.f_sw


# ---------------------------------------------------------------------------------------------
# clock plan and ripple


def clock_plan(design: dict) -> list[dict]:
    """How the eight units' phases come from the 20 MHz input at each division.

    Both edges of f_in are used, so the phase spacing is always half an input period:
    /1: CLK and its inverse (four units on each); /2: a toggle flop on the rising and one on the
    falling edge, four quadrature phases of f_in/2 (two units each); /4: a two-flop Johnson counter on
    each edge, eight phases of f_in/4 (one unit each). No delay line, no faster clock.
    """
    c = design["clock"]
    units = design["topology"]["units"]
    out = []
    for d in c["divisions"]:
        nph = c["phases"][str(d)]
        f = c["f_in"] / d
        out.append({"division": d, "f_sw": f, "phases": nph, "units_per_phase": units // nph,
                    "spacing_s": 1 / (f * nph),
                    "unit_phase_deg": [360.0 * (u % nph) / nph for u in range(units)]})
    return out


def ripple_estimate(il: float, c_tot: float, f_sw: float, phases: int) -> float:
    """Eq. 26 with interleaving: I_L / (C_fly f_SW), shared by `phases` evenly spaced phase groups."""
    return il / (c_tot * f_sw * phases)


# ---------------------------------------------------------------------------------------------
# the whole sizing


@dataclass
class Sizing:
    load: Load
    design: dict
    figures: dict
    c_mim: dict              # MiM corner -> F of one unit
    c_tot: dict              # case -> F of all flying caps
    r_on: dict               # case -> ohm of one position
    configs: list            # (Config, ChargeFlow) of the whole space, and of the paper's
    states: list
    margin: float
    positions: list
    eq14: list               # per step: Eq. 14 dict
    efficiency_budget_only: tuple   # (eta, state index, vin, il): budget_only_efficiency, not the converter's
    ripple: dict             # state index -> V at IL,max
    power: dict              # state index -> {gate, control} W at VIN,max
    clock: list
    state_list: dict = field(default_factory=dict)   # the list the state machine walks (state_list.select)

    def as_dict(self) -> dict:
        ld = self.load
        return {
            "load": vars(ld) | {"corners": ld.corners},
            "eq2_cr_range": eq2_cr_range(ld), "eq5_resolution": eq5_resolution(ld),
            "cases": {k: {"switch_corner": m, "mim_corner": c} for k, (m, c) in CASES.items()},
            "c_mim_f": self.c_mim, "c_tot_f": self.c_tot, "r_on_ohm": self.r_on, "switch_figures": self.figures,
            "configurations": [_config_dict(c, f) for c, f in self.configs],
            "states": [_state_dict(s, ld) for s in self.states],
            "eq14": self.eq14, "margin_v": self.margin, "step_extremes_v": step_extremes(self),
            "window_gaps": window_gaps(self.states, ld),
            "positions": [_position_dict(p) for p in self.positions],
            "efficiency": efficiency_headline(self),
            "efficiency_budget_only": dict(zip(("eta", "state", "vin", "il"), self.efficiency_budget_only),
                                           label=BUDGET_ONLY),
            "ripple_v": self.ripple, "power_w": self.power, "clock_plan": self.clock,
            "state_list": state_list_dict(self),
        }


def state_list_dict(sz: "Sizing") -> dict:
    from . import state_list as SL
    return SL.as_dict(sz.state_list) if sz.state_list else {}


def _config_dict(c: Config, f: ChargeFlow) -> dict:
    return {"name": c.name, "modes": list(c.modes), "bridge": c.bridge, "sp": c.sp,
            "cr": str(c.cr), "cr_value": float(c.cr), "paper_space": c.in_space("paper"),
            "a_c": [str(x) for x in f.a_c_vector],
            "a_c_physical": {k: str(v) for k, v in f.a_c.items()},
            "a_s": {f"{n}@{k}": str(v) for (n, k), v in sorted(f.a_s.items())},
            "rho_norm": str(f.rho_norm), "k_fsl": str(f.k_fsl), "n_switching": f.n_switching}


def _state_dict(s: State, ld: Load) -> dict:
    return {"index": s.index, "cr": str(s.cr), "config": s.config.name, "division": s.division,
            "f_sw": s.f_sw, "r_ssl": {k: v[0] for k, v in s.r.items()},
            "r_fsl": {k: v[1] for k, v in s.r.items()}, "r_s": {k: s.r_s(k) for k in s.r},
            "vout": {k: {f"{v:g}V_{i * 1e6:g}uA": s.vout(v, i, k) for v, i in ld.corners} for k in s.r}}


def _position_dict(p: Position) -> dict:
    return {"name": p.name, "used": p.used, "device": p.device, "pair": p.pair, "kind": p.kind,
            "nf": p.nf, "w_finger_um": p.w_finger,
            "switching": p.switching, "stress_v": p.stress, "stress_substrate_v": p.stress_substrate,
            "headroom_v": p.headroom,
            "bootstrap": p.bootstrap, "w_um": p.w}


def corner_r_on(figures: dict, kinds: set, units: int) -> dict:
    """R_on of a position in each case of CASES, from the drawn devices of the kinds the positions use:
    the nominal case the mean over the kinds at its switch corner, the high case the largest, the low
    case the smallest (Eq. 8 takes one R_on for every position)."""
    agg = {"nom": lambda x: sum(x) / len(x), "high": max, "low": min}
    return {k: agg[k]([position_r_on(figures, kd, m, units) for kd in sorted(kinds)]) for k, (m, _) in CASES.items()}


def c_total(design: dict, c_mim: float) -> float:
    t = design["topology"]
    return c_mim * design["flying_cap"]["mim_per_cap"] * 2 * t["stages"] * t["units"]


def size(ld: Load, design: dict, figures: dict, c_mim: dict, grid: str = "grid") -> Sizing:
    """Size the converter for `ld` with the design inputs and the measured figures: `figures` the
    switch kinds as drawn, {kind: {corner: {r_on_ohm_um, c_g_f_per_um, device, series, nf,
    w_finger_um}}} (measured_figures), `c_mim` the MiM unit {corner: F}. `grid`: design.toml
    [state_list]'s short grid ("grid") or the full one ("grid_full") the state list is chosen on."""
    sw = design["switch"]
    corner = sw["sizing_corner"]
    units = design["topology"]["units"]
    c_tot = {k: c_total(design, c_mim[cap]) for k, (_, cap) in CASES.items()}
    clk = design["clock"]
    # every kind is drawn for R_on at the sizing corner (measured_figures); at another corner R_on
    # follows the drawn devices of the kinds the positions use, which the chosen states decide:
    # iterate until the set is stable
    used = {kind_name("nfet_01v8", 1)}
    from . import state_list as SL
    for _ in range(3):
        r_on = corner_r_on(figures, used, units)
        cands = candidates(design["topology"]["space"], c_tot, r_on, clk["f_in"], clk["divisions"])
        states, margin = choose_states(cands, ld)
        # the list the state machine walks; the positions serve both it and the Eq. 14 table
        listed = SL.select(ld, design, c_tot, r_on, grid=grid)
        pos = switch_stress(states + listed["entries"], ld, sw)
        now = {p.kind for p in pos if p.used}
        if now == used:
            break
        used = now
    else:
        raise NestedError("the devices of the switch positions do not settle")
    over = {k: position_r_on(figures, k, corner, units) for k in used}
    over = {k: r for k, r in over.items() if not r <= sw["r_on"] * (1 + 1e-9)}
    if over:
        raise NestedError("drawn switches above the R_on target at " + corner + ": "
                          + ", ".join(f"{k} {r:.1f} ohm" for k, r in over.items()) + f" > {sw['r_on']:g} ohm")
    steps = [eq14(float(a.cr), a.r_s(), float(b.cr), b.r_s(), ld) for a, b in zip(states, states[1:])]
    size_widths(pos, figures, units)
    ctrl = sum(design["power_budget"].values()) * 1e-6
    power, ripple = {}, {}
    phases = {int(k): v for k, v in clk["phases"].items()}
    for s in states:
        power[s.index] = {"gate": gate_power(s, pos, figures, sw["drive_vgs"]), "control": ctrl}
        ripple[s.index] = ripple_estimate(ld.il_max, c_tot["high"], s.f_sw, phases[s.division])
    eta = budget_only_efficiency(states, pos, figures, ld, sw["drive_vgs"], ctrl)
    configs = [(c, charge_flow(c)) for c in enumerate_configs(design["topology"]["space"])]
    sz = Sizing(ld, design, figures, c_mim, c_tot, r_on, configs, states, margin, pos, steps,
                eta, ripple, power, clock_plan(design))
    sz.state_list = SL.figures(sz, listed)
    return sz


EFFICIENCY_GRID = (91, 4)   # VIN x IL points the budget-only estimate's peak is sought on
WINDOW_GRID = (46, 16)      # VIN x IL points where some state must sit inside the window


# what the first milestone's estimate is, wherever it is printed: it is not the converter's efficiency
BUDGET_ONLY = ("budget-only estimate (Eq. 15's gate charge and the first milestone's budget lines in place of the "
               "measured drive, plates and junctions; not the converter's efficiency)")


def budget_only_efficiency(states, pos, figures, ld: Load, drive: float, ctrl: float,
                           n_vin: int = EFFICIENCY_GRID[0], n_il: int = EFFICIENCY_GRID[1]) -> tuple:
    """The first milestone's hand estimate (BUDGET_ONLY): the best Eq. 14 state inside the window at
    each (VIN, IL) of a grid (by count), VOUT IL / (CR VIN IL + Eq. 15's gate charge + every budget
    line). (eta, state index, vin, il)."""
    best = (0.0, 0, 0.0, 0.0)
    for a in range(n_vin):
        vin = ld.vin_min + (ld.vin_max - ld.vin_min) * a / (n_vin - 1)
        for b in range(n_il):
            il = ld.il_min + (ld.il_max - ld.il_min) * b / (n_il - 1)
            for s in states:
                vout = s.vout(vin, il)
                if ld.lo <= vout <= ld.hi:
                    p_in = vin * float(s.cr) * il + gate_power(s, pos, figures, drive) + ctrl
                    eta = vout * il / p_in
                    if eta > best[0]:
                        best = (eta, s.index, vin, il)
    return best


def step_extremes(sz: "Sizing") -> dict:
    """Per process case, the smallest and the largest state step over every step of the chosen set and
    all four (VIN, IL) corners, each case at its own R_S (Eq. 14's values)."""
    out = {}
    for k in CASES:
        e = [eq14(float(a.cr), a.r_s(k), float(b.cr), b.r_s(k), sz.load) for a, b in zip(sz.states, sz.states[1:])]
        out[k] = (min(x["step_min"] for x in e), max(x["step_max"] for x in e))
    return out


def range_ends(sz: "Sizing") -> dict:
    """The window's two hard corners: VOUT of the lowest state at VIN,max and IL,min and of the highest
    at VIN,min and IL,max, in every case. {"lowest"|"highest": (state, vin, il, {case: vout})}."""
    ld = sz.load
    out = {}
    for end, s, v, i in (("lowest", sz.states[0], ld.vin_max, ld.il_min),
                         ("highest", sz.states[-1], ld.vin_min, ld.il_max)):
        out[end] = (s, v, i, {k: s.vout(v, i, k) for k in CASES})
    return out


def window_gaps(states: list[State], ld: Load, n_vin: int = WINDOW_GRID[0], n_il: int = WINDOW_GRID[1]) -> dict:
    """Per case, the (VIN, IL) points of an n_vin x n_il grid (by count) where no state sits inside
    the window; every list empty: the window is held everywhere on it."""
    out = {}
    for k in CASES:
        out[k] = []
        for a in range(n_vin):
            vin = ld.vin_min + (ld.vin_max - ld.vin_min) * a / (n_vin - 1)
            for b in range(n_il):
                il = ld.il_min + (ld.il_max - ld.il_min) * b / (n_il - 1)
                if not any(ld.lo <= s.vout(vin, il, k) <= ld.hi for s in states):
                    out[k].append((vin, il))
    return out


# ---------------------------------------------------------------------------------------------
# the paper's own case, through the same code


def topology_range(space: str, cr_lo: float, cr_hi: float) -> tuple[F, F]:
    """The space's CRs that reach Eq. 2's range: the first at or above each end."""
    crs = sorted({c.cr for c in enumerate_configs(space)})
    pick = [next((c for c in crs if c >= x - 1e-12), crs[-1]) for x in (cr_lo, cr_hi)]
    return pick[0], pick[1]


def range_figures(ld: Load, space: str) -> dict:
    """Eqs. 2 and 5, the steps Eq. 5 asks for across Eq. 2's range, and the space's CRs reaching it."""
    lo, hi = eq2_cr_range(ld)
    res = eq5_resolution(ld)
    tlo, thi = topology_range(space, lo, hi)
    return {"cr_min": lo, "cr_max": hi, "resolution": res, "topology_lo": tlo, "topology_hi": thi,
            "steps_needed": steps_needed(lo, hi, res)}


def paper_load(scale: float = 1.0) -> Load:
    pc = load_paper_case()["inputs"]
    return Load(pc["vin"][0], pc["vin"][1], pc["vout"], pc["il"][0], pc["il"][1], pc["rs"]).scaled(scale)


def paper_case() -> dict:
    """The paper's inputs (paper_case.toml) run through this module, beside the paper's figures."""
    pc = load_paper_case()
    inp, fig = pc["inputs"], pc["figures"]
    ld = paper_load()
    configs = enumerate_configs("paper")
    flows = {c: charge_flow(c) for c in configs}
    fig4a, fig4b = (Config(*pc[k]["config"]) for k in ("fig4a", "fig4b"))
    wopt = [w_opt(f, inp["c_fly"], inp["r_on_unit"], inp["c_g_unit"], inp["v_sw"], ld.il_max)
            for c, f in flows.items() if F(1, 2) <= c.cr <= F(8, 9)]
    # the paper's switch: the chosen W at its r_on; states at 20 MHz / 1, 2, 4 in the paper's space
    r_on = inp["r_on_unit"] / fig["w_chosen_um"]
    cases_c = {k: inp["c_fly"] for k in CASES}
    cases_r = {k: r_on for k in CASES}
    cands = candidates("paper", cases_c, cases_r, 20e6, [1, 2, 4])
    states, margin = choose_states(cands, ld)
    return {
        "inputs": inp, "figures": fig, "range": range_figures(ld, "paper"),
        "distinct_crs": len({c.cr for c in configs}), "configurations": len(configs),
        "cr_fig4a": fig4a.cr, "a_c_7_12": flows[fig4a].a_c_vector, "config_7_12": fig4a.name,
        "cr_fig4b": fig4b.cr, "a_c_5_9": flows[fig4b].a_c_vector, "config_5_9": fig4b.name,
        "steps_paper_range": steps_needed(fig["cr_range"][0], fig["cr_range"][1], fig["cr_resolution"]),
        "w_opt_range_um": (min(wopt), max(wopt)), "w_opt_median_um": sorted(wopt)[len(wopt) // 2],
        "eq14_best_margin_v": margin, "eq14_states": [str(s.cr) for s in states],
    }


# ---------------------------------------------------------------------------------------------
# the printed report


def _fr(x) -> str:
    return f"{str(x):>6s} ({float(x):.3f})"


def report(sz: Sizing, paper: dict) -> list[str]:
    ld = sz.load
    space = sz.design["topology"]["space"]
    L = []
    ours, pap, ten = range_figures(ld, space), paper["range"], range_figures(paper_load(0.1), "paper")
    pf = paper["figures"]
    L.append(f"nested size rsc: VIN {ld.vin_min:g}-{ld.vin_max:g} V, VOUT {ld.vout:g} V +-{ld.window:.0%}, "
             f"IL {ld.il_min * 1e6:g}-{ld.il_max * 1e6:g} uA, R_S {ld.rs:g} ohm (Eq. 2)")
    L += headline(sz)
    L.append("")
    L.append("Eqs. 2 and 5 (urso2020 Sec. II.A)        this run         paper inputs     paper load /10   paper says")
    L.append("  (paper inputs: its R_S 50 ohm and IL 0.5-2 mA; paper load /10: IL 50-200 uA with R_S 500 ohm, the "
             "same drops; the paper rounds Eq. 2 to 0.5-0.9, Sec. II.B: 'CR_min is about 0.5')")
    L.append(f"  Eq. 2 CR range                          {ours['cr_min']:.3f}-{ours['cr_max']:.3f}      "
             f"{pap['cr_min']:.3f}-{pap['cr_max']:.3f}      {ten['cr_min']:.3f}-{ten['cr_max']:.3f}      "
             f"{pf['cr_range'][0]:g}-{pf['cr_range'][1]:g}")
    L.append(f"  first CRs of the space at/above them    {float(ours['topology_lo']):.3f}-{float(ours['topology_hi']):.3f}      "
             f"{float(pap['topology_lo']):.3f}-{float(pap['topology_hi']):.3f}      "
             f"{float(ten['topology_lo']):.3f}-{float(ten['topology_hi']):.3f}      {pf['cr_range'][0]:g}-{pf['cr_range'][1]:g}")
    L.append(f"  Eq. 5 CR resolution                     {ours['resolution']:.4f}           {pap['resolution']:.4f}           "
             f"{ten['resolution']:.4f}           {pf['cr_resolution']:g}")
    L.append(f"  steps Eq. 5 needs across Eq. 2          {ours['steps_needed']:<16d} {pap['steps_needed']:<16d} "
             f"{ten['steps_needed']:<16d} {pf['steps_needed']} (= {paper['steps_paper_range']} across its rounded "
             f"{pf['cr_range'][0]:g}-{pf['cr_range'][1]:g})")
    met = paper["eq14_best_margin_v"] > 0
    L.append(f"  states chosen (Eq. 14 met)              {len(sz.states):<16d} "
             f"{(str(len(paper['eq14_states'])) if met else 'none meets'):<16s} {'-':16s} {pf['states']}")
    L.append(f"  distinct CRs of the paper's space       {paper['distinct_crs']} of {paper['configurations']} configurations"
             f" (paper: {pf['configurations_theory']} in theory)")
    L.append("")
    L.append(f"Design ({space} space; design.toml): C_fly {sz.c_tot['nom'] * 1e12:.0f} pF in "
             f"{sz.c_tot['nom'] / sz.c_mim['tt']:.0f} x {sz.design['flying_cap']['device']} "
             f"{sz.design['flying_cap']['mim_w']:g}x{sz.design['flying_cap']['mim_l']:g} um "
             f"({sz.c_mim['tt'] * 1e12:.3f} pF each at tt), R_on {sz.design['switch']['r_on']:g} ohm a position at "
             f"{sz.design['switch']['sizing_corner']}")
    L.append("  cases: " + ", ".join(f"{k} = switches {m}, MiM {c} (R_on {sz.r_on[k]:.0f} ohm, C_fly "
                                    f"{sz.c_tot[k] * 1e12:.0f} pF)" for k, (m, c) in CASES.items()))
    sw, units = sz.design["switch"], sz.design["topology"]["units"]
    cs = tuple(sw["corners"])
    L.append(f"  switch devices as drawn (one unit's device a position, nf=1 fingers of at most {sw['finger_w_max']:g} um, "
             f"each measured at its own width; |V_GS| {sw['drive_vgs']:g} V; {'/'.join(cs)}):")
    L.append(f"    {'kind':18s} {'a unit':>13s}  {'r_on (ohm*um)':>22s}  {'C_g (fF/um)':>17s}  R_on a position (ohm)")
    for k in sz.figures:
        d = drawn(sz.figures, k)
        f = sz.figures[k]
        L.append(f"    {k:18s} {d['nf']:3d} x {d['w_finger_um']:6.3f} um  "
                 + " ".join(f"{f[c]['r_on_ohm_um']:7.0f}" for c in cs) + "  "
                 + " ".join(f"{f[c]['c_g_f_per_um'] * 1e15:5.3f}" for c in cs) + "  "
                 + " ".join(f"{position_r_on(sz.figures, k, c, units):5.1f}" for c in cs))
    L.append("")
    L.append("State table (R in ohm at the nominal case, R_S [low..high] over the cases; VOUT nominal at "
             "VIN/IL corners; Eq. 14 to the next state)")
    hdr = ("  #  CR            configuration     f_SW   R_SSL R_FSL  R_S  [low..high]   "
           + "  ".join(f"{v:g}V/{i * 1e6:g}u" for v, i in ld.corners)
           + "   res    mono   step min..max  W_opt  f_opt")
    L.append(hdr)
    nf = sz.figures["nfet_01v8"]
    for s, e in zip(sz.states, sz.eq14 + [None]):
        w = w_opt(s.flow, sz.c_tot["nom"], nf[sz.design["switch"]["sizing_corner"]]["r_on_ohm_um"],
                  nf["tt"]["c_g_f_per_um"], sz.design["switch"]["drive_vgs"], ld.il_max)
        fo = f_opt(s.flow, sz.c_tot["nom"], sz.r_on["nom"])
        step = ("   (last)" if e is None else
                f"  {e['resolution'] * 1e3:5.1f}  {e['monotonicity'] * 1e3:5.1f}   {e['step_min'] * 1e3:5.1f}..{e['step_max'] * 1e3:5.1f}")
        L.append(f"  {s.index:<2d} {_fr(s.cr)}  {s.config.name:17s} {s.f_sw / 1e6:4.0f}M  {s.r_ssl:5.0f} {s.r_fsl:5.0f} "
                 f"{s.r_s():5.0f} [{s.r_s('low'):4.0f}..{s.r_s('high'):4.0f}]  "
                 + "  ".join(f"{s.vout(v, i):9.3f}" for v, i in ld.corners)
                 + f" {step}  {w:5.1f}u {fo / 1e6:5.1f}M")
    L.append(f"  Eq. 14 margins in mV (res = 0.1 VOUT - step at VIN,max/IL,min; mono = step at VIN,min/IL,max); "
             f"worst over all four corners and cases: {sz.margin * 1e3:.1f} mV")
    ext = step_extremes(sz)
    L.append("  every step at all four corners, per case: "
             + ", ".join(f"{k} {a * 1e3:.1f}..{b * 1e3:.1f} mV" for k, (a, b) in ext.items())
             + f"; over the three cases {min(a for a, _ in ext.values()) * 1e3:.1f}.."
             f"{max(b for _, b in ext.values()) * 1e3:.1f} mV")
    for end, (s, v, i, vo) in range_ends(sz).items():
        L.append(f"  {end} state {s.index} ({s.cr}) at {v:g} V/{i * 1e6:g} uA: VOUT "
                 + ", ".join(f"{k} {x:.3f} V" for k, x in vo.items())
                 + f" (window {ld.lo:.3f}-{ld.hi:.3f} V)")
    gaps = window_gaps(sz.states, ld)
    n_gap = sum(map(len, gaps.values()))
    L.append(f"  window on a {WINDOW_GRID[0]} x {WINDOW_GRID[1]} VIN x IL grid: "
             + ("a state inside at every point, in every case" if not n_gap else
                f"{n_gap} points with no state inside ("
                + ", ".join(f"{k} {len(g)}" for k, g in gaps.items() if g) + ")"))
    L.append("  W_opt (Eq. 19) for nfet_01v8 positions, converter level; f_opt (Eq. 16) at the nominal case")
    L.append("")
    L.append(f"Switch stress at VIN {ld.vin_max:g} V (no-load node voltages of the chosen states; "
             f"nfet body: {sz.design['switch']['nfet_body']}; drive |V_GS| {sz.design['switch']['drive_vgs']:g} V)")
    L.append("  position   device           stress  (body on GND)  drive from 0..VIN,min  W (um)  a unit's device  toggles")
    for p in sz.positions:
        if not p.used:
            continue
        L.append(f"  {p.name:10s} {p.kind:16s} {p.stress:5.2f} V  ({p.stress_substrate:4.2f} V)"
                 f"        {p.headroom:4.2f} V {'bootstrap' if p.bootstrap else '         '}     {p.w:6.1f}  "
                 f"{p.nf:3d} x {p.w_finger:6.3f} um   {'yes' if p.switching else 'static'}")
    unused = [p.name for p in sz.positions if not p.used]
    L.append(f"  not used by any chosen state (not built): {', '.join(unused) if unused else 'none'}")
    L.append("")
    L.append("Clock plan (both edges of the 20 MHz input; spacing = half an input period)")
    for c in sz.clock:
        L.append(f"  /{c['division']}: f_SW {c['f_sw'] / 1e6:g} MHz, {c['phases']} phases x {c['units_per_phase']} units, "
                 f"{c['spacing_s'] * 1e9:g} ns apart; unit phases {', '.join(f'{x:g}' for x in c['unit_phase_deg'])} deg")
    L.append("")
    L.append(f"Ripple at IL {ld.il_max * 1e6:g} uA (Eq. 26 / the clock plan's phases, low-C case; the ideal-switch "
             f"bench holds it with the spec's CL): max "
             f"{max(sz.ripple.values()) * 1e3:.1f} mV; gate power (Eq. 15) {min(p['gate'] for p in sz.power.values()) * 1e6:.1f}"
             f"-{max(p['gate'] for p in sz.power.values()) * 1e6:.1f} uW; control budget "
             f"{next(iter(sz.power.values()))['control'] * 1e6:.1f} uW")
    L.append(budget_only_line(sz))
    L += state_list_report(sz)
    L.append("")
    L.append("Paper case (paper_case.toml through the same code)")
    L.append(f"  a_c at CR 7/12 ({paper['config_7_12']}): [{', '.join(map(str, paper['a_c_7_12']))}]   "
             f"Eq. 9: [{', '.join(pf['a_c_7_12'])}]")
    L.append(f"  a_c at CR 5/9  ({paper['config_5_9']}): [{', '.join(map(str, paper['a_c_5_9']))}]   "
             f"Eq. 10: [{', '.join(pf['a_c_5_9'])}]")
    lo, hi = paper["w_opt_range_um"]
    L.append(f"  W_opt (Eq. 19) over the paper's states 1/2..8/9: {lo:.0f}-{hi:.0f} um (median "
             f"{paper['w_opt_median_um']:.0f} um); the paper chose {pf['w_chosen_um']:g} um")
    L.append(f"  Eq. 14 in the paper's space (W {pf['w_chosen_um']:g} um, 20 MHz / 1, 2, 4): best worst-step "
             f"margin {paper['eq14_best_margin_v'] * 1e3:.1f} mV over the four corners "
             f"({'met' if paper['eq14_best_margin_v'] > 0 else 'NOT met: a 1/18 CR step'})")
    return L


def efficiency_headline(sz: Sizing) -> dict:
    """The converter's efficiency with every measured loss: the state list's figures (state_list.evaluate,
    the same the list's table prints), checked by state_list.headline."""
    from . import state_list as SL
    if not sz.state_list:
        raise NestedError("no state list was chosen: the converter's efficiency with every measured loss is not known")
    return SL.headline(sz.state_list["list"], sz.load)


def headline(sz: Sizing) -> list[str]:
    """What `nested size` states first: the efficiency with every measured loss, what it counts, and
    the budget-only estimate labelled as such beneath it."""
    from . import loss_model
    h = efficiency_headline(sz)
    at = h["peak_at"]
    hi, lo = h["il_max"] * 1e6, h["il_min"] * 1e6
    return [f"Efficiency with every measured loss (the state list, the worst entry the walk may rest on, nominal case, "
            f"{h['grid'][0]} x {h['grid'][1]} VIN x IL grid): peak {h['peak']:.2%} (entry {at['entry']} at VIN "
            f"{at['vin']:.3f} V, IL {at['il'] * 1e6:g} uA), minimum over VIN at {hi:g} uA {h['min_at_il_max']:.2%}, "
            f"at {lo:g} uA {h['min_at_il_min']:.2%}, worst {h['min']:.2%}",
            "  from: " + "; ".join(f"{k} ({v})" for k, v in loss_model.sources().items()),
            "  " + budget_only_line(sz)]


def budget_only_line(sz: Sizing) -> str:
    eta, si, vin, il = sz.efficiency_budget_only
    return (f"{BUDGET_ONLY[0].upper()}{BUDGET_ONLY[1:]}, {EFFICIENCY_GRID[0]} x {EFFICIENCY_GRID[1]} VIN x IL grid: "
            f"{eta:.1%} in state {si} of the Eq. 14 table at VIN {vin:.2f} V, IL {il * 1e6:.0f} uA")


def state_list_report(sz: Sizing) -> list[str]:
    """The chosen state list beside the Eq. 14 table, on the same grid with the same loss model."""
    from . import loss_model
    fig = sz.state_list
    if not fig:
        return []
    ld, g = sz.load, fig["grid"]
    L = ["", f"State list for the state machine (state_list.py): chosen from {fig['candidates']} candidates (every "
         f"configuration of the cell at /1, /2, /4) for the best worst-case efficiency on a {len(g.vin)} x {len(g.il)} "
         f"VIN x IL grid, then the best mean; every step {fig['margin'] * 1e3:.0f} mV from Eq. 14's bounds at the four "
         f"corners in every case (the comparators' 3-sigma offset)"]
    L.append("  #  CR            configuration     f_SW   R_S nom [low..high]   "
             + "  ".join(f"{v:g}V/{i * 1e6:g}u" for v, i in ld.corners) + "   step min..max (mV)  margin")
    for r, s in zip(fig["rows"], fig["entries"]):
        st = r["step"]
        step = "   (last: the reset entry)" if st is None else \
            f"   {st['step_min'] * 1e3:6.1f}..{st['step_max'] * 1e3:5.1f}    {st['margin'] * 1e3:5.1f}"
        L.append(f"  {r['entry']:<2d} {_fr(s.cr)}  {s.config.name:17s} {s.f_sw / 1e6:4.0f}M  {s.r_s():5.0f} "
                 f"[{s.r_s('low'):4.0f}..{s.r_s('high'):4.0f}]  " + "  ".join(f"{x:9.3f}" for x in r["vout"].values()) + step)
    lo, hi = fig["end_margins"]
    L.append(f"  ends: entry 1 {lo * 1e3:.1f} mV under the window's top at VIN {ld.vin_max:g} V/{ld.il_min * 1e6:g} uA, "
             f"entry {len(fig['entries'])} {hi * 1e3:.1f} mV over its bottom at VIN {ld.vin_min:g} V/{ld.il_max * 1e6:g} uA "
             f"(worst case); the walk from every entry at every grid point in every case: "
             + ("rests inside the window" if not fig["failures"] else f"{len(fig['failures'])} failures: {fig['failures'][:3]}"))
    r = fig["reset"]
    L.append(f"  reset entry (the highest ratio, where the start-up block releases the state machine): entry {r.index}, "
             f"CR {r.cr}, {r.config.name}, {r.f_sw / 1e6:g} MHz")
    for key, rows in fig["terms"].items():
        L.append(f"  loss terms at {key.replace('_', ', ')} (uW, nominal case): entry  f_SW  "
                 + "  ".join(f"{t:>10s}" for t in loss_model.TERMS) + "   P_in   VOUT  efficiency")
        for k, t in enumerate(rows, 1):
            L.append(f"    {k:3d} {fig['entries'][k - 1].f_sw / 1e6:5.0f}M  "
                     + "  ".join(f"{t[n] * 1e6:10.2f}" for n in loss_model.TERMS)
                     + f"  {t['p_in'] * 1e6:6.1f}  {t['vout']:.3f}  {t['efficiency']:9.2%}")
    mine, today, bound = fig["list"], fig["eq14_table"], fig["bound"]
    L.append(f"  efficiency across VIN (the worst entry the walk may rest on; nominal case): this list | the Eq. 14 "
             f"table's {len(sz.states)} states")
    L.append(f"    VIN (V)   at {ld.il_max * 1e6:g} uA   at {ld.il_min * 1e6:g} uA  |  at {ld.il_max * 1e6:g} uA   at {ld.il_min * 1e6:g} uA")
    for k, v in enumerate(g.vin):
        L.append(f"    {v:7.3f}   {mine['at_il_max'][k]:8.2%}   {mine['at_il_min'][k]:8.2%}  |  "
                 f"{today['at_il_max'][k]:8.2%}   {today['at_il_min'][k]:8.2%}")
    for name, e in (("this list", mine), ("Eq. 14 table", today)):
        L.append(f"  {name:13s} peak {e['peak']:.2%}, minimum over VIN at {ld.il_max * 1e6:g} uA {e['min_at_il_max']:.2%}, "
                 f"at {ld.il_min * 1e6:g} uA {e['min_at_il_min']:.2%}, worst {e['min']:.2%}, mean {e['mean']:.2%} "
                 f"over the grid")
    L.append(f"  any mix of candidates (the bound for lists switched by a load bit): worst {bound['min']:.2%}, "
             f"mean {bound['mean']:.2%}, peak {bound['peak']:.2%}")
    return L


def to_json(sz: Sizing, paper: dict) -> dict:
    def conv(x):
        if isinstance(x, F):
            return str(x)
        if isinstance(x, dict):
            return {str(k): conv(v) for k, v in x.items()}
        if isinstance(x, (list, tuple)):
            return [conv(v) for v in x]
        return x
    return conv(sz.as_dict() | {"paper_case": paper})


def measured_figures(rundir: Path, design: dict, temp: float | None = None) -> tuple[dict, dict]:
    """The switch devices' r_on and C_g as drawn, at the design's corners and gate drive, and the MiM
    unit's C at the RC corners, measured by ngspice now (kit/unit_figures): none of them is typed in.

    The drawn widths come first (solve_drawn, at the sizing corner), then every kind is measured at
    its own finger width at every corner. {kind: {corner: {r_on_ohm_um, c_g_f_per_um, device, series,
    nf, w_finger_um}}}, {MiM corner: F}. `temp` (C) moves the drawn devices' figures (not the width
    solve, which stays where `nested size` sizes) to another temperature: None is the size model's own
    (kit/unit_figures.toml).
    """
    from concurrent.futures import ThreadPoolExecutor
    from ...kit import unit_figures as uf
    fc, sw = design["flying_cap"], design["switch"]
    corners = tuple(design["switch"]["corners"])
    if sw["sizing_corner"] not in corners:
        raise NestedError(f"switch.sizing_corner {sw['sizing_corner']!r} is not among switch.corners {list(corners)}")
    rundir = Path(rundir)

    def at_sizing_corner(widths, n):
        probes = {uf.Probe(d, w): (d, w) for d, w in widths}
        got = uf.measure(rundir / "mos" / f"solve_{n}", (sw["sizing_corner"],), tuple(probes), sw["drive_vgs"],
                         charge=False)
        return {probes[p]: v[sw["sizing_corner"]]["r_on_ohm_um"] for p, v in got.items()}

    with ThreadPoolExecutor(max_workers=2) as ex:
        mim = ex.submit(uf.measure_mim, rundir / "mim", uf.MIM_CORNERS, fc["mim_w"], fc["mim_l"])
        kinds = switch_kinds()
        solved = solve_drawn(at_sizing_corner, design)
        probe = {k: uf.Probe(kinds[k][0], wf) for k, (_, wf) in solved.items()}
        mos = uf.measure(rundir / "mos" / "drawn", corners, tuple(dict.fromkeys(probe.values())), sw["drive_vgs"],
                         temp=temp)
        figures = {k: {c: dict(mos[probe[k]][c], device=kinds[k][0], series=kinds[k][1], nf=solved[k][0],
                               w_finger_um=solved[k][1]) for c in corners} for k in kinds}
        return figures, mim.result()


def drawn_probes(figures: dict) -> dict:
    """{kind: kit.unit_figures.Probe} of measured_figures' result: the device each kind's figures were
    measured on (for the independent check, tests/test_unit_figures.py)."""
    from ...kit.unit_figures import Probe
    return {k: Probe(drawn(figures, k)["device"], drawn(figures, k)["w_finger_um"]) for k in figures}
