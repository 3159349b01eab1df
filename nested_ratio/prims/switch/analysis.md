# switch: hand analysis behind the constant-Ron driver

Sources are cited by title or file, and section: "A Switched-Capacitor DC-DC Converter Powering an LC
Oscillator to Achieve 85% System Peak Power Efficiency and -65 dBc Spurious Tones" (Urso et al., 2020;
"Urso" below), `nested_ratio/blocks/rsc/milestone.md` (the first milestone). The figures quoted are
from the benches named with them. CI prints the current figures; this file says why the cell is as it is.

## 1. What a position needs

- **Every switch is an nfet in its own p-well, with its body on its source.** This follows the
  milestone (Switches). A position is one device, or two back to back sharing their source, like
  Urso's SW3 (Sec. III.A).
- **The source rides up to 8/9 VIN.** A gate 1 V above it therefore reaches VIN + 1 V: 2.3 V at
  VIN 1.3 V and 3.2 V at 2.2 V.
- **Each interleaved unit has its own copy of every position.** That makes 8 × 33 = 264 drivers.
  Each drives a gate of a few fF: a 2.31 µm nfet_01v8 is about 2.5 fF.
- **So the driver's own overhead, not the switch's gate charge, decides the cost.** This is the
  opposite of the paper, where one switch is 130 µm (Urso Sec. II.C).

## 2. Where V_GS comes from (the replica)

Urso Fig. 9(c) makes V_GS from devices of the switch's own type, biased by a small current. The
first question is the bias. Swept over tt/ss/ff/sf/fs and -40/27/125 °C:

| gate drive | R_on spread, max/min |
|---|---|
| fixed 1.0 V | 1.86× |
| two stacked nfet_01v8 diodes at 30–200 nA | 2.0–2.5× |
| one nfet_01v8 diode at its zero-temperature-coefficient density (I·L/W ≈ 10–20 µA, V_GS ≈ 0.95–1.15 V) | 1.12–1.2× |

- **Why the diode works there.** Above that density the diode's V_GS rises with temperature. That
  carries the overdrive up as mobility falls.
- **Why per-driver bias fails.** At that density one replica draws tens of nA to µA for a
  minimum-width device of any practical length. One per driver would be 264 × (tens of nA) × (2–3 V):
  30–100 µW of static power. That is against the milestone's 4.0 µW for drivers and level shifters.
  And charging a gate from a replica current of that size takes hundreds of ns, against the 2 ns
  the timing row allows.

**Decision: one replica for the converter.** It is an nfet_01v8 of W/L 0.84/16 at 2 µA (the
drive_rail block's reference, vrep, about 1.17 V at tt). Every driver copies it onto its own source
with a flying cap:

1. In the off phase (on phase for a back-to-back pair), CF sits across vrep/vss.
2. In the other phase, CF sits across h/s.
3. A reservoir MCH (a MOS cap of about 0.5 pF) holds h at about vrep above the source between
   cycles.

On each turn-on the gate takes its charge from the reservoir through a thick-oxide transmission
gate (MPG/MNG). V_GS is vrep less the share, about 0.94 vrep.

- **Static power.** Per position this is nothing beyond leakage. The shared replica and its buffer
  cost a few µW once.
- **Energy.** The per-cycle energy is the charge the reservoir loses (the `q_vrep` of the bench),
  drawn from vrep.

## 3. How the gate gets above VIN: two schemes compared

| scheme | energy a switch and cycle |
|---|---|
| One rail VH = VIN + VOUT (a pump fed by VOUT) gives the gate its charge directly, V_GS set by a per-switch replica biased from VH (Fig. 9(c) as drawn) | Q_g (VH − V_S) for the gate: 2.5–3 fC × 1.1–3.2 V ≈ 3–10 fJ. Plus the replica's static 2 × I_B × VH × T: at I_B = 25 nA and 50 ns, 6–8 fJ a cycle *per position whether it switches or not*. Turn-on through I_B alone: ~300 ns |
| **Floating supply per switch, refreshed by a flying cap from one shared replica (chosen)** | The reservoir's loss a cycle from vrep: q_vrep ≈ 8–13 fC × 1.15 V ≈ 10–15 fJ, with no static part. Turn-on is a charge share: under 2 ns |

- **What both schemes still need.** A ground-referenced level shifter to VIN + VOUT for the thick
  gates that touch the floating node. With thick gates switched 0..VH, both pay q_vh ≈ 100–180 fC
  a cycle from VH in the schematic, 0.25–0.55 pJ (about 455 fC, 1.1 pJ, after extraction: §7). That
  is hundreds of times the gate's own energy, and it is the dominant term (§7).
- **Why the floating supply wins.** It wins on static power and on speed, not on dynamic energy. Its
  remaining cost is the level shifter's, which is ground-referenced and could be shared by every
  position of a unit that switches on the same phase (the rsc_stage block's to decide).
- **A bootstrap cap charged from ground in the off phase (Abo–Gray), rejected.** It needs the gate
  at ground when off, which puts −V_S (up to −1.96 V) across a thin gate. Its cap top would also
  sit below its source, forward-biasing the floating n-well. The flying cap here never puts its top
  below the reservoir.

The rail VH is built as the block `drive_rail`, a cross-coupled doubler clocked from VOUT, with its
own bench.

## 4. R_on over PVT and VIN

The bench's short form is six points (spec.toml [bench] points); CI prints each one with the
extracted figure beside the schematic one. R is at converter level.

- **Full sweep, schematic, single.** Over 5 corners × 3 temperatures × 3 VIN × 4 source voltages
  (180 runs), R_on is 80.6–108.4 Ω, 1.35×.
- **After C-only extraction of the whole cell.** The single is about 90–140 Ω and the b2b
  85–157 Ω (the worst is fs −40 °C with the source at 8/9 VIN). CI prints the figures of the run.
- **sizing.** drive_vgs stays 1.0 V. At the end of an on phase the driver gives 0.97–1.19 V in
  the schematic, so a width sized at 1.0 V at ss keeps margin for the extraction.
- **Where the extremes fall.** The highest R_on is cold with a slow nfet (fs −40 °C). The lowest
  is cold with a fast nfet (sf/ff −40 °C).
- **VIN enters only through the level shifter's swing (VH = VIN + VOUT).** The transmission gate's
  channel charge and its coupling take more from the reservoir at VH = 3.2 V.

### What extraction costs, and why

The reservoir loses a charge Q each cycle: the gate's own, and that of every junction and wire on g
and h. The flying cap gives it back from vrep. In steady state h sits Q (1/C_F + 1/C_H) below vrep,
and each turn-on shares h onto g, so V_GS drops a further C_g,total / C_H.

- **The layout adds more than the devices themselves.** Extracted (C only), g carries 5–8 fF
  against the switch's own 2.5 fF; h carries 21 fF, bf 37 fF, tf 29 fF.
- **The reservoir and flying cap were grown to absorb it.** MCH is now 16 × 8 µm (about 1.1 pF)
  and CF is a 20 × 20 µm MiM (about 0.8 pF).
- **What is left.** The hot and cold fs corners still lose 10–40 % in R_on to extraction.

## 5. Timing (20 MHz, slowest corner)

- **The limit.** 2 ns for each edge (rows t_on and t_off), a twelfth of the 25 ns half period of the
  brief's 20 MHz clock: a phase conducts for T/2 less the dead time and the turn-on, so Eq. 8's R_FSL
  grows by 1 / (1 - 2 (t_dead + t_on) / T) (`blocks/rsc_stage/analysis.md` Sec. 2), and the turn-off
  sets the non-overlap generator's shortest dead time (`blocks/rsc_noc/analysis.md` Sec. 2).
- **Turn-on.** en to x0 through the level shifter, then onb, then the transmission gate shares h
  onto the gate.
  - The slowest case is at source 0 (fs −40 °C and ss 125 °C, VIN 1.3 V).
  - Both transmission-gate devices lose their overdrive as g nears h there: MPG's |V_GS| = h is
    about 1.1 V, and MNG's gate stands only VH − h ≈ 1.2 V above it, body effect included.
  - Schematic: 1.3–1.4 ns. Extracted: 2.0–2.2 ns, against the 2 ns limit. This is a miss, printed
    on the unmet list.
  - **Tried and dropped: MNG in its own p-well on g** (no body effect). It met the fs corner, but
    the well's own capacitance on g pushed R_on at fs −40 °C to 181 Ω.
- **Turn-off.** en to x0 (falling, fast), then onb rising, then MNOFF pulls the gate to its
  source. Extracted, it is at most about 1.8 ns.
- **The level shifter's pull-ups are weak by design.** They must lose to the thin-input pull-downs
  at fs (slow n, fast p), −40 °C. The inputs are lvt thin devices (W 8 µm) under thick cascodes
  biased from VIN.
- **MCL1/MCL2 clamp the cascodes' sources.** They hold them at a VT above vdd_ctl. Without them
  the inputs' V_DS reached 1.83 V at VIN 2.2 V in the full sweep (sf, 27 and 125 °C): an SOA miss.
- **x0d and xb0d, two stages after x0 and xb0, drive the refresh switches.** x0 and xb0 then
  carry only the gate path's loads.

## 6. Back-to-back pairs

- **The pair's common source floats while it is off.** MNOFF dumps the pair's gate charge into it,
  and it rises ~0.2 V, clamped by the drain junctions. The next turn-on first has to pull it back.
- **Tried and dropped: refreshing the pair's reservoir in the on phase**, when the pair holds s.
  - The idea was a schematic of its own, switch_driver_b2b.sch.
  - After extraction the refresh topped the gate up through the whole on phase, and the
    conductance crept.
  - Its t_on, to the last crossing of 90 %, was 4–14 ns at the cold and hot corners, and R_on
    reached 157 Ω.
  - With the single's own driver, refreshed in the off phase, the pair's R_on stays inside
    94–149 Ω after extraction, and its t_on is as the single's.
- **So one driver serves both.**

## 7. The drive cost: the main finding

Each position's cell draws q_vh ≈ 455 fC a cycle from VH after extraction (VIN 1.3 V, 10 and
20 MHz alike; CI prints the figure of the run), with 22 fC from VOUT and 18–28 fC from vrep.
- **Where it goes.** The level shifter's two nodes, its buffers and the thick-oxide gates it
  swings 0..VH (2.3–3.2 V).
- **How that compares.** It is 1.1 pJ a cycle, against the switch's own gate energy of about 3 fJ.
- **Over the converter.** 8 units × 21–24 toggled positions at 10–20 MHz make 1.8–4.2 mW of drive
  loss a state. The first milestone's budget is 13–27 µW (4.0 µW for drivers and level shifters,
  plus the gate charge of Eq. 15).
- **Effect on the efficiency estimate.** At VIN 1.3 V and 200 µA it falls from 84 % (budget) to
  about 9 % (measured).
- **Effect on the rail.** drive_rail cannot carry this load (its own analysis.md, Sec. 6).

**The row e_drive (at most 10 fJ a position and cycle).** The converter's efficiency budget: its loss
model with every driver's charge scaled by k = 0.01 gives the state list's peak 70.8 % against the
brief's 70 % row, and 0.01 of today's cell (1.09 pJ a cycle at VIN 1.3 V, counted as above) is
10.9 fJ. The row counts one period around the measured cycle at 20 MHz, every supply at its source:
the charge from vh, and the replica's (drawn through its buffer from vh: the bench's buffer is an
ideal unity one, so this is the conservative count), at VIN + VOUT over the drive rail's efficiency
(its rated 40 %: the rail commits no measured figure; its hand analysis, Sec. 5, reads 40.0-50.3 % at
VIN 1.3 V); vdd_ctl at VOUT; vin at VIN; and the charge the enable's driver delivers from en's rise to
its fall, at VOUT, into the cell and into a 137 fF capacitor on en: the stage's longest control path
to a cell (en_t1, 695 µm) times the kit's met3 figure for a wire between two neighbouring tracks,
197.6 aF/µm (an upper estimate: the stage's own extraction puts 88 fF on that whole net). Counted so,
the same k of today's cell is 27 fJ: the row is 2.7× stricter than its argument. Measured
(`taskset -c 4,5 env NESTED_JOBS=2 python -m pytest -p no:cacheprovider -q tests/test_switch.py`,
the tree of the commit that adds the row, on d51633b), extracted | schematic: 2.69-5.88 | 1.47-3.33 pJ for the single and 2.77-5.89 |
1.50-3.32 pJ for the b2b over the six points, 270-590× the limit; at tt 27 °C, VIN 1.75 V the single's
4.18 pJ is vh 3.87, vrep 0.13, vdd_ctl 0.02 and the enable 0.17 pJ. vh's share is 90 % of it; but the
enable's wire alone, 137 fJ, is 14× the row, and the shortest path of the stage (202 µm, about 40 fF)
still 4×: no driver meets the row while the enables run the stage's length from one generator. The
miss stands on the unmet list with its figure (check:switch_rows).

Both of these stand on the unmet list, under the efficiency row. What would change it is a matter for
the stage (`blocks/rsc_stage`) and the state list (`blocks/rsc/state_list.py`), not for this cell:
- **Share the level shifter.** One per phase per unit: its outputs are ground-referenced, so only
  the floating part (MPG/MNG/MNOFF and the refresh switches, about a third of q_vh) stays per
  position.
- **Fewer, larger positions.** Fewer interleaved units, so the paper's ratio of switch gate to driver
  overhead comes back (Urso Sec. II.C: one switch is 130 µm there).
- **A floating driver in thin oxide**, level-shifted capacitively, so the overhead swings about 1 V
  instead of VH.
- **vrep must be buffered.** The benches use an ideal unity buffer as a stand-in.
- **Statically-on positions are not refreshed** (no en edges). A slow refresh clock is the remedy.

## 8. The driver study: what a position's drive can cost

`prims/switch/study` compares four candidate drivers on one table in schematic (study.md beside it, written
by `python -m nested_ratio.prims.switch.study` with NESTED_JOBS=2 on 2 cores, about 5 min, on the tree
of the commit that adds the shared group, on 6afdb15; tests/test_switch_study.py re-runs three of its rows in CI).
Every node carries an explicit wiring capacitance (2 fF; the enable 5 fF: a local wire, not the stage's
137 fF of Sec. 7), 20 MHz, tt 27 °C over VIN 1.3/1.75/2.2 V x source 0..8/9 VIN, and ss 125, ff, fs,
sf -40 °C at the extreme (VIN, source) pairs. Energy a cycle is counted at its source: vh and the
replica at VIN + VOUT over the drive rail's rated 40 %, the new candidates' rail vdrv at VIN (a linear
regulator from VIN, held at most 0.1 V below it), the enables at VOUT.

The candidates:
- **landed**: this cell (Secs. 2-7).
- **coupled**: the gate driven through a MiM C1 from one inverter in the vdrv domain; a clamp node gb
  driven through C2 by the opposite phase's enable (the non-overlap generator's other output: it rises
  only after this position's enable falls and falls before it rises, so the clamp never pushes against
  a gate that is still high: a first version that made gb from its own enable lost 18 fC a cycle to
  exactly that race); two cross-coupled thin nfets in the switch's p-well hold each node on the
  source. No floating supply, no thick device, no rail above VIN. V_GS tracks the replica through vdrv.
- **latch**: a thin latch powered from its own reservoir h-s, set through C1 (vdrv) and C2 (the
  opposite enable), the reservoir refilled by the same coupling through the latch's pfets.
- **shared**: the coupled cell with one vdrv inverter and one enable line for a phase group of four
  positions that switch together (2:1 toggles t1, t2, m1b, m2b at once); each position keeps its C1,
  C2 and clamps; the group's energy over four is the position's.

What the table shows (single switch, the sizing's 2.31 µm):
- **Energy.** landed 1395-3197 fJ; coupled 22.6-49.2 fJ (59-96x less, point by point); latch 34-197 fJ. The coupled
  cell's 29.3 fJ at tt, VIN 1.75 V is vdrv 19.3 fJ (11.0 fC at VIN), its own enable 7.3 fJ (the wire's
  5 fF and the inverter's gate) and 2.7 fJ onto the other phase's enable. Its largest point is ss 125 °C
  at VIN 2.2 V, where the replica asks 1.21 V of V_GS and vdrv rises to 1.32 V.
- **Sharing.** The shared group reads 18.9-40.4 fJ a position (single) and 32.8-73.1 (pair): at tt,
  VIN 1.75 V 25.5 against the coupled cell's 29.3 fJ. Only the enable's part moves (7.3 to 3.5 fJ);
  vdrv's 11.0 fC a position stays: it is the gate's own charge and the C1 path (the gate's wire, the
  plate's bottom and the line), not the inverter's.
- **R_on, timing, SOA.** coupled: 86-128 ohm inside the window, t_on at most 1.32 ns (sf -40 °C: the
  vdrv inverter's slow cold pfet), t_off at most 0.52 ns, no thin device above 1.37 V. latch: 87-160
  ohm: at ss 125 °C, VIN 1.3 V vdrv saturates at VIN - 0.1 V and the latch's share leaves V_GS 1.01 V.
- **Monte Carlo (40 samples, seed 20261217, the kit's mismatch at tt 27 °C, VIN 1.75 V, source VIN/3,
  vdrv held at the typical run's value).** R_on: coupled 87.9-98.6 ohm (single) and 93.5-98.9 (pair),
  latch 91.3-104.7 and 94.1-98.0: mismatch moves it by about 10 %, inside the window.
- **Immunity (source stepped 0.6 V in 1 ns while off).** coupled: -0.6 V holds (0.11 V), +0.6 V does
  not: gb is held by the other enable, not by the source, so after the step the clamp's drive falls to
  0.2 V; the gate lags the source by 0.50 V (more off, never on) and the next on phase reaches only
  0.76 V of V_GS. latch: 0.12 / 0.05 V, immune, V_GS after 1.07 V.
- **Back-to-back pairs (4.27 µm each, common source floating as in the converter).** Without help
  the capacitive push moves the floating common source s with the gate. With one more thin nfet (1 µm)
  that ties s to the pair's lower drain b while off (gated by gb in the coupled cell, by qb in the
  latch), the coupled pair reads 36.5-81.9 fJ, t_on 1.69 ns and t_off 0.89 ns at most, R_on 73.1-127
  ohm: ff -40 °C falls 1.9 ohm under the window at V_GS 1.016 V (the replica asks that little there;
  a replica of the pair's own kind would ask more). The latch pair reads 49-185 fJ and R_on down to
  54 ohm at ff -40 °C: its V_GS is set by the refill, which does not follow vdrv in proportion, so the
  study's two-step setting of vdrv leaves it at 1.08-1.12 V there. Neither pair is immune to the +0.6 V
  step (0.59 and 0.39 V). The landed cell's study run puts 2.30 V across a thin device (a to the
  floating s) at the start of the run at VIN 2.2 V: its extracted bench, which starts otherwise,
  passes SOA.

**The floor.** A hard-switched drive draws at least Q_g x V_src: the gate's charge at V_GS ~1.1 V over
the switch's gate (2.5 fF for the single, 9.4 fF for the pair, the sizing's C_g) and its own wire
(2 fF), from a rail made at VIN: 5.0 fC x 1.3-2.2 V = 6.5-11 fJ for the single, 12.5 fC x 1.3-2.2 V =
16-28 fJ for the pair, plus the enable's own wire and input (at least 6 fJ at 5 fF). So 10 fJ a
position is below what any hard-switched driver of these widths reaches, before the layout. What moves
the floor: (1) one vdrv inverter a phase group, its line shared by the positions that switch together
(measured above: it takes half the enable's part and nothing of vdrv's); (2) charge recycling between the two phases' drive lines in the dead time
(halves the lines' energy); (3) vdrv from an efficient converter rather than a linear regulator from
VIN; (4) the enables generated next to the cells (Sec. 7: the stage's 137 fF of enable wire alone is
14x the row).

**The choice.** By energy: the coupled cell, one inverter and enable a phase group, where the source is a DC node (GND, VIN, A, mid, VOUT: b1,
b2, m1t, and the pairs m2t and m1b, whose lower drain is M, with the source clamp), the latch where the
source swings (t1, t2, x, m2b). Not yet done: neither is drawn into the switch cells or signed off, vdrv
(a regulator held by the replica) is not yet a block, and the 10 fJ row stays out of reach as the floor
above shows: all three stand on the unmet list (brief.toml, "the constant-Ron gate driver"). The
row's best figure is the shared group's, 18.9-40.4 fJ a position for the single and 32.8-73.1 fJ for
the pair in schematic (the three attempts: coupled, latch, shared); recycling and an efficient vdrv
would take the single's to about 14 fJ by hand (11 fC x 1.5 V / 2 + 6 fJ), still above 10 fJ.
