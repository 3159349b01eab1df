"""The switch position with its constant-Ron driver (prims/switch): its rows after extraction at every
bench point, beside the schematic's; the R_on Monte Carlo; the independent figures; the SOA scan of
every transient; the drive cost per state against the first milestone's budget; the gates' cases
just past each limit; the bench's conditions read back from its decks; the planted faults.

The catalog builds switch_single and switch_b2b run through prim_runs (conftest): one sign-off each,
its kind's steps included (steps.py). The faults run the bench on the schematic netlist alone.
"""
from __future__ import annotations

import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from conftest import REPORT, record_case, record_check

from nested_ratio.errors import NestedError
from nested_ratio.prims.switch import bench, energy
from nested_ratio.prims.switch.steps import ROWS, gate_rows

THIN = ("switch_single", "switch_b2b")
CASES_FILE = Path(__file__).parent / "cases" / "switch_bench_faults.toml"


def _v(r, step):
    return r["verdicts"][step]


def test_rows_after_extraction(prim_runs):
    """R_on, t_on, t_off and e_drive at every bench point on the extracted netlist, held to the spec
    (the gate's verdict goes to the run's evidence: check:switch_rows, which the brief's "constant-Ron
    gate driver" needs, so a miss stands on the unmet list with its figure); printed beside the
    schematic's, with the Monte Carlo's figure, its seed and count."""
    misses = {name: _report_rows(name, prim_runs[name]) for name in THIN}
    why = "; ".join(_misses_why(name, _v(prim_runs[name], "rows").figures["extracted"], misses[name])
                    for name in THIN if misses[name])
    record_check("switch_rows", not any(misses.values()), why=why)


def _misses_why(name: str, figs: dict, details: list[str]) -> str:
    """The unmet list's words for one cell's misses: every row that misses with its worst figure (the
    side of its limit it leaves), where, and how many of the gated figures miss, so that no row's miss
    hides behind another's."""
    spec = bench.spec()
    out = []
    for row in ROWS:
        mine = [d for d in details if d.startswith((f"{row} ", f"{row}:"))]
        if not mine:
            continue
        r, f = spec.row(row), figs[row]
        lo = r.min is not None and not (f["min"] >= r.min)
        worst, at = (f["min"], f["at_min"]) if lo else (f["max"], f["at_max"])
        where = ", ".join(f"{k} {v:g}" if isinstance(v, float) else f"{k} {v}" for k, v in (at or {}).items()
                          if k in ("corner", "temp", "vin", "vs", "mc"))
        out.append(f"{name}: {row} {worst:.4g} {r.unit} ({r.limit_text()}) at {where}; {len(mine)} gated figures miss")
    return "; ".join(out)


def _report_rows(name, r) -> list[str]:
    rows = _v(r, "rows")
    f = rows.figures
    REPORT.append(f"switch {name}: rows per point (extracted | schematic)")
    for t in f["table"]:
        p = t["point"]
        e, s = t["extracted"], t["schematic"]
        REPORT.append(f"  {p['corner']} {p['temp']:g}C VIN {p['vin']:g} source {p['vs']:.3g} V: "
                      f"R_on {e['r_on']:.1f} | {s['r_on']:.1f} ohm, t_on {e['t_on'] * 1e9:.2f} | "
                      f"{s['t_on'] * 1e9:.2f} ns, t_off {e['t_off'] * 1e9:.2f} | {s['t_off'] * 1e9:.2f} ns")
        split = " ".join(f"{k} {e['e_split'][k] * 1e15:.1f} | {s['e_split'][k] * 1e15:.1f}" for k in e["e_split"])
        REPORT.append(f"    e_drive {e['e_drive'] * 1e15:.0f} | {s['e_drive'] * 1e15:.0f} fJ a cycle "
                      f"({p['f'] / 1e6:g} MHz; fJ by supply, extracted | schematic: {split})")
    mc = f["mc"]
    REPORT.append(f"  Monte Carlo {mc['corner']} {mc['temp']}C, {mc['samples']} samples, seed {mc['seed']} "
                  f"(chunks of {mc['chunk']}, chunk j seed + j): R_on {mc['r_on_min']:.1f} .. {mc['r_on_max']:.1f} ohm, "
                  f"mean {mc['r_on_mean']:.1f}, sigma {mc['r_on_sigma']:.2f}, spread max/min {mc['spread']:.3f}")
    x = f["extracted"]
    REPORT.append(f"  worst: R_on {x['r_on']['min']:.1f} .. {x['r_on']['max']:.1f} ohm ({x['r_on']['limit']}; "
                  f"spread {x['r_on']['max'] / x['r_on']['min']:.2f}), t_on {x['t_on']['max'] * 1e9:.2f} ns, "
                  f"t_off {x['t_off']['max'] * 1e9:.2f} ns ({x['t_off']['limit']}), e_drive "
                  f"{x['e_drive']['max'] * 1e15:.0f} fJ ({x['e_drive']['limit']}; vh and vrep at the rail's "
                  f"{f['e_drive_counting']['eta_rail']:.0%}, en wire "
                  f"{f['e_drive_counting']['c_en_wire_f'] * 1e15:.0f} fF)")
    assert mc["samples"] >= 40
    for d in rows.details:
        REPORT.append(f"  MISS {d}")
    return list(rows.details)


def test_ron_flat_over_pvt(prim_runs):
    """The constant-Ron driver's point: every corner, temperature, VIN, source voltage and Monte
    Carlo sample inside the range the state table is proven over, for both cells; the conventional
    0..VIN drive beside it (Urso Fig. 9(b))."""
    ok, spreads = True, {}
    for name in THIN:
        rows = _v(prim_runs[name], "rows")
        x = rows.figures["extracted"]["r_on"]
        spreads[name] = x["max"] / x["min"]
        ok &= not [d for d in rows.details if d.startswith("r_on")]
        conv = _v(prim_runs[name], "energy").figures["conventional"]
        for vin in sorted({c["vin"] for c in conv}):
            rs = [c["r_on"] for c in conv if c["vin"] == vin]
            REPORT.append(f"switch {name}: conventional drive 0..VIN at VIN {vin:g} V: R_on {min(rs):.1f} .. "
                          f"{max(rs):.3g} ohm over the sources 0..8/9 VIN (constant-Ron driver: "
                          f"{x['min']:.1f} .. {x['max']:.1f} ohm)")
    # the verdict stands on the unmet list when the window is missed (brief.toml cell_gate_driver)
    record_check("ron_flat_over_pvt", ok, spreads={k: round(v, 3) for k, v in spreads.items()},
                 why="" if ok else "R_on outside the window the state table is proven over (test_rows_after_extraction)")


@pytest.mark.parametrize("name", THIN)
def test_independent_figures(name, prim_runs):
    """ngspice's figures against numpy's on the same raw files, and R_on against a DC deck of the
    switch alone at the gate voltage the transient reached; the Monte Carlo's mean against the typical
    run; the charge a cycle at 10 and 20 MHz (a charge, not a current: the same at both)."""
    r = prim_runs[name]
    chk = _v(r, "check")
    assert chk.ok, chk.details
    rows = _v(r, "rows").figures
    typ = rows["table"][0]
    assert typ["point"]["corner"] == "tt" and typ["point"]["vin"] == bench.spec().bench["mc"]["vin"]
    assert abs(rows["mc"]["r_on_mean"] / typ["extracted"]["r_on"] - 1) < 0.1
    q = _v(r, "energy").figures["per_cycle"]
    q10, q20 = (q[k]["q_vh"] for k in sorted(q))
    assert 0.7 < q10 / q20 < 1.3


def _raw(r, netlist: str, point: dict) -> Path:
    """The raw file of a sign-off's bench run (its work folder: <cell>.signoff, or .failed)."""
    c = r["component"]
    p = bench.Point(**{k: point[k] for k in ("corner", "rc", "temp", "vin", "vs_fraction", "f")})
    got = sorted(r["dir"].glob(f"{c.name}.*/{'pex' if netlist == 'extracted' else 'sch'}_{p.tag()}/tran.raw"))
    assert len(got) == 1, (r["dir"], p.tag(), got)
    return got[0]


@pytest.mark.parametrize("name", THIN)
def test_e_drive_against_the_raw_files(name, prim_runs):
    """e_drive of every point on both netlists recomputed here from the run's raw file with numpy:
    the supplies' currents integrated over the measured period (the enable's over its rise to its
    fall), each supply at its source, the rail's efficiency read from the drive_rail spec; every
    supply's share and the total within 2 % (or 0.5 fJ, for vin's near-zero share): a factor of 2, a
    swapped sign, a supply left out or counted at the wrong rail all fall outside. The enable's charge
    holds at least its wire's C x VOUT."""
    from nested_ratio.bench.ngspice import read_raw
    from nested_ratio.spec import load as load_spec
    s = bench.spec()
    op, b = s.operating, s.bench
    eta = load_spec("drive_rail").row("efficiency_rated").min / 100
    vctl = float(op["vctl"])
    c_wire = b["en_wire"]["length"] * b["en_wire"]["c_per_um"]
    r = prim_runs[name]
    rows = _v(r, "rows").figures
    assert len(rows["table"]) == len(bench.points())
    for t in rows["table"]:
        pt = t["point"]
        for netlist in ("extracted", "schematic"):
            plot = read_raw(_raw(r, netlist, pt))[-1]
            tt = np.asarray(plot.scale.real, float)
            def q(vec, t0, t1):
                m = (tt >= t0 - 1e-15) & (tt <= t1 + 1e-15)
                return float(np.trapezoid(np.asarray(plot[vec].real, float)[m], tt[m]))
            T, n = 1.0 / pt["f"], int(b["periods"])
            per = ((n + 0.25) * T, (n + 1.25) * T)            # one period around the measured cycle
            vh = pt["vin"] + vctl
            hand = {"vh": -q("i(vvh)", *per) * vh / eta,
                    "vrep": q("i(vvrm)", *per) * vh / eta,     # vvrm's + side is the buffer: into the cell
                    "vdd_ctl": -q("i(vvctl)", *per) * vctl,
                    "vin": -q("i(vvin)", *per) * pt["vin"],
                    "en": -q("i(ven)", (n + 0.5) * T, (n + 1) * T) * vctl}
            got = t[netlist]
            for k, v in hand.items():
                assert abs(got["e_split"][k] - v) <= max(0.02 * abs(v), 0.5e-15), \
                    (name, netlist, pt, k, got["e_split"][k], v)
            assert got["e_drive"] == pytest.approx(sum(hand.values()), rel=0.02), (name, netlist, pt)
            assert hand["en"] >= c_wire * vctl, (hand["en"], c_wire)
            assert hand["vh"] > 0 and hand["vdd_ctl"] > 0


def test_soa_on_every_transient(prim_runs):
    """Every transient of both cells, schematic and extracted, every point: no device past its rating."""
    vs = {name: _v(prim_runs[name], "soa") for name in THIN}
    for name, v in vs.items():
        REPORT.append(f"switch {name}: {v.line()}; {v.details[0] if v.details else ''}")
    bad = [f"{n}: {d}" for n, v in vs.items() if not v.ok for d in v.details]
    record_check("soa:switch", not bad, why="; ".join(bad[:3]))
    assert not bad, bad


def test_drive_loss_per_state(prim_runs, tmp_path):
    """The measured drive cost of every state beside the first milestone's budget, and the
    efficiency `nested size` then estimates at VIN 1.3 V, 200 uA."""
    per_kind = {k: {float(f): fig for f, fig in _v(prim_runs[f"switch_{k}"], "energy").figures["per_cycle"].items()}
                for k in ("single", "b2b")}
    for k, figs in per_kind.items():
        for f, fig in sorted(figs.items()):
            e = energy.cycle_energy(fig, fig["vin"], fig["vctl"], fig["vrep"])
            REPORT.append(f"switch {k}: at {f / 1e6:g} MHz, VIN {fig['vin']:g} V a cycle: q_vh {fig['q_vh'] * 1e15:.1f} fC, "
                          f"q_vctl {fig['q_vctl'] * 1e15:.1f} fC, q_vrep {fig['q_vrm'] * 1e15:.1f} fC, "
                          f"q_vin {fig['q_vin'] * 1e15:.2f} fC: {e * 1e15:.0f} fJ; static on/off from vh "
                          f"{fig['i_vh_on'] * 1e9:.2f} / {fig['i_vh_off'] * 1e9:.2f} nA")
    d = energy.drive_loss(per_kind, tmp_path)
    for s in d["states"]:
        REPORT.append(f"  state {s['state']:2d} CR {s['cr']:>5s} {s['f_sw'] / 1e6:4.0f} MHz: drive {s['p_drive_w'] * 1e6:7.1f} uW "
                      f"(budget {s['budget_w'] * 1e6:5.1f} uW: drivers 4.0 + gate charge {s['budget_gate_w'] * 1e6:.1f})"
                      + (f"; not measured: {', '.join(s['unmeasured'])}" if s["unmeasured"] else ""))
    e = d["efficiency"]
    REPORT.append(f"  efficiency at VIN {d['vin']:g} V, {d['il'] * 1e6:g} uA: {e['eta'] * 100:.1f} % with the measured "
                  f"drive (state {e['state']}); {e['eta_budget'] * 100:.1f} % with the budget")
    over = [s for s in d["states"] if s["p_drive_w"] > s["budget_w"]]
    worst = max(d["states"], key=lambda s: s["p_drive_w"] / s["budget_w"])
    # the drive cost is the efficiency row's business: it stands on the unmet list (brief.toml
    # row_efficiency_peak needs it) while any state's drive exceeds the first milestone's budget
    record_check("drive_loss_within_budget", not over,
                 why=(f"{len(over)} of {len(d['states'])} states over the budget; worst state {worst['state']}: "
                      f"{worst['p_drive_w'] * 1e6:.0f} uW against {worst['budget_w'] * 1e6:.1f} uW; efficiency "
                      f"estimate {e['eta'] * 100:.1f} % at VIN {d['vin']:g} V, {d['il'] * 1e6:g} uA") if over else "")
    # independent: a state's loss recomputed by hand from the cells' energy a cycle, its toggled
    # positions and f_SW (the static part is pW: left out here)
    s0 = d["states"][0]
    e1 = energy.cycle_energy(per_kind["single"][min(per_kind["single"])], 1.3, 1.0,
                             per_kind["single"][min(per_kind["single"])]["vrep"])
    assert all(s["p_drive_w"] > 0 for s in d["states"])
    assert s0["p_drive_w"] > 0.5 * 8 * s0["toggled"] * e1 * s0["f_sw"] * 0.5


# ---------------------------------------------------------------------------------------------
# the gates' cases just past each limit, each side and kind


def _run(r_on, t_on=1e-9, t_off=1e-9, e_drive=1e-15):
    return {"r_on": r_on, "t_on": t_on, "t_off": t_off, "e_drive": e_drive, "point": {"corner": "tt"}}


def test_gate_cases_just_past_each_limit():
    s = bench.spec()
    lo, hi = s.row("r_on").min, s.row("r_on").max
    tmax = s.row("t_on").max
    assert not gate_rows([_run(lo), _run(hi), _run(100, tmax, tmax)], None)[1]          # at the limits
    assert gate_rows([_run(lo * (1 - 1e-6))], None)[1]                                    # below min
    assert gate_rows([_run(hi * (1 + 1e-6))], None)[1]                                    # above max
    assert gate_rows([_run(100, tmax * (1 + 1e-6))], None)[1]                             # t_on late
    assert gate_rows([_run(100, 1e-9, tmax * (1 + 1e-6))], None)[1]                       # t_off late
    assert gate_rows([_run(100)], {"r_on": [100, hi * (1 + 1e-6)]})[1]                    # an MC sample
    assert gate_rows([_run(100)], {"r_on": [lo * (1 - 1e-6)]})[1]
    assert gate_rows([_run(math.nan)], None)[1]                                           # a lost figure


def test_gate_cases_e_drive():
    """e_drive's gate: at its max passes, one part in a million over fails, a NaN fails, a run that
    holds no e_drive fails (and says so), a run set with no runs fails; the other rows untouched."""
    emax = bench.spec().row("e_drive").max
    assert not gate_rows([_run(100, e_drive=emax)], None)[1]                              # at the limit
    assert not gate_rows([_run(100, e_drive=emax * (1 - 1e-6))], None)[1]                 # just inside
    over = gate_rows([_run(100, e_drive=emax * (1 + 1e-6))], None)[1]                     # just over
    assert over and all(d.startswith("e_drive = ") for d in over), over
    assert gate_rows([_run(100, e_drive=math.nan)], None)[1]                              # NaN
    run = _run(100)
    del run["e_drive"]
    lost = gate_rows([run], None)[1]                                                      # key removed
    assert lost and lost[0] == f"e_drive: no figure at {run['point']}", lost
    assert gate_rows([_run(100, e_drive=None)], None)[1]                                  # garbled
    assert gate_rows([_run(100, e_drive="9e-15")], None)[1]
    assert any(d.startswith("e_drive") for d in gate_rows([], None)[1])                  # nothing measured
    # the worst over points is the one gated (a miss at one point of several)
    figs, probs = gate_rows([_run(100, e_drive=emax / 2), _run(100, e_drive=emax * 1.5)], None)
    assert figs["e_drive"]["max"] == emax * 1.5 and len(probs) == 1


def test_e_drive_split_counts_every_supply():
    """The energy a cycle from the charges, by hand: each supply at its source, vh's and the replica's
    over the rail's efficiency (read here from the drive_rail spec itself, not through energy.py); a
    charge the run did not record is refused, and the rail's reference garbled or removed is refused."""
    from nested_ratio.errors import FlowStepFailed
    from nested_ratio.spec import load as load_spec
    eta = load_spec("drive_rail").row("efficiency_rated").min / 100
    assert energy.rail_efficiency() == pytest.approx(eta, rel=1e-12)
    q = {"q_vh": 455e-15, "q_vrm": 20e-15, "q_vctl": 22e-15, "q_vin": -0.5e-15, "q_en": 150e-15}
    split = energy.e_drive_split(q, 1.3, 1.0, eta)
    hand = (455 + 20) * 2.3 / eta + 22 * 1.0 - 0.5 * 1.3 + 150 * 1.0
    assert sum(split.values()) * 1e15 == pytest.approx(hand, rel=1e-9)
    assert split["vh"] == pytest.approx(455e-15 * 2.3 / eta) and split["en"] == pytest.approx(150e-15)
    for k in q:
        with pytest.raises(FlowStepFailed, match=k):
            energy.e_drive_split({x: v for x, v in q.items() if x != k}, 1.3, 1.0, eta)


@pytest.mark.parametrize("ref", ["", "drive_rail efficiency_rated", "drive_rail: no_such_row", "drive_rail: vrep",
                                 "no_block: efficiency_rated", None])
def test_rail_efficiency_refused_when_garbled(ref, monkeypatch):
    """The row rail_efficiency names, garbled, removed, not a row or not a floor in %: refused (vh's
    charge cannot be counted without it)."""
    import dataclasses
    s = bench.spec()
    op = {k: v for k, v in s.operating.items() if k != "rail_efficiency"}
    if ref is not None:
        op["rail_efficiency"] = ref
    monkeypatch.setattr(bench, "spec", lambda: dataclasses.replace(s, operating=op))
    with pytest.raises(NestedError):
        energy.rail_efficiency()


def test_limits_are_the_sources(tmp_path):
    """r_on's window is the range `nested size` proves the state table over: its high case is the
    design's R_on target and its low case the sizing's low process case; t_on/t_off are at most a
    twelfth of the 20 MHz clock's half period."""
    from nested_ratio.blocks.rsc import sizing
    design = sizing.load_design()
    mos, mim = sizing.measured_figures(tmp_path, design)
    sz = sizing.size(sizing.load_from_spec(), design, mos, mim)
    s = bench.spec()
    assert s.row("r_on").max == design["switch"]["r_on"]
    assert abs(s.row("r_on").min - sz.r_on["low"]) < 1.0, sz.r_on
    half = 0.5 / design["clock"]["f_in"]
    assert s.row("t_on").max <= half / 12 + 1e-15 and s.row("t_off").max <= half / 12 + 1e-15
    record_check("switch_limits_are_the_sources", True)


def test_bench_decks_read_back(tmp_path):
    """Each point's deck holds the spec's corner, temperature, VIN, source voltage, replica and
    frequency (the settings the benches run at, read back from what ngspice reads)."""
    sch = tmp_path / "cell.sim.spice"
    sch.write_text(".subckt cellx a b en vdd_ctl vss vh vrep vin\nR1 a b 1k\n.ends cellx\n")
    op = bench.spec().operating
    for p in bench.points():
        d = tmp_path / p.tag()
        tl = bench.prepare(d, sch, "cellx", p, "read-back")
        text = (d / "settings.spice").read_text()
        assert re.search(rf"^\.temp {p.temp:g}$", text, re.M)
        lib = (d / "settings.spice").read_text().split("\n")
        assert any(ln.startswith(".lib") and ln.rstrip().endswith(f"{p.corner}_{p.rc}") for ln in lib), lib[:8]
        params = dict(re.findall(r"(\w+)=(\S+)", " ".join(ln for ln in lib if ln.startswith(".param"))))
        assert float(params["vin"]) == p.vin and abs(float(params["vs"]) - p.vin * p.vs_fraction) < 1e-6
        assert float(params["ibias"]) == op["replica"]["ibias"] and float(params["wrep"]) == op["replica"]["w"]
        assert abs(tl["period"] - 1 / p.f) < 1e-18
        # the rows run at the clock plan's highest f_sw, the brief's 20 MHz clock (their conditions)
        assert p.f == max(op["f_sw"]) == 20e6
        # the enable's wire: one capacitor from en to ground, of the spec's length x c_per_um
        wire = bench.spec().bench["en_wire"]
        caps = [ln.split() for ln in lib if ln[:1] in "Cc" and " en " in f" {ln} "]
        assert caps == [["Cenw", "en", "0", "{cenw}"]], caps
        assert float(params["cenw"]) == pytest.approx(wire["length"] * wire["c_per_um"], rel=1e-6)
        # the en charge's window is en's rise to its fall in the measured period
        assert tl["t_en_rise"] < tl["t_on50"] < tl["t_en_fall"] < tl["t_off50"]
        assert tl["t_en_fall"] - tl["t_en_rise"] == pytest.approx(0.5 / p.f, rel=1e-9)
    assert {p.corner for p in bench.points()} == {"tt", "ss", "ff", "sf", "fs"}
    assert {p.temp for p in bench.points()} == {-40.0, 27.0, 125.0}
    assert {p.vin for p in bench.points()} == set(op["vin"]) - {1.75} | {1.75}
    record_check("bench_spec_values:switch", True)


@pytest.mark.parametrize("garble", [None, {}, {"length": 694.94}, {"c_per_um": 1.9759e-16},
                                    {"length": 0.0, "c_per_um": 1.9759e-16},
                                    {"length": "694.94", "c_per_um": 1.9759e-16},
                                    {"length": math.nan, "c_per_um": 1.9759e-16}])
def test_en_wire_refused_when_garbled(garble, tmp_path, monkeypatch):
    """[bench.en_wire] removed, half there, zero, a string or NaN: no deck is written (a bench with no
    enable wire would read a smaller energy)."""
    import dataclasses
    s = bench.spec()
    b = {k: v for k, v in s.bench.items() if k != "en_wire"}
    if garble is not None:
        b["en_wire"] = garble
    monkeypatch.setattr(bench, "spec", lambda: dataclasses.replace(s, bench=b))
    sch = tmp_path / "cell.sim.spice"
    sch.write_text(".subckt cellx a b en vdd_ctl vss vh vrep vin\nR1 a b 1k\n.ends cellx\n")
    with pytest.raises(NestedError, match="en_wire"):
        bench.prepare(tmp_path / "run", sch, "cellx", bench.points()[0], "garbled")


def test_en_wire_is_its_source():
    """c_per_um is the kit's met3 figures for a wire of the stage's control track width between its two
    neighbours at the track spacing (area x width + 2 fringe + 2 sidewall / (spacing + offset)),
    recomputed here from the kit's Magic tech file (its first, nominal extraction style) and the
    rsc_stage layout's track width and pitch; the length is the longest control path of the stage
    (recorded in spec.toml's comment, measured on the stage's GDS), not shorter than its met2 track
    alone would be across the switch row."""
    from nested_ratio.blocks.rsc_stage import layout as stage
    from nested_ratio.kit import get_kit
    kit = get_kit()
    text = (kit.tech / "magic" / f"{kit.name}.tech").read_text()
    ext = text[text.index("\nextract"):]
    def first(kw):
        m = re.search(rf"^\s*{kw}\s+allm3\s+metal3\s+([0-9.]+)(?:\s+([0-9.]+))?\s*$", ext, re.M)
        assert m, kw
        return float(m.group(1)), float(m.group(2) or 0)
    area, _ = first("defaultareacap")
    perim, _ = first("defaultperimeter")
    side, off = first("defaultsidewall")
    space = stage.TRACK_PITCH - stage.TRACK_W
    per_um = (area * stage.TRACK_W + 2 * perim + 2 * side / (space + off)) * 1e-18
    wire = bench.spec().bench["en_wire"]
    assert wire["c_per_um"] == pytest.approx(per_um, rel=1e-3), (wire["c_per_um"], per_um)
    assert 100 < wire["length"] < 2000
    c = bench.en_wire_c()
    REPORT.append(f"switch e_drive: the enable's wire in the bench {c * 1e15:.1f} fF = {wire['length']:g} um x "
                  f"{wire['c_per_um'] * 1e18:.1f} aF/um (the kit's met3: area {area:g} aF/um2 x {stage.TRACK_W:g} um + "
                  f"2 x {perim:g} + 2 x {side:g} / ({space:g} + {off:g}) aF/um)")


def test_e_drive_limit_is_its_source():
    """The row's max is what the converter's efficiency budget gives: k (read from the row's source) times today's
    extracted cell energy a cycle at VIN min (the committed drive table, counted as energy.cycle_energy
    counts it: the ~1.1 pJ the source names), at one significant figure, and never above it. The same
    k of today's cell counted as the row counts it (vh and the replica at the rail's efficiency) is
    printed beside: the row is that much stricter than its own argument."""
    import json
    from nested_ratio.prims.switch import drive_table
    row = bench.spec().row("e_drive")
    m = re.search(r"\bk = ([0-9.eE+-]+)", row.source)
    assert m, row.source
    k = float(m.group(1))
    tab = json.loads(drive_table.COMMITTED.read_text())
    vmin = min(bench.spec().operating["vin"])
    vctl = bench.spec().operating["vctl"]
    pts = [p for pts in tab["points"].values() for p in pts if p["vin"] == vmin]
    assert len(pts) >= 2
    today = min(p["q_vh"] * (vmin + vctl) + p["q_vctl"] * vctl + p["q_vrm"] * p["vrep"] + p["q_vin"] * vmin
                for p in pts)
    assert 0.9e-12 < today < 1.3e-12, today         # the source's 1.1 pJ
    budget = k * today
    assert row.max == float(f"{budget:.0e}"), (row.max, budget)
    assert row.max <= budget and row.max > budget / 2
    eta = energy.rail_efficiency()
    counted = min(k * ((p["q_vh"] + p["q_vrm"]) * (vmin + vctl) / eta + p["q_vctl"] * vctl + p["q_vin"] * vmin)
                  for p in pts)
    REPORT.append(f"switch e_drive limit: k = {k:g} of today's cell {today * 1e12:.2f} pJ = {budget * 1e15:.1f} fJ "
                  f"-> max {row.max * 1e15:g} fJ; the same k counted as the row counts it (vh and vrep at the "
                  f"rail's {eta:.0%}, no enable) is {counted * 1e15:.1f} fJ")
    record_check("switch_e_drive_limit_is_its_source", True)


def test_bad_requests(tmp_path):
    """A schematic whose device the library does not draw, and a netlist without the bench's ports."""
    from nested_ratio.errors import FlowStepFailed
    from nested_ratio.prims.switch.driver import parse
    with pytest.raises(NestedError, match="does not draw"):
        parse("XM1 a b c d sky130_fd_pr__nfet_99v9 W=1 L=1\n")
    net = tmp_path / "x.sim.spice"
    net.write_text(".subckt cellx a b en vss\n.ends cellx\n")
    with pytest.raises(FlowStepFailed, match="ports"):
        bench.write_dut(net, "cellx", tmp_path)


# ---------------------------------------------------------------------------------------------
# planted faults on the schematic netlist: each caught by its gate

FAULTS = {c["name"]: c for c in tomllib.loads(CASES_FILE.read_text())["case"]}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_fault(fault, switch_fault_runs):
    case = FAULTS[fault]
    verdicts = switch_fault_runs[fault]
    record_case("switch_bench", fault, case, verdicts)
    for step in case.get("caught_by", []):
        assert not verdicts[step].ok, f"{fault}: {step} did not catch it"
    # a gate that fails on every run (e_drive misses at every point today) catches nothing by failing:
    # the fault must fail it for the reason its case names
    wrong = [f"{step} failed, but not for {words!r}" for step, words in case.get("because", {}).items()
             if words not in " | ".join(verdicts[step].details)]
    if wrong:                      # the case's record (record_case above) taken back: the last record wins
        from nested_ratio.spec import evidence
        evidence.record(f"case:switch_bench.{fault}", False, why="; ".join(wrong))
    assert not wrong, (fault, wrong, [verdicts[s].details[:3] for s in case.get("because", {})])
    for step in case.get("passes", []):
        assert verdicts[step].ok, f"{fault}: {step} did not pass: {verdicts[step].details}"


@pytest.fixture(scope="module")
def switch_fault_runs(tmp_path_factory):
    """Each fault of switch_bench_faults.toml through the bench at the CI points (schematic netlist)."""
    from concurrent.futures import ThreadPoolExecutor

    from nested_ratio.prims import catalog
    from nested_ratio.signoff.common import Verdict
    from nested_ratio.prims.switch.steps import jobs
    base = tmp_path_factory.mktemp("switch_faults")
    builds = catalog.builds()
    out = {}
    for name, case in FAULTS.items():
        c = catalog.make(builds[case["of"]], workdir=base / "units")
        nets = c.write_netlists(base / name)
        sim = nets["sim"]
        for dev, model in case.get("netlist", {}).get("model", {}).items():
            text, n = re.subn(rf"^({dev}\s.*?sky130_fd_pr__)\w+", rf"\g<1>{model}", sim.read_text(), flags=re.M)
            assert n == 1, f"{name}: no device {dev} in {sim}"
            sim.write_text(text)
        scale = case.get("bench", {}).get("replica_w_scale", 1.0)
        with ThreadPoolExecutor(jobs()) as ex:
            pts = [bench.points()[i] for i in case.get("points", range(len(bench.points())))]
            runs = list(ex.map(lambda p: bench.run_point(sim, c.name, p, base / name / p.tag(), replica_w_scale=scale),
                               pts))
        figs, problems = gate_rows(runs, None)
        soa_bad = [r["soa"]["line"] for r in runs if not r["soa"]["ok"]]
        out[name] = {"rows": Verdict("rows", c.name, not problems, details=problems, figures=figs),
                     "soa": Verdict("soa", c.name, not soa_bad, details=soa_bad)}
        REPORT.append(f"switch fault {name}: rows {'PASS' if not problems else 'FAIL'} "
                      f"({problems[0] if problems else 'R_on ' + format(figs['r_on']['min'], '.1f') + '..' + format(figs['r_on']['max'], '.1f')}); "
                      f"soa {'PASS' if not soa_bad else 'FAIL (' + soa_bad[0] + ')'}")
    return out
