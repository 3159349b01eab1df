# Planted faults of wcomp. The tests build each from the real cell (layout faults through the layout
# generator's Faults, schematic faults through blocks/wcomp/faults.py) and run the steps listed;
# `caught_by` names the gate that must fail, `passes` the gates that must pass.

[[case]]
name = "half_width_unit"           # one input unit of comparator lo at half width, in the layout only
layout = { half_width_input = "lo" }
steps = ["lvs"]
caught_by = ["lvs"]

[[case]]
name = "half_width_device"         # the brief's fault: lo's input device A at half width, schematic and layout alike
layout = { half_width_both = "lo" }
schematic = { half_width_device = "lo" }
steps = ["lvs", "pex", "mc"]
mc_samples = 10                    # a systematic offset of tens of mV needs no 40 samples to show
passes = ["lvs"]
caught_by = ["spec"]

[[case]]
name = "no_ladder_ring"            # the ladder's guard ring deleted
layout = { no_ladder_ring = true }
steps = ["geometry", "drc"]
passes = ["drc"]
caught_by = ["geometry"]
