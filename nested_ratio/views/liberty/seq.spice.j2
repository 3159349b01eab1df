* Liberty characterisation: {{ cell }}, clock-to-Q and the asynchronous {{ kind }} arc, at {{ corner }}
* Three instances share each run: A for clock to Q (the {{ async_pin }} pin forces Q = {{ q0 }} at the start and is
* released; clock edge 1 captures {{ 1 - q0 }}, the data pin returns to {{ q0 }} a quarter into the clock's low
* phase -- never inside the hold window of edge 1 -- and edge 2 captures it); B1 and B2 for the {{ kind }} arc ({{ async_pin }} released, one clock edge captures {{ 1 - q0 }}, the
* clock then low for B1 and high for B2, then {{ async_pin }} is asserted with the indexed ramp). A loop over the
* table points (transition of the clock for A and of {{ async_pin }} for B, output load of all three).
* Printed: `@A <i> <j> <edge 1 delay> <its 20-80 time> <edge 2 delay> <its 20-80 time> <Q when the clock
* starts to fall after edge 1 (the capture must be whole while the slave is open)> <Q at the end>` and `@B <i> <j> <k> <delay> <20-80 time> <Q before the assertion> <Q at the end>`.
{{ library }}
.include {{ netlist }}
.temp {{ temp }}
.option noinit
{%- set v = vdd %}
{%- set tf = fast / (hi - lo) %}
{%- set on = v * async_on %}
{%- set off = v * (1 - async_on) %}
{#- a point's timing: ramp tr of the indexed transition, settling S after each edge (3 ns for the
    flip-flop's own delay, 0.15 ns/fF of load and ~3 fF), largest step t_est / 15 where
    t_est is Q's own edge (0.1 ns from the slave's node, 8 ps/fF of load and ~2 fF; Q follows internal
    nodes, not the clock's ramp); the async pin is released at t_rel, the first clock edge starts a
    settling time S later (past the recovery time: at ss, -40 C, 0.95 V it is several ns);
    settle_scale (1, then 3 and 10 when Q has not settled: a slow corner) stretches the waits -#}
{%- macro plan(p) -%}
{%- set tr = p.slew / (hi - lo) -%}
{%- set t_est = 100e-12 + 8e3 * (p.load + 2e-15) -%}
{%- set tmax = [0.25e-12, t_est / 15] | max -%}
{%- set s = (3e-9 + 1.5e5 * (p.load + 3e-15)) * settle_scale -%}
{%- set t_rel = 0.1e-9 -%}
{%- set t1 = t_rel + tf + s -%}
{%- set t2 = t1 + 2 * (tr + s) -%}
{{ "%.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g" | format(tr, s, tmax, t_rel, t1, t2, t2 + tr + s, t2 + tr + 0.99 * s) }}
{%- endmacro %}
{%- set q = plan(points[0]).split() %}
vdd vdd 0 {{ v }}
* A: clock to Q
vca ca 0 pulse(0 {{ v }} {{ q[4] }} {{ q[0] }} {{ q[0] }} {{ q[1] }} {{ "%.6g" | format(2 * (q[0] | float + q[1] | float)) }})
vda da 0 pwl(0 {{ v * (1 - q0) }} 1 {{ v * (1 - q0) }})
vra ra 0 pwl(0 {{ on }} {{ q[3] }} {{ on }} {{ "%.6g" | format(q[3] | float + tf) }} {{ off }})
XA {{ nodes_a | join(" ") }} {{ cell }}
cla qa 0 {{ points[0].load }}
* B1, B2: the {{ kind }} arc, the clock low (B1) or high (B2) when {{ async_pin }} is asserted
vdb db 0 {{ v * (1 - q0) }}
vcb1 cb1 0 pwl(0 0 1 0)
vcb2 cb2 0 pwl(0 0 1 0)
vrb rb 0 pwl(0 {{ on }} 1 {{ on }})
XB1 {{ nodes_b1 | join(" ") }} {{ cell }}
XB2 {{ nodes_b2 | join(" ") }} {{ cell }}
clb1 qb1 0 {{ points[0].load }}
clb2 qb2 0 {{ points[0].load }}
.control
{%- for p in points %}
{%- set q = plan(p).split() %}
{%- set tr = q[0] | float %}{% set s = q[1] | float %}{% set t_rel = q[3] | float %}{% set t1 = q[4] | float %}{% set t2 = q[5] | float %}
* point ({{ p.i }}, {{ p.j }}): transition {{ p.slew }} s, load {{ p.load }} F
alter @vca[pulse] = [ 0 {{ v }} {{ q[4] }} {{ q[0] }} {{ q[0] }} {{ q[1] }} {{ "%.6g" | format(2 * (tr + s)) }} ]
alter @vda[pwl] = [ 0 {{ v * (1 - q0) }} {{ "%.6g %.6g %.6g %.6g" | format(t1 + 2 * tr + 1.25 * s, v * (1 - q0), t1 + 2 * tr + 1.25 * s + tf, v * q0) }} ]
alter @vra[pwl] = [ 0 {{ on }} {{ "%.6g %.6g %.6g %.6g" | format(t_rel, on, t_rel + tf, off) }} ]
alter @vcb1[pwl] = [ 0 0 {{ "%.6g 0 %.6g %.6g %.6g %.6g %.6g 0" | format(t1, t1 + tf, v, t1 + tf + s, v, t1 + 2 * tf + s) }} ]
alter @vcb2[pwl] = [ 0 0 {{ "%.6g 0 %.6g %.6g" | format(t1, t1 + tf, v) }} ]
alter @vrb[pwl] = [ 0 {{ on }} {{ "%.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g" | format(t_rel, on, t_rel + tf, off, t2, off, t2 + tr, on) }} ]
alter cla = {{ p.load }}
alter clb1 = {{ p.load }}
alter clb2 = {{ p.load }}
tran {{ q[2] }} {{ q[6] }}
{%- set e1 = "rise" if q0 == 0 else "fall" %}
{%- set e2 = "fall" if q0 == 0 else "rise" %}
{%- set ea = "fall" if async_on == 0 else "rise" %}
let d1 = -1e30
let s1 = -1e30
let d2 = -1e30
let s2 = -1e30
meas tran d1 trig v(ca) val={{ v * mid }} rise=1 targ v(qa) val={{ v * mid }} {{ e1 }}=1
meas tran d2 trig v(ca) val={{ v * mid }} rise=2 targ v(qa) val={{ v * mid }} {{ e2 }}=1
meas tran s1 trig v(qa) val={{ v * (lo if q0 == 0 else hi) }} {{ e1 }}=1 targ v(qa) val={{ v * (hi if q0 == 0 else lo) }} {{ e1 }}=1
meas tran s2 trig v(qa) val={{ v * (hi if q0 == 0 else lo) }} {{ e2 }}=1 targ v(qa) val={{ v * (lo if q0 == 0 else hi) }} {{ e2 }}=1
meas tran va find v(qa) at={{ "%.6g" | format(t1 + tr + s) }}
meas tran vb find v(qa) at={{ q[7] }}
echo "@A {{ p.i }} {{ p.j }} $&d1 $&s1 $&d2 $&s2 $&va $&vb"
{%- for k in (1, 2) %}
let db{{ k }} = -1e30
let sb{{ k }} = -1e30
meas tran db{{ k }} trig v(rb) val={{ v * mid }} {{ ea }}=1 targ v(qb{{ k }}) val={{ v * mid }} {{ e2 }}=1
meas tran sb{{ k }} trig v(qb{{ k }}) val={{ v * (hi if q0 == 0 else lo) }} {{ e2 }}=1 targ v(qb{{ k }}) val={{ v * (lo if q0 == 0 else hi) }} {{ e2 }}=1
meas tran vab{{ k }} find v(qb{{ k }}) at={{ "%.6g" | format(t2) }}
meas tran vbb{{ k }} find v(qb{{ k }}) at={{ q[7] }}
echo "@B {{ p.i }} {{ p.j }} {{ k }} $&db{{ k }} $&sb{{ k }} $&vab{{ k }} $&vbb{{ k }}"
{%- endfor %}
destroy all
{%- endfor %}
echo "@END"
quit
.endc
.end
