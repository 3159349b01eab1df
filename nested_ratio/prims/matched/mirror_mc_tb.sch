v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mirror_mc_tb: mismatch Monte Carlo of a current mirror (mirror_dut), and its g_m/I_D} -560 -320 0 0 0.5 0.5 {}
T {i_ref (signed: into ref for NMOS, out of it for PMOS) drives the diode-connected reference; out is
held at v_out (|V_DS| = the bench's out V_DS); sources and body on the rail v_rail.
MC sample = (I_out / (out_ratio * I_ref) - 1) * 100 %, I_out the current into out (signed like i_ref).
g_m/I_D (nominal corner, gm_delta > 0): V(ref) at i_ref and at i_ref * (1 + gm_delta).
dut.spice and mc_settings.spice are written into the run folder by nested_ratio.prims.matched.mc} -560 -270 0 0 0.25 0.25 {}
C {mirror_dut.sym} 0 0 0 0 {name=x1}
N -100 -20 -160 -20 {lab=ref}
C {lab_pin.sym} -160 -20 0 0 {name=l1 sig_type=std_logic lab=ref}
N -100 20 -160 20 {lab=out}
C {lab_pin.sym} -160 20 0 0 {name=l2 sig_type=std_logic lab=out}
N 100 -20 160 -20 {lab=rail}
C {lab_pin.sym} 160 -20 0 1 {name=l3 sig_type=std_logic lab=rail}
N 100 20 160 20 {lab=rail}
C {lab_pin.sym} 160 20 0 1 {name=l4 sig_type=std_logic lab=rail}
C {isource.sym} -420 -100 2 0 {name=Iref value="\{i_ref\}"}
N -420 -130 -420 -160 {lab=ref}
C {lab_pin.sym} -420 -160 3 0 {name=l5 sig_type=std_logic lab=ref}
N -420 -70 -420 -40 {lab=GND}
C {gnd.sym} -420 -40 0 0 {name=l6 lab=GND}
C {vsource.sym} -300 100 0 0 {name=Vout value="\{v_out\}" savecurrent=false}
N -300 70 -300 40 {lab=out}
C {lab_pin.sym} -300 40 3 0 {name=l7 sig_type=std_logic lab=out}
N -300 130 -300 160 {lab=GND}
C {gnd.sym} -300 160 0 0 {name=l8 lab=GND}
C {vsource.sym} 300 0 0 0 {name=Vrail value="\{v_rail\}" savecurrent=false}
N 300 -30 300 -60 {lab=rail}
C {lab_pin.sym} 300 -60 3 0 {name=l9 sig_type=std_logic lab=rail}
N 300 30 300 60 {lab=GND}
C {gnd.sym} 300 60 0 0 {name=l10 lab=GND}
C {code_shown.sym} -560 240 0 0 {name=MC only_toplevel=false value="
* the DUT and the run settings (kit library and corner, bias, temperature, sample count and seed)
.include dut.spice
.include mc_settings.spice
.control
if nsamples > 0
* mismatch Monte Carlo: one mc_source (new mismatch draws) and one op a sample, each sample's
* circuit removed after it (remcirc: ngspice keeps every one mc_source loads otherwise);
* -i(vout) is the current the DUT draws into out (a source's current is taken into its + node)
  setseed $&seed
  let k = 0
  while k < nsamples
    mc_source
    op
    let mirror_error = (-i(vout) / (out_ratio * i_ref) - 1) * 100
    echo mcsample $&k $&mirror_error
    destroy all
    remcirc
    let k = k + 1
  end
end
if gm_delta > 0
* g_m/I_D of the reference: two op points, the second at i_ref * (1 + gm_delta)
  op
  set first_op = $curplot
  alter iref dc = i_ref * (1 + gm_delta)
  op
  let dv_ref = v(ref) - \{$first_op\}.v(ref)
  echo gmdv $&dv_ref
end
quit
.endc
"}
