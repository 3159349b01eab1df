v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist wcomp"
spice_primitive=true
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -130 100 -130 100 130 -100 130 -100 -130 {}
T {wcomp (DUT: dut.spice)} 0 -150 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 135 0 0 0.3 0.3 {hcenter=true}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vdd dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vss dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=ref dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=vout dir=inout}
B 5 -122.5 97.5 -117.5 102.5 {name=clk dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=below dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=above dir=out}
L 4 -120 -60 -100 -60 {}
T {vdd} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {vss} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {ref} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {vout} -95 54 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {clk} -95 94 0 0 0.2 0.2 {}
L 4 120 -60 100 -60 {}
T {below} 95 -66 0 1 0.2 0.2 {}
L 4 120 -20 100 -20 {}
T {above} 95 -26 0 1 0.2 0.2 {}
