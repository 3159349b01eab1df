"""The library's digital cells as standard cells (prims.stdcell): every cell of cells.toml signed off
(DRC on both decks, LVS against cells.py's netlist, the kind's geometry rule, the C-only extraction
with cells.py's ports, the LEF); every case of tests/cases/stdcell_cases.toml judged by its gate; the
library sheet (every cell abutted in a row and that row mirrored about VPWR above it) DRC clean;
the committed library LEF and datasheets current.

The builds are the session's (conftest prim_runs signs the whole catalog off once) when another test of
the session asks for it; alone, this module signs off the stdcell builds only, with the same helper.
Independent reads: the pins, rails and outline from the written GDS with klayout (not the rule's code),
the extracted netlists' devices against the table."""
from __future__ import annotations

import json
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest
from conftest import REPORT, _prim_build, _prim_case, datasheet_differences, judge_case, record_check

from nested_ratio.errors import NestedError
from nested_ratio.kit.layers import PIN_PURPOSE
from nested_ratio.prims import catalog
from nested_ratio.prims.stdcell import Faults, REPLACES, extracted_netlists, stdcell
from nested_ratio.prims.stdcell.cells import GROUND, POWER, cell, names, netlist
from nested_ratio.prims.stdcell.layout import RAIL_W, SITE, TRACKS, row
from nested_ratio.prims.stdcell.lef import CLASS, LIBRARY_LEF, SITE_NAME, library_text, macro
from nested_ratio.prims.stdcell.sheet import SHEET, library_sheet
from nested_ratio.signoff.drc import drc

CASES_FILE = Path(__file__).parent / "cases" / "stdcell_cases.toml"
CASES = {c["name"]: {**c, "file": CASES_FILE.name} for c in tomllib.loads(CASES_FILE.read_text())["case"]}
BUILDS = {n: b for n, b in catalog.builds().items() if b["prim"] == "stdcell"}
CELL_OF = {b["args"]["name"]: n for n, b in BUILDS.items()}


def _session_signs_off_catalog(request) -> bool:
    """Another test of this session asks for conftest's prim_runs (the whole catalog signed off once)."""
    return any("prim_runs" in getattr(it, "fixturenames", ()) for it in request.session.items
               if getattr(it, "module", None) is not request.module)


@pytest.fixture(scope="module")
def runs(request, tmp_path_factory):
    """The stdcell builds signed off whole (the session's, or this module's own), every case of
    stdcell_cases.toml through its steps, and the library sheet through DRC; in parallel (the cases and
    the sheet run while the session's catalog is still being signed off)."""
    base = tmp_path_factory.mktemp("stdcell")
    cache = base / "units"
    builds = catalog.builds()
    reuse = _session_signs_off_catalog(request)
    jobs = [] if reuse else [(n, lambda n=n: _prim_build(n, builds, base, cache)) for n in BUILDS]
    jobs += [(n, lambda n=n, c=c: _prim_case(n, c, builds, base, cache)) for n, c in CASES.items()]

    def sheet():
        gds = library_sheet(base / "sheet" / f"{SHEET}.gds", base / "sheet")
        return {"gds": gds, "dir": base / "sheet", "verdicts": {"drc": drc(gds, SHEET, base / "sheet" / "drc")}}
    jobs.append(("sheet", sheet))
    # Magic's device cells once, before the parallel runs share the cache
    for n in names():
        stdcell(n, workdir=cache)
    out = {}
    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as ex:
        futures = [(name, ex.submit(fn)) for name, fn in jobs]
        if reuse:
            pr = request.getfixturevalue("prim_runs")
            out.update({n: pr[n] for n in BUILDS})
        out.update({name: f.result() for name, f in futures})
    return out


# ---------------------------------------------------------------------------------------------
# sign-off


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_cell_signed_off(name, runs):
    r = runs[name]
    c = r["component"]
    v = r["verdicts"]
    for step in ("drc", "lvs", "geometry", "pex", "lef"):
        REPORT.append(f"stdcell {c.name:10s} {v[step].line()}")
    i = c.info
    REPORT.append(f"stdcell {c.name:10s} {i['sites']} site{'s' if i['sites'] > 1 else ''} = {i['width_um']:.2f} x {i['height_um']:.3f} um = "
                  f"{i['area_um2']:.2f} um2, {len(c.devices)} devices, {i['tracks_used']}/{TRACKS} tracks")
    assert v["drc"].ok and v["drc"].counts == {"klayout violations": 0, "magic error tiles": 0}, v["drc"].details
    assert v["lvs"].ok and v["lvs"].counts["result"] == "match", v["lvs"].details
    assert v["lvs"].counts["pins"] == f"{len(c.ports)}/{len(c.ports)}"
    assert v["lvs"].counts["devices"] == f"{len(c.devices)}/{len(c.devices)}"
    g = v["geometry"]
    assert g.ok and g.counts == {"cell violations": 0}, g.details
    assert v["pex"].ok and v["lef"].ok, (v["pex"].details, v["lef"].details)


def test_kind_replaces_the_ring_and_shield_rules(runs):
    """The stdcell kind's rule stands in for the guard-ring rule (a logic row has taps, not rings) and
    the clock-shield rule (a flip-flop's CLK is a gate's pin), by the kind's own declaration: its
    geometry verdict counts neither, and the flip-flop, whose CLK pin would be a clock line to the
    shield rule, passes."""
    assert set(REPLACES) == {"guard_ring", "clock_shield"}
    for n in BUILDS:
        counts = runs[n]["verdicts"]["geometry"].counts
        assert "guard-ring violations" not in counts and "shield violations" not in counts


@pytest.mark.parametrize("name", sorted(CASES))
def test_case_judged_as_the_cases_file_says(name, runs):
    judge_case("stdcell", "stdcell", name, CASES[name], runs[name]["verdicts"])


def test_library_sheet_drc_clean(runs):
    """Every cell abutted in one row and the row mirrored about VPWR above it: zero on both decks."""
    v = runs["sheet"]["verdicts"]["drc"]
    REPORT.append(f"stdcell {'sheet':10s} {v.line()}")
    record_check("stdcell_sheet_drc", v.ok, counts=v.counts)
    assert v.ok and v.counts == {"klayout violations": 0, "magic error tiles": 0}, v.details
    ly = db.Layout()
    ly.read(str(runs["sheet"]["gds"]))
    box = ly.cell(SHEET).dbbox()
    width = sum(runs[CELL_OF[n]]["component"].info["width_um"] for n in names())
    h = row().height
    # the two rows share the VPWR rail: rail to rail 2 h, the straddling rails and wells beyond
    assert box.left == pytest.approx(-0.19) and box.right == pytest.approx(width + 0.19)
    assert box.bottom == pytest.approx(-0.33) and box.top == pytest.approx(2 * h + 0.33)


# ---------------------------------------------------------------------------------------------
# the row, the pins and the outline, read from the written GDS


def _pins(gds: Path, top: str) -> dict[str, list[tuple[str, db.DBox]]]:
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    out: dict[str, list] = {}
    for metal, purpose in PIN_PURPOSE.items():
        idx = ly.find_layer(*purpose)
        if idx is None:
            continue
        boxes = [s.dbox for s in c.shapes(idx).each() if s.is_box()]
        for s in c.shapes(idx).each():
            if s.is_text():
                p = s.dtext.trans.disp
                out.setdefault(s.dtext.string, []).extend(
                    (metal, b) for b in boxes if b.contains(db.DPoint(p.x, p.y)))
    return out


@pytest.mark.parametrize("name", names())
def test_one_row_whole_sites_pins_on_grid(name, runs):
    """Every cell one row tall, whole sites wide, its rails met1 across the whole width centred on the
    edges, every signal pin a vertical met2 box on a site centre with the table's name."""
    r = runs[CELL_OF[name]]
    c = r["component"]
    pins = _pins(r["gds"], c.name)
    h = row().height
    assert sorted(pins) == sorted(cell(name).ports)
    (mg, g), = pins[GROUND]
    (mp, p), = pins[POWER]
    assert mg == mp == "met1"
    w = g.width()
    assert g.left == 0 and p.left == 0 and p.width() == pytest.approx(w)
    assert g.center().y == pytest.approx(0) and p.center().y == pytest.approx(h)
    assert g.height() == pytest.approx(RAIL_W) and p.height() == pytest.approx(RAIL_W)
    assert w / SITE == pytest.approx(round(w / SITE)) and round(w / SITE) == c.info["sites"]
    assert c.info["height_um"] == pytest.approx(h)
    for pin in cell(name).inputs + cell(name).outputs:
        (metal, b), = pins[pin]
        assert metal == "met2" and b.height() > b.width()
        k = (b.center().x - SITE / 2) / SITE
        assert abs(k - round(k)) < 1e-9 and 0 <= round(k) < c.info["sites"], (pin, b)
        assert 0 <= b.left and b.right <= w and 0 <= b.bottom and b.top <= h


def test_row_is_one_for_every_cell(runs):
    heights = {runs[CELL_OF[n]]["component"].info["height_um"] for n in names()}
    assert heights == {row().height}
    REPORT.append(f"stdcell row: {row().height:.3f} um rail to rail, sites of {SITE} um, {TRACKS} channel tracks; "
                  f"areas " + ", ".join(f"{n} {runs[CELL_OF[n]]['component'].info['area_um2']:.1f}" for n in names())
                  + " um2")


# ---------------------------------------------------------------------------------------------
# views: the extracted subcircuit, the LEF, the datasheet


def _extracted_devices(text: str) -> list[tuple[str, float, float]]:
    out = []
    for ln in text.splitlines():
        if ln.startswith("X"):
            model = next(t for t in ln.split() if t.startswith("sky130_fd_pr__"))
            w = float(re.search(r"\bw=([0-9.]+)", ln).group(1))
            l = float(re.search(r"\bl=([0-9.]+)", ln).group(1))
            out.append((model, w, l))
    return out


@pytest.mark.parametrize("name", [n for n in names() if cell(n).devices])
def test_extracted_subcircuit_has_the_cells_ports(name, runs):
    """The C-only extraction the Liberty characteriser simulates: `.subckt <cell> <cells.py's ports>`,
    every finger a kit device of the table's model and L, the widths adding up to the table's W."""
    r = runs[CELL_OF[name]]
    c = r["component"]
    path = r["dir"] / f"{c.name}.signoff" / "pex" / f"{c.name}.pex.spice"
    text = path.read_text()
    assert f".subckt {name} {' '.join(cell(name).ports)}" in text.splitlines()
    got = _extracted_devices(text)
    want = cell(name).devices
    assert len(got) == sum(d.nf for d in want)
    for model in {d.model for d in want}:
        full = f"sky130_fd_pr__{model}"
        assert sum(w for m, w, _ in got if m == full) == pytest.approx(sum(d.w for d in want if d.model == model))
        assert {l for m, _, l in got if m == full} == {d.l for d in want if d.model == model}
    assert r["sheet"]["pex"]["ports"] == cell(name).ports


def test_extracted_netlists_for_the_characteriser(tmp_path):
    """The function the Liberty characteriser calls, on one cell: its file, its subcircuit line."""
    out = extracted_netlists(tmp_path, only=["nand2_x1"])
    ok = list(out) == ["nand2_x1"] and ".subckt nand2_x1 A B Y VPWR VGND" in out["nand2_x1"].read_text().splitlines()
    record_check("stdcell_extracted_netlists", ok)
    assert list(out) == ["nand2_x1"]
    assert ".subckt nand2_x1 A B Y VPWR VGND" in out["nand2_x1"].read_text().splitlines()


def test_library_lef_committed_is_current(runs):
    """nested_ctl.lef is the library's LEF written from the GDS signed off today (a layout change
    shows here: `python -m nested_ratio.prims.stdcell.lef` rewrites it)."""
    macros = {n: macro(runs[CELL_OF[n]]["gds"], n) for n in names()}
    fresh = library_text(macros)
    record_check("stdcell_lef_current", LIBRARY_LEF.read_text() == fresh, file=LIBRARY_LEF.name)
    assert LIBRARY_LEF.read_text() == fresh, "run python -m nested_ratio.prims.stdcell.lef"
    for n in names():
        cell_lef = (runs[CELL_OF[n]]["dir"] / f"{n}.signoff" / f"{n}.lef").read_text()
        assert macros[n] in cell_lef


def _macro_fields(text: str, name: str) -> dict:
    body = text.split(f"MACRO {name}\n", 1)[1].split(f"END {name}\n", 1)[0]
    pins = {}
    for m in re.finditer(r"  PIN (\S+)\n(.*?)  END \1\n", body, re.S):
        p = m.group(2)
        pins[m.group(1)] = {"direction": re.search(r"DIRECTION (\S+) ;", p).group(1),
                            "use": re.search(r"USE (\S+) ;", p).group(1),
                            "layers": re.findall(r"LAYER (\S+) ;", p),
                            "rects": [tuple(map(float, r)) for r in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", p)]}
    return {"class": re.search(r"  CLASS ([A-Z ]+) ;", body).group(1),
            "size": tuple(map(float, re.search(r"SIZE (\S+) BY (\S+) ;", body).groups())),
            "site": re.search(r"  SITE (\S+) ;", body).group(1),
            "symmetry": re.search(r"SYMMETRY ([XY ]+) ;", body).group(1), "pins": pins,
            "obs": "  OBS\n" in body}


@pytest.mark.parametrize("name", names())
def test_lef_macro_says_what_the_cell_is(name, runs):
    """Class (CORE; TIEHIGH / TIELOW / SPACER where they apply), size = the outline, the site, symmetry
    X Y, each pin's direction and use as the table gives them, its port the GDS's pin box, and OBS."""
    r = runs[CELL_OF[name]]
    c = r["component"]
    f = _macro_fields(LIBRARY_LEF.read_text(), name)
    assert f["class"] == CLASS.get(name, "CORE")
    assert {"tiehi": "CORE TIEHIGH", "tielo": "CORE TIELOW", "fill_x1": "CORE SPACER"}.get(name, "CORE") == f["class"]
    assert f["size"] == pytest.approx((c.info["width_um"], row().height))
    assert f["site"] == SITE_NAME and f["symmetry"] == "X Y" and f["obs"]
    pins = _pins(r["gds"], c.name)
    want = {**{p: (d.upper(), "SIGNAL") for p, d in cell(name).pins.items()},
            POWER: ("INOUT", "POWER"), GROUND: ("INOUT", "GROUND")}
    assert list(f["pins"]) == cell(name).ports
    for p, (direction, use) in want.items():
        got = f["pins"][p]
        assert (got["direction"], got["use"]) == (direction, use)
        (metal, b), = pins[p]
        assert got["layers"] == [{"met1": "met1", "met2": "met2"}[metal]]
        assert got["rects"] == [pytest.approx((b.left, b.bottom, b.right, b.top), abs=5e-4)]
    assert f"SITE {SITE_NAME}\n" in LIBRARY_LEF.read_text() and f"SIZE {SITE:.3f} BY {row().height:.3f} ;" in \
        LIBRARY_LEF.read_text()


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_datasheet_committed_is_current(name, runs):
    """The committed datasheet (prims/datasheets/<cell>.json) is what the library builds today, and it
    holds the verdicts, the area and the width in sites."""
    r = runs[name]
    c = r["component"]
    path = catalog.datasheet_path(c.name)
    assert path.is_file(), f"run python -m nested_ratio.prims.catalog {name}"
    want = json.loads(path.read_text())
    diff = datasheet_differences(json.loads(json.dumps(r["sheet"])), want)
    assert not diff, diff[:10]
    assert want["sites"] == c.info["sites"] and want["area_um2"] == pytest.approx(c.info["area_um2"])
    assert all(want["signoff"][s]["ok"] for s in ("drc", "lvs", "geometry", "pex", "lef"))


# ---------------------------------------------------------------------------------------------
# the interface


def test_cells_are_named_as_the_table(tmp_path):
    c = stdcell("tiehi", workdir=tmp_path)
    assert c.name == "tiehi" and c.ports == ["HI", "VPWR", "VGND"] and c.info["kind"] == "stdcell"
    assert [d.name for d in c.devices] == [d.name for d in cell("tiehi").devices]
    assert netlist("tiehi").splitlines()[1] == ".subckt tiehi HI VPWR VGND"


@pytest.mark.parametrize("bad, words", [
    (dict(name="inv_x3"), "unknown cell 'inv_x3'"),
    (dict(name="inv_x1", faults=Faults(tap_removed="x")), "tap_removed must be 'p' or 'n'"),
    (dict(name="inv_x1", faults=Faults(pin_shift=("B", 0.005))), "inv_x1 has no pin 'B'"),
    (dict(name="inv_x1", faults=Faults(resize=("MX", 1.0))), "inv_x1 has no device 'MX'"),
    (dict(name="inv_x1", faults=Faults(resize=("MN", 0.3))), "illegal size"),
    (dict(name="inv_x1", faults=Faults(short=("A", "VPWR"))), "'VPWR' is not a signal net"),
    (dict(name="inv_x1", faults=Faults(column_shift=(1, 0.005))), "columns 0..0"),
    (dict(name="inv_x1", faults=Faults(rail_trim=("VDD", 0.005))), "the rails are VPWR and VGND"),
])
def test_bad_requests_refused(bad, words, tmp_path):
    with pytest.raises(NestedError, match=re.escape(words)):
        stdcell(**bad, workdir=tmp_path)
