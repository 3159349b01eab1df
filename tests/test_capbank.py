"""The MiM bank (prims.capbank): its figures against an independent computation, the ratio gate at its
limit, symmetric routing, bad requests and the API. The builds and the planted faults and limit cases
(tests/cases/capbank_cases.toml) are signed off and judged in test_prim_signoff.py."""
from __future__ import annotations

import math
from collections import Counter

import klayout.db as db
import pytest
from conftest import REPORT

from nested_ratio.errors import NestedError
from nested_ratio.kit.layers import LAYERS
from nested_ratio.kit.unit_figures import measure_mim
from nested_ratio.prims import catalog
from nested_ratio.prims.capbank import Faults, capbank
from nested_ratio.prims.capbank.capacitance import SUBSTRATE, extracted_netlist, parse_extracted, ratio_gate
from nested_ratio.prims.capbank.checks import limits
from nested_ratio.prims.capbank.patterns import bank_rows, centre, centroid

BUILDS = {n: b for n, b in catalog.builds().items() if b["prim"] == "capbank"}
LIMITS = limits()


@pytest.fixture(scope="module")
def unit_c(tmp_path_factory):
    """One 10 x 10 um unit's capacitance from its own ngspice run (kit.unit_figures: AC, held against a
    transient charge): the device part of the independent check."""
    return measure_mim(tmp_path_factory.mktemp("capbank_unit"), corners=("tt",), w=10.0, l=10.0)["tt"]


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_cap_figures_against_independent_sum(name, prim_runs, unit_c):
    """C, alpha and the ratio error of the cap step (AC bench over the whole extracted netlist with the
    kit's models) against numpy over the same extraction's C cards plus the unit count times one
    unit's capacitance from a separate ngspice run. Tight enough (limits.toml, 0.1 %) to catch a
    factor of 2, the plates swapped (top to substrate is 40 % of bottom to substrate) and min for max."""
    r = prim_runs[name]
    c = r["component"]
    fig = r["sheet"]["capacitance"]
    v = r["verdicts"]["cap"]
    REPORT.append(f"prim {name:22s} {v.line()}")
    for d in v.details:
        REPORT.append(f"{'':28s}{d}")
    assert v.ok, v.details
    devs, cs = parse_extracted(extracted_netlist(r["dir"] / f"{c.name}.signoff" / "cap", c.name).read_text())
    assert all((w, l) == (10.0, 10.0) for *_, w, l in devs)
    tol = LIMITS["independent_agreement"]["max"] / 100
    indep = {}
    for x, g in c.info["groups"].items():
        t, b = g["top"], g["bot"]
        n = sum(1 for d in devs if {d[0], d[1]} == {t, b})
        assert n == c.info["units_per_cap"]
        par = sum(val for p, q, val in cs if {p, q} == {t, b})
        to_sub = sum(val for p, q, val in cs if {p, q} == {b, SUBSTRATE})
        top_sub = sum(val for p, q, val in cs if {p, q} == {t, SUBSTRATE})
        indep[x] = n * unit_c + par
        assert math.isclose(fig["c_pf"][x] * 1e-12, indep[x], rel_tol=tol), (x, fig["c_pf"][x], indep[x])
        assert math.isclose(fig["alpha_pct"][x] / 100, to_sub / indep[x], rel_tol=tol), (x, fig["alpha_pct"][x])
        assert math.isclose(fig["c_top_sub_pf"][x] * 1e-12, top_sub, rel_tol=tol)
        # the plates are told apart: the top plate's substrate capacitance is well below the bottom's
        assert top_sub < 0.6 * to_sub
        REPORT.append(f"{'':28s}independent {x}: C = {indep[x] * 1e12:.5f} pF ({n} x {unit_c * 1e15:.2f} fF "
                      f"+ {par * 1e15:.2f} fF extracted), alpha {to_sub / indep[x] * 100:.3f} %")
    err = (max(indep.values()) / min(indep.values()) - 1) * 100
    assert fig["ratio_error_pct"] >= 0
    assert abs(fig["ratio_error_pct"] - err) <= 1e-3, (fig["ratio_error_pct"], err)
    assert fig["ratio_error_pct"] <= LIMITS["ratio_error"]["max"]


@pytest.mark.parametrize("c, ok", [
    ({"a": 1.005e-12, "b": 1.000e-12}, True),        # exactly 0.5 %, a bigger
    ({"a": 1.000e-12, "b": 1.005e-12}, True),        # exactly 0.5 %, b bigger
    ({"a": 1.005001e-12, "b": 1.000e-12}, False),    # 0.5001 %: just past, a bigger
    ({"a": 1.000e-12, "b": 1.005001e-12}, False),    # just past, b bigger
    ({"a": 1.0e-12, "b": 1.004e-12, "c": 1.005e-12}, True),     # three capacitors: max over min
    ({"a": 1.0e-12, "b": 1.0051e-12, "c": 1.002e-12}, False),
    ({"a": 1.0e-12, "b": 1.0e-12}, True),
])
def test_ratio_gate_at_its_limit(c, ok):
    assert LIMITS["ratio_error"]["max"] == 0.5 and LIMITS["ratio_error"]["source"].startswith("value chosen here")
    got, err, text = ratio_gate(c)
    assert got is ok, text
    assert err >= 0 and ("exceeds" in text) is (not ok)


def test_ratio_gate_reads_its_limit_from_the_table():
    c = {"a": 1.003e-12, "b": 1.0e-12}
    assert ratio_gate(c)[0] and not ratio_gate(c, limit_pct=0.29)[0] and ratio_gate(c, limit_pct=0.3)[0]


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_geometry_figures(name, prim_runs):
    """The units found in the layout are the devices drawn: each capacitor with its count at the
    centre (0/0 nm), the ring complete."""
    r = prim_runs[name]
    c = r["component"]
    geo = r["sheet"]["geometry"]
    assert geo["units_found"] == len(c.devices)
    assert geo["units_by_cap"] == {x: c.info["units_per_cap"] for x in c.info["groups"]}
    assert all(o == [0.0, 0.0] for o in geo["centroid_offset_nm_by_cap"].values())
    ring = geo["dummy_ring"]
    assert ring["complete"] == ring["positions"] == c.info["dummy_units"] == 2 * (c.info["rows"] + c.info["columns"]) - 4
    REPORT.append(f"prim {name:22s} placement {' / '.join(reversed(c.info['placement']))} (top row first)")


def test_fault_figures(prim_runs):
    """The planted faults' measured figures are the planted ones."""
    geo = prim_runs["capbank_unit_moved"]["verdicts"]["geometry"].figures
    c = prim_runs["capbank_unit_moved"]["component"]
    px = c.info["pitch_um"][0]
    # a0 moved from column 1 to column 6: a's centroid moves 5 pitches / 8 units, b's not at all
    assert geo["centroid_offset_nm_by_cap"]["a"] == [round(5 * px / 8 * 1e3, 3), 0.0]
    assert geo["centroid_offset_nm_by_cap"]["b"] == [0.0, 0.0]
    assert geo["units_by_cap"] == {"a": 8, "b": 8} and geo["dummy_ring"]["missing"] == []
    assert prim_runs["capbank_dummy_dropped"]["verdicts"]["geometry"].figures["dummy_ring"]["missing"] == [[0, 2]]
    assert prim_runs["capbank_dummy_untied"]["verdicts"]["geometry"].figures["dummy_ring"]["wrong"] == [[5, 3]]
    for n, want in (("capbank_centroid_x_plus_at_tol", [5.0, 0.0]), ("capbank_centroid_x_minus_past", [-10.0, 0.0]),
                    ("capbank_centroid_y_plus_past", [0.0, 10.0]), ("capbank_centroid_y_minus_at_tol", [0.0, -5.0])):
        assert prim_runs[n]["verdicts"]["geometry"].figures["centroid_offset_nm_by_cap"]["a"] == want, n
    drc = " | ".join(prim_runs["capbank_capm_space_5nm_under"]["verdicts"]["drc"].details)
    assert "klayout capm.2a: 1" in drc


def test_units_are_routed_alike(prim_runs):
    """Every active unit of every capacitor carries the same stubs over the same tracks in its slice of
    the array (one column wide, from its channel's foot to its plate): the same metal on met2..met5,
    one via2 and one via4; only where the vias sit differs."""
    r = prim_runs["capbank_brief"]
    c = r["component"]
    ly = db.Layout()
    ly.read(str(r["gds"]))
    top = ly.cell(c.name)
    px, py = (round(p / ly.dbu) for p in c.info["pitch_um"])
    ch = round(c.info["channel_um"] / ly.dbu)
    reg = {n: db.Region(top.begin_shapes_rec(ly.find_layer(*LAYERS[n]))).merged()
           for n in ("met2", "met3", "met4", "met5", "via2", "via4")}
    sigs = {}
    for d in c.devices:
        if d.role == "dummy":
            continue
        x, y = round(d.center[0] / ly.dbu), round(d.center[1] / ly.dbu)
        # the channel below the unit: from half a capm height under its centre down one channel
        half_h = round(c.info["l_um"] / 2 / ly.dbu)
        win = db.Region(db.Box(x - px // 2 + 100, y - half_h - ch, x + px // 2 - 100, y - half_h))
        sig = tuple((n, (reg[n] & win).area(), (reg[n] & win).count()) for n in ("met2", "met3", "met4", "met5"))
        vias = ((reg["via2"] & win).count(), (reg["via4"] & win).count())
        sigs.setdefault(d.role, Counter())[(sig, vias)] += 1
    assert set(sigs) == set(c.info["groups"])
    assert len(sigs["a"]) == 1 and sigs["a"].keys() == sigs["b"].keys(), sigs
    (_, vias), = sigs["a"].keys()
    assert vias == (1, 1)


def test_placement_is_common_centroid():
    for units, caps in ((16, 2), (8, 2), (12, 3), (16, 4), (24, 2), (36, 3)):
        rows = bank_rows(units, caps)
        letters = sorted(set("".join(rows)))
        assert len(letters) == caps
        for x in letters:
            assert centroid(rows, x) == centre(rows), (units, caps, x)
            assert sum(r.count(x) for r in rows) == units // caps
    assert bank_rows(16, 2) == ["abab", "baba", "abab", "baba"]
    assert bank_rows(8, 2) == ["abab", "baba"]


@pytest.mark.parametrize("kw, words", [
    ({"dev": "cap_xyz"}, "unknown device"),
    ({"dev": "nfet_01v8"}, "not a MiM capacitor"),
    ({"units": 15}, "cannot be split evenly into 2"),
    ({"units": 6}, "cannot be common-centroid"),
    ({"units": 9, "caps": 3}, "point-symmetric pairs leave one centre unit"),
    ({"caps": 1}, "at least 2 capacitors"),
    ({"units": 2.5}, "whole number"),
    ({"w": 1.0}, "illegal size"),
    ({"l": 30.5}, "illegal size"),
    ({"w": 10.002}, "manufacturing grid"),
    ({"w": "ten"}, "must be numbers"),
    ({"pattern": "interdigitated"}, "unknown capbank pattern"),
    ({"dummies": "ring"}, "unknown capbank dummies"),
    ({"faults": Faults(move=("a0", 1, 2))}, "is taken"),
    ({"faults": Faults(move=("a0", 0, 6))}, "has no channel"),
    ({"faults": Faults(move=("D3", 1, 6))}, "not an active unit"),
    ({"faults": Faults(drop_dummy=(1, 1))}, "holds no dummy"),
    ({"faults": Faults(squeeze=(0, 1, 0.5))}, "needs a unit below"),
])
def test_bad_requests_stop_before_anything_is_drawn(kw, words, tmp_path):
    with pytest.raises(NestedError, match=words):
        capbank(**kw, workdir=tmp_path / "units")
    assert not (tmp_path / "units").exists() or list((tmp_path / "units").iterdir()) == []


def test_api_as_typed_in_the_brief(prim_runs):
    """`nested prim capbank --dev cap_mim_m3_1 --units 16 --pattern centroid --dummies edge` is the
    catalog's capbank_brief; its ports, pins, devices and netlist."""
    c = prim_runs["capbank_brief"]["component"]
    assert BUILDS["capbank_brief"]["args"] == {"dev": "cap_mim_m3_1", "units": 16, "pattern": "centroid",
                                               "dummies": "edge", "caps": 2}
    assert c.name == "capbank_cap_mim_m3_1_16u2c_w10_l10_centroid_edge"
    assert c.ports == ["top_a", "bot_a", "top_b", "bot_b", "dummy"]
    assert {n: p.metal for n, p in c.pins.items()} == {"top_a": "met4", "bot_a": "met3", "top_b": "met4",
                                                       "bot_b": "met3", "dummy": "met3"}
    roles = Counter(d.role for d in c.devices)
    assert roles == {"a": 8, "b": 8, "dummy": 20}
    net = c.netlist("lvs")
    # c0 (top plate) first, then c1 (bottom plate): the kit's terminal order, which netgen compares
    assert net.count("top_a bot_a sky130_fd_pr__cap_mim_m3_1 W=10 L=10") == 8
    assert net.count("dummy dummy sky130_fd_pr__cap_mim_m3_1 W=10 L=10") == 20
    assert c.info["groups"] == {"a": {"top": "top_a", "bot": "bot_a"}, "b": {"top": "top_b", "bot": "bot_b"}}
    sheet = prim_runs["capbank_brief"]["sheet"]
    assert sheet["kind"] == "capbank" and "capacitance" in sheet and sheet["placement"] == c.info["placement"]
