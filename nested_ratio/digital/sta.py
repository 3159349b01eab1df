"""Static timing of the mapped netlist with OpenSTA (sta.tcl.j2), one run a check in a folder
of its own: setup at [sdc] setup_corner's Liberty, hold at hold_corner's, the SDC from sdc.py. From
each log: the worst slack of its check; every pin OpenSTA checks for max_slew and max_capacitance with
its limit, value and slack (`report_check_types -max_count`), from which the violations are counted
(value above limit) and the largest transition and load seen are read; and the `-violators` report,
held against OpenSTA's own counts. OpenSTA's counts leave out an overshoot within its float tolerance
(1e-15 in SI units: a load 1 fF over its limit is listed VIOLATED but not counted), so the rows take
the count from the pin list; an OpenSTA count above it is an error. The gate holds them against spec.toml's rows setup_slack, hold_slack,
max_transition_violations and max_capacitance_violations (the violations of both runs added).

OpenSTA's flag is `-max_slew`: `report_check_types -max_transition` is refused by OpenSTA 3.1.0
(Error 562).
"""
from __future__ import annotations

import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..bench.common import jinja_env
from ..errors import FlowStepFailed, NestedError
from ..kit import require_tool
from ..kit.tool import run_tool
from ..signoff.common import Verdict
from .config import Corner, DigitalSpec

TEMPLATES = Path(__file__).parent
LIMIT_S = 300
CHECKS = {"setup": "max", "hold": "min"}
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class StaReport:
    check: str                 # setup | hold
    corner: Corner
    liberty: Path
    worst_slack: float         # ns
    tns: float                 # ns (0 when nothing fails)
    max_slew_violations: int
    max_cap_violations: int
    checks: dict               # "max slew" | "max capacitance" -> [(pin, limit, value, slack)], every checked pin
    sta_counts: tuple          # OpenSTA's own violation counts (max slew, max capacitance)
    violators: list            # the violators' report lines
    log: Path
    wall: float
    warnings: list = field(default_factory=list)

    @property
    def largest_slew(self) -> tuple[str, float]:
        """The checked pin with the largest transition, and it (ns)."""
        r = max(self.checks["max slew"], key=lambda r: r[2])
        return r[0], r[2]

    @property
    def largest_cap(self) -> tuple[str, float]:
        """The checked pin with the largest load, and it (pF)."""
        r = max(self.checks["max capacitance"], key=lambda r: r[2])
        return r[0], r[2]


def liberty_file(lib_dir: Path, corner: Corner) -> Path:
    """The Liberty of `corner` in `lib_dir`, named as the characteriser names it
    (nested_ratio.views.liberty: nested_ctl__ss_n40C_0v95.lib)."""
    from ..views.liberty import config as lc
    ls = lc.load_spec()
    name = lc.lib_name(ls, ls.corner(corner.process, corner.temp, corner.vdd))
    path = Path(lib_dir) / f"{name}.lib"
    if not path.is_file():
        raise NestedError(f"no Liberty for {corner.process} {corner.temp:g} C {corner.vdd:g} V: {path} does not exist")
    return path


def _section(log: str, name: str) -> str:
    m = re.search(rf"^NESTED_BEGIN {name}\n(.*?)^NESTED_END {name}$", log, re.M | re.S)
    if not m:
        raise FlowStepFailed(f"OpenSTA's log has no {name} section")
    return m.group(1)


def parse(log: str, check: str) -> dict:
    """The figures of an OpenSTA log written by sta.tcl.j2."""
    pd = CHECKS[check]
    m = re.findall(rf"^worst slack {pd} (\S+)", log, re.M)
    if not m:
        raise FlowStepFailed(f"OpenSTA printed no worst {pd} slack")
    if not re.fullmatch(_NUM, m[-1]):
        raise FlowStepFailed(f"OpenSTA's worst {pd} slack is {m[-1]!r}: no constrained {check} path "
                             "(a clock or a constraint missing)")
    tns = re.findall(rf"^tns {pd} ({_NUM})", log, re.M)
    kinds = ("max slew", "max capacitance")
    listed = {k: 0 for k in kinds}
    lines = []
    kind = None
    for ln in _section(log, "violators").splitlines():
        st = ln.strip()
        if st in listed:
            kind = st
        elif "(VIOLATED)" in st:
            if kind is None:
                raise FlowStepFailed(f"OpenSTA's violators report lists {st!r} under no check")
            listed[kind] += 1
            lines.append(f"{kind}: {st}")
    own = re.search(r"^NESTED_COUNT max_slew (\d+) max_capacitance (\d+)", log, re.M)
    if not own:
        raise FlowStepFailed("OpenSTA's log has no violation counts")
    sta_counts = (int(own.group(1)), int(own.group(2)))
    if sta_counts != (listed["max slew"], listed["max capacitance"]):
        raise FlowStepFailed(f"the violators report lists {listed['max slew']} max_slew and "
                             f"{listed['max capacitance']} max_capacitance violations, OpenSTA counts "
                             f"{sta_counts[0]} and {sta_counts[1]}")
    checks: dict = {k: [] for k in kinds}
    kind = None
    for ln in _section(log, "checks").splitlines():
        st = ln.strip()
        if st in checks:
            kind = st
            continue
        m2 = re.match(rf"^(\S+)\s+({_NUM})\s+({_NUM})\s+({_NUM}) \((MET|VIOLATED)\)$", st)
        if m2:
            if kind is None:
                raise FlowStepFailed(f"OpenSTA's check report lists {st!r} under no check")
            checks[kind].append((m2.group(1), float(m2.group(2)), float(m2.group(3)), float(m2.group(4))))
    empty = [k for k in kinds if not checks[k]]
    if empty:
        raise FlowStepFailed(f"OpenSTA checked no pin for {', '.join(empty)}")
    strict = {k: sum(1 for r in checks[k] if r[2] > r[1]) for k in kinds}
    for k, n in zip(kinds, sta_counts):
        if n > strict[k]:
            raise FlowStepFailed(f"OpenSTA counts {n} {k} violations, its pin list shows {strict[k]}")
    warnings = [ln.strip() for ln in _section(log, "check_setup").splitlines() if ln.strip()]
    warnings += [ln.strip() for ln in log.splitlines() if re.match(r"^(Warning|Error)\b", ln.strip())]
    return dict(worst_slack=float(m[-1]), tns=float(tns[-1]) if tns else 0.0,
                max_slew_violations=strict["max slew"], max_cap_violations=strict["max capacitance"],
                checks=checks, sta_counts=sta_counts, violators=lines, warnings=warnings)


def run(netlist_v: Path, top: str, liberty: Path, sdc: Path, out_dir: Path, check: str,
        corner: Corner) -> StaReport:
    """OpenSTA's `check` (setup or hold) of `top` in `netlist_v` with `liberty` and `sdc`, in
    `out_dir` (emptied first). A warning of check_setup, of linking or of reading the SDC is an error."""
    if check not in CHECKS:
        raise NestedError(f"an STA check is setup or hold, not {check!r}")
    sta = require_tool("sta")
    out = Path(out_dir).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    for p, what in ((netlist_v, "netlist"), (liberty, "Liberty"), (sdc, "SDC")):
        if not Path(p).is_file():
            raise NestedError(f"STA: the {what} {p} does not exist")
    script = jinja_env(TEMPLATES).get_template("sta.tcl.j2").render(
        top=top, corner=f"{corner.process} {corner.temp:g} C {corner.vdd:g} V", check=check,
        liberty=Path(liberty).resolve(), netlist=Path(netlist_v).resolve(), sdc=Path(sdc).resolve(),
        path_delay=CHECKS[check])
    (out / "sta.tcl").write_text(script)
    t0 = time.perf_counter()
    p = run_tool([sta, "-no_init", "-exit", "sta.tcl"], out, LIMIT_S, short=True)
    if p.rc is None:
        raise FlowStepFailed(f"OpenSTA did not finish {out / 'sta.tcl'} within {LIMIT_S} s")
    wall = time.perf_counter() - t0
    log = p.out + p.err
    (out / "sta.log").write_text(log)
    errors = [ln for ln in log.splitlines() if re.match(r"^\s*Error\b", ln)]
    if p.rc != 0 or errors:
        raise FlowStepFailed(f"OpenSTA failed on {top} (exit {p.rc}): "
                             f"{errors[0] if errors else log.strip().splitlines()[-1:]} (log {out / 'sta.log'})")
    f = parse(log, check)
    if f["warnings"]:
        raise FlowStepFailed(f"OpenSTA warned on {top} at {corner.tag()}: {f['warnings'][0]} (log {out / 'sta.log'})")
    return StaReport(check=check, corner=corner, liberty=Path(liberty), log=out / "sta.log", wall=wall, **f)


# the constraint arcs a flip-flop's Liberty must carry for STA to time it: the data pin against the
# clock (setup, hold), an asynchronous clear or preset against it (recovery, removal)
_FF_CHECKS = {"next_state": ("setup_rising", "hold_rising"),
              "clear": ("recovery_rising", "removal_rising"),
              "preset": ("recovery_rising", "removal_rising")}


def missing_checks(netlist, lib) -> list[str]:
    """The constraint arcs the Liberty `lib` lacks for the flip-flops `netlist` uses: without them OpenSTA
    times no path into a register and reports no warning (seen with OpenSTA 3.1.0), so a worst slack
    would stand for the I/O paths alone."""
    from ..prims.stdcell import cells as stdcells
    out = []
    for name in sorted({i.cell for i in netlist.instances}):
        cd = stdcells.cell(name)
        if not cd.sequential:
            continue
        clk = cd.ff["clocked_on"].strip()
        lc = lib.cell(name)
        for key, types in _FF_CHECKS.items():
            if key not in cd.ff:
                continue
            pin = re.sub(r"[!'\s]", "", cd.ff[key])
            arcs = lc.arcs(pin) if pin in lc.pins else []
            for t in types:
                if not any(a.timing_type == t and a.related == clk for a in arcs):
                    out.append(f"{lib.path.name}: {name}.{pin} has no {t} check against {clk}")
    return out


def figures(setup: StaReport, hold: StaReport) -> dict[str, float]:
    """The rows' figures: the setup run's worst setup slack, the hold run's worst hold slack, and the
    violations of both runs added."""
    if setup.check != "setup" or hold.check != "hold":
        raise NestedError("figures() takes a setup report and a hold report")
    return {"setup_slack": setup.worst_slack, "hold_slack": hold.worst_slack,
            "max_transition_violations": setup.max_slew_violations + hold.max_slew_violations,
            "max_capacitance_violations": setup.max_cap_violations + hold.max_cap_violations}


def row_verdicts(spec: DigitalSpec, setup: StaReport, hold: StaReport) -> dict[str, bool]:
    """Each row's figure against the row (min and max as spec.toml gives them)."""
    return {name: spec.rows[name].passes(v) for name, v in figures(setup, hold).items()}


def gate(spec: DigitalSpec, setup: StaReport, hold: StaReport, top: str, missing: list[str] = ()) -> Verdict:
    """Each figure against its spec.toml row; `missing` (missing_checks of both corners' Liberty) fails
    the gate too: a slack without the registers' checks is no figure of the design."""
    fig = figures(setup, hold)
    rows = row_verdicts(spec, setup, hold)
    details, ok = [], all(rows.values()) and not missing
    for name, value in fig.items():
        row = spec.rows[name]
        details.append(f"{name} = {value:g} {row.unit} (limit {row.limit_text()}): {'pass' if rows[name] else 'FAIL'}")
    details += [f"FAIL: {m}" for m in missing]
    counts = {"setup slack ns": round(fig["setup_slack"], 4), "hold slack ns": round(fig["hold_slack"], 4),
              "max_transition": fig["max_transition_violations"],
              "max_capacitance": fig["max_capacitance_violations"]}
    if missing:
        counts["missing register checks"] = len(missing)
    return Verdict(step="sta", cell=top, ok=ok, counts=counts, details=details, wall=setup.wall + hold.wall,
                   figures=fig)


def min_period(netlist, netlist_v: Path, liberty: Path, spec: DigitalSpec, out_dir: Path, corner: Corner,
               tol_ns: float = 1e-4, max_runs: int = 12) -> tuple[float, list[tuple[float, float]]]:
    """The shortest clock period whose worst setup slack at `corner` is not negative, the SDC otherwise
    spec.toml's (its input and output delays, fractions of the period, shrink with it). The worst slack
    is piecewise linear in the period, rising, concave (the least of the paths' lines): secant steps
    from the spec's period reach the root from above. Returns it and the (period, slack) runs."""
    from . import sdc as sdc_mod
    out = Path(out_dir)
    runs: list[tuple[float, float]] = []

    def slack(P: float) -> float:
        path, _ = sdc_mod.write(spec, netlist, out / f"p{len(runs)}.sdc", period_ns=P)
        r = run(netlist_v, netlist.top, liberty, path, out / f"p{len(runs)}", "setup", corner)
        runs.append((P, r.worst_slack))
        return r.worst_slack

    P0 = spec.period_ns
    s0 = slack(P0)
    P1 = P0 - s0
    while len(runs) < max_runs:
        s1 = slack(P1)
        if abs(s1) <= tol_ns:
            return P1, runs
        slope = (s0 - s1) / (P0 - P1) if P0 != P1 else 0.0
        if not slope > 0:
            raise FlowStepFailed(f"the worst setup slack does not rise with the period: {runs}")
        P0, s0, P1 = P1, s1, P1 - s1 / slope
        if P1 <= 0:
            raise FlowStepFailed(f"no positive period meets setup: {runs}")
    raise FlowStepFailed(f"the shortest period was not found in {max_runs} STA runs: {runs}")
