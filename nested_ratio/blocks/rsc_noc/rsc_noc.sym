v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -200 100 -200 100 200 -100 200 -100 -200 {}
T {@symname} 0 -220 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 205 0 0 0.3 0.3 {hcenter=true}
B 5 -122.5 -162.5 -117.5 -157.5 {name=clk dir=in}
L 4 -120 -160 -100 -160 {}
T {clk} -95 -166 0 0 0.2 0.2 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=m31 dir=in}
L 4 -120 -120 -100 -120 {}
T {m31} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=m32 dir=in}
L 4 -120 -80 -100 -80 {}
T {m32} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdd_ctl dir=inout}
L 4 -120 -40 -100 -40 {}
T {vdd_ctl} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vss dir=inout}
L 4 -120 0 -100 0 {}
T {vss} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -182.5 122.5 -177.5 {name=en_t1 dir=out}
L 4 100 -180 120 -180 {}
T {en_t1} 95 -186 0 1 0.2 0.2 {}
B 5 117.5 -162.5 122.5 -157.5 {name=en_t2 dir=out}
L 4 100 -160 120 -160 {}
T {en_t2} 95 -166 0 1 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=en_m1t dir=out}
L 4 100 -140 120 -140 {}
T {en_m1t} 95 -146 0 1 0.2 0.2 {}
B 5 117.5 -122.5 122.5 -117.5 {name=en_m2t dir=out}
L 4 100 -120 120 -120 {}
T {en_m2t} 95 -126 0 1 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=en_m1b dir=out}
L 4 100 -100 120 -100 {}
T {en_m1b} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=en_m2b dir=out}
L 4 100 -80 120 -80 {}
T {en_m2b} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=en_b1 dir=out}
L 4 100 -60 120 -60 {}
T {en_b1} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=en_b2 dir=out}
L 4 100 -40 120 -40 {}
T {en_b2} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=en_x dir=out}
L 4 100 -20 120 -20 {}
T {en_x} 95 -26 0 1 0.2 0.2 {}
