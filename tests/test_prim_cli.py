"""`nested prim` for the MiM bank, the clock line and the ladder: a thin shell over the functions. The
brief's capbank line run as typed gives the committed datasheet; a bad request stops with a clear
error and writes nothing."""
from __future__ import annotations

import json
import subprocess
import sys

import pytest

from nested_ratio.prims import catalog

BRIEF_CAPBANK = ["prim", "capbank", "--dev", "cap_mim_m3_1", "--units", "16", "--pattern", "centroid",
                 "--dummies", "edge"]


def _nested(args, cwd):
    return subprocess.run([sys.executable, "-m", "nested_ratio", *args], cwd=cwd, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def test_brief_capbank_line_gives_the_catalog_datasheet(tmp_path):
    r = _nested(BRIEF_CAPBANK + ["--dir", "out"], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    for step in ("DRC", "LVS", "GEOMETRY", "CAP"):
        assert any(ln.startswith(step) and ": PASS" in ln for ln in r.stdout.splitlines()), (step, r.stdout)
    sheets = list((tmp_path / "out").glob("capbank_*.json"))
    assert len(sheets) == 1
    want = json.loads(catalog.datasheet_path(sheets[0].stem).read_text())
    got = json.loads(sheets[0].read_text())
    assert got["signoff"] == want["signoff"] and got["capacitance"] == want["capacitance"]


@pytest.mark.parametrize("args, words", [
    (["prim", "capbank", "--units", "15"], "cannot be split evenly"),
    (["prim", "capbank", "--dev", "nfet_01v8"], "not a MiM"),
    (["prim", "capbank", "--w", "1.5"], "illegal size"),
    (["prim", "capbank", "--dummies", "half"], "dummies"),
    (["prim", "clockline", "--path", "0,0:30,1"], "not Manhattan"),
    (["prim", "clockline", "--path", "0,0:x,1"], "not a list of points"),
    (["prim", "clockline", "--metal", "met1"], "metal must be one of"),
    (["prim", "ladder", "--taps", "38,38"], "increasing"),
    (["prim", "ladder", "--taps", "39,42"], "common-centroid"),
    (["prim", "ladder", "--dev", "res_xhigh_po_9p99"], "unknown device"),
    (["prim", "ladder", "--mc", "1"], "sample count"),
    (["--kit", "nokit", "prim", "capbank"], "nokit"),
])
def test_bad_request_stops_and_writes_nothing(tmp_path, args, words):
    r = _nested(args, tmp_path)
    assert r.returncode == 2 and "nested: error:" in r.stderr, (args, r.stderr)
    assert words in r.stderr, (words, r.stderr)
    assert list(tmp_path.iterdir()) == [], args
