v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -40 -110 -40 {}
L 4 -130 0 -110 0 {}
L 4 -130 40 -110 40 {}
L 4 110 -20 130 -20 {}
L 4 110 20 130 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
P 4 5 -110 -80 110 -80 110 80 -110 80 -110 -80 {}
B 5 -132.5 -42.5 -127.5 -37.5 {name=VIN dir=in}
B 5 -132.5 -2.5 -127.5 2.5 {name=WR dir=in}
B 5 -132.5 37.5 -127.5 42.5 {name=SEL dir=in}
B 5 127.5 -22.5 132.5 -17.5 {name=ST dir=inout}
B 5 127.5 17.5 132.5 22.5 {name=OUT dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VIN} -105 -47.5 0 0 0.2 0.2 {}
T {WR} -105 -7.5 0 0 0.2 0.2 {}
T {SEL} -105 32.5 0 0 0.2 0.2 {}
T {ST} 105 -27.5 0 1 0.2 0.2 {}
T {OUT} 105 12.5 0 1 0.2 0.2 {}
T {VDD} 0 -77.5 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 62.5 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 110 -97.5 0 1 0.2 0.2 {}
