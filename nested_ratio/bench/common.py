"""What every bench module shares: numbers as the decks write them, the templates' environment, and
which netlist a bench runs (a schematic's simulation form, or Magic's extraction)."""
from __future__ import annotations

from pathlib import Path

import jinja2


def fmt(x: float) -> str:
    """A number as a deck writes it: 12 significant figures, no trailing zeros."""
    return format(float(x), ".12g")


def jinja_env(folder: Path) -> jinja2.Environment:
    """The templates of a bench module's folder: undefined names are errors, lines kept as written."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader(folder), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def netlist_kind_of(netlist: Path) -> str:
    """'schematic' for a cell's simulation-form netlist (<cell>.sim.spice), 'extracted' otherwise."""
    return "schematic" if Path(netlist).name.endswith(".sim.spice") else "extracted"
