"""rsc_stage's measured losses: what the converter's loss model takes from the stage
(blocks/rsc/loss_model.py: the plates' and the junctions' terms; its drive term is the switch cells'
own, and this table's drive energy is its independent figure).

- The flying caps' parasitics, from the stage's extraction: every capacitance of each plate (c1t, c1b,
  c2t, c2b, named by labels on their buses) to a quiet net (a supply, T, B, M: held by a source or by
  CL) and to the other cap's plates. alpha is a bottom plate's capacitance to the substrate (vss) over
  the cap's C, the figure the flycap primitive reports; the loss takes every quiet net, not the
  substrate alone.
- Per mode, from the extracted bench at the typical condition (VIN of the bench, IL/8): the drive's
  energy a cycle, ((P_vh + P_vrep) / eta_rail + P_vdd_ctl + P_vin) / f_SW (the nine drivers, their
  level shifters, the NOC and its decoder, the rail's share), and the energy a cycle T and B give the
  stage with no load. That splits into the plates' share, sum C_ij (dV_i - dV_j)^2 over the parasitics
  above with dV the plates' swing between the phases (blocks/rsc/topology.py), and the rest: the
  switches' junctions and wells, and the drivers' lower plates, which charge from the switches'
  source nodes (analysis.md Sec. 6); the rest is taken to scale with the stage's span squared.

`python -m nested_ratio.blocks.rsc_stage.losses <block folder>` writes losses.json from a folder where
`make pex sim` ran; the committed losses.json beside this file is what `nested size` reads, and
tests/test_rsc_stage.py holds it against the one its own run makes.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from ...errors import FlowStepFailed, NestedError
from ..rsc import topology

HERE = Path(__file__).resolve().parent
COMMITTED = HERE / "losses.json"
QUIET = ("vss", "vh", "vrep", "vin", "vdd_ctl", "T", "B", "M")
SUBSTRATE = "vss"
CAPS = {"c1": ("c1t", "c1b"), "c2": ("c2t", "c2b")}      # cap -> (top, bottom): topology.CELL_CAPS
PLATES = tuple(n for tb in CAPS.values() for n in tb)
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6}
_NUM = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]?)")


def _farad(text: str) -> float:
    m = _NUM.match(text)
    if not m or m.group(2).lower() not in _SCALE:
        raise FlowStepFailed(f"not a capacitance: {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def parasitics(pex: Path) -> dict:
    """{"quiet": {plate: {net: F}}, "between": {"p|q": F}, "own": {cap: F}} of the extracted netlist's
    C cards: each plate's capacitance to every quiet net, between plates of different caps, and
    between a cap's own two plates beside its MiM devices (the edges' coupling: part of its C, not a
    loss)."""
    if tuple(CAPS.values()) != tuple(topology.CELL_CAPS.values()):
        raise NestedError("rsc_stage losses: the caps' plates are not the topology's")
    pairs: dict[frozenset, float] = {}
    for ln in Path(pex).read_text().splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0][0] in "Cc" and not f[0].startswith(("*", ".")):
            key = frozenset((f[1], f[2]))
            pairs[key] = pairs.get(key, 0.0) + _farad(f[3])
    nets = {n for k in pairs for n in k}
    missing = [p for p in PLATES if p not in nets]
    if missing:
        raise FlowStepFailed(f"{pex}: no net {missing} (the plates' buses carry their names as labels)")
    quiet = {p: {q: pairs.get(frozenset((p, q)), 0.0) for q in QUIET} for p in PLATES}
    own = {frozenset(tb) for tb in CAPS.values()}
    between = {}
    for i, p in enumerate(PLATES):
        for q in PLATES[i + 1:]:
            if frozenset((p, q)) not in own:
                between[f"{p}|{q}"] = pairs.get(frozenset((p, q)), 0.0)
    return {"quiet": quiet, "between": between,
            "own": {c: pairs.get(frozenset(tb), 0.0) for c, tb in CAPS.items()}}


def plate_energy(par: dict, dv: dict) -> float:
    """J a cycle: sum C_ij (dV_i - dV_j)^2 over the plates' parasitics, `dv` {plate: signed swing (V)
    between the phases}; a quiet net does not swing."""
    e = sum(c * dv[p] ** 2 for p, qs in par["quiet"].items() for c in qs.values())
    for k, c in par["between"].items():
        p, q = k.split("|")
        e += c * (dv[p] - dv[q]) ** 2
    return e


def stage_swings(config: "topology.Config", stage: int, vin: float) -> tuple[dict, float]:
    """({plate: signed swing (V) from phase 1 to phase 2}, the stage's span T - B (V)) of stage
    `stage` (1..3) of a configuration at VIN `vin`, from the topology's no-load voltages."""
    v1, v2 = config.node_voltages(1), config.node_voltages(2)
    t, b, _ = config.stage_terminals()[stage - 1]
    dv = {p: float(v1[f"s{stage}.{p}"] - v2[f"s{stage}.{p}"]) * vin for p in PLATES}
    dc = config.dc
    return dv, float(dc[t] - dc[b]) * vin


def bench_config(mode: str) -> "topology.Config":
    """The configuration whose stage 1 runs `mode` (the stage bench is stage 1: T on VIN, B on ground)."""
    return topology.Config(mode, "2:1", "2:1", "top", "series")


def from_run(run: dict, pex: Path, c_cap: float, vin: float, f_sw: float, eta_rail: float) -> dict:
    """The losses table from one extracted bench run (flow.sim_one's record with each mode's
    quantities) and the netlist it ran: `c_cap` one flying cap's MiM devices' C (F), `vin` the bench's T."""
    par = parasitics(pex)
    modes = {}
    for m, q in run["modes"].items():
        dv, span = stage_swings(bench_config(m), 1, vin)
        e_noload = q["p_noload"] / f_sw
        e_plates = plate_energy(par, dv)
        modes[m] = {"e_drive_j": ((q["p_vh"] + q["p_vrep"]) / eta_rail + q["p_ctl"] + q["p_vin"]) / f_sw,
                    "e_noload_j": e_noload, "e_plates_j": e_plates, "e_rest_j": e_noload - e_plates,
                    "span_v": span, "efficiency_pct": q["efficiency"], "p_out_w": q["p_out"], "p_in_w": q["p_in"]}
    # C of each cap as the flycap primitive measures it: its MiM devices and its plates' own coupling
    c = {cap: c_cap + par["own"][cap] for cap in CAPS}
    return {"source": "rsc_stage, extracted (C only), its bench at the typical condition (losses.py)",
            "condition": [run["corner"], run["rc"], float(run["temp"])], "vin_v": vin, "f_sw_hz": f_sw,
            "eta_rail": eta_rail, "c_cap_f": c,
            "alpha": {cap: par["quiet"][bot][SUBSTRATE] / c[cap] for cap, (_, bot) in CAPS.items()},
            "alpha_quiet": {cap: sum(par["quiet"][bot].values()) / c[cap] for cap, (_, bot) in CAPS.items()},
            "parasitics_f": par, "modes": modes}


def load(path: Path = COMMITTED) -> dict:
    if not Path(path).is_file():
        raise NestedError(f"{path} does not exist: the stage's measured losses are written by "
                          "`python -m nested_ratio.blocks.rsc_stage.losses <block folder>` after `make pex sim`")
    return json.loads(Path(path).read_text())


def stage_energy(losses: dict, config: "topology.Config", stage: int, vin: float) -> dict:
    """J a cycle of one unit's stage `stage` of `config` at `vin`: the drive (as measured), the plates
    (their parasitics and this stage's swings) and the rest (scaled by the span squared)."""
    m = config.modes[stage - 1]
    if m not in losses["modes"]:
        raise NestedError(f"no measured losses for mode {m!r}; the table holds {sorted(losses['modes'])}")
    lm = losses["modes"][m]
    dv, span = stage_swings(config, stage, vin)
    return {"drive": lm["e_drive_j"], "plates": plate_energy(losses["parasitics_f"], dv),
            "rest": lm["e_rest_j"] * (span / lm["span_v"]) ** 2}


def main(argv: list[str]) -> int:
    """Write <folder>/losses.json from <folder>/sim/results.json and <folder>/pex/rsc_stage.pex.spice."""
    from ...files import atomic_write
    from . import bench
    if len(argv) != 1:
        print("usage: python -m nested_ratio.blocks.rsc_stage.losses <block folder>", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    need = [folder / "sim" / "results.json", folder / "pex" / "rsc_stage.pex.spice"]
    missing = [str(p) for p in need if not p.is_file()]
    if missing:
        print(f"losses: {', '.join(missing)} missing: run `make pex sim` in {folder} first; nothing written",
              file=sys.stderr)
        return 2
    res = json.loads(need[0].read_text())["runs"]
    typ = tuple(bench.conditions()[0])
    run = next((r for r in res if r["netlist"] == "extracted" and (r["corner"], r["rc"], float(r["temp"])) == typ
                and "modes" in r), None)
    if run is None:
        print(f"losses: {folder}/sim/results.json holds no extracted run at {typ} with its modes; nothing written",
              file=sys.stderr)
        return 2
    out = table(run, folder / "pex" / "rsc_stage.pex.spice")
    atomic_write(folder / "losses.json", json.dumps(out, indent=1) + "\n")
    print(f"wrote {folder / 'losses.json'}")
    return 0


def table(run: dict, pex: Path) -> dict:
    """from_run with the bench's own VIN, f_SW, rail efficiency and the prediction's C of the stage."""
    from . import bench
    pred = next(iter(run["prediction"].values()))
    return from_run(run, pex, pred["c_stage"] / len(CAPS), float(bench.spec().bench["vin"]),
                    float(bench.spec().operating["f_sw"]), bench.converter()["eta_rail"])


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
