# Planted faults of rsc_noc. The tests build each from the real cell (a copy of the layout generator with its
# patch, a deliberate test bug, applied: tests/patched.py; or
# the extracted netlist rewritten by blocks/rsc_noc/faults.py) and run the steps listed; `caught_by`
# names the gate that must fail, `passes` the gates that must pass. A netlist fault runs on the netlist
# `of` names, at the one condition and the bench cases that judge it (the ones where its row is closest
# to passing), and the spec gate holds that run.

[[case]]
name = "no_delay"                  # the feedback RC removed from the netlist the bench runs (each
                                   # delay resistor's two ends one net): each phase follows the other
                                   # after the logic's delay only
netlist = { short_resistors = true, of = "extracted" }
condition = ["ff", "ll", 125]      # the dead times' shortest (fast devices, low R, hot; vdd_ctl 1.05 V)
cases = ["m21_v1p05"]
steps = ["spec"]
caught_by = ["spec"]               # dead_time_rise and dead_time_fall below 2.5 ns
because = { spec = "MISS dead_time_rise" }

[[case]]
name = "phases_swapped"            # each phase's enables driven from the other side of the latch,
                                   # before the feedback delay (r2 = NOT p2 for phase 1's, r1 for
                                   # phase 2's): the phases overlap by the dead time
netlist = { swap_phases = true, of = "extracted" }
condition = ["ff", "ll", 125]      # the shortest dead time, so the smallest overlap
cases = ["m21_v1p05"]
steps = ["spec"]
caught_by = ["spec"]               # the overlap row (max 0 s), and the dead times negative
because = { spec = "MISS overlap" }

[[case]]
name = "rd_shorted"                # layout: each delay resistor shorted end to end on met1
patch = "rsc_noc_no_delay.patch"        # a deliberate test bug applied to a copy of the generator (tests/patched.py)
steps = ["lvs", "drc"]
caught_by = ["lvs"]                # r_k and h_k one net: the resistors' terminals short
passes = ["drc"]
