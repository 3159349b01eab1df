* {{ top }}: transistor-level simulation of the mapped netlist (nested_ratio.digital.transistor)
* cells from {{ cells_source }}; the kit's models at {{ corner }} (RC {{ rc }}), {{ temp }} C, VPWR {{ vdd }} V
{{ lib_line }}
.include {{ cells_file }}
.temp {{ temp }}
vvpwr vpwr 0 {{ vdd }}
* the stimulus (the same sources as the XSPICE deck's)
{% for s in sources %}
{{ s }}
{% endfor %}
* the mapped cells
{% for x in instances %}
{{ x }}
{% endfor %}
* the SDC's output load on every output
{% for n in a_out %}
cload_{{ n }} {{ n }} 0 {{ cload }}p
{% endfor %}
.control
save {% for n in a_out %}v({{ n }}) {% endfor %}

tran {{ step }}n {{ stop }}n
write {{ raw }} {% for n in a_out %}v({{ n }}) {% endfor %}

quit
.endc
.end
