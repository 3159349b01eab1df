v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {drive_rail: the gate-drive rail VH = VIN + VOUT (cross-coupled doubler fed by VOUT's clock drivers) and the replica reference vrep} 0 -1500 0 0 0.5 0.5 {}
T {Pump (analysis.md Sec. 2-3): clk (0..vout, 20 MHz) is split into two complementary drives x and y
(x = 3 inversions, y = 2, so their edges land together) and buffered onto the bottom plates b1, b2 of
the pump caps C1, C2 (5 MiM units each, c1 bottom plate on the driven node). MN1/MN2 (cross-coupled,
body on vin in an isolated p-well whose deep n-well ring is tied to vh) refill t1/t2 from vin while
their plate is low; MP1/MP2 (low-VT, cross-coupled, n-well on vh) pass t1/t2 to vh while it is high.
CH (8 units) holds vh against the drivers' load pulses. Every device sees at most about VOUT between
any two of its terminals (the SOA step of every bench holds it).
Reference: MR (nfet_01v8 0.84/16 as prims/switch/spec.toml's replica, the switches' own device, diode-connected) turns the bench's bias
current into vrep; RB (res_xhigh_po) takes it from the ibias pin; CR (1 unit) holds vrep.} 0 -1440 0 0 0.3 0.3 {}
C {iopin.sym} -500 -1200 2 0 {name=p1 lab=vin}
N -500 -1200 -440 -1200 {lab=vin}
C {lab_pin.sym} -440 -1200 2 0 {name=l1 sig_type=std_logic lab=vin}
C {iopin.sym} -500 -1160 2 0 {name=p2 lab=vout}
N -500 -1160 -440 -1160 {lab=vout}
C {lab_pin.sym} -440 -1160 2 0 {name=l2 sig_type=std_logic lab=vout}
C {iopin.sym} -500 -1120 2 0 {name=p3 lab=vss}
N -500 -1120 -440 -1120 {lab=vss}
C {lab_pin.sym} -440 -1120 2 0 {name=l3 sig_type=std_logic lab=vss}
C {ipin.sym} -500 -1080 0 0 {name=p4 lab=clk}
N -500 -1080 -440 -1080 {lab=clk}
C {lab_pin.sym} -440 -1080 2 0 {name=l4 sig_type=std_logic lab=clk}
C {iopin.sym} -500 -1040 2 0 {name=p5 lab=ibias}
N -500 -1040 -440 -1040 {lab=ibias}
C {lab_pin.sym} -440 -1040 2 0 {name=l5 sig_type=std_logic lab=ibias}
C {iopin.sym} -500 -1000 2 0 {name=p6 lab=vh}
N -500 -1000 -440 -1000 {lab=vh}
C {lab_pin.sym} -440 -1000 2 0 {name=l6 sig_type=std_logic lab=vh}
C {iopin.sym} -500 -960 2 0 {name=p7 lab=vrep}
N -500 -960 -440 -960 {lab=vrep}
C {lab_pin.sym} -440 -960 2 0 {name=l7 sig_type=std_logic lab=vrep}
T {clock split and plate drivers (from vout)} 0 -1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=MI0N
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 -500 20 -500 {lab=clk}
C {lab_pin.sym} 20 -500 0 0 {name=l8 sig_type=std_logic lab=clk}
N 120 -530 120 -590 {lab=c0}
C {lab_pin.sym} 120 -590 3 0 {name=l9 sig_type=std_logic lab=c0}
N 120 -470 120 -410 {lab=vss}
C {lab_pin.sym} 120 -410 1 0 {name=l10 sig_type=std_logic lab=vss}
N 120 -500 180 -500 {lab=vss}
C {lab_pin.sym} 180 -500 2 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MI0P
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 380 -800 320 -800 {lab=clk}
C {lab_pin.sym} 320 -800 0 0 {name=l12 sig_type=std_logic lab=clk}
N 420 -830 420 -890 {lab=vout}
C {lab_pin.sym} 420 -890 3 0 {name=l13 sig_type=std_logic lab=vout}
N 420 -770 420 -710 {lab=c0}
C {lab_pin.sym} 420 -710 1 0 {name=l14 sig_type=std_logic lab=c0}
N 420 -800 480 -800 {lab=vout}
C {lab_pin.sym} 480 -800 2 0 {name=l15 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MI1N
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 -500 320 -500 {lab=c0}
C {lab_pin.sym} 320 -500 0 0 {name=l16 sig_type=std_logic lab=c0}
N 420 -530 420 -590 {lab=c1}
C {lab_pin.sym} 420 -590 3 0 {name=l17 sig_type=std_logic lab=c1}
N 420 -470 420 -410 {lab=vss}
C {lab_pin.sym} 420 -410 1 0 {name=l18 sig_type=std_logic lab=vss}
N 420 -500 480 -500 {lab=vss}
C {lab_pin.sym} 480 -500 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MI1P
W=4
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 680 -800 620 -800 {lab=c0}
C {lab_pin.sym} 620 -800 0 0 {name=l20 sig_type=std_logic lab=c0}
N 720 -830 720 -890 {lab=vout}
C {lab_pin.sym} 720 -890 3 0 {name=l21 sig_type=std_logic lab=vout}
N 720 -770 720 -710 {lab=c1}
C {lab_pin.sym} 720 -710 1 0 {name=l22 sig_type=std_logic lab=c1}
N 720 -800 780 -800 {lab=vout}
C {lab_pin.sym} 780 -800 2 0 {name=l23 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MIXN
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 680 -500 620 -500 {lab=c1}
C {lab_pin.sym} 620 -500 0 0 {name=l24 sig_type=std_logic lab=c1}
N 720 -530 720 -590 {lab=x}
C {lab_pin.sym} 720 -590 3 0 {name=l25 sig_type=std_logic lab=x}
N 720 -470 720 -410 {lab=vss}
C {lab_pin.sym} 720 -410 1 0 {name=l26 sig_type=std_logic lab=vss}
N 720 -500 780 -500 {lab=vss}
C {lab_pin.sym} 780 -500 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MIXP
W=8
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 980 -800 920 -800 {lab=c1}
C {lab_pin.sym} 920 -800 0 0 {name=l28 sig_type=std_logic lab=c1}
N 1020 -830 1020 -890 {lab=vout}
C {lab_pin.sym} 1020 -890 3 0 {name=l29 sig_type=std_logic lab=vout}
N 1020 -770 1020 -710 {lab=x}
C {lab_pin.sym} 1020 -710 1 0 {name=l30 sig_type=std_logic lab=x}
N 1020 -800 1080 -800 {lab=vout}
C {lab_pin.sym} 1080 -800 2 0 {name=l31 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MIYN
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 980 -500 920 -500 {lab=c0}
C {lab_pin.sym} 920 -500 0 0 {name=l32 sig_type=std_logic lab=c0}
N 1020 -530 1020 -590 {lab=y}
C {lab_pin.sym} 1020 -590 3 0 {name=l33 sig_type=std_logic lab=y}
N 1020 -470 1020 -410 {lab=vss}
C {lab_pin.sym} 1020 -410 1 0 {name=l34 sig_type=std_logic lab=vss}
N 1020 -500 1080 -500 {lab=vss}
C {lab_pin.sym} 1080 -500 2 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=MIYP
W=8
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1280 -800 1220 -800 {lab=c0}
C {lab_pin.sym} 1220 -800 0 0 {name=l36 sig_type=std_logic lab=c0}
N 1320 -830 1320 -890 {lab=vout}
C {lab_pin.sym} 1320 -890 3 0 {name=l37 sig_type=std_logic lab=vout}
N 1320 -770 1320 -710 {lab=y}
C {lab_pin.sym} 1320 -710 1 0 {name=l38 sig_type=std_logic lab=y}
N 1320 -800 1380 -800 {lab=vout}
C {lab_pin.sym} 1380 -800 2 0 {name=l39 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -500 0 0 {name=MD1N
W=15
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1280 -500 1220 -500 {lab=y}
C {lab_pin.sym} 1220 -500 0 0 {name=l40 sig_type=std_logic lab=y}
N 1320 -530 1320 -590 {lab=b1}
C {lab_pin.sym} 1320 -590 3 0 {name=l41 sig_type=std_logic lab=b1}
N 1320 -470 1320 -410 {lab=vss}
C {lab_pin.sym} 1320 -410 1 0 {name=l42 sig_type=std_logic lab=vss}
N 1320 -500 1380 -500 {lab=vss}
C {lab_pin.sym} 1380 -500 2 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=MD1P
W=45
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1580 -800 1520 -800 {lab=y}
C {lab_pin.sym} 1520 -800 0 0 {name=l44 sig_type=std_logic lab=y}
N 1620 -830 1620 -890 {lab=vout}
C {lab_pin.sym} 1620 -890 3 0 {name=l45 sig_type=std_logic lab=vout}
N 1620 -770 1620 -710 {lab=b1}
C {lab_pin.sym} 1620 -710 1 0 {name=l46 sig_type=std_logic lab=b1}
N 1620 -800 1680 -800 {lab=vout}
C {lab_pin.sym} 1680 -800 2 0 {name=l47 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=MD2N
W=15
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1580 -500 1520 -500 {lab=x}
C {lab_pin.sym} 1520 -500 0 0 {name=l48 sig_type=std_logic lab=x}
N 1620 -530 1620 -590 {lab=b2}
C {lab_pin.sym} 1620 -590 3 0 {name=l49 sig_type=std_logic lab=b2}
N 1620 -470 1620 -410 {lab=vss}
C {lab_pin.sym} 1620 -410 1 0 {name=l50 sig_type=std_logic lab=vss}
N 1620 -500 1680 -500 {lab=vss}
C {lab_pin.sym} 1680 -500 2 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -800 0 0 {name=MD2P
W=45
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1880 -800 1820 -800 {lab=x}
C {lab_pin.sym} 1820 -800 0 0 {name=l52 sig_type=std_logic lab=x}
N 1920 -830 1920 -890 {lab=vout}
C {lab_pin.sym} 1920 -890 3 0 {name=l53 sig_type=std_logic lab=vout}
N 1920 -770 1920 -710 {lab=b2}
C {lab_pin.sym} 1920 -710 1 0 {name=l54 sig_type=std_logic lab=b2}
N 1920 -800 1980 -800 {lab=vout}
C {lab_pin.sym} 1980 -800 2 0 {name=l55 sig_type=std_logic lab=vout}
T {pump} 0 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MN1
W=3
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 -100 20 -100 {lab=t2}
C {lab_pin.sym} 20 -100 0 0 {name=l56 sig_type=std_logic lab=t2}
N 120 -130 120 -190 {lab=t1}
C {lab_pin.sym} 120 -190 3 0 {name=l57 sig_type=std_logic lab=t1}
N 120 -70 120 -10 {lab=vin}
C {lab_pin.sym} 120 -10 1 0 {name=l58 sig_type=std_logic lab=vin}
N 120 -100 180 -100 {lab=vin}
C {lab_pin.sym} 180 -100 2 0 {name=l59 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN2
W=3
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 380 -100 320 -100 {lab=t1}
C {lab_pin.sym} 320 -100 0 0 {name=l60 sig_type=std_logic lab=t1}
N 420 -130 420 -190 {lab=t2}
C {lab_pin.sym} 420 -190 3 0 {name=l61 sig_type=std_logic lab=t2}
N 420 -70 420 -10 {lab=vin}
C {lab_pin.sym} 420 -10 1 0 {name=l62 sig_type=std_logic lab=vin}
N 420 -100 480 -100 {lab=vin}
C {lab_pin.sym} 480 -100 2 0 {name=l63 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 0 {name=MP1
W=15
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 680 -100 620 -100 {lab=t2}
C {lab_pin.sym} 620 -100 0 0 {name=l64 sig_type=std_logic lab=t2}
N 720 -130 720 -190 {lab=t1}
C {lab_pin.sym} 720 -190 3 0 {name=l65 sig_type=std_logic lab=t1}
N 720 -70 720 -10 {lab=vh}
C {lab_pin.sym} 720 -10 1 0 {name=l66 sig_type=std_logic lab=vh}
N 720 -100 780 -100 {lab=vh}
C {lab_pin.sym} 780 -100 2 0 {name=l67 sig_type=std_logic lab=vh}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=MP2
W=15
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 980 -100 920 -100 {lab=t1}
C {lab_pin.sym} 920 -100 0 0 {name=l68 sig_type=std_logic lab=t1}
N 1020 -130 1020 -190 {lab=t2}
C {lab_pin.sym} 1020 -190 3 0 {name=l69 sig_type=std_logic lab=t2}
N 1020 -70 1020 -10 {lab=vh}
C {lab_pin.sym} 1020 -10 1 0 {name=l70 sig_type=std_logic lab=vh}
N 1020 -100 1080 -100 {lab=vh}
C {lab_pin.sym} 1080 -100 2 0 {name=l71 sig_type=std_logic lab=vh}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
N 1400 -130 1400 -190 {lab=t1}
C {lab_pin.sym} 1400 -190 3 0 {name=l72 sig_type=std_logic lab=t1}
N 1400 -70 1400 -10 {lab=b1}
C {lab_pin.sym} 1400 -10 1 0 {name=l73 sig_type=std_logic lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
N 1600 -130 1600 -190 {lab=t2}
C {lab_pin.sym} 1600 -190 3 0 {name=l74 sig_type=std_logic lab=t2}
N 1600 -70 1600 -10 {lab=b2}
C {lab_pin.sym} 1600 -10 1 0 {name=l75 sig_type=std_logic lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=CH model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
N 1800 -130 1800 -190 {lab=vh}
C {lab_pin.sym} 1800 -190 3 0 {name=l76 sig_type=std_logic lab=vh}
N 1800 -70 1800 -10 {lab=vss}
C {lab_pin.sym} 1800 -10 1 0 {name=l77 sig_type=std_logic lab=vss}
T {reference} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MR
W=0.84
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 80 300 20 300 {lab=vrep}
C {lab_pin.sym} 20 300 0 0 {name=l78 sig_type=std_logic lab=vrep}
N 120 270 120 210 {lab=vrep}
C {lab_pin.sym} 120 210 3 0 {name=l79 sig_type=std_logic lab=vrep}
N 120 330 120 390 {lab=vss}
C {lab_pin.sym} 120 390 1 0 {name=l80 sig_type=std_logic lab=vss}
N 120 300 180 300 {lab=vss}
C {lab_pin.sym} 180 300 2 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 300 0 0 {name=RB
L=5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1
}
N 500 270 500 210 {lab=ibias}
C {lab_pin.sym} 500 210 3 0 {name=l82 sig_type=std_logic lab=ibias}
N 500 330 500 390 {lab=vrep}
C {lab_pin.sym} 500 390 1 0 {name=l83 sig_type=std_logic lab=vrep}
N 480 300 420 300 {lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CR model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 800 270 800 210 {lab=vrep}
C {lab_pin.sym} 800 210 3 0 {name=l85 sig_type=std_logic lab=vrep}
N 800 330 800 390 {lab=vss}
C {lab_pin.sym} 800 390 1 0 {name=l86 sig_type=std_logic lab=vss}
