"""The cells' Liberty (nested_ratio.views.liberty) and its independent check (views.liberty_check).

The committed Liberty files (views/liberty/lib, every corner of spec.toml [liberty], the short form)
are the view the digital path reads. In this run: the typical corner is characterised again on this
run's extraction of the cells and must equal its committed file; the independent check runs on the
committed files at spec [check]'s corners; each planted fault of cases/liberty_faults.toml is applied
to a copy of the typical file and must be caught. The heavy runs start early (conftest.starts_early).
"""
from __future__ import annotations

import math
import os
import subprocess
import time
import tomllib
from pathlib import Path

import pytest

from nested_ratio.prims.stdcell import cells as cells_mod
from nested_ratio.views.liberty import COMMITTED, characterise, default_netlists, lib_name, load_spec
from nested_ratio.views.liberty_check import check_liberty, read_spec, write_faulty
from nested_ratio.views.liberty_check.libread import parse

from conftest import REPORT, early_value, record_check, starts_early

FAULTS = tomllib.loads((Path(__file__).parent / "cases" / "liberty_faults.toml").read_text())["fault"]
SPEC = load_spec()


def _cores() -> int:
    return max(1, min(3, len(os.sched_getaffinity(0))))


@starts_early("liberty_netlists", "liberty_netlists")
def _netlists(base: Path) -> dict:
    return default_netlists(base, "extracted")


@pytest.fixture(scope="session")
def liberty_netlists(tmp_path_factory):
    return early_value("liberty_netlists", tmp_path_factory)


@pytest.fixture(scope="session")
def liberty():
    """The committed Liberty files (COMMITTED, python -m nested_ratio.views.liberty writes them), one a
    corner of spec.toml [liberty]: {library name: path}."""
    return {lib_name(SPEC, c): COMMITTED / f"{lib_name(SPEC, c)}.lib" for c in SPEC.corners}


def _tt_corner():
    return SPEC.corner(*read_spec()["check_corners"][0])


def _tt(liberty) -> Path:
    return liberty[lib_name(SPEC, _tt_corner())]


@starts_early("fresh_tt", "liberty_fresh")
def _fresh_tt(base: Path) -> dict:
    """The typical corner characterised again in this run, on this run's extraction of the cells."""
    nets = early_value("liberty_netlists")
    w0 = time.perf_counter()
    p = characterise(nets, _tt_corner(), base, jobs=_cores())
    REPORT.append(f"{'liberty characterisation':28s} {p.name}, short form: {time.perf_counter() - w0:.0f} s wall "
                  f"on {_cores()} workers (beside the session's other runs)")
    return {"path": p}


@pytest.fixture(scope="session")
def fresh_tt(tmp_path_factory):
    return early_value("fresh_tt", tmp_path_factory)


@starts_early("checked", "liberty_check")
def _checked(work: Path) -> dict:
    """The independent check of the committed files at every [check] corner: {library name: [Comparison]}."""
    nets = early_value("liberty_netlists")
    w0 = time.perf_counter()
    out = {}
    for c in read_spec()["check_corners"]:
        name = lib_name(SPEC, SPEC.corner(*c))
        out[name] = check_liberty(COMMITTED / f"{name}.lib", nets, points="short", workdir=work / name,
                                  jobs=_cores())
    REPORT.append(f"{'liberty independent check':28s} {sum(map(len, out.values()))} comparisons at "
                  f"{len(out)} corners: {time.perf_counter() - w0:.0f} s wall on {_cores()} workers (beside the "
                  "session's other runs)")
    return out


@pytest.fixture(scope="session")
def checked(tmp_path_factory):
    return early_value("checked", tmp_path_factory)


def _arc_of(f: dict):
    """The check's jobs of the faulted arc only (a fault is judged by its `caught_by` entries, which
    only those jobs produce): a combinational arc's points, or one constraint table's."""
    def keep(job) -> bool:
        if job[0] == "comb":
            return job[2] == f["pin"] and job[3].attrs.get("related_pin") == f["related"] \
                and job[3].attrs.get("timing_type", "combinational") == f["timing_type"]
        if job[0] == "cons":
            return job[2] == f["pin"] and job[3] == f["to_type"] and job[4] == f["table"]
        return False
    return keep


@starts_early("faults_caught", "liberty_faults")
def _faults_caught(work: Path) -> dict:
    """Each planted fault on a copy of the committed tt Liberty, the check run on the fault's cell:
    {fault name: [the comparisons that missed]}."""
    nets = early_value("liberty_netlists")
    tt = COMMITTED / f"{lib_name(SPEC, _tt_corner())}.lib"
    out = {}
    for f in FAULTS:
        bad = write_faulty(tt, f, work / f["name"] / tt.name)
        comps = check_liberty(bad, nets, points="short", workdir=work / f["name"] / "check", jobs=_cores(),
                              cells=[f["cell"]], only=_arc_of(f))
        out[f["name"]] = [c for c in comps if not c.ok and c.entry in f["caught_by"]]
        REPORT.append(f"{'liberty fault ' + f['name']:28s} " + (
            f"caught: {out[f['name']][0].line()}" if out[f["name"]] else "NOT CAUGHT"))
    return out


@pytest.fixture(scope="session")
def faults_caught(tmp_path_factory):
    return early_value("faults_caught", tmp_path_factory)


def test_the_committed_typical_liberty_is_this_runs(fresh_tt, liberty):
    """The typical corner characterised in this run on this run's extracted cells is the committed
    file, byte for byte (the characteriser is deterministic): a cell, a deck or a spec change that
    moves a figure makes the committed Liberty stale (python -m nested_ratio.views.liberty rewrites
    every corner)."""
    fresh = fresh_tt["path"]
    committed = liberty[fresh.stem]
    ok = fresh.read_bytes() == committed.read_bytes()
    record_check("liberty_committed_current", ok, why="" if ok else f"{committed.name} differs from this run's")
    assert ok, (f"{committed} is stale against this run's characterisation ({fresh}); "
                "rewrite with python -m nested_ratio.views.liberty")


# ------------------------------------------------------------------------------------------------

def test_every_corner_written(liberty):
    assert sorted(liberty) == sorted(lib_name(SPEC, c) for c in SPEC.corners)
    for name, p in liberty.items():
        assert p.name == f"{name}.lib" and p.stat().st_size > 0
        assert not list(p.parent.glob(".tmp_*")), "a temporary file was left"


def _tables(t):
    return {g.kind: g.table() for g in t.groups}


@pytest.mark.parametrize("corner", [c.tag for c in SPEC.corners])
def test_every_entry_present(liberty, corner):
    """Every entry type of every cell at every corner."""
    lib = parse(liberty[f"{SPEC.library}__{corner}"].read_text())
    for name in cells_mod.names():
        c = cells_mod.cell(name)
        g = lib.one("cell", name)
        assert float(g.attrs["area"]) > 0
        assert "cell_leakage_power" in g.attrs
        if not c.devices:
            continue
        states = g.find("leakage_power")
        assert states and all("value" in s.attrs for s in states)
        for pin in c.inputs:
            pg = g.one("pin", pin)
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert float(pg.attrs[k]) > 0, f"{name}.{pin} {k}"
        for out in c.outputs:
            og = g.one("pin", out)
            assert og.attrs["function"] == c.function[out]
        if c.sequential:
            ff = g.one("ff")
            assert ff.attrs["clocked_on"] == c.ff["clocked_on"] and ff.attrs["next_state"] == c.ff["next_state"]
            kind = "clear" if "clear" in c.ff else "preset"
            assert ff.attrs[kind] == c.ff[kind]
            q = g.one("pin", "Q")
            types = {t.attrs["timing_type"]: t for t in q.find("timing")}
            assert set(_tables(types["rising_edge"])) == {"cell_rise", "cell_fall", "rise_transition",
                                                         "fall_transition"}
            assert len(_tables(types[kind])) == 2
            d = {t.attrs["timing_type"]: t for t in g.one("pin", c.ff["next_state"]).find("timing")}
            for tt in ("setup_rising", "hold_rising"):
                assert set(_tables(d[tt])) == {"rise_constraint", "fall_constraint"}
            apin = "RESET_B" if kind == "clear" else "SET_B"
            a = {t.attrs["timing_type"]: t for t in g.one("pin", apin).find("timing")}
            for tt in ("recovery_rising", "removal_rising"):
                assert "rise_constraint" in _tables(a[tt])
            assert g.one("pin", c.ff["clocked_on"]).attrs.get("clock") == "true"
        elif c.inputs:
            for out in c.outputs:
                rel = {t.attrs["related_pin"]: t for t in g.one("pin", out).find("timing")}
                assert set(rel) == set(c.inputs)
                for t in rel.values():
                    assert set(_tables(t)) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


@pytest.mark.parametrize("corner", [c.tag for c in SPEC.corners])
def test_delay_grows_with_load(liberty, corner):
    """Every delay table grows along the load axis. (Transitions are not held to it: xor2_x1's A->Y
    output fall at the fastest input and the smallest load is slower than at 6 fF -- the inverted
    input arrives late and the edge has a shoulder -- and the independent check agrees with it.)"""
    lib = parse(liberty[f"{SPEC.library}__{corner}"].read_text())
    for cg in lib.find("cell"):
        for pg in cg.find("pin"):
            for t in pg.find("timing"):
                for tab in t.groups:
                    if tab.kind in ("cell_rise", "cell_fall"):
                        for row in tab.table():
                            assert all(b > a for a, b in zip(row, row[1:])), \
                                f"{cg.args[0]} {t.attrs['related_pin']}->{pg.args[0]} {tab.kind}: {row}"


def test_independent_check(checked):
    misses = [c for comps in checked.values() for c in comps if not c.ok]
    kinds = {c.entry for comps in checked.values() for c in comps}
    for want in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "capacitance",
                 "rise_capacitance", "fall_capacitance", "leakage_power", "cell_leakage_power",
                 "setup_rising/rise_constraint", "hold_rising/fall_constraint", "recovery_rising/rise_constraint",
                 "removal_rising/rise_constraint"):
        assert want in kinds, f"the check compared no {want}"
    assert not misses, "\n".join(c.line() for c in misses)


@pytest.mark.parametrize("fault", [f["name"] for f in FAULTS])
def test_planted_fault_caught(faults_caught, fault):
    assert faults_caught[fault], f"the check did not catch {fault}"


def test_record_independent(checked, faults_caught):
    comps = [c for cs in checked.values() for c in cs]
    misses = [c for c in comps if not c.ok]
    uncaught = [n for n, got in faults_caught.items() if not got]
    worst = {}
    for c in comps:
        if math.isfinite(c.error):
            worst[c.entry] = max(worst.get(c.entry, 0.0), c.error)
    ok = not misses and not uncaught
    REPORT.append(f"{'liberty independent check':28s} {len(comps) - len(misses)}/{len(comps)} within "
                  f"{read_spec()['tol'] * 100:g} %; worst by entry: "
                  + ", ".join(f"{k} {v * 100:.2f} %" for k, v in sorted(worst.items(), key=lambda kv: -kv[1])))
    record_check("liberty_independent", ok,
                 why="" if ok else f"{len(misses)} comparisons missed, faults not caught: {uncaught}",
                 comparisons=len(comps), corners=sorted(checked), misses=[c.line() for c in misses][:20],
                 faults={n: bool(g) for n, g in faults_caught.items()},
                 worst_error={k: round(v, 5) for k, v in sorted(worst.items())},
                 tolerance=read_spec()["tol"])
    assert ok


def _tool(name):
    from nested_ratio.kit import require_tool
    return require_tool(name)     # a missing tool is an error, never a skip


def test_yosys_reads_and_maps(liberty, tmp_path):
    yosys = _tool("yosys")
    (tmp_path / "t.v").write_text(
        "module t(input clk, input rn, input a, input b, input s, output reg q, output y);\n"
        "  assign y = s ? (a ^ b) : ~(a & b);\n"
        "  always @(posedge clk or negedge rn) if (!rn) q <= 0; else q <= a | b;\nendmodule\n")
    for name, p in liberty.items():
        r = subprocess.run([yosys, "-q", "-p", f"read_liberty -lib {p}; read_verilog t.v; synth -top t -noabc; "
                            f"dfflibmap -liberty {p}; abc -liberty {p} -script +strash;map;topo; "
                            f"stat -liberty {p}"], cwd=tmp_path, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL, timeout=300)
        assert r.returncode == 0, f"{name}: {r.stdout[-2000:]}{r.stderr[-2000:]}"
        assert "warning" not in (r.stdout + r.stderr).lower(), r.stdout + r.stderr


def test_opensta_reads(liberty, tmp_path):
    sta = _tool("sta")
    for name, p in liberty.items():
        (tmp_path / "r.tcl").write_text(f"read_liberty {p}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
        r = subprocess.run([sta, "-no_init", "-exit", "r.tcl"], cwd=tmp_path, capture_output=True, text=True)
        out = r.stdout + r.stderr
        assert r.returncode == 0, out
        assert "Warning" not in out and "Error" not in out, out
        assert f"cells {len(cells_mod.names())}" in out, out


def test_no_liberty_from_a_failed_run(liberty_netlists, tmp_path):
    """A run that fails leaves no finished-looking Liberty."""
    from nested_ratio.errors import NestedError
    bad = tmp_path / "inv_x1.spice"
    bad.write_text(".subckt inv_x1 A Y VPWR VGND\nX1 Y A VGND VGND no_such_model w=1 l=0.15\n.ends\n")
    with pytest.raises(NestedError):
        characterise(dict(liberty_netlists, inv_x1=bad), SPEC.corners[1], tmp_path / "out", cells=["inv_x1"])
    assert not list((tmp_path / "out").glob("*.lib"))


def test_reader_and_check_share_nothing():
    """The check imports nothing of the characteriser."""
    import re
    root = Path(__file__).parents[1] / "nested_ratio" / "views" / "liberty_check"
    for f in root.glob("*.py"):
        imports = re.findall(r"^\s*(?:from|import)\s+(\S+)", f.read_text(), re.M)
        assert not [m for m in imports if m in ("..liberty", "nested_ratio.views.liberty")
                    or m.startswith(("..liberty.", "nested_ratio.views.liberty."))], f
