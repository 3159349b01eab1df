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
P 4 5 -100 -110 100 -110 100 110 -100 110 -100 -110 {}
T {@symname} 0 -130 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 115 0 0 0.3 0.3 {hcenter=true}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vdd dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vss dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=ref dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=vout dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=clk dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=below dir=out}
B 5 117.5 17.5 122.5 22.5 {name=above dir=out}
L 4 -120 -80 -100 -80 {}
T {vdd} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {vss} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {ref} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {vout} -95 34 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {clk} -95 74 0 0 0.2 0.2 {}
L 4 120 -20 100 -20 {}
T {below} 95 -26 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
T {above} 95 14 0 1 0.2 0.2 {}
