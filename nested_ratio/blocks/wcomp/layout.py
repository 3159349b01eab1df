"""Layout generator of wcomp: two clocked window comparators (StrongARM latch + SR latch) on a
res_xhigh_po ladder, with RC input filters.

Floor plan. Left column, bottom to top: the ladder (`ladder(l=20)` + `guard_ring`: 48 units of L =
20 um, taps 38/42, a dummy at each end) | the analog channel, four met2 tracks vth_lo vf_lo vth_hi
vf_hi | the vss strap (met4) | the two input pairs (`pair` + `guard_ring`, lo left, hi right) | one
NMOS row and one PMOS row holding both comparators' logic (lo's SR latch and output inverter, lo's
StrongARM core, the clock buffer's second inverter midway between the two cores, hi's core, hi's SR
latch) | the clock buffer's first inverter (MCK1N, MCK1P, gates up) at the top edge under the clk
pin | the vdd strap (met4) along the top.

The StrongARM cores are mirror-symmetric. Each core is centred on its comparator's axis, the x of its
input pair's source spine (the pair's spines x, t, y stand at axis -0.8, 0, +0.8). NMOS row, left to
right: MI2N MLN1 MT MLN2 MI1N; PMOS row: MI2P MR3 MR1 MLP1 | MLP2 MR2 MR4 MI1P; each right-half
device is its left mate's mirror image with the mate's nets swapped (x/y, outn/outp, rn/sn), MT on
the axis (`_check_mirror` enforces it). Each latch node has its drains on one side and its gates on
the other (outn: drains of MLN1, MLP1, MR1 left, gates of MLN2, MLP2, MI1N, MI1P right), so the
row tracks of outn/outp never cross the axis: each node has a drain vertical (met3, axis -/+
LATCH_D) and a gate vertical (axis +/- LATCH_G), joined by one met2 link in the gap between the
two rings. The two links cross at the axis and swap lines there (outn: lower line, met3 jog up;
outp: upper line, met1 Z down), so each node has the same length on each line. x and y climb on
the spines to the NMOS row, and to the PMOS row on their own verticals at axis -/+ XY_UP, clear of
the links. Matched tracks sit on fixed, equal channel lines (`Row.route` fixed/extend/reserve):
NMOS above the devices outn/outp 0, t 1 (drawn symmetric about the axis), x/y 2; below, outp/outn
0, clki 1; PMOS above outn/outp 0, x/y 1; below outp/outn 0, clki 1; clki's gate lines run
CLKI_EXT past each core's outer side; other nets keep off those lines and their verticals keep
out of the cores. MT's strips (vss left, t right, the side that best balances the input pair's own
x/y asymmetry) are screened from the latch devices by a met1 vss bar each side, and the NMOS ring's
bottom side carries a met2 strap (vss) between the pairs' top tracks and clki's gate line. clki's
vertical stands midway between the two axes. On the C-only extraction each matched pair then
differs by about 0.1 fF in total C and 0.02 fF in coupling to clki (it was 1.4 fF and 1.2 fF).
Right of the column: the two filter
resistors RF_lo, RF_hi (each folded: two vertical res_xhigh_po bodies of L/2 side by side from the
generator (nx = 2), in series through one met1 box over their top end pads, both terminals at the
bottom (left vf_<c>, right vout); netgen merges the two bodies into one device of the schematic's L;
each resistor in a p+ tap ring) and the filter caps: one `capbank` of 8 MiM units of 25 x 25 um as 4
capacitors of 2 (a vth_lo, b vf_lo, c vth_hi, d vf_hi), two rows of four, no dummy ring (about 137 x
75 um), mirrored so its spines face the resistors, and placed in y so that the free met2 band
between its two track channels (measured from the bank's own tracks) takes the analog channel and
the vss strap across its spine region. The strap lands on the four bottom-plate spines (met3, via3
pads): every bottom plate is on vss through it, and nothing of the bank reaches its far side.
Routing metals: met1 inside rings (device strips, gate stubs, ring straps), met2 horizontal tracks
(row channels, the analog channel), met3 verticals (one a net: the pairs' spines extended, the
ladder taps, the resistor ends, the logic nets between rows), met4 for vss/vdd (straps and the
verticals from every ring's tie stacks) and the capbank's top-plate spines, which step down to
their channel track through a via3/via2 stack. Every ring is the library's one ring (`draw_ring` /
`guard_ring`): tap, li and a met1 strap on all four sides, so signals cross rings on met2 or above.
The analog channel's four internal nets carry one met2 text label each (label purpose only, no pin
box or pin text), on the channel line between its first two attachments: Magic's extraction (LVS
and PEX netlists) names them vth_lo vf_lo vth_hi vf_hi, while the cell's pins stay the seven below.
The only labelled clock, clk, is the first inverter's gates: its met3 pin box covers both gate
stacks and reaches the top outline, so no clk metal lies outside it. Pins (met3, on the outline):
vdd, clk, below, above, vout on the top edge, ref on the bottom edge, vss on the left edge.

Planted faults (built by this same generator): `half_width_input` ("lo" or "hi", optionally
":<unit>", default unit A0) draws that unit of the comparator's input pair at half width through the
pair primitive's own fault (layout only: LVS then fails on the W property); `half_width_both` ("lo"
or "hi") draws that comparator's whole input device A (every A unit) at half width, the brief's
fault, and faults.half_width_device makes the same change in the schematic's netlist, so LVS matches
and the offset row must catch it;
`no_ladder_ring` draws the ladder without its guard ring (its sub rail is still tied to vss).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ..common import Built, FaultSet, start_build
from ...kit.layers import LABEL_PURPOSE, LAYERS, PIN_PURPOSE
from ...prims.capbank import capbank
from ...prims.device import device_cell
from ...prims.draw import Canvas, snap
from ...prims.guard_ring import draw_ring, guard_ring
from ...prims.ladder import ladder
from ...prims.ladder.layout import unit_params as res_params
from ...prims.matched import Faults as PairFaults
from ...prims.matched import pair
from .rows import Row, RowDev, dev_cell, place_dev

CELL = "wcomp"

# --- the circuit's devices (reference: the xschem LVS netlist of wcomp.sch); {c} is lo or hi, {o} below/above
N1 = ("nfet_01v8", 0.42, 0.25)       # MI1N/MI2N
P1 = ("pfet_01v8", 0.84, 0.25)       # MI1P/MI2P
NS = ("nfet_01v8", 0.42, 0.15)       # the SR latch and the output inverter
PS = ("pfet_01v8", 0.84, 0.15)
PR = ("pfet_01v8", 0.5, 0.15)
LN = ("nfet_01v8_lvt", 2.5, 1.0)
LP = ("pfet_01v8_lvt", 1.5, 1.0)
# name, (dev, w, l), left strip, gate, right strip (nets as placed), mirrored.
# The StrongARM core of a comparator: one mirror-symmetric sequence about the comparator's axis
# (the x of its input pair's source spine): every device of the right half is the mirror image of
# its mate on the left, with the mate's nets swapped (x <-> y, outp <-> outn, rn <-> sn); MT stands
# on the axis. Each latch node has its drains on one side and its gates on the other (outn: drains
# of MLN1, MLP1, MR1 left, gates of MLN2, MLP2, MI1N, MI1P right), so its tracks never cross the
# axis in a row: the one crossing is a pair of met2 links between the rows (see build).
NMOS_CORE = [
    ("MI2N", N1, "rn_{c}", "outp_{c}", "vss", False),
    ("MLN1", LN, "x_{c}", "outp_{c}", "outn_{c}", False),
    ("MT", ("nfet_01v8", 0.5, 1.0), "vss", "clki", "t_{c}", False),
    ("MLN2", LN, "outp_{c}", "outn_{c}", "y_{c}", True),
    ("MI1N", N1, "vss", "outn_{c}", "sn_{c}", True),
]
PMOS_CORE = [
    ("MI2P", P1, "rn_{c}", "outp_{c}", "vdd", False),
    ("MR3", PR, "x_{c}", "clki", "vdd", False),
    ("MR1", PR, "vdd", "clki", "outn_{c}", False),
    ("MLP1", LP, "vdd", "outp_{c}", "outn_{c}", False),
    ("MLP2", LP, "outp_{c}", "outn_{c}", "vdd", True),
    ("MR2", PR, "outp_{c}", "clki", "vdd", True),
    ("MR4", PR, "vdd", "clki", "y_{c}", True),
    ("MI1P", P1, "vdd", "outn_{c}", "sn_{c}", True),
]
MATES = {"MI2N": "MI1N", "MLN1": "MLN2", "MI2P": "MI1P", "MR3": "MR4", "MR1": "MR2", "MLP1": "MLP2"}
# the SR latch and the output inverter, on the outer side of the core (lo: left, hi: right)
NMOS_SR = [
    ("MQA3", NS, "q_{c}", "rn_{c}", "vss", False),
    ("MQA4", NS, "vss", "qb_{c}", "q_{c}", False),
    ("MQB4", NS, "qb_{c}", "q_{c}", "vss", False),
    ("MQB3", NS, "vss", "sn_{c}", "qb_{c}", False),
    ("MON", NS, "{o}", "qb_{c}", "vss", False),
]
PMOS_SR = [
    ("MQA1", PS, "vdd", "rn_{c}", "a1_{c}", False),
    ("MQA2", PS, "a1_{c}", "qb_{c}", "q_{c}", False),
    ("MQB1", PS, "vdd", "sn_{c}", "b1_{c}", False),
    ("MQB2", PS, "b1_{c}", "q_{c}", "qb_{c}", False),
    ("MOP", PS, "{o}", "qb_{c}", "vdd", False),
]
MID_N = [("MCK2N", ("nfet_01v8", 0.42, 0.15), "clki", "clkb", "vss", False)]
MID_P = [("MCK2P", ("pfet_01v8", 0.84, 0.15), "clki", "clkb", "vdd", False)]
OUT = {"lo": "below", "hi": "above"}
PAIR = dict(dev="nfet_01v8", w=4.0, l=1.0, m=4, pattern="ABBA/BAAB", dummies=1)
# pair ports per comparator: da db ga gb s
PAIR_NETS = {"lo": {"da": "x_lo", "db": "y_lo", "ga": "vth_lo", "gb": "vf_lo", "s": "t_lo"},
             "hi": {"da": "x_hi", "db": "y_hi", "ga": "vf_hi", "gb": "vth_hi", "s": "t_hi"}}
RF = {"lo": 158.33, "hi": 105.0}          # filter resistor lengths (um), vout -> vf_<c>
RF_DEV = "res_xhigh_po_0p35"
RF_FOLD = 2                               # each filter resistor: 2 series bodies of L/2 side by side (only 2 is drawn)
CAP = dict(units=8, caps=4, w=25.0, l=25.0, dummies="none")   # the filter caps: 4 x 2 units of 25 x 25 um
CAP_NETS = {"top_a": "vth_lo", "top_b": "vf_lo", "top_c": "vth_hi", "top_d": "vf_hi"}
LADDER_L = 20.0      # ladder unit length (um): 48 units, taps 38/42, a dummy at each end
CHANNEL = ("vth_lo", "vf_lo", "vth_hi", "vf_hi")    # analog channel lines, bottom to top

# --- drawing numbers (um)
V_PITCH = 0.80        # met3 verticals centre to centre
V_W = 0.40            # met3 vertical width
EDGE = 0.60           # a vertical's slot from the ring's inner edge
ROW_MARGIN = 0.80     # ring inner edge to the first/last device outline
MID_GAP = 3.0         # core / middle group (the clock buffer) / core
CORE_GAP = 1.5        # SR latch group to its core
LATCH_D = 3 * V_PITCH  # axis to a latch node's drain vertical (outn left, outp right)
LATCH_G = 4 * V_PITCH  # axis to a latch node's gate vertical (outp left, outn right)
XY_UP = 5 * V_PITCH   # axis to x's (left) and y's (right) vertical from the NMOS row to the PMOS row
CLKI_EXT = 2.0        # clki gate tracks run this far past each core on its outer side too
STRAP_VIA_PITCH = 4.0  # via1 from the NMOS ring's bottom strap to its met2 strap
SHIELD_W = 0.20      # met1 vss bars beside MT
LINK_DY = 0.40        # the latch links: the ring gap's middle line to each link's centre
LINK_W = 0.40         # met2 width of a latch link
LINK_JOG = 0.55       # the axis to outp's met1 jog (each side) where the links swap lines
RING_GAP_PN = 1.5     # p ring outer to n ring outer (n-well 0.18 beyond the n ring)
STRAP_W = 2.0         # met4 vss / vdd straps
TIE_W = 1.0           # met4 verticals from ring ties to the straps
CH_CLEAR = 1.6        # ladder top to the first channel line
RF_MARGIN = 1.0       # resistor outline to its ring
PIN_LEN = 1.0


@dataclass
class Faults(FaultSet):
    half_width_input: str | None = None   # "lo" | "hi" [":<unit>"]: that pair unit at W/2 (layout only)
    half_width_both: str | None = None    # "lo" | "hi": that comparator's input device A (every A unit)
                                          # at W/2; faults.half_width_device patches the schematic alike
    no_ladder_ring: bool = False


def _half_width(f: Faults) -> tuple[str, tuple[str, ...]] | None:
    """(comparator, the pair's units drawn at W/2): one unit for `half_width_input` (default A0), the
    whole input device A (every A unit) for `half_width_both` (the brief's fault)."""
    if f.half_width_input and f.half_width_both:
        raise NestedError("give one half-width fault, half_width_input or half_width_both")
    v = f.half_width_input or f.half_width_both
    if v is None:
        return None
    comp, _, unit = v.partition(":")
    if comp not in OUT:
        raise NestedError(f"half-width fault names comparator {comp!r}; give 'lo' or 'hi' (optionally ':<unit>')")
    if f.half_width_both:
        if unit:
            raise NestedError("half_width_both halves the whole input device A; it takes no unit")
        return comp, tuple(f"A{k}" for k in range(PAIR["m"]))
    return comp, (unit or "A0",)


def _import(ly: db.Layout, comp, name: str) -> db.Cell:
    """The component's cell tree copied into `ly`, its pin boxes and labels taken off (the block's
    own pins are the only labels: a primitive's port names would name the block's nets)."""
    c = ly.create_cell(name)
    c.copy_tree(comp.cell)
    cells = [c] + [ly.cell(i) for i in c.called_cells()]
    for metal in PIN_PURPOSE:
        for purpose in (PIN_PURPOSE[metal], LABEL_PURPOSE[metal]):
            idx = ly.find_layer(*purpose)
            if idx is not None:
                for cc in cells:
                    cc.shapes(idx).clear()
    return c


def _stack(cv: Canvas, x: float, y: float, lo: str, hi: str) -> None:
    """Vias from metal `lo` up to metal `hi` at one point; the metals between get pads of real area."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": "via1", "met2": "via2", "met3": "via3"}
    i, j = order.index(lo), order.index(hi)
    for m in order[i:j]:
        cv.via_pad(cuts[m], x, y)
    for m in order[i + 1:j]:
        h = 0.25 if m != "met2" else 0.2
        cv.box(m, x - h, y - h, x + h, y + h)


def _via3_pad(cv: Canvas, box: db.DBox) -> None:
    """As many via3 as fit in `box` (met3 and met4 drawn over the box)."""
    cv.cuts("via3", box.left, box.bottom, box.right, box.top)


def _allocate(prefs: dict[str, float], fixed: dict[str, float], lo: float, hi: float,
              keepout: list[tuple[float, float]] = ()) -> dict[str, float]:
    """An x for each net's met3 vertical, nearest its preference, V_PITCH from every other and
    outside every keep-out interval (the comparators' cores)."""
    out = dict(fixed)
    for net in sorted(prefs, key=lambda n: (prefs[n], n)):
        p = min(max(prefs[net], lo), hi)
        for k in range(0, 4000):
            cands = [snap(p + k * 0.05), snap(p - k * 0.05)]
            ok = [c for c in cands if lo <= c <= hi and all(abs(c - o) >= V_PITCH - 1e-6 for o in out.values())
                  and not any(a < c < b for a, b in keepout)]
            if ok:
                out[net] = ok[0]
                break
        else:
            raise NestedError(f"no room for the met3 vertical of {net}")
    return out


def build(workdir: Path, faults: Faults | None = None) -> Built:
    """Build the cell in memory (device GDS from Magic are cached in `workdir`)."""
    f = faults or Faults()
    hw = _half_width(f)
    wd, ly, top, cv, built = start_build(workdir, CELL)

    # ------------------------------------------------------------------ primitives
    pairs = {}
    for c in ("lo", "hi"):
        pf = PairFaults(half_width=hw[1]) if (hw and hw[0] == c) else None
        comp = pair(PAIR["dev"], w=PAIR["w"], l=PAIR["l"], m=PAIR["m"], pattern=PAIR["pattern"],
                    dummies=PAIR["dummies"], faults=pf, workdir=wd)
        guard_ring(comp, "p")
        pairs[c] = comp
    lad = ladder(l=LADDER_L, workdir=wd)
    if not f.no_ladder_ring:
        guard_ring(lad, "p")
    cap = capbank(workdir=wd, **CAP)

    # ------------------------------------------------------------------ logic rows (row x = block x)
    nrow = Row(ly, wd, f"{CELL}_nrow", "p", "vss")
    prow = Row(ly, wd, f"{CELL}_prow", "n", "vdd")

    def specs(table, c):
        return [RowDev(f"{n}_{c}", *d, left.format(c=c, o=OUT[c]), g.format(c=c, o=OUT[c]),
                       right.format(c=c, o=OUT[c]), mirror=m) for n, d, left, g, right, m in table]

    def mids(table):
        return [RowDev(n, *d, left, g, right, mirror=m) for n, d, left, g, right, m in table]

    x_in = 0.41                                       # ring inner left (outer left at x = 0)
    x0 = x_in + ROW_MARGIN
    core = {c: (specs(NMOS_CORE, c), specs(PMOS_CORE, c)) for c in OUT}
    srl = {c: (specs(NMOS_SR, c), specs(PMOS_SR, c)) for c in OUT}
    half = snap(max(nrow.width(core["lo"][0]), prow.width(core["lo"][1])) / 2)
    w_sr = max(nrow.width(srl["lo"][0]), prow.width(srl["lo"][1]))
    # each core centred on its pair's source spine (the axis); lo's SR latch left of its core, hi's
    # right of its core, the clock buffer between the cores
    pbb0 = pairs["lo"].cell.dbbox()
    s_loc = pairs["lo"].pins["s"].box.center().x
    pair_w = pbb0.width()
    base = snap(-pbb0.left + max(0.0, x0 + w_sr + CORE_GAP + half - (s_loc - pbb0.left)))
    axis = {"lo": snap(base + s_loc)}
    w_mid = max(nrow.width(mids(MID_N)), prow.width(mids(MID_P))) + 4.0   # room for the clk inverter
    off_hi = snap(max(2 * (half + MID_GAP) + w_mid, pair_w + 6.0))
    axis["hi"] = axis["lo"] + off_hi
    # the clock buffer (and so clki's vertical) midway between the two axes: each core sees it alike
    xm = snap((axis["lo"] + axis["hi"]) / 2 - w_mid / 2)
    mid_end = max(nrow.pack(mids(MID_N), xm), prow.pack(mids(MID_P), xm)) + 4.0
    hi_end = 0.0
    for c in OUT:
        X = axis[c]
        for r, sp in zip((nrow, prow), core[c]):
            r.pack(sp, snap(X - r.width(sp) / 2))
        x_sr = snap(X - half - CORE_GAP - w_sr) if c == "lo" else snap(X + half + CORE_GAP)
        for r, sp in zip((nrow, prow), srl[c]):
            hi_end = max(hi_end, r.pack(sp, x_sr))
    x_inr = snap(hi_end + ROW_MARGIN)                 # ring inner right
    for r in (nrow, prow):
        built.devices.update({p.spec.name: p for p in r.devs})
    _check_mirror(built.devices, axis)

    # the pairs under the rows: hi translated by off_hi from lo
    pair_x = {"lo": base, "hi": snap(base + off_hi)}

    # ------------------------------------------------------------------ y plan
    lbb = lad.cell.dbbox()
    lad_t = db.DTrans(snap(-lbb.left), snap(-lbb.bottom))
    lad_top = lbb.top - lbb.bottom
    y_ch = {net: snap(lad_top + CH_CLEAR + k * V_PITCH) for k, net in enumerate(CHANNEL)}
    vss_lo = snap(max(y_ch.values()) + 1.2)
    vss_hi = vss_lo + STRAP_W
    pbb = pairs["lo"].cell.dbbox()
    pair_y = snap(vss_hi + 1.2 - pbb.bottom)
    pair_t = {c: db.DTrans(pair_x[c], pair_y) for c in ("lo", "hi")}
    pair_top = pair_y + pbb.top

    # ------------------------------------------------------------------ clock buffer first inverter (local)
    buf = ly.create_cell(f"{CELL}_ckbuf")
    bcv = Canvas(ly, buf)
    specN = RowDev("MCK1N", "nfet_01v8", 0.42, 0.15, "vss", "clk", "clkb", topc=True)
    specP = RowDev("MCK1P", "pfet_01v8", 0.84, 0.15, "clkb", "clk", "vdd", topc=True)
    cN = dev_cell(ly, wd, "nfet_01v8", 0.42, 0.15, True)
    cP = dev_cell(ly, wd, "pfet_01v8", 0.84, 0.15, True)
    pN = place_dev(buf, cN, specN, 0.0, 0.0)
    ringw = 0.41
    # n ring right of the p ring: ring gap 1.2 (p tap to n-well 1.02)
    xP = snap(pN.bbox.right + 0.5 + 2 * ringw + 1.2 + 0.5 + cP.dbbox().width() / 2)
    pP = place_dev(buf, cP, specP, xP, snap(pN.diff.top - _diff_top(ly, cP)))
    built.devices.update({"MCK1N": pN, "MCK1P": pP})
    buf_parts = {}
    for p, kind, drain_i, src_i in ((pN, "p", 1, 0), (pP, "n", 0, 1)):
        g = p.gate
        gy = snap(g.top + 0.30)
        dv = snap(p.diff.bottom - 0.45)
        inner = db.DBox(p.bbox.left - 0.5, dv - 0.16 - 0.3, p.bbox.right + 0.5, gy + 0.16 + 0.3)
        ring = draw_ring(bcv, inner, kind)
        gx = snap(g.center().x)
        bcv.box("met1", gx - 0.15, g.bottom + 0.02, gx + 0.15, gy)
        _stack(bcv, gx, gy, "met1", "met3")
        d = p.strips[drain_i]
        dx = snap(d.center().x)
        bcv.box("met1", d.left, dv, d.right, d.bottom + 0.05)
        _stack(bcv, dx, dv, "met1", "met3")
        s = p.strips[src_i]
        bcv.box("met1", s.left, inner.bottom - 0.1, s.right, s.bottom + 0.05)
        buf_parts[kind] = {"ring": ring, "gate": (gx, gy), "drain": (dx, dv)}
    pr, nr = buf_parts["p"]["ring"], buf_parts["n"]["ring"]
    buf_bot = min(pr.outer.bottom, nr.outer.bottom)
    buf_top = max(pr.outer.top, nr.outer.top)
    y_j_local = snap(buf_bot - 0.8)
    cv_tie_local = snap(pr.inner.left + 0.3)       # the p ring's vss tie on its bottom strap

    # ------------------------------------------------------------------ verticals of the rows
    sdN, gN = nrow.terms()
    sdP, gP = prow.terms()
    att: dict[str, list[float]] = {}
    where: dict[str, set] = {}
    for tag, terms in (("nt", sdN), ("ng", gN), ("pt", sdP), ("pg", gP)):
        for t in terms:
            if t.net in ("vss", "vdd"):
                continue
            att.setdefault(t.net, []).append(t.x)
            where.setdefault(t.net, set()).add(tag)
    fixed = {}
    spine_top = {}
    for c in ("lo", "hi"):
        for port in ("s", "da", "db"):
            b = pairs[c].pins[port].box.transformed(pair_t[c])
            net = PAIR_NETS[c][port]
            fixed[net] = snap(b.center().x)
            spine_top[net] = b
    # the core's verticals, mirror images about the axis: x, t, y (the pair's spines, V_PITCH apart),
    # each latch node's drain vertical (outn left, outp right) and gate vertical (outp left, outn right)
    keys, lines, extend, reserve = {}, {}, {}, {"sd": [], "g": []}
    core_nets = set()
    for c in OUT:
        X = axis[c]
        if abs(fixed[f"x_{c}"] + fixed[f"y_{c}"] - 2 * X) > 1e-6 or abs(fixed[f"t_{c}"] - X) > 1e-6:
            raise NestedError(f"the {c} pair's spines x, t, y are not symmetric about its axis")
        on, op = f"outn_{c}", f"outp_{c}"
        fixed[f"{on}@d"], fixed[f"{op}@d"] = snap(X - LATCH_D), snap(X + LATCH_D)
        fixed[f"{op}@g"], fixed[f"{on}@g"] = snap(X - LATCH_G), snap(X + LATCH_G)
        for n in (on, op):
            keys[(n, "sd")], keys[(n, "g")] = f"{n}@d", f"{n}@g"
        # x and y climb on the spines' line only to the NMOS row; to the PMOS row on verticals
        # further out, clear of the latch links
        fixed[f"x_{c}@p"], fixed[f"y_{c}@p"] = snap(X - XY_UP), snap(X + XY_UP)
        core_nets |= {on, op, f"x_{c}", f"y_{c}", f"t_{c}"}
        tx = built.devices[f"MT_{c}"].strips[-1].center().x
        extend[(f"t_{c}", "sd")] = [snap(2 * X - tx)]
        kz = half + V_PITCH / 2
        for ch, n_lines in (("sd", 3), ("g", 2)):
            reserve[ch] += [(k, X - kz, X + kz) for k in range(n_lines)]
    # channel lines of the core's tracks (both rows: outn/outp nearest the devices, clki's gate
    # line next; NMOS above: t on 1, x/y on 2; PMOS above: x/y on 1)
    lines[("clki", "g")] = 1
    extend[("clki", "g")] = [snap(axis["lo"] - half - CLKI_EXT), snap(axis["hi"] + half + CLKI_EXT)]
    for c in OUT:
        for ch in ("sd", "g"):
            lines[(f"outn_{c}", ch)] = lines[(f"outp_{c}", ch)] = 0
    fixed_n, fixed_p = dict(lines), dict(lines)
    for c in OUT:
        fixed_n[(f"t_{c}", "sd")] = 1
        fixed_n[(f"x_{c}", "sd")] = fixed_n[(f"y_{c}", "sd")] = 2
        fixed_p[(f"x_{c}", "sd")] = fixed_p[(f"y_{c}", "sd")] = 1
    buf_x = snap((xm + mid_end) / 2 - (pr.outer.left + nr.outer.right) / 2)
    x_cv = snap(buf_x + cv_tie_local)
    fixed["_cvtie"] = x_cv
    external = {"clkb", OUT["lo"], OUT["hi"]}
    keepout = [(axis[c] - half - V_PITCH / 2, axis[c] + half + V_PITCH / 2) for c in OUT]

    def outside(x):
        return not any(lo < x < hi for lo, hi in keepout)

    prefs = {}
    for n, v in att.items():
        if (len(where[n]) > 1 or n in external) and n not in fixed and n not in core_nets:
            out_x = [x for x in v if outside(x)] or v
            prefs[n] = sum(out_x) / len(out_x)
    prefs["clkb"] = snap(buf_x + buf_parts["p"]["drain"][0] + 0.8)
    prefs["clki"] = snap((axis["lo"] + axis["hi"]) / 2)     # as far from one core as the other
    prefs["_vddpin"] = x_inr - 1.0
    vx = _allocate(prefs, fixed, x_in + EDGE, x_inr - EDGE, keepout)
    row_vx = {n: x for n, x in vx.items() if not n.startswith("_")}
    keys_n, keys_p = dict(keys), dict(keys)
    for c in OUT:
        for n in (f"x_{c}", f"y_{c}"):
            keys_n[(n, "sd")], keys_p[(n, "sd")] = (n, f"{n}@p"), f"{n}@p"
    via_n = nrow.route(row_vx, x_in, x_inr, keys=keys_n, fixed=fixed_n, extend=extend, reserve=reserve)
    via_p = prow.route(row_vx, x_in, x_inr, keys=keys_p, fixed=fixed_p, extend=extend,
                       reserve={"sd": [r for r in reserve["sd"] if r[0] < 2], "g": reserve["g"]})
    # the pairs' top tracks (one of x, y outermost: the primitive's row order) face the NMOS
    # row's lowest gate line, clki's: a met2 strap on the NMOS ring's bottom side (vss, via1 to it)
    # stands between them
    sb = nrow.ring.sides["bottom"]
    nrow.cv.box("met2", sb.left, sb.bottom, sb.right, sb.top)
    n_v = int((sb.width() - 1.0) // STRAP_VIA_PITCH) + 1
    for k in range(n_v):
        nrow.cv.via_pad("via1", snap(sb.left + 0.5 + k * STRAP_VIA_PITCH), snap(sb.center().y))
    # MT's strips are t on one side and vss on the other: a met1 bar on vss (ring strap to ring
    # strap) each side of MT, between its strips and the latch devices' inner strips, so that
    # neither latch node sees t's riser
    for c in OUT:
        mt, mln2 = built.devices[f"MT_{c}"], built.devices[f"MLN2_{c}"]
        dx = snap((mt.strips[-1].right + mln2.strips[0].left) / 2 - axis[c])
        for xb in (axis[c] - dx, axis[c] + dx):
            nrow.cv.box("met1", xb - SHIELD_W / 2, nrow.ring.inner.bottom - 0.1, xb + SHIELD_W / 2,
                        nrow.ring.inner.top + 0.1)

    # rows in the block: NMOS ring over the pairs, PMOS ring over the NMOS ring
    yN = snap(pair_top + 1.2 - nrow.ring.outer.bottom)
    yP = snap(yN + nrow.ring.outer.top + RING_GAP_PN - prow.ring.outer.bottom)
    top.insert(db.DCellInstArray(nrow.cell.cell_index(), db.DTrans(0, yN)))
    top.insert(db.DCellInstArray(prow.cell.cell_index(), db.DTrans(0, yP)))
    ringN = nrow.ring.outer.moved(0, yN)
    ringP = prow.ring.outer.moved(0, yP)
    buf_y = snap(ringP.top + 2.6 - buf_bot)
    top.insert(db.DCellInstArray(buf.cell_index(), db.DTrans(buf_x, buf_y)))
    y_T = snap(buf_y + buf_top + 1.0)
    y_j = y_j_local + buf_y

    # the latch nodes' one crossing, in the gap between the rings: two met2 lines (lower y1,
    # upper y2) that swap at the axis, so that each node has the same length on each line and
    # the two links are mirror images but for the swap. outn: y1 from its drain vertical (left)
    # to the axis, a met3 jog up, y2 on to its gate vertical (right); outp: y2 from its gate
    # vertical (left) to the swap, a met1 jog down under outn's jog, y1 on to its drain vertical
    y_gap = snap((ringN.top + ringP.bottom) / 2)
    y1, y2 = y_gap - LINK_DY, y_gap + LINK_DY
    h = LINK_W / 2
    for c in OUT:
        X = axis[c]
        on, op = f"outn_{c}", f"outp_{c}"
        xd, xg = vx[f"{on}@d"], vx[f"{on}@g"]
        cv.box("met2", xd - 0.25, y1 - h, X + 0.2, y1 + h)
        cv.box("met2", X - 0.2, y2 - h, xg + 0.25, y2 + h)
        for xx, yy in ((xd, y1), (X, y1), (X, y2), (xg, y2)):
            cv.via_pad("via2", xx, yy)
        cv.box("met3", X - V_W / 2, y1 - 0.2, X + V_W / 2, y2 + 0.2)
        xg, xd = vx[f"{op}@g"], vx[f"{op}@d"]
        cv.box("met2", xg - 0.25, y2 - h, X - LINK_JOG + 0.2, y2 + h)
        cv.box("met2", X + LINK_JOG - 0.2, y1 - h, xd + 0.25, y1 + h)
        for xx, yy in ((xg, y2), (xd, y1)):
            cv.via_pad("via2", xx, yy)
        for xx, yy in ((X - LINK_JOG, y2), (X + LINK_JOG, y1)):
            cv.via_pad("via1", xx, yy)
        # the jog is a Z, point-symmetric about (axis, y_gap): as near the vss ring as the vdd ring
        cv.box("met1", X - LINK_JOG - 0.1, y_gap - 0.1, X - LINK_JOG + 0.1, y2 + 0.1)
        cv.box("met1", X - LINK_JOG - 0.1, y_gap - 0.1, X + LINK_JOG + 0.1, y_gap + 0.1)
        cv.box("met1", X + LINK_JOG - 0.1, y1 - 0.1, X + LINK_JOG + 0.1, y_gap + 0.1)

    # met3 verticals
    ys_all: dict[str, list[float]] = {}
    for via, dy in ((via_n, yN), (via_p, yP)):
        for net, ys in via.items():
            ys_all.setdefault(net, []).extend(y + dy for y in ys)
    for net, x in row_vx.items():
        ys = ys_all.get(net, [])
        if not ys:
            continue
        lo_y, hi_y = min(ys) - 0.2, max(ys) + 0.2
        if net in spine_top:
            lo_y = spine_top[net].top - 0.2
        if net == "clkb":
            hi_y = y_j + 0.2
        if net in (OUT["lo"], OUT["hi"]):
            hi_y = y_T
        cv.box("met3", x - V_W / 2, lo_y, x + V_W / 2, hi_y)

    # clock buffer: drains down to the clkb junction, gates under the clk pin
    for kind in ("p", "n"):
        dx, dv = buf_parts[kind]["drain"]
        cv.box("met3", buf_x + dx - V_W / 2, y_j - 0.2, buf_x + dx + V_W / 2, buf_y + dv + 0.2)
    jx = [buf_x + buf_parts[k]["drain"][0] for k in ("p", "n")] + [vx["clkb"]]
    cv.box("met3", min(jx) - V_W / 2, y_j - 0.2, max(jx) + V_W / 2, y_j + 0.2)
    gxs = [buf_x + buf_parts[k]["gate"][0] for k in ("p", "n")]
    gy = buf_y + buf_parts["p"]["gate"][1]
    built.pins["clk"] = ("met3", cv.pin("met3", "clk", min(gxs) - 0.3, gy - 0.3, max(gxs) + 0.3, y_T))

    # ------------------------------------------------------------------ pairs, ladder placed
    for c in ("lo", "hi"):
        pc = _import(ly, pairs[c], f"{CELL}_pair_{c}")
        top.insert(db.DCellInstArray(pc.cell_index(), db.DCplxTrans(pair_t[c])))
    lc = _import(ly, lad, f"{CELL}_ladder")
    top.insert(db.DCellInstArray(lc.cell_index(), db.DCplxTrans(lad_t)))

    # ------------------------------------------------------------------ vss: strap, ties
    # the ladder's four verticals right of it, clear of the pairs' gate spines in the channel
    taken = [snap(pairs[c].pins[p].box.transformed(pair_t[c]).center().x) for c in ("lo", "hi") for p in ("ga", "gb")]
    slots = []
    x = snap(lbb.width() + 0.8)
    while len(slots) < 4:
        if all(abs(x - t) >= V_PITCH for t in taken):
            slots.append(x)
        x = snap(x + V_PITCH)
    x_right_col = max(x_inr + 0.41, pair_x["hi"] + pbb.right, slots[-1] + 1.0)
    # filter resistors
    rf = {}
    x_rf = snap(x_right_col + 3.0)
    for c in ("lo", "hi"):
        L = RF[c]
        # RF_FOLD bodies of L / RF_FOLD side by side (the generator's nx), in series: their top end
        # pads joined by one met1 box, the bottom pads the two ends (left vf_<c>, right vout);
        # netgen merges the series bodies into one device of their summed L
        lb = round(L / RF_FOLD, 3)
        rc = device_cell(ly, wd, RF_DEV, dict(res_params(lb), nx=RF_FOLD),
                         f"{CELL}_rf_{c}_l{lb:g}_x{RF_FOLD}".replace(".", "p"))
        rbb = rc.dbbox()
        cx = snap(x_rf + 0.41 + RF_MARGIN - rbb.left)
        cy = snap(0.41 + RF_MARGIN - rbb.bottom)
        top.insert(db.DCellInstArray(rc.cell_index(), db.DTrans(cx, cy)))
        m1 = [s.dbbox().moved(cx, cy) for s in rc.shapes(ly.layer(*LAYERS["met1"])).each()]
        ymid = cy + rbb.center().y
        bots = sorted((b for b in m1 if b.top < ymid), key=lambda b: b.left)
        tops = sorted((b for b in m1 if b.bottom > ymid), key=lambda b: b.left)
        if len(bots) != RF_FOLD or len(tops) != RF_FOLD or RF_FOLD != 2:
            raise NestedError(f"RF_{c}: expected {RF_FOLD} end pads at each end of the folded body")
        cv.box("met1", tops[0].left, tops[0].bottom, tops[-1].right, tops[0].top)
        inner = db.DBox(rbb.left + cx - RF_MARGIN, rbb.bottom + cy - RF_MARGIN, rbb.right + cx + RF_MARGIN,
                        rbb.top + cy + RF_MARGIN)
        ring = draw_ring(cv, inner, "p")
        rf[c] = {"vf": bots[0], "vout": bots[-1], "ring": ring}
        x_rf = snap(ring.outer.right + 2.5)
    # capbank, mirrored about its own vertical axis: spines on its left, facing the resistors
    cbb = cap.cell.dbbox()
    cap_left = snap(x_rf + 0.5)
    X_cb = snap(cap_left + cbb.right)
    band_lo, band_hi = _free_band(cap)
    Y_cb = snap((y_ch[CHANNEL[0]] + y_ch[CHANNEL[-1]]) / 2 - (band_lo + band_hi) / 2)
    cap_t = db.DCplxTrans(1.0, 180.0, True, X_cb, Y_cb)
    cc = _import(ly, cap, f"{CELL}_capbank")
    top.insert(db.DCellInstArray(cc.cell_index(), cap_t))
    cpin = {n: p.box.transformed(cap_t) for n, p in cap.pins.items()}
    cap_bb = cbb.transformed(cap_t)
    bots = [cpin[f"bot_{k}"] for k in "abcd"]

    x_vss_end = snap(max(b.right for b in bots))
    # the channel lines and the vss strap cross the bank's spine region in its free met2 band, where
    # the strap lands on every bottom spine (the spines run from the band's lower channel to the upper)
    if not (band_lo + Y_cb + 0.3 < min(y_ch.values()) - 0.2 and vss_hi < band_hi + Y_cb - 0.3):
        raise NestedError("the analog channel and the vss strap do not fit the capbank's free met2 band")
    cv.box("met4", 0.0, vss_lo, x_vss_end, vss_hi)
    for b in bots:
        _via3_pad(cv, db.DBox(b.left, vss_lo + 0.3, b.right, vss_hi - 0.3))

    def tie_down(x: float, y: float, to: float = vss_hi) -> None:
        _stack(cv, x, y, "met1", "met4")
        cv.box("met4", x - TIE_W / 2, min(to - 0.5, y - 0.3), x + TIE_W / 2, y + 0.3)

    # pair rings: lo on its left strap, hi on its right strap
    for c, side in (("lo", "left"), ("hi", "right")):
        b = pairs[c].cell.dbbox().transformed(pair_t[c])
        xs = b.left + 0.205 if side == "left" else b.right - 0.205
        tie_down(snap(xs), snap(b.center().y))
    # NMOS ring: both side straps down to the strap
    for xs in (ringN.left + 0.205, ringN.right - 0.205):
        tie_down(snap(xs), snap(ringN.center().y))
    # ladder: sub (its ring, or its left rail bar without the ring)
    sb = lad.pins["sub"].box.transformed(lad_t)
    _stack(cv, snap(sb.center().x), snap(sb.center().y), "met1", "met4")
    cv.box("met4", sb.center().x - TIE_W / 2, sb.center().y - 0.3, sb.center().x + TIE_W / 2, vss_hi - 0.5)
    # resistor rings: a tie on the left strap under the strap
    for c in ("lo", "hi"):
        r = rf[c]["ring"]
        _stack(cv, snap(r.outer.left + 0.205), snap((vss_lo + vss_hi) / 2), "met1", "met4")
    # clock buffer p ring: down to a tie on the NMOS ring's top strap
    y_cvtie = snap(buf_y + pr.outer.bottom + 0.205)
    _stack(cv, x_cv, y_cvtie, "met1", "met4")
    y_ntop = snap(ringN.top - 0.205)
    _stack(cv, x_cv, y_ntop, "met1", "met4")
    cv.box("met4", x_cv - TIE_W / 2, y_ntop - 0.3, x_cv + TIE_W / 2, y_cvtie + 0.3)

    # ------------------------------------------------------------------ vdd: strap, ties
    cv.box("met4", ringP.left, y_T - STRAP_W, ringP.right, y_T)
    for xs in (ringP.left + 0.205, ringP.right - 0.205):
        _stack(cv, snap(xs), snap(ringP.center().y), "met1", "met4")
        cv.box("met4", xs - TIE_W / 2, ringP.center().y - 0.3, xs + TIE_W / 2, y_T - 0.5)
    xs = snap(buf_x + nr.outer.right - 0.205)
    ys = snap(buf_y + nr.outer.center().y)
    _stack(cv, xs, ys, "met1", "met4")
    cv.box("met4", xs - TIE_W / 2, ys - 0.3, xs + TIE_W / 2, y_T - 0.5)
    xv = vx["_vddpin"]
    built.pins["vdd"] = ("met3", cv.pin("met3", "vdd", xv - V_W / 2, y_T - PIN_LEN, xv + V_W / 2, y_T))
    cv.via_pad("via3", xv, y_T - PIN_LEN / 2)

    # ------------------------------------------------------------------ analog channel
    ch_att: dict[str, list[float]] = {n: [] for n in CHANNEL}
    # pair gates: spines extended down to their line
    for c in ("lo", "hi"):
        for port in ("ga", "gb"):
            b = pairs[c].pins[port].box.transformed(pair_t[c])
            net = PAIR_NETS[c][port]
            x = snap(b.center().x)
            cv.box("met3", b.left, y_ch[net] - 0.2, b.right, b.bottom + 0.1)
            cv.via_pad("via2", x, y_ch[net])
            ch_att[net].append(x)
    # ladder pins: tracks out past the ring to their verticals
    lp = {n: p.box.transformed(lad_t) for n, p in lad.pins.items()}
    y_B = min(0.0, cap_bb.bottom, top.dbbox().bottom)   # the outline bottom (rings' implant margins)
    for (name, net), xs in zip((("tap38", "vth_lo"), ("tap42", "vth_hi"), ("bot", "vss"), ("top", "ref")), slots):
        b = lp[name]
        yc = b.center().y
        cv.box("met2", b.left, b.bottom, xs + 0.25, b.top)
        cv.via_pad("via2", xs, yc)
        if net in y_ch:
            cv.box("met3", xs - V_W / 2, yc - 0.2, xs + V_W / 2, y_ch[net] + 0.2)
            cv.via_pad("via2", xs, y_ch[net])
            ch_att[net].append(xs)
        elif net == "vss":
            cv.box("met3", xs - V_W / 2, yc - 0.2, xs + V_W / 2, vss_hi - 0.3)
            _via3_pad(cv, db.DBox(xs - V_W / 2, vss_lo + 0.3, xs + V_W / 2, vss_hi - 0.3))
        else:
            cv.box("met3", xs - V_W / 2, y_B, xs + V_W / 2, yc + 0.2)
            built.pins["ref"] = ("met3", cv.pin("met3", "ref", xs - V_W / 2, y_B, xs + V_W / 2, y_B + PIN_LEN))
    if x_rf <= slots[-1] + 1.0:
        raise NestedError("the ladder's verticals run into the filter resistors")
    # filter resistors: vf end (left bottom pad) up to its line, vout end (right bottom pad) up to the vout pin
    y_vo = snap(max(r["ring"].outer.top for r in rf.values()) + 1.0)
    for c in ("lo", "hi"):
        r = rf[c]
        vf, vo = r["vf"], r["vout"]
        x, yb = snap(vf.center().x), snap(vf.center().y)
        net = f"vf_{c}"
        _stack(cv, x, yb, "met1", "met3")
        cv.box("met3", x - V_W / 2, yb - 0.2, x + V_W / 2, y_ch[net] + 0.2)
        cv.via_pad("via2", x, y_ch[net])
        ch_att[net].append(x)
        x, yt = snap(vo.center().x), snap(vo.center().y)
        r["x"] = x
        _stack(cv, x, yt, "met1", "met3")
        cv.box("met3", x - V_W / 2, yt - 0.2, x + V_W / 2, (y_T if c == "lo" else y_vo + 0.2))
    xlo, xhi = rf["lo"]["x"], rf["hi"]["x"]
    cv.box("met3", xlo - V_W / 2, y_vo - 0.2, xhi + V_W / 2, y_vo + 0.2)
    built.pins["vout"] = ("met3", cv.pin("met3", "vout", xlo - V_W / 2, y_T - PIN_LEN, xlo + V_W / 2, y_T))
    # capbank top spines (met4): a via3/via2 stack down onto their line
    for port, net in CAP_NETS.items():
        b = cpin[port]
        x = snap(b.center().x)
        _stack(cv, x, y_ch[net], "met2", "met4")
        ch_att[net].append(x)
    for net, xs in ch_att.items():
        y = y_ch[net]
        cv.box("met2", min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
        # a text label (label purpose, no pin) names the internal net in Magic's extraction; one per
        # net, between its first two attachments, so it sits on the line's met2 alone
        xl = sorted(xs)
        cv.label("met2", net, snap((xl[0] + xl[1]) / 2), y)

    # output pins on the top edge
    for c in ("lo", "hi"):
        x = vx[OUT[c]]
        built.pins[OUT[c]] = ("met3", cv.pin("met3", OUT[c], x - V_W / 2, y_T - PIN_LEN, x + V_W / 2, y_T))

    # vss pin: the strap run out to the outline's left edge, a met3 box under its end with via3s
    x_L = top.dbbox().left
    cv.box("met4", x_L, vss_lo, PIN_LEN, vss_hi)
    built.pins["vss"] = ("met3", cv.pin("met3", "vss", x_L, vss_lo, x_L + PIN_LEN, vss_hi))
    _via3_pad(cv, db.DBox(x_L, vss_lo, x_L + PIN_LEN, vss_hi))
    out = top.dbbox()
    for name, (_, b) in built.pins.items():
        if not (abs(b.left - out.left) < 1e-6 or abs(b.right - out.right) < 1e-6
                or abs(b.bottom - out.bottom) < 1e-6 or abs(b.top - out.top) < 1e-6):
            raise NestedError(f"pin {name} {b} is not on the cell's outline {out}")
    return built


def _check_mirror(devices: dict, axis: dict[str, float]) -> None:
    """Each core's devices mirror images about its axis: mates at mirrored x, MT on the axis."""
    for c, X in axis.items():
        for a, b in list(MATES.items()) + [("MT", "MT")]:
            pa, pb = devices[f"{a}_{c}"], devices[f"{b}_{c}"]
            if abs(pa.bbox.left + pb.bbox.right - 2 * X) > 1e-6 or abs(pa.diff.bottom - pb.diff.bottom) > 1e-6:
                raise NestedError(f"{a}_{c} and {b}_{c} are not mirror images about x = {X}")


def _free_band(comp) -> tuple[float, float]:
    """The capbank's (local) free met2 band in its spine region: the widest gap between its met2
    tracks, from the bank's own shapes (the tracks run across the whole bank)."""
    ly, cell = comp.layout, comp.cell
    idx = ly.find_layer(*LAYERS["met2"])
    x0 = min(p.box.left for p in comp.pins.values())
    x1 = max(p.box.right for p in comp.pins.values())
    spans = sorted((b.bottom, b.top) for b in (it.shape().dbbox().transformed(it.dtrans())
                                               for it in cell.begin_shapes_rec(idx))
                   if b.left <= x0 and b.right >= x1)
    gaps = [(b[0] - a[1], a[1], b[0]) for a, b in zip(spans, spans[1:]) if b[0] > a[1]]
    if not gaps:
        raise NestedError("the capbank has no free met2 band across its spine region")
    _, lo, hi = max(gaps)
    return lo, hi



def _diff_top(ly: db.Layout, cell: db.Cell) -> float:
    idx = ly.find_layer(*LAYERS["diff"])
    return max(s.dbbox().top for s in cell.shapes(idx).each())


