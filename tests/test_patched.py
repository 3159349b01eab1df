"""The planted-fault patches (tests/patched.py): each says first that it is a deliberate test bug and
applies to a copy of the product; a patch that does not say so, or does not apply, is refused; the
product's drive_rail and rsc_noc generators hold no fault switch."""
from __future__ import annotations

import inspect

import pytest
from patched import PATCHES, patched_module

from nested_ratio.blocks.drive_rail import layout as rail_layout
from nested_ratio.blocks.rsc_noc import layout as noc_layout


@pytest.mark.parametrize("patch", sorted(p.name for p in PATCHES.glob("*.patch")))
def test_each_patch_is_a_labelled_test_bug_that_applies(patch, tmp_path):
    assert PATCHES.joinpath(patch).read_text().startswith("# This is a deliberate test bug")
    module = {"drive_rail": rail_layout, "rsc_noc": noc_layout}[patch.split("_no_")[0]]
    m = patched_module(module.__name__, patch, tmp_path)
    assert inspect.getsource(module) != open(m.__file__).read()


def test_an_unlabelled_or_stale_patch_is_refused(tmp_path):
    src = PATCHES / "rsc_noc_no_delay.patch"
    body = src.read_text().split("diff --git", 1)[1]
    (tmp_path / "p").mkdir()
    (tmp_path / "p" / "unlabelled.patch").write_text("diff --git" + body)
    (tmp_path / "p" / "stale.patch").write_text("# This is a deliberate test bug (garbled)\ndiff --git"
                                                + body.replace("built.devices[name] = (xr, y_r)", "no such line"))
    with pytest.raises(ValueError):
        patched_module(noc_layout.__name__, "unlabelled.patch", tmp_path / "a", tmp_path / "p")
    with pytest.raises(RuntimeError):
        patched_module(noc_layout.__name__, "stale.patch", tmp_path / "b", tmp_path / "p")


def test_the_generators_hold_no_fault_switch():
    for mod in (rail_layout, noc_layout):
        assert not hasattr(mod, "Faults"), mod.__name__
        assert list(inspect.signature(mod.build).parameters) == ["workdir"], mod.__name__
