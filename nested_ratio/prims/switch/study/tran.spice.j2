* switch driver study bench (rendered by nested_ratio.prims.switch.study; do not edit)
* topology {{ topology }}, switch {{ kind }}: device corner {{ corner }}, temperature {{ temp }} C,
* VIN {{ vin }} V, source {{ vs }} V{% if step %}, the source stepped {{ step }} V in {{ step_rise }} s at {{ t_step }} s while off{% endif %}

{{ model_lib_line }}
.temp {{ temp }}
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-6
* the switch position: its drain a held vprobe above the held source ({{ held }}), whose current gives the
* conductance (a pair's: both devices in series)
{% for ln in switch_lines %}
{{ ln }}
{% endfor %}
* the driver under study
{{ driver }}
* every node's wiring capacitance (the study's rule: an explicit figure on every node, the gate's own)
{% for n, c in wire_caps %}
Cw_{{ n }} {{ n }} 0 {{ c }}
{% endfor %}
* supplies (each its own source, so its charge a cycle is read)
Vvss vss 0 0
Vvctl vdd_ctl 0 {{ vctl }}
{% if 'vdrv' in rails %}Vvdrv vdrv 0 {{ vdrv }}
{% endif %}{% if 'vh' in rails %}Vvh vh 0 {{ vin + vctl }}
{% endif %}{% if 'vin' in rails %}Vvin vin 0 {{ vin }}
{% endif %}{% if 'vrep' in rails %}* vrep: the replica nfet_01v8 at its bias, through a unity buffer (the landed benches' stand-in)
Irep vdd_ctl_rep nrep {{ ibias }}
Vrepsup vdd_ctl_rep 0 {{ vin + vctl }}
XMREP nrep nrep 0 0 sky130_fd_pr__nfet_01v8 W={{ wrep }} L={{ lrep }} nf=1
Erep vrep_b 0 nrep 0 1
Vvrep vrep vrep_b 0
{% endif %}
* the source: a DC node of the converter{% if step %}, stepped while the switch is off{% endif %}

Vsrc {{ held }} 0 PWL(0 {{ vs }}{% if step %} {{ t_step }} {{ vs }} {{ t_step_end }} {{ vs_step }}{% endif %})
Vprobe ap {{ held }} {{ vprobe }}
Vva ap a 0
* the position's enable en, its inverse enb and the opposite phase's enx, each from the non-overlap
* generator's buffers (0..vdd_ctl)
Ven en 0 PWL({{ en_pwl }})
Venb enb 0 PWL({{ enb_pwl }})
Venx enx 0 PWL({{ enx_pwl }})
.save all
.control
set noaskquit
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ max_step }}
write tran.raw
quit
.endc
.end
