"""The kit devices the library draws, with the size ranges Magic's generators accept.

Ranges are the generators' own (sky130::<dev>_defaults: wmin/lmin, and wmax/lmax for MiM);
tests/test_errors.py reads them back from Magic so they are not merely typed here. A res_xhigh_po
device has the one width its name says (its generator's wmin = wmax) and no maximum length; its
length is the resistor body's (the kit's poly.res marker, what Magic extracts and the model takes).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import NestedError


@dataclass(frozen=True)
class Device:
    name: str        # library name, e.g. nfet_01v8
    kind: str        # mos | mim | res
    wmin: float      # um
    lmin: float      # um
    wmax: float | None = None
    lmax: float | None = None

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.name}"


DEVICES = {d.name: d for d in (
    Device("nfet_01v8", "mos", wmin=0.42, lmin=0.15),
    Device("pfet_01v8", "mos", wmin=0.42, lmin=0.15),
    # low-VT thin-oxide devices: the window comparators' latch regenerates from a 1.0 V supply,
    # where VT(n) + |VT(p)| of the standard devices leaves it almost no drive (blocks/wcomp)
    Device("nfet_01v8_lvt", "mos", wmin=0.42, lmin=0.15),
    Device("pfet_01v8_lvt", "mos", wmin=0.42, lmin=0.35),
    Device("nfet_g5v0d10v5", "mos", wmin=0.42, lmin=0.5),
    Device("pfet_g5v0d10v5", "mos", wmin=0.42, lmin=0.5),
    Device("cap_mim_m3_1", "mim", wmin=2.0, lmin=2.0, wmax=30.0, lmax=30.0),
    # 2 kohm/sq p+ poly resistors: W fixed by the name (wmin), L from 0.5 um (lmin), no maximum
    Device("res_xhigh_po_0p35", "res", wmin=0.35, lmin=0.5),
    Device("res_xhigh_po_0p69", "res", wmin=0.69, lmin=0.5),
    Device("res_xhigh_po_1p41", "res", wmin=1.41, lmin=0.5),
    Device("res_xhigh_po_2p85", "res", wmin=2.85, lmin=0.5),
    Device("res_xhigh_po_5p73", "res", wmin=5.73, lmin=0.5),
)}


def device(name: str) -> Device:
    try:
        return DEVICES[name]
    except KeyError:
        raise NestedError(
            f"unknown device '{name}'; known devices: {', '.join(sorted(DEVICES))}") from None


def check_size(name: str, w: float, l: float, nf: int = 1) -> Device:
    """Stop on a size the generator would silently clamp (a clamped device is not the one asked for)."""
    d = device(name)
    if d.kind == "res" and abs(w - d.wmin) > 1e-9:
        raise NestedError(f"{name}: the width is fixed at W={d.wmin:g} um by the device; got W={w:g} um")
    if nf < 1 or int(nf) != nf:
        raise NestedError(f"{name}: nf must be a whole number >= 1, got {nf}")
    wf = w / nf
    if wf < d.wmin - 1e-9 or l < d.lmin - 1e-9:
        raise NestedError(
            f"{name}: illegal size W/nf={wf:g} um L={l:g} um (minimum W={d.wmin:g} um, L={d.lmin:g} um)")
    if (d.wmax and wf > d.wmax + 1e-9) or (d.lmax and l > d.lmax + 1e-9):
        raise NestedError(
            f"{name}: illegal size W={wf:g} um L={l:g} um (maximum W={d.wmax:g} um, L={d.lmax:g} um)")
    # the kit's grid is 5 nm: a size off it cannot be drawn
    for v, what in ((wf, "W/nf"), (l, "L")):
        if abs(round(v / 0.005) * 0.005 - v) > 1e-9:
            raise NestedError(f"{name}: {what}={v:g} um is off the 5 nm manufacturing grid")
    return d


KIND_WORD = {"mos": "transistor", "mim": "MiM capacitor", "res": "resistor"}


def of_kind(name: str, kind: str, who: str) -> Device:
    """The device `name`, which `who` (a primitive) draws only if it is of `kind` (mos, mim, res)."""
    d = device(name)    # unknown device: a clear error naming the known ones
    if d.kind != kind:
        known = ", ".join(n for n, x in DEVICES.items() if x.kind == kind)
        raise NestedError(f"{name} is not a {KIND_WORD[kind]}, the only kind {who} takes ({known})")
    return d


def sized(name: str, kind: str, who: str, w, l) -> tuple[float, float]:
    """W and L (um) of a `kind` device that `who` draws, as numbers, checked against the kit's ranges."""
    of_kind(name, kind, who)
    try:
        w, l = float(w), float(l)
    except (TypeError, ValueError):
        raise NestedError(f"{name}: W and L must be numbers in um, got w={w!r} l={l!r}") from None
    check_size(name, w, l)
    return w, l
