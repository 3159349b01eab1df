"""The switch's constant-Ron driver, read from its xschem schematic (switch_driver.sch).

The schematic is the driver's source: its devices, sizes and nets. `driver_devices()` netlists it with
xschem in batch (nested_ratio.schematic) and returns its devices as the primitive's own Dev/Cap
records, with the schematic's pins `g` and `s` renamed to the switch's gate and source nets. The
switch cell's netlist (the LVS reference and the simulation form) is then the switch devices plus
these, so the layout, LVS and the benches all draw from the one schematic.

How the driver works (Urso 2020, Sec. III and Fig. 9(c), moved to an nfet whose body is its source):
the on-state V_GS is vrep, made once by a replica nfet_01v8 biased by a small current (the drive_rail
block), carried onto each switch's source by a flying cap (CF: across vrep/vss in the on phase,
across h/s in the off phase) into a reservoir (MCH, between h and s). The thick transmission gate
MPG/MNG shares h onto the gate when en is high; MNOFF pulls the gate to the source when en is low
(the paper's fast turn-off, M4). The level shifter takes en (0..vdd_ctl) to x0/xb0 (0..vh), which
are never high together, so the flying cap's two phases never overlap.
"""
from __future__ import annotations

import re
import tempfile
from functools import lru_cache
from pathlib import Path

from ...errors import NestedError
from ...kit.devices import DEVICES
from ..component import Cap, Dev

HERE = Path(__file__).resolve().parent
SCHEMATIC = HERE / "switch_driver.sch"
PORTS = ("g", "s", "en", "vdd_ctl", "vss", "vh", "vrep", "vin")

_LINE = re.compile(r"^X(\S+)\s+(.*?)\s+sky130_fd_pr__(\S+)\s+(.*)$", re.I)
_PARAM = re.compile(r"(\w+)\s*=\s*([^\s]+)")


@lru_cache(maxsize=2)
def _netlist_text(sch: Path = SCHEMATIC) -> str:
    from ...schematic import netlist_sch
    with tempfile.TemporaryDirectory(prefix="nested_switch_driver_") as tmp:
        p = netlist_sch(sch, Path(tmp), f"{sch.stem}.spice", lvs=True, top_is_subckt=True)
        return p.read_text()


def parse(text: str) -> list[tuple[str, str, dict, list[str]]]:
    """(instance, kit device, params, nets) for each device line of a netlisted schematic."""
    out = []
    for ln in text.splitlines():
        m = _LINE.match(ln.strip())
        if not m:
            continue
        name, nets, model, rest = m.groups()
        if model not in DEVICES:
            raise NestedError(f"switch_driver.sch: {name} is a {model}, which the library does not draw")
        params = {k.lower(): v for k, v in _PARAM.findall(rest)}
        out.append((name, model, params, nets.split()))
    if not out:
        raise NestedError("switch_driver.sch netlisted to no devices")
    return out


def driver_devices(source: str, gate: str = "g") -> list:
    """The driver's devices with the schematic's `s` and `g` pins renamed to `source` and `gate` (a
    single switch's source b, a back-to-back pair's common source s: one driver for both; analysis.md
    Sec. 6 has the pair's on-phase refresh, tried and dropped)."""
    rename = {"s": source, "g": gate}
    devs = []
    for name, model, p, nets in parse(_netlist_text(SCHEMATIC)):
        nets = [rename.get(n, n) for n in nets]
        w, l = float(p["w"]), float(p["l"])
        if DEVICES[model].kind == "mim":
            top, bot = nets
            devs.append(Cap(name, model, w, l, top, bot, role="driver", row=0, col=0))
        else:
            d, g, s, b = nets
            devs.append(Dev(name, model, w, l, d, g, s, b, role="driver", row=0, col=0))
    return devs


__all__ = ["driver_devices", "parse", "SCHEMATIC", "PORTS"]
