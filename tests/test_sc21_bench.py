"""sc21_unit: schematic netlisting, the tran_pair bench against its spec rows, numpy vs ngspice, faults.

Two transient runs are shared by the whole module (tt and the swap_phases fault, schematic netlist);
each loads the sky130 models once (~5 s) and simulates 30 periods (~2 s).
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from nested_ratio import schematic
from nested_ratio.bench.ngspice import parse_meas, read_raw, run_deck, spice_number
from nested_ratio.blocks.sc21_unit import bench
from nested_ratio.errors import FlowStepFailed, ToolMissing
from nested_ratio.kit.models import library_corner
from nested_ratio.spec import load
from nested_ratio.spec.gate import bench_conditions
from nested_ratio.spice import cards, subckt_pins

SPEC = load("sc21_unit")
B = SPEC.bench
ROWS = ("vout_avg", "vout_ripple_pp", "efficiency")

# the cell as the brief gives it: name -> (model, W, L, nf, m, (terminals in netlist order))
DEVICES = {
    "XS1": ("sky130_fd_pr__pfet_01v8", 8, 0.15, 1, 1, ("top", "sw_in_top_b", "vin", "vin")),
    "XS2": ("sky130_fd_pr__nfet_01v8", 8, 0.15, 1, 1, ("top", "sw_top_out", "vout", "vss")),
    "XS3": ("sky130_fd_pr__nfet_01v8", 8, 0.15, 1, 1, ("vout", "sw_bot_out", "bot", "vss")),
    "XS4": ("sky130_fd_pr__nfet_01v8", 4, 0.15, 1, 1, ("bot", "sw_bot_vss", "vss", "vss")),
}


def _params(tokens: list[str]) -> dict[str, str]:
    return dict(t.split("=", 1) for t in tokens if "=" in t)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("sc21_netlist")
    return {"lvs": schematic.netlist("sc21_unit", out, lvs=True),
            "sim": schematic.netlist("sc21_unit", out, lvs=False)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("sc21_runs")


# the typical condition of the table: device corner tt, RC corner tt, its temperature
TYPICAL = next(tuple(c) for c in B["conditions"] if tuple(c[:2]) == ("tt", "tt"))


@pytest.fixture(scope="module")
def tt(netlists, runs):
    return bench.run(netlists["sim"], *TYPICAL, runs)


@pytest.fixture(scope="module")
def swapped(netlists, runs):
    return bench.run(netlists["sim"], *TYPICAL, runs, swap_phases=True)


# --------------------------------------------------------------------------------------------
# netlisting

@pytest.mark.parametrize("kind", ["lvs", "sim"])
def test_netlist_has_the_five_devices(netlists, kind):
    path = netlists[kind]
    assert path.name == ("sc21_unit.spice" if kind == "lvs" else "sc21_unit.sim.spice")
    text = path.read_text()
    assert "IS MISSING" not in text
    assert subckt_pins(text, "sc21_unit") == list(bench.PINS)
    insts = {}
    for ln in cards(text):
        tok = ln.split()
        if tok and tok[0][0] in "XxMmCc" and not ln.startswith("*"):
            insts[tok[0]] = tok
    assert sorted(insts) == sorted([*DEVICES, "XC1"])
    for name, (model, w, l, nf, m, nodes) in DEVICES.items():
        tok = insts[name]
        assert tuple(tok[1:5]) == nodes, name
        assert tok[5] == model, name
        p = _params(tok[6:])
        assert float(p["W"]) == w and float(p["L"]) == l and int(p["nf"]) == nf and int(p["m"]) == m, name
    cap = insts["XC1"]
    assert cap[1:4] == ["top", "bot", "sky130_fd_pr__cap_mim_m3_1"]   # c0 top plate, c1 bottom plate
    p = _params(cap[4:])
    assert float(p["W"]) == 30 and float(p["L"]) == 30 and int(p["m"]) == 6


def test_netlist_missing_symbol_fails_and_leaves_nothing(tmp_path, monkeypatch):
    blocks = tmp_path / "blocks"
    (blocks / "sc21_unit").mkdir(parents=True)
    sch = (schematic.BLOCKS / "sc21_unit" / "sc21_unit.sch").read_text()
    (blocks / "sc21_unit" / "sc21_unit.sch").write_text(sch.replace("nfet_01v8.sym", "nfet_01v8_gone.sym"))
    monkeypatch.setattr(schematic, "BLOCKS", blocks)
    out = tmp_path / "out"
    with pytest.raises(FlowStepFailed, match="IS MISSING|Symbol not found"):
        schematic.netlist("sc21_unit", out, lvs=True)
    assert not (out / "sc21_unit.spice").exists()
    assert not [p for p in out.iterdir() if p.name.startswith(".sc21_unit")]


def test_netlist_without_xschem_is_tool_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolMissing, match="xschem"):
        schematic.netlist("sc21_unit", tmp_path, lvs=True)


# --------------------------------------------------------------------------------------------
# the bench against its rows

def test_tt_figures_within_spec_rows(tt):
    assert set(ROWS) <= set(tt)
    bad = {r: tt[r] for r in ROWS if not SPEC.row(r).passes(tt[r])}
    assert not bad, f"rows failing at tt: {bad} (limits: " + \
        ", ".join(f"{r} {SPEC.row(r).limit_text()}" for r in ROWS) + ")"
    folder = tt["rundir"]
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert tt["raw"].is_file() and tt["raw"].parent == folder


def test_numpy_agrees_with_ngspice(tt):
    mine = bench.measure_raw(tt["raw"], B)
    for r in ROWS:
        assert mine[r] == pytest.approx(tt[r], rel=0.02), r


def test_swap_phases_fails_efficiency(tt, swapped):
    row = SPEC.row("efficiency")
    assert not row.passes(swapped["efficiency"])
    assert swapped["efficiency"] < tt["efficiency"] / 2
    assert bench.measure_raw(swapped["raw"], B)["efficiency"] == pytest.approx(swapped["efficiency"], rel=0.02)


def test_gate_drives_do_not_overlap(tt):
    """In the measure window, no series switch (S1, S3) of a cell is on while its shunt switch is."""
    plot = read_raw(tt["raw"])[0]
    t = plot.scale
    sel = (t >= B["settle_periods"] / B["fsw"]) & (t <= (B["settle_periods"] + B["measure_periods"]) / B["fsw"])
    half = B["drive_high"] / 2
    for c in bench.CELLS:
        series = (plot[f"v({c}_in_top_b)"][sel] < half) | (plot[f"v({c}_bot_out)"][sel] > half)
        shunt = (plot[f"v({c}_top_out)"][sel] > half) | (plot[f"v({c}_bot_vss)"][sel] > half)
        assert not (series & shunt).any()


def test_raw_holds_the_samples_ngspice_measured(tt):
    """The raw file as read (spicelib, via read_raw) gives ngspice's own AVG and PP to their printed digits.

    ngspice's meas AVG integrates by trapezoids over the samples in [from, to] and divides by their
    span (no interpolation at the window ends); PP is max - min over the same samples. The log
    prints 7 significant digits, so any misread vector or sample shows at 1e-6.
    """
    tm = bench.timing(B)
    meas = parse_meas((tt["rundir"] / f"{tt['rundir'].name}.log").read_text())
    plot = read_raw(tt["raw"])[0]
    t = plot.scale
    sel = (t >= tm["t_from"]) & (t <= tm["t_to"] * (1 + 1e-12))
    for name, key in (("v(vout)", "vout_avg"), ("i(vvin)", "ivin_avg")):
        avg = np.trapezoid(plot[name][sel], t[sel]) / (t[sel][-1] - t[sel][0])
        assert avg == pytest.approx(meas[key], rel=1e-6), name
    vout = plot["v(vout)"][sel]
    assert vout.max() - vout.min() == pytest.approx(meas["vout_pp"], rel=1e-6)


def test_soa_scan_of_the_run_agrees_with_numpy(tt):
    """Every transient run carries its SOA sign-off (signoff/soa.py) over both cells' five devices; the
    worst |V| of each device type, taken here straight from the raw file over the brief's terminal
    lists (DEVICES) and every pair the ratings table lists, is the scan's own figure."""
    from nested_ratio.signoff import soa
    rec = tt["soa"]
    assert rec["cell"] == "sc21_unit" and rec["counts"]["devices"] == 2 * (len(DEVICES) + 1)
    plot = read_raw(tt["raw"])[0]
    ratings = soa.load_ratings()

    def node(cell, n):
        if n == "vss":
            return np.zeros(len(plot.scale))
        name = n if n in ("vin", "vout") else f"{cell}_{n[3:]}" if n.startswith("sw_") else f"x{cell}.{n}"
        return plot[f"v({name})"]
    worst = {}
    for cell in bench.CELLS:
        # the four switches, and the flying cap XC1 (c0 top plate, c1 bottom plate)
        for model, nodes in [(d[0], d[5]) for d in DEVICES.values()] + [("sky130_fd_pr__cap_mim_m3_1", ("top", "bot"))]:
            r = ratings.devices[model.lower()]
            v = dict(zip(r.terminals, (node(cell, n) for n in nodes)))
            for pair, (a, b) in r.pairs.items():
                margin = r.max_v[pair] - float(np.abs(v[a] - v[b]).max())
                worst[r.device] = min(worst.get(r.device, np.inf), margin)
    assert {k: pytest.approx(m, abs=1e-9) for k, m in worst.items()} == \
        {k: f["margin_v"] for k, f in rec["figures"].items() if isinstance(f, dict) and "margin_v" in f}
    assert rec["ok"] == (min(worst.values()) >= -ratings.tolerance_v)


# --------------------------------------------------------------------------------------------
# the deck reads its conditions from spec.toml and nowhere else

def _deck_conditions(deck: str) -> dict:
    """Every numeric condition of a rendered deck, read back from its lines."""
    got: dict = {"pulses": {}}
    for ln in deck.splitlines():
        tok = ln.split()
        if not tok or ln.startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".lib":
            got["lib"], got["section"] = tok[1], tok[2]
            got["corner"], got["rc"] = library_corner(ln)
        elif key == ".temp":
            got["temp"] = spice_number(tok[1])
        elif key == "vvin":
            assert tok[1:4] == ["vin", "0", "DC"]
            got["vin"] = spice_number(tok[4])
        elif key == "il":
            assert tok[1:4] == ["vout", "0", "DC"]
            got["il"] = spice_number(tok[4])
        elif key == "cl":
            assert tok[1:3] == ["vout", "0"]
            got["cl"] = spice_number(tok[3])
        elif key.startswith(".ic"):
            got["vout_start"] = spice_number(re.search(r"v\(vout\)=(\S+)", ln).group(1))
        elif key == ".tran":
            got["tstep"], got["tstop"], got["tstart"], got["tmax"] = map(spice_number, tok[1:5])
        elif "PULSE(" in ln:
            args = re.search(r"PULSE\(([^)]*)\)", ln).group(1).split()
            got["pulses"][tok[0][1:]] = dict(zip(("v1", "v2", "td", "tr", "tf", "pw", "per"),
                                                 map(spice_number, args)))
        elif key == "meas":
            f = re.search(r"from=(\S+) to=(\S+)", ln)
            got.setdefault("windows", set()).add((spice_number(f.group(1)), spice_number(f.group(2))))
        elif key == "let" and tok[1] in ("p_out", "p_vin", "p_drive"):
            got[tok[1]] = [spice_number(x) for x in re.findall(r"(?<![\w.])\d[\d.e+-]*", ln)]
    return got


@pytest.mark.parametrize("swap", [False, True])
def test_deck_conditions_are_the_spec(netlists, swap, tmp_path):
    T = 1 / B["fsw"]
    t_from = B["settle_periods"] * T
    t_to = (B["settle_periods"] + B["measure_periods"]) * T
    assert B["conditions"]
    for corner, rc, temp in bench_conditions(SPEC):
        folder = tmp_path / f"{corner}_{rc}_{temp:g}"
        deck = bench.render_deck(netlists["sim"], corner, rc, temp, folder, swap_phases=swap)
        d = _deck_conditions(deck)
        # the library is the one composed in the run's folder, of the condition's two corners
        assert Path(d["lib"]).parent == folder.resolve() and (d["corner"], d["rc"]) == (corner, rc)
        assert d["temp"] == temp
        for k in ("vin", "il", "cl", "vout_start"):
            assert d[k] == pytest.approx(B[k], rel=1e-9), k
        assert d["tmax"] == pytest.approx(T / B["steps_per_period"], rel=1e-9)
        assert d["tstep"] == d["tmax"] and d["tstart"] == 0
        assert d["tstop"] == pytest.approx(t_to, rel=1e-9)
        assert len(d["windows"]) == 1   # every figure over the same window
        assert list(d["windows"])[0] == (pytest.approx(t_from, rel=1e-9), pytest.approx(t_to, rel=1e-9))
        assert d["p_out"] == [pytest.approx(B["il"])]
        assert d["p_vin"] == [pytest.approx(B["vin"])]
        assert d["p_drive"] == [pytest.approx(B["drive_high"]), pytest.approx(B["measure_periods"] * T)]
        # eight gate sources, one a gate, levels 0 / drive_high, edges edge_time, period 1/fsw
        assert sorted(d["pulses"]) == sorted(bench.gate_names())
        dead = -B["dead_time"] if swap else B["dead_time"]
        for name, p in d["pulses"].items():
            assert sorted((p["v1"], p["v2"])) == [0.0, pytest.approx(B["drive_high"])], name
            assert (p["v1"] > p["v2"]) == name.endswith("in_top_b"), name  # pfet gate: complement
            assert p["tr"] == p["tf"] == pytest.approx(B["edge_time"]), name
            assert p["per"] == pytest.approx(T), name
            start, end = p["td"], p["td"] + p["tr"] + p["pw"] + p["tf"]
            series = name.endswith(("in_top_b", "bot_out"))
            phase1 = series == name.startswith("a_")
            want = (dead, T / 2 - dead) if phase1 else (T / 2 + dead, T - dead)
            assert start == pytest.approx(want[0] % T, abs=1e-15), name
            assert end - start == pytest.approx(want[1] - want[0], abs=1e-15), name


def test_template_holds_no_numbers():
    """Every number in the deck comes from the [bench] table: none is typed in the template."""
    text = (Path(bench.__file__).parent / bench.TEMPLATE).read_text()
    found = []
    for ln in text.splitlines():
        if ln.lstrip().startswith("*"):
            continue
        body = re.sub(r"\{\{.*?\}\}|\{%.*?%\}", " ", ln)
        found += [t for t in re.findall(r"(?<![\w.])[-+]?\d[\w.+-]*", body) if t != "0"]
    assert not found, f"numeric literals in the template: {found}"


def test_instance_is_bound_by_pin_name(tmp_path):
    """An extracted netlist may order its ports otherwise: the instance follows its .subckt line."""
    pins = ["sw_bot_vss", "VSS", "vout", "sw_in_top_b", "vin", "sw_bot_out", "sw_top_out"]
    net = tmp_path / "sc21_unit.spice"
    net.write_text(".subckt sc21_unit " + " ".join(pins[:4]) + "\n+ " + " ".join(pins[4:]) + "\n.ends\n")
    deck = bench.render_deck(net, *TYPICAL, tmp_path)
    line = next(ln for ln in deck.splitlines() if ln.startswith("Xa "))
    assert line.split()[1:] == ["a_bot_vss", "0", "vout", "a_in_top_b", "vin", "a_bot_out", "a_top_out",
                                "sc21_unit"]
    net.write_text(".subckt sc21_unit " + " ".join(pins + ["VSUBS"]) + "\n.ends\n")
    with pytest.raises(FlowStepFailed, match="VSUBS"):
        bench.render_deck(net, *TYPICAL, tmp_path)


# --------------------------------------------------------------------------------------------
# the ngspice runner and raw reader (a small RC deck, no kit models: fast)

RC_DECK = """* rc
V1 a 0 PULSE(0 1 1n 1n 1n 10n 20n)
R1 a b 1k
C1 b 0 1p
.tran 0.1n 100n
.control
run
meas tran vb_avg AVG v(b) from=20n to=100n
{extra}
write rc.raw v(b) i(v1)
quit
.endc
.end
"""


def test_raw_reader_binary_and_ascii(tmp_path, capsys):
    binary = run_deck(RC_DECK.format(extra=""), tmp_path / "bin", "rc")
    ascii_ = run_deck(RC_DECK.format(extra="set filetype=ascii"), tmp_path / "asc", "rc")
    assert "sim rc:" in capsys.readouterr().out
    a, b = read_raw(ascii_.raw)[0], read_raw(binary.raw)[0]
    assert a.names == b.names == ["time", "v(b)", "i(v1)"]
    assert abs(a.data - b.data).max() < 1e-9
    assert b["v1#branch"] is not None and "i(v1)" in b
    assert binary.meas["vb_avg"] == pytest.approx(0.55, abs=0.01)
    assert parse_meas("x = 1.5e-3 from= 1 to= 2\nnoise\n y =  -2")["x"] == 1.5e-3


def test_run_deck_refuses_a_meas_outside_the_run(tmp_path):
    with pytest.raises(FlowStepFailed, match="vb_late"):
        run_deck(RC_DECK.format(extra="meas tran vb_late AVG v(b) from=200n to=300n"), tmp_path, "rc")


def test_run_deck_reports_a_missing_raw(tmp_path):
    with pytest.raises(FlowStepFailed, match="raw"):
        run_deck(RC_DECK.format(extra="").replace("write rc.raw", "write nodir/rc.raw"), tmp_path, "rc")
