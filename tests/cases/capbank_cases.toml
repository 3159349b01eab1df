# Planted faults and limit cases of the MiM bank (prims.capbank), each a variant of a catalog build
# (`of`, a name in nested_ratio/prims/capbank/catalog.toml) with layout faults (prims.capbank.Faults,
# grid positions (row, col) counted over the whole array, ring included, from the bottom left) or a
# changed request, built by the same generator; `steps` are run, `caught_by` must fail, `passes` pass.
# capbank_brief: 6 x 6 grid, the ring at rows/cols 0 and 5, active rows 1-4 (abab/baba/abab/baba).

# --- the planted faults

[[case]]
name = "capbank_mim_spacing_cut"     # two active units moved closer than capm.2a (0.84 um)
of = "capbank_brief"
kind = "fault"
faults = { squeeze = [2, 1, 0.6] }
steps = ["drc"]
caught_by = ["drc"]
because = { drc = "capm.2a" }

[[case]]
name = "capbank_unit_moved"          # unit a0 (row 1, col 1) drawn at the free position right of the ring
of = "capbank_brief"
kind = "fault"
faults = { move = ["a0", 1, 6] }
steps = ["drc", "lvs", "geometry"]
caught_by = ["geometry"]
passes = ["drc", "lvs"]              # the same devices and nets, only placed off centre: LVS cannot see it
because = { geometry = "centroid of capacitor a is" }

[[case]]
name = "capbank_dummy_dropped"       # the ring's dummy at (0, 2) left out
of = "capbank_brief"
kind = "fault"
faults = { drop_dummy = [0, 2] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "dummy ring position (row 0, col 2)" }

[[case]]
name = "capbank_dummy_untied"        # the dummy at (5, 3) with its top plate left floating
of = "capbank_brief"
kind = "fault"
faults = { untie_dummy = [5, 3] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "not both plates on the dummy net" }

[[case]]
name = "capbank_unit_count_asked_9"  # the rule holds each capacitor to the count asked
of = "capbank_brief"
kind = "limit"
expect = { units_per_cap = 9 }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "capacitor a has 8 units in the layout, 9 asked" }

[[case]]
name = "capbank_unit_count_asked_7"  # the other side: one unit fewer asked than drawn
of = "capbank_brief"
kind = "limit"
expect = { units_per_cap = 7 }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "capacitor a has 8 units in the layout, 7 asked" }

[[case]]
name = "capbank_unit_narrow"         # unit a0 drawn 9 um wide instead of 10: a is 1.2 % short
of = "capbank_brief"
kind = "fault"
faults = { resize = ["a0", 9.0] }
steps = ["lvs", "extra"]
caught_by = ["lvs", "cap"]
because = { cap = "exceeds 0.5 %", lvs = "propert" }

# --- DRC limit: two dummies of the ring (one sheet of met3, so capm.2b does not apply) at exactly
# capm.2a's 0.84 um pass, 5 nm closer fail

[[case]]
name = "capbank_capm_space_at_rule"
of = "capbank_brief"
kind = "limit"
faults = { squeeze = [2, 0, 0.84] }
steps = ["drc"]
passes = ["drc"]

[[case]]
name = "capbank_capm_space_5nm_under"
of = "capbank_brief"
kind = "limit"
faults = { squeeze = [2, 0, 0.835] }
steps = ["drc"]
caught_by = ["drc"]
because = { drc = "capm.2a" }

# --- centroid limit (one 5 nm grid step), each axis and sign: every unit of a moved by the offset
# moves a's centroid by exactly that much

[[case]]
name = "capbank_centroid_x_plus_at_tol"
of = "capbank_brief"
kind = "limit"
faults = { shift = [0.005, 0.0] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "capbank_centroid_x_plus_past"
of = "capbank_brief"
kind = "limit"
faults = { shift = [0.010, 0.0] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "+10.0 nm off the array's centre in x" }

[[case]]
name = "capbank_centroid_x_minus_at_tol"
of = "capbank_brief"
kind = "limit"
faults = { shift = [-0.005, 0.0] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "capbank_centroid_x_minus_past"
of = "capbank_brief"
kind = "limit"
faults = { shift = [-0.010, 0.0] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "-10.0 nm off the array's centre in x" }

[[case]]
name = "capbank_centroid_y_plus_at_tol"
of = "capbank_8u2c"
kind = "limit"
faults = { shift = [0.0, 0.005] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "capbank_centroid_y_plus_past"
of = "capbank_8u2c"
kind = "limit"
faults = { shift = [0.0, 0.010] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "+10.0 nm off the array's centre in y" }

[[case]]
name = "capbank_centroid_y_minus_at_tol"
of = "capbank_8u2c"
kind = "limit"
faults = { shift = [0.0, -0.005] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "capbank_centroid_y_minus_past"
of = "capbank_8u2c"
kind = "limit"
faults = { shift = [0.0, -0.010] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "-10.0 nm off the array's centre in y" }

# --- the options: no dummies, three capacitors (an odd channel count: the track order rotates)

[[case]]
name = "capbank_no_dummies"
of = "capbank_8u2c"
kind = "case"
args = { dummies = "none" }
steps = ["drc", "lvs", "geometry", "extra"]
passes = ["drc", "lvs", "geometry", "cap"]

[[case]]
name = "capbank_3caps"
of = "capbank_brief"
kind = "case"
args = { units = 12, caps = 3 }
steps = ["drc", "lvs", "geometry", "extra"]
passes = ["drc", "lvs", "geometry", "cap"]
