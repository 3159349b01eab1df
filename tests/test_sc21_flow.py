"""sc21_unit through every sign-off step and the benches; each planted fault caught by its gate."""
from __future__ import annotations

import pytest
from conftest import FAULT_CASES, REPORT, record_case, record_check, report_verdict

from nested_ratio.spec.gate import bench_conditions, condition_problems


def test_signoff_clean(flow_runs):
    good = flow_runs["good"]
    for step in ("gds", "drc", "lvs", "pex", "geometry"):
        report_verdict("sc21_unit", good.verdicts[step])
    drc = good.verdicts["drc"]
    assert drc.ok, drc.details
    assert drc.counts == {"klayout violations": 0, "magic error tiles": 0}
    lvs = good.verdicts["lvs"]
    assert lvs.ok and lvs.counts["result"] == "match", lvs.details
    assert good.verdicts["pex"].ok
    assert good.verdicts["geometry"].ok, good.verdicts["geometry"].details


def test_spec_after_extraction(flow_runs):
    good = flow_runs["good"]
    v = good.verdicts["spec"]
    # the run's evidence: the block signed off, and its rows' worst figures after extraction
    from nested_ratio.spec import datasheet, evidence
    evidence.record_block("sc21_unit", good.verdicts)
    evidence.record_rows("sc21_unit", datasheet.build(good.flow.spec, good.runs, good.verdicts))
    report_verdict("sc21_unit", v)
    for d in v.details:
        REPORT.append(f"{'':28s}{d}")
    for r in good.runs:
        REPORT.append(f"{'':28s}  sim {r['netlist']:9s} {r['corner']} {r['rc']} {r['temp']:g}C "
                      f"wall {r['wall_s']:.1f} s")
    assert v.ok, v.details
    # the runs are the spec's conditions: every netlist at every (device corner, RC corner,
    # temperature) its bench names (tests/test_bench_corners.py holds the conditions themselves)
    b = flow_runs["good"].flow.spec.bench
    ran = {(r["netlist"], r["corner"], r["rc"], r["temp"]) for r in good.runs}
    asked = {(k, c, rc, t) for k in b["netlists"] for c, rc, t in bench_conditions(good.flow.spec)}
    # the run's evidence for the brief's "typical and at least two extreme corners": every figure held
    # by the spec gate on the extracted netlist at each triple of the table, which reaches them
    problems = condition_problems(bench_conditions(good.flow.spec))
    record_check("corners:sc21_unit", ran == asked and not problems and v.ok, why="; ".join(problems))
    assert ran == asked
    assert b["gated_netlist"] == "extracted" and "extracted" in b["netlists"]


def test_soa_on_every_transient_run(flow_runs):
    """The SOA sign-off (signoff/soa.py) of every bench run of the clean cell, schematic and extracted
    at every condition: no device past its rating (kit/ratings.toml) at any time of any run."""
    from nested_ratio.signoff import soa
    good = flow_runs["good"]
    tran = [r for r in good.runs if r.get("bench", "tran") == "tran"]
    recs = [(f"{r['netlist']} {r['corner']} {r['rc']} {r['temp']:g}C", r["soa"]) for r in tran if "soa" in r]
    v = soa.merge(recs, "sc21_unit")
    report_verdict("sc21_unit", v)
    for d in v.details:
        REPORT.append(f"{'':28s}{d}")
    kinds = {r["netlist"] for r in tran if "soa" in r}
    every = len(recs) == len(tran) and kinds == set(good.flow.spec.bench["netlists"])
    why = ("a transient run carries no SOA verdict" if not every else "" if v.ok else
           f"{v.counts['over rating']} device(s) past their ratings over {v.counts['runs failed']} run(s); "
           f"worst {v.counts.get('worst')}")
    record_check("soa:sc21_unit", v.ok and every, why=why, worst=v.counts.get("worst"), runs=len(recs))
    # the verdict itself is the checklist's (brief.toml cell_thick_oxide_switches needs it): a cell
    # past a rating stands on the one unmet list with its worst device, rather than as a test failure
    # (sc21_unit runs its thin-oxide switches at VIN = gate drive = 1.8 V, the rating itself: every
    # edge's overshoot crosses it; blocks/sc21_unit/sizing.md: VIN 1.8 V, gate drive 0 / 1.8 V)
    assert every, "every transient run, on both netlists, carries its SOA verdict"


@pytest.mark.parametrize("name", sorted(FAULT_CASES))
def test_each_case_is_judged_as_the_cases_file_says(name, flow_runs):
    c = FAULT_CASES[name]
    record_case("sc21_unit", name, c, flow_runs[name].verdicts)
    for step in c.get("caught_by", []):
        assert not _caught(name, step, flow_runs).ok, f"{name}: {step} did not catch it"
    for step in c.get("passes", []):
        v = flow_runs[name].verdicts[step]
        REPORT.append(f"limit {name:22s} passes {step.upper():8s}: {'YES' if v.ok else 'NO'} -- {v.line()}")
        assert v.ok, v.details


def _caught(name, step, flow_runs, report=True):
    v = flow_runs[name].verdicts[step]
    if report:
        REPORT.append(f"fault {name:22s} caught by {step.upper():8s}: {'YES' if not v.ok else 'NO'} -- {v.line()}")
    return v


def test_fault_mim_spacing_cut_caught_by_drc(flow_runs):
    v = _caught("mim_gap_5nm_under", "drc", flow_runs, report=False)
    assert not v.ok
    assert any("capm.2a" in d for d in v.details)


def test_fault_open_plate_caught_by_lvs_and_spec(flow_runs):
    assert not _caught("open_plate", "lvs", flow_runs, report=False).ok
    v = _caught("open_plate", "spec", flow_runs, report=False)
    assert not v.ok
    assert any(("vout_avg" in d or "vout_ripple_pp" in d) and "MISS" in d for d in v.details)


def test_fault_swapped_phases_caught_by_spec_on_efficiency(flow_runs):
    v = _caught("swap_phases", "spec", flow_runs, report=False)
    assert not v.ok
    assert any("efficiency" in d and "MISS" in d for d in v.details)


def test_fault_no_ring_caught_by_geometry(flow_runs):
    v = _caught("no_ring", "geometry", flow_runs, report=False)
    assert not v.ok and v.counts["guard-ring violations"] == 3


def test_fault_half_width_caught_by_lvs_property(flow_runs):
    v = _caught("half_width", "lvs", flow_runs, report=False)
    assert not v.ok
    assert any("propert" in d for d in v.details), v.details


def test_fault_short_vout_top_caught_by_lvs(flow_runs):
    v = _caught("short_vout_top", "lvs", flow_runs, report=False)
    assert not v.ok
    assert any("net counts differ" in d or "badnets" in d for d in v.details), v.details


def test_make_flow_in_an_empty_folder(flow_runs):
    """The interface a designer types: `nested build sc21 && make gds drc lvs pex geometry` (the
    session's clean sign-off, made so in an empty folder), then `make check` on the benches' figures
    (here the session's own runs, written as `make sim` does)."""
    from conftest import make_flow
    out = make_flow(flow_runs["good"], "sc21_unit", flow_runs["good"].runs)
    assert "SPEC sc21_unit: PASS" in out and "UNMET LIST (" in out
