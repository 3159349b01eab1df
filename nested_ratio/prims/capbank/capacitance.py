"""The capbank's "cap" step: each capacitor's capacitance from Magic's extraction of the GDS, the ratio
check, and alpha.

Magic extracts the flat cell with every capacitance it finds (signoff/capx.py: cthresh 0, coupling
kept) and with the MiM devices, W and L from the drawn capm. An AC bench (cap_matrix.spice.j2) puts
every net of the extracted subcircuit on its own 0 V source, the substrate too, and drives one at a
time: the current into each other source gives a column of the capacitance matrix, with the kit's
MiM model for the devices. Each capacitor's capacitance is the mutual capacitance between its top
and bottom nets, routing and every parasitic between them included; alpha is its bottom net's
mutual capacitance to the substrate divided by that.

Magic also counts the met4 top plate's overlap with the met3 bottom plate inside the capm area
(about 10 fF a 10 x 10 um unit, with sky130A.tech's metal4-metal3 overlap and side-overlap figures)
beside the device; it is the same for every unit, so it shifts each capacitor alike and the ratio
not at all. (tests/test_capbank.py splits C into the two when it checks the figure.)
"""
from __future__ import annotations

import math
import shutil
import tomllib
from functools import lru_cache
from pathlib import Path

import jinja2

from ...bench.ngspice import run_deck, spice_number
from ...errors import FlowStepFailed
from ...files import atomic_write
from ...kit.models import library_line
from ...signoff.capx import extract_cap
from ...signoff.common import Verdict, timed
from ...spice import cards, subckt_pins
from .checks import limits

HERE = Path(__file__).resolve().parent
SUBSTRATE = "VSUBS"     # Magic's name for the substrate node in sky130A extraction
RECIPROCITY = 1e-6      # C(top->bot) and C(bot->top) are one number; a larger difference is a broken bench
# floating-point rounding allowance of the ratio gate: a ratio exactly at the limit passes
ROUNDING = 1e-12


@lru_cache(maxsize=1)
def settings() -> dict:
    """bench.toml's [cap] table: the run's device corner, RC corner, temperature and frequency."""
    return tomllib.loads((HERE / "bench.toml").read_text())["cap"]


def with_substrate_port(netlist: str, cell: str) -> tuple[str, list[str]]:
    """The extracted subcircuit with the substrate node made a port (Magic leaves it internal), and the
    port list. A netlist without substrate capacitance is returned as it is."""
    ports = subckt_pins(netlist, cell)
    uses_sub = any(SUBSTRATE in c.split()[1:3] for c in cards(netlist) if c[:1] and c[:1] in "Cc")
    if not uses_sub or SUBSTRATE in ports:
        return netlist, ports
    out = []
    for c in cards(netlist):
        tok = c.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            c = f"{c} {SUBSTRATE}"
        out.append(c)
    return "\n".join(out) + "\n", ports + [SUBSTRATE]


def cap_matrix(netlist: Path, cell: str, rundir: Path) -> dict[tuple[str, str], float]:
    """{(driven, other): mutual capacitance in F} over every pair of the subcircuit's nets."""
    rundir = Path(rundir).resolve()
    text, ports = with_substrate_port(Path(netlist).read_text(), cell)
    bench_netlist = rundir / "bank.spice"
    atomic_write(bench_netlist, text)
    nets = [p.lower() for p in ports]
    s = settings()
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    deck = env.get_template("cap_matrix.spice.j2").render(
        cell=cell, corner=s["corner"], rc=s["rc"], temp=f"{s['temp_c']:g}",
        model_lib_line=library_line(rundir, s["corner"], s["rc"]),
        netlist=str(bench_netlist), ports=nets, nets=nets, f_hz=f"{s['f_hz']:g}")
    res = run_deck(deck, rundir, "cap_matrix")
    m = {}
    for d in nets:
        for n in nets:
            if n != d:
                m[(d, n)] = res.meas[f"c_{d}__{n}"]
    return m


def ratio_error(c: dict[str, float]) -> float:
    """max/min - 1 of the capacitors' capacitances (a fraction)."""
    vals = list(c.values())
    return max(vals) / min(vals) - 1


def ratio_gate(c: dict[str, float], limit_pct: float | None = None) -> tuple[bool, float, str]:
    """The ratio check: max/min - 1 <= the limit (limits.toml ratio_error, %). Returns ok, the error
    in % and the line for the verdict."""
    lim = limits()["ratio_error"]
    limit_pct = lim["max"] if limit_pct is None else limit_pct
    if len(c) < 2 or min(c.values()) <= 0:
        return False, math.nan, f"ratio check needs two or more positive capacitances, got {c}"
    err = ratio_error(c)
    ok = max(c.values()) <= min(c.values()) * (1 + limit_pct / 100) * (1 + ROUNDING)
    hi = max(c, key=c.get)
    lo = min(c, key=c.get)
    text = (f"capacitance ratio {hi}/{lo} - 1 = {err * 100:.4f} % "
            f"{'<=' if ok else 'exceeds'} {limit_pct:g} % ({lim['source']})")
    return ok, err * 100, text


def _pf(x: float) -> float:
    return float(f"{x * 1e12:.6g}")


def _pct(x: float) -> float:
    return float(f"{x * 100:.6g}")


def figures_from_matrix(m: dict, groups: dict) -> dict:
    """C of each capacitor, its plates' capacitance to the substrate, alpha."""
    sub = SUBSTRATE.lower()
    out = {"c_pf": {}, "c_bot_sub_pf": {}, "c_top_sub_pf": {}, "alpha_pct": {}}
    for x, g in groups.items():
        t, b = g["top"].lower(), g["bot"].lower()
        c_tb, c_bt = m[(t, b)], m[(b, t)]
        if abs(c_tb - c_bt) > RECIPROCITY * abs(c_tb):
            raise FlowStepFailed(f"capacitance bench: C({t}->{b}) = {c_tb:g} F and C({b}->{t}) = {c_bt:g} F "
                                 f"differ: the matrix is not reciprocal, the bench is broken")
        c_sub_b = m.get((b, sub), 0.0)
        c_sub_t = m.get((t, sub), 0.0)
        out["c_pf"][x] = _pf(c_tb)
        out["c_bot_sub_pf"][x] = _pf(c_sub_b)
        out["c_top_sub_pf"][x] = _pf(c_sub_t)
        out["alpha_pct"][x] = _pct(c_sub_b / c_tb)
    return out


def extracted_netlist(workdir: Path, cell: str) -> Path:
    """Where cap_step leaves Magic's capacitance netlist (the independent check reads it there)."""
    return Path(workdir) / f"{cell}.cap.spice"


def cap_step(c, gds: Path, rundir: Path) -> Verdict:
    t = timed()
    rundir = Path(rundir).resolve()
    if rundir.exists():
        shutil.rmtree(rundir)
    net = extract_cap(gds, c.name, rundir)
    m = cap_matrix(net, c.name, rundir / "bench")
    groups = c.info["groups"]
    fig = figures_from_matrix(m, groups)
    caps = {x: fig["c_pf"][x] * 1e-12 for x in groups}
    ok, err_pct, text = ratio_gate(caps)
    n_dev = sum(1 for ln in cards(net.read_text()) if ln[:1] and ln[:1] in "Xx")
    unit_w, unit_l = c.info["w_um"], c.info["l_um"]
    fig.update({"ratio_error_pct": float(f"{err_pct:.6g}"), "ratio_limit_pct": limits()["ratio_error"]["max"],
                "corner": settings()["corner"], "rc": settings()["rc"], "temp_c": settings()["temp_c"],
                "f_hz": settings()["f_hz"], "substrate_net": SUBSTRATE,
                "extracted_devices": n_dev, "extracted_c_cards": sum(1 for ln in cards(net.read_text())
                                                                      if ln[:1] and ln[:1] in "Cc"),
                "unit_um": [unit_w, unit_l], "units_per_cap": c.info["units_per_cap"]})
    counts = {f"C_{x}": f"{fig['c_pf'][x]:.4f} pF" for x in groups}
    counts["ratio error"] = f"{err_pct:.4f} % (max {limits()['ratio_error']['max']:g} %)"
    counts.update({f"alpha_{x}": f"{fig['alpha_pct'][x]:.3f} %" for x in groups})
    details = [text] + [f"capacitor {x}: C = {fig['c_pf'][x]:.5f} pF, bottom plate to substrate "
                        f"{fig['c_bot_sub_pf'][x] * 1e3:.2f} fF (alpha {fig['alpha_pct'][x]:.3f} %), top plate to "
                        f"substrate {fig['c_top_sub_pf'][x] * 1e3:.2f} fF" for x in groups]
    v = Verdict("cap", c.name, ok, counts=counts, details=details, figures=fig)
    v.wall = t()
    return v


def parse_extracted(netlist_text: str) -> tuple[list[tuple[str, str, float, float]], list[tuple[str, str, float]]]:
    """The extracted netlist's MiM devices (top, bottom, W, L) and C cards (a, b, farads)."""
    devs, cs = [], []
    for c in cards(netlist_text):
        tok = c.split()
        if not tok:
            continue
        if tok[0][:1] in "Xx":
            params = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            nodes = [t for t in tok[1:] if "=" not in t]
            devs.append((nodes[0], nodes[1], float(params["w"]), float(params["l"])))
        elif tok[0][:1] in "Cc":
            cs.append((tok[1].rstrip("#"), tok[2].rstrip("#"), spice_number(tok[3])))
    return devs, cs
