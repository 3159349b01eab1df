"""The shielded clock line and the library's shield rule: the line's figures against independent
computations, the rule's stretch lengths against the planted gaps and against a brute-force scan,
the rule finding nothing on layouts without a clock, bad requests (the cases of
tests/cases/clockline_cases.toml are judged in test_prim_signoff.py)."""
from __future__ import annotations

import tomllib
from pathlib import Path

import klayout.db as db
import pytest
from conftest import REPORT, prim_cases

from nested_ratio.errors import NestedError
from nested_ratio.kit.layers import LAYERS
from nested_ratio.prims import catalog
from nested_ratio.prims.clockline import clockline, shield_problems
from nested_ratio.prims.clockline.shield import LIMITS_FILE, is_clock, is_ground

BUILDS = {n: b for n, b in catalog.builds().items() if b["prim"] == "clockline"}
CASES = {n: c for n, c in prim_cases().items() if c["file"] == "clockline_cases.toml"}
LIMITS = {r["name"]: r for r in tomllib.loads(LIMITS_FILE.read_text())["limit"]}
LIMIT_UM = LIMITS["unshielded_max"]["max"]


def _route_um(path) -> float:
    """The centreline length of a path, by plain arithmetic on the request."""
    return sum(abs(q[0] - p[0]) + abs(q[1] - p[1]) for p, q in zip(path, path[1:]))


def _shield_figures(r) -> dict:
    return r["verdicts"]["geometry"].figures.get("clock_shield", {})


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_catalog_line_figures(name, prim_runs):
    """The rule found the line's clock and ground, measured the whole route (the request's path
    length, from the GDS's edges), nothing unshielded; the ties the datasheet counts are the via
    cuts in the GDS less the two pin pads' cuts."""
    r = prim_runs[name]
    c, args = r["component"], BUILDS[name]["args"]
    fig = _shield_figures(r)
    assert fig["clock_nets"] == [args.get("clock", "clk")] and fig["ground_nets"] == [args.get("ground", "vss")]
    assert fig["route_metal"] == args["metal"]
    assert fig["route_length_um"] == pytest.approx(_route_um(args["path"]), abs=1e-9)
    assert fig["longest_unshielded_um"] == 0.0 and fig["unshielded_stretches"] == 0
    assert fig["unshielded_max_um"] == LIMIT_UM
    assert r["verdicts"]["geometry"].figures["clockline"]["route_length_um"] == pytest.approx(_route_um(args["path"]))
    ly = db.Layout()
    ly.read(str(r["gds"]))
    cut = {"met2": "via1", "met3": "via2", "met4": "via3"}[args["metal"]]
    n_cuts = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*LAYERS[cut]))).count()
    assert c.info["ties"] == n_cuts - 2
    # no devices; the netlist is the two ports
    assert c.devices == [] and c.ports == ["clk", "vss"]
    REPORT.append(f"prim clockline {name}: {c.info['summary']}; shield rule: clock {fig['clock_nets']}, route "
                  f"{fig['route_length_um']:.3f} um on {fig['route_metal']}, longest unshielded "
                  f"{fig['longest_unshielded_um']:.3f} um (limit {fig['unshielded_max_um']:.3f} um)")


# the cases whose planted gap or intruder is the only unshielded stretch: the rule's longest stretch
# must be the planted length, to the nm
PLANTED = {n: c for n, c in CASES.items() if "gap" in c.get("faults", {}) or "intruder" in c.get("faults", {})}


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_longest_stretch_is_the_planted_gap(name, prim_runs):
    f = PLANTED[name]["faults"]
    planted = f["gap"][2] if "gap" in f else f["intruder"][1]
    fig = _shield_figures(prim_runs[name])
    assert fig["longest_unshielded_um"] == pytest.approx(planted, abs=1e-9), fig
    ok = prim_runs[name]["verdicts"]["geometry"].ok
    assert ok == (planted <= LIMIT_UM)


def _scan_unshielded(gds: Path, y_edge: float, x0: float, x1: float, side: int, reach: float, step: float = 0.005):
    """Brute force, independent of the rule: walk a horizontal clock edge at `y_edge` in steps of
    5 nm and, at each step's midpoint, look for met2 within `reach` across it (side +1: above) and
    met1 under the clock just inside it; the run of steps with neither is the unshielded length."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    m2 = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["met2"]))).merged()
    m1 = db.Region(top.begin_shapes_rec(ly.layer(*LAYERS["met1"]))).merged()
    d = 1.0 / ly.dbu
    missing = 0
    n = round((x1 - x0) / step)
    for k in range(n):
        x = round((x0 + (k + 0.5) * step) * d)
        y = round(y_edge * d)
        probe = db.Box(x, y, x + 1, y + side * round(reach * d)) if side > 0 else db.Box(x, y - round(reach * d), x + 1, y)
        under = db.Box(x, y - side * 2, x + 1, y - side * 1) if side > 0 else db.Box(x, y + 1, x + 1, y + 2)
        shielded = not (m2 & db.Region(probe)).is_empty()
        below = not (m1 & db.Region(under)).is_empty()
        missing += not (shielded and below)
    return missing * step


@pytest.mark.parametrize("name, side", [("clockline_left_gap_5nm_past", +1), ("clockline_strip_gap_5nm_past", -1)])
def test_stretch_against_a_brute_force_scan(name, side, prim_runs):
    """The rule's stretch on the first (horizontal) segment equals a 5 nm scan of the same edge."""
    r = prim_runs[name]
    c = r["component"]
    w = c.info["width_um"]
    start, length = CASES[name]["faults"]["gap"][1:]
    reach = LIMITS["shield_reach"]["max"]
    # the clock edge at y = +-w/2 (the first segment runs along +x from the origin); the clock's own
    # met2 is excluded by probing strictly outside it
    y_edge = side * w / 2
    probe_from = y_edge + side * 0.001
    scanned = _scan_unshielded(r["gds"], probe_from, start - 1.0, start + length + 1.0, side, reach)
    assert scanned == pytest.approx(length, abs=0.0051)
    assert _shield_figures(r)["longest_unshielded_um"] == pytest.approx(scanned, abs=0.0051)


def test_faults_caught_for_the_right_reason(prim_runs):
    v = prim_runs["clockline_shield_deleted_10um"]["verdicts"]["geometry"]
    assert not v.ok and v.counts["shield violations"] == 1
    assert "from x=15.000 to 25.000 um" in v.details[0]
    # the right gap lies on the vertical segment, outside the bend (+x side)
    d = " | ".join(prim_runs["clockline_right_gap_5nm_past"]["verdicts"]["geometry"].details)
    assert "facing +x at x=40.200 um from y=10.000 to 12.005 um" in d
    # the strip's gap shows on both side edges of the clock
    d = prim_runs["clockline_strip_gap_5nm_past"]["verdicts"]["geometry"].details
    assert len(d) == 2 and all("no ground strip on met1" in x for x in d)


def test_clean_variants_are_clean(prim_runs):
    for name in ("clockline_met3_straight", "clockline_met4_min_two_bends"):
        r = prim_runs[name]
        args = CASES[name]["args"]
        fig = _shield_figures(r)
        assert fig["route_metal"] == args["metal"]
        assert fig["route_length_um"] == pytest.approx(_route_um(args["path"]), abs=1e-9)
        assert fig["longest_unshielded_um"] == 0.0


def test_via_pad_of_the_clock_on_another_metal_passes(prim_runs):
    """A short landing pad of the clock on the metal above (a via2 and its met3 pad, mid route) is
    checked like any clock metal and stays below the limit: its edges are the only stretches."""
    src = prim_runs["clockline_bend"]["gds"]
    ly = db.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    pad = 0.49      # met3 pad, square: above m3.6's 0.24 um2
    for layer, half in (("met3", pad / 2), ("via2", 0.1)):
        top.shapes(ly.layer(*LAYERS[layer])).insert(db.DBox(20 - half, -half, 20 + half, half))
    figures, problems = shield_problems(ly, top)
    assert problems == []
    assert figures["route_metal"] == "met2"
    assert figures["longest_unshielded_um"] == pytest.approx(pad)


def test_the_rule_finds_nothing_without_a_clock(prim_runs, tmp_path):
    """Pairs, mirrors and the sc21 unit hold no clock: the rule gives no figures and no problems."""
    from nested_ratio.blocks.common import write_gds as write_block_gds
    from nested_ratio.blocks.sc21_unit import layout as sc21
    gds = [prim_runs[n]["gds"] for n, b in catalog.builds().items() if b["prim"] in ("pair", "mirror")]
    gds.append(write_block_gds(sc21.build(tmp_path / "gen"), tmp_path / "sc21_unit.gds"))
    for g in gds:
        ly = db.Layout()
        ly.read(str(g))
        assert shield_problems(ly, ly.top_cell()) == ({}, []), g


def test_naming_convention():
    for n in ("clk", "CLK", "clk_b", "clkb", "clk2", "phi1", "phi2_n"):
        assert is_clock(n), n
    for n in ("ck", "sclk", "ga", "sw_top_out", "vss", "phase"):
        assert not is_clock(n), n
    for n in ("vss", "VSS", "vssa", "gnd", "gnd1"):
        assert is_ground(n), n
    for n in ("b", "s", "vdd", "vin", "agnd"):
        assert not is_ground(n), n


@pytest.mark.parametrize("kw, words", [
    (dict(path=((0, 0),)), "at least 2 points"),
    (dict(path=((0, 0), (10, 1))), "not Manhattan"),
    (dict(path=((0, 0), (10, 0), (10, 0), (10, 5))), "zero length"),
    (dict(path=((0, 0), (10, 0), (4, 0))), "reverses"),
    (dict(path=((0, 0), (10.002, 0))), "off the 5 nm grid"),
    (dict(path="0,0 10,0"), "list of (x, y) points"),
    (dict(metal="met1"), "metal must be one of met2, met3, met4"),
    (dict(metal="met3", width=0.29), "below met3's minimum width 0.3"),
    (dict(width=0.145), "off the 10 nm grid"),
    (dict(space=0.13), "below met2's minimum spacing 0.14"),
    (dict(space=0.3025), "off the 5 nm grid"),
    (dict(space=1.005), "beyond the shield rule's reach"),
    (dict(shield_width=0.255), "cannot hold a tie via1"),
    (dict(metal="met3", width=0.5, shield_width=0.32), "cannot hold a tie via2"),
    (dict(tie_pitch=0.315), "cannot hold one via1 a tie"),
    (dict(path=((0, 0), (10, 0), (10, 1.795), (0, 1.795))), "too short for the shields"),
    (dict(path=((0, 0), (20, 0), (20, 20), (0, 20), (0, 1))), "comes back"),
    (dict(clock="ck"), "clock naming convention"),
    (dict(ground="vdd"), "ground naming convention"),
])
def test_bad_requests_are_refused(kw, words):
    with pytest.raises(NestedError, match=words.replace("(", r"\(").replace(")", r"\)")):
        clockline(**kw)


def test_limits_at_the_boundary_are_accepted():
    """The smallest request each rule allows draws (the DRC of such lines: the met4 case)."""
    clockline(path=((0, 0), (10, 0), (10, 1.88), (0, 1.88)))          # the shortest segment a U allows
    clockline(width=0.14, space=0.14, shield_width=0.26, tie_pitch=0.32)
    clockline(space=1.0)


def test_api_and_datasheet_record():
    c = clockline()
    assert c.info["kind"] == "clockline" and c.info["summary"]
    assert c.info["route_length_um"] == 70.0 and c.info["bends"] == 1
    assert c.info["path_um"] == [[0.0, 0.0], [40.0, 0.0], [40.0, 30.0]]
    assert c.info["unshielded_max_um"] == LIMIT_UM
    assert c.netlist().splitlines()[1:] == [f".subckt {c.name} clk vss", f".ends {c.name}"]
    pins = c.datasheet()["pins"]
    assert [p["name"] for p in pins] == ["clk", "clk", "vss"]
    # the clock's pins are at the two ends of the route, beyond them (the stubs)
    (a, b) = [p["box_um"] for p in pins if p["name"] == "clk"]
    assert a[2] == 0.0 and b[1] == 30.0
    # collinear points are one segment
    assert clockline(path=((0, 0), (10, 0), (20, 0))).info["path_um"] == [[0.0, 0.0], [20.0, 0.0]]


@pytest.mark.parametrize("ext, log, lports, sports, ok, words", [
    ('node "clk" 1\nnode "vss" 1\n', "", ["clk", "vss"], ["clk", "vss"], True, ""),
    # each kind of miss, one at a time
    ('node "clk" 1\nnode "vss" 1\n', "", ["vss"], ["clk", "vss"], False, "pin lists differ"),
    ('node "clk" 1\nnode "clk" 1\nnode "vss" 1\n', "", ["clk", "vss"], ["clk", "vss"], False,
     "split over 2 separate nets"),
    ('node "vss" 1\n', "", ["clk", "vss"], ["clk", "vss"], False, "pin clk is on no net"),
    ('node "clk" 1\nnode "vss" 1\nnode "a_1_2#" 1\n', "", ["clk", "vss"], ["clk", "vss"], False,
     "1 net(s) on no pin"),
    ('node "clk" 1\nnode "vss" 1\n', 'Ports "vss" and "clk" are electrically shorted.', ["clk", "vss"],
     ["clk", "vss"], False, "electrically shorted"),
    # the bulk Magic writes with no tap (layer `space`, at infinity) is no net; a tapped one is
    ('node "clk" 1\nnode "vss" 1\nsubstrate "VSUBS" 0 0 -1073741817 -1073741817 space 0\n', "",
     ["clk", "vss"], ["clk", "vss"], True, ""),
    ('node "clk" 1\nsubstrate "vss" 0 0 -40 -120 pdiff 0\n', "", ["clk", "vss"], ["clk", "vss"], True, ""),
    ('node "clk" 1\nnode "vss" 1\nsubstrate "VSUBS" 0 0 -40 -120 pdiff 0\n', "", ["clk", "vss"],
     ["clk", "vss"], False, "1 net(s) on no pin: VSUBS"),
])
def test_deviceless_lvs_judge_each_kind(ext, log, lports, sports, ok, words):
    """A cell without devices is judged from Magic's extraction: a clean one passes, and each kind of
    miss (a pin lost, an open, a pin on no net, a floating net, a short) fails on its own."""
    from nested_ratio.signoff.lvs import judge_deviceless
    got, counts, why = judge_deviceless(ext, log, lports, sports)
    assert got == ok, why
    assert ok or any(words in w for w in why), why
