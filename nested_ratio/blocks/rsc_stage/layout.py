"""Layout generator of rsc_stage: one stage of one unit of the recursive SC converter.

Everything is a cell of the library: the nine switch positions are the switch primitive's catalog
cells (prims/switch, each with its isolated p-well, driver, level shifter and rings), the two flying
caps the flycap primitive (a dense MiM array), the non-overlap generator and mode decoder the rsc_noc
block. This generator places them and wires them.

Floor plan, bottom to top (x grows right):

    flying caps C1 | C2, rotated so that their pins (top on met4, bot on met3) face up
    | power channel: one horizontal met5 bus a node (POWER_BUSES, top to bottom), each BUS_W wide,
    |   each position's terminal and each cap's bottom plate reaching its bus on a met3 vertical,
    |   each cap's top plate on a met4 vertical (via3 and via4 arrays at the bus), so no vertical
    |   crosses a bus on its own metal; T, B and M leave their buses as met4 pins on the left outline
    | switch row: the positions in POSITIONS order, GAP apart; a position's a pin (left edge) and b pin
    |   (right edge) step out on met3 into the gaps, where their verticals go down to the channel
    | control channel: one horizontal met2 track a net (the five supplies, then one en_<position> a
    |   switch), each switch's top pins rising on met3 verticals to their tracks (via2); the supplies
    |   leave as met3 pins on the left outline
    |   right of the switch row, above the tracks: rsc_noc mirrored (M0), its clk, m31 and m32 pins
    |   on the stage's top outline (the clock enters the stage on its own pin box: nothing of it runs
    |   unshielded); its enables and supplies drop to their tracks on met3

Planted faults (tests/cases/rsc_stage_faults.toml, built by this same generator): `open_plate` (C1's
top plate left off its bus: LVS and the ripple row), `driver_cut` (one position's vh vertical left
off its track: the R_S row).
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from ...errors import NestedError
from ...kit.layers import LABEL_PURPOSE, PIN_PURPOSE
from ...prims.draw import Canvas, snap
from ..common import Built, FaultSet, start_build

CELL = "rsc_stage"
HERE = Path(__file__).resolve().parent
PKG = HERE.parents[1]

# position -> (switch kind, drain net (the switch's pin a), source net (pin b)); the schematic
# rsc_stage.sch holds the same (LVS compares them); nested size's stress table gives the kinds of
# stages 1 and 2 and the sign of each position's off voltage (its source is the lower terminal while
# off: m2b and x have it on their first node, blocks/rsc/topology.py CELL_SWITCHES)
POSITIONS = (
    ("t1", "single", "T", "c1t"), ("t2", "single", "T", "c2t"), ("m1t", "single", "c1t", "M"),
    ("m2t", "b2b", "c2t", "M"), ("m1b", "b2b", "c1b", "M"), ("m2b", "single", "M", "c2b"),
    ("b1", "single", "c1b", "B"), ("b2", "single", "c2b", "B"), ("x", "single", "c2t", "c1b"),
)
CAPS = (("C1", "c1t", "c1b"), ("C2", "c2t", "c2b"))          # name, top plate, bottom plate (met3)
POWER_BUSES = ("M", "T", "c1t", "c2t", "c1b", "c2b", "B")   # met5, top to bottom
SUPPLIES = ("vss", "vdd_ctl", "vh", "vrep", "vin")           # control-channel tracks above the en tracks
SWITCH_TOP_PINS = ("en", "vdd_ctl", "vss", "vh", "vrep", "vin")
PORTS = ("T", "B", "M", "clk", "m31", "m32", "vdd_ctl", "vss", "vh", "vrep", "vin")

GAP = 10.0             # um between switch cells: room for a b vertical and an a vertical
TERM_W = 2.0           # met3 vertical of a switch terminal (peaks of a few mA)
TERM_OFF = 1.5         # a cell's edge to its terminal vertical
BUS_W = 3.0            # met5 power bus (m5.1 1.6 um; a via4 array's pad fits)
BUS_PITCH = 5.0
ROW_TO_CHANNEL = 3.0   # the lowest switch cell to the power channel's top bus edge
CHANNEL_TO_CAPS = 4.0  # the bottom bus to the caps' top edge
CAP_GAP = 6.0          # between C1 and C2
TRACK_W = 0.8          # met2 control track
TRACK_PITCH = 1.8
ROW_TO_TRACKS = 2.0    # the switch cells' top to the first control track's edge
VERT_W = 0.6           # met3 vertical of a control pin (the pin's own width)
LEFT = 8.0             # left margin: the pins and the left cell's a vertical
NOC_GAP = 8.0          # the switch row (and the tracks' end) to rsc_noc
VIA3_ENC = 0.09
PIN_LEN = 1.0
PIN_W = 2.0            # T, B, M: a met4 pin under the bus's left end, a via4 array between
CAP_VERT_W = 6.0       # met3/met4 vertical from a flying cap's pin to its bus
PIN_OVERLAP = 0.5      # of a cap's 2 um pin strip, the outer part its vertical covers


@dataclass
class Faults(FaultSet):
    open_plate: bool = False          # C1's top plate not joined to its bus
    driver_cut: str | None = None     # a position whose vh vertical stops short of its track


@lru_cache(maxsize=None)
def switch_args(kind: str) -> dict:
    """The catalog build of a switch kind (prims/switch/catalog.toml): the widths live there."""
    cat = tomllib.loads((PKG / "prims" / "switch" / "catalog.toml").read_text())
    for b in cat["build"]:
        if b["name"] == f"switch_{kind}":
            return dict(b["args"])
    raise NestedError(f"prims/switch/catalog.toml has no switch_{kind} build")


def flycap_args() -> dict:
    """One flying cap of one stage of one unit: blocks/rsc/design.toml [flying_cap]."""
    fc = tomllib.loads((PKG / "blocks" / "rsc" / "design.toml").read_text())["flying_cap"]
    return {"dev": fc["device"], "units": fc["mim_per_cap"], "w": fc["mim_w"], "l": fc["mim_l"]}


# the NOC's internal nets whose names the stage keeps: the phases, the delays' driven and loaded ends
# (rsc_noc/faults.py finds the NOC by them in the stage's extracted netlist; one NOC, so no name twice)
NOC_NETS = ("p1", "p2", "r1", "r2", "h1", "h2")


def _import(ly: db.Layout, src: db.Cell, name: str, rename=None) -> db.Cell:
    """A copy of `src`'s whole tree in `ly`, under the top name `name`. The stage is written flat and
    Magic joins every two shapes that carry the same label (nine switch cells' `en`, `a`, `b`, `h` would
    become one net each), so a text of the copy's top cell stays only as `rename(text)` names it (None:
    dropped), on its metal's label purpose (a name, never a port: the stage's own pins are its ports);
    the texts of the cells below it go."""
    c = ly.create_cell(name)
    c.copy_tree(src)
    pin_to_label = {ly.find_layer(*PIN_PURPOSE[m]): LABEL_PURPOSE[m] for m in PIN_PURPOSE}
    for ci in [c.cell_index(), *c.called_cells()]:
        cell = ly.cell(ci)
        for li in ly.layer_indexes():
            for sh in [sh for sh in cell.shapes(li).each(db.Shapes.STexts)]:
                new = rename(sh.text_string) if (rename and ci == c.cell_index()) else None
                t = sh.dtext
                cell.shapes(li).erase(sh)
                if new is not None and li not in pin_to_label:
                    cell.shapes(li).insert(db.DText(new, t.trans))
    return c


def _up_to_bus(cv: Canvas, x1, y1, x2, y2, from_metal: str) -> None:
    """A vertical's landing on its met5 bus over the box: via3 (from met3) and via4 arrays, the met4
    between them as wide as the vertical."""
    if from_metal == "met3":
        cv.cuts("via3", x1, y1, x2, y2)
    cv.cuts("via4", x1, y1, x2, y2)


def build(workdir: Path, faults: Faults | None = None) -> Built:
    from ...prims.switch import switch
    f = faults or Faults()
    if f.driver_cut is not None and f.driver_cut not in {p for p, *_ in POSITIONS}:
        raise NestedError(f"driver_cut: no position {f.driver_cut!r}; the stage has {[p for p, *_ in POSITIONS]}")
    workdir, ly, top, cv, built = start_build(workdir, CELL)
    pins = {}

    def add_pin(metal, name, x1, y1, x2, y2):
        pins[name] = (metal, cv.pin(metal, name, x1, y1, x2, y2))

    # --- the cells
    comps, cells = {}, {}
    for kind in sorted({k for _, k, *_ in POSITIONS}):
        comps[kind] = switch(**switch_args(kind), workdir=workdir / f"switch_{kind}")
    for name, kind, *_ in POSITIONS:
        # one copy a position: its driver's own nets named <position>_<net> (the geometry check's
        # isolated p-wells and n-wells find their taps' nets by them); its pins' texts go, the stage's
        # nets name them
        c = comps[kind]
        cells[name] = _import(ly, c.cell, f"{c.name}_{name}",
                              rename=lambda t, n=name, c=c: None if t in c.pins else f"{n}_{t}")
    caps = _caps(ly, workdir)
    noc = _noc(ly, workdir)

    # --- the switch row: local y = 0 of every cell on y = 0
    x = LEFT
    placed = []            # (position, kind, drain, source, DTrans, local bbox)
    for name, kind, d, s in POSITIONS:
        bb = comps[kind].cell.dbbox()
        t = db.DTrans(snap(x - bb.left), 0.0)
        top.insert(db.DCellInstArray(cells[name].cell_index(), t))
        placed.append((name, kind, d, s, t, bb))
        x = snap(x + bb.width() + GAP)
    row_right = x - GAP
    row_bottom = min(bb.bottom for *_, bb in placed)
    row_top = max(bb.top for *_, bb in placed)

    # --- power channel
    bus_y = {}
    y = snap(row_bottom - ROW_TO_CHANNEL)
    for net in POWER_BUSES:
        bus_y[net] = (y - BUS_W, y)
        y = snap(y - BUS_PITCH)
    channel_bottom = bus_y[POWER_BUSES[-1]][0]

    def pin_box(kind, t, pin) -> db.DBox:
        return comps[kind].pins[pin].box.transformed(t)

    term_x = []     # the verticals' x spans (the caps' verticals keep off them)
    for name, kind, d, s, t, bb in placed:
        for pin, net in (("a", d), ("b", s)):
            pb = pin_box(kind, t, pin)
            if pin == "a":
                x1 = snap(t.disp.x + bb.left - TERM_OFF - TERM_W)
                cv.box("met3", x1, pb.bottom, pb.right, pb.top)
            else:
                x1 = snap(t.disp.x + bb.right + TERM_OFF)
                cv.box("met3", pb.left, pb.bottom, x1 + TERM_W, pb.top)
            yb0, yb1 = bus_y[net]
            cv.box("met3", x1, yb0, x1 + TERM_W, pb.top)
            _up_to_bus(cv, x1, yb0, x1 + TERM_W, yb1, "met3")
            term_x.append((x1, x1 + TERM_W))

    # --- flying caps below the channel, pins up (rotated half a turn)
    cap_top = snap(channel_bottom - CHANNEL_TO_CAPS)
    cx = LEFT
    cap_boxes = {}
    for (cname, tnet, bnet), (ccomp, ccell) in zip(CAPS, caps):
        bb = ccomp.cell.dbbox()
        # R180: local (x, y) -> (-x, -y); the rotated cell's top edge is -bb.bottom
        t = db.DTrans(db.DTrans.R180, db.DVector(snap(cx + bb.right), snap(cap_top + bb.bottom)))
        top.insert(db.DCellInstArray(ccell.cell_index(), t))
        cap_boxes[cname] = bb.transformed(t)
        for pin, net in (("top", tnet), ("bot", bnet)):
            pb = ccomp.pins[pin].box.transformed(t)
            if cname == "C1" and pin == "top" and f.open_plate:
                continue
            # a vertical on the pin's own metal from the pin's outer part up to the bus, clear of the
            # switches' verticals; it overlaps only the outer PIN_OVERLAP of the pin strip, so its
            # edge stays off the MiM's capm (capm.11, m3.3cd)
            w = min(pb.width(), CAP_VERT_W)
            vx = _free_x(pb.left, pb.right, w, term_x)
            metal = ccomp.pins[pin].metal
            cv.box(metal, vx, pb.top - PIN_OVERLAP, vx + w, bus_y[net][1])
            _up_to_bus(cv, vx, bus_y[net][0], vx + w, bus_y[net][1], metal)
            term_x.append((vx, vx + w))
        cx = snap(cx + bb.width() + CAP_GAP)

    # --- control channel above the row: supplies, then one en track a position
    tracks = list(SUPPLIES) + [f"en_{p}" for p, *_ in POSITIONS]
    track_y = {}
    y = snap(row_top + ROW_TO_TRACKS)
    for net in tracks:
        track_y[net] = (y, y + TRACK_W)
        y = snap(y + TRACK_PITCH)
    tracks_top = y
    x_noc = snap(row_right + NOC_GAP)
    xs = {net: [] for net in tracks}
    for name, kind, d, s, t, bb in placed:
        for pin in SWITCH_TOP_PINS:
            pb = pin_box(kind, t, pin)
            net = f"en_{name}" if pin == "en" else pin
            y0, y1 = track_y[net]
            if pin == "vh" and f.driver_cut == name:
                cv.box("met3", pb.left, pb.bottom, pb.right, pb.top + 0.5)   # stops short: vh never arrives
                continue
            cv.box("met3", pb.left, pb.bottom, pb.right, y1)
            cv.cuts("via2", pb.left, y0, pb.right, y1)
            xs[net].append((pb.left, pb.right))
    # the NOC: right of the row, above the tracks, mirrored top for bottom (M0) so that its clk, m31
    # and m32 pins (its bottom edge) face the stage's top outline and its enables and supplies (its
    # top edge) face the tracks, which run on under it to their drops
    nb = noc.cell.dbbox()
    nt = db.DTrans(db.DTrans.M0, db.DVector(snap(x_noc - nb.left), snap(max(tracks_top, row_top) + 1.0 + nb.top)))
    ncell = _import(ly, noc.cell, noc.cell.name, rename=lambda t: t if t in NOC_NETS else None)
    top.insert(db.DCellInstArray(ncell.cell_index(), nt))
    nbt = nb.transformed(nt)
    stage_top = nbt.top
    for pname, (metal, box) in noc.pins.items():
        pb = box.transformed(nt)
        if pname in ("clk", "m31", "m32"):
            if abs(pb.top - stage_top) > 1e-6:
                raise NestedError(f"rsc_noc's {pname} pin is not on its bottom edge: the stage takes it from there")
            add_pin(metal, pname, pb.left, pb.bottom, pb.right, pb.top)
            continue
        if pname not in track_y:
            raise NestedError(f"rsc_noc pin {pname} has no track in the stage")
        if abs(pb.bottom - nbt.bottom) > 1e-6:
            raise NestedError(f"rsc_noc's {pname} pin is not on its top edge: the stage drops it to its track from there")
        xs[pname].append(_noc_drop(cv, metal, pb, track_y[pname]))
    # tracks from the left outline (supplies) or their first vertical to their last
    for net in tracks:
        spans = xs[net]
        if not spans:
            continue
        x0 = 0.0 if net in SUPPLIES else min(a for a, _ in spans) - 0.3
        x1 = max(b for _, b in spans) + 0.3
        y0, y1 = track_y[net]
        cv.box("met2", x0, y0, x1, y1)
        if net in SUPPLIES:
            cv.cuts("via2", 0.0, y0, PIN_LEN, y1)
            add_pin("met3", net, 0.0, y0, PIN_LEN, y1)
        else:
            # an enable named as the schematic names it (a label, not a pin): the phase lines'
            # shielding is measured on these nets (tests/test_rsc_stage.py)
            cv.label("met2", net, snap(x0 + 0.4), snap((y0 + y1) / 2))
    # T, B, M: the buses from the left outline to their last vertical, pins on the left outline
    x_bus_end = max(max(b for _, b in term_x), row_right) + 1.0
    for net in POWER_BUSES:
        y0, y1 = bus_y[net]
        cv.box("met5", 0.0, y0, x_bus_end, y1)
        if net in ("T", "B", "M"):
            cv.cuts("via4", 0.0, y0, PIN_W, y1)
            add_pin("met4", net, 0.0, y0, PIN_W, y1)
        else:
            # a plate's bus named (a label, not a pin): the extraction keeps c1t .. c2b, whose
            # parasitics the size model's losses read (losses.py)
            cv.label("met5", net, snap(PIN_W + 2.0), snap((y0 + y1) / 2))

    built.devices = {name: kind for name, kind, *_ in POSITIONS}
    built.pins = pins
    missing = set(PORTS) - set(built.pins)
    if missing:
        raise NestedError(f"rsc_stage layout has no pin for {sorted(missing)}")
    return built


def _free_x(left: float, right: float, w: float, taken: list) -> float:
    """An x in [left, right - w] whose span [x, x + w] keeps 2 um off every taken span."""
    x = left
    while x + w <= right + 1e-9:
        if all(x + w + 2.0 <= a or x >= b + 2.0 for a, b in taken):
            return snap(x)
        x += 0.5
    raise NestedError(f"no room for a cap plate's vertical between x {left:.2f} and {right:.2f}")


def _noc_drop(cv: Canvas, metal: str, pb: db.DBox, track: tuple) -> tuple:
    """An output or supply pin of rsc_noc (on the NOC's edge facing the tracks) onto its track: a met3
    box from the pin down to the track, a via2 array on it."""
    y0, y1 = track
    if metal != "met3":
        raise NestedError(f"rsc_noc's outputs are expected on met3, not {metal}")
    cv.box("met3", pb.left, min(y0, pb.bottom), pb.right, max(y1, pb.top))
    cv.cuts("via2", pb.left, y0, pb.right, y1)
    return (pb.left, pb.right)


def _caps(ly: db.Layout, workdir: Path) -> list:
    from ...prims.flycap import flycap
    out = []
    c = flycap(**flycap_args())
    cell = _import(ly, c.cell, c.name)
    for _ in CAPS:
        out.append((c, cell))
    return out


def _noc(ly: db.Layout, workdir: Path) -> Built:
    from ..rsc_noc.layout import build as build_noc
    return build_noc(workdir / "rsc_noc")


