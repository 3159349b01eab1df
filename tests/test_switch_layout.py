"""The converter's switch positions (prims.switch) as whole cells: each switch nfet in its own isolated
p-well over deep n-well, its body tied to its source, with its gate driver and level shifter
(switch_driver.sch) in the wells they ask for. The three catalog builds signed off (DRC on both
decks, LVS against the component's own netlist, the geometry rules with the isolation rule); every
case of tests/cases/switch_faults.toml judged by its gate; the cell's interface; bad requests.

Independent checks: the bodies and the isolation are read back from Magic's own extraction (each
extracted device's body is the one its schematic gives, so the switch's, MNBS's and MNTR's isolated
p-wells are separate nodes), not from the library's rule; the pins' places from the written GDS."""
from __future__ import annotations

import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest
from conftest import REPORT, _prim_case, judge_case

from nested_ratio.errors import NestedError
from nested_ratio.kit.layers import NWELL_OVER_DNWELL_IN, NWELL_OVER_DNWELL_OUT, PIN_PURPOSE
from nested_ratio.prims import catalog
from nested_ratio.prims.guard_ring import guard_ring
from nested_ratio.prims.signoff import geometry_expect
from nested_ratio.prims.switch import Faults, switch
from nested_ratio.prims.switch.driver_layout import PIN_ORDER, PORTS
from nested_ratio.prims.switch.layout import strip_nets

CASES_FILE = Path(__file__).parent / "cases" / "switch_faults.toml"
CASES = {c["name"]: c for c in tomllib.loads(CASES_FILE.read_text())["case"]}
BUILDS = {n: b for n, b in catalog.builds().items() if b["prim"] == "switch"}
SOURCE = {"single": "b", "b2b": "s"}


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    """Magic's device cells, drawn once for the module."""
    return tmp_path_factory.mktemp("switch_units")


@pytest.fixture(scope="module")
def switch_runs(tmp_path_factory, cache, prim_runs):
    """The switch builds as the session signed them off whole (conftest prim_runs: the catalog, the
    kind's benches included), and the cases through their steps, once, in parallel."""
    base = tmp_path_factory.mktemp("switch")
    builds = catalog.builds()
    jobs = [(n, lambda n=n, c=c: _prim_case(n, c, builds, base, cache)) for n, c in CASES.items()]
    # the device cells first, one build at a time (the runs share the cache)
    for b in BUILDS.values():
        catalog.make(b, workdir=cache)
    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as ex:
        done = list(ex.map(lambda j: j[1](), jobs))
    return {**{n: prim_runs[n] for n in BUILDS}, **{j[0]: r for j, r in zip(jobs, done)}}


# ---------------------------------------------------------------------------------------------
# sign-off


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_switch_signed_off(name, switch_runs):
    r = switch_runs[name]
    c = r["component"]
    for step, v in r["verdicts"].items():
        if step != "gds":
            REPORT.append(f"switch {name:16s} {v.line()}")
    REPORT.append(f"switch {name:16s} cell {c.info['floorplan']['cell_um'][0]:.1f} x "
                  f"{c.info['floorplan']['cell_um'][1]:.1f} um, {len(c.devices)} devices")
    drc = r["verdicts"]["drc"]
    assert drc.ok and drc.counts == {"klayout violations": 0, "magic error tiles": 0}, drc.details
    lvs = r["verdicts"]["lvs"]
    assert lvs.ok and lvs.counts["result"] == "match", lvs.details
    assert lvs.counts["pins"] == f"{len(c.ports)}/{len(c.ports)}"
    assert lvs.counts["devices"] == f"{len(c.devices)}/{len(c.devices)}"
    geo = r["verdicts"]["geometry"]
    assert geo.ok, geo.details
    assert geo.counts["isolation violations"] == 0 and geo.counts["guard-ring violations"] == 0
    want = geometry_expect(c)
    assert geo.figures["fingers_found"] == want["fingers"]
    assert geo.figures["fingers_by_device"] == {e["name"]: e["fingers"] for e in want["devices"]}


def _extracted(r) -> list[dict]:
    """Magic's extracted devices of a signed-off build: model, the terminals, W, L."""
    c = r["component"]
    text = (r["dir"] / f"{c.name}.signoff" / "lvs" / f"{c.name}.spice").read_text()
    out = []
    for ln in text.splitlines():
        if not ln.startswith("X"):
            continue
        t = ln.split()
        model = next(x for x in t if x.startswith("sky130_fd_pr__"))[len("sky130_fd_pr__"):]
        nets = t[1:t.index("sky130_fd_pr__" + model)]
        w = float(re.search(r"\bw=([0-9.]+)", ln).group(1))
        l = float(re.search(r"\bl=([0-9.]+)", ln).group(1))
        out.append({"model": model, "nets": nets, "w": w, "l": l})
    return out


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_bodies_read_back_from_magic(name, switch_runs):
    """Magic's extraction, not the library's rule: every transistor's nets are the ones the schematic
    gives it, body included (the switch's and MNOFF's the source, MNBS's bf, MNTR's vrep, the pfets'
    their n-well's net), so each isolated p-well is its own node; the switch's L is the request's,
    its gate g, its W the drawn one the cell records, within one 5 nm step a finger of the request
    (Magic's generator centres the diffusion: a finger of an odd number of steps comes out one
    wider, which netgen's tolerance passes)."""
    r = switch_runs[name]
    c = r["component"]
    mos = [d for d in c.devices if hasattr(d, "g")]
    found = {}
    for x in _extracted(r):
        if "cap_mim" in x["model"]:
            continue
        d_, g_, s_, b_ = x["nets"]
        want = [d for d in mos if d.model == x["model"] and d.g == g_ and {d.d, d.s} == {d_, s_}]
        assert len(want) == 1, f"extracted {x} matches {len(want)} devices of the netlist"
        d = want[0]
        assert b_ == d.b, f"{d.name}: body {b_} in the extraction, {d.b} in the schematic"
        found.setdefault(d.name, []).append(x)
    assert sorted(found) == sorted(d.name for d in mos)
    source = SOURCE[c.info["topology"]]
    sw = [d for d in mos if d.role == "switch"]
    drawn = c.info["finger_w_drawn_um"]
    assert abs(drawn - c.info["finger_w_um"]) <= 0.005 + 1e-9
    REPORT.append(f"switch {name:16s} finger W asked {c.info['finger_w_um']:g} um, drawn {drawn:g} um")
    for d in sw:
        xs = found[d.name]
        assert sum(x["w"] for x in xs) == pytest.approx(c.info["nf"] * drawn) and d.g == "g" and d.b == source
        assert all(x["l"] == pytest.approx(c.info["l_um"]) for x in xs)
    assert {d.b for d in mos if not d.model.startswith("pfet")} >= {source, "bf", "vrep", "vss"}
    log = (r["dir"] / f"{c.name}.signoff" / "lvs" / "extract_lvs.log").read_text()
    assert "electrically shorted" not in log


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_wells_at_their_limits_as_drawn(name, switch_runs):
    """The as-drawn cell is the case at the limits: one deep n-well whose n-well overlaps its edge by
    exactly the kit's 1.03 um inside and 0.4 um outside, tied to vh; three isolated p-wells in it,
    each its own body node (the source, bf, vrep) holding the devices of that body; the pfets' n-wells
    on their bodies."""
    c = switch_runs[name]["component"]
    iso = switch_runs[name]["verdicts"]["geometry"].figures["isolation"]
    assert len(iso["wells"]) == 1
    w = iso["wells"][0]
    assert w["ring_over_dnwell_inside_um"] == pytest.approx(NWELL_OVER_DNWELL_IN, abs=1e-9)
    assert w["ring_over_dnwell_outside_um"] == pytest.approx(NWELL_OVER_DNWELL_OUT, abs=1e-9)
    assert w["ring_net"] == "vh"
    source = SOURCE[c.info["topology"]]
    by_body = {p["body_net"]: sorted(p["devices"]) for p in w["pwells"]}
    mos = [d for d in c.devices if hasattr(d, "g") and not d.model.startswith("pfet")]
    assert by_body == {b: sorted(d.name for d in mos if d.b == b) for b in (source, "bf", "vrep")}
    pf = [d for d in c.devices if hasattr(d, "g") and d.model.startswith("pfet")]
    got = {n: e["tap_nets"] for e in iso["nwells"] for n in e["devices"]}
    assert got == {d.name: [d.b] for d in pf}


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_judged_as_the_cases_file_says(name, switch_runs):
    judge_case("switch", "switch", name, CASES[name], switch_runs[name]["verdicts"])


def test_no_dnwell_shorts_the_source_to_vss_in_extraction(switch_runs):
    """Why LVS catches the removed deep n-well: without it the p-wells are the substrate, so Magic's
    extraction joins the source (through its body tap) to vss (through the substrate rings)."""
    r = switch_runs["switch_no_dnwell"]
    log = (r["dir"] / "lvs" / "extract_lvs.log").read_text()
    joined = {}
    for a, b in re.findall(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted', log):
        group = joined.get(a, {a}) | joined.get(b, {b})
        for n in group:
            joined[n] = group
    assert {"b", "vss"} <= joined.get("b", set()), log[-2000:]


# ---------------------------------------------------------------------------------------------
# the cell's interface


def _outline_pins(gds: Path, top: str) -> dict[str, tuple]:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    bb = cell.dbbox()
    out = {}
    for metal, purpose in PIN_PURPOSE.items():
        idx = ly.find_layer(*purpose)
        if idx is None:
            continue
        boxes = [s.dbbox() for s in cell.shapes(idx).each() if s.is_box()]
        for s in cell.shapes(idx).each():
            if s.is_text():
                p = s.dtext.trans.disp
                box = next(b for b in boxes if b.contains(db.DPoint(p.x, p.y)))
                out[s.text_string] = (metal, box, bb)
    return out


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_pins_on_the_outline_on_met3(name, switch_runs):
    r = switch_runs[name]
    c = r["component"]
    pins = _outline_pins(r["gds"], c.name)
    assert sorted(pins) == sorted(c.ports) == sorted(PORTS)
    for net, (metal, box, bb) in pins.items():
        assert metal == "met3", net
        assert min(abs(box.left - bb.left), abs(box.right - bb.right), abs(box.bottom - bb.bottom),
                   abs(box.top - bb.top)) < 1e-6, f"pin {net} is not on the outline"
    # a on the left edge, b on the right, the rest along the top in their order
    _, a, bb = pins["a"]
    assert a.left == pytest.approx(bb.left)
    assert pins["b"][1].right == pytest.approx(bb.right)
    assert all(pins[n][1].top == pytest.approx(bb.top) for n in PIN_ORDER)
    xs = [pins[n][1].center().x for n in PIN_ORDER]
    assert xs == sorted(xs)


def test_api_ports_devices_names(cache):
    c = switch("nfet_01v8", 2.31, workdir=cache)
    assert c.name == "switch_nfet_01v8_w2p31_single" and c.ports == list(PORTS)
    assert c.ports == ["a", "b", "en", "vdd_ctl", "vss", "vh", "vrep", "vin"]
    assert c.info["kind"] == "switch" and c.info["topology"] == "single" and c.info["nf"] == 1
    sw = [d for d in c.devices if d.role == "switch"]
    assert [(d.name, d.d, d.g, d.s, d.b, d.w, d.l) for d in sw] == [("M0", "a", "g", "b", "b", 2.31, 0.15)]
    # the driver's devices follow, its s on the switch's source b
    assert {d.name for d in c.devices if d.role == "driver"} >= {"MCH", "MNOFF", "MNBS", "MNTR", "CF"}
    assert all("s" not in (getattr(d, "d", ""), getattr(d, "s", ""), getattr(d, "b", "")) for d in c.devices)
    lvs = c.netlist("lvs")
    assert lvs.splitlines()[1] == f".subckt {c.name} a b en vdd_ctl vss vh vrep vin"
    assert lvs.count("sky130_fd_pr__nfet_01v8 W=2.31 L=0.15") == 1
    assert len([ln for ln in lvs.splitlines() if ln.startswith("X")]) == len(c.devices)
    assert " nf=1 " in c.netlist("sim")
    b = switch("nfet_01v8", 4.27, "b2b", workdir=cache)
    assert b.name == "switch_nfet_01v8_w4p27_b2b" and b.ports == list(PORTS)      # s stays inside
    assert [(d.name, d.d, d.s, d.b) for d in b.devices if d.role == "switch"] == [("MA", "a", "s", "s"),
                                                                                   ("MB", "b", "s", "s")]
    assert any(d.name == "MNOFF" and d.s == "s" and d.b == "s" for d in b.devices)
    # the same request gives the same cell name; a parameter that changes the cell shows in it
    assert switch("nfet_01v8", 2.31, l=0.15, nf=1, workdir=cache).name == c.name
    assert switch("nfet_01v8", 2.31, l=0.3, workdir=cache).name == "switch_nfet_01v8_w2p31_single_l0p3"
    # a switch has its rings: no guard ring goes round it again
    with pytest.raises(NestedError, match="already has"):
        guard_ring(c, "p")


def test_thick_position_is_interleaved_unit(cache):
    """gnd_b3's unit: 23.85 um in 5 fingers of 4.77 um, the count the request gives when none is
    asked (about square); W stays a parameter."""
    c = switch("nfet_g5v0d10v5", 23.85, workdir=cache)
    assert c.name == "switch_nfet_g5v0d10v5_w23p85_single"
    assert (c.info["nf"], c.info["finger_w_um"], c.info["l_um"]) == (5, 4.77, 0.5)
    m0 = next(d for d in c.devices if d.role == "switch")
    assert m0.w == 23.85 and " nf=5 " in m0.spice("sim")
    assert switch("nfet_g5v0d10v5", 23.85, nf=5, workdir=cache).name == c.name


@pytest.mark.parametrize("kind, nf, want", [
    ("single", 1, "ba"), ("single", 4, "babab"),
    ("b2b", 1, "asb"), ("b2b", 2, "sasbs"), ("b2b", 3, "asbsasb"), ("b2b", 4, "sasbsasbs"),
])
def test_strip_nets_give_each_device_its_fingers(kind, nf, want):
    nets = strip_nets(kind, nf)
    assert "".join(nets) == want
    fingers = {}
    for x, y in zip(nets, nets[1:]):
        drain = ({x, y} - {"s"}).pop() if kind == "b2b" else "a"
        fingers[drain] = fingers.get(drain, 0) + 1
    assert all(v == nf for v in fingers.values()) and len(fingers) == (1 if kind == "single" else 2)


# ---------------------------------------------------------------------------------------------
# bad requests


@pytest.mark.parametrize("kw, words", [
    ({"dev": "nfet_99v9"}, "unknown device"),
    ({"dev": "pfet_01v8"}, "not one of them"),
    ({"dev": "res_xhigh_po_0p35"}, "not one of them"),
    ({"kind": "triple"}, "switch kind must be"),
    ({"w": 0.415}, "illegal size"),                   # 5 nm under the kit's minimum width
    ({"w": 2.0021}, "5 nm"),
    ({"w": float("nan")}, "must be a number"),
    ({"w": "2"}, "must be a number"),
    ({"l": 0.145}, "illegal size"),
    ({"dev": "nfet_g5v0d10v5", "l": 0.45}, "illegal size"),
    ({"w": 1.0, "kind": "b2b"}, "cannot be split into fingers"),   # too narrow for three met3 bands
    ({"w": 2.0, "nf": 0}, "nf"),
    ({"w": 2.0, "nf": 3}, "off the 5 nm"),
    ({"w": 50.0, "nf": 2}, "outside"),                              # 25 um fingers: past the tap reach
])
def test_bad_requests_stop_clearly(kw, words, tmp_path):
    with pytest.raises(NestedError, match=words):
        switch(**kw, workdir=tmp_path)
    assert not list(tmp_path.iterdir()), "a refused request wrote a file"


def test_faults_label_and_unknown_fault():
    assert Faults(no_dnwell=True, ring_gap=0.005).label() == "no_dnwell=True,ring_gap=0.005"
    with pytest.raises(TypeError):
        Faults(no_ring=True)
