"""One block through the flow, in one build folder:

    <dir>/<cell>.gds            layout (klayout.db over Magic's device generators)
    <dir>/gen/                  device GDS from Magic's generators
    <dir>/schematic/            xschem netlists (LVS and simulation)
    <dir>/drc/ lvs/ pex/        sign-off runs
    <dir>/sim/<netlist>_<corner>_<rc>_<temp>/   one ngspice run each (device corner, RC corner, C)
    <dir>/sim/results.json      figures of the last `sim`, read by `check`

Every step returns a Verdict and prints its one line; the CLI exits non-zero on a miss.
"""
from __future__ import annotations

import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import schematic
from .blocks import block_module, block_name
from .blocks.common import write_gds as write_block_gds
from .errors import NestedError
from .files import atomic_write
from .kit.models import check as check_condition
from .signoff.common import Verdict, timed
from .signoff.drc import drc as run_drc
from .signoff.geometry import geometry as run_geometry
from .signoff.lvs import lvs as run_lvs
from .signoff.pex import pex as run_pex
from .spec import load as load_spec
from .spec.gate import bench_conditions, gate


class Flow:
    def __init__(self, block: str, workdir: Path | str = ".", full: bool = False):
        """`full`: the benches at the spec's full form of conditions ([bench] conditions_full), not
        the short form CI runs."""
        self.cell = block_name(block)
        self.dir = Path(workdir).resolve()
        self.spec = load_spec(self.cell).full_form() if full else load_spec(self.cell)

    @property
    def gds_path(self) -> Path:
        return self.dir / f"{self.cell}.gds"

    @property
    def pex_netlist(self) -> Path:
        return self.dir / "pex" / f"{self.cell}.pex.spice"

    def _need_gds(self, gds: Path | None) -> Path:
        gds = Path(gds) if gds else self.gds_path
        if not gds.is_file():
            raise NestedError(f"{gds} does not exist: run `make gds` (nested gds {self.cell}) first")
        return gds

    def _forget_signoff(self) -> None:
        """A new layout of the folder: the verdicts saved for the earlier one and the datasheet that
        signed it off are gone before anything is drawn (none of them holds for the new GDS)."""
        (self.dir / "sim" / "datasheet.json").unlink(missing_ok=True)
        for p in (self.dir / "verdicts").glob("*.json"):
            p.unlink(missing_ok=True)

    def gds(self, faults=None, out: Path | None = None) -> Verdict:
        t = timed()
        if out is None or Path(out).resolve() == self.gds_path:
            self._forget_signoff()
        layout = block_module(self.cell, "layout")
        # a block whose planted faults are test patches takes no faults argument
        built = layout.build(self.dir / "gen") if faults is None else layout.build(self.dir / "gen", faults)
        out = Path(out) if out else self.gds_path
        write_block_gds(built, out)
        return Verdict("gds", self.cell, True, counts={"pins": len(built.pins), "devices": len(built.devices),
                                                       "faults": (faults.label() if faults else "none")},
                       details=[str(out)], wall=t())

    def drc(self, gds: Path | None = None, rundir: Path | None = None) -> Verdict:
        return run_drc(self._need_gds(gds), self.cell, rundir or self.dir / "drc", threads=1)

    def schematic_netlist(self, lvs: bool) -> Path:
        return schematic.netlist(self.cell, self.dir / "schematic", lvs=lvs)

    def lvs(self, gds: Path | None = None, rundir: Path | None = None, ref: Path | None = None) -> Verdict:
        """LVS of the GDS against the xschem netlist (or `ref`, a netlist given in its place); the
        layout's declared port order is the block's symbol's."""
        gds = self._need_gds(gds)
        ref = Path(ref) if ref else self.schematic_netlist(lvs=True)
        return run_lvs(gds, self.cell, ref, rundir or self.dir / "lvs", schematic.symbol_pins(self.cell))

    def pex(self, gds: Path | None = None, rundir: Path | None = None) -> tuple[Verdict, Path]:
        # the spec says whether the block's wires need their resistance ([bench] pex = "rc" or "c")
        rc = self.spec.bench.get("pex", "rc") == "rc"
        return run_pex(self._need_gds(gds), self.cell, rundir or self.dir / "pex", resistance=rc)

    def geometry(self, gds: Path | None = None) -> Verdict:
        return run_geometry(self._need_gds(gds), self.cell)

    def conditions(self) -> list[tuple[str, str, float]]:
        """(device corner, RC corner, temperature) of every bench run: the spec's [bench] conditions,
        each checked against the kit's names before anything runs."""
        conds = bench_conditions(self.spec)
        for c, rc, t in conds:
            check_condition(c, rc, t)
        return conds

    def signoff(self) -> tuple[dict, Path]:
        """gds, drc, lvs, pex and geometry of the folder's clean layout in turn: ({step: Verdict}, the
        extracted netlist)."""
        v = {"gds": self.gds()}
        v["drc"] = self.drc()
        v["lvs"] = self.lvs()
        v["pex"], pex = self.pex()
        v["geometry"] = self.geometry()
        return v, pex

    def sim_items(self, corners=None, netlists=None, extracted: Path | None = None) -> list[tuple]:
        """The bench runs `sim` makes: (netlist kind, netlist path, device corner, RC corner,
        temperature); `corners` keeps the conditions of those device corners only."""
        b = self.spec.bench
        known = sorted({c for c, _, _ in self.conditions()})
        corners = corners or known
        netlists = netlists or b["netlists"]
        bad = set(corners) - set(known)
        if bad:
            raise NestedError(f"unknown corner(s) {sorted(bad)}; the bench knows {known}")
        paths = {}
        if "schematic" in netlists:
            paths["schematic"] = self.schematic_netlist(lvs=False)
        if "extracted" in netlists:
            p = Path(extracted) if extracted else self.pex_netlist
            if not p.is_file():
                raise NestedError(f"{p} does not exist: run `make pex` first")
            paths["extracted"] = p
        return [(k, paths[k], c, rc, t) for k in netlists for c, rc, t in self.conditions() if c in corners]

    def sim_one(self, item: tuple, swap_phases: bool = False, rundir: Path | None = None) -> dict:
        """One bench run: ngspice's figures and the same figures from numpy, independently."""
        kind, path, corner, rc, temp = item
        bench = block_module(self.cell, "bench")
        opts = {"swap_phases": True} if swap_phases else {}
        fig = bench.run(path, corner, rc, temp, rundir or self.dir / "sim", netlist_kind=kind, **opts)
        ind = bench.measure_raw(fig["raw"])
        return {"netlist": kind, "corner": corner, "rc": rc, "temp": temp, "wall_s": round(fig["wall_s"], 2),
                "swap_phases": swap_phases, "bench": "tran",
                "figures": {r.name: fig[r.name] for r in self.spec.rows if r.name in fig},
                "numpy": {r.name: ind[r.name] for r in self.spec.rows if r.name in ind},
                **({"soa": fig["soa"]} if "soa" in fig else {}),   # the bench's SOA sign-off, if it runs one
                # a bench that measures more than its rows (rsc_stage: each mode's quantities and the
                # size model's prediction beside them) keeps it in the run's record
                **{k: fig[k] for k in ("modes", "prediction") if k in fig}}

    def sim(self, corners=None, netlists=None, jobs: int | None = None, extracted: Path | None = None) -> list[dict]:
        """Run the block's bench on each netlist kind at each corner and temperature of its spec."""
        items = self.sim_items(corners, netlists, extracted)
        # the figures and datasheet of an earlier `sim` are not this one's: gone before it runs, so a
        # run that stops leaves neither (results.json is written whole at the end)
        for p in ("results.json", "datasheet.json"):
            (self.dir / "sim" / p).unlink(missing_ok=True)
        jobs = jobs or max(1, min(len(os.sched_getaffinity(0)), len(items)))
        with ThreadPoolExecutor(max_workers=jobs) as ex:
            runs = list(ex.map(self.sim_one, items))
            if "mc" in self.spec.bench:
                runs += self.mc_runs(sorted({(k, str(p)) for k, p, *_ in items}), ex)
        atomic_write(self.dir / "sim" / "results.json", json.dumps({"block": self.cell, "runs": runs}, indent=1))
        return runs

    def mc_runs(self, netlists: list[tuple[str, str]], ex, rundir: Path | None = None,
                samples: int | None = None) -> list[dict]:
        """The block's mismatch Monte Carlo on each (kind, netlist), its chunks spread over the pool
        `ex`, each netlist's chunks gathered into one run of the spec gate."""
        bench = block_module(self.cell, "bench")
        mc = self.spec.bench["mc"]
        chunks = bench.mc_chunks(samples)
        jobs = [(k, Path(p), j, n) for k, p in netlists for j, n in chunks]
        parts = list(ex.map(lambda a: bench.run_mc_chunk(a[1], rundir or self.dir / "sim", a[2], a[3], a[0]), jobs))
        runs = []
        for k, _ in netlists:
            res = bench.mc_gather([pt for (kk, _, _, _), pt in zip(jobs, parts) if kk == k])
            runs.append({"netlist": k, "corner": mc["corner"], "rc": mc["rc"], "temp": mc["temp"], "bench": "mc",
                         "wall_s": round(res["wall_s"], 2), "figures": res["figures"], "numpy": res["numpy"],
                         "stats": res["stats"], "ramp_checks": res["ramp_checks"], "checks": res["checks"]})
        return runs

    def save_verdict(self, v: Verdict) -> None:
        """A step's verdict as JSON in <dir>/verdicts/, for the datasheet `check` writes."""
        atomic_write(self.dir / "verdicts" / f"{v.step}.json", json.dumps(v.as_json()))

    def write_datasheet(self) -> Path | None:
        """<dir>/sim/datasheet.json from the runs, the saved verdicts and the folder's GDS they signed
        off (its sha256 and layout figures); None before `sim`."""
        from .spec import datasheet
        res = self.dir / "sim" / "results.json"
        if not res.is_file():
            return None
        verdicts = self.saved_verdicts()
        sheet = datasheet.build(self.spec, json.loads(res.read_text())["runs"], verdicts,
                                gds=self._need_gds(None))
        return datasheet.write(sheet, self.dir / "sim" / "datasheet.json")

    def saved_verdicts(self) -> dict[str, Verdict]:
        """The verdicts the steps saved in <dir>/verdicts/ (step -> Verdict)."""
        verdicts = {}
        for p in sorted((self.dir / "verdicts").glob("*.json")):
            d = json.loads(p.read_text())
            verdicts[d["step"]] = Verdict(d["step"], self.cell, d["ok"], counts=d["counts"])
        return verdicts

    def record_evidence(self, spec_verdict: Verdict) -> None:
        """The run's evidence of this folder's flow (spec/evidence.py; nothing without NESTED_EVIDENCE):
        the block signed off when every step saved here and the spec gate passed, and every row's
        worst figure from the datasheet `check` wrote."""
        from .spec import evidence
        evidence.record_block(self.cell, {**self.saved_verdicts(), "spec": spec_verdict})
        sheet = self.dir / "sim" / "datasheet.json"
        if sheet.is_file():
            evidence.record_rows(self.cell, json.loads(sheet.read_text()))

    def check(self, runs: list[dict] | None = None) -> Verdict:
        if runs is None:
            res = self.dir / "sim" / "results.json"
            if not res.is_file():
                raise NestedError(f"{res} does not exist: run `make sim` first")
            runs = json.loads(res.read_text())["runs"]
        return gate(self.spec, runs)

