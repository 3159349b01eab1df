# Planted faults of rsc_stage (the brief's "one flying-cap plate opened in layout" and "swapped
# non-overlap phases", and a net opened in the layout as "CI also plants faults" asks), each built by
# the stage's own layout generator (blocks/rsc_stage/layout.py Faults) and judged by the gates named
# here: `caught_by` must fail, `passes` must pass; a case caught by the spec gate names the rows that
# must miss (`rows`), measured on its extracted netlist at the typical condition in `modes`; where the
# clean stage misses a named row too, the fault must make its figure worse by `worse_by` (a fraction of
# the clean figure).

[[case]]
name = "open_plate"               # the brief's fault, on the stage: C1's top plate left off its bus
layout = { open_plate = true }
steps = ["lvs", "spec"]
modes = ["3:1"]                   # C1 alone in series with C2 carries the 3:1 output: no path without it
caught_by = ["lvs", "spec"]
rows = ["vout_noload_error_31", "vout_ripple_pp_31"]
worse_by = 1.0                    # where the clean stage misses a row too: at least twice its figure

[[case]]
name = "driver_cut"               # one switch's driver cut from its rail: t1's vh never arrives
layout = { driver_cut = "t1" }
steps = ["spec"]
modes = ["2:1"]
caught_by = ["spec"]
rows = ["r_s_error_21"]
worse_by = 1.0

[[case]]
name = "phases_swapped"           # the brief's fault, on the stage: the NOC's phases swapped, each phase's
                                  # enables driven from the other side of its latch (rsc_noc/faults.py
                                  # swap_phases on the stage's extracted netlist): the phases overlap
                                  # by the dead time, T shorts to B through the caps twice a period
netlist = { swap_phases = true, of = "extracted" }
steps = ["spec"]
modes = ["2:1"]
caught_by = ["spec"]
rows = ["efficiency_21"]
worse_by = 0.1                    # the clean stage misses this row too (its drive): the overlap must
                                  # take at least a tenth of its efficiency away (at tt: 17 %, T 193
                                  # against 37 uW)
