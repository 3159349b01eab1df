# SDC of {{ top }}, written by nested_ratio.digital.sdc from {{ spec_file }}:
# the clock from [operating] f_clk, the rest from [sdc]; the limits are the last points of the
# [liberty] axes (input_transition_ns, output_load_pf). Times in ns, capacitances in pF.
set_units -time ns -capacitance pF
create_clock -name {{ clock }} -period {{ period }} [get_ports {{ "{" }}{{ clock }}{{ "}" }}]
set_clock_uncertainty {{ uncertainty }} [get_clocks {{ "{" }}{{ clock }}{{ "}" }}]
set_clock_transition {{ clock_transition }} [get_clocks {{ "{" }}{{ clock }}{{ "}" }}]
{% if inputs %}
set_input_delay {{ input_delay }} -clock [get_clocks {{ "{" }}{{ clock }}{{ "}" }}] [get_ports {{ "{" }}{{ inputs | join(" ") }}{{ "}" }}]
set_input_transition {{ input_transition }} [get_ports {{ "{" }}{{ inputs | join(" ") }}{{ "}" }}]
{% endif %}
{% if outputs %}
set_output_delay {{ output_delay }} -clock [get_clocks {{ "{" }}{{ clock }}{{ "}" }}] [get_ports {{ "{" }}{{ outputs | join(" ") }}{{ "}" }}]
set_load {{ output_load }} [get_ports {{ "{" }}{{ outputs | join(" ") }}{{ "}" }}]
{% endif %}
set_timing_derate -early {{ derate_early }}
set_timing_derate -late {{ derate_late }}
set_max_transition {{ max_transition }} [current_design]
set_max_capacitance {{ max_capacitance }} [current_design]
