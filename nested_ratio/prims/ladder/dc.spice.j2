* ladder DC bench (rendered by nested_ratio.prims.ladder.bench; do not edit)
* {{ cell }}: REF {{ vref }} V on top, bot at 0 V, sub at 0 V; kit models {{ corner }}, RC corner {{ rc }}, {{ temp }} C
* one deck, one library load: the Magic-extracted netlist (devices, wire R, C) and the schematic
* simulation netlist side by side, each with its own sources
{{ model_lib_line }}
.temp {{ temp }}
{% for dut in duts %}
.include {{ dut.file }}
V{{ dut.tag }}top {{ dut.tag }}_top 0 {{ vref }}
V{{ dut.tag }}bot {{ dut.tag }}_bot 0 0
V{{ dut.tag }}sub {{ dut.tag }}_sub 0 0
X{{ dut.tag }} {% for p in dut.ports %}{{ dut.tag }}_{{ p }} {% endfor %}{{ dut.subckt }}
{% endfor %}
.control
set numdgt=12
op
{% for dut in duts %}
let {{ dut.tag }}_i_ref = -i(V{{ dut.tag }}top)
print {{ dut.tag }}_i_ref
{% for t in taps %}
let {{ dut.tag }}_ratio_{{ t }} = (v({{ dut.tag }}_{{ t }}) - v({{ dut.tag }}_bot)) / (v({{ dut.tag }}_top) - v({{ dut.tag }}_bot))
print {{ dut.tag }}_ratio_{{ t }}
{% endfor %}
{% endfor %}
quit
.endc
.end
