"""Every EDA tool process the library starts (ngspice, Magic, netgen, KLayout, xschem, Yosys, Icarus,
OpenSTA) goes through `run_tool`: one pool of slots for all of them, and one line of profile a run.

The pool: at most `jobs()` tool processes run at once across every thread and every process of a
run (the tests' block flows, the benches' own thread pools, the Liberty's process pool, a `nested`
command started by a test), and beside them one short run (`short=True`: a Magic device generator,
an xschem netlisting, the digital path's tools, each well under a second to a few seconds) in a slot
of its own, so that the short steps a layout or a netlist waits on are not queued behind minutes of
simulation. The slots are lock files in the folder `$NESTED_SLOTS` (made by `slots_folder`), taken
with flock, so the limits hold across processes; without it they hold within this process. Only
leaf tools take a slot: a process that holds one never waits for another, so the pool cannot
deadlock. The pool changes no figure: a run's deck, folder and seed are its own.

The profile: with `$NESTED_PROFILE` naming a file, each run appends one JSON line (tool, folder, wall
and CPU seconds, seconds waited for a slot, peak memory); `nested profile` prints the table. CPU is
the kernel's count for the tool and its children (getrusage in a small launcher, which also makes
the peak memory the tool's own: the kernel counts a spawning process's peak in a child's until the
child runs its program, so a tool spawned straight from a large Python process would show that
process's peak).
"""
from __future__ import annotations

import fcntl
import json
import os
import signal
import subprocess
import sys
import tempfile
import threading
import time
from dataclasses import dataclass
from pathlib import Path

SLOTS_ENV = "NESTED_SLOTS"
PROFILE_ENV = "NESTED_PROFILE"
JOBS_ENV = "NESTED_JOBS"

_LAUNCHER = (
    "import os, resource, sys\n"
    "pid = os.posix_spawnp(sys.argv[2], sys.argv[2:], os.environ)\n"
    "code = os.waitstatus_to_exitcode(os.waitpid(pid, 0)[1])\n"
    "r = resource.getrusage(resource.RUSAGE_CHILDREN)\n"
    "with open(sys.argv[1], 'w') as f:\n"
    "    f.write(f'{r.ru_maxrss} {r.ru_utime + r.ru_stime:.3f}')\n"
    "sys.exit(code if code >= 0 else 128 - code)\n")


@dataclass(frozen=True)
class ToolRun:
    rc: int | None       # exit code; None when it ran past its time limit and was killed
    out: str
    err: str
    peak_kb: int         # the tool's own peak resident memory (kB), 0 if unknown
    cpu_s: float         # the tool's CPU seconds (user + system, its children included)
    wall_s: float        # from start to exit, without the wait for a slot
    wait_s: float        # waited for a slot


def jobs() -> int:
    """How many tool processes run at once: $NESTED_JOBS, else the cores this process may use."""
    v = os.environ.get(JOBS_ENV)
    if v is not None:
        if not v.isdigit() or int(v) < 1:
            from ..errors import NestedError
            raise NestedError(f"{JOBS_ENV} must be a whole number of at least 1, got {v!r}")
        return int(v)
    return max(1, len(os.sched_getaffinity(0)))


def slots_folder(folder: Path, n: int | None = None) -> Path:
    """Make `folder` hold the pool's `n` slot files (default `jobs()`); set $NESTED_SLOTS to it so
    that this process and every process it starts share the pool."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for k in range(n or jobs()):
        (folder / f"slot{k}").touch()
    (folder / "short").touch()
    os.environ[SLOTS_ENV] = str(folder)
    return folder


_LOCAL: dict[bool, threading.Semaphore] = {}   # the pools within this process (by `short`), without a folder
_LOCAL_LOCK = threading.Lock()


class _Slot:
    """One slot of the pool (or the short runs' slot), held for one tool run."""

    def __init__(self, short: bool):
        self.short = short

    def __enter__(self):
        folder = os.environ.get(SLOTS_ENV)
        self.fd = None
        if not folder:
            with _LOCAL_LOCK:
                self.local = _LOCAL.setdefault(self.short, threading.Semaphore(1 if self.short else jobs()))
            self.local.acquire()
            return self
        files = [Path(folder) / "short"] if self.short else sorted(Path(folder).glob("slot*"))
        if self.short and not files[0].is_file():
            files = []
        if not files:
            from ..errors import NestedError
            raise NestedError(f"{SLOTS_ENV}={folder} holds no slot files")
        while True:
            for f in files:
                fd = os.open(f, os.O_RDWR)
                try:
                    fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    os.close(fd)
                    continue
                self.fd = fd
                return self
            time.sleep(0.05)

    def __exit__(self, *exc):
        if self.fd is None:
            self.local.release()
        else:
            fcntl.flock(self.fd, fcntl.LOCK_UN)
            os.close(self.fd)


def run_tool(cmd: list[str], cwd: Path, timeout: float | None = None, env: dict | None = None,
             short: bool = False) -> ToolRun:
    """Run `cmd` in `cwd` in a slot of the pool (`short`: the short runs' slot); no standard input,
    output captured. The tool runs in a process group of its own, killed whole past `timeout` s (rc
    None) or on an interrupt."""
    cwd = Path(cwd)
    t_ask = time.perf_counter()
    with _Slot(short), tempfile.TemporaryDirectory(prefix="nested_run_") as tmp:
        t0 = time.perf_counter()
        usage, out_f, err_f = (Path(tmp) / n for n in ("usage", "out", "err"))
        with open(out_f, "wb") as fo, open(err_f, "wb") as fe:
            proc = subprocess.Popen([sys.executable, "-I", "-S", "-c", _LAUNCHER, str(usage), *map(str, cmd)],
                                    cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=fo, stderr=fe,
                                    start_new_session=True)
            try:
                rc = proc.wait(timeout=timeout)
            except subprocess.TimeoutExpired:
                _kill_group(proc)
                rc = None
            except BaseException:
                _kill_group(proc)
                raise
        wall = time.perf_counter() - t0
        out = out_f.read_bytes().decode(errors="replace")
        err = err_f.read_bytes().decode(errors="replace")
        fields = usage.read_text().split() if usage.is_file() else []
        kb, cpu = (int(fields[0]), float(fields[1])) if len(fields) == 2 else (0, 0.0)
    run = ToolRun(rc, out, err, kb, cpu, wall, t0 - t_ask)
    _profile(cmd, cwd, run, time.time() - wall)
    return run


def _kill_group(proc: subprocess.Popen) -> None:
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    proc.wait()


def _profile(cmd: list[str], cwd: Path, run: ToolRun, start: float) -> None:
    profile_record({"tool": Path(str(cmd[0])).name, "cwd": str(cwd.resolve()), "start": round(start, 3),
                    "wall": round(run.wall_s, 3), "cpu": round(run.cpu_s, 3), "wait": round(run.wait_s, 3),
                    "kb": run.peak_kb, "rc": run.rc})


def profile_record(rec: dict) -> None:
    """Append one record to the profile file $NESTED_PROFILE names (nothing when it names none)."""
    path = os.environ.get(PROFILE_ENV)
    if not path:
        return
    # one write of a short line in append mode: lines from parallel processes do not interleave
    with open(path, "a") as f:
        f.write(json.dumps(rec) + "\n")


# ---------------------------------------------------------------------------------------------
# the profile table: CPU and wall a heavy run, from the records of one run of the tests

def read_profile(path: Path) -> tuple[dict, list[dict]]:
    """The session record and the tool runs of a profile file. A missing or empty file, a line that
    is not a record, or no session record (the run did not finish) is an error: a profile that
    cannot be read is never an empty one."""
    from ..errors import NestedError
    path = Path(path)
    if not path.is_file():
        raise NestedError(f"no profile file {path}")
    session, runs, early = None, [], {}
    for k, line in enumerate(path.read_text().splitlines(), 1):
        try:
            rec = json.loads(line)
            if "session" in rec:
                session = rec["session"]
                float(session["wall"]), float(session["self_cpu"]), float(session["children_cpu"])
            elif "early" in rec:
                early[str(rec["folder"])] = float(rec["wall"])
            else:
                float(rec["cpu"]), float(rec["wall"]), float(rec["start"]), str(rec["cwd"]), str(rec["tool"])
                runs.append(rec)
        except (ValueError, KeyError, TypeError) as e:
            raise NestedError(f"{path}:{k}: not a profile record ({e}): {line[:120]!r}") from None
    if session is None:
        raise NestedError(f"{path} holds no session record: the run that wrote it did not finish")
    if not runs:
        raise NestedError(f"{path} holds no tool run")
    return dict(session, early=early), runs


def _group(run: dict, root: str) -> str:
    """The heavy run a tool run belongs to: its folder's first folder below the run's root, without
    the number pytest appends (flow0 -> flow); a folder outside the root (the device generators'
    temporary folders) by its tool."""
    rel = os.path.relpath(run["cwd"], root) if root else run["cwd"]
    if rel.startswith(".."):
        return f"(elsewhere: {run['tool']})"
    head = rel.split(os.sep)[0]
    return head.rstrip("0123456789") or head


def profile_table(session: dict, runs: list[dict]) -> str:
    """One row a heavy run (tool runs, tool CPU s, wall s: a shared run's own, from its start to its
    value, else the span from its first tool start to its last end), most CPU first; then the pytest process's own CPU, the other child processes' (nested
    commands' Python, make) and the total, beside the session's wall time."""
    rows: dict[str, dict] = {}
    for r in runs:
        g = rows.setdefault(_group(r, session.get("root", "")),
                            {"n": 0, "cpu": 0.0, "first": r["start"], "last": 0.0, "tools": {}})
        g["n"] += 1
        g["cpu"] += r["cpu"]
        g["first"] = min(g["first"], r["start"])
        g["last"] = max(g["last"], r["start"] + r["wall"])
        g["tools"][r["tool"]] = g["tools"].get(r["tool"], 0.0) + r["cpu"]
    tools_cpu = sum(g["cpu"] for g in rows.values())
    total = session["self_cpu"] + session["children_cpu"]
    out = [f"{'heavy run':34s} {'runs':>6s} {'CPU s':>9s} {'wall s':>8s}  {'share':>6s}  tools (CPU s)"]
    for name, g in sorted(rows.items(), key=lambda kv: -kv[1]["cpu"]):
        tools = ", ".join(f"{t} {c:.0f}" for t, c in sorted(g["tools"].items(), key=lambda kv: -kv[1]))
        wall = session.get("early", {}).get(name, g["last"] - g["first"])
        out.append(f"{name[:34]:34s} {g['n']:6d} {g['cpu']:9.1f} {wall:8.1f}  "
                   f"{100 * g['cpu'] / total:5.1f}%  {tools}")
    other = session["children_cpu"] - tools_cpu
    out += [f"{'tools, all runs':34s} {len(runs):6d} {tools_cpu:9.1f}",
            f"{'python of the pytest process':34s} {'':6s} {session['self_cpu']:9.1f}",
            f"{'other processes (nested, make)':34s} {'':6s} {other:9.1f}",
            f"{'total CPU':34s} {'':6s} {total:9.1f} {session['wall']:8.1f}  (session wall; "
            f"{total / max(session['wall'], 1e-9):.2f} cores busy on average, {session.get('cores', '?')} cores)"]
    return "\n".join(out)
