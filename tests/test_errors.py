"""Bad input gets a clear error and leaves nothing that looks finished."""
from __future__ import annotations

import subprocess
import sys

import pytest
from conftest import nested, record_check

from nested_ratio.errors import NestedError, NoKitError
from nested_ratio.kit import get_kit
from nested_ratio.kit.devices import DEVICES, check_size
from nested_ratio.kit.magic_gen import generate




def test_unknown_kit_says_nokit(tmp_path):
    # a made-up name: no real kit that is not installed here is named, even in a test
    with pytest.raises(NoKitError, match="nokit"):
        get_kit("nokit")
    r = nested("--kit", "nokit", "build", "sc21", cwd=tmp_path)
    assert r.returncode != 0 and "'nokit' is not known" in r.stderr
    assert list(tmp_path.iterdir()) == []
    record_check("nokit", True)       # the run's evidence for the brief's CI line


def test_closed_pipe_ends_quietly(tmp_path):
    """`nested unmet | head`: the reader has gone before the writer prints. A pipe whose read end is
    already closed makes every write fail, as `head` leaves it: no traceback, no BrokenPipeError."""
    import os
    r, w = os.pipe()
    os.close(r)
    try:
        # block-buffered stdout, as a user's shell gives it: the broken pipe then shows at the flush
        env = {k: v for k, v in os.environ.items() if k != "PYTHONUNBUFFERED"}
        p = subprocess.run([sys.executable, "-m", "nested_ratio", "unmet"], cwd=tmp_path, stdout=w,
                           stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, text=True, env=env)
    finally:
        os.close(w)
    assert "Traceback" not in p.stderr and "BrokenPipe" not in p.stderr, p.stderr
    assert p.returncode == 0


def test_unknown_cell_is_refused_and_writes_nothing(tmp_path):
    r = nested("build", "sc99", cwd=tmp_path)
    assert r.returncode != 0 and "unknown cell 'sc99'" in r.stderr
    assert list(tmp_path.iterdir()) == []


def test_unknown_device_and_illegal_sizes(tmp_path):
    with pytest.raises(NestedError, match="unknown device"):
        check_size("nfet_99v9", 1.0, 0.15)
    with pytest.raises(NestedError, match="illegal size"):
        check_size("nfet_01v8", 0.415, 0.15)          # 5 nm under the minimum width
    check_size("nfet_01v8", 0.42, 0.15)               # at the minimum: legal
    with pytest.raises(NestedError, match="illegal size"):
        check_size("nfet_01v8", 1.0, 0.145)
    with pytest.raises(NestedError, match="illegal size"):
        check_size("cap_mim_m3_1", 30.005, 30.0)      # 5 nm over the generator's maximum
    with pytest.raises(NestedError, match="grid"):
        check_size("nfet_01v8", 1.0021, 0.15)
    out = tmp_path / "bad.gds"
    with pytest.raises(NestedError):
        generate("nfet_01v8", {"w": 0.2, "l": 0.15}, out, "bad")
    assert not out.exists()


def test_device_limits_match_magics_generators(tmp_path):
    """The size table is the generators' own: read wmin/lmin (and MiM wmax/lmax) back from Magic."""
    kit = get_kit()
    names = " ".join(DEVICES)
    script = tmp_path / "limits.tcl"
    script.write_text(
        f"foreach d {{{names}}} {{ set p [sky130::sky130_fd_pr__${{d}}_defaults]\n"
        "  foreach k {wmin lmin wmax lmax} { if {[dict exists $p $k]} { puts \"LIM $d $k [dict get $p $k]\" } } }\n"
        "quit -noprompt\n")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(script)],
                       cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seen = {}
    for ln in r.stdout.splitlines():
        if ln.startswith("LIM "):
            _, d, k, v = ln.split()
            seen[(d, k)] = float(v)
    for d in DEVICES.values():
        assert seen[(d.name, "wmin")] == pytest.approx(d.wmin)
        assert seen[(d.name, "lmin")] == pytest.approx(d.lmin)
        if d.wmax:
            assert seen[(d.name, "wmax")] == pytest.approx(d.wmax)
            assert seen[(d.name, "lmax")] == pytest.approx(d.lmax)


def test_step_without_its_input_is_refused(tmp_path):
    assert nested("build", "sc21", cwd=tmp_path).returncode == 0
    r = nested("drc", "sc21", cwd=tmp_path)
    assert r.returncode != 0 and "does not exist" in r.stderr
    assert not (tmp_path / "drc").exists()
    r = nested("check", "sc21", cwd=tmp_path)
    assert r.returncode != 0 and "make sim" in r.stderr


def test_missing_tool_is_named(monkeypatch):
    from nested_ratio.errors import ToolMissing
    from nested_ratio.kit import require_tool
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(ToolMissing, match="magic"):
        require_tool("magic")
