"""The digital path proved on a 4-bit test counter (tests/cases/counter4.v): Yosys maps it onto the
library's own cells only; Icarus on the RTL, XSPICE on the mapped gates (delays from the Liberty) and
ngspice on the cells' transistors agree cycle by cycle; the SDC carries spec.toml's values; OpenSTA's
setup and hold slack and its max_transition / max_capacitance violations meet spec.toml's rows; and
each gate fails just past its limit: a clock period just under the shortest that meets setup, a
max_transition (max_capacitance) limit just under the largest transition (load) seen, a gate of the
mapped netlist swapped for another, an instance's rise and fall delays exchanged.

The Liberty files: the committed ones (nested_ratio/views/liberty/lib; tests/test_liberty.py holds the
typical one equal to this run's characterisation and checks them independently)."""
from __future__ import annotations

import json
import math
import os
import re
import shlex
import tomllib
from pathlib import Path

import numpy as np
import pytest
from conftest import REPORT, record_check, report_verdict
from scipy.interpolate import RegularGridInterpolator

from nested_ratio.digital import config, flow, icarus, liberty, netlist, sdc, sta, stimulus, synth, xspice
from nested_ratio.errors import FlowStepFailed, NestedError, ToolMissing
from nested_ratio.prims.stdcell import cells as stdcells

CASES = Path(__file__).parent / "cases"
VERILOG = CASES / "counter4.v"
VECTORS = CASES / "counter4_vectors.toml"
TOP = "counter4"
SPEC_TOML = Path(stdcells.__file__).with_name("spec.toml")
EPS_NS = 0.01        # just past a time limit
EPS_PF = 1e-4        # just past a capacitance limit


def _lib_dir() -> Path:
    from nested_ratio.views.liberty import COMMITTED
    return COMMITTED


@pytest.fixture(scope="module")
def lib_dir() -> Path:
    d = _lib_dir()
    spec = config.load()
    missing = []
    for c in (spec.typical, spec.setup_corner, spec.hold_corner):
        try:
            sta.liberty_file(d, c)
        except NestedError as e:
            missing.append(str(e))
    if missing:
        pytest.fail("the digital path needs the Liberty of the typical, setup and hold corners "
                    f"({d}): " + "; ".join(missing))
    return d


@pytest.fixture(scope="module")
def flows(lib_dir, tmp_path_factory):
    """Both designs through the path, side by side (each flow runs its transistor-level simulation
    beside its other steps: two ngspice processes at most)."""
    from concurrent.futures import ThreadPoolExecutor
    jobs = {"counter4": (VERILOG, TOP, VECTORS),
            "cell_tour": (CASES / "cell_tour.v", "cell_tour", CASES / "cell_tour_vectors.toml")}
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = {k: ex.submit(flow.run, v, t, vec, lib_dir, tmp_path_factory.mktemp(f"digital_{k}"))
                for k, (v, t, vec) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


@pytest.fixture(scope="module")
def run(flows):
    return flows["counter4"]


@pytest.fixture(scope="module")
def tour(flows):
    return flows["cell_tour"]


def _spec_raw() -> dict:
    return tomllib.loads(SPEC_TOML.read_text())


# --------------------------------------------------------------------------------------------- mapping


def test_mapping_uses_only_the_library_cells(run):
    counts = run.synth.counts
    ours = set(stdcells.names())
    REPORT.append(f"{'digital counter4':28s} mapped: " + ", ".join(f"{c} {n}" for c, n in counts.items())
                  + f" ({sum(counts.values())} cells, area {synth.stat_area(run.synth.log)})")
    assert counts and set(counts) <= ours, counts
    assert "fill_x1" not in counts
    assert counts.get("dffr_x1") == 4, counts        # four bits, asynchronous reset to 0
    # the netlist STA reads and the JSON the simulations read are the same instances
    text = run.synth.verilog.read_text()
    for inst in run.synth.netlist.instances:
        assert re.search(rf"^\s*{inst.cell}\s+{re.escape(inst.name)}\s*\(", text, re.M), inst.name
    record_check("digital_mapping:counter4", True, "Yosys maps counter4 onto the library's cells only",
                 counts=counts)


def test_a_foreign_cell_in_the_mapping_is_refused(lib_dir, tmp_path):
    v = tmp_path / "foreign.v"
    v.write_text("(* blackbox *) module buf_foreign (input A, output Y); endmodule\n"
                 "module top (input a, output y); buf_foreign u (.A(a), .Y(y)); endmodule\n")
    with pytest.raises(FlowStepFailed, match="buf_foreign"):
        synth.synthesise(v, "top", sta.liberty_file(lib_dir, config.load().typical), tmp_path / "syn")


def test_a_missing_tool_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    spec = config.load()
    with pytest.raises(ToolMissing, match="yosys"):
        synth.synthesise(VERILOG, TOP, VERILOG, tmp_path / "s")
    with pytest.raises(ToolMissing, match="iverilog"):
        icarus.run_rtl(VERILOG, stimulus.load(VECTORS, spec), [], tmp_path / "i")
    with pytest.raises(ToolMissing, match="'sta'"):
        sta.run(VERILOG, TOP, VERILOG, VERILOG, tmp_path / "t", "setup", spec.setup_corner)


# --------------------------------------------------------------------------------------------- simulations


def test_three_simulations_agree_cycle_by_cycle(run):
    a = run.agreement
    rtl = run.rtl.trace
    q = [int(c["q"], 2) for c in rtl]
    carry = [c["carry"] for c in rtl]
    # the stimulus exercises what it claims: a wrap with carry, a hold, a reset between counts
    en = [run.stim.value(k, "en") for k in range(run.stim.cycles)]
    rst = [run.stim.value(k, "rst_n") for k in range(run.stim.cycles)]
    assert run.stim.cycles >= 40
    assert "1" in carry and 15 in q and any(q[k] == 0 and q[k - 1] == 15 for k in range(1, len(q)))
    assert any(rst[k] == 0 and q[k - 1] > 0 for k in range(1, len(q))), "no reset mid-run"
    assert any(en[k - 1] == 0 and q[k] == q[k - 1] > 0 for k in range(1, len(q))), "no hold"
    REPORT.append(f"{'digital counter4':28s} RTL / XSPICE / transistor: {a.cycles} cycles, "
                  f"{len(a.mismatches)} mismatches (first: {a.first()}); transistor run {run.tran.wall:.1f} s")
    record_check("digital_path_counter", a.ok,
                 "Icarus (RTL), XSPICE (Liberty delays) and ngspice (transistors, tt 27 C) agree on q and carry",
                 cycles=a.cycles, mismatches=len(a.mismatches), first=a.first())
    assert a.ok, a.mismatches[:5]
    for name, tr in (("xspice", run.xspice.trace), ("transistor", run.tran.trace)):
        assert [c["q"] for c in tr] == [c["q"] for c in rtl], name


def test_every_kind_of_cell_simulates_alike(tour):
    """The second design maps onto the mux, both flip-flops, a NOR and both tie cells: each XSPICE model
    kind (d_lut, d_dff with reset and with set, a gate, d_pullup, d_pulldown) against Icarus and the
    transistors."""
    kinds = {m.cell: m.model for m in tour.xspice.models.values()}
    assert {"mux2_x1", "dffr_x1", "dffs_x1", "tiehi", "tielo"} <= set(kinds), tour.synth.counts
    assert (kinds["mux2_x1"], kinds["tiehi"], kinds["tielo"]) == ("d_lut", "d_pullup", "d_pulldown"), kinds
    a = tour.agreement
    REPORT.append(f"{'digital cell_tour':28s} mapped: " + ", ".join(f"{c} {n}" for c, n in tour.synth.counts.items())
                  + f"; RTL / XSPICE / transistor: {a.cycles} cycles, {len(a.mismatches)} mismatches; "
                  + tour.verdict.line())
    record_check("digital_path_cell_tour", a.ok, "mux, both flip-flops and the tie cells simulate alike in "
                 "Icarus, XSPICE and ngspice", cycles=a.cycles, mismatches=len(a.mismatches), first=a.first())
    assert a.ok, a.mismatches[:5]


def _models(deck: str) -> dict[str, tuple[str, dict]]:
    out = {}
    for m in re.finditer(r"^\.model m(\S+) (\w+)\((.*)\)\s*$", deck, re.M):
        params = dict(re.findall(r'(\w+)=("[^"]*"|\S+)', m.group(3)))
        out[m.group(1)] = (m.group(2), params)
    return out


def _independent_delays(json_path: Path, lib_path: Path) -> dict[str, dict[str, float]]:
    """Each instance's delays in s as its output sees them (rise, fall; a flip-flop's clock-to-Q and its
    reset or set), computed here: the load from the JSON's connections and the Liberty's pin
    capacitances, the tables interpolated by scipy, spec.toml read with tomllib."""
    raw = _spec_raw()
    tr_in = raw["sdc"]["input_transition_ns"]
    tr_clk = raw["sdc"]["clock_transition_ns"]
    c_out = raw["sdc"]["output_load_pf"]
    top = liberty.parse(lib_path.read_text(), lib_path)
    assert top.attrs.get("time_unit") == "1ns" and top.attrs.get("capacitive_load_unit") == ["1", "pf"], \
        "this check reads a Liberty in ns and pF"
    templates = {t.args[0]: t.attrs for t in top.sub("lu_table_template")}
    lcells = {c.args[0]: c for c in top.sub("cell")}

    def cap(cell, pin):
        p = next(p for p in lcells[cell].sub("pin") if p.args[0] == pin)
        return max(float(p.attrs[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance") if k in p.attrs)

    def lookup(g, tr, load):
        t = templates[g.args[0]]
        axes = {t["variable_1"]: [float(x) for x in g.attrs.get("index_1", t["index_1"])[0].split(",")],
                t["variable_2"]: [float(x) for x in g.attrs.get("index_2", t["index_2"])[0].split(",")]}
        vals = np.array([[float(x) for x in r.split(",")] for r in g.attrs["values"]])
        order = [t["variable_1"], t["variable_2"]]
        f = RegularGridInterpolator([axes[v] for v in order], vals, bounds_error=False, fill_value=None)
        pt = {"input_net_transition": tr, "total_output_net_capacitance": load}
        return float(f([[pt[v] for v in order]])[0])

    def worst(arcs, table, tr, ld):
        return max(lookup(next(g for g in t.groups if g.kind == table), tr, ld) for t in arcs) * 1e-9

    mod = json.loads(json_path.read_text())["modules"][TOP]
    out_bits = {b for p in mod["ports"].values() if p["direction"] == "output" for b in p["bits"]}
    load = {}
    for c in mod["cells"].values():
        for pin, bits in c["connections"].items():
            if c["port_directions"][pin] == "input":
                load[bits[0]] = load.get(bits[0], 0.0) + cap(c["type"], pin)
    res = {}
    for name, c in mod["cells"].items():
        cd = stdcells.cell(c["type"])
        out = cd.outputs[0]
        bit = c["connections"][out][0]
        ld = load.get(bit, 0.0) + (c_out if bit in out_bits else 0.0)
        timing = next(p for p in lcells[c["type"]].sub("pin") if p.args[0] == out).sub("timing")
        if cd.sequential:
            clk = [t for t in timing if t.attrs.get("timing_type") == "rising_edge"]
            d = {"rise": worst(clk, "cell_rise", tr_clk, ld), "fall": worst(clk, "cell_fall", tr_clk, ld)}
            clear = [t for t in timing if t.attrs.get("timing_type") == "clear"]
            if clear:
                d["reset"] = worst(clear, "cell_fall", tr_in, ld)
        else:
            comb = [t for t in timing if t.attrs.get("timing_type", "combinational") == "combinational"]
            d = {"rise": worst(comb, "cell_rise", tr_in, ld), "fall": worst(comb, "cell_fall", tr_in, ld)}
        res[xspice_name(name)] = d
    return res


def xspice_name(yosys_name: str) -> str:
    return netlist.spice_name(yosys_name)


def _delay_misses(deck: str, expected: dict) -> list[str]:
    """Each instance's delays as its .model line gives them (a d_dff's clock-to-Q is clk_delay plus
    rise_delay or fall_delay, its reset reset_delay plus fall_delay) against `expected`."""
    models = _models(deck)
    miss = []
    for inst, want in expected.items():
        _, p = models[inst]
        f = {k: float(v) for k, v in p.items() if k.endswith("_delay")}
        clk = f.get("clk_delay", 0.0)
        got = {"rise": clk + f["rise_delay"], "fall": clk + f["fall_delay"]}
        if "reset" in want:
            got["reset"] = f.get("reset_delay", float("nan")) + f["fall_delay"]
        for k, w in want.items():
            if not math.isclose(got[k], w, rel_tol=1e-5):
                miss.append(f"{inst} {k} {got[k]:.4g} s, the Liberty gives {w:.4g} s")
    return miss


def test_xspice_delays_are_the_liberty_s_and_a_swap_is_caught(run, tmp_path):
    expected = _independent_delays(run.synth.json, run.liberty["typical"])
    deck = run.xspice.deck.read_text()
    assert set(expected) == set(_models(deck))
    misses = _delay_misses(deck, expected)
    assert not misses, misses
    kinds = {run.xspice.models[i].cell: run.xspice.models[i].model for i in run.xspice.models}
    assert kinds.get("xor2_x1") == "d_xor" and kinds.get("dffr_x1") == "d_dff", kinds
    # a planted fault: one instance built with its rise and fall delays exchanged
    victim = next(i for i, d in sorted(expected.items()) if not math.isclose(d["rise"], d["fall"], rel_tol=1e-3))
    lib = liberty.read(run.liberty["typical"])
    spec = config.load()
    bad = xspice.run(run.synth.netlist, lib, spec, run.stim, tmp_path / "swap", swap_rise_fall=(victim,))
    swap_misses = _delay_misses(bad.deck.read_text(), expected)
    same_cycles = stimulus.compare({"rtl": run.rtl.trace, "xspice_swapped": bad.trace}).ok
    REPORT.append(f"{'digital counter4':28s} rise/fall swapped on {victim}: caught by the delay check "
                  f"({len(swap_misses)} misses); cycle comparison {'unchanged' if same_cycles else 'changed'} "
                  "(delays far below the 50 ns period)")
    record_check("digital_xspice_delays:counter4", bool(swap_misses) and not misses,
                 "every XSPICE delay is the Liberty's at its load; a rise/fall swap is caught",
                 instances=len(expected), swapped=victim, caught=len(swap_misses))
    assert swap_misses and all(m.startswith(victim) for m in swap_misses), swap_misses


def test_a_swapped_gate_is_caught_by_the_cycle_comparison(run, tmp_path):
    nl = run.synth.netlist
    victim = next(i for i in nl.instances if i.cell == "xor2_x1")
    other = next(c for c in stdcells.names() if c != victim.cell and set(stdcells.cell(c).pins) == set(victim.conns))
    faulty = netlist.with_cell(nl, victim.name, other)
    lib = liberty.read(run.liberty["typical"])
    bad = xspice.run(faulty, lib, config.load(), run.stim, tmp_path / "gate_fault")
    a = stimulus.compare({"rtl": run.rtl.trace, "xspice_fault": bad.trace})
    REPORT.append(f"{'digital counter4':28s} {victim.name} {victim.cell} -> {other}: "
                  f"{len(a.mismatches)} cycle mismatches (first: {a.first()})")
    record_check("digital_gate_fault:counter4", not a.ok, "a gate swapped in the mapped netlist changes the cycles",
                 instance=victim.name, cell=victim.cell, replaced_by=other, mismatches=len(a.mismatches))
    assert not a.ok


# --------------------------------------------------------------------------------------------- SDC, STA


def _sdc_commands(text: str) -> dict[str, list[list[str]]]:
    out: dict[str, list[list[str]]] = {}
    for ln in text.splitlines():
        if ln.strip() and not ln.lstrip().startswith("#"):
            tok = shlex.split(ln.replace("[", " [ ").replace("]", " ] "), posix=True)
            out.setdefault(tok[0], []).append(tok[1:])
    return out


def _opt(args: list[str], flag: str | None = None) -> float:
    if flag is None:
        return float(args[0])
    return float(args[args.index(flag) + 1])


def test_sdc_carries_spec_values(run):
    raw = _spec_raw()
    s, lib = raw["sdc"], raw["liberty"]
    period = 1e9 / raw["operating"]["f_clk"]
    cmd = _sdc_commands(run.sdc.read_text())
    got = {
        "period": _opt(cmd["create_clock"][0], "-period"),
        "uncertainty": _opt(cmd["set_clock_uncertainty"][0]),
        "clock_transition": _opt(cmd["set_clock_transition"][0]),
        "input_delay": _opt(cmd["set_input_delay"][0]),
        "output_delay": _opt(cmd["set_output_delay"][0]),
        "input_transition": _opt(cmd["set_input_transition"][0]),
        "load": _opt(cmd["set_load"][0]),
        "early": next(_opt(a, "-early") for a in cmd["set_timing_derate"] if "-early" in a),
        "late": next(_opt(a, "-late") for a in cmd["set_timing_derate"] if "-late" in a),
        "max_transition": _opt(cmd["set_max_transition"][0]),
        "max_capacitance": _opt(cmd["set_max_capacitance"][0]),
    }
    want = {
        "period": period, "uncertainty": s["clock_uncertainty_ns"], "clock_transition": s["clock_transition_ns"],
        "input_delay": s["input_delay_frac"] * period, "output_delay": s["output_delay_frac"] * period,
        "input_transition": s["input_transition_ns"], "load": s["output_load_pf"],
        "early": s["derate_early"], "late": s["derate_late"],
        "max_transition": lib["input_transition_ns"][-1], "max_capacitance": lib["output_load_pf"][-1],
    }
    bad = {k: (got[k], want[k]) for k in want if not math.isclose(got[k], want[k], rel_tol=1e-9)}
    clock_ports = cmd["create_clock"][0]
    ins = " ".join(cmd["set_input_delay"][0])
    ok = not bad and s["clock_port"] in clock_ports and s["clock_port"] not in ins.split("{")[-1]
    record_check("sdc_values:counter4", ok, "the SDC's clock, uncertainty, derates, delays and limits are spec.toml's",
                 **{k: got[k] for k in got})
    assert not bad, bad
    assert s["clock_port"] in clock_ports
    # the delays and transitions go on every input but the clock, and on every output
    assert re.search(r"get_ports \{rst_n en\}", ins) and "clk" not in ins.split("get_ports")[-1]
    assert "q carry" in " ".join(cmd["set_output_delay"][0])


def test_sta_meets_the_rows(run):
    v = run.verdict
    report_verdict("digital counter4", v)
    for d in v.details:
        REPORT.append(f"{'':28s}{d}")
    pin, slew = max(run.setup.largest_slew, run.hold.largest_slew, key=lambda x: x[1])
    REPORT.append(f"{'':28s}setup at {run.spec.setup_corner.tag()}, hold at {run.spec.hold_corner.tag()}; "
                  f"largest transition {slew:.4g} ns at {pin}")
    record_check("digital_sta:counter4", v.ok, "OpenSTA: setup and hold slack, max_transition and max_capacitance "
                 "held against spec.toml's rows", **v.figures)
    assert v.ok, v.details
    assert run.setup.worst_slack < run.spec.period_ns and run.hold.worst_slack > -run.spec.period_ns


def test_a_register_check_missing_from_the_liberty_fails_the_gate(run):
    """Without a flip-flop's setup (hold, recovery, removal) arcs OpenSTA times no path into it and
    warns of nothing: the gate names each missing arc and fails."""
    from dataclasses import replace
    lib = liberty.read(run.liberty["setup"])
    dff = lib.cell("dffr_x1")
    pins = dict(dff.pins)
    pins["D"] = replace(pins["D"], arcs=tuple(a for a in pins["D"].arcs if a.timing_type != "setup_rising"))
    cut = replace(lib, cells=dict(lib.cells, dffr_x1=replace(dff, pins=pins)))
    missing = sta.missing_checks(run.synth.netlist, cut)
    assert any("dffr_x1.D has no setup_rising check against CLK" in m for m in missing), missing
    v = sta.gate(run.spec, run.setup, run.hold, TOP, missing)
    assert not v.ok and any("setup_rising" in d for d in v.details)


def test_a_period_just_under_the_shortest_fails_setup(run, tmp_path):
    spec = run.spec
    nl = run.synth.netlist
    lib = run.liberty["setup"]
    p_min, runs = sta.min_period(nl, run.synth.verilog, lib, spec, tmp_path / "search", spec.setup_corner)
    res = {}
    for tag, P in (("under", p_min - EPS_NS), ("over", p_min + EPS_NS)):
        path, _ = sdc.write(spec, nl, tmp_path / f"{tag}.sdc", period_ns=P)
        rep = sta.run(run.synth.verilog, TOP, lib, path, tmp_path / tag, "setup", spec.setup_corner)
        res[tag] = (P, rep.worst_slack, sta.row_verdicts(spec, rep, run.hold)["setup_slack"])
    REPORT.append(f"{'digital counter4':28s} shortest period at {spec.setup_corner.tag()}: {p_min:.4f} ns "
                  f"(spec {spec.period_ns:g} ns, slack {run.setup.worst_slack:.4f} ns; {len(runs)} STA runs); "
                  f"{res['under'][0]:.4f} ns: slack {res['under'][1]:+.4f}, "
                  f"{res['over'][0]:.4f} ns: slack {res['over'][1]:+.4f}")
    ok = res["under"][1] < 0 and not res["under"][2] and res["over"][1] >= 0 and res["over"][2]
    record_check("digital_period_just_past:counter4", ok, "a period just under the shortest meeting setup fails "
                 "the gate, just over passes", p_min_ns=p_min, eps_ns=EPS_NS)
    assert res["under"][1] < 0 and not res["under"][2], res["under"]
    assert res["over"][1] >= 0 and res["over"][2], res["over"]


def test_limits_just_under_the_largest_seen_are_violated(run, tmp_path):
    spec = run.spec
    nl = run.synth.netlist
    lib = run.liberty["setup"]
    # the largest transition and load OpenSTA checked at this corner
    largest = run.setup.largest_slew[1]
    cap = run.setup.largest_cap[1]
    res = {}
    for tag, kw in (("tran_under", dict(max_transition_ns=largest - EPS_NS)),
                    ("tran_over", dict(max_transition_ns=largest + EPS_NS)),
                    ("cap_under", dict(max_capacitance_pf=cap - EPS_PF)),
                    ("cap_over", dict(max_capacitance_pf=cap + EPS_PF))):
        path, _ = sdc.write(spec, nl, tmp_path / f"{tag}.sdc", **kw)
        rep = sta.run(run.synth.verilog, TOP, lib, path, tmp_path / tag, "setup", spec.setup_corner)
        rows = sta.row_verdicts(spec, rep, run.hold)
        res[tag] = (rep, rows["max_transition_violations"] and rows["max_capacitance_violations"])
    REPORT.append(f"{'digital counter4':28s} largest transition {largest:.4g} ns: limit -{EPS_NS} ns gives "
                  f"{res['tran_under'][0].max_slew_violations} violation(s); largest load {cap:.4g} pF: "
                  f"limit -{EPS_PF} pF gives {res['cap_under'][0].max_cap_violations}")
    ok = (res["tran_under"][0].max_slew_violations > 0 and not res["tran_under"][1]
          and res["tran_over"][0].max_slew_violations == 0 and res["tran_over"][1]
          and res["cap_under"][0].max_cap_violations > 0 and not res["cap_under"][1]
          and res["cap_over"][0].max_cap_violations == 0 and res["cap_over"][1])
    record_check("digital_limits_just_past:counter4", ok, "a max_transition / max_capacitance limit just under the "
                 "largest seen is a violation that fails the gate", largest_transition_ns=largest, largest_cap_pf=cap)
    assert ok, {k: (r.max_slew_violations, r.max_cap_violations, g) for k, (r, g) in res.items()}



# --------------------------------------------------------------------------------------------- readers


LIB_PS_FF = """
library (units) {
  time_unit : "1ps" ;
  capacitive_load_unit (1, ff) ;
  lu_table_template (t2) { variable_1 : total_output_net_capacitance ; variable_2 : input_net_transition ;
    index_1 ("1, 3") ; index_2 ("100, 300") ; }
  cell (inv_x1) { area : 3 ;
    pin (A) { direction : input ; capacitance : 2.5 ; }
    pin (Y) { direction : output ; function : "!A" ;
      timing () { related_pin : "A" ; timing_sense : negative_unate ;
        cell_rise (t2) { values ("10, 30", \\
                                 "50, 70") ; }
        /* fall: one value everywhere */
        cell_fall (scalar) { values ("42") ; }
      }
    }
  }
}
"""


def test_liberty_reader_units_and_axes(tmp_path):
    p = tmp_path / "u.lib"
    p.write_text(LIB_PS_FF)
    lib = liberty.read(p)
    c = lib.cell("inv_x1")
    assert math.isclose(c.pins["A"].capacitance, 0.0025)           # 2.5 fF in pF
    arc = c.arc("Y", "A")
    # load first in the template: rows are loads (1, 3 fF), columns transitions (0.1, 0.3 ns)
    assert math.isclose(arc.delay("rise", transition=0.1, load=0.001), 0.010)
    assert math.isclose(arc.delay("rise", transition=0.3, load=0.003), 0.070)
    assert math.isclose(arc.delay("rise", transition=0.2, load=0.002), 0.040)
    assert math.isclose(arc.delay("fall", transition=3.0, load=1.0), 0.042)
    with pytest.raises(NestedError, match="no cell"):
        lib.cell("nand9")


def test_cells_netlist_is_connected_by_port_name(run):
    """An extraction's subcircuits list their ports in another order (and case): each instance is
    connected by name, and a port the instance lacks is an error."""
    from nested_ratio.digital import transistor
    nl = run.synth.netlist
    text = "\n".join(f".subckt {c} VGND {' '.join(reversed(stdcells.cell(c).pins))} vpwr\n.ends"
                     for c in {i.cell for i in nl.instances})
    ports = transistor.subckt_ports(text)
    lines = transistor.instance_lines(nl, ports, "vpwr", "0")
    for inst, line in zip(nl.instances, lines):
        names = list(reversed(stdcells.cell(inst.cell).pins))
        assert line.split()[1:-1] == ["0"] + [nl.net(inst.conns[p]) for p in names] + ["vpwr"], line
    bad = transistor.subckt_ports(text.replace("VGND", "VGND BODY", 1))
    with pytest.raises(NestedError, match="BODY"):
        transistor.instance_lines(nl, bad, "vpwr", "0")
