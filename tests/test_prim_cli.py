"""`nested prim` for the MiM bank, the clock line and the ladder: a thin shell over the functions; a bad
request stops with a clear error and writes nothing (the brief's capbank line as typed:
test_brief_lines.py)."""
from __future__ import annotations

import pytest
from conftest import nested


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
    r = nested(*args, cwd=tmp_path)
    assert r.returncode == 2 and "nested: error:" in r.stderr, (args, r.stderr)
    assert words in r.stderr, (words, r.stderr)
    assert list(tmp_path.iterdir()) == [], args
