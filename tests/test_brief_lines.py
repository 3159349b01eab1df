"""The brief's usage lines run as typed (the words of nested_ratio/brief.toml's command items, nothing
added): each primitive line in an empty folder signs its primitive off there and writes the same
verdicts as the catalog's datasheet; the Python line builds the ringed pair. The CLI records each
line that ran to its end in the run's evidence (spec/evidence.py), which the checklist reads.
`nested size` as typed is run in test_rsc_size.py, the converter's build and check lines in
test_checklist.py."""
from __future__ import annotations

import json
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from nested_ratio.prims import catalog
from nested_ratio.spec import checklist, evidence

LINES = {it.id: it.words for it in checklist.items() if it.command}
PRIM_LINES = ("command_pair", "command_mirror", "command_capbank")
# the catalog build each line is (prims/<package>/catalog.toml names the brief's lines)
CATALOG = {"command_pair": "pair_nfet_brief", "command_mirror": "mirror_pfet_brief",
           "command_capbank": "capbank_brief"}


def _argv(line: str) -> list[str]:
    argv = shlex.split(line.lstrip("$ "))
    assert argv[0] == "nested"
    return argv


@pytest.mark.parametrize("item", PRIM_LINES)
def test_primitive_line_as_typed(item, tmp_path):
    argv = _argv(LINES[item])
    nested = Path(sys.executable).with_name("nested")      # the console script pip installed
    r = subprocess.run([str(nested), *argv[1:]], cwd=tmp_path, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stdout + r.stderr
    for step in ("DRC", "LVS", "GEOMETRY"):
        assert any(ln.startswith(step) and ": PASS" in ln for ln in r.stdout.splitlines()), (step, r.stdout)
    sheets = [p for p in tmp_path.glob("*.json")]
    assert len(sheets) == 1, sorted(p.name for p in tmp_path.iterdir())
    build = catalog.builds()[CATALOG[item]]
    want = json.loads(catalog.datasheet_path(sheets[0].stem).read_text())
    got = json.loads(sheets[0].read_text())
    # the same primitive as the catalog's build of this line, signed off alike (the catalog's also
    # ran its kind's Monte Carlo or capacitance step, which the line runs only where it has no option)
    assert got["cell"] == want["cell"] and got["devices"] == want["devices"], build["name"]
    for step in ("drc", "lvs", "geometry"):
        assert got["signoff"][step]["ok"] and got["signoff"][step]["counts"] == want["signoff"][step]["counts"]
    if item == "command_capbank":
        assert got["capacitance"] == want["capacitance"]


def test_python_line_as_typed(monkeypatch):
    """`>>> from nested_ratio import pair, guard_ring; c = pair(...); guard_ring(c, 'p')`, executed as
    written: a pair of 4 + 4 units inside a p ring."""
    code = LINES["command_python"].removeprefix(">>>").strip()
    scope: dict = {}
    exec(code, scope)        # the line itself, not a paraphrase of it
    c = scope["c"]
    assert c.info["ring"] == "p" and c.ports == ["da", "db", "ga", "gb", "s", "b"]
    assert sum(d.role == "A" for d in c.devices) == 4 and sum(d.role == "B" for d in c.devices) == 4
    evidence.record(checklist.command_keys(next(i for i in checklist.items() if i.id == "command_python"))[0],
                    True, rc=0)
