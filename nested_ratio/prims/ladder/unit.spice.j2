* one ladder unit on its own (rendered by nested_ratio.prims.ladder.bench; do not edit): the
* independent figures the tests hold the ladder's benches to
* {{ model }} L={{ l }} um, kit models {{ corner }}, RC corner {{ rc }}, {{ temp }} C, sub at 0 V, {{ dv }} V across the unit
*   sweep: its resistance dv / I against V(r1) from {{ vlo }} to {{ vhi }} V (the kit's model
*          depends on the substrate-to-r1 voltage), written to unit.raw as r_unit
*   mc:    {{ n }} mismatch samples of its resistance at V(r1) = {{ vlo }} V (setseed {{ seed }})
{{ model_lib_line }}
.temp {{ temp }}
Vr1 r1 0 {{ vlo }}
Vd r0 r1 {{ dv }}
Vsub sub 0 0
X1 r0 r1 sub {{ model }} L={{ l }} mult=1
.control
set numdgt=12
{% if mode == "sweep" %}
dc Vr1 {{ vlo }} {{ vhi }} {{ vstep }}
let r_unit = {{ dv }} / (-i(Vd))
write unit.raw r_unit
{% else %}
setseed {{ seed }}
let k = 0
while k < {{ n }}
  mc_source
  op
  let r_unit = {{ dv }} / (-i(Vd))
  echo unitsample $&k $&r_unit
  destroy all
  remcirc
  let k = k + 1
end
{% endif %}
quit
.endc
.end
