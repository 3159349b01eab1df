# rsc_stage: hand analysis

One stage of one interleaved unit of the converter (stages 1 and 2: T on VIN or on node A, B below
it; stage 3 is the same cell with every position back to back and is built with the converter). The
cell is the topology's (`blocks/rsc/topology.py`: CELL_SWITCHES, CELL_CAPS, MODES); the size model's
equations are those of "A Switched-Capacitor DC-DC Converter Powering an LC Oscillator to Achieve 85%
System Peak Power Efficiency and -65 dBc Spurious Tones" (Urso et al., 2020; "the reference" below),
Sec. II.C (Eqs. 6-8, Seeman's charge multipliers), as `blocks/rsc/sizing.py` codes them.

## 1. What is drawn, and why

- **Positions.** Nine switch positions, each the switch primitive's catalog cell (`prims/switch`:
  nfet_01v8 in its own p-well over deep n-well, body on its source, with its constant-Ron driver and
  level shifter). Kinds and orientation come from `nested size`'s stress table for stages 1 and 2
  (`layout.POSITIONS`; `tests/test_rsc_stage.py` holds them against it): m2t and m1b see their
  off-voltage change sign between states and are two nfets back to back; the other seven are single,
  each with its source on the node that is lower while it is off. m2b and x have the lower node on
  the topology's first terminal (V_off from -0.67 to -0.33 VIN and -0.50 to -0.33 VIN at stage 1), so
  their drains sit on M and c2t.
- **Flying caps.** Two caps of 4 cap_mim_m3_1 units of 30 x 30 um (`blocks/rsc/design.toml`
  [flying_cap]), each the flycap primitive (88 % of its box is MiM). Which plate is the bottom (met3,
  toward the substrate): in 2:1 every plate swings (T - B)/2; in 3:1 c1t and c1b swing 2/3 and c2t,
  c2b 1/3; in 3:2 the other way round. Summed over the three modes the top and bottom plates of each
  cap swing alike, so the bottom plates go on c1b and c2b (the test checks that no top plate swings
  less than its bottom plate).
- **Non-overlap generator and mode decoder.** The rsc_noc block: one clock input, each phase changing
  only after the other has (Fig. 3(c) of the reference, Sec. II.B), the mode inputs m31 and m32
  one-hot (2:1 with both low), one enable a position.

## 2. R_S of a stage alone

Per period one unit of charge leaves through M. Solving KCL per phase at every plate (as
`topology.charge_flow` does for the converter; `predict.stage_flow` for one stage):

| mode | a_c each cap | switches conducting, charge each | rho = sum a_c^2 / share | k_FSL = sum 2 a_s^2 |
|---|---|---|---|---|
| 2:1 | 1/4 | 8 x 1/4 | 1/4 | 1 |
| 3:1 | 1/3 | 7 x 1/3 | 4/9 | 14/9 |
| 3:2 | 1/3 | 7 x 1/3 | 4/9 | 14/9 |

R_SSL = rho / (f_SW C_stage) (Eq. 7), R_FSL = k R_on (Eq. 8), R_S = sqrt(R_SSL^2 + R_FSL^2) (Eq. 6).
At 20 MHz with C_stage = 8 x 1.82 pF = 14.5 pF and R_on = 994 ohm a unit (the size model's nfet_01v8
at tt, |V_GS| 1.0 V, 2.31 um): 2:1 R_SSL 860, R_FSL 990, R_S 1310 ohm; 3:1 and 3:2 R_SSL 1530,
R_FSL 1550, R_S 2180 ohm.

The size model takes R_on at |V_GS| = 1.0 V (`design.toml` drive_vgs) and 50 % of the period a phase
(Eq. 8), at tt/ss/ff and 27 C. The stage's prediction is the same equations with the unit figures
measured at the run's own device corner and temperature (`predict.size_figures`: the drawn widths
solved where `nested size` solves them, then r_on at the condition) and the MiM unit at the run's RC
corner. Two things the model leaves out move the real stage in opposite directions:
- the constant-Ron driver ends its on phase near vrep, 1.08-1.28 V over the short form's conditions
  (the replica's operating point, `bench.replica_op`), above the model's 1.0 V: R_on lower;
- each phase conducts for T/2 less the NOC's dead time and the switch's turn-on (3-9 ns and 0.9-2.2
  ns: rsc_noc, prims/switch), so the same charge flows in a shorter time: R_FSL higher by
  1 / (1 - 2 (t_dead + t_on) / T), 1.25 at tt and up to ~1.6 cold.
Where the two cancel (tt, ss 125 C, sf 125 C) the row holds; cold, where the dead time is longest,
the duty wins (Sec. 6).

The rows hold the drawn stage to the model that `nested size` and the state list build on, in the
bands the converter's ideal-switch bench holds that model to (`tests/test_rsc_ideal.py`): no-load VOUT
within 0.5 % of the mode's ratio (its VOUT/VIN against the CR), and R_S within 15 % of the prediction
(its band at a state's own f_SW with a 50 pF CL: Eq. 6 is ~4 % high near f_opt and Eq. 7 up to ~10 %
high with a small CL, and a factor of 2 still fails).

## 3. Ripple

The stage alone delivers its charge in two phase-long bursts (2:1: half a period's charge each;
3:1: 1/3 and 2/3; 3:2: 2/3 and 1/3), while the load draws IL/8 throughout. The worst case for the
output's swing is the load's charge of one half period held by CL alone:
dV_pp <= (IL/8) T / (2 CL) = 25 uA x 50 ns / (2 x 50 pF) = 12.5 mV. That is the rows' limit. The
interleaved converter's ripple (8 units, the clock plan's phases) is the brief's row and is far lower.

## 4. Efficiency

P_out / P_in with P_in = P_T + P_B (the stage's own conversion) + P_vdd_ctl (the NOC, the level
shifters' inputs) + P_vin (the level shifters' cascode bias) + (P_vh + P_vrep) / eta_rail, eta_rail
the drive_rail block's efficiency limit (40 %): the rail and the replica are fed from VOUT through
that pump. The conversion alone is VOUT / (ratio VIN) less the bottom plates' and wells' losses.
The switch cell measured about 1.1 pJ a position a cycle from vh (`prims/switch/analysis.md` Sec. 7:
the level shifter and the thick gates swinging 0..VH): eight toggling positions at 20 MHz take about
0.17 mW from vh, against P_out = 21 uW at IL/8. The row (70 %, the brief's) is expected to miss by
that much; the miss stands on the unmet list with its figure.

## 5. The bench's time step

A 2:1 run of 40 periods at 20 MHz (the switches' schematic, ideal enables) gave VOUT 0.87468 /
0.86084 / 0.84698 V at 0 / 12.5 / 25 uA with a 50 ps largest step, and 0.87468 / 0.86092 / 0.84714 V
with 2 ns (R_S 1109 against 1102 ohm, 0.6 %): 2 ns is the bench's step, at a sixth of the run time.

On the extracted stage (tt tt 27 C, 2:1, the bench as it runs now) the largest step moves nothing
(2, 4 and 8 ns: R_S 1392 / 1388 / 1388 ohm, the same run time): the drivers' edges set the steps. The
tolerance does. At tt 2:1, reltol 2e-3 against 1e-3 read R_S 1400 against 1392 ohm (+0.6 %) in 92
against 113 s; but at fs tt -40 C in 3:1, R_S reads 2832 / 2865 / 2961 ohm and the ripple 17.76 /
17.98 / 18.42 mV at reltol 5e-4 / 1e-3 / 2e-3 (92 / 70 / 54 s). So the bench keeps 1e-3 (`[bench]
reltol`): +1.2 % on R_S against the converged figure, where 2e-3 would put +4.6 % into a 15 % band to
halve CI's time of this block. The trapezoidal rule would take 70 s against 113 at tt but moved the
ripple by -5 % and P_vh by +2.6 % (its ringing on the edges): not used.

## 6. Measured (extracted C only and schematic; VIN 1.75 V, 20 MHz, IL/8 = 25 uA, CL 50 pF)

Each condition runs the three modes from an empty start: T held at 0 for 6 periods while the
drivers' reservoirs fill, ramped to VIN over 6, then 16 more periods before the no-load window (spec
[bench]). One condition takes 220-340 s of one core. Figures as CI prints them (extracted | schematic,
with each MiM's plate capacitance added by the bench (below) | nested size):

| condition | mode | VOUT no load (ideal) | R_S (size) | ripple | efficiency | P_vh | P_vdd_ctl |
|---|---|---|---|---|---|---|---|
| tt tt 27 | 2:1 | 0.8655 \| 0.8717 (0.875) | 1392 \| 1176 (1319), +5.5 % | 14.4 \| 6.0 mV | 2.9 \| 5.3 % | 260 uW | 27 uW |
| tt tt 27 | 3:1 | 0.5753 \| 0.5790 (0.5833) | 2262 \| 1950 (2178), +3.9 % | 15.2 \| 9.3 mV | 2.0 \| 3.8 % | 228 uW | 25 uW |
| tt tt 27 | 3:2 | 1.155 \| 1.163 (1.167) | 2270 \| 1947 (2178), +4.2 % | 14.9 \| 8.3 mV | 4.2 \| 7.8 % | 227 uW | 25 uW |
| ss ll 125 | 2:1 / 3:1 / 3:2 | errors 1.10 / 1.34 / 1.06 % | 1478 / 2405 / 2421 (1648 / 2697 / 2697), -10 to -11 % | 13.0-14.8 mV | 2.0-4.1 % | 232-265 uW | |
| ff hh -40 | 2:1 / 3:1 / 3:2 | 1.05 / 1.51 / 0.99 % | 1338 / 2186 / 2199 (1043 / 1761 / 1761), **+24 to +28 %** | 15.3-15.9 mV | 2.0-4.2 % | 233-266 uW | |
| fs tt -40 | 2:1 / 3:1 / 3:2 | 0.98 / 1.47 / 1.08 % | 1712 / 2865 / 2858 (1427 / 2342 / 2342), **+20 to +22 %** | 16.2-18.0 mV | 1.9-4.0 % | 239-272 uW | |
| sf tt 125 | 2:1 / 3:1 / 3:2 | 1.00 / 1.15 / 0.92 % | 1277 / 2065 / 2089 (1313 / 2170 / 2170), -3 to -5 % | 13.0-14.2 mV | 2.1-4.2 % | 228-261 uW | |

SOA passes on every extracted run (worst |V_DS| 1.61 V at ff hh -40 C, margin 0.19 V).

### What misses, and why (each stands on the unmet list with its figure)

- **No-load VOUT (1.0-1.5 %, limit 0.5 %; schematic 0.35-0.74 % with the MiMs' own plate capacitance, 0.04-0.25 % without).** The plates' parasitics load the
  output. In 2:1 the bottom plates join M in phase 1 and B in phase 2, so each cycle they take their
  parasitic charge from M and dump it to B; the top plates bring theirs from T to M. From the
  extraction (losses.json parasitics_f) a bottom plate has ~187 fF to quiet nets (vss 94-101, vh 49,
  B 42 fF) and a top plate ~99 fF: net (187 - 99) fF x 0.875 V x 20 MHz = 1.5 uA a cap, 3 uA for
  the stage, 4.3 mV across R_S = 1.39 kohm: half the 2:1 error. The other half is the drivers' own
  flying caps, whose lower plates swing between vss and the switch's source once a cycle (the
  positions with their source on M or on a plate). Not a bench artefact: the bare schematic has
  neither, and the flycap's own plate capacitance alone (below) brings it half way.
- **Ripple (13-18 mV, limit 12.5 mV; schematic 6.0-9.3 mV).** Sec. 3's bound counts the load's charge
  on CL alone. The extraction adds the same plate charge as a step at each phase edge: 2 x 187 fF x
  0.875 V / 50 pF = 6.5 mV down as the bottom plates join M, 3.5 mV up as the top plates do (the
  2 ns average of the extracted 2:1 waveform is 13.4 mV peak to peak, lowest a quarter period after
  the rising edge). A smaller bottom-plate parasitic (vh and B run beside the plates' routing) or a
  larger CL share would take it back.
- **R_S at the cold corners (+20 to +28 %, limit 15 %).** Sec. 2: the dead time is longest cold
  (rsc_noc: up to 8.4 ns at ff -40 C), so the phases conduct for less of the period than Eq. 8
  assumes, and the model's ff -40 C R_on at 1.0 V is 21 % below its tt figure where the driver's
  R_on hardly moves (the measured R_S spans 1277-1712 ohm over five conditions, the model 1043-1648).
  The bare schematic at the same conditions (`make sim` in a block folder runs it everywhere) is within
  1 % of the model at ff hh -40 C and 14 % at fs tt -40 C: the extraction's wiring capacitance
  lengthens the NOC's dead times and the drivers' turn-on, which Eq. 8 does not see. A rough hand
  estimate of Eq. 8 with the duty the NOC leaves (dead times of 3-7 ns assumed from rsc_noc's
  table, t_on from prims/switch) and R_on scaled to vrep lands within about 10 % at tt, ss 125 C,
  ff -40 C and fs -40 C; measuring the duty on the stage's own waveforms and folding it into Eq. 8 is
  the size model's to take up (the state list, `blocks/rsc/state_list.py`, reads R_S from it).
- **Efficiency (1.9-4.2 %, limit 70 %).** The drive: (P_vh + P_vrep) / 0.4 + P_vdd_ctl is 31-35 pJ a
  cycle a stage (losses.json), 30 times what the stage delivers at IL/8 (1 pJ a cycle in 2:1). P_vh
  alone is 230-270 uW, 11-13 pJ a cycle for nine positions, against the switch cell's 1.1 pJ a position:
  the level shifters' crowbar current while their inputs slew is the difference. The conversion
  itself (P_out over P_T + P_B) is 57 % in 2:1 at IL/8 (20.8 of 36.6 uW), the plates' and wells' 15 uW
  included. The converter estimate with these losses is Sec. 7.
- **SOA of the schematic, and the MiM's missing plate capacitance.** The kit's MiM model is the
  capacitance between its plates only. In the bare schematic a flying cap therefore floats through the
  dead time and the drivers' refresh kicks its common mode (c2b to -0.61 V, c2t to -0.04 V): t2 read
  |V_DS| 1.92 V during the start and 1.80 V in steady state in 3:2, past the thin rating, where the
  layout's plate parasitics hold it (extracted worst 1.61 V). The schematic bench now adds each MiM's
  plate-to-substrate capacitance as the flycap primitive's own extraction measured it (bottom 0.85 %
  and top 0.063 % of C, scaled by area: `bench.with_mim_plate_parasitics`; a pre-layout estimate in
  the bench, never in the block's schematic or LVS netlist). With it the schematic at tt tt 27 C
  passes SOA (worst m2t |V_DS| 1.67 V) and its no-load error rises to 0.37 / 0.74 / 0.35 %, the
  plates' load of the first item.
- **Phase lines (the nine enables) unshielded.** The library's shield rule, applied to the enables as
  if named as clocks, finds 632 um unshielded (limit 2 um): the enables run on met2 tracks beside
  each other and the supplies, and continue inside each switch cell to its level shifter, which the
  rule follows. Recorded as check:rsc_stage_phase_lines_shielded.

## 7. Losses measured for the size model (losses.json)

From the extracted stage at tt tt 27 C (VIN 1.75 V, IL/8) and its extraction:

| | 2:1 | 3:1 | 3:2 |
|---|---|---|---|
| drive ((P_vh + P_vrep) / 0.4 + P_vdd_ctl + P_vin) / f | 34.5 pJ | 30.4 pJ | 30.2 pJ |
| no load (P_T + P_B) / f | 0.74 pJ | 0.73 pJ | 0.86 pJ |
| of which the plates, sum C_ij dV^2 | 0.44 pJ | 0.53 pJ | 0.53 pJ |
| the rest (junctions, wells, drivers' lower plates) | 0.30 pJ | 0.19 pJ | 0.33 pJ |

alpha (bottom plate to the substrate over C, C = 7.60 pF: the four MiM devices and the plates' own
edge coupling, as the flycap primitive counts it): 1.34 % (C1), 1.23 % (C2); to every quiet net (vss,
vh, B, T, M, the supplies): 2.1 % and 2.5 %. The flycap primitive alone reads 0.85 %: the stage's
routing adds the rest (tests/test_rsc_stage.py holds the stage's alpha between the primitive's and
twice it).

The size model's estimate with these (`sizing.efficiency_with_losses`, printed by `nested size rsc`):
each state's three stages a unit at its f_SW, eight units, the plates at each stage's swings, the rest
scaled by each stage's span squared, the control the stage does not hold (comparators, FSM, clock):

| VIN | IL | state (configuration, f_SW) | efficiency | drive | plates | rest | conduction | P_out |
|---|---|---|---|---|---|---|---|---|
| 1.3 V | 50 uA | 12 (3:1/3:1/2:1 bs, 10 MHz) | 0.6 % | 7.62 mW | 38 uW | 15 uW | 1.2 uW | 49 uW |
| 1.3 V | 200 uA | 14 (3:1/2:1/2:1 bs, 10 MHz) | 2.4 % | 7.95 mW | 34 uW | 16 uW | 16 uW | 201 uW |
| 1.75 V | 50 uA | 5 (2:1/3:1/2:1 tp, 10 MHz) | 0.6 % | 7.95 mW | 47 uW | 29 uW | 1.5 uW | 50 uW |
| 1.75 V | 200 uA | 6 (2:1/3:2/3:1 tp, 20 MHz) | 1.2 % | 15.2 mW | 101 uW | 64 uW | 20 uW | 194 uW |
| 2.2 V | 50 uA | 1 (3:1/3:2/3:1 tp, 10 MHz) | 0.7 % | 7.27 mW | 110 uW | 48 uW | 2.0 uW | 51 uW |
| 2.2 V | 200 uA | 2 (3:1/2:1/2:1 tp, 10 MHz) | 2.4 % | 7.95 mW | 98 uW | 46 uW | 24 uW | 196 uW |

(control the stage does not hold: 4.5 uW at every point.) Without the measured losses the same model
estimated a 9 % peak (`prims/switch/analysis.md` Sec. 7, gate charge by Eq. 15 only).

The drive is 97-98 % of the input at every point: the brief's 70 % needs it cut some 40 to 100 times
(fewer positions switching, a lower f_SW where R_S allows, the level shifters' crowbar current).
