"""Planted faults as patches: a deliberate test bug (tests/cases/patches/*.patch, its first lines say so)
applied by `git apply` to a copy of one product module in a test's own folder, and that copy loaded as
a module of the product's package (its relative imports resolve there). The product itself never
holds a switch for the bug."""
from __future__ import annotations

import importlib
import re
import subprocess
import sys
import types
from pathlib import Path

import nested_ratio

PATCHES = Path(__file__).parent / "cases" / "patches"
ROOT = Path(nested_ratio.__file__).resolve().parent.parent


def patched_module(module: str, patch: str, workdir: Path, patches: Path = PATCHES) -> types.ModuleType:
    """`module` (a dotted name of the product) with `patch` (a file of PATCHES) applied to a copy of
    its source under `workdir`; raises if the patch does not say it is a test bug or does not apply."""
    pfile = Path(patches) / patch
    text = pfile.read_text()
    if not re.match(r"# This is a deliberate test bug", text):
        raise ValueError(f"{pfile}: a planted fault's patch must say first that it is a deliberate test bug")
    orig = Path(importlib.import_module(module).__file__).resolve()
    rel = orig.relative_to(ROOT)
    copy = Path(workdir) / rel
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(orig.read_text())
    r = subprocess.run(["git", "apply", "-p1", str(pfile)], cwd=workdir, capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"{pfile} does not apply to a copy of {rel}: {r.stderr.strip()}")
    if copy.read_text() == orig.read_text():
        raise RuntimeError(f"{pfile} changed nothing in {rel}")
    name = f"{module}__patched_{Path(patch).stem}"
    mod = types.ModuleType(name)
    mod.__file__ = str(copy)
    mod.__package__ = module.rpartition(".")[0]
    sys.modules[name] = mod            # dataclasses look their module up by name
    exec(compile(copy.read_text(), str(copy), "exec"), mod.__dict__)
    return mod


def patched_gds(flow, patch: str, out: Path, workdir: Path):
    """The block's GDS built by its layout generator with `patch` applied to a copy of it: the gds
    step's verdict, as Flow.gds gives for the clean cell."""
    from nested_ratio.blocks.common import write_gds
    from nested_ratio.flow import block_module
    from nested_ratio.signoff.common import Verdict, timed
    t = timed()
    layout = patched_module(block_module(flow.cell, "layout").__name__, patch, Path(workdir))
    built = layout.build(flow.dir / "gen")
    write_gds(built, Path(out))
    return Verdict("gds", flow.cell, True, counts={"pins": len(built.pins), "devices": len(built.devices),
                                                   "faults": f"patch {patch}"}, details=[str(out)], wall=t())
