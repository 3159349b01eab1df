* rsc_stage bench control (rendered by nested_ratio.blocks.rsc_stage.bench; do not edit)
* one transient a mode, each from an empty start (uic: every node at 0 V but the replica's, no operating
* point of the whole stage, which failed on the extraction at some corners; the reservoirs fill while the
* flying caps and CL settle), the load stepped 0 -> il1 -> il2 at the window ends:
*   w0 {{ w0[0] }} .. {{ w0[1] }}  no load       VOUT's mean, T's and B's mean power (the stage's parasitic losses)
*   w1 {{ w1[0] }} .. {{ w1[1] }}  il1           VOUT's mean
*   w2 {{ w2[0] }} .. {{ w2[1] }}  il2           VOUT's mean, its max - min, every supply's mean power
* powers are each source's own (-v i for a source to ground; vrep's into the DUT through vvrm)
.control
set noaskquit
{% for m in modes %}
* ---- mode {{ m.name }}
alter vm31 dc = {{ m.m31 }}
alter vm32 dc = {{ m.m32 }}
tran {{ tstep }} {{ tstop }} 0 {{ max_step }} uic
meas tran v0_{{ m.tag }} avg v(m) from={{ w0[0] }} to={{ w0[1] }}
meas tran v1_{{ m.tag }} avg v(m) from={{ w1[0] }} to={{ w1[1] }}
meas tran v2_{{ m.tag }} avg v(m) from={{ w2[0] }} to={{ w2[1] }}
meas tran vmax_{{ m.tag }} max v(m) from={{ w2[0] }} to={{ w2[1] }}
meas tran vmin_{{ m.tag }} min v(m) from={{ w2[0] }} to={{ w2[1] }}
let p_out = v(m) * {{ il2 }}
let p_t = -v(t) * i(vt)
let p_b = -v(b) * i(vb)
let p_ctl = -v(vdd_ctl) * i(vvctl)
let p_vin = -v(vin) * i(vvin)
let p_vh = -v(vh) * i(vvh)
let p_vrep = v(vrep) * i(vvrm)
meas tran pt0_{{ m.tag }} avg p_t from={{ w0[0] }} to={{ w0[1] }}
meas tran pb0_{{ m.tag }} avg p_b from={{ w0[0] }} to={{ w0[1] }}
meas tran pout_{{ m.tag }} avg p_out from={{ w2[0] }} to={{ w2[1] }}
meas tran pt_{{ m.tag }} avg p_t from={{ w2[0] }} to={{ w2[1] }}
meas tran pb_{{ m.tag }} avg p_b from={{ w2[0] }} to={{ w2[1] }}
meas tran pctl_{{ m.tag }} avg p_ctl from={{ w2[0] }} to={{ w2[1] }}
meas tran pvin_{{ m.tag }} avg p_vin from={{ w2[0] }} to={{ w2[1] }}
meas tran pvh_{{ m.tag }} avg p_vh from={{ w2[0] }} to={{ w2[1] }}
meas tran pvrep_{{ m.tag }} avg p_vrep from={{ w2[0] }} to={{ w2[1] }}
write mode_{{ m.tag }}.raw
destroy all
{% endfor %}
quit
.endc
