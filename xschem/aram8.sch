v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias mirror, reference and output units} -760 -560 0 0 0.4 0.4 {}
T {eight sample cells} -200 -200 0 0 0.4 0.4 {}
T {capacitor array, two storage units a cell} -200 220 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1180 -120 0 0 {name=p1 lab=VIN}
C {devices/opin.sym} -1160 -90 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -1180 -60 0 0 {name=p3 lab=WR[7:0]}
C {devices/ipin.sym} -1180 -30 0 0 {name=p4 lab=SEL[7:0]}
C {devices/ipin.sym} -1180 0 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -1160 30 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -1160 60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -440 0 0 {name=MBR
l=2u
w=31.695u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -470 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -720 -440 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -680 -410 0 1 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -680 -440 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -440 0 0 {name=MBO1
l=2u
w=31.695u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -470 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -520 -440 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -480 -410 0 1 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -480 -440 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -440 0 0 {name=MBO2
l=2u
w=31.695u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -300 -470 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 -440 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -300 -410 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -300 -440 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -440 0 0 {name=MBO3
l=2u
w=31.695u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -120 -470 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -160 -440 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -120 -410 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -120 -440 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -440 0 0 {name=MBO4
l=2u
w=31.695u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -470 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 60 -410 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 60 -440 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -440 0 0 {name=MBO5
l=2u
w=31.695u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -470 0 1 {name=lmbo5_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -440 0 0 {name=lmbo5_1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 240 -410 0 1 {name=lmbo5_2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 240 -440 0 1 {name=lmbo5_3 sig_type=std_logic lab=VDD}
C {aram_cell.sym} -200 0 0 0 {name=X0}
C {devices/lab_pin.sym} -330 -40 0 0 {name=l21 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -330 0 0 0 {name=l22 sig_type=std_logic lab=WR[0]}
C {devices/lab_pin.sym} -330 40 0 0 {name=l23 sig_type=std_logic lab=SEL[0]}
C {devices/lab_pin.sym} -70 -20 0 1 {name=l24 sig_type=std_logic lab=ST[0]}
C {devices/lab_pin.sym} -70 20 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -200 -100 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 100 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {aram_cell.sym} 100 0 0 0 {name=X1}
C {devices/lab_pin.sym} -30 -40 0 0 {name=l32 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -30 0 0 0 {name=l33 sig_type=std_logic lab=WR[1]}
C {devices/lab_pin.sym} -30 40 0 0 {name=l34 sig_type=std_logic lab=SEL[1]}
C {devices/lab_pin.sym} 230 -20 0 1 {name=l35 sig_type=std_logic lab=ST[1]}
C {devices/lab_pin.sym} 230 20 0 1 {name=l36 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 100 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {aram_cell.sym} 400 0 0 0 {name=X2}
C {devices/lab_pin.sym} 270 -40 0 0 {name=l43 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 270 0 0 0 {name=l44 sig_type=std_logic lab=WR[2]}
C {devices/lab_pin.sym} 270 40 0 0 {name=l45 sig_type=std_logic lab=SEL[2]}
C {devices/lab_pin.sym} 530 -20 0 1 {name=l46 sig_type=std_logic lab=ST[2]}
C {devices/lab_pin.sym} 530 20 0 1 {name=l47 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 100 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {aram_cell.sym} 700 0 0 0 {name=X3}
C {devices/lab_pin.sym} 570 -40 0 0 {name=l54 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 570 0 0 0 {name=l55 sig_type=std_logic lab=WR[3]}
C {devices/lab_pin.sym} 570 40 0 0 {name=l56 sig_type=std_logic lab=SEL[3]}
C {devices/lab_pin.sym} 830 -20 0 1 {name=l57 sig_type=std_logic lab=ST[3]}
C {devices/lab_pin.sym} 830 20 0 1 {name=l58 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 100 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {aram_cell.sym} 1000 0 0 0 {name=X4}
C {devices/lab_pin.sym} 870 -40 0 0 {name=l65 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 870 0 0 0 {name=l66 sig_type=std_logic lab=WR[4]}
C {devices/lab_pin.sym} 870 40 0 0 {name=l67 sig_type=std_logic lab=SEL[4]}
C {devices/lab_pin.sym} 1130 -20 0 1 {name=l68 sig_type=std_logic lab=ST[4]}
C {devices/lab_pin.sym} 1130 20 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {aram_cell.sym} 1300 0 0 0 {name=X5}
C {devices/lab_pin.sym} 1170 -40 0 0 {name=l76 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1170 0 0 0 {name=l77 sig_type=std_logic lab=WR[5]}
C {devices/lab_pin.sym} 1170 40 0 0 {name=l78 sig_type=std_logic lab=SEL[5]}
C {devices/lab_pin.sym} 1430 -20 0 1 {name=l79 sig_type=std_logic lab=ST[5]}
C {devices/lab_pin.sym} 1430 20 0 1 {name=l80 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {aram_cell.sym} 1600 0 0 0 {name=X6}
C {devices/lab_pin.sym} 1470 -40 0 0 {name=l87 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1470 0 0 0 {name=l88 sig_type=std_logic lab=WR[6]}
C {devices/lab_pin.sym} 1470 40 0 0 {name=l89 sig_type=std_logic lab=SEL[6]}
C {devices/lab_pin.sym} 1730 -20 0 1 {name=l90 sig_type=std_logic lab=ST[6]}
C {devices/lab_pin.sym} 1730 20 0 1 {name=l91 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1600 -100 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 100 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {aram_cell.sym} 1900 0 0 0 {name=X7}
C {devices/lab_pin.sym} 1770 -40 0 0 {name=l98 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1770 0 0 0 {name=l99 sig_type=std_logic lab=WR[7]}
C {devices/lab_pin.sym} 1770 40 0 0 {name=l100 sig_type=std_logic lab=SEL[7]}
C {devices/lab_pin.sym} 2030 -20 0 1 {name=l101 sig_type=std_logic lab=ST[7]}
C {devices/lab_pin.sym} 2030 20 0 1 {name=l102 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1900 -100 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 100 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {aram_array.sym} 0 380 0 0 {name=XA}
C {devices/lab_pin.sym} -150 380 0 0 {name=l28 sig_type=std_logic lab=ST[7:0]}
C {devices/lab_pin.sym} 0 500 0 0 {name=l29 sig_type=std_logic lab=VSS}
