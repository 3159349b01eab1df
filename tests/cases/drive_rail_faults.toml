# Planted faults of drive_rail. The tests build each from a copy of the layout generator with its patch
# (tests/cases/patches, a deliberate test bug) applied, and run the steps listed; `caught_by` names the gate that must fail, `passes` the gates that
# must pass.

[[case]]
name = "no_dnwell"                 # the isolated p-well's deep n-well left out: MN1/MN2's body (vin) is the substrate (vss)
patch = "drive_rail_no_dnwell.patch"   # a deliberate test bug applied to a copy of the generator (tests/patched.py)
steps = ["lvs", "geometry"]
caught_by = ["lvs"]                # the body ring on vin shorts to the substrate ring on vss: one net short
# the geometry step has no request for this block (flow.geometry names no isolated device), so the
# isolation rule sees no deep n-well to judge and the guard-ring rule finds MN1/MN2 inside their
# p+ ring: it passes, and this case holds that it does (the gap is the flow's, reported)
passes = ["geometry"]
