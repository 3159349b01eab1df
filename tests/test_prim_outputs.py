"""A primitive's run leaves nothing that looks finished unless it passed: its views and datasheet are
made in <name>.partial/ and get their final names only when every step passed; a failed run is kept
in <name>.failed/, a stopped one in <name>.partial/; what an earlier run left is removed at the start.
SIGINT during `nested prim pair ... --mc 200`'s Monte Carlo ends it with exit 130, one line on stderr
and no file under a final name. The ladder's Monte Carlo runs only with --mc N."""
from __future__ import annotations

import hashlib
import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

import nested_ratio.prims.signoff as so
from nested_ratio.errors import FlowStepFailed
from nested_ratio.prims import catalog
from nested_ratio.signoff.common import Verdict

PAIR_ARGS = ["prim", "pair", "--dev", "nfet_01v8", "--w", "2", "--l", "0.5", "--m", "4", "--pattern", "ABBA/BAAB",
             "--dummies", "1", "--ring", "p", "--mc", "200"]
PAIR_NAME = "pair_nfet_01v8_w2_l0p5_m4_abba_baab_d1_ringp"
FINAL = (".json", ".gds", ".spice", ".sim.spice")


def _plant_earlier_run(folder: Path, name: str) -> None:
    """What an earlier run of `name` would have left: its views, datasheet and folders."""
    folder.mkdir(parents=True, exist_ok=True)
    for ext in FINAL:
        (folder / f"{name}{ext}").write_text("from an earlier run\n")
    for d in ("signoff", "failed", "partial"):
        (folder / f"{name}.{d}").mkdir()
        (folder / f"{name}.{d}" / "old.log").write_text("old\n")


def _files(folder: Path) -> list[str]:
    return sorted(p.name for p in folder.iterdir() if p.is_file())


def _fake_steps(monkeypatch, drc_ok=True, lvs=None):
    """DRC and LVS verdicts without the tools (the staging is what is judged here); `lvs` may raise."""
    monkeypatch.setattr(so, "run_drc", lambda gds, cell, rundir: Verdict("drc", cell, drc_ok, counts={"x": 0}))

    def run_lvs(gds, cell, ref, rundir, ports):
        if lvs is not None:
            raise lvs
        return Verdict("lvs", cell, True, counts={"result": "match"})

    monkeypatch.setattr(so, "run_lvs", run_lvs)


@pytest.fixture
def clockline():
    return catalog.make(catalog.builds()["clockline_bend"])


def test_outputs_get_their_final_names_only_when_every_step_passed(tmp_path, monkeypatch, clockline):
    c = clockline
    _plant_earlier_run(tmp_path, c.name)
    _fake_steps(monkeypatch)
    sheet, verdicts = so.signoff(c, tmp_path, echo=lambda s: None)
    assert all(v.ok for v in verdicts)
    assert _files(tmp_path) == sorted(f"{c.name}{e}" for e in FINAL)
    assert sorted(p.name for p in tmp_path.iterdir() if p.is_dir()) == [f"{c.name}.signoff"]
    assert not (tmp_path / f"{c.name}.signoff" / "old.log").exists()        # the earlier run's work went
    got = json.loads((tmp_path / f"{c.name}.json").read_text())
    gds = (tmp_path / f"{c.name}.gds").read_bytes()
    assert got["gds_sha256"] == hashlib.sha256(gds).hexdigest() == sheet["gds_sha256"]
    assert set(got["tools"]) >= {"magic", "netgen", "klayout", "ngspice", "xschem", "pdk"}


def test_a_failed_run_is_kept_under_no_final_name(tmp_path, monkeypatch, clockline):
    c = clockline
    _plant_earlier_run(tmp_path, c.name)
    _fake_steps(monkeypatch, drc_ok=False)
    said = []
    _, verdicts = so.signoff(c, tmp_path, echo=said.append)
    assert not all(v.ok for v in verdicts)
    assert _files(tmp_path) == []                            # the earlier run's views and datasheet too
    failed = tmp_path / f"{c.name}.failed"
    assert sorted(p.name for p in tmp_path.iterdir()) == [failed.name]
    assert {f"{c.name}{e}" for e in FINAL} <= {p.name for p in failed.iterdir()}
    assert not json.loads((failed / f"{c.name}.json").read_text())["signoff"]["drc"]["ok"]
    assert any(str(failed) in s and "FAILED" in s for s in said), said


@pytest.mark.parametrize("stop", [FlowStepFailed("netgen stopped"), KeyboardInterrupt()])
def test_a_stopped_run_leaves_only_its_partial_folder(tmp_path, monkeypatch, clockline, stop):
    c = clockline
    _plant_earlier_run(tmp_path, c.name)
    _fake_steps(monkeypatch, lvs=stop)
    said = []
    with pytest.raises(type(stop)):
        so.signoff(c, tmp_path, echo=said.append)
    assert _files(tmp_path) == []
    partial = tmp_path / f"{c.name}.partial"
    assert sorted(p.name for p in tmp_path.iterdir()) == [partial.name]
    assert (partial / f"{c.name}.gds").is_file() and not (partial / f"{c.name}.json").exists()
    if isinstance(stop, FlowStepFailed):
        assert any(str(partial) in s for s in said), said


def test_sigint_during_the_pair_monte_carlo(tmp_path):
    """`nested prim pair ... --mc 200`, SIGINT once its Monte Carlo has started: exit 130, one line
    `nested: interrupted`, no traceback, nothing under a final name (and the earlier run's datasheet
    and views, planted here, removed when the run started)."""
    _plant_earlier_run(tmp_path, PAIR_NAME)
    # Ctrl-C reaches the program as it does from a terminal: a job started in the background by a
    # non-interactive shell (as CI may start this suite) inherits SIGINT ignored, and Python then
    # installs no KeyboardInterrupt at all; the child gets the default disposition back
    p = subprocess.Popen([sys.executable, "-m", "nested_ratio", *PAIR_ARGS], cwd=tmp_path, stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True, stdin=subprocess.DEVNULL,
                         preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        for line in p.stdout:                        # the last step line before the Monte Carlo
            if line.startswith("GEOMETRY"):
                break
        deck = tmp_path / f"{PAIR_NAME}.partial" / "mc" / "unit" / "pair_mc.cir"
        t0 = time.monotonic()
        while not deck.exists() and p.poll() is None and time.monotonic() - t0 < 120:
            time.sleep(0.02)
        assert deck.exists(), "the Monte Carlo never started"
        os.kill(p.pid, signal.SIGINT)
        out, err = p.communicate(timeout=60)
    finally:
        if p.poll() is None:
            p.kill()
            p.wait()
    assert p.returncode == 130, (out, err)
    assert err == "nested: interrupted\n", err
    assert "Traceback" not in out + err
    assert _files(tmp_path) == []
    assert sorted(p.name for p in tmp_path.iterdir()) == [f"{PAIR_NAME}.partial"]


def test_ladder_runs_its_monte_carlo_only_when_asked(tmp_path, monkeypatch):
    """`nested prim ladder` signs off without a Monte Carlo; with --mc N it runs N samples (as pair and
    mirror do). The catalog's build keeps its bench's default count."""
    from nested_ratio import cli
    asked = []
    monkeypatch.setattr(so, "signoff", lambda c, outdir, **kw: (asked.append(kw), ({}, []))[1])
    for extra in ([], ["--mc", "50", "--seed", "3"]):
        a = cli.parser().parse_args(["prim", "ladder", "--dir", str(tmp_path), *extra])
        assert cli.cmd_prim(a) == 0
    assert [(k["mc"], k["seed"]) for k in asked] == [(None, None), (50, 3)]
    assert catalog.default_mc("ladder") == 1000
