"""`python -m nested_ratio.views.liberty [--check]`: rewrite the committed Liberty files (lib/ beside
this file: every corner of spec.toml [liberty], the short form, on the extracted cells), or with
--check compare a fresh tt characterisation with the committed one (exit 1 when they differ).

The committed files are the hand-over view that Yosys, XSPICE and OpenSTA read; CI re-characterises
the typical corner and holds it equal to its committed file, so a cell or bench change that moves a
figure shows as a stale Liberty."""
from __future__ import annotations

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

from ...errors import NestedError
from .characterise import COMMITTED, build_liberty, default_netlists


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m nested_ratio.views.liberty", description=__doc__)
    p.add_argument("--check", action="store_true", help="compare the typical corner only, write nothing")
    p.add_argument("--jobs", type=int, default=None, help="corners characterised at a time")
    a = p.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="liberty_") as tmp:
            nets = default_netlists(Path(tmp) / "netlists", "extracted")
            from .config import load_spec
            spec = load_spec()
            corners = [spec.corners[[c.tag for c in spec.corners].index("tt_027C_1v00")]] if a.check else None
            paths = build_liberty(Path(tmp) / "lib", full=False, netlists=nets, corners=corners, jobs=a.jobs,
                                  )
            if a.check:
                fresh = paths[0]
                same = fresh.read_bytes() == (COMMITTED / fresh.name).read_bytes()
                print(f"{fresh.name}: {'the committed file is current' if same else 'STALE: rewrite with python -m nested_ratio.views.liberty'}")
                return 0 if same else 1
            COMMITTED.mkdir(exist_ok=True)
            for f in paths:
                shutil.copyfile(f, COMMITTED / f.name)
                print(f"wrote {COMMITTED / f.name}")
    except NestedError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
