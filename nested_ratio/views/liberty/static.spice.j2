* Liberty characterisation: {{ cell }}, leakage and input pin capacitance, at {{ corner }}
* Leakage: one instance an input state, each with its own supply source (inputs tied to `vhi`, a source
* of its own, so that only the cell's VPWR current counts); one operating point; printed
* `@L <state> <VPWR current>` (A, positive into the cell).
* Pin capacitance: one instance a (pin, side state that sensitises it), the pin driven by its own linear
* ramp (20-80 % time: the middle of the transition axis) up, settle, down, settle; the charge each
* source delivers from 50 ps before an edge to {{ window }} s after it (the edge's own charge: a stack's
* inner node that an off device charges over microseconds is not the pin's load) is printed
* `@C <instance> <charge on the rise> <charge on the fall>` (C). The capacitance is charge / VPWR.
{{ library }}
.include {{ netlist }}
.temp {{ temp }}
.option noinit abstol={{ abstol }}
{%- set v = vdd %}
{%- set tr = slew / (hi - lo) %}
{%- set settle = window + 1e-9 + 2 * tr %}
{%- set t1 = 0.1e-9 %}
{%- set t2 = t1 + tr + settle %}
{%- set t3 = t2 + tr + settle %}
vdd vdd 0 {{ v }}
vhi hi 0 {{ v }}
{% for st in leak %}
* leakage state {{ loop.index0 }}: {{ st.when }}
vdl{{ loop.index0 }} vl{{ loop.index0 }} 0 {{ v }}
XL{{ loop.index0 }} {{ st.nodes | join(" ") }} {{ cell }}
{%- endfor %}
{% for c in caps %}
* pin capacitance {{ loop.index0 }}: pin {{ c.pin }}, side {{ c.when or "none" }}
vp{{ loop.index0 }} p{{ loop.index0 }} 0 pulse(0 {{ v }} {{ t1 }} {{ tr }} {{ tr }} {{ settle }} 1)
XC{{ loop.index0 }} {{ c.nodes | join(" ") }} {{ cell }}
{%- for o in c.loads %}
clc{{ loop.index0 }}_{{ o }} {{ o }} 0 {{ load }}
{%- endfor %}
{%- endfor %}
.control
op
{%- for st in leak %}
let il = -i(vdl{{ loop.index0 }})
echo "@L {{ loop.index0 }} $&il"
{%- endfor %}
{%- if caps %}
destroy all
tran {{ "%.6g" | format(tr / 20) }} {{ "%.6g" | format(t3) }}
{%- for c in caps %}
let qr{{ loop.index0 }} = -1e30
let qf{{ loop.index0 }} = -1e30
meas tran qr{{ loop.index0 }} integ i(vp{{ loop.index0 }}) from={{ "%.6g" | format(t1 - 50e-12) }} to={{ "%.6g" | format(t1 + tr + window) }}
meas tran qf{{ loop.index0 }} integ i(vp{{ loop.index0 }}) from={{ "%.6g" | format(t2 - 50e-12) }} to={{ "%.6g" | format(t2 + tr + window) }}
echo "@C {{ loop.index0 }} $&qr{{ loop.index0 }} $&qf{{ loop.index0 }}"
{%- endfor %}
{%- endif %}
echo "@END"
quit
.endc
.end
