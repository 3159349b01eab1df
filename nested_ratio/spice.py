"""SPICE netlist text: cards with continuation lines joined, and a subcircuit's pin order."""
from __future__ import annotations

import re

from .errors import FlowStepFailed


def cards(text: str) -> list[str]:
    """The netlist's cards, each `+` continuation joined to the card it continues."""
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


def logical_lines(text: str) -> list[str]:
    """The statements of a SPICE file: `+` continuations joined, comment lines and inline `;` and
    ` $ ` comments dropped, each stripped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0]
        s = re.split(r"\s\$\s", line, maxsplit=1)[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return out


def subckt_pins(netlist_text: str, name: str) -> list[str]:
    """Pin names of `.subckt name`, in order."""
    for ln in cards(netlist_text):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name.lower():
            return [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
    raise FlowStepFailed(f"the netlist holds no '.subckt {name}' line")


def subckt_body(netlist_text: str, name: str) -> list[str]:
    """The element statements inside `.subckt name` ... `.ends` (comments and continuations handled)."""
    body, inside = [], False
    for ln in logical_lines(netlist_text):
        tok = ln.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == name.lower():
            inside = True
        elif inside and tok[0].lower() == ".ends":
            return body
        elif inside:
            body.append(ln)
    if not inside:
        raise FlowStepFailed(f"the netlist holds no '.subckt {name}' line")
    return body
