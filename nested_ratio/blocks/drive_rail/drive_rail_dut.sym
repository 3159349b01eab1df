v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist drive_rail"
spice_primitive=true
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -170 100 -170 100 170 -100 170 -100 -170 {}
T {drive_rail (DUT: dut.spice)} 0 -190 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 175 0 0 0.3 0.3 {hcenter=true}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vin dir=inout}
L 4 -120 -120 -100 -120 {}
T {vin} -95 -126 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vout dir=inout}
L 4 -120 -60 -100 -60 {}
T {vout} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vss dir=inout}
L 4 -120 0 -100 0 {}
T {vss} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=clk dir=in}
L 4 -120 60 -100 60 {}
T {clk} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ibias dir=inout}
L 4 -120 120 -100 120 {}
T {ibias} -95 114 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vh dir=inout}
L 4 100 -60 120 -60 {}
T {vh} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vrep dir=inout}
L 4 100 60 120 60 {}
T {vrep} 95 54 0 1 0.2 0.2 {}
