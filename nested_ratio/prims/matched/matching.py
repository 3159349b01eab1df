"""The matching step of a primitive's sign-off: the Monte Carlo bench (mc.py) on the primitive's own
simulation netlist, held against Pelgrom's figure, and again at four times the unit area with the
same seed (W and L doubled): sigma must fall by the ratio the kit's model predicts."""
from __future__ import annotations

import dataclasses
from pathlib import Path

from ...signoff.common import Verdict, timed
from ..component import Component
from . import mc


def _scaled(c: Component, k: float) -> Component:
    """The same primitive with every unit's W and L times k (netlist only: the bench needs no layout)."""
    return dataclasses.replace(c, devices=[dataclasses.replace(d, w=d.w * k, l=d.l * k) for d in c.devices])


def _run(c: Component, n: int | None, seed: int | None, rundir: Path, k: float = 1.0) -> dict:
    kind, dev, w, l = c.info["kind"], c.info["device"], c.info["w_um"] * k, c.info["l_um"] * k
    if kind == "pair":
        # the bias point is the drawn pair's only (the 4x-area run is a figure of the mismatch law)
        return mc.run_pair_mc(c.netlist("sim", "pair_dut"), dev, w, l, c.info["m"], n, seed, rundir,
                              bias=(k == 1.0))
    u = c.info["units"]
    return mc.run_mirror_mc(c.netlist("sim", "mirror_dut"), dev, w, l, u["ref"], u["out"], n, seed, rundir)


def matching(c: Component, n: int | None, seed: int | None, rundir: Path) -> tuple[Verdict, dict]:
    t = timed()
    rundir = Path(rundir)
    unit = _run(c, n, seed, rundir / "unit")
    big = _run(_scaled(c, 2.0), unit["n"], unit["seed"], rundir / "unit_x4_area", k=2.0)
    quad = mc.quadrupling(unit, big)
    scale, shown = (1e3, "mV") if unit["unit"] == "V" else (1.0, "%")
    ok = unit["gate_pelgrom"]["ok"] and quad["gate"]["ok"]
    lo, hi = mc.pelgrom_bounds(unit["n"])
    counts = {"figure": unit["figure"], "sigma": f"{unit['sigma'] * scale:.3f} {shown}",
              "3 sigma": f"{unit['sigma_3'] * scale:.3f} {shown}",
              "Pelgrom": f"{unit['pelgrom'] * scale:.3f} {shown}",
              "MC/Pelgrom": f"{unit['ratio']:.3f} in [{lo:.3f}, {hi:.3f}]",
              "N": unit["n"], "seed": unit["seed"],
              "sigma/sigma(4x area)": f"{quad['ratio']:.3f} (kit {quad['predicted']:.3f}, plain 2)"}
    b = unit["bias"]
    if "v_gs_v" in b:
        counts["bias"] = f"V_GS {b['v_gs_v']:.4f} V, gm/ID {b['gm_id_per_v']:.2f} /V at {b['i_side_a'] * 1e6:g} uA a side"
    details = [unit["gate_pelgrom"]["text"], quad["gate"]["text"]]
    sheet = {k: v for k, v in unit.items() if k not in ("samples", "rundir", "wall_s")}
    sheet["quadrupling"] = {k: v for k, v in quad.items()}
    sheet["sigma_4x_area"] = big["sigma"]
    sheet["sigma_3_4x_area"] = big["sigma_3"]
    v = Verdict("mc", c.name, ok, counts=counts, details=details, figures=sheet)
    v.wall = t()
    return v, sheet
