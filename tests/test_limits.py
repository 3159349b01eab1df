"""Every gate has a case just past its limit, on each side and of each kind, that must fail."""
from __future__ import annotations

import math

import klayout.db as db
import pytest

from nested_ratio.prims.draw import Canvas
from nested_ratio.prims.guard_ring import draw_ring, ring_problems
from nested_ratio.signoff.lvs import judge_report
from nested_ratio.spec import load
from nested_ratio.spec.gate import AGREEMENT, agree, bench_conditions, gate

SPEC = load("sc21_unit")
STEP = 1e-6  # relative step past a limit


def _limits():
    for row in SPEC.rows:
        for side in ("min", "max"):
            lim = getattr(row, side)
            if lim is not None:
                yield row, side, lim


@pytest.mark.parametrize("row,side,lim", list(_limits()), ids=lambda v: getattr(v, "name", str(v)))
def test_spec_row_limit_each_side(row, side, lim):
    inside = lim * (1 + STEP) if side == "min" else lim * (1 - STEP)
    outside = lim * (1 - STEP) if side == "min" else lim * (1 + STEP)
    assert row.passes(lim)
    assert row.passes(inside)
    assert not row.passes(outside)
    assert not row.passes(float("nan"))


def _runs(value_for):
    """Synthetic runs at every condition and netlist of the bench, figures given by value_for(row)."""
    b = SPEC.bench
    return [{"netlist": k, "corner": c, "rc": rc, "temp": t,
             "figures": {r.name: value_for(r) for r in SPEC.rows},
             "numpy": {r.name: value_for(r) for r in SPEC.rows}}
            for k in b["netlists"] for c, rc, t in bench_conditions(SPEC)]


def _at_limit(r):
    return r.min if r.min is not None else r.max


def test_gate_passes_at_limits_and_fails_one_step_out_per_row():
    assert gate(SPEC, _runs(_at_limit)).ok
    for row, side, lim in _limits():
        def val(r, row=row, side=side, lim=lim):
            if r.name != row.name:
                return _at_limit(r)
            return lim * (1 - STEP) if side == "min" else lim * (1 + STEP)
        v = gate(SPEC, _runs(val))
        assert not v.ok and any(row.name in d and "MISS" in d for d in v.details)


def test_gate_fails_on_a_missing_gated_run():
    for c, rc, t in bench_conditions(SPEC):
        runs = [r for r in _runs(_at_limit) if not (r["netlist"] == "extracted" and
                                                    (r["corner"], r["rc"], r["temp"]) == (c, rc, t))]
        v = gate(SPEC, runs)
        assert not v.ok and any(f"{c} {rc} {t:g}C extracted: not measured" in d for d in v.details)


def test_gate_tells_the_rc_corner_apart():
    """A run at the right device corner and temperature but another RC corner measures nothing the
    gate asks for."""
    runs = _runs(_at_limit)
    for r in runs:
        if r["netlist"] == "extracted" and r["corner"] != "tt":
            r["rc"] = next(x for x in ("ll", "hh") if x != r["rc"])
    assert not gate(SPEC, runs).ok


def test_gate_fails_when_numpy_disagrees():
    runs = _runs(_at_limit)
    runs[0]["numpy"]["vout_avg"] *= 1 + 1.01 * AGREEMENT
    assert not gate(SPEC, runs).ok


def test_agreement_catches_factor_two_sign_and_min_for_max():
    a = 0.79
    assert agree(a, a * (1 + 0.99 * AGREEMENT))
    assert not agree(a, a * (1 + 1.01 * AGREEMENT))
    assert not agree(a, 2 * a) and not agree(a, a / 2)
    assert not agree(a, -a)
    assert not agree(0.0440, 0.0470)   # ripple: a max against a min-side figure differs by > 2 %
    assert not agree(a, math.nan)


# --- the library's geometry rule: a transistor inside a closed guard ring of its kind ---
def _ring_case(gap: float = 0.0, poke: float = 0.0, kind: str = "p", body: str = "mos"):
    """A transistor-like active (diff under poly), or a poly resistor body (poly under the resistor
    marker 66/13), in a ring; optionally a gap cut across the ring's right side, or the ring's inner
    edge moved onto or into the device."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    cv = Canvas(ly, top)
    if body == "mos":
        cv.box("diff", 0, 0, 1.0, 2.0)
        cv.box("poly", 0.425, -0.2, 0.575, 2.2)
        cv.box("nsdm" if kind == "p" else "psdm", -0.125, -0.125, 1.125, 2.125)
        right = 2.0
    else:
        cv.box("poly", 0.0, 0.0, 0.35, 2.0)
        cv.box("poly_res", 0.0, 0.0, 0.35, 2.0)
        right = 1.35
    if kind == "n":
        cv.box("nwell", -1.5, -1.5, right + 0.5, 3.5)
    draw_ring(cv, db.DBox(-1.0 + poke, -1.0, right, 3.0), kind)
    if gap > 0:
        idx = cv.li("tap")
        cut = db.Region(db.DBox(right - 0.1, 1.0, right + 1.0, 1.0 + gap).to_itype(ly.dbu))
        rest = db.Region(top.shapes(idx)) - cut
        top.shapes(idx).clear()
        top.shapes(idx).insert(rest)
    return ring_problems(ly, top)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_closed_passes(kind):
    assert _ring_case(kind=kind) == []


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_with_a_5nm_gap_fails(kind):
    assert len(_ring_case(gap=0.005, kind=kind)) == 1


def test_device_touching_the_ring_hole_passes_and_5nm_into_the_ring_fails():
    assert _ring_case(poke=1.0) == []          # hole edge on the active's edge
    assert len(_ring_case(poke=1.005)) == 1     # active 5 nm into the ring


def test_resistor_ring_limits():
    """The ring rule on poly resistor bodies: a closed p+ ring passes, with the body on the hole's
    edge too; 5 nm of the body into the ring, a 5 nm gap in the ring, or an n-well ring fails."""
    assert _ring_case(body="res") == []
    assert _ring_case(poke=1.0, body="res") == []
    assert len(_ring_case(poke=1.005, body="res")) == 1
    assert len(_ring_case(gap=0.005, body="res")) == 1
    assert len(_ring_case(kind="n", body="res")) == 1


def test_wrong_kind_of_ring_fails():
    # an NMOS inside an n-well ring is not guarded by a p+ tap ring
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    cv = Canvas(ly, top)
    for x in (0.0, 10.0):
        cv.box("diff", x, 0, x + 1.0, 2.0)
        cv.box("poly", x + 0.425, -0.2, x + 0.575, 2.2)
        cv.box("nsdm", x - 0.125, -0.125, x + 1.125, 2.125)
    draw_ring(cv, db.DBox(-1.0, -1.0, 2.0, 3.0), "n")
    assert len(ring_problems(ly, top)) == 2


# --- LVS verdict from netgen's reports (netgen exits 0 on a mismatch) ---
GOOD_TXT = "Netlists match uniquely.\nCell pin lists are equivalent.\nFinal result: Circuits match uniquely.\n"


def _json(**kw):
    base = {"devices": [[["nfet", 3]], [["nfet", 3]]], "nets": [9, 9], "badnets": [], "badelements": [],
            "pins": [["a", "b"], ["b", "a"]]}
    base.update(kw)
    return [base]


def test_lvs_judge_match():
    assert judge_report(GOOD_TXT, _json())[0]


@pytest.mark.parametrize("txt,js", [
    (GOOD_TXT, _json(badnets=[{"n": 1}])),
    (GOOD_TXT, _json(badelements=[{"e": 1}])),
    (GOOD_TXT, _json(properties=[{"w": [8, 4]}])),
    (GOOD_TXT, _json(nets=[10, 9])),
    (GOOD_TXT, _json(devices=[[["nfet", 3]], [["nfet", 2]]])),
    (GOOD_TXT, _json(pins=[["a", "b"], ["a", "c"]])),
    ("Netlists do not match.\n", _json()),
    (GOOD_TXT + "Property errors were found.\n", _json()),
    (GOOD_TXT + "Cell pin lists failed pin matching.\n", _json()),
    (GOOD_TXT, []),
], ids=["badnets", "badelements", "properties", "nets", "devices", "pins", "nomatch", "proptext", "pintext", "empty"])
def test_lvs_judge_each_kind_of_mismatch_fails(txt, js):
    assert not judge_report(txt, js)[0]


def test_mim_spacing_cases_sit_at_the_decks_rule():
    """The DRC limit cases (tests/cases) are exactly the deck's capm.2a spacing and one 5 nm step under."""
    import re
    import tomllib
    from pathlib import Path

    from nested_ratio.kit import get_kit

    deck = get_kit().klayout_drc_deck.read_text()
    rule = float(re.search(r"capm\.space\(([\d.]+), euclidian\)\.output\(\"capm\.2a\"", deck).group(1))
    cases = {c["name"]: c for c in tomllib.loads(
        (Path(__file__).parent / "cases" / "sc21_unit_faults.toml").read_text())["case"]}
    assert cases["mim_gap_at_rule"]["layout"]["mim_gap"] == pytest.approx(rule)
    assert cases["mim_gap_5nm_under"]["layout"]["mim_gap"] == pytest.approx(rule - 0.005)
