* aram8 stand-in: the switches of cells 0 and 7 in Magic's form, a behavioural read path
.subckt aram8 VIN OUT WR[7] WR[6] WR[5] WR[4] WR[3] WR[2] WR[1] WR[0] SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0] IBIAS VDD VSS
* cell 0
X0 x0_wrb WR[0] VDD VDD sg13_hv_pmos ad=0.219p pd=1.93u as=0.219p ps=1.93u w=0.6u l=0.4u pre_layout=0
X1 x0_wrb WR[0] VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X2 x0_wrd x0_wrb VDD VDD sg13_hv_pmos ad=0.219p pd=1.93u as=0.219p ps=1.93u w=0.6u l=0.4u pre_layout=0
X3 x0_wrd x0_wrb VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X4 st[0] x0_wrb VIN VDD sg13_hv_pmos ad=0.219p pd=1.93u as=0.219p ps=1.93u w=0.6u l=0.4u pre_layout=0
X5 st[0] x0_wrd VIN VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X6 st[0] x0_wrd st[0] VDD sg13_hv_pmos ad=0.1095p pd=1.33u as=3.575p ps=28.79u w=0.3u l=0.4u pre_layout=0
X7 st[0] x0_wrb st[0] VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u
+ l=0.45u pre_layout=0
C0 st[0] VSS 0.5p
* cell 7
X8 x7_wrb WR[7] VDD VDD sg13_hv_pmos ad=0.219p pd=1.93u as=0.219p ps=1.93u w=0.6u l=0.4u pre_layout=0
X9 x7_wrb WR[7] VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X10 x7_wrd x7_wrb VDD VDD sg13_hv_pmos ad=0.219p pd=1.93u as=0.219p ps=1.93u w=0.6u l=0.4u pre_layout=0
X11 x7_wrd x7_wrb VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X12 st[7] x7_wrb VIN VDD sg13_hv_pmos ad=0.219p pd=1.93u as=0.219p ps=1.93u w=0.6u l=0.4u pre_layout=0
X13 st[7] x7_wrd VIN VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
X14 st[7] x7_wrd st[7] VDD sg13_hv_pmos ad=0.1095p pd=1.33u as=3.575p ps=28.79u w=0.3u l=0.4u pre_layout=0
X15 st[7] x7_wrb st[7] VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u
+ l=0.45u pre_layout=0
C7 st[7] VSS 0.5p
RBIAS IBIAS VDD 100k
* read path: OUT follows the selected cell
Bread OUT VSS v = v(st[0]) * u(v(SEL[0]) - 1.65) + v(st[7]) * u(v(SEL[7]) - 1.65)
.ends aram8
