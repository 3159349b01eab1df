# Planted faults and limit cases of sc21_unit. The tests build each from the real cell (layout faults
# through the layout generator's Faults, bench faults through the bench) and run the steps listed;
# `caught_by` names the gate that must fail, `passes` the gates that must pass (limit cases).

[[case]]
name = "mim_gap_at_rule"           # capm gap exactly the capm.2a spacing, 0.84 um
layout = { mim_gap = 0.84 }
steps = ["drc"]
passes = ["drc"]

[[case]]
name = "mim_gap_5nm_under"         # two MiM units moved 5 nm closer than capm.2a allows
layout = { mim_gap = 0.835 }
steps = ["drc"]
caught_by = ["drc"]

[[case]]
name = "open_plate"                # the flying cap's top plate cut off from its switches
layout = { open_plate = true }
steps = ["lvs", "pex", "sim_tt_extracted"]
caught_by = ["lvs", "spec"]

[[case]]
name = "half_width"                # one switch at half width in the layout only
layout = { half_width = "S3" }
steps = ["lvs"]
caught_by = ["lvs"]

[[case]]
name = "short_vout_top"            # vout strapped to the flying cap's top plate
layout = { short_vout_top = true }
steps = ["lvs"]
caught_by = ["lvs"]

[[case]]
name = "no_ring"                   # the NMOS guard ring deleted
layout = { no_ring = true }
steps = ["geometry", "drc"]
caught_by = ["geometry"]

[[case]]
name = "swap_phases"               # bench: the phases overlap by the dead time
bench = { swap_phases = true }
steps = ["sim_tt_extracted"]
caught_by = ["spec"]
