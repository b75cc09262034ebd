* aram8 flat, no coupling from ST but to VSS
.subckt aram8 VIN OUT WR[7] WR[6] WR[5] WR[4] WR[3] WR[2] WR[1] WR[0]
+ SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0] IBIAS VDD VSS
XMBR_0 IBIAS IBIAS VDD VDD sg13_hv_pmos w=10.51u l=2u
X7_MWP VIN X7_WRB ST[0] VDD sg13_hv_pmos w=0.6u l=0.4u
X7_MWN VIN X7_WRD ST[0] VSS sg13_hv_nmos w=0.6u l=0.45u
X0_MWP VIN X0_WRB ST[1] VDD sg13_hv_pmos w=0.6u l=0.4u
X0_MWN VIN X0_WRD ST[1] VSS sg13_hv_nmos w=0.6u l=0.45u
X1_MWP VIN X1_WRB ST[2] VDD sg13_hv_pmos w=0.6u l=0.4u
X1_MWN VIN X1_WRD ST[2] VSS sg13_hv_nmos w=0.6u l=0.45u
X2_MWP VIN X2_WRB ST[3] VDD sg13_hv_pmos w=0.6u l=0.4u
X2_MWN VIN X2_WRD ST[3] VSS sg13_hv_nmos w=0.6u l=0.45u
X3_MWP VIN X3_WRB ST[4] VDD sg13_hv_pmos w=0.6u l=0.4u
X3_MWN VIN X3_WRD ST[4] VSS sg13_hv_nmos w=0.6u l=0.45u
X4_MWP VIN X4_WRB ST[5] VDD sg13_hv_pmos w=0.6u l=0.4u
X4_MWN VIN X4_WRD ST[5] VSS sg13_hv_nmos w=0.6u l=0.45u
X5_MWP VIN X5_WRB ST[6] VDD sg13_hv_pmos w=0.6u l=0.4u
X5_MWN VIN X5_WRD ST[6] VSS sg13_hv_nmos w=0.6u l=0.45u
X6_MWP VIN X6_WRB ST[7] VDD sg13_hv_pmos w=0.6u l=0.4u
X6_MWN VIN X6_WRD ST[7] VSS sg13_hv_nmos w=0.6u l=0.45u
C1 ST[0] VSS 7f
C2 ST[1] VSS 7f
C3 ST[2] VSS 7f
C4 ST[3] VSS 7f
C5 ST[4] VSS 7f
C6 ST[5] VSS 7f
C7 ST[6] VSS 7f
C8 ST[7] VSS 7f
.ends aram8
