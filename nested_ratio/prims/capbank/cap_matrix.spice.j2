* capacitance matrix of {{ cell }} from Magic's extraction (rendered by prims.capbank.capacitance; do not edit)
* every net on its own 0 V source; each analysis drives one net with 1 V AC, and the current into
* every other net's source is j*omega times the mutual capacitance between the two (all other nets
* held at AC ground): c_<driven>_<other> = Im(I) / (2 pi f). Device corner {{ corner }}, RC corner
* {{ rc }}, {{ temp }} C (bench.toml [cap]; the kit's library composed for the corners, kit/models.py).
{{ model_lib_line }}
.temp {{ temp }}
.include {{ netlist }}
Xbank {{ ports | join(' ') }} {{ cell }}
{% for n in nets -%}
V{{ n }} {{ n }} 0 DC 0 AC 0
{% endfor -%}
.control
set numdgt=12
{% for d in nets -%}
{% for n in nets -%}
alter V{{ n }} acmag={{ 1 if n == d else 0 }}
{% endfor -%}
ac lin 1 {{ f_hz }} {{ f_hz }}
{% for n in nets if n != d -%}
let c_{{ d }}__{{ n }} = imag(i(V{{ n }})) / (2 * pi * {{ f_hz }})
print c_{{ d }}__{{ n }}
{% endfor -%}
{% endfor -%}
quit
.endc
.end
