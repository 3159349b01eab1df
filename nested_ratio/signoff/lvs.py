"""LVS: Magic extraction of the GDS, netgen against the schematic netlist with the kit's setup.

netgen exits 0 even when LVS fails, so the verdict is read from its reports: the last JSON entry
must show no bad nets, no bad elements, no property errors, equal net and device counts and the
same pins; the text report must say the circuits match uniquely, with no property errors and no
failed pin matching.
"""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

from ..errors import FlowStepFailed
from ..kit import get_kit, require_tool
from ..spice import subckt_body, subckt_pins
from .common import Verdict, magic_extract, timed


def extract(gds: Path, top: str, rundir: Path) -> Path:
    """Extract `top` from `gds` for LVS (devices and connectivity)."""
    return magic_extract(gds, top, rundir, "lvs", [f"{top}.spice"])[0]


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


def lvs(gds: Path, top: str, schematic: Path, rundir: Path) -> Verdict:
    t = timed()
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    layout_net = extract(gds, top, rundir)
    schem_text, layout_text = Path(schematic).read_text(), layout_net.read_text()
    if not subckt_body(schem_text, top) and not subckt_body(layout_text, top):
        # no device on either side: netgen would say "Not checked."; judge the nets from the extraction
        ok, counts, why = judge_deviceless((rundir / "ext" / f"{top}.ext").read_text(),
                                           (rundir / "extract_lvs.log").read_text(),
                                           subckt_pins(layout_text, top), subckt_pins(schem_text, top))
        v = Verdict("lvs", top, ok, counts=counts, details=why)
        if ok:
            v.counts["result"] = "match"
        v.wall = t()
        return v
    kit = get_kit()
    netgen = require_tool("netgen")
    report = rundir / "lvs_report.out"
    rjson = rundir / "lvs_report.json"
    for p in (report, rjson):
        if p.exists():
            p.unlink()
    proc = subprocess.run([netgen, "-batch", "lvs", f"{layout_net} {top}", f"{Path(schematic).resolve()} {top}",
                           str(kit.netgen_setup), str(report), "-json"],
                          cwd=rundir, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (rundir / "netgen.log").write_text(proc.stdout + proc.stderr)
    if not report.is_file() or not rjson.is_file():
        raise FlowStepFailed(f"netgen wrote no report for {top}; see {rundir}/netgen.log")
    ok, counts, why = judge_report(report.read_text(), json.loads(rjson.read_text()))
    v = Verdict("lvs", top, ok, counts=counts, details=why)
    if ok:
        v.counts["result"] = "match"
    v.wall = t()
    return v
