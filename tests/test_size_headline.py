"""What `nested size rsc` states first: the converter's efficiency with every measured loss (the state
list's peak and where it falls, its minimum over VIN at both ends of the IL range, its worst), what it
counts, and the budget-only estimate beneath it under its label:
- the headline is the first line of the output that speaks of efficiency, right under the title;
- its figures are the state list's, recomputed here point by point from the loss terms, and the same
  the list's own table prints further down;
- the peak and minima are picked right on unequal inputs in either order;
- a drive table that is missing or not a table stops the command with one error line, and no
  efficiency is printed.
"""
from __future__ import annotations

import contextlib
import hashlib
import io
import json
import math
import re

import numpy as np
import pytest
from conftest import REPORT

from nested_ratio import cli
from nested_ratio.blocks.rsc import loss_model as LM, sizing as S, state_list as SL
from nested_ratio.errors import NestedError
from nested_ratio.prims.switch import drive_table

DESIGN = S.load_design()
LD = S.load_from_spec(rs=500)
# the brief's usage line with its options written as --opt=value: the same command, under another
# evidence key, so a run here that is meant to fail never takes back the usage line's own record
ARGV = ["size", "rsc", "--vin=1.3:2.2", "--vout=1.0", "--il=50u:200u", "--rs=500"]
PCT = r"([0-9.]+)%"
HEADLINE = re.compile(
    r"^Efficiency with every measured loss \(.*\): peak " + PCT + r" \(entry (\d+) at VIN ([0-9.]+) V, IL ([0-9.]+) uA\), "
    r"minimum over VIN at ([0-9.]+) uA " + PCT + r", at ([0-9.]+) uA " + PCT + r", worst " + PCT + r"$")
TABLE_SUMMARY = re.compile(r"^  this list +peak " + PCT + r", minimum over VIN at [0-9.]+ uA " + PCT + r", at [0-9.]+ uA "
                           + PCT + r", worst " + PCT)
TABLE_ROW = re.compile(r"^    +([0-9.]+) +" + PCT + r" +" + PCT + r" +\|")
PP = 0.01      # percentage points: the printed figures have two decimals


def run_cli(argv: list[str], figures, monkeypatch) -> tuple[int, str, str]:
    """`nested <argv>` in this process, the device figures the session's (the command measures them
    the same way: tests/test_rsc_size.py runs it as typed)."""
    monkeypatch.setattr(S, "measured_figures", lambda *a, **k: figures)
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        rc = cli.main(argv)
    return rc, out.getvalue(), err.getvalue()


@pytest.fixture(scope="module")
def printed(rsc_figures, tmp_path_factory):
    out = tmp_path_factory.mktemp("size_headline") / "rsc.json"
    with pytest.MonkeyPatch.context() as mp:
        rc, text, err = run_cli([*ARGV, "--json", str(out)], rsc_figures, mp)
    assert rc == 0, err
    return text, json.loads(out.read_text())


def _pct(s: str) -> float:
    return float(s) / 100


# ---------------------------------------------------------------------------------------------
# where it stands and what it says


def test_headline_is_the_first_efficiency_line(printed):
    text, _ = printed
    lines = text.splitlines()
    title = next(k for k, ln in enumerate(lines) if ln.startswith("nested size rsc:"))
    first = next(k for k, ln in enumerate(lines) if "efficien" in ln.lower())
    assert first == title + 1, lines[title:first + 1]
    assert HEADLINE.match(lines[first]), lines[first]
    # CI prints it with the run's report: the converter's efficiency from `nested size` with the
    # drive charges the switch cells are measured to take (prims/switch/drive_charges.json)
    REPORT.extend(["nested size rsc: " + lines[first].strip(), "  " + lines[first + 2].strip()])
    # before the long tables
    for later in ("Eqs. 2 and 5", "State table", "Switch stress", "State list for the state machine"):
        assert first < next(k for k, ln in enumerate(lines) if ln.startswith(later)), later
    # what it counts: every term of the loss model, the drive from the measured drive table
    src = lines[first + 1]
    assert src.startswith("  from: ") and "prims/switch/drive_charges.json" in src, src
    for term in LM.TERMS:
        assert f"{term} (" in src, term
    assert set(LM.sources()) == set(LM.TERMS)


def test_budget_only_figure_is_labelled_wherever_it_is_printed(printed, rsc_sized):
    """The first milestone's estimate comes beneath the headline and at its old place, each time
    under its label, and never as the first efficiency line."""
    text, data = printed
    lines = text.splitlines()
    eta = rsc_sized.efficiency_budget_only[0]
    quoted = [k for k, ln in enumerate(lines) if f"{eta:.1%}" in ln]
    assert len(quoted) == 2, [lines[k] for k in quoted]
    head = next(k for k, ln in enumerate(lines) if HEADLINE.match(ln))
    assert quoted[0] == head + 2
    for k in quoted:
        assert "Budget-only estimate" in lines[k] and "not the converter's efficiency" in lines[k], lines[k]
    assert data["efficiency_budget_only"]["label"] == S.BUDGET_ONLY
    assert "efficiency_peak" not in data


# ---------------------------------------------------------------------------------------------
# its figures


def _recomputed(sz) -> dict:
    """The list's efficiency written out here: at each point of design.toml's [state_list] grid the
    worst entry inside the window, P_in = CR VIN IL + the non-conduction terms of the loss model."""
    ld, ents = sz.load, sz.state_list["entries"]
    ctx = LM.Context.of(sz.design, ld, sz.positions)
    n_vin, n_il = DESIGN["state_list"]["grid"]
    vins = [ld.vin_min + (ld.vin_max - ld.vin_min) * a / (n_vin - 1) for a in range(n_vin)]
    ils = [ld.il_min + (ld.il_max - ld.il_min) * b / (n_il - 1) for b in range(n_il)]
    worst = {}
    for v in vins:
        for i in ils:
            rest = []
            for n, s in enumerate(ents, 1):
                vout = float(s.cr) * v - s.r_s() * i
                if ld.lo <= vout <= ld.hi:
                    t = LM.terms(ctx, s, v, i)
                    p_in = float(s.cr) * v * i + t["drive"] + t["plates"] + t["junctions"] + t["control"]
                    rest.append((vout * i / p_in, n))
            worst[(v, i)] = min(rest)
    (peak, entry), (v_pk, i_pk) = max((w, p) for p, w in worst.items())
    return {"peak": peak, "entry": entry, "vin": v_pk, "il": i_pk,
            "min_at_il_max": min(worst[(v, ils[-1])][0] for v in vins),
            "min_at_il_min": min(worst[(v, ils[0])][0] for v in vins),
            "min": min(w for w, _ in worst.values())}


def test_headline_is_the_state_lists_efficiency_recomputed(printed, rsc_sized):
    text, data = printed
    lines = text.splitlines()
    # the command printed the same list as the session's sizing (the same figures), in its table
    table = lines[next(k for k, ln in enumerate(lines) if ln.startswith("State list for the state machine")):]
    for k, s in enumerate(rsc_sized.state_list["entries"], 1):
        row = f"  {k:<2d} {S._fr(s.cr)}  {s.config.name:17s} {s.f_sw / 1e6:4.0f}M"
        assert any(ln.startswith(row) for ln in table), row
    m = HEADLINE.match(next(ln for ln in lines if HEADLINE.match(ln)))
    peak, entry, vin, il, hi_ua, min_hi, lo_ua, min_lo, worst = m.groups()
    r = _recomputed(rsc_sized)
    assert _pct(peak) == pytest.approx(r["peak"], abs=PP / 100)
    assert int(entry) == r["entry"] and float(vin) == pytest.approx(r["vin"], abs=5e-4)
    assert float(il) == pytest.approx(r["il"] * 1e6, abs=1e-6)
    assert float(hi_ua) == pytest.approx(LD.il_max * 1e6) and float(lo_ua) == pytest.approx(LD.il_min * 1e6)
    assert _pct(min_hi) == pytest.approx(r["min_at_il_max"], abs=PP / 100)
    assert _pct(min_lo) == pytest.approx(r["min_at_il_min"], abs=PP / 100)
    assert _pct(worst) == pytest.approx(r["min"], abs=PP / 100)
    # the JSON holds the same figures unrounded
    e = data["efficiency"]
    assert e["peak"] == pytest.approx(r["peak"], rel=1e-9) and e["peak_at"]["entry"] == r["entry"]
    assert e["min_at_il_max"] == pytest.approx(r["min_at_il_max"], rel=1e-9)
    assert e["min_at_il_min"] == pytest.approx(r["min_at_il_min"], rel=1e-9)
    assert e["min"] == pytest.approx(r["min"], rel=1e-9)


def test_headline_is_what_the_lists_table_prints(printed):
    """The headline against the list's own table further down: its summary line, and the minima of
    its rows across VIN at each load."""
    text, _ = printed
    lines = text.splitlines()
    h = HEADLINE.match(next(ln for ln in lines if HEADLINE.match(ln))).groups()
    s = TABLE_SUMMARY.match(next(ln for ln in lines if TABLE_SUMMARY.match(ln))).groups()
    rows = [TABLE_ROW.match(ln).groups() for ln in lines if TABLE_ROW.match(ln)]
    assert len(rows) == DESIGN["state_list"]["grid"][0]
    for got, want in ((h[0], s[0]), (h[5], s[1]), (h[7], s[2]), (h[8], s[3])):
        assert float(got) == pytest.approx(float(want), abs=PP)
    assert float(h[5]) == pytest.approx(min(float(r[1]) for r in rows), abs=PP)
    assert float(h[7]) == pytest.approx(min(float(r[2]) for r in rows), abs=PP)
    # the peak's row, where it falls at an end of the IL range
    ends = {1: LD.il_max * 1e6, 2: LD.il_min * 1e6}
    col = next((c for c, ua in ends.items() if math.isclose(float(h[3]), ua, rel_tol=1e-9)), None)
    if col is not None:
        row = next(r for r in rows if float(r[0]) == pytest.approx(float(h[2]), abs=5e-4))
        assert float(row[col]) == pytest.approx(float(h[0]), abs=PP)


def test_library_headline_is_the_lists_own_figures(rsc_sized):
    """Computed once: the headline's figures are evaluate()'s for the list, the same objects the
    list's table is printed from."""
    h, ev = S.efficiency_headline(rsc_sized), rsc_sized.state_list["list"]
    for k in ("peak", "min_at_il_max", "min_at_il_min", "min", "mean"):
        assert h[k] == ev[k], k
    assert h["peak_at"] == ev["peak_at"]
    assert h["peak"] == max(x for x in ev["resting"].ravel() if not math.isnan(x))


# ---------------------------------------------------------------------------------------------
# the peak and the minima on unequal inputs


VINS, ILS = (1.3, 1.75, 2.2), (50e-6, 200e-6)
# two entries' efficiency at [VIN][IL]; B lies outside the window at (1.3 V, 200 uA). The worst entry
# inside at each point: (0,0) A .30, (0,1) A .60, (1,0) A .20, (1,1) B .45, (2,0) B .05, (2,1) A .40
ETA_A = [[0.30, 0.60], [0.20, 0.50], [0.10, 0.40]]
ETA_B = [[0.35, 0.70], [0.25, 0.45], [0.05, 0.80]]
IN_B = [[True, False], [True, True], [True, True]]


def _table(order: str, flip: bool) -> SL.Table:
    by = {"A": (ETA_A, [[True] * 2] * 3), "B": (ETA_B, IN_B)}
    eta = np.array([by[k][0] for k in order], dtype=float)
    inside = np.array([by[k][1] for k in order], dtype=bool)
    if flip:                    # the same values in the other order along VIN
        eta, inside = eta[:, ::-1, :], inside[:, ::-1, :]
    return SL.Table(list(order), SL.Grid(VINS, ILS), np.zeros_like(eta), eta, inside, np.zeros((2, 3)))


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("order", ["AB", "BA"])
def test_peak_and_minima_are_picked_right_in_either_order(order, flip):
    ev = SL.evaluate(_table(order, flip), [0, 1], LD)
    h = SL.headline(ev, LD)
    assert h["peak"] == pytest.approx(0.60) and h["min"] == pytest.approx(0.05)
    assert h["min_at_il_max"] == pytest.approx(0.40) and h["min_at_il_min"] == pytest.approx(0.05)
    assert h["mean"] == pytest.approx(2.0 / 6)
    assert h["peak_at"] == {"vin": VINS[2] if flip else VINS[0], "il": ILS[1], "entry": order.index("A") + 1}
    # the table's columns per VIN follow the grid's order
    want_hi = [0.60, 0.45, 0.40]
    assert ev["at_il_max"] == pytest.approx(want_hi[::-1] if flip else want_hi)


def test_headline_refuses_a_list_that_is_not_a_figure():
    """A grid point with no entry inside, or an efficiency that is not between 0 and 1 (a term that
    could not be counted), is refused: never a figure printed over it."""
    tab = _table("AB", False)
    tab.inside[:, 1, 0] = False
    with pytest.raises(NestedError, match="no entry inside"):
        SL.headline(SL.evaluate(tab, [0, 1], LD), LD)
    for bad in (0.0, float("nan")):
        tab = _table("AB", False)
        tab.eta[:, 2, 0] = bad
        with pytest.raises(NestedError, match="not a figure"):
            SL.headline(SL.evaluate(tab, [0, 1], LD), LD)


# ---------------------------------------------------------------------------------------------
# the drive table it stands on


def _committed() -> dict:
    return json.loads(drive_table.COMMITTED.read_text())


def _drop_b2b(d):
    del d["points"]["b2b"]
    return json.dumps(d)


def _set_first(key, value):
    def edit(d):
        d["points"]["single"][0][key] = value
        return json.dumps(d)
    return edit


def _drop_one_point(d):
    d["points"]["single"].pop(3)
    return json.dumps(d)


GARBLED = {
    "missing": None,
    "truncated": lambda d: drive_table.COMMITTED.read_text()[:len(drive_table.COMMITTED.read_text()) // 2],
    "not_json": lambda d: "drive charges, see the switch bench\n",
    "empty_object": lambda d: "{}",
    "no_b2b_cell": _drop_b2b,
    "q_vh_nan": _set_first("q_vh", float("nan")),
    "q_vh_zero": _set_first("q_vh", 0.0),
    "vrep_a_string": _set_first("vrep", "1.17"),
    "a_point_missing": _drop_one_point,
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_size_stops_on_a_missing_or_garbled_drive_table(case, rsc_figures, tmp_path, monkeypatch):
    """A copy of the committed table, damaged (the committed file is only read): the command exits 2
    with one error line naming the file, and prints no efficiency at all."""
    sha = hashlib.sha256(drive_table.COMMITTED.read_bytes()).hexdigest()
    copy = tmp_path / "drive_charges.json"
    if GARBLED[case] is not None:
        copy.write_text(GARBLED[case](_committed()))
    token = LM.DRIVE_CHARGES.set(copy)        # this thread only: the session's others read the committed table
    try:
        rc, out, err = run_cli(ARGV, rsc_figures, monkeypatch)
    finally:
        LM.DRIVE_CHARGES.reset(token)
    assert rc == 2, (out[-2000:], err)
    assert len(err.splitlines()) == 1 and err.startswith("nested: error: ") and str(copy) in err, err
    assert not [ln for ln in out.splitlines() if "efficien" in ln.lower()], out
    assert hashlib.sha256(drive_table.COMMITTED.read_bytes()).hexdigest() == sha


def test_the_committed_drive_table_passes_the_same_reading():
    """The reading that refuses the copies above takes the committed table whole."""
    tab = LM.drive_charges(drive_table.COMMITTED)
    assert set(tab["points"]) >= set(LM.DRIVEN_KINDS.values())
