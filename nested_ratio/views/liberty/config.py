"""What the characteriser reads from spec.toml [liberty]: the corners, the table axes (full or short
form), the thresholds, the pushout criterion and the units. No figure of the Liberty is typed here."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ...errors import NestedError
from ...prims.stdcell import cells as _cells

SPEC = Path(_cells.__file__).with_name("spec.toml")


@dataclass(frozen=True)
class Corner:
    process: str      # the kit's device corner (tt ss ff)
    temp: float       # degrees C
    vdd: float        # VPWR, V

    @property
    def tag(self) -> str:
        """The corner in a Liberty name: tt_027C_1v00, ss_n40C_0v95, ff_125C_1v05."""
        t = int(round(self.temp))
        if abs(self.temp - t) > 1e-9:
            raise NestedError(f"Liberty corner temperature {self.temp} is not a whole number of degrees C")
        temp = f"n{abs(t):02d}C" if t < 0 else f"{t:03d}C"
        return f"{self.process}_{temp}_{self.vdd:.2f}".replace(".", "v")

    def __str__(self) -> str:
        return f"{self.process} {self.temp:g} C {self.vdd:.2f} V"


@dataclass(frozen=True)
class Axes:
    """The table axes a run uses (full, or every `stride`-th point of the spec's)."""
    slew_ns: tuple[float, ...]        # input transition, 20-80 %
    load_pf: tuple[float, ...]        # output load
    constraint_ns: tuple[float, ...]  # data (reset) transition and clock transition of constraint tables
    constraint_load_pf: float         # Q's load while a constraint is found: the load axis's middle point


@dataclass(frozen=True)
class LibertySpec:
    library: str
    corners: tuple[Corner, ...]
    slew_ns: tuple[float, ...]
    load_pf: tuple[float, ...]
    constraint_ns: tuple[float, ...]
    stride: int
    delay_pct: float
    slew_lo_pct: float
    slew_hi_pct: float
    pushout: float
    time_unit_ns: float
    cap_unit_pf: float
    leakage_unit_nw: float
    path: Path

    def axes(self, full: bool) -> Axes:
        pick = (lambda a: tuple(a)) if full else (lambda a: short_form(a, self.stride))
        loads = pick(self.load_pf)
        return Axes(pick(self.slew_ns), loads, pick(self.constraint_ns), loads[len(loads) // 2])

    def corner(self, process: str, temp: float, vdd: float) -> Corner:
        for c in self.corners:
            if c.process == process and abs(c.temp - temp) < 1e-9 and abs(c.vdd - vdd) < 1e-9:
                return c
        raise NestedError(f"corner ({process}, {temp:g} C, {vdd:g} V) is not one of spec.toml [liberty] "
                          f"corners: {', '.join(str(c) for c in self.corners)}")


def short_form(axis, stride: int) -> tuple[float, ...]:
    """Every `stride`-th point of an axis, always with its first and last (the table's corners)."""
    idx = list(range(0, len(axis), stride))
    if idx[-1] != len(axis) - 1:
        idx.append(len(axis) - 1)
    return tuple(axis[i] for i in idx)


def _axis(raw: dict, key: str) -> tuple[float, ...]:
    a = raw.get(key)
    if not isinstance(a, list) or len(a) < 2 or any(not isinstance(x, (int, float)) or x <= 0 for x in a):
        raise NestedError(f"spec.toml [liberty] {key} must be a list of at least two positive numbers")
    if list(a) != sorted(a) or len(set(a)) != len(a):
        raise NestedError(f"spec.toml [liberty] {key} must increase strictly: {a}")
    return tuple(float(x) for x in a)


@lru_cache(maxsize=4)
def load_spec(path: Path = SPEC) -> LibertySpec:
    try:
        raw = tomllib.loads(Path(path).read_text())["liberty"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise NestedError(f"cannot read the [liberty] table of {path}: {e}") from None
    corners = []
    for c in raw.get("corners", []):
        if len(c) != 3:
            raise NestedError(f"spec.toml [liberty] corner {c} is not [process, temp, VPWR]")
        corners.append(Corner(str(c[0]), float(c[1]), float(c[2])))
    if not corners:
        raise NestedError("spec.toml [liberty] names no corner")
    stride = int(raw.get("short_form_stride", 0))
    if stride < 1:
        raise NestedError("spec.toml [liberty] short_form_stride must be a positive whole number")
    return LibertySpec(
        library=_cells.library_name(), corners=tuple(corners),
        slew_ns=_axis(raw, "input_transition_ns"), load_pf=_axis(raw, "output_load_pf"),
        constraint_ns=_axis(raw, "constraint_transition_ns"), stride=stride,
        delay_pct=float(raw["delay_threshold_pct"]), slew_lo_pct=float(raw["slew_lower_pct"]),
        slew_hi_pct=float(raw["slew_upper_pct"]), pushout=float(raw["pushout"]),
        time_unit_ns=float(raw["time_unit_ns"]), cap_unit_pf=float(raw["cap_unit_pf"]),
        leakage_unit_nw=float(raw["leakage_unit_nw"]), path=Path(path))


def lib_name(spec: LibertySpec, corner: Corner) -> str:
    """The Liberty's library name and file stem: nested_ctl__tt_027C_1v00."""
    return f"{spec.library}__{corner.tag}"
