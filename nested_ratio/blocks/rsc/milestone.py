"""milestone.md, rendered: the first milestone's prose (milestone.md.j2) filled from `nested size rsc`'s
own results, so that no figure in it is typed in.

    python -m nested_ratio.blocks.rsc.milestone [--check] [--dir RUNDIR]

measures the device figures with ngspice (as `nested size` does), sizes the converter for the spec's
operating range at the brief's R_S (`sizing.size`, the object `sizing.report` prints) and rewrites
milestone.md beside this file; `--check` writes nothing and exits 1 when the file differs.
tests/test_rsc_milestone.py renders it from the test session's sized result and requires the
committed file to equal the rendering.

Figures are rounded here as the text prints them; ranges over cases are taken over the cases the
sentence names. Figures of the ideal-switch bench (ideal.py) are not rendered (a batch of ngspice
runs); the template names the test that holds each.
"""
from __future__ import annotations

import argparse
import math
import sys
import tempfile
from fractions import Fraction as F
from pathlib import Path

import jinja2

from ...errors import NestedError
from ...kit.unit_figures import SETTINGS
from ...spec import load as load_spec
from . import sizing as S
from .topology import CELL_CAPS, enumerate_configs

HERE = Path(__file__).resolve().parent
TEMPLATE = "milestone.md.j2"
OUT = HERE / "milestone.md"

K_B = 1.380649e-23
# the temperature the switches' R_FSL is measured at (kit/unit_figures.toml [switch] temp_c): the
# thermal-noise floor sqrt(4 k T R_FSL) is taken there
T_K = 273.15 + SETTINGS["switch"]["temp_c"]
# the paper's two CR steps of 1/18 (its Table I: 1/2 to 5/9, 7/9 to 5/6) that the cell space fills
PAPER_GAPS = ((F(1, 2), F(5, 9)), (F(7, 9), F(5, 6)))
# TOOLNOTES.md, mismatch Monte Carlo: sigma(dVgs) of an nfet_01v8 pair at W, L (um)
PAIR_SIGMA = (6.0e-3, 2.0, 0.5)
COMPARATOR_INPUT = (4.0, 2.0)  # um, W and L of a comparator input device (hand choice)
BUDGET_LABELS = {"comparators": "comparators", "fsm": "FSM", "clock": "clock and phases",
                 "noc": "non-overlap generators", "drivers": "driver bias and level shifters"}
# the positions the stress rule makes thick-oxide, as the prose describes them
THICK_WHERE = {"mid_b3": "the static switch from stage 3's bottom to mid (the bottom bridge)",
               "gnd_b3": "the static switch from stage 3's bottom to GND"}
WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 8: "eight"}


def sig(x: float, n: int = 2) -> str:
    """x to n significant figures, printed plainly (135.7 -> 140, 2.064 -> 2.1, 18.96 -> 19.0 at n 3)."""
    if x == 0:
        return "0"
    x = round(x, n - 1 - math.floor(math.log10(abs(x))))
    return f"{x:.{max(0, n - 1 - math.floor(math.log10(abs(x))))}f}"


def fmt(x, spec: str) -> str:
    return format(x, spec)


def _verdict(ok: bool) -> str:
    return "confirmed" if ok else "**expected to miss**"


def facts(sz: S.Sizing, paper: dict) -> dict:
    """Every figure the template prints, in the units it prints them (not yet rounded)."""
    ld, design, fig = sz.load, sz.design, sz.figures
    spec = load_spec(S.BLOCK)
    sw, fc, topo, clk = design["switch"], design["flying_cap"], design["topology"], design["clock"]
    used = [p for p in sz.positions if p.used]
    space = topo["space"]
    cell_crs = sorted({c.cr for c, _ in sz.configs})
    paper_crs = {c.cr for c in enumerate_configs("paper")}
    r = {"ld": ld, "spec": {row.name: row for row in spec.rows}, "operating": spec.operating,
         "space": space, "pf": paper["figures"], "paper": paper}

    # the topology
    k = ld.il_max / ld.il_min
    step_v = ld.step_max * ld.vout
    r |= {"eq14_num": k * step_v, "eq14_den": k * ld.vin_max - ld.vin_min,
          "eq14_dcr": step_v / (ld.vin_max - ld.vin_min / k), "step_v": step_v,
          "paper_gaps": PAPER_GAPS, "paper_gap": max(b - a for a, b in PAPER_GAPS),
          "paper_has_half": F(1, 2) in paper_crs,
          "paper_miss_mv": -paper["eq14_best_margin_v"] * 1e3,
          "configs": len(sz.configs), "crs": len(cell_crs),
          "fills": [c for a, b in PAPER_GAPS for c in cell_crs if a < c < b],
          "below_half": sorted((c for c in cell_crs if S.eq2_cr_range(ld)[0] <= c < F(1, 2)), reverse=True)}

    # flying capacitance
    n_mim = round(sz.c_tot["nom"] / sz.c_mim["tt"])
    caps = len(CELL_CAPS) * topo["stages"] * topo["units"]
    r |= {"fc": fc, "topo": topo, "n_mim": n_mim, "caps_per_stage": len(CELL_CAPS),
          "c_tot_pf": {S.CASES[c][1]: sz.c_tot[c] * 1e12 for c in S.CASES}, "c_unit_pf": sz.c_mim["tt"] * 1e12,
          "c_stage_pf": sz.c_tot["nom"] / topo["stages"] * 1e12, "c_cap_unit_pf": sz.c_tot["nom"] / caps * 1e12,
          "mim_mm2": n_mim * fc["mim_w"] * fc["mim_l"] * 1e-6}

    # switches, each kind as drawn (sizing.measured_figures): one unit's device, nf fingers of w_finger
    units, corner = topo["units"], sw["sizing_corner"]
    nf, pf_ = fig["nfet_01v8"], fig["pfet_01v8"]
    dr = {k: S.drawn(fig, k) for k in fig}
    w_dev = {k: d["nf"] * d["w_finger_um"] for k, d in dr.items()}     # um, one unit's device
    w_opt = [S.w_opt(s.flow, sz.c_tot["nom"], nf[corner]["r_on_ohm_um"], nf["tt"]["c_g_f_per_um"],
                     sw["drive_vgs"], ld.il_max) for s in sz.states]
    thick = [p for p in used if p.device != "nfet_01v8"]
    if [p.name for p in thick] != list(THICK_WHERE):
        raise NestedError(f"the prose names {', '.join(THICK_WHERE)} as the only thick-oxide position(s); the "
                          f"sizing now gives {', '.join(p.name for p in thick) or 'none'}: revise {TEMPLATE}")
    r |= {"sw": sw, "r_on_table": [(k, dr[k], fig[k]["tt"]["r_on_ohm_um"] / 1e3, fig[k][corner]["r_on_ohm_um"] / 1e3)
                                   for k in fig],
          "pfet_width": w_dev["pfet_01v8"] / w_dev["nfet_01v8"],
          "pfet_charge": (w_dev["pfet_01v8"] * pf_["tt"]["c_g_f_per_um"]) / (w_dev["nfet_01v8"] * nf["tt"]["c_g_f_per_um"]),
          "n_pairs": sum(p.pair for p in used), "n_used": len(used),
          "w_single": units * w_dev["nfet_01v8"], "w_unit": w_dev["nfet_01v8"],
          "w_pair_device": units * w_dev[S.kind_name("nfet_01v8", 2)], "w_pair_unit": w_dev[S.kind_name("nfet_01v8", 2)],
          "r_on_case": sz.r_on, "r_on_nfet": {m: S.position_r_on(fig, "nfet_01v8", m, units) for m in ("tt", corner, "ff")},
          "w_total_mm": sum(p.w for p in used) / 1e3,
          "w_opt": (min(w_opt), max(w_opt)),
          "stress_thin": max(p.stress for p in used if p.device == "nfet_01v8"),
          "thick": thick, "thick_where": THICK_WHERE,
          "thick_frac": {t.name: F(t.stress / ld.vin_max).limit_denominator(54) for t in thick},
          "n_bootstrap": sum(p.bootstrap for p in used)}

    # states, clock, power
    div4 = [s for s in sz.states if s.division == 4]
    rs = [s.r_s(c) for s in sz.states for c in S.CASES]
    r |= {"states": sz.states, "keep_pct": (1 - S.KEEP) * 100, "div4": div4,
          "rs_nom": (min(s.r_s() for s in sz.states), max(s.r_s() for s in sz.states)), "rs_all": (min(rs), max(rs)),
          "f_in_mhz": clk["f_in"] / 1e6, "clock": {c["division"]: c for c in sz.clock},
          "spacing_ns": {round(c["spacing_s"] * 1e9, 6) for c in sz.clock}, "words": WORDS,
          "budget": [(BUDGET_LABELS[k_], v) for k_, v in design["power_budget"].items()],
          "ctrl_uw": sum(design["power_budget"].values()),
          "gate_uw": (min(p["gate"] for p in sz.power.values()) * 1e6, max(p["gate"] for p in sz.power.values()) * 1e6)}

    # row 1: the window
    gaps = S.window_gaps(sz.states, ld)
    ends = S.range_ends(sz)
    half = next(s for s in sz.states if s.cr == F(1, 2))
    r |= {"window_grid": S.WINDOW_GRID, "window_held": not any(gaps.values()), "ends": ends,
          "half_vout": half.vout(ld.vin_max, ld.il_min), "half_rs_kohm": (float(half.cr) * ld.vin_max - ld.hi) / ld.il_min / 1e3,
          "lowest_modes": "/".join(sz.states[0].config.modes)}

    # row 2: the steps, over all three cases
    ext = S.step_extremes(sz)
    step_lo, step_hi = min(a for a, _ in ext.values()), max(b for _, b in ext.values())
    r |= {"step_lo_mv": step_lo * 1e3, "step_hi_mv": step_hi * 1e3, "margin_mv": sz.margin * 1e3,
          "steps_ok": sz.margin > 0 and step_lo > spec.row("state_step").min and step_hi < spec.row("state_step").max}

    # rows 3 and 7: efficiency, with every measured loss (the headline of `nested size`), and the first
    # milestone's budget-only estimate beside it, labelled as what it is
    eta, si, vin, il = sz.efficiency_budget_only
    r |= {"eff": S.efficiency_headline(sz), "budget_only": S.BUDGET_ONLY,
          "eff_grid": S.EFFICIENCY_GRID, "eta_pct": eta * 100, "eta_state": si, "eta_vin": vin, "eta_il_ua": il * 1e6}

    # row 4: ripple
    rip = sorted(sz.ripple.values())
    r |= {"ripple_mv": (rip[0] * 1e3, rip[-1] * 1e3),
          "f_phases_mhz": sorted({c["f_sw"] * c["phases"] / 1e6 for c in sz.clock}), "cl_pf": spec.operating["cl"] * 1e12}

    # row 5: comparator offset (Pelgrom from the TOOLNOTES pair)
    sigma, w0, l0 = PAIR_SIGMA
    a_vt = sigma * math.sqrt(w0 * l0)                       # V um
    lim = spec.row("comparator_offset_3sigma").max
    w1, l1 = COMPARATOR_INPUT
    r |= {"pair_sigma_mv": sigma * 1e3, "pair_wl": (w0, l0), "a_vt_mv_um": a_vt * 1e3,
          "wl_min": (3 * a_vt / lim) ** 2, "cmp_wl": (w1, l1), "cmp_3sigma_mv": 3 * a_vt / math.sqrt(w1 * l1) * 1e3}
    r["cmp_ok"] = r["cmp_3sigma_mv"] * 1e-3 <= lim

    # row 6: load-step recovery
    rs_max = r["rs_all"][1]
    drop = (ld.il_max - ld.il_min) * rs_max
    moves = math.ceil(drop / step_lo)
    f_fsm = design["control"]["fsm_clock"]
    r |= {"fsm_mhz": f_fsm / 1e6, "dil_ua": (ld.il_max - ld.il_min) * 1e6, "rs_max": rs_max, "drop_mv": drop * 1e3,
          "moves": moves, "recovery_us": (moves + 1) / f_fsm * 1e6,
          "recovery_ok": (moves + 1) / f_fsm <= spec.row("load_step_recovery").max}

    # row 8: spot noise, the switches' thermal floor at the nominal case
    fsl = [s.r_fsl for s in sz.states]
    noise_lim = spec.row("vout_spot_noise").max
    fsl_needed = noise_lim ** 2 / (4 * K_B * T_K)
    width = max(fsl) / fsl_needed
    s_pk = sz.states[si - 1]
    p_in = float(s_pk.cr) * vin * il + sz.power[si]["gate"] * width + sz.power[si]["control"]
    r |= {"r_fsl": (min(fsl), max(fsl)), "floor_nv": [math.sqrt(4 * K_B * T_K * x) * 1e9 for x in (min(fsl), max(fsl))],
          "rs_paper": paper["inputs"]["rs"], "rs_ratio": ld.rs / paper["inputs"]["rs"],
          "load_ratio": paper["inputs"]["il"][1] / ld.il_max, "fsl_needed": fsl_needed, "width_factor": width,
          "noise_eta_cost": (eta - s_pk.vout(vin, il) * il / p_in) * 100,
          "noise_ok": math.sqrt(4 * K_B * T_K * min(fsl)) <= noise_lim}

    # the state list the state machine walks (state_list.py), beside the Eq. 14 table on the same grid
    from . import loss_model, state_list as SL
    sl = sz.state_list
    ref = SL.reference_points(design, ld)
    terms_hi = sl["terms"][f"{ref[1][0]:g}V_{ref[1][1] * 1e6:g}uA"]
    drive_share = [t["drive"] / t["p_in"] for t in terms_hi]
    r |= {"sl": sl, "sl_rows": list(zip(sl["rows"], sl["entries"])), "sl_grid": sl["grid"].shape,
          "sl_margin_mv": sl["margin"] * 1e3, "sl_mine": sl["list"], "sl_today": sl["eq14_table"],
          "sl_bound": sl["bound"], "sl_ends_mv": [x * 1e3 for x in sl["end_margins"]], "sl_ref": ref,
          "sl_divs": {d: sum(1 for s in sl["entries"] if s.division == d) for d in clk["divisions"]},
          "sl_drive_share": (min(drive_share), max(drive_share)), "sl_terms": loss_model.TERMS,
          "sl_control_uw": next(iter(terms_hi))["control"] * 1e6,
          "sl_configs_new": sorted({s.config.name for s in sl["entries"]} - {s.config.name for s in sz.states}),
          "sl_walk_ok": not sl["failures"], "sl_walk_today_ok": not sl["walk_failures_eq14_table"]}
    q_vh = [pt["q_vh"] for pts in loss_model.drive_charges()["points"].values() for pt in pts]
    q_gate = fig["nfet_01v8"]["tt"]["c_g_f_per_um"] * w_dev["nfet_01v8"] * sw["drive_vgs"]
    r |= {"q_vh_fc": (min(q_vh) * 1e15, max(q_vh) * 1e15), "q_ratio": min(q_vh) / q_gate}

    # the ideal-switch bench's conditions (its results are the tests' own)
    r["bench"] = design["bench"]
    return r


def env() -> jinja2.Environment:
    e = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                           keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    e.filters |= {"f": fmt, "sig": sig}
    e.globals |= {"verdict": _verdict, "CASES": S.CASES}
    return e


def render(sz: S.Sizing, paper: dict | None = None) -> str:
    """milestone.md's text for a sized converter (and the paper case, computed when not given)."""
    return env().get_template(TEMPLATE).render(**facts(sz, S.paper_case() if paper is None else paper))


def sized(rundir: Path) -> S.Sizing:
    """`nested size rsc` at the spec's operating range and the brief's R_S, device figures measured now."""
    design = S.load_design()
    return S.size(S.load_from_spec(), design, *S.measured_figures(rundir, design))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nested_ratio.blocks.rsc.milestone", description=__doc__.split("\n\n")[0])
    ap.add_argument("--check", action="store_true", help="write nothing; exit 1 when milestone.md differs")
    ap.add_argument("--dir", help="keep the ngspice runs here (default: a temporary folder)")
    a = ap.parse_args(argv)
    with tempfile.TemporaryDirectory() as tmp:
        text = render(sized(Path(a.dir) if a.dir else Path(tmp)))
    from ...files import write_or_check
    return write_or_check(OUT, text, a.check)


if __name__ == "__main__":
    sys.exit(main())
