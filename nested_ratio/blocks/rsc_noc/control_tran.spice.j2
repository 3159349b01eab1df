* rsc_noc bench control (rendered by nested_ratio.blocks.rsc_noc.bench; do not edit)
* one transient a case (mode x vdd_ctl), {{ n_periods }} clock periods and a quarter; the figures over the
* last {{ window_periods }} whole period(s) from a rising clock edge (from {{ t_from }} s to {{ t_to }} s): the
* crossings of every enable the mode switches through vdd_ctl/2 (meas WHEN) and the dead times from
* them, the overlap time from their crossings of the overlap level (both edges of the window's first
* period: interpolated, as numpy's intersection of the on-intervals is), and the supply charge (meas
* INTEG over the window).
* Each transient starts from rest (uic: every node of the block at 0 V, vdd_ctl and the inputs at their
* sources' values from t = 0); the latch settles in the first period. No operating point is solved: on
* the extracted netlist, after an `alter` of the supply, ngspice's gmin stepping ended on a non-physical
* point (a delay node at 7e14 V) and the transient aborted at its first step.
.control
set noaskquit
{% for c in cases %}
* ---- case {{ c.name }}: mode {{ c.mode }}, vdd_ctl {{ c.vdd }} V; phase 1: {{ c.p1 | join(' ') }}; phase 2: {{ c.p2 | join(' ') }}
alter vvdd dc = {{ c.vdd }}
alter vs31 dc = {{ c.s31 }}
alter vs32 dc = {{ c.s32 }}
tran {{ tstep }} {{ t_to }} 0 {{ max_step }} uic
{% for o in c.p1 + c.p2 %}
meas tran r_{{ o }} WHEN v(en_{{ o }})={{ c.half }} RISE=1 TD={{ t_from }}
meas tran f_{{ o }} WHEN v(en_{{ o }})={{ c.half }} FALL=1 TD={{ t_from }}
{% endfor %}
let r1 = r_{{ c.p1[0] }}
let f1 = f_{{ c.p1[0] }}
let r2 = r_{{ c.p2[0] }}
let f2 = f_{{ c.p2[0] }}
{% for o in c.p1[1:] %}
if r_{{ o }} < r1
  let r1 = r_{{ o }}
end
if f_{{ o }} > f1
  let f1 = f_{{ o }}
end
{% endfor %}
{% for o in c.p2[1:] %}
if r_{{ o }} < r2
  let r2 = r_{{ o }}
end
if f_{{ o }} > f2
  let f2 = f_{{ o }}
end
{% endfor %}
let dr_{{ c.name }} = r1 - f2
let df_{{ c.name }} = r2 - f1
print dr_{{ c.name }} df_{{ c.name }}
* the overlap: each enable's crossings of the overlap level; at the rising edge phase 1 is on from its
* first enable's rise and phase 2 until its last enable's fall, at the falling edge the other way round
{% for o in c.p1 + c.p2 %}
meas tran lr_{{ o }} WHEN v(en_{{ o }})={{ c.level }} RISE=1 TD={{ t_from }}
meas tran lf_{{ o }} WHEN v(en_{{ o }})={{ c.level }} FALL=1 TD={{ t_from }}
{% endfor %}
let a1 = lr_{{ c.p1[0] }}
let b1 = lf_{{ c.p1[0] }}
let a2 = lr_{{ c.p2[0] }}
let b2 = lf_{{ c.p2[0] }}
{% for o in c.p1[1:] %}
if lr_{{ o }} < a1
  let a1 = lr_{{ o }}
end
if lf_{{ o }} > b1
  let b1 = lf_{{ o }}
end
{% endfor %}
{% for o in c.p2[1:] %}
if lr_{{ o }} < a2
  let a2 = lr_{{ o }}
end
if lf_{{ o }} > b2
  let b2 = lf_{{ o }}
end
{% endfor %}
let ovr = b2 - a1
let ovf = b1 - a2
if ovr < 0
  let ovr = 0
end
if ovf < 0
  let ovf = 0
end
let ov_{{ c.name }} = ovr + ovf
print ov_{{ c.name }}
meas tran q_{{ c.name }} INTEG i(vidd) from={{ t_from }} to={{ t_to }}
let idd_{{ c.name }} = q_{{ c.name }} / {{ window }}
print idd_{{ c.name }}
write {{ c.name }}.raw v(clk) v(vdd_ctl) i(vidd){% for o in outputs %} v(en_{{ o }}){% endfor %}

destroy all
{% endfor %}
quit
.endc
