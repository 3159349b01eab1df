"""A switch position of the converter with its gate driver: one cell.

    >>> from nested_ratio.prims.switch import switch
    >>> c = switch("nfet_01v8", w=2.31)                          # single: drain a, source b
    >>> c = switch("nfet_01v8", w=4.27, kind="b2b")              # back to back: drains a, b; source s
    >>> c = switch("nfet_g5v0d10v5", w=23.85, nf=5)              # gnd_b3's unit: thick oxide, 5 fingers

The switch (one nfet, or two back to back sharing their source) sits in a p-well of its own over a
deep n-well, its body tied to its source, so it sees only its own V_DS and V_GS however high its
source rides. The same cell holds its constant-Ron gate driver and level shifter, the 22 devices of
switch_driver.sch (driver.py; its pin s is the switch's source, b or s, and g its gate), each in
the well the driver's docstring asks: the switch's p-well also holds MCH and MNOFF, MNBS and MNTR
have isolated p-wells of their own (bf, vrep), the vh pfets sit in the deep n-well's own n-well,
MPG and MPTH in a floating n-well on h, MIP in a thin n-well on vdd_ctl, the rest on the substrate;
the flying cap CF is a MiM beside them. The deep n-well's n-well is tied to vh. Ports
`a b en vdd_ctl vss vh vrep vin`; all pins are met3 on the outline: a left, b right, the others
along the top in that order (driver_layout.py draws and routes the cell, layout.py the switch and
its wells). Its sign-off adds the library's isolation rule (isolation.py: every device whose body is
not the substrate sits in a well of its body net) to the common geometry step, and the kind's own
rule: every channel found in the layout is a finger of a device of the netlist, each with its count.
"""
from __future__ import annotations

import math
import tempfile
from pathlib import Path

from ...errors import NestedError
from ...kit.devices import check_size, device
from ...kit.layers import TAP_REACH
from .driver_layout import build_cell
from .layout import BANDS, Faults, FingeredDev, auto_fingers, finger_floor, grid_ok

# the devices a switch is drawn with, and each one's L when none is asked (um)
DEVICES = {"nfet_01v8": 0.15, "nfet_g5v0d10v5": 0.5}
KINDS = tuple(BANDS)
# a finger's far end must lie within the kit's latch-up reach (LU.2.1, 15 um) of the body ring, which
# stands about 1 um beyond the finger's ends: 20 um keeps the middle of a finger 10 um from it
FINGER_MAX = 20.0
assert FINGER_MAX / 2 + 2.0 < TAP_REACH


def _tag(x: float) -> str:
    return f"{x:g}".replace(".", "p")


def _number(v, what: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise NestedError(f"switch: {what} must be a number of um, got {v!r}")
    return float(v)


def request(dev: str, w, kind: str, l, nf) -> tuple[float, float, int]:
    """The request checked: (W a device, L, fingers a device), or a NestedError saying what is wrong."""
    if dev not in DEVICES:
        d = device(dev)        # an unknown name: the error lists the kit's devices
        raise NestedError(f"a switch is an nfet in an isolated p-well: {', '.join(DEVICES)}; "
                          f"{d.name} is not one of them")
    if kind not in KINDS:
        raise NestedError(f"switch kind must be one of {', '.join(KINDS)} (one nfet, or two back to back "
                          f"sharing their source), got {kind!r}")
    w = _number(w, "W")
    l = DEVICES[dev] if l is None else _number(l, "L")
    check_size(dev, w, l)          # below the kit's minimum or off the grid
    if nf is None:
        nf = auto_fingers(w, l, kind, FINGER_MAX)
        if nf is None:
            raise NestedError(
                f"{dev}: W={w:g} um cannot be split into fingers of {finger_floor(kind):g} to {FINGER_MAX:g} um on "
                f"the 5 nm grid (a {kind} switch's finger holds {len(BANDS[kind])} met3 bands; "
                f"the latch-up reach of its body tap bounds it above)")
    else:
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise NestedError(f"switch: nf (fingers a device) must be a whole number >= 1, got {nf!r}")
        wf = w / nf
        if not grid_ok(wf):
            raise NestedError(f"{dev}: W/nf = {wf:g} um is off the 5 nm manufacturing grid")
        if wf < finger_floor(kind) - 1e-9 or wf > FINGER_MAX + 1e-9:
            raise NestedError(f"{dev}: a finger of W/nf = {wf:g} um is outside {finger_floor(kind):g} .. "
                              f"{FINGER_MAX:g} um (its met3 bands; the latch-up reach of its body tap)")
    check_size(dev, w, l, nf)
    return w, l, nf


def switch(dev: str = "nfet_01v8", w: float = 2.0, kind: str = "single", l: float | None = None,
           nf: int | None = None, *, faults: Faults | None = None, workdir: Path | None = None):
    """One switch position: `kind` "single" (an nfet W x L, drain a, source b) or "b2b" (two nfets of
    W x L each, drains a and b, common source s, common gate), each device `nf` fingers (None: about
    square), in its own isolated p-well with the body tied to the source."""
    w, l, nf_ = request(dev, w, kind, l, nf)
    auto = auto_fingers(w, l, kind, FINGER_MAX)
    name = f"switch_{dev}_w{_tag(w)}_{kind}"
    if l != DEVICES[dev]:
        name += f"_l{_tag(l)}"
    if nf_ != auto:
        name += f"_nf{nf_}"
    summary = (f"{dev} switch, {'one device' if kind == 'single' else 'two devices back to back'} of "
               f"W={w:g} L={l:g} um ({nf_} fingers of {w / nf_:g} um), isolated p-well over deep n-well, "
               "body tied to the source, with its gate driver and level shifter")
    info = {"kind": "switch", "device": dev, "w_um": w, "l_um": l, "nf": nf_, "topology": kind,
            "ring": "isolated", "summary": summary}
    with tempfile.TemporaryDirectory(prefix="nested_switch_") as tmp:
        return build_cell(name, dev, w, l, nf_, kind, info, faults or Faults(), Path(workdir) if workdir else Path(tmp))


# --- the kind's sign-off hooks (prims.kinds)

def geometry_expect(c) -> dict:
    """Every MOS of the cell with its nets and fingers (the kind's rule finds each in the layout),
    and the devices whose body is not the substrate, which the isolation rule (signoff.geometry) must
    find in a well of their body net: an isolated p-well for an nfet, an n-well for a pfet."""
    i = c.info
    devs = []
    for d in c.devices:
        if not hasattr(d, "g"):
            continue          # the MiM
        devs.append({"name": d.name, "model": d.model, "polarity": "p" if d.model.startswith("pfet") else "n",
                     "d": d.d, "g": d.g, "s": d.s, "body": d.b, "ring": i["ring_net"],
                     "fingers": d.nf if isinstance(d, FingeredDev) else 1})
    return {"kind": "switch", "fingers": sum(e["fingers"] for e in devs), "devices": devs,
            "isolated": [e for e in devs if e["body"] != i["sub_net"]]}


def geometry_rule(layout, cell, expect: dict):
    from .isolation import finger_rule
    return finger_rule(layout, cell, expect)


# the spec rows of spec.toml (R_on, t_on, t_off and e_drive at every bench point, R_on at every Monte
# Carlo sample):
# recorded in the datasheet and the run's evidence (tests/test_switch.py: check:switch_rows, which
# brief.toml's "the constant-Ron gate driver" needs), a miss standing on the unmet list with its figure
ROW_STEPS = ("rows",)


def default_mc() -> int:
    """The R_on Monte Carlo's sample count (spec.toml [bench.mc])."""
    from .bench import spec
    return int(spec().bench["mc"]["samples"])


def extra_steps(c, gds, netlists, workdir, mc, seed) -> list:
    """Extraction, then (thin-oxide switches) the benches on both netlists, the spec gate, the R_on
    Monte Carlo, the independent figures, the SOA scan and the drive cost (steps.py). The thick
    gnd_b3 switch is extracted only: its V_GS would need a replica of its own type (analysis.md
    Sec. 7), so its rows are not measured here."""
    from ...signoff.pex import pex
    from .steps import steps
    if c.info["device"] != "nfet_01v8":
        from .bench import spec
        v, _ = pex(gds, c.name, Path(workdir) / "pex", resistance=spec().bench["pex"] == "rc")
        return [(v, "pex")]
    return steps(c, gds, netlists, workdir, mc, seed)


__all__ = ["switch", "Faults", "geometry_expect", "geometry_rule", "extra_steps", "default_mc", "ROW_STEPS", "DEVICES",
           "KINDS"]
