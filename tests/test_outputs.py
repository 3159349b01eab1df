"""What every output is, whoever writes it: files get the mode open() would give them (0644 under the
usual umask), the GDS is the same bytes for the same layout (no time stamps), the block Makefile runs
check after sim after pex, a new gds or sim run forgets the datasheet of the old one, the datasheets
record the tools' and the kit's versions and the layout figures of the GDS they sign off, and three
sigma stands beside every sigma. Fast: no sign-off tool runs here."""
from __future__ import annotations

import hashlib
import json
import os
import stat
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from nested_ratio.kit.tool import run_tool
from nested_ratio.files import atomic_write, file_mode, staged
from nested_ratio.kit import get_kit
from nested_ratio.kit import versions as kv
from nested_ratio.kit.layers import LAYERS
from nested_ratio.prims import catalog
from nested_ratio.prims.component import write_flat_gds
from nested_ratio.signoff.footprint import footprint


def _mode(p: Path) -> int:
    return stat.S_IMODE(os.stat(p).st_mode)


# --------------------------------------------------------------------------------------------- modes


@pytest.mark.parametrize("mask, want", [(0o022, 0o644), (0o077, 0o600), (0o002, 0o664)])
def test_outputs_get_the_mode_open_gives_under_the_umask(tmp_path, mask, want):
    old = os.umask(mask)
    try:
        assert file_mode() == want
        atomic_write(tmp_path / "a.json", "{}\n")
        with staged(tmp_path / "b.gds", suffix=".gds") as tmp:
            tmp.write_bytes(b"x")
        ly = db.Layout()
        top = ly.create_cell("t")
        top.shapes(ly.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
        write_flat_gds(top, tmp_path / "c.gds")
        with open(tmp_path / "d.txt", "w") as f:          # what open() gives, for comparison
            f.write("x")
    finally:
        os.umask(old)
    for name in ("a.json", "b.gds", "c.gds", "d.txt"):
        assert _mode(tmp_path / name) == want, name
    assert sorted(p.name for p in tmp_path.iterdir()) == ["a.json", "b.gds", "c.gds", "d.txt"]   # no temp left


def test_makefile_is_written_0644(tmp_path):
    r = subprocess.run([sys.executable, "-m", "nested_ratio", "build", "wcomp"], cwd=tmp_path, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL, preexec_fn=lambda: os.umask(0o022))
    assert r.returncode == 0, r.stderr
    assert _mode(tmp_path / "Makefile") == 0o644


# --------------------------------------------------------------------------------------------- GDS bytes


def _records(data: bytes):
    """(record type, payload) of each GDS record."""
    i = 0
    while i + 4 <= len(data):
        n = int.from_bytes(data[i:i + 2], "big")
        if n < 4:
            break
        yield data[i + 2:i + 4], data[i + 4:i + n]
        i += n


def test_gds_is_the_same_bytes_for_the_same_layout(tmp_path):
    """Two writes of the catalog clock line (no Magic in it), a second apart: the same bytes, no time
    stamp in the library or cell headers, and the sha256 the committed datasheet records."""
    b = catalog.builds()["clockline_bend"]
    c = catalog.make(b)
    a = c.write_gds(tmp_path / "a.gds")
    time.sleep(1.1)
    c2 = catalog.make(b)
    b2 = c2.write_gds(tmp_path / "b.gds")
    assert a.read_bytes() == b2.read_bytes()
    stamps = [payload for kind, payload in _records(a.read_bytes()) if kind in (b"\x01\x02", b"\x05\x02")]
    assert len(stamps) == 2 and all(p == bytes(24) for p in stamps), stamps      # BGNLIB, BGNSTR
    committed = json.loads(catalog.datasheet_path(c.name).read_text())
    assert committed["gds_sha256"] == hashlib.sha256(a.read_bytes()).hexdigest()


# --------------------------------------------------------------------------------------------- the Makefile


def _make_n(folder: Path, target: str) -> list[str]:
    r = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True,
                       env=dict(os.environ, NESTED="nested"), stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stderr
    return [ln.split()[3] for ln in r.stdout.splitlines() if ln.startswith("nested --kit")]


def test_makefile_check_needs_sim_and_sim_needs_pex(tmp_path):
    r = subprocess.run([sys.executable, "-m", "nested_ratio", "build", "wcomp"], cwd=tmp_path, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stderr
    assert _make_n(tmp_path, "check") == ["gds", "pex", "sim", "check"]     # in an empty folder: the chain
    assert _make_n(tmp_path, "sim") == ["gds", "pex", "sim"]
    # each output newer than what it is made from: check alone
    for i, p in enumerate(("wcomp.gds", "pex/wcomp.pex.spice", "sim/results.json")):
        (tmp_path / p).parent.mkdir(exist_ok=True)
        (tmp_path / p).write_text("")
        os.utime(tmp_path / p, (1e9 + i, 1e9 + i))
    assert _make_n(tmp_path, "check") == ["check"]
    # a newer extraction makes the figures stale: sim again before check
    os.utime(tmp_path / "pex/wcomp.pex.spice", (1e9 + 5, 1e9 + 5))
    assert _make_n(tmp_path, "check") == ["sim", "check"]


# --------------------------------------------------------------------------------------------- stale datasheet


def test_new_sim_and_gds_runs_forget_the_old_datasheet(tmp_path, monkeypatch):
    import nested_ratio.flow as flow
    fl = flow.Flow("sc21", tmp_path)
    sheet, res = tmp_path / "sim" / "datasheet.json", tmp_path / "sim" / "results.json"
    sheet.parent.mkdir()
    sheet.write_text("{}")
    res.write_text('{"runs": ["old"]}')
    monkeypatch.setattr(fl, "sim_items", lambda *a, **k: [])
    assert fl.sim() == []
    assert not sheet.exists() and json.loads(res.read_text())["runs"] == []
    # a gds run: the old datasheet and the verdicts saved for the old layout go before anything is
    # drawn (here the drawing fails, and leaves no GDS either)
    sheet.write_text("{}")
    (tmp_path / "verdicts").mkdir()
    (tmp_path / "verdicts" / "drc.json").write_text("{}")

    class Broken:
        @staticmethod
        def build(*a, **k):
            raise RuntimeError("the layout generator stopped")

    monkeypatch.setattr(flow, "block_module", lambda cell, what: Broken)
    with pytest.raises(RuntimeError):
        fl.gds()
    assert not sheet.exists() and not list((tmp_path / "verdicts").iterdir()) and not fl.gds_path.exists()


# --------------------------------------------------------------------------------------------- tools' versions


def test_versions_of_every_tool_and_the_kit():
    kv.versions.cache_clear()
    v = kv.versions()
    for tool in ("magic", "netgen", "klayout", "ngspice", "xschem"):
        assert v[tool][0].isdigit() and all(p.isdigit() for p in v[tool].split(".")), (tool, v[tool])
    assert v["klayout_python"][0].isdigit()
    info = json.loads((get_kit().root / ".config" / "nodeinfo.json").read_text())
    assert v["pdk"] == {"kit": "sky130A", "open_pdks": info["build"]["open_pdks"],
                        "open_pdks_commit": info["commit"]["open_pdks"],
                        "sky130_fd_pr": info["primitive"]["sky130_fd_pr"]}


def test_versions_say_missing_or_unknown_and_are_asked_once(monkeypatch):
    assert kv.tool_version("magic", which=lambda n: None) == "missing (not on PATH)"
    assert kv.tool_version("ngspice", which=lambda n: "/bin/true") == "unknown (no version printed)"
    calls = []
    monkeypatch.setattr(kv, "tool_version", lambda name: calls.append(name) or "1.0")
    kv.versions.cache_clear()
    try:
        first, second = kv.versions(), kv.versions()
        assert first is second and sorted(calls) == sorted(kv.TOOLS)
    finally:
        kv.versions.cache_clear()


# --------------------------------------------------------------------------------------------- layout figures


def test_footprint_of_a_drawn_layout(tmp_path):
    """Box, area and active areas of a layout drawn here: a MOS gate (diff AND poly), a MiM (capm,
    drawn twice: counted once) and a poly resistor body (poly AND poly_res)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")

    def box(layer, *xy):
        top.shapes(ly.layer(*LAYERS[layer])).insert(db.DBox(*xy))

    box("diff", 0, 0, 2, 1)
    box("poly", 0.5, -0.2, 1.0, 1.2)            # gate 0.5 x 1
    box("capm", 3, 0, 6, 3)
    box("capm", 3, 0, 6, 3)                     # the same plate twice: one 3 x 3
    box("poly", 7, 0, 7.35, 10)
    box("poly_res", 7, 1, 7.35, 9)              # body 0.35 x 8
    gds = write_flat_gds(top, tmp_path / "t.gds")
    f = footprint(gds)
    lay = f["layout"]
    assert f["gds_sha256"] == hashlib.sha256(gds.read_bytes()).hexdigest()
    assert lay["bbox_um"] == [0, -0.2, 7.35, 10] and lay["area_um2"] == pytest.approx(7.35 * 10.2)
    area = 7.35 * 10.2
    for kind, want in (("mos_gate", 0.5), ("mim", 9.0), ("res_body", 2.8)):
        assert lay["active"][kind]["area_um2"] == pytest.approx(want, abs=1e-6), kind
        assert lay["active"][kind]["fraction_of_bbox"] == pytest.approx(want / area, abs=1e-6), kind


def test_peak_memory_of_a_run_is_the_childs(tmp_path):
    """run_tool's peak is the kernel's figure for that child: a child that touches 300 MiB
    shows 300..400 MiB, one that touches nothing far less."""
    big = "b = bytearray(300 * 2**20); b[::4096] = b'x' * len(b[::4096])"
    r = run_tool([sys.executable, "-c", big], tmp_path, 60)
    assert r.rc == 0 and 300 * 1024 <= r.peak_kb < 400 * 1024, r.peak_kb
    r = run_tool([sys.executable, "-c", "pass"], tmp_path, 60)
    assert r.rc == 0 and r.peak_kb < 100 * 1024, r.peak_kb
    r = run_tool([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, 0.5)
    assert r.rc is None                                        # past the limit: killed, said so


# --------------------------------------------------------------------------------------------- three sigma


def _sigmas(x, where=""):
    """(where, the dict) of every dict holding a `sigma` (or sigma_4x_area) in a datasheet."""
    if isinstance(x, dict):
        if "sigma" in x or "sigma_4x_area" in x:
            yield where, x
        for k, v in x.items():
            yield from _sigmas(v, f"{where}.{k}")
    elif isinstance(x, list):
        for i, v in enumerate(x):
            yield from _sigmas(v, f"{where}[{i}]")


def test_three_sigma_beside_every_sigma_in_the_committed_datasheets():
    from nested_ratio.spec import datasheet as ds
    sheets = {p.name: json.loads(p.read_text()) for p in sorted(catalog.DATASHEETS.glob("*.json"))}
    sheets["wcomp"] = ds.load_committed("wcomp")
    seen = 0
    for name, sheet in sheets.items():
        for where, d in _sigmas(sheet):
            for key, key3 in (("sigma", "sigma_3"), ("sigma_4x_area", "sigma_3_4x_area")):
                if key in d and isinstance(d[key], str):        # a verdict's counts, as printed
                    assert "3 sigma" in d, (name, where)
                elif key in d:
                    assert key3 in d, (name, where)
                    # the block datasheet keeps 6 significant digits of each
                    assert d[key3] == pytest.approx(3 * d[key], rel=2e-6), (name, where)
                    seen += 1
    assert seen >= 10
