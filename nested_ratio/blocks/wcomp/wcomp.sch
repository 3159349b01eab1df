v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wcomp: clocked window comparator on a res_xhigh_po ladder} 0 -1300 0 0 0.6 0.6 {}
T {below = 1 when vout < 0.95 V (vth_lo, ladder tap 38 of 48);  above = 1 when vout > 1.05 V (vth_hi, tap 42 of 48).
REF = 1.2 V comes from a bench source (ref pin); the ladder divides it: vth = REF * tap / 48.
Both comparators sample on the rising edge of clk (buffered to clki) and hold their outputs until the next one.} 0 -1230 0 0 0.35 0.35 {}
C {iopin.sym} -500 -1000 2 0 {name=p1 lab=vdd}
N -500 -1000 -440 -1000 {lab=vdd}
C {lab_pin.sym} -440 -1000 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {iopin.sym} -500 -960 2 0 {name=p2 lab=vss}
N -500 -960 -440 -960 {lab=vss}
C {lab_pin.sym} -440 -960 2 0 {name=l2 sig_type=std_logic lab=vss}
C {iopin.sym} -500 -920 2 0 {name=p3 lab=ref}
N -500 -920 -440 -920 {lab=ref}
C {lab_pin.sym} -440 -920 2 0 {name=l3 sig_type=std_logic lab=ref}
C {iopin.sym} -500 -880 2 0 {name=p4 lab=vout}
N -500 -880 -440 -880 {lab=vout}
C {lab_pin.sym} -440 -880 2 0 {name=l4 sig_type=std_logic lab=vout}
C {ipin.sym} -500 -840 0 0 {name=p5 lab=clk}
N -500 -840 -440 -840 {lab=clk}
C {lab_pin.sym} -440 -840 2 0 {name=l5 sig_type=std_logic lab=clk}
C {opin.sym} -500 -800 2 0 {name=p6 lab=below}
N -500 -800 -440 -800 {lab=below}
C {lab_pin.sym} -440 -800 2 0 {name=l6 sig_type=std_logic lab=below}
C {opin.sym} -500 -760 2 0 {name=p7 lab=above}
N -500 -760 -440 -760 {lab=above}
C {lab_pin.sym} -440 -760 2 0 {name=l7 sig_type=std_logic lab=above}
T {clock buffer: clk -> clkb -> clki} 0 -1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=MCK1P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 80 -900 20 -900 {lab=clk}
C {lab_pin.sym} 20 -900 0 0 {name=l8 sig_type=std_logic lab=clk}
N 120 -930 120 -990 {lab=vdd}
C {lab_pin.sym} 120 -990 3 0 {name=l9 sig_type=std_logic lab=vdd}
N 120 -870 120 -810 {lab=clkb}
C {lab_pin.sym} 120 -810 1 0 {name=l10 sig_type=std_logic lab=clkb}
N 120 -900 180 -900 {lab=vdd}
C {lab_pin.sym} 180 -900 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=MCK1N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 -600 20 -600 {lab=clk}
C {lab_pin.sym} 20 -600 0 0 {name=l12 sig_type=std_logic lab=clk}
N 120 -630 120 -690 {lab=clkb}
C {lab_pin.sym} 120 -690 3 0 {name=l13 sig_type=std_logic lab=clkb}
N 120 -570 120 -510 {lab=vss}
C {lab_pin.sym} 120 -510 1 0 {name=l14 sig_type=std_logic lab=vss}
N 120 -600 180 -600 {lab=vss}
C {lab_pin.sym} 180 -600 2 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MCK2P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 380 -900 320 -900 {lab=clkb}
C {lab_pin.sym} 320 -900 0 0 {name=l16 sig_type=std_logic lab=clkb}
N 420 -930 420 -990 {lab=vdd}
C {lab_pin.sym} 420 -990 3 0 {name=l17 sig_type=std_logic lab=vdd}
N 420 -870 420 -810 {lab=clki}
C {lab_pin.sym} 420 -810 1 0 {name=l18 sig_type=std_logic lab=clki}
N 420 -900 480 -900 {lab=vdd}
C {lab_pin.sym} 480 -900 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=MCK2N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 -600 320 -600 {lab=clkb}
C {lab_pin.sym} 320 -600 0 0 {name=l20 sig_type=std_logic lab=clkb}
N 420 -630 420 -690 {lab=clki}
C {lab_pin.sym} 420 -690 3 0 {name=l21 sig_type=std_logic lab=clki}
N 420 -570 420 -510 {lab=vss}
C {lab_pin.sym} 420 -510 1 0 {name=l22 sig_type=std_logic lab=vss}
N 420 -600 480 -600 {lab=vss}
C {lab_pin.sym} 480 -600 2 0 {name=l23 sig_type=std_logic lab=vss}
T {ladder: 48 units res_xhigh_po_0p35 L=20 from ref (top) to vss,
unit k between lad_n[k] and lad_n[k+1] (lad_n[0] = vss, lad_n[38] = vth_lo,
lad_n[42] = vth_hi, lad_n[48] = ref); 2 dummy units on vss; body on vss} 800 -1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -900 0 0 {name=R_lad[47:42]
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 900 -930 900 -990 {lab=ref,lad_n[47:43]}
C {lab_pin.sym} 900 -990 2 0 {name=l24 sig_type=std_logic lab=ref,lad_n[47:43]}
N 900 -870 900 -810 {lab=lad_n[47:43],vth_hi}
C {lab_pin.sym} 900 -810 2 0 {name=l25 sig_type=std_logic lab=lad_n[47:43],vth_hi}
N 880 -900 820 -900 {lab=vss}
C {lab_pin.sym} 820 -900 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -660 0 0 {name=R_lad[41:38]
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 900 -690 900 -750 {lab=vth_hi,lad_n[41:39]}
C {lab_pin.sym} 900 -750 2 0 {name=l27 sig_type=std_logic lab=vth_hi,lad_n[41:39]}
N 900 -630 900 -570 {lab=lad_n[41:39],vth_lo}
C {lab_pin.sym} 900 -570 2 0 {name=l28 sig_type=std_logic lab=lad_n[41:39],vth_lo}
N 880 -660 820 -660 {lab=vss}
C {lab_pin.sym} 820 -660 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 -420 0 0 {name=R_lad[37:0]
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 900 -450 900 -510 {lab=vth_lo,lad_n[37:1]}
C {lab_pin.sym} 900 -510 2 0 {name=l30 sig_type=std_logic lab=vth_lo,lad_n[37:1]}
N 900 -390 900 -330 {lab=lad_n[37:1],vss}
C {lab_pin.sym} 900 -330 2 0 {name=l31 sig_type=std_logic lab=lad_n[37:1],vss}
N 880 -420 820 -420 {lab=vss}
C {lab_pin.sym} 820 -420 0 0 {name=l32 sig_type=std_logic lab=vss}
T {6 units} 700 -935 0 0 0.25 0.25 {}
T {4 units} 700 -695 0 0 0.25 0.25 {}
T {38 units} 700 -455 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1350 -900 0 0 {name=D_lad[1:0]
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 1350 -930 1350 -990 {lab=vss}
C {lab_pin.sym} 1350 -990 3 0 {name=l33 sig_type=std_logic lab=vss}
N 1350 -870 1350 -810 {lab=vss}
C {lab_pin.sym} 1350 -810 1 0 {name=l34 sig_type=std_logic lab=vss}
N 1330 -900 1270 -900 {lab=vss}
C {lab_pin.sym} 1270 -900 0 0 {name=l35 sig_type=std_logic lab=vss}
T {2 dummies} 1230 -935 0 0 0.25 0.25 {}
T {input filters: vout to each comparator through the
Thevenin resistance of its tap (RC matched to the tap's)} 1600 -1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 -900 0 0 {name=RF_lo
L=158.33
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 1700 -930 1700 -990 {lab=vout}
C {lab_pin.sym} 1700 -990 3 0 {name=l36 sig_type=std_logic lab=vout}
N 1700 -870 1700 -810 {lab=vf_lo}
C {lab_pin.sym} 1700 -810 1 0 {name=l37 sig_type=std_logic lab=vf_lo}
N 1680 -900 1620 -900 {lab=vss}
C {lab_pin.sym} 1620 -900 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 -900 0 0 {name=RF_hi
L=105
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 2000 -930 2000 -990 {lab=vout}
C {lab_pin.sym} 2000 -990 3 0 {name=l39 sig_type=std_logic lab=vout}
N 2000 -870 2000 -810 {lab=vf_hi}
C {lab_pin.sym} 2000 -810 1 0 {name=l40 sig_type=std_logic lab=vf_hi}
N 1980 -900 1920 -900 {lab=vss}
C {lab_pin.sym} 1920 -900 0 0 {name=l41 sig_type=std_logic lab=vss}
T {filter caps: MiM 25x25 units, 2 on each of vth_lo, vf_lo, vth_hi, vf_hi (the capbank primitive, no dummies)
(c0 top plate on the signal, c1 bottom plate on vss): about 2.6 pF a node, so each input's kickback
averages over several periods (tau 2-3 us) and the two inputs of a comparator see the same (analysis.md)} 1600 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -500 0 0 {name=Ca[1:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 1700 -530 1700 -590 {lab=vth_lo}
C {lab_pin.sym} 1700 -590 3 0 {name=l42 sig_type=std_logic lab=vth_lo}
N 1700 -470 1700 -410 {lab=vss}
C {lab_pin.sym} 1700 -410 1 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -500 0 0 {name=Cb[1:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 1900 -530 1900 -590 {lab=vf_lo}
C {lab_pin.sym} 1900 -590 3 0 {name=l44 sig_type=std_logic lab=vf_lo}
N 1900 -470 1900 -410 {lab=vss}
C {lab_pin.sym} 1900 -410 1 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -500 0 0 {name=Cc[1:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 2100 -530 2100 -590 {lab=vth_hi}
C {lab_pin.sym} 2100 -590 3 0 {name=l46 sig_type=std_logic lab=vth_hi}
N 2100 -470 2100 -410 {lab=vss}
C {lab_pin.sym} 2100 -410 1 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -500 0 0 {name=Cd[1:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
N 2300 -530 2300 -590 {lab=vf_hi}
C {lab_pin.sym} 2300 -590 3 0 {name=l48 sig_type=std_logic lab=vf_hi}
N 2300 -470 2300 -410 {lab=vss}
C {lab_pin.sym} 2300 -410 1 0 {name=l49 sig_type=std_logic lab=vss}
T {comparator lo: below = 1 when vf_lo (vout) < vth_lo} 100 -230 0 0 0.35 0.35 {}
C {wcomp_latch.sym} 400 0 0 0 {name=x_lo}
N 280 -60 220 -60 {lab=vth_lo}
C {lab_pin.sym} 220 -60 0 0 {name=l52 sig_type=std_logic lab=vth_lo}
N 280 -20 220 -20 {lab=vf_lo}
C {lab_pin.sym} 220 -20 0 0 {name=l53 sig_type=std_logic lab=vf_lo}
N 280 20 220 20 {lab=clki}
C {lab_pin.sym} 220 20 0 0 {name=l54 sig_type=std_logic lab=clki}
N 280 60 220 60 {lab=below}
C {lab_pin.sym} 220 60 0 0 {name=l55 sig_type=std_logic lab=below}
N 520 -20 580 -20 {lab=vdd}
C {lab_pin.sym} 580 -20 2 0 {name=l56 sig_type=std_logic lab=vdd}
N 520 20 580 20 {lab=vss}
C {lab_pin.sym} 580 20 2 0 {name=l57 sig_type=std_logic lab=vss}
T {comparator hi: above = 1 when vf_hi (vout) > vth_hi} 1100 -230 0 0 0.35 0.35 {}
C {wcomp_latch.sym} 1400 0 0 0 {name=x_hi}
N 1280 -60 1220 -60 {lab=vf_hi}
C {lab_pin.sym} 1220 -60 0 0 {name=l58 sig_type=std_logic lab=vf_hi}
N 1280 -20 1220 -20 {lab=vth_hi}
C {lab_pin.sym} 1220 -20 0 0 {name=l59 sig_type=std_logic lab=vth_hi}
N 1280 20 1220 20 {lab=clki}
C {lab_pin.sym} 1220 20 0 0 {name=l60 sig_type=std_logic lab=clki}
N 1280 60 1220 60 {lab=above}
C {lab_pin.sym} 1220 60 0 0 {name=l61 sig_type=std_logic lab=above}
N 1520 -20 1580 -20 {lab=vdd}
C {lab_pin.sym} 1580 -20 2 0 {name=l62 sig_type=std_logic lab=vdd}
N 1520 20 1580 20 {lab=vss}
C {lab_pin.sym} 1580 20 2 0 {name=l63 sig_type=std_logic lab=vss}
