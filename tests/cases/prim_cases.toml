# Planted faults and limit cases of the matched primitives, each a variant of a catalog build
# (`of`, a name in nested_ratio/prims/matched/catalog.toml) with layout faults (prims.matched.Faults)
# or a changed request, built by the same generator; `steps` are run, `caught_by` must fail,
# `passes` must pass.

# --- the planted faults (each caught by its gate)

[[case]]
name = "swap_one_quadrant"        # one A unit swapped with a B unit in one quadrant
of = "pair_nfet_brief"
faults = { swap = [0, 0, 1] }
steps = ["geometry", "lvs"]
caught_by = ["geometry"]
passes = ["lvs"]                  # the same devices, only placed wrong: LVS cannot see it

[[case]]
name = "dummy_column_deleted"
of = "pair_nfet_brief"
faults = { drop_dummy_column = true }
steps = ["geometry"]
caught_by = ["geometry"]

[[case]]
name = "ring_deleted"
of = "pair_nfet_brief"
ring = "none"
steps = ["geometry"]
caught_by = ["geometry"]

[[case]]
name = "half_width_unit"          # one unit at half width in the layout only
of = "pair_nfet_brief"
faults = { half_width = "A1" }
steps = ["lvs"]
caught_by = ["lvs"]

[[case]]
name = "gate_drain_short"         # one unit's gate strapped to its drain
of = "pair_nfet_brief"
faults = { gate_drain_short = "B2" }
steps = ["lvs"]
caught_by = ["lvs"]

[[case]]
name = "mirror_ring_deleted"
of = "mirror_pfet_brief"
ring = "none"
steps = ["geometry"]
caught_by = ["geometry"]

[[case]]
name = "mirror_dummy_column_deleted"
of = "mirror_nfet_hv"
faults = { drop_dummy_column = true }
steps = ["geometry"]
caught_by = ["geometry"]

# --- limit cases of the centroid rule (tolerance: one 5 nm grid step), each axis and sign:
# every unit of A moved by the offset moves A's centroid by exactly that much

[[case]]
name = "centroid_x_plus_at_tol"
of = "pair_nfet_brief"
faults = { shift = [0.005, 0.0] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "centroid_x_plus_past"
of = "pair_nfet_brief"
faults = { shift = [0.010, 0.0] }
steps = ["geometry"]
caught_by = ["geometry"]

[[case]]
name = "centroid_x_minus_at_tol"
of = "pair_nfet_brief"
faults = { shift = [-0.005, 0.0] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "centroid_x_minus_past"
of = "pair_nfet_brief"
faults = { shift = [-0.010, 0.0] }
steps = ["geometry"]
caught_by = ["geometry"]

[[case]]
name = "centroid_y_plus_at_tol"
of = "pair_nfet_brief"
faults = { shift = [0.0, 0.005] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "centroid_y_plus_past"
of = "pair_nfet_brief"
faults = { shift = [0.0, 0.010] }
steps = ["geometry"]
caught_by = ["geometry"]

[[case]]
name = "centroid_y_minus_at_tol"
of = "pair_nfet_brief"
faults = { shift = [0.0, -0.005] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "centroid_y_minus_past"
of = "pair_nfet_brief"
faults = { shift = [0.0, -0.010] }
steps = ["geometry"]
caught_by = ["geometry"]

[[case]]
name = "mirror_centroid_x_past"   # the reference units moved one grid step past the tolerance
of = "mirror_pfet_brief"
faults = { shift = [0.010, 0.0] }
steps = ["geometry"]
caught_by = ["geometry"]

# --- limit cases of the dummy rule: one fewer (above: a column deleted) and one more than asked

[[case]]
name = "dummies_one_more_than_asked"
of = "pair_nfet_brief"
args = { dummies = 2 }
expect = { dummies = 1 }
steps = ["geometry"]
caught_by = ["geometry"]

# --- limit cases of DRC on the primitive: units pushed together until their diffusions sit exactly at
# the kit's diff spacing (difftap.3, 0.27 um: pitch = 1.08 um diff + 0.27), then 5 nm closer

[[case]]
name = "unit_pitch_at_diff_spacing"
of = "pair_nfet_brief"
faults = { pitch = 1.35 }
steps = ["drc"]
passes = ["drc"]

[[case]]
name = "unit_pitch_5nm_under"
of = "pair_nfet_brief"
faults = { pitch = 1.345 }
steps = ["drc"]
caught_by = ["drc"]

# --- the other patterns and the fourth device, each signed off clean (DRC, LVS, geometry)

[[case]]
name = "pattern_ab_ba"
of = "pair_nfet_brief"
args = { pattern = "AB/BA", m = 2 }
steps = ["drc", "lvs", "geometry"]
passes = ["drc", "lvs", "geometry"]

[[case]]
name = "pattern_abba_one_row"
of = "pair_nfet_brief"
args = { pattern = "ABBA", m = 4, dummies = 2 }
steps = ["drc", "lvs", "geometry"]
passes = ["drc", "lvs", "geometry"]

[[case]]
name = "pattern_abab_interdigitated"   # not common-centroid: the centroid rule does not apply
of = "pair_nfet_brief"
args = { pattern = "ABAB", m = 4 }
steps = ["drc", "lvs", "geometry"]
passes = ["drc", "lvs", "geometry"]

[[case]]
name = "mirror_interdigitated"
of = "mirror_pfet_brief"
args = { ratio = "2:3", pattern = "interdigitated" }
steps = ["drc", "lvs", "geometry"]
passes = ["drc", "lvs", "geometry"]

[[case]]
name = "mirror_1to1_centroid"          # 1+1 units have no common centroid: m = 2 is taken (ORRO)
of = "mirror_nfet_hv"
args = { ratio = "1:1" }
steps = ["drc", "lvs", "geometry"]
passes = ["drc", "lvs", "geometry"]

[[case]]
name = "pair_pfet_hv"
of = "pair_pfet"
args = { dev = "pfet_g5v0d10v5", w = 2.0, l = 0.5, m = 2, pattern = "AB/BA" }
steps = ["drc", "lvs", "geometry"]
passes = ["drc", "lvs", "geometry"]
