"""The flying capacitor (prims.flycap): its catalog build signed off, its figures against an independent
computation, the density rule at its limit, the pins, the straps, bad requests and the CLI; every case
of tests/cases/flycap_cases.toml through the steps it names and judged by its gate. The flycap runs
are made once a module and in parallel, with the session's helpers for primitive sign-off
(conftest._prim_build, _prim_case, judge_case), so this file alone stays short."""
from __future__ import annotations

import json
import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest
from conftest import REPORT, _prim_build, _prim_case, datasheet_differences, judge_case, nested

from nested_ratio.cli import PRIM_OPTIONS
from nested_ratio.errors import NestedError
from nested_ratio.kit.layers import LAYERS
from nested_ratio.kit.unit_figures import measure_mim
from nested_ratio.prims import catalog
from nested_ratio.prims.capbank.capacitance import SUBSTRATE, extracted_netlist, parse_extracted
from nested_ratio.prims.flycap import Faults, flycap, grid
from nested_ratio.prims.flycap.checks import density_gate, limits

CASES_FILE = Path(__file__).parent / "cases" / "flycap_cases.toml"
CASES = {c["name"]: {**c, "file": CASES_FILE.name} for c in tomllib.loads(CASES_FILE.read_text())["case"]}
BUILDS = {n: b for n, b in catalog.builds().items() if b["prim"] == "flycap"}
LIMITS = limits()
PKG = Path(catalog.__file__).parent / "flycap"
USAGE = ["prim", "flycap", "--dev", "cap_mim_m3_1", "--units", "4", "--w", "30", "--l", "30"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every flycap catalog build signed off whole, every case of flycap_cases.toml, and the usage line
    through `nested prim`, in parallel (one folder a run)."""
    base = tmp_path_factory.mktemp("flycap")
    cache = base / "units"
    builds = catalog.builds()
    cli_dir = base / "cli"
    cli_dir.mkdir()
    jobs = [(n, lambda n=n: _prim_build(n, builds, base, cache)) for n in BUILDS]
    jobs += [(n, lambda n=n, c=c: _prim_case(n, c, builds, base, cache)) for n, c in CASES.items()]
    jobs += [("cli", lambda: {"proc": nested(*USAGE, "--dir", str(cli_dir), cwd=base), "dir": cli_dir})]
    jobs += [("unit_c", lambda: measure_mim(base / "unit", corners=("tt",), w=30.0, l=30.0)["tt"])]
    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as ex:
        done = list(ex.map(lambda j: j[1](), jobs))
    return {j[0]: r for j, r in zip(jobs, done)}


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_build_signed_off(name, runs):
    r = runs[name]
    c = r["component"]
    for step, v in r["verdicts"].items():
        if step != "gds":
            REPORT.append(f"prim {name:22s} {v.line()}")
        assert v.ok, (step, v.details)
    drc = r["verdicts"]["drc"]
    assert drc.counts == {"klayout violations": 0, "magic error tiles": 0}, drc.details
    lvs = r["verdicts"]["lvs"]
    assert lvs.counts["result"] == "match" and lvs.counts["pins"] == "2/2"
    assert catalog.datasheet_path(c.name).is_file(), "run python -m nested_ratio.prims.catalog flycap_4u_w30"


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_datasheet_committed_is_current(name, runs):
    """The committed datasheet is what the library builds today (test_prim_signoff holds every catalog
    build to this in the whole session; here the flycap's alone, quickly)."""
    c = runs[name]["component"]
    want = json.loads(catalog.datasheet_path(c.name).read_text())
    diff = datasheet_differences(json.loads(json.dumps(runs[name]["sheet"])), want)
    assert not diff, diff[:10]


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_judged_as_the_cases_file_says(name, runs):
    judge_case("prim", "flycap", name, CASES[name], runs[name]["verdicts"])


@pytest.mark.parametrize("name", sorted(BUILDS) + ["flycap_2x3"])
def test_cap_figures_against_independent_sum(name, runs):
    """C, alpha and the top plate's parasitic of the cap step (AC bench over the whole extracted
    netlist with the kit's models) against numpy over the same extraction's C cards plus the unit count
    times one unit's capacitance from a separate ngspice run (kit.unit_figures). Tight enough
    (limits.toml, 0.1 %) to catch a factor of 2, the plates swapped and min for max."""
    r = runs[name]
    c = r["component"]
    v = r["verdicts"]["cap"]
    fig = v.figures
    REPORT.append(f"prim {name:22s} {v.line()}")
    assert v.ok, v.details
    work = r["dir"] / f"{c.name}.signoff" / "cap" if "sheet" in r else r["dir"] / "extra" / "cap"
    devs, cs = parse_extracted(extracted_netlist(work, c.name).read_text())
    n = c.info["units"]
    assert len(devs) == n and all((d[0], d[1], d[2], d[3]) == ("top", "bot", c.info["w_um"], c.info["l_um"])
                                  for d in devs)
    tol = LIMITS["independent_agreement"]["max"] / 100
    par = sum(val for p, q, val in cs if {p, q} == {"top", "bot"})
    bot_sub = sum(val for p, q, val in cs if {p, q} == {"bot", SUBSTRATE})
    top_sub = sum(val for p, q, val in cs if {p, q} == {"top", SUBSTRATE})
    indep = n * runs["unit_c"] + par
    assert math.isclose(fig["c_pf"] * 1e-12, indep, rel_tol=tol), (fig["c_pf"], indep)
    assert math.isclose(fig["alpha_pct"] / 100, bot_sub / indep, rel_tol=tol), fig["alpha_pct"]
    assert math.isclose(fig["c_bot_sub_pf"] * 1e-12, bot_sub, rel_tol=tol)
    assert math.isclose(fig["c_top_sub_pf"] * 1e-12, top_sub, rel_tol=tol)
    # the plates told apart: the met3 sheet shields the top plate from the substrate
    assert top_sub < 0.2 * bot_sub
    REPORT.append(f"{'':28s}independent: C = {indep * 1e12:.5f} pF ({n} x {runs['unit_c'] * 1e12:.4f} pF "
                  f"+ {par * 1e15:.2f} fF extracted), alpha {bot_sub / indep * 100:.3f} %, "
                  f"top to substrate {top_sub * 1e15:.2f} fF")


@pytest.mark.parametrize("capm, box, ok", [
    (80, 100, True),                 # exactly at the limit
    (8_000_000, 10_000_001, False),  # one part in 10^7 under it
    (8_000_001, 10_000_000, True),
    (79, 100, False),
    (100, 100, True),
    (0, 100, False),
])
def test_density_gate_at_its_limit(capm, box, ok):
    got, d, text = density_gate(capm, box)
    assert got is ok, text
    assert d == pytest.approx(capm / box) and ("is below" in text) is (not ok)


def test_density_limit_written_once():
    """The number is in limits.toml with its source, and typed nowhere else in the package."""
    lim = LIMITS["mim_density"]
    assert lim["min"] == 0.80 and lim["source"] == (
        "value chosen here: the flying cap is a power device, a dense MiM array (prims/flycap/__init__.py); "
        "at least 80 % of its bounding box is MiM (the catalog's 2 x 2 units of 30 x 30 um at the minimum "
        "capm spacing: 88 %)")
    assert density_gate(81, 100, limit=0.82)[0] is False and density_gate(81, 100)[0] is True
    for p in PKG.glob("*.py"):
        assert not re.search(r"(?<![\d.])0\.80?(?!\d)", p.read_text()), p


def test_geometry_figures(runs):
    """The rule's figures are the layout's: the units found are the devices drawn, the density is the
    datasheet footprint's MiM fraction, both measured from the GDS."""
    r = runs["flycap_4u_w30"]
    c, sheet = r["component"], r["sheet"]
    geo = sheet["geometry"]
    assert geo["units_found"] == geo["units_in_parallel"] == len(c.devices) == 4
    assert geo["capm_area_um2"] == pytest.approx(4 * 30 * 30)
    assert geo["mim_density"] == pytest.approx(sheet["layout"]["active"]["mim"]["fraction_of_bbox"], abs=2e-6)
    assert geo["mim_density"] >= LIMITS["mim_density"]["min"]
    assert geo["bbox_um"] == sheet["layout"]["bbox_um"]
    just = {n: runs[n]["verdicts"]["geometry"].figures["mim_density"]
            for n in ("flycap_density_just_over", "flycap_density_just_under")}
    assert just["flycap_density_just_under"] < 0.80 <= just["flycap_density_just_over"]
    assert just["flycap_density_just_over"] - just["flycap_density_just_under"] < 1e-4
    REPORT.append(f"prim flycap_4u_w30          {sheet['layout']['width_um']} x {sheet['layout']['height_um']} um, "
                  f"MiM density {geo['mim_density'] * 100:.2f} % (min {LIMITS['mim_density']['min'] * 100:g} %); "
                  f"limit cases {just['flycap_density_just_over'] * 100:.4f} % / "
                  f"{just['flycap_density_just_under'] * 100:.4f} %")


def _region(ly, cell, name):
    return db.Region(cell.begin_shapes_rec(ly.find_layer(*LAYERS[name]))).merged()


def test_pins_wide_on_the_bottom_edge(runs):
    """Both pins on the cell's bottom edge, side by side: bot a met3 box on the left, top a met4 box on
    the right, each over 40 % of the cell's width, each with its label on the pin."""
    r = runs["flycap_4u_w30"]
    c, sheet = r["component"], r["sheet"]
    x0, y0, x1, y1 = sheet["layout"]["bbox_um"]
    assert (x0, y0) == (0.0, 0.0)
    pins = {p["name"]: p for p in sheet["pins"]}
    assert {n: p["layer"] for n, p in pins.items()} == {"bot": "met3", "top": "met4"}
    b, t = pins["bot"]["box_um"], pins["top"]["box_um"]
    assert b[1] == t[1] == y0 and b[0] == x0 and b[2] < t[0]
    for box in (b, t):
        assert box[2] - box[0] > 0.4 * (x1 - x0) and box[3] - box[1] >= 2.0
    ly = db.Layout()
    ly.read(str(r["gds"]))
    cell = ly.cell(c.name)
    for name, (metal, lab) in {"bot": ("met3", (70, 5)), "top": ("met4", (71, 5))}.items():
        texts = [s.dtext for s in cell.shapes(ly.find_layer(*lab)).each() if s.is_text()]
        bx = db.DBox(*pins[name]["box_um"])
        assert [tx.string for tx in texts if bx.contains(db.DPoint(tx.x, tx.y))] == [name]
    # nothing of the other net's metal under a pin: the top pin has no met3 under it
    top_box = db.Region(db.Box(*[round(v / ly.dbu) for v in t]))
    assert (_region(ly, cell, "met3") & top_box).is_empty()


def test_top_plates_joined_by_wide_straps(runs):
    """Across every gap between two neighbouring units the met4 straps cover at least 95 % of the
    shared capm edge (a power device's straps, not a wire), and the generator's own top contact puts
    hundreds of via3 on each capm."""
    r = runs["flycap_4u_w30"]
    c = r["component"]
    ly = db.Layout()
    ly.read(str(r["gds"]))
    cell = ly.cell(c.name)
    m4, capm, via3 = _region(ly, cell, "met4"), _region(ly, cell, "capm"), _region(ly, cell, "via3")
    boxes = sorted((p.bbox() for p in capm.each()), key=lambda b: (b.bottom, b.left))
    assert len(boxes) == 4
    pairs = [(0, 1), (2, 3), (0, 2), (1, 3)]        # (0,0)-(0,1), (1,0)-(1,1), (0,0)-(1,0), (0,1)-(1,1)
    for i, j in pairs:
        a, b = boxes[i], boxes[j]
        if a.bottom == b.bottom:
            gap = db.Box(a.right, max(a.bottom, b.bottom), b.left, min(a.top, b.top))
            edge = gap.height()
        else:
            gap = db.Box(max(a.left, b.left), a.top, min(a.right, b.right), b.bottom)
            edge = gap.width()
        covered = (m4 & db.Region(gap)).area() / gap.area()
        assert covered >= 0.95, (i, j, covered, edge * ly.dbu)
    for bx in boxes:
        assert (via3 & db.Region(bx)).count() > 500
    assert c.info["top_straps"] == 4


def test_catalog_build_is_the_converters_flying_cap():
    """flycap_4u_w30 is one stage's flying cap of one interleaved unit: design.toml [flying_cap]."""
    fc = tomllib.loads((Path(catalog.__file__).parents[1] / "blocks" / "rsc" / "design.toml").read_text())["flying_cap"]
    a = BUILDS["flycap_4u_w30"]["args"]
    assert (a["dev"], a["units"], a["w"], a["l"]) == (fc["device"], fc["mim_per_cap"], fc["mim_w"], fc["mim_l"])


def test_api_ports_netlist_and_name(runs):
    c = runs["flycap_4u_w30"]["component"]
    assert c.name == "flycap_cap_mim_m3_1_4u_2x2_w30_l30"
    assert c.ports == ["top", "bot"]
    net = c.netlist("lvs")
    # c0 (top plate) first, then c1 (bottom plate): the kit's terminal order, which netgen compares
    assert net.count("top bot sky130_fd_pr__cap_mim_m3_1 W=30 L=30") == 4
    sheet = runs["flycap_4u_w30"]["sheet"]
    assert sheet["kind"] == "flycap" and sheet["units"] == 4 and (sheet["rows"], sheet["columns"]) == (2, 2)
    assert set(sheet["capacitance"]) >= {"c_pf", "alpha_pct", "c_top_sub_pf", "c_bot_sub_pf"}
    # the same parameters give the same cell; cols equal to the default is the same request
    assert flycap(cols=2, workdir=runs["flycap_4u_w30"]["dir"] / "units").name == c.name


@pytest.mark.parametrize("units, cols, want", [
    (4, None, (2, 2)), (6, None, (2, 3)), (8, None, (2, 4)), (9, None, (3, 3)), (5, None, (1, 5)),
    (1, None, (1, 1)), (6, 2, (3, 2)), (4, 4, (1, 4)),
])
def test_grid(units, cols, want):
    assert grid(units, cols) == want


@pytest.mark.parametrize("kw, words", [
    ({"dev": "cap_xyz"}, "unknown device"),
    ({"dev": "nfet_01v8"}, "not a MiM capacitor"),
    ({"units": 0}, "whole number >= 1"),
    ({"units": 2.5}, "whole number"),
    ({"cols": 3}, "does not divide 4 units"),
    ({"cols": 0}, "does not divide"),
    ({"w": 31.0}, "illegal size"),
    ({"l": 1.0}, "illegal size"),
    ({"w": 29.002}, "manufacturing grid"),
    ({"faults": Faults(squeeze=(0, 1, 0.5))}, "needs a unit below"),
    ({"faults": Faults(squeeze_x=(1, 0, 0.5))}, "needs a unit left"),
    ({"faults": Faults(open_unit=(2, 0))}, "outside the 2 x 2 array"),
    ({"faults": Faults(spread=(-1.0, 0.0))}, "must be >= 0"),
])
def test_bad_requests_stop_before_anything_is_drawn(kw, words, tmp_path):
    with pytest.raises(NestedError, match=words):
        flycap(**kw, workdir=tmp_path / "units")
    assert not (tmp_path / "units").exists() or list((tmp_path / "units").iterdir()) == []


def test_cli_usage_line_signs_off(runs):
    """`nested prim flycap --dev cap_mim_m3_1 --units 4 --w 30 --l 30` writes the catalog build's views
    and a datasheet with the same figures."""
    r = runs["cli"]
    assert r["proc"].returncode == 0, r["proc"].stdout + r["proc"].stderr
    name = runs["flycap_4u_w30"]["component"].name
    for step in ("DRC", "LVS", "GEOMETRY", "CAP"):
        assert f"{step} {name}: PASS" in r["proc"].stdout
    got = json.loads((r["dir"] / f"{name}.json").read_text())
    assert got["gds_sha256"] == runs["flycap_4u_w30"]["sheet"]["gds_sha256"]
    assert got["capacitance"]["c_pf"] == pytest.approx(runs["flycap_4u_w30"]["sheet"]["capacitance"]["c_pf"], rel=1e-9)
    assert set(PRIM_OPTIONS["flycap"]) == {"dev", "units", "w", "l", "cols"}


@pytest.mark.parametrize("args, words", [
    (["prim", "flycap", "--units", "4", "--cols", "3"], "does not divide"),
    (["prim", "flycap", "--dev", "nfet_01v8"], "not a MiM"),
    (["prim", "flycap", "--w", "40"], "illegal size"),
    (["prim", "flycap", "--units", "0"], "whole number"),
])
def test_cli_bad_request_stops_and_writes_nothing(tmp_path, args, words):
    r = nested(*args, cwd=tmp_path)
    assert r.returncode == 2 and "nested: error:" in r.stderr and words in r.stderr, r.stderr
    assert list(tmp_path.iterdir()) == []
