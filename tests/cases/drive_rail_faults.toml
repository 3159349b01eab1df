# Planted faults of drive_rail. The tests build each from the real cell through the layout generator's
# Faults and run the steps listed; `caught_by` names the gate that must fail, `passes` the gates that
# must pass.

[[case]]
name = "no_dnwell"                 # the isolated p-well's deep n-well left out: MN1/MN2's body (vin) is the substrate (vss)
layout = { no_dnwell = true }
steps = ["lvs", "geometry"]
caught_by = ["lvs"]                # the body ring on vin shorts to the substrate ring on vss: one net short
# the geometry step has no request for this block (flow.geometry names no isolated device), so the
# isolation rule sees no deep n-well to judge and the guard-ring rule finds MN1/MN2 inside their
# p+ ring: it passes, and this case holds that it does (the gap is the flow's, reported)
passes = ["geometry"]
