"""The one unmet list: the brief's whole checklist (nested_ratio/brief.toml) against one run's evidence.

Every row, cell, view, planted fault, command and CI promise of ../shared/brief.md, next release
included, is an item of brief.toml with the brief's own words. An item is built only on evidence the
same run wrote (spec/evidence.py): a block signed off, a fault caught by the gate named, a row
measured on the extracted netlist inside its limit, a view written and checked, a command that ran
to its end. The list is every item not built; it is empty only when all are. `nested unmet` prints
it grouped, last, and from the first release (package version 1.0.0) on a non-empty list fails CI.
"""
from __future__ import annotations

import re
import shlex
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..errors import NestedError
from . import PKG, Row
from . import evidence as ev_mod
from . import load as load_spec

BRIEF_TOML = PKG / "brief.toml"
GROUPS = {"rows": "rows", "cells": "cells", "views": "views", "faults": "faults",
          "commands": "commands", "ci": "CI", "next": "next release"}
GATED_NETLIST = "extracted"       # a row counts only as measured after extraction
FIRST_RELEASE = (1, 0, 0)


@dataclass(frozen=True)
class Item:
    id: str
    group: str
    words: str
    row: str = ""                       # "<block>.<row>" of a spec table
    command: bool = False               # the usage line in `words`, run as typed
    needs: tuple[str, ...] = ()         # evidence keys, each recorded and passed


@dataclass(frozen=True)
class Status:
    item: Item
    built: bool
    why: str            # why it is open, or the evidence that built it
    figure: str = ""    # a measured row's figure (printed beside its limit)


def items(path: Path = BRIEF_TOML) -> list[Item]:
    """The checklist; a clear error for an item the evaluator could not judge."""
    data = tomllib.loads(Path(path).read_text())
    out = []
    for raw in data.get("item", []):
        unknown = set(raw) - {"id", "group", "words", "row", "command", "needs"}
        if unknown:
            raise NestedError(f"{path}: item {raw.get('id')} has unknown field(s) {sorted(unknown)}")
        it = Item(id=raw["id"], group=raw["group"], words=raw["words"], row=raw.get("row", ""),
                  command=bool(raw.get("command", False)), needs=tuple(raw.get("needs", ())))
        if it.group not in GROUPS:
            raise NestedError(f"{path}: item {it.id} has group {it.group!r}, not one of {list(GROUPS)}")
        if not (it.row or it.command or it.needs):
            raise NestedError(f"{path}: item {it.id} names no evidence (row, command or needs)")
        out.append(it)
    ids = [i.id for i in out]
    if len(set(ids)) != len(ids):
        raise NestedError(f"{path}: an item id is used twice")
    return out


# --------------------------------------------------------------------------------------- commands


def normalize_command(argv: list[str]) -> str:
    """A command line as one comparable string: its words re-quoted the way a shell splits them."""
    return shlex.join(argv)


def command_key(line: str) -> str:
    """The evidence key of a usage line's command part (`nested ...` or a Python line)."""
    return "command:" + line


def command_keys(it: Item) -> list[str]:
    """The keys of the commands a usage line runs: `$ nested ... && make ...` gives the nested
    command (make steps are the block's sign-off, named in `needs`); `>>> code` gives the Python line."""
    w = it.words.strip()
    if w.startswith(">>>"):
        return [command_key("python: " + w[3:].strip())]
    if not w.startswith("$"):
        raise NestedError(f"item {it.id}: a command item's words start with '$ ' or '>>> '")
    keys = []
    for part in w[1:].split("&&"):
        argv = shlex.split(part)
        if argv and argv[0] == "nested":
            keys.append(command_key(normalize_command(argv)))
    return keys


# -------------------------------------------------------------------------------------------- rows


def spec_row(ref: str) -> tuple[str, Row]:
    block, _, name = ref.partition(".")
    return block, load_spec(block).row(name)


def row_keys(it: Item) -> list[str]:
    """The row records that measure a row item: its own block's, or those of the block its spec row's
    `bench` names ("wcomp: a b")."""
    block, row = spec_row(it.row)
    if ":" in row.bench:
        other, _, names = row.bench.partition(":")
        return [f"row:{other.strip()}.{n}" for n in names.split()]
    return [f"row:{block}.{row.name}"]


def _measured(rec: dict | None, key: str) -> tuple[float | None, str]:
    """A row record's value on the gated netlist, or why there is none."""
    if rec is None:
        return None, f"no record {key} in this run"
    if rec.get("netlist") != GATED_NETLIST:
        return None, f"{key} measured on the {rec.get('netlist')} netlist, not the {GATED_NETLIST}"
    v = rec.get("value")
    if not isinstance(v, (int, float)):
        return None, f"{key} carries no figure"
    return float(v), ""


def _where(rec: dict) -> str:
    """Where a row record's figure was measured: device corner, RC corner, temperature."""
    parts = [str(rec[k]) for k in ("corner", "rc") if rec.get(k) is not None]
    if isinstance(rec.get("temp"), (int, float)):
        parts.append(f"{rec['temp']:g}C")
    return " ".join(parts)


def row_status(it: Item, ev: dict) -> Status:
    block, row = spec_row(it.row)
    binding = row.kind == "binding"
    keys = row_keys(it)
    if ":" in row.bench:
        # met by another block's rows, each held to this row's own limit, that block signed off
        other = row.bench.partition(":")[0].strip()
        sign = ev.get(f"block:{other}")
        if sign is None or not sign.get("ok"):
            return Status(it, False, f"block {other} not signed off in this run"
                          + ("" if sign is None else f" ({sign.get('why', 'a step failed')})"))
    elif not row.bench and not any(k in ev for k in keys):
        return Status(it, False, "no bench measures it yet")
    figs = []
    for k in keys:
        v, why = _measured(ev.get(k), k)
        if v is None:
            return Status(it, False, why)
        inside = row.passes(v)
        figs.append(f"{k[4:]} {v:.4g} {row.unit} ({_where(ev[k])}){'' if inside else ' OUTSIDE'}")
        if binding and not inside:
            return Status(it, False, f"{k[4:]} measured {v:.4g} {row.unit}, outside {row.limit_text()}",
                          "; ".join(figs))
    return Status(it, True, "measured in this run: " + "; ".join(figs), "; ".join(figs))


# --------------------------------------------------------------------------------------- the list


def _needs_status(it: Item, keys: list[str], ev: dict) -> Status:
    missing = [k for k in keys if k not in ev]
    failed = [k for k in keys if k in ev and not ev[k].get("ok")]
    if missing or failed:
        parts = []
        if failed:
            parts.append("failed in this run: " + ", ".join(
                k + (f" ({ev[k]['why']})" if ev[k].get("why") else "") for k in failed))
        if missing:
            parts.append("no evidence yet: " + ", ".join(missing))
        return Status(it, False, "; ".join(parts))
    return Status(it, True, "evidence: " + ", ".join(keys))


def status(it: Item, ev: dict) -> Status:
    if it.row:
        st = row_status(it, ev)
        if not st.built or not it.needs:
            return st
        more = _needs_status(it, list(it.needs), ev)
        return st if more.built else Status(it, False, more.why, st.figure)
    if it.command:
        cmds = command_keys(it)
        ran = [ev.get(k) for k in cmds]
        if not all(r is not None and r.get("ok") for r in ran):
            failed = [r for r in ran if r is not None]
            return Status(it, False, "the line as typed did not run to its end in this run"
                          + (f" (exit {failed[0].get('rc')})" if failed else ""))
        if not it.needs:
            return Status(it, True, "ran to its end as typed in this run")
        st = _needs_status(it, list(it.needs), ev)
        return Status(it, st.built, ("ran as typed; " if st.built else "ran as typed, but ") + st.why)
    return _needs_status(it, list(it.needs), ev)


def evaluate(ev: dict | None = None) -> list[Status]:
    ev = ev_mod.load() if ev is None else ev
    return [status(it, ev) for it in items()]


def open_items(ev: dict | None = None) -> list[Status]:
    return [s for s in evaluate(ev) if not s.built]


def blocking(key_prefixes: tuple[str, ...], ev: dict | None = None) -> list[Status]:
    """Open items whose evidence names one of `key_prefixes` (what a block waits on)."""
    out = []
    for s in open_items(ev):
        keys = list(s.item.needs) + (row_keys(s.item) if s.item.row else [])
        if any(k.startswith(p) for k in keys for p in key_prefixes):
            out.append(s)
    return out


# ------------------------------------------------------------------------------------ the release


def package_version() -> str:
    from importlib.metadata import PackageNotFoundError, version
    try:
        return version("nested-ratio")
    except PackageNotFoundError:
        import tomllib as _t
        return _t.loads((PKG.parent / "pyproject.toml").read_text())["project"]["version"]


def release_of(version: str) -> tuple[int, int, int] | None:
    """The release a version is (major, minor, patch), or None for a pre-release or development
    version (1.0.0rc1 comes before 1.0.0)."""
    m = re.fullmatch(r"(\d+)(?:\.(\d+))?(?:\.(\d+))?(?:\.post\d+)?", version.strip())
    if not m:
        return None
    return tuple(int(x or 0) for x in m.groups())


def release_gate(version: str, n_open: int) -> tuple[bool, str]:
    """From the first release on, an item left open fails CI; before it the list is printed."""
    rel = release_of(version)
    if rel is not None and rel >= FIRST_RELEASE:
        if n_open:
            return False, (f"RELEASE {version}: FAIL, {n_open} item(s) of the brief still open; "
                           "no release is cut while the list holds one")
        return True, f"RELEASE {version}: the list is empty"
    return True, (f"release: version {version} is before {'.'.join(map(str, FIRST_RELEASE))}; "
                  f"{n_open} item(s) open, printed, no release cut")


# ------------------------------------------------------------------------------------ the printout


def _quote(text: str, n: int = 96) -> str:
    return '"' + (text if len(text) <= n else text[: n - 3] + "...") + '"'


def report(ev: dict | None = None, version: str | None = None) -> tuple[list[str], list[Status], bool]:
    """The printout (built items with their evidence, then the unmet list grouped, last) and the
    release verdict."""
    folder = ev_mod.folder()
    ev = ev_mod.load() if ev is None else ev
    sts = evaluate(ev)
    built = [s for s in sts if s.built]
    todo = [s for s in sts if not s.built]
    src = f"{folder}" if folder else f"none ({ev_mod.ENV} unset: nothing of this run counts as built)"
    out = [f"CHECKLIST OF THE BRIEF (nested_ratio/brief.toml): {len(built)} of {len(sts)} items built "
           f"on this run's evidence, {len(ev)} records from {src}"]
    if built:
        out.append("BUILT")
        for s in built:
            out.append(f"  + [{GROUPS[s.item.group]}] {s.item.id}: {_quote(s.item.words, 60)} -- {s.why}")
    stretch = [s for s in sts if s.item.row and spec_row(s.item.row)[1].kind == "stretch"]
    if stretch:
        out.append("STRETCH ROWS (printed, gate nothing)")
        for s in stretch:
            _, r = spec_row(s.item.row)
            out.append(f"  {s.item.row}: {r.limit_text()} -- "
                       + (s.figure if s.figure else "not measured yet"))
    counts = ", ".join(f"{GROUPS[g]} {sum(s.item.group == g for s in todo)}" for g in GROUPS)
    out.append(f"UNMET LIST ({len(todo)} items: {counts}; no release while it holds one)")
    for g, title in GROUPS.items():
        group = [s for s in todo if s.item.group == g]
        if not group:
            continue
        out.append(f" {title}")
        for s in group:
            limit = ""
            if s.item.row:
                limit = f" -- {spec_row(s.item.row)[1].limit_text()}"
            out.append(f"  - {s.item.id}: {_quote(s.item.words)}{limit} -- {s.why}")
    ok, line = release_gate(version or package_version(), len(todo))
    out.append(line)
    return out, todo, ok


def print_unmet(ev: dict | None = None, version: str | None = None) -> bool:
    """Print the checklist and the unmet list (last); True unless a release holds an open item."""
    lines, _, ok = report(ev, version)
    print("\n".join(lines), flush=True)
    return ok
