"""wcomp, the window comparators: signed off, every spec row on the extracted netlist at every
condition of its table (the schematic's printed beside: at the typical condition in the short form
CI runs, at every one in the full form, NESTED_FULL=1), the offset Monte Carlo on the extracted
netlist (both netlists in the full form) with its two independent checks, each planted fault caught by its gate, every gate's limit cases, and the
committed datasheet reproduced (the unmet list reads it)."""
from __future__ import annotations

import math
import os
import tomllib

import pytest
from conftest import FULL, REPORT, WCOMP_FAULTS, check_row_limits, record_case, record_check, report_verdict, wcomp_short_form

from nested_ratio.blocks.wcomp import bench
from nested_ratio.blocks.wcomp.faults import half_width_device
from nested_ratio.errors import NestedError
from nested_ratio.spec import PKG, load
from nested_ratio.spec import datasheet as ds
from nested_ratio.spec import checklist, evidence
from nested_ratio.spec.gate import agree, bench_conditions, condition_problems

SPEC = load("wcomp")


# --------------------------------------------------------------------------------------------- flow


def test_signoff_clean(wcomp_runs):
    good = wcomp_runs["good"]
    for step in ("gds", "drc", "lvs", "pex", "geometry"):
        report_verdict("wcomp", good.verdicts[step])
    drc = good.verdicts["drc"]
    assert drc.ok and drc.counts == {"klayout violations": 0, "magic error tiles": 0}, drc.details
    lvs = good.verdicts["lvs"]
    assert lvs.ok and lvs.counts["result"] == "match" and lvs.counts["pins"] == "7/7", lvs.details
    assert good.verdicts["pex"].ok
    geo = good.verdicts["geometry"]
    assert geo.ok and geo.counts["guard-ring violations"] == 0, geo.details


def test_spec_after_extraction(wcomp_runs):
    good = wcomp_runs["good"]
    v = good.verdicts["spec"]
    # the run's evidence: the block signed off, its offset Monte Carlo (fixed seeds, by count) on the
    # gated netlist (and the schematic in the full form) with every check of it passed
    evidence.record_block("wcomp", good.verdicts)
    mc_runs = [r for r in good.runs if r.get("bench") == "mc"]
    mc_ok = {r["netlist"] for r in mc_runs} == _mc_netlists() and all(
        c["ok"] for r in mc_runs for c in r.get("checks", []))
    evidence.record("mc:wcomp", mc_ok, n=SPEC.bench["mc"]["samples"], seed=SPEC.bench["mc"]["seed"])
    report_verdict("wcomp", v)
    for d in v.details:
        REPORT.append(f"{'':28s}{d}")
    for r in good.runs:
        if r.get("bench") == "mc":
            for side, st in r["stats"].items():
                REPORT.append(f"{'':28s}  MC {r['netlist']:9s} {side}: N={st['n']} seed {SPEC.bench['mc']['seed']}+chunk, "
                              f"mean {st['mean'] * 1e3:+.3f} mV, sigma {st['sigma'] * 1e3:.3f} mV, "
                              f"3 sigma {r['figures'][f'offset_3sigma_{side}'] * 1e3:.3f} mV "
                              f"({st['ratio_to_pelgrom']:.2f} x Pelgrom {st['pelgrom_3sigma'] * 1e3:.3f} mV)")
            for c in r["ramp_checks"]:
                REPORT.append(f"{'':28s}    sample {c['k']:2d} {c['side']}: search {c['search'] * 1e3:+.3f} mV, "
                              f"ramp {c['ramp'] * 1e3:+.3f} mV")
        REPORT.append(f"{'':28s}  sim {r['netlist']:9s} {r.get('bench', 'tran'):4s} {r['corner']} {r['rc']} "
                      f"{r['temp']:g}C wall {r['wall_s']:.1f} s")
    assert v.ok, v.details


def test_runs_are_the_spec_conditions(wcomp_runs):
    """The benches ran exactly the table's conditions, netlists, seed and sample count."""
    runs = wcomp_runs["good"].runs
    b = SPEC.bench
    tran = {(r["netlist"], r["corner"], r["rc"], float(r["temp"])) for r in runs if r.get("bench") == "tran"}
    asked = {(k, c, rc, t) for k in b["netlists"] for c, rc, t in bench_conditions(SPEC)
             if wcomp_short_form(k, (c, rc, t))}
    # every condition on the gated netlist whatever the form
    assert {(c, rc, t) for k, c, rc, t in asked if k == b["gated_netlist"]} == set(bench_conditions(SPEC))
    # the run's evidence for the brief's "typical and at least two extreme corners" (the spec gate held
    # every figure on the extracted netlist at each triple, which reaches them)
    problems = condition_problems(bench_conditions(SPEC))
    record_check("corners:wcomp", tran == asked and not problems and wcomp_runs["good"].verdicts["spec"].ok,
                 why="; ".join(problems))
    assert tran == asked
    mc = [r for r in runs if r.get("bench") == "mc"]
    assert {r["netlist"] for r in mc} == _mc_netlists()
    for r in mc:
        assert (r["corner"], r["rc"], r["temp"]) == (b["mc"]["corner"], b["mc"]["rc"], b["mc"]["temp"])
        for side in bench.SIDES:
            assert r["stats"][side]["n"] == b["mc"]["samples"] >= 40
    assert b["gated_netlist"] == "extracted"


def _mc_netlists() -> set:
    """The netlists the offset Monte Carlo runs on: the gated one, and every one in the full form."""
    return set(SPEC.bench["netlists"]) if FULL else {SPEC.bench["gated_netlist"]}


def test_conditions_reach_every_corner():
    """Typical and both process extremes, both extreme temperatures (the brief: "at typical and at least
    two extreme corners"), and the RC corners the rows are worst at: high R and C (the input filters'
    slowest settling, the threshold's largest ramp lag) and low R (the ladder's largest current)."""
    conds = bench_conditions(SPEC)
    corners = {c for c, _, _ in conds}
    temps = {t for _, _, t in conds}
    rcs = {rc for _, rc, _ in conds}
    assert ("tt", "tt", 27.0) in conds and {"ss", "ff"} <= corners
    assert {-40.0, 125.0} <= temps
    assert "hh" in rcs and rcs & {"ll", "lh"}


@pytest.mark.parametrize("name", sorted(WCOMP_FAULTS))
def test_each_fault_is_judged_as_the_cases_file_says(name, wcomp_runs):
    c = WCOMP_FAULTS[name]
    case = wcomp_runs[name]
    record_case("wcomp", name, c, case.verdicts)
    for step in c.get("caught_by", []):
        v = case.verdicts[step]
        REPORT.append(f"fault wcomp {name:18s} caught by {step.upper():8s}: {'YES' if not v.ok else 'NO'} -- {v.line()}")
        assert not v.ok, f"{name}: {step} did not catch it"
    for step in c.get("passes", []):
        v = case.verdicts[step]
        REPORT.append(f"fault wcomp {name:18s} passes    {step.upper():8s}: {'YES' if v.ok else 'NO'} -- {v.line()}")
        assert v.ok, v.details


def test_half_width_device_is_caught_by_the_offset_row(wcomp_runs):
    v = wcomp_runs["half_width_device"].verdicts["spec"]
    assert any("MISS offset_3sigma_lo" in d for d in v.details), v.details
    for r in wcomp_runs["half_width_device"].runs:
        REPORT.append(f"{'':28s}  half_width_device: lo mean {r['stats']['lo']['mean'] * 1e3:+.2f} mV, "
                      f"3 sigma figure {r['figures']['offset_3sigma_lo'] * 1e3:.2f} mV (N={r['stats']['lo']['n']})")


def test_half_width_unit_is_an_lvs_property_error(wcomp_runs):
    v = wcomp_runs["half_width_unit"].verdicts["lvs"]
    assert any("propert" in d for d in v.details), v.details


def test_deleted_ladder_ring_is_caught_on_every_resistor_body(wcomp_runs):
    v = wcomp_runs["no_ladder_ring"].verdicts["geometry"]
    bodies = [d for d in v.details if d.startswith("poly resistor body")]
    assert len(bodies) == 50, v.details     # 48 units and 2 dummies; the filters keep their rings


# --------------------------------------------------------------------------------------------- datasheet


def _sheet(wcomp_runs) -> dict:
    good = wcomp_runs["good"]
    return ds.build(SPEC, good.runs, good.verdicts, gds=good.gds)


def test_datasheet_records_the_gds_it_signs_off(wcomp_runs):
    """The sha256 of the GDS the session's verdicts were made on, its box and the active area of
    each kind of device in it, the tools' versions, and three sigma beside each Monte Carlo sigma."""
    import hashlib
    good = wcomp_runs["good"]
    sheet = _sheet(wcomp_runs)
    assert sheet["gds_sha256"] == hashlib.sha256(good.gds.read_bytes()).hexdigest()
    lay = sheet["layout"]
    x0, y0, x1, y1 = lay["bbox_um"]
    assert lay["area_um2"] == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-9)
    for kind in ("mos_gate", "mim", "res_body"):        # the comparators, the filter caps, the ladder
        a = lay["active"][kind]
        assert 0 < a["fraction_of_bbox"] < 1 and a["area_um2"] == pytest.approx(a["fraction_of_bbox"] * lay["area_um2"],
                                                                                    rel=1e-4), kind
    assert set(sheet["tools"]) >= {"magic", "netgen", "klayout", "ngspice", "xschem", "pdk"}
    for kind, m in sheet["monte_carlo"].items():
        for side, st in m["stats"].items():
            assert st["sigma_3"] == pytest.approx(3 * st["sigma"], rel=2e-6), (kind, side)
    REPORT.append(f"wcomp layout {x1 - x0:.2f} x {y1 - y0:.2f} um = {lay['area_um2']:.0f} um2; active "
                  + ", ".join(f"{k} {v['area_um2']:.1f} um2 ({v['fraction_of_bbox'] * 100:.2f} %)"
                              for k, v in lay["active"].items()) + f"; gds sha256 {sheet['gds_sha256'][:12]}")


def test_datasheet_is_reproduced(wcomp_runs, tmp_path):
    """The committed datasheet (what the unmet list reads) is what this run measures."""
    sheet = _sheet(wcomp_runs)
    evidence.record_rows("wcomp", sheet)       # the run's evidence: every row's worst figure after extraction
    out = ds.write(sheet, tmp_path / "datasheet.json")
    if os.environ.get("NESTED_WRITE_DATASHEETS") == "1":       # regenerate on purpose, then review the diff
        ds.write(sheet, ds.committed_path("wcomp"))
    old = ds.load_committed("wcomp")
    assert old is not None, f"no committed datasheet; see {out}"
    diff = ds.compare(sheet, _as_run(old))
    assert not diff, "\n".join(diff[:20])
    for r in sheet["rows"]:
        w = r["worst"]
        REPORT.append(f"wcomp {r['name']:20s} worst {w['value']:.4g} {r['unit']} at {w['corner']} {w['rc']} "
                      f"{w['temp']:g}C, "
                      f"margin {w['margin']:.4g} {r['unit']}")


def _as_run(sheet: dict) -> dict:
    """The committed datasheet (the full form) as far as this session's form runs it: in the short
    form the triples of the short form only, the schematic's figures only at the typical condition and
    no schematic Monte Carlo."""
    import copy
    if FULL:
        return sheet
    s = copy.deepcopy(sheet)
    full_only = set(bench_conditions(SPEC.full_form())) - set(bench_conditions(SPEC))
    for r in s["rows"]:
        r["conditions"] = [c for c in r["conditions"] if (c["corner"], c["rc"], float(c["temp"])) not in full_only]
        for c in r["conditions"]:
            if "schematic" in c and not wcomp_short_form("schematic", (c["corner"], c["rc"], c["temp"])):
                c["schematic"] = None
    s.get("monte_carlo", {}).pop("schematic", None)
    return s


def _offset_evidence(lo: float, hi: float, signed_off: bool = True, netlist: str = "extracted") -> dict:
    ev = {"block:wcomp": {"ok": signed_off}}
    for n, v in (("offset_3sigma_lo", lo), ("offset_3sigma_hi", hi)):
        ev[f"row:wcomp.{n}"] = {"ok": True, "value": v, "netlist": netlist, "corner": "tt_mm", "temp": 27.0}
    return ev


def _offset_item():
    return next(i for i in checklist.items() if i.row == "rsc.comparator_offset_3sigma")


def test_comparator_offset_row_is_built_from_this_runs_sheet(wcomp_runs):
    """The brief's offset row leaves the unmet list on this run's wcomp figures (signed off, the
    extracted Monte Carlo), held to the rsc row's own limit."""
    sheet = _sheet(wcomp_runs)
    rows = {r["name"]: r["worst"]["value"] for r in sheet["rows"]}
    ev = _offset_evidence(rows["offset_3sigma_lo"], rows["offset_3sigma_hi"],
                          signed_off=all(v.ok for v in wcomp_runs["good"].verdicts.values()))
    st = checklist.status(_offset_item(), ev)
    assert st.built, st.why


def test_offset_row_holds_the_brief_limit_not_the_block_row():
    """A figure past the rsc row's limit keeps the row on the list, one at it passes; a block not signed
    off in the run, or a figure of the schematic only, keeps it on too."""
    row = load("rsc").row("comparator_offset_3sigma")
    it = _offset_item()
    assert checklist.status(it, _offset_evidence(row.max, row.max)).built
    assert not checklist.status(it, _offset_evidence(row.max, row.max * (1 + 1e-6))).built
    assert not checklist.status(it, _offset_evidence(row.max * (1 + 1e-6), row.max)).built
    assert not checklist.status(it, _offset_evidence(row.max, row.max, signed_off=False)).built
    assert not checklist.status(it, _offset_evidence(row.max, row.max, netlist="schematic")).built


# --------------------------------------------------------------------------------------------- limits


@pytest.mark.parametrize("row", [r for r in SPEC.rows if r.kind == "cell"], ids=lambda r: r.name)
def test_every_row_passes_at_its_limit_and_fails_just_past(row):
    check_row_limits(row)


def test_agreement_band_edges():
    assert agree(100.0, 102.0) and not agree(100.0, 102.001)
    assert agree(100.0, 98.0) and not agree(100.0, 97.999)
    assert agree(0.0, 0.0005, abs_tol=0.0005) and not agree(0.0, 0.000501, abs_tol=0.0005)
    assert agree(0.0, -0.0005, abs_tol=0.0005) and not agree(0.0, -0.000501, abs_tol=0.0005)
    assert not agree(0.001, float("nan"), abs_tol=1.0)


def test_pelgrom_window_edges():
    lo, hi = SPEC.bench["mc"]["pelgrom_window"]
    assert (lo, hi) == (1.0, 3.0)
    pel = 3e-3
    assert bench.pelgrom_check(lo * pel, pel)[0] and bench.pelgrom_check(hi * pel, pel)[0]
    assert not bench.pelgrom_check(lo * pel * (1 - 1e-6), pel)[0]
    assert not bench.pelgrom_check(hi * pel * (1 + 1e-6), pel)[0]
    # a sigma taken as a variance (or a lost factor of 3) leaves the window on one side or the other
    assert not bench.pelgrom_check(pel / 3, pel)[0]


def test_ramp_agreement_edges():
    mc = SPEC.bench["mc"]
    n, lim = int(mc["ramp_samples"]), mc["agree_abs"]
    assert bench.ramp_check([lim] * n)[0] and bench.ramp_check([-lim] * n)[0]
    assert not bench.ramp_check([lim * (1 + 1e-6)] + [0.0] * (n - 1))[0]
    assert not bench.ramp_check([-lim * (1 + 1e-6)] + [0.0] * (n - 1))[0]
    assert not bench.ramp_check([0.0] * (n - 1))[0]       # too few samples compared


def test_offset_figure_is_mean_plus_three_sigma():
    x = [0.001, 0.003]
    mu, sd = 0.002, math.sqrt(2) * 0.001
    assert bench.offset_3sigma(x) == pytest.approx(abs(mu) + 3 * sd)
    assert bench.offset_3sigma([-v for v in x]) == pytest.approx(abs(mu) + 3 * sd)
    with pytest.raises(NestedError):
        bench.offset_3sigma([0.001])


# --------------------------------------------------------------------------------------------- the table against its sources


def test_limits_are_the_sources():
    """No limit typed twice: each row's limit is the figure its source holds."""
    design = tomllib.loads((PKG / "blocks" / "rsc" / "design.toml").read_text())
    budget = design["power_budget"]["comparators"] * 1e-6
    ladder = {r["name"]: r for r in tomllib.loads((PKG / "prims" / "ladder" / "limits.toml").read_text())["limit"]}
    from nested_ratio.prims.ladder import DEFAULT_L
    from nested_ratio.blocks.wcomp.layout import LADDER_L
    assert SPEC.row("power_total").max == pytest.approx(budget)
    # the catalog ladder's power row scaled by its unit length (the current falls as the length grows)
    assert SPEC.row("ref_power").max == pytest.approx(ladder["power"]["max"] * 1e-6 * DEFAULT_L / LADDER_L)
    vdd = 1.0
    assert SPEC.row("supply_current").max * vdd + SPEC.row("ref_power").max == pytest.approx(budget)
    brief = load("rsc").row("comparator_offset_3sigma").max
    assert SPEC.row("offset_3sigma_lo").max == brief == SPEC.row("offset_3sigma_hi").max


def test_thresholds_are_the_ladder_taps_of_ref():
    from nested_ratio.prims.ladder import DEFAULT_TAPS, DEFAULT_UNITS
    op = SPEC.operating
    th = [op["thresholds"]["lo"], op["thresholds"]["hi"]]
    assert [op["ref"] * t / DEFAULT_UNITS for t in DEFAULT_TAPS] == pytest.approx(th, abs=1e-12)


def test_pelgrom_figure_is_the_kits_coefficient_over_the_drawn_pair():
    from nested_ratio.blocks.wcomp.layout import PAIR
    from nested_ratio.kit.mismatch import global_params
    a = global_params()["sw_mm_vth0_sky130_fd_pr__nfet_01v8"]
    assert bench.pelgrom_3sigma() == pytest.approx(3 * a * math.sqrt(2 / (PAIR["m"] * PAIR["w"] * PAIR["l"])))


# --------------------------------------------------------------------------------------------- the schematic fault


def test_half_width_patch_changes_one_comparator_only(tmp_path):
    from nested_ratio.schematic import netlist
    text = netlist("wcomp", tmp_path, lvs=True).read_text()
    out = half_width_device(text, "lo")
    assert "wcomp_latch_hw" in out
    hw = out[out.index(".subckt wcomp_latch_hw"):]
    assert hw.count("W=4 ") + hw.count("W=4\n") >= 4 and "XMB[0]" in hw
    line = next(ln for ln in out.splitlines() if ln.startswith("x_lo "))
    assert line.split()[-1] == "wcomp_latch_hw"
    assert next(ln for ln in out.splitlines() if ln.startswith("x_hi ")).split()[-1] == "wcomp_latch"
    with pytest.raises(NestedError):
        half_width_device(text, "mid")


# --------------------------------------------------------------------------------------------- the interface


def test_make_flow_in_an_empty_folder(wcomp_runs):
    """`nested build wcomp && make gds drc lvs pex geometry`, then `make check` on the session's runs:
    the spec passes, the datasheet is written, and the unmet list shows the offset row met."""
    from conftest import make_flow
    out = make_flow(wcomp_runs["good"], "wcomp", wcomp_runs["good"].runs)
    # `make check` records the block's sign-off and rows as evidence (an evidence folder of its own
    # here), so the list it prints shows the brief's offset row built on them
    built, unmet = out.split("UNMET LIST")
    assert "SPEC wcomp: PASS" in out and "row_comparator_offset_3sigma" in built
    assert "row_comparator_offset_3sigma" not in unmet
    assert (wcomp_runs["good"].flow.dir / "sim" / "datasheet.json").is_file()
