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
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.3 0.3 {hcenter=true}
B 5 -102.5 -62.5 -97.5 -57.5 {name=da dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=db dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ga dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=gb dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=s dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=b dir=inout}
L 4 -100 -60 -80 -60 {}
T {da} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {ga} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {db} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {gb} -75 54 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {s} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {b} 75 14 0 1 0.2 0.2 {}
