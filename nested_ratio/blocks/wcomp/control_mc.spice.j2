* wcomp offset Monte Carlo control (rendered by nested_ratio.blocks.wcomp.bench; do not edit)
* samples {{ first }} .. {{ first + n - 1 }} of the run, seed {{ seed }}: each sample draws the kit's
* mismatch for every device of the block (mc_source), reads each tap's own DC voltage (op), and
* finds each comparator's VOUT trip point by bisection; offset = trip - tap voltage.
* The first samples also run a slow ramp across the searched trip point with the slow clock (one
* edge a slow_period, so every decision sees settled inputs, as each search step does): raw files
* whose first flipping decision numpy finds on its own.
.control
set noaskquit
setseed {{ seed }}
let k = 0
while k < {{ n }}
  mc_source
  alter vvdc dc = {{ v_window }}
  op
  let vth_lo = v({{ tap_lo }})
  let vth_hi = v({{ tap_hi }})
  set vlo = $&vth_lo
  set vhi = $&vth_hi
  destroy all
{% for s in sides %}
  let a = {{ s.th - span }}
  let b = {{ s.th + span }}
  let j = 0
  while j < {{ steps }}
    let vm = (a + b) / 2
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
      let a = vm
    else
      let b = vm
{% else %}
      let b = vm
    else
      let a = vm
{% endif %}
    end
    let j = j + 1
  end
  let trip = (a + b) / 2
  let off = trip - ${{ 'vlo' if s.name == 'lo' else 'vhi' }}
  echo mcsample {{ s.name }} $&k $&trip ${{ 'vlo' if s.name == 'lo' else 'vhi' }} $&off
  if k < {{ ramp_samples }}
    let r0 = trip - {{ ramp_span }}
    alter vvdc dc = $&r0
    alter vrate dc = {{ ramp_rate }}
    alter vgsel dc = 2
    tran {{ tstep }} {{ t_ramp }} 0 {{ slow_max_step }}
    set rawname = mcramp_{{ s.name }}_{{ first }}_{$&k}.raw
    write $rawname v(clk) v(vout) v({{ s.out }})
    destroy all
    alter vrate dc = 0
    alter vgsel dc = 0
  end
{% endfor %}
  let k = k + 1
end
quit
.endc
