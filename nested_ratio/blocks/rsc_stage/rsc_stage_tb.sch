v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rsc_stage_tb: the stage's bench. T on VIN, B on ground (stage 1); the control domain, vh and vin from sources;} -600 -700 0 0 0.3 0.3 {}
T {vrep from a replica nfet_01v8 fed by a bench current through a unity buffer (drive_rail's reference stands in);} -600 -660 0 0 0.22 0.22 {}
T {M carries CL and a DC load stepped 0 -> IL/16 -> IL/8; the clock 0..vdd_ctl at f_SW; m31/m32 set the mode.} -600 -640 0 0 0.22 0.22 {}
T {Every source is a bench element: the stage itself holds none (its flow signs it off without them).} -600 -620 0 0 0.22 0.22 {}
C {rsc_stage_dut.sym} 0 0 0 0 {name=xdut}
N -120 -100 -160 -100 {lab=T}
C {lab_pin.sym} -160 -100 0 0 {name=l1 sig_type=std_logic lab=T}
N -120 -60 -160 -60 {lab=B}
C {lab_pin.sym} -160 -60 0 0 {name=l2 sig_type=std_logic lab=B}
N -120 -20 -160 -20 {lab=M}
C {lab_pin.sym} -160 -20 0 0 {name=l3 sig_type=std_logic lab=M}
N -120 20 -160 20 {lab=clk}
C {lab_pin.sym} -160 20 0 0 {name=l4 sig_type=std_logic lab=clk}
N -120 60 -160 60 {lab=m31}
C {lab_pin.sym} -160 60 0 0 {name=l5 sig_type=std_logic lab=m31}
N -120 100 -160 100 {lab=m32}
C {lab_pin.sym} -160 100 0 0 {name=l6 sig_type=std_logic lab=m32}
N 120 -100 160 -100 {lab=vdd_ctl}
C {lab_pin.sym} 160 -100 2 0 {name=l7 sig_type=std_logic lab=vdd_ctl}
N 120 -60 160 -60 {lab=vss}
C {lab_pin.sym} 160 -60 2 0 {name=l8 sig_type=std_logic lab=vss}
N 120 -20 160 -20 {lab=vh}
C {lab_pin.sym} 160 -20 2 0 {name=l9 sig_type=std_logic lab=vh}
N 120 20 160 20 {lab=vrep}
C {lab_pin.sym} 160 20 2 0 {name=l10 sig_type=std_logic lab=vrep}
N 120 60 160 60 {lab=vin}
C {lab_pin.sym} 160 60 2 0 {name=l11 sig_type=std_logic lab=vin}
C {vsource.sym} -600 300 0 0 {name=VT value="PWL(0 0 \{tvin0\} 0 \{tvin1\} \{vin\})" savecurrent=true}
N -600 270 -600 240 {lab=T}
C {lab_pin.sym} -600 240 3 0 {name=l12 sig_type=std_logic lab=T}
N -600 330 -600 360 {lab=GND}
C {lab_pin.sym} -600 360 1 0 {name=l13 sig_type=std_logic lab=GND}
C {vsource.sym} -480 300 0 0 {name=VB value="0" savecurrent=true}
N -480 270 -480 240 {lab=B}
C {lab_pin.sym} -480 240 3 0 {name=l14 sig_type=std_logic lab=B}
N -480 330 -480 360 {lab=GND}
C {lab_pin.sym} -480 360 1 0 {name=l15 sig_type=std_logic lab=GND}
C {vsource.sym} -360 300 0 0 {name=Vvctl value="\{vctl\}" savecurrent=true}
N -360 270 -360 240 {lab=vdd_ctl}
C {lab_pin.sym} -360 240 3 0 {name=l16 sig_type=std_logic lab=vdd_ctl}
N -360 330 -360 360 {lab=GND}
C {lab_pin.sym} -360 360 1 0 {name=l17 sig_type=std_logic lab=GND}
C {vsource.sym} -240 300 0 0 {name=Vvss value="0" savecurrent=true}
N -240 270 -240 240 {lab=vss}
C {lab_pin.sym} -240 240 3 0 {name=l18 sig_type=std_logic lab=vss}
N -240 330 -240 360 {lab=GND}
C {lab_pin.sym} -240 360 1 0 {name=l19 sig_type=std_logic lab=GND}
C {vsource.sym} -120 300 0 0 {name=Vvh value="\{vin+vctl\}" savecurrent=true}
N -120 270 -120 240 {lab=vh}
C {lab_pin.sym} -120 240 3 0 {name=l20 sig_type=std_logic lab=vh}
N -120 330 -120 360 {lab=GND}
C {lab_pin.sym} -120 360 1 0 {name=l21 sig_type=std_logic lab=GND}
C {vsource.sym} 0 300 0 0 {name=Vvin value="\{vin\}" savecurrent=true}
N 0 270 0 240 {lab=vin}
C {lab_pin.sym} 0 240 3 0 {name=l22 sig_type=std_logic lab=vin}
N 0 330 0 360 {lab=GND}
C {lab_pin.sym} 0 360 1 0 {name=l23 sig_type=std_logic lab=GND}
C {vsource.sym} 120 300 0 0 {name=Vclk value="PULSE(0 \{vctl\} \{tclk\} \{edge\} \{edge\} \{thigh\} \{period\})" savecurrent=true}
N 120 270 120 240 {lab=clk}
C {lab_pin.sym} 120 240 3 0 {name=l24 sig_type=std_logic lab=clk}
N 120 330 120 360 {lab=GND}
C {lab_pin.sym} 120 360 1 0 {name=l25 sig_type=std_logic lab=GND}
C {vsource.sym} 240 300 0 0 {name=Vm31 value="0" savecurrent=true}
N 240 270 240 240 {lab=m31}
C {lab_pin.sym} 240 240 3 0 {name=l26 sig_type=std_logic lab=m31}
N 240 330 240 360 {lab=GND}
C {lab_pin.sym} 240 360 1 0 {name=l27 sig_type=std_logic lab=GND}
C {vsource.sym} 360 300 0 0 {name=Vm32 value="0" savecurrent=true}
N 360 270 360 240 {lab=m32}
C {lab_pin.sym} 360 240 3 0 {name=l28 sig_type=std_logic lab=m32}
N 360 330 360 360 {lab=GND}
C {lab_pin.sym} 360 360 1 0 {name=l29 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MREP
W=\{wrep\}
L=\{lrep\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 580 300 540 300 {lab=vrm}
C {lab_pin.sym} 540 300 0 0 {name=l30 sig_type=std_logic lab=vrm}
N 620 270 620 240 {lab=vrm}
C {lab_pin.sym} 620 240 3 0 {name=l31 sig_type=std_logic lab=vrm}
N 620 330 620 360 {lab=GND}
C {lab_pin.sym} 620 360 1 0 {name=l32 sig_type=std_logic lab=GND}
N 620 300 680 300 {lab=GND}
C {lab_pin.sym} 680 300 2 0 {name=l33 sig_type=std_logic lab=GND}
C {isource.sym} 750 300 2 0 {name=Iibias value="\{ibias\}"}
N 750 270 750 240 {lab=vrm}
C {lab_pin.sym} 750 240 3 0 {name=l34 sig_type=std_logic lab=vrm}
N 750 330 750 360 {lab=GND}
C {lab_pin.sym} 750 360 1 0 {name=l35 sig_type=std_logic lab=GND}
C {capa.sym} 860 300 0 0 {name=Crep value="\{crep\}"}
N 860 270 860 240 {lab=vrm}
C {lab_pin.sym} 860 240 3 0 {name=l36 sig_type=std_logic lab=vrm}
N 860 330 860 360 {lab=GND}
C {lab_pin.sym} 860 360 1 0 {name=l37 sig_type=std_logic lab=GND}
C {vcvs.sym} 1000 300 0 0 {name=Evbuf value=1}
N 1000 270 1000 240 {lab=vbuf}
C {lab_pin.sym} 1000 240 3 0 {name=l38 sig_type=std_logic lab=vbuf}
N 1000 330 1000 360 {lab=GND}
C {lab_pin.sym} 1000 360 1 0 {name=l39 sig_type=std_logic lab=GND}
N 960 280 920 280 {lab=vrm}
C {lab_pin.sym} 920 280 0 0 {name=l40 sig_type=std_logic lab=vrm}
N 960 320 920 320 {lab=GND}
C {lab_pin.sym} 920 320 0 0 {name=l41 sig_type=std_logic lab=GND}
C {vsource.sym} 1120 300 0 0 {name=Vvrm value="0" savecurrent=true}
N 1120 270 1120 240 {lab=vbuf}
C {lab_pin.sym} 1120 240 3 0 {name=l42 sig_type=std_logic lab=vbuf}
N 1120 330 1120 360 {lab=vrep}
C {lab_pin.sym} 1120 360 1 0 {name=l43 sig_type=std_logic lab=vrep}
C {capa.sym} 1250 300 0 0 {name=CL value="\{cl\}"}
N 1250 270 1250 240 {lab=M}
C {lab_pin.sym} 1250 240 3 0 {name=l44 sig_type=std_logic lab=M}
N 1250 330 1250 360 {lab=GND}
C {lab_pin.sym} 1250 360 1 0 {name=l45 sig_type=std_logic lab=GND}
C {isource.sym} 1380 300 0 0 {name=Iload value="PWL(0 0 \{tl1\} 0 \{tl1e\} \{il1\} \{tl2\} \{il1\} \{tl2e\} \{il2\})"}
N 1380 270 1380 240 {lab=M}
C {lab_pin.sym} 1380 240 3 0 {name=l46 sig_type=std_logic lab=M}
N 1380 330 1380 360 {lab=GND}
C {lab_pin.sym} 1380 360 1 0 {name=l47 sig_type=std_logic lab=GND}
C {code_shown.sym} 300 -400 0 0 {name=BENCH only_toplevel=false value="
* the DUT, the run settings (library, temperature, parameters) and the measurements
.include dut.spice
.include settings.spice
.include control.spice
"}
