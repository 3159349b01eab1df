* wcomp corner bench control (rendered by nested_ratio.blocks.wcomp.bench; do not edit)
* 1. trip point of each comparator from a DC start, by bisection (one evaluation edge a step): the
*    comparator alone, before any kickback has built up; printed beside the rows
* 2. decision time at +-overdrive about that trip point: VOUT steps while the clock is held low (the
*    input filters settle), so the first edge after the step sees exactly the overdrive
* 3. threshold: a slow ramp across each threshold with the 1 MHz clock running (the operating
*    condition: every input carries its steady kickback); the trip point is VOUT at the edge whose
*    decision first flips (meas here; numpy reads the same raw file on its own)
* 4. supply current at VOUT = VDD = {{ v_window }} V
.control
set noaskquit
{% for s in sides %}
* ---- search {{ s.name }}: {{ s.out }} = 1 means VOUT {{ 'below' if s.name == 'lo' else 'above' }} the trip point
let a_{{ s.name }} = {{ s.th - span }}
let b_{{ s.name }} = {{ s.th + span }}
let j = 0
while j < {{ steps }}
  let vm = (a_{{ s.name }} + b_{{ s.name }}) / 2
  alter vvdc dc = $&vm
  tran {{ tstep }} {{ tsearch }} 0 {{ max_step }}
  let dec = v({{ s.out }})[length(v({{ s.out }})) - 1]
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  if dec > half
    set hit = 1
  else
    set hit = 0
  end
  destroy all
  if $hit > 0
{% if s.name == 'lo' %}
    let a_{{ s.name }} = vm
  else
    let b_{{ s.name }} = vm
{% else %}
    let b_{{ s.name }} = vm
  else
    let a_{{ s.name }} = vm
{% endif %}
  end
  let j = j + 1
end
let trip_dc_{{ s.name }} = (a_{{ s.name }} + b_{{ s.name }}) / 2
print trip_dc_{{ s.name }}
{% endfor %}
{% for s in sides %}
* ---- decision time {{ s.name }}: VOUT far on one side, then trip -+ overdrive, then +- overdrive
alter vgsel dc = 1
alter vrate dc = 0
alter vvdc dc = $&trip_dc_{{ s.name }}
let amp = {{ s.amp_sign }} * {{ overdrive }}
alter vamp dc = $&amp
tran {{ tstep }} {{ t_dec }} 0 {{ max_step }}
meas tran td_{{ s.name }}_1 TRIG v(clk) VAL={{ v_mid }} TD={{ t_gap1 }} RISE=1 TARG v({{ s.out }}) VAL={{ v_mid }} TD={{ t_gap1 }} CROSS=1
meas tran td_{{ s.name }}_2 TRIG v(clk) VAL={{ v_mid }} TD={{ t_gap2 }} RISE=1 TARG v({{ s.out }}) VAL={{ v_mid }} TD={{ t_gap2 }} CROSS=1
write dec_{{ s.name }}.raw v(clk) v({{ s.out }}) v(vout)
destroy all
{% endfor %}
alter vgsel dc = 0
alter vamp dc = 0
{% for s in sides %}
* ---- ramp {{ s.name }}: from {{ s.ramp_from }} V up at {{ ramp_rate }} V/s, 1 MHz clock
alter vvdc dc = {{ s.ramp_from }}
alter vrate dc = {{ ramp_rate }}
tran {{ tstep }} {{ t_ramp }} 0 {{ max_step }}
* the first output crossing after the first decision, and the clock edge that made it
meas tran tflip_{{ s.name }} WHEN v({{ s.out }})={{ v_mid }} TD={{ t_first }} CROSS=1
let te_{{ s.name }} = floor((tflip_{{ s.name }} - {{ tclk }}) / {{ period }}) * {{ period }} + {{ tclk }} + {{ edge_half }}
meas tran trip_{{ s.name }} FIND v(vout) AT=$&te_{{ s.name }}
write ramp_{{ s.name }}.raw v(clk) v(vout) v({{ s.out }})
destroy all
{% endfor %}
* ---- supply current at VOUT = VDD = {{ v_window }} V, over whole periods after {{ settle_periods }} to settle
alter vrate dc = 0
alter vvdc dc = {{ v_window }}
tran {{ tstep }} {{ t_cur }} 0 {{ max_step }}
meas tran i_vdd AVG i(vimeas) from={{ t_cur_from }} to={{ t_cur }}
meas tran i_ref AVG i(vref) from={{ t_cur_from }} to={{ t_cur }}
let p_total = {{ v_window }} * i_vdd - {{ vref }} * i_ref
print p_total
write cur.raw v(vdd) i(vimeas) i(vref)
quit
.endc
