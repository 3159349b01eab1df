v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wcomp_latch: one clocked comparator (StrongARM latch, NOR SR latch, output inverter)} 0 -1000 0 0 0.5 0.5 {}
T {out = 1 when V(inp) > V(inn), sampled on the rising edge of clk and held while clk is low.
clk low: MR1-MR4 precharge outn, outp, x, y to vdd; the SR latch holds (sn = rn = 0).
clk high: tail MT on; the side with the higher gate (MA inp / MB inn) pulls its node down first,
the cross-coupled LVT pair (MLN1/2, MLP1/2) regenerates: inp > inn gives outn = 0, outp = 1.} 0 -940 0 0 0.3 0.3 {}
C {ipin.sym} -500 -700 0 0 {name=p1 lab=inp}
N -500 -700 -440 -700 {lab=inp}
C {lab_pin.sym} -440 -700 2 0 {name=l1 sig_type=std_logic lab=inp}
C {ipin.sym} -500 -660 0 0 {name=p2 lab=inn}
N -500 -660 -440 -660 {lab=inn}
C {lab_pin.sym} -440 -660 2 0 {name=l2 sig_type=std_logic lab=inn}
C {ipin.sym} -500 -620 0 0 {name=p3 lab=clk}
N -500 -620 -440 -620 {lab=clk}
C {lab_pin.sym} -440 -620 2 0 {name=l3 sig_type=std_logic lab=clk}
C {opin.sym} -500 -580 2 0 {name=p4 lab=out}
N -500 -580 -440 -580 {lab=out}
C {lab_pin.sym} -440 -580 2 0 {name=l4 sig_type=std_logic lab=out}
C {iopin.sym} -500 -540 2 0 {name=p5 lab=vdd}
N -500 -540 -440 -540 {lab=vdd}
C {lab_pin.sym} -440 -540 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {iopin.sym} -500 -500 2 0 {name=p6 lab=vss}
N -500 -500 -440 -500 {lab=vss}
C {lab_pin.sym} -440 -500 2 0 {name=l6 sig_type=std_logic lab=vss}
T {StrongARM latch} 0 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=MR1
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 80 -600 20 -600 {lab=clk}
C {lab_pin.sym} 20 -600 0 0 {name=l7 sig_type=std_logic lab=clk}
N 120 -630 120 -690 {lab=vdd}
C {lab_pin.sym} 120 -690 3 0 {name=l8 sig_type=std_logic lab=vdd}
N 120 -570 120 -510 {lab=outn}
C {lab_pin.sym} 120 -510 1 0 {name=l9 sig_type=std_logic lab=outn}
N 120 -600 180 -600 {lab=vdd}
C {lab_pin.sym} 180 -600 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MLP1
W=1.5
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 380 -600 320 -600 {lab=outp}
C {lab_pin.sym} 320 -600 0 0 {name=l11 sig_type=std_logic lab=outp}
N 420 -630 420 -690 {lab=vdd}
C {lab_pin.sym} 420 -690 3 0 {name=l12 sig_type=std_logic lab=vdd}
N 420 -570 420 -510 {lab=outn}
C {lab_pin.sym} 420 -510 1 0 {name=l13 sig_type=std_logic lab=outn}
N 420 -600 480 -600 {lab=vdd}
C {lab_pin.sym} 480 -600 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -600 0 0 {name=MLP2
W=1.5
L=1
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 680 -600 620 -600 {lab=outn}
C {lab_pin.sym} 620 -600 0 0 {name=l15 sig_type=std_logic lab=outn}
N 720 -630 720 -690 {lab=vdd}
C {lab_pin.sym} 720 -690 3 0 {name=l16 sig_type=std_logic lab=vdd}
N 720 -570 720 -510 {lab=outp}
C {lab_pin.sym} 720 -510 1 0 {name=l17 sig_type=std_logic lab=outp}
N 720 -600 780 -600 {lab=vdd}
C {lab_pin.sym} 780 -600 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MR2
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 980 -600 920 -600 {lab=clk}
C {lab_pin.sym} 920 -600 0 0 {name=l19 sig_type=std_logic lab=clk}
N 1020 -630 1020 -690 {lab=vdd}
C {lab_pin.sym} 1020 -690 3 0 {name=l20 sig_type=std_logic lab=vdd}
N 1020 -570 1020 -510 {lab=outp}
C {lab_pin.sym} 1020 -510 1 0 {name=l21 sig_type=std_logic lab=outp}
N 1020 -600 1080 -600 {lab=vdd}
C {lab_pin.sym} 1080 -600 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=MLN1
W=2.5
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 380 -300 320 -300 {lab=outp}
C {lab_pin.sym} 320 -300 0 0 {name=l23 sig_type=std_logic lab=outp}
N 420 -330 420 -390 {lab=outn}
C {lab_pin.sym} 420 -390 3 0 {name=l24 sig_type=std_logic lab=outn}
N 420 -270 420 -210 {lab=x}
C {lab_pin.sym} 420 -210 1 0 {name=l25 sig_type=std_logic lab=x}
N 420 -300 480 -300 {lab=vss}
C {lab_pin.sym} 480 -300 2 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=MLN2
W=2.5
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 680 -300 620 -300 {lab=outn}
C {lab_pin.sym} 620 -300 0 0 {name=l27 sig_type=std_logic lab=outn}
N 720 -330 720 -390 {lab=outp}
C {lab_pin.sym} 720 -390 3 0 {name=l28 sig_type=std_logic lab=outp}
N 720 -270 720 -210 {lab=y}
C {lab_pin.sym} 720 -210 1 0 {name=l29 sig_type=std_logic lab=y}
N 720 -300 780 -300 {lab=vss}
C {lab_pin.sym} 780 -300 2 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MR3
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 80 -300 20 -300 {lab=clk}
C {lab_pin.sym} 20 -300 0 0 {name=l31 sig_type=std_logic lab=clk}
N 120 -330 120 -390 {lab=vdd}
C {lab_pin.sym} 120 -390 3 0 {name=l32 sig_type=std_logic lab=vdd}
N 120 -270 120 -210 {lab=x}
C {lab_pin.sym} 120 -210 1 0 {name=l33 sig_type=std_logic lab=x}
N 120 -300 180 -300 {lab=vdd}
C {lab_pin.sym} 180 -300 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MR4
W=0.5
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 980 -300 920 -300 {lab=clk}
C {lab_pin.sym} 920 -300 0 0 {name=l35 sig_type=std_logic lab=clk}
N 1020 -330 1020 -390 {lab=vdd}
C {lab_pin.sym} 1020 -390 3 0 {name=l36 sig_type=std_logic lab=vdd}
N 1020 -270 1020 -210 {lab=y}
C {lab_pin.sym} 1020 -210 1 0 {name=l37 sig_type=std_logic lab=y}
N 1020 -300 1080 -300 {lab=vdd}
C {lab_pin.sym} 1080 -300 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {input pair: 4 units a side, 4 dummy units (all terminals on vss)} 100 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MA[3:0]
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 0 320 0 {lab=inp}
C {lab_pin.sym} 320 0 0 0 {name=l39 sig_type=std_logic lab=inp}
N 420 -30 420 -90 {lab=x}
C {lab_pin.sym} 420 -90 3 0 {name=l40 sig_type=std_logic lab=x}
N 420 30 420 90 {lab=t}
C {lab_pin.sym} 420 90 1 0 {name=l41 sig_type=std_logic lab=t}
N 420 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MB[3:0]
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 680 0 620 0 {lab=inn}
C {lab_pin.sym} 620 0 0 0 {name=l43 sig_type=std_logic lab=inn}
N 720 -30 720 -90 {lab=y}
C {lab_pin.sym} 720 -90 3 0 {name=l44 sig_type=std_logic lab=y}
N 720 30 720 90 {lab=t}
C {lab_pin.sym} 720 90 1 0 {name=l45 sig_type=std_logic lab=t}
N 720 0 780 0 {lab=vss}
C {lab_pin.sym} 780 0 2 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MD[3:0]
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 980 0 920 0 {lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l47 sig_type=std_logic lab=vss}
N 1020 -30 1020 -90 {lab=vss}
C {lab_pin.sym} 1020 -90 3 0 {name=l48 sig_type=std_logic lab=vss}
N 1020 30 1020 90 {lab=vss}
C {lab_pin.sym} 1020 90 1 0 {name=l49 sig_type=std_logic lab=vss}
N 1020 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 2 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 300 0 0 {name=MT
W=0.5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 530 300 470 300 {lab=clk}
C {lab_pin.sym} 470 300 0 0 {name=l51 sig_type=std_logic lab=clk}
N 570 270 570 210 {lab=t}
C {lab_pin.sym} 570 210 3 0 {name=l52 sig_type=std_logic lab=t}
N 570 330 570 390 {lab=vss}
C {lab_pin.sym} 570 390 1 0 {name=l53 sig_type=std_logic lab=vss}
N 570 300 630 300 {lab=vss}
C {lab_pin.sym} 630 300 2 0 {name=l54 sig_type=std_logic lab=vss}
T {tail} 600 230 0 0 0.3 0.3 {}
T {NOR SR latch: set sn = NOT outn, reset rn = NOT outp; q = NOR(rn, qb), qb = NOR(sn, q)} 1400 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MI1P
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1380 -600 1320 -600 {lab=outn}
C {lab_pin.sym} 1320 -600 0 0 {name=l55 sig_type=std_logic lab=outn}
N 1420 -630 1420 -690 {lab=vdd}
C {lab_pin.sym} 1420 -690 3 0 {name=l56 sig_type=std_logic lab=vdd}
N 1420 -570 1420 -510 {lab=sn}
C {lab_pin.sym} 1420 -510 1 0 {name=l57 sig_type=std_logic lab=sn}
N 1420 -600 1480 -600 {lab=vdd}
C {lab_pin.sym} 1480 -600 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MI1N
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1380 -300 1320 -300 {lab=outn}
C {lab_pin.sym} 1320 -300 0 0 {name=l59 sig_type=std_logic lab=outn}
N 1420 -330 1420 -390 {lab=sn}
C {lab_pin.sym} 1420 -390 3 0 {name=l60 sig_type=std_logic lab=sn}
N 1420 -270 1420 -210 {lab=vss}
C {lab_pin.sym} 1420 -210 1 0 {name=l61 sig_type=std_logic lab=vss}
N 1420 -300 1480 -300 {lab=vss}
C {lab_pin.sym} 1480 -300 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=MI2P
W=0.84
L=0.25
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1680 -600 1620 -600 {lab=outp}
C {lab_pin.sym} 1620 -600 0 0 {name=l63 sig_type=std_logic lab=outp}
N 1720 -630 1720 -690 {lab=vdd}
C {lab_pin.sym} 1720 -690 3 0 {name=l64 sig_type=std_logic lab=vdd}
N 1720 -570 1720 -510 {lab=rn}
C {lab_pin.sym} 1720 -510 1 0 {name=l65 sig_type=std_logic lab=rn}
N 1720 -600 1780 -600 {lab=vdd}
C {lab_pin.sym} 1780 -600 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MI2N
W=0.42
L=0.25
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1680 -300 1620 -300 {lab=outp}
C {lab_pin.sym} 1620 -300 0 0 {name=l67 sig_type=std_logic lab=outp}
N 1720 -330 1720 -390 {lab=rn}
C {lab_pin.sym} 1720 -390 3 0 {name=l68 sig_type=std_logic lab=rn}
N 1720 -270 1720 -210 {lab=vss}
C {lab_pin.sym} 1720 -210 1 0 {name=l69 sig_type=std_logic lab=vss}
N 1720 -300 1780 -300 {lab=vss}
C {lab_pin.sym} 1780 -300 2 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MQA1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1980 -600 1920 -600 {lab=rn}
C {lab_pin.sym} 1920 -600 0 0 {name=l71 sig_type=std_logic lab=rn}
N 2020 -630 2020 -690 {lab=vdd}
C {lab_pin.sym} 2020 -690 3 0 {name=l72 sig_type=std_logic lab=vdd}
N 2020 -570 2020 -510 {lab=a1}
C {lab_pin.sym} 2020 -510 1 0 {name=l73 sig_type=std_logic lab=a1}
N 2020 -600 2080 -600 {lab=vdd}
C {lab_pin.sym} 2080 -600 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MQA2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1980 -300 1920 -300 {lab=qb}
C {lab_pin.sym} 1920 -300 0 0 {name=l75 sig_type=std_logic lab=qb}
N 2020 -330 2020 -390 {lab=a1}
C {lab_pin.sym} 2020 -390 3 0 {name=l76 sig_type=std_logic lab=a1}
N 2020 -270 2020 -210 {lab=q}
C {lab_pin.sym} 2020 -210 1 0 {name=l77 sig_type=std_logic lab=q}
N 2020 -300 2080 -300 {lab=vdd}
C {lab_pin.sym} 2080 -300 2 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MQA3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1980 0 1920 0 {lab=rn}
C {lab_pin.sym} 1920 0 0 0 {name=l79 sig_type=std_logic lab=rn}
N 2020 -30 2020 -90 {lab=q}
C {lab_pin.sym} 2020 -90 3 0 {name=l80 sig_type=std_logic lab=q}
N 2020 30 2020 90 {lab=vss}
C {lab_pin.sym} 2020 90 1 0 {name=l81 sig_type=std_logic lab=vss}
N 2020 0 2080 0 {lab=vss}
C {lab_pin.sym} 2080 0 2 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MQA4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1980 300 1920 300 {lab=qb}
C {lab_pin.sym} 1920 300 0 0 {name=l83 sig_type=std_logic lab=qb}
N 2020 270 2020 210 {lab=q}
C {lab_pin.sym} 2020 210 3 0 {name=l84 sig_type=std_logic lab=q}
N 2020 330 2020 390 {lab=vss}
C {lab_pin.sym} 2020 390 1 0 {name=l85 sig_type=std_logic lab=vss}
N 2020 300 2080 300 {lab=vss}
C {lab_pin.sym} 2080 300 2 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=MQB1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2280 -600 2220 -600 {lab=sn}
C {lab_pin.sym} 2220 -600 0 0 {name=l87 sig_type=std_logic lab=sn}
N 2320 -630 2320 -690 {lab=vdd}
C {lab_pin.sym} 2320 -690 3 0 {name=l88 sig_type=std_logic lab=vdd}
N 2320 -570 2320 -510 {lab=b1}
C {lab_pin.sym} 2320 -510 1 0 {name=l89 sig_type=std_logic lab=b1}
N 2320 -600 2380 -600 {lab=vdd}
C {lab_pin.sym} 2380 -600 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=MQB2
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2280 -300 2220 -300 {lab=q}
C {lab_pin.sym} 2220 -300 0 0 {name=l91 sig_type=std_logic lab=q}
N 2320 -330 2320 -390 {lab=b1}
C {lab_pin.sym} 2320 -390 3 0 {name=l92 sig_type=std_logic lab=b1}
N 2320 -270 2320 -210 {lab=qb}
C {lab_pin.sym} 2320 -210 1 0 {name=l93 sig_type=std_logic lab=qb}
N 2320 -300 2380 -300 {lab=vdd}
C {lab_pin.sym} 2380 -300 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MQB3
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2280 0 2220 0 {lab=sn}
C {lab_pin.sym} 2220 0 0 0 {name=l95 sig_type=std_logic lab=sn}
N 2320 -30 2320 -90 {lab=qb}
C {lab_pin.sym} 2320 -90 3 0 {name=l96 sig_type=std_logic lab=qb}
N 2320 30 2320 90 {lab=vss}
C {lab_pin.sym} 2320 90 1 0 {name=l97 sig_type=std_logic lab=vss}
N 2320 0 2380 0 {lab=vss}
C {lab_pin.sym} 2380 0 2 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MQB4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2280 300 2220 300 {lab=q}
C {lab_pin.sym} 2220 300 0 0 {name=l99 sig_type=std_logic lab=q}
N 2320 270 2320 210 {lab=qb}
C {lab_pin.sym} 2320 210 3 0 {name=l100 sig_type=std_logic lab=qb}
N 2320 330 2320 390 {lab=vss}
C {lab_pin.sym} 2320 390 1 0 {name=l101 sig_type=std_logic lab=vss}
N 2320 300 2380 300 {lab=vss}
C {lab_pin.sym} 2380 300 2 0 {name=l102 sig_type=std_logic lab=vss}
T {output inverter: out = NOT qb} 2600 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2650 -600 0 0 {name=MOP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2630 -600 2570 -600 {lab=qb}
C {lab_pin.sym} 2570 -600 0 0 {name=l103 sig_type=std_logic lab=qb}
N 2670 -630 2670 -690 {lab=vdd}
C {lab_pin.sym} 2670 -690 3 0 {name=l104 sig_type=std_logic lab=vdd}
N 2670 -570 2670 -510 {lab=out}
C {lab_pin.sym} 2670 -510 1 0 {name=l105 sig_type=std_logic lab=out}
N 2670 -600 2730 -600 {lab=vdd}
C {lab_pin.sym} 2730 -600 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -300 0 0 {name=MON
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2630 -300 2570 -300 {lab=qb}
C {lab_pin.sym} 2570 -300 0 0 {name=l107 sig_type=std_logic lab=qb}
N 2670 -330 2670 -390 {lab=out}
C {lab_pin.sym} 2670 -390 3 0 {name=l108 sig_type=std_logic lab=out}
N 2670 -270 2670 -210 {lab=vss}
C {lab_pin.sym} 2670 -210 1 0 {name=l109 sig_type=std_logic lab=vss}
N 2670 -300 2730 -300 {lab=vss}
C {lab_pin.sym} 2730 -300 2 0 {name=l110 sig_type=std_logic lab=vss}
