* one MiM flying-cap unit (rendered by nested_ratio.kit.unit_figures; do not edit)
* {{ device }} W={{ w }} um L={{ l }} um, device corner {{ corner }}, RC corner {{ rc }}, {{ temp }} C
* c_ac:   Im(I) / (2 pi f V_ac) of the AC analysis (primary)
* c_tran: charge the source delivers over a 0 -> 1 V ramp, divided by 1 V (independent)
{{ model_lib_line }}
.temp {{ temp }}
Vac top 0 DC 0 AC 1
Xac top 0 {{ model }} W={{ w }} L={{ l }}
Vtr toptr 0 PWL(0 0 1n 1)
Xtr toptr 0 {{ model }} W={{ w }} L={{ l }}
.control
ac lin 1 {{ f_ac }} {{ f_ac }}
let c_ac = imag(-i(Vac)) / (2 * pi * {{ f_ac }})
print c_ac
tran 5p 2n 0 5p
let itr = -i(Vtr)
meas tran c_tran INTEG itr from=0 to=2n
quit
.endc
.end
