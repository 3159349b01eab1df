* independent check of the switch devices' unit figures (rendered by nested_ratio.kit.unit_figures; do not edit)
* corner {{ corner }}, RC corner {{ rc }}, {{ temp }} C; gate drive |V_GS| = {{ vgs }} V; every device nf=1 at its minimum L,
* W as drawn (its own below), with the drawn device's junction geometry (prims/component.py Dev)
* Other analyses than the primary deck, so an error in one is not repeated in the other:
*  r_on: DC sweep of V_DS over -{{ vds_max }}..+{{ vds_max }} V at the gate drive; numpy fits I_D(V_DS)
*  c_g : small-signal Cgg at {{ f_ac }} Hz at {{ vgs_points | length }} gate biases from 0 to V_GS; numpy integrates Cgg dV_GS
* Every plot goes into one raw file: the DC sweep first, then one single-frequency AC plot a gate bias.

{{ model_lib_line }}
.temp {{ temp }}

* one V_DS source for every device: the sweep is symmetric about 0, so both polarities see it whole
Vds vds 0 DC 0
{% for d in devices %}
* {{ d.name }}: {{ d.device }} W={{ d.w }} um L={{ d.l }} um; Vid_ is the drain ammeter: i(Vid_) is the current INTO the drain
Vsg_{{ d.name }} sg_{{ d.name }} 0 DC {{ d.vg }}
Vid_{{ d.name }} vds sd_{{ d.name }} DC 0
{{ d.x_s }}
* AC: d = s = b = 0, gate biased by Vac_ (altered per point), 1 V AC on the gate
Vac_{{ d.name }} ag_{{ d.name }} 0 DC 0 AC 1
{{ d.x_a }}
{% endfor %}
.control
set appendwrite
dc Vds -{{ vds_max }} {{ vds_max }} {{ vds_step }}
write {{ raw_name }} v(vds){% for d in devices %} i(Vid_{{ d.name }}){% endfor %}
* |V_GS| points; the PMOS gates go negative. Each AC plot also carries its bias as a vector.
foreach vg {{ vgs_points | join(' ') }}
{%- for d in devices %}
  alter Vac_{{ d.name }} dc = {{ '-' if d.sign < 0 else '' }}$vg
{%- endfor %}
  ac lin 1 {{ f_ac }} {{ f_ac }}
{%- for d in devices %}
  let vgs_{{ d.name }} = {{ '-' if d.sign < 0 else '' }}$vg
{%- endfor %}
  write {{ raw_name }} frequency{% for d in devices %} vgs_{{ d.name }} i(Vac_{{ d.name }}){% endfor %}
end
quit
.endc
.end
