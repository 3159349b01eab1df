v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rsc_stage: one stage of one unit of the recursive SC converter (stages 1 and 2: T top rail, B bottom rail, M output)} -600 -1000 0 0 0.3 0.3 {}
T {Two flying caps c1 (c1t/c1b) and c2 (c2t/c2b), nine switch positions (blocks/rsc/topology.py CELL_SWITCHES; single or back to back as nested size's stress table), the non-overlap generator and mode decoder rsc_noc.} -600 -960 0 0 0.22 0.22 {}
T {Each switch's drain is pin a, its source (body) pin b: the terminal that is lower while the position is off (m2b and x have it on their first node). Bottom plates (met3) on c1b and c2b.} -600 -940 0 0 0.22 0.22 {}
T {Modes: m31 high 3:1, m32 high 3:2, both low 2:1 (one-hot). vh, vrep from drive_rail; vin the LS cascode bias (the converter's VIN).} -600 -920 0 0 0.22 0.22 {}
C {iopin.sym} -560 -600 0 0 {name=p1 lab=T}
N -560 -600 -500 -600 {lab=T}
C {lab_pin.sym} -500 -600 2 0 {name=l1 sig_type=std_logic lab=T}
C {iopin.sym} -560 -560 0 0 {name=p2 lab=B}
N -560 -560 -500 -560 {lab=B}
C {lab_pin.sym} -500 -560 2 0 {name=l2 sig_type=std_logic lab=B}
C {iopin.sym} -560 -520 0 0 {name=p3 lab=M}
N -560 -520 -500 -520 {lab=M}
C {lab_pin.sym} -500 -520 2 0 {name=l3 sig_type=std_logic lab=M}
C {ipin.sym} -560 -480 0 0 {name=p4 lab=clk}
N -560 -480 -500 -480 {lab=clk}
C {lab_pin.sym} -500 -480 2 0 {name=l4 sig_type=std_logic lab=clk}
C {ipin.sym} -560 -440 0 0 {name=p5 lab=m31}
N -560 -440 -500 -440 {lab=m31}
C {lab_pin.sym} -500 -440 2 0 {name=l5 sig_type=std_logic lab=m31}
C {ipin.sym} -560 -400 0 0 {name=p6 lab=m32}
N -560 -400 -500 -400 {lab=m32}
C {lab_pin.sym} -500 -400 2 0 {name=l6 sig_type=std_logic lab=m32}
C {iopin.sym} -560 -360 0 0 {name=p7 lab=vdd_ctl}
N -560 -360 -500 -360 {lab=vdd_ctl}
C {lab_pin.sym} -500 -360 2 0 {name=l7 sig_type=std_logic lab=vdd_ctl}
C {iopin.sym} -560 -320 0 0 {name=p8 lab=vss}
N -560 -320 -500 -320 {lab=vss}
C {lab_pin.sym} -500 -320 2 0 {name=l8 sig_type=std_logic lab=vss}
C {iopin.sym} -560 -280 0 0 {name=p9 lab=vh}
N -560 -280 -500 -280 {lab=vh}
C {lab_pin.sym} -500 -280 2 0 {name=l9 sig_type=std_logic lab=vh}
C {ipin.sym} -560 -240 0 0 {name=p10 lab=vrep}
N -560 -240 -500 -240 {lab=vrep}
C {lab_pin.sym} -500 -240 2 0 {name=l10 sig_type=std_logic lab=vrep}
C {iopin.sym} -560 -200 0 0 {name=p11 lab=vin}
N -560 -200 -500 -200 {lab=vin}
C {lab_pin.sym} -500 -200 2 0 {name=l11 sig_type=std_logic lab=vin}
C {prims/switch/switch_single.sym} -100 -450 0 0 {name=x_t1}
N -220 -510 -260 -510 {lab=T}
C {lab_pin.sym} -260 -510 0 0 {name=l12 sig_type=std_logic lab=T}
N -220 -470 -260 -470 {lab=c1t}
C {lab_pin.sym} -260 -470 0 0 {name=l13 sig_type=std_logic lab=c1t}
N -220 -430 -260 -430 {lab=en_t1}
C {lab_pin.sym} -260 -430 0 0 {name=l14 sig_type=std_logic lab=en_t1}
N -220 -390 -260 -390 {lab=vdd_ctl}
C {lab_pin.sym} -260 -390 0 0 {name=l15 sig_type=std_logic lab=vdd_ctl}
N 20 -510 60 -510 {lab=vss}
C {lab_pin.sym} 60 -510 2 0 {name=l16 sig_type=std_logic lab=vss}
N 20 -470 60 -470 {lab=vh}
C {lab_pin.sym} 60 -470 2 0 {name=l17 sig_type=std_logic lab=vh}
N 20 -430 60 -430 {lab=vrep}
C {lab_pin.sym} 60 -430 2 0 {name=l18 sig_type=std_logic lab=vrep}
N 20 -390 60 -390 {lab=vin}
C {lab_pin.sym} 60 -390 2 0 {name=l19 sig_type=std_logic lab=vin}
C {prims/switch/switch_single.sym} 300 -450 0 0 {name=x_t2}
N 180 -510 140 -510 {lab=T}
C {lab_pin.sym} 140 -510 0 0 {name=l20 sig_type=std_logic lab=T}
N 180 -470 140 -470 {lab=c2t}
C {lab_pin.sym} 140 -470 0 0 {name=l21 sig_type=std_logic lab=c2t}
N 180 -430 140 -430 {lab=en_t2}
C {lab_pin.sym} 140 -430 0 0 {name=l22 sig_type=std_logic lab=en_t2}
N 180 -390 140 -390 {lab=vdd_ctl}
C {lab_pin.sym} 140 -390 0 0 {name=l23 sig_type=std_logic lab=vdd_ctl}
N 420 -510 460 -510 {lab=vss}
C {lab_pin.sym} 460 -510 2 0 {name=l24 sig_type=std_logic lab=vss}
N 420 -470 460 -470 {lab=vh}
C {lab_pin.sym} 460 -470 2 0 {name=l25 sig_type=std_logic lab=vh}
N 420 -430 460 -430 {lab=vrep}
C {lab_pin.sym} 460 -430 2 0 {name=l26 sig_type=std_logic lab=vrep}
N 420 -390 460 -390 {lab=vin}
C {lab_pin.sym} 460 -390 2 0 {name=l27 sig_type=std_logic lab=vin}
C {prims/switch/switch_single.sym} 700 -450 0 0 {name=x_m1t}
N 580 -510 540 -510 {lab=c1t}
C {lab_pin.sym} 540 -510 0 0 {name=l28 sig_type=std_logic lab=c1t}
N 580 -470 540 -470 {lab=M}
C {lab_pin.sym} 540 -470 0 0 {name=l29 sig_type=std_logic lab=M}
N 580 -430 540 -430 {lab=en_m1t}
C {lab_pin.sym} 540 -430 0 0 {name=l30 sig_type=std_logic lab=en_m1t}
N 580 -390 540 -390 {lab=vdd_ctl}
C {lab_pin.sym} 540 -390 0 0 {name=l31 sig_type=std_logic lab=vdd_ctl}
N 820 -510 860 -510 {lab=vss}
C {lab_pin.sym} 860 -510 2 0 {name=l32 sig_type=std_logic lab=vss}
N 820 -470 860 -470 {lab=vh}
C {lab_pin.sym} 860 -470 2 0 {name=l33 sig_type=std_logic lab=vh}
N 820 -430 860 -430 {lab=vrep}
C {lab_pin.sym} 860 -430 2 0 {name=l34 sig_type=std_logic lab=vrep}
N 820 -390 860 -390 {lab=vin}
C {lab_pin.sym} 860 -390 2 0 {name=l35 sig_type=std_logic lab=vin}
C {prims/switch/switch_b2b.sym} 1100 -450 0 0 {name=x_m2t}
N 980 -510 940 -510 {lab=c2t}
C {lab_pin.sym} 940 -510 0 0 {name=l36 sig_type=std_logic lab=c2t}
N 980 -470 940 -470 {lab=M}
C {lab_pin.sym} 940 -470 0 0 {name=l37 sig_type=std_logic lab=M}
N 980 -430 940 -430 {lab=en_m2t}
C {lab_pin.sym} 940 -430 0 0 {name=l38 sig_type=std_logic lab=en_m2t}
N 980 -390 940 -390 {lab=vdd_ctl}
C {lab_pin.sym} 940 -390 0 0 {name=l39 sig_type=std_logic lab=vdd_ctl}
N 1220 -510 1260 -510 {lab=vss}
C {lab_pin.sym} 1260 -510 2 0 {name=l40 sig_type=std_logic lab=vss}
N 1220 -470 1260 -470 {lab=vh}
C {lab_pin.sym} 1260 -470 2 0 {name=l41 sig_type=std_logic lab=vh}
N 1220 -430 1260 -430 {lab=vrep}
C {lab_pin.sym} 1260 -430 2 0 {name=l42 sig_type=std_logic lab=vrep}
N 1220 -390 1260 -390 {lab=vin}
C {lab_pin.sym} 1260 -390 2 0 {name=l43 sig_type=std_logic lab=vin}
C {prims/switch/switch_b2b.sym} 1500 -450 0 0 {name=x_m1b}
N 1380 -510 1340 -510 {lab=c1b}
C {lab_pin.sym} 1340 -510 0 0 {name=l44 sig_type=std_logic lab=c1b}
N 1380 -470 1340 -470 {lab=M}
C {lab_pin.sym} 1340 -470 0 0 {name=l45 sig_type=std_logic lab=M}
N 1380 -430 1340 -430 {lab=en_m1b}
C {lab_pin.sym} 1340 -430 0 0 {name=l46 sig_type=std_logic lab=en_m1b}
N 1380 -390 1340 -390 {lab=vdd_ctl}
C {lab_pin.sym} 1340 -390 0 0 {name=l47 sig_type=std_logic lab=vdd_ctl}
N 1620 -510 1660 -510 {lab=vss}
C {lab_pin.sym} 1660 -510 2 0 {name=l48 sig_type=std_logic lab=vss}
N 1620 -470 1660 -470 {lab=vh}
C {lab_pin.sym} 1660 -470 2 0 {name=l49 sig_type=std_logic lab=vh}
N 1620 -430 1660 -430 {lab=vrep}
C {lab_pin.sym} 1660 -430 2 0 {name=l50 sig_type=std_logic lab=vrep}
N 1620 -390 1660 -390 {lab=vin}
C {lab_pin.sym} 1660 -390 2 0 {name=l51 sig_type=std_logic lab=vin}
C {prims/switch/switch_single.sym} -100 50 0 0 {name=x_m2b}
N -220 -10 -260 -10 {lab=M}
C {lab_pin.sym} -260 -10 0 0 {name=l52 sig_type=std_logic lab=M}
N -220 30 -260 30 {lab=c2b}
C {lab_pin.sym} -260 30 0 0 {name=l53 sig_type=std_logic lab=c2b}
N -220 70 -260 70 {lab=en_m2b}
C {lab_pin.sym} -260 70 0 0 {name=l54 sig_type=std_logic lab=en_m2b}
N -220 110 -260 110 {lab=vdd_ctl}
C {lab_pin.sym} -260 110 0 0 {name=l55 sig_type=std_logic lab=vdd_ctl}
N 20 -10 60 -10 {lab=vss}
C {lab_pin.sym} 60 -10 2 0 {name=l56 sig_type=std_logic lab=vss}
N 20 30 60 30 {lab=vh}
C {lab_pin.sym} 60 30 2 0 {name=l57 sig_type=std_logic lab=vh}
N 20 70 60 70 {lab=vrep}
C {lab_pin.sym} 60 70 2 0 {name=l58 sig_type=std_logic lab=vrep}
N 20 110 60 110 {lab=vin}
C {lab_pin.sym} 60 110 2 0 {name=l59 sig_type=std_logic lab=vin}
C {prims/switch/switch_single.sym} 300 50 0 0 {name=x_b1}
N 180 -10 140 -10 {lab=c1b}
C {lab_pin.sym} 140 -10 0 0 {name=l60 sig_type=std_logic lab=c1b}
N 180 30 140 30 {lab=B}
C {lab_pin.sym} 140 30 0 0 {name=l61 sig_type=std_logic lab=B}
N 180 70 140 70 {lab=en_b1}
C {lab_pin.sym} 140 70 0 0 {name=l62 sig_type=std_logic lab=en_b1}
N 180 110 140 110 {lab=vdd_ctl}
C {lab_pin.sym} 140 110 0 0 {name=l63 sig_type=std_logic lab=vdd_ctl}
N 420 -10 460 -10 {lab=vss}
C {lab_pin.sym} 460 -10 2 0 {name=l64 sig_type=std_logic lab=vss}
N 420 30 460 30 {lab=vh}
C {lab_pin.sym} 460 30 2 0 {name=l65 sig_type=std_logic lab=vh}
N 420 70 460 70 {lab=vrep}
C {lab_pin.sym} 460 70 2 0 {name=l66 sig_type=std_logic lab=vrep}
N 420 110 460 110 {lab=vin}
C {lab_pin.sym} 460 110 2 0 {name=l67 sig_type=std_logic lab=vin}
C {prims/switch/switch_single.sym} 700 50 0 0 {name=x_b2}
N 580 -10 540 -10 {lab=c2b}
C {lab_pin.sym} 540 -10 0 0 {name=l68 sig_type=std_logic lab=c2b}
N 580 30 540 30 {lab=B}
C {lab_pin.sym} 540 30 0 0 {name=l69 sig_type=std_logic lab=B}
N 580 70 540 70 {lab=en_b2}
C {lab_pin.sym} 540 70 0 0 {name=l70 sig_type=std_logic lab=en_b2}
N 580 110 540 110 {lab=vdd_ctl}
C {lab_pin.sym} 540 110 0 0 {name=l71 sig_type=std_logic lab=vdd_ctl}
N 820 -10 860 -10 {lab=vss}
C {lab_pin.sym} 860 -10 2 0 {name=l72 sig_type=std_logic lab=vss}
N 820 30 860 30 {lab=vh}
C {lab_pin.sym} 860 30 2 0 {name=l73 sig_type=std_logic lab=vh}
N 820 70 860 70 {lab=vrep}
C {lab_pin.sym} 860 70 2 0 {name=l74 sig_type=std_logic lab=vrep}
N 820 110 860 110 {lab=vin}
C {lab_pin.sym} 860 110 2 0 {name=l75 sig_type=std_logic lab=vin}
C {prims/switch/switch_single.sym} 1100 50 0 0 {name=x_x}
N 980 -10 940 -10 {lab=c2t}
C {lab_pin.sym} 940 -10 0 0 {name=l76 sig_type=std_logic lab=c2t}
N 980 30 940 30 {lab=c1b}
C {lab_pin.sym} 940 30 0 0 {name=l77 sig_type=std_logic lab=c1b}
N 980 70 940 70 {lab=en_x}
C {lab_pin.sym} 940 70 0 0 {name=l78 sig_type=std_logic lab=en_x}
N 980 110 940 110 {lab=vdd_ctl}
C {lab_pin.sym} 940 110 0 0 {name=l79 sig_type=std_logic lab=vdd_ctl}
N 1220 -10 1260 -10 {lab=vss}
C {lab_pin.sym} 1260 -10 2 0 {name=l80 sig_type=std_logic lab=vss}
N 1220 30 1260 30 {lab=vh}
C {lab_pin.sym} 1260 30 2 0 {name=l81 sig_type=std_logic lab=vh}
N 1220 70 1260 70 {lab=vrep}
C {lab_pin.sym} 1260 70 2 0 {name=l82 sig_type=std_logic lab=vrep}
N 1220 110 1260 110 {lab=vin}
C {lab_pin.sym} 1260 110 2 0 {name=l83 sig_type=std_logic lab=vin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1700 70 1700 10 {lab=c1t}
C {lab_pin.sym} 1700 10 3 0 {name=l84 sig_type=std_logic lab=c1t}
N 1700 130 1700 190 {lab=c1b}
C {lab_pin.sym} 1700 190 1 0 {name=l85 sig_type=std_logic lab=c1b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
N 1900 70 1900 10 {lab=c2t}
C {lab_pin.sym} 1900 10 3 0 {name=l86 sig_type=std_logic lab=c2t}
N 1900 130 1900 190 {lab=c2b}
C {lab_pin.sym} 1900 190 1 0 {name=l87 sig_type=std_logic lab=c2b}
C {blocks/rsc_noc/rsc_noc.sym} 1800 -500 0 0 {name=x_noc}
N 1680 -660 1640 -660 {lab=clk}
C {lab_pin.sym} 1640 -660 0 0 {name=l88 sig_type=std_logic lab=clk}
N 1680 -620 1640 -620 {lab=m31}
C {lab_pin.sym} 1640 -620 0 0 {name=l89 sig_type=std_logic lab=m31}
N 1680 -580 1640 -580 {lab=m32}
C {lab_pin.sym} 1640 -580 0 0 {name=l90 sig_type=std_logic lab=m32}
N 1680 -540 1640 -540 {lab=vdd_ctl}
C {lab_pin.sym} 1640 -540 0 0 {name=l91 sig_type=std_logic lab=vdd_ctl}
N 1680 -500 1640 -500 {lab=vss}
C {lab_pin.sym} 1640 -500 0 0 {name=l92 sig_type=std_logic lab=vss}
N 1920 -680 1960 -680 {lab=en_t1}
C {lab_pin.sym} 1960 -680 2 0 {name=l93 sig_type=std_logic lab=en_t1}
N 1920 -660 1960 -660 {lab=en_t2}
C {lab_pin.sym} 1960 -660 2 0 {name=l94 sig_type=std_logic lab=en_t2}
N 1920 -640 1960 -640 {lab=en_m1t}
C {lab_pin.sym} 1960 -640 2 0 {name=l95 sig_type=std_logic lab=en_m1t}
N 1920 -620 1960 -620 {lab=en_m2t}
C {lab_pin.sym} 1960 -620 2 0 {name=l96 sig_type=std_logic lab=en_m2t}
N 1920 -600 1960 -600 {lab=en_m1b}
C {lab_pin.sym} 1960 -600 2 0 {name=l97 sig_type=std_logic lab=en_m1b}
N 1920 -580 1960 -580 {lab=en_m2b}
C {lab_pin.sym} 1960 -580 2 0 {name=l98 sig_type=std_logic lab=en_m2b}
N 1920 -560 1960 -560 {lab=en_b1}
C {lab_pin.sym} 1960 -560 2 0 {name=l99 sig_type=std_logic lab=en_b1}
N 1920 -540 1960 -540 {lab=en_b2}
C {lab_pin.sym} 1960 -540 2 0 {name=l100 sig_type=std_logic lab=en_b2}
N 1920 -520 1960 -520 {lab=en_x}
C {lab_pin.sym} 1960 -520 2 0 {name=l101 sig_type=std_logic lab=en_x}
