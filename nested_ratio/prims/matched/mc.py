"""The Monte Carlo matching bench of the matched primitives, and Pelgrom's figure read from the kit.

The DUT is a primitive's simulation netlist, a SPICE subcircuit with fixed ports:

    .subckt pair_dut   da db ga gb s b     (A: da/ga, B: db/gb, common source s, body b)
    .subckt mirror_dut ref out s b         (reference d=g=ref, output d=out g=ref)

The testbenches are xschem schematics beside this file (pair_mc_tb.sch, mirror_mc_tb.sch), netlisted
in batch for every run. Their code block includes `dut.spice` and `mc_settings.spice`, which Python
writes into the run folder: the kit's model library composed for the bench's device and RC corners
(kit.models, written into the same folder), the temperature, the bias as `.param` (signed: one
testbench serves NMOS and PMOS) and the control values as `.csparam` (the sample count, the seed).
The control block runs the kit's mismatch Monte Carlo: `setseed`, then a sample a loop pass
(`mc_source`, `op`, the figure, `echo mcsample <k> <value>`, `destroy all`).

- pair:   each side diode-connected outside the DUT, each carrying m * i_unit; the sample is
          V(ga) - V(gb), the difference of V_GS at equal drain currents (V). Its bias point comes
          from a separate nominal op pair: V_GS at the bench current, and g_m/I_D =
          ln(1 + delta) / |V_GS(I (1 + delta)) - V_GS(I)| as for the mirror.
- mirror: r * i_unit into the reference, out held at |V_DS| = vds_out; the sample is the mirror
          error (I_out / (o/r * I_ref) - 1) * 100 (%). g_m/I_D of the reference comes from a separate
          nominal op pair: ln(1 + delta) / |V(ref, I_ref (1 + delta)) - V(ref, I_ref)|.

Independent figures: Pelgrom's sigma from the kit's matching constant A (kit.mismatch), and the
"kit-size-corrected" one from the kit's own one-device sigma(VT) at the size. Two gates hold the MC
against them: gate_pelgrom (MC / Pelgrom within [1 - 3/sqrt(2(N-1)), 2]) and gate_quadrupling
(sigma(W, L) / sigma(2W, 2L) within 10 % of the kit's predicted ratio). Every value of the bench
(bias, rails, corner, temperature, N, seed, limits) is in bench.toml.
"""
from __future__ import annotations

import math
import re
import tomllib
from functools import lru_cache
from pathlib import Path

import numpy as np

from ...bench.ngspice import run_deck, spice_number
from ...errors import FlowStepFailed, NestedError
from ...kit.devices import check_size, device
from ...kit.mismatch import size_factor, vt_mismatch_coefficient, vt_sigma_one_device
from ...kit.models import library_line
from ...schematic import netlist_sch
from ...spice import logical_lines

HERE = Path(__file__).resolve().parent
BENCH_FILE = HERE / "bench.toml"
# the DUT subcircuit of each kind and its port order (the testbench symbols' pin order)
DUT_PORTS = {"pair": ("pair_dut", ("da", "db", "ga", "gb", "s", "b")),
             "mirror": ("mirror_dut", ("ref", "out", "s", "b"))}
# the unit roles of each kind: (drain, gate) of a unit device; source s, body b
ROLES = {"pair": {"A": ("da", "ga"), "B": ("db", "gb")},
         "mirror": {"ref": ("ref", "ref"), "out": ("out", "ref")}}
_SAMPLE = re.compile(r"^\s*mcsample\s+(\S+)\s+(\S+)\s*$", re.M)
_GMDV = re.compile(r"^\s*gmdv\s+(\S+)\s*$", re.M)
_REL = 1e-9   # the gates' slack for floating-point rounding of a value exactly at a limit


# ---------------------------------------------------------------------------------------------
# settings


@lru_cache(maxsize=1)
def bench() -> dict:
    """bench.toml, read once."""
    return tomllib.loads(BENCH_FILE.read_text())


def _dev(dev: str) -> dict:
    """The bench's table of `dev`; NestedError for an unknown device or one the bench has no bias for."""
    d = device(dev)   # unknown: a clear error naming the known devices
    if d.kind != "mos":
        raise NestedError(f"'{dev}' is not a MOS device: the matching bench measures transistors")
    table = bench()["device"].get(dev)
    if table is None:
        raise NestedError(f"the matching bench has no bias for '{dev}'; it knows "
                          f"{', '.join(bench()['device'])} (bench.toml)")
    return table


def polarity(dev: str) -> int:
    """+1 for an NMOS device (currents into the drain), -1 for a PMOS one."""
    return -1 if device(dev).name.startswith("pfet") else 1


def _count(x, what: str) -> int:
    if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or x < 1:
        raise NestedError(f"{what} must be a whole number >= 1, got {x!r}")
    return int(x)


def check_n_seed(n, seed) -> tuple[int, int]:
    """The sample count and seed of a Monte Carlo request, checked (n >= 2, 0 <= seed < 2^31)."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 2:
        raise NestedError(f"the sample count n must be a whole number >= 2 (a sigma needs two samples), "
                          f"got {n!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise NestedError(f"the seed must be an integer (ngspice setseed), got {seed!r}")
    if not 0 <= seed < 2**31:
        raise NestedError(f"the seed must be in [0, 2^31), got {seed}")
    return int(n), int(seed)


def _wl(dev: str, w, l) -> tuple[float, float]:
    for v, what in ((w, "W"), (l, "L")):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise NestedError(f"{dev}: {what} must be a number of um, got {v!r}")
    check_size(dev, float(w), float(l))
    return float(w), float(l)


def _fmt(x: float) -> str:
    return format(float(x), ".12g")


# ---------------------------------------------------------------------------------------------
# the DUT text


def dut_text(kind: str, dev: str, w: float, l: float, units_a: int, units_b: int, dummies: int = 0) -> str:
    """A DUT subcircuit as the primitives' simulation netlist writes it, one line a unit device.

    kind "pair": units_a devices da/ga and units_b devices db/gb; "mirror": units_a reference units
    (d=g=ref) and units_b output units (d=out, g=ref). Dummies have d=g=s=b on b. Area and perimeter
    follow the kit's xschem symbols (ad = as = 0.29 W, pd = ps = 2 (W + 0.29) for nf=1).
    For tests and for benches run before a layout exists.
    """
    if kind not in DUT_PORTS:
        raise NestedError(f"unknown DUT kind '{kind}'; known: {', '.join(DUT_PORTS)}")
    w, l = _wl(dev, w, l)
    a, b = _count(units_a, "units_a"), _count(units_b, "units_b")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise NestedError(f"dummies must be a whole number >= 0, got {dummies!r}")
    name, ports = DUT_PORTS[kind]
    (ra, (da, ga)), (rb, (db, gb)) = ROLES[kind].items()
    geo = f"W={_fmt(w)} L={_fmt(l)} nf=1 ad={_fmt(0.29 * w)} as={_fmt(0.29 * w)} " \
          f"pd={_fmt(2 * (w + 0.29))} ps={_fmt(2 * (w + 0.29))} mult=1"
    model = device(dev).model
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [f"X{ra.upper()}{k} {da} {ga} s b {model} {geo}" for k in range(a)]
    lines += [f"X{rb.upper()}{k} {db} {gb} s b {model} {geo}" for k in range(b)]
    lines += [f"XD{k} b b b b {model} {geo}" for k in range(dummies)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def check_dut(kind: str, dut_spice: str, dev: str, w: float, l: float, units: dict[str, int]) -> None:
    """Stop unless `dut_spice` is the `kind` subcircuit with the fixed ports and, for each role, the
    asked number of unit devices of `dev` at W x L (a bench figure of another DUT would be wrong)."""
    name, ports = DUT_PORTS[kind]
    if not isinstance(dut_spice, str):
        raise NestedError(f"the DUT must be SPICE text, got {type(dut_spice).__name__}")
    lines = logical_lines(dut_spice)
    head = [i for i, ln in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", ln, re.I)]
    if len(head) != 1:
        raise NestedError(f"the DUT text has {'no' if not head else 'more than one'} "
                          f"'.subckt {name} {' '.join(ports)}' line")
    got = [p.lower() for p in lines[head[0]].split()[2:] if "=" not in p]
    if tuple(got) != ports:
        raise NestedError(f"the DUT's '.subckt {name}' has ports ({' '.join(got)}); the bench needs "
                          f"({' '.join(ports)}) in that order")
    body = []
    for ln in lines[head[0] + 1:]:
        if re.match(r"\.ends\b", ln, re.I):
            break
        body.append(ln)
    else:
        raise NestedError(f"the DUT's '.subckt {name}' has no '.ends'")
    model = device(dev).model.lower()
    found = {role: 0 for role in ROLES[kind]}
    for ln in body:
        tok = ln.split()
        if tok[0][0].lower() not in "xm" or len(tok) < 6:
            continue
        d, g, s, b = (t.lower() for t in tok[1:5])
        role = next((r for r, (rd, rg) in ROLES[kind].items() if (d, g, s, b) == (rd, rg, "s", "b")), None)
        if role is None:
            continue
        if tok[5].lower() != model:
            raise NestedError(f"DUT device {tok[0]} is {tok[5]}; the bench was asked for {model}")
        params = {k.lower(): v for k, v in (p.split("=", 1) for p in tok[6:] if "=" in p)}
        for key, want in (("w", w), ("l", l)):
            try:
                val = spice_number(params[key])
            except (KeyError, ValueError):
                raise NestedError(f"DUT device {tok[0]} has no readable {key.upper()}=") from None
            if abs(val - want) > 1e-6 * want:
                raise NestedError(f"DUT device {tok[0]} has {key.upper()}={params[key]}; the bench was "
                                  f"asked for {key.upper()}={want:g} um")
        mult = params.get("mult", params.get("m", "1"))
        try:
            k = spice_number(mult)
        except ValueError:
            raise NestedError(f"DUT device {tok[0]} has an unreadable mult={mult}") from None
        if k != int(k) or k < 1:
            raise NestedError(f"DUT device {tok[0]} has mult={mult}: not a whole number of units")
        found[role] += int(k)
    bad = [f"{role}: {found[role]} unit(s) in the DUT, {units[role]} asked" for role in found
           if found[role] != units[role]]
    if bad:
        raise NestedError(f"the DUT '{name}' is not the one asked for: " + "; ".join(bad))


# ---------------------------------------------------------------------------------------------
# independent figures and gates


def pelgrom_pair(dev: str, w: float, l: float, m: int) -> float:
    """Pelgrom's sigma(V_GS,A - V_GS,B) in V of two sides of m units: A * sqrt(2 / (m W L))."""
    return vt_mismatch_coefficient(dev) * math.sqrt(2.0 / (m * w * l))


def kit_pair(dev: str, w: float, l: float, m: int) -> float:
    """The same with the kit's own one-device sigma(VT) at W x L: sigma1 * sqrt(2 / m)."""
    return vt_sigma_one_device(dev, w, l) * math.sqrt(2.0 / m)


def pelgrom_mirror(dev: str, w: float, l: float, r: int, o: int, gm_id: float) -> float:
    """Pelgrom's sigma of the mirror error in %: 100 * gm/ID * A * sqrt(1/(r W L) + 1/(o W L))."""
    return 100.0 * gm_id * vt_mismatch_coefficient(dev) * math.sqrt(1.0 / (r * w * l) + 1.0 / (o * w * l))


def kit_mirror(dev: str, w: float, l: float, r: int, o: int, gm_id: float) -> float:
    """The same with the kit's own one-device sigma(VT) at W x L: 100 gm/ID sigma1 sqrt(1/r + 1/o)."""
    return 100.0 * gm_id * vt_sigma_one_device(dev, w, l) * math.sqrt(1.0 / r + 1.0 / o)


def pelgrom_bounds(n: int) -> tuple[float, float]:
    """Gate 1's window of MC sigma / Pelgrom for n samples."""
    lim = bench()["limits"]
    return 1.0 - lim["sampling_sigmas"] / math.sqrt(2.0 * (n - 1)), float(lim["pelgrom_max"])


def gate_pelgrom(sigma: float, pelgrom: float, n: int) -> tuple[bool, str]:
    """Gate 1: MC sigma / Pelgrom lies in [1 - 3/sqrt(2(N-1)), 2] (limits from bench.toml)."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 2:
        raise NestedError(f"gate 1 needs the sample count n >= 2, got {n!r}")
    lo, hi = pelgrom_bounds(int(n))   # lo <= 0 for n <= 5: no lower bound from so few samples
    if not (math.isfinite(sigma) and math.isfinite(pelgrom) and sigma >= 0 and pelgrom > 0):
        return False, f"MC sigma {sigma!r} / Pelgrom {pelgrom!r}: not a finite positive figure: FAIL"
    ratio = sigma / pelgrom
    ok = lo - _REL * abs(lo) <= ratio <= hi * (1 + _REL)
    return ok, (f"MC sigma / Pelgrom = {ratio:.4f}, window [{lo:.4f}, {hi:.4f}] (N={n}): "
                + ("pass" if ok else "FAIL"))


def predicted_quadrupling(dev: str, w: float, l: float) -> float:
    """The kit's sigma(W, L) / sigma(2W, 2L): 2 * size_factor(W, L) / size_factor(2W, 2L)."""
    return 2.0 * size_factor(dev, w, l) / size_factor(dev, 2 * w, 2 * l)


def gate_quadrupling(sigma: float, sigma_big: float, predicted: float) -> tuple[bool, str]:
    """Gate 2: sigma(W, L) / sigma(2W, 2L) within the bench's tolerance (10 %) of the kit's prediction."""
    tol = float(bench()["limits"]["quadrupling_tol"])
    if not all(math.isfinite(x) and x > 0 for x in (sigma, sigma_big, predicted)):
        return False, (f"sigma {sigma!r}, sigma(2W,2L) {sigma_big!r}, predicted {predicted!r}: "
                       "not finite positive figures: FAIL")
    ratio = sigma / sigma_big
    lo, hi = predicted * (1 - tol), predicted * (1 + tol)
    ok = lo * (1 - _REL) <= ratio <= hi * (1 + _REL)
    return ok, (f"sigma(W,L) / sigma(2W,2L) = {ratio:.4f}, kit predicts {predicted:.4f} "
                f"(window [{lo:.4f}, {hi:.4f}], plain Pelgrom 2): " + ("pass" if ok else "FAIL"))


def quadrupling(small: dict, big: dict) -> dict:
    """Gate 2 on two bench results of the same kind, device, N and seed, the second at 2W x 2L."""
    for key in ("figure", "device", "n", "seed"):
        if small[key] != big[key]:
            raise NestedError(f"quadrupling needs two runs of the same {key}: {small[key]!r} vs {big[key]!r}")
    if not (math.isclose(big["w_um"], 2 * small["w_um"]) and math.isclose(big["l_um"], 2 * small["l_um"])):
        raise NestedError(f"quadrupling needs the second run at 2W x 2L: {small['w_um']}x{small['l_um']} "
                          f"vs {big['w_um']}x{big['l_um']}")
    predicted = predicted_quadrupling(small["device"], small["w_um"], small["l_um"])
    ok, text = gate_quadrupling(small["sigma"], big["sigma"], predicted)
    ratio = small["sigma"] / big["sigma"]
    return {"figure": f"{small['figure']}_quadrupling", "unit": "1", "ratio": ratio,
            "predicted": predicted, "plain_pelgrom": 2.0, "ratio_over_plain": ratio / 2.0,
            "n": small["n"], "seed": small["seed"], "gate": {"ok": ok, "text": text}}


# ---------------------------------------------------------------------------------------------
# runs


def _settings(corner: str, rundir: Path, params: dict[str, float], csparams: dict[str, float]) -> str:
    """mc_settings.spice of a run at the device corner `corner` and bench.toml's RC corner and
    temperature; the composed model library is written into `rundir` (the run's own folder)."""
    b = bench()["run"]
    lines = ["* written by nested_ratio.prims.matched.mc: this run's settings (bench.toml)",
             library_line(rundir, corner, b["rc"]),
             f".temp {_fmt(b['temp_c'])}",
             ".param " + " ".join(f"{k}={_fmt(v)}" for k, v in params.items())]
    lines += [f".csparam {k}={_fmt(v) if isinstance(v, float) else v}" for k, v in csparams.items()]
    return "\n".join(lines) + "\n"


def _run(tb: str, dut_spice: str, settings: str, rundir: Path, name: str):
    """Write the run folder (dut.spice, mc_settings.spice, the netlisted testbench) and run ngspice."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "dut.spice").write_text(dut_spice if dut_spice.endswith("\n") else dut_spice + "\n")
    (rundir / "mc_settings.spice").write_text(settings)
    net = netlist_sch(HERE / f"{tb}.sch", rundir, f"{tb}.spice", lvs=False, top_is_subckt=False)
    return run_deck(net.read_text(), rundir, name, expect_meas=[])


def parse_samples(log: str, n: int, where: str) -> list[float]:
    """The `mcsample <k> <value>` lines of a run: exactly k = 0 .. n-1, in order, finite values."""
    got = _SAMPLE.findall(log)
    try:
        idx = [int(float(k)) for k, _ in got]
        vals = [float(v) for _, v in got]
    except ValueError:
        raise FlowStepFailed(f"{where}: an mcsample line is not '<k> <number>'") from None
    if idx != list(range(n)) or not all(math.isfinite(v) for v in vals):
        raise FlowStepFailed(f"{where}: {len(got)} Monte Carlo samples of {n} asked "
                             f"(or out of order / not finite); see the run's log")
    return vals


def _stats(samples: list[float]) -> tuple[float, float]:
    a = np.asarray(samples, dtype=float)
    return float(np.std(a, ddof=1)), float(np.mean(a))


def _request(dev: str, w, l, n, seed, rundir) -> tuple[dict, int, int, dict, float, float]:
    """A run's checked request: the bench's run table, n and seed (bench defaults), device table, W, L."""
    run = bench()["run"]
    if rundir is None:
        raise NestedError("give the run folder (rundir) of the Monte Carlo run")
    n, seed = check_n_seed(run["n"] if n is None else n, run["seed"] if seed is None else seed)
    t = _dev(dev)        # an unknown or non-MOS device is named before its size is judged
    w, l = _wl(dev, w, l)
    return run, n, seed, t, w, l


def _log_value(log: str, tag: str, where: str) -> float:
    """The number of the last `<tag> <number>` line of a run's log (a finite one)."""
    got = re.findall(rf"^\s*{tag}\s+(\S+)\s*$", log, re.M)
    try:
        v = float(got[-1])
    except (IndexError, ValueError):
        raise FlowStepFailed(f"{where} printed no '{tag} <number>'") from None
    if not math.isfinite(v):
        raise FlowStepFailed(f"{where}: {tag} is {v!r}")
    return v


def gm_id_from_step(delta: float, dv: float) -> float:
    """g_m/I_D (1/V) of a diode-connected device from its V_GS at I and at I (1 + delta):
    d ln(I_D) / dV_GS = ln(1 + delta) / |dV_GS|."""
    if not (math.isfinite(dv) and dv != 0 and delta > 0):
        raise FlowStepFailed(f"g_m/I_D from a step of {delta!r} in current and {dv!r} V in V_GS: not a step")
    return math.log1p(delta) / abs(dv)


def run_pair_mc(dut_spice: str, dev: str, w: float, l: float, m: int, n: int | None = None,
                seed: int | None = None, rundir: Path | None = None, bias: bool = True) -> dict:
    """Mismatch MC of a pair: sigma and mean of V(ga) - V(gb) at equal currents m * i_unit a side.

    Returns a JSON-ready dict: figure, unit, sigma (and sigma_3, three of it), mean, n, seed, bias,
    pelgrom, kit-size-corrected figure, ratios, gate 1 and the samples. n and seed default to
    bench.toml's. With `bias`, a second run in <rundir>/gmid at the nominal corner gives the bias
    point: V_GS of a side at its bench current and g_m/I_D (V_GS again at (1 + gm_delta) times it).
    """
    run, n, seed, t, w, l = _request(dev, w, l, n, seed, rundir)
    m = _count(m, "m (units a side)")
    check_dut("pair", dut_spice, dev, w, l, {"A": m, "B": m})
    pol = polarity(dev)
    i_side = pol * m * t["i_unit"]
    params = {"i_side": i_side, "v_rail": t["rail"]}
    settings = _settings(run["corner"], rundir, params,
                         {"nsamples": n, "seed": seed, "gm_delta": 0.0, "i_side": i_side})
    res = _run("pair_mc_tb", dut_spice, settings, rundir, "pair_mc")
    samples = parse_samples(res.log, n, f"pair MC in {rundir}")
    sigma, mean = _stats(samples)
    pel, kit = pelgrom_pair(dev, w, l, m), kit_pair(dev, w, l, m)
    ok, text = gate_pelgrom(sigma, pel, n)
    point = {"i_unit_a": t["i_unit"], "i_side_a": abs(i_side), "v_rail_v": t["rail"]}
    wall = res.wall
    if bias:
        delta = float(run["gm_delta"])
        where = f"pair bias run in {Path(rundir) / 'gmid'}"
        nom = _run("pair_mc_tb", dut_spice,
                   _settings(run["nominal_corner"], Path(rundir) / "gmid", params,
                             {"nsamples": 0, "seed": seed, "gm_delta": delta, "i_side": i_side}),
                   Path(rundir) / "gmid", "pair_gmid")
        point |= {"corner": run["nominal_corner"], "v_gs_v": _log_value(nom.log, "opvgs", where),
                  "gm_id_per_v": gm_id_from_step(delta, _log_value(nom.log, "gmdv", where)),
                  "gm_id_delta": delta}
        wall += nom.wall
    return {"figure": "pair_offset", "definition": "V(ga) - V(gb), both sides diode-connected at equal current",
            "unit": "V", "device": dev, "w_um": w, "l_um": l, "m": m,
            "sigma": sigma, "sigma_3": 3 * sigma, "mean": mean, "n": n, "seed": seed,
            "corner": run["corner"], "rc": run["rc"], "temp_c": run["temp_c"],
            "bias": point,
            "a_vt_v_um": vt_mismatch_coefficient(dev), "pelgrom": pel, "kit_size_corrected": kit,
            "ratio": sigma / pel, "ratio_kit": sigma / kit,
            "gate_pelgrom": {"ok": ok, "text": text},
            "wall_s": wall, "rundir": str(Path(rundir).resolve()), "samples": samples}


def run_mirror_mc(dut_spice: str, dev: str, w: float, l: float, r: int, o: int, n: int | None = None,
                  seed: int | None = None, rundir: Path | None = None) -> dict:
    """Mismatch MC of a mirror of r reference and o output units: sigma and mean of the mirror error in %.

    Two runs, each a folder of its own under `rundir`: `mc` (the Monte Carlo at the bench's
    mismatch corner) and `gmid` (the nominal op pair that gives g_m/I_D of the reference).
    """
    run, n, seed, t, w, l = _request(dev, w, l, n, seed, rundir)
    r, o = _count(r, "r (reference units)"), _count(o, "o (output units)")
    check_dut("mirror", dut_spice, dev, w, l, {"ref": r, "out": o})
    pol = polarity(dev)
    i_ref = pol * r * t["i_unit"]
    v_out = t["rail"] + pol * t["vds_out"]
    params = {"i_ref": i_ref, "v_out": v_out, "v_rail": t["rail"]}
    csp = {"i_ref": i_ref, "out_ratio": o / r}
    rundir = Path(rundir)
    res = _run("mirror_mc_tb", dut_spice,
               _settings(run["corner"], rundir / "mc", params, csp | {"nsamples": n, "seed": seed, "gm_delta": 0.0}),
               rundir / "mc", "mirror_mc")
    samples = parse_samples(res.log, n, f"mirror MC in {rundir / 'mc'}")
    delta = float(run["gm_delta"])
    nom = _run("mirror_mc_tb", dut_spice,
               _settings(run["nominal_corner"], rundir / "gmid", params,
                         csp | {"nsamples": 0, "seed": seed, "gm_delta": delta}),
               rundir / "gmid", "mirror_gmid")
    dv = _GMDV.findall(nom.log)
    try:
        dv = float(dv[-1])
    except (IndexError, ValueError):
        raise FlowStepFailed(f"mirror g_m/I_D run in {rundir / 'gmid'} printed no 'gmdv <number>'") from None
    if not math.isfinite(dv) or dv == 0:
        raise FlowStepFailed(f"mirror g_m/I_D run in {rundir / 'gmid'}: V(ref) did not move ({dv!r})")
    gm_id = math.log1p(delta) / abs(dv)
    sigma, mean = _stats(samples)
    pel, kit = pelgrom_mirror(dev, w, l, r, o, gm_id), kit_mirror(dev, w, l, r, o, gm_id)
    ok, text = gate_pelgrom(sigma, pel, n)
    return {"figure": "mirror_error", "definition": "(I_out / (o/r * I_ref) - 1) * 100",
            "unit": "%", "device": dev, "w_um": w, "l_um": l, "r": r, "o": o,
            "sigma": sigma, "sigma_3": 3 * sigma, "mean": mean, "n": n, "seed": seed,
            "corner": run["corner"], "rc": run["rc"], "temp_c": run["temp_c"],
            "bias": {"i_ref_a": abs(i_ref), "i_unit_a": t["i_unit"], "vds_out_v": t["vds_out"],
                     "v_rail_v": t["rail"]},
            "gm_id_per_v": gm_id, "gm_id_delta": delta, "gm_id_corner": run["nominal_corner"],
            "a_vt_v_um": vt_mismatch_coefficient(dev), "pelgrom": pel, "kit_size_corrected": kit,
            "ratio": sigma / pel, "ratio_kit": sigma / kit,
            "gate_pelgrom": {"ok": ok, "text": text},
            "wall_s": res.wall + nom.wall, "rundir": str(rundir.resolve()), "samples": samples}
