# stdcell: hand analysis

The control domain runs from VOUT (brief.md: 1.0 V +-5 %), so every cell must switch, and a
flip-flop must capture, at 0.95 V at the slow corner and the cold end. The cells are the library's own:
single kit devices from Magic's generators (cells.toml), no kit standard cell.

## 1. Which pfet

At 1 V the standard pfet_01v8 (|VT| about 0.6-0.8 V over the corners) runs near its threshold at
ss -40 C, 0.95 V. An inverter (N 0.65/0.15, P 1.3 um) driving a 4x inverter, measured with ngspice on
the kit's models (tests/cases: none; the numbers below are the designer's check that chose the
device, repeated by the Liberty):

| corner, VPWR | tPHL (ns) | tPLH, pfet_01v8 (ns) | tPLH, pfet_01v8_lvt L 0.35 (ns) |
|---|---|---|---|
| tt 27 C, 1.00 V | 0.11 | 0.20 | 0.20 |
| ss -40 C, 0.95 V | 0.21-0.53 | 4.93 | 0.37 |
| ss 125 C, 0.95 V | 0.23-0.34 | 0.25 | 0.32 |
| ff 125 C, 1.05 V | 0.06-0.10 | 0.07 | 0.13 |

The standard pfet's rising edge is 25 times slower at ss -40 C than at tt (the threshold's
temperature coefficient: cold raises |VT| and 0.95 V leaves ~0.15 V of overdrive); the low-VT pfet
keeps it within 2x. Its shortest length in the kit is 0.35 um (kit/devices.py), which the cells take.
The nfet stays standard: its threshold leaves enough overdrive at ss -40 C (tPHL 0.2-0.5 ns).
The price is leakage at ff 125 C (the Liberty's leakage entries; the control budget of rsc holds it).

## 2. Sizes

Each x1 output stage is N 0.65 / P 1.3 um (P at L 0.35 is about half as strong per um as N at
0.15, so 2x width gives rise and fall within a factor of ~2 at tt). Series stacks are widened:
the NAND2's nfets 0.84 um, the NOR2's pfets 2.0 um. Internal nodes of the XOR2, MUX2 and the
flip-flops drive one or two gates a few microns away and are 0.42/0.84 um; the keepers (the
clocked inverter and clocked NAND of each latch) are 0.42/0.42 um so that the transmission gate
(0.42/0.84) overrides them when the latch opens.

## 3. The flip-flops at 20 MHz

The fastest clock the cells see is the 20 MHz input (brief.md), 50 ns a period. The estimate before
layout, on the schematic at ss -40 C 0.95 V: clock-to-Q 5.1 ns (tt 27 C: 0.89 ns; ff 125 C: 0.46 ns).
A counter's longest path is clock-to-Q, two or three gates and the setup time: about 5 + 3 x 1.5 + 3
= 12.5 ns at the slow corner against 50 ns less the SDC's uncertainty, so a setup slack near 35 ns.

What the extracted cells give (the committed Liberty, short form, the table's centre point: 0.4 ns
input, 6 fF): dffr_x1 clock-to-Q 2.02/1.97 ns (rise/fall) at tt 27 C, 8.68/4.75 ns at ss -40 C
0.95 V, 1.03/1.28 ns at ff 125 C 1.05 V: 2-4x the schematic's, the cell's own wiring and junctions
on every internal node of 0.42 um devices. Setup up to 5.0 ns and hold up to 6.3 ns at ss -40 C
(the transmission-gate master behind two clock inverters); at ff 125 C hold up to 2.2 ns. OpenSTA on
the mapped test counter (tests/test_digital_path.py): setup slack 22.8 ns at ss -40 C 0.95 V (the
estimate's 35 ns less the extracted clock-to-Q and setup), hold slack 0.83 ns at ff 125 C 1.05 V: the
shortest path (a bit's own clock-to-Q through one XOR into its D) beats the hold time with 0.5 ns of
the SDC's uncertainty on top. That margin is small: the state machine's paths must not be shorter.

## 4. Reset and set

dffr_x1 and dffs_x1 force their state at either clock level (cells.toml comments): the reset state
of the state machine can be any code, which the state machine's encoding may need.

## 5. Tie cells

A constant comes through a device channel, never a gate tied to a rail (cells.toml): tiehi's pfet is
held on by an nfet that pulls its gate low, and that nfet's gate is HI itself. HI = 0 is not a DC
state: the nfet would be off and its drain's leakage to VGND pulls lo_n down, which turns the pfet on.

## 6. The Liberty's corners and its short form

spec.toml [liberty]: each process corner at its own supply (ss at 0.95 V, tt at 1.00 V, ff at
1.05 V), each at -40, 27 and 125 C: nine libraries. The slowest for setup is ss -40 C 0.95 V
(Sec. 1: cold is slow at 1 V), the fastest for hold ff 125 C 1.05 V or ff -40 C 1.05 V (STA runs
the one spec.toml [sdc] names). CI characterises the short form (every other table point: each
table's four corners and its centre) at every corner; `--full` characterises every point.

## 7. Leakage

The low-VT pfet costs leakage at the hot fast corner (the Liberty's cell_leakage_power, nW): inv_x1
1.5 at tt 27 C and 396 at ff 125 C 1.05 V; dffr_x1 8.2 and 2457. A state machine of ~30 flip-flops
and ~100 gates would leak ~0.1 mW at ff 125 C, twice the 50 uW the converter delivers at its lightest
load: the state machine (1 MHz, its slack tens of ns) should take standard-VT or high-VT pfets where
it is not timing-critical. That is the state machine's choice; it is printed here so it is not lost.
