* switch bench settings (rendered by nested_ratio.prims.switch.bench; do not edit)
* {{ what }}: device corner {{ corner }}, RC corner {{ rc }}, temperature {{ temp }} C, netlist {{ netlist_kind }}: {{ netlist_name }}
* Every number comes from prims/switch/spec.toml ([operating], [bench]) or is derived from it in
* bench.py. The kit's model library composed for the two corners (kit/models.py), in this run's folder:
{{ model_lib_line }}
.temp {{ temp }}
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6
.param vin={{ vin }} vctl={{ vctl }} vs={{ vs }} vprobe={{ vprobe }}
.param ibias={{ ibias }} crep={{ crep }} wrep={{ wrep }} lrep={{ lrep }}
* en: {{ periods }} switching periods of {{ period }} s (on in the second half of each), the measured
* one last, then held high and low for {{ hold }} s each (the static currents)
Ven en 0 PWL({{ en_pwl }})
* the enable's own wire from the non-overlap generator's buffer (Ven) to the cell: spec.toml
* [bench.en_wire], the rsc_stage layout's longest control path x the kit's met3 capacitance a um
.param cenw={{ cenw }}
Cenw en 0 {cenw}
* every node (the SOA scan reads every device terminal) besides the sources' currents
.save all
