# Planted faults and limit cases of the flying cap (prims.flycap), each a variant of a catalog build
# (`of`, a name in nested_ratio/prims/flycap/catalog.toml) with layout faults (prims.flycap.Faults,
# grid positions (row, col) from the bottom left) or a changed request, built by the same generator;
# `steps` are run, `caught_by` must fail, `passes` must pass. Judged in tests/test_flycap.py.
# flycap_4u_w30: 2 x 2 units of 30 x 30 um, 64.16 x 63.48 um, capm 3600 um2, MiM density 88.39 %.

# --- the density rule (limits.toml mim_density: capm >= 80 % of the bounding box): the column gap widened by dx.
# The box is 63.48 um tall, so 80 % is a width of 70.8885 um: dx = 6.725 um gives 70.885 um
# (80.0039 %), 5 nm more 70.890 um (79.9982 %)

[[case]]
name = "flycap_density_just_over"
of = "flycap_4u_w30"
kind = "limit"
faults = { spread = [6.725, 0.0] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "flycap_density_just_under"
of = "flycap_4u_w30"
kind = "limit"
faults = { spread = [6.730, 0.0] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "MiM density 79.998 % of the bounding box is below 80 %" }

# --- DRC: capm spacing (capm.2a, 0.84 um: every gap of the build sits exactly at it and passes);
# one unit moved 5 nm closer to its neighbour, in y and in x

[[case]]
name = "flycap_capm_space_5nm_under_y"
of = "flycap_4u_w30"
kind = "fault"
faults = { squeeze = [1, 1, 0.835] }
steps = ["drc"]
caught_by = ["drc"]
because = { drc = "capm.2a" }

[[case]]
name = "flycap_capm_space_5nm_under_x"
of = "flycap_4u_w30"
kind = "fault"
faults = { squeeze_x = [1, 1, 0.835] }
steps = ["drc"]
caught_by = ["drc"]
because = { drc = "capm.2a" }

# --- the unit count: the rule holds the layout to the count asked, one more and one fewer

[[case]]
name = "flycap_units_asked_5"
of = "flycap_4u_w30"
kind = "limit"
expect = { units = 5 }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "4 units on top/bot in the layout, 5 asked" }

[[case]]
name = "flycap_units_asked_3"
of = "flycap_4u_w30"
kind = "limit"
expect = { units = 3 }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "4 units on top/bot in the layout, 3 asked" }

# --- a plate opened: the unit at (1, 1) strapped to nothing (the brief's "one flying-cap plate
# opened in layout", here on the primitive)

[[case]]
name = "flycap_plate_opened"
of = "flycap_4u_w30"
kind = "fault"
faults = { open_unit = [1, 1] }
steps = ["lvs", "geometry"]
caught_by = ["lvs", "geometry"]
because = { geometry = "not in parallel with the others", lvs = "net counts differ" }

# --- three columns: a mirrored pair and a lone column, their top plates joined by the bar under the
# strips between them

[[case]]
name = "flycap_2x3"
of = "flycap_4u_w30"
kind = "case"
args = { units = 6, cols = 3 }
steps = ["drc", "lvs", "geometry", "extra"]
passes = ["drc", "lvs", "geometry", "cap"]
