"""The switch driver study (prims/switch/study): three of its committed rows re-run and held to
the committed table, the charge a cycle against ngspice's own integral of the same run, the costs a
coulomb against the specs they come from, the verdicts just past each limit on each side, the worst
values on unequal inputs in both orders, and broken inputs refused.

The whole table is written by `python -m nested_ratio.prims.switch.study` (a few minutes on 2 cores);
CI re-runs three rows of it, each a few seconds.
"""
from __future__ import annotations

import json
import math

import pytest
from conftest import REPORT, record_check

from nested_ratio.bench.ngspice import run_deck
from nested_ratio.errors import NestedError
from nested_ratio.prims.switch import study as S

# (topology, kind, step): the typical point for a plain run, the study's step point for a step run
RERUN = [("coupled", "single", 0.0), ("latch", "b2b", 0.6), ("landed", "single", 0.0)]


def _committed() -> dict:
    return json.loads(S.TABLE.read_text())


def _typical() -> S.Point:
    c = S.config()["conditions"]
    return S.Point(c["typical"][0], float(c["typical"][1]), 1.75, 0.3333333333)


def _step_point() -> S.Point:
    c = S.config()["conditions"]["step_point"]
    return S.Point(c[0], float(c[1]), float(c[2]), float(c[3]))


def _row(rows, topology, kind, point, step):
    hits = [r for r in rows if r["topology"] == topology and r["kind"] == kind and r.get("point") == point.__dict__
            and r.get("step", 0.0) == step]
    assert len(hits) == 1, (topology, kind, point, step, len(hits))
    return hits[0]


@pytest.fixture(scope="module")
def reruns(tmp_path_factory):
    base = tmp_path_factory.mktemp("study")
    out = {}
    for top, kind, step in RERUN:
        p = _step_point() if step else _typical()
        out[(top, kind, step)] = S.run_one(top, kind, p, base / f"{top}_{kind}_{step:g}", step)
    return out


def test_committed_table_is_this_config():
    """study.json was written from the study.toml and templates in the tree (their hash), and study.md
    is its summary as the code writes it."""
    t = _committed()
    assert t["config_sha"] == S.config_sha(), "study.toml or a template changed: rerun the study"
    assert S.REPORT.read_text() == S.markdown(t["summary"])
    assert t["summary"] == S.summary(t["rows"])


def test_rows_rerun_match_the_table(reruns):
    """Three rows of the table re-run: energy within 2 %, V_GS within 5 mV, timing within 10 %, the
    immunity run's gate-to-source excursion within 5 mV."""
    rows = _committed()["rows"]
    bad = []
    for (top, kind, step), r in reruns.items():
        p = _step_point() if step else _typical()
        c = _row(rows, top, kind, p, step)
        if step:
            pairs = [("gs_off_max", 0.005, "abs"), ("vgs_on_after", 0.005, "abs")]
        else:
            pairs = [("e_total", 0.02, "rel"), ("vgs_on", 0.005, "abs"), ("t_on", 0.10, "rel"), ("t_off", 0.10, "rel")]
        for k, tol, how in pairs:
            d = abs(r[k] - c[k]) / abs(c[k]) if how == "rel" else abs(r[k] - c[k])
            if not d <= tol:
                bad.append(f"{top}/{kind} step {step:g}: {k} {r[k]:.4g} against the table's {c[k]:.4g}")
        if not step:
            REPORT.append(f"switch driver study {top}/{kind} at tt 27C VIN 1.75 V source VIN/3: "
                          f"{r['e_total'] * 1e15:.1f} fJ a cycle (table {c['e_total'] * 1e15:.1f}), V_GS {r['vgs_on']:.3f} V, "
                          f"t_on {r['t_on'] * 1e9:.2f} ns, t_off {r['t_off'] * 1e9:.2f} ns")
    record_check("switch_driver_study", not bad, why="; ".join(bad))
    assert not bad, bad


def test_charge_is_ngspices_own_integral(tmp_path):
    """The study's charge a cycle from each supply (numpy on the raw file) against ngspice's `meas
    integ` of the same deck: within 1 % (a factor of 2 or a sign would show)."""
    p = _typical()
    r = S.run_one("coupled", "single", p, tmp_path / "a")
    deck, tl = S.render("coupled", "single", p, r["vdrv"], tmp_path / "b")
    meas = "\n".join(f"meas tran q_{s} integ i(v{s}) from={tl['t_q0']:.6g} to={tl['t_q1']:.6g}" for s in ("vdrv", "vctl"))
    deck = deck.replace("write tran.raw", meas)
    res = run_deck(deck, tmp_path / "b", "meas", expect_meas=["q_vdrv"])
    q = -res.meas["q_vdrv"]
    assert q > 0 and abs(q / r["q"]["vdrv"] - 1) < 0.01, (q, r["q"]["vdrv"])


def test_costs_a_coulomb_are_the_specs():
    """vdrv's charge costs VIN (a linear regulator from VIN), vh's and the replica's VIN + VOUT over the
    drive_rail block's efficiency row, the enables' and vdd_ctl's VOUT."""
    from nested_ratio.spec import load
    c = S.config()["conditions"]
    assert S.eta_vh() == load("drive_rail").row("efficiency_rated").min / 100
    cost = S.cost_per_coulomb(1.75)
    assert cost["vdrv"] == 1.75 and cost["vin"] == 1.75
    assert cost["vh"] == cost["vrep"] == (1.75 + c["vctl"]) / S.eta_vh()
    assert cost["en"] == cost["enb"] == cost["enx"] == cost["vdd_ctl"] == c["vctl"]


# ---------------------------------------------------------------------------------------------
# verdicts just past each limit, worst values in both orders, broken inputs


def _fake(e, vgs, thin, headroom, gs_step, vgs_after=1.0, settled=1.0, r_on=100.0):
    point = {"corner": "tt", "temp": 27.0, "vin": 1.3, "vs_fraction": 0.0}
    run = {"topology": "t", "kind": "k", "point": point, "vgs_on": vgs, "r_on_cell": 8 * r_on, "r_on": r_on, "t_on": 1e-9,
           "t_off": 1e-9, "energy": {"vdrv": e}, "e_total": e, "thin_max": thin, "vdrv": 1.3 - headroom, "vrep": 1.2}
    step = {"topology": "t", "kind": "k", "point": point, "step": 0.6, "gs_off_max": gs_step,
            "vgs_on_after": vgs_after, "vgs_on_settled": settled, "thin_max": thin}
    return [run, step]


def test_verdicts_just_past_each_limit():
    c = S.config()["conditions"]
    from nested_ratio.prims.switch.bench import spec
    lim, thin = c["gate_to_source_max"], S.thin_rating()
    assert thin == 1.8          # the kit's thin-oxide rating as kit/ratings.toml writes it
    lo, hi = spec().row("r_on").min, spec().row("r_on").max

    def summ(**k):
        a = dict(e=1e-15, vgs=1.0, thin=1.0, headroom=0.5, gs_step=0.0)
        a.update(k)
        return S.summary(_fake(**a))["t/k"]
    assert summ(gs_step=lim)["step"]["+0.6"]["immune"]
    assert not summ(gs_step=lim * (1 + 1e-6))["step"]["+0.6"]["immune"]
    assert not summ(vgs_after=0.5 - 1e-6)["step"]["+0.6"]["immune"]          # the state flipped
    assert summ(thin=thin)["thin_ok"] and not summ(thin=thin * (1 + 1e-6))["thin_ok"]
    assert summ(r_on=lo)["r_on_ok"] and summ(r_on=hi)["r_on_ok"]
    assert not summ(r_on=lo * (1 - 1e-6))["r_on_ok"] and not summ(r_on=hi * (1 + 1e-6))["r_on_ok"]
    # a lost figure never passes
    assert not summ(thin=math.nan)["thin_ok"]
    assert not summ(gs_step=math.nan)["step"]["+0.6"]["immune"]
    assert not summ(r_on=math.nan)["r_on_ok"]


def test_worst_values_in_both_orders():
    """Unequal rows in both orders: the greatest energy, the least and greatest V_GS and R_on, the
    least headroom stay where they belong."""
    for order in (1, -1):
        a = _fake(e=1e-15, vgs=0.9, thin=1.0, headroom=0.3, gs_step=0.0, r_on=120.0)
        b = _fake(e=3e-15, vgs=1.2, thin=1.5, headroom=0.2, gs_step=0.0, r_on=90.0)
        s = S.summary((a + b)[::order])["t/k"]
        assert s["e_min"] == 1e-15 and s["e_max"] == 3e-15
        assert s["vgs_min"] == 0.9 and s["vgs_max"] == 1.2
        assert s["thin_max"] == 1.5 and abs(s["vdrv_headroom_min"] - 0.2) < 1e-12
        assert s["r_on_min"] == 90.0 and s["r_on_max"] == 120.0


def test_broken_inputs_are_refused(tmp_path):
    raw = tmp_path / "tran.raw"
    raw.write_text("garbled\n")
    p = _typical()
    _, tl = S.render("coupled", "single", p, 1.2, tmp_path)
    with pytest.raises(NestedError):
        S.figures(raw, "coupled", "single", p, 1.2, 1.1, tl, S.fragment("coupled", "single"))
    with pytest.raises(NestedError):
        S.figures(tmp_path / "missing.raw", "coupled", "single", p, 1.2, 1.1, tl, S.fragment("coupled", "single"))
    with pytest.raises(NestedError):
        S.fragment("coupled", "nokind")          # a kind the topology has no sizes for


def test_monte_carlo_in_the_table():
    """Each new candidate's R_on Monte Carlo: the spec's count and seed, at least 40 samples, its mean
    within 10 % of the typical run at the same point (the same cell, the mismatch averaging out)."""
    t = _committed()
    m = S.config()["conditions"]["mc"]
    assert m["samples"] >= 40
    rows = t["rows"]
    p = S.Point(m["corner"].removesuffix("_mm"), float(m["temp"]), float(m["vin"]), float(m["vs_fraction"]))
    found = 0
    for key, s in t["summary"].items():
        top, kind = key.split("/")
        if "vdrv" not in S.config()["topology"][top]["rails"]:
            continue
        found += 1
        assert s["mc"]["samples"] == m["samples"] and s["mc"]["seed"] == m["seed"], key
        typ = _row(rows, top, kind, p, 0.0)
        assert abs(s["mc"]["r_on_mean"] / typ["r_on"] - 1) < 0.10, (key, s["mc"], typ["r_on"])
        assert s["mc"]["r_on_min"] < s["mc"]["r_on_mean"] < s["mc"]["r_on_max"]
    assert found == len(S.config()["kinds"]) * sum("vdrv" in v["rails"] for v in S.config()["topology"].values())


def test_shared_group_is_drawn_and_divided():
    """The shared candidate draws one inverter and `positions` coupled cells, the measured one and
    positions - 1 more switches of the kind; its energy a position is the group's over `positions`
    (a row of the table: the group's charge at its source over the count)."""
    t = S.config()["topology"]["shared"]
    n = int(t["positions"])
    assert n >= 2
    for kind, k in S.config()["kinds"].items():
        devs = S.devices(S.fragment("shared", kind))
        names = [d[0] for d in devs]
        assert sum(x.startswith("C1_") for x in names) == n
        assert sum(x.startswith("IP") for x in names) == 1
        assert sum(x.startswith("SW") for x in names) == (n - 1) * len(k["devices"])
    rows = _committed()["rows"]
    r = _row(rows, "shared", "single", _typical(), 0.0)
    cost = S.cost_per_coulomb(_typical().vin)
    for s, e in r["energy"].items():
        assert abs(e - r["q"][s] * cost[s] / n) <= 1e-20 + 1e-9 * abs(e), (s, e, r["q"][s])


def test_study_table_is_printed():
    """CI prints the committed study table (study.md's rows) with the run's report."""
    lines = [ln for ln in S.REPORT.read_text().splitlines() if ln.startswith("| ") and not ln.startswith("| candidate")]
    assert len(lines) == len(_committed()["summary"])
    REPORT.append("switch driver study (prims/switch/study/study.md, committed; three rows re-run above):")
    REPORT.extend("  " + ln for ln in lines)
