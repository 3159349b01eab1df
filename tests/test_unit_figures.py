"""Switch devices' unit figures (r_on, C_g) from ngspice, held against an independent simulation.

The figures the converter is sized with are measured on each switch kind as drawn (blocks/rsc
sizing.measured_figures: the session's `rsc_figures`, one unit's device at its own finger width).
Here the check deck (DC sweep fitted in numpy, AC Cgg integrated in numpy) runs on the same drawn
devices at tt, ss and ff and holds them; beside it, the primary deck on a W_UNIT device at the earlier
probe's drive holds the scale (the unit of W, the drive level) against figures from elsewhere.
"""
from __future__ import annotations

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import REPORT
from nested_ratio.blocks.rsc import sizing as S
from nested_ratio.errors import NestedError
from nested_ratio.kit import get_kit
from nested_ratio.kit.devices import device
from nested_ratio.kit.unit_figures import (FIGURES, SWITCH_DEVICES, TOL_C_G, TOL_R_ON, W_UNIT, Probe, check,
                                           disagreements, measure)
from nested_ratio.prims.component import Dev

CORNERS = ("tt", "ss", "ff")
# an earlier probe at tt (|V_GS| = 1.0 V, |V_DS| = 10 mV, W = 10, L = lmin), ohm*um: its own conditions
PROBE_VGS, PROBE_W = 1.0, 10.0
PROBE_TT_R_ON = {"nfet_01v8": 2.06e3, "pfet_01v8": 14.4e3, "nfet_g5v0d10v5": 19e3, "pfet_g5v0d10v5": 185e3}
EPS_OX = 3.9 * 8.854e-12  # F/m


@pytest.fixture(scope="module")
def figures(rsc_figures, tmp_path_factory):
    """(primary, independent, probe, folder): the sizing's drawn figures keyed by their Probe, the
    check deck on the same Probes and on W_UNIT devices (by name) at the design's drive, and the
    primary deck on W_UNIT devices at PROBE_VGS."""
    base = tmp_path_factory.mktemp("unit_figures")
    drawn, _ = rsc_figures
    probes = S.drawn_probes(drawn)
    prim = {}
    for k, pr in probes.items():
        prim.setdefault(pr, {c: drawn[k][c] for c in CORNERS})
    vgs = S.load_design()["switch"]["drive_vgs"]
    assert W_UNIT == PROBE_W
    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=2) as ex:
        ind = ex.submit(check, base / "check", CORNERS, tuple(prim) + SWITCH_DEVICES, vgs)
        wide = ex.submit(measure, base / "probe", CORNERS, SWITCH_DEVICES, PROBE_VGS)
        ind, wide = ind.result(), wide.result()
    wall = time.perf_counter() - t0
    REPORT.append(f"unit figures as drawn, |V_GS| = {vgs:g} V, L = lmin, 27 C: check deck beside the sizing's "
                  f"figures; W = {W_UNIT:g} um at {PROBE_VGS:g} V beside ({wall:.1f} s wall)")
    REPORT.append(f"  {'device':15s} {'W um':>6s} {'corner':6s} {'r_on ohm*um':>12s} {'check':>12s} {'slope@0':>12s}"
                  f" {'C_g fF/um':>10s} {'check':>10s} {'r_on W=10':>10s}")
    for pr in prim:
        for c in CORNERS:
            p, i = prim[pr][c], ind[pr][c]
            REPORT.append(f"  {pr.device:15s} {pr.w:6.3f} {c:6s} {p['r_on_ohm_um']:12.1f} {i['r_on_ohm_um']:12.1f} "
                          f"{i['r_on_slope_ohm_um']:12.1f} {p['c_g_f_per_um'] * 1e15:10.4f} "
                          f"{i['c_g_f_per_um'] * 1e15:10.4f} {wide[pr.device][c]['r_on_ohm_um']:10.1f}")
    dev = {f: max(abs(ind[d][c][f] / prim[d][c][f] - 1) for d in prim for c in CORNERS) for f in FIGURES}
    REPORT.append(f"  largest primary/check deviation: r_on {dev['r_on_ohm_um']:.3%}, "
                  f"C_g {dev['c_g_f_per_um']:.3%} (tolerances {TOL_R_ON:.0%}, {TOL_C_G:.0%})")
    return prim, ind, wide, base


def test_every_figure_positive_finite(figures):
    for res in figures[:3]:
        for d in res:
            for c in CORNERS:
                for f in FIGURES:
                    v = res[d][c][f]
                    assert math.isfinite(v) and v > 0, (d, c, f, v)


def test_primary_and_independent_agree(figures):
    prim, ind, _, _ = figures
    assert len(prim) >= len(SWITCH_DEVICES)
    assert disagreements(prim, ind) == []


def test_check_deck_is_the_drawn_device(figures):
    """The check deck simulates each probe as the library draws it: the instance line of
    prims/component.py Dev in its simulation form (nf=1, ad/as/pd/ps of the drawn geometry), at the
    drawn width, not W_UNIT."""
    prim, _, _, base = figures
    for c in CORNERS:
        deck = (base / "check" / f"unit_figures_check_{c}" / f"unit_figures_check_{c}.cir").read_text()
        for pr in prim:
            line = Dev(f"s_{pr.label}", pr.device, pr.w, device(pr.device).lmin, f"sd_{pr.label}", f"sg_{pr.label}",
                       "0", "0", "switch", 0, 0).spice("sim")
            assert line in deck.splitlines() and f" W={pr.w:g} " in line and " ad=" in line, (c, pr, line)
    assert any(pr.w != W_UNIT for pr in prim)


def test_tolerances_catch_a_factor_of_two():
    # both below 1.5: a figure half or twice its check can never pass
    assert 0 < TOL_R_ON < 0.5 and 0 < TOL_C_G < 0.5


def test_r_on_corner_order_and_polarity(figures):
    prim, _, wide, _ = figures
    for res in (prim, wide):
        for d in res:
            r = {c: res[d][c]["r_on_ohm_um"] for c in CORNERS}
            assert r["ss"] > r["tt"] > r["ff"], (d, r)          # slow corner is the resistive one
    for c in CORNERS:
        assert wide["pfet_01v8"][c]["r_on_ohm_um"] > wide["nfet_01v8"][c]["r_on_ohm_um"]
        assert wide["pfet_g5v0d10v5"][c]["r_on_ohm_um"] > wide["nfet_g5v0d10v5"][c]["r_on_ohm_um"]


def test_narrow_width_raises_r_on(figures, rsc_figures):
    """Why the sizing measures as drawn: nfet_01v8's r_on per um at one unit's drawn width (a single
    position's, the narrowest) is above its pair's (about twice as wide) and both above a W_UNIT
    device's, at every corner and the design's drive (all three from the check deck)."""
    drawn, _ = rsc_figures
    _, ind, _, _ = figures
    probes = S.drawn_probes(drawn)
    one, pair = probes["nfet_01v8"], probes[S.kind_name("nfet_01v8", 2)]
    assert one.w < pair.w < W_UNIT
    for c in CORNERS:
        assert ind[one][c]["r_on_ohm_um"] > ind[pair][c]["r_on_ohm_um"] > ind["nfet_01v8"][c]["r_on_ohm_um"], c
    # by more than the checks' tolerance at the sizing corner: measuring at W_UNIT would undersize
    assert ind[one]["ss"]["r_on_ohm_um"] / ind["nfet_01v8"]["ss"]["r_on_ohm_um"] - 1 > 5 * TOL_R_ON


def test_scale_against_probe_and_oxide(figures):
    """Errors both decks would share (the unit of W, the drive level) against numbers from elsewhere:
    the earlier probe for r_on (its own W and drive), the oxide capacitance over the channel for C_g."""
    prim, _, wide, _ = figures
    for d, r in PROBE_TT_R_ON.items():
        assert abs(wide[d]["tt"]["r_on_ohm_um"] / r - 1) < 0.05, (d, wide[d]["tt"], r)
    fets = (get_kit().model_lib.parent / "continuous" / "models_fet.spice").read_text()
    for res in (prim, wide):
        for k in res:
            d = k.device if isinstance(k, Probe) else k
            body = fets[fets.index(f".subckt  {device(d).model} "):]
            tox = float(re.search(r"toxe\s*=\s*(\S+)", body).group(1))
            cox_l = EPS_OX / tox * device(d).lmin * 1e-12   # F/um of width over the drawn length
            for c in CORNERS:
                # Q_g / V_GS from 0 V counts the depleted part of the sweep: below Cox*L, not far below
                assert 0.4 * cox_l < res[k][c]["c_g_f_per_um"] < 1.3 * cox_l, (k, c, res[k][c], cox_l)


def test_agreement_catches_factor_two_sign_and_missing(figures):
    prim, ind, _, _ = figures
    d, c = next(iter(prim)), "tt"
    assert d.device == "nfet_01v8" and d.w < W_UNIT    # the kind the width matters most for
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
    # the check at another width is another figure: the drawn device against a W_UNIT one's check fails
    assert disagreements({d: prim[d]}, {d: ind[d.device]})


@pytest.mark.parametrize("fn", [measure, check])
@pytest.mark.parametrize("kw, msg", [({"devices": ("nfet_99v9",)}, "unknown switch device 'nfet_99v9'"),
                                     ({"corners": ("xx",)}, "unknown corner 'xx'"),
                                     ({"corners": ("tt", "xx")}, "unknown corner 'xx'"),
                                     ({"devices": ("cap_mim_m3_1",)}, "unknown switch device"),
                                     ({"devices": (Probe("nfet_01v8", 2.3021),)}, "off the 5 nm manufacturing grid"),
                                     ({"devices": (Probe("nfet_01v8", 0.2),)}, "minimum W=0.42"),
                                     ({"devices": (Probe("pfet_99v9", 2.0),)}, "unknown switch device 'pfet_99v9'"),
                                     ({"vgs": None}, "gate drive |V_GS| must be in (0, 5] V, got None"),
                                     ({"vgs": 0.0}, "gate drive |V_GS| must be in (0, 5] V")])
def test_unknown_device_or_corner_writes_nothing(tmp_path, fn, kw, msg):
    """Refused before a file is written; the gate drive has no default (the design gives it)."""
    with pytest.raises(NestedError, match=re.escape(msg)):
        fn(tmp_path / "runs", **({"vgs": 1.0} | kw))
    assert list(tmp_path.iterdir()) == []
