"""The independent check of the cells' Liberty (nested_ratio.views.liberty writes it): its own Liberty
reader, its own plain netlists with `.meas` statements, one ngspice run a checked point; no code shared
with the characteriser.

    >>> from nested_ratio.views.liberty_check import check_liberty
    >>> comps = check_liberty(Path("lib/nested_ctl__tt_027C_1v00.lib"), netlists)
    >>> all(c.ok for c in comps)
"""
from .check import Comparison, check_liberty, read_lib, read_spec
from .faults import apply_fault, write_faulty

__all__ = ["Comparison", "check_liberty", "read_lib", "read_spec", "apply_fault", "write_faulty"]
