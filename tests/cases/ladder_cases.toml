# Planted faults and limit cases of the resistor ladder, each a variant of the catalog build
# `ladder_window` (nested_ratio/prims/ladder/catalog.toml: 48 units, taps 38 and 42, ring p) with
# layout faults (prims.ladder.Faults, drawn through Magic's generator) or a changed request; `steps`
# are run, `caught_by` must fail, `passes` must pass, `because` names the words of the failing rule.
# Row positions count the 48 units from the left (the dummies not counted); segments: 0 = bot..tap38
# (38 units), 1 = tap38..tap42 (4), 2 = tap42..top (6); units R0..R47 count from bot.

# --- the planted fault: one unit drawn at a different length -> LVS property error.
# netgen merges a segment's series units and compares their summed L (1 %): R40 of the 4-unit
# segment at 11 um makes it 41 um for 40 (2.5 %).

[[case]]
name = "ladder_unit_long"
of = "ladder_window"
kind = "fault"
faults = { length = ["R40", 11.0] }
steps = ["lvs"]
caught_by = ["lvs"]
because = { lvs = "property errors" }

# the same kind of fault where netgen's merged compare cannot see it: R5 of the 38-unit segment at
# 12.5 um is 0.66 % of the segment's 380 um (under netgen's 1 %), but moves tap38 by about +0.14 %:
# the DC step on the extracted netlist catches it

[[case]]
name = "ladder_unit_long_in_long_segment"
of = "ladder_window"
kind = "fault"
faults = { length = ["R5", 12.5] }
steps = ["lvs", "extra"]
mc = 0
caught_by = ["dc"]
passes = ["lvs"]
because = { dc = "tap38 extracted" }

# --- the guard ring deleted: the ladder's ring rule (the request says ring p)

[[case]]
name = "ladder_ring_deleted"
of = "ladder_window"
kind = "fault"
ring = "none"
expect = { ring = "p" }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "not enclosed by a closed p+ tap guard ring" }

# --- two segments' units swapped: the outermost unit of segment 0 (position 0) trades places with
# the outermost of segment 1 (position 19); the same devices and nets, so LVS cannot see it

[[case]]
name = "ladder_segments_swapped"
of = "ladder_window"
kind = "fault"
faults = { swap = [0, 19] }
steps = ["geometry", "lvs"]
caught_by = ["geometry"]
passes = ["lvs"]
because = { geometry = "centroid" }

[[case]]
name = "ladder_dummy_dropped"
of = "ladder_window"
kind = "fault"
faults = { drop_dummy = true }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "0 dummies at its left end" }

# --- limit cases of the centroid rule (5 nm, limits.toml segment_centroid_offset), each axis and
# sign: every unit of segment 1 moved by the offset moves its centroid by exactly that much (the
# array centre is the middle of all bodies, set by the dummies, which do not move)

[[case]]
name = "ladder_centroid_x_plus_at_tol"
of = "ladder_window"
kind = "limit"
faults = { shift = [1, 0.005, 0.0] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "ladder_centroid_x_plus_past"
of = "ladder_window"
kind = "limit"
faults = { shift = [1, 0.010, 0.0] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "centroid of segment 1 (4 units) is +10.0 nm off the array's centre in x" }

[[case]]
name = "ladder_centroid_x_minus_at_tol"
of = "ladder_window"
kind = "limit"
faults = { shift = [1, -0.005, 0.0] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "ladder_centroid_x_minus_past"
of = "ladder_window"
kind = "limit"
faults = { shift = [1, -0.010, 0.0] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "centroid of segment 1 (4 units) is -10.0 nm off the array's centre in x" }

[[case]]
name = "ladder_centroid_y_plus_at_tol"
of = "ladder_window"
kind = "limit"
faults = { shift = [2, 0.0, 0.005] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "ladder_centroid_y_plus_past"
of = "ladder_window"
kind = "limit"
faults = { shift = [2, 0.0, 0.010] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "centroid of segment 2 (6 units) is +10.0 nm off the array's centre in y" }

[[case]]
name = "ladder_centroid_y_minus_at_tol"
of = "ladder_window"
kind = "limit"
faults = { shift = [2, 0.0, -0.005] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "ladder_centroid_y_minus_past"
of = "ladder_window"
kind = "limit"
faults = { shift = [2, 0.0, -0.010] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "centroid of segment 2 (6 units) is -10.0 nm off the array's centre in y" }
