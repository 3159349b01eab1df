* unit figures of the switch devices (rendered by nested_ratio.kit.unit_figures; do not edit)
* corner {{ corner }}, RC corner {{ rc }}, {{ temp }} C; gate drive |V_GS| = {{ vgs }} V; every device nf=1 at its minimum L,
* W as drawn (its own below), with the drawn device's junction geometry (prims/component.py Dev)
* r_on = R_on * W in deep triode (|V_DS| = {{ vds }} V, body = source), from an operating point
* c_g  = Q_g / (V_GS * W): gate charge the driver delivers to turn the switch on (d = s = b), from a
*        transient of a gate ramp 0 -> V_GS, integrated after the ramp has settled{% if not charge %}
*        (not in this deck: r_on only){% endif %}
* PMOS: source and body at 0, gate and drain at the negative of the NMOS values (|V| the same)

{{ model_lib_line }}
.temp {{ temp }}
{% for d in devices %}
* {{ d.name }}: {{ d.device }} W={{ d.w }} um L={{ d.l }} um
Vrg_{{ d.name }} rg_{{ d.name }} 0 DC {{ d.vg }}
Vrd_{{ d.name }} rd_{{ d.name }} 0 DC {{ d.vd }}
{{ d.x_r }}
{% if charge %}
Vqg_{{ d.name }} gq_{{ d.name }} 0 PWL(0 0 {{ t_ramp }} {{ d.vg }})
{{ d.x_q }}
{% endif %}
{% endfor %}
.control
* r_on: the op point holds every gate at its drive (the ramp sources sit at 0 V there, as at t = 0).
* ngspice's i(V) flows into the + terminal, so the drain current is -i(Vrd); V_DS and I_D carry the
* same sign for both polarities, and a sign error shows as a negative r_on.
op
{%- for d in devices %}
let r_on_ohm_um_{{ d.name }} = v(rd_{{ d.name }}) / (-i(Vrd_{{ d.name }})) * {{ d.w }}
print r_on_ohm_um_{{ d.name }}
{%- endfor %}
{%- if charge %}
* Q_g: the charge the gate source delivers (-i) from 0 to {{ t_stop }} s, the ramp ending at {{ t_ramp }} s.
* With d = s = b at fixed potentials nothing but the gate moves, so Q_g = Q_gate(V_GS) - Q_gate(0).
* Q_g and V_GS share their sign, so c_g is positive for both polarities when the edge is right.
tran {{ t_step }} {{ t_stop }} 0 {{ t_step }}
{%- for d in devices %}
let ig_{{ d.name }} = -i(Vqg_{{ d.name }})
meas tran qg_{{ d.name }} INTEG ig_{{ d.name }} from=0 to={{ t_stop }}
* settled: the charge at {{ t_settle }} s already equals the charge at the end (unit_figures.py holds
* the difference to a bound). Not the end current: trapezoidal integration rings in sign step to step
* after the ramp's corner, which leaves the charge exact but a single current sample meaningless.
meas tran qgset_{{ d.name }} INTEG ig_{{ d.name }} from=0 to={{ t_settle }}
let c_g_f_per_um_{{ d.name }} = qg_{{ d.name }} / ({{ d.vg }} * {{ d.w }})
print c_g_f_per_um_{{ d.name }}
{%- endfor %}
{%- endif %}
quit
.endc
.end
