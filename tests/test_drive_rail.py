"""drive_rail, the gate-drive rail (VH = VIN + VOUT) and the drivers' replica reference: signed off
(DRC both decks, LVS with sizes, PEX, the geometry rules with the isolation rule), every spec row on
the extracted netlist at the short-form conditions of its table (the full form with NESTED_FULL=1),
the schematic beside it at the typical condition, ngspice against numpy, the SOA of every transient,
the load taken from the converter's sizing, the planted fault of tests/cases/drive_rail_faults.toml,
each row's limits, and bad input refused.

CI cost: one build folder, one ngspice thread a run (see the module's REPORT lines for wall times)."""
from __future__ import annotations

import os
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from patched import patched_gds
from conftest import (REPORT, check_row_limits, check_signed_off, early_value, record_case, record_check,
                      report_verdict, sized_from, starts_early)

from nested_ratio.blocks.drive_rail import bench, layout, load
from nested_ratio.errors import FlowStepFailed, NestedError
from nested_ratio.flow import Flow
from nested_ratio.spec import load as load_spec
from nested_ratio.spec import datasheet as ds
from nested_ratio.spec.gate import agree, bench_conditions, condition_problems, gate

SPEC = load_spec("drive_rail")
FULL = os.environ.get("NESTED_FULL") == "1"
CASES_FILE = Path(__file__).parent / "cases" / "drive_rail_faults.toml"
FAULTS = {c["name"]: c for c in tomllib.loads(CASES_FILE.read_text())["case"]}
# the rows the switch position's measured driver charges (design.toml [demand]) load, and their rated twins
DEMAND_ROWS = ("vh_headroom", "vrep_droop")


def _within_rating() -> bool:
    """Whether the demand's charges a driver-cycle are inside the rated ones (the block carries them)."""
    d = load.load_design()
    return d["demand"]["q_vh"] <= d["rated"]["q_vh"] and d["demand"]["q_refresh"] <= d["rated"]["q_refresh"]


@pytest.fixture(scope="module")
def rail(tmp_path_factory):
    return early_value("rail", tmp_path_factory)


@starts_early("rail", "drive_rail")
def _rail_runs(base: Path) -> dict:
    """The clean block through gds, drc, lvs, pex, geometry; its bench on the extracted netlist at every
    condition of the short form (or the full form), on the schematic at the typical one (every one in
    the full form); the spec gate on them. Also the planted faults' layouts through their steps."""
    t0 = time.process_time()
    w0 = time.perf_counter()
    fl = Flow("drive_rail", base)
    v, pex = fl.signoff()
    loads = load.bench_loads(sized_from(early_value("rsc_figures")))
    sch = fl.schematic_netlist(lvs=False)
    conds = bench.conditions(FULL)
    items = [("extracted", pex, *c) for c in conds]
    items += [("schematic", sch, *c) for c in conds if FULL or c == ("tt", "tt", 27.0)]

    def one(item):
        kind, net, corner, rc, temp = item
        fig = bench.run(net, corner, rc, temp, base / "sim", netlist_kind=kind, loads=loads)
        ind = bench.measure_raw(fig["raw"])
        return {"netlist": kind, "corner": corner, "rc": rc, "temp": temp, "bench": "tran",
                "wall_s": fig["wall_s"], "figures": {r.name: fig[r.name] for r in SPEC.rows},
                "numpy": {r.name: ind[r.name] for r in SPEC.rows}, "cases": fig["cases"],
                "numpy_cases": ind["cases"], "vrep_op": fig["vrep_op"], "soa": fig["soa"],
                "checks": fig["checks"] + [{"name": "soa", "ok": fig["soa"]["ok"],
                                            "text": f"SOA {fig['soa']['counts'].get('worst', '')}"}]}

    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as ex:
        runs = list(ex.map(one, items))
    sub = dict(SPEC.bench, conditions=[list(c) for c in conds])
    spec = type(SPEC)(SPEC.block, SPEC.title, SPEC.path, SPEC.rows, sub)
    v["spec"] = gate(spec, runs)
    faults = {}
    for name, c in FAULTS.items():
        gds = base / f"drive_rail_{name}.gds"
        fv = {"gds": patched_gds(fl, c["patch"], gds, base / f"patched_{name}")}
        for step in c["steps"]:
            if step == "geometry":
                fv[step] = fl.geometry(gds)
            elif step == "lvs":
                fv[step] = fl.lvs(gds, rundir=base / f"lvs_{name}")
            elif step == "drc":
                fv[step] = fl.drc(gds, rundir=base / f"drc_{name}")
        faults[name] = fv
    return {"flow": fl, "verdicts": v, "runs": runs, "loads": loads, "spec": spec, "faults": faults,
            "cpu_s": time.process_time() - t0, "wall_s": time.perf_counter() - w0, "gds": fl.gds_path}


# --------------------------------------------------------------------------------------------- sign-off


def test_signoff_clean(rail):
    check_signed_off("drive_rail", rail["verdicts"], 7, ("guard-ring violations", "isolation violations"))


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_each_fault_is_caught_as_the_cases_file_says(name, rail):
    c, fv = FAULTS[name], rail["faults"][name]
    record_case("drive_rail", name, c, fv)
    for step in c.get("caught_by", []):
        REPORT.append(f"fault drive_rail {name:12s} caught by {step.upper():8s}: {'YES' if not fv[step].ok else 'NO'}"
                      f" -- {fv[step].line()}")
        assert not fv[step].ok, f"{name}: {step} did not catch it"
    for step in c.get("passes", []):
        assert fv[step].ok, fv[step].details


# --------------------------------------------------------------------------------------------- the rows


def test_rows_at_the_short_form_conditions(rail):
    """The rated rows and vrep on the extracted netlist at every condition: a miss stands on the unmet
    list (check drive_rail_rated_rows, which the gate driver's item needs) with its figure; the demand
    rows inside their limits exactly when the measured charges are within the rated ones (today they
    are not: the finding the report prints)."""
    v = rail["verdicts"]["spec"]
    report_verdict("drive_rail", v)
    for d in v.details:
        REPORT.append(f"{'':28s}{d}")
    for line in bench.table(rail["runs"], rail["loads"]):
        REPORT.append(line)
    REPORT.append(f"drive_rail CI cost: {rail['cpu_s']:.1f} s CPU (this process; the tools' own in the wall "
                  f"times) and {rail['wall_s']:.1f} s wall for the module's fixture")
    within = _within_rating()
    rated_miss = []
    for r in rail["runs"]:
        if r["netlist"] != "extracted":
            continue
        for row in SPEC.rows:
            val = r["figures"][row.name]
            at = f"{r['corner']} {r['rc']} {r['temp']:g}C"
            if row.name in DEMAND_ROWS:
                assert row.passes(val) == within, f"{row.name} {at}: {val} (demand within rating: {within})"
            elif not row.passes(val):
                rated_miss.append(f"{row.name} {val:.4g} at {at} against {row.limit_text()}")
    # the rail at its rated load is the gate driver's business: a miss stands on the unmet list
    # (brief.toml cell_gate_driver needs this check) with its figure
    record_check("drive_rail_rated_rows", not rated_miss, why="; ".join(rated_miss))
    misses = [d for d in v.details if d.startswith("  MISS")]
    # the rail under the drivers' own charge is the efficiency row's business: it stands on the unmet
    # list (brief.toml row_efficiency_peak needs it) until the drivers' charge fits the rail
    demand_miss = [m for m in misses if any(f"MISS {n} " in m for n in DEMAND_ROWS)]
    record_check("drive_rail_carries_the_drivers", not demand_miss,
                 why=f"the rail at the worst state's driver load: {demand_miss[0].strip()}" if demand_miss else "")
    # every miss of the gate is a row's figure (a demand row's, or a rated row's recorded above): a
    # failed check of a run (SOA, a rated case not settled) or a disagreement still fails here
    rated = [n for n in (row.name for row in SPEC.rows) if n not in DEMAND_ROWS]
    assert all(any(f"MISS {n} " in m for n in (*DEMAND_ROWS, *rated)) for m in misses), misses
    assert bool(rated_miss) == any(any(f"MISS {n} " in m for n in rated) for m in misses), (rated_miss, misses)
    assert not any("disagree" in m for m in misses), misses


def test_runs_are_the_spec_conditions(rail):
    conds = bench.conditions(FULL)
    got = {(r["corner"], r["rc"], float(r["temp"])) for r in rail["runs"] if r["netlist"] == "extracted"}
    assert got == set(conds)
    assert not condition_problems(conds)
    # the short form: typical and the two skewed corners that bind the rows, both temperature extremes
    # (spec.toml [bench]); the full form every device corner at every temperature
    corners = {c for c, _, _ in conds}
    assert {"tt", "sf", "fs"} <= corners and {-40.0, 27.0, 125.0} <= {t for _, _, t in conds}
    if FULL:
        assert corners == {"tt", "ss", "ff", "sf", "fs"}
    for r in rail["runs"]:
        assert sorted({c["vin"] for c in r["cases"].values()}) == sorted(SPEC.operating["vin"])
        assert {c["load"] for c in r["cases"].values()} == set(bench.LOADS)


def test_numpy_agrees_with_ngspice_on_every_figure(rail):
    """The gate's agreement on every row; and on every case's figures (demand included) the same band."""
    for r in rail["runs"]:
        for row in SPEC.rows:
            assert agree(r["figures"][row.name], r["numpy"][row.name], abs_tol=row.agree_abs), (row.name, r["corner"])
        for n, c in r["cases"].items():
            o = r["numpy_cases"][n]
            for k, tol in (("headroom", 0.001), ("ripple", None), ("efficiency", None), ("startup", None),
                           ("vrep_min", 0.001), ("drift", 0.0002), ("drift_rep", 0.0002)):
                assert agree(c[k], o[k], abs_tol=tol), (r["corner"], n, k, c[k], o[k])


def test_the_checks_catch_a_factor_of_two_a_swapped_edge_and_min_for_max(rail):
    """Taken from the real run at the typical condition: each wrong computation lands outside the
    agreement band of the figure it would replace."""
    r = next(x for x in rail["runs"] if x["netlist"] == "extracted" and x["corner"] == "tt")
    for row in SPEC.rows:
        val = r["figures"][row.name]
        assert not agree(val, 2 * val, abs_tol=row.agree_abs), row.name        # a factor of 2
        assert not agree(val, val / 2, abs_tol=row.agree_abs), row.name
    for n, c in r["cases"].items():
        if c["load"] != "rated":
            continue
        # min taken for max: the headroom from max(vh), the droop from the max of vrep
        assert not agree(c["headroom"], c["vh_max"] - c["vin"], abs_tol=SPEC.row("vh_headroom_rated").agree_abs)
        # a swapped edge: the start-up read where vh crosses the complement of the fraction on its way up
        frac = SPEC.bench["startup_fraction"]
        assert frac != 0.5 and not agree(c["startup"], _crossing_at(rail, r, n, 1 - frac)), n
    # the load's pulses at one clock edge only (each twice the charge) would move the ripple by 2x:
    assert not agree(r["figures"]["vh_ripple_rated"], 2 * r["figures"]["vh_ripple_rated"])


def _crossing_at(rail, run, case: str, fraction: float) -> float:
    from nested_ratio.bench.ngspice import read_raw
    from nested_ratio.kit.models import Condition
    folder = rail["flow"].dir / "sim" / f"extracted_{Condition(run['corner'], run['rc'], run['temp']).tag()}"
    p = read_raw(folder / "tran" / f"{case}.raw")[0]
    t, v = p.scale.real, p["v(vh)"].real
    return bench._first_crossing(t, v, fraction * run["cases"][case]["vh_avg"])


def test_every_device_within_its_rating_in_every_transient(rail):
    """SOA: every pair of terminals of every device (thin ones at 1.8 V) over every case, the empty
    start included; the rail needs no thick-oxide device."""
    for r in rail["runs"]:
        s = r["soa"]
        REPORT.append(f"drive_rail SOA {r['netlist']:9s} {r['corner']} {r['rc']} {r['temp']:g}C: "
                      f"{'PASS' if s['ok'] else 'FAIL'} ({s['counts'].get('worst', '')})")
        assert s["ok"], s["details"]
        assert s["counts"]["over rating"] == 0


def test_the_load_is_the_worst_states(rail, rsc_sized):
    """The stand-in load: the state with the most driver-cycles a second (positions the state operates x
    units x f_SW), each kind's charge times that rate; the pulses carry it whole."""
    rates = load.state_rates(rsc_sized)
    L = rail["loads"]
    w = L["state"]
    assert w.rate(L["count"]) == max(s.rate(L["count"]) for s in rates)
    assert w.units == rsc_sized.design["topology"]["units"]
    assert L["rate"] == getattr(w, L["count"]) * w.units * w.f_sw
    d = load.load_design()
    for kind in bench.LOADS:
        assert L[kind]["i_vh"] == pytest.approx(d[kind]["q_vh"] * L["rate"], rel=1e-12)
        assert L[kind]["i_rep"] == pytest.approx(d[kind]["q_refresh"] * L["rate"], rel=1e-12)
    b = SPEC.bench
    amp = bench.pulse_amplitude(1e-6, L["f_in"])
    assert amp * (b["load_width"] + b["load_edge"]) * 2 * L["f_in"] == pytest.approx(1e-6, rel=1e-12)
    assert L["f_in"] == rsc_sized.design["clock"]["f_in"]
    # the load the bench drew (its ammeter) is the one asked, where vh stays above the sink's knee
    for r in rail["runs"]:
        for c in r["cases"].values():
            if c["load"] == "rated":
                assert c["i_load_meas"] == pytest.approx(c["i_vh"], rel=0.01)
    REPORT.append(f"drive_rail load: worst state {w.index} ({w.config}, CR {w.cr}, f_SW {w.f_sw / 1e6:g} MHz), "
                  f"{w.operated} positions operated ({w.switching} switching) x {w.units} units; "
                  f"I(vh) demand {L['demand']['i_vh'] * 1e6:.1f} uA, rated {L['rated']['i_vh'] * 1e6:.2f} uA; "
                  f"I(vrep) demand {L['demand']['i_rep'] * 1e6:.2f} uA, rated {L['rated']['i_rep'] * 1e6:.3f} uA")


def test_datasheet(rail):
    """The datasheet of the run (rows at every condition with worst and margin, the GDS it signs off)."""
    sheet = ds.build(rail["spec"], rail["runs"], rail["verdicts"], gds=rail["gds"])
    out = ds.write(sheet, rail["flow"].dir / "datasheet.json")
    if os.environ.get("NESTED_WRITE_DATASHEETS") == "1":
        ds.write(sheet, ds.committed_path("drive_rail"))
    for r in sheet["rows"]:
        w = r["worst"]
        REPORT.append(f"drive_rail {r['name']:20s} worst {w['value']:.4g} {r['unit']} at {w['corner']} {w['rc']} "
                      f"{w['temp']:g}C, margin {w['margin']:+.4g} {r['unit']}")
    assert out.is_file() and len(sheet["rows"]) == len(SPEC.rows)


# --------------------------------------------------------------------------------------------- limits and sources


@pytest.mark.parametrize("row", SPEC.rows, ids=lambda r: r.name)
def test_every_row_passes_at_its_limit_and_fails_just_past(row):
    check_row_limits(row)


def test_limits_are_their_sources():
    """A limit written in spec.toml that another table holds is the same figure there."""
    from nested_ratio.blocks.rsc import sizing
    from nested_ratio.signoff.soa import load_ratings
    d = sizing.load_design()
    vrep = SPEC.row("vrep")
    assert vrep.min == d["switch"]["drive_vgs"]
    assert vrep.max == load_ratings().by_device("nfet_01v8").max_v["gs"]
    assert SPEC.row("vh_headroom").min == SPEC.row("vh_headroom_rated").min
    assert SPEC.row("vrep_droop").max == SPEC.row("vrep_droop_rated").max
    # the start-up limit: two cycles of the state machine
    assert SPEC.row("startup_time_rated").max == pytest.approx(2.0 / d["control"]["fsm_clock"])


# --------------------------------------------------------------------------------------------- bad input


def test_bad_design_inputs_are_refused(tmp_path):
    good = (Path(load.__file__).parent / "design.toml").read_text()
    for bad, why in ((good.replace('q_vh = "switch"', "q_vh = -60e-15"), "charge >= 0"),
                     (good.replace('q_refresh = "switch"', 'q_refresh = "6 fC"'), "charge >= 0"),
                     (good.replace('from_build = "switch_single"', 'from_build = "no_such_build"'), "not a catalog build"),
                     (good.replace('count = "operated"', 'count = "all"'), "count must be")):
        p = tmp_path / "design.toml"
        p.write_text(bad)
        with pytest.raises(NestedError, match=why):
            load.load_design(p)


def test_a_netlist_without_the_blocks_pins_is_refused(tmp_path):
    net = tmp_path / "x.spice"
    net.write_text(".subckt drive_rail vin vout vss clk vh vrep\n.ends\n")
    with pytest.raises(FlowStepFailed, match="ports"):
        bench.write_dut(net, tmp_path, "schematic")
    with pytest.raises(FlowStepFailed, match="does not exist"):
        bench.write_dut(tmp_path / "none.spice", tmp_path, "schematic")


def test_bad_conditions_and_layout_requests_are_refused():
    from nested_ratio.kit.models import check
    with pytest.raises(NestedError, match="unknown device corner"):
        check("xx", "tt", 27)
    for c in bench.conditions(True):
        check(*c)
    bad = type(SPEC)(SPEC.block, SPEC.title, SPEC.path, SPEC.rows, dict(SPEC.bench, conditions=[["tt", 27]]))
    with pytest.raises(NestedError, match="triple"):
        bench_conditions(bad)
    with pytest.raises(NestedError, match="no state"):
        load.worst([], "operated")
    v = layout.Verticals([(0.0, 10.0)])
    with pytest.raises(NestedError, match="no room"):
        v.take("a", 5.0, 1.0, 9.0)
    assert [w for _, w in layout.units_of("M", 45.0)] == [5.0] * 9
    assert sum(w for _, w in layout.units_of("M", 15.0)) == pytest.approx(15.0)
