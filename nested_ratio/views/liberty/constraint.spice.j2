* Liberty characterisation: {{ cell }}, {{ group }} constraints, at {{ corner }}
* One instance. Each search moves the constrained edge (data, or the {{ async_pin }} release) by x against the
* clock's measured rising edge (its 50 % at t_c) and halves the bracket [lo, hi] {{ n_iter }} times (a count, no
* tolerance): x passes when Q reaches its captured level with a clock-to-Q delay no longer than
* (1 + {{ pushout }}) times the reference (the same run at x = hi, the edge long settled); for removal x
* passes when Q ends within {{ pushout }} of the supply of its asserted level (the clock edge was ignored; a
* glitch on Q while the clock rises into an asserted {{ async_pin }} is not judged here).
* Setup and recovery move the edge before the clock (x = t_c - t_edge), hold and removal after it
* (x = t_edge - t_c); every search starts from {{ async_pin }} asserted (Q = {{ q0 }}) and released at t_rel, with a
* preparing clock edge at t_p when the test needs Q = {{ 1 - q0 }} first.
* Printed: `@S <search> <hi: the smallest passing x> <lo> <reference delay> <moves of hi> <moves of lo>`.
{{ library }}
.include {{ netlist }}
.temp {{ temp }}
.option noinit
{%- set v = vdd %}
{%- set on = v * async_on %}
{%- set off = v * (1 - async_on) %}
{%- macro f(x) %}{{ "%.6g" | format(x) }}{% endmacro %}
vdd vdd 0 {{ v }}
{#- every source is a PULSE (altered per run; ngspice's alter of PWL sources between runs gave
    'timestep too small' aborts): the clock is a preparing pulse (vcp, amplitude 0 when not needed) in
    series with the measured edge (vcm) #}
vcp cp 0 pulse(0 0 1 1e-10 1e-10 1 2)
vcm c cp pulse(0 {{ v }} 1 1e-10 1e-10 1 2)
vd d 0 pulse(0 0 1 1e-10 1e-10 1 2)
vr r 0 pulse({{ on }} {{ off }} 1 1e-10 1e-10 1 2)
XD {{ nodes | join(" ") }} {{ cell }}
cl q 0 {{ load }}
.control
{%- for s in searches %}
{%- set tc = s.tc %}
* search {{ loop.index0 }}: {{ s.what }}
let lo = {{ f(s.lo) }}
let hi = {{ f(s.hi) }}
let nhi = 0
let nlo = 0
let ref = 0
let k = -1
repeat {{ n_iter + 1 }}
  if k lt 0
    let x = hi
  else
    let x = (lo + hi) / 2
  end
{#- the sources as functions of x (te: the start of the constrained ramp) #}
  alter @vcp[pulse] = [ 0 {{ f(v if s.prep else 0) }} {{ f(s.t_p) }} {{ f(s.tf) }} {{ f(s.tf) }} {{ f(s.w_p) }} 1 ]
  alter @vcm[pulse] = [ 0 {{ f(v) }} {{ f(tc - s.trc / 2) }} {{ f(s.trc) }} {{ f(s.trc) }} 1 2 ]
{%- if s.kind in ("setup", "hold") %}
  let te = {{ f(tc) }} {{ "- x" if s.kind == "setup" else "+ x" }} - {{ f(s.trd / 2) }}
{%- if s.kind == "setup" %}
  alter @vd[pulse] = [ {{ f(v * (1 - s.cap)) }} {{ f(v * s.cap) }} $&te {{ f(s.trd) }} {{ f(s.trd) }} 1 2 ]
{%- else %}
  let pw = te - {{ f(s.t_free + s.tf) }}
  alter @vd[pulse] = [ {{ f(v * (1 - s.cap)) }} {{ f(v * s.cap) }} {{ f(s.t_free) }} {{ f(s.tf) }} {{ f(s.trd) }} $&pw 2 ]
{%- endif %}
  alter @vr[pulse] = [ {{ on }} {{ off }} {{ f(s.t_rel) }} {{ f(s.tf) }} {{ f(s.tf) }} 1 2 ]
{%- else %}
  let te = {{ f(tc) }} {{ "- x" if s.kind == "recovery" else "+ x" }} - {{ f(s.trd / 2) }}
  alter @vd[pulse] = [ {{ f(v * (1 - q0)) }} {{ f(v * (1 - q0)) }} 1 1e-10 1e-10 1 2 ]
  alter @vr[pulse] = [ {{ on }} {{ off }} $&te {{ f(s.trd) }} {{ f(s.trd) }} 1 2 ]
{%- endif %}
  tran {{ f(s.tmax) }} {{ f(s.tstop) }}
{#- ngspice 45 now and then reports 'timestep too small' on a source's branch at a run's last step
    after earlier runs of the session (the same run alone finishes). A run counts only if it reached its
    end; one that stopped short is run again with half the step and its end moved by 0.1 %, and
    reported if that stops short too #}
  let tend = time[length(time) - 1]
  if tend lt {{ f(s.tstop * 0.9999) }}
    destroy all
    tran {{ f(s.tmax / 2) }} {{ f(s.tstop * 1.001) }}
    let tend = time[length(time) - 1]
    if tend lt {{ f(s.tstop * 0.9999) }}
      echo "@E {{ loop.index0 }} a run stopped short twice"
    else
      echo "@R {{ loop.index0 }}"
    end
  end
  let cq = 1
  let qdev = 1
{%- if s.kind == "removal" %}
  meas tran qx find v(q) at={{ f(s.tstop * 0.999) }}
  let qdev = abs(qx - {{ f(v * q0) }})
  let pass = qdev le {{ f(pushout * v) }}
{%- else %}
  meas tran cq trig v(c) val={{ f(v * mid) }} rise={{ s.clk_rise }} targ v(q) val={{ f(v * mid) }} {{ "rise" if s.cap else "fall" }}={{ s.q_cross }}
  meas tran qe find v(q) at={{ f(s.tstop * 0.999) }}
  let ok = abs(qe - {{ f(v * s.cap) }}) lt {{ f(0.1 * v) }}
  if const.k lt 0
    let lim = cq * {{ f(1 + pushout) }}
  else
    let lim = const.ref * {{ f(1 + pushout) }}
  end
  let pass = ok * (cq gt 0) * (cq le lim)
{%- endif %}
  set vpass = "$&pass"
  set vcq = "$&cq"
  destroy all
  if k lt 0
    let ref = $vcq
    if $vpass eq 0
      echo "@E {{ loop.index0 }} the reference run (x = hi) does not pass"
    end
  else
    if $vpass gt 0
      let hi = x
      let nhi = nhi + 1
    else
      let lo = x
      let nlo = nlo + 1
    end
  end
  let k = k + 1
end
echo "@S {{ loop.index0 }} $&hi $&lo $&ref $&nhi $&nlo"
{%- endfor %}
echo "@END"
quit
.endc
.end
