"""The Monte Carlo matching bench of the matched primitives, held against Pelgrom's figure of the kit.

The kit's matching constants are read back here independently (a regex on models_global.spice) and
must not be typed in the library. The bench runs (ngspice, the full combined library with its
mismatch section) are made once a module, in parallel, one folder and one ngspice thread a run:
an nfet_01v8 pair (W=2 L=0.5, m=4) twice with the same seed, the same pair at 2W x 2L, a pfet_01v8
1:4 mirror, and a 5-sample pair run whose samples are held against V(ga) - V(gb) read from the raw
file of an independent deck (written here, not through xschem) with the same seed.
"""
from __future__ import annotations

import math
import os
import re
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from conftest import REPORT
from nested_ratio.bench.ngspice import read_raw, run_deck
from nested_ratio.errors import FlowStepFailed, NestedError
from nested_ratio.kit import get_kit
from nested_ratio.kit import mismatch
from nested_ratio.kit.mismatch import size_factor, vt_mismatch_coefficient, vt_sigma_one_device
from nested_ratio.prims.matched import mc

DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5")
SEED = 4242
N = 200
N_SMALL = 5
PAIR = dict(dev="nfet_01v8", w=2.0, l=0.5, m=4)
MIRROR = dict(dev="pfet_01v8", w=2.0, l=0.5, r=1, o=4)
DUMMIES = 2
BENCH_TOML = Path(mc.__file__).with_name("bench.toml")


def _kit_file(name: str) -> Path:
    return get_kit().tech / "combined" / "continuous" / name


def _file_coefficient(dev: str) -> tuple[float, str]:
    """The matching constant as models_global.spice states it (value and its text), read here."""
    text = _kit_file("models_global.spice").read_text()
    m = re.search(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{dev}\s*=\s*([-+0-9.eE]+)", text, re.M)
    assert m, f"models_global.spice has no line for {dev}"
    return float(m.group(1)), m.group(1)


# ---------------------------------------------------------------------------------------------
# the kit's figures


@pytest.mark.parametrize("dev", DEVICES)
def test_coefficient_is_the_kits_and_not_typed(dev):
    value, text = _file_coefficient(dev)
    assert vt_mismatch_coefficient(dev) == value
    # nowhere typed in the library's modules: not as the file writes it nor as Python would
    sources = "".join(Path(m.__file__).read_text() for m in (mismatch, mc)) + BENCH_TOML.read_text()
    for form in {text, repr(value), f"{value:g}", f"{value:e}", f"{value:.3e}", f"{value * 1e3:g}e-3"}:
        assert form not in sources, f"{dev}'s matching constant {form} is typed in the library"


def test_size_factor_from_the_kits_expressions():
    # the mismatch term of these devices is added outside the kit's size factor: pure Pelgrom
    for dev in ("pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        for w, l in ((2.0, 0.5), (4.0, 1.0), (0.42, 0.5)):
            assert size_factor(dev, w, l) == pytest.approx(1.0, abs=1e-12)
            assert vt_sigma_one_device(dev, w, l) == pytest.approx(
                vt_mismatch_coefficient(dev) / math.sqrt(w * l), rel=1e-12)
    # nfet_01v8: the term sits inside the size factor, about 1.285 at W=2 L=0.5
    assert size_factor("nfet_01v8", 2.0, 0.5) == pytest.approx(1.285, abs=0.002)
    # a larger device is nearer pure Pelgrom
    assert 1.0 < size_factor("nfet_01v8", 4.0, 1.0) < size_factor("nfet_01v8", 2.0, 0.5)
    assert mc.predicted_quadrupling("pfet_01v8", 2.0, 0.5) == pytest.approx(2.0, rel=1e-12)


def test_kit_access_refuses_what_it_does_not_know():
    with pytest.raises(NestedError, match="unknown device"):
        vt_mismatch_coefficient("nfet_99v9")
    with pytest.raises(NestedError, match="not a MOS"):
        vt_sigma_one_device("cap_mim_m3_1", 2.0, 2.0)
    with pytest.raises(NestedError, match="positive"):
        vt_sigma_one_device("nfet_01v8", -2.0, 0.5)
    ev = mismatch._Evaluator({"x": "{2*y}", "y": "3"}, {"w": 2.0}, {}, 1.0)
    assert ev.expr("x + sqrt(w*8) + sw_vth0_corner + agauss(0,1.0,1)") == 6 + 4 + 0 + 1
    for bad in ("__import__('os').system('true')", "w.real", "[w]", "open('x')", "not_a_param * 2",
                "sw_mm_not_in_the_kit"):
        with pytest.raises(NestedError):
            ev.expr(bad)


# ---------------------------------------------------------------------------------------------
# the bench runs


def _independent_pair(rundir: Path, dut: str, n: int, seed: int) -> list[float]:
    """V(ga) - V(gb) of the same mismatch draws, from a deck written here and read from its raw file."""
    b = tomllib.loads(BENCH_TOML.read_text())
    d = b["device"][PAIR["dev"]]
    i_side = PAIR["m"] * d["i_unit"]          # an nfet: current into each diode-connected side
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "dut.spice").write_text(dut)
    deck = f"""* independent read-back of the pair's mismatch samples
x1 ga gb ga gb rail rail pair_dut
Ia 0 ga {i_side}
Ib 0 gb {i_side}
Vrail rail 0 {d['rail']}
.include dut.spice
.lib {get_kit().model_lib} {b['run']['corner']}
.temp {b['run']['temp_c']}
.control
set appendwrite
setseed {seed}
let k = 0
while k < {n}
  mc_source
  op
  write indep.raw
  destroy all
  let k = k + 1
end
quit
.endc
.end
"""
    res = run_deck(deck, rundir, "indep", expect_meas=[])
    plots = read_raw(res.raw)
    return [float(p["v(ga)"][0] - p["v(gb)"][0]) for p in plots]


def _device_op(rundir: Path) -> dict:
    """One unit of the pair on its own, diode-connected at the bench's unit current at the nominal
    corner (a deck written here, the kit's full library): the BSIM operating point's own V_GS, g_m,
    g_ds and I_D, read from the device instance."""
    b = tomllib.loads(BENCH_TOML.read_text())
    d = b["device"][PAIR["dev"]]
    w, l = PAIR["w"], PAIR["l"]
    inst = f"@m.xu.msky130_fd_pr__{PAIR['dev']}"
    deck = f"""* one unit of the pair, diode-connected at i_unit: its own operating point
.lib {get_kit().model_lib} {b['run']['nominal_corner']}
.temp {b['run']['temp_c']}
XU g g rail rail sky130_fd_pr__{PAIR['dev']} W={w} L={l} nf=1 ad={0.29 * w} as={0.29 * w} pd={2 * (w + 0.29)} ps={2 * (w + 0.29)} mult=1
Iu 0 g {d['i_unit']}
Vrail rail 0 {d['rail']}
.control
set numdgt=10
op
let gm = {inst}[gm]
let gds = {inst}[gds]
let id = {inst}[id]
let vgs = v(g) - v(rail)
echo devop $&gm $&gds $&id $&vgs
quit
.endc
.end
"""
    res = run_deck(deck, rundir, "device_op", expect_meas=[])
    m = re.search(r"^devop\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", res.log, re.M)
    assert m, res.log[-2000:]
    gm, gds, i_d, vgs = (float(x) for x in m.groups())
    return {"gm": gm, "gds": gds, "id": i_d, "vgs": vgs}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("matching_mc")
    dev, w, l, m = PAIR["dev"], PAIR["w"], PAIR["l"], PAIR["m"]
    pair = mc.dut_text("pair", dev, w, l, m, m, DUMMIES)
    pair_big = mc.dut_text("pair", dev, 2 * w, 2 * l, m, m, DUMMIES)
    md = MIRROR
    mirror = mc.dut_text("mirror", md["dev"], md["w"], md["l"], md["r"], md["o"], DUMMIES)
    jobs = {
        "pair": lambda: mc.run_pair_mc(pair, dev, w, l, m, N, SEED, base / "pair"),
        "pair_again": lambda: mc.run_pair_mc(pair, dev, w, l, m, N, SEED, base / "pair_again", bias=False),
        "pair_big": lambda: mc.run_pair_mc(pair_big, dev, 2 * w, 2 * l, m, N, SEED, base / "pair_big", bias=False),
        "mirror": lambda: mc.run_mirror_mc(mirror, md["dev"], md["w"], md["l"], md["r"], md["o"], N, SEED,
                                           base / "mirror"),
        "pair_small": lambda: mc.run_pair_mc(pair, dev, w, l, m, N_SMALL, SEED, base / "pair_small", bias=False),
        "independent": lambda: _independent_pair(base / "independent", pair, N_SMALL, SEED),
        "device_op": lambda: _device_op(base / "device_op"),
    }
    t0 = time.perf_counter()
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futures = {k: ex.submit(f) for k, f in jobs.items()}
        out = {k: f.result() for k, f in futures.items()}
    wall = time.perf_counter() - t0
    p, q, mi = out["pair"], mc.quadrupling(out["pair"], out["pair_big"]), out["mirror"]
    REPORT.append(f"matching MC (seed {SEED}, tt_mm, 27 C; {workers} parallel runs, {wall:.1f} s wall)")
    for r in (p, out["pair_big"]):
        REPORT.append(f"  pair {r['device']} W={r['w_um']:g} L={r['l_um']:g} m={r['m']} N={r['n']}: "
                      f"sigma {r['sigma'] * 1e3:.3f} mV (mean {r['mean'] * 1e3:+.3f} mV), Pelgrom "
                      f"{r['pelgrom'] * 1e3:.3f} mV (x{r['ratio']:.3f}), kit-size {r['kit_size_corrected'] * 1e3:.3f}"
                      f" mV (x{r['ratio_kit']:.3f}), {r['wall_s']:.1f} s")
    REPORT.append(f"  quadrupling: {q['gate']['text']}; over plain 2: {q['ratio_over_plain']:.3f}")
    REPORT.append(f"  mirror {mi['device']} {mi['r']}:{mi['o']} W={mi['w_um']:g} L={mi['l_um']:g} N={mi['n']}: "
                  f"sigma {mi['sigma']:.3f} % (mean {mi['mean']:+.3f} %), gm/ID {mi['gm_id_per_v']:.2f} /V, "
                  f"Pelgrom {mi['pelgrom']:.3f} % (x{mi['ratio']:.3f}), {mi['wall_s']:.1f} s")
    return out


def test_pair_sigma_within_gate_1(runs):
    r = runs["pair"]
    assert r["n"] == N and r["seed"] == SEED and len(r["samples"]) == N and r["unit"] == "V"
    ok, text = mc.gate_pelgrom(r["sigma"], r["pelgrom"], N)
    assert ok, text
    assert r["gate_pelgrom"] == {"ok": ok, "text": text}
    assert r["sigma"] == pytest.approx(np.std(r["samples"], ddof=1), rel=1e-12)
    # the kit-size-corrected figure predicts the MC sigma itself: within the 3-sigma sampling error
    # of a sigma from N samples (a factor 2, a variance for a sigma, min/max swapped would not be)
    assert abs(r["ratio_kit"] - 1) <= 3 / math.sqrt(2 * (N - 1)), r["ratio_kit"]
    # the pair's Pelgrom figure, recomputed from the kit file's own constant
    a, _ = _file_coefficient(PAIR["dev"])
    assert r["pelgrom"] == pytest.approx(a * math.sqrt(2 / (PAIR["m"] * PAIR["w"] * PAIR["l"])), rel=1e-12)


def test_pair_bias_against_the_devices_own_operating_point(runs):
    """The pair's bias (V_GS at its bench current, g_m/I_D from a 1 % current step) against one unit's
    own BSIM operating point at the same current: g_m / I_D of the device. The step measures
    d ln(I_D) / dV_GS of a diode, (g_m + g_ds) / I_D, over the step: within 3 % of g_m / I_D here,
    where a factor 2 (or a log10 for ln) is far outside."""
    b, op = runs["pair"]["bias"], runs["device_op"]
    d = tomllib.loads(BENCH_TOML.read_text())["device"][PAIR["dev"]]
    assert b["i_side_a"] == pytest.approx(PAIR["m"] * d["i_unit"], rel=1e-12)
    assert op["id"] == pytest.approx(d["i_unit"], rel=1e-6)       # the device carries the unit's current
    assert b["v_gs_v"] == pytest.approx(op["vgs"], abs=1e-5)        # each of m units at i_unit: the same V_GS
    want = op["gm"] / op["id"]
    assert b["gm_id_per_v"] == pytest.approx(want, rel=0.03), (b["gm_id_per_v"], want)
    assert b["gm_id_per_v"] == pytest.approx((op["gm"] + op["gds"]) / op["id"], rel=0.03)
    for wrong in (2 * want, want / 2, want / math.log(10)):
        assert abs(b["gm_id_per_v"] / wrong - 1) > 0.03
    assert mc.gm_id_from_step(0.01, 0.01 / want) == pytest.approx(want * math.log1p(0.01) / 0.01, rel=1e-12)
    with pytest.raises(FlowStepFailed):
        mc.gm_id_from_step(0.01, 0.0)
    REPORT.append(f"  pair bias: V_GS {b['v_gs_v']:.4f} V, g_m/I_D {b['gm_id_per_v']:.3f} /V (step) vs "
                  f"{want:.3f} /V (device op g_m/I_D), {(op['gm'] + op['gds']) / op['id']:.3f} /V ((g_m+g_ds)/I_D)")


def test_sigma_3_beside_sigma(runs):
    for k in ("pair", "mirror", "pair_big"):
        assert runs[k]["sigma_3"] == pytest.approx(3 * runs[k]["sigma"], rel=1e-15)
    assert "v_gs_v" not in runs["pair_big"]["bias"]          # no bias run asked for


def test_same_seed_same_samples(runs):
    assert runs["pair"]["samples"] == runs["pair_again"]["samples"]
    # and a shorter run with that seed draws the same first samples
    assert runs["pair_small"]["samples"] == runs["pair"]["samples"][:N_SMALL]


def test_quadrupling_gate_passes(runs):
    q = mc.quadrupling(runs["pair"], runs["pair_big"])
    assert q["gate"]["ok"], q["gate"]["text"]
    assert q["predicted"] == pytest.approx(
        2 * size_factor("nfet_01v8", 2.0, 0.5) / size_factor("nfet_01v8", 4.0, 1.0), rel=1e-12)
    assert q["plain_pelgrom"] == 2.0
    ok, _ = mc.gate_pelgrom(runs["pair_big"]["sigma"], runs["pair_big"]["pelgrom"], N)
    assert ok


def test_mirror_sigma_within_gate_1_and_gm_id_plausible(runs):
    r = runs["mirror"]
    assert r["unit"] == "%" and r["n"] == N and len(r["samples"]) == N
    assert 5.0 <= r["gm_id_per_v"] <= 30.0, r["gm_id_per_v"]
    ok, text = mc.gate_pelgrom(r["sigma"], r["pelgrom"], N)
    assert ok, text
    # pfet_01v8's mismatch term is pure Pelgrom: the kit-size figure is the Pelgrom one
    assert r["kit_size_corrected"] == pytest.approx(r["pelgrom"], rel=1e-12)
    a, _ = _file_coefficient(MIRROR["dev"])
    wl = MIRROR["w"] * MIRROR["l"]
    assert r["pelgrom"] == pytest.approx(
        100 * r["gm_id_per_v"] * a * math.sqrt(1 / (MIRROR["r"] * wl) + 1 / (MIRROR["o"] * wl)), rel=1e-12)


def test_samples_match_an_independent_read_back(runs):
    bench, ind = runs["pair_small"]["samples"], runs["independent"]
    assert len(ind) == N_SMALL
    # the bench prints 6 significant digits
    for b, i in zip(bench, ind):
        assert b == pytest.approx(i, rel=1e-5, abs=1e-9), (bench, ind)
    assert np.std(ind, ddof=1) > 0


def test_testbench_netlist_has_no_empty_dut(runs):
    text = (Path(runs["pair"]["rundir"]) / "pair_mc_tb.spice").read_text()
    assert re.search(r"^x1 ga gb ga gb rail rail pair_dut\s*$", text, re.M | re.I)
    assert not re.search(r"^\.subckt\s+pair_dut", text, re.M | re.I)   # the DUT comes from dut.spice
    text = (Path(runs["mirror"]["rundir"]) / "mc" / "mirror_mc_tb.spice").read_text()
    assert re.search(r"^x1 ref out rail rail mirror_dut\s*$", text, re.M | re.I)
    assert not re.search(r"^\.subckt\s+mirror_dut", text, re.M | re.I)


# ---------------------------------------------------------------------------------------------
# the gates' limits, on each side


@pytest.mark.parametrize("n", [10, 200, 1000])
def test_gate_pelgrom_limits(n):
    pel = 2.5e-3
    lo, hi = mc.pelgrom_bounds(n)
    assert lo == pytest.approx(1 - 3 / math.sqrt(2 * (n - 1)), rel=1e-15) and hi == 2.0
    assert mc.gate_pelgrom(pel * 2.0, pel, n)[0]
    assert not mc.gate_pelgrom(pel * 2.0 * (1 + 1e-3), pel, n)[0]
    assert mc.gate_pelgrom(pel * lo, pel, n)[0]
    assert not mc.gate_pelgrom(pel * lo * (1 - 1e-3), pel, n)[0]
    assert mc.gate_pelgrom(pel, pel, n)[0]
    # a variance taken for a sigma, a lost sqrt, zero
    assert not mc.gate_pelgrom(pel ** 2, pel, n)[0]
    assert not mc.gate_pelgrom(pel * 2 ** 0.5 * 2, pel, n)[0]
    assert not mc.gate_pelgrom(0.0, pel, n)[0]
    assert not mc.gate_pelgrom(float("nan"), pel, n)[0]
    assert not mc.gate_pelgrom(-pel, pel, n)[0]


@pytest.mark.parametrize("predicted", [2.0, mc.predicted_quadrupling("nfet_01v8", 2.0, 0.5)])
def test_gate_quadrupling_limits(predicted):
    big = 1.7e-3
    for f in (1.0, 0.9, 1.1):
        ok, text = mc.gate_quadrupling(big * predicted * f, big, predicted)
        assert ok, text
    for f in (0.9 * (1 - 1e-3), 1.1 * (1 + 1e-3)):
        ok, text = mc.gate_quadrupling(big * predicted * f, big, predicted)
        assert not ok, text
    assert not mc.gate_quadrupling(big * math.sqrt(predicted), big, predicted)[0]   # a lost square
    assert not mc.gate_quadrupling(big, 0.0, predicted)[0]


# ---------------------------------------------------------------------------------------------
# bad input


def test_bad_input_is_refused_before_anything_runs(tmp_path):
    dev, w, l, m = PAIR["dev"], PAIR["w"], PAIR["l"], PAIR["m"]
    good = mc.dut_text("pair", dev, w, l, m, m, DUMMIES)
    rd = tmp_path / "run"
    cases = [
        (dict(dut_spice=good, dev="nfet_99v9"), "unknown device"),
        (dict(dut_spice=good, dev="cap_mim_m3_1"), "not a MOS"),
        (dict(dut_spice=good, n=1), "n must be"),
        (dict(dut_spice=good, n=200.0), "n must be"),
        (dict(dut_spice=good, seed=1.5), "seed must be an integer"),
        (dict(dut_spice=good, seed="7"), "seed must be an integer"),
        (dict(dut_spice=good, seed=True), "seed must be an integer"),
        (dict(dut_spice=good.replace(".subckt pair_dut", ".subckt other")), "no '.subckt pair_dut"),
        (dict(dut_spice=good.replace("da db ga gb s b", "da ga db gb s b", 1)), "in that order"),
        (dict(dut_spice=good.replace(".ends", "")), "no '.ends'"),
        (dict(dut_spice=good, m=3), "4 unit"),
        (dict(dut_spice=good, w=3.0), "W=2"),
        (dict(dut_spice=good.replace("nfet_01v8", "pfet_01v8")), "asked for sky130_fd_pr__nfet_01v8"),
        (dict(dut_spice=good, rundir=None), "run folder"),
    ]
    for over, msg in cases:
        args = dict(dut_spice=good, dev=dev, w=w, l=l, m=m, n=N_SMALL, seed=SEED, rundir=rd) | over
        with pytest.raises(NestedError, match=re.escape(msg)):
            mc.run_pair_mc(**args)
    mirror = mc.dut_text("mirror", "pfet_01v8", 2.0, 0.5, 1, 4, 0)
    with pytest.raises(NestedError, match="no '.subckt mirror_dut"):
        mc.run_mirror_mc(good, "pfet_01v8", 2.0, 0.5, 1, 4, N_SMALL, SEED, rd)
    with pytest.raises(NestedError, match="out: 4 unit"):
        mc.run_mirror_mc(mirror, "pfet_01v8", 2.0, 0.5, 1, 3, N_SMALL, SEED, rd)
    assert not rd.exists()   # nothing was written


def test_fewer_samples_than_asked_is_a_failed_step():
    log = "mcsample 0 1e-3\nmcsample 1 -2e-3\nmcsample 2 5e-4\n"
    assert mc.parse_samples(log, 3, "x") == [1e-3, -2e-3, 5e-4]
    with pytest.raises(FlowStepFailed, match="3 Monte Carlo samples of 4"):
        mc.parse_samples(log, 4, "x")
    with pytest.raises(FlowStepFailed):
        mc.parse_samples(log.replace("mcsample 1", "mcsample 2"), 3, "x")   # a sample repeated
    with pytest.raises(FlowStepFailed):
        mc.parse_samples(log + "mcsample 3 nan\n", 4, "x")
