v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write buffers} -760 -200 0 0 0.4 0.4 {}
T {write gate} -240 -200 0 0 0.4 0.4 {}
T {half-size dummies} 40 -200 0 0 0.4 0.4 {}
T {follower input and read select} 300 -200 0 0 0.4 0.4 {}
N -680 -110 -680 -140 {lab=VDD}
N -680 -80 -600 -80 {lab=VDD}
N -680 110 -680 140 {lab=VSS}
N -680 80 -600 80 {lab=VSS}
N -680 -50 -680 0 {lab=WRB}
N -680 0 -680 50 {lab=WRB}
N -720 -80 -720 0 {lab=WR}
N -720 0 -720 80 {lab=WR}
N -420 -110 -420 -140 {lab=VDD}
N -420 -80 -340 -80 {lab=VDD}
N -420 110 -420 140 {lab=VSS}
N -420 80 -340 80 {lab=VSS}
N -420 -50 -420 0 {lab=WRD}
N -420 0 -420 50 {lab=WRD}
N -460 -80 -460 0 {lab=WRB}
N -460 0 -460 80 {lab=WRB}
N -760 0 -720 0 {lab=WR}
N -680 0 -580 0 {lab=WRB}
N -580 0 -460 0 {lab=WRB}
N -420 0 -320 0 {lab=WRD}
N -140 -110 -140 -140 {lab=ST}
N -140 -50 -140 -20 {lab=VIN}
N -180 -80 -210 -80 {lab=WRB}
N -140 -80 -60 -80 {lab=VDD}
N -140 50 -140 20 {lab=VIN}
N -140 110 -140 140 {lab=ST}
N -180 80 -210 80 {lab=WRD}
N -140 80 -60 80 {lab=VSS}
N 120 -110 120 -140 {lab=ST}
N 120 -50 120 -20 {lab=ST}
N 80 -80 50 -80 {lab=WRD}
N 120 -80 200 -80 {lab=VDD}
N 120 50 120 20 {lab=ST}
N 120 110 120 140 {lab=ST}
N 80 80 50 80 {lab=WRB}
N 120 80 200 80 {lab=VSS}
N 380 -110 380 -140 {lab=OUT}
N 340 -80 310 -80 {lab=ST}
N 380 -80 460 -80 {lab=OUT}
N 380 110 380 140 {lab=VSS}
N 340 80 310 80 {lab=SEL}
N 380 80 460 80 {lab=VSS}
N 380 -50 380 0 {lab=DF}
N 380 0 380 50 {lab=DF}
N 380 0 460 0 {lab=DF}
C {devices/ipin.sym} -960 -120 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -960 -90 0 0 {name=p2 lab=WR}
C {devices/ipin.sym} -960 -60 0 0 {name=p3 lab=SEL}
C {devices/iopin.sym} -940 -30 0 0 {name=p4 lab=ST}
C {devices/opin.sym} -940 0 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -940 30 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -940 60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -80 0 0 {name=MIP1
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 80 0 0 {name=MIN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -140 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -600 -80 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 140 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -600 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 -80 0 0 {name=MIP2
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 80 0 0 {name=MIN2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -420 -140 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 -80 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 140 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -760 0 0 0 {name=l9 sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} -580 0 0 1 {name=l10 sig_type=std_logic lab=WRB}
C {devices/lab_pin.sym} -320 0 0 1 {name=l11 sig_type=std_logic lab=WRD}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -80 0 0 {name=MWP
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -140 -140 0 0 {name=l12 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} -140 -20 0 0 {name=l13 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -210 -80 0 0 {name=l14 sig_type=std_logic lab=WRB}
C {devices/lab_pin.sym} -60 -80 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 80 0 0 {name=MWN
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -140 20 0 0 {name=l16 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -140 140 0 0 {name=l17 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} -210 80 0 0 {name=l18 sig_type=std_logic lab=WRD}
C {devices/lab_pin.sym} -60 80 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -80 0 0 {name=MDP
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -140 0 0 {name=l20 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l21 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 50 -80 0 0 {name=l22 sig_type=std_logic lab=WRD}
C {devices/lab_pin.sym} 200 -80 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 80 0 0 {name=MDN
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 20 0 0 {name=l24 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 120 140 0 0 {name=l25 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 50 80 0 0 {name=l26 sig_type=std_logic lab=WRB}
C {devices/lab_pin.sym} 200 80 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -80 0 0 {name=MF
l=0.7u
w=46.655u
ng=7
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -140 0 0 {name=l28 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 310 -80 0 0 {name=l29 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 460 -80 0 1 {name=l30 sig_type=std_logic lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 80 0 0 {name=MS
l=0.45u
w=0.605u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 140 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 310 80 0 0 {name=l32 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 460 80 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 0 0 1 {name=l34 sig_type=std_logic lab=DF}
