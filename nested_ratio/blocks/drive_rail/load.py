"""The stand-in load of the converter's gate drivers on vh and vrep, from the rsc sizing.

Every driver draws a charge from vh (and one from vrep) each switching cycle; the converter operates
`positions` switch positions a unit in a state (topology.network: every position the state closes in
some phase, static ones included; design.toml [demand] count) in `units` interleaved units, at that
state's f_SW (sizing: the chosen states, each with its division of the 20 MHz clock). The rail's
worst state is the one with the most driver-cycles a second, positions x units x f_SW; its load is
that rate times the charge a driver-cycle ([demand] for the provisional driver figures, [rated] for
the load the block is sized for).

The drivers switch at the converter's switching edges, which the clock plan (sizing.clock_plan) puts
half an input period apart at every division (both edges of the 20 MHz clock): the bench draws the
load in pulses at both edges of its own 20 MHz clock, each pulse carrying load / (2 f_in).
"""
from __future__ import annotations

import tempfile
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ...errors import NestedError

HERE = Path(__file__).resolve().parent
KINDS = ("demand", "rated")


def switch_charges(build: str, f: float) -> dict:
    """The switch position's measured charge a switching cycle from vh and vrep at `f`, from its
    committed datasheet (the catalog build `build`, signed off with its benches)."""
    import json
    from ...prims.catalog import DATASHEETS, builds
    b = builds().get(build)
    if b is None:
        raise NestedError(f"drive_rail design.toml: [demand] from_build {build!r} is not a catalog build")
    a = b["args"]
    tag = format(float(a["w"]), "g").replace(".", "p")
    path = DATASHEETS / f"switch_{a['dev']}_w{tag}_{a.get('kind', 'single')}.json"
    if not path.is_file():
        raise NestedError(f"drive_rail: no datasheet {path.name} for {build} (python -m nested_ratio.prims.catalog {build})")
    per = json.loads(path.read_text())["energy"]["per_cycle"]
    fig = per.get(format(float(f), "")) or per.get(str(float(f)))
    if fig is None:
        raise NestedError(f"drive_rail: {path.name} has no energy at {f:g} Hz (has {', '.join(per)})")
    return {"q_vh": fig["q_vh"], "q_refresh": fig["q_vrm"]}


def load_design(path: Path | None = None) -> dict:
    d = tomllib.loads((Path(path) if path else HERE / "design.toml").read_text())
    dem = d.get("demand", {})
    if "switch" in (dem.get("q_vh"), dem.get("q_refresh")):
        q = switch_charges(dem["from_build"], float(dem["f_measured"]))
        for key in ("q_vh", "q_refresh"):
            if dem.get(key) == "switch":
                dem[key] = q[key]
    for kind in KINDS:
        for key in ("q_vh", "q_refresh"):
            v = d.get(kind, {}).get(key)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not v >= 0:
                raise NestedError(f"drive_rail design.toml: [{kind}] {key} must be a charge >= 0 C, got {v!r}")
    if d["demand"].get("count") not in ("operated", "switching"):
        raise NestedError(f"drive_rail design.toml: [demand] count must be 'operated' or 'switching', "
                          f"got {d['demand'].get('count')!r}")
    return d


@dataclass(frozen=True)
class StateRate:
    index: int
    cr: str
    config: str
    f_sw: float
    operated: int         # positions a unit the state closes in some phase
    switching: int        # of them, the toggled ones
    units: int

    def rate(self, count: str) -> float:
        """Driver-cycles a second: positions (of `count`) x units x f_SW."""
        return getattr(self, count) * self.units * self.f_sw


def state_rates(sz) -> list[StateRate]:
    """Every chosen state of a sizing (blocks/rsc/sizing.Sizing) with its positions and f_SW."""
    from ..rsc.topology import network
    units = int(sz.design["topology"]["units"])
    out = []
    for s in sz.states:
        _, sws = network(s.config)
        out.append(StateRate(s.index, str(s.cr), s.config.name, float(s.f_sw), len(sws),
                             sum(1 for w in sws if len(w.phases) == 1), units))
    return out


def worst(rates: list[StateRate], count: str) -> StateRate:
    """The state with the most driver-cycles a second (the first of equals)."""
    if not rates:
        raise NestedError("the sizing chose no state")
    return max(rates, key=lambda r: (r.rate(count), -r.index))


def loads(rates: list[StateRate], design: dict | None = None) -> dict:
    """The bench's loads: {kind: {i_vh, i_rep} A} for demand and rated, the worst state and its rate."""
    d = design or load_design()
    count = d["demand"]["count"]
    w = worst(rates, count)
    rate = w.rate(count)
    out = {"state": w, "count": count, "rate": rate, "f_in": None}
    for kind in KINDS:
        out[kind] = {"i_vh": d[kind]["q_vh"] * rate, "i_rep": d[kind]["q_refresh"] * rate,
                     "q_vh": d[kind]["q_vh"], "q_refresh": d[kind]["q_refresh"]}
    return out


@lru_cache(maxsize=1)
def converter_sizing():
    """`nested size rsc` with the spec's operating range (the device figures measured now, in a
    folder of their own), the sizing whose states the load is taken from."""
    from ..rsc import sizing
    with tempfile.TemporaryDirectory(prefix="drive_rail_sizing_") as tmp:
        d = sizing.load_design()
        figures = sizing.measured_figures(Path(tmp), d)
        return sizing.size(sizing.load_from_spec(), d, *figures)


def bench_loads(sz=None) -> dict:
    """loads() of a sizing (default: converter_sizing()), with the converter's clock input."""
    sz = sz or converter_sizing()
    out = loads(state_rates(sz))
    out["f_in"] = float(sz.design["clock"]["f_in"])
    return out
