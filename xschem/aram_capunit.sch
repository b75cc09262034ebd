v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TOP is the upper MIM plate} -100 -140 0 0 0.3 0.3 {}
N 0 -80 0 -30 {lab=TOP}
N 0 30 0 80 {lab=BOT}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=TOP}
C {devices/iopin.sym} 0 80 1 0 {name=p2 lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=12.25e-6
l=12.25e-6
m=1
spiceprefix=X
}
