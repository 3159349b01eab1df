"""ngspice in batch: one deck, one run folder, its log, its raw file and its `meas` results.

The run folder gets the deck and a `.spiceinit` (hsa behaviour, no model check, ONE thread: ngspice
runs two OpenMP threads by default and only `set num_threads=1` stops that, TOOLNOTES), so a run
is repeatable. The deck's control block writes the raw file and prints its `meas` results; a run
whose raw file or any `meas` result is missing is a failed step, even when ngspice exits 0. The
run's log ends with ngspice's peak resident memory as the kernel counted it (kit.tool.run_tool).
"""
from __future__ import annotations

import logging
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead, SpiceReadException

from ..errors import FlowStepFailed
from ..kit import require_tool
from ..kit.tool import run_tool

# spicelib logs each plot it reads at INFO (and more at DEBUG): keep that out of runs' and tests' output
logging.getLogger("spicelib").setLevel(logging.WARNING)

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# a hung simulator is turned into an error; no figure depends on this limit (benches end by count)
NGSPICE_HANG_LIMIT_S = 3600

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({_NUM})(?=\s|$)")
_DECK_MEAS = re.compile(r"^\s*meas\s+\w+\s+([A-Za-z_]\w*)", re.I | re.M)
_DECK_MEAS_WINDOW = re.compile(r"^\s*meas\s+\w+\s+([A-Za-z_]\w*)\b.*?\bfrom\s*=\s*(\S+)\s+to\s*=\s*(\S+)",
                               re.I | re.M)
_LOG_MEAS_WINDOW = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*{_NUM}\s+from\s*=\s*({_NUM})\s+to\s*=\s*({_NUM})",
                              re.M)
_DECK_WRITE = re.compile(r"^\s*write\s+(\S+)", re.I | re.M)
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15}


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix (1.5n, 2meg, 3e-6, 10p)."""
    m = re.fullmatch(rf"({_NUM})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * (_SUFFIX[m.group(2)] if m.group(2) else 1.0)


@dataclass(frozen=True)
class RunResult:
    log: str          # everything ngspice printed (stdout then stderr)
    raw: Path | None  # the raw file the deck wrote
    wall: float       # wall seconds of the ngspice process
    meas: dict        # `name = value` results parsed from the log
    peak_rss_kb: int = 0   # the ngspice process's peak resident memory (kB, from the kernel)


def parse_meas(log: str) -> dict[str, float]:
    """`name = value` lines of an ngspice log (meas results, `print` of scalars); the last one wins."""
    out: dict[str, float] = {}
    for line in log.splitlines():
        m = _MEAS_LINE.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def _control_block(deck: str) -> str:
    m = re.search(r"^\s*\.control\b(.*?)^\s*\.endc\b", deck, re.I | re.M | re.S)
    return m.group(1) if m else ""


def write_deck(deck: str, rundir: Path, name: str) -> Path:
    """`deck` as `<rundir>/<name>.cir` beside the run's `.spiceinit` (hsa, no model check, one
    thread); the folder is made. Returns the deck's path."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    cir = rundir / f"{name}.cir"
    cir.write_text(deck)
    return cir


def run_deck(deck: str, rundir: Path, name: str, *, expect_meas: list[str] | None = None) -> RunResult:
    """Write `deck` as `<rundir>/<name>.cir` with a `.spiceinit`, run `ngspice -b` there, check it.

    The raw file is the one the control block `write`s (relative to rundir); the expected `meas`
    names are those the control block measures, unless `expect_meas` names them. Raises
    FlowStepFailed on a non-zero exit, on an error message of a `meas`, and on a missing raw file
    or result. Prints `sim <name>: <wall> s`.
    """
    ngspice = require_tool("ngspice")
    cir = write_deck(deck, rundir, name)
    rundir = cir.parent
    control = _control_block(deck)
    writes = _DECK_WRITE.findall(control)
    raw = (rundir / writes[-1]) if writes else None
    if raw is not None and raw.exists():
        raw.unlink()  # a raw file left from an earlier run must not pass for this one
    wanted = [m.lower() for m in (expect_meas if expect_meas is not None else _DECK_MEAS.findall(control))]

    r = run_tool([ngspice, "-b", cir.name], rundir, NGSPICE_HANG_LIMIT_S)
    if r.rc is None:
        raise FlowStepFailed(f"ngspice did not finish {cir} within {NGSPICE_HANG_LIMIT_S} s")
    rc, wall, peak_kb = r.rc, r.wall_s, r.peak_kb
    log = r.out + ("\n" + r.err if r.err else "")
    # the kernel's account of ngspice's peak memory (run_tool), for whoever measures the benches
    (rundir / f"{name}.log").write_text(log + f"\n{PEAK_RSS_TAG} {peak_kb} kB\n")
    print(f"sim {name}: {wall:.1f} s", flush=True)

    if rc != 0:
        raise FlowStepFailed(f"ngspice exited {rc} on {cir}:\n{_tail(log)}")
    meas = parse_meas(log)
    failed = [ln.strip() for ln in log.splitlines()
              if re.search(r"\bmeas\w*\b.*\bfailed\b|out of interval|no such vector", ln, re.I)]
    missing = [m for m in wanted if m not in meas]
    # ngspice reports a meas over a window the run does not reach as 0 with to < from, and clips
    # a window that runs past the end: both are missing results, not figures. A window inside the
    # run prints as its `to` the first time point past it (the average itself is interpolated to
    # `to` exactly: a ramp's mean over [2e-7, 4e-7] reads 0.3 with `to=4.002e-07` printed), so the
    # printed end may lie past the asked one but never before it
    asked = {n.lower(): (f, t) for n, f, t in _DECK_MEAS_WINDOW.findall(control)}
    for n, f, t in _LOG_MEAS_WINDOW.findall(log):
        if n.lower() in asked:
            want_f, want_t = (spice_number(x) for x in asked[n.lower()])
            got_f, got_t = float(f), float(t)
            tol = 1e-6 * max(abs(want_t), abs(want_f), 1e-30)
            if abs(got_f - want_f) > tol or got_t < want_t - tol or got_t <= got_f:
                failed.append(f"meas {n}: window from={got_f:g} to={got_t:g}, asked from={want_f:g} "
                              f"to={want_t:g} (the run does not cover it)")
    if failed or missing:
        why = ([f"no result for meas {', '.join(missing)}"] if missing else []) + failed
        raise FlowStepFailed(f"ngspice run {cir} is missing results:\n  " + "\n  ".join(why)
                             + f"\n--- log tail ---\n{_tail(log)}")
    if raw is not None and (not raw.is_file() or raw.stat().st_size == 0):
        raise FlowStepFailed(f"ngspice run {cir} wrote no raw file {raw.name}:\n{_tail(log)}")
    return RunResult(log=log, raw=raw, wall=wall, meas=meas, peak_rss_kb=peak_kb)


PEAK_RSS_TAG = "nested: ngspice peak RSS"
_PEAK_RSS = re.compile(rf"^{PEAK_RSS_TAG} (\d+) kB$", re.M)


def peak_rss_kb(log_file: Path) -> int | None:
    """The ngspice process's peak resident memory (kB) that run_deck wrote at the end of its log."""
    m = _PEAK_RSS.findall(Path(log_file).read_text())
    return int(m[-1]) if m else None


def _tail(text: str, n: int = 20) -> str:
    return "\n".join(text.strip().splitlines()[-n:])


# ---------------------------------------------------------------------------------------------
# raw files


@dataclass
class RawPlot:
    plotname: str
    names: list[str]       # vector names as written, lower case
    data: np.ndarray       # shape (n_points, n_vars), float64 or complex128

    @property
    def scale(self) -> np.ndarray:
        return self.data[:, 0]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.data[:, self.index(name)]

    def __contains__(self, name: str) -> bool:
        try:
            self.index(name)
        except KeyError:
            return False
        return True

    def index(self, name: str) -> int:
        """Index of a vector; `i(vx)` and `vx#branch` name the same one, `v(n)` and `n` too."""
        want = _canon(name)
        for k, n in enumerate(self.names):
            if _canon(n) == want:
                return k
        raise KeyError(f"no vector '{name}' in raw plot '{self.plotname}' (has {', '.join(self.names)})")


def _canon(name: str) -> str:
    n = name.strip().lower()
    m = re.fullmatch(r"i\((.+)\)", n)
    if m:
        return m.group(1) + "#branch"
    m = re.fullmatch(r"v\((.+)\)", n)
    if m:
        return m.group(1)
    return n


def read_raw(path: Path) -> list[RawPlot]:
    """Every plot of an ngspice raw file, binary or ascii, real or complex (read by spicelib)."""
    # the dialect is named: ngspice before 44 writes no `Command:` line for spicelib to detect it by
    plots = []
    try:
        for p in RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False).plots:
            names = p.get_trace_names()
            p.read_trace_data(names)  # all vectors in one pass (get_wave alone reads the file once a vector)
            data = np.column_stack([p.get_wave(n) for n in names])
            plots.append(RawPlot(plotname=p.get_plot_name(), names=[n.lower() for n in names], data=data))
    except SpiceReadException as e:
        raise FlowStepFailed(f"raw file {path} is not readable: {e}") from None
    if not plots:
        raise FlowStepFailed(f"raw file {path} holds no plot")
    return plots
