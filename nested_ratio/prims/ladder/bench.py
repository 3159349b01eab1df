"""The ladder's benches: the DC tap ratios and the mismatch Monte Carlo, with their gates.

DC (dc.spice.j2): REF on top, bot and sub at 0 V, the kit's models at bench.toml's [dc] device and
RC corner (kit.models composes the library in the run's folder) and temperature; one
ngspice `op` holds both the Magic-extracted netlist (signoff.pex: devices, wire R and C) and the
schematic simulation netlist. Each tap ratio (V_tap - V_bot) / (V_top - V_bot) is held to its
unit-count ratio k/units within limits.toml's tap_ratio_error (gated on the extracted netlist, the
schematic one printed beside it); the total resistance and the power from REF are printed.

MC (mc.spice.j2): the schematic netlist at the kit's mismatch section (tt_mm), `setseed`, then one
`mc_source` and one `op` a sample. The sigma of each tap ratio is held to the kit's own propagation:
a string of N iid units of relative sigma s_u gives a tap at r = k/N a sigma of s_u sqrt(r (1 - r) / N),
with s_u the body term of the kit's res_xhigh_po model (combined/continuous/models_resistors.spice:
rbody * (1 + sw_mm_sky130_fd_pr__res_xhigh_po * AGAUSS / sqrt(w l mult)), the constant read from
models_global.spice). The model's head term (sw_mm_..._generic_po_head / sqrt(w) on the two ~112 ohm
heads of a ~73 kohm unit) adds under 0.02 % to the variance and is left out of the prediction.
"""
from __future__ import annotations

import math
import re
import tomllib
from functools import lru_cache
from pathlib import Path

import jinja2
import numpy as np

from ...bench.ngspice import run_deck
from ...errors import FlowStepFailed, NestedError
from ...files import atomic_write
from ...kit.mismatch import global_params
from ...kit.models import library_line
from ...signoff.common import Verdict, timed
from ...signoff.pex import pex
from ...spice import subckt_pins

HERE = Path(__file__).resolve().parent
_REL = 1e-9    # the gates' slack for floating-point rounding of a value exactly at a limit
_SAMPLE = re.compile(r"^\s*mcsample\s+(.+)$", re.M)


@lru_cache(maxsize=1)
def settings() -> dict:
    return tomllib.loads((HERE / "bench.toml").read_text())


@lru_cache(maxsize=1)
def limits() -> dict[str, dict]:
    rows = tomllib.loads((HERE / "limits.toml").read_text())["limit"]
    return {r["name"]: r for r in rows}


def _render(template: str, **kw) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    return env.get_template(template).render(**kw)


def _fmt(x: float) -> str:
    return format(float(x), ".12g")


# ---------------------------------------------------------------------------------------------
# gates (pure functions: the limit cases are tested on them)


def ratio_error_pct(measured: float, expected: float) -> float:
    """(measured / expected - 1) * 100."""
    return (measured / expected - 1.0) * 100.0


def gate_ratio(measured: float, expected: float) -> tuple[bool, str]:
    """A tap ratio against its unit-count ratio, within limits.toml's tap_ratio_error (both signs)."""
    row = limits()["tap_ratio_error"]
    if not (math.isfinite(measured) and math.isfinite(expected) and 0 < expected < 1):
        return False, f"tap ratio {measured!r} against {expected!r}: not a finite ratio in (0, 1): FAIL"
    err = ratio_error_pct(measured, expected)
    lo, hi = row["min"], row["max"]
    # the slack is relative to the ratio itself (a few ulp of it), not to the error
    slack = _REL * 100.0
    ok = lo - slack <= err <= hi + slack
    return ok, (f"ratio {measured:.7f} vs {expected:.7f}: error {err:+.5f} % in [{lo:+g}, {hi:+g}] %: "
                + ("pass" if ok else "FAIL"))


def gate_power(p_uw: float) -> tuple[bool, str]:
    """The ladder's power from REF against limits.toml's power row (the default unit length's budget)."""
    lim = limits()["power"]["max"]
    ok = math.isfinite(p_uw) and 0 <= p_uw <= lim * (1 + _REL)
    return ok, f"power {p_uw:.4f} uW from REF, limit {lim:g} uW: " + ("pass" if ok else "FAIL")


def sigma_band(n: int) -> tuple[float, float]:
    """The window of MC sigma / predicted sigma for n samples: 1 -+ k / sqrt(2 (n - 1))."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 2:
        raise NestedError(f"the sample count must be a whole number >= 2, got {n!r}")
    k = limits()["mc_sigma_over_predicted"]["sampling_sigmas"]
    half = k / math.sqrt(2.0 * (int(n) - 1))
    return max(0.0, 1.0 - half), 1.0 + half


def gate_sigma(sigma: float, predicted: float, n: int) -> tuple[bool, str]:
    lo, hi = sigma_band(n)
    if not (math.isfinite(sigma) and math.isfinite(predicted) and sigma >= 0 and predicted > 0):
        return False, f"MC sigma {sigma!r} / predicted {predicted!r}: not finite positive figures: FAIL"
    q = sigma / predicted
    ok = lo * (1 - _REL) <= q <= hi * (1 + _REL)
    return ok, (f"MC sigma / kit prediction = {q:.4f}, window [{lo:.4f}, {hi:.4f}] (N={n}): "
                + ("pass" if ok else "FAIL"))


# ---------------------------------------------------------------------------------------------
# the kit's mismatch figure of one unit


def mismatch_constant(dev: str) -> float:
    """The kit's body mismatch constant of res_xhigh_po (um): sw_mm_sky130_fd_pr__res_xhigh_po
    of models_global.spice (every res_xhigh_po_<w> is the one scalable model at its width)."""
    key = "sw_mm_sky130_fd_pr__res_xhigh_po"
    p = global_params()
    if key not in p:
        raise NestedError(f"the kit's models_global.spice has no '{key}'")
    if not dev.startswith("res_xhigh_po"):
        raise NestedError(f"{dev} is not a res_xhigh_po device")
    return p[key]


def sigma_unit(dev: str, w: float, l: float) -> float:
    """Relative sigma of one unit's resistance: A / sqrt(W L) (the kit's body term, mult = 1)."""
    return mismatch_constant(dev) / math.sqrt(w * l)


def sigma_tap(s_unit: float, r: float, units: int) -> float:
    """Sigma of a tap ratio r of a string of `units` iid units of relative sigma s_unit."""
    return s_unit * math.sqrt(r * (1.0 - r) / units)


# ---------------------------------------------------------------------------------------------
# DC


def _taps(c) -> list[str]:
    return [f"tap{t}" for t in c.info["taps"]]


def dc_run(c, extracted: Path | None, rundir: Path) -> dict:
    """The DC bench on the extracted netlist (when given) and the schematic one; returns, per netlist
    tag ("ext", "sch"), the current from REF and each tap ratio."""
    s = settings()["dc"]
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    sch_name = f"{c.name}_schematic"
    sch_file = rundir / "schematic.sim.spice"
    atomic_write(sch_file, c.netlist("sim", name=sch_name))
    duts = []
    if extracted is not None:
        text = Path(extracted).read_text()
        duts.append({"tag": "ext", "file": Path(extracted).resolve(), "subckt": c.name,
                     "ports": subckt_pins(text, c.name)})
    duts.append({"tag": "sch", "file": sch_file, "subckt": sch_name, "ports": list(c.ports)})
    taps = _taps(c)
    for d in duts:
        missing = [p for p in ("bot", "top", "sub", *taps) if p not in d["ports"]]
        if missing:
            raise FlowStepFailed(f"the {d['tag']} netlist of {c.name} has no port(s) {', '.join(missing)}")
    deck = _render("dc.spice.j2", cell=c.name, vref=_fmt(s["vref"]), corner=s["corner"], rc=s["rc"],
                   temp=_fmt(s["temp_c"]), model_lib_line=library_line(rundir, s["corner"], s["rc"]),
                   duts=duts, taps=taps)
    names = [f"{d['tag']}_i_ref" for d in duts] + [f"{d['tag']}_ratio_{t}" for d in duts for t in taps]
    res = run_deck(deck, rundir, "ladder_dc", expect_meas=names)
    out = {}
    for d in duts:
        tag = d["tag"]
        i = res.meas[f"{tag}_i_ref"]
        out[tag] = {"i_ref_a": i, "r_total_ohm": s["vref"] / i, "power_uw": s["vref"] * i * 1e6,
                    "ratios": {t: res.meas[f"{tag}_ratio_{t}"] for t in taps}}
    out["wall_s"] = res.wall
    return out


def dc_step(c, gds: Path, netlists: dict, rundir: Path) -> Verdict:
    t = timed()
    rundir = Path(rundir)
    pv, extracted = pex(gds, c.name, rundir / "pex")
    if not pv.ok:
        v = Verdict("dc", c.name, False, counts={"pex": "failed"}, details=pv.details)
        v.wall = t()
        return v
    r = dc_run(c, extracted, rundir / "sim")
    s = settings()["dc"]
    units = c.info["units"]
    taps, details, ok = {}, [], True
    counts = {}
    for k in c.info["taps"]:
        name = f"tap{k}"
        want = k / units
        e, sch = r["ext"]["ratios"][name], r["sch"]["ratios"][name]
        g_ok, text = gate_ratio(e, want)
        ok &= g_ok
        details.append(f"{name} extracted: {text}")
        details.append(f"{name} schematic: ratio {sch:.7f}, error {ratio_error_pct(sch, want):+.5f} % (printed, not gated)")
        taps[name] = {"units_below": k, "expected": want, "extracted": e, "schematic": sch,
                      "error_pct_extracted": ratio_error_pct(e, want), "error_pct_schematic": ratio_error_pct(sch, want),
                      "v_at_vref_extracted": e * s["vref"]}
        counts[name] = f"{e:.6f} ext / {sch:.6f} sch ({ratio_error_pct(e, want):+.4f} %)"
    # the power is the design's (the default unit length's budget), printed here; tests hold the
    # catalog build to limits.toml's power row
    details.append(f"power from REF {r['ext']['power_uw']:.4f} uW, R_total {r['ext']['r_total_ohm'] / 1e6:.5f} Mohm "
                   f"(extracted; schematic {r['sch']['power_uw']:.4f} uW)")
    counts["R"] = f"{r['ext']['r_total_ohm'] / 1e6:.4f} Mohm"
    counts["P"] = f"{r['ext']['power_uw']:.4f} uW"
    row = limits()["tap_ratio_error"]
    figures = {"vref_v": s["vref"], "corner": s["corner"], "rc": s["rc"], "temp_c": s["temp_c"], "taps": taps,
               "limit_tap_ratio_error_pct": [row["min"], row["max"]], "limit_source": row["source"],
               "r_total_ohm": {"extracted": r["ext"]["r_total_ohm"], "schematic": r["sch"]["r_total_ohm"]},
               "power_uw": {"extracted": r["ext"]["power_uw"], "schematic": r["sch"]["power_uw"]},
               "limit_power_uw": limits()["power"]["max"],
               "pex": pv.counts}
    v = Verdict("dc", c.name, ok, counts=counts, details=details, figures=figures)
    v.wall = t()
    return v


# ---------------------------------------------------------------------------------------------
# Monte Carlo


def check_n_seed(n, seed) -> tuple[int, int]:
    m = settings()["mc"]
    n = m["n"] if n is None else n
    seed = m["seed"] if seed is None else seed
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 2:
        raise NestedError(f"the sample count must be a whole number >= 2 (a sigma needs two samples), got {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 <= seed < 2**31:
        raise NestedError(f"the seed must be an integer in [0, 2^31) (ngspice setseed), got {seed!r}")
    return int(n), int(seed)


def parse_samples(log: str, n: int, n_taps: int, where: str) -> np.ndarray:
    """The `mcsample <k> <r_1> ... <r_taps>` lines: exactly k = 0 .. n-1 in order, finite values."""
    rows = []
    for line in _SAMPLE.findall(log):
        tok = line.split()
        try:
            rows.append([float(x) for x in tok])
        except ValueError:
            raise FlowStepFailed(f"{where}: an mcsample line is not numbers: {line!r}") from None
    a = np.asarray(rows, dtype=float)
    if a.shape != (n, n_taps + 1) or list(a[:, 0].astype(int)) != list(range(n)) or not np.isfinite(a).all():
        raise FlowStepFailed(f"{where}: {len(rows)} Monte Carlo samples of {n} asked (or malformed); see the run's log")
    return a[:, 1:]


def mc_run(c, rundir: Path, n: int | None = None, seed: int | None = None, netlist: str | None = None) -> dict:
    """The mismatch Monte Carlo of the tap ratios on the component's simulation netlist (or `netlist`,
    a subcircuit of the component's name and ports)."""
    n, seed = check_n_seed(n, seed)
    m, s = settings()["mc"], settings()["dc"]
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    dut = rundir / "dut.sim.spice"
    atomic_write(dut, netlist if netlist is not None else c.netlist("sim"))
    taps = _taps(c)
    deck = _render("mc.spice.j2", cell=c.name, vref=_fmt(s["vref"]), corner=m["corner"], rc=m["rc"],
                   temp=_fmt(m["temp_c"]), model_lib_line=library_line(rundir, m["corner"], m["rc"]),
                   dut_file=dut, subckt=c.name,
                   ports=subckt_pins(dut.read_text(), c.name), taps=taps, seed=seed, n=n)
    res = run_deck(deck, rundir, "ladder_mc", expect_meas=[])
    samples = parse_samples(res.log, n, len(taps), f"ladder MC in {rundir}")
    return {"n": n, "seed": seed, "corner": m["corner"], "rc": m["rc"], "temp_c": m["temp_c"], "taps": taps,
            "samples": samples, "wall_s": res.wall}


def mc_step(c, netlists: dict, rundir: Path, n: int | None, seed: int | None) -> Verdict:
    t = timed()
    r = mc_run(c, rundir, n, seed)
    units, dev = c.info["units"], c.info["device"]
    s_u = sigma_unit(dev, c.info["w_um"], c.info["l_um"])
    vref = settings()["dc"]["vref"]
    figures = {"n": r["n"], "seed": r["seed"], "corner": r["corner"], "rc": r["rc"], "temp_c": r["temp_c"],
               "netlist": "schematic",
               "mismatch_constant_um": mismatch_constant(dev), "sigma_unit_rel": s_u, "taps": {}}
    ok, details, counts = True, [], {"N": r["n"], "seed": r["seed"]}
    for j, name in enumerate(r["taps"]):
        k = c.info["taps"][j]
        col = r["samples"][:, j]
        sigma, mean = float(np.std(col, ddof=1)), float(np.mean(col))
        want = k / units
        pred = sigma_tap(s_u, want, units)
        g_ok, text = gate_sigma(sigma, pred, r["n"])
        ok &= g_ok
        details.append(f"{name}: {text}")
        figures["taps"][name] = {"expected": want, "mean": mean, "sigma": sigma, "sigma_3": 3 * sigma,
                                 "sigma_mv_at_vref": sigma * vref * 1e3, "sigma_3_mv_at_vref": 3 * sigma * vref * 1e3,
                                 "sigma_predicted": pred, "sigma_over_predicted": sigma / pred}
        counts[f"sigma {name}"] = f"{sigma * 100:.4f} % of REF ({sigma * vref * 1e3:.3f} mV), kit {pred * 100:.4f} %"
    lo, hi = sigma_band(r["n"])
    figures["band"] = [lo, hi]
    v = Verdict("mc", c.name, ok, counts=counts, details=details, figures=figures)
    v.wall = t()
    return v


# ---------------------------------------------------------------------------------------------
# one unit on its own: the independent figures of the tests


_UNIT_SAMPLE = re.compile(r"^\s*unitsample\s+(\S+)\s+(\S+)\s*$", re.M)


def unit_sweep(dev: str, l: float, dv: float, rundir: Path, vlo: float = -0.2, vhi: float = 1.4,
               vstep: float = 0.01) -> tuple[np.ndarray, np.ndarray]:
    """One unit's resistance (ohm) at the DC bench's corners against V(r1) - V(sub) (V), with dv
    across it."""
    from ...bench.ngspice import read_raw
    from ...kit.devices import device
    s = settings()["dc"]
    deck = _render("unit.spice.j2", mode="sweep", model=device(dev).model, l=_fmt(l), corner=s["corner"],
                   rc=s["rc"], temp=_fmt(s["temp_c"]), model_lib_line=library_line(rundir, s["corner"], s["rc"]),
                   dv=_fmt(dv), vlo=_fmt(vlo),
                   vhi=_fmt(vhi), vstep=_fmt(vstep), n=0, seed=0)
    res = run_deck(deck, Path(rundir), "unit_sweep", expect_meas=[])
    plot = read_raw(res.raw)[0]
    return np.real(plot.scale), np.real(plot["r_unit"])


def unit_mc(dev: str, l: float, dv: float, rundir: Path, n: int, seed: int, v_r1: float = 0.0) -> np.ndarray:
    """n mismatch samples (the Monte Carlo's corners) of one unit's resistance (ohm)."""
    from ...kit.devices import device
    m = settings()["mc"]
    deck = _render("unit.spice.j2", mode="mc", model=device(dev).model, l=_fmt(l), corner=m["corner"],
                   rc=m["rc"], temp=_fmt(m["temp_c"]), model_lib_line=library_line(rundir, m["corner"], m["rc"]),
                   dv=_fmt(dv), vlo=_fmt(v_r1),
                   vhi=_fmt(v_r1), vstep=1, n=n, seed=seed)
    res = run_deck(deck, Path(rundir), "unit_mc", expect_meas=[])
    got = _UNIT_SAMPLE.findall(res.log)
    if [int(float(k)) for k, _ in got] != list(range(n)):
        raise FlowStepFailed(f"unit MC in {rundir}: {len(got)} samples of {n}")
    return np.asarray([float(v) for _, v in got])
