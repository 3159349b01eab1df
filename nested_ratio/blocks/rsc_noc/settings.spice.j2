* rsc_noc bench settings (rendered by nested_ratio.blocks.rsc_noc.bench; do not edit)
* device corner {{ corner }}, RC corner {{ rc }}, temperature {{ temp }} C, netlist {{ netlist_kind }}: {{ netlist_name }}
* Every number comes from blocks/rsc_noc/spec.toml ([operating], [bench]) or is derived from it in
* bench.py. The kit's model library composed for the two corners (kit/models.py), in this run's folder:
{{ model_lib_line }}
.include dut.spice
.temp {{ temp }}
.options method=gear
.param vdd0={{ vdd0 }} period={{ period }} tclk={{ tclk }} clk_edge={{ clk_edge }} clk_high={{ clk_high }} cload={{ cload }}
