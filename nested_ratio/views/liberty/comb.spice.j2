* Liberty characterisation: {{ cell }}, combinational arcs, at {{ corner }}
* One instance a (arc, sensitising side state), every one driven by the same ramp `vin` on its pin under
* test, its side inputs tied to their state, its output loaded by its own capacitor. A loop over the
* table points (input transition x output load): for each, the ramp and the loads are altered, one
* transient runs (input rise, settle, input fall, settle) and every instance's output edges are measured.
* Printed: `@T <i> <j> <k> <delay of the output rise> <its 20-80 time> <delay of the output fall> <its
* 20-80 time> <output before the input falls> <output at the end>` (s, V); -1e30 marks a failed measure.
{{ library }}
.include {{ netlist }}
.temp {{ temp }}
.option noinit
{%- set v = vdd %}
{#- the stimulus of a point: a linear ramp whose 20-80 % time is the index (full swing = slew / (hi - lo));
    the output's time scale t_est (8 ps/fF of load and its own ~2 fF, plus a twentieth of the ramp) sets
    the largest time step (t_est / 15; the ramp's corners are breakpoints of the source) and the
    settling time after each edge (1 ns + half the ramp + 0.15 ns/fF of load and ~3 fF, times
    settle_scale: 1, then 2, 4 and 8 when an output has not settled: a slow corner) -#}
{%- macro plan(p) -%}
{%- set tr = p.slew / (hi - lo) -%}
{%- set t_est = 8e3 * (p.load + 2e-15) + tr / 20 -%}
{%- set tmax = [0.25e-12, t_est / 15] | max -%}
{%- set pw = (1e-9 + 0.5 * tr + 1.5e5 * (p.load + 3e-15)) * settle_scale -%}
{%- set td = 20e-12 -%}
{{ "%.6g %.6g %.6g %.6g %.6g %.6g %.6g" | format(td, tr, pw, tmax, td + tr + pw, td + 2 * tr + 2 * pw, td + 2 * tr + 1.99 * pw) }}
{%- endmacro %}
{%- set p0 = plan(points[0]).split() %}
vdd vdd 0 {{ v }}
vin in 0 pulse(0 {{ v }} {{ p0[0] }} {{ p0[1] }} {{ p0[1] }} {{ p0[2] }} 1)
{% for inst in instances %}
* instance {{ loop.index0 }}: {{ inst.pin }} -> {{ inst.output }}, side {{ inst.when or "none" }}, {{ "positive" if inst.positive else "negative" }}
X{{ loop.index0 }} {{ inst.nodes | join(" ") }} {{ cell }}
cl{{ loop.index0 }} y{{ loop.index0 }} 0 {{ points[0].load }}
{% endfor %}
.control
{%- for p in points %}
{%- set s = plan(p).split() %}
* point ({{ p.i }}, {{ p.j }}): input transition {{ p.slew }} s, load {{ p.load }} F
alter @vin[pulse] = [ 0 {{ v }} {{ s[0] }} {{ s[1] }} {{ s[1] }} {{ s[2] }} 1 ]
{%- for inst in instances %}
alter cl{{ loop.index0 }} = {{ p.load }}
{%- endfor %}
tran {{ s[3] }} {{ s[5] }}
{%- for inst in instances %}
{%- set k = loop.index0 %}
{%- set in_r = "rise" if inst.positive else "fall" %}
{%- set in_f = "fall" if inst.positive else "rise" %}
let dr{{ k }} = -1e30
let sr{{ k }} = -1e30
let df{{ k }} = -1e30
let sf{{ k }} = -1e30
meas tran dr{{ k }} trig v(in) val={{ v * mid }} {{ in_r }}=1 targ v(y{{ k }}) val={{ v * mid }} rise=1
meas tran sr{{ k }} trig v(y{{ k }}) val={{ v * lo }} rise=1 targ v(y{{ k }}) val={{ v * hi }} rise=1
meas tran df{{ k }} trig v(in) val={{ v * mid }} {{ in_f }}=1 targ v(y{{ k }}) val={{ v * mid }} fall=1
meas tran sf{{ k }} trig v(y{{ k }}) val={{ v * hi }} fall=1 targ v(y{{ k }}) val={{ v * lo }} fall=1
meas tran va{{ k }} find v(y{{ k }}) at={{ s[4] }}
meas tran vb{{ k }} find v(y{{ k }}) at={{ s[6] }}
echo "@T {{ p.i }} {{ p.j }} {{ k }} $&dr{{ k }} $&sr{{ k }} $&df{{ k }} $&sf{{ k }} $&va{{ k }} $&vb{{ k }}"
{%- endfor %}
destroy all
{%- endfor %}
echo "@END"
quit
.endc
.end
