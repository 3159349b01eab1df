"""Layout generator of drive_rail: the gate-drive rail's charge pump and the drivers' reference.

Every transistor, MiM unit and the poly resistor is a cell of Magic's own generator (one nf = 1 unit
no wider than UNIT_W_MAX a device: a wider device is that many equal units side by side, which the
kit's LVS setup merges back into the schematic's one device); klayout.db places, wires, rings and
labels them. Rows of units are wcomp's rows (blocks/wcomp/rows.py: devices side by side, a met2 track
a net above them for the sources and drains and below them for the gates, the library's ring around
the row). The isolated p-well is drawn here the way the switch primitive draws one (prims/switch:
its body ring, an n-well ring over the deep n-well's edge, a substrate ring; `_isolate`).

Floor plan, bottom to top (x grows right):

    pins (met3, on the bottom outline), left to right: clk vout vrep vss vin vh ibias
    | logic block: NMOS row (p ring, vss): MI0N MI1N MIYN MIXN MD1N x3 MD2N x3 MR
    |              PMOS row (n ring, vout): MI0P MI1P MIYP x2 MIXP x2 MD1P x9 MD2P x9
    |   right of it: the pump block: MN1 MN2 in an isolated p-well (body ring vin, n-well ring
    |              over the deep n-well on vh, substrate ring vss), above it MP1 x3 MP2 x3
    |              (pfet_01v8_lvt, n ring on vh); right of both RB (res_xhigh_po) in a p ring
    | channel: horizontal met2 tracks, one a net (vss vrep vh t1 b1 t2 b2), across the whole width
    | MiM array: one column of units a capacitor, each column one met3 sheet (its bottom plate) with
    |              its top plates joined on met4: C1 (5), C2 (5), CH (4 + 4), CR (1)

Routing layers: met1 inside the rings, met2 the rows' tracks and the channel, met3 verticals (every
net that leaves a row, each at its own x, from its row up to its channel track and, for a pin, down
to the bottom outline), met4 the MiM plates and their tabs down to the channel (a via3/via2 stack
onto the track). Every ring is tied by a via stack on its strap to its net's vertical.

The clock: MI0N and MI0P (the first inverter, gates on clk) are the first units of their rows, their
gates at one x, and clk's pin is a met3 box at that x from the bottom outline up to the PMOS row's
gate track: every shape of the clock lies under its pin box (the library's shield rule takes what
lies inside a clock pin box as the pin's own), so no clock metal runs unshielded.

Planted fault (tests/cases/drive_rail_faults.toml): `no_dnwell`, the isolated p-well's deep n-well left
out, so MN1/MN2's body (vin) is the substrate (vss); a patch the test applies to a copy of this file.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ...kit.layers import (DNWELL_TO_NWELL, LAYERS, NWELL_ENCLOSURE, NWELL_OVER_DNWELL_IN,
                           NWELL_OVER_DNWELL_OUT, PTAP_TO_NWELL)
from ...prims.device import device_cell, place
from ...prims.draw import Canvas, snap
from ...prims.guard_ring import RING_MARGIN, RING_WIDTH, Ring, draw_ring
from ...prims.ladder.layout import unit_params as res_params

from ..common import Built, start_build
from ..wcomp.rows import Row, RowDev

CELL = "drive_rail"

# --- the circuit (reference: the xschem LVS netlist of drive_rail.sch): name, device, W (um, the
# whole device), L, drain, gate, source
LOGIC_N = [
    ("MI0N", "nfet_01v8", 2.0, 0.15, "c0", "clk", "vss"),
    ("MI1N", "nfet_01v8", 2.0, 0.15, "c1", "c0", "vss"),
    ("MIYN", "nfet_01v8", 4.0, 0.15, "y", "c0", "vss"),
    ("MIXN", "nfet_01v8", 4.0, 0.15, "x", "c1", "vss"),
    ("MD1N", "nfet_01v8", 15.0, 0.15, "b1", "y", "vss"),
    ("MD2N", "nfet_01v8", 15.0, 0.15, "b2", "x", "vss"),
    ("MR", "nfet_01v8", 0.84, 16.0, "vrep", "vrep", "vss"),
]
LOGIC_P = [
    ("MI0P", "pfet_01v8", 4.0, 0.15, "c0", "clk", "vout"),
    ("MI1P", "pfet_01v8", 4.0, 0.15, "c1", "c0", "vout"),
    ("MIYP", "pfet_01v8", 8.0, 0.15, "y", "c0", "vout"),
    ("MIXP", "pfet_01v8", 8.0, 0.15, "x", "c1", "vout"),
    ("MD1P", "pfet_01v8", 45.0, 0.15, "b1", "y", "vout"),
    ("MD2P", "pfet_01v8", 45.0, 0.15, "b2", "x", "vout"),
]
PUMP_N = [("MN1", "nfet_01v8", 3.0, 0.15, "t1", "t2", "vin"), ("MN2", "nfet_01v8", 3.0, 0.15, "t2", "t1", "vin")]
PUMP_P = [("MP1", "pfet_01v8_lvt", 15.0, 0.35, "vh", "t2", "t1"), ("MP2", "pfet_01v8_lvt", 15.0, 0.35, "vh", "t1", "t2")]
RB = ("res_xhigh_po_0p35", 5.0, "ibias", "vrep")          # device, L (um), ends
# MiM columns, left to right: (capacitor, units, top plate net, bottom plate net)
MIM = {"w": 30.0, "l": 30.0}
COLUMNS = [("C1", 5, "t1", "b1"), ("C2", 5, "t2", "b2"), ("CH", 4, "vh", "vss"), ("CH", 4, "vh", "vss"),
           ("CR", 1, "vrep", "vss")]
CHANNEL = ("vss", "vrep", "vh", "t1", "b1", "t2", "b2")    # channel tracks, bottom to top
PINS = ("clk", "vout", "vss", "vrep", "ibias", "vin", "vh")

# --- drawing numbers (um)
UNIT_W_MAX = 5.0       # widest nf = 1 unit (blocks/rsc/design.toml switch.finger_w_max, the same reason)
V_PITCH = 0.8          # met3 verticals, centre to centre
V_W = 0.4              # met3 vertical width
ROW_MARGIN = 0.8       # a ring's inner edge to the first/last device outline
ROW_GAP = 1.6          # NMOS ring to PMOS ring
BLOCK_GAP = 3.0        # logic block to pump block, pump block to the resistor
TRACK_W = 0.8          # channel track width
TRACK_PITCH = 1.8
CH_CLEAR = 2.0         # device region top to the first channel track; last track to the MiM array
MIM_GAP = 1.0          # capm to capm of stacked units (capm.2a 0.84)
COL_GAP = 2.5          # met3 sheet to met3 sheet of neighbouring columns
TAB_W = 2.0            # met4 tab of a top plate
PIN_LEN = 1.0
# the isolated p-well (as prims/switch draws one): each p+ tap WELL_GAP from the n-well; the n-well
# ring's band overlaps the deep n-well's edge NWELL_OVER_DNWELL_IN inside and _OUT outside, its tap
# in the middle
WELL_GAP = 0.4         # >= PTAP_TO_NWELL (diff/tap.11)
TAP_IN = snap((NWELL_OVER_DNWELL_IN + NWELL_OVER_DNWELL_OUT - RING_WIDTH) / 2)
assert WELL_GAP >= PTAP_TO_NWELL and TAP_IN >= NWELL_ENCLOSURE


def units_of(name: str, w: float) -> list[tuple[str, float]]:
    """A device of W as n equal nf = 1 units of at most UNIT_W_MAX on the 5 nm grid: (unit name, w)."""
    n = max(1, math.ceil(w / UNIT_W_MAX - 1e-9))
    while abs(round(w / n / 0.005) * 0.005 - w / n) > 1e-9:
        n += 1
    return [(f"{name}_{k}" if n > 1 else name, round(w / n, 3)) for k in range(n)]


def specs(table) -> list[RowDev]:
    """Row units of a device table, each unit source left, drain right."""
    out = []
    for name, dev, w, l, d, g, s in table:
        for un, wu in units_of(name, w):
            out.append(RowDev(un, dev, wu, l, s, g, d))
    return out


def _stack(cv: Canvas, x: float, y: float, lo: str, hi: str) -> None:
    """Vias from metal `lo` up to metal `hi` at one point (each cut with its pads)."""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": "via1", "met2": "via2", "met3": "via3"}
    for m in order[order.index(lo):order.index(hi)]:
        cv.via_pad(cuts[m], x, y)


class Verticals:
    """x of every met3 vertical, V_PITCH apart, nearest its preference; one that reaches the channel
    also clear of the MiM tabs' landings (`keepout`)."""

    def __init__(self, keepout: list[tuple[float, float]]):
        self.x: dict[str, float] = {}
        self.keepout = keepout

    def take(self, key: str, pref: float, lo: float = -1e9, hi: float = 1e9, channel: bool = True) -> float:
        for k in range(100000):
            for c in (snap(pref + k * 0.05), snap(pref - k * 0.05)):
                if not lo <= c <= hi or any(abs(c - o) < V_PITCH - 1e-6 for o in self.x.values()):
                    continue
                if channel and any(a < c < b for a, b in self.keepout):
                    continue
                self.x[key] = c
                return c
        raise NestedError(f"no room for the vertical of {key}")


@dataclass
class Isolation:
    ring: Ring          # the n-well ring's n+ tap (vh)
    outer: Ring         # the substrate ring (vss)
    dnwell: db.DBox
    well: db.DBox       # the n-well ring's outer edge


def _isolate(cv: Canvas, body: Ring) -> Isolation:
    """An isolated p-well round the body ring `body` (already drawn): the n-well ring WELL_GAP outside
    it (its n-well a frame: the hole is the p-well), the deep n-well under the hole and the ring's
    inner part, the substrate ring WELL_GAP outside the n-well."""
    hole = body.outer.enlarged(WELL_GAP, WELL_GAP)
    ring = draw_ring(cv, hole.enlarged(TAP_IN, TAP_IN), "n")
    solid = ring.outer.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)   # draw_ring's n-well: opened
    shapes = cv.cell.shapes(cv.li("nwell"))
    want = db.DBox(snap(solid.left), snap(solid.bottom), snap(solid.right), snap(solid.top)).to_itype(cv.layout.dbu)
    doomed = [s for s in shapes.each() if s.is_box() and s.box == want]
    if len(doomed) != 1:
        raise NestedError(f"expected one n-well box {solid} to open, found {len(doomed)}")
    shapes.erase(doomed[0])
    dnw = hole.enlarged(NWELL_OVER_DNWELL_IN, NWELL_OVER_DNWELL_IN)
    well = dnw.enlarged(NWELL_OVER_DNWELL_OUT, NWELL_OVER_DNWELL_OUT)
    for x1, y1, x2, y2 in ((well.left, well.bottom, well.right, hole.bottom), (well.left, hole.top, well.right, well.top),
                           (well.left, well.bottom, hole.left, well.top), (hole.right, well.bottom, well.right, well.top)):
        cv.box("nwell", x1, y1, x2, y2)
    cv.box("dnwell", dnw.left, dnw.bottom, dnw.right, dnw.top)
    outer = draw_ring(cv, well.enlarged(WELL_GAP, WELL_GAP), "p")
    return Isolation(ring, outer, dnw, well)


def _mim_columns(ly: db.Layout, wd: Path):
    """The MiM unit cell and, per column, its units' x origin and its two tabs' x:
    (cell, [(column, x0, top tab x, bottom tab x, bottom tab width)])."""
    mcell = device_cell(ly, wd, "cap_mim_m3_1", {"w": MIM["w"], "l": MIM["l"]},
                        f"unit_cap_mim_m3_1_w{MIM['w']:g}_l{MIM['l']:g}")
    probe_cell = ly.create_cell("_probe")
    u = place(probe_cell, mcell, "probe", 0.0, 0.0)
    ly.delete_cell(probe_cell.cell_index())
    ubb = mcell.dbbox()
    out = []
    x0 = snap(-ubb.left)
    for col in COLUMNS:
        top_tab = snap(x0 + u.top_plate.left + 1.5 + TAB_W / 2)
        bot_tab = snap(x0 + u.bot_contact.center().x)
        out.append((col, x0, top_tab, bot_tab, u.bot_contact.width()))
        x0 = snap(x0 + ubb.width() + COL_GAP)
    return mcell, out


def build(workdir: Path) -> Built:
    """Build the cell in memory (device GDS from Magic are cached in `workdir`)."""
    wd, ly, top, cv, built = start_build(workdir, CELL)
    mcell, cols = _mim_columns(ly, wd)
    tab_list = []                                       # (net, x, width)
    for (cname, n_units, net_top, net_bot), x0, ttx, btx, bw in cols:
        tab_list += [(net_top, ttx, TAB_W), (net_bot, btx, bw)]
    vert = Verticals([(x - w / 2 - 0.8, x + w / 2 + 0.8) for _, x, w in tab_list])
    segs: list[tuple[float, float, float]] = []         # met3 verticals (x, y0, y1), drawn at the end
    PINROW = -1.0                                       # a vertical's y0 that means "down to the pin row"

    # ------------------------------------------------------------------ logic block (x from 0)
    nrow = Row(ly, wd, f"{CELL}_nrow", "p", "vss")
    prow = Row(ly, wd, f"{CELL}_prow", "n", "vout")
    sn, sp = specs(LOGIC_N), specs(LOGIC_P)
    x_in = RING_WIDTH                                   # both rings' inner left (outer left at x = 0)
    x0 = x_in + ROW_MARGIN
    wn0, wp0 = nrow.width(sn[:1]), prow.width(sp[:1])
    # the first units (MI0N, MI0P) centred at one x: their gates under one clk pin box
    xc0 = snap(x0 + max(wn0, wp0) / 2)
    end_n = nrow.pack(sn, snap(xc0 - wn0 / 2))
    end_p = prow.pack(sp, snap(xc0 - wp0 / 2))
    x_lr = snap(max(end_n, end_p) + ROW_MARGIN)         # both rings' inner right
    clk_x = snap(nrow.devs[0].gate.center().x)
    if abs(prow.devs[0].gate.center().x - clk_x) > 0.011:
        raise NestedError("MI0N's and MI0P's gates are not at one x")
    vert.x["clk"] = clk_x
    att: dict[str, list[float]] = {}
    for r in (nrow, prow):
        sd, g = r.terms()
        for t in sd + g:
            if t.net not in ("vss", "vout", "clk"):
                att.setdefault(t.net, []).append(t.x)
    for net in sorted(att, key=lambda n: sum(att[n]) / len(att[n])):
        vert.take(net, sum(att[net]) / len(att[net]), x_in + 0.6, x_lr - 0.6,
                  channel=net in ("b1", "b2", "vrep"))
    vx = {n: vert.x[n] for n in list(att) + ["clk"]}
    via_n = nrow.route(vx, x_in, x_lr)
    via_p = prow.route(vx, x_in, x_lr)

    # ------------------------------------------------------------------ pump block
    # the isolated p-well's row (MN1, MN2; its ring is the p-well's body ring, on vin) and the pump
    # PMOS row above it (MP1, MP2, n ring on vh). The deep n-well is DNWELL_TO_NWELL clear of the
    # logic PMOS row's n-well on its left and of the pump PMOS row's above it.
    irow = Row(ly, wd, f"{CELL}_isorow", "p", "vin")
    pprow = Row(ly, wd, f"{CELL}_pumprow", "n", "vh")
    dnw_in = WELL_GAP + NWELL_OVER_DNWELL_IN           # body ring outer edge -> deep n-well edge
    xi_in = snap(x_lr + RING_WIDTH + NWELL_ENCLOSURE + DNWELL_TO_NWELL + dnw_in + RING_WIDTH)
    end_i = irow.pack(specs(PUMP_N), xi_in + ROW_MARGIN)
    end_pp = pprow.pack(specs(PUMP_P), xi_in + ROW_MARGIN)
    xi_r = snap(end_i + ROW_MARGIN)
    xp_r = snap(end_pp + ROW_MARGIN)
    for r in (nrow, prow, irow, pprow):
        built.devices.update({p.spec.name: p for p in r.devs})
    att_p: dict[str, list[float]] = {}
    for r in (irow, pprow):
        sd, g = r.terms()
        for t in sd + g:
            if t.net in ("t1", "t2"):
                att_p.setdefault(t.net, []).append(t.x)
    for net in ("t1", "t2"):
        vert.take(net, sum(att_p[net]) / len(att_p[net]), xi_in + 0.6, min(xi_r, xp_r) - 0.6)
    vx_pump = {n: vert.x[n] for n in ("t1", "t2")}
    via_i = irow.route(vx_pump, xi_in, xi_r)
    via_pp = pprow.route(vx_pump, xi_in, xp_r)
    iso = _isolate(Canvas(ly, irow.cell), irow.ring)

    # ------------------------------------------------------------------ y plan of the device region
    Y0 = 2.0                                            # the lowest ring's outer bottom; pins below
    y_nrow = snap(Y0 - nrow.ring.outer.bottom)
    y_prow = snap(y_nrow + nrow.ring.outer.top + ROW_GAP - prow.ring.outer.bottom)
    y_irow = snap(Y0 - iso.outer.outer.bottom)
    y_pprow = snap(y_irow + iso.dnwell.top + DNWELL_TO_NWELL + NWELL_ENCLOSURE + RING_WIDTH
                   - pprow.ring.outer.bottom)
    for r, y in ((nrow, y_nrow), (prow, y_prow), (irow, y_irow), (pprow, y_pprow)):
        top.insert(db.DCellInstArray(r.cell.cell_index(), db.DTrans(0, y)))
    vias: dict[str, list[float]] = {}
    for vv, y in ((via_n, y_nrow), (via_p, y_prow), (via_i, y_irow), (via_pp, y_pprow)):
        for k, ys in vv.items():
            vias.setdefault(k, []).extend(v + y for v in ys)
    ringN, ringP = nrow.ring.moved(y_nrow), prow.ring.moved(y_prow)
    ringI, ringPP = irow.ring.moved(y_irow), pprow.ring.moved(y_pprow)
    iso_ring, iso_outer = iso.ring.moved(y_irow), iso.outer.moved(y_irow)

    # the resistor RB, right of the pump block, in its own p ring
    rdev, rl, r_p, r_m = RB
    rc = device_cell(ly, wd, rdev, res_params(rl), f"{CELL}_rb_l{rl:g}".replace(".", "p"))
    rbb = rc.dbbox()
    x_rb = snap(max(iso_outer.outer.right, ringPP.outer.right) + BLOCK_GAP + 2 * V_PITCH
                + RING_WIDTH + RING_MARGIN - rbb.left)
    y_rb = snap(Y0 + RING_WIDTH + RING_MARGIN - rbb.bottom)
    top.insert(db.DCellInstArray(rc.cell_index(), db.DTrans(x_rb, y_rb)))
    rring = draw_ring(cv, db.DBox(rbb.left + x_rb - RING_MARGIN, rbb.bottom + y_rb - RING_MARGIN,
                                  rbb.right + x_rb + RING_MARGIN, rbb.top + y_rb + RING_MARGIN), "p")
    pads = sorted((s.dbbox().moved(x_rb, y_rb) for s in rc.shapes(ly.layer(*LAYERS["met1"])).each()),
                  key=lambda b: b.center().y)
    if len(pads) != 2:
        raise NestedError(f"RB: expected 2 end pads from the generator, found {len(pads)}")
    rb_end = {r_m: pads[0], r_p: pads[1]}               # vrep at the bottom end, ibias at the top

    dev_top = max(ringP.outer.top, ringPP.outer.top, rring.outer.top, iso_outer.outer.top)

    # ------------------------------------------------------------------ channel and MiM array (y)
    y_tr = {net: snap(dev_top + CH_CLEAR + TRACK_W / 2 + k * TRACK_PITCH) for k, net in enumerate(CHANNEL)}
    y_mim0 = snap(max(y_tr.values()) + TRACK_W / 2 + CH_CLEAR)
    ubb = mcell.dbbox()
    uh = ubb.height()
    for (cname, n_units, net_top, net_bot), x0c, ttx, btx, bw in cols:
        units = [place(top, mcell, f"{cname}_{x0c:g}_{j}", x0c, snap(y_mim0 - ubb.bottom + j * (uh + MIM_GAP)))
                 for j in range(n_units)]
        built.devices.update({u.name: u for u in units})
        for a, b in zip(units, units[1:]):
            cv.box("met3", a.bbox.left, a.bbox.top - 0.2, a.bbox.right, b.bbox.bottom + 0.2)   # one sheet
            tp, tq = a.top_plate, b.top_plate
            cv.box("met4", tp.left, tp.top - 0.1, tp.right, tq.bottom + 0.1)
            bp, bq = a.bot_contact, b.bot_contact
            cv.box("met4", bp.left, bp.top - 0.1, bp.right, bq.bottom + 0.1)
        u0 = units[0]
        for net, tx, tw, y_from in ((net_top, ttx, TAB_W, u0.top_plate.bottom + 0.1),
                                    (net_bot, btx, bw, u0.bot_contact.bottom + 0.1)):
            y = y_tr[net]
            cv.box("met4", tx - tw / 2, y - TRACK_W / 2, tx + tw / 2, y_from)
            cv.cuts("via3", tx - tw / 2, y - TRACK_W / 2, tx + tw / 2, y + TRACK_W / 2)
            cv.cuts("via2", tx - tw / 2, y - TRACK_W / 2, tx + tw / 2, y + TRACK_W / 2)
    track_att: dict[str, list[float]] = {net: [x for n, x, _ in tab_list if n == net] for net in CHANNEL}
    tab_x = {(n, x) for n, x, _ in tab_list}

    # ------------------------------------------------------------------ verticals, ties, pins
    pins_x: dict[str, float] = {"clk": clk_x}
    for net in att:                                     # the logic block's own nets: row to row
        if net not in ("b1", "b2", "vrep"):
            segs.append((vert.x[net], min(vias[net]) - 0.2, max(vias[net]) + 0.2))
            cv.label("met3", net, vert.x[net], snap((min(vias[net]) + max(vias[net])) / 2))
    for net in ("b1", "b2", "vrep", "t1", "t2"):
        x = vert.x[net]
        segs.append((x, min(vias[net]) - 0.2, y_tr[net] + 0.2))
        track_att[net].append(x)

    def tie(key: str, ring, side: str, pref: float | None, net: str, up: bool = True, pin: bool = False) -> None:
        """A via stack on `ring`'s strap (side bottom or top) at a free x near `pref`, and its met3
        vertical up to the net's channel track (up) and/or down to the pin row (pin)."""
        s = ring.sides[side]
        lo, hi = s.left + 0.6, s.right - 0.6
        x = vert.take(key, pref if pref is not None else (lo + hi) / 2, lo, hi, channel=up)
        y = snap(s.center().y)
        _stack(cv, x, y, "met1", "met3")
        if up:
            segs.append((x, y - 0.2, y_tr[net] + 0.2))
            track_att[net].append(x)
        if pin:
            segs.append((x, PINROW, y + 0.2))
            pins_x[net] = x

    tie("vss_n", ringN, "top", x_lr - 2.0, "vss", pin=True)
    tie("vout_p", ringP, "bottom", x_in + 6.0, "vout", up=False, pin=True)
    tie("vin_i", ringI, "bottom", None, "vin", up=False, pin=True)
    tie("vh_pp", ringPP, "top", None, "vh")
    tie("vh_iso", iso_ring, "top", iso_ring.sides["top"].left + 1.5, "vh")
    tie("vss_iso", iso_outer, "top", iso_outer.sides["top"].right - 1.5, "vss")
    tie("vss_rb", rring, "top", None, "vss")
    # vh's pin: a vertical from the vh track down between the pump block and the resistor
    xa, xb = max(iso_outer.outer.right, ringPP.outer.right) + 0.8, rring.outer.left - 0.8
    x = vert.take("vh_pin", (xa + xb) / 2, xa, xb)
    segs.append((x, PINROW, y_tr["vh"] + 0.2))
    track_att["vh"].append(x)
    pins_x["vh"] = x
    # vrep: its vertical on down to the pin; RB's ends: vrep up to the vrep track, ibias down to its pin
    segs.append((vert.x["vrep"], PINROW, min(vias["vrep"]) + 0.2))
    pins_x["vrep"] = vert.x["vrep"]
    for net, end in ((r_m, rb_end[r_m]), (r_p, rb_end[r_p])):
        x = vert.take(f"rb_{net}", end.center().x, end.left - 1.5, end.right + 1.5, channel=net == "vrep")
        y = snap(end.center().y)
        cv.box("met1", min(x, end.center().x) - 0.2, y - 0.2, max(x, end.center().x) + 0.2, y + 0.2)
        _stack(cv, x, y, "met1", "met3")
        if net == "vrep":
            segs.append((x, y - 0.2, y_tr["vrep"] + 0.2))
            track_att["vrep"].append(x)
        else:
            segs.append((x, PINROW, y + 0.2))
            pins_x[net] = x

    # channel tracks: each from its leftmost to its rightmost attachment, a via2 at each vertical; the
    # internal nets carry a text label (label purpose only: Magic's extraction names them, no pin)
    for net, xs in track_att.items():
        y = y_tr[net]
        cv.box("met2", min(xs) - 1.2, y - TRACK_W / 2, max(xs) + 1.2, y + TRACK_W / 2)
        if net not in PINS:
            cv.label("met2", net, snap(min(xs) - 0.7), y)
        for x in xs:
            if (net, x) not in tab_x:
                cv.via_pad("via2", x, y)

    # met3 verticals and the pins on the bottom outline
    y_b = snap(min(top.dbbox().bottom, 0.0))
    for x, y0, y1 in segs:
        cv.box("met3", x - V_W / 2, y_b if y0 == PINROW else y0, x + V_W / 2, y1)
    y_b = top.dbbox().bottom
    for net, x in pins_x.items():
        if net == "clk":
            y_top = via_p["clk"][0] + y_prow + 0.3
            built.pins["clk"] = ("met3", cv.pin("met3", "clk", x - 0.5, y_b, x + 0.5, y_top))
        else:
            built.pins[net] = ("met3", cv.pin("met3", net, x - V_W / 2, y_b, x + V_W / 2, y_b + PIN_LEN))
    if sorted(built.pins) != sorted(PINS):
        raise NestedError(f"drive_rail pins drawn {sorted(built.pins)}, expected {sorted(PINS)}")
    out = top.dbbox()
    for name, (_, b) in built.pins.items():
        if abs(b.bottom - out.bottom) > 1e-6:
            raise NestedError(f"pin {name} {b} is not on the cell's bottom outline {out}")
    return built




