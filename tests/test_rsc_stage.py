"""rsc_stage, one stage of one unit of the converter: signed off (DRC both decks, LVS with sizes, PEX,
the geometry rules), every mode's rows on the extracted netlist at the short-form conditions of its
table (NESTED_FULL=1: the full form), the schematic beside them at the typical condition, nested size's
prediction beside both, ngspice against numpy, the SOA of every transient, the planted faults of
tests/cases/rsc_stage_faults.toml, each row's limits, and the stage's tables against the sizing's.

Misses of the stage's rows stand on the one unmet list (brief.toml: the converter's cells need
block:rsc_stage, which only a passing spec gate records): they are printed with their figures."""
from __future__ import annotations

import os
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import (REPORT, check_row_limits, check_signed_off, early_value, judge_case, make_signoff,
                      record_check, report_verdict, starts_early)

from nested_ratio.blocks.rsc import topology
from nested_ratio.blocks.rsc_stage import bench, layout, losses, predict
from nested_ratio.errors import NestedError
from nested_ratio.flow import Flow
from nested_ratio.spec import evidence
from nested_ratio.spec import load as load_spec
from nested_ratio.spec.gate import agree, condition_problems, gate

SPEC = load_spec("rsc_stage")
FULL = os.environ.get("NESTED_FULL") == "1"
CASES_FILE = Path(__file__).parent / "cases" / "rsc_stage_faults.toml"
FAULTS = {c["name"]: c for c in tomllib.loads(CASES_FILE.read_text())["case"]}
TYPICAL = ("tt", "tt", 27.0)


def _run(fl: Flow, kind: str, net: Path, cond: tuple, rundir: Path, figures_dir: Path, modes=None) -> dict:
    corner, rc, temp = cond
    fig = bench.run(net, corner, rc, temp, rundir, netlist_kind=kind, figures_dir=figures_dir, modes=modes)
    ind = bench.measure_raw(fig["raw"])
    rows = [r.name for r in SPEC.rows if r.name in fig]
    return {"netlist": kind, "corner": corner, "rc": rc, "temp": temp, "bench": "tran", "wall_s": fig["wall_s"],
            "figures": {n: fig[n] for n in rows}, "numpy": {n: ind[n] for n in rows if n in ind},
            "modes": fig["modes"], "prediction": fig["prediction"], "soa": fig["soa"],
            "checks": [{"name": "soa", "ok": fig["soa"]["ok"], "text": f"SOA {fig['soa']['counts']}"}]}


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    return early_value("stage", tmp_path_factory)


@starts_early("stage", "rsc_stage")
def _stage_runs(base: Path) -> dict:
    """The clean stage through gds, drc, lvs, pex, geometry; its bench on the extracted netlist at every
    condition of the short form (or the full form), on the schematic at the typical one (every one in
    the full form), in parallel over the cores; the spec gate on them. The planted faults' layouts
    through their steps, and their benches where the cases file asks."""
    w0 = time.perf_counter()
    fl = Flow("rsc_stage", base)
    n = max(1, len(os.sched_getaffinity(0)))
    made = make_signoff(base / "make", "rsc_stage")      # the clean stage's one sign-off: the make flow
    v, pex = dict(made.verdicts), made.pex
    fdir = base / "size_figures"
    with ThreadPoolExecutor(max_workers=n) as ex:
        sch = fl.schematic_netlist(lvs=False)
        conds = bench.conditions(FULL)
        items = [("extracted", pex, c) for c in conds]
        items += [("schematic", sch, c) for c in conds if FULL or c == TYPICAL]
        futs = [ex.submit(_run, fl, k, net, c, base / "sim", fdir) for k, net, c in items]
        faults = {}
        for name, c in FAULTS.items():
            faults[name] = ex.submit(_fault, fl, base, name, c, fdir, pex)
        runs = [f.result() for f in futs]
        faults = {k: f.result() for k, f in faults.items()}
    sub = dict(SPEC.bench, conditions=[list(c) for c in conds])
    spec = type(SPEC)(SPEC.block, SPEC.title, SPEC.path, SPEC.rows, sub)
    v["spec"] = gate(spec, runs)
    return {"flow": made.flow, "made": made, "verdicts": v, "runs": runs, "spec": spec, "faults": faults,
            "wall_s": time.perf_counter() - w0, "base": base, "pex": pex}


def _fault(fl: Flow, base: Path, name: str, c: dict, fdir: Path, clean_pex: Path) -> dict:
    """A planted fault through the steps its case names: a layout fault its own GDS, LVS, extraction;
    a netlist fault (`netlist`) the clean extracted netlist rewritten (rsc_noc/faults.py). The bench at
    the typical condition in the modes the case names, and the gate on those rows there."""
    if "netlist" in c:
        from nested_ratio.blocks.rsc_noc import faults as noc_faults
        (edit,) = [k for k, on in c["netlist"].items() if k != "of" and on]
        if c["netlist"].get("of") != "extracted":
            raise NestedError(f"{name}: a netlist fault of the stage rewrites the extracted netlist")
        fv, gds = {}, None
        pex = getattr(noc_faults, edit)(clean_pex, base / f"rsc_stage_{name}.spice")
    else:
        gds = base / f"rsc_stage_{name}.gds"
        fv = {"gds": fl.gds(layout.Faults(**c["layout"]), out=gds)}
        pex = None
    for step in c["steps"]:
        if step == "lvs":
            fv["lvs"] = fl.lvs(gds, rundir=base / f"lvs_{name}")
        elif step == "drc":
            fv["drc"] = fl.drc(gds, rundir=base / f"drc_{name}")
        elif step == "geometry":
            fv["geometry"] = fl.geometry(gds)
        elif step == "spec":
            if pex is None:
                _, pex = fl.pex(gds, rundir=base / f"pex_{name}")
            run = _run(fl, "extracted", pex, TYPICAL, base / f"sim_{name}", fdir, modes=c["modes"])
            rows = [r for r in SPEC.rows if r.name in run["figures"]]
            sub = dict(SPEC.bench, conditions=[list(TYPICAL)], netlists=["extracted"])
            fv["spec"] = gate(type(SPEC)(SPEC.block, SPEC.title, SPEC.path, rows, sub), [run])
            fv["run"] = run
    return fv


# ------------------------------------------------------------------------------------------- sign-off


def test_signoff_clean(stage):
    check_signed_off("rsc_stage", stage["verdicts"], len(bench.PINS),
                     ("guard-ring violations", "shield violations", "isolation violations"))
    REPORT.append(f"rsc_stage CI cost: {stage['wall_s']:.0f} s wall for the module's fixture "
                  f"({len(stage['runs'])} bench runs, {len(FAULTS)} planted faults)")


def test_phase_lines_through_the_shield_rule(stage):
    """The enables (en_<position>: the NOC's phases, decoded, to each switch) through the library's shield
    rule (prims/clockline/shield.py) as if named as clocks (phi_<position>): every enable measured, its
    longest unshielded stretch recorded as check:rsc_stage_phase_lines_shielded (brief.toml
    cell_rsc_stages needs it); a miss stands on the unmet list with its figure. The stage's own clock
    is judged by the geometry step (it enters on the NOC's pin box)."""
    import klayout.db as db
    from nested_ratio.prims.clockline.shield import shield_problems, unshielded_max_um
    ly = db.Layout()
    ly.read(str(stage["flow"].gds_path))
    top = ly.top_cell()
    for li in ly.layer_indexes():
        for sh in [x for x in top.shapes(li).each(db.Shapes.STexts) if x.text_string.startswith("en_")]:
            t = sh.dtext
            top.shapes(li).erase(sh)
            top.shapes(li).insert(db.DText("phi_" + t.string[3:], t.trans))
    figs, problems = shield_problems(ly, top)
    want = sorted(f"phi_{p}" for p, *_ in layout.POSITIONS)
    assert [n for n in figs["clock_nets"] if n.startswith("phi_")] == want, figs["clock_nets"]
    longest = figs["longest_unshielded_um"]
    REPORT.append(f"rsc_stage phase lines (the nine enables as clocks): longest unshielded {longest:.2f} um against "
                  f"{unshielded_max_um():g} um, {figs['unshielded_stretches']} stretches, {len(problems)} problems")
    record_check("rsc_stage_phase_lines_shielded", not problems,
                 why=f"the enables' longest unshielded stretch is {longest:.1f} um (limit {unshielded_max_um():g} um)"
                 if problems else "", longest_unshielded_um=longest)


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_each_fault_is_caught_as_the_cases_file_says(name, stage):
    """Each case's gates as its file says; each row it names misses. Where the clean stage misses that
    row too (at the same condition), the fault must also move the figure the wrong way by the case's
    `worse_by` (a fraction of the clean figure): a row the clean stage already fails catches a fault
    only by what the fault adds."""
    c, fv = FAULTS[name], stage["faults"][name]
    if "run" in fv:
        for line in _mode_table([fv["run"]]):
            REPORT.append(f"fault {name}: {line}")
    judge_case("rsc_stage", "rsc_stage", name, c, fv)
    if "spec" in c.get("caught_by", []):
        misses = [d for d in fv["spec"].details if d.startswith("  MISS")]
        clean = next(r for r in stage["runs"] if r["netlist"] == "extracted"
                     and (r["corner"], r["rc"], float(r["temp"])) == TYPICAL)
        for row in c["rows"]:
            assert any(f"MISS {row} " in m for m in misses), (row, misses)
            r = next(x for x in SPEC.rows if x.name == row)
            got, ref = fv["run"]["figures"][row], clean["figures"][row]
            if r.passes(ref):
                continue
            worse = (ref - got) if r.min is not None else (got - ref)
            REPORT.append(f"fault {name}: {row} {got:.4g} against the clean stage's {ref:.4g} (which misses "
                          f"it too): worse by {worse / abs(ref):.0%}, at least {c['worse_by']:.0%} asked")
            assert worse >= c["worse_by"] * abs(ref), (row, got, ref)


# --------------------------------------------------------------------------------------------- the rows


def _mode_table(runs: list) -> list[str]:
    """Per mode and condition: each row extracted | schematic | nested size."""
    out = []
    by = {(r["netlist"], r["corner"], r["rc"], float(r["temp"])): r for r in runs}
    conds = sorted({(r["corner"], r["rc"], float(r["temp"])) for r in runs})
    for cond in conds:
        ex, sc = by.get(("extracted", *cond)), by.get(("schematic", *cond))
        ref = ex or sc
        for m, pred in ref["prediction"].items():
            if m not in ref["modes"]:
                continue

            def q(r, k, scale=1.0, f="{:.4g}"):
                return "-" if r is None or m not in r["modes"] else f.format(r["modes"][m][k] * scale)
            out.append(f"{m} {cond[0]} {cond[1]} {cond[2]:g}C  VOUT0 {q(ex, 'vout_noload')} | {q(sc, 'vout_noload')} | "
                       f"{pred['vout_noload']:.4g} V;  R_S {q(ex, 'r_s')} | {q(sc, 'r_s')} | {pred['r_s']:.4g} ohm "
                       f"(R_SSL {pred['r_ssl']:.0f}, R_FSL {pred['r_fsl']:.0f});  ripple {q(ex, 'vout_ripple_pp', 1e3)} | "
                       f"{q(sc, 'vout_ripple_pp', 1e3)} mV;  efficiency {q(ex, 'efficiency')} | {q(sc, 'efficiency')} %;  "
                       f"P_in {q(ex, 'p_in', 1e6)} uW (T {q(ex, 'p_t', 1e6)}, vh {q(ex, 'p_vh', 1e6)}, "
                       f"vdd_ctl {q(ex, 'p_ctl', 1e6)}, vrep {q(ex, 'p_vrep', 1e6)}) for P_out {q(ex, 'p_out', 1e6)} uW")
    return out


def test_rows_extracted_beside_schematic_beside_size(stage):
    """The gate on the extracted figures at every condition; each mode's rows printed extracted |
    schematic | nested size. A row's miss is recorded (it stands on the unmet list: block:rsc_stage
    is recorded only on a passing gate) and printed; the test holds only that nothing but the rows'
    own limits failed (no disagreement of ngspice and numpy, no SOA excursion)."""
    v = stage["verdicts"]["spec"]
    report_verdict("rsc_stage", v)
    for d in v.details:
        REPORT.append(f"{'':28s}{d}")
    for line in _mode_table(stage["runs"]):
        REPORT.append(f"rsc_stage {line}")
    evidence.record_block("rsc_stage", stage["verdicts"])
    misses = [d for d in v.details if d.startswith("  MISS")]
    record_check("rsc_stage_rows", not misses, why="; ".join(m.strip() for m in misses[:4]))
    assert not any("disagree" in m for m in misses), misses
    # the extracted netlist's SOA is signed off here; the schematic's stands on the unmet list
    # (test_soa_on_every_run)
    assert not any(m.strip().startswith("MISS extracted soa") for m in misses), misses


def test_numpy_agrees_with_ngspice_on_every_figure(stage):
    for r in stage["runs"]:
        for name, val in r["figures"].items():
            row = next(x for x in SPEC.rows if x.name == name)
            assert agree(val, r["numpy"][name], abs_tol=row.agree_abs), (name, r["netlist"], r["corner"], val,
                                                                          r["numpy"][name])


def test_soa_on_every_run(stage):
    """The SOA scan of every transient, printed and recorded as check:soa:rsc_stage (brief.toml
    cell_thick_oxide_switches): a miss stands on the unmet list with its worst device. The extracted
    netlist (the layout, every plate's parasitics) must pass here. The schematic runs with each MiM's
    plate-to-substrate capacitance added by the bench (bench.with_mim_plate_parasitics: the kit's
    model has none, and without it the flying caps float through the dead time: analysis.md Sec. 6)."""
    bad = []
    for r in stage["runs"]:
        REPORT.append(f"rsc_stage SOA {r['netlist']} {r['corner']} {r['rc']} {r['temp']:g}C: "
                      f"{'PASS' if r['soa']['ok'] else 'FAIL'} {r['soa']['counts']}")
        if not r["soa"]["ok"]:
            bad.append(f"{r['netlist']} {r['corner']} {r['rc']} {r['temp']:g} C: {r['soa']['counts'].get('worst')}")
        if r["netlist"] == "extracted":
            assert r["soa"]["ok"], r["soa"]["details"][:5]
    record_check("soa:rsc_stage", not bad, why="; ".join(bad[:3]))


def test_runs_are_the_spec_conditions(stage):
    conds = bench.conditions(FULL)
    got = {(r["corner"], r["rc"], float(r["temp"])) for r in stage["runs"] if r["netlist"] == "extracted"}
    assert got == set(conds)
    assert not condition_problems(conds)
    full = bench.conditions(True)
    assert {c for c, _, _ in full} == {"tt", "ss", "ff", "sf", "fs"}
    assert {t for _, _, t in full} == {-40.0, 27.0, 125.0}
    for r in stage["runs"]:
        assert set(r["modes"]) == set(SPEC.operating["modes"])


# --------------------------------------------------------------------------------------------- the losses


def _typical_extracted(stage) -> dict:
    return next(r for r in stage["runs"] if r["netlist"] == "extracted"
                and (r["corner"], r["rc"], float(r["temp"])) == TYPICAL)


def test_the_committed_losses_are_this_runs(stage):
    """blocks/rsc_stage/losses.json (what `nested size` reads) is the table this run's extraction and
    typical bench give: alpha and every energy within 3 % (or 0.5 fJ)."""
    import json
    fresh = losses.table(_typical_extracted(stage), stage["pex"])
    out = stage["base"] / "losses.json"       # this run's table, beside the committed one when they part
    out.write_text(json.dumps(fresh, indent=1) + "\n")
    REPORT.append(f"rsc_stage losses of this run: {out}")
    committed = losses.load()
    for c, a in fresh["alpha"].items():
        REPORT.append(f"rsc_stage alpha {c}: {a:.3%} to the substrate, {fresh['alpha_quiet'][c]:.3%} to every "
                      f"quiet net (C {fresh['c_cap_f'][c] * 1e12:.3f} pF)")
        assert committed["alpha"][c] == pytest.approx(a, rel=0.03), (c, committed["alpha"][c], a)
        assert committed["c_cap_f"][c] == pytest.approx(fresh["c_cap_f"][c], rel=0.01), c
    for m, e in fresh["modes"].items():
        REPORT.append(f"rsc_stage losses {m}: drive {e['e_drive_j'] * 1e12:.2f} pJ, no load {e['e_noload_j'] * 1e12:.3f} pJ "
                      f"(plates {e['e_plates_j'] * 1e12:.3f}, rest {e['e_rest_j'] * 1e12:.3f}) a cycle")
        for k in ("e_drive_j", "e_noload_j", "e_plates_j", "e_rest_j"):
            assert committed["modes"][m][k] == pytest.approx(e[k], rel=0.03, abs=0.5e-15), (m, k)
    assert committed["condition"] == fresh["condition"] and committed["vin_v"] == fresh["vin_v"]


def test_alpha_against_the_flycap_primitives_own():
    """alpha of each cap as placed in the stage (losses.json, from the stage's extraction) against the
    flycap primitive's own (its datasheet: an AC bench on the primitive's extraction, another
    computation): at least the primitive's (the stage only adds routing to the bottom plate) and less
    than twice it; C of each cap (MiM devices and its plates' own coupling) within 1 % of the
    primitive's."""
    import json
    from nested_ratio.prims import catalog
    from nested_ratio.prims.flycap import flycap
    c = flycap(**layout.flycap_args())
    sheet = json.loads(catalog.datasheet_path(c.name).read_text())
    lt = losses.load()
    sheet = sheet["capacitance"]
    alpha_prim = sheet["alpha_pct"] / 100.0
    for cap, a in lt["alpha"].items():
        assert alpha_prim <= a < 2 * alpha_prim, (cap, a, alpha_prim)
        assert lt["c_cap_f"][cap] == pytest.approx(sheet["c_pf"] * 1e-12, rel=0.01), cap


def test_the_losses_add_up_to_the_stages_input_power(stage):
    """Per mode at IL/8: VIN (T's share of the ratio) IL + f_SW (drive + no-load loss) against the
    input power the bench measured (the rows' P_in), within 10 %: the table leaves no loss out and
    counts none twice."""
    run = _typical_extracted(stage)
    lt = losses.table(run, stage["pex"])
    _, _, il2 = bench.loads()
    vin, f = lt["vin_v"], lt["f_sw_hz"]
    for m, q in run["modes"].items():
        wt = float(predict.RATIO[m][0])
        e = lt["modes"][m]
        p_model = vin * wt * il2 + f * (e["e_drive_j"] + e["e_noload_j"])
        assert p_model == pytest.approx(q["p_in"], rel=0.10), (m, p_model, q["p_in"])


def test_plate_energy_by_hand():
    """losses.plate_energy against sums written out for a made-up extraction: a bottom plate with 10 fF
    to vss swinging 1 V costs 10 fJ a cycle; two plates swinging together cost nothing between them."""
    par = {"quiet": {p: {q: 0.0 for q in losses.QUIET} for p in losses.PLATES},
           "between": {"c1t|c2t": 5e-15, "c1t|c2b": 0.0, "c1b|c2t": 0.0, "c1b|c2b": 0.0}}
    par["quiet"]["c1b"]["vss"] = 10e-15
    dv = {"c1t": 1.0, "c1b": 1.0, "c2t": 1.0, "c2b": 0.0}
    assert losses.plate_energy(par, dv) == pytest.approx(10e-15)
    assert losses.plate_energy(par, dict(dv, c2t=-1.0)) == pytest.approx(10e-15 + 5e-15 * 4)


def test_make_flow_in_an_empty_folder(stage):
    """`nested build rsc_stage && make gds drc lvs pex geometry` (the module's clean sign-off, made so
    in an empty folder), then `make check` on the module's runs (as `make sim` writes them): each
    sign-off step passes; check prints the gate's verdict and the unmet list, and exits non-zero
    exactly when a row misses."""
    from conftest import make_flow
    runs = [{k: v for k, v in r.items() if k not in ("flow",)} for r in stage["runs"]]
    ok = stage["verdicts"]["spec"].ok
    out = make_flow(stage["made"], "rsc_stage", runs, check_passes=ok)
    assert f"SPEC rsc_stage: {'PASS' if ok else 'FAIL'}" in out
    assert "UNMET LIST" in out
    assert (stage["made"].flow.dir / "sim" / "datasheet.json").is_file()


# --------------------------------------------------------------------------------------------- the tables


def test_positions_are_the_cells_with_the_stress_tables_kinds():
    """The layout's positions are the topology's nine, each the kind the sizing's stress table gives
    stages 1 and 2 (one nfet, or two back to back where the off voltage changes sign), each oriented
    with its source on the node that is lower while it is off."""
    from nested_ratio.blocks.rsc import sizing
    assert {p for p, *_ in layout.POSITIONS} == set(topology.CELL_SWITCHES)
    sz = _sizing()
    for pos, kind, d, s in layout.POSITIONS:
        a, b = topology.CELL_SWITCHES[pos]
        assert {d, s} == {a, b}, pos
        for stage_i in (1, 2):
            p = next(x for x in sz.positions if x.name == f"s{stage_i}.{pos}")
            assert (kind == "b2b") == p.pair, (pos, stage_i)
            if kind == "single":
                offs = [float(x) for x in p.v_off]
                lower = b if min(offs) >= 0 else a     # V_a - V_b >= 0 while off: b is the lower terminal
                assert s == lower, (pos, stage_i, offs)


_SZ = {}


def _sizing():
    if "sz" not in _SZ:
        import tempfile
        from nested_ratio.blocks.rsc import sizing
        design = sizing.load_design()
        with tempfile.TemporaryDirectory() as tmp:
            mos, mim = sizing.measured_figures(Path(tmp), design)
        _SZ["sz"] = sizing.size(sizing.load_from_spec(), design, mos, mim)
    return _SZ["sz"]


def test_every_mode_runs_at_a_frequency_of_the_state_table():
    """Each mode's bench f_SW is one the state table runs stage 1 in that mode at."""
    sz = _sizing()
    f = SPEC.operating["f_sw"]
    for m in SPEC.operating["modes"]:
        fs = {s.f_sw for s in sz.states if s.config.modes[0] == m}
        assert f in fs, (m, fs)


def test_stage_charge_flow_is_the_converters():
    """The stage's charge multipliers alone (predict.stage_flow) against hand analysis (analysis.md
    Sec. 2): 2:1 each cap 1/4 and eight switches 1/4; 3:1 and 3:2 each cap 1/3 and seven switches 1/3."""
    from fractions import Fraction as F
    for m, a, nsw in (("2:1", F(1, 4), 8), ("3:1", F(1, 3), 7), ("3:2", F(1, 3), 7)):
        fl = predict.stage_flow(m)
        assert set(fl.a_c.values()) == {a} and len(fl.a_s) == nsw and set(fl.a_s.values()) == {a}, m
    assert predict.stage_flow("2:1").rho == F(1, 4) and predict.stage_flow("3:1").rho == F(4, 9)
    with pytest.raises(NestedError, match="unknown mode"):
        predict.stage_flow("4:1")


def test_bottom_plates_on_the_plates_that_swing_least():
    """Each cap's bottom plate (met3) is on the plate whose swing over the modes used is no larger
    than the other's (topology's no-load phases; stage 1)."""
    from nested_ratio.blocks.rsc.topology import CELL_CAPS, MODES, CAP_FRACTION
    swing = {}
    for m in SPEC.operating["modes"]:
        # stage 1 alone: T = 1, B = 0, the plates in each phase from the mode's closed switches
        cfg = topology.Config(m, "2:1", "2:1", "top", "series")
        v1, v2 = cfg.node_voltages(1), cfg.node_voltages(2)
        for c, (top, bot) in CELL_CAPS.items():
            for n in (top, bot):
                swing[n] = swing.get(n, 0) + abs(float(v1[f"s1.{n}"] - v2[f"s1.{n}"]))
    for name, top, bot in layout.CAPS:
        assert swing[bot] <= swing[top] + 1e-12, (name, swing)


def test_ripple_limit_is_its_hand_formula():
    """The ripple rows' limit is (IL/8) T / (2 CL) from the converter's tables (analysis.md Sec. 3)."""
    cv = bench.converter()
    il = bench.loads()[2]
    bound = il / SPEC.operating["f_sw"] / (2 * cv["cl"])
    for r in SPEC.rows:
        if r.name.startswith("vout_ripple_pp"):
            assert r.max == pytest.approx(bound, rel=1e-9)
    assert bench.loads()[2] == pytest.approx(cv["il_max"] / cv["units"])


def test_limits_are_their_sources():
    """Each limit another table holds is that table's figure: efficiency the brief's peak efficiency
    row (blocks/rsc/spec.toml), the rail's share drive_rail's efficiency_rated limit, the bench's CL
    and IL the converter's (the ripple limit: test_ripple_limit_is_its_hand_formula)."""
    rsc = load_spec("rsc")
    eff = next(r for r in rsc.rows if r.name == "efficiency_peak")
    rail = next(r for r in load_spec("drive_rail").rows if r.name == "efficiency_rated")
    for r in SPEC.rows:
        if r.name.startswith("efficiency_"):
            assert r.min == eff.min, r.name
    cv = bench.converter()
    assert cv["eta_rail"] == pytest.approx(rail.min / 100.0)
    assert cv["cl"] == float(rsc.operating["cl"]) and cv["il_max"] == float(rsc.operating["il"][1])


@pytest.mark.parametrize("row", [r.name for r in SPEC.rows])
def test_every_row_passes_at_its_limit_and_fails_just_past(row):
    check_row_limits(next(x for x in SPEC.rows if x.name == row))


def test_the_figures_catch_a_factor_of_two_a_swapped_sign_and_min_for_max():
    """figures_of on made-up measurements: a doubled load current, swapped windows and max/min
    exchanged each move a figure out of its agreement band."""
    pred = {"vout_noload": 0.875, "r_s": 1200.0}
    m = {"v0": 0.875, "v1": 0.86, "v2": 0.845, "vmax": 0.850, "vmin": 0.840, "pout": 21e-6, "pt": 23e-6, "pb": 0.0, "pt0": 0.5e-6, "pb0": 0.0,
         "pctl": 1e-6, "pvin": 0.0, "pvh": 10e-6, "pvrep": 1e-6}
    good = bench.figures_of(m, "2:1", pred, 12.5e-6, 25e-6, 0.4)
    assert good["r_s"] == pytest.approx(1200.0)
    twice = bench.figures_of(m, "2:1", pred, 25e-6, 50e-6, 0.4)
    assert not agree(good["r_s_error"], twice["r_s_error"], abs_tol=0.01)
    swapped = bench.figures_of(dict(m, v1=m["v2"], v2=m["v1"]), "2:1", pred, 12.5e-6, 25e-6, 0.4)
    assert not agree(good["r_s"], swapped["r_s"])
    minmax = bench.figures_of(dict(m, vmax=m["vmin"], vmin=m["vmax"]), "2:1", pred, 12.5e-6, 25e-6, 0.4)
    assert minmax["vout_ripple_pp"] < 0 < good["vout_ripple_pp"]


def test_the_schematic_bench_adds_each_mims_plate_capacitance():
    """bench.with_mim_plate_parasitics on a made-up netlist: a 30 x 30 um MiM of four units gets the
    flycap primitive's own bottom and top plate capacitance (its datasheet: 64.5 and 4.8 fF for four
    such units), a 20 x 20 um one its area's share; a MiM in a subcircuit without vss stops clearly."""
    import json
    from nested_ratio.errors import FlowStepFailed
    from nested_ratio.prims import catalog
    from nested_ratio.prims.flycap import flycap
    sheet = json.loads(catalog.datasheet_path(flycap(**layout.flycap_args()).name).read_text())["capacitance"]
    net = (".subckt a t b vss\nXC1 t b sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4\n"
           "XC2 t b sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1\n.ends a\n")
    out = {ln.split()[0]: (ln.split()[1], float(ln.split()[3])) for ln in
           bench.with_mim_plate_parasitics(net).splitlines() if "_sub " in ln}
    assert out["CC1_bot_sub"] == ("b", pytest.approx(sheet["c_bot_sub_pf"] * 1e-12, rel=1e-6))
    assert out["CC1_top_sub"] == ("t", pytest.approx(sheet["c_top_sub_pf"] * 1e-12, rel=1e-6))
    assert out["CC2_bot_sub"][1] == pytest.approx(sheet["c_bot_sub_pf"] * 1e-12 * 400 / 3600, rel=1e-6)
    with pytest.raises(FlowStepFailed, match="vss"):
        bench.with_mim_plate_parasitics(net.replace("t b vss", "t b gnd"))


def test_the_losses_command_refuses_a_folder_without_its_runs(tmp_path, capsys):
    """`python -m nested_ratio.blocks.rsc_stage.losses <folder>` before `make pex sim`: exit 2, a line
    naming what is missing, nothing written."""
    assert losses.main([str(tmp_path)]) == 2
    assert "make pex sim" in capsys.readouterr().err
    assert not (tmp_path / "losses.json").exists()


def test_bad_requests_stop_clearly(tmp_path):
    with pytest.raises(NestedError, match="driver_cut"):
        layout.build(tmp_path, layout.Faults(driver_cut="nowhere"))
    with pytest.raises(NestedError, match="unknown mode"):
        bench.run(tmp_path / "x.spice", "tt", "tt", 27.0, tmp_path, modes=["5:1"])
