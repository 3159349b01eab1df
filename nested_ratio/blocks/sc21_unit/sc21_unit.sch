v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sc21_unit: one 2:1 switched-capacitor unit} 0 -360 0 0 0.5 0.5 {}
T {phase 1: S1, S3 on (cap in series VIN-VOUT); phase 2: S2, S4 on (cap across VOUT-VSS)} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=S1
W=8
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 180 0 120 0 {lab=sw_in_top_b}
C {lab_pin.sym} 120 0 0 0 {name=l1 sig_type=std_logic lab=sw_in_top_b}
N 220 -30 220 -90 {lab=vin}
C {lab_pin.sym} 220 -90 3 0 {name=l2 sig_type=std_logic lab=vin}
N 220 30 220 90 {lab=top}
C {lab_pin.sym} 220 90 1 0 {name=l3 sig_type=std_logic lab=top}
N 220 0 280 0 {lab=vin}
C {lab_pin.sym} 280 0 2 0 {name=l4 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=S2
W=8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 430 0 370 0 {lab=sw_top_out}
C {lab_pin.sym} 370 0 0 0 {name=l5 sig_type=std_logic lab=sw_top_out}
N 470 -30 470 -90 {lab=top}
C {lab_pin.sym} 470 -90 3 0 {name=l6 sig_type=std_logic lab=top}
N 470 30 470 90 {lab=vout}
C {lab_pin.sym} 470 90 1 0 {name=l7 sig_type=std_logic lab=vout}
N 470 0 530 0 {lab=vss}
C {lab_pin.sym} 530 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=S3
W=8
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 680 0 620 0 {lab=sw_bot_out}
C {lab_pin.sym} 620 0 0 0 {name=l9 sig_type=std_logic lab=sw_bot_out}
N 720 -30 720 -90 {lab=vout}
C {lab_pin.sym} 720 -90 3 0 {name=l10 sig_type=std_logic lab=vout}
N 720 30 720 90 {lab=bot}
C {lab_pin.sym} 720 90 1 0 {name=l11 sig_type=std_logic lab=bot}
N 720 0 780 0 {lab=vss}
C {lab_pin.sym} 780 0 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 0 0 0 {name=S4
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 930 0 870 0 {lab=sw_bot_vss}
C {lab_pin.sym} 870 0 0 0 {name=l13 sig_type=std_logic lab=sw_bot_vss}
N 970 -30 970 -90 {lab=bot}
C {lab_pin.sym} 970 -90 3 0 {name=l14 sig_type=std_logic lab=bot}
N 970 30 970 90 {lab=vss}
C {lab_pin.sym} 970 90 1 0 {name=l15 sig_type=std_logic lab=vss}
N 970 0 1030 0 {lab=vss}
C {lab_pin.sym} 1030 0 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
N 1150 -30 1150 -90 {lab=top}
C {lab_pin.sym} 1150 -90 3 0 {name=l17 sig_type=std_logic lab=top}
N 1150 30 1150 90 {lab=bot}
C {lab_pin.sym} 1150 90 1 0 {name=l18 sig_type=std_logic lab=bot}
C {iopin.sym} -200 -200 2 0 {name=p1 lab=vin}
N -200 -200 -140 -200 {lab=vin}
C {lab_pin.sym} -140 -200 2 0 {name=l19 sig_type=std_logic lab=vin}
C {iopin.sym} -200 -160 2 0 {name=p2 lab=vout}
N -200 -160 -140 -160 {lab=vout}
C {lab_pin.sym} -140 -160 2 0 {name=l20 sig_type=std_logic lab=vout}
C {iopin.sym} -200 -120 2 0 {name=p3 lab=vss}
N -200 -120 -140 -120 {lab=vss}
C {lab_pin.sym} -140 -120 2 0 {name=l21 sig_type=std_logic lab=vss}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=sw_in_top_b}
N -200 -80 -140 -80 {lab=sw_in_top_b}
C {lab_pin.sym} -140 -80 2 0 {name=l22 sig_type=std_logic lab=sw_in_top_b}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=sw_top_out}
N -200 -40 -140 -40 {lab=sw_top_out}
C {lab_pin.sym} -140 -40 2 0 {name=l23 sig_type=std_logic lab=sw_top_out}
C {ipin.sym} -200 0 0 0 {name=p6 lab=sw_bot_out}
N -200 0 -140 0 {lab=sw_bot_out}
C {lab_pin.sym} -140 0 2 0 {name=l24 sig_type=std_logic lab=sw_bot_out}
C {ipin.sym} -200 40 0 0 {name=p7 lab=sw_bot_vss}
N -200 40 -140 40 {lab=sw_bot_vss}
C {lab_pin.sym} -140 40 2 0 {name=l25 sig_type=std_logic lab=sw_bot_vss}
