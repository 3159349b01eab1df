"""The brief's comparator fault on the schematic side: one comparator's input device at half width.

The layout side is layout.Faults(half_width_both=...) (every unit of that device at W/2); here the
schematic's netlist (xschem's, LVS or simulation form) gets the same change, so LVS matches and only
the spec gate can see the fault, through the offset row. Both comparators are instances of one
subcircuit (wcomp_latch), so the faulted one gets a copy of it (wcomp_latch_hw) whose input device
A (every unit MA[k]) is at half width.
"""
from __future__ import annotations

import re

from ...errors import NestedError

LATCH = "wcomp_latch"
INSTANCE = {"lo": "x_lo", "hi": "x_hi"}


def _block(lines: list[str], name: str) -> tuple[int, int]:
    """First and last line index of `.subckt name` ... `.ends`."""
    start = next((i for i, ln in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", ln, re.I)), None)
    if start is None:
        raise NestedError(f"the schematic netlist has no .subckt {name}")
    end = next(i for i in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.I))
    return start, end


def half_width_device(netlist: str, comp: str) -> str:
    """`netlist` with comparator `comp`'s (lo or hi) input device A at half width: every MA unit of a
    copy of the latch subcircuit, used by that comparator's instance only."""
    if comp not in INSTANCE:
        raise NestedError(f"half-width fault names comparator {comp!r}; give 'lo' or 'hi'")
    lines = netlist.splitlines()
    s, e = _block(lines, LATCH)
    copy = [re.sub(rf"(\.subckt\s+){LATCH}\b", rf"\g<1>{LATCH}_hw", lines[s], flags=re.I)]
    halved = 0
    for ln in lines[s + 1:e + 1]:
        if re.match(r"XMA\[\d+\]\s", ln):
            ln, n = re.subn(r"\bW=([0-9.]+)", lambda m: f"W={float(m.group(1)) / 2:g}", ln, count=1)
            halved += n
        copy.append(ln)
    if not halved:
        raise NestedError(f"the schematic's {LATCH} holds no input unit MA[k] with a W")
    inst = INSTANCE[comp]
    out, hit = [], 0
    for ln in lines:
        if re.match(rf"{inst}\s", ln, re.I) and ln.split()[-1] == LATCH:
            ln = ln.rsplit(" ", 1)[0] + f" {LATCH}_hw"
            hit += 1
        out.append(ln)
    if hit != 1:
        raise NestedError(f"the schematic netlist has {hit} instances {inst} of {LATCH}, not one")
    return "\n".join(out + copy) + "\n"
