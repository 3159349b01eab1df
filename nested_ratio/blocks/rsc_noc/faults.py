"""Planted faults of rsc_noc's bench (tests/cases/rsc_noc_faults.toml), each a netlist made from the real
one, so that the spec gate must catch what the fault breaks:

  short_resistors   the feedback delay's resistors removed (each RDk's two ends one net): the dead
                    times collapse to the logic's delay (dead_time_rise/_fall)
  swap_phases       each phase's enables driven from the other side of the latch, before the feedback
                    delay: the phases overlap by the dead time instead of leaving it (overlap)

Both take any netlist that holds the block: the xschem netlist or the extracted one, the block as its
own `.subckt rsc_noc` (only that subcircuit is rewritten) or flat inside a parent's netlist (its nets
then found by their names, with or without a hierarchical prefix such as `x_noc.` or `x_noc/`). The
nets are the layout's and the schematic's names (layout.circuit(): p_k the phases, r_k the delay's
driven end, h_k its loaded end), which the extraction keeps: the generator labels each of them.
"""
from __future__ import annotations

import re
from pathlib import Path

from ...errors import FlowStepFailed

SUBCKT = "rsc_noc"
_SEP = re.compile(r"^(.*[./:])?([^./:]+)$")


def _lines(text: str) -> list[str]:
    """The netlist's lines with continuation lines (`+ ...`) joined to the line they continue."""
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] = out[-1] + " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def _blocks(lines: list[str]) -> list[tuple[int, int]]:
    """Index ranges (first, last + 1) of the lines to rewrite: the body of every `.subckt rsc_noc`, or
    the whole netlist when it holds no such subcircuit (the block flat in a parent)."""
    spans, start = [], None
    for i, ln in enumerate(lines):
        f = ln.split()
        if not f:
            continue
        if f[0].lower() == ".subckt" and len(f) > 1 and f[1].lower() == SUBCKT:
            start = i + 1
        elif f[0].lower() == ".ends" and start is not None:
            spans.append((start, i))
            start = None
    return spans or [(0, len(lines))]


def _devices(lines: list[str], span: tuple[int, int]) -> list[tuple[int, list[str], str]]:
    """(line index, its nodes, its model) of every subcircuit-called device (X...) or MOSFET (M...) in
    the span: the nodes are the fields before the model, the model the first field naming a kit
    device (`sky130_fd_pr__...`) or, for an M card, the fifth field."""
    out = []
    for i in range(*span):
        f = lines[i].split()
        if not f or f[0][0].upper() not in "XM":
            continue
        k = next((j for j, x in enumerate(f[1:], 1) if x.lower().startswith("sky130_fd_pr__")), None)
        if k is None and f[0][0].upper() == "M" and len(f) > 5:
            k = 5
        if k is None:
            continue
        out.append((i, f[1:k], f[k].lower()))
    return out


def _prefixes(devs: list, names: tuple[str, ...]) -> list[str]:
    """Every hierarchical prefix under which all of `names` occur as device nodes."""
    seen: dict[str, set[str]] = {}
    for _, nodes, _ in devs:
        for n in nodes:
            m = _SEP.match(n)
            if m and m.group(2).lower() in names:
                seen.setdefault(m.group(1) or "", set()).add(m.group(2).lower())
    return [p for p, got in seen.items() if got == set(names)]


def _rename(lines: list[str], span: tuple[int, int], old: str, new: str) -> None:
    """Node `old` renamed `new` (whole fields only: a parameter's text is never touched)."""
    for i in range(*span):
        f = lines[i].split()
        if f and f[0][0] not in "*.":
            if any(x.lower() == old.lower() for x in f[1:]):
                lines[i] = " ".join([f[0]] + [new if x.lower() == old.lower() else x for x in f[1:]])


def _apply(netlist: Path, out: Path, edit, what: str) -> Path:
    text = Path(netlist).read_text()
    lines = _lines(text)
    done = 0
    for span in _blocks(lines):
        devs = _devices(lines, span)
        for prefix in _prefixes(devs, ("p1", "p2", "r1", "r2", "h1", "h2")):
            done += edit(lines, span, devs, prefix)
    if not done:
        raise FlowStepFailed(f"{netlist}: no rsc_noc found to {what} (nets p1 p2 r1 r2 h1 h2 under one prefix)")
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def short_resistors(netlist: Path, out: Path) -> Path:
    """`netlist` with each delay resistor (RD1, RD2: the kit resistor between r_k and h_k) removed and
    its loaded end h_k renamed to its driven end r_k: the RC of each feedback is gone, its MOS caps and
    its wire stay on r_k."""
    def edit(lines, span, devs, p):
        n = 0
        for k in (1, 2):
            r, h = f"{p}r{k}", f"{p}h{k}"
            hit = [i for i, nodes, model in devs if "__res_" in model
                   and {x.lower() for x in nodes[:2]} == {r.lower(), h.lower()}]
            if len(hit) != 1:
                raise FlowStepFailed(f"{netlist}: expected one resistor between {r} and {h}, found {len(hit)}")
            lines[hit[0]] = "* (planted fault short_resistors) " + lines[hit[0]]
            _rename(lines, span, h, r)
            n += 1
        return n
    return _apply(netlist, out, edit, "short its resistors")


def swap_phases(netlist: Path, out: Path) -> Path:
    """`netlist` with the two phases overlapping by the dead time instead of leaving it: every device
    gated by phase p1 other than the delay's own driver D1B (whose drain is r1) takes r2 as its gate
    instead, and every one gated by p2 other than D2B takes r1. These are the decoder's inputs: the
    enables of phase 1 now follow r2 = NOT p2, those of phase 2 follow r1 = NOT p1.

    Why this exchange: the latch still makes p1 and p2 with a dead time D between them (the feedback
    delays are untouched: D1B and D2B still drive the RCs from p1 and p2). NOT p2 is high from the
    moment p2 falls to the moment p2 rises again, which is p1's own on-time widened by D at each end
    (p1 rises D after p2 falls, and p2 rises D after p1 falls). Phase 1's enables therefore turn on a
    dead time before phase 2's turn off and turn off a dead time after phase 2's turn on, and so do
    phase 2's: during each dead time both phases are on. It is the analogue of sc21_unit's
    swap_phases (bench.py timing: the dead time negated), made in the circuit rather than in the
    sources: each phase driven from the other side of the latch, before the feedback delay, so that
    it turns on before the other turns off. r_k (the RCs' driven ends) rather than y_k (the latch's
    outputs) is taken: both are NOT p_k, but r_k is driven by an inverter that carries only the RC,
    while y_k is the latch's own node."""
    def edit(lines, span, devs, p):
        n = 0
        for k, other in ((1, 2), (2, 1)):
            ph, own_r, new = f"{p}p{k}", f"{p}r{k}", f"{p}r{other}"
            for i, nodes, model in devs:
                if "fet" not in model or len(nodes) < 4 or nodes[1].lower() != ph.lower():
                    continue
                if own_r.lower() in (nodes[0].lower(), nodes[2].lower()):
                    continue                              # DkB: the delay's driver keeps its phase
                f = lines[i].split()
                f[2] = new                                # X/M d g s b: the gate is the second node
                lines[i] = " ".join(f)
                n += 1
        if n == 0:
            raise FlowStepFailed(f"{netlist}: no device gated by {p}p1 or {p}p2 besides the delays' drivers")
        return n
    return _apply(netlist, out, edit, "swap its phases")
