v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -40 0 -5 {}
L 4 0 5 0 40 {}
L 4 -20 -5 20 -5 {}
L 4 -20 5 20 5 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=TOP dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=BOT dir=inout}
T {TOP} 5 -32.5 0 0 0.2 0.2 {}
T {BOT} 5 20 0 0 0.2 0.2 {}
T {@symname} 25 -7.5 0 0 0.2 0.2 {}
T {@name} -25 -7.5 0 1 0.2 0.2 {}
