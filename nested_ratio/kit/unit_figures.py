"""Unit figures of the switch devices, measured with ngspice from the kit's models.

The converter sizing (Urso et al. 2020, Eqs. 15-19) needs two figures a switch device, both per um
of channel width, at minimum channel length (the device table's lmin) and at the gate drive the
caller gives (the constant-Ron driver's |V_GS|: blocks/rsc/design.toml [switch] drive_vgs, the one
source of that figure), at the corners asked (tt, ss, ff by default) with unit_figures.toml's RC
corner and temperature (the kit's library composed for each, kit.models):

  r_on_ohm_um   = R_on * W: channel resistance in deep triode, |V_DS| = VDS_PROBE, body = source.
  c_g_f_per_um  = Q_g / (V_GS * W): the gate charge the driver delivers to turn the switch on from
                  V_GS = 0 to the drive with the channel conducting (d = s = b at one potential).
                  Energy a switching cycle is Q_g * V_sw (Eqs. 15, 19).

Both depend on W (the narrow-width effect: a narrow nfet_01v8's r_on per um is well above a wide
one's; tests/test_unit_figures.py holds it), so a figure is measured on the device as drawn: a
`Probe` is one nf=1 device of the width one drawn unit (or one finger) has, with the junction
geometry of the library's drawn device (prims/component.py Dev, simulation form). A device given by
name alone is probed at W_UNIT.

`measure()` takes them from unit_figures.spice.j2 (an op point and a gate-ramp transient).
`check()` takes them independently from unit_figures_check.spice.j2: a DC sweep of V_DS whose
I_D(V_DS) numpy fits, and small-signal Cgg at a set of gate biases that numpy integrates over V_GS.
`disagreements()` holds one against the other. The decks are SPICE; Python renders and runs them.
PMOS are biased with source and body at 0 and gate and drain negative: the same |V| as the NMOS.
"""
from __future__ import annotations

import math
import os
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from ..bench.ngspice import read_raw, run_deck
from ..errors import FlowStepFailed, NestedError
from ..spec.gate import agree
from .devices import check_size, device
from .models import library_line, rc_corners

VDS_PROBE = 0.010          # V: |V_DS| of the r_on point, deep in triode at the drive
W_UNIT = 10.0              # um: a device given by name alone (no drawn width) is probed this wide
SWITCH_DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5")
CORNERS = ("tt", "ss", "ff", "sf", "fs")   # the MOS corners of the kit's model library
FIGURES = ("r_on_ohm_um", "c_g_f_per_um")

# primary transient: a 1 ns ramp, integrated to 2 ns (d, s, b are ideal sources: nothing lags after);
# settled when Q_g at T_SETTLE is within SETTLED of Q_g at T_STOP (relative)
T_RAMP, T_SETTLE, T_STOP, T_STEP = 1e-9, 1.5e-9, 2e-9, 5e-12
SETTLED = 1e-3
# independent check
CHECK_VDS_MAX, CHECK_VDS_STEP = 0.020, 0.001   # V: the sweep brackets +-VDS_PROBE
CHECK_POINTS = 21                              # gate biases 0..|V_GS| for Cgg
CHECK_FREQ = 1e6                               # Hz: far below any gate pole (no gate resistance)
# agreement, relative: the project's 2 % (spec.gate.AGREEMENT), far below the factor 1.5 that must not
# pass. Seen at tt/ss/ff: r_on within 0.07 %, C_g within 0.04 % (21-point trapezoid over V_GS), at
# W = 10 um and at the drawn widths of blocks/rsc alike.
TOL_R_ON = 0.02
TOL_C_G = 0.02

HERE = Path(__file__).resolve().parent
# where the benches run: the switch figures' RC corner and temperature, the MiM unit's device corner,
# RC corners and temperature (one table, unit_figures.toml)
SETTINGS = tomllib.loads((HERE / "unit_figures.toml").read_text())


def _fmt(x: float) -> str:
    return format(float(x), ".12g")


def polarity(name: str) -> int:
    """+1 for an NMOS switch, -1 for a PMOS one (the sign of its V_GS and V_DS when on)."""
    return -1 if device(name).name.startswith("pfet") else 1


@dataclass(frozen=True)
class Probe:
    """One switch device as drawn: an nf=1 device of W um (a drawn unit, or one finger of a fingered
    one) at the device's minimum L, with the drawn device's junction geometry."""
    device: str
    w: float

    @property
    def label(self) -> str:
        """Its name in a deck: the device and W in nm (nfet_01v8_w2305)."""
        return f"{self.device}_w{round(self.w * 1000)}"


def _probes(devices) -> dict:
    """{item as given: (label, Probe)}: a name is probed at W_UNIT under its own name."""
    out = {}
    for d in devices:
        if isinstance(d, Probe):
            out[d] = (d.label, d)
        else:
            out[d] = (d, Probe(d, W_UNIT))
    return out


def _validate(corners, devices, vgs) -> tuple[tuple[str, ...], dict, float]:
    """Stop on anything unknown, or a size the kit cannot draw, before a file is written."""
    corners, devices = tuple(dict.fromkeys(corners)), tuple(dict.fromkeys(devices))
    if not corners or not devices:
        raise NestedError("unit figures: give at least one corner and one device")
    names = [d.device if isinstance(d, Probe) else d for d in devices]
    bad = [d for d in names if d not in SWITCH_DEVICES]
    if bad:
        raise NestedError(f"unit figures: unknown switch device {', '.join(map(repr, bad))}; "
                          f"known: {', '.join(SWITCH_DEVICES)}")
    bad = [c for c in corners if c not in CORNERS]
    if bad:
        raise NestedError(f"unit figures: unknown corner {', '.join(map(repr, bad))}; "
                          f"the kit's MOS corners are {', '.join(CORNERS)}")
    if isinstance(vgs, bool) or not (isinstance(vgs, (int, float)) and math.isfinite(vgs) and 0 < vgs <= 5.0):
        raise NestedError(f"unit figures: gate drive |V_GS| must be in (0, 5] V, got {vgs!r}")
    probes = _probes(devices)
    for _, p in probes.values():
        check_size(p.device, p.w, device(p.device).lmin)   # a size the kit can draw, on its grid
    labels = [lb for lb, _ in probes.values()]
    if len(set(labels)) != len(labels):
        raise NestedError(f"unit figures: two probes share a name in {labels}")
    return corners, probes, float(vgs)


def _instance(name: str, p: Probe, d: str, g: str) -> str:
    """The probe's instance line, source and body on ground: the library's drawn device in its
    simulation form (prims/component.py Dev: nf=1, ad/as/pd/ps of the generator's drawn geometry)."""
    from ..prims.component import Dev   # the drawn device's one description (prims sits above kit)
    return Dev(name, p.device, p.w, device(p.device).lmin, d, g, "0", "0", "switch", 0, 0).spice("sim")


def _render(template: str, corner: str, probes: dict, vgs: float, folder: Path, temp: float | None = None,
            **extra) -> str:
    """A switch-figure deck at (corner, [switch] rc, `temp` or [switch] temp_c); its composed model
    library is written into `folder` (the run's own)."""
    devs = []
    for label, p in probes.values():
        s = polarity(p.device)
        devs.append({"name": label, "device": p.device, "model": device(p.device).model,
                     "l": _fmt(device(p.device).lmin), "w": _fmt(p.w), "sign": s, "vg": _fmt(s * vgs),
                     "vd": _fmt(s * VDS_PROBE),
                     # primary deck: r_on device (drain rd_, gate rg_), gate-charge device (gate gq_);
                     # check deck: DC device (drain sd_, gate sg_), AC device (gate ag_)
                     "x_r": _instance(f"r_{label}", p, f"rd_{label}", f"rg_{label}"),
                     "x_q": _instance(f"q_{label}", p, "0", f"gq_{label}"),
                     "x_s": _instance(f"s_{label}", p, f"sd_{label}", f"sg_{label}"),
                     "x_a": _instance(f"a_{label}", p, "0", f"ag_{label}")})
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template(template).render(
        model_lib_line=library_line(folder, corner, SETTINGS["switch"]["rc"]), corner=corner,
        rc=SETTINGS["switch"]["rc"], temp=_fmt(SETTINGS["switch"]["temp_c"] if temp is None else temp),
        vgs=_fmt(vgs), vds=_fmt(VDS_PROBE), devices=devs, **extra)


def _fresh(folder: Path) -> Path:
    if folder.exists():
        shutil.rmtree(folder)  # one run folder a run: nothing of an earlier run is reused
    folder.mkdir(parents=True)
    return folder


def _per_corner(fn, corners) -> dict:
    """fn(corner) for every corner in parallel; each ngspice run is one thread (run_deck)."""
    n = max(1, min(len(corners), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=n) as ex:
        return dict(zip(corners, ex.map(fn, corners)))


def _transpose(by_corner: dict, keys) -> dict:
    return {d: {c: by_corner[c][d] for c in by_corner} for d in keys}


def measure(rundir: Path, corners=("tt", "ss", "ff"), devices=SWITCH_DEVICES, vgs=None, *,
            charge: bool = True, temp: float | None = None) -> dict:
    """{device or Probe: {corner: {"r_on_ohm_um", "c_g_f_per_um"}}} from the primary deck, one folder a
    corner, at gate drive |V_GS| = vgs (no default: the design's driver gives it). `devices` holds
    names (probed at W_UNIT) and Probes (a device as drawn); the result is keyed by the items given.
    With charge=False the deck is the op point alone and gives r_on only (a width search). `temp`
    (C): None is unit_figures.toml's [switch] temp_c, where `nested size` measures."""
    corners, probes, vgs = _validate(corners, devices, vgs)
    if temp is not None and not (isinstance(temp, (int, float)) and not isinstance(temp, bool)
                                 and -55.0 <= temp <= 150.0):
        raise NestedError(f"unit figures: temperature must be in [-55, 150] C, got {temp!r}")
    rundir = Path(rundir).resolve()
    figures = FIGURES if charge else ("r_on_ohm_um",)

    def one(corner: str) -> dict:
        name = f"unit_figures_{corner}"
        folder = _fresh(rundir / name)
        deck = _render("unit_figures.spice.j2", corner, probes, vgs, folder, temp=temp, charge=charge,
                       t_ramp=_fmt(T_RAMP), t_settle=_fmt(T_SETTLE), t_stop=_fmt(T_STOP),
                       t_step=_fmt(T_STEP))
        want = [f"{f}_{lb}" for lb, _ in probes.values() for f in figures + (("qg", "qgset") if charge else ())]
        m = run_deck(deck, folder, name, expect_meas=want).meas
        for lb, _ in probes.values() if charge else ():
            q, q_set = m[f"qg_{lb}"], m[f"qgset_{lb}"]
            if not abs(q - q_set) <= SETTLED * abs(q):
                raise FlowStepFailed(f"{name}: {lb} gate charge {q_set:g} C at {T_SETTLE:g} s but {q:g} C "
                                     f"at {T_STOP:g} s: it has not settled after the ramp")
        return {k: {f: m[f"{f}_{lb}"] for f in figures} for k, (lb, _) in probes.items()}

    return _transpose(_per_corner(one, corners), probes)


def check(rundir: Path, corners=("tt", "ss", "ff"), devices=SWITCH_DEVICES, vgs=None) -> dict:
    """The same figures from the independent deck, read back and reduced in numpy.

    r_on: a cubic fit of I_D(V_DS) over the +-CHECK_VDS_MAX sweep, taken at the primary's V_DS
    (V_DS / I_D there, the primary's definition); "r_on_slope_ohm_um" is the small-signal
    1 / (dI_D/dV_DS) at V_DS = 0 from the same fit, for the record.
    c_g: Cgg = Im(I_gate) / (2 pi f V_ac) at CHECK_POINTS biases, trapezoid over V_GS -> Q_g.
    """
    corners, probes, vgs = _validate(corners, devices, vgs)
    rundir = Path(rundir).resolve()
    points = [_fmt(vgs * k / (CHECK_POINTS - 1)) for k in range(CHECK_POINTS)]

    def one(corner: str) -> dict:
        name = f"unit_figures_check_{corner}"
        folder = _fresh(rundir / name)
        deck = _render("unit_figures_check.spice.j2", corner, probes, vgs, folder, raw_name=f"{name}.raw",
                       vds_max=_fmt(CHECK_VDS_MAX), vds_step=_fmt(CHECK_VDS_STEP),
                       vgs_points=points, f_ac=_fmt(CHECK_FREQ))
        res = run_deck(deck, folder, name, expect_meas=[])
        plots = read_raw(res.raw)
        if len(plots) != 1 + CHECK_POINTS:
            raise FlowStepFailed(f"{res.raw}: {len(plots)} plots, expected 1 DC sweep + {CHECK_POINTS} AC")
        dc, acs = plots[0], plots[1:]
        out = {}
        for k, (d, pr) in probes.items():
            s, w = polarity(pr.device), pr.w
            vds = dc["v(vds)"].real
            idr = dc[f"i(vid_{d})"].real          # current into the drain
            p = np.polyfit(vds, idr, 3)
            r_chord = s * VDS_PROBE / np.polyval(p, s * VDS_PROBE)
            vg = np.array([a[f"vgs_{d}"][0].real for a in acs])
            # delivered current -i(V); its imaginary part is omega * Cgg * V_ac (V_ac = 1 V)
            cgg = np.array([(-a[f"i(vac_{d})"][0]).imag for a in acs]) / (2 * np.pi * CHECK_FREQ)
            if not np.allclose(np.abs(vg), np.asarray(points, float), atol=1e-9):
                raise FlowStepFailed(f"{res.raw}: {d} gate biases {vg} are not the points asked")
            q = np.trapezoid(cgg, vg)          # signed: vg runs 0 -> -vgs for a PMOS
            out[k] = {"r_on_ohm_um": float(r_chord * w),
                      "c_g_f_per_um": float(q / (vg[-1] * w)),
                      "r_on_slope_ohm_um": float(w / p[-2])}
        return out

    return _transpose(_per_corner(one, corners), probes)


def disagreements(primary: dict, independent: dict, tol_r: float = TOL_R_ON,
                  tol_c: float = TOL_C_G) -> list[str]:
    """Every figure of `primary` that `independent` misses by more than its tolerance, or lacks."""
    out = []
    for d, by_corner in primary.items():
        for c, figs in by_corner.items():
            for f, tol in (("r_on_ohm_um", tol_r), ("c_g_f_per_um", tol_c)):
                got = figs.get(f)
                ind = independent.get(d, {}).get(c, {}).get(f)
                if got is None or ind is None or not agree(got, ind, tol):
                    out.append(f"{d} {c} {f}: primary {got!r} and independent {ind!r} "
                               f"disagree by more than {tol:.0%}")
    return out


# ---------------------------------------------------------------------------------------------
# the MiM flying-cap unit

MIM_DEVICE = "cap_mim_m3_1"
MIM_CORNERS = tuple(SETTINGS["mim"]["rc_corners"])   # RC corners: typical, cap low, cap high
MIM_F_AC = 1e6


def measure_mim(rundir: Path, corners=MIM_CORNERS, w: float = 30.0, l: float = 30.0) -> dict:
    """{RC corner: farads} of one MiM unit W x L at unit_figures.toml's [mim] device corner and
    temperature: AC (primary) held against a transient charge (2 %)."""
    bad = [c for c in corners if c not in rc_corners()]
    if bad or not corners:
        raise NestedError(f"MiM unit: unknown RC corner {', '.join(map(repr, bad))}; known: "
                          f"{', '.join(rc_corners())}")
    check_size(MIM_DEVICE, w, l)
    rundir = Path(rundir).resolve()
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined)

    mim = SETTINGS["mim"]

    def one(rc: str) -> float:
        name = f"mim_unit_{rc}"
        folder = _fresh(rundir / name)
        deck = env.get_template("mim_unit.spice.j2").render(
            model_lib_line=library_line(folder, mim["corner"], rc), corner=mim["corner"], rc=rc,
            temp=_fmt(mim["temp_c"]), device=MIM_DEVICE, model=device(MIM_DEVICE).model, w=_fmt(w), l=_fmt(l),
            f_ac=_fmt(MIM_F_AC))
        m = run_deck(deck, folder, name, expect_meas=["c_ac", "c_tran"]).meas
        if not agree(m["c_ac"], m["c_tran"]):
            raise FlowStepFailed(f"{name}: MiM unit C from AC {m['c_ac']:g} F and from charge "
                                 f"{m['c_tran']:g} F disagree by more than 2 %")
        return m["c_ac"]

    return _per_corner(one, corners)
