# sc21_unit: hand analysis behind the limits in spec.toml

Conditions are the `[bench]` table of spec.toml: VIN = 1.8 V, IL = 100 uA, fsw = 10 MHz (T = 100 ns),
CL = 50 pF, dead time 2 ns, edges 0.5 ns, gate drive 0 / 1.8 V, two units in antiphase on one VOUT.
Equations are from "A Switched-Capacitor DC-DC Converter Powering an LC Oscillator to Achieve 85%
System Peak Power Efficiency and -65 dBc Spurious Tones" (Urso et al., 2020): Sec. II-C Eqs. 7-8
(R_SSL, R_FSL), Sec. II-E Eq. 15 (losses), Sec. V Eq. 26 (ripple). The device figures marked (op) come from
a one-device DC operating point of the kit model (tt, 27 C, Vds = 10 mV) at the switch's on-bias,
not from the bench.

## 1. The cell and its sizes

| device | type | W/L (um) | between | gate | on in | on-bias | R_on (op) |
|---|---|---|---|---|---|---|---|
| XS1 | pfet_01v8 | 8 / 0.15 | vin - top | sw_in_top_b (low = on) | phase 1 | Vsg = 1.8 V | 407 Ohm |
| XS2 | nfet_01v8 | 8 / 0.15 | top - vout | sw_top_out | phase 2 | Vgs ~ 1.0 V, Vsb ~ 0.8 V | 418 Ohm |
| XS3 | nfet_01v8 | 8 / 0.15 | bot - vout | sw_bot_out | phase 1 | Vgs ~ 1.0 V, Vsb ~ 0.8 V | 418 Ohm |
| XS4 | nfet_01v8 | 4 / 0.15 | bot - vss | sw_bot_vss | phase 2 | Vgs = 1.8 V | 192 Ohm |
| XC1 | cap_mim_m3_1 | 30 / 30, m = 6 | top (c0) - bot (c1) | | | | |

C_fly = 6 x (30*30*2 fF/um^2 + 60 um*0.38 fF/um) = 6 x 1.823 pF = 10.94 pF per unit (an AC check of the
model gave 10.91 pF). S2 and S3 pass VOUT ~ 0.8 V: with the gate at 1.8 V their Vgs is only ~1.0 V and
the body effect (Vsb ~ 0.8 V) lifts Vt to ~0.84 V (op), so their overdrive is ~0.16 V against ~1.07 V
for S4; that is why S2/S3 at twice S4's width still have twice its R_on. Corners (op): S1/S2,S3/S4 =
447/556/208 Ohm at ss, 369/295/172 Ohm at ff.

## 2. VOUT: output resistance (row vout_avg, min 0.75 V)

Charge multipliers of a 2:1 unit, normalised to the unit's output charge q_out per period: the flying
cap carries q_out/2 (a_c = 1/2), and each of the four switches carries q_out/2 (a_s = 1/2).

- Eq. 7: R_SSL(unit) = a_c^2 / (f C) = 1 / (4 C f). Two units in parallel: R_SSL = 1 / (8 C f)
  = 1 / (8 x 10.94 pF x 10 MHz) = **1.14 kOhm**.
- Eq. 8: R_FSL(unit) = sum 2 a_s^2 R_on = (R1 + R2 + R3 + R4) / 2 = 1435 / 2 = 718 Ohm; two units in
  parallel: R_FSL = 1435 / 4 = **359 Ohm** (ss 442 Ohm, ff 283 Ohm).
- R_out = sqrt(R_SSL^2 + R_FSL^2) = sqrt(1143^2 + 359^2) = **1.20 kOhm** (ss 1.23, ff 1.18 kOhm).
- VOUT = VIN/2 - IL R_out = 0.900 - 0.120 = **0.780 V** (ss 0.777 V, ff 0.782 V).

Limit: 0.78 V less 30 mV for corners, temperature and layout parasitics (switch wiring adds to R_FSL;
the bottom-plate parasitic steals charge) -> **min 0.75 V**.

## 3. Ripple (row vout_ripple_pp, max 72 mV)

Between two charge transfers the load is fed by the capacitance on VOUT: CL, the flying cap across
VOUT, and the flying cap in series with the stiff VIN (to AC ground it is also a capacitor on VOUT).
If each transfer refilled VOUT at once, the droop over a half period bounds the peak-to-peak ripple:

  dV <= IL (T/2) / (CL + 2 C_fly) = 100 uA x 50 ns / (50 pF + 21.9 pF) = 69.6 mV.

Eq. 26 (IL / (C_fly f)) is the same droop with no output capacitor and one transfer a period; here
the bench capacitor and the two interleaved units set it. During the 2 x 2 ns when all switches of
both units are off only CL holds VOUT; counting that, the bound is 64.0 + 8.0 = **72 mV -> max 72 mV**.
The bound is loose in practice because each refill takes 10-15 ns (the S1+S3 / S2+S4 loops
have 0.6-0.8 kOhm with ~10 pF), so the droop runs over ~36 ns, not 50 ns: expected ~45 mV.

## 4. Efficiency (row efficiency, min 80 %)

- Conduction (intrinsic): an ideal 2:1 draws IL/2 from VIN, so eta_0 = VOUT / (VIN/2) = 0.780 / 0.900
  = 86.7 %.
- Gate drive, Eq. 15 first term: P_drive = n Cg V^2 f. Gate capacitance (op, cgg at the on-bias):
  S1 9.7 fF, S2 and S3 7.5-8.2 fF, S4 4.1 fF: 29.6 fF a unit, n Cg = 59 fF for the pair;
  P_drive = 59 fF x (1.8 V)^2 x 10 MHz = **1.9 uW** (a real driver draws each charging edge's charge
  from its rail and never gets it back: this is the figure the bench measures).
- Eq. 15 second term: R_S IL^2 = 1.20 kOhm x (100 uA)^2 = 12 uW, the same loss as eta_0 above.
- eta = P_out / (P_VIN + P_drive) = (0.780 V x 100 uA) / (90.0 uW + 1.9 uW) = 78.0 / 91.9 = **84.9 %**.
- Layout: the bottom plate (met3) to substrate, ~12 aF/um^2 (the kit's Magic tech file, metal3 area
  cap) over 6 x 900 um^2 = 67 fF a unit, swings 0 to VOUT each period: 2 x 67 fF x (0.8 V)^2 x 10 MHz
  = 0.9 uW at VOUT, ~1 uW from VIN: eta ~ 84 %. At VOUT = 0.75 V (the row's floor) eta = 81.6 %.

Limit: 84 % by hand, less 4 points for the corners and the layout's parasitics -> **min 80 %**.
A phase overlap (fault swap_phases: the phases overlap by the dead time) shorts VIN to VOUT and VOUT
to VSS through the switches for 2 x 4 ns a period and must fail this row.

## 5. Check against the bench (schematic netlist, 27 C)

| corner | vout_avg | vout_ripple_pp | efficiency | R_out = (0.9 V - VOUT)/IL |
|---|---|---|---|---|
| tt | 0.792 V | 44.2 mV | 85.9 % | 1.08 kOhm |
| ss | 0.788 V | 40.0 mV | 85.4 % | 1.12 kOhm |
| ff | 0.797 V | 48.4 mV | 86.3 % | 1.03 kOhm |

Gate drive measured 2.0 uW (hand 1.9 uW). The hand R_out is pessimistic by ~10 %: R_SSL = 1/(8 C f)
assumes a stiff output; with CL = 50 pF the two interleaved caps share charge through VOUT at each
transition and R_SSL falls (an ideal-switch pair with the same caps and timing gives 0.86 kOhm at
CL = 50 pF and approaches 1.14 kOhm as CL grows). swap_phases at tt: efficiency 19.6 %, VOUT 0.684 V,
ripple 104 mV: all three rows fail. The extracted netlist (Magic R+C of the layout: met1-strapped
guard rings, terminals on met2 risers to met3 buses) gave at tt 0.793 V, 42.5 mV and 84.0 %
(ss 0.788 V, 38.5 mV, 83.4 %; ff 0.798 V, 46.5 mV, 84.4 %): the parasitics cost ~2 efficiency points,
inside the 3-point allowance of Sec. 4.

## 6. Corners: where each row is worst

The bench runs at triples [device corner, RC corner, temperature] (spec.toml `[bench] conditions`;
the kit's library composed for each pair by kit/models.py). R_SSL = 1/(8 C f) takes the MiM's RC
corner (ll: C about 11 % low), R_FSL the switches' device corner and temperature. Extracted netlist,
every device corner with the low-C and high-C MiM corners at both temperature extremes:

| device, RC, C | vout_avg | vout_ripple_pp | efficiency | P_drive |
|---|---|---|---|---|
| tt tt 27 | 0.7930 V | 42.5 mV | 83.96 % | 2.26 uW |
| ss ll -40 | **0.7771 V** | 40.3 mV | 82.42 % | 2.16 uW |
| ss ll 125 | 0.7780 V | 42.3 mV | **82.29 %** | 2.28 uW |
| ss hh -40 / 125 | 0.7928 / 0.7957 V | 32.7 / 36.1 mV | 84.06 / 84.14 % | |
| ff ll -40 | 0.7883 V | **51.5 mV** | 83.51 % | 2.28 uW |
| ff ll 125 | 0.7838 V | 46.8 mV | 82.73 % | 2.40 uW |
| ff hh -40 / 125 | 0.8083 / 0.8032 V | 45.2 / 40.8 mV | 85.60 / 84.75 % | |
| sf ll -40 / 125 | 0.7855 / 0.7831 V | 49.1 / 46.9 mV | 83.29 / 82.85 % | |
| sf hh -40 / 125 | 0.8049 / 0.8026 V | 42.8 / 41.1 mV | 85.33 / 84.88 % | |
| fs ll -40 / 125 | 0.7792 / 0.7797 V | 41.0 / 43.0 mV | 82.57 / 82.34 % | |
| fs hh -40 / 125 | 0.7951 / 0.7977 V | 33.0 / 36.7 mV | 84.23 / 84.23 % | |

- vout_avg is lowest at ss ll -40 C: the low-C MiM raises R_SSL, and cold raises the VT of S2 and S3,
  whose overdrive is only ~0.16 V (Sec. 1); hot is 0.9 mV higher.
- efficiency is lowest at ss ll 125 C: the same conduction loss, with the gate drive and the
  leakage both higher hot (cold 0.13 points higher). The high-C MiM (hh) is 1.5-2 points better
  at every device corner: the bottom-plate and drive losses do not outweigh R_SSL.
- vout_ripple_pp is highest at ff ll -40 C: the fastest refills (the droop runs longest between
  them) and the least flying capacitance.

The bench runs the typical triple and these three; each row keeps its margin there (0.75 V:
27 mV; 72 mV: 20.5 mV; 80 %: 2.3 points).
