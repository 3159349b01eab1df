"""Every primitive of the catalog (prims/<package>/catalog.toml) signed off whole, its committed
datasheet current, and every planted fault and limit case of the primitives' case files judged by
its gate (`caught_by` must fail, `passes` must pass)."""
from __future__ import annotations

import json

import pytest
from conftest import REPORT, datasheet_differences, judge_case, prim_cases

from nested_ratio.prims import catalog

BUILDS = catalog.builds()
CASES = prim_cases()


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_primitive_signed_off(name, prim_runs):
    r = prim_runs[name]
    c = r["component"]
    for step, v in r["verdicts"].items():
        if step != "gds":
            REPORT.append(f"prim {name:22s} {v.line()}")
    # the run's evidence: the build signed off whole, and its Monte Carlo (fixed seed, by count)
    from nested_ratio.prims.kinds import row_steps
    from nested_ratio.spec import evidence
    rows = row_steps(BUILDS[name]["prim"])      # spec rows: recorded by the kind's own tests
    bad = [s for s, v in r["verdicts"].items() if not v.ok and s not in rows]
    evidence.record(f"prim:{name}", not bad, steps={s: v.ok for s, v in r["verdicts"].items()},
                    why=f"failed: {', '.join(bad)}" if bad else "")
    mc = r["verdicts"].get("mc")
    if mc is not None:
        evidence.record(f"mc:{name}", mc.ok, n=mc.figures.get("n"), seed=mc.figures.get("seed"))
    drc = r["verdicts"]["drc"]
    assert drc.ok and drc.counts == {"klayout violations": 0, "magic error tiles": 0}, drc.details
    lvs = r["verdicts"]["lvs"]
    assert lvs.ok and lvs.counts["result"] == "match", lvs.details
    # pins identical: the LVS report compared them; here also the count against the ports asked
    assert lvs.counts["pins"] == f"{len(c.ports)}/{len(c.ports)}"
    for step, v in r["verdicts"].items():
        if step not in rows:
            assert v.ok, (step, v.details)


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_judged_as_the_cases_file_says(name, prim_runs):
    case = CASES[name]
    judge_case("prim", case["file"].removesuffix("_cases.toml"), name, case, prim_runs[name]["verdicts"])


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_datasheet_committed_is_current(name, prim_runs):
    """The committed datasheet is what the library builds today (same verdicts, same figures)."""
    c = prim_runs[name]["component"]
    committed = catalog.datasheet_path(c.name)
    assert committed.is_file(), f"no committed datasheet {committed}: run python -m nested_ratio.prims.catalog"
    want = json.loads(committed.read_text())
    got = json.loads(json.dumps(prim_runs[name]["sheet"]))

    diff = datasheet_differences(got, want)
    assert not diff, diff[:10]


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_datasheet_records_the_gds_it_signs_off(name, prim_runs):
    """The sha256 of the GDS beside it, the box and area of that GDS, and the active area of its
    devices (MOS gates, MiM plates, resistor bodies) against the sum of W x L of the component's own
    device list (not read from the GDS); the views written 0644 under the usual umask; the tools'
    and the kit's versions; the pair's bias point."""
    import hashlib
    import os
    import stat
    from nested_ratio.files import file_mode
    from nested_ratio.prims.component import Cap, Dev, Res
    r = prim_runs[name]
    c, sheet = r["component"], r["sheet"]
    assert sheet["gds_sha256"] == hashlib.sha256(r["gds"].read_bytes()).hexdigest()
    lay = sheet["layout"]
    x0, y0, x1, y1 = lay["bbox_um"]
    assert lay["cell"] == c.name and lay["area_um2"] == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-9)
    want = {"mos_gate": sum(d.w * d.l for d in c.devices if isinstance(d, Dev)),
            "mim": sum(d.w * d.l for d in c.devices if isinstance(d, Cap)),
            "res_body": sum(d.w * d.l for d in c.devices if isinstance(d, Res))}
    for kind, area in want.items():
        got = lay["active"][kind]
        assert got["area_um2"] == pytest.approx(area, rel=1e-6, abs=1e-6), (kind, got, area)
        assert got["fraction_of_bbox"] == pytest.approx(area / lay["area_um2"], abs=2e-6), kind
    # one kind a build (none in a clock line); a switch position also carries its driver's MiM (CF)
    assert sum(1 for a in want.values() if a > 0) <= (2 if c.info["kind"] == "switch" else 1)
    for ext in (".json", ".gds", ".spice", ".sim.spice"):
        assert stat.S_IMODE(os.stat(r["dir"] / f"{c.name}{ext}").st_mode) == file_mode(), ext
    assert set(sheet["tools"]) == {"magic", "netgen", "klayout", "klayout_python", "ngspice", "xschem", "pdk"}
    if c.info["kind"] == "pair":
        b = sheet["matching"]["bias"]
        assert 5.0 <= b["gm_id_per_v"] <= 30.0 and 0.3 <= abs(b["v_gs_v"]) <= 1.8, b
        assert sheet["matching"]["sigma_3"] == pytest.approx(3 * sheet["matching"]["sigma"], rel=1e-15)
    REPORT.append(f"prim {name:22s} {x1 - x0:.2f} x {y1 - y0:.2f} um = {lay['area_um2']:.1f} um2, active "
                  + ", ".join(f"{k} {v['area_um2']:.1f} um2 ({v['fraction_of_bbox'] * 100:.1f} %)"
                              for k, v in lay["active"].items() if v["area_um2"] > 0)
                  + f", gds sha256 {sheet['gds_sha256'][:12]}")


def test_catalog_names_are_unique_and_cases_name_builds():
    for name, case in CASES.items():
        assert case["of"] in BUILDS, f"case {name} ({case['file']}) is a variant of unknown build {case['of']}"
        assert case.get("caught_by") or case.get("passes"), f"case {name} judges nothing"
