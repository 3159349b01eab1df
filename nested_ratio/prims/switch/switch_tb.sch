v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {switch_tb: one switch position (switch_dut) driven at a switching frequency, at a source voltage vs} -700 -620 0 0 0.45 0.45 {}
T {b sits at vs, a at vs + vprobe: the switch's current through Va gives its on-resistance and conductance in time.} -700 -570 0 0 0.22 0.22 {}
T {vh = vin + vctl stands in for the drive_rail block's pump; the replica (MREP, the switch's own device type, fed ibias),} -700 -548 0 0 0.22 0.22 {}
T {buffered by Evbuf (a stand-in for drive_rail's reference buffer: the converter's drivers load vrep together), gives vrep.} -700 -526 0 0 0.22 0.22 {}
T {en, the run's times and the kit's library come from settings.spice,} -700 -504 0 0 0.22 0.22 {}
T {the measurements from control.spice; both are rendered into the run folder by nested_ratio.prims.switch.bench.} -700 -482 0 0 0.22 0.22 {}
C {switch_dut.sym} 0 0 0 0 {name=xdut}
N -120 -60 -180 -60 {lab=a}
C {lab_pin.sym} -180 -60 0 0 {name=l1 sig_type=std_logic lab=a}
N -120 -20 -180 -20 {lab=b}
C {lab_pin.sym} -180 -20 0 0 {name=l2 sig_type=std_logic lab=b}
N -120 20 -180 20 {lab=en}
C {lab_pin.sym} -180 20 0 0 {name=l3 sig_type=std_logic lab=en}
N -120 60 -180 60 {lab=vdd_ctl}
C {lab_pin.sym} -180 60 0 0 {name=l4 sig_type=std_logic lab=vdd_ctl}
N 120 -60 180 -60 {lab=vss}
C {lab_pin.sym} 180 -60 2 0 {name=l5 sig_type=std_logic lab=vss}
N 120 -20 180 -20 {lab=vh}
C {lab_pin.sym} 180 -20 2 0 {name=l6 sig_type=std_logic lab=vh}
N 120 20 180 20 {lab=vrep}
C {lab_pin.sym} 180 20 2 0 {name=l7 sig_type=std_logic lab=vrep}
N 120 60 180 60 {lab=vin}
C {lab_pin.sym} 180 60 2 0 {name=l8 sig_type=std_logic lab=vin}
C {vsource.sym} -600 300 0 0 {name=Vvin value="\{vin\}" savecurrent=true}
N -600 270 -600 240 {lab=vin}
C {lab_pin.sym} -600 240 3 0 {name=l9 sig_type=std_logic lab=vin}
N -600 330 -600 360 {lab=GND}
C {gnd.sym} -600 360 0 0 {name=l133 lab=GND}
C {vsource.sym} -480 300 0 0 {name=Vvctl value="\{vctl\}" savecurrent=true}
N -480 270 -480 240 {lab=vdd_ctl}
C {lab_pin.sym} -480 240 3 0 {name=l10 sig_type=std_logic lab=vdd_ctl}
N -480 330 -480 360 {lab=GND}
C {gnd.sym} -480 360 0 0 {name=l138 lab=GND}
C {vsource.sym} -360 300 0 0 {name=Vvh value="\{vin+vctl\}" savecurrent=true}
N -360 270 -360 240 {lab=vh}
C {lab_pin.sym} -360 240 3 0 {name=l11 sig_type=std_logic lab=vh}
N -360 330 -360 360 {lab=GND}
C {gnd.sym} -360 360 0 0 {name=l143 lab=GND}
C {vsource.sym} -240 300 0 0 {name=Vvb value="\{vs\}" savecurrent=true}
N -240 270 -240 240 {lab=b}
C {lab_pin.sym} -240 240 3 0 {name=l12 sig_type=std_logic lab=b}
N -240 330 -240 360 {lab=GND}
C {gnd.sym} -240 360 0 0 {name=l148 lab=GND}
C {vsource.sym} -120 300 0 0 {name=Vva value="\{vs+vprobe\}" savecurrent=true}
N -120 270 -120 240 {lab=a}
C {lab_pin.sym} -120 240 3 0 {name=l13 sig_type=std_logic lab=a}
N -120 330 -120 360 {lab=GND}
C {gnd.sym} -120 360 0 0 {name=l153 lab=GND}
C {vsource.sym} 0 300 0 0 {name=Vvss value="0" savecurrent=true}
N 0 270 0 240 {lab=vss}
C {lab_pin.sym} 0 240 3 0 {name=l14 sig_type=std_logic lab=vss}
N 0 330 0 360 {lab=GND}
C {gnd.sym} 0 360 0 0 {name=l158 lab=GND}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MREP
W=\{wrep\}
L=\{lrep\}
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 280 300 240 300 {lab=vrm}
C {lab_pin.sym} 240 300 0 0 {name=l15 sig_type=std_logic lab=vrm}
N 320 270 320 240 {lab=vrm}
C {lab_pin.sym} 320 240 3 0 {name=l16 sig_type=std_logic lab=vrm}
N 320 330 320 360 {lab=GND}
C {gnd.sym} 320 360 0 0 {name=l265 lab=GND}
N 320 300 380 300 {lab=GND}
C {gnd.sym} 380 300 0 0 {name=l367 lab=GND}
C {isource.sym} 450 300 2 0 {name=Iibias value="\{ibias\}"}
N 450 270 450 240 {lab=vrm}
C {lab_pin.sym} 450 240 3 0 {name=l17 sig_type=std_logic lab=vrm}
N 450 330 450 360 {lab=GND}
C {gnd.sym} 450 360 0 0 {name=l472 lab=GND}
C {capa.sym} 560 300 0 0 {name=Crep value="\{crep\}"}
N 560 270 560 240 {lab=vrm}
C {lab_pin.sym} 560 240 3 0 {name=l18 sig_type=std_logic lab=vrm}
N 560 330 560 360 {lab=GND}
C {gnd.sym} 560 360 0 0 {name=l577 lab=GND}
C {vcvs.sym} 700 300 0 0 {name=Evbuf value=1}
N 700 270 700 240 {lab=vbuf}
C {lab_pin.sym} 700 240 3 0 {name=l19 sig_type=std_logic lab=vbuf}
N 700 330 700 360 {lab=GND}
C {gnd.sym} 700 360 0 0 {name=l682 lab=GND}
N 660 280 620 280 {lab=vrm}
C {lab_pin.sym} 620 280 0 0 {name=l20 sig_type=std_logic lab=vrm}
N 660 320 620 320 {lab=GND}
C {gnd.sym} 620 320 0 0 {name=l786 lab=GND}
C {vsource.sym} 820 300 0 0 {name=Vvrm value=0 savecurrent=true}
N 820 270 820 240 {lab=vbuf}
C {lab_pin.sym} 820 240 3 0 {name=l21 sig_type=std_logic lab=vbuf}
N 820 330 820 360 {lab=vrep}
C {lab_pin.sym} 820 360 1 0 {name=l22 sig_type=std_logic lab=vrep}
C {code_shown.sym} 300 -300 0 0 {name=BENCH only_toplevel=false value="
* the DUT, the run settings (library, temperature, parameters, en) and the measurements
.include dut.spice
.include settings.spice
.include control.spice
"}
