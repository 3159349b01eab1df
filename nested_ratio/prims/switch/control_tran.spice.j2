* switch bench control (rendered by nested_ratio.prims.switch.bench; do not edit)
* the measured on phase is en's last periodic one: en rises (50 %) at {{ t_on50 }}, falls at {{ t_off50 }}
* r_on        vprobe / I(a) at {{ t_end }} (the end of that on phase)
* t_on        en 50 % to the last rise through 90 % of that conductance (a coupling spike of the gate's edge
*             into the probe does not count); t_off  en 50 % to the last fall through 10 % of it
* q_<supply>  charge each supply delivers over one period {{ t_q0 }} .. {{ t_q1 }} (one turn-on, one turn-off)
* i_<supply>_on / _off   the current near the end of en's hold high / low (static by then)
* qi_{{ en_source }}     the charge the en source delivers from its rise to its fall ({{ t_en_rise }} .. {{ t_en_fall }}):
*             what the enable's driver takes from vdd_ctl a cycle, its wire (Cenw) included
.control
set noaskquit
tran {{ tstep }} {{ tstop }} 0 {{ max_step }}
let gsw = -i(vva) / {{ vprobe }}
meas tran g_fin find gsw at={{ t_end }}
meas tran vrep_end find v(vrep) at={{ t_end }}
let g90 = 0.9 * g_fin
let g10 = 0.1 * g_fin
meas tran t90 when gsw=$&g90 rise=last from={{ t_on50 }} to={{ t_end }}
meas tran t10 when gsw=$&g10 fall=last from={{ t_off50 }} to={{ t_q1 }}
let r_on_cell = 1 / g_fin
let t_on = t90 - {{ t_on50 }}
let t_off = t10 - {{ t_off50 }}
print r_on_cell t_on t_off
{% if vgs_nodes %}
meas tran vg_end find v({{ vgs_nodes[0] }}) at={{ t_end }}
meas tran vs_end find v({{ vgs_nodes[1] }}) at={{ t_end }}
{% endif %}
{% for s in supplies %}
meas tran qi_{{ s }} integ i({{ s }}) from={{ t_q0 }} to={{ t_q1 }}
meas tran ion_{{ s }} find i({{ s }}) at={{ t_s_on }}
meas tran ioff_{{ s }} find i({{ s }}) at={{ t_s_off }}
{% endfor %}
meas tran qi_{{ en_source }} integ i({{ en_source }}) from={{ t_en_rise }} to={{ t_en_fall }}
meas tran g_hold find gsw at={{ t_s_on }}
write tran.raw {{ vectors }}
quit
.endc
