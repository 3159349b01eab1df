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


def fresh_testbench(folder: Path, tb_sch: Path, netlist: Path, kind: str, write_dut) -> Path:
    """A run's folder made empty (nothing of an earlier run is reused), the DUT written into it
    (`write_dut(netlist, folder, kind)`), and the xschem testbench `tb_sch` netlisted there in batch;
    returns the testbench's netlist."""
    import shutil
    from ..schematic import netlist_sch
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    write_dut(netlist, folder, kind)
    tb_sch = Path(tb_sch)
    return netlist_sch(tb_sch, folder, f"{tb_sch.stem}.spice", lvs=False, top_is_subckt=False)
