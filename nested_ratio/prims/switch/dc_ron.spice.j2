* switch R_on from DC (rendered by nested_ratio.prims.switch.bench; do not edit)
* {{ what }}: device corner {{ corner }}, temperature {{ temp }} C: the switch device(s) of the cell alone,
* gate held at {{ 'VIN (a conventional driver from 0..VIN, Urso Fig. 9(a)-(b))' if conventional else 'the gate-source voltage its driver reached in the transient' }}
{{ model_lib_line }}
.temp {{ temp }}
{% for d in devices %}
{{ d }}
{% endfor %}
Vg g 0 0
Vb b 0 0
Va a 0 {{ vprobe }}
.control
set noaskquit
{% for p in probes %}
alter vb dc = {{ p.vs }}
alter va dc = {{ p.va }}
alter vg dc = {{ p.vg }}
op
let r_{{ loop.index0 }} = {{ vprobe }} / (-i(va))
print r_{{ loop.index0 }}
destroy all
{% endfor %}
quit
.endc
.end
