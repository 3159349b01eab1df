# Planted faults of the switch position's driver, each run through the switch bench (prims/switch/
# bench.py) on the cell's schematic netlist at the CI points, and judged by its gate:
#   rows  the spec gate of prims/switch/spec.toml (r_on, t_on, t_off, e_drive at every point); `because`
#         names the words of the row the fault must fail it on
#   soa   the SOA scan of every transient (signoff/soa.py against kit/ratings.toml)
# A fault on the deep n-well is a layout fault: tests/cases/switch_faults.toml.

[[case]]
name = "replica_half_width"
of = "switch_single"
what = "the replica nfet_01v8 (drive_rail's reference, spec.toml [operating] replica) at half its width, 0.42/16: twice its current density, vrep about 0.28 V higher, every switch driven harder"
bench = { replica_w_scale = 0.5 }
# the bench points it runs at (indices into spec.toml [bench] points): typical, and the lowest R_on
points = [0, 2]
caught_by = ["rows"]
# rows fails at every point on e_drive alone today: the fault is caught by r_on leaving its window
because = { rows = "r_on = " }
passes = ["soa"]

[[case]]
name = "ls_pullup_thin"
of = "switch_single"
what = "the level shifter's cross-coupled pull-up MP1 (its gate and source span 0..VIN + VOUT) drawn as a pfet_01v8"
netlist = { model = { XMP1 = "pfet_01v8" } }
# the highest rail (VIN 2.2 V: VH 3.2 V across the pull-up)
points = [1]
caught_by = ["soa"]
