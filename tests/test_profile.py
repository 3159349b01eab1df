"""The one pool of tool processes and the run's profile (nested_ratio/kit/tool.py, `nested profile`):
the pool holds its limit across threads and processes, and the profile table CI prints is read from
the run's records, refused when they are missing, unfinished or garbled."""
from __future__ import annotations

import json
import subprocess
import sys
from pathlib import Path

from conftest import nested

# two threads in each of two processes run a tool that sleeps; they print each run's start and end
_POOL_PROBE = """
import sys, threading, time
from pathlib import Path
from nested_ratio.kit.tool import run_tool
spans = []
def one():
    t0 = time.time()
    r = run_tool([sys.executable, "-c", "import time; time.sleep(0.4)"], Path("."))
    spans.append((t0 + r.wait_s, t0 + r.wait_s + r.wall_s))
ts = [threading.Thread(target=one) for _ in range(2)]
[t.start() for t in ts]; [t.join() for t in ts]
print(repr(spans))
"""


def _most_at_once(spans) -> int:
    edges = sorted([(a, 1) for a, _ in spans] + [(b, -1) for _, b in spans])
    most = now = 0
    for _, d in edges:
        now += d
        most = max(most, now)
    return most


def _probe(tmp_path, slots: int) -> list:
    import os
    from nested_ratio.kit.tool import SLOTS_ENV
    folder = tmp_path / f"slots{slots}"
    folder.mkdir()
    for k in range(slots):
        (folder / f"slot{k}").touch()
    env = dict(os.environ, **{SLOTS_ENV: str(folder)})
    env.pop("NESTED_PROFILE", None)
    procs = [subprocess.Popen([sys.executable, "-c", _POOL_PROBE], cwd=tmp_path, env=env, text=True,
                              stdout=subprocess.PIPE, stdin=subprocess.DEVNULL) for _ in range(2)]
    return [s for p in procs for s in eval(p.communicate(timeout=120)[0])]


def test_the_pool_holds_its_limit_across_threads_and_processes(tmp_path):
    """Four tool runs from two threads of two processes: with one slot never two at once (the
    slots are shared across processes, not only threads), with three slots more than one at once."""
    assert _most_at_once(_probe(tmp_path, 1)) == 1
    assert _most_at_once(_probe(tmp_path, 3)) > 1


_SHORT_PROBE = """
import sys, threading, time
from pathlib import Path
from nested_ratio.kit.tool import run_tool, slots_folder
slots_folder(Path(sys.argv[1]), 1)
long = threading.Thread(target=run_tool, args=([sys.executable, "-c", "import time; time.sleep(1.5)"], Path(".")))
long.start()
time.sleep(0.3)
short = run_tool([sys.executable, "-c", "pass"], Path("."), short=True)
waited = run_tool([sys.executable, "-c", "pass"], Path("."))
long.join()
print(short.wait_s, waited.wait_s)
"""


def test_a_short_run_does_not_wait_behind_the_long_ones(tmp_path):
    """With every slot of the pool held by a long run, a short one (a device generator, a netlisting)
    still starts at once in its own slot, and a second long one waits (a pool of its own, in a
    process of its own: the session's runs keep theirs)."""
    import os
    env = {k: v for k, v in os.environ.items() if k not in ("NESTED_SLOTS", "NESTED_PROFILE")}
    out = subprocess.run([sys.executable, "-c", _SHORT_PROBE, str(tmp_path / "slots")], cwd=tmp_path, env=env,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    assert out.returncode == 0, out.stderr
    short, waited = map(float, out.stdout.split())
    assert short < 0.2 and waited > 0.5, (short, waited)


def _records(path: Path, runs, session=True) -> Path:
    lines = [json.dumps({"tool": t, "cwd": f"/r/{g}0/x", "start": s, "wall": w, "cpu": c, "wait": 0, "kb": 1,
                         "rc": 0}) for g, t, s, w, c in runs]
    if session:
        lines.append(json.dumps({"session": {"wall": 100.0, "root": "/r", "cores": 2, "self_cpu": 5.0,
                                             "children_cpu": 80.0}}))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_profile_table_puts_the_greatest_cpu_first_in_either_order(tmp_path):
    """Two heavy runs of unequal CPU, written in both orders: the larger is the first row each time,
    each row's CPU is its own sum, and the rest is accounted (python of the process, other children)."""
    a = [("flow", "ngspice", 0.0, 10.0, 50.0), ("flow", "magic", 10.0, 2.0, 2.0)]
    b = [("prims", "klayout", 1.0, 5.0, 20.0)]
    for k, runs in enumerate((a + b, b + a)):
        r = nested("profile", str(_records(tmp_path / f"p{k}.jsonl", runs)), cwd=tmp_path)
        assert r.returncode == 0, r.stderr
        rows = [ln.split() for ln in r.stdout.splitlines()[1:3]]
        assert [x[0] for x in rows] == ["flow", "prims"], r.stdout
        assert float(rows[0][2]) == 52.0 and float(rows[1][2]) == 20.0
        assert float(rows[0][3]) == 12.0             # first start to last end
        last = {ln[:34].strip(): ln[34:].split() for ln in r.stdout.splitlines()}
        assert float(last["other processes (nested, make)"][0]) == 80.0 - 72.0
        assert float(last["total CPU"][0]) == 85.0


def test_a_missing_unfinished_or_garbled_profile_is_an_error(tmp_path):
    runs = [("flow", "ngspice", 0.0, 10.0, 50.0)]
    good = _records(tmp_path / "good.jsonl", runs)
    unfinished = _records(tmp_path / "unfinished.jsonl", runs, session=False)
    garbled = tmp_path / "garbled.jsonl"
    garbled.write_text(good.read_text().replace('"cpu": 50.0', '"cpu": "lots"'))
    cut = tmp_path / "cut.jsonl"
    cut.write_text(good.read_text()[:-30])
    empty = tmp_path / "empty.jsonl"
    empty.write_text(json.dumps({"session": {"wall": 1, "self_cpu": 1, "children_cpu": 0}}) + "\n")
    assert nested("profile", str(good), cwd=tmp_path).returncode == 0
    for bad, words in ((tmp_path / "none.jsonl", "no profile file"), (unfinished, "no session record"),
                       (garbled, "not a profile record"), (cut, "not a profile record"), (empty, "no tool run")):
        r = nested("profile", str(bad), cwd=tmp_path)
        assert r.returncode == 2 and words in r.stderr and r.stdout == "", (bad.name, r.stderr)
