* aram8 flat, the largest of each kind on ST[7], names in lower case
.subckt aram8 vin out wr[7] wr[6] wr[5] wr[4] wr[3] wr[2] wr[1] wr[0]
+ sel[7] sel[6] sel[5] sel[4] sel[3] sel[2] sel[1] sel[0] ibias vdd vss
xmbr_0 ibias ibias vdd vdd sg13_hv_pmos w=10.51u l=2u
x7_mwp vin x7_wrb st[0] vdd sg13_hv_pmos w=0.6u l=0.4u
x7_mwn vin x7_wrd st[0] vss sg13_hv_nmos w=0.6u l=0.45u
x0_mwp vin x0_wrb st[1] vdd sg13_hv_pmos w=0.6u l=0.4u
x0_mwn vin x0_wrd st[1] vss sg13_hv_nmos w=0.6u l=0.45u
x1_mwp vin x1_wrb st[2] vdd sg13_hv_pmos w=0.6u l=0.4u
x1_mwn vin x1_wrd st[2] vss sg13_hv_nmos w=0.6u l=0.45u
x2_mwp vin x2_wrb st[3] vdd sg13_hv_pmos w=0.6u l=0.4u
x2_mwn vin x2_wrd st[3] vss sg13_hv_nmos w=0.6u l=0.45u
x3_mwp vin x3_wrb st[4] vdd sg13_hv_pmos w=0.6u l=0.4u
x3_mwn vin x3_wrd st[4] vss sg13_hv_nmos w=0.6u l=0.45u
x4_mwp vin x4_wrb st[5] vdd sg13_hv_pmos w=0.6u l=0.4u
x4_mwn vin x4_wrd st[5] vss sg13_hv_nmos w=0.6u l=0.45u
x5_mwp vin x5_wrb st[6] vdd sg13_hv_pmos w=0.6u l=0.4u
x5_mwn vin x5_wrd st[6] vss sg13_hv_nmos w=0.6u l=0.45u
x6_mwp vin x6_wrb st[7] vdd sg13_hv_pmos w=0.6u l=0.4u
x6_mwn vin x6_wrd st[7] vss sg13_hv_nmos w=0.6u l=0.45u
c1 st[0] vin 0.15f
c2 st[0] x7_wrb 0.4f
c3 st[0] x7_wrd 0.42f
c4 st[1] vin 0.16f
c5 st[1] x0_wrb 0.42f
c6 st[1] x0_wrd 0.44f
c7 st[2] vin 0.15f
c8 st[2] x1_wrb 0.42f
c9 st[2] x1_wrd 0.4f
c10 st[3] vin 0.17f
c11 st[3] x2_wrb 0.42f
c12 st[3] x2_wrd 0.43f
c13 st[4] vin 0.16f
c14 st[4] x3_wrb 0.42f
c15 st[4] x3_wrd 0.42f
c16 st[5] vin 0.15f
c17 st[5] x4_wrb 0.42f
c18 st[5] x4_wrd 0.45f
c19 st[6] vin 0.18f
c20 st[6] x5_wrb 0.42f
c21 st[6] x5_wrd 0.39f
c22 st[7] vin 0.25f
c23 st[7] x6_wrb 0.45f
c24 st[7] x6_wrd 0.4f
c25 st[0] st[1] 0.07f
c26 st[2] st[5] 0.02f
c27 st[3] st[4] 0.08f
c28 st[6] st[7] 0.12f
c29 st[0] wr[7] 0.03f
c30 st[7] wr[6] 0.045f
.ends aram8
