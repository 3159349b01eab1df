"""The flycap's "cap" step: its capacitance between top and bot from Magic's extraction, alpha and the
top plate's parasitic.

The capbank's bench, as it is (prims.capbank.capacitance): Magic extracts the flat cell with every
capacitance (cthresh 0) and the MiM devices; an AC bench with the kit's models puts each net, the
substrate too, on its own 0 V source and drives one at a time (capbank/bench.toml [cap]: tt, tt,
27 C, 1 MHz). C is the mutual capacitance between top and bot, the met4-over-met3 of the straps and
every other parasitic between them included; alpha is bot's mutual capacitance to the substrate over
C; the top plate's own to the substrate is printed beside (the met3 sheet shields most of it).

As in the capbank, Magic also counts the met4 top plate's overlap with the met3 sheet inside the capm
area beside the device (about 81 fF a 30 x 30 um unit, 0.325 pF of the 2 x 2's 7.60 pF); it is in C
as extracted, and tests/test_flycap.py splits C into the two when it checks the figure.

The step passes when the extraction holds one MiM device a unit, each W x L as drawn, all between top
and bot, and the matrix is reciprocal (figures_from_matrix stops otherwise); C and alpha are figures,
not gates.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from ...signoff.capx import extract_cap
from ...signoff.common import Verdict, timed
from ..capbank.capacitance import SUBSTRATE, cap_matrix, figures_from_matrix, parse_extracted, settings

GROUP = "c"     # the one capacitor, in the capbank's figures' terms


def cap_step(c, gds: Path, rundir: Path) -> Verdict:
    t = timed()
    rundir = Path(rundir).resolve()
    if rundir.exists():
        shutil.rmtree(rundir)
    top, bot = c.info["top_net"], c.info["bot_net"]
    net = extract_cap(gds, c.name, rundir)
    devs, cs = parse_extracted(net.read_text())
    w, l, n = c.info["w_um"], c.info["l_um"], c.info["units"]
    problems = []
    on = [d for d in devs if (d[0].lower(), d[1].lower()) == (top, bot)]
    if len(on) != n or len(devs) != n:
        problems.append(f"the extraction holds {len(devs)} MiM devices, {len(on)} of them from {top} to {bot}; "
                        f"{n} units asked")
    off = sorted({(dw, dl) for *_, dw, dl in devs if abs(dw - w) > 1e-6 or abs(dl - l) > 1e-6})
    if off:
        problems.append(f"extracted MiM sizes {off} differ from the drawn W={w:g} L={l:g} um")
    m = cap_matrix(net, c.name, rundir / "bench")
    g = figures_from_matrix(m, {GROUP: {"top": top, "bot": bot}})
    cap = g["c_pf"][GROUP]
    s = settings()
    fig = {"c_pf": cap, "c_per_unit_pf": float(f"{cap / n:.6g}"),
           "c_bot_sub_pf": g["c_bot_sub_pf"][GROUP], "c_top_sub_pf": g["c_top_sub_pf"][GROUP],
           "alpha_pct": g["alpha_pct"][GROUP],
           "top_over_bot_sub": float(f"{g['c_top_sub_pf'][GROUP] / g['c_bot_sub_pf'][GROUP]:.6g}")
           if g["c_bot_sub_pf"][GROUP] else None,
           "corner": s["corner"], "rc": s["rc"], "temp_c": s["temp_c"], "f_hz": s["f_hz"],
           "substrate_net": SUBSTRATE, "extracted_devices": len(devs), "extracted_c_cards": len(cs),
           "unit_um": [w, l], "units": n}
    ok = not problems and cap > 0
    counts = {"C": f"{cap:.4f} pF", "alpha": f"{fig['alpha_pct']:.3f} %",
              "top to substrate": f"{fig['c_top_sub_pf'] * 1e3:.2f} fF"}
    details = problems + [f"C(top, bot) = {cap:.5f} pF ({n} units, {fig['c_per_unit_pf']:.5f} pF a unit); bottom "
                          f"plate to substrate {fig['c_bot_sub_pf'] * 1e3:.2f} fF (alpha {fig['alpha_pct']:.3f} %); "
                          f"top plate to substrate {fig['c_top_sub_pf'] * 1e3:.2f} fF "
                          f"({s['corner']}/{s['rc']}, {s['temp_c']:g} C)"]
    v = Verdict("cap", c.name, ok, counts=counts, details=details, figures=fig)
    v.wall = t()
    return v
