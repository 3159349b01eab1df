* shared: the coupled driver with one vdrv inverter for a phase group of {{ positions }} positions that
* switch together (their gates each on a C1 from the one line p), each position keeping its C1, C2 and
* clamps; the bench measures position 1 (g, gb, s) and divides the group's energy by {{ positions }}.
* The other positions sit on the same source, their drains on the held net (a gate's charge does not
* depend on the channel's current; the probe measures position 1 alone).
XIP p enb vdrv vdrv sky130_fd_pr__pfet_01v8 W={{ wp }} L=0.15 nf=1
XIN p enb vss vss sky130_fd_pr__nfet_01v8 W={{ wn }} L=0.15 nf=1
{% for i in range(1, positions + 1) %}
{% set g = "g" if i == 1 else "g%d" % i %}{% set gb = "gb" if i == 1 else "gb%d" % i %}{% set s = "s" if i == 1 else ("s%d" % i if pair else "s") %}
XC1_{{ i }} {{ g }} p sky130_fd_pr__cap_mim_m3_1 W={{ c1 }} L={{ c1 }} m=1
XC2_{{ i }} {{ gb }} enx sky130_fd_pr__cap_mim_m3_1 W={{ c2 }} L={{ c2 }} m=1
XM1_{{ i }} {{ g }} {{ gb }} {{ s }} {{ s }} sky130_fd_pr__nfet_01v8 W={{ wm1 }} L=0.15 nf=1
XM2_{{ i }} {{ gb }} {{ g }} {{ s }} {{ s }} sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
{% if pair %}
XMCL_{{ i }} {{ s }} {{ gb }} b {{ s }} sky130_fd_pr__nfet_01v8 W={{ wcl }} L=0.15 nf=1
{% endif %}
{% if i > 1 %}
{% for term, w in devices %}
XSW{{ term | upper }}_{{ i }} {{ "b" if pair else "s" }} {{ g }} {{ s }} {{ s }} sky130_fd_pr__nfet_01v8 W={{ w }} L=0.15 nf=1
{% endfor %}
{% endif %}
{% endfor %}
