* rsc ideal bench: {{ config }} (rendered by nested_ratio.blocks.rsc.ideal; do not edit)
* {{ units }} interleaved units in parallel on vin, gnd, a, mid, out; {{ phases }} clock phase groups
* ideal caps (C_tot = {{ c_tot }} F in all), ideal switches (R_on = {{ r_on }} ohm a position at
* converter level, so {{ r_sw }} ohm a unit switch), f_sw = {{ f_sw }} Hz, VIN = {{ vin }} V
* loads (A, one segment of {{ settle_periods }} + {{ measure_periods }} periods each): {{ loads | join(' ') }}
* time: periods counted from T/(4 phases), half-way between two clock edges; the load is 0 at t = 0
* and steps at each segment start (the operating point has every clocked switch open)
* No capacitor on a or mid (the other units hold them); CL = {{ cl }} F on out.
{%- if node_cap %}
* {{ node_cap }} F from every unit's own node (plates, T3, B3) to ground: without it the plates,
* floating in a unit's dead time behind 1e12 ohm, made the matrix singular (timestep too small).
{%- endif %}
* {{ method }} integration: trap chatters in i(vvin) from step to step but its average is the charge
* that flowed; Gear's current samples, averaged, came out 4-8 % low in the slow-switching limit
.options method={{ method }} reltol={{ reltol }}

* switch: on above vt=0.5 V of its control node, {{ r_sw }} ohm on, 1e12 ohm off
.model swi sw vt=0.5 vh=0 ron={{ r_sw }} roff=1e12

Vvin vin 0 DC {{ vin }}
* load: a current sink from out, stepped from segment to segment
IL out 0 {{ load_source }}
CL out 0 {{ cl }}
{%- if c_dc %}
* DIAGNOSTIC: caps on a and mid (the hand analysis takes them as DC nodes)
CA a 0 {{ c_dc }}
CMID mid 0 {{ c_dc }}
{%- endif %}

* clocks: one control node per (unit, phase). Phase 1 is on in the first half of the unit's
* period, phase 2 in the second, both off for {{ dead }} s (dead_fraction * T) at each edge;
* the on-window [start, end] is where the control crosses 0.5 V (edges {{ edge }} s).
{%- for c in clocks %}
V{{ c.node }} {{ c.node }} 0 PULSE(0 1 {{ c.delay }} {{ edge }} {{ edge }} {{ c.width }} {{ period }})
{%- endfor %}

{%- for u in unit_elems %}

* unit {{ u.index }}: clock offset {{ u.offset }} s
{%- for c in u.caps %}
C{{ c.name }} {{ c.top }} {{ c.bot }} {{ c.value }}
{%- endfor %}
{%- for s in u.switches %}
S{{ s.name }} {{ s.a }} {{ s.b }} {{ s.ctrl }} 0 swi
{%- endfor %}
{%- for r in u.statics %}
R{{ r.name }} {{ r.a }} {{ r.b }} {{ r.value }}
{%- endfor %}
{%- for c in u.parasitics %}
C{{ c.name }} {{ c.a }} {{ c.b }} {{ c.value }}
{%- endfor %}
{%- endfor %}
{%- for n in node_caps %}
Cn_{{ n }} {{ n }} 0 {{ node_cap }}
{%- endfor %}

* marker: breakpoints (0 V, drives nothing) at every window end and 1e-6 T after each AVG end:
* ngspice-45's AVG takes the samples in [from, to] and echoes the first sample past `to` as its `to`
Vmark mark 0 PWL(0 0{% for t in marks %} {{ t }} 0{% endfor %})

.save v(out) i(vvin)
* {{ n_periods }} whole periods in all, time step at most T/{{ steps_per_period }}
.tran {{ tmax }} {{ tstop }} 0 {{ tmax }}

.control
run
{%- for w in windows %}
* segment {{ w.k }}: load {{ w.load }} A, measured over periods {{ w.p_from }}..{{ w.p_to }}
meas tran vout_{{ w.k }} AVG v(out) from={{ w.t_from }} to={{ w.t_to }}
meas tran vpp_{{ w.k }} PP v(out) from={{ w.t_from }} to={{ w.t_to }}
meas tran ivin_{{ w.k }} AVG i(vvin) from={{ w.t_from }} to={{ w.t_to }}
* settling check: v(out) averaged over the first and the last half of the window (whole periods)
meas tran vh1_{{ w.k }} AVG v(out) from={{ w.t_from }} to={{ w.t_half }}
meas tran vh2_{{ w.k }} AVG v(out) from={{ w.t_half_from }} to={{ w.t_to }}
{%- endfor %}
{%- if raw_name %}
write {{ raw_name }} v(out) i(vvin)
{%- endif %}
quit
.endc
.end
