"""wcomp, the window comparators: signed off, every spec row on the extracted netlist at every
condition of its table (the schematic's printed beside), the offset Monte Carlo with its two
independent checks, each planted fault caught by its gate, every gate's limit cases, and the
committed datasheet reproduced (the unmet list reads it)."""
from __future__ import annotations

import math
import os
import tomllib

import pytest
from conftest import REPORT, WCOMP_FAULTS, report_verdict

from nested_ratio.blocks.wcomp import bench
from nested_ratio.blocks.wcomp.faults import half_width_device
from nested_ratio.errors import NestedError
from nested_ratio.spec import PKG, load
from nested_ratio.spec import datasheet as ds
from nested_ratio.spec.gate import agree, bench_conditions, datasheet_verdict, unmet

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
        REPORT.append(f"{'':28s}  sim {r['netlist']:9s} {r.get('bench', 'tran'):4s} {r['corner']} {r['temp']:g}C "
                      f"wall {r['wall_s']:.1f} s")
    assert v.ok, v.details


def test_runs_are_the_spec_conditions(wcomp_runs):
    """The benches ran exactly the table's conditions, netlists, seed and sample count."""
    runs = wcomp_runs["good"].runs
    b = SPEC.bench
    tran = {(r["netlist"], r["corner"], float(r["temp"])) for r in runs if r.get("bench") == "tran"}
    assert tran == {(k, c, t) for k in b["netlists"] for c, t in bench_conditions(SPEC)}
    mc = [r for r in runs if r.get("bench") == "mc"]
    assert {r["netlist"] for r in mc} == set(b["netlists"])
    for r in mc:
        assert (r["corner"], r["temp"]) == (b["mc"]["corner"], b["mc"]["temp"])
        for side in bench.SIDES:
            assert r["stats"][side]["n"] == b["mc"]["samples"] >= 40
    assert b["gated_netlist"] == "extracted"


def test_conditions_reach_every_corner():
    """Typical and both process extremes, and both extreme temperatures (the brief; issue 8)."""
    conds = bench_conditions(SPEC)
    corners = {c for c, _ in conds}
    temps = {t for _, t in conds}
    assert ("tt", 27.0) in conds and {"ss", "ff"} <= corners
    assert {-40.0, 125.0} <= temps


@pytest.mark.parametrize("name", sorted(WCOMP_FAULTS))
def test_each_fault_is_judged_as_the_cases_file_says(name, wcomp_runs):
    c = WCOMP_FAULTS[name]
    case = wcomp_runs[name]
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
    return ds.build(SPEC, good.runs, good.verdicts)


def test_datasheet_is_reproduced(wcomp_runs, tmp_path):
    """The committed datasheet (what the unmet list reads) is what this run measures."""
    sheet = _sheet(wcomp_runs)
    out = ds.write(sheet, tmp_path / "datasheet.json")
    if os.environ.get("NESTED_WRITE_DATASHEETS") == "1":       # regenerate on purpose, then review the diff
        ds.write(sheet, ds.committed_path("wcomp"))
    old = ds.load_committed("wcomp")
    assert old is not None, f"no committed datasheet; see {out}"
    diff = ds.compare(sheet, old)
    assert not diff, "\n".join(diff[:20])
    for r in sheet["rows"]:
        w = r["worst"]
        REPORT.append(f"wcomp {r['name']:20s} worst {w['value']:.4g} {r['unit']} at {w['corner']} {w['temp']:g}C, "
                      f"margin {w['margin']:.4g} {r['unit']}")


def test_unmet_list_no_longer_holds_the_comparator_offset():
    rsc = load("rsc")
    ok, why = datasheet_verdict(rsc.row("comparator_offset_3sigma").bench, rsc.row("comparator_offset_3sigma"))
    assert ok, why
    assert not any("comparator_offset_3sigma" in u for u in unmet())


def test_datasheet_verdict_holds_the_brief_row_not_the_block_row(tmp_path, monkeypatch):
    """A datasheet figure past the rsc row's limit keeps the row in the unmet list; one at it passes."""
    rsc = load("rsc")
    row = rsc.row("comparator_offset_3sigma")
    sheet = {"spec_pass": True, "rows": [{"name": n, "worst": {"value": v, "corner": "tt_mm", "temp": 27.0}}
                                          for n, v in (("offset_3sigma_lo", row.max), ("offset_3sigma_hi", row.max))]}
    monkeypatch.setattr(ds, "load_committed", lambda block: sheet)
    assert datasheet_verdict(row.bench, row)[0]
    sheet["rows"][1]["worst"]["value"] = row.max * (1 + 1e-6)
    assert not datasheet_verdict(row.bench, row)[0]
    sheet["rows"][1]["worst"]["value"] = row.max
    sheet["spec_pass"] = False
    assert not datasheet_verdict(row.bench, row)[0]


# --------------------------------------------------------------------------------------------- limits


@pytest.mark.parametrize("row", [r for r in SPEC.rows if r.kind == "cell"], ids=lambda r: r.name)
def test_every_row_passes_at_its_limit_and_fails_just_past(row):
    eps = 1e-9
    for lim, past in ((row.max, 1), (row.min, -1)):
        if lim is None:
            continue
        assert row.passes(lim)
        step = max(abs(lim) * eps, 1e-15)
        assert not row.passes(lim + past * step)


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


def test_make_flow_in_an_empty_folder(tmp_path, wcomp_runs):
    """`nested build wcomp && make gds drc lvs pex geometry`, then `make check` on the session's runs:
    the spec passes, the datasheet is written, and the unmet list shows the offset row met."""
    from conftest import make_flow
    out = make_flow(tmp_path, "wcomp", "wcomp", wcomp_runs["good"].runs)
    assert "SPEC wcomp: PASS" in out and "comparator_offset_3sigma" in out.split("MET BY")[-1]
    assert (tmp_path / "sim" / "datasheet.json").is_file()
