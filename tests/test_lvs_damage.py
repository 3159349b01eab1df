"""LVS alone catches two damages of the LVS reference netlist (the netlist LVS compares the extracted
layout with), for one signed-off build of every primitive kind and for every block: a copy of the
clean cell's reference is damaged (tests/lvs_damage.py) and compared again with the clean cell's
own extracted layout netlist (signoff.lvs.compare: netgen and the port-order check only, no second
extraction):

- one device's W, then its L, just past the kit's netgen tolerance for its model (read from the
  kit's setup file) fails, and the same change just inside passes;
- the first two ports of the top `.subckt` line swapped fails, by the port-order check (netgen
  itself matches a top cell's pins by name).

DRC, geometry and the spec gate do not read the LVS reference, so a damaged copy leaves them as
they are: each case is judged with the clean cell's own verdicts of those steps (the very objects
the session's sign-off made), LVS's the only new one.

A cell without devices (the shielded clock line, judged by judge_deviceless) has no W or L to
damage: only the port swap applies there. The ladder's resistors carry no W in either netlist (the
width is the model's name, res_xhigh_po_0p35), so netgen compares none: its W case is none, and
that premise is held (no device of either netlist has a W).

Cost: the session's fixtures (the catalog's, each block's) and five netgen runs a cell."""
from __future__ import annotations

import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import lvs_damage as dmg
import pytest
from conftest import REPORT, record_case, record_check
from test_drive_rail import rail  # noqa: F401  (the module's fixture: drive_rail signed off)
from test_rsc_noc import noc  # noqa: F401  (rsc_noc signed off)
from test_rsc_stage import stage  # noqa: F401  (rsc_stage signed off)

from nested_ratio.kit import get_kit
from nested_ratio.prims import catalog
from nested_ratio.schematic import symbol_pins
from nested_ratio.signoff.lvs import compare, lvs
from nested_ratio.spice import subckt_pins

CLASSES = dmg.setup_classes(get_kit().netgen_setup)
# one build of each primitive kind: the first of its kind in the catalog
KINDS: dict[str, str] = {}
for _name, _b in catalog.builds().items():
    KINDS.setdefault(_b["prim"], _name)
# the steps a damaged reference cannot change, judged with the clean cell's verdicts
UNCHANGED = ("drc", "geometry", "spec")
PAST = {"caught_by": ["lvs"], "passes": ["drc", "geometry"]}
INSIDE = {"passes": ["lvs", "drc", "geometry"]}


@dataclass
class Clean:
    """A clean cell as the session signed it off: its extracted layout netlist, its LVS reference,
    the layout's declared port order and every verdict of its sign-off."""
    label: str
    top: str
    layout_net: Path
    reference: Path
    ports: list[str]
    verdicts: dict


def _prim(name: str, r: dict) -> Clean:
    c = r["component"]
    return Clean(name, c.name, r["dir"] / f"{c.name}.signoff" / "lvs" / f"{c.name}.spice",
                 r["dir"] / f"{c.name}.spice", list(c.ports), r["verdicts"])


def _block(fl, verdicts: dict, lvs_dir: str, reference: Path | None = None) -> Clean:
    return Clean(fl.cell, fl.cell, fl.dir / lvs_dir / f"{fl.cell}.spice",
                 reference or fl.dir / "schematic" / f"{fl.cell}.spice", symbol_pins(fl.cell), verdicts)


def _damages(cl: Clean) -> list[tuple[str, dict, str | None, str]]:
    """(case name, its case entry, the damaged reference's text (None: no such case), what was
    changed) for the W and L cases at both sides of the tolerance and the port swap."""
    text = cl.reference.read_text()
    out = []
    for prop in ("w", "l"):
        for side, frac, case in (("past", dmg.PAST, {**PAST, "because": {"lvs": "netgen found property errors"}}),
                                 ("inside", dmg.INSIDE, INSIDE)):
            got = dmg.scale(text, cl.top, prop, frac, CLASSES)
            if got is None:
                out.append((f"{prop}_{side}", case, None, f"no device carries {prop.upper()}"))
                continue
            damaged, w = got
            members = w["devices"][0] + (f" +{len(w['devices']) - 1} in its group" if len(w["devices"]) > 1 else "")
            what = (f"{w['subckt']}/{members} {w['model'].split('__')[-1]} {w['prop']} {w['old'][0]:g} -> "
                    f"{w['new'][0]:.8g} um, tol {w['tolerance']:g} (kit setup), rel diff {w['relative']:.4%}")
            out.append((f"{prop}_{side}", case, damaged, what))
    damaged, (a, b) = dmg.swap_ports(text, cl.top)
    out.append(("port_swap", {**PAST, "because": {"lvs": "port order differs"}}, damaged,
                f".subckt {cl.top} ports {a} <-> {b}"))
    return out


def _judge(cl: Clean, tmp: Path) -> None:
    """Every damage of the cell through compare() against the clean extraction, recorded
    (record_case) and printed one line a case; then held."""
    t0 = time.perf_counter()
    assert cl.verdicts["lvs"].ok, f"{cl.label}: the clean cell does not pass LVS: {cl.verdicts['lvs'].details}"
    assert cl.layout_net.is_file() and cl.reference.is_file(), (cl.layout_net, cl.reference)
    # the extraction wrote the layout's declared port order (Magic's own is the labels' reading order)
    assert subckt_pins(cl.layout_net.read_text(), cl.top) == cl.ports
    cases = _damages(cl)

    def run(item):
        name, _, damaged, _ = item
        if damaged is None:
            return None
        ref = tmp / name / cl.reference.name
        ref.parent.mkdir(parents=True)
        ref.write_text(damaged)
        return compare(cl.layout_net, cl.top, ref, tmp / name, cl.ports)

    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as ex:
        got = list(ex.map(run, cases))
    wrong = []
    for (name, case, damaged, what), v in zip(cases, got):
        if v is None:
            REPORT.append(f"lvs damage {cl.label:18s} {name:9s} none: {what}")
            _hold_no_case(cl, name)
            continue
        # DRC, geometry and the spec gate never read the LVS reference: the damaged copy's are the
        # clean cell's own verdicts; only LVS is judged again
        verdicts = {s: cl.verdicts[s] for s in UNCHANGED if s in cl.verdicts} | {"lvs": v}
        record_case("lvs_damage", f"{cl.label}.{name}", case, verdicts)
        must_fail = "lvs" in case.get("caught_by", [])
        why = case.get("because", {}).get("lvs")
        right = (not v.ok if must_fail else v.ok) and (why is None or why in " | ".join(v.details))
        REPORT.append(f"lvs damage {cl.label:18s} {name:9s} {what}: LVS {'FAIL' if not v.ok else 'PASS'} "
                      f"({'as it must' if right else 'WRONG'}){' -- ' + v.details[-1] if v.details else ''}")
        if not right:
            wrong.append(f"{name}: {what}: {v.line()} {v.details}")
        for s in case["passes"]:
            if s != "lvs" and not verdicts[s].ok:
                wrong.append(f"{name}: the clean {s} does not pass: {verdicts[s].details}")
    REPORT.append(f"lvs damage {cl.label:18s} {sum(v is not None for v in got)} comparisons with the clean extraction, "
                  f"{time.perf_counter() - t0:.1f} s")
    assert not wrong, wrong


def _hold_no_case(cl: Clean, name: str) -> None:
    """A W or L case the cell does not have: no device of either netlist carries that property
    (the clock line: no device at all; the ladder: no W, its width is its model's name)."""
    prop = name.split("_")[0]
    for path in (cl.reference, cl.layout_net):
        devs = dmg.device_cards(path.read_text(), cl.top, CLASSES)
        assert not [d.name for d in devs if prop in d.params], f"{cl.label}: {path.name} has devices with {prop}"
        assert prop == "w" or not devs, f"{cl.label}: every device has an L, yet no L case was made"


# ---------------------------------------------------------------------------------------------


def test_netgen_tolerance_is_relative_to_the_mean(tmp_path):
    """The formula the damages use, on a one-device pair with netgen and the kit's setup: W (and L)
    changed by the ratio (1 + r/2)/(1 - r/2) fails at r = 1.001 tol and passes at r = 0.999 tol,
    up and down; and W(1 + 1.001 tol), past the tolerance relative to one side, still passes (the
    difference is taken against the mean of the two)."""
    model = "sky130_fd_pr__nfet_01v8"
    tol = CLASSES[model].tolerance

    def one(name: str, w: float, l: float) -> Path:
        p = tmp_path / name / "one.spice"
        p.parent.mkdir()
        p.write_text(f".subckt one d g s b\nX1 d g s b {model} W={w:.12g} L={l:.12g}\n.ends one\n")
        return p

    layout = one("layout", 1.0, 1.0)
    results = {}
    for prop in ("w", "l"):
        for frac in (dmg.PAST, dmg.INSIDE):
            for sign in (1, -1):
                x = dmg.ratio(frac * tol[prop]) ** sign
                ref = one(f"{prop}_{frac}_{sign}", x if prop == "w" else 1.0, x if prop == "l" else 1.0)
                results[(prop, frac, sign)] = compare(layout, "one", ref, ref.parent, ["d", "g", "s", "b"])
    one_sided = one("one_sided", 1 + dmg.PAST * tol["w"], 1.0)
    v_one_sided = compare(layout, "one", one_sided, one_sided.parent, ["d", "g", "s", "b"])
    for (prop, frac, sign), v in results.items():
        REPORT.append(f"lvs tolerance {prop.upper()} 1 vs {dmg.ratio(frac * tol[prop]) ** sign:.8f} "
                      f"({frac:g} x tol {tol[prop]:g} of the mean): LVS {'PASS' if v.ok else 'FAIL'}")
    REPORT.append(f"lvs tolerance W 1 vs {1 + dmg.PAST * tol['w']:.8f} ({dmg.PAST:g} x tol of W alone, "
                  f"{dmg.relative_difference(1, 1 + dmg.PAST * tol['w']):.4%} of the mean): "
                  f"LVS {'PASS' if v_one_sided.ok else 'FAIL'}")
    ok = all(v.ok == (frac == dmg.INSIDE) for (_, frac, _), v in results.items()) and v_one_sided.ok
    record_check("lvs_tolerance_relative_to_mean", ok, tolerance=tol)
    for (prop, frac, sign), v in results.items():
        assert v.ok == (frac == dmg.INSIDE), (prop, frac, sign, v.details)
        if not v.ok:
            assert "netgen found property errors" in v.details, v.details
    assert v_one_sided.ok, v_one_sided.details


def test_declared_port_without_label_fails_clearly(tmp_path):
    """A declared port the layout has no label for is an LVS failure that names it (the extraction
    leaves it out of the `.subckt` line), not a crash."""
    c = catalog.make(catalog.builds()[KINDS["clockline"]])
    gds = c.write_gds(tmp_path / f"{c.name}.gds")
    ref = c.write_netlists(tmp_path)["lvs"]
    v = lvs(gds, c.name, ref, tmp_path / "lvs", list(c.ports) + ["nolabel"])
    REPORT.append(f"lvs damage declared port without a label: {v.line()} -- {v.details}")
    assert not v.ok
    assert any(d.startswith("declared port(s) missing from the extracted .subckt line (no label")
               and d.endswith(": ['nolabel']") for d in v.details), v.details


@pytest.mark.parametrize("kind", sorted(KINDS))
def test_primitive_kind(kind, prim_runs, tmp_path):
    name = KINDS[kind]
    _judge(_prim(name, prim_runs[name]), tmp_path)


def test_sc21_unit(flow_runs, tmp_path):
    good = flow_runs["good"]
    _judge(_block(good.flow, good.verdicts, "lvs"), tmp_path)


def test_wcomp(wcomp_runs, tmp_path):
    good = wcomp_runs["good"]
    _judge(_block(good.flow, good.verdicts, "lvs", good.nets["lvs"]), tmp_path)


def test_rsc_noc(noc, tmp_path):  # noqa: F811
    _judge(_block(noc["flow"], noc["verdicts"], "lvs"), tmp_path)


def test_drive_rail(rail, tmp_path):  # noqa: F811
    _judge(_block(rail["flow"], rail["verdicts"], "lvs"), tmp_path)


def test_rsc_stage(stage, tmp_path):  # noqa: F811
    _judge(_block(stage["flow"], stage["verdicts"], "lvs"), tmp_path)
