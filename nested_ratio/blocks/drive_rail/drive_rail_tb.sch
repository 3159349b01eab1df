v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {drive_rail_tb: the bench of the gate-drive rail (drive_rail)} -700 -700 0 0 0.5 0.5 {}
T {Supplies: vin = vinset * ramp and vout = voutv * ramp (B sources; ramp rises 0 -> 1 in supply_edge at t = 0, so a
transient with uic starts with every node of the block empty), each through an ammeter (Vimin, Vimout). The clock
clk = vout * ckn (0..vout, f_in) through Viclk. ibias: a DC current into the ibias pin. The drivers' stand-in
loads: a current drawn from vh (and one from vrep) in pulses pl at both clock edges, amp_vh * pl (amp_rep * pl),
each through its ammeter (Vildvh, Vildrep), held to zero below vknee (a sink's compliance) so that an empty rail
is not pulled below ground. settings.spice (kit library, condition, parameters) and control.spice (the analyses)
are written into the run folder by nested_ratio.blocks.drive_rail.bench, with dut.spice (the netlist).} -700 -640 0 0 0.25 0.25 {}
C {drive_rail_dut.sym} 0 0 0 0 {name=x1}
N -180 -120 -120 -120 {lab=vin}
C {lab_pin.sym} -180 -120 0 0 {name=l1 sig_type=std_logic lab=vin}
N -180 -60 -120 -60 {lab=vout}
C {lab_pin.sym} -180 -60 0 0 {name=l2 sig_type=std_logic lab=vout}
N -180 0 -120 0 {lab=GND}
C {gnd.sym} -180 0 0 0 {name=l_g3 lab=GND}
N -180 60 -120 60 {lab=clk}
C {lab_pin.sym} -180 60 0 0 {name=l4 sig_type=std_logic lab=clk}
N -180 120 -120 120 {lab=ibias}
C {lab_pin.sym} -180 120 0 0 {name=l5 sig_type=std_logic lab=ibias}
N 120 -60 180 -60 {lab=vh}
C {lab_pin.sym} 180 -60 2 0 {name=l6 sig_type=std_logic lab=vh}
N 120 60 180 60 {lab=vrep}
C {lab_pin.sym} 180 60 2 0 {name=l7 sig_type=std_logic lab=vrep}
C {vsource.sym} -660 320 0 0 {name=Vvinset value="DC \{vin0\}" savecurrent=false}
N -660 290 -660 260 {lab=vinset}
C {lab_pin.sym} -660 260 3 0 {name=l8 sig_type=std_logic lab=vinset}
N -660 350 -660 380 {lab=GND}
C {gnd.sym} -660 380 0 0 {name=l_g9 lab=GND}
C {vsource.sym} -520 320 0 0 {name=Vramp value="PWL(0 0 \{supply_edge\} 1)" savecurrent=false}
N -520 290 -520 260 {lab=ramp}
C {lab_pin.sym} -520 260 3 0 {name=l10 sig_type=std_logic lab=ramp}
N -520 350 -520 380 {lab=GND}
C {gnd.sym} -520 380 0 0 {name=l_g11 lab=GND}
C {bsource.sym} -380 320 0 0 {name=Bvin VAR=V FUNC="v(vinset) * v(ramp)"}
N -380 290 -380 260 {lab=vin_s}
C {lab_pin.sym} -380 260 3 0 {name=l12 sig_type=std_logic lab=vin_s}
N -380 350 -380 380 {lab=GND}
C {gnd.sym} -380 380 0 0 {name=l_g13 lab=GND}
C {ammeter.sym} -240 320 0 0 {name=Vimin savecurrent=false}
N -240 290 -240 260 {lab=vin_s}
C {lab_pin.sym} -240 260 3 0 {name=l14 sig_type=std_logic lab=vin_s}
N -240 350 -240 380 {lab=vin}
C {lab_pin.sym} -240 380 1 0 {name=l15 sig_type=std_logic lab=vin}
C {bsource.sym} -100 320 0 0 {name=Bvout VAR=V FUNC="\{voutv\} * v(ramp)"}
N -100 290 -100 260 {lab=vout_s}
C {lab_pin.sym} -100 260 3 0 {name=l16 sig_type=std_logic lab=vout_s}
N -100 350 -100 380 {lab=GND}
C {gnd.sym} -100 380 0 0 {name=l_g17 lab=GND}
C {ammeter.sym} 40 320 0 0 {name=Vimout savecurrent=false}
N 40 290 40 260 {lab=vout_s}
C {lab_pin.sym} 40 260 3 0 {name=l18 sig_type=std_logic lab=vout_s}
N 40 350 40 380 {lab=vout}
C {lab_pin.sym} 40 380 1 0 {name=l19 sig_type=std_logic lab=vout}
C {vsource.sym} 180 320 0 0 {name=Vckn value="PULSE(0 1 \{tclk\} \{clk_edge\} \{clk_edge\} \{clk_high\} \{period\})" savecurrent=false}
N 180 290 180 260 {lab=ckn}
C {lab_pin.sym} 180 260 3 0 {name=l20 sig_type=std_logic lab=ckn}
N 180 350 180 380 {lab=GND}
C {gnd.sym} 180 380 0 0 {name=l_g21 lab=GND}
C {bsource.sym} 320 320 0 0 {name=Bclk VAR=V FUNC="v(vout) * v(ckn)"}
N 320 290 320 260 {lab=clk_s}
C {lab_pin.sym} 320 260 3 0 {name=l22 sig_type=std_logic lab=clk_s}
N 320 350 320 380 {lab=GND}
C {gnd.sym} 320 380 0 0 {name=l_g23 lab=GND}
C {ammeter.sym} 460 320 0 0 {name=Viclk savecurrent=false}
N 460 290 460 260 {lab=clk_s}
C {lab_pin.sym} 460 260 3 0 {name=l24 sig_type=std_logic lab=clk_s}
N 460 350 460 380 {lab=clk}
C {lab_pin.sym} 460 380 1 0 {name=l25 sig_type=std_logic lab=clk}
C {isource.sym} -660 540 0 0 {name=Iib value="DC \{ibias\}"}
N -660 510 -660 480 {lab=GND}
C {gnd.sym} -660 480 0 0 {name=l_g26 lab=GND}
N -660 570 -660 600 {lab=ibias}
C {lab_pin.sym} -660 600 1 0 {name=l27 sig_type=std_logic lab=ibias}
C {vsource.sym} -520 540 0 0 {name=Vpl value="PULSE(0 1 \{tload\} \{load_edge\} \{load_edge\} \{load_width\} \{load_period\})" savecurrent=false}
N -520 510 -520 480 {lab=pl}
C {lab_pin.sym} -520 480 3 0 {name=l28 sig_type=std_logic lab=pl}
N -520 570 -520 600 {lab=GND}
C {gnd.sym} -520 600 0 0 {name=l_g29 lab=GND}
C {vsource.sym} -380 540 0 0 {name=Vampvh value="DC 0" savecurrent=false}
N -380 510 -380 480 {lab=amp_vh}
C {lab_pin.sym} -380 480 3 0 {name=l30 sig_type=std_logic lab=amp_vh}
N -380 570 -380 600 {lab=GND}
C {gnd.sym} -380 600 0 0 {name=l_g31 lab=GND}
C {bsource.sym} -240 540 0 0 {name=Bldvh VAR=I FUNC="v(amp_vh) * v(pl) * min(1, max(0, v(vh) / \{vknee\}))"}
N -240 510 -240 480 {lab=vh_l}
C {lab_pin.sym} -240 480 3 0 {name=l32 sig_type=std_logic lab=vh_l}
N -240 570 -240 600 {lab=GND}
C {gnd.sym} -240 600 0 0 {name=l_g33 lab=GND}
C {ammeter.sym} -100 540 0 0 {name=Vildvh savecurrent=false}
N -100 510 -100 480 {lab=vh}
C {lab_pin.sym} -100 480 3 0 {name=l34 sig_type=std_logic lab=vh}
N -100 570 -100 600 {lab=vh_l}
C {lab_pin.sym} -100 600 1 0 {name=l35 sig_type=std_logic lab=vh_l}
C {vsource.sym} 40 540 0 0 {name=Vamprep value="DC 0" savecurrent=false}
N 40 510 40 480 {lab=amp_rep}
C {lab_pin.sym} 40 480 3 0 {name=l36 sig_type=std_logic lab=amp_rep}
N 40 570 40 600 {lab=GND}
C {gnd.sym} 40 600 0 0 {name=l_g37 lab=GND}
C {bsource.sym} 180 540 0 0 {name=Bldrep VAR=I FUNC="v(amp_rep) * v(pl) * min(1, max(0, v(vrep) / \{vknee\}))"}
N 180 510 180 480 {lab=vrep_l}
C {lab_pin.sym} 180 480 3 0 {name=l38 sig_type=std_logic lab=vrep_l}
N 180 570 180 600 {lab=GND}
C {gnd.sym} 180 600 0 0 {name=l_g39 lab=GND}
C {ammeter.sym} 320 540 0 0 {name=Vildrep savecurrent=false}
N 320 510 320 480 {lab=vrep}
C {lab_pin.sym} 320 480 3 0 {name=l40 sig_type=std_logic lab=vrep}
N 320 570 320 600 {lab=vrep_l}
C {lab_pin.sym} 320 600 1 0 {name=l41 sig_type=std_logic lab=vrep_l}
C {code_shown.sym} 300 -300 0 0 {name=BENCH only_toplevel=false value="
* run settings and analyses, written into the run folder by nested_ratio.blocks.drive_rail.bench
.include settings.spice
.include control.spice
"}
