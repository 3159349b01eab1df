"""The versions of the tools and the kit a datasheet was signed off with, asked once a process.

Each tool is asked by its own version option; one that is not on PATH, does not answer within the
time limit or prints no version reads "missing (...)" or "unknown (...)": a datasheet says so
rather than failing. The kit's versions come from its own record, $PDK_ROOT/<kit>/.config/nodeinfo.json
(open_pdks' release and commit, and the sky130_fd_pr commit the device models are from).
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from functools import lru_cache

# tool -> (arguments that make it print its version, the version in what it prints)
TOOLS = {
    "magic": (["--version"], r"^\s*(\d+\.\d+\.\d+)"),
    "netgen": (["-batch", "quit"], r"Netgen\s+(\d+\.\d+\.\d+)"),
    "klayout": (["-v"], r"KLayout\s+(\d+\.\d+(?:\.\d+)?)"),
    "ngspice": (["-v"], r"ngspice-(\d+(?:\.\d+)?)"),
    "xschem": (["-v"], r"XSCHEM\s+V?(\d+\.\d+(?:\.\d+)?)"),
}
TIMEOUT_S = 30


def tool_version(name: str, which=shutil.which) -> str:
    """The version `name` prints, or "missing (...)" / "unknown (...)"."""
    args, pattern = TOOLS[name]
    exe = which(name)
    if not exe:
        return "missing (not on PATH)"
    try:
        p = subprocess.run([exe, *args], capture_output=True, text=True, errors="replace",
                           stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return f"unknown (no answer within {TIMEOUT_S} s)"
    except OSError as e:
        return f"unknown ({e.strerror})"
    m = re.search(pattern, p.stdout + "\n" + p.stderr, re.M)
    return m.group(1) if m else "unknown (no version printed)"


def pdk_version() -> dict:
    """The kit's name and, from its nodeinfo.json, open_pdks' release and commit and the
    sky130_fd_pr commit; "unknown (...)" for what the kit does not record."""
    from . import get_kit
    k = get_kit()
    out = {"kit": k.name}
    path = k.root / ".config" / "nodeinfo.json"
    try:
        info = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        why = f"unknown ({path} not readable: {getattr(e, 'strerror', None) or e})"
        return out | {"open_pdks": why, "open_pdks_commit": why, "sky130_fd_pr": why}

    def pick(*keys):
        for a, b in keys:
            v = info.get(a, {}).get(b) if isinstance(info.get(a), dict) else None
            if v:
                return v
        return f"unknown (not in {path.name})"

    return out | {"open_pdks": pick(("build", "open_pdks")),
                  "open_pdks_commit": pick(("commit", "open_pdks"), ("reference", "open_pdks")),
                  "sky130_fd_pr": pick(("primitive", "sky130_fd_pr"), ("reference", "sky130_fd_pr"))}


@lru_cache(maxsize=1)
def versions() -> dict:
    """Every tool's version, the klayout Python module's (it writes and measures the GDS) and the
    kit's; asked once a process."""
    try:
        import klayout
        module = getattr(klayout, "__version__", None) or "unknown (no __version__)"
    except ImportError:
        module = "missing (no klayout module)"
    return {**{name: tool_version(name) for name in TOOLS}, "klayout_python": module, "pdk": pdk_version()}
