* rsc_stage bench settings (rendered by nested_ratio.blocks.rsc_stage.bench; do not edit)
* corner bench: device corner {{ corner }}, RC corner {{ rc }}, temperature {{ temp }} C, netlist {{ netlist_kind }}: {{ netlist_name }}
* Every number comes from blocks/rsc_stage/spec.toml, blocks/rsc/spec.toml (IL, CL), blocks/rsc/design.toml
* (units) and prims/switch/spec.toml (the replica), or is derived from them in bench.py. The kit's model
* library composed for the two corners (kit/models.py), in this run's folder:
{{ model_lib_line }}
.temp {{ temp }}
.options method=gear reltol={{ reltol }} abstol=1e-12 vntol=1e-6
.param vin={{ vin }} vctl={{ vctl }} cl={{ cl }} tvin0={{ tvin0 }} tvin1={{ tvin1 }}
.param period={{ period }} edge={{ edge }} tclk={{ tclk }} thigh={{ thigh }}
.param ibias={{ ibias }} crep={{ crep }} wrep={{ wrep }} lrep={{ lrep }}
.param tl1={{ tl1 }} tl1e={{ tl1e }} il1={{ il1 }} tl2={{ tl2 }} tl2e={{ tl2e }} il2={{ il2 }}
* every node (the SOA scan reads every device terminal) besides the sources' currents
.save all
