# Planted faults of the cells' Liberty (nested_ratio.views.liberty_check.faults.apply_fault): each is a
# small, explicit mutation of a copy of the tt 27 C 1.00 V Liberty, and the independent check
# (nested_ratio.views.liberty_check) must report at least one comparison of `caught_by` as a miss.

[[fault]]
name = "rise_fall_swapped"
what = "nand2_x1 A->Y: the cell_rise and cell_fall tables exchanged (a rise written as a fall)"
mutation = "swap"
cell = "nand2_x1"
pin = "Y"
related = "A"
timing_type = "combinational"
tables = ["cell_rise", "cell_fall"]
caught_by = ["cell_rise", "cell_fall"]

[[fault]]
name = "table_doubled"
what = "inv_x1 A->Y: the rise_transition table multiplied by 2"
mutation = "scale"
cell = "inv_x1"
pin = "Y"
related = "A"
timing_type = "combinational"
table = "rise_transition"
factor = 2.0
caught_by = ["rise_transition"]

[[fault]]
name = "hold_from_setup"
what = """dffr_x1 D: the hold_rising rise_constraint table written with the setup_rising rise_constraint
values -- the max-delay check's boundary (setup: the data must arrive that long BEFORE the clock) put
where the min-delay check's belongs (hold: the data must stay that long AFTER it), a setup/hold
(max/min) swap; at (3 ns, 3 ns) setup is about 0.1 ns where hold is about 1.6 ns"""
mutation = "copy"
cell = "dffr_x1"
pin = "D"
related = "CLK"
from_type = "setup_rising"
to_type = "hold_rising"
table = "rise_constraint"
caught_by = ["hold_rising/rise_constraint"]
