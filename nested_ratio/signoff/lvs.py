"""LVS: Magic extraction of the GDS, netgen against the schematic netlist with the kit's setup.

netgen exits 0 even when LVS fails, so the verdict is read from its reports: the last JSON entry
must show no bad nets, no bad elements, no property errors, equal net and device counts and the
same pins; the text report must say the circuits match uniquely, with no property errors and no
failed pin matching.

netgen matches a top cell's pins by name, so it passes a reference whose `.subckt` line lists the
ports in another order (an instance that connects by position would be wired wrongly). The
extraction therefore writes the `.subckt` line in the layout's declared port order (a primitive's
component ports, a block's symbol pins), and the step fails when that line's order is not the
reference's, or a declared port has no label in the layout.

`lvs` is `extract` then `compare`; `compare` alone judges another reference against a layout
netlist already extracted (no second extraction).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from ..errors import FlowStepFailed
from ..kit import get_kit, require_tool
from ..kit.tool import run_tool
from ..spice import subckt_body, subckt_pins
from .common import Verdict, magic_extract, timed


def extract(gds: Path, top: str, rundir: Path, ports: list[str]) -> Path:
    """Extract `top` from `gds` for LVS (devices and connectivity), its `.subckt` line in the order
    of `ports`, the layout's declared interface."""
    return magic_extract(gds, top, rundir, "lvs", [f"{top}.spice"], ports=ports)[0]


def port_order_problems(layout: list[str], reference: list[str], declared: list[str]) -> list[str]:
    """The extracted `.subckt` line's ports (`layout`, in the declared order) against the
    reference's, in order; and every declared port on the extracted line (a port without a label,
    or shorted to another, is missing from it)."""
    why = []
    missing = [p for p in declared if p not in layout]
    if missing:
        why.append(f"declared port(s) missing from the extracted .subckt line (no label in the layout, "
                   f"or shorted to another port): {missing}")
    if layout != reference:
        what = "port order differs" if sorted(layout) == sorted(reference) else "port lists differ"
        why.append(f"{what}: layout {layout} reference {reference}")
    return why


def judge_report(report_txt: str, report_json: list) -> tuple[bool, dict, list[str]]:
    """Decide LVS from netgen's text and JSON reports (netgen's exit code says nothing)."""
    why = [] if report_json else ["netgen's JSON report holds no comparison"]
    last = report_json[-1] if report_json else {}
    devs = last.get("devices", [[], []])
    nets = last.get("nets", [0, 0])
    pins = last.get("pins", [[], []])
    n_dev = [sum(n for _, n in side) for side in devs] if devs else [0, 0]
    for key in ("badnets", "badelements", "properties"):
        if last.get(key):
            why.append(f"{key}: {len(last[key])}")
    if len(nets) != 2 or nets[0] != nets[1]:
        why.append(f"net counts differ: {nets}")
    if n_dev[0] != n_dev[1] or (devs and sorted(map(tuple, devs[0])) != sorted(map(tuple, devs[1]))):
        why.append(f"device counts differ: {devs}")
    if len(pins) != 2 or sorted(pins[0]) != sorted(pins[1]):
        why.append(f"pin lists differ: {pins}")
    if "Circuits match uniquely." not in report_txt:
        why.append("netgen did not report 'Circuits match uniquely.'")
    if "Property errors were found" in report_txt:
        why.append("netgen found property errors")
    if "failed pin matching" in report_txt:
        why.append("netgen failed pin matching")
    counts = {"nets": f"{nets[0]}/{nets[1]}" if len(nets) == 2 else nets,
              "devices": f"{n_dev[0]}/{n_dev[1]}", "pins": f"{len(pins[0])}/{len(pins[1])}" if len(pins) == 2 else pins}
    return (not why), counts, why


def judge_deviceless(ext_text: str, extract_log: str, layout_ports: list[str],
                     schematic_ports: list[str]) -> tuple[bool, dict, list[str]]:
    """A cell without devices (a shielded wire): netgen compares nothing there ("has no elements
    and/or nodes.  Not checked."), so it is judged from Magic's extraction itself. Each schematic pin
    must be one net of its own and the layout must hold no other net:
    - the extracted pins are the schematic's (of two shorted pins Magic keeps one, and warns
      'Ports "a" and "b" are electrically shorted');
    - each pin's name labels exactly one node of the top cell's .ext: an open leaves two nodes of
      one name, which ext2spice writes as one net;
    - no node on no pin (a floating piece of metal)."""
    # a net tied to the substrate (a p+ tap's) is Magic's `substrate` record, every other a `node`;
    # with no tap Magic still writes the substrate, on layer `space` at its infinite corner: that
    # record is the bulk, not a drawn net, and is no net of the layout's
    nodes = [m.group(2) for m in re.finditer(r'^(node|substrate) "([^"]+)"(.*)$', ext_text, re.M)
             if not (m.group(1) == "substrate" and m.group(3).split()[4:5] == ["space"])]
    why = []
    if sorted(layout_ports) != sorted(schematic_ports):
        why.append(f"pin lists differ: layout {layout_ports}, schematic {schematic_ports}")
    for p in schematic_ports:
        k = nodes.count(p)
        if k != 1:
            why.append(f"pin {p} is on no net of the layout" if k == 0 else
                       f"pin {p} is split over {k} separate nets of the layout (an open)")
    extra = sorted(n for n in nodes if n not in schematic_ports)
    if extra:
        why.append(f"the layout holds {len(extra)} net(s) on no pin: {', '.join(extra[:5])}")
    why += sorted({ln.strip() for ln in extract_log.splitlines() if "electrically shorted" in ln})
    counts = {"nets": f"{len(nodes)}/{len(schematic_ports)}", "devices": "0/0",
              "pins": f"{len(layout_ports)}/{len(schematic_ports)}"}
    return (not why), counts, why


def lvs(gds: Path, top: str, schematic: Path, rundir: Path, ports: list[str]) -> Verdict:
    """LVS of `top` in `gds` against the netlist `schematic`; `ports` is the layout's declared port
    order (the `.subckt` line of both must follow it)."""
    t = timed()
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    v = compare(extract(gds, top, rundir, ports), top, schematic, rundir, ports)
    v.wall = t()
    return v


def compare(layout_net: Path, top: str, schematic: Path, rundir: Path, ports: list[str]) -> Verdict:
    """The LVS verdict of an extracted layout netlist (`extract`'s, its Magic files beside it)
    against `schematic`, netgen's work in `rundir`: netgen's reports, or for a cell without devices
    the extraction itself, and the port order."""
    t = timed()
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    layout_net = Path(layout_net).resolve()
    schem_text, layout_text = Path(schematic).read_text(), layout_net.read_text()
    order = port_order_problems(subckt_pins(layout_text, top), subckt_pins(schem_text, top), ports)
    if not subckt_body(schem_text, top) and not subckt_body(layout_text, top):
        # no device on either side: netgen would say "Not checked."; judge the nets from the extraction
        ok, counts, why = judge_deviceless((layout_net.parent / "ext" / f"{top}.ext").read_text(),
                                           (layout_net.parent / "extract_lvs.log").read_text(),
                                           subckt_pins(layout_text, top), subckt_pins(schem_text, top))
    else:
        ok, counts, why = _netgen(layout_net, top, Path(schematic).resolve(), rundir)
    v = Verdict("lvs", top, ok and not order, counts=counts, details=why + order)
    if v.ok:
        v.counts["result"] = "match"
    v.wall = t()
    return v


def _netgen(layout_net: Path, top: str, schematic: Path, rundir: Path) -> tuple[bool, dict, list[str]]:
    """netgen with the kit's setup in `rundir`, judged from its reports."""
    kit = get_kit()
    netgen = require_tool("netgen")
    report = rundir / "lvs_report.out"
    rjson = rundir / "lvs_report.json"
    for p in (report, rjson):
        if p.exists():
            p.unlink()
    proc = run_tool([netgen, "-batch", "lvs", f"{layout_net} {top}", f"{schematic} {top}",
                     str(kit.netgen_setup), str(report), "-json"], rundir)
    (rundir / "netgen.log").write_text(proc.out + proc.err)
    if not report.is_file() or not rjson.is_file():
        raise FlowStepFailed(f"netgen wrote no report for {top}; see {rundir}/netgen.log")
    return judge_report(report.read_text(), json.loads(rjson.read_text()))
