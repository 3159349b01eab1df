v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {pair_mc_tb: mismatch Monte Carlo of a matched pair (pair_dut)} -560 -320 0 0 0.5 0.5 {}
T {each side diode-connected here (da=ga, db=gb) and fed the same current i_side (signed: into the
drain for NMOS, out of it for PMOS); sources and body on the rail v_rail (0 for NMOS, VDD for PMOS).
sample = V(ga) - V(gb): the difference of V_GS at equal drain currents.
bias (nominal corner, gm_delta > 0): V_GS of side A at i_side and at i_side * (1 + gm_delta).
dut.spice and mc_settings.spice are written into the run folder by nested_ratio.prims.matched.mc} -560 -270 0 0 0.25 0.25 {}
C {pair_dut.sym} 0 0 0 0 {name=x1}
N -100 -60 -160 -60 {lab=ga}
C {lab_pin.sym} -160 -60 0 0 {name=l1 sig_type=std_logic lab=ga}
N -100 -20 -160 -20 {lab=ga}
C {lab_pin.sym} -160 -20 0 0 {name=l2 sig_type=std_logic lab=ga}
N -100 20 -160 20 {lab=gb}
C {lab_pin.sym} -160 20 0 0 {name=l3 sig_type=std_logic lab=gb}
N -100 60 -160 60 {lab=gb}
C {lab_pin.sym} -160 60 0 0 {name=l4 sig_type=std_logic lab=gb}
N 100 -20 160 -20 {lab=rail}
C {lab_pin.sym} 160 -20 0 1 {name=l5 sig_type=std_logic lab=rail}
N 100 20 160 20 {lab=rail}
C {lab_pin.sym} 160 20 0 1 {name=l6 sig_type=std_logic lab=rail}
C {isource.sym} -420 -100 2 0 {name=Ia value="\{i_side\}"}
N -420 -130 -420 -160 {lab=ga}
C {lab_pin.sym} -420 -160 3 0 {name=l7 sig_type=std_logic lab=ga}
N -420 -70 -420 -40 {lab=GND}
C {gnd.sym} -420 -40 0 0 {name=l8 lab=GND}
C {isource.sym} -300 -100 2 0 {name=Ib value="\{i_side\}"}
N -300 -130 -300 -160 {lab=gb}
C {lab_pin.sym} -300 -160 3 0 {name=l9 sig_type=std_logic lab=gb}
N -300 -70 -300 -40 {lab=GND}
C {gnd.sym} -300 -40 0 0 {name=l10 lab=GND}
C {vsource.sym} 300 0 0 0 {name=Vrail value="\{v_rail\}" savecurrent=false}
N 300 -30 300 -60 {lab=rail}
C {lab_pin.sym} 300 -60 3 0 {name=l11 sig_type=std_logic lab=rail}
N 300 30 300 60 {lab=GND}
C {gnd.sym} 300 60 0 0 {name=l12 lab=GND}
C {code_shown.sym} -560 140 0 0 {name=MC only_toplevel=false value="
* the DUT and the run settings (kit library and corner, bias, temperature, sample count and seed)
.include dut.spice
.include mc_settings.spice
.control
if nsamples > 0
* mismatch Monte Carlo: one mc_source (new mismatch draws) and one op a sample; each sample's
* circuit removed after it (remcirc: ngspice keeps every one mc_source loads otherwise)
  setseed $&seed
  let k = 0
  while k < nsamples
    mc_source
    op
    let offset = v(ga) - v(gb)
    echo mcsample $&k $&offset
    destroy all
    remcirc
    let k = k + 1
  end
end
if gm_delta > 0
* the bias (nominal corner): V_GS of side A at i_side, then V(ga) again at i_side * (1 + gm_delta)
* on both sides: g_m/I_D = ln(1 + gm_delta) / |dV_GS|
  op
  set first_op = $curplot
  let vgs_a = v(ga) - v(rail)
  echo opvgs $&vgs_a
  alter ia dc = i_side * (1 + gm_delta)
  alter ib dc = i_side * (1 + gm_delta)
  op
  let dv_gs = v(ga) - \{$first_op\}.v(ga)
  echo gmdv $&dv_gs
end
quit
.endc
"}
