v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rsc_noc: one stage's non-overlap generator and mode decoder (blocks/rsc/topology.py CELL_SWITCHES, MODES)} 0 -1700 0 0 0.5 0.5 {}
T {clk -> cb -> ck; the NAND latch y1 = NAND(ck, f2), y2 = NAND(cb, f1) (low = phase on); p1 = NOT y1, p2 = NOT y2.
Feedback delay (analysis.md Sec. 2): p_k -> r_k -> RDk (res_xhigh_po_0p35) -> h_k (CDk: nfet MOS caps) -> e_k -> f_k,
so each phase rises only after the other has fallen and the RC has run (the dead time).
Enables, high = on: en_t1 = en_m2b = p1; en_t2 = en_m1b = p1 AND NOT m31; en_m1t = en_b2 = p2;
en_m2t = en_b1 = p2 AND NOT m32; en_x = (p1 AND m31) OR (p2 AND m32). Each its own driver (30 fF).
Every device nfet_01v8 / pfet_01v8 at L = 0.15 um; NMOS bodies on vss, PMOS on vdd_ctl.} 0 -1640 0 0 0.3 0.3 {}
C {ipin.sym} -500 -1400 0 0 {name=p1 lab=clk}
N -500 -1400 -440 -1400 {lab=clk}
C {lab_pin.sym} -440 -1400 2 0 {name=l1 sig_type=std_logic lab=clk}
C {ipin.sym} -500 -1360 0 0 {name=p2 lab=m31}
N -500 -1360 -440 -1360 {lab=m31}
C {lab_pin.sym} -440 -1360 2 0 {name=l2 sig_type=std_logic lab=m31}
C {ipin.sym} -500 -1320 0 0 {name=p3 lab=m32}
N -500 -1320 -440 -1320 {lab=m32}
C {lab_pin.sym} -440 -1320 2 0 {name=l3 sig_type=std_logic lab=m32}
C {iopin.sym} -500 -1280 2 0 {name=p4 lab=vdd_ctl}
N -500 -1280 -440 -1280 {lab=vdd_ctl}
C {lab_pin.sym} -440 -1280 2 0 {name=l4 sig_type=std_logic lab=vdd_ctl}
C {iopin.sym} -500 -1240 2 0 {name=p5 lab=vss}
N -500 -1240 -440 -1240 {lab=vss}
C {lab_pin.sym} -440 -1240 2 0 {name=l5 sig_type=std_logic lab=vss}
C {opin.sym} -500 -1200 2 0 {name=p6 lab=en_t1}
N -500 -1200 -440 -1200 {lab=en_t1}
C {lab_pin.sym} -440 -1200 2 0 {name=l6 sig_type=std_logic lab=en_t1}
C {opin.sym} -500 -1160 2 0 {name=p7 lab=en_t2}
N -500 -1160 -440 -1160 {lab=en_t2}
C {lab_pin.sym} -440 -1160 2 0 {name=l7 sig_type=std_logic lab=en_t2}
C {opin.sym} -500 -1120 2 0 {name=p8 lab=en_m1t}
N -500 -1120 -440 -1120 {lab=en_m1t}
C {lab_pin.sym} -440 -1120 2 0 {name=l8 sig_type=std_logic lab=en_m1t}
C {opin.sym} -500 -1080 2 0 {name=p9 lab=en_m2t}
N -500 -1080 -440 -1080 {lab=en_m2t}
C {lab_pin.sym} -440 -1080 2 0 {name=l9 sig_type=std_logic lab=en_m2t}
C {opin.sym} -500 -1040 2 0 {name=p10 lab=en_m1b}
N -500 -1040 -440 -1040 {lab=en_m1b}
C {lab_pin.sym} -440 -1040 2 0 {name=l10 sig_type=std_logic lab=en_m1b}
C {opin.sym} -500 -1000 2 0 {name=p11 lab=en_m2b}
N -500 -1000 -440 -1000 {lab=en_m2b}
C {lab_pin.sym} -440 -1000 2 0 {name=l11 sig_type=std_logic lab=en_m2b}
C {opin.sym} -500 -960 2 0 {name=p12 lab=en_b1}
N -500 -960 -440 -960 {lab=en_b1}
C {lab_pin.sym} -440 -960 2 0 {name=l12 sig_type=std_logic lab=en_b1}
C {opin.sym} -500 -920 2 0 {name=p13 lab=en_b2}
N -500 -920 -440 -920 {lab=en_b2}
C {lab_pin.sym} -440 -920 2 0 {name=l13 sig_type=std_logic lab=en_b2}
C {opin.sym} -500 -880 2 0 {name=p14 lab=en_x}
N -500 -880 -440 -880 {lab=en_x}
C {lab_pin.sym} -440 -880 2 0 {name=l14 sig_type=std_logic lab=en_x}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=I0P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 80 -900 20 -900 {lab=clk}
C {lab_pin.sym} 20 -900 0 0 {name=l15 sig_type=std_logic lab=clk}
N 120 -930 120 -990 {lab=vdd_ctl}
C {lab_pin.sym} 120 -990 3 0 {name=l16 sig_type=std_logic lab=vdd_ctl}
N 120 -870 120 -810 {lab=cb}
C {lab_pin.sym} 120 -810 1 0 {name=l17 sig_type=std_logic lab=cb}
N 120 -900 180 -900 {lab=vdd_ctl}
C {lab_pin.sym} 180 -900 2 0 {name=l18 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=I1P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 380 -900 320 -900 {lab=cb}
C {lab_pin.sym} 320 -900 0 0 {name=l19 sig_type=std_logic lab=cb}
N 420 -930 420 -990 {lab=vdd_ctl}
C {lab_pin.sym} 420 -990 3 0 {name=l20 sig_type=std_logic lab=vdd_ctl}
N 420 -870 420 -810 {lab=ck}
C {lab_pin.sym} 420 -810 1 0 {name=l21 sig_type=std_logic lab=ck}
N 420 -900 480 -900 {lab=vdd_ctl}
C {lab_pin.sym} 480 -900 2 0 {name=l22 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 700 -900 0 0 {name=D1BP
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 680 -900 620 -900 {lab=p1}
C {lab_pin.sym} 620 -900 0 0 {name=l23 sig_type=std_logic lab=p1}
N 720 -930 720 -990 {lab=vdd_ctl}
C {lab_pin.sym} 720 -990 3 0 {name=l24 sig_type=std_logic lab=vdd_ctl}
N 720 -870 720 -810 {lab=r1}
C {lab_pin.sym} 720 -810 1 0 {name=l25 sig_type=std_logic lab=r1}
N 720 -900 780 -900 {lab=vdd_ctl}
C {lab_pin.sym} 780 -900 2 0 {name=l26 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -900 0 0 {name=D2BP
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 980 -900 920 -900 {lab=p2}
C {lab_pin.sym} 920 -900 0 0 {name=l27 sig_type=std_logic lab=p2}
N 1020 -930 1020 -990 {lab=vdd_ctl}
C {lab_pin.sym} 1020 -990 3 0 {name=l28 sig_type=std_logic lab=vdd_ctl}
N 1020 -870 1020 -810 {lab=r2}
C {lab_pin.sym} 1020 -810 1 0 {name=l29 sig_type=std_logic lab=r2}
N 1020 -900 1080 -900 {lab=vdd_ctl}
C {lab_pin.sym} 1080 -900 2 0 {name=l30 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -900 0 0 {name=D1CP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1280 -900 1220 -900 {lab=h1}
C {lab_pin.sym} 1220 -900 0 0 {name=l31 sig_type=std_logic lab=h1}
N 1320 -930 1320 -990 {lab=vdd_ctl}
C {lab_pin.sym} 1320 -990 3 0 {name=l32 sig_type=std_logic lab=vdd_ctl}
N 1320 -870 1320 -810 {lab=e1}
C {lab_pin.sym} 1320 -810 1 0 {name=l33 sig_type=std_logic lab=e1}
N 1320 -900 1380 -900 {lab=vdd_ctl}
C {lab_pin.sym} 1380 -900 2 0 {name=l34 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -900 0 0 {name=D2CP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1580 -900 1520 -900 {lab=h2}
C {lab_pin.sym} 1520 -900 0 0 {name=l35 sig_type=std_logic lab=h2}
N 1620 -930 1620 -990 {lab=vdd_ctl}
C {lab_pin.sym} 1620 -990 3 0 {name=l36 sig_type=std_logic lab=vdd_ctl}
N 1620 -870 1620 -810 {lab=e2}
C {lab_pin.sym} 1620 -810 1 0 {name=l37 sig_type=std_logic lab=e2}
N 1620 -900 1680 -900 {lab=vdd_ctl}
C {lab_pin.sym} 1680 -900 2 0 {name=l38 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -900 0 0 {name=D1DP
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1880 -900 1820 -900 {lab=e1}
C {lab_pin.sym} 1820 -900 0 0 {name=l39 sig_type=std_logic lab=e1}
N 1920 -930 1920 -990 {lab=vdd_ctl}
C {lab_pin.sym} 1920 -990 3 0 {name=l40 sig_type=std_logic lab=vdd_ctl}
N 1920 -870 1920 -810 {lab=f1}
C {lab_pin.sym} 1920 -810 1 0 {name=l41 sig_type=std_logic lab=f1}
N 1920 -900 1980 -900 {lab=vdd_ctl}
C {lab_pin.sym} 1980 -900 2 0 {name=l42 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -900 0 0 {name=D2DP
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2180 -900 2120 -900 {lab=e2}
C {lab_pin.sym} 2120 -900 0 0 {name=l43 sig_type=std_logic lab=e2}
N 2220 -930 2220 -990 {lab=vdd_ctl}
C {lab_pin.sym} 2220 -990 3 0 {name=l44 sig_type=std_logic lab=vdd_ctl}
N 2220 -870 2220 -810 {lab=f2}
C {lab_pin.sym} 2220 -810 1 0 {name=l45 sig_type=std_logic lab=f2}
N 2220 -900 2280 -900 {lab=vdd_ctl}
C {lab_pin.sym} 2280 -900 2 0 {name=l46 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -900 0 0 {name=N1PA
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2480 -900 2420 -900 {lab=ck}
C {lab_pin.sym} 2420 -900 0 0 {name=l47 sig_type=std_logic lab=ck}
N 2520 -930 2520 -990 {lab=vdd_ctl}
C {lab_pin.sym} 2520 -990 3 0 {name=l48 sig_type=std_logic lab=vdd_ctl}
N 2520 -870 2520 -810 {lab=y1}
C {lab_pin.sym} 2520 -810 1 0 {name=l49 sig_type=std_logic lab=y1}
N 2520 -900 2580 -900 {lab=vdd_ctl}
C {lab_pin.sym} 2580 -900 2 0 {name=l50 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -900 0 0 {name=N1PB
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2780 -900 2720 -900 {lab=f2}
C {lab_pin.sym} 2720 -900 0 0 {name=l51 sig_type=std_logic lab=f2}
N 2820 -930 2820 -990 {lab=vdd_ctl}
C {lab_pin.sym} 2820 -990 3 0 {name=l52 sig_type=std_logic lab=vdd_ctl}
N 2820 -870 2820 -810 {lab=y1}
C {lab_pin.sym} 2820 -810 1 0 {name=l53 sig_type=std_logic lab=y1}
N 2820 -900 2880 -900 {lab=vdd_ctl}
C {lab_pin.sym} 2880 -900 2 0 {name=l54 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -900 0 0 {name=N2PA
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3080 -900 3020 -900 {lab=cb}
C {lab_pin.sym} 3020 -900 0 0 {name=l55 sig_type=std_logic lab=cb}
N 3120 -930 3120 -990 {lab=vdd_ctl}
C {lab_pin.sym} 3120 -990 3 0 {name=l56 sig_type=std_logic lab=vdd_ctl}
N 3120 -870 3120 -810 {lab=y2}
C {lab_pin.sym} 3120 -810 1 0 {name=l57 sig_type=std_logic lab=y2}
N 3120 -900 3180 -900 {lab=vdd_ctl}
C {lab_pin.sym} 3180 -900 2 0 {name=l58 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -900 0 0 {name=N2PB
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3380 -900 3320 -900 {lab=f1}
C {lab_pin.sym} 3320 -900 0 0 {name=l59 sig_type=std_logic lab=f1}
N 3420 -930 3420 -990 {lab=vdd_ctl}
C {lab_pin.sym} 3420 -990 3 0 {name=l60 sig_type=std_logic lab=vdd_ctl}
N 3420 -870 3420 -810 {lab=y2}
C {lab_pin.sym} 3420 -810 1 0 {name=l61 sig_type=std_logic lab=y2}
N 3420 -900 3480 -900 {lab=vdd_ctl}
C {lab_pin.sym} 3480 -900 2 0 {name=l62 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -900 0 0 {name=B1P
W=5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3680 -900 3620 -900 {lab=y1}
C {lab_pin.sym} 3620 -900 0 0 {name=l63 sig_type=std_logic lab=y1}
N 3720 -930 3720 -990 {lab=vdd_ctl}
C {lab_pin.sym} 3720 -990 3 0 {name=l64 sig_type=std_logic lab=vdd_ctl}
N 3720 -870 3720 -810 {lab=p1}
C {lab_pin.sym} 3720 -810 1 0 {name=l65 sig_type=std_logic lab=p1}
N 3720 -900 3780 -900 {lab=vdd_ctl}
C {lab_pin.sym} 3780 -900 2 0 {name=l66 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -900 0 0 {name=B2P
W=5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3980 -900 3920 -900 {lab=y2}
C {lab_pin.sym} 3920 -900 0 0 {name=l67 sig_type=std_logic lab=y2}
N 4020 -930 4020 -990 {lab=vdd_ctl}
C {lab_pin.sym} 4020 -990 3 0 {name=l68 sig_type=std_logic lab=vdd_ctl}
N 4020 -870 4020 -810 {lab=p2}
C {lab_pin.sym} 4020 -810 1 0 {name=l69 sig_type=std_logic lab=p2}
N 4020 -900 4080 -900 {lab=vdd_ctl}
C {lab_pin.sym} 4080 -900 2 0 {name=l70 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -900 0 0 {name=M1P
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 4280 -900 4220 -900 {lab=m31}
C {lab_pin.sym} 4220 -900 0 0 {name=l71 sig_type=std_logic lab=m31}
N 4320 -930 4320 -990 {lab=vdd_ctl}
C {lab_pin.sym} 4320 -990 3 0 {name=l72 sig_type=std_logic lab=vdd_ctl}
N 4320 -870 4320 -810 {lab=m31b}
C {lab_pin.sym} 4320 -810 1 0 {name=l73 sig_type=std_logic lab=m31b}
N 4320 -900 4380 -900 {lab=vdd_ctl}
C {lab_pin.sym} 4380 -900 2 0 {name=l74 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -900 0 0 {name=M2P
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 4580 -900 4520 -900 {lab=m32}
C {lab_pin.sym} 4520 -900 0 0 {name=l75 sig_type=std_logic lab=m32}
N 4620 -930 4620 -990 {lab=vdd_ctl}
C {lab_pin.sym} 4620 -990 3 0 {name=l76 sig_type=std_logic lab=vdd_ctl}
N 4620 -870 4620 -810 {lab=m32b}
C {lab_pin.sym} 4620 -810 1 0 {name=l77 sig_type=std_logic lab=m32b}
N 4620 -900 4680 -900 {lab=vdd_ctl}
C {lab_pin.sym} 4680 -900 2 0 {name=l78 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -900 0 0 {name=OT1AP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 4880 -900 4820 -900 {lab=p1}
C {lab_pin.sym} 4820 -900 0 0 {name=l79 sig_type=std_logic lab=p1}
N 4920 -930 4920 -990 {lab=vdd_ctl}
C {lab_pin.sym} 4920 -990 3 0 {name=l80 sig_type=std_logic lab=vdd_ctl}
N 4920 -870 4920 -810 {lab=nt1}
C {lab_pin.sym} 4920 -810 1 0 {name=l81 sig_type=std_logic lab=nt1}
N 4920 -900 4980 -900 {lab=vdd_ctl}
C {lab_pin.sym} 4980 -900 2 0 {name=l82 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -900 0 0 {name=OT1BP
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 5180 -900 5120 -900 {lab=nt1}
C {lab_pin.sym} 5120 -900 0 0 {name=l83 sig_type=std_logic lab=nt1}
N 5220 -930 5220 -990 {lab=vdd_ctl}
C {lab_pin.sym} 5220 -990 3 0 {name=l84 sig_type=std_logic lab=vdd_ctl}
N 5220 -870 5220 -810 {lab=en_t1}
C {lab_pin.sym} 5220 -810 1 0 {name=l85 sig_type=std_logic lab=en_t1}
N 5220 -900 5280 -900 {lab=vdd_ctl}
C {lab_pin.sym} 5280 -900 2 0 {name=l86 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 5500 -900 0 0 {name=OM2BAP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 5480 -900 5420 -900 {lab=p1}
C {lab_pin.sym} 5420 -900 0 0 {name=l87 sig_type=std_logic lab=p1}
N 5520 -930 5520 -990 {lab=vdd_ctl}
C {lab_pin.sym} 5520 -990 3 0 {name=l88 sig_type=std_logic lab=vdd_ctl}
N 5520 -870 5520 -810 {lab=nm2b}
C {lab_pin.sym} 5520 -810 1 0 {name=l89 sig_type=std_logic lab=nm2b}
N 5520 -900 5580 -900 {lab=vdd_ctl}
C {lab_pin.sym} 5580 -900 2 0 {name=l90 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -900 0 0 {name=OM2BBP
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 5780 -900 5720 -900 {lab=nm2b}
C {lab_pin.sym} 5720 -900 0 0 {name=l91 sig_type=std_logic lab=nm2b}
N 5820 -930 5820 -990 {lab=vdd_ctl}
C {lab_pin.sym} 5820 -990 3 0 {name=l92 sig_type=std_logic lab=vdd_ctl}
N 5820 -870 5820 -810 {lab=en_m2b}
C {lab_pin.sym} 5820 -810 1 0 {name=l93 sig_type=std_logic lab=en_m2b}
N 5820 -900 5880 -900 {lab=vdd_ctl}
C {lab_pin.sym} 5880 -900 2 0 {name=l94 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 6100 -900 0 0 {name=OM1TAP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 6080 -900 6020 -900 {lab=p2}
C {lab_pin.sym} 6020 -900 0 0 {name=l95 sig_type=std_logic lab=p2}
N 6120 -930 6120 -990 {lab=vdd_ctl}
C {lab_pin.sym} 6120 -990 3 0 {name=l96 sig_type=std_logic lab=vdd_ctl}
N 6120 -870 6120 -810 {lab=nm1t}
C {lab_pin.sym} 6120 -810 1 0 {name=l97 sig_type=std_logic lab=nm1t}
N 6120 -900 6180 -900 {lab=vdd_ctl}
C {lab_pin.sym} 6180 -900 2 0 {name=l98 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -900 0 0 {name=OM1TBP
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 6380 -900 6320 -900 {lab=nm1t}
C {lab_pin.sym} 6320 -900 0 0 {name=l99 sig_type=std_logic lab=nm1t}
N 6420 -930 6420 -990 {lab=vdd_ctl}
C {lab_pin.sym} 6420 -990 3 0 {name=l100 sig_type=std_logic lab=vdd_ctl}
N 6420 -870 6420 -810 {lab=en_m1t}
C {lab_pin.sym} 6420 -810 1 0 {name=l101 sig_type=std_logic lab=en_m1t}
N 6420 -900 6480 -900 {lab=vdd_ctl}
C {lab_pin.sym} 6480 -900 2 0 {name=l102 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 6700 -900 0 0 {name=OB2AP
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 6680 -900 6620 -900 {lab=p2}
C {lab_pin.sym} 6620 -900 0 0 {name=l103 sig_type=std_logic lab=p2}
N 6720 -930 6720 -990 {lab=vdd_ctl}
C {lab_pin.sym} 6720 -990 3 0 {name=l104 sig_type=std_logic lab=vdd_ctl}
N 6720 -870 6720 -810 {lab=nb2}
C {lab_pin.sym} 6720 -810 1 0 {name=l105 sig_type=std_logic lab=nb2}
N 6720 -900 6780 -900 {lab=vdd_ctl}
C {lab_pin.sym} 6780 -900 2 0 {name=l106 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 7000 -900 0 0 {name=OB2BP
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 6980 -900 6920 -900 {lab=nb2}
C {lab_pin.sym} 6920 -900 0 0 {name=l107 sig_type=std_logic lab=nb2}
N 7020 -930 7020 -990 {lab=vdd_ctl}
C {lab_pin.sym} 7020 -990 3 0 {name=l108 sig_type=std_logic lab=vdd_ctl}
N 7020 -870 7020 -810 {lab=en_b2}
C {lab_pin.sym} 7020 -810 1 0 {name=l109 sig_type=std_logic lab=en_b2}
N 7020 -900 7080 -900 {lab=vdd_ctl}
C {lab_pin.sym} 7080 -900 2 0 {name=l110 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 7300 -900 0 0 {name=GT2PA
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 7280 -900 7220 -900 {lab=p1}
C {lab_pin.sym} 7220 -900 0 0 {name=l111 sig_type=std_logic lab=p1}
N 7320 -930 7320 -990 {lab=vdd_ctl}
C {lab_pin.sym} 7320 -990 3 0 {name=l112 sig_type=std_logic lab=vdd_ctl}
N 7320 -870 7320 -810 {lab=nt2}
C {lab_pin.sym} 7320 -810 1 0 {name=l113 sig_type=std_logic lab=nt2}
N 7320 -900 7380 -900 {lab=vdd_ctl}
C {lab_pin.sym} 7380 -900 2 0 {name=l114 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=GT2PB
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 80 300 20 300 {lab=m31b}
C {lab_pin.sym} 20 300 0 0 {name=l115 sig_type=std_logic lab=m31b}
N 120 270 120 210 {lab=vdd_ctl}
C {lab_pin.sym} 120 210 3 0 {name=l116 sig_type=std_logic lab=vdd_ctl}
N 120 330 120 390 {lab=nt2}
C {lab_pin.sym} 120 390 1 0 {name=l117 sig_type=std_logic lab=nt2}
N 120 300 180 300 {lab=vdd_ctl}
C {lab_pin.sym} 180 300 2 0 {name=l118 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=OT2P
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 380 300 320 300 {lab=nt2}
C {lab_pin.sym} 320 300 0 0 {name=l119 sig_type=std_logic lab=nt2}
N 420 270 420 210 {lab=vdd_ctl}
C {lab_pin.sym} 420 210 3 0 {name=l120 sig_type=std_logic lab=vdd_ctl}
N 420 330 420 390 {lab=en_t2}
C {lab_pin.sym} 420 390 1 0 {name=l121 sig_type=std_logic lab=en_t2}
N 420 300 480 300 {lab=vdd_ctl}
C {lab_pin.sym} 480 300 2 0 {name=l122 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=GM1BPA
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 680 300 620 300 {lab=p1}
C {lab_pin.sym} 620 300 0 0 {name=l123 sig_type=std_logic lab=p1}
N 720 270 720 210 {lab=vdd_ctl}
C {lab_pin.sym} 720 210 3 0 {name=l124 sig_type=std_logic lab=vdd_ctl}
N 720 330 720 390 {lab=nm1b}
C {lab_pin.sym} 720 390 1 0 {name=l125 sig_type=std_logic lab=nm1b}
N 720 300 780 300 {lab=vdd_ctl}
C {lab_pin.sym} 780 300 2 0 {name=l126 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=GM1BPB
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 980 300 920 300 {lab=m31b}
C {lab_pin.sym} 920 300 0 0 {name=l127 sig_type=std_logic lab=m31b}
N 1020 270 1020 210 {lab=vdd_ctl}
C {lab_pin.sym} 1020 210 3 0 {name=l128 sig_type=std_logic lab=vdd_ctl}
N 1020 330 1020 390 {lab=nm1b}
C {lab_pin.sym} 1020 390 1 0 {name=l129 sig_type=std_logic lab=nm1b}
N 1020 300 1080 300 {lab=vdd_ctl}
C {lab_pin.sym} 1080 300 2 0 {name=l130 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=OM1BP
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1280 300 1220 300 {lab=nm1b}
C {lab_pin.sym} 1220 300 0 0 {name=l131 sig_type=std_logic lab=nm1b}
N 1320 270 1320 210 {lab=vdd_ctl}
C {lab_pin.sym} 1320 210 3 0 {name=l132 sig_type=std_logic lab=vdd_ctl}
N 1320 330 1320 390 {lab=en_m1b}
C {lab_pin.sym} 1320 390 1 0 {name=l133 sig_type=std_logic lab=en_m1b}
N 1320 300 1380 300 {lab=vdd_ctl}
C {lab_pin.sym} 1380 300 2 0 {name=l134 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=GM2TPA
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1580 300 1520 300 {lab=p2}
C {lab_pin.sym} 1520 300 0 0 {name=l135 sig_type=std_logic lab=p2}
N 1620 270 1620 210 {lab=vdd_ctl}
C {lab_pin.sym} 1620 210 3 0 {name=l136 sig_type=std_logic lab=vdd_ctl}
N 1620 330 1620 390 {lab=nm2t}
C {lab_pin.sym} 1620 390 1 0 {name=l137 sig_type=std_logic lab=nm2t}
N 1620 300 1680 300 {lab=vdd_ctl}
C {lab_pin.sym} 1680 300 2 0 {name=l138 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=GM2TPB
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1880 300 1820 300 {lab=m32b}
C {lab_pin.sym} 1820 300 0 0 {name=l139 sig_type=std_logic lab=m32b}
N 1920 270 1920 210 {lab=vdd_ctl}
C {lab_pin.sym} 1920 210 3 0 {name=l140 sig_type=std_logic lab=vdd_ctl}
N 1920 330 1920 390 {lab=nm2t}
C {lab_pin.sym} 1920 390 1 0 {name=l141 sig_type=std_logic lab=nm2t}
N 1920 300 1980 300 {lab=vdd_ctl}
C {lab_pin.sym} 1980 300 2 0 {name=l142 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=OM2TP
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2180 300 2120 300 {lab=nm2t}
C {lab_pin.sym} 2120 300 0 0 {name=l143 sig_type=std_logic lab=nm2t}
N 2220 270 2220 210 {lab=vdd_ctl}
C {lab_pin.sym} 2220 210 3 0 {name=l144 sig_type=std_logic lab=vdd_ctl}
N 2220 330 2220 390 {lab=en_m2t}
C {lab_pin.sym} 2220 390 1 0 {name=l145 sig_type=std_logic lab=en_m2t}
N 2220 300 2280 300 {lab=vdd_ctl}
C {lab_pin.sym} 2280 300 2 0 {name=l146 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=GB1PA
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2480 300 2420 300 {lab=p2}
C {lab_pin.sym} 2420 300 0 0 {name=l147 sig_type=std_logic lab=p2}
N 2520 270 2520 210 {lab=vdd_ctl}
C {lab_pin.sym} 2520 210 3 0 {name=l148 sig_type=std_logic lab=vdd_ctl}
N 2520 330 2520 390 {lab=nb1}
C {lab_pin.sym} 2520 390 1 0 {name=l149 sig_type=std_logic lab=nb1}
N 2520 300 2580 300 {lab=vdd_ctl}
C {lab_pin.sym} 2580 300 2 0 {name=l150 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=GB1PB
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2780 300 2720 300 {lab=m32b}
C {lab_pin.sym} 2720 300 0 0 {name=l151 sig_type=std_logic lab=m32b}
N 2820 270 2820 210 {lab=vdd_ctl}
C {lab_pin.sym} 2820 210 3 0 {name=l152 sig_type=std_logic lab=vdd_ctl}
N 2820 330 2820 390 {lab=nb1}
C {lab_pin.sym} 2820 390 1 0 {name=l153 sig_type=std_logic lab=nb1}
N 2820 300 2880 300 {lab=vdd_ctl}
C {lab_pin.sym} 2880 300 2 0 {name=l154 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 3100 300 0 0 {name=OB1P
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3080 300 3020 300 {lab=nb1}
C {lab_pin.sym} 3020 300 0 0 {name=l155 sig_type=std_logic lab=nb1}
N 3120 270 3120 210 {lab=vdd_ctl}
C {lab_pin.sym} 3120 210 3 0 {name=l156 sig_type=std_logic lab=vdd_ctl}
N 3120 330 3120 390 {lab=en_b1}
C {lab_pin.sym} 3120 390 1 0 {name=l157 sig_type=std_logic lab=en_b1}
N 3120 300 3180 300 {lab=vdd_ctl}
C {lab_pin.sym} 3180 300 2 0 {name=l158 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 3400 300 0 0 {name=GXAPA
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3380 300 3320 300 {lab=p1}
C {lab_pin.sym} 3320 300 0 0 {name=l159 sig_type=std_logic lab=p1}
N 3420 270 3420 210 {lab=vdd_ctl}
C {lab_pin.sym} 3420 210 3 0 {name=l160 sig_type=std_logic lab=vdd_ctl}
N 3420 330 3420 390 {lab=xa}
C {lab_pin.sym} 3420 390 1 0 {name=l161 sig_type=std_logic lab=xa}
N 3420 300 3480 300 {lab=vdd_ctl}
C {lab_pin.sym} 3480 300 2 0 {name=l162 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 3700 300 0 0 {name=GXAPB
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3680 300 3620 300 {lab=m31}
C {lab_pin.sym} 3620 300 0 0 {name=l163 sig_type=std_logic lab=m31}
N 3720 270 3720 210 {lab=vdd_ctl}
C {lab_pin.sym} 3720 210 3 0 {name=l164 sig_type=std_logic lab=vdd_ctl}
N 3720 330 3720 390 {lab=xa}
C {lab_pin.sym} 3720 390 1 0 {name=l165 sig_type=std_logic lab=xa}
N 3720 300 3780 300 {lab=vdd_ctl}
C {lab_pin.sym} 3780 300 2 0 {name=l166 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 4000 300 0 0 {name=GXBPA
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3980 300 3920 300 {lab=p2}
C {lab_pin.sym} 3920 300 0 0 {name=l167 sig_type=std_logic lab=p2}
N 4020 270 4020 210 {lab=vdd_ctl}
C {lab_pin.sym} 4020 210 3 0 {name=l168 sig_type=std_logic lab=vdd_ctl}
N 4020 330 4020 390 {lab=xb}
C {lab_pin.sym} 4020 390 1 0 {name=l169 sig_type=std_logic lab=xb}
N 4020 300 4080 300 {lab=vdd_ctl}
C {lab_pin.sym} 4080 300 2 0 {name=l170 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 4300 300 0 0 {name=GXBPB
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 4280 300 4220 300 {lab=m32}
C {lab_pin.sym} 4220 300 0 0 {name=l171 sig_type=std_logic lab=m32}
N 4320 270 4320 210 {lab=vdd_ctl}
C {lab_pin.sym} 4320 210 3 0 {name=l172 sig_type=std_logic lab=vdd_ctl}
N 4320 330 4320 390 {lab=xb}
C {lab_pin.sym} 4320 390 1 0 {name=l173 sig_type=std_logic lab=xb}
N 4320 300 4380 300 {lab=vdd_ctl}
C {lab_pin.sym} 4380 300 2 0 {name=l174 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 4600 300 0 0 {name=GXPA
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 4580 300 4520 300 {lab=xa}
C {lab_pin.sym} 4520 300 0 0 {name=l175 sig_type=std_logic lab=xa}
N 4620 270 4620 210 {lab=vdd_ctl}
C {lab_pin.sym} 4620 210 3 0 {name=l176 sig_type=std_logic lab=vdd_ctl}
N 4620 330 4620 390 {lab=en_x}
C {lab_pin.sym} 4620 390 1 0 {name=l177 sig_type=std_logic lab=en_x}
N 4620 300 4680 300 {lab=vdd_ctl}
C {lab_pin.sym} 4680 300 2 0 {name=l178 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 4900 300 0 0 {name=GXPB
W=3
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 4880 300 4820 300 {lab=xb}
C {lab_pin.sym} 4820 300 0 0 {name=l179 sig_type=std_logic lab=xb}
N 4920 270 4920 210 {lab=vdd_ctl}
C {lab_pin.sym} 4920 210 3 0 {name=l180 sig_type=std_logic lab=vdd_ctl}
N 4920 330 4920 390 {lab=en_x}
C {lab_pin.sym} 4920 390 1 0 {name=l181 sig_type=std_logic lab=en_x}
N 4920 300 4980 300 {lab=vdd_ctl}
C {lab_pin.sym} 4980 300 2 0 {name=l182 sig_type=std_logic lab=vdd_ctl}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=I0N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 -500 20 -500 {lab=clk}
C {lab_pin.sym} 20 -500 0 0 {name=l183 sig_type=std_logic lab=clk}
N 120 -530 120 -590 {lab=cb}
C {lab_pin.sym} 120 -590 3 0 {name=l184 sig_type=std_logic lab=cb}
N 120 -470 120 -410 {lab=vss}
C {lab_pin.sym} 120 -410 1 0 {name=l185 sig_type=std_logic lab=vss}
N 120 -500 180 -500 {lab=vss}
C {lab_pin.sym} 180 -500 2 0 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=I1N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 -500 320 -500 {lab=cb}
C {lab_pin.sym} 320 -500 0 0 {name=l187 sig_type=std_logic lab=cb}
N 420 -530 420 -590 {lab=ck}
C {lab_pin.sym} 420 -590 3 0 {name=l188 sig_type=std_logic lab=ck}
N 420 -470 420 -410 {lab=vss}
C {lab_pin.sym} 420 -410 1 0 {name=l189 sig_type=std_logic lab=vss}
N 420 -500 480 -500 {lab=vss}
C {lab_pin.sym} 480 -500 2 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=D1BN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 680 -500 620 -500 {lab=p1}
C {lab_pin.sym} 620 -500 0 0 {name=l191 sig_type=std_logic lab=p1}
N 720 -530 720 -590 {lab=r1}
C {lab_pin.sym} 720 -590 3 0 {name=l192 sig_type=std_logic lab=r1}
N 720 -470 720 -410 {lab=vss}
C {lab_pin.sym} 720 -410 1 0 {name=l193 sig_type=std_logic lab=vss}
N 720 -500 780 -500 {lab=vss}
C {lab_pin.sym} 780 -500 2 0 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=D2BN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 980 -500 920 -500 {lab=p2}
C {lab_pin.sym} 920 -500 0 0 {name=l195 sig_type=std_logic lab=p2}
N 1020 -530 1020 -590 {lab=r2}
C {lab_pin.sym} 1020 -590 3 0 {name=l196 sig_type=std_logic lab=r2}
N 1020 -470 1020 -410 {lab=vss}
C {lab_pin.sym} 1020 -410 1 0 {name=l197 sig_type=std_logic lab=vss}
N 1020 -500 1080 -500 {lab=vss}
C {lab_pin.sym} 1080 -500 2 0 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -500 0 0 {name=CD10
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1280 -500 1220 -500 {lab=h1}
C {lab_pin.sym} 1220 -500 0 0 {name=l199 sig_type=std_logic lab=h1}
N 1320 -530 1320 -590 {lab=vss}
C {lab_pin.sym} 1320 -590 3 0 {name=l200 sig_type=std_logic lab=vss}
N 1320 -470 1320 -410 {lab=vss}
C {lab_pin.sym} 1320 -410 1 0 {name=l201 sig_type=std_logic lab=vss}
N 1320 -500 1380 -500 {lab=vss}
C {lab_pin.sym} 1380 -500 2 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=CD11
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1580 -500 1520 -500 {lab=h1}
C {lab_pin.sym} 1520 -500 0 0 {name=l203 sig_type=std_logic lab=h1}
N 1620 -530 1620 -590 {lab=vss}
C {lab_pin.sym} 1620 -590 3 0 {name=l204 sig_type=std_logic lab=vss}
N 1620 -470 1620 -410 {lab=vss}
C {lab_pin.sym} 1620 -410 1 0 {name=l205 sig_type=std_logic lab=vss}
N 1620 -500 1680 -500 {lab=vss}
C {lab_pin.sym} 1680 -500 2 0 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -500 0 0 {name=CD20
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1880 -500 1820 -500 {lab=h2}
C {lab_pin.sym} 1820 -500 0 0 {name=l207 sig_type=std_logic lab=h2}
N 1920 -530 1920 -590 {lab=vss}
C {lab_pin.sym} 1920 -590 3 0 {name=l208 sig_type=std_logic lab=vss}
N 1920 -470 1920 -410 {lab=vss}
C {lab_pin.sym} 1920 -410 1 0 {name=l209 sig_type=std_logic lab=vss}
N 1920 -500 1980 -500 {lab=vss}
C {lab_pin.sym} 1980 -500 2 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -500 0 0 {name=CD21
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2180 -500 2120 -500 {lab=h2}
C {lab_pin.sym} 2120 -500 0 0 {name=l211 sig_type=std_logic lab=h2}
N 2220 -530 2220 -590 {lab=vss}
C {lab_pin.sym} 2220 -590 3 0 {name=l212 sig_type=std_logic lab=vss}
N 2220 -470 2220 -410 {lab=vss}
C {lab_pin.sym} 2220 -410 1 0 {name=l213 sig_type=std_logic lab=vss}
N 2220 -500 2280 -500 {lab=vss}
C {lab_pin.sym} 2280 -500 2 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -500 0 0 {name=D1CN
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2480 -500 2420 -500 {lab=h1}
C {lab_pin.sym} 2420 -500 0 0 {name=l215 sig_type=std_logic lab=h1}
N 2520 -530 2520 -590 {lab=e1}
C {lab_pin.sym} 2520 -590 3 0 {name=l216 sig_type=std_logic lab=e1}
N 2520 -470 2520 -410 {lab=vss}
C {lab_pin.sym} 2520 -410 1 0 {name=l217 sig_type=std_logic lab=vss}
N 2520 -500 2580 -500 {lab=vss}
C {lab_pin.sym} 2580 -500 2 0 {name=l218 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -500 0 0 {name=D2CN
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2780 -500 2720 -500 {lab=h2}
C {lab_pin.sym} 2720 -500 0 0 {name=l219 sig_type=std_logic lab=h2}
N 2820 -530 2820 -590 {lab=e2}
C {lab_pin.sym} 2820 -590 3 0 {name=l220 sig_type=std_logic lab=e2}
N 2820 -470 2820 -410 {lab=vss}
C {lab_pin.sym} 2820 -410 1 0 {name=l221 sig_type=std_logic lab=vss}
N 2820 -500 2880 -500 {lab=vss}
C {lab_pin.sym} 2880 -500 2 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -500 0 0 {name=D1DN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3080 -500 3020 -500 {lab=e1}
C {lab_pin.sym} 3020 -500 0 0 {name=l223 sig_type=std_logic lab=e1}
N 3120 -530 3120 -590 {lab=f1}
C {lab_pin.sym} 3120 -590 3 0 {name=l224 sig_type=std_logic lab=f1}
N 3120 -470 3120 -410 {lab=vss}
C {lab_pin.sym} 3120 -410 1 0 {name=l225 sig_type=std_logic lab=vss}
N 3120 -500 3180 -500 {lab=vss}
C {lab_pin.sym} 3180 -500 2 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -500 0 0 {name=D2DN
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3380 -500 3320 -500 {lab=e2}
C {lab_pin.sym} 3320 -500 0 0 {name=l227 sig_type=std_logic lab=e2}
N 3420 -530 3420 -590 {lab=f2}
C {lab_pin.sym} 3420 -590 3 0 {name=l228 sig_type=std_logic lab=f2}
N 3420 -470 3420 -410 {lab=vss}
C {lab_pin.sym} 3420 -410 1 0 {name=l229 sig_type=std_logic lab=vss}
N 3420 -500 3480 -500 {lab=vss}
C {lab_pin.sym} 3480 -500 2 0 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -500 0 0 {name=N1NA
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3680 -500 3620 -500 {lab=ck}
C {lab_pin.sym} 3620 -500 0 0 {name=l231 sig_type=std_logic lab=ck}
N 3720 -530 3720 -590 {lab=y1}
C {lab_pin.sym} 3720 -590 3 0 {name=l232 sig_type=std_logic lab=y1}
N 3720 -470 3720 -410 {lab=n1_s}
C {lab_pin.sym} 3720 -410 1 0 {name=l233 sig_type=std_logic lab=n1_s}
N 3720 -500 3780 -500 {lab=vss}
C {lab_pin.sym} 3780 -500 2 0 {name=l234 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -500 0 0 {name=N1NB
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3980 -500 3920 -500 {lab=f2}
C {lab_pin.sym} 3920 -500 0 0 {name=l235 sig_type=std_logic lab=f2}
N 4020 -530 4020 -590 {lab=n1_s}
C {lab_pin.sym} 4020 -590 3 0 {name=l236 sig_type=std_logic lab=n1_s}
N 4020 -470 4020 -410 {lab=vss}
C {lab_pin.sym} 4020 -410 1 0 {name=l237 sig_type=std_logic lab=vss}
N 4020 -500 4080 -500 {lab=vss}
C {lab_pin.sym} 4080 -500 2 0 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -500 0 0 {name=N2NA
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4280 -500 4220 -500 {lab=cb}
C {lab_pin.sym} 4220 -500 0 0 {name=l239 sig_type=std_logic lab=cb}
N 4320 -530 4320 -590 {lab=y2}
C {lab_pin.sym} 4320 -590 3 0 {name=l240 sig_type=std_logic lab=y2}
N 4320 -470 4320 -410 {lab=n2_s}
C {lab_pin.sym} 4320 -410 1 0 {name=l241 sig_type=std_logic lab=n2_s}
N 4320 -500 4380 -500 {lab=vss}
C {lab_pin.sym} 4380 -500 2 0 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -500 0 0 {name=N2NB
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4580 -500 4520 -500 {lab=f1}
C {lab_pin.sym} 4520 -500 0 0 {name=l243 sig_type=std_logic lab=f1}
N 4620 -530 4620 -590 {lab=n2_s}
C {lab_pin.sym} 4620 -590 3 0 {name=l244 sig_type=std_logic lab=n2_s}
N 4620 -470 4620 -410 {lab=vss}
C {lab_pin.sym} 4620 -410 1 0 {name=l245 sig_type=std_logic lab=vss}
N 4620 -500 4680 -500 {lab=vss}
C {lab_pin.sym} 4680 -500 2 0 {name=l246 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -500 0 0 {name=B1N
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4880 -500 4820 -500 {lab=y1}
C {lab_pin.sym} 4820 -500 0 0 {name=l247 sig_type=std_logic lab=y1}
N 4920 -530 4920 -590 {lab=p1}
C {lab_pin.sym} 4920 -590 3 0 {name=l248 sig_type=std_logic lab=p1}
N 4920 -470 4920 -410 {lab=vss}
C {lab_pin.sym} 4920 -410 1 0 {name=l249 sig_type=std_logic lab=vss}
N 4920 -500 4980 -500 {lab=vss}
C {lab_pin.sym} 4980 -500 2 0 {name=l250 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -500 0 0 {name=B2N
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 5180 -500 5120 -500 {lab=y2}
C {lab_pin.sym} 5120 -500 0 0 {name=l251 sig_type=std_logic lab=y2}
N 5220 -530 5220 -590 {lab=p2}
C {lab_pin.sym} 5220 -590 3 0 {name=l252 sig_type=std_logic lab=p2}
N 5220 -470 5220 -410 {lab=vss}
C {lab_pin.sym} 5220 -410 1 0 {name=l253 sig_type=std_logic lab=vss}
N 5220 -500 5280 -500 {lab=vss}
C {lab_pin.sym} 5280 -500 2 0 {name=l254 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -500 0 0 {name=M1N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 5480 -500 5420 -500 {lab=m31}
C {lab_pin.sym} 5420 -500 0 0 {name=l255 sig_type=std_logic lab=m31}
N 5520 -530 5520 -590 {lab=m31b}
C {lab_pin.sym} 5520 -590 3 0 {name=l256 sig_type=std_logic lab=m31b}
N 5520 -470 5520 -410 {lab=vss}
C {lab_pin.sym} 5520 -410 1 0 {name=l257 sig_type=std_logic lab=vss}
N 5520 -500 5580 -500 {lab=vss}
C {lab_pin.sym} 5580 -500 2 0 {name=l258 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -500 0 0 {name=M2N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 5780 -500 5720 -500 {lab=m32}
C {lab_pin.sym} 5720 -500 0 0 {name=l259 sig_type=std_logic lab=m32}
N 5820 -530 5820 -590 {lab=m32b}
C {lab_pin.sym} 5820 -590 3 0 {name=l260 sig_type=std_logic lab=m32b}
N 5820 -470 5820 -410 {lab=vss}
C {lab_pin.sym} 5820 -410 1 0 {name=l261 sig_type=std_logic lab=vss}
N 5820 -500 5880 -500 {lab=vss}
C {lab_pin.sym} 5880 -500 2 0 {name=l262 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6100 -500 0 0 {name=OT1AN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 6080 -500 6020 -500 {lab=p1}
C {lab_pin.sym} 6020 -500 0 0 {name=l263 sig_type=std_logic lab=p1}
N 6120 -530 6120 -590 {lab=nt1}
C {lab_pin.sym} 6120 -590 3 0 {name=l264 sig_type=std_logic lab=nt1}
N 6120 -470 6120 -410 {lab=vss}
C {lab_pin.sym} 6120 -410 1 0 {name=l265 sig_type=std_logic lab=vss}
N 6120 -500 6180 -500 {lab=vss}
C {lab_pin.sym} 6180 -500 2 0 {name=l266 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -500 0 0 {name=OT1BN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 6380 -500 6320 -500 {lab=nt1}
C {lab_pin.sym} 6320 -500 0 0 {name=l267 sig_type=std_logic lab=nt1}
N 6420 -530 6420 -590 {lab=en_t1}
C {lab_pin.sym} 6420 -590 3 0 {name=l268 sig_type=std_logic lab=en_t1}
N 6420 -470 6420 -410 {lab=vss}
C {lab_pin.sym} 6420 -410 1 0 {name=l269 sig_type=std_logic lab=vss}
N 6420 -500 6480 -500 {lab=vss}
C {lab_pin.sym} 6480 -500 2 0 {name=l270 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6700 -500 0 0 {name=OM2BAN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 6680 -500 6620 -500 {lab=p1}
C {lab_pin.sym} 6620 -500 0 0 {name=l271 sig_type=std_logic lab=p1}
N 6720 -530 6720 -590 {lab=nm2b}
C {lab_pin.sym} 6720 -590 3 0 {name=l272 sig_type=std_logic lab=nm2b}
N 6720 -470 6720 -410 {lab=vss}
C {lab_pin.sym} 6720 -410 1 0 {name=l273 sig_type=std_logic lab=vss}
N 6720 -500 6780 -500 {lab=vss}
C {lab_pin.sym} 6780 -500 2 0 {name=l274 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7000 -500 0 0 {name=OM2BBN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 6980 -500 6920 -500 {lab=nm2b}
C {lab_pin.sym} 6920 -500 0 0 {name=l275 sig_type=std_logic lab=nm2b}
N 7020 -530 7020 -590 {lab=en_m2b}
C {lab_pin.sym} 7020 -590 3 0 {name=l276 sig_type=std_logic lab=en_m2b}
N 7020 -470 7020 -410 {lab=vss}
C {lab_pin.sym} 7020 -410 1 0 {name=l277 sig_type=std_logic lab=vss}
N 7020 -500 7080 -500 {lab=vss}
C {lab_pin.sym} 7080 -500 2 0 {name=l278 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7300 -500 0 0 {name=OM1TAN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 7280 -500 7220 -500 {lab=p2}
C {lab_pin.sym} 7220 -500 0 0 {name=l279 sig_type=std_logic lab=p2}
N 7320 -530 7320 -590 {lab=nm1t}
C {lab_pin.sym} 7320 -590 3 0 {name=l280 sig_type=std_logic lab=nm1t}
N 7320 -470 7320 -410 {lab=vss}
C {lab_pin.sym} 7320 -410 1 0 {name=l281 sig_type=std_logic lab=vss}
N 7320 -500 7380 -500 {lab=vss}
C {lab_pin.sym} 7380 -500 2 0 {name=l282 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=OM1TBN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 700 20 700 {lab=nm1t}
C {lab_pin.sym} 20 700 0 0 {name=l283 sig_type=std_logic lab=nm1t}
N 120 670 120 610 {lab=en_m1t}
C {lab_pin.sym} 120 610 3 0 {name=l284 sig_type=std_logic lab=en_m1t}
N 120 730 120 790 {lab=vss}
C {lab_pin.sym} 120 790 1 0 {name=l285 sig_type=std_logic lab=vss}
N 120 700 180 700 {lab=vss}
C {lab_pin.sym} 180 700 2 0 {name=l286 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=OB2AN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 700 320 700 {lab=p2}
C {lab_pin.sym} 320 700 0 0 {name=l287 sig_type=std_logic lab=p2}
N 420 670 420 610 {lab=nb2}
C {lab_pin.sym} 420 610 3 0 {name=l288 sig_type=std_logic lab=nb2}
N 420 730 420 790 {lab=vss}
C {lab_pin.sym} 420 790 1 0 {name=l289 sig_type=std_logic lab=vss}
N 420 700 480 700 {lab=vss}
C {lab_pin.sym} 480 700 2 0 {name=l290 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=OB2BN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 680 700 620 700 {lab=nb2}
C {lab_pin.sym} 620 700 0 0 {name=l291 sig_type=std_logic lab=nb2}
N 720 670 720 610 {lab=en_b2}
C {lab_pin.sym} 720 610 3 0 {name=l292 sig_type=std_logic lab=en_b2}
N 720 730 720 790 {lab=vss}
C {lab_pin.sym} 720 790 1 0 {name=l293 sig_type=std_logic lab=vss}
N 720 700 780 700 {lab=vss}
C {lab_pin.sym} 780 700 2 0 {name=l294 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=GT2NA
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 980 700 920 700 {lab=p1}
C {lab_pin.sym} 920 700 0 0 {name=l295 sig_type=std_logic lab=p1}
N 1020 670 1020 610 {lab=nt2}
C {lab_pin.sym} 1020 610 3 0 {name=l296 sig_type=std_logic lab=nt2}
N 1020 730 1020 790 {lab=gt2_s}
C {lab_pin.sym} 1020 790 1 0 {name=l297 sig_type=std_logic lab=gt2_s}
N 1020 700 1080 700 {lab=vss}
C {lab_pin.sym} 1080 700 2 0 {name=l298 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=GT2NB
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1280 700 1220 700 {lab=m31b}
C {lab_pin.sym} 1220 700 0 0 {name=l299 sig_type=std_logic lab=m31b}
N 1320 670 1320 610 {lab=gt2_s}
C {lab_pin.sym} 1320 610 3 0 {name=l300 sig_type=std_logic lab=gt2_s}
N 1320 730 1320 790 {lab=vss}
C {lab_pin.sym} 1320 790 1 0 {name=l301 sig_type=std_logic lab=vss}
N 1320 700 1380 700 {lab=vss}
C {lab_pin.sym} 1380 700 2 0 {name=l302 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=OT2N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1580 700 1520 700 {lab=nt2}
C {lab_pin.sym} 1520 700 0 0 {name=l303 sig_type=std_logic lab=nt2}
N 1620 670 1620 610 {lab=en_t2}
C {lab_pin.sym} 1620 610 3 0 {name=l304 sig_type=std_logic lab=en_t2}
N 1620 730 1620 790 {lab=vss}
C {lab_pin.sym} 1620 790 1 0 {name=l305 sig_type=std_logic lab=vss}
N 1620 700 1680 700 {lab=vss}
C {lab_pin.sym} 1680 700 2 0 {name=l306 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=GM1BNA
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1880 700 1820 700 {lab=p1}
C {lab_pin.sym} 1820 700 0 0 {name=l307 sig_type=std_logic lab=p1}
N 1920 670 1920 610 {lab=nm1b}
C {lab_pin.sym} 1920 610 3 0 {name=l308 sig_type=std_logic lab=nm1b}
N 1920 730 1920 790 {lab=gm1b_s}
C {lab_pin.sym} 1920 790 1 0 {name=l309 sig_type=std_logic lab=gm1b_s}
N 1920 700 1980 700 {lab=vss}
C {lab_pin.sym} 1980 700 2 0 {name=l310 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=GM1BNB
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2180 700 2120 700 {lab=m31b}
C {lab_pin.sym} 2120 700 0 0 {name=l311 sig_type=std_logic lab=m31b}
N 2220 670 2220 610 {lab=gm1b_s}
C {lab_pin.sym} 2220 610 3 0 {name=l312 sig_type=std_logic lab=gm1b_s}
N 2220 730 2220 790 {lab=vss}
C {lab_pin.sym} 2220 790 1 0 {name=l313 sig_type=std_logic lab=vss}
N 2220 700 2280 700 {lab=vss}
C {lab_pin.sym} 2280 700 2 0 {name=l314 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 700 0 0 {name=OM1BN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2480 700 2420 700 {lab=nm1b}
C {lab_pin.sym} 2420 700 0 0 {name=l315 sig_type=std_logic lab=nm1b}
N 2520 670 2520 610 {lab=en_m1b}
C {lab_pin.sym} 2520 610 3 0 {name=l316 sig_type=std_logic lab=en_m1b}
N 2520 730 2520 790 {lab=vss}
C {lab_pin.sym} 2520 790 1 0 {name=l317 sig_type=std_logic lab=vss}
N 2520 700 2580 700 {lab=vss}
C {lab_pin.sym} 2580 700 2 0 {name=l318 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=GM2TNA
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2780 700 2720 700 {lab=p2}
C {lab_pin.sym} 2720 700 0 0 {name=l319 sig_type=std_logic lab=p2}
N 2820 670 2820 610 {lab=nm2t}
C {lab_pin.sym} 2820 610 3 0 {name=l320 sig_type=std_logic lab=nm2t}
N 2820 730 2820 790 {lab=gm2t_s}
C {lab_pin.sym} 2820 790 1 0 {name=l321 sig_type=std_logic lab=gm2t_s}
N 2820 700 2880 700 {lab=vss}
C {lab_pin.sym} 2880 700 2 0 {name=l322 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3100 700 0 0 {name=GM2TNB
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3080 700 3020 700 {lab=m32b}
C {lab_pin.sym} 3020 700 0 0 {name=l323 sig_type=std_logic lab=m32b}
N 3120 670 3120 610 {lab=gm2t_s}
C {lab_pin.sym} 3120 610 3 0 {name=l324 sig_type=std_logic lab=gm2t_s}
N 3120 730 3120 790 {lab=vss}
C {lab_pin.sym} 3120 790 1 0 {name=l325 sig_type=std_logic lab=vss}
N 3120 700 3180 700 {lab=vss}
C {lab_pin.sym} 3180 700 2 0 {name=l326 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 700 0 0 {name=OM2TN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3380 700 3320 700 {lab=nm2t}
C {lab_pin.sym} 3320 700 0 0 {name=l327 sig_type=std_logic lab=nm2t}
N 3420 670 3420 610 {lab=en_m2t}
C {lab_pin.sym} 3420 610 3 0 {name=l328 sig_type=std_logic lab=en_m2t}
N 3420 730 3420 790 {lab=vss}
C {lab_pin.sym} 3420 790 1 0 {name=l329 sig_type=std_logic lab=vss}
N 3420 700 3480 700 {lab=vss}
C {lab_pin.sym} 3480 700 2 0 {name=l330 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 700 0 0 {name=GB1NA
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3680 700 3620 700 {lab=p2}
C {lab_pin.sym} 3620 700 0 0 {name=l331 sig_type=std_logic lab=p2}
N 3720 670 3720 610 {lab=nb1}
C {lab_pin.sym} 3720 610 3 0 {name=l332 sig_type=std_logic lab=nb1}
N 3720 730 3720 790 {lab=gb1_s}
C {lab_pin.sym} 3720 790 1 0 {name=l333 sig_type=std_logic lab=gb1_s}
N 3720 700 3780 700 {lab=vss}
C {lab_pin.sym} 3780 700 2 0 {name=l334 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 700 0 0 {name=GB1NB
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3980 700 3920 700 {lab=m32b}
C {lab_pin.sym} 3920 700 0 0 {name=l335 sig_type=std_logic lab=m32b}
N 4020 670 4020 610 {lab=gb1_s}
C {lab_pin.sym} 4020 610 3 0 {name=l336 sig_type=std_logic lab=gb1_s}
N 4020 730 4020 790 {lab=vss}
C {lab_pin.sym} 4020 790 1 0 {name=l337 sig_type=std_logic lab=vss}
N 4020 700 4080 700 {lab=vss}
C {lab_pin.sym} 4080 700 2 0 {name=l338 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4300 700 0 0 {name=OB1N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4280 700 4220 700 {lab=nb1}
C {lab_pin.sym} 4220 700 0 0 {name=l339 sig_type=std_logic lab=nb1}
N 4320 670 4320 610 {lab=en_b1}
C {lab_pin.sym} 4320 610 3 0 {name=l340 sig_type=std_logic lab=en_b1}
N 4320 730 4320 790 {lab=vss}
C {lab_pin.sym} 4320 790 1 0 {name=l341 sig_type=std_logic lab=vss}
N 4320 700 4380 700 {lab=vss}
C {lab_pin.sym} 4380 700 2 0 {name=l342 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 700 0 0 {name=GXANA
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4580 700 4520 700 {lab=p1}
C {lab_pin.sym} 4520 700 0 0 {name=l343 sig_type=std_logic lab=p1}
N 4620 670 4620 610 {lab=xa}
C {lab_pin.sym} 4620 610 3 0 {name=l344 sig_type=std_logic lab=xa}
N 4620 730 4620 790 {lab=gxa_s}
C {lab_pin.sym} 4620 790 1 0 {name=l345 sig_type=std_logic lab=gxa_s}
N 4620 700 4680 700 {lab=vss}
C {lab_pin.sym} 4680 700 2 0 {name=l346 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4900 700 0 0 {name=GXANB
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4880 700 4820 700 {lab=m31}
C {lab_pin.sym} 4820 700 0 0 {name=l347 sig_type=std_logic lab=m31}
N 4920 670 4920 610 {lab=gxa_s}
C {lab_pin.sym} 4920 610 3 0 {name=l348 sig_type=std_logic lab=gxa_s}
N 4920 730 4920 790 {lab=vss}
C {lab_pin.sym} 4920 790 1 0 {name=l349 sig_type=std_logic lab=vss}
N 4920 700 4980 700 {lab=vss}
C {lab_pin.sym} 4980 700 2 0 {name=l350 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 700 0 0 {name=GXBNA
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 5180 700 5120 700 {lab=p2}
C {lab_pin.sym} 5120 700 0 0 {name=l351 sig_type=std_logic lab=p2}
N 5220 670 5220 610 {lab=xb}
C {lab_pin.sym} 5220 610 3 0 {name=l352 sig_type=std_logic lab=xb}
N 5220 730 5220 790 {lab=gxb_s}
C {lab_pin.sym} 5220 790 1 0 {name=l353 sig_type=std_logic lab=gxb_s}
N 5220 700 5280 700 {lab=vss}
C {lab_pin.sym} 5280 700 2 0 {name=l354 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5500 700 0 0 {name=GXBNB
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 5480 700 5420 700 {lab=m32}
C {lab_pin.sym} 5420 700 0 0 {name=l355 sig_type=std_logic lab=m32}
N 5520 670 5520 610 {lab=gxb_s}
C {lab_pin.sym} 5520 610 3 0 {name=l356 sig_type=std_logic lab=gxb_s}
N 5520 730 5520 790 {lab=vss}
C {lab_pin.sym} 5520 790 1 0 {name=l357 sig_type=std_logic lab=vss}
N 5520 700 5580 700 {lab=vss}
C {lab_pin.sym} 5580 700 2 0 {name=l358 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5800 700 0 0 {name=GXNA
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 5780 700 5720 700 {lab=xa}
C {lab_pin.sym} 5720 700 0 0 {name=l359 sig_type=std_logic lab=xa}
N 5820 670 5820 610 {lab=en_x}
C {lab_pin.sym} 5820 610 3 0 {name=l360 sig_type=std_logic lab=en_x}
N 5820 730 5820 790 {lab=gx_s}
C {lab_pin.sym} 5820 790 1 0 {name=l361 sig_type=std_logic lab=gx_s}
N 5820 700 5880 700 {lab=vss}
C {lab_pin.sym} 5880 700 2 0 {name=l362 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6100 700 0 0 {name=GXNB
W=1.68
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 6080 700 6020 700 {lab=xb}
C {lab_pin.sym} 6020 700 0 0 {name=l363 sig_type=std_logic lab=xb}
N 6120 670 6120 610 {lab=gx_s}
C {lab_pin.sym} 6120 610 3 0 {name=l364 sig_type=std_logic lab=gx_s}
N 6120 730 6120 790 {lab=vss}
C {lab_pin.sym} 6120 790 1 0 {name=l365 sig_type=std_logic lab=vss}
N 6120 700 6180 700 {lab=vss}
C {lab_pin.sym} 6180 700 2 0 {name=l366 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 2400 0 0 {name=RD1
L=12
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 100 2370 100 2310 {lab=r1}
C {lab_pin.sym} 100 2310 3 0 {name=l367 sig_type=std_logic lab=r1}
N 100 2430 100 2490 {lab=h1}
C {lab_pin.sym} 100 2490 1 0 {name=l368 sig_type=std_logic lab=h1}
N 80 2400 20 2400 {lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l369 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 2400 0 0 {name=RD2
L=12
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 400 2370 400 2310 {lab=r2}
C {lab_pin.sym} 400 2310 3 0 {name=l370 sig_type=std_logic lab=r2}
N 400 2430 400 2490 {lab=h2}
C {lab_pin.sym} 400 2490 1 0 {name=l371 sig_type=std_logic lab=h2}
N 380 2400 320 2400 {lab=vss}
C {lab_pin.sym} 320 2400 0 0 {name=l372 sig_type=std_logic lab=vss}
