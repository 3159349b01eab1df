# Planted faults and limit cases of the switch positions, each a variant of a catalog build (`of`, a
# name in nested_ratio/prims/switch/catalog.toml) with layout faults (prims.switch.Faults), drawn by
# the same generator; `steps` are run, `caught_by` must fail, `passes` must pass, `because` names the
# words of the failing rule. tests/test_switch_layout.py runs them.
#
# Each build is the whole cell (the switch with its driver); its one deep n-well holds the switch's
# isolated p-well and the driver's (bf, vrep), split by n-well walls. The as-drawn cells are the cases
# at the limits: the n-well overlaps the deep n-well's edge by exactly 1.03 um inside and 0.4 um
# outside (nwell.7 / nwell.6, nwell.5a), and they pass.

# --- the planted fault: the deep n-well removed under the switch (and so under the driver's isolated
# p-wells, which share it). The p-wells are then the substrate: the body taps (on the source, bf and
# vrep) land on the substrate, which the rings tie to vss, so Magic's extraction shorts the source,
# vrep and vss ("Ports vrep and vss are electrically shorted", "... vrep and b ...": pins go) and
# netgen fails the pin matching. Both decks pass it: what is left is legal layout.

[[case]]
name = "switch_no_dnwell"
of = "switch_single"
kind = "fault"
faults = { no_dnwell = true }
steps = ["geometry", "lvs", "drc"]
caught_by = ["geometry", "lvs"]
passes = ["drc"]
because = { geometry = "no deep n-well under it: its body is the substrate", lvs = "pin" }

[[case]]
name = "switch_b2b_no_dnwell"
of = "switch_b2b"
kind = "fault"
faults = { no_dnwell = true }
steps = ["geometry", "lvs"]
caught_by = ["geometry", "lvs"]
because = { geometry = "MA, MB (nfet_01v8), active at (0.000, 0.000) um: no deep n-well under it", lvs = "pin" }

[[case]]
name = "switch_gnd_b3_no_dnwell"
of = "switch_gnd_b3"
kind = "fault"
faults = { no_dnwell = true }
steps = ["geometry", "lvs"]
caught_by = ["geometry", "lvs"]
because = { geometry = "M0 (nfet_g5v0d10v5), active at (0.000, -0.155) um: no deep n-well under it", lvs = "pin" }

# --- just past the limits: the deep n-well's edge pulled in until the device's active sticks out of
# it by one grid step; the deep n-well grown and shrunk by one grid step (the ring's overlap 0.395 um
# outside, 1.025 um inside)

[[case]]
name = "switch_device_out_of_dnwell_5nm"
of = "switch_single"
kind = "limit"
faults = { dnwell_edge = -0.005 }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "M0 (nfet_01v8), active at (0.000, -0.155) um: sticks out of the deep n-well by 5 nm" }

[[case]]
name = "switch_dnwell_grown_5nm"
of = "switch_single"
kind = "limit"
faults = { dnwell_grow = 0.005 }
steps = ["geometry", "drc", "lvs"]
caught_by = ["geometry", "drc"]
passes = ["lvs"]
because = { geometry = "by 1.035 um inside and 0.395 um outside", drc = "nwell.5a" }

[[case]]
name = "switch_dnwell_shrunk_5nm"
of = "switch_single"
kind = "limit"
faults = { dnwell_grow = -0.005 }
steps = ["geometry", "drc"]
caught_by = ["geometry", "drc"]
because = { geometry = "by 1.025 um inside and 0.405 um outside", drc = "nwell.6" }

# --- the ring opened: a gap cut through every layer of the n-well right of the switch's p-well, 1 um
# and one grid step: the p-well opens onto the substrate. Magic's extraction keeps a p-well over deep
# n-well apart from the substrate whatever the ring does, so LVS cannot see it; the isolation rule and
# Magic's drc(full) do.

[[case]]
name = "switch_ring_gap"
of = "switch_single"
kind = "fault"
faults = { ring_gap = 1.0 }
steps = ["geometry", "lvs", "drc"]
caught_by = ["geometry", "drc"]
passes = ["lvs"]
because = { geometry = "M0 (nfet_01v8), active at (0.000, -0.155) um: lies over the deep n-well but in no closed isolated p-well" }

[[case]]
name = "switch_ring_gap_5nm"
of = "switch_single"
kind = "limit"
faults = { ring_gap = 0.005 }
steps = ["geometry"]
caught_by = ["geometry"]
because = { geometry = "M0 (nfet_01v8), active at (0.000, -0.155) um: lies over the deep n-well but in no closed isolated p-well" }

# --- the n-well not tied: its ties to vh left out (the pin's stub stays). The n-well and the deep
# n-well float; the rule sees it, and so does LVS: the vh pfets in that n-well lose their body.

[[case]]
name = "switch_ring_untied"
of = "switch_single"
kind = "fault"
faults = { ring_untied = true }
steps = ["geometry", "lvs"]
caught_by = ["geometry", "lvs"]
because = { geometry = "the n-well ring around its deep n-well is not tied", lvs = "net counts differ" }
