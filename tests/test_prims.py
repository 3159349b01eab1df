"""The matched primitives: built from Magic's generators, signed off (DRC, LVS, the library's geometry
rules): their own figures, faults, limits and bad requests (the cases of tests/cases/prim_cases.toml
run in test_prim_signoff.py)."""
from __future__ import annotations

import subprocess
import sys

import klayout.db as db
import pytest
from conftest import REPORT

from nested_ratio import guard_ring, mirror, pair
from nested_ratio.errors import NestedError
from nested_ratio.kit.layers import LAYERS
from nested_ratio.prims import catalog
from nested_ratio.prims.matched import mc
from nested_ratio.signoff.geometry import geometry as run_geometry

BUILDS = {n: b for n, b in catalog.builds().items() if b["prim"] in ("pair", "mirror")}
N_MC = mc.bench()["run"]["n"]


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_matched_geometry_figures(name, prim_runs):
    """The units found in the layout are the devices drawn; common-centroid builds sit at 0/0 nm; the
    ring is tied to the body rail at more than one point."""
    r = prim_runs[name]
    c = r["component"]
    geo = r["verdicts"]["geometry"]
    assert geo.figures["units_found"] == len(c.devices)
    if c.info["common_centroid"]:
        assert geo.figures["centroid_offset_nm"] == [0.0, 0.0]
    assert c.info["ring_ties"] >= 2


def test_faults_caught_for_the_right_reason(prim_runs):
    """Each fault fails its gate on the rule it breaks, not on something else."""
    def details(n, step):
        return " | ".join(prim_runs[n]["verdicts"][step].details)
    assert "centroids of A and B differ" in details("swap_one_quadrant", "geometry")
    assert "dummies at its left end" in details("dummy_column_deleted", "geometry")
    assert "not enclosed by a closed p+ tap guard ring" in details("ring_deleted", "geometry")
    assert "n-well n+ tap guard ring" in details("mirror_ring_deleted", "geometry")
    assert "propert" in details("half_width_unit", "lvs")
    assert "net counts differ" in details("gate_drain_short", "lvs") or "badnets" in details("gate_drain_short", "lvs")
    assert "in x" in details("centroid_x_plus_past", "geometry")
    assert "in y" in details("centroid_y_minus_past", "geometry")
    assert "has 2 dummies" in details("dummies_one_more_than_asked", "geometry")
    assert "difftap.3" in details("unit_pitch_5nm_under", "drc")
    # the measured offsets are the planted ones, with their signs
    for n, want in (("centroid_x_plus_at_tol", [5.0, 0.0]), ("centroid_x_minus_past", [-10.0, 0.0]),
                    ("centroid_y_plus_past", [0.0, 10.0]), ("centroid_y_minus_at_tol", [0.0, -5.0])):
        assert prim_runs[n]["verdicts"]["geometry"].figures["centroid_offset_nm"] == want


def test_api_as_typed_in_the_brief():
    from nested_ratio import guard_ring as gr, pair as pr
    c = pr('nfet_01v8', w=2, l=0.5, m=4)
    assert "ring" not in c.info
    out = gr(c, 'p')
    assert out is c and c.info["ring"] == "p" and c.name.endswith("_ringp")
    assert c.ports == ["da", "db", "ga", "gb", "s", "b"]
    assert {p.name for p in c.pins.values()} == set(c.ports)
    assert sum(d.role == "A" for d in c.devices) == 4 and sum(d.role == "B" for d in c.devices) == 4
    assert sum(d.role == "dummy" for d in c.devices) == 4      # one at each end of two rows
    assert isinstance(c.cell, db.Cell)
    lvs, sim = c.netlist("lvs"), c.netlist("sim")
    assert lvs.count("sky130_fd_pr__nfet_01v8 W=2 L=0.5") == 12 and "ad=" in sim and "ad=" not in lvs


def test_placements_are_the_patterns():
    from nested_ratio.prims.matched.patterns import is_common_centroid, mirror_rows, pair_rows
    assert pair_rows("ABBA/BAAB", 8) == ["ABBAABBA", "BAABBAAB"]
    assert pair_rows("AB/BA", 2) == ["AB", "BA"]
    assert pair_rows("ABAB", 4) == ["ABABABAB"]
    assert is_common_centroid(pair_rows("ABBA/BAAB", 4), "A", "B")
    assert is_common_centroid(pair_rows("AB/BA", 4), "A", "B")
    assert not is_common_centroid(pair_rows("ABAB", 2), "A", "B")
    assert mirror_rows("1:4") == (["OOROO"], 1)
    assert mirror_rows("2:3") == (["ORORO"], 1)
    assert mirror_rows("1:1") == (["ORRO"], 2)          # 1+1 units cannot share a centroid: m = 2
    for ratio in ("1:4", "2:3", "1:1", "1:3", "3:5"):
        rows, _ = mirror_rows(ratio)
        assert is_common_centroid(rows, "R", "O"), ratio


@pytest.mark.parametrize("call, words", [
    (lambda: pair("nfet_01v8", 2, 0.5, 4, pattern="AABB"), "unknown pair pattern"),
    (lambda: pair("nfet_01v8", 2, 0.5, 3), "does not fill pattern"),
    (lambda: pair("nfet_01v8", 2, 0.5, 0), "m must be"),
    (lambda: pair("nfet_01v8", 0.3, 0.5, 4), "illegal size"),
    (lambda: pair("nfet_01v8", 2, 0.1, 4), "illegal size"),
    (lambda: pair("nfet_g5v0d10v5", 2, 0.15, 4), "illegal size"),
    (lambda: pair("nfet_01v8", 2.003, 0.5, 4), "manufacturing grid"),
    (lambda: pair("nfet_xyz", 2, 0.5, 4), "unknown device"),
    (lambda: pair("cap_mim_m3_1", 2, 2, 4), "not a transistor"),
    (lambda: pair("nfet_01v8", 2, 0.5, 4, dummies=-1), "dummies"),
    (lambda: mirror("pfet_01v8", "1:3", m=1), "both odd"),
    (lambda: mirror("pfet_01v8", "1-4"), "not of the form"),
    (lambda: mirror("pfet_01v8", "0:4"), "at least one unit"),
    (lambda: mirror("pfet_01v8", "1:4", pattern="spiral"), "unknown mirror pattern"),
    (lambda: guard_ring(pair("nfet_01v8", 2, 0.5, 4), "n"), "need a p ring"),
    (lambda: guard_ring(pair("pfet_01v8", 2, 0.5, 4), "x"), "kind must be"),
])
def test_bad_requests_stop_clearly(call, words):
    with pytest.raises(NestedError, match=words):
        call()


def test_cli_bad_request_writes_nothing(tmp_path):
    for args in (["prim", "pair", "--dev", "nfet_01v8", "--m", "3"],
                 ["prim", "mirror", "--dev", "pfet_01v8", "--ratio", "1:3", "--m", "1"],
                 ["prim", "pair", "--dev", "nfet_01v8", "--ring", "n"],
                 ["prim", "pair", "--dev", "nfet_01v8", "--mc", "1"],
                 ["prim", "mirror", "--dev", "pfet_01v8", "--mc", "20", "--seed", "-3"],
                 ["--kit", "nokit", "prim", "pair", "--dev", "nfet_01v8"]):
        r = subprocess.run([sys.executable, "-m", "nested_ratio", *args], cwd=tmp_path, capture_output=True,
                           text=True, stdin=subprocess.DEVNULL)
        assert r.returncode == 2 and "nested: error:" in r.stderr, (args, r.stderr)
        assert list(tmp_path.iterdir()) == [], args
    assert "nokit" in r.stderr


def test_rows_are_wired_alike(prim_runs):
    """Symmetric wiring: every unit of A carries the same met1 as every unit of B (only vias move)."""
    c = prim_runs["pair_nfet_brief"]["component"]
    ly = db.Layout()
    ly.read(str(prim_runs["pair_nfet_brief"]["dir"] / f"{c.name}.gds"))
    top = ly.cell(c.name)
    m1 = db.Region(top.begin_shapes_rec(ly.find_layer(68, 20))).merged()
    v1 = db.Region(top.begin_shapes_rec(ly.find_layer(68, 44)))
    sigs = {}
    for d in c.devices:
        if d.role not in ("A", "B"):
            continue
        # the unit's own slice of its row, between its body rails, half a pitch each side
        x = round(d.center[0] / ly.dbu)
        y0 = round(d.row * c.info["row_pitch_um"] / ly.dbu)
        lo, hi = (round(v / ly.dbu) for v in c.info["rails_um"])
        half = round(c.info["pitch_um"] / 2 / ly.dbu) - 10
        win = db.Box(x - half, y0 + lo + 300, x + half, y0 + hi - 300)
        metal = (m1 & db.Region(win)).moved(-x, -y0)
        sigs.setdefault(d.role, set()).add((metal.area(), metal.perimeter(), (v1 & db.Region(win)).count()))
    assert len(sigs["A"]) == 1 and sigs["A"] == sigs["B"], sigs


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_matching_beside_pelgrom(name, prim_runs):
    """The MC figure (fixed seed, N by count) beside Pelgrom's with the kit's own coefficient, read from
    its model files; and sigma at four times the unit area (same seed) by the kit's predicted ratio."""
    r = prim_runs[name]
    v = r["verdicts"]["mc"]
    REPORT.append(f"prim {name:20s} {v.line()}")
    for d in v.details:
        REPORT.append(f"{'':26s}{d}")
    assert v.ok, v.details
    m = r["sheet"]["matching"]
    assert m["n"] == N_MC and m["seed"] == mc.bench()["run"]["seed"]
    lo, hi = mc.pelgrom_bounds(m["n"])
    assert lo <= m["ratio"] <= hi
    # against the kit's own size-corrected sigma the MC sits at 1x within the sampling error: a factor
    # of 2, a variance for a sigma or a lost sqrt is far outside
    assert abs(m["ratio_kit"] - 1.0) <= 1.0 - lo, m["ratio_kit"]
    q = m["quadrupling"]
    assert abs(q["ratio"] / q["predicted"] - 1.0) <= mc.bench()["limits"]["quadrupling_tol"]


def test_ring_of_the_wrong_kind_fails_the_ring_rule(tmp_path):
    """An n-well ring drawn around NMOS (guard_ring refuses it; here drawn by hand) fails the ring rule,
    as does the right ring left open by one cut across a side."""
    from nested_ratio.prims.draw import Canvas
    from nested_ratio.prims.guard_ring import draw_ring
    for kind, cut in (("n", False), ("p", True), ("p", False)):
        c = pair("nfet_01v8", 2, 0.5, 4, workdir=tmp_path / "units")
        bb = c.cell.dbbox()
        ring = draw_ring(Canvas(c.layout, c.cell), bb.enlarged(0.6, 0.6), kind)
        if cut:
            # a 0.5 um slot across the ring's left side, through tap and implant
            side = ring.sides["left"]
            slot = db.Region(db.Box(round((side.left - 0.3) * 1000), round(side.center().y * 1000) - 250,
                                    round((side.right + 0.3) * 1000), round(side.center().y * 1000) + 250))
            for lname in ("tap", "psdm", "li", "met1", "licon", "mcon"):
                idx = c.layout.find_layer(*LAYERS[lname])
                shapes = c.cell.shapes(idx)
                region = db.Region(shapes) - slot
                shapes.clear()
                shapes.insert(region)
        gds = c.write_gds(tmp_path / f"{kind}{cut}.gds")
        v = run_geometry(gds, c.name)
        assert v.ok == (kind == "p" and not cut), (kind, cut, v.details)


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_spines_are_mirrored_about_the_source(name, prim_runs):
    """STYLE 5: each matched net's trunk is the mirror of its partner's about the source's, of the same
    length; so a drain (gate) of A couples to the source and to its neighbours as B's does. An
    extracted StrongARM showed what a difference costs: 1 fF more drain-to-source coupling on one
    side was about 10 mV of systematic offset."""
    c = prim_runs[name]["component"]
    pins = c.pins
    s = pins["s"].box
    if c.info["kind"] == "pair":
        mates = (("da", "db"), ("ga", "gb"))
    else:
        mates = (("ref", "out"),)
    for a, b in mates:
        pa, pb = pins[a].box, pins[b].box
        assert pa.center().x - s.center().x == pytest.approx(s.center().x - pb.center().x, abs=1e-6)
        assert (pa.bottom, pa.top) == pytest.approx((pb.bottom, pb.top), abs=1e-6)
