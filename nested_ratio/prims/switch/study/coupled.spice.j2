* coupled: the gate driven through C1 from an inverter in the vdrv domain (the rail the replica holds,
* so V_GS tracks the switch's own type); a clamp node gb driven through C2 by the opposite phase's
* enable enx (the non-overlap generator's other output: it rises only after this position's enable has
* fallen and falls before it rises, so the clamp never pushes against a gate that is still high); two
* cross-coupled thin nfets in the switch's p-well hold each node on the source while the other is high.
* No floating supply, no thick device, no rail above VIN.
* inputs: enb (this position's enable, inverted, as the non-overlap generator gives it) and enx
XIP p enb vdrv vdrv sky130_fd_pr__pfet_01v8 W={{ wp }} L=0.15 nf=1
XIN p enb vss vss sky130_fd_pr__nfet_01v8 W={{ wn }} L=0.15 nf=1
* C1: p (bottom plate, met3) to g (top plate); C2: enx to gb
XC1 g p sky130_fd_pr__cap_mim_m3_1 W={{ c1 }} L={{ c1 }} m=1
XC2 gb enx sky130_fd_pr__cap_mim_m3_1 W={{ c2 }} L={{ c2 }} m=1
XM1 g gb s s sky130_fd_pr__nfet_01v8 W={{ wm1 }} L=0.15 nf=1
XM2 gb g s s sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
{% if wcl is defined and wcl %}
* a back-to-back pair: its common source s floats between the devices; while off, the clamp node gb
* (high then) ties s to the pair's drain b (the terminal that is lower while the position is off), so
* the gate's pull to the source has a source to pull to
XMCL s gb b s sky130_fd_pr__nfet_01v8 W={{ wcl }} L=0.15 nf=1
{% endif %}
