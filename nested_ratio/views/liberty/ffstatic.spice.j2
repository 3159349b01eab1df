* Liberty characterisation: {{ cell }}, input pin capacitance and leakage, at {{ corner }}
* Pin capacitance: the charge a pin's source delivers from 50 ps before its edge to {{ window }} s after the
* edge's end (the edge's 20-80 % time: the middle of the transition axis). The data and clock pins: one
* instance an edge, the edge at t_e straight from the operating point (every node settled: a pin behind
* a transmission gate keeps charging the inner nodes of off stacks for microseconds, so an edge's charge
* depends on how long the pin sat before it); the data pin with {{ async_pin }} released and the clock low or
* high, the clock with {{ async_pin }} asserted (a defined state, nothing captured); printed `@C <instance>
* <charge>`. The {{ async_pin }} pin: released at t_a from the operating point (asserted) and asserted again at
* t_b after a clock edge between them has captured {{ 1 - q0 }}; printed `@C <instance> <release charge>
* <assertion charge>` (C). The pin runs and the leakage runs are separate decks (the same template): a
* short transient with a step of a fortieth of the ramp, and a long one with large steps.
* Leakage: every instance starts with {{ async_pin }} asserted (Q = {{ q0 }}: a defined operating point) and
* releases it at t_rel.
* One instance a state (D, CLK, {{ async_pin }}, Q) with its own supply: a clock edge at t_c captures the
* state's Q, then the inputs move to the state's levels at t_s; the run holds them for {{ hold }} s (gear
* integration: the steps grow to the run's length, the stacks' inner nodes settle) and prints
* `@L <state> <VPWR current at the end> <at half the hold>` (A).
{{ library }}
.include {{ netlist }}
.temp {{ temp }}
.option noinit method=gear abstol={{ abstol }}
{%- set v = vdd %}
{%- set on = v * async_on %}
{%- set off = v * (1 - async_on) %}
{%- set tf = fast / (hi - lo) %}
{%- set tr = slew / (hi - lo) %}
{%- set t_rel = 0.1e-9 %}
{%- set settle = 8e-9 + tr %}
{%- set t_e = 0.2e-9 %}
{%- set t_a = 0.2e-9 %}
{%- set t_cap = t_a + tr + settle %}
{%- set t_b = t_cap + 16e-9 %}
{%- set t_end_c = t_b + tr + window + 0.5e-9 %}
{%- set t_c = 3e-9 %}
{%- set t_s = 15e-9 %}
{%- macro f(x) %}{{ "%.12g" | format(x) }}{% endmacro %}
vdd vdd 0 {{ v }}
vhi hi 0 {{ v }}
vqd qd 0 {{ v * q0 }}
vnqd nqd 0 {{ v * (1 - q0) }}
{% for c in caps %}
* pin capacitance {{ loop.index0 }}: {{ c.what }}
{%- if c.kind == "async" %}
vp{{ loop.index0 }} p{{ loop.index0 }} 0 pwl(0 {{ on }} {{ f(t_a) }} {{ on }} {{ f(t_a + tr) }} {{ off }} {{ f(t_b) }} {{ off }} {{ f(t_b + tr) }} {{ on }})
vck{{ loop.index0 }} ck{{ loop.index0 }} 0 pwl(0 0 {{ f(t_cap + 0.2e-9) }} 0 {{ f(t_cap + 0.2e-9 + tf) }} {{ v }} {{ f(t_cap + 6.2e-9) }} {{ v }} {{ f(t_cap + 6.2e-9 + tf) }} 0)
{%- else %}
{%- set v0 = 0 if c.edge == "rise" else v %}
vp{{ loop.index0 }} p{{ loop.index0 }} 0 pwl(0 {{ v0 }} {{ f(t_e) }} {{ v0 }} {{ f(t_e + tr) }} {{ v - v0 }})
{%- endif %}
XC{{ loop.index0 }} {{ c.nodes | join(" ") }} {{ cell }}
clc{{ loop.index0 }} {{ c.q }} 0 {{ load }}
{%- endfor %}
{% for st in leak %}
* leakage state {{ loop.index0 }}: {{ st.when }}
vdl{{ loop.index0 }} vl{{ loop.index0 }} 0 {{ v }}
vld{{ loop.index0 }} ld{{ loop.index0 }} 0 pwl(0 {{ v * st.q }} {{ f(t_s) }} {{ v * st.q }} {{ f(t_s + tf) }} {{ v * st.d }})
vlc{{ loop.index0 }} lc{{ loop.index0 }} 0 pwl(0 0 {{ f(t_c) }} 0 {{ f(t_c + tf) }} {{ v }} {{ f(t_s) }} {{ v }} {{ f(t_s + tf) }} {{ v * st.c }})
vlr{{ loop.index0 }} lr{{ loop.index0 }} 0 pwl(0 {{ on }} {{ f(t_rel) }} {{ on }} {{ f(t_rel + tf) }} {{ off }} {{ f(t_s) }} {{ off }} {{ f(t_s + tf) }} {{ on if st.a_on else off }})
XL{{ loop.index0 }} {{ st.nodes | join(" ") }} {{ cell }}
{%- endfor %}
.control
{%- if caps %}
tran {{ f(tr / 40) }} {{ f(t_end_c) }} 0 {{ f(tr / 40) }}
{%- endif %}
{%- for c in caps %}
let qr{{ loop.index0 }} = -1e30
let qf{{ loop.index0 }} = -1e30
{%- if c.kind == "async" %}
meas tran qr{{ loop.index0 }} integ i(vp{{ loop.index0 }}) from={{ f(t_a - 50e-12) }} to={{ f(t_a + tr + window) }}
meas tran qf{{ loop.index0 }} integ i(vp{{ loop.index0 }}) from={{ f(t_b - 50e-12) }} to={{ f(t_b + tr + window) }}
echo "@C {{ loop.index0 }} $&qr{{ loop.index0 }} $&qf{{ loop.index0 }}"
{%- else %}
meas tran qr{{ loop.index0 }} integ i(vp{{ loop.index0 }}) from={{ f(t_e - 50e-12) }} to={{ f(t_e + tr + window) }}
echo "@C {{ loop.index0 }} $&qr{{ loop.index0 }}"
{%- endif %}
{%- endfor %}
{%- if leak %}
tran {{ f(tf / 5) }} {{ f(hold) }} 0 {{ f(hold / 50) }}
{%- endif %}
{%- for st in leak %}
meas tran ie{{ loop.index0 }} find i(vdl{{ loop.index0 }}) at={{ f(hold * 0.999) }}
meas tran ih{{ loop.index0 }} find i(vdl{{ loop.index0 }}) at={{ f(hold * 0.5) }}
meas tran vq{{ loop.index0 }} find v({{ st.qnode }}) at={{ f(hold * 0.999) }}
let le{{ loop.index0 }} = -ie{{ loop.index0 }}
let lh{{ loop.index0 }} = -ih{{ loop.index0 }}
echo "@L {{ loop.index0 }} $&le{{ loop.index0 }} $&lh{{ loop.index0 }} $&vq{{ loop.index0 }}"
{%- endfor %}
echo "@END"
quit
.endc
.end
