"""The library's digital cells drawn: one row height, a whole number of sites, rails at the edges.

Every transistor is an instance of Magic's own generator device (kit.magic_gen, through
prims.device), the NMOS with its gate contact on top and the PMOS with it below, both toward the
channel between the rows. The cell, from the bottom edge (y = 0) up:

    VGND rail      met1, RAIL_W wide, centred on the bottom edge, the whole width; under it a p+ tap
                   strip (tap, li, a licon and an mcon on every site centre) in its psdm
    NMOS row       the devices' diffusions end at Y_NT (top-aligned); sources drop to the rail on met1
    channel        TRACKS horizontal met1 tracks; met2 lines on site centres come up from the NMOS
                   row and down from the PMOS row to their net's track (plan.py chooses)
    PMOS row       diffusions start at Y_PB (bottom-aligned); sources rise to the rail on met1
    VPWR rail      met1 centred on the top edge, over an n+ tap strip in the n-well, which covers the
                   PMOS half and reaches past the top edge

The rails, the tap strips, their implants and the n-well straddle the edges symmetrically (a row
flipped about its rail shares them); everything else lies inside the outline (0, 0)-(W, ROW_H).
Implants and wells run the whole width at fixed heights, so any two cells abut cleanly. Signal pins are
met2 lines on site centres (a pin box and a label on met2's pin purpose); VPWR and VGND are the rails.

A terminal reaches its met2 line by a via1 whose met1 pad is widened from the strip or gate contact to
the site centre: strips at the row's channel end, gates on their contact. Pads and lines keep the
kit's spacings exactly (m1.2, m2.2 0.14 um) between neighbouring sites, so a column moved 5 nm breaks
them (the planted fault `column_shift`).

The two-finger devices of inv_x2 come from the generator with interleaved gate contacts (L = 0.15 um
is below its rule for a contact row on one side): the NMOS's second contact faces the rail. Its met2
runs under the device to the gate's line, and the outer source strip above it, which cannot drop past
it on met1, reaches the rail on met2.
"""
from __future__ import annotations

import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ...kit.devices import check_size
from ...kit.layers import CUT, IMPLANT_ENCLOSURE, LAYERS, NWELL_ENCLOSURE
from ..component import Component, Pin
from ..device import device_cell
from ..draw import Canvas, new_canvas, snap
from .cells import GROUND, POWER, CellDef, DevRow, cell, library_name
from .plan import Plan, is_n, lines, plan

# --- the row (um); the rule each number serves is named, the decks check every one
SITE = 0.46            # the met2 pitch: a line as wide as its via pads (0.32 um) keeps m2.2 to the next site
TRACKS = 6             # channel tracks: the flip-flops need six (plan.py)
RAIL_W = 0.48          # met1 rails, centred on the edges
TAP_W = 0.41           # tap strip under each rail: a 0.17 licon with 0.12 of tap each side (licon.7)
DIFF_TAP = 0.27        # difftap.3: a device's diffusion to the tap strip
M1_SPACE = 0.14        # m1.2
M2_SPACE = 0.14        # m2.2
VIA = CUT["via1"][0]   # 0.15
VIA_LONG = 0.32        # a via1's metal along one axis: 0.085 past the cut each side (via.5a, m2.5)
VIA_SHORT = 0.26       # and across it: 0.055 each side (via.4a, m2.4)
LINE_W = 0.32          # met2 lines: as wide as a via1's met2 pad along its long side, so a line is one
                       # rectangle (its pin and the LEF's port) and keeps exactly m2.2 to the next site
TRACK_W = 0.26         # met1 tracks
TRACK_PITCH = TRACK_W + M1_SPACE
NWELL_BELOW = 0.50     # the n-well's edge below the PMOS diffusion (the generator's own n-well reaches 0.5)
NWELL_WIDTH = 0.84     # nwell.1
# the n-well past the side edges: past the n+ tap strip's ends (diff/tap.10), and wide enough in a
# one-site cell (nwell.1); the next cell's well overlaps it
NWELL_SIDE = max(NWELL_ENCLOSURE, snap((NWELL_WIDTH - SITE) / 2))
POLY_LICON_TO_PTAP = 0.235   # Magic licon.9 + psdm.5a: a poly contact to p+ diffusion (the p+ tap strip)
# the generator's gate contacts: the centre of the met1 pad beyond the diffusion's edge, nfet_01v8 at
# L 0.15 and pfet_01v8_lvt at L 0.35 (checked against every drawn device)
N_PAD = 0.275
P_PAD = 0.32
PROBE_STEP = 0.001


def _nf1_max(model_prefix: str) -> float:
    from .cells import names
    ws = [d.w / d.nf for n in names() for d in cell(n).devices if d.model.startswith(model_prefix)]
    return max(ws)


def _nf2_n_max() -> float:
    from .cells import names
    ws = [d.w / d.nf for n in names() for d in cell(n).devices if is_n(d) and d.nf == 2]
    return max(ws, default=0.0)


@dataclass(frozen=True)
class Row:
    """The row's heights (um), one for every cell of the library."""
    y_nt: float        # NMOS diffusions' top
    y_pb: float        # PMOS diffusions' bottom
    tracks: tuple      # track centres, bottom up
    height: float      # rail centre to rail centre
    nwell_bottom: float


def row() -> Row:
    """The row: the tallest NMOS (one finger, or inv_x2's two fingers whose rail-side gate contact
    needs its via1 pad m1.2 clear of the VGND rail and its licon clear of the p+ tap) above the p+ tap
    strip, the tracks, the tallest PMOS below the n+ tap strip."""
    nf2 = _nf2_n_max()
    y_nt = snap(max(TAP_W / 2 + DIFF_TAP + _nf1_max("nfet"),
                    RAIL_W / 2 + M1_SPACE + N_PAD + VIA_SHORT / 2 + nf2,
                    TAP_W / 2 + POLY_LICON_TO_PTAP + N_PAD + CUT["licon"][0] / 2 + nf2))
    t0 = snap(y_nt + N_PAD + VIA_SHORT / 2 + M1_SPACE + TRACK_W / 2)
    tracks = tuple(snap(t0 + k * TRACK_PITCH) for k in range(TRACKS))
    y_pb = snap(tracks[-1] + TRACK_W / 2 + M1_SPACE + VIA_SHORT / 2 + P_PAD)
    h = snap(y_pb + _nf1_max("pfet") + DIFF_TAP + TAP_W / 2)
    return Row(y_nt, y_pb, tracks, h, snap(y_pb - NWELL_BELOW))


def site_x(k: int) -> float:
    return snap(SITE / 2 + k * SITE)


@dataclass
class Faults:
    """Layout faults and limit cases the tests plant through this generator (the netlist stays the
    intended one)."""
    tap_removed: str | None = None                    # "p" (under VGND) or "n" (under VPWR): that tap strip left out
    pin_shift: tuple[str, float] | None = None        # (pin, dx um): that pin's met2 line moved off its site
    resize: tuple[str, float] | None = None           # (device, W um): that device drawn at another width
    short: tuple[str, str] | None = None              # (net, net): a met2 bar joins a line of each
    column_shift: tuple[int, float] | None = None     # (column, dx um): that column moved, its pads and lines too
    rail_trim: tuple[str, float] | None = None        # (VPWR or VGND, um): that rail ends short of the right edge

    def label(self) -> str:
        on = {k: v for k, v in self.__dict__.items() if v not in (None, False)}
        return ",".join(f"{k}={v}" for k, v in on.items()) or "none"


def check_faults(f: Faults, c: CellDef, p: Plan) -> None:
    if f.tap_removed not in (None, "p", "n"):
        raise NestedError(f"fault tap_removed must be 'p' or 'n', got {f.tap_removed!r}")
    if f.pin_shift is not None and f.pin_shift[0] not in c.pins:
        raise NestedError(f"fault pin_shift: {c.name} has no pin {f.pin_shift[0]!r} ({', '.join(c.pins)})")
    if f.resize is not None:
        d = next((d for d in c.devices if d.name == f.resize[0]), None)
        if d is None:
            raise NestedError(f"fault resize: {c.name} has no device {f.resize[0]!r}")
        check_size(d.model, f.resize[1], d.l, d.nf)
    if f.short is not None:
        nets = c.nets()
        for n in f.short:
            if n not in nets or n in (POWER, GROUND):
                raise NestedError(f"fault short: {n!r} is not a signal net of {c.name}")
    if f.rail_trim is not None and f.rail_trim[0] not in (POWER, GROUND):
        raise NestedError(f"fault rail_trim: the rails are {POWER} and {GROUND}, got {f.rail_trim[0]!r}")
    if f.column_shift is not None and not 0 <= f.column_shift[0] < len(p.columns):
        raise NestedError(f"fault column_shift: {c.name} has columns 0..{len(p.columns) - 1}")


# --- a generated device, placed


@dataclass
class Drawn:
    """A generator device in the cell: its diffusion, source/drain strips (met1, left to right), its
    gate contacts (met1 pads: toward the channel, toward the rail) and its polys' centres."""
    dev: DevRow
    diff: db.DBox
    strips: list[db.DBox]
    pads_channel: list[db.DBox]
    pads_rail: list[db.DBox]
    fingers: list[float]


def _gen_params(d: DevRow, w: float) -> dict:
    # gate contacts toward the channel: on top of an NMOS, below a PMOS
    top = 1 if is_n(d) else 0
    return {"w": snap(w / d.nf), "l": d.l, "nf": d.nf, "guard": 0, "topc": top, "botc": 1 - top}


def _gen_name(d: DevRow, w: float) -> str:
    return f"sc_{d.model}_w{w / d.nf:g}_l{d.l:g}_nf{d.nf}".replace(".", "p")


def _boxes(ly: db.Layout, c: db.Cell, layer: str) -> list[db.DBox]:
    idx = ly.find_layer(*LAYERS[layer])
    return [] if idx is None else [s.dbbox() for s in c.shapes(idx).each() if not s.is_text()]


def place_device(cv: Canvas, wd: Path, d: DevRow, w: float, x: float, anchor_y: float) -> Drawn:
    """Draw `d` (total width `w`) from Magic's generator with its device centre (the finger's centre
    for one finger, the middle strip's for two) at x and its diffusion's channel-side edge at
    anchor_y (the top of an NMOS, the bottom of a PMOS)."""
    dcell = device_cell(cv.layout, wd, d.model, _gen_params(d, w), _gen_name(d, w))
    ly = cv.layout
    diff = _boxes(ly, dcell, "diff")
    if len(diff) != 1:
        raise NestedError(f"Magic's {d.model} for {d.name} has {len(diff)} diffusions; one expected")
    diff = diff[0]
    polys = [b for b in _boxes(ly, dcell, "poly") if b.bottom < diff.bottom and b.top > diff.top]
    m1 = _boxes(ly, dcell, "met1")
    strips = sorted([b for b in m1 if b.bottom >= diff.bottom - 1e-6 and b.top <= diff.top + 1e-6],
                    key=lambda b: b.left)
    pads = [b for b in m1 if b.top <= diff.bottom + 1e-6 or b.bottom >= diff.top - 1e-6]
    if len(polys) != d.nf or len(strips) != d.nf + 1:
        raise NestedError(f"Magic's {d.model} of nf={d.nf} for {d.name} has {len(polys)} gates and "
                          f"{len(strips)} strips")
    fingers = sorted(b.center().x for b in polys)
    cx = fingers[0] if d.nf == 1 else strips[len(strips) // 2].center().x
    dy = (anchor_y - diff.top) if is_n(d) else (anchor_y - diff.bottom)
    t = db.DCplxTrans(snap(x - cx), snap(dy))
    cv.cell.insert(db.DCellInstArray(dcell.cell_index(), t))
    tb = lambda b: b.transformed(t)      # noqa: E731
    diff_t = tb(diff)
    channel_above = is_n(d)
    pads_t = [tb(b) for b in pads]
    toward = [b for b in pads_t if (b.bottom >= diff_t.top - 1e-6) == channel_above]
    away = [b for b in pads_t if b not in toward]
    return Drawn(d, diff_t, [tb(b) for b in strips], sorted(toward, key=lambda b: b.left),
                 sorted(away, key=lambda b: b.left), [snap(f + t.disp.x) for f in fingers])


# --- drawing helpers


def via1(cv: Canvas, x: float, y: float, m1_along_x: bool = True, m2_along_x: bool = True) -> None:
    """A via1 at (x, y) with its met1 and met2 pads, each VIA_LONG along one axis (its 0.085 um
    enclosure, via.5a / m2.5) and VIA_SHORT along the other (0.055 um, via.4a / m2.4)."""
    cv.box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for metal, along_x in (("met1", m1_along_x), ("met2", m2_along_x)):
        hx = VIA_LONG / 2 if along_x else VIA_SHORT / 2
        hy = VIA_SHORT / 2 if along_x else VIA_LONG / 2
        cv.box(metal, x - hx, y - hy, x + hx, y + hy)


def _tap_strip(cv: Canvas, y: float, width: float, kind: str) -> None:
    """A tap strip centred on y over the whole width: tap, li, a licon and an mcon on every site
    centre, its implant (psdm for a p+ tap, nsdm for an n+ tap)."""
    h = TAP_W / 2
    cv.box("tap", 0, y - h, width, y + h)
    cv.box("li", 0, y - h, width, y + h)
    e = h + IMPLANT_ENCLOSURE
    cv.box("psdm" if kind == "p" else "nsdm", 0, y - e, width, y + e)
    n = int(round(width / SITE))
    for k in range(n):
        x = site_x(k)
        for cut in ("licon", "mcon"):
            s = CUT[cut][0] / 2
            cv.box(cut, x - s, y - s, x + s, y + s)


# --- the cell


def draw(name: str, faults: Faults | None = None, workdir: Path | None = None) -> Component:
    """The cell `name` of the table drawn as a Component (cell name = the table's name)."""
    c = cell(name)
    p = plan(name)
    f = faults or Faults()
    check_faults(f, c, p)
    with tempfile.TemporaryDirectory(prefix="nested_stdcell_") as tmp:
        wd = Path(workdir) if workdir else Path(tmp)
        return _draw(c, p, f, wd)


def _draw(c: CellDef, p: Plan, f: Faults, wd: Path) -> Component:
    if p.tracks > TRACKS:
        raise NestedError(f"{c.name} needs {p.tracks} channel tracks; the row holds {TRACKS} (layout.TRACKS)")
    r = row()
    ly, top, cv = new_canvas(c.name)
    sites = max(1, p.sites)
    width = snap(sites * SITE)
    shift = {}
    if f.column_shift is not None:
        j, dx = f.column_shift
        for k in range(p.first_site[j], p.first_site[j] + p.columns[j].sites):
            shift[k] = snap(dx)

    def sx(k: int) -> float:
        return snap(site_x(k) + shift.get(k, 0.0))

    # rails, taps, well, implants (the whole width, the same heights in every cell)
    h = r.height
    trim = dict([f.rail_trim]) if f.rail_trim else {}
    vgnd = cv.pin("met1", GROUND, 0, -RAIL_W / 2, width - trim.get(GROUND, 0.0), RAIL_W / 2)
    vpwr = cv.pin("met1", POWER, 0, h - RAIL_W / 2, width - trim.get(POWER, 0.0), h + RAIL_W / 2)
    if f.tap_removed != "p":
        _tap_strip(cv, 0.0, width, "p")
    if f.tap_removed != "n":
        _tap_strip(cv, h, width, "n")
    cv.box("nwell", -NWELL_SIDE, r.nwell_bottom, width + NWELL_SIDE, h + TAP_W / 2 + NWELL_ENCLOSURE)
    tap_implant = TAP_W / 2 + IMPLANT_ENCLOSURE
    if p.columns:
        cv.box("nsdm", 0, tap_implant, width, r.y_nt + IMPLANT_ENCLOSURE)
        cv.box("psdm", 0, r.y_pb - IMPLANT_ENCLOSURE, width, h - tap_implant)

    comp = Component(c.name, ly, top, ports=list(c.ports))
    comp.pins[GROUND] = Pin(GROUND, "met1", vgnd)
    comp.pins[POWER] = Pin(POWER, "met1", vpwr)
    term_y: dict[tuple[int, str], float] = {}     # (site, "n"|"p") -> y of the terminal's via
    centres: dict[str, tuple[float, float]] = {}
    resized = dict([f.resize]) if f.resize else {}
    y_nvia = snap(r.y_nt - VIA_SHORT / 2)         # strip vias at the rows' channel ends
    y_pvia = snap(r.y_pb + VIA_SHORT / 2)

    for j, col in enumerate(p.columns):
        ctr = p.centre(j)
        xc = sx(ctr)
        for d in col.devices:
            n_side = is_n(d)
            dr = place_device(cv, wd, d, resized.get(d.name, d.w), xc, r.y_nt if n_side else r.y_pb)
            centres[d.name] = (round(dr.diff.center().x, 4), round(dr.diff.center().y, 4))
            _check_pads(c, d, dr, r)
            rail_y = 0.0 if n_side else h
            side = "n" if n_side else "p"
            sy = y_nvia if n_side else y_pvia
            if d.nf == 1:
                nets = p.strip_nets(d)
                for strip, net, k in zip(dr.strips, nets, (ctr - 1, ctr + 1)):
                    if net == (GROUND if n_side else POWER):
                        _to_rail(cv, strip, rail_y)
                    else:
                        _tab(cv, strip, sx(k), sy)
                        term_y[(k, side)] = sy
                k = ctr
                pad = dr.pads_channel[0]
                gy = snap(pad.center().y)
                via1(cv, sx(k), gy)
                cv.box("met1", pad.left, gy - VIA_SHORT / 2, pad.right, gy + VIA_SHORT / 2)
                term_y[(k, side)] = gy
            else:
                term_y.update(_two_fingers(cv, d, dr, ctr, sx, sy, rail_y, side))

    # the channel: tracks (met1) and lines (met2)
    chan_lines = lines(p)
    track_sites: dict[str, list[int]] = {}
    for k, sd in p.slots.items():
        for net in sd.values():
            if net in p.track:
                track_sites.setdefault(net, []).append(k)
    for net, ks in track_sites.items():
        y = r.tracks[p.track[net]]
        x0, x1 = sx(min(ks)) - VIA_LONG / 2, sx(max(ks)) + VIA_LONG / 2
        cv.box("met1", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)

    def end_y(k: int, e) -> float:
        if e in ("n", "p"):
            return term_y[(k, e)]
        return r.tracks[e]

    line_boxes: dict[str, list[db.DBox]] = {}
    pin_shift = dict([f.pin_shift]) if f.pin_shift else {}
    for ln in chan_lines:
        ylo, yhi = end_y(ln.site, ln.lo), end_y(ln.site, ln.hi)
        x = sx(ln.site)
        for t in [e for e in (ln.lo, ln.hi) if isinstance(e, int)] + list(ln.extra_tracks):
            via1(cv, x, r.tracks[t])
        box = db.DBox(x - LINE_W / 2, min(ylo, yhi) - VIA_SHORT / 2, x + LINE_W / 2, max(ylo, yhi) + VIA_SHORT / 2)
        line_boxes.setdefault(ln.net, []).append(box)

    # pins: each signal pin is its net's longest line (a pin_shift fault moves that line)
    pin_line = {}
    for pin in c.pins:
        boxes = line_boxes.get(pin)
        if not boxes:
            raise NestedError(f"{c.name}: pin {pin} has no met2 line in the channel")
        pin_line[pin] = max(boxes, key=lambda b: (b.height(), -b.left))
    for net, boxes in line_boxes.items():
        for b in boxes:
            if pin_line.get(net) is b:
                continue
            cv.box("met2", b.left, b.bottom, b.right, b.top)
    for pin, b in pin_line.items():
        dx = snap(pin_shift.get(pin, 0.0))
        pb = cv.pin("met2", pin, b.left + dx, b.bottom, b.right + dx, b.top)
        comp.pins[pin] = Pin(pin, "met2", pb)
    # internal nets named on their first line (met2's label purpose: a net name, not a port), so the
    # extracted netlist and its probes speak the table's names
    for net, boxes in sorted(line_boxes.items()):
        if net not in c.pins:
            b = boxes[0]
            cv.label("met2", net, snap(b.center().x), snap(b.center().y))
    if f.short is not None:
        _short(cv, f.short, line_boxes)

    comp.devices = []
    for j, col in enumerate(p.columns):
        for d in col.devices:
            dev = d.dev()
            dev.col, dev.center = j, centres[d.name]
            comp.devices.append(dev)
    comp.devices.sort(key=lambda d: [x.name for x in c.devices].index(d.name))
    comp.info = {
        "kind": "stdcell", "library": library_name(), "cell": c.name, "summary": c.summary,
        "function": c.function, "pin_directions": c.pins, "sites": sites, "site_um": SITE,
        "width_um": round(width, 4), "height_um": r.height, "area_um2": round(width * r.height, 6),
        "tracks_used": p.tracks, "tracks_row": TRACKS,
        "columns": [[d.name for d in col.devices] for col in p.columns],
        "faults": f.label()}
    return comp


def _check_pads(c: CellDef, d: DevRow, dr: Drawn, r: Row) -> None:
    """The row's heights hold the generator's gate contacts where row() assumes them."""
    want = N_PAD if is_n(d) else P_PAD
    for pad in dr.pads_channel:
        got = (pad.center().y - dr.diff.top) if is_n(d) else (dr.diff.bottom - pad.center().y)
        if abs(got - want) > PROBE_STEP:
            raise NestedError(f"{c.name}.{d.name}: Magic's gate contact sits {got:.3f} um past the diffusion; "
                              f"the row is built for {want:.3f} um (layout.N_PAD / P_PAD)")
    if not dr.pads_channel:
        raise NestedError(f"{c.name}.{d.name}: Magic drew no gate contact toward the channel")


def _to_rail(cv: Canvas, strip: db.DBox, rail_y: float) -> None:
    """A source strip straight to its rail on met1."""
    cv.box("met1", strip.left, min(strip.bottom, rail_y), strip.right, max(strip.top, rail_y))


def _tab(cv: Canvas, strip: db.DBox, x: float, y: float) -> None:
    """A via1 at (x, y) and the met1 that joins it to the strip."""
    via1(cv, x, y)
    cv.box("met1", min(strip.left, x - VIA_LONG / 2), y - VIA_SHORT / 2, max(strip.right, x + VIA_LONG / 2),
           y + VIA_SHORT / 2)


def _two_fingers(cv: Canvas, d: DevRow, dr: Drawn, ctr: int, sx, sy: float, rail_y: float, side: str) -> dict:
    """A two-finger device (plan: source on both outer strips, drain in the middle, the gate's line one
    site right of the middle). Returns its terminals' via heights by (site, side)."""
    xc, xg = sx(ctr), sx(ctr + 1)
    left, mid, right = dr.strips
    out = {}
    _tab(cv, mid, xc, sy)
    out[(ctr, side)] = sy
    if side == "p":
        for s in (left, right):
            _to_rail(cv, s, rail_y)
        pads = dr.pads_channel
        gy = snap(pads[0].center().y)
        cv.box("met1", min(b.left for b in pads), min(b.bottom for b in pads), max(b.right for b in pads),
               max(b.top for b in pads))
        via1(cv, xg, gy)
        out[(ctr + 1, side)] = gy
        return out
    # NMOS: one contact toward the channel (on the gate's side), one toward the rail
    top_pad = dr.pads_channel[0]
    if len(dr.pads_channel) != 1 or len(dr.pads_rail) != 1 or top_pad.center().x < xc:
        raise NestedError(f"{d.name}: Magic's two-finger nfet is expected with one gate contact on top "
                          f"right of its middle strip and one below")
    ty = snap(top_pad.center().y)
    via1(cv, xg, ty)
    cv.box("met1", top_pad.left, ty - VIA_SHORT / 2, xg, ty + VIA_SHORT / 2)
    bot = dr.pads_rail[0]
    by = snap(bot.center().y)
    blocked = [s for s in (left, right) if s.right + M1_SPACE > bot.left and s.left - M1_SPACE < bot.right]
    for s in (left, right):
        if s in blocked:
            # its drop would pass the rail-side contact: down on met2, a via at each end
            x = snap(s.center().x)
            vy = snap(s.bottom + VIA_SHORT / 2)
            _tab(cv, s, x, vy)
            via1(cv, x, rail_y)
            cv.box("met2", x - LINE_W / 2, rail_y, x + LINE_W / 2, vy)
        else:
            _to_rail(cv, s, rail_y)
    # the rail-side contact's via one site right of a blocked strip's line (m2.2 from it), its met2 to
    # the gate's line, which comes down to it
    bx = snap((blocked[0].center().x if blocked else bot.center().x) + (SITE if blocked else 0.0))
    via1(cv, bx, by)
    cv.box("met1", min(bot.left, bx - VIA_LONG / 2), by - VIA_SHORT / 2, max(bot.right, bx + VIA_LONG / 2),
           by + VIA_SHORT / 2)
    cv.box("met2", bx, by - VIA_SHORT / 2, xg + VIA_LONG / 2, by + VIA_SHORT / 2)
    out[(ctr + 1, side)] = by
    return out


def _short(cv: Canvas, nets: tuple[str, str], line_boxes: dict) -> None:
    """The short fault: a met2 bar from a line of one net to the nearest line of the other, at a height
    both lines span."""
    a, b = nets
    pairs = [(la, lb) for la in line_boxes.get(a, []) for lb in line_boxes.get(b, [])
             if min(la.top, lb.top) - max(la.bottom, lb.bottom) >= VIA_SHORT]
    if not pairs:
        raise NestedError(f"fault short: no lines of {a} and {b} share a height to bridge")
    la, lb = min(pairs, key=lambda q: abs(q[0].center().x - q[1].center().x))
    y = snap((max(la.bottom, lb.bottom) + min(la.top, lb.top)) / 2)
    cv.box("met2", min(la.left, lb.left), y - VIA_SHORT / 2, max(la.right, lb.right), y + VIA_SHORT / 2)
