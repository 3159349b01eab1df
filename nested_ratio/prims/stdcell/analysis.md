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

The fastest clock the cells see is the 20 MHz input (brief.md), 50 ns a period. Measured on the
schematic (sim form) at ss -40 C, 0.95 V: clock-to-Q 5.1 ns; at tt 27 C 1.0 V 0.89 ns; at ff 125 C
1.05 V 0.46 ns. A counter's longest path is clock-to-Q, two or three gates and the setup time:
about 5 + 3 x 1.5 + 3 = 12.5 ns at the slow corner against 50 ns less the SDC's uncertainty: the
setup slack is expected near 35 ns there (OpenSTA's figure is the row, spec.toml setup_slack).
Hold: the shortest path is clock-to-Q straight into a D input (a toggling bit through one XOR);
at ff 125 C clock-to-Q alone (0.46 ns) exceeds the hold time of a transmission-gate master whose
clock arrives through the cell's two internal inverters, so the hold slack is positive without
delay cells.

## 4. Reset and set

dffr_x1 and dffs_x1 force their state at either clock level (cells.toml comments): the reset state
of the state machine can be any code, which the next issue's encoding may need.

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
