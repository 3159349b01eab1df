"""Layout generator of rsc_noc: one stage's non-overlap generator and mode decoder.

Every transistor and both poly resistors are cells of Magic's own generator (one nf = 1 unit a
device); klayout.db places, wires, rings and labels them. The logic is drive_rail's "logic block":
an NMOS row and a PMOS row of wcomp's rows (blocks/wcomp/rows.py: devices side by side, a met2 track
a net above them for the sources and drains and below them for the gates, the library's ring around
each row), every net that leaves a track joined by a met3 vertical at its own x. The two delay
resistors stand left of the rows in one p+ ring (drive_rail's RB, twice), beside the delays they
load (analysis.md Sec. 1-2: the wire on each loaded end h_k is part of the delay's C).

Floor plan, bottom to top (x grows right; the origin at the outline's lower left corner):

    pins (met3, bottom outline): the inputs alone, clk m31 m32 (left to right)
    resistors RD1 RD2    | NMOS row (p ring, vss): I0 I1, the delays (D1B D2B CD1x CD2x D1C D2C D1D
    (res_xhigh_po_0p35)  |   D2D), N1 N2, B1 B2, M1 M2, the decoder
    in a p ring (vss),   | PMOS row (n ring, vdd_ctl): the same order
    joined to the NMOS   |
    ring by a met1 bar   |
    channel: met2 tracks r1 h1 r2 h2 (the resistors' ends to the rows' verticals)
    pins (met3, top outline): the nine enables and the two supplies, each at its vertical's x (left
    to right: en_t1 en_m2b en_m1t en_b2 en_t2 en_m1b en_m2t en_b1 vdd_ctl en_x vss; pin_table() gives
    the x of each)

The supplies leave on the top with the enables, so that a parent (rsc_stage) that puts this cell
beside its control channel reaches every track-bound pin from one edge and the clock and the mode
bits from the other. vss's met3 vertical rises from its tie on the NMOS ring's top strap, vdd_ctl's
from its tie on the PMOS ring's bottom strap, each at its own reserved x (no other met3 there)
through the PMOS row and the channel, whose tracks are met2, up to the top outline.

The clock: I0N and I0P (the input inverter, gates on clk) are the first units of their rows, their
gates at one x, and clk's pin is a met3 box at that x from the bottom outline up to the PMOS row's
gate track: every shape of the clock lies under its pin box (the library's shield rule takes what
lies inside a clock pin box as the pin's own), so no clock metal runs unshielded. No other net is
named clk* or phi*.

The schematic rsc_noc.sch is drawn from this module's tables (schematic_text(); `python -m
nested_ratio.blocks.rsc_noc.layout` rewrites it, a test holds the two equal).

Planted fault (tests/cases/rsc_noc_faults.toml, a patch the test applies to a copy of this file): `no_delay`, each feedback
resistor shorted by a met1 bar between its two ends (its MOS caps left on): LVS catches the short.
The bench's netlist faults (the RC removed, the phases swapped) are faults.py's.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ...kit.layers import LAYERS
from ...prims.device import device_cell
from ...prims.draw import snap
from ...prims.guard_ring import RING_MARGIN, RING_WIDTH, Ring, draw_ring
from ...prims.ladder.layout import unit_params as res_params

from ..common import Built, start_build
from ..drive_rail.layout import Verticals, _stack, specs
from ..wcomp.rows import Row

CELL = "rsc_noc"

# --- the circuit (reference: the xschem LVS netlist of rsc_noc.sch; the schematic is drawn from these
# tables): name, device, W (um, the whole device), L, drain, gate, source. NMOS bodies on vss, PMOS on
# vdd_ctl. Stages (analysis.md Sec. 1):
#   I0, I1      clk -> cb -> ck (the clock's one load is I0)
#   N1, N2      the cross-coupled NAND latch: y1 = NAND(ck, f2), y2 = NAND(cb, f1) (low = phase on)
#   B1, B2      p1 = NOT y1, p2 = NOT y2 (the phases)
#   DkB..DkD    p_k -> r_k (DkB), then RDk (poly) r_k -> h_k loaded by CDk (MOS caps), DkC h_k -> e_k
#               (trips on its nfet as h_k rises), DkD e_k -> f_k: the feedback delay: f2 rises (lets p1
#               on) only after p2 has fallen and the RC has charged h2 past an nfet threshold
#   M1, M2      m31b = NOT m31, m32b = NOT m32
#   outputs     en_t1 en_m2b en_m1t en_b2: two inverters from their phase; en_t2 en_m1b (p1, m31b),
#               en_m2t en_b1 (p2, m32b): NAND then inverter; en_x = NAND(NAND(p1, m31), NAND(p2, m32))
OUT_INV = (("t1", "p1"), ("m2b", "p1"), ("m1t", "p2"), ("b2", "p2"))
OUT_AND = (("t2", "p1", "m31b"), ("m1b", "p1", "m31b"), ("m2t", "p2", "m32b"), ("b1", "p2", "m32b"))
# device widths (um) by stage, (nfet, pfet); every L = 0.15 um. Read when circuit() runs. Every net
# of the rows carries 10-45 fF of wire (its met2 tracks and met3 vertical, extracted): the loop's gates
# (latch, phase buffers, the delay's driver, detector and return) are sized for that wire, not for
# their fan-out alone; at the first sizing (0.42-1 um) the extracted loop took 4-7x the schematic's
# time a stage and the latch failed at tt (analysis.md Sec. 2)
SIZE = {
    "clk": (1.0, 2.0),       # I0, I1
    "nand": (2.0, 2.0),      # the latch's NANDs (each nfet of the series pair, each pfet)
    "buf": (2.0, 5.0),       # B1, B2: the phases p1, p2 (each across the decoder and to its delay)
    "rdrv": (2.0, 4.0),      # DkB: the RC's driver
    "det": (4.0, 1.0),       # DkC: the detector, an nfet trip as h_k rises
    "fdrv": (2.0, 4.0),      # DkD: f_k back to the latch
    "mode": (0.42, 1.0),     # M1, M2 (static: the mode bits)
    "pre": (1.0, 2.0),       # the decoder's first inverters (en_t1 en_m2b en_m1t en_b2)
    "gate": (1.68, 1.68),    # the decoder's NANDs (en_t2 en_m1b en_m2t en_b1, and en_x's xa, xb)
    "out": (1.0, 3.0),       # every enable's driver (30 fF each)
    "x": (1.68, 3.0),        # en_x's NAND (two nfets in series)
}
W_CAP = 4.0                   # each MOS cap (nfet, gate on h_k, drain/source/body on vss)
N_CAP = 2                     # MOS caps a delay
RD_L = 12.0                   # um, each delay resistor's length (res_xhigh_po_0p35, about 70 kohm)
RES_DEV = "res_xhigh_po_0p35"


def _inv(name, a, y, size):
    wn, wp = SIZE[size]
    return [(f"{name}N", "nfet_01v8", wn, 0.15, y, a, "vss")], [(f"{name}P", "pfet_01v8", wp, 0.15, y, a, "vdd_ctl")]


def _nand(name, a, b, y, size):
    wn, wp = SIZE[size]
    n = [(f"{name}NA", "nfet_01v8", wn, 0.15, y, a, f"{name.lower()}_s"),
         (f"{name}NB", "nfet_01v8", wn, 0.15, f"{name.lower()}_s", b, "vss")]
    p = [(f"{name}PA", "pfet_01v8", wp, 0.15, y, a, "vdd_ctl"), (f"{name}PB", "pfet_01v8", wp, 0.15, y, b, "vdd_ctl")]
    return n, p


def circuit() -> tuple[list, list, list]:
    """(NMOS table, PMOS table, resistors [(name, L, end a, end b)]) in row order."""
    N, P = [], []

    def add(np_):
        N.extend(np_[0])
        P.extend(np_[1])
    # row order, left to right: the clock's inverters (clk's pin box at I0's gate), the two delays
    # (beside the resistors, which stand left of the rows: each loaded end h_k reaches its loads CDk and
    # DkC on a short track, its wire capacitance being part of the delay's C), the latch, the mode
    # inverters and the decoder
    add(_inv("I0", "clk", "cb", "clk"))
    add(_inv("I1", "cb", "ck", "clk"))
    # the two delays interleaved stage by stage (D1B D2B, CD1 CD2, D1C D2C, D1D D2D): h1 and h2, e1 and
    # e2 run side by side on tracks of nearly one length, so that both dead times see one delay
    for k in (1, 2):
        add(_inv(f"D{k}B", f"p{k}", f"r{k}", "rdrv"))
    for k in (1, 2):
        for j in range(N_CAP):
            N.append((f"CD{k}{j}", "nfet_01v8", W_CAP, 0.15, "vss", f"h{k}", "vss"))
    for k in (1, 2):
        add(_inv(f"D{k}C", f"h{k}", f"e{k}", "det"))
    for k in (1, 2):
        add(_inv(f"D{k}D", f"e{k}", f"f{k}", "fdrv"))
    add(_nand("N1", "ck", "f2", "y1", "nand"))
    add(_nand("N2", "cb", "f1", "y2", "nand"))
    for k in (1, 2):
        add(_inv(f"B{k}", f"y{k}", f"p{k}", "buf"))
    add(_inv("M1", "m31", "m31b", "mode"))
    add(_inv("M2", "m32", "m32b", "mode"))
    for o, ph in OUT_INV:
        add(_inv(f"O{o.upper()}A", ph, f"n{o}", "pre"))
        add(_inv(f"O{o.upper()}B", f"n{o}", f"en_{o}", "out"))
    for o, ph, m in OUT_AND:
        add(_nand(f"G{o.upper()}", ph, m, f"n{o}", "gate"))
        add(_inv(f"O{o.upper()}", f"n{o}", f"en_{o}", "out"))
    add(_nand("GXA", "p1", "m31", "xa", "gate"))
    add(_nand("GXB", "p2", "m32", "xb", "gate"))
    add(_nand("GX", "xa", "xb", "en_x", "x"))
    res = [(f"RD{k}", RD_L, f"r{k}", f"h{k}") for k in (1, 2)]
    return N, P, res


OUTPUTS = ("en_t1", "en_t2", "en_m1t", "en_m2t", "en_m1b", "en_m2b", "en_b1", "en_b2", "en_x")
INPUTS = ("clk", "m31", "m32", "vss", "vdd_ctl")
PINS = INPUTS + OUTPUTS
BOTTOM_PINS = ("clk", "m31", "m32")               # on the bottom outline; every other pin on the top
TOP_PINS = OUTPUTS + ("vss", "vdd_ctl")
CHANNEL = ("r1", "h1", "r2", "h2")     # channel tracks, bottom to top

# --- drawing numbers (um)
V_W = 0.4              # met3 vertical width
ROW_MARGIN = 0.8       # a ring's inner edge to the first/last device outline
ROW_GAP = 1.6          # NMOS ring to PMOS ring
BLOCK_GAP = 3.0        # logic block to the resistors' ring
RES_GAP = 2.0          # resistor to resistor (outline to outline)
TRACK_W = 0.8          # channel track width
TRACK_PITCH = 1.8
CH_CLEAR = 2.0         # device region top to the first channel track
TOP_CLEAR = 2.0        # last channel track to the top outline
PIN_LEN = 1.0
MIN_V3 = 1.0           # shortest met3 vertical (m3.6: 0.24 um^2 at 0.4 um wide)


def build(workdir: Path) -> Built:
    """Build the cell in memory (device GDS from Magic are cached in `workdir`)."""
    wd, ly, top, cv, built = start_build(workdir, CELL)
    vert = Verticals([])
    segs: list[tuple[float, float, float]] = []        # met3 verticals (x, y0, y1), drawn at the end
    PINROW, TOPROW = -1.0, -2.0                         # y0/y1 markers: "down to the bottom pins", "up to the top pins"
    tn, tp, res = circuit()

    # ------------------------------------------------------------------ logic block (x from 0)
    nrow = Row(ly, wd, f"{CELL}_nrow", "p", "vss")
    prow = Row(ly, wd, f"{CELL}_prow", "n", "vdd_ctl")
    sn, sp = specs(tn), specs(tp)
    x_in = RING_WIDTH
    x0 = x_in + ROW_MARGIN
    wn0, wp0 = nrow.width(sn[:1]), prow.width(sp[:1])
    xc0 = snap(x0 + max(wn0, wp0) / 2)
    end_n = nrow.pack(sn, snap(xc0 - wn0 / 2))
    end_p = prow.pack(sp, snap(xc0 - wp0 / 2))
    x_lr = snap(max(end_n, end_p) + ROW_MARGIN)
    clk_x = snap(nrow.devs[0].gate.center().x)
    if abs(prow.devs[0].gate.center().x - clk_x) > 0.011:
        raise NestedError("I0N's and I0P's gates are not at one x")
    vert.x["clk"] = clk_x
    # clk's pin box is 1.0 um wide: keep every other vertical a pitch clear of its edges
    vert.x["clk_l"], vert.x["clk_r"] = snap(clk_x - 0.4), snap(clk_x + 0.4)
    for r in (nrow, prow):
        built.devices.update({p.spec.name: p for p in r.devs})
    att: dict[str, list[float]] = {}
    for r in (nrow, prow):
        sd, g = r.terms()
        for t in sd + g:
            if t.net not in ("vss", "vdd_ctl", "clk"):
                att.setdefault(t.net, []).append(t.x)
    for net in sorted(att, key=lambda n: sum(att[n]) / len(att[n])):
        vert.take(net, sum(att[net]) / len(att[net]), x_in + 0.6, x_lr - 0.6)
    vx = {n: vert.x[n] for n in list(att) + ["clk"]}
    via_n = nrow.route(vx, x_in, x_lr)
    via_p = prow.route(vx, x_in, x_lr)

    # ------------------------------------------------------------------ y plan
    Y0 = 2.0                                            # the lowest ring's outer bottom; pins below
    y_nrow = snap(Y0 - nrow.ring.outer.bottom)
    y_prow = snap(y_nrow + nrow.ring.outer.top + ROW_GAP - prow.ring.outer.bottom)
    for r, y in ((nrow, y_nrow), (prow, y_prow)):
        top.insert(db.DCellInstArray(r.cell.cell_index(), db.DTrans(0, y)))
    vias: dict[str, list[float]] = {}
    for vv, y in ((via_n, y_nrow), (via_p, y_prow)):
        for k, ys in vv.items():
            vias.setdefault(k, []).extend(v + y for v in ys)
    ringN, ringP = nrow.ring.moved(y_nrow), prow.ring.moved(y_prow)

    # ------------------------------------------------------------------ the resistors, left of the rows
    # (beside the clock's inverters and the delays: r_k and h_k reach their devices on short tracks)
    rc = device_cell(ly, wd, RES_DEV, res_params(RD_L), f"{CELL}_rd_l{RD_L:g}".replace(".", "p"))
    rbb = rc.dbbox()
    n_res = len(res)
    x_rend = snap(min(ringN.outer.left, ringP.outer.left) - BLOCK_GAP - RING_WIDTH - RING_MARGIN)
    x_r0 = snap(x_rend - rbb.right - (n_res - 1) * (rbb.width() + RES_GAP))
    y_r = snap(Y0 + RING_WIDTH + RING_MARGIN - rbb.bottom)
    ends: dict[str, db.DBox] = {}
    xr = x_r0
    x_last = x_r0
    for name, _, a, b in res:
        x_last = xr
        top.insert(db.DCellInstArray(rc.cell_index(), db.DTrans(xr, y_r)))
        pads = sorted((s.dbbox().moved(xr, y_r) for s in rc.shapes(ly.layer(*LAYERS["met1"])).each()),
                      key=lambda bx: bx.center().y)
        if len(pads) != 2:
            raise NestedError(f"{name}: expected 2 end pads from the generator, found {len(pads)}")
        ends[a], ends[b] = pads[0], pads[1]               # driver end at the bottom, the loaded end at the top
        built.devices[name] = (xr, y_r)
        xr = snap(xr + rbb.width() + RES_GAP)
    rring = draw_ring(cv, db.DBox(x_r0 + rbb.left - RING_MARGIN, y_r + rbb.bottom - RING_MARGIN,
                                  x_last + rbb.right + RING_MARGIN, y_r + rbb.top + RING_MARGIN), "p")
    # the resistors' ring on vss: a met1 bar to the NMOS ring's left strap
    yb0, yb1 = ringN.sides["left"].bottom + 0.5, min(ringN.sides["left"].top, rring.sides["right"].top) - 0.5
    if yb1 - yb0 < 0.5:
        raise NestedError("the NMOS ring and the resistors' ring share no height for their vss bar")
    cv.box("met1", rring.sides["right"].left, yb0, ringN.sides["left"].right, yb0 + min(2.0, yb1 - yb0))
    dev_top = max(ringP.outer.top, rring.outer.top)

    # ------------------------------------------------------------------ channel (y)
    y_tr = {net: snap(dev_top + CH_CLEAR + TRACK_W / 2 + k * TRACK_PITCH) for k, net in enumerate(CHANNEL)}
    y_top = snap(max(y_tr.values()) + TRACK_W / 2 + TOP_CLEAR)
    track_att: dict[str, list[float]] = {net: [] for net in CHANNEL}

    # ------------------------------------------------------------------ verticals, ties, pins
    pins_x: dict[str, float] = {"clk": clk_x}
    for net in att:
        x = vert.x[net]
        lo, hi = min(vias[net]) - 0.2, max(vias[net]) + 0.2
        if net in CHANNEL:
            segs.append((x, lo, y_tr[net] + 0.2))
            track_att[net].append(x)
        elif net in OUTPUTS:
            segs.append((x, lo, TOPROW))
            pins_x[net] = x
        elif net in ("m31", "m32"):
            segs.append((x, PINROW, hi))
            pins_x[net] = x
        else:
            segs.append((x, lo, hi))
            cv.label("met3", net, x, snap((lo + hi) / 2))

    def tie(key: str, ring: Ring, side: str, pref: float, net: str) -> None:
        s = ring.sides[side]
        lo, hi = s.left + 0.6, s.right - 0.6
        x = vert.take(key, pref, lo, hi)
        y = snap(s.center().y)
        _stack(cv, x, y, "met1", "met3")
        segs.append((x, y - 0.2, TOPROW))               # from the tie up to the top outline
        pins_x[net] = x

    tie("vss_n", ringN, "top", x_lr - 2.0, "vss")
    tie("vdd_p", ringP, "bottom", x_lr - 4.0, "vdd_ctl")
    for net, end in ends.items():
        x = vert.take(f"rd_{net}", end.center().x, end.left - 1.5, end.right + 1.5)
        y = snap(end.center().y)
        cv.box("met1", min(x, end.center().x) - 0.2, y - 0.2, max(x, end.center().x) + 0.2, y + 0.2)
        _stack(cv, x, y, "met1", "met3")
        segs.append((x, y - 0.2, y_tr[net] + 0.2))
        track_att[net].append(x)

    for net, xs in track_att.items():
        y = y_tr[net]
        cv.box("met2", min(xs) - 0.6, y - TRACK_W / 2, max(xs) + 0.6, y + TRACK_W / 2)
        cv.label("met2", net, snap(min(xs) - 0.3), y)
        for x in xs:
            cv.via_pad("via2", x, y)

    y_b = snap(min(top.dbbox().bottom, 0.0))
    for x, y0, y1 in segs:
        a, b = (y_b if y0 == PINROW else y0), (y_top if y1 == TOPROW else y1)
        if b - a < MIN_V3:                              # a vertical within one row's tracks: met3 min area
            a, b = snap((a + b - MIN_V3) / 2), snap((a + b + MIN_V3) / 2)
        cv.box("met3", x - V_W / 2, a, x + V_W / 2, b)
    y_b = top.dbbox().bottom
    for net, x in pins_x.items():
        if net == "clk":
            y1 = via_p["clk"][0] + y_prow + 0.3
            built.pins["clk"] = ("met3", cv.pin("met3", "clk", x - 0.5, y_b, x + 0.5, y1))
        elif net in TOP_PINS:
            built.pins[net] = ("met3", cv.pin("met3", net, x - V_W / 2, y_top - PIN_LEN, x + V_W / 2, y_top))
        else:
            built.pins[net] = ("met3", cv.pin("met3", net, x - V_W / 2, y_b, x + V_W / 2, y_b + PIN_LEN))
    if sorted(built.pins) != sorted(PINS):
        raise NestedError(f"rsc_noc pins drawn {sorted(built.pins)}, expected {sorted(PINS)}")
    # the origin at the outline's lower left corner (the resistors stand left of x = 0 as drawn)
    shift = db.DTrans(-top.dbbox().left, -top.dbbox().bottom)
    top.transform(shift)
    built.pins = {k: (m, b.transformed(shift)) for k, (m, b) in built.pins.items()}
    for k, v in built.devices.items():
        if isinstance(v, tuple):                        # a resistor's placement (x, y); row devices are in their row's cell
            built.devices[k] = (snap(v[0] + shift.disp.x), snap(v[1] + shift.disp.y))
    out = top.dbbox()
    for name, (_, b) in built.pins.items():
        on_top = name in TOP_PINS
        edge = out.top if on_top else out.bottom
        if abs((b.top if on_top else b.bottom) - edge) > 1e-6:
            raise NestedError(f"pin {name} {b} is not on the cell's {'top' if on_top else 'bottom'} outline {out}")
    return built


def pin_table(built: Built) -> tuple[list[tuple[str, float, float, str]], db.DBox]:
    """(pin, x centre, y of its outline edge, side) of every pin, bottom then top, left to right a side
    (um), and the cell's outline."""
    out = built.cell.dbbox()
    rows = []
    for name, (_, b) in built.pins.items():
        side = "top" if name in TOP_PINS else "bottom"
        rows.append((name, round(b.center().x, 3), round(b.top if side == "top" else b.bottom, 3), side))
    return sorted(rows, key=lambda r: (r[3], r[1])), out






# ------------------------------------------------------------------ the schematic from the tables

SCH = Path(__file__).resolve().parent / "rsc_noc.sch"


def schematic_text(header: str) -> str:
    """rsc_noc.sch drawn from circuit(): `header` (the file up to its first device: titles and pins)
    kept, then every device as a kit symbol with a net label on each terminal, the PMOS in rows of 25
    from y = -900, the NMOS from y = -500, the resistors below. `python -m
    nested_ratio.blocks.rsc_noc.layout` rewrites the file; a test holds the two equal."""
    tn, tp, res = circuit()
    out = [header.rstrip("\n")]
    n_lab = max((int(x) for x in __import__("re").findall(r"\{name=l(\d+) ", header)), default=0)

    def lab(x, y, rot, net):
        nonlocal n_lab
        n_lab += 1
        out.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{n_lab} sig_type=std_logic lab={net}}}")

    def mos(x, y, name, dev, w, d, g, s):
        body = "vss" if dev.startswith("nfet") else "vdd_ctl"
        top, bot = (s, d) if dev.startswith("pfet") else (d, s)
        out.append(f"C {{sky130_fd_pr/{dev}.sym}} {x} {y} 0 0 {{name={name}\nW={w:g}\nL=0.15\nnf=1\nmult=1\n"
                   f"model={dev}\nspiceprefix=X\n}}")
        out.append(f"N {x - 20} {y} {x - 80} {y} {{lab={g}}}")
        lab(x - 80, y, 0, g)
        out.append(f"N {x + 20} {y - 30} {x + 20} {y - 90} {{lab={top}}}")
        lab(x + 20, y - 90, 3, top)
        out.append(f"N {x + 20} {y + 30} {x + 20} {y + 90} {{lab={bot}}}")
        lab(x + 20, y + 90, 1, bot)
        out.append(f"N {x + 20} {y} {x + 80} {y} {{lab={body}}}")
        lab(x + 80, y, 2, body)

    rows = 0
    for table, y0 in ((tp, -900), (tn, -500)):
        for i, (name, dev, w, _l, d, g, s) in enumerate(table):
            mos(100 + 300 * (i % 25), y0 + 1200 * (i // 25), name, dev, w, d, g, s)
        rows = max(rows, (len(table) + 24) // 25)
    yr = -500 + 1200 * rows + 500
    for i, (name, length, a, b) in enumerate(res):
        x = 100 + 300 * i
        out.append(f"C {{sky130_fd_pr/{RES_DEV}.sym}} {x} {yr} 0 0 {{name={name}\nL={length:g}\nmodel={RES_DEV}\n"
                   f"spiceprefix=X\nmult=1\n}}")
        out.append(f"N {x} {yr - 30} {x} {yr - 90} {{lab={a}}}")
        lab(x, yr - 90, 3, a)
        out.append(f"N {x} {yr + 30} {x} {yr + 90} {{lab={b}}}")
        lab(x, yr + 90, 1, b)
        out.append(f"N {x - 20} {yr} {x - 80} {yr} {{lab=vss}}")
        lab(x - 80, yr, 0, "vss")
    return "\n".join(out) + "\n"


def schematic_header(text: str) -> str:
    """The part of rsc_noc.sch before its first device (titles and pins)."""
    i = text.find("C {sky130_fd_pr/")
    if i < 0:
        raise NestedError(f"{SCH}: no device found")
    return text[:i]


if __name__ == "__main__":
    SCH.write_text(schematic_text(schematic_header(SCH.read_text())))
    print(f"wrote {SCH}")
