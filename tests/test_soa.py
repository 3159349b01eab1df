"""The SOA sign-off step (nested_ratio/signoff/soa.py): its ratings table against the kit, the netlist
flattening (our nested subcircuits and Magic's flat extraction), and its limit cases
(tests/cases/soa_cases.toml) in one short ngspice transient: at each rating it passes, 10 mV past it
(either polarity) it fails, naming the device, the pair and the time."""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from conftest import REPORT, record_case

from nested_ratio.bench.ngspice import RawPlot, read_raw, run_deck
from nested_ratio.errors import FlowStepFailed
from nested_ratio.kit import get_kit
from nested_ratio.kit.devices import DEVICES
from nested_ratio.kit.models import library_line
from nested_ratio.signoff import soa

CASES_FILE = Path(__file__).parent / "cases" / "soa_cases.toml"
CASES_TOML = tomllib.loads(CASES_FILE.read_text())
BENCH = CASES_TOML["bench"]
CASES = {c["name"]: c for c in CASES_TOML["case"]}
R = soa.load_ratings()


# --------------------------------------------------------------------------------------------
# the ratings table

def _kit_subckt_pins(model: str) -> list[str]:
    """The pins of the kit's `.subckt <model>` line, from the combined library's own files."""
    folder = get_kit().tech / "combined" / "continuous"
    for f in sorted(folder.glob("*.spice")):
        m = re.search(rf"^\.subckt\s+{re.escape(model)}\s+(.*)$", f.read_text(errors="replace"), re.M | re.I)
        if m:
            return [t.lower() for t in m.group(1).split() if "=" not in t]
    raise AssertionError(f"the kit defines no .subckt {model}")


def test_ratings_cover_the_devices_the_library_draws_transistors_and_mim_with():
    want = {n for n, d in DEVICES.items() if d.kind in ("mos", "mim")}
    assert {r.device for r in R.devices.values()} == want


@pytest.mark.parametrize("model", sorted(R.devices))
def test_ratings_terminals_are_the_kits_and_every_figure_has_a_source(model):
    r = R.devices[model]
    assert list(r.terminals) == _kit_subckt_pins(model)
    for p, v in r.max_v.items():
        assert v > 0 and r.source[p].strip(), (model, p)
    assert "$PDK_ROOT" in r.source["terminals"]


@pytest.mark.parametrize("model", sorted(m for m in R.devices if R.devices[m].kind == "mos"))
def test_mos_ratings_are_the_ones_its_name_carries(model):
    """The figures read back from the device's name: 01v8 = 1.8 V on every pair (the brief: more
    than 1.8 V across any two terminals needs the thick device); g5v0d10v5 = gate 5.0 V (gs, gb),
    drain 10.5 V (ds, db)."""
    r = R.devices[model]

    def volts(code: str) -> float:
        a, b = re.fullmatch(r"(\d+)v(\d+)", code).groups()
        return float(f"{int(a)}.{b}")
    m = re.search(r"_g(\d+v\d+)d(\d+v\d+)$", r.device)
    if m:
        gate, drain = volts(m.group(1)), volts(m.group(2))
        assert r.max_v == {"gs": gate, "gb": gate, "ds": drain, "db": drain}
    else:
        v = volts(re.search(r"_(\d+v\d+)", r.device).group(1))
        pairs = {a + b for i, a in enumerate("dgsb") for b in "dgsb"[i + 1:]}   # all six
        assert {"".join(sorted(p)) for p in r.max_v} == {"".join(sorted(p)) for p in pairs}
        assert set(r.max_v.values()) == {v}


def test_mim_rating_names_its_source_and_spans_the_plates():
    r = R.by_device("cap_mim_m3_1")
    assert r.pairs == {"c0c1": ("c0", "c1")}
    assert "cap_mim" in r.source["c0c1"] and "index.rst" in r.source["c0c1"]


def test_no_rating_is_typed_in_the_step():
    """The figures live in ratings.toml only: the step's code holds none of them."""
    text = Path(soa.__file__).read_text()
    # each figure as a voltage would be written (1.8, 5.0, 10.5, 5, ...), integers of a count aside
    figures = {f"{v:.1f}" for r in R.devices.values() for v in r.max_v.values()}
    figures |= {f"{v:g}" for r in R.devices.values() for v in r.max_v.values() if v != int(v)}
    code = "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("#"))
    assert not [f for f in figures if re.search(rf"(?<![\w.]){re.escape(f)}(?![\w.])", code)]


# --------------------------------------------------------------------------------------------
# flattening the netlist as ngspice names the nodes

NESTED = """* a deck with our own nested subcircuits
.subckt leaf d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ m=1
XR1 d mid sub sky130_fd_pr__res_xhigh_po_0p35 L=10
.ends
.subckt mid a b vdd
Xl1 a b inner gnd leaf
XC1 inner 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Xp inner b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends
.global vdd
Xdut in out vdd mid
Xother in out vdd mid
.end
"""

MAGIC = """* NGSPICE file created from cell.ext - technology: sky130A
.subckt cell vin vout vss
X0 a_15_n1600.t7 a_1211_n1600.t0 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 vss.t2 sw.t0 a_1211_n1600.t2 vss.t1 sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
R0 vout.n0 vout.t1 21.8
Cp3 vout a_1211_n1600.t0 2.94344f
.ends
"""


def test_flatten_nested_subcircuits(tmp_path):
    net = tmp_path / "deck.cir"
    net.write_text(NESTED)
    devs, unrated = soa.devices_of(net, "xdut")
    got = {d.path: (d.model, d.nets) for d in devs}
    assert got == {
        "xdut.xl1.xm1": ("sky130_fd_pr__nfet_01v8", {"d": "in", "g": "out", "s": "xdut.inner", "b": "0"}),
        "xdut.xc1": ("sky130_fd_pr__cap_mim_m3_1", {"c0": "xdut.inner", "c1": "0"}),
        "xdut.xp": ("sky130_fd_pr__pfet_01v8", {"d": "xdut.inner", "g": "out", "s": "vdd", "b": "vdd"}),
    }
    assert unrated == [("xdut.xl1.xr1", "sky130_fd_pr__res_xhigh_po_0p35")]
    assert len(soa.devices_of(net)[0]) == 6          # no DUT: every device of the deck
    assert soa.saved_vectors(net, "xdut") == ["v(in)", "v(out)", "v(vdd)", "v(xdut.inner)"]
    with pytest.raises(FlowStepFailed, match="no instance xnone"):
        soa.devices_of(net, "xnone")


def test_flatten_magic_extraction_through_an_include(tmp_path):
    (tmp_path / "cell.pex.spice").write_text(MAGIC)
    deck = tmp_path / "bench.cir"
    deck.write_text(f"* bench\n.lib /nowhere/models.lib tt\n.include {tmp_path / 'cell.pex.spice'}\n"
                    "Xa in out 0 cell\n.control\nrun\n.endc\n.end\n")
    devs, _ = soa.devices_of(deck, "xa")
    assert {d.path: d.nets for d in devs} == {
        "xa.x0": {"c0": "xa.a_15_n1600.t7", "c1": "xa.a_1211_n1600.t0"},
        "xa.x3": {"d": "xa.vss.t2", "g": "xa.sw.t0", "s": "xa.a_1211_n1600.t2", "b": "xa.vss.t1"},
    }
    assert soa._cell_name(deck, "xa") == "cell"


def test_an_undefined_subcircuit_is_an_error(tmp_path):
    deck = tmp_path / "bench.cir"
    deck.write_text("* bench\nXa in out 0 cell\n.end\n")
    with pytest.raises(FlowStepFailed, match="does not define"):
        soa.devices_of(deck, "xa")


# --------------------------------------------------------------------------------------------
# the limit cases: one ngspice transient holding every case

def _case_volts(c: dict) -> dict[str, float]:
    """Each terminal's voltage at the peak: the pair's first terminal polarity * (rating + past), its
    second 0 V, the others a fraction of the first (the cases file's own)."""
    r = R.by_device(c["device"])
    a, b = r.pairs[c["pair"]]
    peak = c["polarity"] * (r.max_v[c["pair"]] + c["past_mv"] * 1e-3)
    return {t: peak if t == a else 0.0 if t == b else peak * BENCH["others_fraction"] for t in r.terminals}


def _deck(folder: Path) -> str:
    lines = ["* SOA limit cases (rendered by tests/test_soa.py from tests/cases/soa_cases.toml)",
             library_line(folder, BENCH["corner"], BENCH["rc"]), f".temp {BENCH['temp']}"]
    for dev in sorted({c["device"] for c in CASES.values()}):
        r, d = R.by_device(dev), DEVICES[dev]
        # the kit's smallest device: its size does not matter, every terminal is held by a source
        lines += [f".subckt soa_case_{dev} {' '.join(r.terminals)}",
                  f"Xdev {' '.join(r.terminals)} {r.model} W={d.wmin} L={d.lmin}", ".ends"]
    for name, c in CASES.items():
        nets = []
        for t, v in _case_volts(c).items():
            n = f"{name}_{t}"
            nets.append(n)
            lines.append(f"V{n} {n} 0 PWL(0 0 {BENCH['t_start']} 0 {BENCH['t_peak']} {v!r} {BENCH['t_end']} 0)")
        lines.append(f"X{name} {' '.join(nets)} soa_case_{c['device']}")
    lines += [".control",
              f"tran {BENCH['tstep']} {BENCH['tstop']}", "write soa_cases.raw",
              # a second, shorter plot in the same file: the scan takes every transient plot it holds
              "set appendwrite", f"tran {BENCH['tstep']} {BENCH['tstop_short']}", "write soa_cases.raw",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def cases_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("soa_cases")
    res = run_deck(_deck(folder), folder, "soa_cases")
    return {"deck": folder / "soa_cases.cir", "raw": res.raw, "plots": read_raw(res.raw)}


@pytest.fixture(scope="module")
def verdicts(cases_run):
    return {n: soa.soa_scan_plots(cases_run["deck"], cases_run["plots"], dut=f"x{n}") for n in CASES}


def test_the_cases_raw_holds_two_transient_plots(cases_run):
    plots = cases_run["plots"]
    assert [p.names[0] for p in plots] == ["time", "time"]
    assert plots[0].scale[-1] == pytest.approx(BENCH["tstop"]) and plots[1].scale[-1] == pytest.approx(BENCH["tstop_short"])
    # the peak is a time point of the long plot (a PWL corner), so the scan sees it whole
    assert np.isclose(plots[0].scale, BENCH["t_peak"], rtol=0, atol=1e-15).any()


@pytest.mark.parametrize("name", sorted(CASES))
def test_limit_case_is_judged_as_the_cases_file_says(name, verdicts):
    c, v = CASES[name], verdicts[name]
    record_case("soa", name, c, {"soa": v})
    r = R.by_device(c["device"])
    limit = r.max_v[c["pair"]]
    path = f"x{name}.xdev"
    REPORT.append(f"limit soa {name:20s} {'caught' if 'caught_by' in c else 'passes'}: "
                  f"{'YES' if v.ok == ('passes' in c) else 'NO'} -- {v.line()}")
    assert v.step == "soa" and v.cell == f"soa_case_{c['device']}" and v.counts["devices"] == 1
    worst = v.figures[c["device"]]
    # the worst pair of the device is the case's pair, at the case's voltage and the peak's time
    assert worst["device"] == path and worst["pair"] == c["pair"]
    assert worst["v"] == pytest.approx(c["polarity"] * (limit + c["past_mv"] * 1e-3), abs=1e-9)
    assert worst["t"] == pytest.approx(BENCH["t_peak"], abs=1e-15)
    if "passes" in c:
        assert v.ok, v.details
        assert v.figures["over"] == [] and worst["margin_v"] == pytest.approx(0, abs=1e-9)
    else:
        assert not v.ok
        assert [o["pair"] for o in v.figures["over"]] == [c["pair"]]
        assert worst["margin_v"] == pytest.approx(-c["past_mv"] * 1e-3, abs=1e-9)
        line = v.details[0]
        assert line.startswith(f"{path} {c['device']}: |V_{c['pair'].upper()}| = ")
        assert f"> {limit:g} V" in line and "at t = 2 ns" in line and "also over" not in line


def test_the_whole_raw_file_is_scanned_every_plot(cases_run):
    """The short plot alone stops half way up the ramp and passes; the file (both plots) fails, and
    names the plot the excursion is in."""
    name = next(n for n, c in CASES.items() if "caught_by" in c)
    short = soa.soa_scan_plots(cases_run["deck"], cases_run["plots"][1:], dut=f"x{name}")
    assert short.ok
    whole = soa.soa_scan(cases_run["deck"], cases_run["raw"], dut=f"x{name}")
    assert not whole.ok and "in plot 1 (" in whole.details[0]


def test_a_terminal_missing_from_the_raw_file_is_an_error(cases_run):
    name = next(iter(CASES))
    p = cases_run["plots"][0]
    gone = f"v({name}_g)"
    keep = [k for k, n in enumerate(p.names) if n != gone]
    partial = RawPlot(p.plotname, [p.names[k] for k in keep], p.data[:, keep])
    with pytest.raises(FlowStepFailed, match=re.escape(gone)):
        soa.soa_scan_plots(cases_run["deck"], [partial], dut=f"x{name}")


def test_a_raw_file_without_a_transient_is_an_error(cases_run):
    p = cases_run["plots"][0]
    op = RawPlot("Operating Point", ["v(x)"], p.data[:1, :1])
    with pytest.raises(FlowStepFailed, match="no transient plot"):
        soa.soa_scan_plots(cases_run["deck"], [op], dut=f"x{next(iter(CASES))}")


def test_several_duts_and_runs_merge(verdicts):
    """One verdict over several runs: failed when one is; the devices over their ratings by run."""
    ok_name = next(n for n, c in CASES.items() if "passes" in c)
    bad_name = next(n for n, c in CASES.items() if "caught_by" in c)
    recs = [(ok_name, soa.as_record(verdicts[ok_name])), (bad_name, soa.as_record(verdicts[bad_name]))]
    m = soa.merge(recs, "cases")
    assert not m.ok and m.counts["runs failed"] == 1 and m.counts["over rating"] == 1
    assert any(d.startswith(f"[{bad_name}] x{bad_name}.xdev") for d in m.details)
    assert soa.merge(recs[:1], "cases").ok
    assert not soa.merge([], "cases").ok
