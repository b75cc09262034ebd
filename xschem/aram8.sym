v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 20 -130 20 {}
L 4 -150 60 -130 60 {}
L 4 130 0 150 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 7 -150 -20 -130 -20 {bus=true}
L 7 -150 20 -130 20 {bus=true}
P 4 5 -130 -100 130 -100 130 100 -130 100 -130 -100 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=VIN dir=in}
B 5 147.5 -2.5 152.5 2.5 {name=OUT dir=out}
B 5 -152.5 -22.5 -147.5 -17.5 {name=WR[7:0] dir=in}
B 5 -152.5 17.5 -147.5 22.5 {name=SEL[7:0] dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=IBIAS dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VIN} -125 -67.5 0 0 0.2 0.2 {}
T {WR[7:0]} -125 -27.5 0 0 0.2 0.2 {}
T {SEL[7:0]} -125 12.5 0 0 0.2 0.2 {}
T {IBIAS} -125 52.5 0 0 0.2 0.2 {}
T {OUT} 125 -7.5 0 1 0.2 0.2 {}
T {VDD} 0 -97.5 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 82.5 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 130 -117.5 0 1 0.2 0.2 {}
