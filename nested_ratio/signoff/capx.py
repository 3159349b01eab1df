"""Capacitance extraction: Magic's extraction of a flat GDS cell with every capacitance it finds
(cthresh 0: no coupling or substrate capacitance dropped, however small), flat, with the devices.

No resistance: a capacitance matrix at low frequency needs none, and extresist would fold the
coupling capacitances into grounded ones (Magic issue #550, see pex.py).
"""
from __future__ import annotations

from pathlib import Path

from .common import magic_extract


def extract_cap(gds: Path, top: str, rundir: Path) -> Path:
    """`<rundir>/<top>.cap.spice`: devices and every capacitance of `top` in `gds`."""
    return magic_extract(gds, top, rundir, "cap", [f"{top}.cap.spice"])[0]
