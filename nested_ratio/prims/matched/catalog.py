"""The matched primitives the library ships signed off (catalog.toml) and their JSON datasheets.

    python -m nested_ratio.prims.matched.catalog     # rebuild every datasheet in datasheets/

Each catalog build is made by the same functions a designer calls (pair/mirror, guard_ring) and
signed off whole (DRC, LVS, geometry, matching Monte Carlo at the bench's N and seed). A datasheet
holds no wall time and no path, so a rebuild on any machine gives the same file; CI rebuilds every
one and compares.
"""
from __future__ import annotations

import json
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

from ...errors import NestedError
from ..guard_ring import guard_ring
from . import Faults, mirror, pair

HERE = Path(__file__).resolve().parent
CATALOG = HERE / "catalog.toml"
DATASHEETS = HERE / "datasheets"
PRIMS = {"pair": pair, "mirror": mirror}


def builds() -> dict[str, dict]:
    return {b["name"]: b for b in tomllib.loads(CATALOG.read_text())["build"]}


def make(build: dict, *, args: dict | None = None, faults: Faults | None = None, ring: str | None = None,
         workdir: Path | None = None):
    """The build's component (a variant when args, faults or ring are given)."""
    if build["prim"] not in PRIMS:
        raise NestedError(f"catalog build {build.get('name')!r}: unknown primitive {build['prim']!r}")
    c = PRIMS[build["prim"]](**{**build["args"], **(args or {})}, faults=faults, workdir=workdir)
    ring = build["ring"] if ring is None else ring
    if ring != "none":
        guard_ring(c, ring)
    return c


def datasheet_path(component_name: str) -> Path:
    return DATASHEETS / f"{component_name}.json"


def rebuild(dest: Path = DATASHEETS, echo=print) -> list[Path]:
    from ..signoff import signoff
    from .mc import bench
    n = bench()["run"]["n"]
    out = []
    with tempfile.TemporaryDirectory(prefix="nested_catalog_") as tmp:
        for name, b in builds().items():
            c = make(b)
            sheet, verdicts = signoff(c, Path(tmp) / name, mc=n, seed=None, echo=echo)
            if not all(v.ok for v in verdicts):
                raise NestedError(f"catalog build {name} does not sign off: "
                                  + "; ".join(v.line() for v in verdicts if not v.ok))
            dest.mkdir(parents=True, exist_ok=True)
            p = dest / f"{c.name}.json"
            shutil.copyfile(Path(tmp) / name / f"{c.name}.json", p)
            out.append(p)
    return out


if __name__ == "__main__":
    for p in rebuild():
        print(f"wrote {p}")
    sys.exit(0)
