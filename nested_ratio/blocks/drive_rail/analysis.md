# drive_rail: hand analysis

The converter's switches are nfets, each in its own isolated p-well with its body on its source; each
is driven to a |V_GS| set by a replica diode, the constant-Ron gate driver of "A Switched-Capacitor
DC-DC Converter Powering an LC Oscillator to Achieve 85% System Peak Power Efficiency and -65 dBc
Spurious Tones" (Urso et al., 2020; "the paper" below), Sec. III (Fig. 9(c): "two cascaded
diode-connected transistors ... to generate the desired |V_GS|", "the same type" as the switch so
that V_GS - V_th tracks over PVT). Here the replica is one shared nfet_01v8 diode (vrep) and each driver copies vrep
onto its switch's source with a flying cap; its level shifter and thick-oxide transmission gates swing
0..VH, a rail above VIN. This block makes that rail and that reference. The limits of `spec.toml` come
from the sections below; "measured" figures are the extracted netlist's unless said otherwise, and
`python -m nested_ratio.blocks.drive_rail.bench --full --extracted <pex>` prints every one.

## 1. The rail: VH = VIN + VOUT from a cross-coupled doubler

- VOUT (1.0 V, the control domain) clocks two pump caps' bottom plates in antiphase; their top plates
  t1, t2 are refilled from VIN by the cross-coupled nfets MN1/MN2 while their plate is low and passed
  to vh by the cross-coupled pfets MP1/MP2 while it is high. No-load VH = VIN + VOUT C/(C + C_top),
  C_top the top node's own capacitance (MP's gate and junction, MN's, the wiring: about 0.1 pF against
  9.1 pF).
- Every device sees at most about VOUT between any two of its terminals: MN's are between VIN and
  VIN + VOUT (body on VIN: an isolated p-well on VIN, its deep n-well ring on vh), MP's between VIN
  and VH (n-well on vh), the drivers between 0 and VOUT. The reference's diode sees vrep (1.08-1.33
  V). So every device is thin oxide; the SOA step of every bench run holds it: the worst pair over all
  30 runs of the full form is MR's V_GS, 1.33 V at ss 125 C (margin 0.47 V); the pump's own worst is
  MD1N's V_DS, 1.23 V (the plate's overshoot at the empty start). The MiM decap CH sees VH (up to
  3.15 V, rated 5 V).
- Output resistance (slow-switching limit): each cap refills once a period, so R_SSL = 1/(2 f C) with
  f = 20 MHz (the converter's clock, `blocks/rsc/design.toml` clock.f_in): 2.75 kohm at C = 9.1 pF
  (tt), 3.1 kohm at the low-C MiM corner (ll, 8.05 pF).

## 2. Sizes, and why

| device | size | why |
|---|---|---|
| C1, C2 (cap_mim_m3_1, c1 bottom plate on the driven node) | 5 units of 30 x 30 um each: 9.1 pF, 18.2 pF in all | the pump's capacitance budget, about 20 pF (some 5 % of the converter's 349 pF of flying caps, Sec. 6); the bottom plate (the one toward the substrate, ~85 fF extracted) on the driven node, so its parasitic costs drive power, not boost |
| CH (vh to vss) | 8 units: 14.5 pF | ripple = Q_pulse / C: the rated load's 0.21 pC a pulse gives 14 mV |
| MN1, MN2 (nfet_01v8) | 3 / 0.15 um | V_GS = VOUT with no body effect (body = source); small, because its gate and junction are C_top |
| MP1, MP2 (pfet_01v8_lvt) | 15 / 0.35 um (3 units of 5) | V_SG is only VOUT: the standard pfet's VT at ss / sf cold leaves ~0.25 V of overdrive and the pump lost 150 mV at 12 uA; the low-VT pfet gives it back. The off pfet sits at V_SG = -VOUT, so LVT leakage costs nothing. Swept 10-30 um: 30 um lowered the headroom by 14 mV at ss and the efficiency by 4 points at ff 125 C (its gate is C_top); 15 um is the knee |
| MD1, MD2 (plate drivers, from vout) | n 15 / p 45 um (3 and 9 units of 5) | R ~ 100-150 ohm, so the cap's transfer settles in well under 25 ns at ss cold; LVT pfets here (tried in the schematic prototype) cut the efficiency at fs 125 C from ~50 % to ~31 % by their off-state leakage and are not used |
| clock split MI0, MI1, MIX, MIY | 2/4, 2/4, 4/8, 4/8 um | x (3 inversions) and y (2) drive MD2 and MD1: their edges must land together. When both plates are high, MN conducts the top node back into VIN; when both are low, MP conducts vh back into the top node. A first attempt with a minimum first inverter skewed the edges by ~1 ns and lost ~28 mV of no-load headroom (schematic prototype); cross-coupled keepers between x and y gained < 4 mV and were left out |
| MR (nfet_01v8) | 0.42 / 8 um, diode, 2 uA | the converter's one replica (`prims/switch/analysis.md` Sec. 2: the switches' own device type, 2 uA); V_GS = VT + sqrt(2 I / beta), beta = 14 uA/V^2 -> vrep ~1.18 V |
| CR | 1 unit: 1.82 pF | about 2 pF: one unit, the generator's largest |
| RB (res_xhigh_po_0p35) | L = 5 um, ~28 kohm | the bias enters at its own pin: ibias and vrep are two nets (a pin each), the resistor between them carries ibias (56 mV across it) |

## 3. The load

`load.py`, from the rsc sizing (`nested size rsc`; `blocks/rsc/sizing.py`, `topology.py`): the state
with the most driver-cycles a second is state 7, CR 5/8, 2:1/2:1/2:1 top-parallel, f_SW = 20 MHz: 26
positions operated a unit (24 switching, 2 static; every position the state closes in some phase) x 8
units = 208 drivers, 4.16e9 driver-cycles/s. (The 20 MHz states operate 23-26 positions; the 10 MHz
ones 23-25 at half the rate.)

| | charge a driver-cycle | I(vh) | I(vrep) |
|---|---|---|---|
| demand (design.toml, provisional) | q_vh 60 fC, q_refresh 6 fC | 249.6 uA | 24.96 uA |
| rated (what the block is sized for) | q_vh 2.0 fC, q_refresh 0.04 fC | 8.32 uA | 0.166 uA |

For scale: the paper's level shifter takes ~104 nW at VIN,max = 2.2 V and 168 operated switches
17.5 uW (Sec. III): 2.4 fC a driver-cycle if that is at 20 MHz, 9.5 fC at 5 MHz.

The bench draws each load in pulses load_delay after each clock edge (both edges: the converter's
switching edges are half an input period apart at every division, `sizing.clock_plan`), each carrying
I / (2 f_in), from a sink that gives way below vknee = 0.2 V (so an empty rail is not pulled below
ground).

## 4. Limits

- vh_headroom, vh_headroom_rated >= 0.9 V: VH at least VIN + 0.9 V at the worst load and VIN min. The
  drivers' level shifters and transmission gates swing 0..VH and must pass the switch's source plus
  its gate drive; a doubler from VOUT gives at most VIN + VOUT (Sec. 1), and the floor sits 0.1 V
  under that ideal boost (finding 3 of Sec. 6: vrep lies above it). It is taken as min(vh) - VIN over
  the window, the ripple included.
  Budget: the no-load boost is 0.955-0.974 V (extracted: ss -40 C, tt 27 C); 0.9 V leaves
  ~40-60 mV for the drop (I R_SSL) and half the ripple. At the rated 8.32 uA: 23-26 mV of drop and
  7-12 mV of half-ripple.
- vh_ripple_rated <= 50 mV: half the 0.1 V between the ideal boost (VOUT) and the 0.9 V floor.
- efficiency_rated >= 40 %: from the converter's budget. The rsc sizing's budget-only estimate of the
  peak (the first milestone's budget lines in place of the measured drive; not the converter's
  efficiency, which `nested size rsc` prints above it) is 84.9 % at VIN 1.35 V and IL 200 uA (Eq. 15's
  gate charge and the control budget included); the brief's row is 70 % (`blocks/rsc/spec.toml` efficiency_peak). Between
  them lie 200/0.70 - 200/0.849 = 50 uW for what the estimate leaves out, of which the rail is one
  item: its whole draw (what it delivers to the drivers' level shifters is in no term of the estimate)
  at the rated load and VIN min, 18.7 uW / efficiency, fits in 50 uW from 37 % up; 40 % keeps a
  little for the rest. By hand the pump switches ~0.55 pF of its own at VOUT and 20 MHz (two bottom
  plates ~0.11 pF each after extraction, two top nodes ~0.1 pF, the plate drivers' and the clock
  split's gates and drains ~0.25 pF): 11 uW; the extracted no-load draw is 18.7 uW at tt 27 C (21.7 at
  ss -40 C, 24.9 at ff 125 C), the rest being the plate drivers' crowbar and reversion at the edges.
  So 18.7 / (18.7 + 18.7 + 0.4) = 49 % at tt and ~43 % at ff 125 C are expected, and measured (50 %,
  43 %). At VIN 2.2 V every figure is ~8 points higher (the same loss against more delivered power).
- startup_time_rated <= 2 us: two cycles of the 1 MHz state machine (`blocks/rsc/design.toml`
  control.fsm_clock): the rail is up before the converter's second state move.
- vrep in [1.0, 1.8] V: at least the |V_GS| the switches' R_on is sized at (`blocks/rsc/design.toml`
  switch.drive_vgs = 1.0 V), at most the thin-oxide rating of the switch it drives
  (`kit/ratings.toml` nfet_01v8 gs); the test holds both to those files.
- vrep_droop, vrep_droop_rated <= 50 mV: a tenth of the switches' overdrive (vrep - VT ~ 0.5 V), R_on
  about 10 % high. The droop of a diode fed by I_b under an average load I_L is I_L / g_m (g_m = 2 I_b /
  V_ov ~ 6.7 uS, 1/g_m ~ 150 kohm) plus a pulse's Q / C_R: 0.166 uA gives 25 + 2.3 mV (measured 24-41
  mV over the full form, most at ss 125 C).

## 5. Figures (extracted, full form; rated load unless said)

| condition | VH - VIN | ripple | efficiency 1.3 / 2.2 V | start-up | vrep | droop (rated) |
|---|---|---|---|---|---|---|
| tt tt -40 | 0.929 | 23 mV | 48.1 / 56.4 % | 497 ns | 1.134 | 25 mV |
| tt tt 27 | 0.942 | 16 mV | 50.2 / 58.6 % | 324 ns | 1.181 | 30 mV |
| tt tt 125 | 0.942 | 16 mV | 48.4 / 56.8 % | 276 ns | 1.249 | 38 mV |
| ss ll -40 | 0.913 | 24 mV | 48.2 / 56.6 % | 882 ns | 1.195 | 27 mV |
| ss ll 27 | 0.931 | 21 mV | 49.9 / 58.4 % | 348 ns | 1.247 | 33 mV |
| ss ll 125 | 0.937 | 17 mV | 50.0 / 58.4 % | 292 ns | 1.325 | 41 mV |
| ff ll -40 | 0.932 | 21 mV | 49.0 / 57.5 % | 347 ns | 1.080 | 24 mV |
| ff ll 27 | 0.939 | 18 mV | 49.6 / 58.0 % | 292 ns | 1.122 | 29 mV |
| ff ll 125 | 0.931 | 15 mV | 43.0 / 51.4 % | 254 ns | 1.183 | 36 mV |
| sf ll -40 | **0.870** (settled, 100 periods) | 21 mV | 46.2 / 54.7 % | 1.66 us | 1.091 | 25 mV |
| sf ll 27 | 0.933 | 21 mV | 49.6 / 58.1 % | 321 ns | 1.136 | 30 mV |
| sf ll 125 | 0.940 | 17 mV | 50.3 / 58.6 % | 265 ns | 1.203 | 38 mV |
| fs ll -40 | 0.928 | 23 mV | 49.2 / 57.7 % | 392 ns | 1.179 | 26 mV |
| fs ll 27 | 0.934 | 19 mV | 48.8 / 57.3 % | 341 ns | 1.226 | 31 mV |
| fs ll 125 | 0.920 | 17 mV | 40.0 / 48.4 % | 291 ns | 1.296 | 39 mV |

At the demand load (249.6 uA) the rail collapses at every condition: mean VH 0.04-0.65 V at VIN 1.3 V
and 0.37-1.55 V at VIN 2.2 V, i.e. VH - VIN = -0.87 to -2.04 V; efficiency 2-46 %; and vrep falls to
~6 mV (droop 1.07-1.32 V: the whole of vrep).

## 6. Findings (for the converter)

1. **The provisional driver charge cannot be carried.** 60 fC x 208 drivers x 20 MHz = 249.6 uA at
   VH ~ 3.2 V is ~0.8 mW into the drivers, four times the converter's largest output power (200 uW).
   A doubler from 20 MHz that holds VH - VIN >= 0.9 V at that load needs I / (2 f dV) = 208 pF a cap
   (dV = 30 mV): ~420 pF of pump capacitance and ~210 pF of decap (6.2 pC pulses), more than the
   converter's own 349 pF of flying caps. The pump built (18.2 pF) carries 8.3 uA: 2 fC a
   driver-cycle in the worst state. The drivers' charge from VH must come down ~30x.
2. **The reference cannot carry 6 fC refreshes.** 24.96 uA of average load on a 2 uA diode is
   impossible (the diode can only sink its bias): vrep collapses. Holding a 50 mV droop at that load
   needs g_m >= 0.5 mS, a bias of ~150 uA in the diode or a buffer between vrep and the drivers. The
   diode as asked (2 uA, 1.82 pF) holds 50 mV up to ~0.2 uA: 0.04-0.05 fC a driver-cycle.
3. **vrep is above VH - VIN.** vrep = 1.08-1.33 V over PVT (tt 27 C: 1.18 V) while VH - VIN is at
   most ~0.96 V with no load (VOUT less the top plates' share). A switch whose source sits at VIN
   (s1.t1, s1.t2, s2.t1, s2.t2, s3.t1/t2 and vin_t3 in the rsc stress table) would have its gate at
   VIN + vrep, 0.1-0.4 V above VH: the thick-oxide transmission gates passing it (n-well on VH) would
   forward-bias, or the copy falls short by that much. Either VH must be VIN + vrep + margin (a
   tripler-like rail, or VOUT-referenced boost above 1.3 V) or the replica must give ~0.8 V (a shorter
   or wider MR, a smaller bias). Not resolved here; the 0.9 V floor of Sec. 4 stands as the row.
4. **The rail's own loss is large against the converter's budget.** 19-25 uW, loaded or not (the
   extracted no-load draw: 18.7 uW at tt 27 C, 21.7 at ss -40 C, 24.9 at ff 125 C; at the rated load
   P_in - P_out is 18.8-24.8 uW), against `blocks/rsc/design.toml` [power_budget] drivers = 4 uW. With
   the 18.7 uW it delivers, it costs the converter ~6 points at its peak (200 uW out: the budget-only 84.9 %
   becomes ~78 %).
5. **sf, -40 C is the pump's weak corner.** Slow pfets cold: the plate drivers' pull-up is weak, the
   rail starts slowly (1.66 us to 90 %) and settles at VH - VIN = 0.870 V at the rated load (0.9 V
   asked). At a 30-period settle it had not settled (the window read VH - VIN 0.44 V, drifting); the
   bench now settles 60 periods, and the short form runs sf ll -40 C, so CI prints the miss and it
   stands on the unmet list (`check:drive_rail_rated_rows`, which the gate driver's item needs). In
   the schematic prototype a pull-up twice as wide gained ~30-60 mV there at ~10 points of efficiency.
6. fs 125 C: efficiency 40.0 %, on the limit (leakage of the fast n side); the short form runs it.

## 7. Extraction and numerics

- C-only extraction (`[bench] pex = "c"`). At tt 27 C an R+C extraction (Magic's extresist, 10.5k
  resistors; 640 s of ngspice against 13 s, 360 MB a raw file) moves the rated figures by: headroom
  0.9366 V against 0.9423 (-5.7 mV), ripple 18.7 mV against 16.4, efficiency 50.18 % against 50.15,
  start-up 370 ns against 324 (+14 %), vrep 1.1814 V against 1.1808. Its vrep droop (88 mV against 30)
  is not comparable: the bench starts only the pin node vrep at its operating point, and with the net
  split into resistor nodes the diode's own node starts empty and is still charging in the window
  (vrep drifts 19 mV between the window's halves; the run's settled check fails it, as it should).
  The headroom's 6 mV is inside the ss margin (12 mV) but not by much: an R+C sign-off would want the
  bench to start vrep's whole net at its operating point (or a DC start with the pump held off).
- max_step 0.5 ns (the clock and load edges are breakpoints): at 0.1 ns the tt figures are headroom
  0.9423 V (0.9423), ripple 16.34 mV (16.35), efficiency 49.96 % (50.15), start-up 324.0 ns (323.9),
  vrep droop 30.37 mV (30.36) - within 0.2 points and 0.1 mV; the run takes 2.5x as long.
- Every steady figure is taken over the last 8 whole periods after 60 from the empty start; a rated
  case whose vh drifts more than 2 mV between the window's halves fails the run's settled check.
- ngspice's meas and numpy's figures from the raw files agree within the gate's 2 % (or the rows'
  1 mV bands); a factor of 2, min taken for max (headroom from max(vh): off by the ripple, 15-24 mV),
  a start-up read at the complement of its fraction all fall outside those bands (tests).

## 8. Layout

170 x 201 um, 62 devices (the MiM array is 19 units: 5 columns, 87 % of the box is MiM). Logic rows
(NMOS p ring on vss, PMOS n ring on vout), the pump block (MN1/MN2 in an isolated p-well: body ring on
vin, n-well ring over the deep n-well on vh, substrate ring on vss; MP1/MP2 in an n ring on vh, 4.5 um
clear of the deep n-well), RB in a p ring, a met2 channel of seven tracks, the MiM columns above.
Pins on the bottom outline (met3): clk (its pin box covers MI0N's and MI0P's gates and their stubs:
no clock metal outside it), vout, vss, vrep, vin, vh, ibias. DRC 0 on both decks, LVS unique with
sizes (W of every merged device, MiM W/L, resistor L), the geometry rules (rings, clock shield, the
isolation rule) clean.
