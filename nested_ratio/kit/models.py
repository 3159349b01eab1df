"""The kit's model library at a condition triple: device corner, RC corner, temperature.

The combined library ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice) has one section a MOS
corner with typical R and C (tt ss ff sf fs), one a typical MOS with an RC corner (ll hh hl lh: the
first letter the resistors, the second the capacitors, low or high), and each of them with mismatch
on (*_mm). A bench that wants slow devices with the low-C MiM corner (R_SSL at its worst) needs a
section the kit does not have. `library_line()` writes one into the bench's own run folder: the
device corner's section of the kit's library, with its resistor and capacitor lines (the
parameters_res_*, parameters_cap_* and rescap/ files) taken from the RC corner's section, every
file included by absolute path from $PDK_ROOT (nothing of the kit is copied), in the kit's own
order and with the kit's own params. The RC corner's names are the kit's: `tt` (typical R and C),
`ll`, `hh`, `hl`, `lh`.

The known names are read from the kit's library, not typed here: a device corner is a section with
nominal resistors and capacitors (tt ss ff sf fs and their *_mm), an RC corner a section with
typical devices and mismatch off (tt ll hh hl lh). The kit's `mc` (process Monte Carlo) section
has neither shape and is refused.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..errors import NestedError
from ..files import atomic_write
from . import get_kit

# the lines an RC corner replaces, by role: each is in every section of either kind exactly once
_RC_ROLES = {
    "res": re.compile(r"^\.include\s+\S*continuous/parameters_res_\w+\.spice\s*$", re.I),
    "cap": re.compile(r"^\.include\s+\S*continuous/parameters_cap_\w+\.spice\s*$", re.I),
    "rescap_lin": re.compile(r"^\.include\s+\S*rescap/res_\w+__cap_\w+__lin\.spice\s*$", re.I),
    "rescap": re.compile(r"^\.include\s+\S*rescap/res_\w+__cap_(?:(?!__lin)\w)+\.spice\s*$", re.I),
}
_FET = re.compile(r"parameters_fet_(\w+)\.spice", re.I)
_MM = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", re.I)
_INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.I)
_LIB_LINE = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.I | re.M)


@dataclass(frozen=True)
class Condition:
    """Where a bench runs: the kit's device corner (a MOS section, with or without mismatch), the RC
    corner of the MiM and poly resistors, and the temperature in degrees C."""
    corner: str
    rc: str
    temp: float

    def tag(self) -> str:
        """The condition in a folder name: corner_rc_temp, `-` as m and `.` as p (tt_mm_tt_27)."""
        t = format(float(self.temp), ".12g").replace("-", "m").replace(".", "p")
        return f"{self.corner}_{self.rc}_{t}"


def _sections(lib: Path) -> dict[str, list[str]]:
    """A library's sections: name -> its lines between `.lib name` and `.endl name` (comments and
    blank lines dropped). The kit's own is read once (_kit_sections)."""
    out: dict[str, list[str]] = {}
    name = None
    for ln in Path(lib).read_text().splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        tok = s.split()
        if tok[0].lower() == ".lib" and len(tok) == 2:
            name = tok[1]
            out[name] = []
        elif tok[0].lower() == ".endl":
            name = None
        elif name is not None:
            out[name].append(s)
    if not out:
        raise NestedError(f"the model library {lib} holds no .lib section")
    return out


@lru_cache(maxsize=1)
def _kit_sections() -> dict[str, list[str]]:
    return _sections(get_kit().model_lib)


def _roles(lines: list[str]) -> dict[str, int]:
    """The index of each RC role's line in a section; a role missing or twice leaves it out."""
    found: dict[str, list[int]] = {r: [] for r in _RC_ROLES}
    for i, ln in enumerate(lines):
        for role, rx in _RC_ROLES.items():
            if rx.match(ln):
                found[role].append(i)
    return {r: ix[0] for r, ix in found.items() if len(ix) == 1}


def _mismatch(lines: list[str]) -> bool:
    m = next((_MM.match(ln) for ln in lines if _MM.match(ln)), None)
    return m is not None and float(m.group(1)) != 0


def _fet(lines: list[str]) -> str | None:
    m = next((_FET.search(ln) for ln in lines if _FET.search(ln)), None)
    return m.group(1).lower() if m else None


@lru_cache(maxsize=1)
def _kinds() -> tuple[tuple[str, ...], tuple[str, ...]]:
    secs = _kit_sections()
    device, rc = [], []
    for name, lines in secs.items():
        roles = _roles(lines)
        if len(roles) != len(_RC_ROLES):
            continue          # the kit's `mc` section: process Monte Carlo, neither kind
        res = lines[roles["res"]].lower()
        cap = lines[roles["cap"]].lower()
        if "parameters_res_nom" in res and "parameters_cap_nom" in cap:
            device.append(name)
        if _fet(lines) == "tt" and not _mismatch(lines):
            rc.append(name)
    return tuple(device), tuple(rc)


def device_corners() -> tuple[str, ...]:
    """The kit's device corners: sections with nominal R and C (tt ss ff sf fs, and each *_mm)."""
    return _kinds()[0]


def rc_corners() -> tuple[str, ...]:
    """The kit's RC corners: sections with typical devices and no mismatch (tt ll hh hl lh)."""
    return _kinds()[1]


def check(corner: str, rc: str, temp: float | None = None) -> None:
    """Stop with a clear error unless `corner` is a device corner and `rc` an RC corner of the kit
    (and `temp`, when given, a number of degrees C)."""
    dev, rcs = _kinds()
    if corner not in dev:
        raise NestedError(f"unknown device corner {corner!r}: the kit's device corners are {', '.join(dev)}")
    if rc not in rcs:
        raise NestedError(f"unknown RC corner {rc!r}: the kit's RC corners are {', '.join(rcs)} "
                          "(first letter the resistors, second the capacitors; tt typical)")
    if temp is not None and (isinstance(temp, bool) or not isinstance(temp, (int, float))
                             or not math.isfinite(temp)):
        raise NestedError(f"temperature {temp!r} is not a number of degrees C")


def section_name(corner: str, rc: str) -> str:
    """The composed section's name: device corner and RC corner joined (ss_ll, tt_mm_tt)."""
    return f"{corner}_{rc}"


def section_text(corner: str, rc: str) -> str:
    """The composed library: the device corner's section with the RC corner's resistor and capacitor
    lines in their places, every include made absolute."""
    check(corner, rc)
    lib = get_kit().model_lib
    secs = _kit_sections()
    dev_lines, rc_lines = list(secs[corner]), secs[rc]
    dev_roles, rc_roles = _roles(dev_lines), _roles(rc_lines)
    for role in _RC_ROLES:
        dev_lines[dev_roles[role]] = rc_lines[rc_roles[role]]
    name = section_name(corner, rc)
    body = []
    for ln in dev_lines:
        m = _INCLUDE.match(ln)
        if m:
            target = m.group(2).strip('"')
            p = Path(target) if Path(target).is_absolute() else lib.parent / target
            ln = f"{m.group(1)}{p}"
        body.append(ln)
    return "\n".join([f"* {get_kit().name} model library, device corner {corner}, RC corner {rc}",
                      f"* (written by nested_ratio.kit.models from the kit's sections {corner} and {rc} of",
                      f"* {lib}; every file included from the kit where it lies)",
                      f".lib {name}", *body, f".endl {name}", ""])


def library_line(folder: Path, corner: str, rc: str) -> str:
    """Write the composed library of (corner, rc) into `folder` and return the deck's `.lib` line."""
    text = section_text(corner, rc)
    name = section_name(corner, rc)
    path = Path(folder).resolve() / f"models_{name}.lib.spice"
    atomic_write(path, text)
    return f".lib {path} {name}"


def library_corner(deck: str) -> tuple[str, str]:
    """(device corner, RC corner) of the one `.lib` line of a deck, read back from the library file it
    names: the kit's device section whose lines, RC lines aside, are the library's, and the kit's RC
    section whose RC lines are. A deck without exactly one `.lib` line, or a library that is no
    composition of the kit's sections, is an error."""
    libs = _LIB_LINE.findall(deck)
    if len(libs) != 1:
        raise NestedError(f"the deck has {len(libs)} .lib lines; a bench loads one model library")
    path, name = Path(libs[0][0]), libs[0][1]
    if not path.is_file():
        raise NestedError(f"the deck's model library {path} does not exist")
    secs = _sections(path)
    if name not in secs:
        raise NestedError(f"the deck's model library {path} has no section {name}")
    lines = secs[name]
    kit = get_kit().model_lib
    kit_secs = _kit_sections()

    def absolute(ls):
        out = []
        for ln in ls:
            m = _INCLUDE.match(ln)
            if m:
                t = m.group(2).strip('"')
                ln = f"{m.group(1)}{t if Path(t).is_absolute() else kit.parent / t}"
            out.append(ln)
        return out

    lines = absolute(lines)
    roles = _roles(lines)
    if len(roles) != len(_RC_ROLES):
        raise NestedError(f"section {name} of {path} has not one line of each RC role {list(_RC_ROLES)}")
    rc_part = [lines[roles[r]] for r in _RC_ROLES]
    rest = [ln for i, ln in enumerate(lines) if i not in roles.values()]
    dev, rcs = _kinds()
    got_dev = [c for c in dev if [ln for i, ln in enumerate(absolute(kit_secs[c]))
                                  if i not in _roles(kit_secs[c]).values()] == rest]
    got_rc = [c for c in rcs if [absolute(kit_secs[c])[_roles(kit_secs[c])[r]] for r in _RC_ROLES] == rc_part]
    if len(got_dev) != 1 or len(got_rc) != 1:
        raise NestedError(f"section {name} of {path} is not one of the kit's device corners with one of "
                          f"its RC corners")
    return got_dev[0], got_rc[0]
