v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {switch_b2b: one switch position, two nfet_01v8 back to back (drains a and b, common source and body s) with one driver} -600 -760 0 0 0.3 0.3 {}
T {W is each device's, the catalog build's (catalog.toml switch_b2b, nf 1): blocks/rsc sizing} -600 -720 0 0 0.22 0.22 {}
T {The layout is prims/switch (switch('nfet_01v8', w=4.27, kind='b2b', nf=1)); this schematic is its LVS and simulation form in a block.} -600 -700 0 0 0.22 0.22 {}
C {iopin.sym} -560 -600 0 0 {name=p1 lab=a}
N -560 -600 -500 -600 {lab=a}
C {lab_pin.sym} -500 -600 2 0 {name=l1 sig_type=std_logic lab=a}
C {iopin.sym} -560 -560 0 0 {name=p2 lab=b}
N -560 -560 -500 -560 {lab=b}
C {lab_pin.sym} -500 -560 2 0 {name=l2 sig_type=std_logic lab=b}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M1
W=4.27
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -20 -500 -60 -500 {lab=g}
C {lab_pin.sym} -60 -500 0 0 {name=l9 sig_type=std_logic lab=g}
N 20 -530 20 -560 {lab=a}
C {lab_pin.sym} 20 -560 3 0 {name=l10 sig_type=std_logic lab=a}
N 20 -470 20 -440 {lab=s}
C {lab_pin.sym} 20 -440 1 0 {name=l11 sig_type=std_logic lab=s}
N 20 -500 80 -500 {lab=s}
C {lab_pin.sym} 80 -500 2 0 {name=l12 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2
W=4.27
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -20 -300 -60 -300 {lab=g}
C {lab_pin.sym} -60 -300 0 0 {name=l13 sig_type=std_logic lab=g}
N 20 -330 20 -360 {lab=b}
C {lab_pin.sym} 20 -360 3 0 {name=l14 sig_type=std_logic lab=b}
N 20 -270 20 -240 {lab=s}
C {lab_pin.sym} 20 -240 1 0 {name=l15 sig_type=std_logic lab=s}
N 20 -300 80 -300 {lab=s}
C {lab_pin.sym} 80 -300 2 0 {name=l16 sig_type=std_logic lab=s}
C {prims/switch/switch_driver.sym} 500 -400 0 0 {name=xdrv}
N 380 -460 340 -460 {lab=g}
C {lab_pin.sym} 340 -460 0 0 {name=l17 sig_type=std_logic lab=g}
N 380 -420 340 -420 {lab=s}
C {lab_pin.sym} 340 -420 0 0 {name=l18 sig_type=std_logic lab=s}
N 380 -380 340 -380 {lab=en}
C {lab_pin.sym} 340 -380 0 0 {name=l19 sig_type=std_logic lab=en}
N 380 -340 340 -340 {lab=vdd_ctl}
C {lab_pin.sym} 340 -340 0 0 {name=l20 sig_type=std_logic lab=vdd_ctl}
N 620 -460 660 -460 {lab=vss}
C {lab_pin.sym} 660 -460 2 0 {name=l21 sig_type=std_logic lab=vss}
N 620 -420 660 -420 {lab=vh}
C {lab_pin.sym} 660 -420 2 0 {name=l22 sig_type=std_logic lab=vh}
N 620 -380 660 -380 {lab=vrep}
C {lab_pin.sym} 660 -380 2 0 {name=l23 sig_type=std_logic lab=vrep}
N 620 -340 660 -340 {lab=vin}
C {lab_pin.sym} 660 -340 2 0 {name=l24 sig_type=std_logic lab=vin}
