v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {switch_driver: constant-Ron gate driver, reservoir refresh and level shifter} -600 -1000 0 0 0.4 0.4 {}
T {The constant-Ron driver of one switch position (Urso 2020, Sec. III, Fig. 9(c), moved to an nfet in its own p-well).} -600 -950 0 0 0.22 0.22 {}
T {g: the switch's gate; s: its source (and body). h sits vrep above s on the reservoir C_H (MCH).} -600 -928 0 0 0.22 0.22 {}
T {en high: the thick transmission gate MPG/MNG shares h onto g (V_GS = vrep less the share); en low: MNOFF pulls g to s.} -600 -906 0 0 0.22 0.22 {}
T {vrep comes from a replica nfet_01v8 biased by a small current (drive_rail), so V_GS tracks the switch's own type.} -600 -884 0 0 0.22 0.22 {}
T {C_F (CF) carries vrep across each cycle: on phase across vrep/vss, off phase across h/s (x0 and xb0 never high together).} -600 -862 0 0 0.22 0.22 {}
T {Level shifter: en (0..vdd_ctl) to x0/xb0 (0..vh); thin lvt inputs under thick cascodes biased from vin.} -600 -840 0 0 0.22 0.22 {}
T {Every device that can see more than 1.8 V between two terminals is a g5v0d10v5 device; MNBS sits in a p-well on bf,} -600 -818 0 0 0.22 0.22 {}
T {MNTR in one on vrep, MNOFF/MCH in the switch's own p-well on s; MPG/MPTH in an n-well on h.} -600 -796 0 0 0.22 0.22 {}
C {opin.sym} -560 -600 0 0 {name=p1 lab=g}
N -560 -600 -500 -600 {lab=g}
C {lab_pin.sym} -500 -600 2 0 {name=l1 sig_type=std_logic lab=g}
C {iopin.sym} -560 -560 0 0 {name=p2 lab=s}
N -560 -560 -500 -560 {lab=s}
C {lab_pin.sym} -500 -560 2 0 {name=l2 sig_type=std_logic lab=s}
C {ipin.sym} -560 -520 0 0 {name=p3 lab=en}
N -560 -520 -500 -520 {lab=en}
C {lab_pin.sym} -500 -520 2 0 {name=l3 sig_type=std_logic lab=en}
C {iopin.sym} -560 -480 0 0 {name=p4 lab=vdd_ctl}
N -560 -480 -500 -480 {lab=vdd_ctl}
C {lab_pin.sym} -500 -480 2 0 {name=l4 sig_type=std_logic lab=vdd_ctl}
C {iopin.sym} -560 -440 0 0 {name=p5 lab=vss}
N -560 -440 -500 -440 {lab=vss}
C {lab_pin.sym} -500 -440 2 0 {name=l5 sig_type=std_logic lab=vss}
C {iopin.sym} -560 -400 0 0 {name=p6 lab=vh}
N -560 -400 -500 -400 {lab=vh}
C {lab_pin.sym} -500 -400 2 0 {name=l6 sig_type=std_logic lab=vh}
C {ipin.sym} -560 -360 0 0 {name=p7 lab=vrep}
N -560 -360 -500 -360 {lab=vrep}
C {lab_pin.sym} -500 -360 2 0 {name=l7 sig_type=std_logic lab=vrep}
C {iopin.sym} -560 -320 0 0 {name=p8 lab=vin}
N -560 -320 -500 -320 {lab=vin}
C {lab_pin.sym} -500 -320 2 0 {name=l8 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MCH
W=16
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -20 -700 -60 -700 {lab=h}
C {lab_pin.sym} -60 -700 0 0 {name=l9 sig_type=std_logic lab=h}
N 20 -730 20 -760 {lab=s}
C {lab_pin.sym} 20 -760 3 0 {name=l10 sig_type=std_logic lab=s}
N 20 -670 20 -640 {lab=s}
C {lab_pin.sym} 20 -640 1 0 {name=l11 sig_type=std_logic lab=s}
N 20 -700 80 -700 {lab=s}
C {lab_pin.sym} 80 -700 2 0 {name=l12 sig_type=std_logic lab=s}
T {C_H: the floating supply h over the source (MOS cap, ~1.1 pF)} -60 -625 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -700 0 0 {name=MPG
W=2.5
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 240 -700 200 -700 {lab=onb}
C {lab_pin.sym} 200 -700 0 0 {name=l13 sig_type=std_logic lab=onb}
N 280 -730 280 -760 {lab=h}
C {lab_pin.sym} 280 -760 3 0 {name=l14 sig_type=std_logic lab=h}
N 280 -670 280 -640 {lab=g}
C {lab_pin.sym} 280 -640 1 0 {name=l15 sig_type=std_logic lab=g}
N 280 -700 340 -700 {lab=h}
C {lab_pin.sym} 340 -700 2 0 {name=l16 sig_type=std_logic lab=h}
T {on: gate to h (high sources)} 200 -625 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -700 0 0 {name=MNG
W=2.0
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 500 -700 460 -700 {lab=x0}
C {lab_pin.sym} 460 -700 0 0 {name=l17 sig_type=std_logic lab=x0}
N 540 -730 540 -760 {lab=h}
C {lab_pin.sym} 540 -760 3 0 {name=l18 sig_type=std_logic lab=h}
N 540 -670 540 -640 {lab=g}
C {lab_pin.sym} 540 -640 1 0 {name=l19 sig_type=std_logic lab=g}
N 540 -700 600 -700 {lab=vss}
C {lab_pin.sym} 600 -700 2 0 {name=l20 sig_type=std_logic lab=vss}
T {on: gate to h (low sources)} 460 -625 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -700 0 0 {name=MNOFF
W=1.6
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 760 -700 720 -700 {lab=onb}
C {lab_pin.sym} 720 -700 0 0 {name=l21 sig_type=std_logic lab=onb}
N 800 -730 800 -760 {lab=g}
C {lab_pin.sym} 800 -760 3 0 {name=l22 sig_type=std_logic lab=g}
N 800 -670 800 -640 {lab=s}
C {lab_pin.sym} 800 -640 1 0 {name=l23 sig_type=std_logic lab=s}
N 800 -700 860 -700 {lab=s}
C {lab_pin.sym} 860 -700 2 0 {name=l24 sig_type=std_logic lab=s}
T {off: gate to source (Urso M4)} 720 -625 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -700 0 0 {name=CF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1040 -730 1040 -760 {lab=tf}
C {lab_pin.sym} 1040 -760 3 0 {name=l25 sig_type=std_logic lab=tf}
N 1040 -670 1040 -640 {lab=bf}
C {lab_pin.sym} 1040 -640 1 0 {name=l26 sig_type=std_logic lab=bf}
T {C_F: carries vrep onto h} 980 -625 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -700 0 0 {name=MNBG
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1280 -700 1240 -700 {lab=x0d}
C {lab_pin.sym} 1240 -700 0 0 {name=l27 sig_type=std_logic lab=x0d}
N 1320 -730 1320 -760 {lab=bf}
C {lab_pin.sym} 1320 -760 3 0 {name=l28 sig_type=std_logic lab=bf}
N 1320 -670 1320 -640 {lab=vss}
C {lab_pin.sym} 1320 -640 1 0 {name=l29 sig_type=std_logic lab=vss}
N 1320 -700 1380 -700 {lab=vss}
C {lab_pin.sym} 1380 -700 2 0 {name=l30 sig_type=std_logic lab=vss}
T {on phase: C_F bottom to vss} 1240 -625 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -500 0 0 {name=MNTR
W=0.6
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -20 -500 -60 -500 {lab=x0d}
C {lab_pin.sym} -60 -500 0 0 {name=l31 sig_type=std_logic lab=x0d}
N 20 -530 20 -560 {lab=tf}
C {lab_pin.sym} 20 -560 3 0 {name=l32 sig_type=std_logic lab=tf}
N 20 -470 20 -440 {lab=vrep}
C {lab_pin.sym} 20 -440 1 0 {name=l33 sig_type=std_logic lab=vrep}
N 20 -500 80 -500 {lab=vrep}
C {lab_pin.sym} 80 -500 2 0 {name=l34 sig_type=std_logic lab=vrep}
T {on phase: C_F top to vrep} -60 -425 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -500 0 0 {name=MNBS
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 240 -500 200 -500 {lab=xb0d}
C {lab_pin.sym} 200 -500 0 0 {name=l35 sig_type=std_logic lab=xb0d}
N 280 -530 280 -560 {lab=s}
C {lab_pin.sym} 280 -560 3 0 {name=l36 sig_type=std_logic lab=s}
N 280 -470 280 -440 {lab=bf}
C {lab_pin.sym} 280 -440 1 0 {name=l37 sig_type=std_logic lab=bf}
N 280 -500 340 -500 {lab=bf}
C {lab_pin.sym} 340 -500 2 0 {name=l38 sig_type=std_logic lab=bf}
T {off phase: C_F bottom to source} 200 -425 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -500 0 0 {name=MNTH
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 500 -500 460 -500 {lab=xb0d}
C {lab_pin.sym} 460 -500 0 0 {name=l39 sig_type=std_logic lab=xb0d}
N 540 -530 540 -560 {lab=h}
C {lab_pin.sym} 540 -560 3 0 {name=l40 sig_type=std_logic lab=h}
N 540 -470 540 -440 {lab=tf}
C {lab_pin.sym} 540 -440 1 0 {name=l41 sig_type=std_logic lab=tf}
N 540 -500 600 -500 {lab=vss}
C {lab_pin.sym} 600 -500 2 0 {name=l42 sig_type=std_logic lab=vss}
T {off phase: C_F top to h (low sources)} 460 -425 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -500 0 0 {name=MPTH
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 760 -500 720 -500 {lab=offb}
C {lab_pin.sym} 720 -500 0 0 {name=l43 sig_type=std_logic lab=offb}
N 800 -530 800 -560 {lab=h}
C {lab_pin.sym} 800 -560 3 0 {name=l44 sig_type=std_logic lab=h}
N 800 -470 800 -440 {lab=tf}
C {lab_pin.sym} 800 -440 1 0 {name=l45 sig_type=std_logic lab=tf}
N 800 -500 860 -500 {lab=h}
C {lab_pin.sym} 860 -500 2 0 {name=l46 sig_type=std_logic lab=h}
T {off phase: C_F top to h (high sources)} 720 -425 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -500 0 0 {name=MIP
W=4.0
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 1020 -500 980 -500 {lab=en}
C {lab_pin.sym} 980 -500 0 0 {name=l47 sig_type=std_logic lab=en}
N 1060 -530 1060 -560 {lab=vdd_ctl}
C {lab_pin.sym} 1060 -560 3 0 {name=l48 sig_type=std_logic lab=vdd_ctl}
N 1060 -470 1060 -440 {lab=enb}
C {lab_pin.sym} 1060 -440 1 0 {name=l49 sig_type=std_logic lab=enb}
N 1060 -500 1120 -500 {lab=vdd_ctl}
C {lab_pin.sym} 1120 -500 2 0 {name=l50 sig_type=std_logic lab=vdd_ctl}
T {input inverter} 980 -425 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -500 0 0 {name=MIN
W=1.6
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 1280 -500 1240 -500 {lab=en}
C {lab_pin.sym} 1240 -500 0 0 {name=l51 sig_type=std_logic lab=en}
N 1320 -530 1320 -560 {lab=enb}
C {lab_pin.sym} 1320 -560 3 0 {name=l52 sig_type=std_logic lab=enb}
N 1320 -470 1320 -440 {lab=vss}
C {lab_pin.sym} 1320 -440 1 0 {name=l53 sig_type=std_logic lab=vss}
N 1320 -500 1380 -500 {lab=vss}
C {lab_pin.sym} 1380 -500 2 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MN1
W=8
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N -20 -300 -60 -300 {lab=en}
C {lab_pin.sym} -60 -300 0 0 {name=l55 sig_type=std_logic lab=en}
N 20 -330 20 -360 {lab=n1}
C {lab_pin.sym} 20 -360 3 0 {name=l56 sig_type=std_logic lab=n1}
N 20 -270 20 -240 {lab=vss}
C {lab_pin.sym} 20 -240 1 0 {name=l57 sig_type=std_logic lab=vss}
N 20 -300 80 -300 {lab=vss}
C {lab_pin.sym} 80 -300 2 0 {name=l58 sig_type=std_logic lab=vss}
T {level shifter inputs} -60 -225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -300 0 0 {name=MN2
W=8
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 240 -300 200 -300 {lab=enb}
C {lab_pin.sym} 200 -300 0 0 {name=l59 sig_type=std_logic lab=enb}
N 280 -330 280 -360 {lab=n2}
C {lab_pin.sym} 280 -360 3 0 {name=l60 sig_type=std_logic lab=n2}
N 280 -270 280 -240 {lab=vss}
C {lab_pin.sym} 280 -240 1 0 {name=l61 sig_type=std_logic lab=vss}
N 280 -300 340 -300 {lab=vss}
C {lab_pin.sym} 340 -300 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -300 0 0 {name=MC1
W=12
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 500 -300 460 -300 {lab=vin}
C {lab_pin.sym} 460 -300 0 0 {name=l63 sig_type=std_logic lab=vin}
N 540 -330 540 -360 {lab=xb0}
C {lab_pin.sym} 540 -360 3 0 {name=l64 sig_type=std_logic lab=xb0}
N 540 -270 540 -240 {lab=n1}
C {lab_pin.sym} 540 -240 1 0 {name=l65 sig_type=std_logic lab=n1}
N 540 -300 600 -300 {lab=vss}
C {lab_pin.sym} 600 -300 2 0 {name=l66 sig_type=std_logic lab=vss}
T {cascodes (gate on vin): inputs below 1.8 V} 460 -225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -300 0 0 {name=MC2
W=12
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 760 -300 720 -300 {lab=vin}
C {lab_pin.sym} 720 -300 0 0 {name=l67 sig_type=std_logic lab=vin}
N 800 -330 800 -360 {lab=x0}
C {lab_pin.sym} 800 -360 3 0 {name=l68 sig_type=std_logic lab=x0}
N 800 -270 800 -240 {lab=n2}
C {lab_pin.sym} 800 -240 1 0 {name=l69 sig_type=std_logic lab=n2}
N 800 -300 860 -300 {lab=vss}
C {lab_pin.sym} 860 -300 2 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -300 0 0 {name=MCL1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1020 -300 980 -300 {lab=n1}
C {lab_pin.sym} 980 -300 0 0 {name=l71 sig_type=std_logic lab=n1}
N 1060 -330 1060 -360 {lab=n1}
C {lab_pin.sym} 1060 -360 3 0 {name=l72 sig_type=std_logic lab=n1}
N 1060 -270 1060 -240 {lab=vdd_ctl}
C {lab_pin.sym} 1060 -240 1 0 {name=l73 sig_type=std_logic lab=vdd_ctl}
N 1060 -300 1120 -300 {lab=vss}
C {lab_pin.sym} 1120 -300 2 0 {name=l74 sig_type=std_logic lab=vss}
T {clamps: n1/n2 at most a VT above vdd_ctl} 980 -225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MCL2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1280 -300 1240 -300 {lab=n2}
C {lab_pin.sym} 1240 -300 0 0 {name=l75 sig_type=std_logic lab=n2}
N 1320 -330 1320 -360 {lab=n2}
C {lab_pin.sym} 1320 -360 3 0 {name=l76 sig_type=std_logic lab=n2}
N 1320 -270 1320 -240 {lab=vdd_ctl}
C {lab_pin.sym} 1320 -240 1 0 {name=l77 sig_type=std_logic lab=vdd_ctl}
N 1320 -300 1380 -300 {lab=vss}
C {lab_pin.sym} 1380 -300 2 0 {name=l78 sig_type=std_logic lab=vss}
T {(the inputs' V_DS under 1.8 V at VIN 2.2 V)} 1240 -225 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP1
W=1.6
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 -100 -60 -100 {lab=x0}
C {lab_pin.sym} -60 -100 0 0 {name=l79 sig_type=std_logic lab=x0}
N 20 -130 20 -160 {lab=vh}
C {lab_pin.sym} 20 -160 3 0 {name=l80 sig_type=std_logic lab=vh}
N 20 -70 20 -40 {lab=xb0}
C {lab_pin.sym} 20 -40 1 0 {name=l81 sig_type=std_logic lab=xb0}
N 20 -100 80 -100 {lab=vh}
C {lab_pin.sym} 80 -100 2 0 {name=l82 sig_type=std_logic lab=vh}
T {cross-coupled pull-ups} -60 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -100 0 0 {name=MP2
W=1.6
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 240 -100 200 -100 {lab=xb0}
C {lab_pin.sym} 200 -100 0 0 {name=l83 sig_type=std_logic lab=xb0}
N 280 -130 280 -160 {lab=vh}
C {lab_pin.sym} 280 -160 3 0 {name=l84 sig_type=std_logic lab=vh}
N 280 -70 280 -40 {lab=x0}
C {lab_pin.sym} 280 -40 1 0 {name=l85 sig_type=std_logic lab=x0}
N 280 -100 340 -100 {lab=vh}
C {lab_pin.sym} 340 -100 2 0 {name=l86 sig_type=std_logic lab=vh}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -100 0 0 {name=MB1P
W=3.0
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 500 -100 460 -100 {lab=x0}
C {lab_pin.sym} 460 -100 0 0 {name=l87 sig_type=std_logic lab=x0}
N 540 -130 540 -160 {lab=vh}
C {lab_pin.sym} 540 -160 3 0 {name=l88 sig_type=std_logic lab=vh}
N 540 -70 540 -40 {lab=onb}
C {lab_pin.sym} 540 -40 1 0 {name=l89 sig_type=std_logic lab=onb}
N 540 -100 600 -100 {lab=vh}
C {lab_pin.sym} 600 -100 2 0 {name=l90 sig_type=std_logic lab=vh}
T {onb = not x0} 460 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -100 0 0 {name=MB1N
W=2.4
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 760 -100 720 -100 {lab=x0}
C {lab_pin.sym} 720 -100 0 0 {name=l91 sig_type=std_logic lab=x0}
N 800 -130 800 -160 {lab=onb}
C {lab_pin.sym} 800 -160 3 0 {name=l92 sig_type=std_logic lab=onb}
N 800 -70 800 -40 {lab=vss}
C {lab_pin.sym} 800 -40 1 0 {name=l93 sig_type=std_logic lab=vss}
N 800 -100 860 -100 {lab=vss}
C {lab_pin.sym} 860 -100 2 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -100 0 0 {name=MB3P
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1020 -100 980 -100 {lab=xb0}
C {lab_pin.sym} 980 -100 0 0 {name=l95 sig_type=std_logic lab=xb0}
N 1060 -130 1060 -160 {lab=vh}
C {lab_pin.sym} 1060 -160 3 0 {name=l96 sig_type=std_logic lab=vh}
N 1060 -70 1060 -40 {lab=offb}
C {lab_pin.sym} 1060 -40 1 0 {name=l97 sig_type=std_logic lab=offb}
N 1060 -100 1120 -100 {lab=vh}
C {lab_pin.sym} 1120 -100 2 0 {name=l98 sig_type=std_logic lab=vh}
T {offb = not xb0} 980 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -100 0 0 {name=MB3N
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1280 -100 1240 -100 {lab=xb0}
C {lab_pin.sym} 1240 -100 0 0 {name=l99 sig_type=std_logic lab=xb0}
N 1320 -130 1320 -160 {lab=offb}
C {lab_pin.sym} 1320 -160 3 0 {name=l100 sig_type=std_logic lab=offb}
N 1320 -70 1320 -40 {lab=vss}
C {lab_pin.sym} 1320 -40 1 0 {name=l101 sig_type=std_logic lab=vss}
N 1320 -100 1380 -100 {lab=vss}
C {lab_pin.sym} 1380 -100 2 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MB4P
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -20 100 -60 100 {lab=onb}
C {lab_pin.sym} -60 100 0 0 {name=l103 sig_type=std_logic lab=onb}
N 20 70 20 40 {lab=vh}
C {lab_pin.sym} 20 40 3 0 {name=l104 sig_type=std_logic lab=vh}
N 20 130 20 160 {lab=x0d}
C {lab_pin.sym} 20 160 1 0 {name=l105 sig_type=std_logic lab=x0d}
N 20 100 80 100 {lab=vh}
C {lab_pin.sym} 80 100 2 0 {name=l106 sig_type=std_logic lab=vh}
T {x0d, xb0d: x0 and xb0 two stages later, for the refresh switches} -60 175 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 100 0 0 {name=MB4N
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 240 100 200 100 {lab=onb}
C {lab_pin.sym} 200 100 0 0 {name=l107 sig_type=std_logic lab=onb}
N 280 70 280 40 {lab=x0d}
C {lab_pin.sym} 280 40 3 0 {name=l108 sig_type=std_logic lab=x0d}
N 280 130 280 160 {lab=vss}
C {lab_pin.sym} 280 160 1 0 {name=l109 sig_type=std_logic lab=vss}
N 280 100 340 100 {lab=vss}
C {lab_pin.sym} 340 100 2 0 {name=l110 sig_type=std_logic lab=vss}
T {(x0 and xb0 then drive only the gate path)} 200 175 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 100 0 0 {name=MB5P
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 500 100 460 100 {lab=offb}
C {lab_pin.sym} 460 100 0 0 {name=l111 sig_type=std_logic lab=offb}
N 540 70 540 40 {lab=vh}
C {lab_pin.sym} 540 40 3 0 {name=l112 sig_type=std_logic lab=vh}
N 540 130 540 160 {lab=xb0d}
C {lab_pin.sym} 540 160 1 0 {name=l113 sig_type=std_logic lab=xb0d}
N 540 100 600 100 {lab=vh}
C {lab_pin.sym} 600 100 2 0 {name=l114 sig_type=std_logic lab=vh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 100 0 0 {name=MB5N
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 760 100 720 100 {lab=offb}
C {lab_pin.sym} 720 100 0 0 {name=l115 sig_type=std_logic lab=offb}
N 800 70 800 40 {lab=xb0d}
C {lab_pin.sym} 800 40 3 0 {name=l116 sig_type=std_logic lab=xb0d}
N 800 130 800 160 {lab=vss}
C {lab_pin.sym} 800 160 1 0 {name=l117 sig_type=std_logic lab=vss}
N 800 100 860 100 {lab=vss}
C {lab_pin.sym} 860 100 2 0 {name=l118 sig_type=std_logic lab=vss}
