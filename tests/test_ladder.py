"""The resistor ladder (the window comparators' thresholds): its request checks, its placement, its
figures against independent computations, and the limit cases of its gates.

Independent paths:
- the DC tap ratios (ngspice `op` of the whole string) against a numpy nodal solve of the same
  netlists in which each unit is one resistance from a separate single-unit ngspice sweep (its
  resistance against the substrate-to-r1 voltage, which the kit's model depends on) and the wires
  are Magic's extracted resistors, read from the extracted netlist by this test;
- the Monte Carlo sigma of each tap ratio against sigma_unit * sqrt(r (1 - r) / N) (a string of N iid
  units), sigma_unit both from the kit's mismatch constant (read here from models_global.spice)
  and from a single-unit Monte Carlo, within chi-square sampling bounds at the N used.
"""
from __future__ import annotations

import json
import math
import re
from fractions import Fraction

import numpy as np
import pytest
import scipy.sparse as sp
import scipy.sparse.linalg as spla
from conftest import REPORT

from nested_ratio.errors import NestedError
from nested_ratio.kit import get_kit
from nested_ratio.kit.devices import check_size
from nested_ratio.kit.magic_gen import generate
from nested_ratio.prims import catalog
from nested_ratio.prims.guard_ring import guard_ring
from nested_ratio.prims.ladder import DEFAULT_L, ladder
from nested_ratio.prims.ladder import bench as lb
from nested_ratio.prims.ladder.placement import centroid_offsets, plan
from nested_ratio.spice import cards

BUILD = "ladder_window"


# ---------------------------------------------------------------------------------------------
# requests


@pytest.mark.parametrize("kw, words", [
    ({"dev": "res_xhigh_po_9p99"}, "unknown device"),
    ({"dev": "nfet_01v8"}, "not a resistor"),
    ({"l": 0.495}, "illegal size"),                    # 5 nm under the generator's lmin 0.5
    ({"l": 10.005}, "5 nm grid"),                      # the body's ends at +-l/2 fall off the grid
    ({"taps": (42, 38)}, "strictly increasing"),
    ({"taps": (0, 42)}, "strictly increasing"),
    ({"taps": (38, 48)}, "strictly increasing"),
    ({"taps": (37, 42)}, "every segment must be even"),             # 37, 5, 6 in 48
    ({"units": 49, "taps": (37, 42)}, "exactly one segment may be odd"),  # 37, 5, 7 in 49
    ({"dummies": 0}, "dummies must be"),
    ({"units": 1}, "units must be"),
])
def test_bad_requests_stop_clearly(kw, words, tmp_path):
    with pytest.raises(NestedError, match=words):
        ladder(**kw, workdir=tmp_path)
    assert not list(tmp_path.iterdir()), "a refused request wrote a file"


def test_fault_naming_no_unit_is_refused(tmp_path):
    from nested_ratio.prims.ladder import Faults
    with pytest.raises(NestedError, match="R0 .. R47"):
        ladder(faults=Faults(length=("R48", 11.0)), workdir=tmp_path)
    with pytest.raises(NestedError, match="two different row positions"):
        ladder(faults=Faults(swap=(3, 3)), workdir=tmp_path)


def test_resistor_sizes_are_checked_before_magic(tmp_path):
    with pytest.raises(NestedError, match="fixed at W=0.35"):
        check_size("res_xhigh_po_0p35", 0.69, 10.0)
    check_size("res_xhigh_po_0p35", 0.35, 0.5)         # at the generator's minimum: legal
    out = tmp_path / "short.gds"
    with pytest.raises(NestedError, match="illegal size"):
        generate("res_xhigh_po_0p35", {"l": 0.45}, out, "short")
    assert not out.exists()


def test_generator_draws_xhigh_po_only(tmp_path):
    """Magic's unit: one body under urpm (xhigh_po), no rpm (rppd), body = the length asked."""
    import klayout.db as db
    from nested_ratio.prims.ladder.layout import POLY_RES, RPM, URPM
    gds = generate("res_xhigh_po_0p35", {"l": 10.0, "guard": 0}, tmp_path / "u.gds", "u")
    ly = db.Layout()
    ly.read(str(gds))
    layers = {(ly.get_info(i).layer, ly.get_info(i).datatype) for i in ly.layer_indexes()
              if not ly.top_cell().shapes(i).is_empty()}
    assert URPM in layers and RPM not in layers
    body = [s.dbbox() for s in ly.top_cell().shapes(ly.find_layer(*POLY_RES)).each()]
    assert len(body) == 1 and body[0].height() == pytest.approx(10.0) and body[0].width() == pytest.approx(0.35)


def test_api_ports_pins_devices(tmp_path):
    c = ladder(workdir=tmp_path)
    assert c.ports == ["bot", "tap38", "tap42", "top", "sub"]
    assert set(c.pins) == set(c.ports)
    assert len(c.devices) == 48 + 2
    assert c.info["kind"] == "ladder" and c.info["l_um"] == DEFAULT_L and c.info["w_um"] == 0.35
    assert c.info["tap_ratios_expected"] == {"tap38": 38 / 48, "tap42": 42 / 48}
    assert [s["units"] for s in c.info["segments"]] == [38, 4, 6]
    assert c.info["placement"] == "D" + "A" * 19 + "BB" + "C" * 6 + "BB" + "A" * 19 + "D"
    # the netlist: the string from bot to top through every unit, the dummies on sub; no W (netgen
    # finds none in Magic's extraction: the width is the device name's)
    lvs = c.netlist("lvs")
    assert " W=" not in lvs and lvs.count("sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1") == 50
    with pytest.raises(NestedError, match="cannot hold"):
        guard_ring(c, "n")
    guard_ring(c, "p")
    assert c.name.endswith("_ringp") and c.info["ring"] == "p"


# ---------------------------------------------------------------------------------------------
# placement


@pytest.mark.parametrize("units, taps", [(48, (38, 42)), (8, (2, 6)), (9, (3, 5)), (49, (38, 42)),
                                         (12, (2, 4, 8)), (21, (10,)), (100, (2, 98))])
def test_each_segment_is_gradient_free(units, taps):
    """Every segment's centroid is the row's centre, so a linear gradient along the row moves no
    tap ratio: with unit k's resistance 1 + g x_k (exact fractions) each ratio stays k/units."""
    p = plan(units, taps)
    assert all(v == 0 for v in centroid_offsets(list(p.row)).values())
    assert sorted(p.order) == list(range(units))
    g = Fraction(1, 7)
    res = [1 + g * (pos - Fraction(units - 1, 2)) for pos in p.order]   # electrical order
    total = sum(res)
    for t in taps:
        assert sum(res[:t]) / total == Fraction(t, units)
    # a few long wires: at most two jumps a segment
    assert p.jumps() <= 2 * len(p.counts)


# ---------------------------------------------------------------------------------------------
# limit cases of the gates (the rows of limits.toml)


def test_ratio_gate_limits_both_signs():
    row = lb.limits()["tap_ratio_error"]
    assert (row["min"], row["max"], row["source"].startswith("value chosen here: tap ratios")) == (-0.1, 0.1, True)
    for want in (38 / 48, 42 / 48, 0.5):
        assert lb.gate_ratio(want * (1 + 0.001), want)[0]          # exactly +0.1 %: passes
        assert lb.gate_ratio(want * (1 - 0.001), want)[0]          # exactly -0.1 %: passes
        assert not lb.gate_ratio(want * (1 + 0.0010001), want)[0]  # just past, each sign: fails
        assert not lb.gate_ratio(want * (1 - 0.0010001), want)[0]
        assert lb.gate_ratio(want, want)[0]
    assert not lb.gate_ratio(float("nan"), 0.5)[0]
    assert not lb.gate_ratio(0.5, 1.5)[0]


def test_power_gate_limits():
    lim = lb.limits()["power"]["max"]
    assert lb.gate_power(lim)[0] and not lb.gate_power(lim * 1.00001)[0]      # at the limit / just past
    assert not lb.gate_power(float("nan"))[0] and not lb.gate_power(-0.1)[0]


def test_sigma_gate_limits_both_sides():
    n = 1000
    lo, hi = lb.sigma_band(n)
    k = lb.limits()["mc_sigma_over_predicted"]["sampling_sigmas"]
    assert hi - 1 == pytest.approx(k / math.sqrt(2 * (n - 1))) and 1 - lo == pytest.approx(hi - 1)
    assert lb.gate_sigma(hi, 1.0, n)[0] and lb.gate_sigma(lo, 1.0, n)[0]
    assert not lb.gate_sigma(hi * 1.0001, 1.0, n)[0] and not lb.gate_sigma(lo * 0.9999, 1.0, n)[0]
    with pytest.raises(NestedError):
        lb.sigma_band(1)


# ---------------------------------------------------------------------------------------------
# the catalog build: figures against independent computations


def _run(prim_runs):
    r = prim_runs[BUILD]
    return r, r["component"], r["sheet"]


@pytest.fixture(scope="module")
def unit_table(tmp_path_factory, prim_runs):
    """One unit's resistance against V(r1) - V(sub), from a single-unit ngspice sweep at the
    voltage each unit of the string carries."""
    c = prim_runs[BUILD]["component"]
    dv = lb.settings()["dc"]["vref"] / c.info["units"]
    return lb.unit_sweep(c.info["device"], c.info["l_um"], dv, tmp_path_factory.mktemp("ladder_unit"))


def _nodal_ratios(netlist: str, subckt: str, vref: float, table, taps: list[str], l_um: float) -> dict:
    """Tap ratios and current of `subckt` with bot at 0, top at vref, sub at 0: a numpy nodal solve in
    which every resistor card is itself and every res_xhigh_po unit is the single-unit resistance at
    its V(r1) - V(sub) (Picard iteration until the voltages settle)."""
    v_tab, r_tab = table
    body, ports = [], None
    for card in cards(netlist):
        tok = card.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and tok[1] == subckt:
            ports = tok[2:]
            body = []
            continue
        if tok[0].lower().startswith(".ends"):
            if ports is not None:
                break
        body.append(tok)
    assert ports is not None
    nodes: dict[str, int] = {}

    def idx(n):
        return nodes.setdefault(n, len(nodes))

    wires, units = [], []
    for tok in body:
        if tok[0][0] in "Rr":
            wires.append((idx(tok[1]), idx(tok[2]), float(tok[3])))
        elif tok[0][0] in "Xx" and "res_xhigh_po" in tok[4]:
            params = dict(p.lower().split("=") for p in tok[5:] if "=" in p)
            assert float(params["l"]) == pytest.approx(l_um), tok
            units.append((idx(tok[1]), idx(tok[2]), idx(tok[3])))
        else:
            assert tok[0][0] in "Cc*", tok       # only wires, units and capacitors (open at DC)
    fixed = {idx("bot"): 0.0, idx("top"): vref, idx("sub"): 0.0}
    n = len(nodes)
    v = np.full(n, vref / 2)
    for k, val in fixed.items():
        v[k] = val
    for _ in range(8):
        rows, cols, vals = [], [], []

        def add(a, b, g):
            rows.extend([a, b, a, b])
            cols.extend([a, b, b, a])
            vals.extend([g, g, -g, -g])

        for a, b, r in wires:
            add(a, b, 1.0 / r)
        for a, b, s in units:
            add(a, b, 1.0 / np.interp(v[b] - v[s], v_tab, r_tab))
        G = sp.csr_matrix((vals, (rows, cols)), shape=(n, n))
        free = np.array([k for k in range(n) if k not in fixed])
        fx = np.array(list(fixed))
        # unknowns that touch nothing (a floating wire end) get a tiny leak so the system is regular
        Gff = G[free][:, free] + sp.identity(len(free)) * 1e-18
        rhs = -G[free][:, fx] @ np.array([fixed[k] for k in fx])
        v_new = v.copy()
        v_new[free] = spla.spsolve(Gff.tocsc(), rhs)
        done = np.max(np.abs(v_new - v)) < 1e-13
        v = v_new
        if done:
            break
    i_top = (G[idx("top")] @ v).item()
    return {"ratios": {t: v[idx(t)] / vref for t in taps}, "i_ref": i_top}


def test_dc_ratios_against_a_nodal_solve(prim_runs, unit_table):
    r, c, sheet = _run(prim_runs)
    dc = sheet["dc"]
    vref = dc["vref_v"]
    taps = [f"tap{t}" for t in c.info["taps"]]
    pex_file = r["dir"] / f"{c.name}.signoff" / "dc" / "pex" / f"{c.name}.pex.spice"
    ext = _nodal_ratios(pex_file.read_text(), c.name, vref, unit_table, taps, c.info["l_um"])
    sch = _nodal_ratios(c.netlist("sim"), c.name, vref, unit_table, taps, c.info["l_um"])
    for t in taps:
        got = dc["taps"][t]
        # 2e-6 of REF: 1/400 of the gate's 0.1 % of a ~0.8 ratio; the measured errors (~5e-5) are
        # resolved to a few %, so a factor 2 on the error, a swapped tap or another k all fail
        assert got["extracted"] == pytest.approx(ext["ratios"][t], abs=2e-6), t
        assert got["schematic"] == pytest.approx(sch["ratios"][t], abs=2e-6), t
        assert got["expected"] == int(t[3:]) / c.info["units"]
        assert got["error_pct_extracted"] == pytest.approx((ext["ratios"][t] / got["expected"] - 1) * 100, abs=3e-4)
    assert dc["r_total_ohm"]["extracted"] == pytest.approx(vref / ext["i_ref"], rel=1e-5)
    assert dc["r_total_ohm"]["schematic"] == pytest.approx(vref / sch["i_ref"], rel=1e-5)
    assert dc["power_uw"]["extracted"] == pytest.approx(vref * ext["i_ref"] * 1e6, rel=1e-5)
    # the schematic string is the series sum of the units: 48 units near the single unit's value
    r_mid = float(np.interp(vref / 2, *unit_table))
    assert dc["r_total_ohm"]["schematic"] == pytest.approx(c.info["units"] * r_mid, rel=2e-4)
    # the default unit length keeps the catalog ladder within half the comparators' budget
    ok, text = lb.gate_power(dc["power_uw"]["extracted"])
    assert ok, text
    REPORT.append(f"ladder {BUILD}: tap ratios (tt, REF {vref} V) " + ", ".join(
        f"{t} {dc['taps'][t]['extracted']:.6f} extracted / {dc['taps'][t]['schematic']:.6f} schematic "
        f"(k/N {dc['taps'][t]['expected']:.6f}, {dc['taps'][t]['error_pct_extracted']:+.4f} %; numpy "
        f"{ext['ratios'][t]:.6f} / {sch['ratios'][t]:.6f})" for t in taps))
    REPORT.append(f"ladder {BUILD}: R_total {dc['r_total_ohm']['extracted'] / 1e6:.4f} Mohm extracted "
                  f"({dc['r_total_ohm']['schematic'] / 1e6:.4f} schematic), P {dc['power_uw']['extracted']:.4f} uW "
                  f"at {vref} V (limit {lb.limits()['power']['max']} uW)")


def _kit_constant() -> float:
    """sw_mm_sky130_fd_pr__res_xhigh_po, read by this test from the kit's models_global.spice."""
    text = (get_kit().tech / "combined" / "continuous" / "models_global.spice").read_text()
    m = re.search(r"sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*([-+0-9.eE]+)", text)
    assert m, "the kit's models_global.spice has no sw_mm_sky130_fd_pr__res_xhigh_po"
    return float(m.group(1))


def test_mc_sigma_against_the_propagation(prim_runs, tmp_path):
    r, c, sheet = _run(prim_runs)
    mc = sheet["mc"]
    n, units = mc["n"], c.info["units"]
    assert (n, mc["seed"]) == (lb.settings()["mc"]["n"], lb.settings()["mc"]["seed"])
    k = lb.limits()["mc_sigma_over_predicted"]["sampling_sigmas"]
    band = k / math.sqrt(2 * (n - 1))
    w, l = c.info["w_um"], c.info["l_um"]
    s_kit = _kit_constant() / math.sqrt(w * l)
    # sigma_unit from a single-unit Monte Carlo as well: the kit applies its constant as A/sqrt(W L)
    dv = lb.settings()["dc"]["vref"] / units
    samples = lb.unit_mc(c.info["device"], l, dv, tmp_path, n, mc["seed"] + 1)
    s_mc = float(np.std(samples, ddof=1) / np.mean(samples))
    assert abs(s_mc / s_kit - 1) <= band, (s_mc, s_kit)
    pred = {}
    for t in c.info["taps"]:
        rr = t / units
        pred[t] = s_kit * math.sqrt(rr * (1 - rr) / units)
    for t in c.info["taps"]:
        got = mc["taps"][f"tap{t}"]
        sigma = got["sigma"]
        assert got["sigma_predicted"] == pytest.approx(pred[t], rel=1e-9)
        assert abs(sigma / pred[t] - 1) <= band, (t, sigma, pred[t])
        # against the single-unit MC sigma: both estimates carry sampling error, so the band widens
        assert abs(sigma / (s_mc * math.sqrt(t / units * (1 - t / units) / units)) - 1) <= band * math.sqrt(2)
        # what the check must catch: a factor 2, the variance for the sigma, the other tap's figure
        assert abs(2 * sigma / pred[t] - 1) > band and abs(sigma / 2 / pred[t] - 1) > band
        assert abs(sigma ** 2 / pred[t] - 1) > band
        other = next(x for x in c.info["taps"] if x != t)
        assert abs(sigma / pred[other] - 1) > band, "a swapped tap would pass"
        assert got["sigma_mv_at_vref"] == pytest.approx(sigma * lb.settings()["dc"]["vref"] * 1e3)
        assert abs(got["mean"] - t / units) < 5 * sigma / math.sqrt(n)
    REPORT.append(f"ladder {BUILD}: MC sigma (tt_mm, N={n}, seed {mc['seed']}) " + ", ".join(
        f"tap{t} {mc['taps'][f'tap{t}']['sigma'] * 100:.4f} % of REF = {mc['taps'][f'tap{t}']['sigma_mv_at_vref']:.3f} mV "
        f"(kit {pred[t] * 100:.4f} %)" for t in c.info["taps"])
        + f"; sigma_unit {s_mc * 100:.3f} % single-unit MC, {s_kit * 100:.3f} % kit A/sqrt(WL)")


def test_mc_of_1000_samples_stays_under_1_gb(prim_runs):
    """The catalog build's Monte Carlo (1000 samples, the one CI runs anyway): ngspice's peak resident
    memory, from the kernel (run_deck's launcher writes it at the end of the run's log), under 1 GB.
    Each sample's circuit is removed after it (remcirc); without that ngspice kept all 1000 (2.6 GB)."""
    from nested_ratio.bench.ngspice import peak_rss_kb
    r, c, sheet = _run(prim_runs)
    assert sheet["mc"]["n"] == 1000
    kb = peak_rss_kb(r["dir"] / f"{c.name}.signoff" / "mc" / "ladder_mc.log")
    assert kb is not None and 0 < kb * 1024 < 1e9, kb
    REPORT.append(f"ladder {BUILD}: MC of {sheet['mc']['n']} samples, ngspice peak RSS {kb / 1024:.0f} MiB (limit 1 GB)")
    for t in c.info["taps"]:
        tap = sheet["mc"]["taps"][f"tap{t}"]
        assert tap["sigma_3"] == pytest.approx(3 * tap["sigma"], rel=1e-15)
        assert tap["sigma_3_mv_at_vref"] == pytest.approx(3 * tap["sigma_mv_at_vref"], rel=1e-12)


def test_datasheet_holds_the_figures(prim_runs):
    r, c, sheet = _run(prim_runs)
    committed = json.loads(catalog.datasheet_path(c.name).read_text())
    for key in ("dc", "mc", "geometry", "tap_ratios_expected", "placement", "electrical_order", "segments"):
        assert key in committed, key
    assert committed["geometry"]["segment_units"] == [38, 4, 6]
    assert committed["geometry"]["taps_found"] == {"tap38": 38, "tap42": 42}
    assert committed["geometry"]["dummies_at_row_ends"] == [1, 1]
    assert set(committed["signoff"]) >= {"drc", "lvs", "geometry", "dc", "mc"}
    text = json.dumps(committed)
    assert "/tmp" not in text and "wall" not in text
    geo = r["verdicts"]["geometry"]
    assert geo.figures["segment_centroid_offset_nm"] == [[0.0, 0.0]] * 3
    assert geo.figures["ring_enclosed"] == 50
