* ladder mismatch Monte Carlo (rendered by nested_ratio.prims.ladder.bench; do not edit)
* {{ cell }}: REF {{ vref }} V on top, bot and sub at 0 V; kit models {{ corner }} (mismatch on), RC corner {{ rc }}, {{ temp }} C
* setseed once, then one mc_source (new mismatch draws) and one op a sample; the same seed gives
* the same samples. Each sample's circuit is removed after it (remcirc): mc_source loads a new one
* and ngspice keeps every earlier one otherwise (~2.6 GB at 1000 samples; ~80 MB with remcirc, the
* samples unchanged)
{{ model_lib_line }}
.temp {{ temp }}
.include {{ dut_file }}
Vtop top 0 {{ vref }}
Vbot bot 0 0
Vsub sub 0 0
X1 {% for p in ports %}{{ p }} {% endfor %}{{ subckt }}
.control
set numdgt=12
setseed {{ seed }}
let k = 0
while k < {{ n }}
  mc_source
  op
{% for t in taps %}
  let r{{ loop.index0 }} = (v({{ t }}) - v(bot)) / (v(top) - v(bot))
{% endfor %}
  echo mcsample $&k{% for t in taps %} $&r{{ loop.index0 }}{% endfor %}

  destroy all
  remcirc
  let k = k + 1
end
quit
.endc
.end
