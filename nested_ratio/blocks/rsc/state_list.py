"""The state list the state machine walks: ordered (configuration, division) entries chosen for
efficiency as well as for Eq. 14 (Urso et al. 2020, "A Switched-Capacitor DC-DC Converter Powering an
LC Oscillator to Achieve 85% System Peak Power Efficiency and -65 dBc Spurious Tones", abstract and
Sec. II.D: the state machine sets the conversion ratio and the switching frequency; brief: f_SW =
20 MHz / 1, 2, 4).

The walk. Once a cycle of the state machine the window comparators move it one entry up when VOUT is
below the window, one down when above, and leave it inside. From any entry and any (VIN, IL) of the
range the walk must come to rest inside the window in every process case. VOUT of an entry is affine
in (VIN, IL) (Eq. 1), so a step between two entries is bilinear and its extremes lie at the range's
four corners: with every step positive and below 0.1 VOUT at the four corners in every case (Eq. 14
taken at all four corners, sizing.eq14), the lowest entry under the window's top at VIN max / IL min
and the highest over its bottom at VIN min / IL max, VOUT rises along the list at every point and
some entry lies inside, so the walk rests on the first one it meets. check_walk() runs the walk
itself, from every entry at every point of the grid in every case.

Efficiency at a point. Where two entries lie inside the window the walk may rest on either (which one
depends on where it came from), so the list's efficiency at a point is the worst of the entries
inside there (loss_model.py, nominal case). Objective: the highest worst case over the VIN x IL grid,
then the highest mean over it.

The chooser. Candidates: every configuration of the cell at every division. An entry's weight is its
worst efficiency over the grid points where it lies inside the window. A bottleneck path over the
candidates (in order of VOUT at the range's centre; an edge a -> b where the step keeps `margin` from
both of Eq. 14's bounds at all four corners in every case) gives the best worst case. Among the paths
whose entries all reach it, a longest path maximises the grid's sum of resting efficiencies, counted
per entry and corrected per consecutive pair (exact wherever at most two entries share a point).
evaluate() then computes the list's figures exactly.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ...errors import NestedError
from . import loss_model

CASE_ORDER = ("nom", "high", "low")
MIN_GRID = (19, 7)     # VIN x IL: the fewest points the list's efficiency is judged on


@dataclass(frozen=True)
class Grid:
    vin: tuple
    il: tuple

    @classmethod
    def of(cls, ld, n_vin: int, n_il: int) -> "Grid":
        if n_vin < 2 or n_il < 2:
            raise NestedError(f"the efficiency grid needs at least 2 x 2 points, got {n_vin} x {n_il}")
        return cls(tuple(float(x) for x in np.linspace(ld.vin_min, ld.vin_max, n_vin)),
                   tuple(float(x) for x in np.linspace(ld.il_min, ld.il_max, n_il)))

    @property
    def shape(self) -> tuple[int, int]:
        return len(self.vin), len(self.il)


@dataclass
class Table:
    """Per candidate and grid point (nominal case): VOUT, efficiency, inside the window."""
    states: list
    grid: Grid
    vout: np.ndarray          # [n, vin, il]
    eta: np.ndarray
    inside: np.ndarray        # bool
    fixed: np.ndarray         # [n, vin]: drive + plates + junctions + control (W)


def table(ctx: "loss_model.Context", states: list, grid: Grid, ld) -> Table:
    n, (nv, ni) = len(states), grid.shape
    vin = np.array(grid.vin)[:, None]
    il = np.array(grid.il)[None, :]
    vout = np.empty((n, nv, ni))
    eta = np.empty((n, nv, ni))
    fixed = np.empty((n, nv))
    for k, s in enumerate(states):
        for a, v in enumerate(grid.vin):
            t = loss_model.terms(ctx, s, v, 0.0)
            fixed[k, a] = t["drive"] + t["plates"] + t["junctions"] + t["control"]
        vo = float(s.cr) * vin - s.r_s("nom") * il
        vout[k] = vo
        eta[k] = vo * il / (float(s.cr) * vin * il + fixed[k][:, None])
    inside = (vout >= ld.lo) & (vout <= ld.hi)
    return Table(states, grid, vout, eta, inside, fixed)


# ---------------------------------------------------------------------------------------------
# the walk


def walk(states: list, vin: float, il: float, case: str, start: int, ld) -> int | None:
    """Where the walk from entry `start` comes to rest at (vin, il) in `case`: the entry's position in
    the list, or None if it leaves the list's ends or does not rest within len(states) moves."""
    k = start
    for _ in range(len(states) + 1):
        v = states[k].vout(vin, il, case)
        if v < ld.lo:
            k += 1
        elif v > ld.hi:
            k -= 1
        else:
            return k
        if not 0 <= k < len(states):
            return None
    return None


def check_walk(states: list, grid: Grid, ld) -> list[str]:
    """Every (point, case, start) of the grid where the walk does not come to rest inside the window."""
    bad = []
    for case in CASE_ORDER:
        for v in grid.vin:
            for i in grid.il:
                for s in range(len(states)):
                    if walk(states, v, i, case, s, ld) is None:
                        bad.append(f"{case} VIN {v:.4g} V IL {i * 1e6:.4g} uA from entry {s + 1}")
    return bad


def check_list(states: list, grid: Grid, ld, margin: float) -> list[str]:
    """Everything a list must hold, each miss a line: every step `margin` from Eq. 14's bounds at the
    four corners in every case (monotonic and fine enough), both ends `margin` inside the window,
    and the walk at rest inside from every entry at every grid point in every case (check_walk)."""
    bad = []
    for k, (a, b) in enumerate(zip(states, states[1:]), 1):
        m = step_margins(a, b, ld)
        if m["margin"] < margin:
            bad.append(f"step {k} -> {k + 1}: {m['step_min'] * 1e3:.1f}..{m['step_max'] * 1e3:.1f} mV, margin "
                       f"{m['margin'] * 1e3:.1f} mV < {margin * 1e3:.1f} mV")
    lo, hi = end_margins(states, ld)
    if lo < margin:
        bad.append(f"entry 1 is {lo * 1e3:.1f} mV under the window's top at VIN max / IL min (< {margin * 1e3:.1f} mV)")
    if hi < margin:
        bad.append(f"entry {len(states)} is {hi * 1e3:.1f} mV over the window's bottom at VIN min / IL max "
                   f"(< {margin * 1e3:.1f} mV)")
    return bad + check_walk(states, grid, ld)


def step_margins(a, b, ld) -> dict:
    """The step a -> b at the four corners in every case: its least and largest value, and its margin
    from Eq. 14's bounds (min(step_min, 0.1 VOUT - step_max))."""
    from .sizing import eq14
    e = [eq14(float(a.cr), a.r_s(k), float(b.cr), b.r_s(k), ld) for k in CASE_ORDER]
    return {"step_min": min(x["step_min"] for x in e), "step_max": max(x["step_max"] for x in e),
            "margin": min(x["margin"] for x in e)}


def end_margins(states: list, ld) -> tuple[float, float]:
    """(the lowest entry's distance below the window's top at VIN max / IL min, the highest's above
    its bottom at VIN min / IL max), each the worst over the cases."""
    lo = min(ld.hi - states[0].vout(ld.vin_max, ld.il_min, k) for k in CASE_ORDER)
    hi = min(states[-1].vout(ld.vin_min, ld.il_max, k) - ld.lo for k in CASE_ORDER)
    return lo, hi


# ---------------------------------------------------------------------------------------------
# the figures of a list


def evaluate(tab: Table, picks: list[int], ld) -> dict:
    """A list's efficiency on the grid: at each point the worst entry inside the window (nominal
    case); its peak and where it falls (VIN, IL, and the entry resting there: its place in `picks`,
    from 1), the minimum over VIN at IL max and at IL min, the grid's mean, per VIN at IL max and IL
    min; and the points where no entry is inside (none, for a list that passes check_walk)."""
    eta = tab.eta[picks]
    inside = tab.inside[picks]
    masked = np.where(inside, eta, np.inf)
    worst = masked.min(axis=0)
    empty = ~inside.any(axis=0)
    worst = np.where(empty, np.nan, worst)
    ok = worst[~np.isnan(worst)]
    at_hi, at_lo = worst[:, -1], worst[:, 0]
    if ok.size:
        a, b = np.unravel_index(int(np.nanargmax(worst)), worst.shape)
        peak_at = {"vin": tab.grid.vin[a], "il": tab.grid.il[b], "entry": int(masked[:, a, b].argmin()) + 1}
    else:
        peak_at = {"vin": float("nan"), "il": float("nan"), "entry": 0}
    return {"peak": float(ok.max()) if ok.size else float("nan"), "peak_at": peak_at,
            "min": float(ok.min()) if ok.size else float("nan"),
            "mean": float(ok.mean()) if ok.size else float("nan"),
            "min_at_il_max": float(np.nanmin(at_hi)), "min_at_il_min": float(np.nanmin(at_lo)),
            "at_il_max": [float(x) for x in at_hi], "at_il_min": [float(x) for x in at_lo],
            "empty_points": int(empty.sum()), "grid": [len(tab.grid.vin), len(tab.grid.il)],
            "resting": worst}


def headline(ev: dict, ld) -> dict:
    """The list's efficiency as `nested size` states it first: evaluate()'s figures (the same the
    list's table prints), refused when any is not a number or some grid point has no entry inside
    (the minima would then leave that point out)."""
    if ev["empty_points"]:
        raise NestedError(f"{ev['empty_points']} points of the {ev['grid'][0]} x {ev['grid'][1]} grid have no entry "
                          "inside the window: the list's efficiency is not defined there")
    keys = ("peak", "min_at_il_max", "min_at_il_min", "min", "mean")
    bad = [f"{k} {ev[k]}" for k in keys if not np.isfinite(ev[k]) or not 0 < ev[k] < 1]
    # a point whose resting entry's efficiency is not a number drops out of max and min unseen
    unknown = int(np.isnan(ev["resting"]).sum()) - ev["empty_points"]
    if unknown:
        bad.append(f"{unknown} grid points without a number")
    if bad or not ev["peak_at"]["entry"]:
        raise NestedError(f"the list's efficiency is not a figure ({', '.join(bad) or 'no peak'}): a loss term could "
                          "not be counted")
    return {k: ev[k] for k in keys} | {"peak_at": dict(ev["peak_at"]), "grid": list(ev["grid"]),
                                       "il_max": ld.il_max, "il_min": ld.il_min}


def best_possible(tab: Table) -> dict:
    """What any mix of candidates could give (a bound for lists switched by a load bit): at each point
    the best candidate inside the window."""
    best = np.where(tab.inside, tab.eta, -np.inf).max(axis=0)
    return {"min": float(best.min()), "mean": float(best.mean()), "peak": float(best.max())}


# ---------------------------------------------------------------------------------------------
# the chooser


@dataclass
class Choice:
    picks: list                       # indices into the table's states, in list order
    worst: float                      # the bottleneck the chooser found
    figures: dict = field(default_factory=dict)


def _edges(states: list, ld, margin: float) -> np.ndarray:
    """ok[a, b]: the step a -> b keeps `margin` from Eq. 14's bounds at the four corners, every case."""
    cr = np.array([float(s.cr) for s in states])
    limit = ld.step_max * ld.vout
    ok = np.ones((len(states), len(states)), dtype=bool)
    for case in CASE_ORDER:
        r = np.array([s.r_s(case) for s in states])
        for v, i in ld.corners:
            vo = cr * v - r * i
            step = vo[None, :] - vo[:, None]
            ok &= (step >= margin) & (limit - step >= margin)
    return ok


def choose(tab: Table, ld, margin: float) -> Choice:
    """The list with the best worst-case efficiency, then the best (pair-corrected) mean; see the
    module's doc. Raises NestedError when no list meets Eq. 14 with the margin."""
    states = tab.states
    n = len(states)
    centre = ((ld.vin_min + ld.vin_max) / 2, (ld.il_min + ld.il_max) / 2)
    order = sorted(range(n), key=lambda k: (states[k].vout(*centre), k))
    ok = _edges(states, ld, margin)
    start = np.array([min(ld.hi - s.vout(ld.vin_max, ld.il_min, c) for c in CASE_ORDER) >= margin for s in states])
    end = np.array([min(s.vout(ld.vin_min, ld.il_max, c) - ld.lo for c in CASE_ORDER) >= margin for s in states])
    weight = np.where(tab.inside, tab.eta, np.inf).reshape(n, -1).min(axis=1)
    # 1: the bottleneck
    best = np.full(n, -np.inf)
    for j in order:
        b = weight[j] if start[j] else -np.inf
        for i in order:
            if i == j:
                break
            if ok[i, j] and best[i] > -np.inf:
                b = max(b, min(best[i], weight[j]))
        best[j] = b
    tops = [best[j] for j in range(n) if end[j] and best[j] > -np.inf]
    if not tops:
        raise NestedError(f"no list of the {n} candidates meets Eq. 14 with {margin * 1e3:.0f} mV of margin "
                          "at the four corners in every case")
    worst = max(tops)
    # 2: among entries that reach the bottleneck, the best pair-corrected sum of resting efficiencies
    allowed = weight >= worst * (1 - 1e-12)
    eta = np.where(tab.inside, tab.eta, 0.0).reshape(n, -1)
    ins = tab.inside.reshape(n, -1)
    node = eta.sum(axis=1)
    score = np.full(n, -np.inf)
    length = np.zeros(n, dtype=int)
    prev = np.full(n, -1)
    for j in order:
        if not allowed[j]:
            continue
        if start[j]:
            score[j], length[j] = node[j], 1
        for i in order:
            if i == j:
                break
            if not (ok[i, j] and allowed[i] and score[i] > -np.inf):
                continue
            both = ins[i] & ins[j]
            pair = float(np.maximum(eta[i], eta[j])[both].sum()) if both.any() else 0.0
            cand = score[i] + node[j] - pair
            if cand > score[j] + 1e-12 or (abs(cand - score[j]) <= 1e-12 and length[i] + 1 < length[j]):
                score[j], length[j], prev[j] = cand, length[i] + 1, i
    ends = [j for j in range(n) if end[j] and allowed[j] and score[j] > -np.inf]
    j = max(ends, key=lambda k: (score[k], -length[k], -k))
    path = []
    while j >= 0:
        path.append(int(j))
        j = prev[j]
    path.reverse()
    return Choice(path, float(worst))


def entries_table(picks_states: list, ld) -> list[dict]:
    """Per entry of a list: its CR, configuration, f_SW, R_S over the cases, VOUT at the four corners
    (nominal) and the step to the next entry (least, largest, margin over every case and corner)."""
    rows = []
    for k, s in enumerate(picks_states):
        nxt = step_margins(s, picks_states[k + 1], ld) if k + 1 < len(picks_states) else None
        rows.append({"entry": k + 1, "cr": str(s.cr), "cr_value": float(s.cr), "config": s.config.name,
                     "division": s.division, "f_sw": s.f_sw,
                     "r_s": {c: s.r_s(c) for c in CASE_ORDER},
                     "vout": {f"{v:g}V_{i * 1e6:g}uA": s.vout(v, i) for v, i in ld.corners},
                     "step": nxt})
    return rows


def entry_terms(ctx, states: list, vin: float, il: float) -> list[dict]:
    """Every loss term of every entry at one (vin, il), nominal case (W)."""
    return [loss_model.terms(ctx, s, vin, il) for s in states]


# ---------------------------------------------------------------------------------------------
# the whole selection, as `nested size` runs it


def step_margin(ld) -> float:
    """V a step keeps from both of Eq. 14's bounds, and the list's ends from the window's: a window
    threshold off by the comparators' 3-sigma offset (spec row comparator_offset_3sigma) moves the
    window's edge by as much."""
    from ...spec import load as load_spec
    return float(load_spec("rsc").row("comparator_offset_3sigma").max)


def space_context(ld, design: dict) -> "loss_model.Context":
    """The loss model's context with every position drawn as the whole cell space would need it (the
    chooser's view, before the list is known; the list's own positions are a subset, drawn the same
    or smaller)."""
    from . import sizing as S
    from .topology import charge_flow, enumerate_configs
    every = [S.State(c, charge_flow(c), 1, 1.0, {}) for c in enumerate_configs(design["topology"]["space"])]
    return loss_model.Context.of(design, ld, S.switch_stress(every, ld, design["switch"]))


def select(ld, design: dict, c_tot: dict, r_on: dict, grid: str = "grid") -> dict:
    """Choose the list: {"entries": [State, index = its place], "choice", "table", "grid", "margin"}."""
    from dataclasses import replace
    from . import sizing as S
    sl = design["state_list"]
    if grid not in ("grid", "grid_full"):
        raise NestedError(f"grid {grid!r}: design.toml [state_list] has 'grid' and 'grid_full'")
    g = Grid.of(ld, *sl[grid])
    if g.shape[0] < MIN_GRID[0] or g.shape[1] < MIN_GRID[1]:
        raise NestedError(f"design.toml [state_list] {grid} {list(g.shape)}: the efficiency is judged on at least "
                          f"{MIN_GRID[0]} x {MIN_GRID[1]} VIN x IL points")
    clk = design["clock"]
    cands = S.candidates(design["topology"]["space"], c_tot, r_on, clk["f_in"], clk["divisions"],
                         every_config=True)
    tab = table(space_context(ld, design), cands, g, ld)
    margin = step_margin(ld)
    ch = choose(tab, ld, margin)
    entries = [replace(cands[k], index=n + 1) for n, k in enumerate(ch.picks)]
    return {"entries": entries, "choice": ch, "table": tab, "grid": g, "margin": margin}


def reference_points(design: dict, ld) -> list[tuple[float, float]]:
    """Where each entry's terms are printed and the ideal-switch bench checks them: the bench's VIN
    at the two ends of the IL range."""
    v = float(design["bench"]["vin"])
    return [(v, ld.il_min), (v, ld.il_max)]


def figures(sz, listed: dict) -> dict:
    """Everything `nested size` prints and writes of the chosen list, beside the Eq. 14 table's figures
    on the same grid with the same model (the sized positions' kinds)."""
    ld, g = sz.load, listed["grid"]
    ctx = loss_model.Context.of(sz.design, ld, sz.positions)
    entries = listed["entries"]
    mine = evaluate(table(ctx, entries, g, ld), list(range(len(entries))), ld)
    today = evaluate(table(ctx, sz.states, g, ld), list(range(len(sz.states))), ld)
    return {"entries": entries, "rows": entries_table(entries, ld), "grid": g, "margin": listed["margin"],
            "chooser_worst": listed["choice"].worst, "list": mine, "eq14_table": today,
            "bound": best_possible(listed["table"]), "candidates": len(listed["table"].states),
            "failures": check_list(entries, g, ld, listed["margin"]),
            "walk_failures_eq14_table": check_walk(sz.states, g, ld),
            "end_margins": end_margins(entries, ld), "reset": entries[-1],
            "terms": {f"{v:g}V_{i * 1e6:g}uA": entry_terms(ctx, entries, v, i) for v, i in reference_points(sz.design, ld)}}


def as_dict(fig: dict) -> dict:
    """The figures as JSON can hold them."""
    def clean(ev):
        return {k: v for k, v in ev.items() if k != "resting"}
    return {"entries": fig["rows"], "grid": {"vin": list(fig["grid"].vin), "il": list(fig["grid"].il)},
            "margin_v": fig["margin"], "chooser_worst": fig["chooser_worst"], "list": clean(fig["list"]),
            "eq14_table": clean(fig["eq14_table"]), "bound_any_mix": fig["bound"], "candidates": fig["candidates"],
            "failures": fig["failures"], "walk_failures_eq14_table": fig["walk_failures_eq14_table"],
            "end_margins_v": list(fig["end_margins"]),
            "reset_entry": {"entry": fig["reset"].index, "cr": str(fig["reset"].cr), "config": fig["reset"].config.name,
                            "f_sw": fig["reset"].f_sw},
            "terms_w": fig["terms"]}
