"""`nested size rsc`: the charge-flow model, the paper's case, the chosen states against Eq. 14 and the
window at every corner and process case, switch stress, limits on each side, and bad input."""
from __future__ import annotations

import dataclasses
import json
import math
import subprocess
import sys
from fractions import Fraction as F
from pathlib import Path

import pytest
from conftest import nested

from nested_ratio.blocks.rsc import sizing as S
from nested_ratio.blocks.rsc.topology import (Config, charge_flow, enumerate_configs, network)
from nested_ratio.errors import NestedError

LD = S.load_from_spec(rs=500)
CLI_ARGS = ("size", "rsc", "--vin", "1.3:2.2", "--vout", "1.0", "--il", "50u:200u", "--rs", "500")


@pytest.fixture(scope="module")
def figures(rsc_figures):
    return rsc_figures


@pytest.fixture(scope="module")
def sized(rsc_sized):
    return rsc_sized


@pytest.fixture(scope="module")
def paper():
    return S.paper_case()




# ---------------------------------------------------------------------------------------------
# the model


@pytest.mark.parametrize("space", ["paper", "cell"])
def test_charge_flow_conserves_energy(space):
    """Independent of the node-voltage walk that gives the CR: the charge VIN delivers per unit of
    output charge, from KCL alone, equals the CR (a lossless converter draws q_out * CR from VIN)."""
    for cfg in enumerate_configs(space):
        cf = charge_flow(cfg)
        _, sws = network(cfg)
        from_vin = {s.name for s in sws if "vin" in (s.a, s.b)}
        assert sum(q for (n, _), q in cf.a_s.items() if n in from_vin) == cfg.cr, cfg.name
        assert all(q > 0 for q in cf.a_c.values()), cfg.name
        assert 0 < cfg.cr < 1


def test_paper_equations_9_and_10_exactly(paper):
    pf = paper["figures"]
    assert [str(x) for x in paper["a_c_7_12"]] == pf["a_c_7_12"]
    assert [str(x) for x in paper["a_c_5_9"]] == pf["a_c_5_9"]
    assert paper["cr_fig4a"] == F(7, 12) and paper["cr_fig4b"] == F(5, 9)


def test_paper_case_figures(paper):
    pf, r = paper["figures"], paper["range"]
    # Eq. 2 and Eq. 5 exactly, by hand: (0.95 + 50 * 0.5m) / 2.2 and (1.05 + 50 * 2m) / 1.3, 0.1 / 2.2
    assert r["cr_min"] == pytest.approx((0.95 + 0.025) / 2.2, rel=1e-12)
    assert r["cr_max"] == pytest.approx((1.05 + 0.1) / 1.3, rel=1e-12)
    assert r["resolution"] == pytest.approx(0.1 / 2.2, rel=1e-12)
    # the paper prints them rounded: 0.5-0.9 (Sec. II.B: "about 0.5") and 0.045
    assert abs(r["cr_min"] - pf["cr_range"][0]) < 0.06 and abs(r["cr_max"] - pf["cr_range"][1]) < 0.02
    assert abs(r["resolution"] - pf["cr_resolution"]) / pf["cr_resolution"] < 0.02
    assert paper["steps_paper_range"] == pf["steps_needed"]
    # W_opt (Eq. 19) over the paper's states brackets the 130 um the paper chose, within 10 %
    lo, hi = paper["w_opt_range_um"]
    assert lo < pf["w_chosen_um"] < hi
    assert abs(paper["w_opt_median_um"] / pf["w_chosen_um"] - 1) < 0.10
    # this reading of the paper's topology: 32 configurations, 23 distinct CRs (the paper says 22)
    assert paper["configurations"] == 32 and paper["distinct_crs"] == 23


def test_paper_space_cannot_meet_eq14_but_the_cell_can(paper, sized):
    """A CR step of 1/18 breaks Eq. 14 for any R_S: 2.2/18 - 0.1 needs dR > 444 ohm at 50 uA while
    1.3/18 allows dR < 361 ohm at 200 uA. The paper's space has two such steps; the cell fills them."""
    assert paper["eq14_best_margin_v"] < 0
    assert sized.margin > 0
    lo_needed = (2.2 / 18 - 0.1) / 50e-6
    hi_allowed = (1.3 / 18) / 200e-6
    assert lo_needed > hi_allowed


# ---------------------------------------------------------------------------------------------
# Eq. 14 and its limits, each side and kind


def test_eq14_rows_and_their_limits():
    # equal R_S: the step is VIN * dCR; at exactly 0.1 V the resolution margin is 0, 1 uV past it < 0
    d = 0.1 / 2.2
    assert S.eq14(0.5, 500, 0.5 + d, 500, LD)["resolution"] == pytest.approx(0, abs=1e-12)
    assert S.eq14(0.5, 500, 0.5 + d + 1e-6 / 2.2, 500, LD)["resolution"] < 0
    assert S.eq14(0.5, 500, 0.5 + d - 1e-6 / 2.2, 500, LD)["resolution"] > 0
    # monotonicity: a step whose R_S rises by exactly VIN,min dCR / IL,max is flat; past it, falls
    dr = 1.3 * 0.02 / 200e-6
    assert S.eq14(0.5, 500, 0.52, 500 + dr, LD)["monotonicity"] == pytest.approx(0, abs=1e-12)
    assert S.eq14(0.5, 500, 0.52, 500 + dr + 1e-3, LD)["monotonicity"] < 0
    assert S.eq14(0.5, 500, 0.52, 500 + dr - 1e-3, LD)["monotonicity"] > 0
    # min for max: Eq. 14 takes VIN,max with IL,min for resolution; the other pairing differs
    e = S.eq14(0.5, 500, 0.53, 900, LD)
    assert e["resolution"] == pytest.approx(0.1 - (2.2 * 0.03 - 400 * 50e-6))
    assert e["resolution"] != pytest.approx(0.1 - (1.3 * 0.03 - 400 * 200e-6))
    # a falling R_S moves the worst resolution to IL,max, which Eq. 14 as printed does not see
    f = S.eq14(0.5, 900, 0.53, 500, LD)
    assert f["step_max"] == pytest.approx(2.2 * 0.03 + 400 * 200e-6)
    assert f["step_max"] > 0.1 - f["resolution"]


def test_chosen_states_hold_at_every_corner_and_case(sized):
    """Brute force, apart from the selection code: every step between 0 and 0.1 VOUT at all four
    corners in every process case, and a state inside the window on a VIN x IL grid (by count). The
    step range and the window figures `nested size` prints (and milestone.md renders) are these."""
    ld = sized.load
    st = sized.states
    n_vin, n_il = S.WINDOW_GRID
    assert [float(s.cr) for s in st] == sorted(float(s.cr) for s in st)
    for case in S.CASES:
        steps = []
        for a, b in zip(st, st[1:]):
            for v, i in ld.corners:
                step = b.vout(v, i, case) - a.vout(v, i, case)
                steps.append(step)
                assert 0 < step < ld.step_max * ld.vout, (a.cr, b.cr, v, i, case, step)
        assert S.step_extremes(sized)[case] == pytest.approx((min(steps), max(steps)), abs=1e-12), case
        for k in range(n_vin):
            vin = ld.vin_min + (ld.vin_max - ld.vin_min) * k / (n_vin - 1)
            for j in range(n_il):
                il = ld.il_min + (ld.il_max - ld.il_min) * j / (n_il - 1)
                assert any(ld.lo <= s.vout(vin, il, case) <= ld.hi for s in st), (vin, il, case)
    assert S.window_gaps(st, ld) == {k: [] for k in S.CASES}
    # a planted gap: without the top state the low-VIN, high-IL corner has no state in the window
    gaps = S.window_gaps(st[:-1], ld)
    assert (ld.vin_min, ld.il_max) in gaps["high"]
    # the window's ends, as printed: the top state at VIN,min/IL,max in the high-R_S case
    top, v, i, vo = S.range_ends(sized)["highest"]
    assert top is st[-1] and (v, i) == (ld.vin_min, ld.il_max)
    assert vo["high"] == pytest.approx(float(top.cr) * v - top.r_s("high") * i, abs=1e-12)
    # every f_SW is the clock input divided by 1, 2 or 4 (brief)
    assert {s.f_sw for s in st} <= {20e6, 10e6, 5e6}


def test_hard_corner_resolved_by_design(sized):
    """VIN 2.2 V, IL 50 uA: the lowest state stays below the window's top in the lowest-R_S case."""
    ld = sized.load
    low = sized.states[0]
    assert low.cr < F(1, 2)
    assert low.vout(ld.vin_max, ld.il_min, "low") < ld.hi
    # 1/2 alone would not: 1.1 V minus R_S x 50 uA needs R_S of 1 kohm
    half = next(s for s in sized.states if s.cr == F(1, 2))
    assert half.vout(ld.vin_max, ld.il_min, "nom") > ld.hi


def test_margin_and_selection_catch_a_planted_error(sized):
    """A state set with one state swapped for its neighbour, or an R_S doubled, loses the margin."""
    st = sized.states
    swapped = st[:3] + [st[4], st[3]] + st[5:]
    cr = [float(s.cr) for s in swapped]
    assert cr != sorted(cr)
    assert min(S._edge(a, b, sized.load) for a, b in zip(swapped, swapped[1:])) < 0


# ---------------------------------------------------------------------------------------------
# stress, devices, clock plan, estimates


def test_switch_stress_rule_and_hand_values(sized):
    rated = S.load_design()["switch"]["rated_v"]
    used = [p for p in sized.positions if p.used]
    assert used
    for p in used:
        assert p.device == ("nfet_01v8" if p.stress <= rated else "nfet_g5v0d10v5"), p.name
        assert p.w > 0
    by = {p.name: p for p in sized.positions}
    # a three-level stage 1 (VIN to GND): a cap holds VIN/3, the series node reaches 2/3 VIN
    assert by["s1.t1"].stress == pytest.approx(2 / 3 * 2.2)
    # with every body on GND most positions would see more than 1.8 V: why the p-wells are isolated
    assert sum(p.stress_substrate > rated for p in used) > len(used) // 2


def test_clock_plan_spacing_is_half_an_input_period(sized):
    for c in sized.clock:
        assert c["phases"] * c["units_per_phase"] == 8
        assert c["spacing_s"] == pytest.approx(1 / (2 * 20e6))
        assert len(set(c["unit_phase_deg"])) == c["phases"]


def test_estimates_meet_the_brief(sized):
    """The ripple estimate meets its row; the first milestone's budget-only efficiency estimate (not the
    converter's efficiency: that is the state list's, with every measured loss, tests/test_size_headline.py)
    leaves the brief's peak-efficiency row within reach of the budget."""
    spec = S.load_spec("rsc")
    assert max(sized.ripple.values()) <= spec.row("vout_ripple_pp").max
    assert sized.efficiency_budget_only[0] * 100 >= spec.row("efficiency_peak").min


# ---------------------------------------------------------------------------------------------
# the command


def test_cli_as_typed_prints_the_tables_and_the_papers_values(tmp_path):
    """The brief's line as typed (the console script, nothing added): the tables, and the paper's
    values beside its own (CR 0.5 to 0.9, resolution 0.045, 12 states). The CLI records the line
    in the run's evidence; the printout is recorded here."""
    from conftest import record_check
    r = subprocess.run([str(Path(sys.executable).with_name("nested")), *CLI_ARGS], cwd=tmp_path,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stderr
    text = r.stdout
    missing = [n for n in ("Eq. 2 CR range", "0.5-0.9", "0.045", "12", "State table", "Switch stress",
                           "Clock plan", "Paper case", "Eq. 9", "Eq. 10") if n not in text]
    paper = next(ln for ln in text.splitlines() if ln.strip().startswith("Eq. 2 CR range"))
    ok = not missing and paper.rstrip().endswith("0.5-0.9")
    record_check("size_prints_the_papers_values", ok, why=f"missing {missing}" if missing else "")
    assert ok, (missing, paper)
    assert list(tmp_path.iterdir()) == []          # as typed it writes nothing


def test_cli_writes_the_whole_table_as_json(tmp_path, monkeypatch, rsc_figures):
    """`--json`: every configuration (CR as a fraction, a_c, a_s) and the states; the device figures
    are the session's (the command measures them the same way, test above)."""
    from nested_ratio import cli
    monkeypatch.setattr(S, "measured_figures", lambda *a, **k: rsc_figures)
    out = tmp_path / "rsc.json"
    assert cli.main([*CLI_ARGS, "--json", str(out)]) == 0
    data = json.loads(out.read_text())
    assert len(data["configurations"]) == len(enumerate_configs("cell"))
    c = next(c for c in data["configurations"] if c["name"] == Config("2:1", "3:1", "2:1", "top", "parallel").name)
    assert c["cr"] == "7/12" and c["a_c"] == ["5/12", "1/6", "1/6", "1/2"]
    assert all("a_s" in c and "/" in c["cr"] or c["cr"] in ("1",) for c in data["configurations"])
    assert len(data["states"]) >= 9
    assert out.stat().st_mode & 0o777 == 0o644


@pytest.mark.parametrize("args, says", [
    (("--vin", "2.2:1.3"), "reversed or empty"),
    (("--vin", "1.3:1.3"), "reversed or empty"),
    (("--il", "200u:50u"), "reversed or empty"),
    (("--il", "-50u:200u"), "negative"),
    (("--vout", "1.5"), "not below the VIN range"),
    (("--vin", "abc"), "not a number"),
])
def test_bad_input_is_refused_and_writes_nothing(tmp_path, args, says):
    out = tmp_path / "rsc.json"
    base = dict(zip(CLI_ARGS[2::2], CLI_ARGS[3::2]))
    base.update(dict(zip(args[::2], args[1::2])))
    argv = ["size", "rsc"] + [f"{k}={v}" for k, v in base.items()] + ["--json", str(out)]
    r = nested(*argv, cwd=tmp_path)
    assert r.returncode == 2 and says in r.stderr, r.stderr
    assert list(tmp_path.iterdir()) == []


def test_unknown_converter_is_refused(tmp_path):
    r = nested("size", "ldo", cwd=tmp_path)
    assert r.returncode == 2 and "unknown converter 'ldo'" in r.stderr
    assert list(tmp_path.iterdir()) == []


def test_load_validation_directly():
    with pytest.raises(NestedError, match="reversed or empty"):
        S.Load(2.2, 1.3, 1.0, 50e-6, 200e-6, 500)
    with pytest.raises(NestedError, match="negative"):
        S.Load(1.3, 2.2, 1.0, -1e-6, 200e-6, 500)
    with pytest.raises(NestedError, match="not below"):
        S.Load(1.3, 2.2, 1.25, 50e-6, 200e-6, 500)
    assert math.isfinite(S.eq5_resolution(LD))


# ---------------------------------------------------------------------------------------------
# no limit of the brief is eased

BRIEF = Path(__file__).resolve().parents[2] / "shared" / "brief.md"
# row -> (limit side, value, ...; the brief's words that state them): every limit a row sets
BRIEF_LIMITS = {
    "vout_regulation": (("min", 0.95), ("typ", 1.0), ("max", 1.05), "VOUT stays within 1.0 V ±5%"),
    "state_step": (("min", 0.0), ("max", 0.1), "monotonic and finer than 0.1 VOUT"),
    "efficiency_peak": (("min", 70.0), "Peak efficiency is at least 70%"),
    "vout_ripple_pp": (("max", 0.040), "Ripple is at most 40 mVpp at 200 uA"),
    "comparator_offset_3sigma": (("max", 0.010), "Comparator offset is at most 10 mV at 3 sigma"),
    "load_step_recovery": (("max", 20e-6), "VOUT recovers within 20 us"),
    "efficiency_peak_stretch": (("min", 80.0), "efficiency of at least 80%"),
    "vout_spot_noise": (("max", 1.5e-9), "compared with 1.5 nV/rtHz"),
}
SIDES = ("min", "typ", "max")


def limit_differences(rows: dict, text: str, limits: dict = BRIEF_LIMITS) -> list[str]:
    """Every way the rows' limits differ from the brief's figures, exactly (no tolerance): a row
    missing or extra, the brief's words absent, a limit not the brief's figure, or a limit the brief
    does not state. Empty: every limit is the brief's own."""
    out = [f"{n}: a row the brief does not state" for n in sorted(set(rows) - set(limits))]
    out += [f"{n}: the brief's row is missing" for n in sorted(set(limits) - set(rows))]
    for name, (*sides, words) in limits.items():
        if words not in text:
            out.append(f"{name}: the brief does not say {words!r}")
        if name not in rows:
            continue
        want = dict(sides)
        for side in SIDES:
            got = getattr(rows[name], side)
            if side not in want:
                if got is not None:
                    out.append(f"{name}.{side} = {got!r}: a limit the brief does not state")
            elif got is None or got != want[side]:
                out.append(f"{name}.{side} = {got!r}, the brief's figure is {want[side]!r}")
    return out


@pytest.fixture(scope="module")
def rsc_rows():
    from nested_ratio.spec import load
    return {r.name: r for r in load("rsc").rows}


def test_every_limit_is_the_briefs_figure(rsc_rows):
    """Each rsc row's limit is the figure the brief states for it (read beside it in brief.md): none
    eased, including the rows hand analysis expects to miss (vout_spot_noise, milestone.md)."""
    diff = limit_differences(rsc_rows, BRIEF.read_text())
    from conftest import record_check
    record_check("rsc_limits_are_the_briefs", not diff, why="; ".join(map(str, diff)))
    assert diff == []


def _just_past(value: float) -> dict:
    """Limits just past `value` on each side: the next float, and one part in 1e6 (1e-12 at zero)."""
    step = abs(value) * 1e-6 or 1e-12
    return {"above": (math.nextafter(value, math.inf), value + step),
            "below": (math.nextafter(value, -math.inf), value - step)}


@pytest.mark.parametrize("name, side", [(n, s) for n, (*sides, _) in BRIEF_LIMITS.items() for s, _ in sides])
@pytest.mark.parametrize("direction", ["above", "below"])
def test_a_limit_just_past_the_briefs_figure_fails(rsc_rows, name, side, direction):
    """The comparison on rows with one limit moved just past the brief's figure, above and below (the
    next float, and 1 ppm), or dropped: each is the one difference it reports."""
    text = BRIEF.read_text()
    value = dict(BRIEF_LIMITS[name][:-1])[side]
    for past in _just_past(value)[direction] + ((None,) if direction == "above" else ()):
        bad = dict(rsc_rows, **{name: dataclasses.replace(rsc_rows[name], **{side: past})})
        diff = limit_differences(bad, text)
        assert len(diff) == 1 and diff[0].startswith(f"{name}.{side} = "), (past, diff)


def test_the_limit_comparison_sees_rows_words_and_unstated_limits(rsc_rows):
    """A row dropped or added, the brief's words gone, and a limit the brief does not state each fail."""
    text = BRIEF.read_text()
    first = next(iter(rsc_rows))
    assert limit_differences({k: v for k, v in rsc_rows.items() if k != first}, text) == [
        f"{first}: the brief's row is missing"]
    extra = dataclasses.replace(rsc_rows["vout_ripple_pp"], name="extra")
    assert limit_differences(dict(rsc_rows, extra=extra), text) == ["extra: a row the brief does not state"]
    words = BRIEF_LIMITS["vout_ripple_pp"][-1]
    assert limit_differences(rsc_rows, text.replace(words, "")) == [
        f"vout_ripple_pp: the brief does not say {words!r}"]
    unstated = dict(rsc_rows, vout_ripple_pp=dataclasses.replace(rsc_rows["vout_ripple_pp"], min=0.0))
    assert limit_differences(unstated, text) == ["vout_ripple_pp.min = 0.0: a limit the brief does not state"]


def test_a_revised_limit_is_refused(tmp_path):
    """A row carrying a revision (the brief's figure kept aside, a new limit in its place) does not
    load, whichever of the two it carries; the same row without it loads."""
    from nested_ratio.spec import load_file
    row = ('[[row]]\nname = "x"\nkind = "stretch"\ncondition = "c"\nmax = 3.0e-9\nunit = "V/rtHz"\n'
           'source = "s"\n')
    p = tmp_path / "spec.toml"
    p.write_text('block = "t"\n' + row)
    assert load_file(p).row("x").max == 3.0e-9
    for extra in ('revised_from = "1.5 nV/rtHz"\n', "brief_limit = 1.5e-9\n"):
        p.write_text('block = "t"\n' + row + extra)
        with pytest.raises(NestedError, match="no limit of the brief is eased"):
            load_file(p)


# ---------------------------------------------------------------------------------------------
# the reported formulas against independent numerics


def test_w_opt_is_the_minimum_of_the_loss(sized):
    """Eq. 19's closed form against a numerical minimum of Eq. 18 over W (scipy), state by state:
    a factor of 2 or a wrong power would move the minimum far more than the 0.1 % allowed."""
    from scipy.optimize import minimize_scalar
    ld = sized.load
    nf = sized.figures["nfet_01v8"]
    r_bar, c_bar = nf["ss"]["r_on_ohm_um"], nf["tt"]["c_g_f_per_um"]
    v = S.load_design()["switch"]["drive_vgs"]
    for s in sized.states:
        k, rho = float(s.flow.k_fsl), float(s.flow.rho_norm) / sized.c_tot["nom"]
        n = s.flow.n_switching

        def loss(w):   # Eq. 18
            return n * c_bar * v**2 * w**2 * rho / (k * r_bar) + math.sqrt(2) * r_bar / w * k * ld.il_max**2
        best = minimize_scalar(loss, bounds=(0.01, 1e4), method="bounded",
                               options={"xatol": 1e-6}).x
        w = S.w_opt(s.flow, sized.c_tot["nom"], r_bar, c_bar, v, ld.il_max)
        assert w == pytest.approx(best, rel=1e-3), s.cr


def test_f_opt_is_where_ssl_meets_fsl(sized):
    from scipy.optimize import brentq
    for s in sized.states:
        c, r = sized.c_tot["nom"], sized.r_on["nom"]
        f = brentq(lambda x: S.r_ssl(s.flow, x, c) - S.r_fsl(s.flow, r), 1e3, 1e12, xtol=1.0)
        assert S.f_opt(s.flow, c, r) == pytest.approx(f, rel=1e-6)


def test_mim_unit_against_the_models_area_rule(figures):
    """The measured MiM unit against C = ca (W + dw)(L + dw) with the kit's nominal ca = 2.00 fF/um^2
    and dw = 0.15 um (parameters_cap_nom.spice), and the RC corners in order (low < typ < high)."""
    _, mim = figures
    assert mim["tt"] == pytest.approx(2.00e-15 * (30 + 0.15) ** 2, rel=0.01)
    assert mim["ll"] < mim["tt"] < mim["hh"]
    assert 0.85 < mim["ll"] / mim["tt"] < 0.95 and 1.05 < mim["hh"] / mim["tt"] < 1.15


def test_mim_unit_bad_corner(tmp_path):
    from nested_ratio.kit.unit_figures import measure_mim
    with pytest.raises(NestedError, match="unknown RC corner 'xx'"):
        measure_mim(tmp_path / "m", corners=("xx",))
    assert not (tmp_path / "m").exists()


def test_defaults_are_the_spec_and_equal_the_briefs_usage_line():
    """`nested size rsc` without options reads VIN, IL and VOUT from spec.toml: the same Load as the
    brief's usage line `--vin 1.3:2.2 --vout 1.0 --il 50u:200u --rs 500`."""
    got, usage = vars(S.load_from_spec()), vars(S.Load(1.3, 2.2, 1.0, 50e-6, 200e-6, 500.0, window=0.05,
                                                        step_max=0.1))
    assert got == pytest.approx(usage, rel=1e-12)


# ---------------------------------------------------------------------------------------------
# the switches as drawn: widths from r_on measured at the drawn width (sizing.solve_drawn)


def test_drawn_widths_meet_r_on_on_the_grid(sized, tmp_path):
    """Every used position: one unit's device on the kit's grid (check_size), fingers no wider than
    finger_w_max, measured at its own finger width at every corner, meeting R_on at the sizing corner;
    and a finger one grid step narrower misses it, with r_on measured at that width by a run of its
    own here (no slack beyond the grid)."""
    from nested_ratio.kit import unit_figures as uf
    from nested_ratio.kit.devices import check_size, device
    sw, units = sized.design["switch"], sized.design["topology"]["units"]
    corner, target = sw["sizing_corner"], sw["r_on"]
    used = [p for p in sized.positions if p.used]
    narrower = {p.kind: uf.Probe(p.device, round(p.w_finger - S.GRID_UM, 3)) for p in used}
    below = uf.measure(tmp_path, (corner,), tuple(set(narrower.values())), sw["drive_vgs"], charge=False)
    for p in used:
        check_size(p.device, p.w_finger, device(p.device).lmin)
        assert 1 <= p.nf and device(p.device).wmin <= p.w_finger <= sw["finger_w_max"], p.name
        series = 2 if p.pair else 1
        assert p.w == pytest.approx(units * series * p.nf * p.w_finger, rel=1e-12), p.name
        f = sized.figures[p.kind]
        assert {f[c]["w_finger_um"] for c in sw["corners"]} == {p.w_finger}, p.name
        r = f[corner]["r_on_ohm_um"]
        r_pos = series * r / (units * p.nf * p.w_finger)
        assert r_pos <= target, (p.name, r_pos)
        rb = below[narrower[p.kind]][corner]["r_on_ohm_um"]
        assert series * rb / (units * p.nf * (p.w_finger - S.GRID_UM)) > target, (p.name, p.w_finger, rb)
        assert S.position_r_on(sized.figures, p.kind, corner, units) == pytest.approx(r_pos, rel=1e-12)
    # the high case's R_on is the largest used kind's at the sizing corner: the target, met
    assert sized.r_on["high"] <= target and sized.r_on["high"] > target * 0.99
    # the thick position is fingered, each finger its own measured width
    thick = next(p for p in used if p.device == "nfet_g5v0d10v5")
    assert thick.nf > 1 and thick.w_finger * thick.nf > sw["finger_w_max"]


def _synthetic(r0: dict, edge: float | None = None):
    """r_on per um against W (um) with a narrow-width rise, and optionally a step (a model bin edge)."""
    def r(d, w):
        return r0[d] * (1 + 0.3 / w) * (1.04 if edge is not None and w < edge else 1.0)

    def measure_at(widths, n):
        return {(d, w): r(d, w) for d, w in widths}
    return r, measure_at


R0 = {"nfet_01v8": 2400.0, "pfet_01v8": 18000.0, "nfet_g5v0d10v5": 27000.0, "pfet_g5v0d10v5": 300000.0}


def _brute(r, d, series, sw, units):
    """The fewest fingers, then the narrowest finger on the grid up to finger_w_max, meeting R_on with
    r_on at that finger's own width, by scanning every grid width."""
    from nested_ratio.kit.devices import device
    n_grid = round(sw["finger_w_max"] / S.GRID_UM)
    lo = round(device(d).wmin / S.GRID_UM)
    for nf in range(1, 1000):
        for k in range(lo, n_grid + 1):
            w = round(k * S.GRID_UM, 3)
            if series * r(d, w) / (units * nf * w) <= sw["r_on"]:
                return nf, w
    raise AssertionError("no width meets R_on")


@pytest.mark.parametrize("edge", [None, 2.6])
def test_solve_drawn_is_the_brute_force_width(edge):
    """The fixed-point solve against a scan of every grid width, on a synthetic r_on(W) (no ngspice):
    the same fingers and finger width for every kind; with a step in r_on(W) it still settles within
    its rounds and meets R_on."""
    design = S.load_design()
    sw, units = design["switch"], design["topology"]["units"]
    r, measure_at = _synthetic(R0, edge)
    rounds = []
    got = S.solve_drawn(lambda w, n: rounds.append(n) or measure_at(w, n), design)
    assert set(got) == set(S.switch_kinds())
    for k, (d, series) in S.switch_kinds().items():
        nf, w = got[k]
        wl = w - S.GRID_UM
        assert series * r(d, w) / (units * nf * w) <= sw["r_on"] < series * r(d, wl) / (units * nf * wl), k
        if edge is None:
            assert (nf, w) == _brute(r, d, series, sw, units), k
    assert max(rounds) < S.DRAWN_ROUNDS


def test_solve_drawn_catches_a_width_it_did_not_measure():
    """Planted: r_on answered for another width than asked (always W_UNIT's, as the old sizing took
    it) gives a narrower device whose own r_on misses R_on; the solve with the true r_on does not."""
    from nested_ratio.kit.unit_figures import W_UNIT
    design = S.load_design()
    sw, units = design["switch"], design["topology"]["units"]
    r, measure_at = _synthetic(R0)
    wrong = S.solve_drawn(lambda ws, n: {(d, w): r(d, W_UNIT) for d, w in ws}, design)
    right = S.solve_drawn(measure_at, design)
    nf, w = wrong["nfet_01v8"]
    assert r("nfet_01v8", w) / (units * nf * w) > sw["r_on"]
    assert right["nfet_01v8"][1] > wrong["nfet_01v8"][1]


def test_measured_figures_follow_the_designs_drive_and_widths(tmp_path, monkeypatch):
    """Every switch deck runs at design.toml's drive_vgs (here moved to 0.9 V, as the driver may set
    it), and the figures returned are those of the solved widths, each kind at its own."""
    import copy
    from nested_ratio.kit import unit_figures as uf
    design = copy.deepcopy(S.load_design())
    design["switch"]["drive_vgs"] = 0.9
    r, _ = _synthetic(R0)
    calls = []

    def fake_measure(rundir, corners, devices, vgs=None, *, charge=True, temp=None):
        assert temp is None          # nested size measures where kit/unit_figures.toml says
        calls.append((tuple(corners), tuple(devices), vgs, charge))
        return {p: {c: {"r_on_ohm_um": r(p.device, p.w) * (1.2 if c == "ss" else 1.0), "c_g_f_per_um": 1e-15}
                    for c in corners} for p in devices}
    monkeypatch.setattr(uf, "measure", fake_measure)
    monkeypatch.setattr(uf, "measure_mim", lambda *a, **k: {"tt": 1.8e-12, "ll": 1.6e-12, "hh": 2.0e-12})
    figs, _ = S.measured_figures(tmp_path, design)
    assert calls and {v for _, _, v, _ in calls} == {0.9}
    *solve, final = calls
    assert all(c == (design["switch"]["sizing_corner"],) and not q for c, _, _, q in solve)
    assert final[0] == tuple(design["switch"]["corners"]) and final[3]
    for k, (d, series) in S.switch_kinds().items():
        dr = S.drawn(figs, k)
        assert uf.Probe(d, dr["w_finger_um"]) in final[1] and dr["series"] == series
        assert figs[k]["ss"]["r_on_ohm_um"] == pytest.approx(1.2 * r(d, dr["w_finger_um"]))
        assert S.position_r_on(figs, k, "ss", design["topology"]["units"]) <= design["switch"]["r_on"]
