* latch: a thin-oxide latch powered from its own reservoir C_H between h and the source, set through C1
* (from an inverter in the vdrv domain onto the gate side) and C2 (from the opposite phase's enable enx
* onto the other side); the same coupling refills h (the latch's pfet passes a node's overshoot above h
* into it), so the floating supply follows the source and needs no refresh switch, no rail above VIN and
* no thick device. inputs: enb (this position's enable, inverted) and enx
XIP p enb vdrv vdrv sky130_fd_pr__pfet_01v8 W={{ wp }} L=0.15 nf=1
XIN p enb vss vss sky130_fd_pr__nfet_01v8 W={{ wn }} L=0.15 nf=1
XC1 g p sky130_fd_pr__cap_mim_m3_1 W={{ c1 }} L={{ c1 }} m=1
XC2 qb enx sky130_fd_pr__cap_mim_m3_1 W={{ c2 }} L={{ c2 }} m=1
* the latch: g high <-> qb low; pfets in an n-well on h, nfets in the switch's p-well on s
XLP1 g qb h h sky130_fd_pr__pfet_01v8 W=0.42 L={{ ll }} nf=1
XLN1 g qb s s sky130_fd_pr__nfet_01v8 W={{ wln }} L=0.15 nf=1
XLP2 qb g h h sky130_fd_pr__pfet_01v8 W=0.42 L={{ ll }} nf=1
XLN2 qb g s s sky130_fd_pr__nfet_01v8 W={{ wln }} L=0.15 nf=1
* C_H: the reservoir, a MOS cap in the switch's p-well (gate h)
XCH s h s s sky130_fd_pr__nfet_01v8 W={{ wch }} L={{ lch }} nf=1
{% if wcl is defined and wcl %}
* a back-to-back pair: while off, qb (high then) ties the pair's floating common source s to its drain b
* (the terminal that is lower while the position is off), so the latch has a source to hold the gate on
XMCL s qb b s sky130_fd_pr__nfet_01v8 W={{ wcl }} L=0.15 nf=1
{% endif %}
