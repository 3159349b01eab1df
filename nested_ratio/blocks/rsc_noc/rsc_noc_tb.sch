v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {rsc_noc_tb: the bench of the non-overlap generator and mode decoder (rsc_noc)} -700 -700 0 0 0.5 0.5 {}
T {vdd_ctl = vddv through the ammeter Vidd. The clock clk = v(vdd_ctl) * ckn (0..vdd_ctl, period, 50 % duty, edges clk_edge)
and the mode inputs m31 = v(vdd_ctl) * s31, m32 = v(vdd_ctl) * s32 (B sources; the control block alters vddv, s31, s32
a case). Each enable carries cload (the switch driver's input and its wire). settings.spice (kit library, condition,
parameters) and control.spice (the analyses) are written into the run folder by nested_ratio.blocks.rsc_noc.bench,
with dut.spice (the netlist under test).} -700 -640 0 0 0.25 0.25 {}
C {rsc_noc_dut.sym} 0 0 0 0 {name=x1}
N -180 -160 -120 -160 {lab=clk}
C {lab_pin.sym} -180 -160 0 0 {name=l1 sig_type=std_logic lab=clk}
N -180 -120 -120 -120 {lab=m31}
C {lab_pin.sym} -180 -120 0 0 {name=l2 sig_type=std_logic lab=m31}
N -180 -80 -120 -80 {lab=m32}
C {lab_pin.sym} -180 -80 0 0 {name=l3 sig_type=std_logic lab=m32}
N -180 -40 -120 -40 {lab=vdd_ctl}
C {lab_pin.sym} -180 -40 0 0 {name=l4 sig_type=std_logic lab=vdd_ctl}
N -180 0 -120 0 {lab=GND}
C {gnd.sym} -180 0 0 0 {name=l_g4 lab=GND}
N 120 -180 180 -180 {lab=en_t1}
C {lab_pin.sym} 180 -180 2 0 {name=l5 sig_type=std_logic lab=en_t1}
C {capa.sym} 300 300 0 0 {name=Cl_t1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
N 300 270 300 240 {lab=en_t1}
C {lab_pin.sym} 300 240 3 0 {name=l6 sig_type=std_logic lab=en_t1}
N 300 330 300 360 {lab=GND}
C {gnd.sym} 300 360 0 0 {name=l_gc0 lab=GND}
N 120 -160 180 -160 {lab=en_t2}
C {lab_pin.sym} 180 -160 2 0 {name=l7 sig_type=std_logic lab=en_t2}
C {capa.sym} 420 300 0 0 {name=Cl_t2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
N 420 270 420 240 {lab=en_t2}
C {lab_pin.sym} 420 240 3 0 {name=l8 sig_type=std_logic lab=en_t2}
N 420 330 420 360 {lab=GND}
C {gnd.sym} 420 360 0 0 {name=l_gc1 lab=GND}
N 120 -140 180 -140 {lab=en_m1t}
C {lab_pin.sym} 180 -140 2 0 {name=l9 sig_type=std_logic lab=en_m1t}
C {capa.sym} 540 300 0 0 {name=Cl_m1t m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
N 540 270 540 240 {lab=en_m1t}
C {lab_pin.sym} 540 240 3 0 {name=l10 sig_type=std_logic lab=en_m1t}
N 540 330 540 360 {lab=GND}
C {gnd.sym} 540 360 0 0 {name=l_gc2 lab=GND}
N 120 -120 180 -120 {lab=en_m2t}
C {lab_pin.sym} 180 -120 2 0 {name=l11 sig_type=std_logic lab=en_m2t}
C {capa.sym} 660 300 0 0 {name=Cl_m2t m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
N 660 270 660 240 {lab=en_m2t}
C {lab_pin.sym} 660 240 3 0 {name=l12 sig_type=std_logic lab=en_m2t}
N 660 330 660 360 {lab=GND}
C {gnd.sym} 660 360 0 0 {name=l_gc3 lab=GND}
N 120 -100 180 -100 {lab=en_m1b}
C {lab_pin.sym} 180 -100 2 0 {name=l13 sig_type=std_logic lab=en_m1b}
C {capa.sym} 780 300 0 0 {name=Cl_m1b m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
N 780 270 780 240 {lab=en_m1b}
C {lab_pin.sym} 780 240 3 0 {name=l14 sig_type=std_logic lab=en_m1b}
N 780 330 780 360 {lab=GND}
C {gnd.sym} 780 360 0 0 {name=l_gc4 lab=GND}
N 120 -80 180 -80 {lab=en_m2b}
C {lab_pin.sym} 180 -80 2 0 {name=l15 sig_type=std_logic lab=en_m2b}
C {capa.sym} 900 300 0 0 {name=Cl_m2b m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
N 900 270 900 240 {lab=en_m2b}
C {lab_pin.sym} 900 240 3 0 {name=l16 sig_type=std_logic lab=en_m2b}
N 900 330 900 360 {lab=GND}
C {gnd.sym} 900 360 0 0 {name=l_gc5 lab=GND}
N 120 -60 180 -60 {lab=en_b1}
C {lab_pin.sym} 180 -60 2 0 {name=l17 sig_type=std_logic lab=en_b1}
C {capa.sym} 1020 300 0 0 {name=Cl_b1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
N 1020 270 1020 240 {lab=en_b1}
C {lab_pin.sym} 1020 240 3 0 {name=l18 sig_type=std_logic lab=en_b1}
N 1020 330 1020 360 {lab=GND}
C {gnd.sym} 1020 360 0 0 {name=l_gc6 lab=GND}
N 120 -40 180 -40 {lab=en_b2}
C {lab_pin.sym} 180 -40 2 0 {name=l19 sig_type=std_logic lab=en_b2}
C {capa.sym} 1140 300 0 0 {name=Cl_b2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
N 1140 270 1140 240 {lab=en_b2}
C {lab_pin.sym} 1140 240 3 0 {name=l20 sig_type=std_logic lab=en_b2}
N 1140 330 1140 360 {lab=GND}
C {gnd.sym} 1140 360 0 0 {name=l_gc7 lab=GND}
N 120 -20 180 -20 {lab=en_x}
C {lab_pin.sym} 180 -20 2 0 {name=l21 sig_type=std_logic lab=en_x}
C {capa.sym} 1260 300 0 0 {name=Cl_x m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
N 1260 270 1260 240 {lab=en_x}
C {lab_pin.sym} 1260 240 3 0 {name=l22 sig_type=std_logic lab=en_x}
N 1260 330 1260 360 {lab=GND}
C {gnd.sym} 1260 360 0 0 {name=l_gc8 lab=GND}
C {vsource.sym} -660 320 0 0 {name=Vvdd value="DC \{vdd0\}" savecurrent=false}
N -660 290 -660 260 {lab=vdd_s}
C {lab_pin.sym} -660 260 3 0 {name=l23 sig_type=std_logic lab=vdd_s}
N -660 350 -660 380 {lab=GND}
C {gnd.sym} -660 380 0 0 {name=l_gVvdd lab=GND}
C {ammeter.sym} -520 320 0 0 {name=Vidd savecurrent=false}
N -520 290 -520 260 {lab=vdd_s}
C {lab_pin.sym} -520 260 3 0 {name=l24 sig_type=std_logic lab=vdd_s}
N -520 350 -520 380 {lab=vdd_ctl}
C {lab_pin.sym} -520 380 1 0 {name=l25 sig_type=std_logic lab=vdd_ctl}
C {vsource.sym} -380 320 0 0 {name=Vckn value="PULSE(0 1 \{tclk\} \{clk_edge\} \{clk_edge\} \{clk_high\} \{period\})" savecurrent=false}
N -380 290 -380 260 {lab=ckn}
C {lab_pin.sym} -380 260 3 0 {name=l26 sig_type=std_logic lab=ckn}
N -380 350 -380 380 {lab=GND}
C {gnd.sym} -380 380 0 0 {name=l_gVckn lab=GND}
C {bsource.sym} -240 320 0 0 {name=Bclk VAR=V FUNC="v(vdd_ctl) * v(ckn)"}
N -240 290 -240 260 {lab=clk}
C {lab_pin.sym} -240 260 3 0 {name=l27 sig_type=std_logic lab=clk}
N -240 350 -240 380 {lab=GND}
C {gnd.sym} -240 380 0 0 {name=l_gBclk lab=GND}
C {vsource.sym} -100 320 0 0 {name=Vs31 value="DC 0" savecurrent=false}
N -100 290 -100 260 {lab=s31}
C {lab_pin.sym} -100 260 3 0 {name=l28 sig_type=std_logic lab=s31}
N -100 350 -100 380 {lab=GND}
C {gnd.sym} -100 380 0 0 {name=l_gVs31 lab=GND}
C {bsource.sym} 40 320 0 0 {name=Bm31 VAR=V FUNC="v(vdd_ctl) * v(s31)"}
N 40 290 40 260 {lab=m31}
C {lab_pin.sym} 40 260 3 0 {name=l29 sig_type=std_logic lab=m31}
N 40 350 40 380 {lab=GND}
C {gnd.sym} 40 380 0 0 {name=l_gBm31 lab=GND}
C {vsource.sym} -100 520 0 0 {name=Vs32 value="DC 0" savecurrent=false}
N -100 490 -100 460 {lab=s32}
C {lab_pin.sym} -100 460 3 0 {name=l30 sig_type=std_logic lab=s32}
N -100 550 -100 580 {lab=GND}
C {gnd.sym} -100 580 0 0 {name=l_gVs32 lab=GND}
C {bsource.sym} 40 520 0 0 {name=Bm32 VAR=V FUNC="v(vdd_ctl) * v(s32)"}
N 40 490 40 460 {lab=m32}
C {lab_pin.sym} 40 460 3 0 {name=l31 sig_type=std_logic lab=m32}
N 40 550 40 580 {lab=GND}
C {gnd.sym} 40 580 0 0 {name=l_gBm32 lab=GND}
C {code_shown.sym} 300 -300 0 0 {name=BENCH only_toplevel=false value="
* run settings and analyses, written into the run folder by nested_ratio.blocks.rsc_noc.bench
.include settings.spice
.include control.spice
"}
