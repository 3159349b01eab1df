# Planted faults and limit cases of the library's digital cells (prims.stdcell), each a variant of a
# catalog build (`of`, a name in nested_ratio/prims/stdcell/catalog.toml) drawn by the same generator
# with layout faults (prims.stdcell.Faults) or a changed expectation of the geometry rule (`expect`);
# `steps` are run, `caught_by` must fail (for the words `because` gives), `passes` must pass. Judged in
# tests/test_stdcell_layout.py.
#
# The row (layout.row()): 7.320 um rail to rail, sites of 0.46 um. inv_x1: 3 sites; its NMOS (W 0.65)
# ends 0.595 um above the p+ tap strip, its PMOS (W 1.3) 0.970 um below the n+ tap strip: its tap
# distance is 0.970 um (the PMOS's). nand2_x1: 6 sites, two columns, pin A on site 1 (x = 0.69 um).

# --- the taps (the geometry rule that replaces the guard-ring rule for a logic cell)

[[case]]
name = "stdcell_p_tap_removed"
of = "stdcell_inv_x1"
kind = "fault"
faults = { tap_removed = "p" }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "no p+ tap outside the n-well in the cell" }

[[case]]
name = "stdcell_n_tap_removed"
of = "stdcell_dffr_x1"
kind = "fault"
faults = { tap_removed = "n" }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "no n+ tap in the n-well in the cell" }

# the reach held at inv_x1's own distance passes; 5 nm shorter, its PMOS is past it
[[case]]
name = "stdcell_tap_reach_at_distance"
of = "stdcell_inv_x1"
kind = "limit"
expect = { tap_reach_um = 0.970 }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "stdcell_tap_reach_5nm_short"
of = "stdcell_inv_x1"
kind = "limit"
expect = { tap_reach_um = 0.965 }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "is 0.9700 um from the nearest n+ tap in the n-well, beyond the tap reach 0.965 um" }

# --- the pins on the site grid: 5 nm off fails, a whole site over is on it again

[[case]]
name = "stdcell_pin_5nm_off_grid"
of = "stdcell_nand2_x1"
kind = "fault"
faults = { pin_shift = ["A", 0.005] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "pin A is centred 5.0 nm off the site grid" }

[[case]]
name = "stdcell_pin_one_site_over"
of = "stdcell_nand2_x1"
kind = "limit"
faults = { pin_shift = ["A", 0.46] }
steps = ["geometry"]
passes = ["geometry"]

# --- the outline: the rails across the whole width, whole sites, the row height

[[case]]
name = "stdcell_rail_5nm_short"
of = "stdcell_inv_x1"
kind = "fault"
faults = { rail_trim = ["VPWR", 0.005] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "the rails do not both run the full width" }

[[case]]
name = "stdcell_outline_one_site_more_asked"
of = "stdcell_inv_x1"
kind = "limit"
expect = { sites = 4 }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "the outline is 3 sites wide, 4 asked" }

[[case]]
name = "stdcell_row_height_5nm_more_asked"
of = "stdcell_inv_x1"
kind = "limit"
expect = { row_height_um = 7.325 }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "the outline is 7.320 um tall, the row 7.325 um" }

# --- LVS: a device drawn at another width, two nets shorted (the netlist stays the table's)

[[case]]
name = "stdcell_device_mis_sized"
of = "stdcell_inv_x1"
kind = "fault"
faults = { resize = ["MN", 0.55] }
steps = ["lvs"]
caught_by = ["lvs"]
because = { lvs = "property errors" }

[[case]]
name = "stdcell_nets_shorted"
of = "stdcell_nand2_x1"
kind = "fault"
faults = { short = ["A", "Y"] }
steps = ["lvs"]
caught_by = ["lvs"]
because = { lvs = "match uniquely" }

# --- DRC: the second column moved 5 nm toward the first; the met1 pads of the two facing strips
# and their met2 lines sit exactly at m1.2 / m2.2 (0.14 um) as drawn

[[case]]
name = "stdcell_column_5nm_closer"
of = "stdcell_nand2_x1"
kind = "fault"
faults = { column_shift = [1, -0.005] }
steps = ["drc"]
caught_by = ["drc"]
because = { drc = "m1.2" }
