* drive_rail bench settings (rendered by nested_ratio.blocks.drive_rail.bench; do not edit)
* {{ what }}: device corner {{ corner }}, RC corner {{ rc }}, temperature {{ temp }} C, netlist {{ netlist_kind }}: {{ netlist_name }}
* Every number comes from blocks/drive_rail/spec.toml ([operating], [bench]), design.toml and the
* rsc sizing (the load), or is derived from them in bench.py. The kit's model library composed for
* the two corners (kit/models.py), in this run's folder:
{{ model_lib_line }}
.include dut.spice
.temp {{ temp }}
* Gear integration: the pump's plate edges and the load pulses are sharp; trapezoidal ringing of the
* source currents would enter the input power
.options method=gear
.param vin0={{ vin0 }} voutv={{ vout }} ibias={{ ibias }} supply_edge={{ supply_edge }}
.param period={{ period }} tclk={{ tclk }} clk_edge={{ clk_edge }} clk_high={{ clk_high }}
.param tload={{ tload }} load_edge={{ load_edge }} load_width={{ load_width }} load_period={{ load_period }} vknee={{ vknee }}
{% if vrep0 is not none %}
* vrep starts at its operating point (the op run's figure), the rest of the block empty
.ic v(vrep)={{ vrep0 }}
{% endif %}
