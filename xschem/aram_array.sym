v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 0 -130 0 {}
L 4 0 100 0 120 {}
L 7 -150 0 -130 0 {bus=true}
P 4 5 -130 -100 130 -100 130 100 -130 100 -130 -100 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=ST[7:0] dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {ST[7:0]} -125 -7.5 0 0 0.2 0.2 {}
T {VSS} 5 95 0 0 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
