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
P 4 5 -100 -90 100 -90 100 90 -100 90 -100 -90 {}
T {@symname} 0 -110 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 95 0 0 0.3 0.3 {hcenter=true}
B 5 -122.5 -62.5 -117.5 -57.5 {name=a dir=inout}
L 4 -120 -60 -100 -60 {}
T {a} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=b dir=inout}
L 4 -120 -20 -100 -20 {}
T {b} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=en dir=in}
L 4 -120 20 -100 20 {}
T {en} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vdd_ctl dir=inout}
L 4 -120 60 -100 60 {}
T {vdd_ctl} -95 54 0 0 0.2 0.2 {}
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
