"""The state list the state machine walks (blocks/rsc/state_list.py) and the loss model it is chosen on
(blocks/rsc/loss_model.py), against independent figures:
- the walk itself, run from every entry at every point of the grid in every process case, and just
  past each of its limits (a swapped pair, a missing entry, an end 1 mV outside the window);
- the chooser's bottleneck against an exhaustive search on a small candidate set;
- the efficiency figures recomputed point by point from the loss terms;
- the ideal-switch bench (ideal.py) with the parasitics the model counts, every entry at its own f_SW:
  R_S within 10 %, input power within 5 %, no-load power (plates and junctions) within 10 %; a list
  with two entries swapped, or an f_SW taken as half, fails;
- the drive term against the stage's own measured drive (rsc_stage/losses.json), within 10 % a mode;
- the drive table against the switch bench re-run on the cells CI builds, and against their datasheets.
"""
from __future__ import annotations

import os
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from conftest import REPORT
from nested_ratio.blocks.rsc import ideal, loss_model as LM, sizing as S, state_list as SL
from nested_ratio.errors import NestedError
from nested_ratio.spec import load as load_spec

DESIGN = S.load_design()
TOL_RS = 0.10        # value chosen here: the bench's R_S against the model's
TOL_P_IN = 0.05      # value chosen here: the bench's input power against the model's
TOL_TERM = 0.10      # value chosen here: each term against its independent figure


@pytest.fixture(scope="module")
def sl(rsc_sized):
    return rsc_sized.state_list


@pytest.fixture(scope="module")
def ctx(rsc_sized):
    return LM.Context.of(rsc_sized.design, rsc_sized.load, rsc_sized.positions)


# ---------------------------------------------------------------------------------------------
# the list and its walk


def test_list_walks_and_meets_eq14_everywhere(rsc_sized, sl):
    """Every step keeps the margin (the comparators' 3-sigma offset) from Eq. 14's bounds at the four
    corners in every case, and Eq. 14's two printed rows hold in each case; the ends keep it from the
    window; the walk rests inside from every entry at every grid point in every case."""
    ld = rsc_sized.load
    assert sl["margin"] == load_spec("rsc").row("comparator_offset_3sigma").max
    ents = sl["entries"]
    assert [s.index for s in ents] == list(range(1, len(ents) + 1))
    for a, b in zip(ents, ents[1:]):
        m = SL.step_margins(a, b, ld)
        assert m["margin"] >= sl["margin"], (a.index, m)
        for case in SL.CASE_ORDER:
            e = S.eq14(float(a.cr), a.r_s(case), float(b.cr), b.r_s(case), ld)
            assert e["resolution"] > 0 and e["monotonicity"] > 0, (a.index, case, e)
    lo, hi = SL.end_margins(ents, ld)
    assert lo >= sl["margin"] and hi >= sl["margin"]
    assert sl["failures"] == [] and sl["walk_failures_eq14_table"] == []
    g = sl["grid"]
    assert len(g.vin) >= 19 and len(g.il) >= 7
    assert (g.vin[0], g.vin[-1], g.il[0], g.il[-1]) == (ld.vin_min, ld.vin_max, ld.il_min, ld.il_max)
    # the reset entry is the highest ratio
    assert sl["reset"] is ents[-1] and ents[-1].cr == max(s.cr for s in ents)
    REPORT.append(f"rsc state list: {len(ents)} entries ("
                  + ", ".join(f"{s.cr}@{s.f_sw / 1e6:g}M" for s in ents) + f"); reset entry {ents[-1].index} "
                  f"CR {ents[-1].cr} {ents[-1].config.name}; worst step margin "
                  f"{min(SL.step_margins(a, b, ld)['margin'] for a, b in zip(ents, ents[1:])) * 1e3:.1f} mV; ends "
                  f"{lo * 1e3:.1f} / {hi * 1e3:.1f} mV; walk: {len(SL.CASE_ORDER)} cases x {len(g.vin)} x {len(g.il)} "
                  f"points x {len(ents)} starts, all at rest inside")


def test_walk_catches_each_kind_of_broken_list(rsc_sized, sl):
    """Just past each limit of a list, each kind: two neighbours swapped (a step not monotonic), an
    entry taken out (a step past 0.1 VOUT: the walk also fails), the lowest entry 1 mV above the
    window's top where it must fall under it (the walk fails there; 1 mV inside passes)."""
    ld, g, ents = rsc_sized.load, sl["grid"], sl["entries"]
    k = len(ents) // 2
    swapped = ents[:k] + [ents[k + 1], ents[k]] + ents[k + 2:]
    assert any("margin" in x for x in SL.check_list(swapped, g, ld, sl["margin"]))
    assert SL.check_list(ents, g, ld, sl["margin"]) == []
    gaps = [i for i in range(1, len(ents) - 1)
            if SL.step_margins(ents[i - 1], ents[i + 1], ld)["step_max"] > ld.step_max * ld.vout]
    assert gaps, "no entry whose removal leaves a step past 0.1 VOUT"
    assert SL.check_walk(ents[:gaps[0]] + ents[gaps[0] + 1:], g, ld)
    # the lowest entry's VOUT at VIN max / IL min (its worst case) moved to 1 mV past / inside the top
    first = ents[0]
    v_top = max(first.vout(ld.vin_max, ld.il_min, c) for c in SL.CASE_ORDER)
    at = f"VIN {ld.vin_max:.4g} V IL {ld.il_min * 1e6:.4g} uA"
    for shift, fails in ((ld.hi + 1e-3 - v_top, True), (ld.hi - 1e-3 - v_top, False)):
        bad = [x for x in SL.check_walk([_Shifted(first, shift)] + ents[1:], g, ld) if at in x]
        assert bool(bad) == fails, (shift, bad[:3])


class _Shifted:
    """An entry whose VOUT is moved by a constant (all the walk reads of an entry is its VOUT)."""
    def __init__(self, s, dv):
        self.s, self.dv = s, dv

    def vout(self, vin, il, case="nom"):
        return self.s.vout(vin, il, case) + self.dv


def test_walk_function_rests_moves_and_leaves():
    """walk() on a hand-made list of three entries: rests inside, moves up and down, gives None off
    either end."""
    ld = S.load_from_spec()

    class E:
        def __init__(self, v):
            self.v = v

        def vout(self, vin, il, case):
            return self.v
    lst = [E(0.90), E(0.99), E(1.08)]
    assert SL.walk(lst, 1.8, 1e-4, "nom", 0, ld) == 1
    assert SL.walk(lst, 1.8, 1e-4, "nom", 2, ld) == 1
    assert SL.walk(lst, 1.8, 1e-4, "nom", 1, ld) == 1
    assert SL.walk([E(0.90), E(0.94)], 1.8, 1e-4, "nom", 0, ld) is None
    assert SL.walk([E(1.06), E(1.10)], 1.8, 1e-4, "nom", 1, ld) is None
    # a list that skips the window oscillates: no rest within the count
    assert SL.walk([E(0.94), E(1.06)], 1.8, 1e-4, "nom", 0, ld) is None


# ---------------------------------------------------------------------------------------------
# the chooser and the figures


def test_chooser_bottleneck_is_the_exhaustive_best(rsc_sized, sl):
    """On a small candidate set (the chosen list's entries and their neighbours at the other
    divisions), every ordered subset that meets the edge and end rules is enumerated: no list has a
    better worst entry weight than choose() finds."""
    ld, g = rsc_sized.load, sl["grid"]
    pool, seen = [], set()
    for s in sl["entries"][:6]:
        for d in DESIGN["clock"]["divisions"]:
            if (s.config, d) in seen:
                continue
            seen.add((s.config, d))
            f = DESIGN["clock"]["f_in"] / d
            r = {k: (S.r_ssl(s.flow, f, rsc_sized.c_tot[k]), S.r_fsl(s.flow, rsc_sized.r_on[k])) for k in S.CASES}
            pool.append(S.State(s.config, s.flow, d, f, r))
    # a window made for the pool: the range's VIN cut so that its lowest entries reach both ends
    ld_small = S.Load(1.75, 2.2, ld.vout, ld.il_min, ld.il_max, ld.rs)
    gs = SL.Grid.of(ld_small, 7, 4)
    tab = SL.table(SL.space_context(ld_small, DESIGN), pool, gs, ld_small)
    margin = 0.0
    ch = SL.choose(tab, ld_small, margin)
    ok = SL._edges(pool, ld_small, margin)
    weight = np.where(tab.inside, tab.eta, np.inf).reshape(len(pool), -1).min(axis=1)
    centre = ((ld_small.vin_min + ld_small.vin_max) / 2, (ld_small.il_min + ld_small.il_max) / 2)
    order = sorted(range(len(pool)), key=lambda k: pool[k].vout(*centre))
    best = [-np.inf]

    def extend(path):
        lo, hi = SL.end_margins([pool[k] for k in path], ld_small)
        if lo >= margin and hi >= margin:
            best[0] = max(best[0], min(weight[k] for k in path))
        for k in order[order.index(path[-1]) + 1:]:
            if ok[path[-1], k]:
                extend(path + [k])
    for k in order:
        extend([k])
    assert best[0] > -np.inf
    assert ch.worst == pytest.approx(best[0], rel=1e-12)


def test_efficiency_figures_recomputed_point_by_point(rsc_sized, sl, ctx):
    """evaluate()'s figures for the list against a loop over the grid written out here: at each point
    the worst entry inside the window, from the terms (P_in = CR VIN IL + the non-conduction terms)."""
    ld, g, ents = rsc_sized.load, sl["grid"], sl["entries"]
    worst = np.full((len(g.vin), len(g.il)), np.nan)
    for a, v in enumerate(g.vin):
        for b, i in enumerate(g.il):
            etas = []
            for s in ents:
                t = LM.terms(ctx, s, v, i)
                vout = float(s.cr) * v - s.r_s() * i
                if ld.lo <= vout <= ld.hi:
                    p_in = float(s.cr) * v * i + t["drive"] + t["plates"] + t["junctions"] + t["control"]
                    assert t["conduction"] == pytest.approx(float(s.cr) * v * i - vout * i, rel=1e-9)
                    etas.append(vout * i / p_in)
            worst[a, b] = min(etas)
    e = sl["list"]
    assert e["mean"] == pytest.approx(float(np.mean(worst)), rel=1e-9)
    assert e["min_at_il_max"] == pytest.approx(float(worst[:, -1].min()), rel=1e-9)
    assert e["min_at_il_min"] == pytest.approx(float(worst[:, 0].min()), rel=1e-9)
    assert e["peak"] == pytest.approx(float(worst.max()), rel=1e-9)
    # IL max is the heavier load, not the lighter: the efficiency there is the higher one everywhere
    assert all(x > y for x, y in zip(e["at_il_max"], e["at_il_min"]))
    t = sl["eq14_table"]
    REPORT.append(f"rsc state list efficiency ({len(g.vin)} x {len(g.il)} grid, the worst entry the walk may rest on): "
                  f"list peak {e['peak']:.2%}, min at 200 uA {e['min_at_il_max']:.2%}, at 50 uA {e['min_at_il_min']:.2%}, "
                  f"mean {e['mean']:.2%}; Eq. 14 table peak {t['peak']:.2%}, {t['min_at_il_max']:.2%}, "
                  f"{t['min_at_il_min']:.2%}, mean {t['mean']:.2%}; any mix: worst {sl['bound']['min']:.2%}, "
                  f"mean {sl['bound']['mean']:.2%}")
    # the list is chosen for its worst case: it is not below the Eq. 14 table's
    assert e["min"] >= t["min"] - 1e-12


def test_terms_are_printed_per_entry(rsc_sized, sl):
    """`nested size`'s report prints every term of every entry at the reference points, the list
    beside the Eq. 14 table across VIN at both loads, and the reset entry."""
    lines = S.state_list_report(rsc_sized)
    text = "\n".join(lines)
    for term in LM.TERMS:
        assert term in text
    assert "reset entry" in text and "Eq. 14 table" in text and "any mix" in text
    for v, i in SL.reference_points(DESIGN, rsc_sized.load):
        assert f"loss terms at {v:g}V, {i * 1e6:g}uA" in text
    assert sum(1 for ln in lines if ln.startswith("    ") and "%" in ln and "|" in ln) == len(sl["grid"].vin)


# ---------------------------------------------------------------------------------------------
# the ideal-switch bench with the parasitics the model counts


def _jobs(sz, entries, f_scale=1.0):
    d = DESIGN
    phases = {int(k): v for k, v in d["clock"]["phases"].items()}
    vin = float(d["bench"]["vin"])
    loads = [0.0, sz.load.il_min, sz.load.il_max]
    return [(s.config, dict(c_tot=sz.c_tot["nom"], r_on=sz.r_on["nom"], vin=vin, dead_fraction=d["bench"]["dead_fraction"],
                            measure_periods=d["bench"]["measure_periods"], f_sw=s.f_sw * f_scale,
                            phases=phases[s.division], cl=load_spec("rsc").operating["cl"], loads=loads,
                            settle_periods=d["bench"]["operating"]["settle_periods"],
                            parasitics=tuple(LM.bench_parasitics(s))))
            for s in entries]


@pytest.fixture(scope="module")
def bench_runs(rsc_sized, tmp_path_factory):
    ents = rsc_sized.state_list["entries"]
    t0 = time.perf_counter()
    res = ideal.run_many(_jobs(rsc_sized, ents), tmp_path_factory.mktemp("state_list_bench"))
    REPORT.append(f"rsc state list bench: {len(res)} runs in {time.perf_counter() - t0:.1f} s wall on "
                  f"{len(os.sched_getaffinity(0))} workers")
    return res


def _compare(ctx, sz, entries, runs) -> list[dict]:
    vin = float(DESIGN["bench"]["vin"])
    out = []
    for s, r in zip(entries, runs):
        loads = r["loads"]
        p_bench = [vin * x for x in r["iin"]]
        p_model = [LM.vin_power(ctx, s, vin, i) for i in loads]
        out.append({"entry": s.index, "rs_model": s.r_s(), "rs_bench": r["r_s"],
                    "rs_err": s.r_s() / r["r_s"] - 1,
                    "p_err": [pm / pb - 1 for pm, pb in zip(p_model[1:], p_bench[1:])],
                    "p0_err": p_model[0] / p_bench[0] - 1, "p0_model": p_model[0], "p0_bench": p_bench[0],
                    "drift": max(abs(x) for x in r["drift"])})
    return out


def _within(c) -> bool:
    return abs(c["rs_err"]) <= TOL_RS and all(abs(x) <= TOL_P_IN for x in c["p_err"]) and abs(c["p0_err"]) <= TOL_TERM


def test_every_entry_against_the_ideal_bench_with_parasitics(rsc_sized, sl, ctx, bench_runs):
    """Each entry at its f_SW and clock-plan phases, the spec's CL, the plates' and junctions' capacitors
    of every unit (loss_model.bench_parasitics), loads 0, IL min and IL max at the bench's VIN: R_S
    (the conduction term) within 10 %, VIN's power within 5 % at both loads, and the no-load power
    (the plates and junctions terms) within 10 %."""
    cmp = _compare(ctx, rsc_sized, sl["entries"], bench_runs)
    for c in cmp:
        REPORT.append(f"  entry {c['entry']:2d}: R_S model {c['rs_model']:.0f} bench {c['rs_bench']:.0f} ohm "
                      f"({c['rs_err']:+.1%}); P_in at IL min/max {c['p_err'][0]:+.2%} / {c['p_err'][1]:+.2%}; "
                      f"no load {c['p0_model'] * 1e6:.1f} | {c['p0_bench'] * 1e6:.1f} uW ({c['p0_err']:+.1%})")
        assert c["drift"] < 5e-4, c
    bad = [c for c in cmp if not _within(c)]
    assert not bad, bad


def test_bench_catches_a_swapped_list_and_a_halved_f_sw(rsc_sized, sl, ctx, bench_runs, tmp_path):
    """The same comparison with the model's list two entries swapped (the bench's runs in the list's
    order), and with one entry run at f_SW / 2 against the model at f_SW: both fail."""
    ents = sl["entries"]
    # the neighbours whose swap moves the figures least still fail
    k = min(range(len(ents) - 1), key=lambda i: abs(ents[i].r_s() - ents[i + 1].r_s()))
    swapped = ents[:k] + [ents[k + 1], ents[k]] + ents[k + 2:]
    bad = [c for c in _compare(ctx, rsc_sized, swapped, bench_runs) if not _within(c)]
    assert bad, "two swapped entries were not caught"
    # f/2 on the entry whose SSL share is the least (hardest to see in R_S)
    j = min(range(len(ents)), key=lambda i: ents[i].r_ssl / ents[i].r_s())
    (half,) = ideal.run_many(_jobs(rsc_sized, [ents[j]], f_scale=0.5), tmp_path)
    assert not _within(_compare(ctx, rsc_sized, [ents[j]], [half])[0]), "an f_SW taken as half was not caught"


# ---------------------------------------------------------------------------------------------
# the drive term


def test_drive_term_against_the_stages_measured_drive(ctx):
    """The model's drive of stage 1 in each mode (its toggled positions' drivers at their source
    voltages, the switch cells' table) against the transistor-level stage's measured drive energy a
    cycle (rsc_stage/losses.json, its nine drivers, NOC and decoder): within 10 %. The stage's is the
    larger: it also holds the NOC and decoder, which the model counts in the control budget."""
    from nested_ratio.blocks.rsc_stage import losses as stage_losses
    lt = stage_losses.load()
    for mode in ("2:1", "3:1", "3:2"):
        cfg = stage_losses.bench_config(mode)
        stage1 = LM.Context(ctx.units, ctx.vout, tuple((n, k) for n, k in ctx.kinds if n.startswith("s1.")),
                            ctx.control_w)
        e_model = LM.stage_drive_energy(stage1, cfg, 1, lt["vin_v"])
        assert e_model == pytest.approx(_stage1_drive(stage1, cfg, lt["vin_v"]), rel=1e-12)
        e_stage = lt["modes"][mode]["e_drive_j"]
        REPORT.append(f"rsc drive term, stage 1 in {mode} at VIN {lt['vin_v']:g} V: model {e_model * 1e12:.2f} pJ, "
                      f"stage {e_stage * 1e12:.2f} pJ a cycle ({e_model / e_stage - 1:+.1%})")
        assert abs(e_model / e_stage - 1) <= TOL_TERM
        assert e_model < e_stage


def _stage1_drive(ctx, cfg, vin) -> float:
    """The drive of stage 1's toggled positions only (the stage bench holds stage 1)."""
    from nested_ratio.prims.switch import drive_table
    drv, _, eta = LM._tables()
    kinds = dict(ctx.kinds)
    e = 0.0
    for pos in LM.toggled(S.State(cfg, S.charge_flow(cfg), 1, 1.0, {})):
        if not pos.startswith("s1."):
            continue
        q = drive_table.charges_at(drv, LM.DRIVEN_KINDS[kinds[pos]], vin, LM.source_fraction(cfg, pos))
        # written out here (the model calls prims/switch/energy.cycle_energy)
        e += (q["q_vh"] * (vin + ctx.vout) + q["q_vrm"] * q["vrep"]) / eta + q["q_vctl"] * ctx.vout + q["q_vin"] * vin
    return e


def test_drive_energy_scales_with_f_sw_and_the_toggled_count(rsc_sized, ctx, sl):
    """Per entry, the drive term is units x f_SW x the sum over its toggled positions: an entry at /4
    costs a quarter of the same configuration at /1, and a configuration toggling more positions
    costs more in proportion (a separate count from topology.network)."""
    s = sl["entries"][0]
    vin = 1.8
    d = {div: LM.terms(ctx, replace(s, division=div, f_sw=DESIGN["clock"]["f_in"] / div), vin, 1e-4)["drive"]
         for div in DESIGN["clock"]["divisions"]}
    assert d[1] == pytest.approx(4 * d[4], rel=1e-12) and d[1] == pytest.approx(2 * d[2], rel=1e-12)
    n = len(LM.toggled(s))
    per = d[1] / (ctx.units * DESIGN["clock"]["f_in"] * n)
    # a driver-cycle at 1.8 V is the table's q_vh at about that VIN times vh over the rail's efficiency
    assert 2e-12 < per < 8e-12, per


# ---------------------------------------------------------------------------------------------
# the drive table


def test_drive_table_against_the_switch_bench_and_datasheets(prim_runs, tmp_path):
    """Two points of the committed table (one a cell) re-run on the cells this session built: within
    1 %; and the table's (VIN 1.3 V, VIN/3) point against each cell's datasheet energy at 10 MHz."""
    from nested_ratio.prims.switch import drive_table
    tab = drive_table.load()
    for kind, build in drive_table.CELLS.items():
        pex, cell = drive_table._pex_of(prim_runs[build]["dir"])
        vin, x = (2.2, 0.0) if kind == "single" else (1.75, 2 / 3)
        got = drive_table.measure_point(pex, cell, vin, x, tmp_path / kind)
        ref = next(p for p in tab["points"][kind] if p["vin"] == vin and abs(p["vs_fraction"] - x) < 1e-6)
        for q in ("q_vh", "q_vctl"):
            assert got[q] == pytest.approx(ref[q], rel=0.01), (kind, q, got[q], ref[q])
    # the committed datasheets' energy record (VIN 1.3 V, source VIN/3, 10 MHz) is a point of the table
    import json
    from nested_ratio.prims.catalog import DATASHEETS
    for kind, sheet in (("single", "switch_nfet_01v8_w2p31_single"), ("b2b", "switch_nfet_01v8_w4p27_b2b_nf1")):
        per = json.loads((DATASHEETS / f"{sheet}.json").read_text())["energy"]["per_cycle"]
        p = next(p for p in tab["points"][kind] if p["vin"] == 1.3 and abs(p["vs_fraction"] - 1 / 3) < 1e-3)
        assert per["10000000.0"]["q_vh"] == pytest.approx(p["q_vh"], rel=0.01)
    # interpolation: on a grid point it is the point; between two it lies between them
    single = tab["points"]["single"]
    p0 = next(p for p in single if p["vin"] == 1.3 and p["vs_fraction"] == 0.0)
    assert drive_table.charges_at(tab, "single", 1.3, 0.0)["q_vh"] == p0["q_vh"]
    mid = drive_table.charges_at(tab, "single", 1.525, 0.0)["q_vh"]
    p1 = next(p for p in single if p["vin"] == 1.75 and p["vs_fraction"] == 0.0)
    assert min(p0["q_vh"], p1["q_vh"]) < mid < max(p0["q_vh"], p1["q_vh"])
    with pytest.raises(NestedError, match="nokind"):
        drive_table.charges_at(tab, "nokind", 1.3, 0.0)


def test_control_term_is_the_budget_and_the_comparators_measured_within_it(ctx):
    """The control term is design.toml's budget lines for the blocks not measured per cycle (the
    comparators, the state machine, the clock, the non-overlap generators), summed here again; its
    comparators' line against the window comparators' measured power (blocks/wcomp/datasheet.json,
    the worst corner): within 10 %."""
    import json
    from nested_ratio.blocks.wcomp import bench as wbench
    budget = DESIGN["power_budget"]
    assert ctx.control_w == pytest.approx((budget["comparators"] + budget["fsm"] + budget["clock"] + budget["noc"]) * 1e-6)
    sheet = json.loads((Path(wbench.__file__).parent / "datasheet.json").read_text())
    measured = next(r["worst"]["value"] for r in sheet["rows"] if r["name"] == "power_total")
    REPORT.append(f"rsc control term {ctx.control_w * 1e6:.1f} uW (budget); comparators' line "
                  f"{budget['comparators']:g} uW, measured {measured * 1e6:.3f} uW (wcomp, worst corner)")
    assert abs(measured / (budget["comparators"] * 1e-6) - 1) <= TOL_TERM


def test_a_grid_below_the_floor_is_refused(rsc_sized):
    """design.toml's grid is at least 19 x 7; one point fewer on either axis is refused, and an
    unknown grid name too."""
    ld = rsc_sized.load
    for g in ([18, 7], [19, 6]):
        d = dict(DESIGN, state_list=dict(DESIGN["state_list"], grid=g))
        with pytest.raises(NestedError, match="at least 19 x 7"):
            SL.select(ld, d, rsc_sized.c_tot, rsc_sized.r_on)
    with pytest.raises(NestedError, match="grid_full"):
        SL.select(ld, DESIGN, rsc_sized.c_tot, rsc_sized.r_on, grid="nogrid")
    assert DESIGN["state_list"]["grid"] == [19, 7] and DESIGN["state_list"]["grid_full"][0] > 19
