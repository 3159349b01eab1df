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
B 5 -122.5 -62.5 -117.5 -57.5 {name=vin dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=vout dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=vss dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=sw_in_top_b dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=sw_top_out dir=in}
B 5 117.5 17.5 122.5 22.5 {name=sw_bot_out dir=in}
B 5 117.5 57.5 122.5 62.5 {name=sw_bot_vss dir=in}
L 4 -120 -60 -100 -60 {}
T {vin} -95 -66 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {vout} -95 -6 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {vss} -95 54 0 0 0.2 0.2 {}
L 4 100 -60 120 -60 {}
T {sw_in_top_b} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {sw_top_out} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {sw_bot_out} 95 14 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {sw_bot_vss} 95 54 0 1 0.2 0.2 {}
