"""rsc_noc, one stage's non-overlap generator and mode decoder: signed off (DRC both decks, LVS with
sizes, PEX, the geometry rules with the clock-shield rule), the pins on the outline where rsc_stage
takes them, every spec row on the extracted netlist at every condition of its table, the schematic
beside it at the typical one, ngspice against numpy, the decoder's table against the converter's
topology (blocks/rsc/topology.py MODES), the schematic against the layout's tables, the planted faults
of tests/cases/rsc_noc_faults.toml (the feedback RC removed, the phases swapped: netlists rewritten by
blocks/rsc_noc/faults.py, each run at the one condition and case that judges it; a layout short), and
each row's limits on both sides.

CI cost: one build folder, one ngspice thread a run, the runs on two workers (the REPORT line gives
the fixture's wall time)."""
from __future__ import annotations

import os

import re
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from patched import patched_gds
from conftest import (REPORT, check_row_limits, check_signed_off, early_value, judge_case, record_check,
                      report_verdict, starts_early)

from nested_ratio.blocks.rsc.topology import CELL_SWITCHES, MODES
from nested_ratio.blocks.rsc_noc import bench, faults, layout
from nested_ratio.errors import FlowStepFailed, NestedError
from nested_ratio.flow import Flow
from nested_ratio.spec import load as load_spec
from nested_ratio.spec.gate import agree, bench_conditions, condition_problems, gate

# NESTED_FULL=1: the bench's full form of conditions ([bench] conditions_full)
SPEC = load_spec("rsc_noc").full_form() if os.environ.get("NESTED_FULL") == "1" else load_spec("rsc_noc")
CASES_FILE = Path(__file__).parent / "cases" / "rsc_noc_faults.toml"
FAULTS = {c["name"]: c for c in tomllib.loads(CASES_FILE.read_text())["case"]}
JOBS = 2          # CI's two cores
MIN_ROWS = ("dead_time_rise", "dead_time_fall")


def _run(item):
    kind, net, corner, rc, temp, rundir, only = item
    fig = bench.run(net, corner, rc, temp, rundir, netlist_kind=kind, only=only)
    ind = bench.measure_raw(fig["raw"])
    return {"netlist": kind, "corner": corner, "rc": rc, "temp": temp, "bench": "tran", "wall_s": fig["wall_s"],
            "figures": {r.name: fig[r.name] for r in SPEC.rows}, "numpy": {r.name: ind[r.name] for r in SPEC.rows},
            "cases": fig["cases"], "numpy_cases": ind["cases"], "checks": fig["checks"]}


NETLIST_FAULTS = {"short_resistors": faults.short_resistors, "swap_phases": faults.swap_phases}


def _fault_netlist(name: str, case: dict, nets: dict, base: Path) -> tuple[str, Path]:
    """The netlist a netlist fault runs on: the one its case names (`of`), rewritten by the fault."""
    spec_ = dict(case["netlist"])
    kind = spec_.pop("of")
    (what,) = [k for k, v in spec_.items() if v]
    return kind, NETLIST_FAULTS[what](nets[kind], base / f"rsc_noc_{name}.{kind}.spice")


def _fault_spec(case: dict, kind: str):
    """The spec gate for a netlist fault: its one condition, on its one netlist."""
    one = dict(SPEC.bench, conditions=[list(case["condition"])], netlists=[kind], gated_netlist=kind)
    return type(SPEC)(SPEC.block, SPEC.title, SPEC.path, SPEC.rows, one)


@pytest.fixture(scope="module")
def noc(tmp_path_factory):
    return early_value("noc", tmp_path_factory)


@starts_early("noc", "rsc_noc")
def _noc_runs(base: Path) -> dict:
    """The clean block through gds, drc, lvs, pex, geometry; its bench on the extracted netlist at every
    condition (the short form: the fewest that reach each row's worst corner), on the schematic at the
    typical one (printed beside; the gate holds the extracted figures); each netlist fault of the cases
    file at the condition and cases that judge it; the spec gate on each. Also the planted layout
    fault through its steps. Every run on JOBS workers, one ngspice thread each."""
    w0 = time.perf_counter()
    fl = Flow("rsc_noc", base)
    v, pex = fl.signoff()
    sch = fl.schematic_netlist(lvs=False)
    conds = bench_conditions(SPEC)
    items = [("extracted", pex, *c, base / "sim", None) for c in conds]
    items += [("schematic", sch, "tt", "tt", 27.0, base / "sim", None)]
    bad = {}
    for name, c in FAULTS.items():
        if "netlist" in c:
            kind, net = _fault_netlist(name, c, {"extracted": pex, "schematic": sch}, base)
            bad[name] = len(items)
            items.append((kind, net, *c["condition"][:2], float(c["condition"][2]), base / f"sim_{name}",
                          c.get("cases")))
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        runs = list(ex.map(_run, items))
    clean = [r for i, r in enumerate(runs) if i not in bad.values()]
    v["spec"] = gate(SPEC, clean)
    fv, fruns = {}, {}
    for name, c in FAULTS.items():
        if "netlist" in c:
            r = runs[bad[name]]
            fruns[name] = r
            fv[name] = {"spec": gate(_fault_spec(c, r["netlist"]), [r])}
            continue
        gds = base / f"rsc_noc_{name}.gds"
        d = {"gds": patched_gds(fl, c["patch"], gds, base / f"patched_{name}")}
        for step in c["steps"]:
            if step == "lvs":
                d[step] = fl.lvs(gds, rundir=base / f"lvs_{name}")
            elif step == "drc":
                d[step] = fl.drc(gds, rundir=base / f"drc_{name}")
        fv[name] = d
    return {"flow": fl, "verdicts": v, "runs": clean, "fault_runs": fruns, "faults": fv,
            "wall_s": time.perf_counter() - w0, "pex": pex, "sch": sch}


# the cold conditions the table leaves out (analysis.md Sec. 5): where the standard-VT loop stops at
# vdd_ctl 0.95 V (tt, ss hh, sf hh) or its dead time passes 9 ns (ff hh, fs hh)
COLD = (("tt", "tt", -40.0), ("ss", "hh", -40.0), ("sf", "hh", -40.0), ("ff", "hh", -40.0), ("fs", "hh", -40.0))
COLD_CASES = [f"m{m.replace(':', '')}_v0p95" for m in SPEC.operating["modes"]]   # every mode at vdd_ctl 0.95 V


def test_the_cold_conditions_left_out_of_the_table_stand_on_the_unmet_list(noc, tmp_path):
    """The extracted netlist at the cold conditions analysis.md Sec. 5 reports outside the table, in
    every mode at vdd_ctl 0.95 V (where each of them fails): every row against its limit at each; a miss, or a run in which the bench finds no edge, is recorded as
    check:rsc_noc_cold_conditions (brief.toml cell_interleaved_units needs it) and printed. The test
    holds only that each condition ran or stopped with a clear error."""
    misses = []
    for c in COLD:
        try:
            r = _run(("extracted", noc["pex"], *c, tmp_path / "cold", COLD_CASES))
        except (FlowStepFailed, NestedError) as e:
            why = re.sub(r"\S*/", "", " ".join(str(e).split()))     # the message without its folders
            misses.append(f"{c[0]} {c[1]} {c[2]:g} C: no figures ({why[:160]})")
            continue
        for row in SPEC.rows:
            got = r["figures"][row.name]
            if not row.passes(got):
                misses.append(f"{c[0]} {c[1]} {c[2]:g} C: {row.name} {got:.4g} {row.unit}")
    for m in misses:
        REPORT.append(f"rsc_noc cold, outside the table: MISS {m}")
    record_check("rsc_noc_cold_conditions", not misses, why="; ".join(misses[:3]))


# --------------------------------------------------------------------------------------------- sign-off


def test_signoff_clean(noc):
    check_signed_off("rsc_noc", noc["verdicts"], len(layout.PINS), ("guard-ring violations", "shield violations"))


def test_pins_on_the_outline(tmp_path):
    """Fourteen met3 pins: clk, m31 and m32 alone on the bottom outline (in that order), the nine enables
    and the two supplies on the top (what rsc_stage wires: its tracks from one edge, the clock and the
    mode bits from the other)."""
    b = layout.build(tmp_path / "gen")
    rows, out = layout.pin_table(b)
    assert sorted(p for p, *_ in rows) == sorted(layout.PINS)
    for name, x, y, side in rows:
        assert b.pins[name][0] == "met3"
        assert y == pytest.approx(out.top if side == "top" else out.bottom, abs=1e-6), name
        assert out.left < x < out.right, name
    assert [n for n, *_, side in rows if side == "bottom"] == ["clk", "m31", "m32"]
    assert {n for n, *_, side in rows if side == "top"} == set(layout.OUTPUTS) | {"vss", "vdd_ctl"}
    REPORT.append(f"rsc_noc outline {out.width():.2f} x {out.height():.2f} um; pins " +
                  " ".join(f"{n}({x:g},{y:g})" for n, x, y, _ in rows))


# --------------------------------------------------------------------------------------------- the rows


def test_rows_at_every_condition(noc):
    v = noc["verdicts"]["spec"]
    report_verdict("rsc_noc", v)
    for d in v.details:
        REPORT.append(f"{'':28s}{d}")
    for line in bench.table(noc["runs"]):
        REPORT.append(line)
    REPORT.append(f"rsc_noc CI cost: {noc['wall_s']:.1f} s wall for the module's fixture")
    assert v.ok, [d for d in v.details if "MISS" in d]
    for r in noc["runs"]:
        if r["netlist"] == "extracted":
            for row in SPEC.rows:
                assert row.passes(r["figures"][row.name]), (row.name, r["corner"], r["temp"])


def test_runs_are_the_spec_conditions(noc):
    conds = bench_conditions(SPEC)
    got = {(r["corner"], r["rc"], float(r["temp"])) for r in noc["runs"] if r["netlist"] == "extracted"}
    assert got == set(conds)
    assert not condition_problems(conds)
    # the short form: typical and the two extremes that bind the dead times and the current; the full
    # form also the first plan's ss 125 C (analysis.md Sec. 3)
    asked = {("tt", 27.0), ("ff", -40.0), ("ff", 125.0)} | ({("ss", 125.0)} if os.environ.get("NESTED_FULL") == "1" else set())
    assert asked <= {(c, t) for c, _, t in conds}
    for r in noc["runs"]:
        assert {(c["mode"], c["vdd"]) for c in r["cases"].values()} == \
            {(m, float(x)) for m in SPEC.operating["modes"] for x in SPEC.operating["vdd"]}


def test_numpy_agrees_with_ngspice_on_every_figure(noc):
    for r in noc["runs"]:
        for row in SPEC.rows:
            assert agree(r["figures"][row.name], r["numpy"][row.name], abs_tol=row.agree_abs), (row.name, r["corner"])
        for n, c in r["cases"].items():
            o = r["numpy_cases"][n]
            for k, tol in (("dead_rise", 2e-11), ("dead_fall", 2e-11), ("overlap", 1e-12), ("i_vdd", None)):
                assert agree(c[k], o[k], abs_tol=tol), (r["corner"], n, k, c[k], o[k])


def test_the_checks_catch_a_swapped_edge_and_a_factor_of_two(noc):
    """From the typical run: a dead time read from the wrong pair of edges (the rising edge of one phase
    less the rising edge of the other), or the current halved, lands outside the agreement band."""
    r = next(x for x in noc["runs"] if x["netlist"] == "extracted" and x["corner"] == "tt")
    for row in SPEC.rows:
        val = r["figures"][row.name]
        if val:
            assert not agree(val, 2 * val, abs_tol=row.agree_abs), row.name
    half_period = 0.5 / SPEC.operating["f_sw"]
    for c in r["cases"].values():
        assert not agree(c["dead_rise"], half_period - c["dead_rise"], abs_tol=2e-11)


def test_the_enables_each_mode_leaves_off_stay_off(noc):
    for r in noc["runs"]:
        for c in r["checks"]:
            assert c["ok"], c["text"]


# --------------------------------------------------------------------------------------------- the decoder


def test_decoder_table_is_the_topologys():
    """Each mode's phase-1 and phase-2 positions (topology.MODES) are the enables the decoder turns on in
    that phase; every position of the cell has its enable."""
    assert sorted(f"en_{p}" for p in CELL_SWITCHES) == sorted(layout.OUTPUTS)
    for mode, (m31, m32) in SPEC.operating["modes"].items():
        on = bench.decode(m31, m32)
        p1, p2, _ = MODES[mode]
        assert {o for o, ph in on.items() if 1 in ph} == p1, mode
        assert {o for o, ph in on.items() if 2 in ph} == p2, mode
        assert not p1 & p2


# --------------------------------------------------------------------------------------------- faults and limits


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_each_fault_is_caught_as_the_cases_file_says(name, noc):
    judge_case("fault rsc_noc", "rsc_noc_faults", name, FAULTS[name], noc["faults"][name])
    run = noc["fault_runs"].get(name)
    if run is None:
        return
    f = run["figures"]
    REPORT.append(f"rsc_noc {name} ({run['netlist']}, {run['corner']} {run['rc']} {run['temp']:g}C, "
                  f"{', '.join(run['cases'])}): dead times {f['dead_time_rise'] * 1e9:.2f} / "
                  f"{f['dead_time_fall'] * 1e9:.2f} ns, overlap {f['overlap'] * 1e9:.2f} ns")
    for row in SPEC.rows:                          # numpy reads the fault's run as ngspice does
        assert agree(f[row.name], run["numpy"][row.name], abs_tol=row.agree_abs), (name, row.name)
    if name == "no_delay":
        assert all(not SPEC.row(n).passes(f[n]) for n in MIN_ROWS)
        assert f["overlap"] == 0.0                 # shorter, but still apart
    if name == "phases_swapped":
        # the phases overlap by about the dead time the clean block leaves at the same condition
        clean = next(r for r in noc["runs"] if r["netlist"] == run["netlist"]
                     and (r["corner"], r["rc"], r["temp"]) == (run["corner"], run["rc"], run["temp"]))
        case = next(iter(run["cases"]))
        c0, c1 = clean["cases"][case], run["cases"][case]
        dead = min(c0["dead_rise"], c0["dead_fall"])
        assert f["overlap"] > 0.5 * dead, (f["overlap"], dead)
        assert c1["dead_rise"] < 0 and c1["dead_fall"] < 0


@pytest.mark.parametrize("row", SPEC.rows, ids=lambda r: r.name)
def test_every_row_passes_at_its_limit_and_fails_just_past(row):
    check_row_limits(row)


def test_a_figure_just_past_a_limit_fails_the_gate(noc):
    """The gate on the real runs with one figure moved just past its limit, on each side: the shortest
    dead time 1 ps under 2.5 ns, the longest 1 ps over its max, an overlap of 1 ps, the current 1 nA over."""
    import copy
    r0 = next(x for x in noc["runs"] if x["netlist"] == "extracted" and x["corner"] == "tt")
    for name, value in (("dead_time_rise", SPEC.row("dead_time_rise").min - 1e-12),
                        ("dead_time_fall", SPEC.row("dead_time_fall").min - 1e-12),
                        ("dead_time_longest", SPEC.row("dead_time_longest").max + 1e-12),
                        ("overlap", 1e-12), ("supply_current", SPEC.row("supply_current").max + 1e-9)):
        runs = copy.deepcopy(noc["runs"])
        r = next(x for x in runs if x["netlist"] == "extracted" and x["corner"] == "tt")
        r["figures"][name] = r["numpy"][name] = value
        v = gate(SPEC, runs)
        assert not v.ok and any(f"MISS {name} " in d for d in v.details), (name, v.details)
    assert r0["figures"]["overlap"] == 0.0


def test_limits_are_their_sources():
    """The dead-time floor is analysis.md Sec. 2's 2.5 ns for both edges, and no longer than a half period."""
    assert SPEC.row("dead_time_rise").min == SPEC.row("dead_time_fall").min == 2.5e-9
    assert SPEC.row("dead_time_longest").max < 0.5 / SPEC.operating["f_sw"]
    assert SPEC.row("overlap").max == 0.0


NOC_TEXT = (".subckt rsc_noc a\nXRD1 h1 r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=40\n"
            "XRD2 h2 r2 vss sky130_fd_pr__res_xhigh_po_0p35 L=40\n"
            "XD1CN e1 h1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\nXD2CN e2 h2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
            "XD1BN r1 p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\nXD2BN r2 p2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
            "XOT1AN nt1 p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\nXOM1TAP nm1t p2 vdd_ctl vdd_ctl\n"
            "+ sky130_fd_pr__pfet_01v8 L=0.15 W=2\nXB1N p1 y1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"
            "Cp1 p1 h10 0.5f\nXH10 h10 q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n")


def test_the_fault_netlist_is_the_real_one_less_the_rc(tmp_path):
    net = tmp_path / "x.sim.spice"
    net.write_text(NOC_TEXT)
    out = faults.short_resistors(net, tmp_path / "y.sim.spice").read_text()
    live = [ln for ln in out.splitlines() if not ln.startswith("*")]
    assert not any(ln.startswith("XRD") for ln in live)
    assert "XD1CN e1 r1 vss" in out and "XD2CN e2 r2 vss" in out and "h10" in out


def test_swap_phases_drives_each_phase_from_the_other_side_of_the_latch(tmp_path):
    """The decoder's inputs move from p1 to r2 and from p2 to r1; the delays' drivers, the phase
    buffers, the wires' capacitors and everything outside the block stay. Schematic and extracted
    forms, a subcircuit of its own or flat in a parent under a prefix."""
    net = tmp_path / "x.spice"
    net.write_text(NOC_TEXT)
    out = faults.swap_phases(net, tmp_path / "y.spice").read_text()
    assert "XOT1AN nt1 r2 vss vss" in out and "XOM1TAP nm1t r1 vdd_ctl vdd_ctl" in out
    assert "XD1BN r1 p1 vss vss" in out and "XD2BN r2 p2 vss vss" in out and "XB1N p1 y1" in out
    assert "Cp1 p1 h10 0.5f" in out
    flat = tmp_path / "flat.spice"
    flat.write_text("* a parent\nXother p1 p1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n" + "\n".join(
        " ".join([f[0].replace("X", "Xx_noc/", 1)] + [x if x in ("vss", "vdd_ctl") or x.startswith(("sky130", "L=", "W="))
                                                       else f"x_noc/{x}" for x in f[1:]])
        for f in (ln.split() for ln in faults._lines(NOC_TEXT)) if f and f[0].startswith("X")) + "\n")
    out = faults.swap_phases(flat, tmp_path / "flat_y.spice").read_text()
    assert "Xx_noc/OT1AN x_noc/nt1 x_noc/r2 vss vss" in out and "Xx_noc/D1BN x_noc/r1 x_noc/p1" in out
    assert "Xother p1 p1 vss vss" in out                   # another block's p1 is not the NOC's
    with pytest.raises(FlowStepFailed):
        faults.swap_phases(tmp_path / "y.spice", tmp_path / "z.spice")    # no phase left to swap
    with pytest.raises(FlowStepFailed):
        bad = tmp_path / "bad.spice"
        bad.write_text(".subckt other a\nX1 a b c d sky130_fd_pr__nfet_01v8\n.ends\n")
        faults.swap_phases(bad, tmp_path / "bad_y.spice")


def test_the_fault_netlists_rewrite_the_real_ones(noc, tmp_path):
    """On the real netlists (xschem's and the extraction's): the swap moves the gates of the same
    twenty decoder devices in both (ten a phase), the short removes the two resistors."""
    for kind in ("sch", "pex"):
        src = noc[kind]
        before = faults._lines(src.read_text())
        after = faults.swap_phases(src, tmp_path / f"{kind}_swap.spice").read_text().splitlines()
        changed = [(a, b) for a, b in zip(before, after) if a.split() != b.split()]
        assert len(after) == len(before) and len(changed) == 20, (kind, len(changed))
        assert all(a.split()[2] in ("p1", "p2") and b.split()[2] in ("r1", "r2") for a, b in changed)
        short = faults.short_resistors(src, tmp_path / f"{kind}_short.spice").read_text().splitlines()
        assert sum("__res_" in ln for ln in short if not ln.startswith("*")) == 0
        assert not any(n in ln.split() for ln in short if not ln.startswith("*") for n in ("h1", "h2"))


def test_the_schematic_is_drawn_from_the_layouts_tables():
    """rsc_noc.sch is layout.schematic_text() of its own header (every device, size and net from
    layout.circuit()): a size changed in one and not the other shows here before LVS."""
    text = layout.SCH.read_text()
    assert text == layout.schematic_text(layout.schematic_header(text))
