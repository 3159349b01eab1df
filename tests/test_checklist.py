"""The one unmet list is the brief's whole checklist (nested_ratio/brief.toml): every row, cell, view,
planted fault, command and CI promise of ../shared/brief.md, next release included, built only on
evidence of the same run. Taking one piece of evidence of each kind away brings its item back; no
release is cut while the list holds an item."""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest
from conftest import nested, record_check

from nested_ratio import cli
from nested_ratio.spec import checklist, evidence, load

BRIEF = Path(__file__).resolve().parents[2] / "shared" / "brief.md"
ROOT = Path(__file__).resolve().parents[1]


def _flat(text: str) -> str:
    return re.sub(r"\s+", " ", text)


ITEMS = checklist.items()


# ------------------------------------------------------------------------------------- the table


def test_every_item_quotes_the_brief():
    """Each item carries the brief's own words (found verbatim in brief.md)."""
    text = _flat(BRIEF.read_text())
    for it in ITEMS:
        assert _flat(it.words) in text, (it.id, it.words)


def test_every_row_of_the_brief_is_an_item():
    """Every binding and stretch row of the converter's table is an item (the rows the brief lists)."""
    rows = {f"rsc.{r.name}" for r in load("rsc").rows if r.kind in ("binding", "stretch")}
    assert rows == {it.row for it in ITEMS if it.row}
    assert sum(bool(it.row) and load("rsc").row(it.row[4:]).kind == "binding"
               for it in ITEMS) == 6


def test_every_usage_line_and_planted_fault_is_an_item():
    text = BRIEF.read_text()
    usage = [ln.strip() for ln in text.splitlines() if re.match(r"\s+(\$|>>>) ", ln)]
    assert len(usage) == 7
    assert sorted(usage) == sorted(it.words for it in ITEMS if it.command)
    faults = re.search(r"CI must catch these planted faults:\n((?:- .*\n)+)", text).group(1)
    bullets = [b[2:].rstrip(";.") for b in faults.splitlines()]
    assert len(bullets) == 5
    assert sorted(bullets) == sorted(it.words for it in ITEMS if it.group == "faults")
    release = re.search(r"The first release contains:\n((?:- .*\n)+)", text).group(1)
    for b in release.splitlines():
        # every part of a first-release bullet is named by an item's words (the primitives by kind)
        if b.startswith("- the primitives"):
            continue
        body = b[2:].rstrip(";.")
        for part in re.split(r"; |, (?=\d|and the |switches)", body):
            assert any(_flat(it.words) in _flat(part) or _flat(part) in _flat(it.words) for it in ITEMS), part


def test_groups_hold_what_the_issue_lists():
    groups = {g: [it.id for it in ITEMS if it.group == g] for g in checklist.GROUPS}
    assert all(groups.values()), groups
    # next release: the rectifier, its comparator, start-up/power-good, the release, three benches
    assert len(groups["next"]) == 7
    # views: symbol, LEF, Verilog-A model, datasheet, and the model's agreement
    assert len(groups["views"]) == 5


# ---------------------------------------------------------------------------------- the evidence


def _full_evidence() -> dict:
    """Every record every item needs, each passed, rows inside their limits on the extracted netlist."""
    ev = {}
    ok = {"ok": True}
    for it in ITEMS:
        if it.row:
            _, row = checklist.spec_row(it.row)
            v = row.typ if row.typ is not None else (row.max if row.max is not None else row.min)
            for k in checklist.row_keys(it):
                ev[k] = {"ok": True, "value": v, "netlist": "extracted", "corner": "tt", "temp": 27.0}
            if ":" in row.bench:
                ev[f"block:{row.bench.partition(':')[0].strip()}"] = dict(ok)
        if it.command:
            for k in checklist.command_keys(it):
                ev[k] = dict(ok)
        for k in it.needs:
            ev[k] = dict(ok)
    return ev


def _open(ev) -> set[str]:
    return {s.item.id for s in checklist.open_items(ev)}


def test_the_list_is_empty_only_when_every_item_is_built():
    ev = _full_evidence()
    assert _open(ev) == set()
    assert _open({}) == {it.id for it in ITEMS}


@pytest.mark.parametrize("kind, change, comes_back", [
    ("a fault no longer caught", ("fail", "case:wcomp.half_width_device"), {"fault_half_width_input", "ci_fault_mis_sized"}),
    ("a fault case not run", ("drop", "case:sc21_unit.no_ring"), {"fault_deleted_ring_or_shield", "cell_guard_ring"}),
    ("a failed sign-off", ("fail", "block:wcomp"), {"cell_window_comparators", "row_comparator_offset_3sigma",
                                                   "ci_signed_off_layouts", "ci_liberty"}),
    ("a primitive that did not sign off", ("fail", "prim:capbank_brief"), {"cell_capbank"}),
    ("a Monte Carlo that failed its gates", ("fail", "mc:ladder_window"), {"cell_ladder", "ci_monte_carlo"}),
    ("a row measured just outside its limit", ("value", "row:wcomp.offset_3sigma_hi", 0.010 * (1 + 1e-6)),
     {"row_comparator_offset_3sigma"}),
    ("a row measured on the schematic only", ("netlist", "row:wcomp.offset_3sigma_lo", "schematic"),
     {"row_comparator_offset_3sigma"}),
    ("a binding row of the converter measured below its limit", ("value", "row:rsc.vout_regulation", 0.95 * (1 - 1e-6)),
     {"row_vout_regulation"}),
    ("a binding row of the converter measured above its limit", ("value", "row:rsc.vout_regulation", 1.05 * (1 + 1e-6)),
     {"row_vout_regulation"}),
    ("a missing view", ("drop", "view:rsc.lef"), {"view_lef"}),
    ("a command that failed", ("fail", "command:nested prim mirror --dev pfet_01v8 --ratio 1:4 --ring n"), {"command_mirror"}),
    ("a command not run as typed", ("drop", "command:nested size rsc --vin 1.3:2.2 --vout 1.0 --il 50u:200u --rs 500"),
     {"command_size"}),
    ("a check of the contract that failed", ("fail", "check:nokit"), {"ci_nokit"}),
    ("a stretch row not measured", ("drop", "row:rsc.vout_spot_noise"), {"row_spot_noise_stretch"}),
])
def test_taking_one_piece_of_evidence_brings_its_item_back(kind, change, comes_back):
    ev = _full_evidence()
    op, key, *arg = change
    assert key in ev, key
    if op == "drop":
        del ev[key]
    elif op == "fail":
        ev[key]["ok"] = False
    else:
        ev[key][op] = arg[0]
    assert _open(ev) == comes_back, kind


def test_rows_at_their_limits_are_built_and_a_stretch_row_gates_nothing():
    ev = _full_evidence()
    for value in (0.95, 1.05):
        ev["row:rsc.vout_regulation"]["value"] = value
        assert "row_vout_regulation" not in _open(ev)
    ev["row:rsc.vout_spot_noise"]["value"] = 3.0e-9          # past the stretch limit: printed, built
    assert "row_spot_noise_stretch" not in _open(ev)
    st = next(s for s in checklist.evaluate(ev) if s.item.id == "row_spot_noise_stretch")
    assert "OUTSIDE" in st.figure


def test_records_of_a_run_and_the_last_one_wins(tmp_path, monkeypatch):
    monkeypatch.setenv(evidence.ENV, str(tmp_path / "ev"))
    assert evidence.record("check:x", True) is not None
    assert evidence.load()["check:x"]["ok"]
    evidence.record("check:x", False, why="broke later")
    assert not evidence.load()["check:x"]["ok"]
    for p in (tmp_path / "ev").iterdir():
        assert p.stat().st_mode & 0o777 == 0o644, p
    monkeypatch.delenv(evidence.ENV)
    assert evidence.record("check:y", True) is None and evidence.load() == {}


def test_the_brief_toml_refuses_an_item_it_could_not_judge(tmp_path):
    from nested_ratio.errors import NestedError
    base = 'id = "x"\ngroup = "cells"\nwords = "w"\n'
    for body, says in ((base, "names no evidence"), (base.replace("cells", "misc") + 'needs = ["a"]\n', "group"),
                       (base + 'needs = ["a"]\nbuilt = true\n', "unknown field")):
        p = tmp_path / "brief.toml"
        p.write_text("[[item]]\n" + body)
        with pytest.raises(NestedError, match=says):
            checklist.items(p)


# ------------------------------------------------------------------------------- the printout


def test_unmet_prints_groups_in_order_and_the_list_last(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv(evidence.ENV, str(tmp_path / "ev"))
    evidence.record("prim:capbank_brief", True)
    evidence.record("prim:capbank_8u2c", True)
    rc = cli.main(["unmet"])
    out = capsys.readouterr().out
    assert rc == 0
    built, unmet = out.split("UNMET LIST")
    assert "cell_capbank" in built and "cell_capbank" not in unmet
    heads = [ln.strip() for ln in unmet.splitlines()[1:] if ln.startswith(" ") and not ln.startswith("  ")]
    assert heads == [checklist.GROUPS[g] for g in checklist.GROUPS]
    # each open item with the brief's words and why it is open
    assert '- row_vout_regulation: "VOUT stays within 1.0 V ±5%' in unmet and "no bench measures it yet" in unmet
    assert out.rstrip().splitlines()[-1].startswith("release:")


# ------------------------------------------------------------------------------------ the release


@pytest.mark.parametrize("version, n_open, ok", [
    ("0.0.1", 57, True), ("0.99.99", 1, True), ("1.0.0rc1", 3, True),
    ("1.0.0", 1, False), ("1.0.1", 1, False), ("2.0", 5, False),
    ("1.0.0", 0, True), ("0.9.0", 0, True),
])
def test_release_gate(version, n_open, ok):
    assert checklist.release_gate(version, n_open)[0] is ok


def test_a_release_with_open_items_fails_ci_and_before_it_ci_prints_the_list(monkeypatch, tmp_path, capsys):
    """`.ci/run` ends with `nested unmet`'s exit status; from 1.0.0 on an open item fails it."""
    monkeypatch.setenv(evidence.ENV, str(tmp_path / "ev"))
    monkeypatch.setattr(checklist, "package_version", lambda: "1.0.0")
    assert cli.main(["unmet"]) == 1
    assert "no release is cut while the list holds one" in capsys.readouterr().out
    monkeypatch.setattr(checklist, "package_version", lambda: "0.9.9")
    assert cli.main(["unmet"]) == 0
    out = capsys.readouterr().out
    assert "UNMET LIST (" in out and "no release cut" in out
    # and CI takes its exit status from it after the tests
    ci = (ROOT / ".ci" / "run").read_text()
    assert re.search(r"^nested unmet\nurc=\$\?$", ci, re.M) and ci.rstrip().endswith("exit $urc")
    version = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["version"]
    assert checklist.release_of(version) is None or checklist.release_of(version) < checklist.FIRST_RELEASE
    monkeypatch.undo()                 # back to the run's own evidence folder before recording in it
    record_check("release_gate", True)


# ------------------------------------------------------------------------------ the brief's lines




@pytest.mark.parametrize("line", [it.words for it in ITEMS if it.id in ("command_build_rsc", "command_check_rsc")])
def test_converter_lines_are_accepted_and_stop_naming_what_blocks_them(line, tmp_path):
    argv = line[2:].split("&&")[0].split()[1:]
    r = nested(*argv, cwd=tmp_path)
    assert r.returncode == 2, r.stderr
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("nested: error:") and "open checklist items block it" in lines[0]
    assert "cell_rsc_stages" in lines[0] and "unrecognized" not in lines[0]
    assert list(tmp_path.iterdir()) == []


def test_converter_options_are_refused_for_another_block(tmp_path):
    r = nested("build", "sc21", "--stages", "3", cwd=tmp_path)
    assert r.returncode == 2 and "only the converter" in r.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("argv, says", [
    (["size", "rsc", "--json", "{file}/rsc.json"], "is not a folder"),
    (["size", "rsc", "--json", "/proc/nested/rsc.json"], "cannot be written"),
    (["size", "rsc", "--json", "{dir}"], "is a folder"),
    (["build", "sc21", "--dir", "{file}/sub"], "is not a folder"),
    (["prim", "capbank", "--dir", "/proc/nested"], "cannot be written"),
])
def test_an_output_folder_that_cannot_be_written_is_refused_first(argv, says, tmp_path):
    """One `nested: error:` line before any work (the sizing's ngspice runs would take ~20 s)."""
    f = tmp_path / "a_file"
    f.write_text("")
    d = tmp_path / "a_dir"
    d.mkdir()
    argv = [a.format(file=f, dir=d) for a in argv]
    r = nested(*argv, cwd=tmp_path)
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and r.stderr.startswith("nested: error:"), r.stderr
    assert says in r.stderr and "Traceback" not in r.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["a_dir", "a_file"] and not list(d.iterdir())
