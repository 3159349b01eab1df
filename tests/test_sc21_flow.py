"""sc21_unit through every sign-off step and the benches; each planted fault caught by its gate."""
from __future__ import annotations

from conftest import REPORT


def _report(title, verdict):
    REPORT.append(f"{title:28s} {verdict.line()}")


def test_signoff_clean(flow_runs):
    good = flow_runs["good"]
    for step in ("gds", "drc", "lvs", "pex", "geometry"):
        _report("sc21_unit", good.verdicts[step])
    drc = good.verdicts["drc"]
    assert drc.ok, drc.details
    assert drc.counts == {"klayout violations": 0, "magic error tiles": 0}
    lvs = good.verdicts["lvs"]
    assert lvs.ok and lvs.counts["result"] == "match", lvs.details
    assert good.verdicts["pex"].ok
    assert good.verdicts["geometry"].ok, good.verdicts["geometry"].details


def test_spec_after_extraction(flow_runs):
    good = flow_runs["good"]
    v = good.verdicts["spec"]
    _report("sc21_unit", v)
    for d in v.details:
        REPORT.append(f"{'':28s}{d}")
    for r in good.runs:
        REPORT.append(f"{'':28s}  sim {r['netlist']:9s} {r['corner']} {r['temp']:g}C wall {r['wall_s']:.1f} s")
    assert v.ok, v.details
    kinds = {(r["netlist"], r["corner"]) for r in good.runs}
    assert kinds == {(k, c) for k in ("schematic", "extracted") for c in ("tt", "ss", "ff")}


def _caught(name, step, flow_runs):
    v = flow_runs[name].verdicts[step]
    REPORT.append(f"fault {name:22s} caught by {step.upper():8s}: {'YES' if not v.ok else 'NO'} -- {v.line()}")
    return v


def test_fault_mim_spacing_cut_caught_by_drc(flow_runs):
    v = _caught("mim_gap_5nm_under", "drc", flow_runs)
    assert not v.ok
    assert any("capm.2a" in d for d in v.details)


def test_mim_spacing_at_rule_passes_drc(flow_runs):
    v = flow_runs["mim_gap_at_rule"].verdicts["drc"]
    REPORT.append(f"limit mim_gap 0.840 um (capm.2a)  : {v.line()}")
    assert v.ok, v.details


def test_fault_open_plate_caught_by_lvs_and_spec(flow_runs):
    assert not _caught("open_plate", "lvs", flow_runs).ok
    v = _caught("open_plate", "spec", flow_runs)
    assert not v.ok
    assert any(("vout_avg" in d or "vout_ripple_pp" in d) and "MISS" in d for d in v.details)


def test_fault_swapped_phases_caught_by_spec_on_efficiency(flow_runs):
    v = _caught("swap_phases", "spec", flow_runs)
    assert not v.ok
    assert any("efficiency" in d and "MISS" in d for d in v.details)


def test_fault_no_ring_caught_by_geometry(flow_runs):
    v = _caught("no_ring", "geometry", flow_runs)
    assert not v.ok and v.counts["guard-ring violations"] == 3


def test_fault_half_width_caught_by_lvs_property(flow_runs):
    v = _caught("half_width", "lvs", flow_runs)
    assert not v.ok
    assert any("propert" in d for d in v.details), v.details


def test_fault_short_vout_top_caught_by_lvs(flow_runs):
    v = _caught("short_vout_top", "lvs", flow_runs)
    assert not v.ok
    assert any("net counts differ" in d or "badnets" in d for d in v.details), v.details
