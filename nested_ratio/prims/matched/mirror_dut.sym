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
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.3 0.3 {hcenter=true}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ref dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=out dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=s dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=b dir=inout}
L 4 -100 -20 -80 -20 {}
T {ref} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {out} -75 14 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {s} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {b} 75 14 0 1 0.2 0.2 {}
