* {{ block }} bench {{ bench_name }} (rendered by nested_ratio.blocks.{{ block }}.bench; do not edit)
* two cells in antiphase share vout; non-overlapping gate drives from sources; DC sink IL and CL on vout
* device corner {{ corner }}, RC corner {{ rc }}, temperature {{ temp }} C, netlist {{ netlist_kind }}: {{ netlist_name }}
{%- if swap_phases %}
* FAULT swap_phases: the phases overlap by dead_time instead of being separated by it
{%- endif %}
* Every number below comes from the [bench] table of spec.toml (or is derived from it in bench.py).
* The kit's model library composed for the two corners (kit/models.py), in this run's folder:

{{ model_lib_line }}
.include {{ netlist }}
.temp {{ temp }}
* Gear integration: with the default trapezoidal rule the current of each gate source chatters in
* sign from step to step (trap ringing), which the positive-part gate charge below would count as
* drive charge (seen: +7 % gate charge, ~1000 sign changes a period instead of ~15).
.options method=gear

* input supply, load (DC sink: P_out = avg(v(vout)) * IL exactly), bench capacitor
Vvin vin 0 DC {{ vin }}
IL vout 0 DC {{ il }}
CL vout 0 {{ cl }}
.ic v(vout)={{ vout_start }}

* Gate drives, one ideal source per gate (8 in all) so each gate's charge is measured on its own.
* Period T = 1/fsw. A phase window [start, end] holds the whole pulse: the rising edge starts at
* `start`, the falling edge ends at `end` (edges edge_time). Phase 1: [dead_time, T/2 - dead_time],
* phase 2: [T/2 + dead_time, T - dead_time] (swap_phases: dead_time -> -dead_time, delays taken modulo T).
* sw_in_top_b drives the pfet S1 and is the complement of its phase (low = on).
* Cell a: phase 1 = S1+S3 (cap in series vin-vout), phase 2 = S2+S4 (cap across vout-vss);
* cell b: the other way round.
* PULSE(initial pulsed delay rise fall width period)
{%- for g in gates %}
V{{ g.name }} {{ g.name }} 0 PULSE({{ g.v1 }} {{ g.v2 }} {{ g.delay }} {{ edge_time }} {{ edge_time }} {{ g.width }} {{ period }})
{%- endfor %}

* the cells; pins are bound by NAME from the netlist's own .subckt line (an extracted netlist may order them otherwise)
{%- for c in cells %}
X{{ c.name }} {{ c.nodes | join(' ') }} {{ subckt }}
{%- endfor %}

* (settle_periods + measure_periods) whole periods, maximum step 1/(fsw*steps_per_period)
.tran {{ tmax }} {{ tstop }} {{ tstart }} {{ tmax }}

.control
run
* every figure over the measure window: the last measure_periods whole periods
meas tran vout_avg AVG v(vout) from={{ t_from }} to={{ t_to }}
meas tran vout_pp PP v(vout) from={{ t_from }} to={{ t_to }}
meas tran ivin_avg AVG i(vvin) from={{ t_from }} to={{ t_to }}
* Gate-drive power. A real driver takes each charging edge's charge from its rail and does not get
* it back on the discharging edge (that charge goes to ground), so its rail power is
* drive_high * (charge the source delivers while it charges the gate) / window. The charge is the
* integral of the POSITIVE part of the current each source delivers (-i(V): ngspice's i(V) flows
* into the + terminal). The net average v*i of an ideal source would return the discharge energy
* and flatter the efficiency.
{%- for g in gates %}
let idel_{{ g.name }} = -i(V{{ g.name }})
let ipos_{{ g.name }} = idel_{{ g.name }} * pos(idel_{{ g.name }})
meas tran q_{{ g.name }} INTEG ipos_{{ g.name }} from={{ t_from }} to={{ t_to }}
{%- endfor %}
* P_out = avg(v(vout)) * IL (the load is a DC sink); P_VIN = vin * avg(current VIN delivers)
let p_out = vout_avg * {{ il }}
let p_vin = -ivin_avg * {{ vin }}
let p_drive = {{ drive_high }} * ({% for g in gates %}q_{{ g.name }}{% if not loop.last %} + {% endif %}{% endfor %}) / {{ t_window }}
* eta = P_out / (P_VIN + P_drive), a fraction (bench.py reports it in %)
let eta = p_out / (p_vin + p_drive)
print p_out
print p_vin
print p_drive
print eta
* the raw file: the figures' vectors, then every device terminal of the cells the SOA scan reads
* (signoff/soa.py; ngspice's own node names, subcircuit-internal ones included)
write {{ raw_name }} v(vout) i(vvin){% for g in gates %} v({{ g.name }}) i(V{{ g.name }}){% endfor %}{% for v in soa_vectors %} {{ v }}{% endfor %}
quit
.endc
.end
