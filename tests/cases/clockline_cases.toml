# Planted faults and limit cases of the shielded clock line and of the shield rule, each a variant of
# a catalog build (`of`, a name in nested_ratio/prims/clockline/catalog.toml) with layout faults
# (prims.clockline.Faults) or a changed request, built by the same generator; `steps` are run,
# `caught_by` must fail, `passes` must pass, `because` names the words the failing step must say.
# The rule's limits are in nested_ratio/prims/clockline/limits.toml: unshielded_max 2 um,
# shield_reach 1 um. The bend build's route: (0,0) -> (40,0) -> (40,30), 70 um; "left" and "right"
# are seen along the direction of travel; positions are um along the route.

# --- the brief's planted fault (a deleted shield): the shield deleted over part of its length

[[case]]
name = "clockline_shield_deleted_10um"
of = "clockline_bend"
kind = "fault"
faults = { gap = ["left", 15.0, 10.0] }
steps = ["geometry", "lvs"]
caught_by = ["geometry"]
passes = ["lvs"]                  # still one ground net (both pieces are tied to the strip): LVS cannot see it
because = { geometry = "unshielded stretch of 10.000 um" }

# --- limit cases of the shield rule: each kind of missing shield, exactly at 2 um and 5 nm past

[[case]]
name = "clockline_left_gap_at_limit"
of = "clockline_bend"
kind = "limit"
faults = { gap = ["left", 15.0, 2.0] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "clockline_left_gap_5nm_past"
of = "clockline_bend"
kind = "limit"
faults = { gap = ["left", 15.0, 2.005] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "unshielded stretch of 2.005 um" }

[[case]]
name = "clockline_right_gap_at_limit"     # on the second (vertical) segment: the side outside the bend
of = "clockline_bend"
kind = "limit"
faults = { gap = ["right", 50.0, 2.0] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "clockline_right_gap_5nm_past"
of = "clockline_bend"
kind = "limit"
faults = { gap = ["right", 50.0, 2.005] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "unshielded stretch of 2.005 um" }

[[case]]
name = "clockline_strip_gap_at_limit"
of = "clockline_bend"
kind = "limit"
faults = { gap = ["strip", 20.0, 2.0] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "clockline_strip_gap_5nm_past"
of = "clockline_bend"
kind = "limit"
faults = { gap = ["strip", 20.0, 2.005] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "no ground strip on met1 below it" }

# another net's wire between the clock and its shield (the first metal met must be ground)
[[case]]
name = "clockline_intruder_at_limit"
of = "clockline_bend"
kind = "limit"
args = { space = 0.6 }
faults = { intruder = [10.0, 2.0] }
steps = ["geometry"]
passes = ["geometry"]

[[case]]
name = "clockline_intruder_5nm_past"
of = "clockline_bend"
kind = "limit"
args = { space = 0.6 }
faults = { intruder = [10.0, 2.005] }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "of another net between it and any shield" }

# the shield's distance: exactly at the rule's reach (1 um) counts, 5 nm farther does not
[[case]]
name = "clockline_space_at_reach"
of = "clockline_bend"
kind = "limit"
args = { space = 1.0 }
steps = ["drc", "geometry"]
passes = ["drc", "geometry"]

[[case]]
name = "clockline_space_5nm_past_reach"
of = "clockline_bend"
kind = "limit"
faults = { space = 1.005 }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "no ground shield on met2 within 1 um beside it" }

# --- LVS of a cell without devices: the clock and the ground must be two nets, each one piece

[[case]]
name = "clockline_clock_shorted_to_shield"
of = "clockline_bend"
kind = "fault"
faults = { short = true }
steps = ["lvs", "geometry"]
caught_by = ["lvs", "geometry"]
because = { lvs = "electrically shorted", geometry = "they are shorted" }

[[case]]
name = "clockline_clock_open"
of = "clockline_bend"
kind = "fault"
faults = { open = true }
steps = ["lvs", "geometry"]
caught_by = ["lvs", "geometry"]   # both pieces stay shielded (no stretch past the limit), but the line's
                                  # own check measures a route 1 um short and two end caps
because = { lvs = "split over 2 separate nets", geometry = "shielded route measures 69.400 um" }

# --- clean lines besides the catalog's bend: DRC, LVS and the rule all pass

[[case]]
name = "clockline_met3_straight"
of = "clockline_bend"
kind = "case"
args = { path = [[0, 0], [30, 0]], metal = "met3", width = 0.5, space = 0.3, shield_width = 0.4 }
steps = ["drc", "lvs", "geometry"]
passes = ["drc", "lvs", "geometry"]

[[case]]
name = "clockline_met4_min_two_bends"     # minimum sizes: the end pads are wider than the wire
of = "clockline_bend"
kind = "case"
args = { path = [[0, 0], [10, 0], [10, -8], [20, -8]], metal = "met4", width = 0.3, space = 0.3, shield_width = 0.33, tie_pitch = 0.8 }
steps = ["drc", "lvs", "geometry"]
passes = ["drc", "lvs", "geometry"]
