<!-- Rendered from milestone.md.j2 by `python -m nested_ratio.blocks.rsc.milestone`: edit the template. -->
# rsc, first milestone: the brief's table from hand analysis

Every figure below that `nested size rsc --vin 1.3:2.2 --vout 1.0 --il 50u:200u --rs 500`
computes is filled in from the same code (`sizing.py`, `topology.py`; design inputs: `design.toml`;
limits: `spec.toml`) by `milestone.py`, and `tests/test_rsc_milestone.py` fails when this file differs
from that rendering. Device figures are measured by ngspice at each run (`kit/unit_figures.py`); none
is typed in. The ideal-switch bench's figures are named with the test that holds them. Equations are
those of "A Switched-Capacitor DC-DC Converter Powering an LC Oscillator to Achieve 85% System Peak
Power Efficiency and -65 dBc Spurious Tones" (Urso et al., 2020; "the paper" below), cited by
number. Hand analysis takes no row off the unmet list: benches do.

## The topology, and where this design departs from the paper's

The text copy of the paper has no Fig. 3 table, so the topology is read from Sec. II.B-C and Fig. 4
(`topology.py` docstring). The reading reproduces Eq. 9 and Eq. 10 exactly, and the paper's switch
width (below), but gives 23 distinct CRs from 32 configurations where Table I counts 22, and no
CR 1/2.

The paper's stage modes cannot meet Eq. 14 here. A step of dCR is finer than 0.1 V at
VIN,max = 2.2 V and IL,min = 50 uA only if R_S rises by more than (2.2 dCR - 0.1)/50 uA. It is
monotonic at VIN,min = 1.3 V and IL,max = 200 uA only if R_S rises by less than 1.3 dCR/200 uA.
Both hold together only for dCR < 0.4/7.5 = 0.053, whatever R_S does. The paper's modes leave two
steps of 1/18 = 0.056 (1/2 or 5/9 at the bottom, 7/9 to 5/6 near the top) with nothing between them.
Through the same code, its best state set misses Eq. 14 by 97 mV
(`test_paper_space_cannot_meet_eq14_but_the_cell_can`).

**Decision:** every stage is the same two-cap, nine-switch cell, so each stage offers 2:1, 3:1 and
3:2. The paper already sizes all stages alike (Sec. II.C), so this costs one series switch per
stage and no new capacitance. The space grows to 108 configurations and 37 CRs, which fill the
1/18 gaps (14/27, 22/27) and add CRs below 1/2 (13/27, 4/9).

## Design decisions the later blocks use

- **Flying capacitance.** Each flying cap of each unit is 4 `cap_mim_m3_1` units of 30x30 um, and
  there are 2 caps a stage, 3 stages and 8 units. That makes 192 MiM units.
  - Total: 349 pF at tt (1.818 pF a unit), 309 pF at ll, 392 pF at hh.
  - Per stage: 116 pF. Per cap and unit: 7.3 pF.
  - MiM area: 0.17 mm².
  - The stages are equal, as in the paper (Sec. VI).
- **Switches.**
  - **Type.** Every position is an nfet in its own p-well in deep n-well, with its body tied to its
    source (the lower terminal). The r_on below is measured at the driver's |V_GS| = 1 V on each
    device as drawn: one interleaved unit's device of a position sized as below, Magic's nf=1 device
    with its drawn source/drain geometry, at its own finger width. r_on per um rises as W narrows, so
    the width is solved to a fixed point on the kit's 5 nm grid (`sizing.solve_drawn`); a unit device
    wider than 5 um is drawn as equal fingers (`design.toml` switch.finger_w_max).

    | kind | a unit, as drawn | tt | ss |
    |---|---|---|---|
    | nfet_01v8 | 1 x 2.31 um | 2.30 kohm um | 2.77 kohm um |
    | pfet_01v8 | 4 x 3.88 um | 14.1 kohm um | 18.6 kohm um |
    | nfet_g5v0d10v5 | 5 x 4.77 um | 19.4 kohm um | 28.6 kohm um |
    | pfet_g5v0d10v5 | 53 x 4.96 um | 161 kohm um | 315 kohm um |
    | nfet_01v8 x2 | 2 x (1 x 4.27 um) | 2.18 kohm um | 2.56 kohm um |
    | nfet_g5v0d10v5 x2 | 2 x (10 x 4.77 um) | 19.4 kohm um | 28.6 kohm um |

    PMOS switches would need 7x the width for the same R_on at ss, and 5x the gate
    charge (W C_g at tt).
  - **Why the isolated p-well.** Bodies on the substrate would put most positions above 1.8 V
    (the "body on GND" column of the stress table), which forces thick-oxide devices and body effect.
    In its own p-well, a position sees only its off-state V_DS.
  - **Back-to-back pairs.** 15 of the 33 positions see their V_DS change sign between states, so
    each is two nfets back to back, like the paper's SW3 (Sec. III.A).
  - **Sizing.** Every position is sized for R_on = 150 ohm at ss, at converter level (8 units in
    parallel), on the devices as drawn. That is 18.5 um of nfet_01v8 a position (2.31 um a unit); a pair is
    two devices of 34.2 um (4.27 um a unit). An nfet_01v8 position is 149.6 ohm at ss (the
    grid rounds the width up), 124 ohm at tt and 104 ohm at ff; the process cases take R_on as 118 ohm
    (nominal, the mean of the used kinds' drawn R_on at tt) and 75 ohm (low, the fastest kind's at
    ff; `corner_r_on`). Total switch width is 1.70 mm.
  - **W_opt.** Eq. 19 gives W_opt = 25-28 um for these positions, so the chosen 18.5 um trades a
    little conduction loss for gate charge.
- **Device type.** Stress is the largest voltage across any two terminals at VIN 2.2 V, from the
  node voltages of the Eq. 14 table's states and of the state list's entries (below). It is at most 1.47 V
  except at `mid_b3`, the static switch from stage 3's bottom to mid (the bottom bridge); and at `gnd_b3`, the static switch from stage 3's bottom to GND. `mid_b3` sees 1.96 V (8/9 of VIN), `gnd_b3` sees 1.96 V (8/9 of VIN); each is an
  nfet_g5v0d10v5 of 191 um (5 fingers of 4.77 um a unit). Every other position is nfet_01v8.
- **Gate drive.** At VIN 1.3 V the rails 0..VIN give fewer than 1 V above the source for 30
  of the 33 positions (the "drive from 0..VIN,min" column). The constant-Ron driver (Sec. III)
  therefore needs a supply referenced to each switch's source: a bootstrapped rail. This is the
  gate driver's first requirement.
- **States.** There are 14 states, each CR once, ordered by CR. They were chosen to maximise the
  worst Eq. 14 margin over the four (VIN, IL) corners and three process cases (switches tt/ss/ff
  with MiM tt/ll/hh), then to use the fewest states within 5 % of that margin. From lowest to
  highest CR:

  | # | CR | f_SW |
  |---|---|---|
  | 1 | 13/27 | 10 MHz |
  | 2 | 1/2 | 10 MHz |
  | 3 | 14/27 | 20 MHz |
  | 4 | 5/9 | 10 MHz |
  | 5 | 7/12 | 10 MHz |
  | 6 | 11/18 | 20 MHz |
  | 7 | 5/8 | 20 MHz |
  | 8 | 2/3 | 10 MHz |
  | 9 | 19/27 | 20 MHz |
  | 10 | 13/18 | 20 MHz |
  | 11 | 3/4 | 20 MHz |
  | 12 | 7/9 | 10 MHz |
  | 13 | 22/27 | 20 MHz |
  | 14 | 5/6 | 10 MHz |

  No state needs f_in/4. R_S is 385-793 ohm nominal and 273-933 ohm over the cases.
- **Clock plan.** Both edges of the 20 MHz input are used, so phases are always 25 ns apart.
  - /1: CLK and its inverse, four units on each, f_SW = 20 MHz.
  - /2: a toggle flop on each edge gives four quadrature phases of 10 MHz, two units on each.
  - /4: a two-flop Johnson counter on each edge gives eight phases of 5 MHz, one unit on each.

  This needs no delay line and no faster clock. Each unit sees f_SW = 20 MHz / division.
- **Power budget.** Drivers and control besides gate charge come to 10.5 uW:

  | item | uW |
  |---|---|
  | comparators | 1.0 |
  | FSM | 0.5 |
  | clock and phases | 3.0 |
  | non-overlap generators | 2.0 |
  | driver bias and level shifters | 4.0 |

  Gate charge (Eq. 15, n C_g V_sw^2 f_SW) adds 9.2-22.9 uW, depending on the state.

## The state list the state machine walks

The 14 states above were each given one f_SW for Eq. 14's margin alone, and the first estimate of
efficiency left out every loss that scales with f_SW. `state_list.py` chooses the list the state machine
walks (it sets the ratio and f_SW together: urso2020 abstract and Sec. II.D) from every configuration of
the cell at every division, 324 candidates, counting every loss the library has measured
(`loss_model.py`, converter level, nominal case):

- conduction, R_S IL^2 (Eqs. 6-8);
- drive: each toggled position's driver a period, its charge from vh, vrep, vdd_ctl and VIN measured by
  the switch bench on the extracted cell at the position's own source voltage and VIN
  (`prims/switch/drive_charges.json`), the rails' share counted at the drive rail's efficiency limit;
- plates: the flying caps' plate parasitics of the stage's extraction (`rsc_stage/losses.json`), each
  stage at its own swings;
- junctions: the rest of the stage's measured no-load loss, scaled by each stage's span squared;
- control: the budget lines above for the comparators, the state machine, the clock and the
  non-overlap generators (6.5 uW).

**The rule.** The walk moves one entry a state-machine cycle: up below the window, down above it. From
any entry and any (VIN, IL) it must come to rest inside 0.95-1.05 V in every process case, so every
step keeps 10 mV (the comparators' 3-sigma offset, a threshold's possible shift) from both of
Eq. 14's bounds at the four corners in every case, and the two ends keep as much from the window.
Since a step is bilinear in VIN and IL, the corners bound it everywhere; the test also runs the walk
itself from every entry at every point of the 19 x 7 grid in every case (it rests inside at every one).
Where two entries lie inside the window the walk may rest on either, so the list's efficiency at a
point is the worse of them. The list has the best worst case over the grid, then the best mean.

| # | CR | configuration | f_SW | R_S nom [low..high] (ohm) | VOUT at 1.3 V/50 uA, 1.3 V/200 uA, 2.2 V/50 uA, 2.2 V/200 uA | next step, least..largest (mV) | margin (mV) |
|---|---|---|---|---|---|---|---|
| 1 | 13/27 | 3:1/3:2/3:1 tp | 10 MHz | 793 [649..933] | 0.586, 0.467, 1.020, 0.901 | 49.5..88.7 | 11.3 |
| 2 | 14/27 | 3:2/3:1/3:2 ts | 10 MHz | 762 [623..897] | 0.636, 0.522, 1.103, 0.988 | 49.5..88.0 | 12.0 |
| 3 | 5/9 | 2:1/3:1/3:1 tp | 10 MHz | 732 [595..864] | 0.686, 0.576, 1.186, 1.076 | 49.4..89.3 | 10.7 |
| 4 | 16/27 | 3:2/3:2/3:2 ts | 10 MHz | 700 [570..825] | 0.735, 0.630, 1.269, 1.164 | 23.1..76.9 | 23.1 |
| 5 | 17/27 | 3:1/3:2/3:1 bp | 10 MHz | 808 [662..951] | 0.778, 0.657, 1.345, 1.224 | 29.9..78.5 | 21.5 |
| 6 | 2/3 | 2:1/3:2/2:1 tp | 5 MHz | 878 [754..1011] | 0.823, 0.691, 1.423, 1.291 | 45.9..89.2 | 10.8 |
| 7 | 19/27 | 3:2/3:1/3:1 tp | 10 MHz | 870 [715..1023] | 0.871, 0.741, 1.505, 1.374 | 33.7..78.8 | 21.2 |
| 8 | 20/27 | 3:2/3:1/3:1 bp | 10 MHz | 933 [768..1095] | 0.916, 0.776, 1.583, 1.443 | 10.1..72.6 | 10.1 |
| 9 | 7/9 | 3:1/2:1/3:1 bs | 5 MHz | 1110 [959..1274] | 0.956, 0.789, 1.656, 1.489 | 15.1..77.8 | 15.1 |
| 10 | 7/9 | 3:1/3:1/2:1 bs | 5 MHz | 768 [657..885] | 0.973, 0.858, 1.673, 1.558 | 35.1..81.2 | 18.8 |
| 11 | 22/27 | 3:2/3:2/3:1 bp | 10 MHz | 808 [662..951] | 1.019, 0.898, 1.752, 1.631 | 16.7..74.3 | 16.7 |
| 12 | 23/27 | 3:1/3:1/3:2 bs | 5 MHz | 951 [820..1093] | 1.060, 0.917, 1.827, 1.684 | 48.9..85.2 | 14.8 |
| 13 | 8/9 | 2:1/3:1/3:2 bs | 5 MHz | 934 [805..1075] | 1.109, 0.969, 1.909, 1.769 | 38.2..71.7 | 28.3 |
| 14 | 11/12 | 2:1/2:1/3:2 bs | 5 MHz | 888 [764..1022] | 1.147, 1.014, 1.972, 1.839 | (last) | - |

The ends keep 23.2 mV (entry 1 under the window's top at 2.2 V, 50 uA) and 37.3 mV
(entry 14 over its bottom at 1.3 V, 200 uA) in the worst case.

**The reset entry** (the highest ratio, where the start-up block of the next release releases the state
machine) is entry 14, CR 11/12, 2:1/2:1/3:2 bs at 5 MHz.
The list uses 10 configurations the Eq. 14 table does not; the switch positions are sized for both.

**Why these entries.** The drive is 91-96 % of the input power at 1.8 V and 200 uA: each driver takes
455-697 fC from vh a cycle over the VIN range, 181 times or more its switch's gate charge at
1 V. Each entry's f_SW is then mostly the question of which division Eq. 14's steps allow at that
ratio: the list takes /2 for 8, /4 for 6 and never /1. On the same 19 x 7 grid with the same model
(the worst entry the walk may rest on):

| | peak | minimum over VIN at 200 uA | minimum over VIN at 50 uA | mean over the grid |
|---|---|---|---|---|
| this list | 7.31 % | 1.99 % | 0.52 % | 2.03 % |
| the Eq. 14 table | 3.80 % | 1.06 % | 0.30 % | 1.05 % |

**One list, no load bit.** Two lists switched by a load bit can at best give, at every point, the best
candidate inside the window: worst 1.01 %, mean 3.63 %. That bound ignores that each of
the two lists must itself walk; against the one list's 0.52 % and 2.03 % it is not worth a
second list and its hysteresis while the drive sets every figure. The efficiency row stays on the
unmet list by two orders of magnitude: the driver's charge, not the list, is what has to change.

**Checked independently** (`tests/test_rsc_state_list.py`): the ideal-switch bench runs every entry at
its f_SW with the plates' and junctions' capacitances added, at no load and at both ends of the IL
range, and agrees with the model's R_S within 10 %, its input power within 5 % and its no-load power
within 10 %; two entries swapped, or an f_SW taken as half, fail. The drive term against the stage's
own measured drive (every driver of a stage at its real source voltage): within 10 % in each mode.

## The brief's rows, in turn

| row | hand analysis | verdict |
|---|---|---|
| VOUT 1.0 V +-5 % over VIN 1.3-2.2 V, IL 50-200 uA | Some state sits inside the window at every point of a 46 x 16 grid of VIN and IL, in all three cases. The top state (5/6) gives 0.987 V at 1.3 V and 200 uA in the high-R_S case. **Known hard corner (2.2 V, 50 uA):** CR 1/2 alone gives 1.07 V, since it would need R_S of 1 kohm. It is resolved by design: state 1 is CR 13/27 (3:1/3:2/3:1, a ratio the cell allows) at 10 MHz, giving 1.020 V (1.027 V at the lowest R_S). No revision. | confirmed |
| Every state step monotonic (Eq. 14) and finer than 0.1 VOUT | Every step lies between 21.2 mV and 87 mV at all four corners in every case. The worst margin is 13.0 mV. Eq. 14 as printed takes R_S rising with CR; where R_S falls, the code also holds the step at the other load (`eq14`, `step_max`). | confirmed |
| Peak efficiency >= 70 %, drivers and control included | With every measured loss (the state list, above; the headline of `nested size rsc`) the peak is 7.31 % (entry 13, VIN 1.30 V, 200 uA), the minimum over VIN 1.99 % at 200 uA and 0.52 % at 50 uA: the drivers' charge takes the rest. The first estimate, VOUT IL / (CR VIN IL + gate charge + 10.5 uW), best state in the window on a 91 x 4 grid, is a budget-only estimate (Eq. 15's gate charge and the first milestone's budget lines in place of the measured drive, plates and junctions; not the converter's efficiency): 84.9 % (state 14, VIN 1.35 V, 200 uA). | **expected to miss** |
| Ripple <= 40 mVpp at 200 uA | Eq. 26 with the clock plan's interleaving, I_L / (C_fly f_SW N_phases), in the low-C case: 16.2 mV in every state, because f_SW N_phases is 40 MHz at every division. The converter has no output cap of its own; the row is held with the load's 50 pF (`spec.toml` operating.cl, added to the row's condition). The ideal-switch bench at each state's f_SW and phases gives 12.2-17.7 mV there (`tests/test_rsc_ideal.py::test_operating_point_of_every_state`). Eq. 26 does not hold at every CL: it is 1.9x low at 20 pF and 0.4x high at 100 pF (seen with the same bench; no test holds these two). | confirmed |
| Comparator offset <= 10 mV at 3 sigma | Pelgrom scaling from the nfet pair mismatch in TOOLNOTES (sigma 6.0 mV at W 2 um, L 0.5 um), so A_VT is about 6 mV um. 3 sigma <= 10 mV needs WL >= 3.2 um² an input device; W 4 um, L 2 um gives 6.4 mV. | confirmed |
| VOUT back within 20 us after a 50 -> 200 uA step | The FSM moves one state a 1 MHz cycle. The step drops VOUT by at most 150 uA x 933 ohm = 140 mV, and a state step is at least 21 mV, so it takes at most 7 moves plus one cycle of latency: about 8 us. | confirmed |
| Stretch: efficiency >= 80 % | 7.31 % with every measured loss (84.9 % by the first estimate, budget-only: not the converter's efficiency). | **expected to miss** |
| Stretch: spot noise vs 1.5 nV/rtHz | The switches' thermal floor is sqrt(4kT R_FSL): 2.1-2.7 nV/rtHz at R_FSL 280-450 ohm (nominal case, 27 °C). The brief's own R_S (500 ohm, `--rs 500`) is 10x the paper's 50 ohm for a 10x lower load, so the floor is sqrt(10) above the paper's (Sec. IV.B: spot noise scales with R_on). Meeting 1.5 nV/rtHz would need R_FSL below 140 ohm, which means 3x the switch width and about 8 efficiency points (the gate charge scaled at the budget-only estimate's peak), a binding row. | **expected to miss**; the row keeps the brief's 1.5 nV/rtHz (no limit of the brief is eased) and is printed until a bench measures it |

## Checked independently

- **Charge flow.** The charge VIN delivers, from KCL alone, equals the CR for all 108 configurations
  (`test_charge_flow_conserves_energy`).
- **Paper case** (`test_paper_equations_9_and_10_exactly`, `test_paper_case_figures`).
  - Eqs. 2 and 5 agree with the hand arithmetic.
  - Eq. 5 on the paper's rounded range (0.5-0.9) gives its 9 steps.
  - Eq. 19 over the paper's states 1/2..8/9 gives W_opt = 120-135 um (median 127 um), against the
    130 um the paper chose.
- **Ideal-switch ngspice model of the topology** (`ideal.py`, `tests/test_rsc_ideal.py`). Eight
  interleaved units, built from the switch network alone, with three runs a chosen state. The
  figures below are the bench's (a batch of ngspice runs, not rendered here); the test named with
  each holds it.
  - **No-load VOUT/VIN** equals the CR within 0.004 % in every state. A neighbouring CR is at least
    0.74 % away, so a swapped state fails (`test_no_load_ratio_is_cr`, `test_catching_power`).
  - **Deep SSL** (0.05 f_opt): R_S is 0.44-0.76 % below `nested size`. Doubling a_c would be 75 %
    off, so it fails (`test_rs_matches_nested_size_in_ssl_and_fsl`, `test_catching_power`).
  - **Deep FSL** (20 f_opt): R_S is +1.97 to +2.02 % above `nested size`. That is the 1 % dead time,
    since each phase conducts (1/2 - 0.01) T; corrected for it, the two agree within 1 %
    (`test_rs_matches_nested_size_in_ssl_and_fsl`).
  - **At each state's own f_SW and phases, with the spec's loads and CL** (`test_operating_point_of_every_state`):
    - R_S is 2.7-5.8 % below the table, so the table is the conservative one.
    - The input current equals CR IL within 1 %, the premise of the efficiency estimate.
    - VOUT at the four corners agrees with the table.
    - Ripple at 200 uA is 12.2-17.7 mV.
  - **Dependence on the output cap** (seen with the same bench; no test holds it). With CL = 20 pF
    instead of 4 C_tot, the SSL R_S falls 7-11 % below Eq. 7, because Eq. 7 takes VOUT as a DC
    node; the hand figure stays the conservative one.
