"""The digital commands as a designer types them, on bad input: one clear line, exit 2, nothing written.
(The good paths run in test_stdcell_layout.py, test_liberty.py and test_digital_path.py.)"""
from __future__ import annotations

from pathlib import Path

from conftest import nested

from nested_ratio.views.liberty import COMMITTED

CASES = Path(__file__).parent / "cases"


def test_an_unknown_cell_is_named_and_nothing_is_written(tmp_path):
    r = nested("prim", "stdcell", "--name", "nand3_x1", "--dir", str(tmp_path / "out"), cwd=tmp_path)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "unknown cell 'nand3_x1'" in r.stderr and "inv_x1" in r.stderr
    assert not any((tmp_path / "out").glob("*")) if (tmp_path / "out").exists() else True


def test_a_missing_design_file_is_named(tmp_path):
    r = nested("digital", str(tmp_path / "nope.v"), "--top", "counter4", "--vectors", str(CASES / "counter4_vectors.toml"),
               "--lib-dir", str(COMMITTED), "--dir", str(tmp_path / "run"), cwd=tmp_path)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "nope.v" in r.stderr, r.stderr


def test_a_folder_without_the_corners_liberty_is_refused(tmp_path):
    r = nested("digital", str(CASES / "counter4.v"), "--top", "counter4", "--vectors",
               str(CASES / "counter4_vectors.toml"), "--lib-dir", str(tmp_path / "empty"), "--dir",
               str(tmp_path / "run"), cwd=tmp_path)
    assert r.returncode == 2, r.stdout + r.stderr
    assert "nested_ctl__tt_027C_1v00" in r.stderr or "Liberty" in r.stderr, r.stderr
