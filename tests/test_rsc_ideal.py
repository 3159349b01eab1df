"""`nested size rsc` against an ideal-switch ngspice model of the topology, for every chosen state.

ideal.py builds the circuit from topology.network() alone (eight interleaved units, ideal caps, ideal
switches; a, mid and out shared; no hand figure in the deck). One transient a run steps the load
0 -> 20 uA -> 80 uA: the no-load segment gives VOUT/VIN, the loaded ones R_S (the network is linear).
Each chosen state runs three times, all in one parallel batch (design.toml [bench]):
- deep SSL, f_SW = 0.05 f_opt, CL = 4 C_tot: R_S against `nested size`'s Eq. 6 within 10 % (the
  band chosen here) and within 2 % (the residual is understood: Eq. 7 takes VOUT as a DC node);
- deep FSL, f_SW = 20 f_opt, CL = 20 pF: within 10 %, and within 1 % once the dead time is taken in
  (each phase conducts (1/2 - dead) T, not T/2: R_FSL grows by 1 / (1 - 2 dead));
- at the state's own f_SW and clock-plan phases with the spec's CL and the spec's loads: VOUT/VIN,
  R_S there, the input current (= CR IL, the efficiency estimate's premise) and the ripple at IL,max.
No-load VOUT/VIN equals the CR within 0.5 % in every run. Seen on the 108 configurations of the cell
space: CR within 0.013 %, SSL R_S -0.4 .. -0.8 %, FSL +1.9 .. +2.1 % (the dead time).
"""
from __future__ import annotations

import math
import os
import time

import pytest

from conftest import REPORT
from nested_ratio.blocks.rsc import ideal
from nested_ratio.blocks.rsc import sizing as S
from nested_ratio.blocks.rsc.topology import Config, charge_flow, enumerate_configs
from nested_ratio.errors import NestedError
from nested_ratio.spec import load as load_spec

DESIGN = S.load_design()
B = DESIGN["bench"]
SPEC = load_spec("rsc")
TOL_CR = 0.005      # VOUT/VIN against the CR: the size model's no-load band (rsc_stage/analysis.md Sec. 2)
TOL_RS = 0.10       # R_S against `nested size` in the SSL and the FSL: value chosen here (the residual is
                    # understood to 2 % and 1 %, held below)
TOL_RS_OPERATING = 0.15   # at the state's own f_SW with a 50 pF CL: Eq. 6 is ~4 % high near f_opt and
                          # Eq. 7 up to ~10 % high with a small CL; a factor of 2 still fails
# kept from the fixed-configuration bench: Fig. 4b (5/9) is not a chosen state's configuration
EXTRA = {"5/9 (Fig. 4b)": Config("2:1", "3:1", "3:1", "top", "parallel")}
# for the deck and bad-input tests below
VIN, C_TOT, R_ON, LOADS = B["vin"], 262e-12, 150.0, B["loads"]
CONFIGS = {"7/12 (Fig. 4a)": Config("2:1", "3:1", "2:1", "top", "parallel"),
           "1/2": Config("3:1", "2:1", "2:1", "top", "parallel")}


def _common(c_tot, r_on):
    return dict(c_tot=c_tot, r_on=r_on, vin=B["vin"], dead_fraction=B["dead_fraction"],
                measure_periods=B["measure_periods"])


def _jobs(sized):
    """{(label, regime): (config, run kwargs)} for every chosen state and the extra configuration."""
    c, r = sized.c_tot["nom"], sized.r_on["nom"]
    phases = {int(k): v for k, v in DESIGN["clock"]["phases"].items()}
    op = SPEC.operating
    jobs = {}
    items = [(f"{s.index}:{s.cr}", s.config, s) for s in sized.states] + [(k, v, None) for k, v in EXTRA.items()]
    for label, cfg, st in items:
        fo = S.f_opt(charge_flow(cfg), c, r)
        jobs[(label, "ssl")] = (cfg, dict(_common(c, r), f_sw=B["ssl"]["f_factor"] * fo, loads=B["loads"],
                                          cl=B["ssl"]["cl_per_c_tot"] * c, settle_periods=B["ssl"]["settle_periods"]))
        jobs[(label, "fsl")] = (cfg, dict(_common(c, r), f_sw=B["fsl"]["f_factor"] * fo, loads=B["loads"],
                                          cl=B["fsl"]["cl"], settle_periods=B["fsl"]["settle_periods"]))
        if st is not None:
            jobs[(label, "operating")] = (cfg, dict(
                _common(c, r), f_sw=st.f_sw, phases=phases[st.division], cl=op["cl"],
                loads=[0.0, op["il"][0], op["il"][1]], settle_periods=B["operating"]["settle_periods"]))
    return jobs


@pytest.fixture(scope="module")
def sims(rsc_sized, tmp_path_factory):
    jobs = _jobs(rsc_sized)
    t0 = time.perf_counter()
    results = ideal.run_many(list(jobs.values()), tmp_path_factory.mktemp("rsc_ideal"))
    wall = time.perf_counter() - t0
    walls = [r["wall"] for r in results]
    REPORT.append(f"rsc ideal bench: {len(results)} runs in {wall:.1f} s wall on "
                  f"{len(os.sched_getaffinity(0))} workers; a run {min(walls):.1f}-{max(walls):.1f} s")
    return dict(zip(jobs, results))


def labels(sized):
    return [f"{s.index}:{s.cr}" for s in sized.states] + list(EXTRA)


def rs_two_loads(r) -> float:
    v, i = r["vout"], r["loads"]
    return -(v[-1] - v[-2]) / (i[-1] - i[-2])


def _settled(r, tol=5e-4):
    return all(abs(d) < tol for d in r["drift"])


def _hand(sized, cfg, f_sw, rho_mult=1, k_mult=1, fsl_scale=1.0):
    """`nested size`'s Eq. 6 for this configuration at f_SW (nominal case), optionally with planted errors."""
    cf = charge_flow(cfg)
    ssl = S.r_ssl(cf, f_sw, sized.c_tot["nom"]) * rho_mult
    fsl = S.r_fsl(cf, sized.r_on["nom"]) * k_mult * fsl_scale
    return S.r_s(ssl, fsl), ssl, fsl


def _cfg(sized, label):
    return next((s.config for s in sized.states if f"{s.index}:{s.cr}" == label), None) or EXTRA[label]


def test_every_chosen_state_is_simulated(rsc_sized, sims):
    assert {k[0] for k in sims} == set(labels(rsc_sized))
    assert all(_settled(r) for r in sims.values()), [k for k, r in sims.items() if not _settled(r)]


def test_no_load_ratio_is_cr(rsc_sized, sims):
    """VOUT/VIN at no load equals the CR within 0.5 %, in every run of every state."""
    for (label, regime), r in sims.items():
        cfg = _cfg(rsc_sized, label)
        err = r["cr_sim"] / float(cfg.cr) - 1
        if regime == "ssl":
            REPORT.append(f"rsc ideal CR  {label:12s} {cfg.name:16s}: {float(cfg.cr):.5f}  sim {r['cr_sim']:.5f} "
                          f"({err:+.4%})")
        assert abs(err) < TOL_CR, f"{label} {regime}: VOUT/VIN {r['cr_sim']:.5f} vs CR {cfg.cr}"


def test_rs_matches_nested_size_in_ssl_and_fsl(rsc_sized, sims):
    """R_S from two loads against `nested size` within 10 %, and the residuals understood (2 %, 1 %)."""
    dead = B["dead_fraction"]
    for label in labels(rsc_sized):
        cfg = _cfg(rsc_sized, label)
        line = []
        for regime in ("ssl", "fsl"):
            r = sims[(label, regime)]
            hand, ssl, fsl = _hand(rsc_sized, cfg, r["f_sw"])
            rs = rs_two_loads(r)
            err = rs / hand - 1
            line.append(f"{regime} {r['f_sw'] / 1e6:7.3f} MHz: size {hand:7.1f} sim {rs:7.1f} ({err:+.2%})")
            assert abs(err) < TOL_RS, f"{label} {regime}: R_S sim {rs:.1f} vs nested size {hand:.1f} ohm"
            if regime == "ssl":
                assert abs(err) < 0.02, f"{label}: SSL residual {err:+.2%}"
            else:
                corr, _, _ = _hand(rsc_sized, cfg, r["f_sw"], fsl_scale=1 / (1 - 2 * dead))
                assert abs(rs / corr - 1) < 0.01, f"{label}: FSL residual after the dead time {rs / corr - 1:+.2%}"
        REPORT.append(f"rsc ideal R_S {label:12s} " + "; ".join(line))


def test_catching_power(rsc_sized, sims):
    """A charge multiplier off by 2 (a_c or a_s doubled) fails the 10 % check; a state swapped with its
    neighbour fails the 0.5 % ratio check; every state's sim R_S tells the states apart."""
    crs = sorted({c.cr for c in enumerate_configs(DESIGN["topology"]["space"])})
    for label in labels(rsc_sized):
        cfg = _cfg(rsc_sized, label)
        ssl, fsl = sims[(label, "ssl")], sims[(label, "fsl")]
        assert abs(rs_two_loads(ssl) / _hand(rsc_sized, cfg, ssl["f_sw"], rho_mult=4)[0] - 1) > TOL_RS
        assert abs(rs_two_loads(fsl) / _hand(rsc_sized, cfg, fsl["f_sw"], k_mult=4)[0] - 1) > TOL_RS
        k = crs.index(cfg.cr)
        for j in (k - 1, k + 1):
            if 0 <= j < len(crs):
                assert abs(ssl["cr_sim"] / float(crs[j]) - 1) > TOL_CR, (label, crs[j])
    # two chosen states swapped in the table: each one's sim ratio misses the other's CR
    st = rsc_sized.states
    for a, b in zip(st, st[1:]):
        ra = sims[(f"{a.index}:{a.cr}", "ssl")]["cr_sim"]
        assert abs(ra / float(b.cr) - 1) > TOL_CR


def test_operating_point_of_every_state(rsc_sized, sims):
    """At the state's own f_SW, phases and the spec's CL and loads: R_S against the state table, the
    input current against CR * IL (the efficiency estimate's premise), VOUT at the four corners from
    the sim's CR and R_S against the table's, and the ripple at IL,max against the brief's 40 mV."""
    ld = rsc_sized.load
    ripple_max = SPEC.row("vout_ripple_pp").max
    for s in rsc_sized.states:
        r = sims[(f"{s.index}:{s.cr}", "operating")]
        rs = rs_two_loads(r)
        err = rs / s.r_s() - 1
        for il, iin in zip(r["loads"][1:], r["iin"][1:]):
            assert abs(iin / (float(s.cr) * il) - 1) < 0.01, (s.cr, il, iin)
        # Eq. 1 with the sim's figures at the corners, against the table's VOUT: a swapped VIN or IL
        # bound moves VOUT by 0.9 V * CR or R_S * 150 uA, far more than this
        for v, i in ld.corners:
            assert abs(r["cr_sim"] * v - rs * i - s.vout(v, i)) < TOL_RS_OPERATING * s.r_s() * i + 1e-3
        pp = r["ripple_pp"][-1]
        est = rsc_sized.ripple[s.index]
        REPORT.append(f"rsc ideal state {s.index:2d} {str(s.cr):6s} {s.f_sw / 1e6:4.0f} MHz: R_S size {s.r_s():6.1f} "
                      f"sim {rs:6.1f} ({err:+.1%}); ripple at {ld.il_max * 1e6:g} uA, CL "
                      f"{SPEC.operating['cl'] * 1e12:g} pF: {pp * 1e3:5.1f} mV (Eq. 26/phases {est * 1e3:4.1f} mV)")
        assert abs(err) < TOL_RS_OPERATING, f"state {s.index}: R_S sim {rs:.1f} vs table {s.r_s():.1f}"
        assert pp <= ripple_max, f"state {s.index}: ripple {pp * 1e3:.1f} mV over {ripple_max * 1e3:g} mV"
        # the Eq. 26 estimate (with the clock plan's phases) holds at this CL to +-35 %: a factor of 2
        # either way fails. It does not hold at every CL: 1.9x low at 20 pF, 0.4x at 100 pF (ideal.py)
        assert 0.65 < pp / est < 1.35, f"state {s.index}: ripple sim {pp * 1e3:.1f} mV, Eq. 26 {est * 1e3:.1f} mV"


# ---------------------------------------------------------------------------------------------
# the deck itself and bad input (no simulation)


def test_deck_is_built_from_the_network_alone():
    cfg = CONFIGS["7/12 (Fig. 4a)"]
    deck = ideal.render(cfg, c_tot=C_TOT, r_on=R_ON, f_sw=1e6, vin=VIN, loads=LOADS, cl=20e-12)
    lines = deck.splitlines()
    flying = [ln for ln in lines if ln.startswith("Cu")]
    switches = [ln for ln in lines if ln.startswith("Su")]
    statics = [ln for ln in lines if ln.startswith("Ru")]
    clocks = [ln for ln in lines if ln.startswith("Vck")]
    assert len(flying) == 8 * 6 and len(statics) == 8 * 2 and len(clocks) == 8 * 2
    # 2:1 stages 8 switches, a 3:1 stage 7
    assert len(switches) == 8 * (8 + 7 + 8)
    # unit cap = share * C_tot / units; unit switch = R_on * units
    assert all(math.isclose(float(ln.split()[3]), C_TOT / 6 / 8, rel_tol=1e-9) for ln in flying)
    assert "ron=1200 " in deck and all(ln.split()[3] == "1200" for ln in statics)
    # a, mid, out shared; nothing of a unit's own on them; no capacitor on a or mid
    assert not any(ln.split()[1:3] in (["a", "0"], ["mid", "0"]) for ln in lines if ln.startswith("C"))
    nodes = {n for ln in flying + switches for n in ln.split()[1:3]}
    assert {"vin", "0", "a", "mid", "out"} <= nodes
    assert all(n in ("vin", "0", "a", "mid", "out") or n.startswith(("u0_", "u1_", "u2_", "u3_", "u4_", "u5_",
                                                                      "u6_", "u7_")) for n in nodes)
    # no hand figure in it: the CR appears nowhere
    assert "0.5833" not in deck and "7/12" not in deck


def test_bad_input_is_refused_before_anything_is_written(tmp_path):
    cfg = CONFIGS["1/2"]
    good = dict(c_tot=C_TOT, r_on=R_ON, f_sw=1e6, vin=VIN, loads=LOADS, cl=20e-12)
    cases = [
        (cfg, dict(good, loads=[0.0, -20e-6]), "never negative"),
        (cfg, dict(good, f_sw=0.0), "f_sw must be a positive"),
        (cfg, dict(good, f_sw=-1e6), "f_sw must be a positive"),
        (Config("4:1", "2:1", "2:1", "top", "parallel"), good, "unknown stage mode"),
        (Config("2:1", "2:1", "2:1", "middle", "parallel"), good, "unknown bridge"),
        (Config("2:1", "2:1", "2:1", "top", "both"), good, "unknown use"),
        (cfg, dict(good, phases=3), "does not divide"),
        (cfg, dict(good, loads=[]), "loads is empty"),
        (cfg, dict(good, measure_periods=1), "at least 2"),
    ]
    for c, kw, msg in cases:
        with pytest.raises(NestedError, match=msg):
            ideal.run(c, tmp_path, **kw)
        with pytest.raises(NestedError, match=msg):
            ideal.run_many([(CONFIGS["7/12 (Fig. 4a)"], good), (c, kw)], tmp_path)
    assert list(tmp_path.iterdir()) == []
