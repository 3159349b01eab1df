"""Switch devices' unit figures (r_on, C_g) from ngspice, held against an independent simulation.

The primary deck (op point, gate-ramp transient) and the check deck (DC sweep fitted in numpy, AC
Cgg integrated in numpy) run once a module, in parallel, at tt, ss and ff.
"""
from __future__ import annotations

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import REPORT
from nested_ratio.errors import NestedError
from nested_ratio.kit import get_kit
from nested_ratio.kit.devices import device
from nested_ratio.kit.unit_figures import (FIGURES, SWITCH_DEVICES, TOL_C_G, TOL_R_ON, check,
                                           disagreements, measure)

CORNERS = ("tt", "ss", "ff")
# an earlier probe at tt (|V_GS| = 1.0 V, |V_DS| = 10 mV, W = 10, L = lmin), ohm*um
PROBE_TT_R_ON = {"nfet_01v8": 2.06e3, "pfet_01v8": 14.4e3, "nfet_g5v0d10v5": 19e3, "pfet_g5v0d10v5": 185e3}
EPS_OX = 3.9 * 8.854e-12  # F/m


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    base = tmp_path_factory.mktemp("unit_figures")
    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=2) as ex:
        prim = ex.submit(measure, base / "primary", CORNERS)
        ind = ex.submit(check, base / "check", CORNERS)
        prim, ind = prim.result(), ind.result()
    wall = time.perf_counter() - t0
    REPORT.append(f"unit figures, |V_GS| = 1.0 V, W = 10 um, L = lmin, 27 C ({wall:.1f} s wall)")
    REPORT.append(f"  {'device':15s} {'corner':6s} {'r_on ohm*um':>12s} {'check':>12s} {'slope@0':>12s}"
                  f" {'C_g fF/um':>10s} {'check':>10s}")
    for d in SWITCH_DEVICES:
        for c in CORNERS:
            p, i = prim[d][c], ind[d][c]
            REPORT.append(f"  {d:15s} {c:6s} {p['r_on_ohm_um']:12.1f} {i['r_on_ohm_um']:12.1f} "
                          f"{i['r_on_slope_ohm_um']:12.1f} {p['c_g_f_per_um'] * 1e15:10.4f} "
                          f"{i['c_g_f_per_um'] * 1e15:10.4f}")
    dev = {f: max(abs(ind[d][c][f] / prim[d][c][f] - 1) for d in SWITCH_DEVICES for c in CORNERS)
           for f in FIGURES}
    REPORT.append(f"  largest primary/check deviation: r_on {dev['r_on_ohm_um']:.3%}, "
                  f"C_g {dev['c_g_f_per_um']:.3%} (tolerances {TOL_R_ON:.0%}, {TOL_C_G:.0%})")
    return prim, ind


def test_every_figure_positive_finite(figures):
    for res in figures:
        for d in SWITCH_DEVICES:
            for c in CORNERS:
                for f in FIGURES:
                    v = res[d][c][f]
                    assert math.isfinite(v) and v > 0, (d, c, f, v)


def test_primary_and_independent_agree(figures):
    prim, ind = figures
    assert disagreements(prim, ind) == []


def test_tolerances_catch_a_factor_of_two():
    # both below 1.5: a figure half or twice its check can never pass
    assert 0 < TOL_R_ON < 0.5 and 0 < TOL_C_G < 0.5


def test_r_on_corner_order_and_polarity(figures):
    prim, _ = figures
    for d in SWITCH_DEVICES:
        r = {c: prim[d][c]["r_on_ohm_um"] for c in CORNERS}
        assert r["ss"] > r["tt"] > r["ff"], (d, r)          # slow corner is the resistive one
    for c in CORNERS:
        assert prim["pfet_01v8"][c]["r_on_ohm_um"] > prim["nfet_01v8"][c]["r_on_ohm_um"]
        assert prim["pfet_g5v0d10v5"][c]["r_on_ohm_um"] > prim["nfet_g5v0d10v5"][c]["r_on_ohm_um"]


def test_scale_against_probe_and_oxide(figures):
    """Errors both decks would share (the unit of W, the drive level) against numbers from elsewhere:
    the earlier probe for r_on, the oxide capacitance over the channel for C_g."""
    prim, _ = figures
    for d, r in PROBE_TT_R_ON.items():
        assert abs(prim[d]["tt"]["r_on_ohm_um"] / r - 1) < 0.05, (d, prim[d]["tt"], r)
    fets = (get_kit().model_lib.parent / "continuous" / "models_fet.spice").read_text()
    for d in SWITCH_DEVICES:
        body = fets[fets.index(f".subckt  {device(d).model} "):]
        tox = float(re.search(r"toxe\s*=\s*(\S+)", body).group(1))
        cox_l = EPS_OX / tox * device(d).lmin * 1e-12   # F/um of width over the drawn length
        for c in CORNERS:
            # Q_g / V_GS from 0 V counts the depleted part of the sweep: below Cox*L, not far below
            assert 0.4 * cox_l < prim[d][c]["c_g_f_per_um"] < 1.3 * cox_l, (d, c, prim[d][c], cox_l)


def test_agreement_catches_factor_two_sign_and_missing(figures):
    prim, ind = figures
    d, c = "nfet_01v8", "tt"
    for f, tol in (("r_on_ohm_um", TOL_R_ON), ("c_g_f_per_um", TOL_C_G)):
        good = prim[d][c][f]
        for bad in (2 * good, 0.5 * good, -good, good * (1 + tol * 1.001), good * (1 - tol * 1.001)):
            fake = {d: {c: dict(prim[d][c], **{f: bad})}}
            out = disagreements({d: {c: prim[d][c]}}, fake)
            assert len(out) == 1 and f in out[0], (f, bad, out)
        # just inside the limit still agrees
        fake = {d: {c: dict(prim[d][c], **{f: good * (1 + tol * 0.999)})}}
        assert disagreements({d: {c: prim[d][c]}}, fake) == []
    # a figure the check lacks is a disagreement, not a pass
    assert disagreements(prim, {}) and disagreements({d: {c: prim[d][c]}}, {d: {c: {}}})


@pytest.mark.parametrize("fn", [measure, check])
@pytest.mark.parametrize("kw, msg", [({"devices": ("nfet_99v9",)}, "unknown switch device 'nfet_99v9'"),
                                     ({"corners": ("xx",)}, "unknown corner 'xx'"),
                                     ({"corners": ("tt", "xx")}, "unknown corner 'xx'"),
                                     ({"devices": ("cap_mim_m3_1",)}, "unknown switch device")])
def test_unknown_device_or_corner_writes_nothing(tmp_path, fn, kw, msg):
    with pytest.raises(NestedError, match=re.escape(msg)):
        fn(tmp_path / "runs", **kw)
    assert list(tmp_path.iterdir()) == []
