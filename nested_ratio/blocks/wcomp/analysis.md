# wcomp: hand analysis

The window comparators tell the state machine, once a microsecond, whether VOUT is below 0.95 V
or above 1.05 V ("A Switched-Capacitor DC-DC Converter Powering an LC Oscillator to Achieve 85% System
Peak Power Efficiency and -65 dBc Spurious Tones", Urso et al., 2020, "the paper" below; Sec. II.D:
two bits, 1 MHz). The limits of `spec.toml` come from the sections below; the benches measure them
(`bench.py`); the figures quoted here as "measured" are the schematic's at tt, 27 C, unless said
otherwise, and the datasheet (`datasheet.json`) holds every row at every condition on the extracted
netlist.

## 1. Supply, inputs and architecture

- **Supply.** The paper runs its drivers and non-overlap logic from the regulated VOUT (Sec. III).
  The comparators do the same: VDD is VOUT, 0.95-1.05 V in regulation. The benches tie VDD to
  VOUT, so each comparator is judged at the supply it has when VOUT sits at its own threshold.
  The thin-oxide devices see at most VDD; the clock and the outputs swing 0..VDD, the state
  machine's domain.
- **Input common mode at the supply.** VOUT and the thresholds (0.95, 1.05 V) sit at VDD. Only an
  NMOS input pair works there; a PMOS pair would be off.
- **StrongARM latch at VDD = 1 V.** With the standard devices, VT(n) + |VT(p)| is about 1 V, so a
  cross-coupled pair at VDD = 0.95 V has almost no drive left to regenerate. A prototype with
  standard devices took hundreds of ns at 1 mV and did not resolve at ss, -40 C. The latch is
  therefore low-VT: nfet_01v8_lvt 2.5/1 and pfet_01v8_lvt 1.5/1 (short low-VT devices leak about
  0.5 uA at ff, 125 C). The input pair, the reset switches, the tail and the logic stay
  standard-VT.
- **Tail.** The tail is a weak device, 0.5/1 um. It holds the pair near moderate inversion during
  integration, so the input stage gains enough to make the latch's mismatch small at the input
  (Sec. 2). At 0.5/2 the lo comparator took 280 ns at ss, -40 C (Sec. 3).
- **Output.** Each StrongARM output drives an equal inverter, and the two inverters drive a NOR SR
  latch and an output inverter. Equal loads on both outputs in every state mean no memory.
  A NAND SR latch driven straight from the outputs showed about 10 mV of hysteresis: the gate that
  flips adds Miller charge to one side only.
  - The two inverters are at L = 0.25 um. Their inputs sag to mid-rail together before the latch
    regenerates, and a longer L cuts that crowbar current: at L = 0.15 um the block drew 0.73 uA at
    ff, 125 C instead of 0.63 uA (schematic).
  - L = 0.35 um was too slow after extraction: the pfet's VT rises with L, and the inverter then
    took 150 ns to lift its set/reset net, with the routing to the SR latch on it, at ss, -40 C.
  - The SR latch and the output inverter stay at L = 0.15 um for speed: at 0.35 um they added about
    130 ns at ss, -40 C.
- **Polarity.**
  - `below` (b0) = 1 when VOUT < 0.95 V. The lo comparator has inp = vth_lo and inn = the filtered
    VOUT.
  - `above` (b1) = 1 when VOUT > 1.05 V. The hi comparator has inp = the filtered VOUT and
    inn = vth_hi.
  - Both sample on the clock's rising edge and hold their outputs until the next one.

## 2. Offset (the brief's row: 10 mV at 3 sigma)

Pelgrom's law with the kit's own coefficients (`kit/mismatch.py`, read from `models_global.spice`):
A_VT = 3.356 mV um (nfet_01v8), 5.456 (nfet_01v8_lvt), 10.89 (pfet_01v8_lvt).

| contributor | device | sigma(VT) | gain to the input (simulated: 10 mV in series with one gate) | at the input |
|---|---|---|---|---|
| input pair | 2 x 4 units of 4/1 um, cross-quad (the `pair` primitive) | A sqrt(2/(m W L)) = 1.19 mV | 1.0 | 1.19 mV |
| latch NMOS | 2 x nfet_01v8_lvt 2.5/1 | 3.45 mV each | 0.3 | 1.0 mV each |
| latch PMOS | 2 x pfet_01v8_lvt 1.5/1 | 8.9 mV each | 0.04 | 0.35 mV each |
| reset switches, tail, logic | | | < 0.01 | - |

- Root-sum-square: sigma is about 1.8 mV, so 3 sigma is about 5.5 mV against the 10 mV row. The
  Monte Carlo finds about 2.3 mV (the latch devices' own size terms in the kit's model add to the
  plain Pelgrom figure).
- The Monte Carlo (tt_mm, 40 samples a netlist in CI) measures the whole block, ladder included.
  The offset is taken as the trip point less the tap's own voltage in that sample, so the ladder's
  mismatch (its own datasheet) is not counted twice.
- The gate holds the 3-sigma figure between 1x and 3x Pelgrom's 3 sigma of the input pair, which
  is 3.56 mV.
- Why the latch's gain is so low (0.3, where the textbook's 1/(g_m/I_D * V_T) would give less):
  the integration phase ends when x and y have fallen by a latch VT. At VDD = 1 V that is a short
  phase. The weak tail and the low-VT latch are the compromise between this gain and the
  regeneration speed (Sec. 3).

## 3. Decision time

- The state machine samples the two bits at the clock's falling edge, half a period (500 ns)
  after the comparators' rising edge. Half of that, 250 ns, is the comparators'; the other half
  is the state machine's setup time and the clock's skew.
- The row is measured at 1 mV of overdrive past the comparator's own trip point, from settled
  inputs (the clock is held while VOUT steps), each way.
- Measured (datasheet.json, extracted): 57 ns (lo) and 35 ns (hi) at tt; 220 ns (lo, VDD 0.95 V) and
  71 ns (hi) at ss, -40 C, the worst corner, with 12 % margin. The schematic gives 89 ns there.
  After extraction the latch itself still resolves in about 100 ns. The rest is the set/reset
  inverter lifting its net, with the routing to the SR latch on it, at 0.95 V and -40 C.
- The first sizing missed this row: 283 ns at ss, -40 C, with the 0.5/2 tail and all the logic at
  L = 0.35 um. The tail at 0.5/1 alone gave 250 ns; the SR latch and the output inverter back at
  0.15 um gave 115 ns.

## 4. Thresholds

- **The ladder.** The ladder primitive: 48 res_xhigh_po_0p35 units of L = 20 um, taps 38 and 42,
  giving REF * 38/48 = 0.95 V and REF * 42/48 = 1.05 V from REF = 1.2 V. The ladder's own
  datasheet holds its ratio within 0.1 %, which is 1 mV, a fifth of the +-5 mV systematic budget
  below. The units are twice the catalog ladder's length for power (Sec. 5); its tap mismatch falls
  by sqrt(2) with them.
- **Kickback and the input filters.**
  - Each input pair draws about 40 fC of gate charge when it turns on, and gives it back at reset.
    That is C_ox W L V_ov, with 16 um^2 a side and V_ov about 0.3 V.
  - The taps sit behind the ladder's Thevenin resistance, R_th = R * k(48 - k)/48: 1.15 Mohm at
    tap 38 and 0.76 Mohm at tap 42 (R = 6.96 Mohm measured).
  - A bare tap would swing by hundreds of mV.
  - So each comparator's other input, VOUT, goes through an equal resistance: RF_lo = 7.917 units
    and RF_hi = 5.25 units of the same resistor, 158.33 um and 105 um.
  - Each of the four nodes carries an equal MiM capacitor: 2 units of 25 x 25 um, about 2.6 pF,
    from the `capbank` primitive.
  - Both inputs of a comparator then have the same RC (tau about 3.2 us lo, 2.1 us hi) and take
    the same kick, so the kickback is common mode.
  - What remains is the difference of the tap's distributed ladder against the filter's single
    resistor, plus the other comparator's kick along the ladder. Measured in steady clocking
    (extracted, ramp lag included): +2.1 to +2.3 mV (lo) and +0.3 to +0.6 mV (hi).
  - Layout symmetry matters as much as the filters. The first extracted layout showed 12 mV of
    offset in each comparator. 1.2 fF more clock coupling on one latch output, and unequal drain
    coupling to the tail node, did it. The cores are now mirror-symmetric (matched nets within
    0.2 fF), and the pair primitive's spines stand mirrored about its source's.
  - The same filter takes VOUT's switching ripple (40 mVpp at 5-20 MHz, rsc row) down by
    2 pi f tau > 60, to under 1 mV, so the comparators do not sample the ripple at a fixed phase.
  - The price is a delay of about tau in the loop, 2-3 us, against the 20 us load-step row.
    It is left for the converter's bench to hold.
- **Threshold error row, +-5 mV (systematic: ladder ratio, kickback, latch systematic offset).**
  - The operating window is +-50 mV.
  - The random offset takes 10 mV at 3 sigma (the brief).
  - A trimmed bandgap's +-0.5 % moves the thresholds by +-4.75 / +-5.25 mV. That tolerance is
    stated in `[operating]`; REF is a bench source in this release.
  - The systematic part gets +-5 mV, so that the three stay near 1.5 % of VOUT together.
  - It is measured with the 1 MHz clock running (the operating condition), on a slow ramp of
    0.25 mV a period from 6 mV below the threshold; the kickback's steady state is built over the
    first ten periods, long before the crossing. The ramp lags the DC trip point by
    0.25 mV/us * tau, about 0.5-0.8 mV, which is included in the figure.
  - Whether the converter's state steps (21-87 mV over the three process cases, milestone.md) fit the window these errors leave
    is the converter's regulation row (rsc.vout_regulation), not this block's.

## 5. Power

- **Budget.** `blocks/rsc/design.toml [power_budget] comparators` is 1.0 uW: the first milestone's
  allocation in its efficiency estimate.
- **The ladder.** It takes REF^2 / R = 1.44 / 6.96 Mohm = 0.21 uW. The catalog ladder of 10 um
  units has a 0.5 uW row (`prims/ladder/limits.toml`). With 20 um units the current halves, so the
  block's share for the ladder is 0.25 uW (row ref_power).
- **The comparators.** They get the rest: 0.75 uW, or 0.75 uA at VDD = 1.0 V (row supply_current).
  - Most of it is the reset edge: about 340 fC a period for both comparators. That is the outputs,
    the latch gates and the input pair's drains recharged to VDD, plus the current that flows
    while the latch regenerates.
  - Leakage adds about 0.1 uA at ff, 125 C, mostly the low-VT PMOS in the evaluation phase.
  - Measured, extracted: 0.52 uA at tt and 0.74 uA at ff, 125 C (1.9 % margin); the schematic gives
    0.40 and 0.61 uA.
  - The wiring adds about 120 fF of switched capacitance. More than a third of it is the input
    pairs' drains and sources (about 21 fF each), whose tracks run the full row for symmetry.
- **The first sizing missed this budget.** It used 8/0.5 input units, a 4/0.5 low-VT PMOS latch
  and logic at L = 0.15, with the ladder of 10 um units. It drew 0.51 uA at tt and 1.03 uA at
  ff, 125 C. The resizing that fixed it is the present one: the sizes of Sec. 1 and 2 and the ladder
  of 20 um units (above).

## 6. Corners: where each row is worst

- The corner bench runs at triples [device corner, RC corner, temperature] (spec.toml `[bench]
  conditions`; the kit's library composed for each pair by `kit/models.py`). The RC corner moves
  the ladder and the filter resistors together (xhigh_po: -15 % at l, +15 % at h) and the filter
  MiM capacitors (about -11 % / +11 %).
- Extracted netlist, the triples tried:

| device, RC, C | thr. error lo / hi | decision time lo / hi | supply current | ref power | power total |
|---|---|---|---|---|---|
| tt tt 27 | +2.06 / +0.31 mV | 56.8 / 34.9 ns | 0.520 uA | 0.207 uW | 0.727 uW |
| ss hh -40 | +2.06 / **+0.56** mV | **227.8** / **70.7** ns | 0.486 uA | 0.180 uW | 0.666 uW |
| ss ll -40 | +2.06 / +0.31 mV | 218.6 / 70.7 ns | 0.486 uA | 0.242 uW | 0.728 uW |
| ff ll 125 | **+2.56** / +0.31 mV | 31.2 / 23.4 ns | 0.735 uA | 0.243 uW | 0.978 uW |
| ff lh 125 | +2.31 / +0.31 mV | 31.4 / 23.5 ns | **0.736 uA** | **0.243 uW** | **0.979 uW** |
| ff hh 125 | +2.31 / +0.31 mV | 32.2 / 23.9 ns | 0.735 uA | 0.181 uW | 0.916 uW |

- Decision time: the least drive is ss, -40 C (Sec. 3). The RC corner enters through the input
  filters. VOUT steps by 11 mV while the clock is held for 12 us; at hh the filters' tau is about
  1.28 times typical (~4 us lo), so about 5 % of the step, some 0.6 mV of the 1 mV overdrive, has
  not arrived at the deciding edge. ss hh -40 C is the slowest, 228 ns against 250 ns.
- Supply current, REF power and total power: ff, 125 C leaks most (Sec. 5). The low-R corner
  draws 1/0.85 of the ladder's typical current from REF, and the high-C filters add a little kick.
  ff lh 125 C is the highest of all three, with ff ll 125 C within 0.2 %.
- Threshold error: the figures move in whole ramp steps (0.25 mV). The lo comparator's is largest at
  ff ll 125 C, the hi comparator's at ss hh -40 C; both are far inside +-5 mV.
- The bench runs the typical triple and ss hh -40 C, ff lh 125 C and ff ll 125 C. The margins there:
  decision time 22 ns (8.9 %), supply current 14 nA (1.9 %), REF power 6.6 nW (2.6 %), total power
  21 nW (2.1 %).
