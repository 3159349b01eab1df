"""`python -m nested_ratio.digital`: the digital path on one design (flow.run), one line a step, exit 1
when the simulations disagree or a timing row fails, 2 on an error."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..errors import NestedError


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m nested_ratio.digital", description=__doc__)
    p.add_argument("verilog", type=Path)
    p.add_argument("--top", required=True)
    p.add_argument("--vectors", type=Path, required=True, help="the stimulus: one row a clock cycle (TOML)")
    p.add_argument("--lib-dir", type=Path, required=True, help="the folder of the corners' Liberty files")
    p.add_argument("--out", type=Path, required=True, help="the run folder (its step folders are emptied)")
    p.add_argument("--cells", type=Path, default=None,
                   help="a SPICE file with the cells' subcircuits (default cells.py's simulation form)")
    a = p.parse_args(argv)
    from . import flow
    try:
        r = flow.run(a.verilog, a.top, a.vectors, a.lib_dir, a.out, cells_file=a.cells)
    except NestedError as e:
        print(f"nested: error: {e}", file=sys.stderr)
        return 2
    print(f"SYNTH {a.top}: " + ", ".join(f"{c} {n}" for c, n in r.synth.counts.items())
          + f" ({r.synth.cells_total} cells) [{r.synth.wall:.1f} s]")
    ag = r.agreement
    print(f"SIM {a.top}: RTL / XSPICE / transistor {'agree' if ag.ok else 'DISAGREE'} over {ag.cycles} cycles "
          f"({len(ag.mismatches)} mismatches; first: {ag.first()}) [transistor {r.tran.wall:.1f} s]")
    print(r.verdict.line())
    for d in r.verdict.details:
        print(f"  {d}")
    return 0 if r.ok else 1


if __name__ == "__main__":
    sys.exit(main())
