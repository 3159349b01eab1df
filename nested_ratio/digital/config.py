"""The digital path's numbers, every one read from the cells' spec table
(nested_ratio/prims/stdcell/spec.toml): the clock from [operating] f_clk, the SDC's values from [sdc],
the limits max_transition and max_capacitance as the last points of the [liberty] axes, the corners
from [liberty] corners and [sdc], the gated rows from its [[row]]s. Nothing of them is typed here.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..errors import NestedError
from ..spec import Row, load_file

SPEC_TOML = Path(__file__).resolve().parent.parent / "prims" / "stdcell" / "spec.toml"
# the simulations' condition: the typical device corner at room temperature, at the nominal supply of
# [operating]; it must be one of [liberty] corners (its Liberty gives the XSPICE delays)
TYPICAL = ("tt", 27.0)
ROWS = ("setup_slack", "hold_slack", "max_transition_violations", "max_capacitance_violations")


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float     # C
    vdd: float      # V

    def tag(self) -> str:
        return f"{self.process}_{format(self.temp, 'g').replace('-', 'm')}C_{self.vdd:.2f}V"


@dataclass(frozen=True)
class DigitalSpec:
    path: Path
    f_clk: float                  # Hz
    vdd_nom: float                # V
    clock_port: str
    clock_uncertainty_ns: float
    clock_transition_ns: float
    input_delay_frac: float
    output_delay_frac: float
    input_transition_ns: float
    output_load_pf: float
    derate_early: float
    derate_late: float
    setup_corner: Corner
    hold_corner: Corner
    max_transition_ns: float      # the last point of [liberty] input_transition_ns
    max_capacitance_pf: float     # the last point of [liberty] output_load_pf
    corners: tuple                # [liberty] corners (Corner)
    slew_lower_pct: float
    slew_upper_pct: float
    rows: dict                    # name -> Row (the four gated rows)

    @property
    def period_ns(self) -> float:
        return 1e9 / self.f_clk

    @property
    def typical(self) -> Corner:
        c = Corner(TYPICAL[0], TYPICAL[1], self.vdd_nom)
        if c not in self.corners:
            raise NestedError(f"{self.path}: [liberty] corners hold no {c.process} {c.temp:g} C "
                              f"{c.vdd:g} V corner for the simulations' delays")
        return c

    def full_swing_ns(self, transition_ns: float) -> float:
        """A ramp's 0-100 % time whose slew_lower-slew_upper % part is `transition_ns`."""
        return transition_ns * 100.0 / (self.slew_upper_pct - self.slew_lower_pct)


def _num(d: dict, key: str, where: str, lo: float | None = None, hi: float | None = None,
         lo_open: bool = False) -> float:
    v = d.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise NestedError(f"{SPEC_TOML.name}: {where} {key} = {v!r} is not a number")
    if lo is not None and (v < lo or (lo_open and v == lo)):
        raise NestedError(f"{SPEC_TOML.name}: {where} {key} = {v} is below {lo}")
    if hi is not None and v > hi:
        raise NestedError(f"{SPEC_TOML.name}: {where} {key} = {v} is above {hi}")
    return float(v)


def _corner(c, where: str, corners: tuple) -> Corner:
    if not (isinstance(c, list) and len(c) == 3 and isinstance(c[0], str)):
        raise NestedError(f"{SPEC_TOML.name}: {where} = {c!r}; a corner is [device corner, temperature C, VPWR V]")
    k = Corner(c[0], float(c[1]), float(c[2]))
    if corners and k not in corners:
        raise NestedError(f"{SPEC_TOML.name}: {where} {c!r} is not one of [liberty] corners")
    return k


def load(path: Path = SPEC_TOML) -> DigitalSpec:
    path = Path(path)
    raw = tomllib.loads(path.read_text())
    op, sdc, lib = raw.get("operating", {}), raw.get("sdc", {}), raw.get("liberty", {})
    corners = tuple(_corner(c, "[liberty] corners", ()) for c in lib.get("corners", []))
    if not corners:
        raise NestedError(f"{path.name}: [liberty] names no corners")
    for axis in ("input_transition_ns", "output_load_pf"):
        a = lib.get(axis)
        if not (isinstance(a, list) and a and all(isinstance(x, (int, float)) for x in a) and a == sorted(a)):
            raise NestedError(f"{path.name}: [liberty] {axis} must be a rising list of numbers")
    if not isinstance(sdc.get("clock_port"), str) or not sdc["clock_port"]:
        raise NestedError(f"{path.name}: [sdc] clock_port must name the clock port")
    rows = {r.name: r for r in load_file(path).rows}
    missing = [r for r in ROWS if r not in rows]
    if missing:
        raise NestedError(f"{path.name}: no row {', '.join(missing)} to gate the digital path against")
    spec = DigitalSpec(
        path=path,
        f_clk=_num(op, "f_clk", "[operating]", 0, lo_open=True),
        vdd_nom=_num(op, "vdd_nom", "[operating]", 0, lo_open=True),
        clock_port=sdc["clock_port"],
        clock_uncertainty_ns=_num(sdc, "clock_uncertainty_ns", "[sdc]", 0),
        clock_transition_ns=_num(sdc, "clock_transition_ns", "[sdc]", 0, lo_open=True),
        input_delay_frac=_num(sdc, "input_delay_frac", "[sdc]", 0, 1),
        output_delay_frac=_num(sdc, "output_delay_frac", "[sdc]", 0, 1),
        input_transition_ns=_num(sdc, "input_transition_ns", "[sdc]", 0, lo_open=True),
        output_load_pf=_num(sdc, "output_load_pf", "[sdc]", 0),
        derate_early=_num(sdc, "derate_early", "[sdc]", 0, 1),
        derate_late=_num(sdc, "derate_late", "[sdc]", 1),
        setup_corner=_corner(sdc.get("setup_corner"), "[sdc] setup_corner", corners),
        hold_corner=_corner(sdc.get("hold_corner"), "[sdc] hold_corner", corners),
        max_transition_ns=float(lib["input_transition_ns"][-1]),
        max_capacitance_pf=float(lib["output_load_pf"][-1]),
        corners=corners,
        slew_lower_pct=_num(lib, "slew_lower_pct", "[liberty]", 0, 100),
        slew_upper_pct=_num(lib, "slew_upper_pct", "[liberty]", 0, 100),
        rows={r: rows[r] for r in ROWS},
    )
    if spec.input_delay_frac + spec.output_delay_frac >= 1:
        raise NestedError(f"{path.name}: [sdc] input_delay_frac + output_delay_frac leave no time in a period")
    if spec.slew_upper_pct <= spec.slew_lower_pct:
        raise NestedError(f"{path.name}: [liberty] slew_upper_pct must lie above slew_lower_pct")
    return spec


def row(spec: DigitalSpec, name: str) -> Row:
    return spec.rows[name]
