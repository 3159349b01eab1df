"""The SDC the digital path is timed against, written from spec.toml (sdc.j2).

The clock is [sdc] clock_port with the period 1 / [operating] f_clk; uncertainty, clock transition,
input transition, output load and the early/late derates are [sdc]'s; the input and output delays are
[sdc]'s fractions of the period, on every input but the clock and on every output; max_transition and
max_capacitance are the last points of the [liberty] axes. The period and the limits can be given
otherwise for the just-past cases of the tests only (the delays follow the period).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..bench.common import fmt, jinja_env
from ..errors import NestedError
from ..files import atomic_write
from .config import DigitalSpec
from .netlist import Netlist

TEMPLATES = Path(__file__).parent


@dataclass(frozen=True)
class SdcValues:
    clock: str
    period_ns: float
    uncertainty_ns: float
    clock_transition_ns: float
    input_delay_ns: float
    output_delay_ns: float
    input_transition_ns: float
    output_load_pf: float
    derate_early: float
    derate_late: float
    max_transition_ns: float
    max_capacitance_pf: float
    inputs: tuple          # ports given the input delay and transition
    outputs: tuple         # ports given the output delay and load


def values(spec: DigitalSpec, netlist: Netlist, period_ns: float | None = None,
           max_transition_ns: float | None = None, max_capacitance_pf: float | None = None) -> SdcValues:
    T = spec.period_ns if period_ns is None else float(period_ns)
    if not T > 0:
        raise NestedError(f"a clock period must be positive, not {T}")
    ports = [p.name for p in netlist.ports]
    if spec.clock_port not in ports:
        raise NestedError(f"{netlist.top} has no clock port {spec.clock_port!r} ({spec.path.name} [sdc] clock_port); "
                          f"its ports: {', '.join(ports)}")
    return SdcValues(
        clock=spec.clock_port, period_ns=T, uncertainty_ns=spec.clock_uncertainty_ns,
        clock_transition_ns=spec.clock_transition_ns,
        input_delay_ns=spec.input_delay_frac * T, output_delay_ns=spec.output_delay_frac * T,
        input_transition_ns=spec.input_transition_ns, output_load_pf=spec.output_load_pf,
        derate_early=spec.derate_early, derate_late=spec.derate_late,
        max_transition_ns=spec.max_transition_ns if max_transition_ns is None else float(max_transition_ns),
        max_capacitance_pf=spec.max_capacitance_pf if max_capacitance_pf is None else float(max_capacitance_pf),
        inputs=tuple(p.name for p in netlist.inputs() if p.name != spec.clock_port),
        outputs=tuple(p.name for p in netlist.outputs()))


def text(v: SdcValues, top: str, spec_file: Path) -> str:
    return jinja_env(TEMPLATES).get_template("sdc.j2").render(
        top=top, spec_file=spec_file, clock=v.clock, period=fmt(v.period_ns), uncertainty=fmt(v.uncertainty_ns),
        clock_transition=fmt(v.clock_transition_ns), input_delay=fmt(v.input_delay_ns),
        output_delay=fmt(v.output_delay_ns), input_transition=fmt(v.input_transition_ns),
        output_load=fmt(v.output_load_pf), derate_early=fmt(v.derate_early), derate_late=fmt(v.derate_late),
        max_transition=fmt(v.max_transition_ns), max_capacitance=fmt(v.max_capacitance_pf),
        inputs=list(v.inputs), outputs=list(v.outputs))


def write(spec: DigitalSpec, netlist: Netlist, path: Path, **overrides) -> tuple[Path, SdcValues]:
    """Write the SDC of `netlist` to `path`; returns it and the values written."""
    v = values(spec, netlist, **overrides)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    atomic_write(path, text(v, netlist.top, spec.path))
    return path, v
