* {{ top }}: gate-level XSPICE simulation of the mapped netlist (nested_ratio.digital.xspice)
* delays from {{ liberty }}
* the stimulus: analog sources, into the digital domain through adc_bridge (threshold VDD/2)
{% for s in sources %}
{{ s }}
{% endfor %}
aadc [{{ a_in | join(" ") }}] [{{ d_in | join(" ") }}] adc_in
.model adc_in adc_bridge(in_low={{ vth }} in_high={{ vth }} rise_delay=1e-12 fall_delay=1e-12)
* the mapped cells, one model an instance (its own delays)
{% for m in models %}
{{ m.line() }}
{{ m.model_line() }}
{% endfor %}
* the outputs back to analog nodes (an unknown bit reads VDD/2)
adac [{{ d_out | join(" ") }}] [{{ a_out | join(" ") }}] dac_out
.model dac_out dac_bridge(out_low=0 out_high={{ vdd }} out_undef={{ vth }} t_rise=1e-11 t_fall=1e-11)
.control
tran 0.1n {{ stop }}n
write {{ raw }} {% for n in a_out %}v({{ n }}) {% endfor %}

quit
.endc
.end
