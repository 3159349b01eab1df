"""The mapped netlist as Yosys writes it in JSON: the top module's ports, its cell instances and the nets
between them. The XSPICE and transistor-level netlisters both read it from here.

A net is one Yosys bit number; its name in a SPICE deck is its port name (a bus bit `q[2]` as `q_2`),
else a public net name of Yosys, else `n<bit>`.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import NestedError


@dataclass(frozen=True)
class Port:
    name: str
    direction: str     # input | output
    bits: tuple        # Yosys bit numbers, LSB first

    def bit_names(self) -> list[str]:
        """`q[0]`, `q[1]`, ... for a bus, the name alone for one bit (LSB first)."""
        if len(self.bits) == 1:
            return [self.name]
        return [f"{self.name}[{k}]" for k in range(len(self.bits))]


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    conns: dict        # pin -> bit number
    directions: dict   # pin -> input | output


@dataclass(frozen=True)
class Netlist:
    top: str
    ports: tuple       # Port
    instances: tuple   # Instance
    names: dict        # bit number -> net name (SPICE-safe)

    def port(self, name: str) -> Port:
        for p in self.ports:
            if p.name == name:
                return p
        raise NestedError(f"{self.top} has no port {name!r}")

    def inputs(self) -> list[Port]:
        return [p for p in self.ports if p.direction == "input"]

    def outputs(self) -> list[Port]:
        return [p for p in self.ports if p.direction == "output"]

    def net(self, bit: int) -> str:
        return self.names[bit]

    def loads(self, bit: int) -> list[tuple[Instance, str]]:
        """The (instance, input pin) pairs a net drives."""
        return [(i, p) for i in self.instances for p, b in i.conns.items()
                if b == bit and i.directions[p] == "input"]

    def driver(self, bit: int) -> tuple[Instance, str] | None:
        for i in self.instances:
            for p, b in i.conns.items():
                if b == bit and i.directions[p] == "output":
                    return i, p
        return None

    def counts(self) -> dict[str, int]:
        out: dict[str, int] = {}
        for i in self.instances:
            out[i.cell] = out.get(i.cell, 0) + 1
        return dict(sorted(out.items()))


def spice_name(name: str) -> str:
    """A Yosys name as a SPICE node: `q[2]` -> `q_2`, `\\foo` -> `foo`, other specials -> `_`."""
    n = name.lstrip("\\")
    n = re.sub(r"\[(\d+)\]", r"_\1", n)
    return re.sub(r"[^A-Za-z0-9_]", "_", n)


def read_json(path: Path, top: str) -> Netlist:
    """The module `top` of a Yosys JSON netlist. A constant bit on a cell pin (no tie cell) or a
    port bit tied to a constant is an error: the mapping gives every constant a tie cell."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise NestedError(f"the mapped netlist {path} is not readable JSON: {e}") from None
    mod = data.get("modules", {}).get(top)
    if mod is None:
        raise NestedError(f"{path}: no module {top!r} (has {', '.join(data.get('modules', {}))})")
    names: dict[int, str] = {}
    ports = []
    for pname, p in mod.get("ports", {}).items():
        bits = tuple(p["bits"])
        if any(not isinstance(b, int) for b in bits):
            raise NestedError(f"{path}: port {pname} is tied to a constant {bits}; the mapping must "
                              "drive it from a tie cell")
        port = Port(pname, p["direction"], bits)
        if port.direction not in ("input", "output"):
            raise NestedError(f"{path}: port {pname} has direction {port.direction}; input or output")
        for b, n in zip(bits, port.bit_names()):
            names.setdefault(b, spice_name(n))
        ports.append(port)
    for nname, n in sorted(mod.get("netnames", {}).items(), key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        if n.get("hide_name"):
            continue
        bits = n["bits"]
        for k, b in enumerate(bits):
            if isinstance(b, int) and b not in names:
                names[b] = spice_name(nname if len(bits) == 1 else f"{nname}[{k}]")
    insts = []
    for iname, c in sorted(mod.get("cells", {}).items()):
        conns = {}
        for pin, bits in c["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NestedError(f"{path}: instance {iname} ({c['type']}) pin {pin} is {bits}: one net "
                                  "a pin, no constant (the mapping ties constants with tie cells)")
            conns[pin] = bits[0]
            names.setdefault(bits[0], f"n{bits[0]}")
        insts.append(Instance(spice_name(iname), c["type"], conns, dict(c.get("port_directions", {}))))
    taken: dict[str, int] = {}
    for b, n in names.items():                   # two Yosys names that clean to one SPICE name
        if n in taken and taken[n] != b:
            names[b] = f"{n}_n{b}"
        taken[names[b]] = b
    return Netlist(top=top, ports=tuple(ports), instances=tuple(insts), names=names)


def with_cell(netlist: Netlist, instance: str, cell: str) -> Netlist:
    """The netlist with one instance's cell replaced by another of the same pins (a planted fault:
    one gate swapped for another)."""
    from dataclasses import replace
    from ..prims.stdcell import cells as stdcells
    new = stdcells.cell(cell)
    insts = []
    found = False
    for i in netlist.instances:
        if i.name == instance:
            if set(new.pins) != set(i.conns):
                raise NestedError(f"{cell} has pins {sorted(new.pins)}, instance {instance} ({i.cell}) "
                                  f"connects {sorted(i.conns)}")
            i = replace(i, cell=cell, directions=dict(new.pins))
            found = True
        insts.append(i)
    if not found:
        raise NestedError(f"{netlist.top} has no instance {instance!r}")
    return replace(netlist, instances=tuple(insts))
