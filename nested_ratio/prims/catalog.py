"""The primitives the library ships signed off, and their JSON datasheets.

    python -m nested_ratio.prims.catalog     # rebuild every datasheet in prims/datasheets/

Each primitive package (prims/<package>/) lists its builds in its own catalog.toml:

    [[build]]
    name = "..."            # the build's handle in tests and reports
    prim = "pair"           # the function the package exports
    args = { ... }          # its arguments, as a designer would call it
    ring = "p"              # optional: guard_ring kind, or "none"

Each build is made by the same functions a designer calls and signed off whole (DRC, LVS, geometry,
and its kind's own steps at their benches' default sample counts and seeds). A datasheet holds no
wall time and no path, so a rebuild on any machine gives the same file; CI rebuilds every one and
compares.
"""
from __future__ import annotations

import sys
import tempfile
import tomllib
from pathlib import Path

from ..errors import NestedError
from ..files import atomic_write
from .guard_ring import guard_ring
from .kinds import MODULES, gating, hooks

HERE = Path(__file__).resolve().parent
DATASHEETS = HERE / "datasheets"
PACKAGES = ("matched", "capbank", "flycap", "clockline", "ladder", "switch", "stdcell")


def catalogs() -> list[Path]:
    return [HERE / p / "catalog.toml" for p in PACKAGES if (HERE / p / "catalog.toml").is_file()]


def builds() -> dict[str, dict]:
    out = {}
    for path in catalogs():
        for b in tomllib.loads(path.read_text()).get("build", []):
            if b["name"] in out:
                raise NestedError(f"catalog build name {b['name']!r} is used twice ({path})")
            out[b["name"]] = b
    return out


def make(build: dict, *, args: dict | None = None, faults=None, ring: str | None = None,
         workdir: Path | None = None):
    """The build's component (a variant when args, faults or ring are given). `faults` is the
    package's Faults object or a dict of its fields."""
    prim = build["prim"]
    if prim not in MODULES:
        raise NestedError(f"catalog build {build.get('name')!r}: unknown primitive {prim!r}")
    mod = hooks(prim)
    if isinstance(faults, dict):
        faults = mod.Faults(**{k: tuple(v) if isinstance(v, list) else v for k, v in faults.items()})
    c = getattr(mod, prim)(**{**build["args"], **(args or {})}, faults=faults, workdir=workdir)
    ring = build.get("ring", "none") if ring is None else ring
    if ring != "none":
        guard_ring(c, ring)
    return c


def default_mc(prim: str) -> int | None:
    """The sample count of the kind's Monte Carlo bench (None: the kind has none)."""
    return getattr(hooks(prim), "default_mc", lambda: None)()


def datasheet_path(component_name: str) -> Path:
    return DATASHEETS / f"{component_name}.json"


def rebuild(dest: Path = DATASHEETS, echo=print, only: list[str] | None = None) -> list[Path]:
    from .signoff import signoff
    out = []
    with tempfile.TemporaryDirectory(prefix="nested_catalog_") as tmp:
        for name, b in builds().items():
            if only and name not in only:
                continue
            c = make(b)
            sheet, verdicts = signoff(c, Path(tmp) / name, mc=default_mc(b["prim"]), seed=None, echo=echo)
            gate = gating(b["prim"], verdicts)
            if not all(v.ok for v in gate):
                raise NestedError(f"catalog build {name} does not sign off: "
                                  + "; ".join(v.line() for v in gate if not v.ok))
            p = dest / f"{c.name}.json"
            atomic_write(p, (Path(tmp) / name / f"{c.name}.json").read_text())    # whole, or not at all
            out.append(p)
    return out


if __name__ == "__main__":
    for p in rebuild(only=sys.argv[1:] or None):
        print(f"wrote {p}")
    sys.exit(0)
