# rsc_noc: hand analysis

One stage's non-overlap generator and mode decoder: from the unit's clock it makes the two phases of
"A Switched-Capacitor DC-DC Converter Powering an LC Oscillator to Achieve 85% System Peak Power
Efficiency and -65 dBc Spurious Tones" (Urso et al., 2020; "the paper" or "the reference" below;
Sec. II.B: each interleaved unit embeds a non-overlapping clock generator; Sec. III and Fig. 3(c):
each phase changes state only after the other has), and from the mode bits m31, m32 the nine switch
enables of one stage (`blocks/rsc/topology.py` CELL_SWITCHES, MODES). The limits of `spec.toml` come
from the sections below. "Measured" means the extracted netlist (C-only PEX, every coupling kept)
unless said otherwise; `tests/test_rsc_noc.py` prints every figure at every condition of the table
(its REPORT lines), and each number here is one of those, or of the extra runs named where it is
quoted.

## 1. What is drawn

- **Supply and swing.** vdd_ctl is VOUT, 1.0 V +-5 %, as the paper powers its drivers and NOC from
  the regulated output (Sec. III). Every device is nfet_01v8 / pfet_01v8 at L = 0.15 um, every node
  swings 0..vdd_ctl.
- **Clock and latch.** clk -> I0 -> cb -> I1 -> ck. A cross-coupled NAND latch: y1 = NAND(ck, f2),
  y2 = NAND(cb, f1), low = phase on; B1, B2 buffer them into the phases p1 = NOT y1, p2 = NOT y2.
- **Feedback delay (one a phase).** p_k -> D_kB (inverter) -> r_k -> RD_k (res_xhigh_po_0p35,
  L = 12 um, about 70 kohm) -> h_k, loaded by two nfet MOS caps CD_k (4/0.15 um each) -> D_kC (the
  detector, nfet 4 um against pfet 1 um: it trips as h_k rises) -> e_k -> D_kD -> f_k. f_k high means
  "phase k has been off for the delay", and only then may the other NAND pull its phase on.
- **Decoder.** en_t1, en_m2b (phase 1) and en_m1t, en_b2 (phase 2): two inverters from the phase;
  en_t2, en_m1b = p1 AND NOT m31; en_m2t, en_b1 = p2 AND NOT m32; en_x = (p1 AND m31) OR (p2 AND m32).
  Each enable has its own driver (n 1 / p 3 um) for the 30 fF of a switch driver's input and wire.
- **Sizes (layout.SIZE).** Every net of the rows carries 10-45 fF of wire (its met2 tracks and its
  met3 vertical). The loop's gates are therefore sized for the wire, not for their fan-out: clock
  inverters 1/2 um, latch NANDs 2/2, phase buffers 2/5, RC driver 2/4, detector 4/1, return 2/4.
- **Floor plan (layout.py).** An NMOS row under a PMOS row, in this order: the clock's inverters, the
  two delays interleaved stage by stage (D1B D2B, CD1 CD2, D1C D2C, D1D D2D), the latch and phase
  buffers, the mode inverters, the decoder. The two resistors stand left of the rows, beside the
  delays. r_k and h_k are met2 tracks above the rows. h1 and h2 (18.1 and 19.3 fF) then differ by
  only 1.2 fF, and the two dead times agree within 0.22 ns at every condition.
- **Pins (met3, on the outline).** clk, m31, m32 alone on the bottom edge. The nine enables and both
  supplies are on the top edge, each at its vertical's x, so that rsc_stage takes every track-bound
  pin from one edge. `layout.pin_table()` gives the order and x. The cell is 77.67 x 49.47 um.

## 2. Dead time: limits and how it arises

- **Limits.** At least 2.5 ns at every corner: a switch's turn-off is up to 2 ns (the row t_off
  of `prims/switch/spec.toml`), plus 0.5 ns of margin. The longest must leave each half period (25 ns
  at 20 MHz) mostly on: 9 ns (Sec. 3). The overlap must be zero (Sec. II.B, Sec. III of the reference).
  An overlap closes two switches in series across a flying cap or between stage terminals.
- **The loop.** At the clock's rising edge phase 2 goes off first: cb falls, y2 rises, p2 falls. Then
  r2 rises, h2 charges through RD2, e2 falls once h2 passes the detector's nfet threshold, and f2
  rises. y1 falls and p1 rises; the decoder turns phase 1's enables on. The dead time at the enables
  is that loop, plus the decoder's rise less its fall. Measured stage by stage on the extracted
  netlist (2:1, ns from each node's vdd_ctl/2 crossing to the next; `p2 -> p1` is the loop):

  | condition | p2v->r2^ | r2^->h2^ (RC) | h2^->e2v (detector) | e2v->f2^ | f2^->y1v | y1v->p1^ | p2 -> p1 | p1^ -> en_t1^ |
  |---|---|---|---|---|---|---|---|---|
  | ff ll 125 C, 1.05 V | 0.16 | 1.37 | 0.81 | 0.24 | 0.29 | 0.25 | 3.12 | 0.57 |
  | ss hh 125 C, 0.95 V | 0.49 | 1.79 | 2.16 | 0.72 | 0.56 | 0.63 | 6.35 | 1.41 |
  | ff ll -40 C, 0.95 V | 0.87 | 1.66 | 2.06 | 1.06 | 0.88 | 1.18 | 7.71 | 3.52 |

  The RC part stays within 1.4-1.8 ns: about 0.69 x 70 kohm x 34 fF (two MOS caps about 10 fF when
  inverted, the detector's gates 6 fF, 18 fF of wire). The logic part grows 3.4x from the fast corner
  to the slow one.
- **What extraction changed.** The first sizing (0.42-1 um gates, RD 40 um) gave 4.3-5.6 ns in the
  schematic at tt. Extracted, every stage took 4-7x longer, and the delays ran past 15 ns. A phase's
  on-time then shrank to a few ns, too short for its own h_k to fall back below the detector's
  threshold. The latch failed at tt, 27 C. In the first floor plan the two resistors stood right of
  the rows, on 65 um channel tracks that put 22 fF of wire on each h_k. With the resistors already
  moved beside the delays but the first sizes kept, tt gave dead times of -1.9 to 18.6 ns and a
  3.2 ns overlap. The fix:
  - the delays moved beside the resistors, the two interleaved;
  - the loop's gates sized for the wire;
  - RD cut from 40 to 12 um.
  The schematic has no wire, so its dead times are now shorter than the extracted ones: 2.3-3.2 ns at
  tt, 1.3-1.6 ns at ff ll 125 C. They are printed beside the extracted figures. The gate holds the
  extracted ones.
- **Measured (extracted, the table's conditions).**

  | condition | dead time, shortest..longest (ns) | overlap |
  |---|---|---|
  | tt tt 27 C | 4.95..7.09 | 0 |
  | ff ll -40 C | 4.78..8.39 | 0 |
  | ff ll 125 C | 2.94..3.80 | 0 |
  | ss hh 125 C | 4.78..6.25 | 0 |

  The shortest, 2.94 ns, is at ff ll 125 C, 1.05 V (18 % over the 2.5 ns floor). The longest, 8.39 ns,
  is at ff ll -40 C, 0.95 V (7 % under 9 ns).
- **Planted faults (tests/cases/rsc_noc_faults.toml, at ff ll 125 C, 1.05 V, 2:1, extracted).**
  - `no_delay` (faults.short_resistors: each RD removed, h_k merged into r_k): the dead times fall to
    0.87 / 0.83 ns. The min rows catch it.
  - `phases_swapped` (faults.swap_phases): each phase's decoder inputs move from p_k to the other
    side's r = NOT p (r2 for phase 1, r1 for phase 2). p1 and p2 still keep their dead time D, and
    NOT p2 is p1's on-time widened by D at each end. So both phases are on during every dead time:
    they overlap by the dead time. This is the circuit's version of sc21_unit's negated dead time.
    Measured: dead times -3.30 / -3.52 ns and 7.70 ns of overlap a period at 0.1 x vdd_ctl. The
    overlap row catches it.

## 3. Where each row is worst, and why the longest dead time is at ff -40 C

- **Hot is fast at 1 V.** At vdd_ctl 0.95-1.05 V each gate's overdrive is a few hundred mV. A
  threshold that falls by about 1 mV/K matters more than the mobility that falls with temperature.
  So the loop is fastest hot and slowest cold: the temperature inversion of low-voltage CMOS. The
  block's first plan expected the shortest dead time at ff -40 C and the longest at ss 125 C, and
  held the longest to about a quarter of the 25 ns half period there (~6 ns). Measured it is the
  other way round: ff ll -40 C at 0.95 V is the longest (8.39 ns), ss hh 125 C gives 6.25 ns. So the
  row takes 9 ns, which still leaves 16 ns of every half period on.
- **Why cold is so slow here.** Cold at 0.95 V, VT(n) + |VT(p)| comes close to vdd_ctl. Every
  inverter then switches with both devices near threshold. The detector is worst: it is fed by a slow
  RC ramp, so it sits in its transition region longest (2.06 ns against 0.81 ns at ff 125 C). The
  decoder's rise also runs late: 3.52 ns against 0.57 ns, and its fall is faster, so the difference
  adds to the dead time.
- **Shortest.** ff ll 125 C at vdd_ctl 1.05 V: fast devices, hot, low R.
- **The short form.** tt 27 C (typical), ff ll -40 C (the longest dead time), ff ll 125 C (the
  shortest, and the largest current), and ss hh 125 C (the first plan's longest). Each row's worst corner lies
  among them, with the kit's usual pairing of device and RC corners.
- **Beyond the table (extracted, one run each).** The pairing hides two conditions over 9 ns. With
  the high-R corner at -40 C the longest dead time is 9.46 ns at ff hh and 11.0 ns at fs hh (slow
  pfets), both at 0.95 V. The shortest of the mixed corners hot is 3.37 ns at sf ll 125 C. ff hh 125 C
  gives 3.58 ns.

## 4. Supply current

- **Estimate.** Each switched node charges once a period: I = C_sw x vdd_ctl x f_SW. C_sw has these
  parts (a mode switches 7 or 8 of the 9 enables):

  | part | C |
  |---|---|
  | enables' loads, 8 x 30 fF | 0.24 pF |
  | gates on switched nets (23.5 um^2 x about 8.3 fF/um^2, an upper bound) | 0.20 pF |
  | wire to the supplies and static nets (extracted) | 0.24 pF |
  | wire between switched nets (extracted) | 0.12 pF |
  | drain junctions | about 0.04 pF |
  | **total** | **about 0.84 pF** |

  At 1.05 V and 20 MHz that is 17.6 uA. The crowbar current of the slow edges at 1 V (both devices
  conducting at mid-swing) and the leakage come on top. The limit is 24 uA: the estimate with a 35 %
  allowance.
- **The first limit was 12 uA.** It came from a 0.41 pF estimate, the enables and the gates without
  any wire. Extraction shows the wire as large as the gates and the loads together: the schematic
  draws 8.8-10.5 uA at tt, the extracted cell 17.0-20.1 uA. The limit is raised by 2x, the most a
  limit moves in this project. The raise is carried into rsc_stage's efficiency, which counts vdd_ctl.
- **Measured (extracted, over the three modes and both vdd_ctl).**

  | condition | supply current |
  |---|---|
  | tt 27 C | 17.0-20.1 uA |
  | ff ll -40 C | 16.8-19.9 uA |
  | ff ll 125 C | 18.4-22.0 uA |
  | ss hh 125 C | 17.3-20.4 uA |

  The largest is 22.0 uA at ff ll 125 C, 1.05 V, 2:1 (8 % under the limit). 3:1 and 3:2 draw about
  1.1-1.3 uA less than 2:1: one enable fewer switches.
- **For the converter.** About 20 uA a unit at 20 MHz is 160 uA for the eight units of a stage. That
  is the size of the converter's load current. It scales with f_SW and is the first thing to recover:
  - shorter wires (the rows' per-net tracks are the layout style's cost);
  - fewer enable drivers a stage.

## 5. ss -40 C and the near-threshold corners

- **Where the loop stops.** At vdd_ctl 0.95 V the standard-VT devices run out of overdrive when cold
  with slow pfets. Extracted, at tt tt -40 C, sf hh -40 C and ss hh -40 C (0.95 V):
  - the clock's inverters take 2-5 ns an edge and the detector's reset (h_k falling, e_k rising
    through its 1 um pfet) takes about 8 ns;
  - a phase's on-time then shrinks until the latch skips phase 2 altogether (en_m1t stays low at tt
    -40 C).
- **At 1.05 V they run.** Extracted, 2:1:

  | condition | dead times |
  |---|---|
  | tt tt -40 C | 7.04 / 7.05 ns |
  | ss hh -40 C | 2.31 / 10.44 ns |
  | sf hh -40 C | 2.58 / 10.86 ns |

  The ss and sf pair is lopsided by 8 ns: the latch is on its edge there.
- **The schematic (no wire), 2:1.**
  - At 0.95 V it still runs at tt tt -40 C (6.86 / 6.84 ns).
  - It fails at ss hh -40 C (14.7 / -35.3 ns: a phase skipped) and at sf hh -40 C (no edge in the
    window).
  - At 1.05 V, ss hh -40 C gives 4.6 ns.
- **Not in the table.** These conditions are reported here. The remedies are left to the converter's
  design:
  - low-VT pfets (pfet_01v8_lvt, L >= 0.35 um) in the clock path, the latch and the delay's detector
    and return;
  - or a control supply above VOUT at cold.
