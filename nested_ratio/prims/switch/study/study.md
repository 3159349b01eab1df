# Switch driver study (schematic, every node with its wiring capacitance)

Written by `python -m nested_ratio.prims.switch.study` from study.toml; the rows of study.json in one table.
20 MHz, tt 27 C over VIN [1.3, 1.75, 2.2] x source [0.0, 0.333, 0.667, 0.889] of VIN,
and ss 125 C, ff -40 C, fs -40 C, sf -40 C at (VIN, source) [[1.3, 0.0], [2.2, 0.8888888889]]. Energy a cycle at its source (vh / 0.40, vdrv at VIN).

| candidate | switch | energy a cycle (fJ) | largest by supply (fJ) | V_GS on (V) | R_on (ohm), Monte Carlo | t_on / t_off max (ns) | thin max (V) | vdrv max / headroom (V) | source +0.6 / -0.6 V: max abs(g-s) off (V), V_GS after |
|---|---|---|---|---|---|---|---|---|---|
| coupled | b2b | 36.5 .. 81.9 | vdrv 69.0, enb 9.2, enx 3.8 | 1.016 .. 1.208 | 73.1 .. 127.3; MC 40: 93.5 .. 98.9 (outside the window) | 1.69 / 0.89 | 1.37 | 1.32 / 0.10 | +0.6: 0.59, 0.58 (NOT immune); -0.6: 0.30, 1.10 (NOT immune) |
| coupled | single | 22.6 .. 49.2 | vdrv 38.9, enb 7.5, enx 2.8 | 1.016 .. 1.208 | 86.1 .. 128.3; MC 40: 87.9 .. 98.6 | 1.32 / 0.52 | 1.37 | 1.32 / 0.10 | +0.6: 0.50, 0.76 (NOT immune); -0.6: 0.11, 1.09 |
| landed | b2b | 1412.1 .. 3326.2 | vh 3050.0, vrep 230.3, en 27.2, vdd_ctl 20.2, vin -0.3 | 0.998 .. 1.156 | 74.4 .. 117.7 (outside the window) | 1.37 / 1.39 | 2.30 (over 1.8) | - | +0.6: 0.69, 1.08 (NOT immune); -0.6: 0.39, 1.10 (NOT immune) |
| landed | single | 1395.2 .. 3196.5 | vh 3011.2, vrep 179.0, en 27.2, vdd_ctl 20.2, vin -0.3 | 1.032 .. 1.190 | 80.2 .. 109.8 | 1.24 / 0.88 | 1.74 | - | +0.6: 0.01, 1.11; -0.6: 0.01, 1.12 |
| latch | b2b | 49.2 .. 184.7 | vdrv 161.3, enx 14.1, enb 9.2 | 1.007 .. 1.193 | 53.6 .. 136.0; MC 40: 94.1 .. 98.0 (outside the window) | 1.08 / 1.05 | 1.44 | 1.39 / 0.10 | +0.6: 0.39, 1.08 (NOT immune); -0.6: 0.20, 1.11 |
| latch | single | 34.0 .. 197.0 | vdrv 177.7, enx 11.6, enb 7.7 | 1.012 .. 1.154 | 87.4 .. 160.4; MC 40: 91.3 .. 104.7 (outside the window) | 1.24 / 0.61 | 1.51 | 1.47 / 0.10 | +0.6: 0.12, 1.07; -0.6: 0.05, 1.10 |
| shared | b2b | 32.8 .. 73.1 | vdrv 64.2, enb 5.3, enx 3.7 | 1.016 .. 1.208 | 73.1 .. 127.2; MC 40: 92.2 .. 97.1 (outside the window) | 1.79 / 0.57 | 1.36 | 1.32 / 0.10 | +0.6: 0.60, 0.58 (NOT immune); -0.6: 0.32, 1.10 (NOT immune) |
| shared | single | 18.9 .. 40.4 | vdrv 33.9, enb 3.8, enx 2.7 | 1.016 .. 1.208 | 86.1 .. 128.2; MC 40: 89.0 .. 98.6 | 1.47 / 0.42 | 1.37 | 1.32 / 0.10 | +0.6: 0.50, 0.76 (NOT immune); -0.6: 0.11, 1.09 |
