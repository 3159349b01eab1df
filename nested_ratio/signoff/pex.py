"""Parasitic extraction for the post-layout benches: Magic's resistance network with Magic's full
capacitance extraction.

Magic's extresist folds every coupling capacitance into two grounded ones (Magic issue #550): on a
MiM flying cap that turns the plates' ~0.5 pF mutual parasitic, which only adds to the flying cap,
into ~1 pF switched to ground on each cycle, and cuts efficiency by about 13 points that the
silicon would not lose. So the netlist is joined from two outputs of one extraction: devices and
resistors from the extresist netlist, capacitors from the plain extraction (coupling kept), each
attached to its net's first terminal node in the resistance network.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import FlowStepFailed
from ..files import atomic_write
from ..spice import cards as _cards
from .common import Verdict, magic_extract, timed

SUFFIX = re.compile(r"\.(t|n)\d+$")


def _is(card: str, letters: str) -> bool:
    return bool(card) and card[0] in letters


def _node_map(r_cards: list[str], ports: list[str]) -> dict[str, str]:
    """Original net name -> the node that stands for it in the resistance network."""
    nodes = []
    for c in r_cards:
        if _is(c, "XxRr"):
            toks = c.split()
            body = toks[1:-1] if _is(c, "Rr") else [t for t in toks[1:] if "=" not in t][:-1]
            nodes += body
    m: dict[str, str] = {}
    for n in ports + nodes:
        base = SUFFIX.sub("", n)
        m.setdefault(base, n)
        m.setdefault(n, n)
    return m


def join(r_netlist: str, c_netlist: str, top: str) -> str:
    r_cards = _cards(r_netlist)
    c_cards = _cards(c_netlist)
    sub = next((c for c in r_cards if c.lower().startswith(".subckt")), None)
    if sub is None:
        raise FlowStepFailed("the resistance netlist has no .subckt line")
    ports = sub.split()[2:]
    nmap = _node_map(r_cards, ports)
    out = [f"* {top}: devices and R from Magic extresist, C from Magic's plain extraction (see pex.py)"]
    for c in r_cards:
        if _is(c, "Cc"):
            continue
        if c.lower().startswith(".subckt"):
            c = f".subckt {top} " + " ".join(ports)
        out.append(c)
    ends = max(i for i, c in enumerate(out) if c.lower().startswith(".ends"))
    caps = []
    for k, c in enumerate(x for x in c_cards if _is(x, "Cc")):
        toks = c.split()
        a, b, val = toks[1], toks[2], toks[3]
        a, b = a.rstrip("#"), b.rstrip("#")
        # a net the resistance network does not hold (floating metal) keeps its own name
        caps.append(f"Cp{k} {nmap.get(a, a)} {nmap.get(b, b)} {val}")
    return "\n".join(out[:ends] + caps + out[ends:]) + "\n"


def canonical_caps(text: str) -> str:
    """The netlist with its capacitor cards in one order (by their two nets, then value) and named
    Cp0, Cp1 ... in it. Magic writes the same capacitances in a different order from one extraction
    of a GDS to the next; ngspice's matrix follows the card order, and a transient's adaptive steps
    follow its round-off, so the same layout gave figures 0.02-0.07 % apart. One order, one result."""
    lines = text.splitlines()
    idx = [i for i, ln in enumerate(lines) if _is(ln, "Cc") and len(ln.split()) >= 4]
    if not idx:
        return text
    cards = []
    for i in idx:
        t = lines[i].split()
        a, b = sorted((t[1], t[2]))
        cards.append((a, b, t[3], t[4:]))
    cards.sort(key=lambda c: (c[0], c[1], c[2]))
    new = [" ".join([f"Cp{k}", a, b, v, *rest]) for k, (a, b, v, rest) in enumerate(cards)]
    out = [ln for i, ln in enumerate(lines) if i not in set(idx)]
    at = idx[0] - sum(1 for i in idx if i < idx[0])       # where the first capacitor stood
    return "\n".join(out[:at] + new + out[at:]) + ("\n" if text.endswith("\n") else "")


def pex(gds: Path, top: str, rundir: Path, resistance: bool = True) -> tuple[Verdict, Path]:
    """R+C extraction (the default), or C only (`resistance=False`: every capacitance, coupling
    included, for a block whose wire resistance is negligible beside its own impedances; the block's
    spec says which, [bench] pex)."""
    t = timed()
    rundir = Path(rundir).resolve()
    out = rundir / f"{top}.pex.spice"
    if out.exists():
        out.unlink()
    if resistance:
        c_net, r_net = magic_extract(gds, top, rundir, "pex", [f"{top}.c.spice", f"{top}.r.spice"])
        text = join(r_net.read_text(), c_net.read_text(), top)
    else:
        (c_net,) = magic_extract(gds, top, rundir, "cap", [f"{top}.cap.spice"])
        text = f"* {top}: devices and every capacitance from Magic's extraction (C only, see pex.py)\n" + c_net.read_text()
    text = canonical_caps(text)
    lines = text.splitlines()
    n_r = sum(1 for ln in lines if _is(ln, "Rr"))
    n_c = sum(1 for ln in lines if _is(ln, "Cc"))
    n_x = sum(1 for ln in lines if _is(ln, "Xx"))
    ok = n_x > 0 and n_c > 0 and (n_r > 0 or not resistance)
    atomic_write(out, text)
    v = Verdict("pex", top, ok, counts={"devices": n_x, "R": n_r, "C": n_c}, wall=t())
    if not ok:
        v.details = ["the extracted netlist lacks devices, capacitors" + (" or resistors" if resistance else "")]
    return v, out
