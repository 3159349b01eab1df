"""The Liberty of the library's own digital cells (prims/stdcell/cells.toml), characterised with ngspice.

    >>> from nested_ratio.views.liberty import build_liberty
    >>> paths = build_liberty(Path("lib"), full=False)          # every corner of spec.toml [liberty]

The decks are jinja2 templates beside this file (one ngspice process a cell, corner and kind of run,
each looping over its table points); Python only renders them, runs them and writes the Liberty. What
is read: spec.toml [liberty] (corners, axes, thresholds, pushout, units) and cells.toml (pins,
functions, ff groups) through cells.py, and the cells' netlists.
"""
from .characterise import COMMITTED, build_liberty, characterise, characterise_all, default_netlists, sim_netlists
from .config import Corner, lib_name, load_spec

__all__ = ["COMMITTED", "build_liberty", "characterise", "characterise_all", "default_netlists", "sim_netlists", "Corner",
           "lib_name", "load_spec"]
