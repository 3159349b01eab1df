v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wcomp_tb: the bench of the window comparators (wcomp)} -700 -560 0 0 0.5 0.5 {}
T {VOUT = vdc + amp * stp + rate * t (B source): DC for the trip-point search, a step for the decision
time, a slow ramp for the independent trip point. VDD follows VOUT (E source; the converter runs its
control from VOUT); Vimeas measures the supply current. The clock swings 0..VDD; gsel picks it: 0 the
1 MHz clock, 1 the same gated by the gate waveform (held low while VOUT steps), 2 the slow clock
(one edge a slow_period: every decision from settled inputs). REF is a source (the bandgap is a later release).
settings.spice (kit library, corner, temperature, parameters) and control.spice (the analyses) are
written into the run folder by nested_ratio.blocks.wcomp.bench, with dut.spice (the netlist).} -700 -520 0 0 0.25 0.25 {}
C {wcomp_dut.sym} 0 0 0 0 {name=x1}
N -180 -60 -120 -60 {lab=vdd}
C {lab_pin.sym} -180 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -180 -20 -120 -20 {lab=GND}
C {gnd.sym} -180 -20 1 0 {name=l_g0 lab=GND}
N -180 20 -120 20 {lab=ref}
C {lab_pin.sym} -180 20 0 0 {name=l2 sig_type=std_logic lab=ref}
N -180 60 -120 60 {lab=vout}
C {lab_pin.sym} -180 60 0 0 {name=l3 sig_type=std_logic lab=vout}
N -180 100 -120 100 {lab=clk}
C {lab_pin.sym} -180 100 0 0 {name=l4 sig_type=std_logic lab=clk}
N 120 -60 180 -60 {lab=below}
C {lab_pin.sym} 180 -60 2 0 {name=l5 sig_type=std_logic lab=below}
N 120 -20 180 -20 {lab=above}
C {lab_pin.sym} 180 -20 2 0 {name=l6 sig_type=std_logic lab=above}
C {capa.sym} 260 100 0 0 {name=Cl_below m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
N 260 70 260 40 {lab=below}
C {lab_pin.sym} 260 40 3 0 {name=l7 sig_type=std_logic lab=below}
N 260 130 260 160 {lab=GND}
C {gnd.sym} 260 160 0 0 {name=l_g1 lab=GND}
C {capa.sym} 380 100 0 0 {name=Cl_above m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
N 380 70 380 40 {lab=above}
C {lab_pin.sym} 380 40 3 0 {name=l8 sig_type=std_logic lab=above}
N 380 130 380 160 {lab=GND}
C {gnd.sym} 380 160 0 0 {name=l_g2 lab=GND}
C {vsource.sym} -660 320 0 0 {name=Vvdc value="DC \{vdc0\}" savecurrent=false}
N -660 290 -660 260 {lab=vdc_n}
C {lab_pin.sym} -660 260 3 0 {name=l9 sig_type=std_logic lab=vdc_n}
N -660 350 -660 380 {lab=GND}
C {gnd.sym} -660 380 0 0 {name=l_gs_Vvdc lab=GND}
C {vsource.sym} -540 320 0 0 {name=Vamp value="DC 0" savecurrent=false}
N -540 290 -540 260 {lab=amp_n}
C {lab_pin.sym} -540 260 3 0 {name=l10 sig_type=std_logic lab=amp_n}
N -540 350 -540 380 {lab=GND}
C {gnd.sym} -540 380 0 0 {name=l_gs_Vamp lab=GND}
C {vsource.sym} -420 320 0 0 {name=Vrate value="DC 0" savecurrent=false}
N -420 290 -420 260 {lab=rate_n}
C {lab_pin.sym} -420 260 3 0 {name=l11 sig_type=std_logic lab=rate_n}
N -420 350 -420 380 {lab=GND}
C {gnd.sym} -420 380 0 0 {name=l_gs_Vrate lab=GND}
C {vsource.sym} -300 320 0 0 {name=Vtime value="PWL(0 0 1 1)" savecurrent=false}
N -300 290 -300 260 {lab=tn}
C {lab_pin.sym} -300 260 3 0 {name=l12 sig_type=std_logic lab=tn}
N -300 350 -300 380 {lab=GND}
C {gnd.sym} -300 380 0 0 {name=l_gs_Vtime lab=GND}
C {vsource.sym} -180 320 0 0 {name=Vstep value="PWL(0 \{s0\} \{ts1\} \{s0\} \{ts1e\} 1 \{tsb\} 1 \{tsbe\} \{sfar\} \{ts2\} \{sfar\} \{ts2e\} -1)" savecurrent=false}
N -180 290 -180 260 {lab=stp}
C {lab_pin.sym} -180 260 3 0 {name=l13 sig_type=std_logic lab=stp}
N -180 350 -180 380 {lab=GND}
C {gnd.sym} -180 380 0 0 {name=l_gs_Vstep lab=GND}
C {bsource.sym} -40 320 0 0 {name=Bvout VAR=V FUNC="v(vdc_n) + v(amp_n) * v(stp) + v(rate_n) * v(tn)"}
N -40 290 -40 260 {lab=vout}
C {lab_pin.sym} -40 260 3 0 {name=l14 sig_type=std_logic lab=vout}
N -40 350 -40 380 {lab=GND}
C {gnd.sym} -40 380 0 0 {name=l_gbv lab=GND}
C {vcvs.sym} 100 320 0 0 {name=Evdd value=1}
N 100 290 100 260 {lab=vdd_e}
C {lab_pin.sym} 100 260 3 0 {name=l15 sig_type=std_logic lab=vdd_e}
N 100 350 100 380 {lab=GND}
C {gnd.sym} 100 380 0 0 {name=l_ge lab=GND}
N 60 300 30 300 {lab=vout}
C {lab_pin.sym} 30 300 0 0 {name=l16 sig_type=std_logic lab=vout}
N 60 340 30 340 {lab=GND}
C {gnd.sym} 30 340 0 0 {name=l_ge2 lab=GND}
C {ammeter.sym} 220 320 0 0 {name=Vimeas savecurrent=false}
N 220 290 220 260 {lab=vdd_e}
C {lab_pin.sym} 220 260 3 0 {name=l17 sig_type=std_logic lab=vdd_e}
N 220 350 220 380 {lab=vdd}
C {lab_pin.sym} 220 380 1 0 {name=l18 sig_type=std_logic lab=vdd}
C {vsource.sym} -660 520 0 0 {name=Vref value="DC \{vref\}" savecurrent=false}
N -660 490 -660 460 {lab=ref}
C {lab_pin.sym} -660 460 3 0 {name=l19 sig_type=std_logic lab=ref}
N -660 550 -660 580 {lab=GND}
C {gnd.sym} -660 580 0 0 {name=l_gs_Vref lab=GND}
C {vsource.sym} -540 520 0 0 {name=Vclkn value="PULSE(0 1 \{tclk\} \{edge\} \{edge\} \{thigh\} \{period\})" savecurrent=false}
N -540 490 -540 460 {lab=clkn}
C {lab_pin.sym} -540 460 3 0 {name=l20 sig_type=std_logic lab=clkn}
N -540 550 -540 580 {lab=GND}
C {gnd.sym} -540 580 0 0 {name=l_gs_Vclkn lab=GND}
C {vsource.sym} -420 520 0 0 {name=Vgsel value="DC 0" savecurrent=false}
N -420 490 -420 460 {lab=gsel}
C {lab_pin.sym} -420 460 3 0 {name=l21 sig_type=std_logic lab=gsel}
N -420 550 -420 580 {lab=GND}
C {gnd.sym} -420 580 0 0 {name=l_gs_Vgsel lab=GND}
C {vsource.sym} -300 520 0 0 {name=Vgate value="PWL(0 1 \{tg1\} 1 \{tg1e\} 0 \{tg2\} 0 \{tg2e\} 1 \{tg3\} 1 \{tg3e\} 0 \{tg4\} 0 \{tg4e\} 1)" savecurrent=false}
N -300 490 -300 460 {lab=gate}
C {lab_pin.sym} -300 460 3 0 {name=l22 sig_type=std_logic lab=gate}
N -300 550 -300 580 {lab=GND}
C {gnd.sym} -300 580 0 0 {name=l_gs_Vgate lab=GND}
C {bsource.sym} -160 520 0 0 {name=Bclk VAR=V FUNC="v(vdd) * (v(gsel) > 1.5 ? v(clks) : (v(gsel) > 0.5 ? v(clkn) * v(gate) : v(clkn)))"}
N -160 490 -160 460 {lab=clk}
C {lab_pin.sym} -160 460 3 0 {name=l23 sig_type=std_logic lab=clk}
N -160 550 -160 580 {lab=GND}
C {gnd.sym} -160 580 0 0 {name=l_gbc lab=GND}
C {vsource.sym} -420 720 0 0 {name=Vclks value="PULSE(0 1 \{tclk\} \{edge\} \{edge\} \{thigh\} \{slow_period\})" savecurrent=false}
N -420 690 -420 660 {lab=clks}
C {lab_pin.sym} -420 660 3 0 {name=l_clks sig_type=std_logic lab=clks}
N -420 750 -420 780 {lab=GND}
C {gnd.sym} -420 780 0 0 {name=l_gclks lab=GND}
C {code_shown.sym} 300 460 0 0 {name=BENCH only_toplevel=false value="
* run settings and analyses, written into the run folder by nested_ratio.blocks.wcomp.bench
.include settings.spice
.include control.spice
"}
