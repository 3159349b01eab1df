# Switch driver study (schematic, every node with its wiring capacitance)

Written by `python -m nested_ratio.prims.switch.study` from study.toml; the rows of study.json in one table.
20 MHz, tt 27 C over VIN [1.3, 1.75, 2.2] x source [0.0, 0.333, 0.667, 0.889] of VIN,
and ss 125 C, ff -40 C, fs -40 C, sf -40 C at (VIN, source) [[1.3, 0.0], [2.2, 0.8888888889]]. Energy a cycle at its source (vh / 0.40, vdrv at VIN).

| candidate | switch | energy a cycle (fJ) | largest by supply (fJ) | V_GS on (V) | R_on (ohm) | t_on / t_off max (ns) | thin max (V) | vdrv max / headroom (V) | source +0.6 / -0.6 V: max abs(g-s) off (V), V_GS after |
|---|---|---|---|---|---|---|---|---|---|
| coupled | b2b | 36.2 .. 188.3 | vdrv 175.9, enb 9.3, enx 3.2 | 0.934 .. 1.212 | 67.8 .. 204.3 (outside the window) | 0.87 / 23.95 | 1.66 | 1.48 / 0.10 | +0.6: 0.74, 0.57 (NOT immune); -0.6: 0.42, 1.62 (NOT immune) |
| coupled | single | 22.6 .. 49.2 | vdrv 38.9, enb 7.5, enx 2.8 | 1.016 .. 1.208 | 86.1 .. 128.3 | 1.32 / 0.52 | 1.37 | 1.32 / 0.10 | +0.6: 0.50, 0.76 (NOT immune); -0.6: 0.11, 1.09 |
| landed | b2b | 1412.1 .. 3326.2 | vh 3050.0, vrep 230.3, en 27.2, vdd_ctl 20.2, vin -0.3 | 0.998 .. 1.156 | 74.4 .. 117.7 (outside the window) | 1.37 / 1.39 | 2.30 (over 1.8) | - | +0.6: 0.69, 1.08 (NOT immune); -0.6: 0.39, 1.10 (NOT immune) |
| landed | single | 1395.2 .. 3196.5 | vh 3011.2, vrep 179.0, en 27.2, vdd_ctl 20.2, vin -0.3 | 1.032 .. 1.190 | 80.2 .. 109.8 | 1.24 / 0.88 | 1.74 | - | +0.6: 0.01, 1.11; -0.6: 0.01, 1.12 |
| latch | b2b | 40.8 .. 2379.3 | vdrv 2364.8, enb 9.5, enx 5.8 | 0.489 .. 0.990 | 114.0 .. 31184.5 (outside the window) | 1.09 / 23.95 | 1.96 (over 1.8) | 1.93 / 0.10 | +0.6: 1.18, 0.55 (NOT immune); -0.6: 0.58, 1.26 (NOT immune) |
| latch | single | 34.0 .. 197.0 | vdrv 177.7, enx 11.6, enb 7.7 | 1.012 .. 1.154 | 87.4 .. 160.4 (outside the window) | 1.24 / 0.61 | 1.51 | 1.47 / 0.10 | +0.6: 0.12, 1.07; -0.6: 0.05, 1.10 |
