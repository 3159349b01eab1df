"""SOA sign-off: no device of a transient bench sees more voltage than the kit rates it for.

A bench's figures can hold their spec rows while a switch's gate oxide or junction is overstressed on
an edge; this step looks at every rated device of the simulated netlist over the whole transient.

- The ratings are nested_ratio/kit/ratings.toml, the one place they are written (with the source of
  each): per kit device, its terminals in the kit's pin order and the largest |V| allowed between
  each pair of them (MOS: gs ds gb db, and gd sb for the thin-oxide devices; MiM: across the plates).
- The netlist is the deck ngspice ran (its `.include`s are read; `.lib` model libraries and files under
  $PDK_ROOT are the kit's and are not), or any netlist whose top level holds the DUT. The scan
  flattens the subcircuit hierarchy itself, as ngspice does: an instance `xa` of a subcircuit with a
  node `n` gives the node `xa.n` (lower case; nested instances `xa.xs1.n`); ports take the parent's
  net; `0`, `gnd` and `.global` nets keep their names. A kit device the table rates is a leaf (an `X`
  line of our own subcircuits or of Magic's extraction, `X0 d g s b sky130_fd_pr__nfet_01v8 ...`, or
  an `M` line); a kit device it does not rate is counted as unrated; any other subcircuit the netlist
  does not define is an error (the scan cannot see into it).
- Each device's terminal nets are read from the raw file (`v(<net>)`), every transient plot in it. A
  terminal the raw file lacks is an error, never a pass: the bench must write every device
  terminal (`saved_vectors()` lists them; ngspice keeps every node, subcircuit-internal ones
  included, when the deck has no `.save` line, and `write FILE` with no vector list writes them all).
- Verdict (step "soa"): ok when no |V| of any listed pair exceeds its rating (by more than the
  table's round-off tolerance) at any time point, the start-up included. The details name each
  device over its rating (full instance path, model, pair, signed voltage, time of its worst
  excursion, the plot when there are several) and then the worst device of each type; the figures
  hold the worst margin of each device type and every excursion past a rating.

The scan judges the time points ngspice wrote; an excursion between two of them is not seen, so a
bench's maximum step must resolve its edges (the sc21_unit bench: 1000 steps a period, 5 an edge).

Another bench calls it after its run (the deck ngspice ran, its raw file, the DUT's instance path):

    v = soa_scan(folder / "tran.cir", folder / "tran.raw", dut="xdut")   # or dut=("xa", "xb"); None: all
    v = soa_scan_plots(deck, read_raw(a) + read_raw(b), dut="xdut")       # plots already read
    write_line_extra = saved_vectors(deck, dut="xdut")                     # what its `write` must hold
    merged = merge([(label, as_record(v)), ...], cell)                     # several runs, one verdict
"""
from __future__ import annotations

import os
import re
import tomllib
from collections.abc import Iterable, Sequence
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..bench.ngspice import RawPlot, read_raw
from ..errors import FlowStepFailed
from ..spice import logical_lines
from .common import Verdict, timed

RATINGS_TOML = Path(__file__).resolve().parent.parent / "kit" / "ratings.toml"
# the kit's primitive-device library names its models sky130_fd_pr__<device> (as kit/devices.py does)
KIT_MODEL_PREFIX = "sky130_fd_pr__"
# ngspice's names of the ground node: `gnd` is ground too, inside subcircuits as well
GROUND = ("0", "gnd")


# ---------------------------------------------------------------------------------------------
# ratings


@dataclass(frozen=True)
class Rating:
    device: str                       # the library's name, e.g. nfet_01v8
    kind: str                         # mos | mim
    terminals: tuple[str, ...]        # the kit subcircuit's pins, in order
    max_v: dict                       # pair name (gs, c0c1) -> largest |V| allowed, V
    pairs: dict                       # pair name -> (terminal, terminal)
    source: dict                      # pair name -> where the figure comes from

    @property
    def model(self) -> str:
        return KIT_MODEL_PREFIX + self.device


@dataclass(frozen=True)
class Ratings:
    devices: dict                     # model name (lower case) -> Rating
    tolerance_v: float

    def by_device(self, name: str) -> Rating:
        return self.devices[(KIT_MODEL_PREFIX + name).lower()]


def _split_pair(name: str, terminals: Sequence[str]) -> tuple[str, str]:
    for k in range(1, len(name)):
        a, b = name[:k], name[k:]
        if a in terminals and b in terminals and a != b:
            return a, b
    raise FlowStepFailed(f"ratings: pair '{name}' is not two of the terminals {list(terminals)}")


def load_ratings(path: Path | None = None) -> Ratings:
    """The ratings table (kit/ratings.toml, or `path`)."""
    path = Path(path) if path else RATINGS_TOML
    return _load_ratings(str(path.resolve()), path.stat().st_mtime_ns)


@lru_cache(maxsize=4)
def _load_ratings(path: str, _mtime: int) -> Ratings:
    t = tomllib.loads(Path(path).read_text())
    sources = t.get("source", {})
    out = {}
    for name, d in t["device"].items():
        terms = tuple(d["terminals"])
        pairs = {p: _split_pair(p, terms) for p in d["max_v"]}
        src = {}
        for p in list(d["max_v"]) + ["terminals"]:
            key = d.get("source", {}).get(p)
            if key not in sources:
                raise FlowStepFailed(f"ratings {path}: {name}.{p} names no source in [source] ({key!r})")
            src[p] = sources[key]
        r = Rating(name, d["kind"], terms, {p: float(v) for p, v in d["max_v"].items()}, pairs, src)
        out[r.model.lower()] = r
    return Ratings(out, float(t["scan"]["tolerance_v"]))


# ---------------------------------------------------------------------------------------------
# the netlist, flattened


@dataclass(frozen=True)
class Device:
    path: str                  # full instance path as ngspice names it, e.g. xa.xs1
    model: str                 # the kit model, lower case (sky130_fd_pr__nfet_01v8)
    nets: dict                 # terminal -> net as ngspice names it ("0" for ground)


@dataclass
class _Netlist:
    subckts: dict = field(default_factory=dict)   # name -> (ports, body cards)
    top: list = field(default_factory=list)       # top-level cards
    globals: set = field(default_factory=set)


_INCLUDE = re.compile(r"^\.inc(?:lude)?\s+(.+?)\s*$", re.I)


def _kit_root() -> Path | None:
    r = os.environ.get("PDK_ROOT", "").strip()
    return Path(r).resolve() if r else None


def _read(path: Path, text: str | None, nl: _Netlist, seen: set, stack: list, top: bool = False) -> None:
    """Cards of one file into `nl`, its includes followed (the kit's files and `.lib` libraries left:
    they define the devices the scan treats as leaves)."""
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    if text is None:
        if not path.is_file():
            raise FlowStepFailed(f"SOA scan: netlist {path} does not exist")
        text = path.read_text(errors="replace")
    if top and text and not text.lstrip().startswith("."):
        # ngspice takes a deck's first line as its title, whatever it says
        text = text.split("\n", 1)[1] if "\n" in text else ""
    inside_control = False
    for card in logical_lines(text):
        low = card.lower()
        tok = low.split()
        if tok[0] == ".control":
            inside_control = True
            continue
        if tok[0] == ".endc":
            inside_control = False
            continue
        if inside_control:
            continue
        if tok[0] == ".end":
            break
        m = _INCLUDE.match(card)
        if m:
            target = Path(m.group(1).strip("'\""))
            target = target if target.is_absolute() else path.parent / target
            kit = _kit_root()
            if kit is not None and target.resolve().is_relative_to(kit):
                continue
            _read(target, None, nl, seen, stack)
            continue
        if tok[0] == ".subckt":
            stack.append((tok[1], _positional(tok[2:]), []))
            continue
        if tok[0] == ".ends":
            if not stack:
                raise FlowStepFailed(f"SOA scan: {path}: .ends without .subckt")
            name, ports, body = stack.pop()
            nl.subckts[name] = (ports, body)
            continue
        if tok[0] == ".global":
            nl.globals.update(tok[1:])
            continue
        if tok[0].startswith("."):
            continue
        (stack[-1][2] if stack else nl.top).append(low)


def parse_netlist(netlist: Path, text: str | None = None) -> _Netlist:
    """The netlist's subcircuits, top-level cards and global nets (lower case, as ngspice takes
    them); `text`, when given, is read as the file `netlist` (its includes relative to its folder)."""
    nl = _Netlist()
    stack: list = []
    _read(Path(netlist), text, nl, set(), stack, top=True)
    if stack:
        raise FlowStepFailed(f"SOA scan: {netlist}: .subckt {stack[-1][0]} has no .ends")
    return nl


def _positional(tokens: list[str]) -> list[str]:
    """An instance line's nets and subcircuit/model name: the tokens before its first parameter."""
    out = []
    for t in tokens:
        if "=" in t or t == "params:":
            break
        out.append(t)
    return out


def flatten(nl: _Netlist, ratings: Ratings) -> tuple[list[Device], list[tuple[str, str]], set[str]]:
    """Every rated kit device reachable from the top level, with its terminal nets named as ngspice
    names them; the unrated kit devices (path, model); every instance path (for the DUT lookup)."""
    devices: list[Device] = []
    unrated: list[tuple[str, str]] = []
    instances: set[str] = set()

    def net_name(n: str, prefix: str, portmap: dict) -> str:
        if n in GROUND:
            return "0"
        if n in portmap:
            return portmap[n]
        if n in nl.globals or not prefix:
            return n
        return f"{prefix}.{n}"

    def walk(cards: list[str], prefix: str, portmap: dict, chain: tuple[str, ...]) -> None:
        for card in cards:
            tok = card.split()
            name = tok[0]
            if name[0] not in "xm":
                continue
            pos = _positional(tok[1:])
            if name[0] == "x":
                if len(pos) < 2:
                    raise FlowStepFailed(f"SOA scan: instance line '{card}' names no subcircuit")
                sub, nets = pos[-1], pos[:-1]
            else:
                if len(pos) < 5:
                    raise FlowStepFailed(f"SOA scan: MOS line '{card}' has fewer than 4 nets and a model")
                sub, nets = pos[4], pos[:4]
            path = f"{prefix}.{name}" if prefix else name
            instances.add(path)
            mapped = [net_name(n, prefix, portmap) for n in nets]
            r = ratings.devices.get(sub)
            if r is not None:
                if len(mapped) != len(r.terminals):
                    raise FlowStepFailed(f"SOA scan: {path} ({sub}) has {len(mapped)} nets, the kit's device "
                                         f"{len(r.terminals)} ({' '.join(r.terminals)})")
                devices.append(Device(path, sub, dict(zip(r.terminals, mapped))))
            elif name[0] == "x" and sub in nl.subckts:
                if sub in chain:
                    raise FlowStepFailed(f"SOA scan: subcircuit {sub} instantiates itself ({path})")
                ports, body = nl.subckts[sub]
                if len(ports) != len(mapped):
                    raise FlowStepFailed(f"SOA scan: {path} connects {len(mapped)} nets to {sub}, "
                                         f"which has {len(ports)} pins")
                walk(body, path, dict(zip(ports, mapped)), chain + (sub,))
            elif sub.startswith(KIT_MODEL_PREFIX) or name[0] == "m":
                unrated.append((path, sub))
            else:
                raise FlowStepFailed(f"SOA scan: {path} is an instance of {sub}, which the netlist does not "
                                     "define: the scan cannot see its devices (give the deck that includes it)")

    walk(nl.top, "", {}, ())
    return devices, unrated, instances


def _duts(dut: str | Sequence[str] | None) -> list[str] | None:
    if dut is None:
        return None
    return [d.lower() for d in ([dut] if isinstance(dut, str) else list(dut))]


def devices_of(netlist: Path, dut: str | Sequence[str] | None = None, ratings: Ratings | None = None,
               text: str | None = None) -> tuple[list[Device], list[tuple[str, str]]]:
    """The rated devices under the instance path(s) `dut` (every one of the deck when None), and the
    unrated kit devices there. An instance path the deck does not hold is an error."""
    ratings = ratings or load_ratings()
    devs, unrated, instances = flatten(parse_netlist(netlist, text), ratings)
    duts = _duts(dut)
    if duts is None:
        return devs, unrated
    missing = [d for d in duts if d not in instances]
    if missing:
        tops = sorted(i for i in instances if "." not in i)
        raise FlowStepFailed(f"SOA scan: the deck {netlist} has no instance {', '.join(missing)} "
                             f"(its top-level instances: {', '.join(tops) or 'none'})")

    def under(p: str) -> bool:
        return any(p == d or p.startswith(d + ".") for d in duts)
    return [d for d in devs if under(d.path)], [u for u in unrated if under(u[0])]


def saved_vectors(netlist: Path, dut: str | Sequence[str] | None = None, ratings: Ratings | None = None,
                  text: str | None = None) -> list[str]:
    """The raw-file vectors the scan reads for the DUT: `v(<net>)` of every rated device's terminals
    (ground aside), each once, for a bench whose `write` line lists its vectors."""
    devs, _ = devices_of(netlist, dut, ratings, text)
    return sorted({f"v({n})" for d in devs for n in d.nets.values() if n != "0"})


# ---------------------------------------------------------------------------------------------
# the scan


@dataclass
class Excursion:
    """The worst |V| of one pair of one device over the scanned plots."""
    device: str
    model: str
    pair: str
    v: float          # signed, first terminal less the second
    t: float          # s
    max_v: float
    plot: str

    @property
    def margin(self) -> float:
        return self.max_v - abs(self.v)

    def label(self) -> str:
        return "V_" + self.pair.upper()

    def as_dict(self) -> dict:
        return {"device": self.device, "model": self.model, "pair": self.pair, "v": self.v, "t": self.t,
                "max_v": self.max_v, "margin_v": self.margin, "plot": self.plot}


def _short(model: str) -> str:
    return model[len(KIT_MODEL_PREFIX):] if model.startswith(KIT_MODEL_PREFIX) else model


def _transient(plots: Iterable[RawPlot]) -> list[RawPlot]:
    return [p for p in plots if p.names and p.names[0] == "time"]


def scan_plots(devices: list[Device], plots: list[RawPlot], ratings: Ratings) -> dict[str, list[Excursion]]:
    """Each device's worst excursion of every rated pair over every transient plot in `plots`
    (device path -> one Excursion a pair). A terminal a plot lacks is an error."""
    tran = _transient(plots)
    if not tran:
        raise FlowStepFailed("SOA scan: the raw file holds no transient plot (plots: "
                             + ", ".join(p.plotname for p in plots) + ")")
    worst: dict[str, dict[str, Excursion]] = {}
    for k_plot, plot in enumerate(plots):
        if not (plot.names and plot.names[0] == "time"):
            continue          # an op or ac plot: the SOA is over time
        label = f"{k_plot + 1} ({plot.plotname})"     # plots of one file often share their name
        t = plot.scale.real
        missing = sorted({f"v({n})" for d in devices for n in d.nets.values() if n != "0" and f"v({n})" not in plot})
        if missing:
            shown = ", ".join(missing[:12]) + (f" and {len(missing) - 12} more" if len(missing) > 12 else "")
            raise FlowStepFailed(
                f"SOA scan: the raw file's plot {label} lacks {len(missing)} device terminal(s): "
                f"{shown}. The bench must write every device terminal (soa.saved_vectors), or save all nodes")
        cache: dict[str, np.ndarray] = {"0": np.zeros_like(t)}

        def volts(net: str) -> np.ndarray:
            if net not in cache:
                cache[net] = plot[f"v({net})"].real
            return cache[net]
        for d in devices:
            r = ratings.devices[d.model]
            per = worst.setdefault(d.path, {})
            for pair, (a, b) in r.pairs.items():
                v = volts(d.nets[a]) - volts(d.nets[b])
                k = int(np.argmax(np.abs(v)))
                ex = Excursion(d.path, d.model, pair, float(v[k]), float(t[k]), r.max_v[pair], label)
                if pair not in per or abs(ex.v) > abs(per[pair].v):
                    per[pair] = ex
    return {p: list(x.values()) for p, x in worst.items()}


def _fmt_t(t: float) -> str:
    for unit, f in (("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if abs(t) >= f or unit == "ps":
            return f"{t / f:.4g} {unit}"
    return f"{t:g} s"


def judge(cell: str, worst: dict[str, list[Excursion]], ratings: Ratings,
          unrated: list[tuple[str, str]] = (), n_points: int = 0, multi_plot: bool = False) -> Verdict:
    """The verdict on the scanned excursions: ok when none is past its rating (by more than the
    table's round-off tolerance)."""
    tol = ratings.tolerance_v
    over_dev: list[tuple[Excursion, list[Excursion]]] = []
    per_type: dict[str, Excursion] = {}
    for path in sorted(worst):
        exs = worst[path]
        w = min(exs, key=lambda e: e.margin)
        if w.model not in per_type or w.margin < per_type[w.model].margin:
            per_type[w.model] = w
        over = [e for e in exs if abs(e.v) > e.max_v + tol]
        if over:
            over.sort(key=lambda e: e.margin)
            over_dev.append((over[0], over[1:]))

    def where(e: Excursion) -> str:
        return f"at t = {_fmt_t(e.t)}" + (f" in plot {e.plot}" if multi_plot else "")

    details = []
    for e, more in over_dev:
        also = ("; also over its rating: " + ", ".join(f"{x.label()} {x.v:+.4f} V" for x in more)) if more else ""
        details.append(f"{e.device} {_short(e.model)}: |{e.label()}| = {abs(e.v):.4f} V > {e.max_v:g} V "
                       f"({e.label()} = {e.v:+.4f} V, margin {e.margin:+.4f} V) {where(e)}{also}")
    for model in sorted(per_type):
        e = per_type[model]
        details.append(f"worst {_short(model)}: {e.device} |{e.label()}| = {abs(e.v):.4f} V of {e.max_v:g} V "
                       f"(margin {e.margin:+.4f} V) {where(e)}")
    if unrated:
        details.append("not rated (not checked): " + ", ".join(f"{p} {_short(m)}" for p, m in unrated))
    ok = not over_dev
    w = min(per_type.values(), key=lambda e: e.margin) if per_type else None
    counts = {"devices": len(worst), "over rating": len(over_dev)}
    if unrated:
        counts["unrated"] = len(unrated)
    if w is not None:
        counts["worst"] = f"{w.device} {_short(w.model)} {w.label()} {w.v:+.4f} V, margin {w.margin:+.4f} V"
    figures = {_short(m): e.as_dict() for m, e in per_type.items()}
    figures["over"] = [e.as_dict() for e, _ in over_dev]
    figures["points"] = n_points
    return Verdict("soa", cell, ok, counts=counts, details=details, figures=figures)


def _cell_name(netlist: Path, dut) -> str:
    duts = _duts(dut)
    if duts:
        # the DUT's subcircuit, when every DUT instance is of one
        nl = parse_netlist(netlist)
        subs = set()
        for card in nl.top:
            tok = card.split()
            if tok[0] in duts:
                subs.add(_positional(tok[1:])[-1])
        if len(subs) == 1:
            return subs.pop()
        return ",".join(duts)
    return Path(netlist).stem


def soa_scan_plots(netlist: Path, plots: Sequence[RawPlot], dut: str | Sequence[str] | None = None,
                   ratings: Ratings | None = None, cell: str | None = None) -> Verdict:
    """The SOA verdict of the DUT over every transient plot of `plots` (raw plots already read, from
    one raw file with several plots or from several files); other plots (op, ac) are left."""
    elapsed = timed()
    ratings = ratings or load_ratings()
    devs, unrated = devices_of(netlist, dut, ratings)
    if not devs:
        raise FlowStepFailed(f"SOA scan: no rated device under {dut or 'the deck'} in {netlist}"
                             + (f" (unrated: {', '.join(m for _, m in unrated)})" if unrated else ""))
    worst = scan_plots(devs, list(plots), ratings)
    tran = _transient(plots)
    v = judge(cell or _cell_name(netlist, dut), worst, ratings, unrated,
              n_points=sum(len(p.scale) for p in tran), multi_plot=len(tran) > 1)
    v.wall = elapsed()
    return v


def soa_scan(netlist: Path, raw: Path, dut: str | Sequence[str] | None = None,
             ratings: Ratings | None = None, cell: str | None = None) -> Verdict:
    """The SOA verdict of the DUT (an instance path of the deck, e.g. `xdut`, or several; None: every
    device of the deck) over every transient plot of the ngspice raw file `raw`. `netlist` is the
    deck ngspice ran (or a netlist whose top level holds the DUT instance). Raises FlowStepFailed when
    the scan cannot see a device terminal."""
    return soa_scan_plots(netlist, read_raw(Path(raw)), dut, ratings, cell)


# ---------------------------------------------------------------------------------------------
# a verdict kept with a run's figures (JSON), and the verdicts of several runs as one


def as_record(v: Verdict) -> dict:
    """A verdict as a run's JSON keeps it."""
    return {"ok": v.ok, "cell": v.cell, "counts": v.as_json()["counts"], "details": list(v.details),
            "figures": v.figures, "wall": round(v.wall, 3)}


def merge(records: Sequence[tuple[str, dict]], cell: str) -> Verdict:
    """One verdict of several runs' SOA records ((run label, record) each): failed when any run's
    failed; each failing run's devices over their ratings in the details, labelled by run; the worst
    margin of each device type over all runs in the figures."""
    if not records:
        return Verdict("soa", cell, False, counts={"runs": 0}, details=["no run carries an SOA verdict"])
    details, per_type, over = [], {}, 0
    for label, rec in records:
        over += int(rec["counts"].get("over rating", 0))
        # the devices over their ratings; each run's own worst lines give way to the worst over all runs
        details += [f"[{label}] {d}" for d in rec["details"] if not d.startswith(("worst ", "not rated"))]
        for k, f in rec["figures"].items():
            if isinstance(f, dict) and "margin_v" in f:
                if k not in per_type or f["margin_v"] < per_type[k][1]["margin_v"]:
                    per_type[k] = (label, f)
    for k in sorted(per_type):
        label, f = per_type[k]
        details.append(f"worst {k}: {f['device']} |V_{f['pair'].upper()}| = {abs(f['v']):.4f} V of "
                       f"{f['max_v']:g} V (margin {f['margin_v']:+.4f} V) at t = {_fmt_t(f['t'])} [{label}]")
    ok = all(rec["ok"] for _, rec in records)
    counts = {"runs": len(records), "runs failed": sum(not r["ok"] for _, r in records), "over rating": over}
    if per_type:
        label, f = min(per_type.values(), key=lambda x: x[1]["margin_v"])
        counts["worst"] = (f"{f['device']} {_short(f['model'])} V_{f['pair'].upper()} {f['v']:+.4f} V, "
                           f"margin {f['margin_v']:+.4f} V [{label}]")
    return Verdict("soa", cell, ok, counts=counts, details=details,
                   figures={k: dict(f, run=label) for k, (label, f) in per_type.items()})
