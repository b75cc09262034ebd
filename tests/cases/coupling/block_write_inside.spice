* aram8 flat, ST[4]-WR[3] at 0.0495 fF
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
C1 ST[0] VIN 0.14f
C2 ST[0] X7_WRB 0.42f
C3 ST[0] X7_WRD 0.41f
C4 ST[1] VIN 0.16f
C5 ST[1] X0_WRB 0.42f
C6 ST[1] X0_WRD 0.44f
C7 ST[2] VIN 0.15f
C8 ST[2] X1_WRB 0.42f
C9 ST[2] X1_WRD 0.4f
C10 ST[3] VIN 0.17f
C11 ST[3] X2_WRB 0.42f
C12 ST[3] X2_WRD 0.43f
C13 ST[4] VIN 0.16f
C14 ST[4] X3_WRB 0.42f
C15 ST[4] X3_WRD 0.42f
C16 ST[5] VIN 0.15f
C17 ST[5] X4_WRB 0.42f
C18 ST[5] X4_WRD 0.45f
C19 ST[6] VIN 0.18f
C20 ST[6] X5_WRB 0.42f
C21 ST[6] X5_WRD 0.4f
C22 ST[7] VIN 0.13f
C23 ST[7] X6_WRB 0.42f
C24 ST[7] X6_WRD 0.42f
C25 ST[0] ST[1] 0.05f
C26 ST[2] ST[5] 0.02f
C27 ST[3] ST[4] 0.08f
C28 ST[6] ST[7] 0.04f
C29 ST[0] WR[7] 0.02f
C30 ST[1] WR[0] 0.01f
C31 ST[2] WR[1] 0.015f
C32 ST[3] WR[2] 0.02f
C33 ST[4] WR[3] 0.0495f
C34 ST[5] WR[4] 0.01f
C35 ST[6] WR[5] 0.035f
C36 ST[7] WR[6] 0.02f
.ends aram8
