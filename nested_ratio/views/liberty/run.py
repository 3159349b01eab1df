"""One ngspice process of the characteriser: a deck rendered from a template into its own folder, run
in batch with one thread, its `@` result lines read back."""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

import jinja2

from ...bench.ngspice import write_deck
from ...kit.tool import run_tool
from ...errors import FlowStepFailed, NestedError
from ...kit import require_tool
from ...kit.models import library_line

HERE = Path(__file__).parent
# a run that hangs is turned into an error; no figure depends on this (the decks end by count)
HANG_LIMIT_S = 3600
SENTINEL = -1e29        # the decks print -1e30 for a measure that failed
# the current tolerance of the leakage runs (A; ngspice's default 1e-12 would blur a leakage of pA)
LEAK_ABSTOL = 1e-15
# a pin's capacitance is the charge its driver delivers from 50 ps before its edge to this long after the
# edge's end, over VPWR (s): the edge's own charge, not the microseconds an off device takes to charge
# a stack's inner node behind a transmission gate
PIN_CAP_WINDOW_S = 2e-9


@lru_cache(maxsize=1)
def _env() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=False, lstrip_blocks=False)


def render(template: str, **ctx) -> str:
    return _env().get_template(template).render(**ctx)


def model_line(rundir: Path, process: str) -> str:
    """The `.lib` line of the kit's library at a device corner with typical R and C (kit/models.py)."""
    return library_line(rundir, process, "tt")


def run(deck: str, rundir: Path, name: str, retried_aborts: bool = False) -> list[list[str]]:
    """Run `deck` as <rundir>/<name>.cir; return its `@` lines split into fields (the tag first).
    A non-zero exit, a missing `@END` or an ngspice error is a FlowStepFailed naming the deck; with
    `retried_aborts` an aborted transient is left to the deck, which checks that each run reached its
    end (ngspice 45 now and then reports 'timestep too small' at a run's very last step)."""
    ngspice = require_tool("ngspice")
    cir = write_deck(deck, rundir, name)
    rundir = cir.parent
    r = run_tool([ngspice, "-b", cir.name], rundir, HANG_LIMIT_S)
    rc, log = r.rc, r.out + ("\n" + r.err if r.err else "")
    (rundir / f"{name}.log").write_text(log)
    if rc is None:
        raise FlowStepFailed(f"ngspice did not finish {cir} within {HANG_LIMIT_S} s")
    tail = "\n".join(log.strip().splitlines()[-25:])
    if rc != 0:
        raise FlowStepFailed(f"ngspice exited {rc} on {cir}:\n{tail}")
    bad = [ln for ln in log.splitlines()
           if re.search(r"aborted|singular matrix|timestep too small|unknown subckt|could not find", ln, re.I)]
    # ngspice 45 now and then reports 'timestep too small' at a run's very last step: harmless when it
    # is at the end of one of the deck's transients (the run is whole)
    ends = [float(x) for x in re.findall(r"^\s*tran\s+\S+\s+(\S+)", deck, re.I | re.M)]
    at_end = [ln for ln in bad if (m := re.search(r"timestep too small; time = (\S+),", ln, re.I))
              and any(abs(float(m.group(1)) - e) <= 1e-3 * e for e in ends)]
    if at_end and len([ln for ln in bad if re.search(r"aborted", ln, re.I)]) <= len(at_end):
        bad = [ln for ln in bad if ln not in at_end and not re.search(r"aborted", ln, re.I)]
    if retried_aborts:
        # the deck checks that every transient reached its end (and runs a short one again): an abort
        # ngspice reports at a run's last step leaves the run complete
        bad = [ln for ln in bad if not re.search(r"aborted|timestep too small", ln, re.I)]
    if bad:
        raise FlowStepFailed(f"ngspice reported an error on {cir}: {bad[0].strip()}\n{tail}")
    lines = [ln.split() for ln in r.out.splitlines() if ln.startswith("@")]
    if not lines or lines[-1] != ["@END"]:
        raise FlowStepFailed(f"ngspice run {cir} ended before its last point:\n{tail}")
    return lines[:-1]


def num(field: str, what: str) -> float:
    try:
        x = float(field)
    except ValueError:
        raise FlowStepFailed(f"{what}: ngspice printed {field!r}, not a number") from None
    if x <= SENTINEL:
        raise FlowStepFailed(f"{what}: the measure failed (no crossing in the run)")
    return x


_SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)((?:[ \t]+[^\s=]+(?=\s|$))*)", re.I | re.M)


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """The port order of `.subckt <cell>` in a netlist file (continuation lines joined)."""
    try:
        text = Path(netlist).read_text()
    except OSError as e:
        raise NestedError(f"cannot read the netlist of {cell}: {e}") from None
    text = re.sub(r"\n[ \t]*\+", " ", text)
    for m in _SUBCKT.finditer(text):
        if m.group(1).lower() == cell.lower():
            return m.group(2).split()
    raise NestedError(f"{netlist} holds no .subckt {cell}")


class NotSettled(FlowStepFailed):
    """A node had not settled before the deck's next event: the run is repeated with longer waits."""


def map_nodes(cell, ports, names: dict, tie: dict | None = None) -> list[str]:
    """The deck's node for each port of the cell's subcircuit, in order: a driven pin's own node
    (`names`), a pin held at a logic level (`tie`: 1 to "hi", 0 to ground), the rails."""
    tie = tie or {}
    out = []
    for p in ports:
        if p in names:
            out.append(names[p])
        elif p in tie:
            out.append("hi" if tie[p] else "0")
        elif p == "VPWR":
            out.append(names.get("VPWR", "vdd"))
        elif p == "VGND":
            out.append("0")
        else:
            raise FlowStepFailed(f"{cell.name}: netlist port {p} is no pin the characteriser drives")
    return out


def with_longer_waits(scales, attempt, what: str = "waits"):
    """`attempt(scale)` for each wait scale in `scales` in turn, until a run settles (an attempt that
    raises NotSettled is repeated at the next scale); the last NotSettled, named, when none did."""
    last = None
    for scale in scales:
        try:
            return attempt(scale)
        except NotSettled as e:
            last = e
    raise FlowStepFailed(f"{last} (also with {what} {scales[-1]} times as long)")
