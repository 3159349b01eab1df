v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
spice_primitive=true
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -130 100 -130 100 130 -100 130 -100 -130 {}
T {@symname} 0 -150 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 135 0 0 0.3 0.3 {hcenter=true}
B 5 -122.5 -102.5 -117.5 -97.5 {name=T dir=inout}
L 4 -120 -100 -100 -100 {}
T {T} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=B dir=inout}
L 4 -120 -60 -100 -60 {}
T {B} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=M dir=inout}
L 4 -120 -20 -100 -20 {}
T {M} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=clk dir=in}
L 4 -120 20 -100 20 {}
T {clk} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=m31 dir=in}
L 4 -120 60 -100 60 {}
T {m31} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=m32 dir=in}
L 4 -120 100 -100 100 {}
T {m32} -95 94 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=vdd_ctl dir=inout}
L 4 120 -100 100 -100 {}
T {vdd_ctl} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vss dir=inout}
L 4 120 -60 100 -60 {}
T {vss} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vh dir=inout}
L 4 120 -20 100 -20 {}
T {vh} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vrep dir=in}
L 4 120 20 100 20 {}
T {vrep} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vin dir=inout}
L 4 120 60 100 60 {}
T {vin} 95 54 0 1 0.2 0.2 {}
