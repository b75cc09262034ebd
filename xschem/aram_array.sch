v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storage units, two a cell in common centroid} -200 -300 0 0 0.4 0.4 {}
T {dummy strips, the ring and one under every shield, both plates on VSS} -200 220 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=ST[7:0]}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {aram_capunit.sym} -200 -100 0 0 {name=XC0A}
C {devices/lab_pin.sym} -200 -140 0 0 {name=l1 sig_type=std_logic lab=ST[0]}
C {devices/lab_pin.sym} -200 -60 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} -140 -100 0 0 {name=XC0B}
C {devices/lab_pin.sym} -140 -140 0 0 {name=l3 sig_type=std_logic lab=ST[0]}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} -80 -100 0 0 {name=XC1A}
C {devices/lab_pin.sym} -80 -140 0 0 {name=l5 sig_type=std_logic lab=ST[1]}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} -20 -100 0 0 {name=XC1B}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l7 sig_type=std_logic lab=ST[1]}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} 40 -100 0 0 {name=XC2A}
C {devices/lab_pin.sym} 40 -140 0 0 {name=l9 sig_type=std_logic lab=ST[2]}
C {devices/lab_pin.sym} 40 -60 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} 100 -100 0 0 {name=XC2B}
C {devices/lab_pin.sym} 100 -140 0 0 {name=l11 sig_type=std_logic lab=ST[2]}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} 160 -100 0 0 {name=XC3A}
C {devices/lab_pin.sym} 160 -140 0 0 {name=l13 sig_type=std_logic lab=ST[3]}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} 220 -100 0 0 {name=XC3B}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l15 sig_type=std_logic lab=ST[3]}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} 280 -100 0 0 {name=XC4A}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l17 sig_type=std_logic lab=ST[4]}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} 340 -100 0 0 {name=XC4B}
C {devices/lab_pin.sym} 340 -140 0 0 {name=l19 sig_type=std_logic lab=ST[4]}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} 400 -100 0 0 {name=XC5A}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l21 sig_type=std_logic lab=ST[5]}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} 460 -100 0 0 {name=XC5B}
C {devices/lab_pin.sym} 460 -140 0 0 {name=l23 sig_type=std_logic lab=ST[5]}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} 520 -100 0 0 {name=XC6A}
C {devices/lab_pin.sym} 520 -140 0 0 {name=l25 sig_type=std_logic lab=ST[6]}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} 580 -100 0 0 {name=XC6B}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l27 sig_type=std_logic lab=ST[6]}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} 640 -100 0 0 {name=XC7A}
C {devices/lab_pin.sym} 640 -140 0 0 {name=l29 sig_type=std_logic lab=ST[7]}
C {devices/lab_pin.sym} 640 -60 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {aram_capunit.sym} 700 -100 0 0 {name=XC7B}
C {devices/lab_pin.sym} 700 -140 0 0 {name=l31 sig_type=std_logic lab=ST[7]}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 320 0 0 {name=CDBOTTOM
model=cap_cmim
w=75.91e-6
l=3.43e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -200 290 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 350 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 320 0 0 {name=CDTOP
model=cap_cmim
w=75.91e-6
l=3.43e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -100 290 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 350 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=CDLEFT
model=cap_cmim
w=3.43e-6
l=72.655e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 290 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 350 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 320 0 0 {name=CDRIGHT
model=cap_cmim
w=3.43e-6
l=72.655e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 290 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 350 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=CDV00
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 290 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 350 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 320 0 0 {name=CDV01
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 290 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 350 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 320 0 0 {name=CDV02
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 290 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 350 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 320 0 0 {name=CDV03
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 290 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 350 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 320 0 0 {name=CDV10
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 290 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 350 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 320 0 0 {name=CDV11
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 290 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 350 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 320 0 0 {name=CDV12
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 290 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 350 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 460 0 0 {name=CDV13
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -200 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 490 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 460 0 0 {name=CDV20
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -100 430 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 490 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 460 0 0 {name=CDV21
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 490 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 460 0 0 {name=CDV22
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 430 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 490 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 460 0 0 {name=CDV23
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 490 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 460 0 0 {name=CDV30
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 430 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 490 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 460 0 0 {name=CDV31
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 490 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 460 0 0 {name=CDV32
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 430 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 490 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 460 0 0 {name=CDV33
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 490 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 460 0 0 {name=CDV40
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 430 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 490 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 460 0 0 {name=CDV41
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 430 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 490 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 600 0 0 {name=CDV42
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -200 570 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 630 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 600 0 0 {name=CDV43
model=cap_cmim
w=2e-6
l=12.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -100 570 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 630 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CDH00
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 570 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 630 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CDH01
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 570 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 630 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CDH02
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 570 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 630 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CDH03
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 570 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 630 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CDH10
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 570 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 630 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CDH11
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 570 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 630 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CDH12
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 570 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 630 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=CDH13
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 570 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 630 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CDH20
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 570 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 630 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 740 0 0 {name=CDH21
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -200 710 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 770 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -100 740 0 0 {name=CDH22
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -100 710 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 770 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 740 0 0 {name=CDH23
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 710 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 770 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 740 0 0 {name=CDH30
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 710 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 770 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 740 0 0 {name=CDH31
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 710 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 770 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 740 0 0 {name=CDH32
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 710 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 770 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 740 0 0 {name=CDH33
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 710 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 770 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 740 0 0 {name=CDH40
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 710 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 770 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 740 0 0 {name=CDH41
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 710 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 770 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 740 0 0 {name=CDH42
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 710 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 770 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 740 0 0 {name=CDH43
model=cap_cmim
w=12.25e-6
l=2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 710 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 770 0 0 {name=l120 sig_type=std_logic lab=VSS}
