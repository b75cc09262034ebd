* aram8 extracted hierarchically, with the aram_cell it places
.subckt aram_cell VIN WR SEL ST OUT VDD VSS
XMWP VIN WRB ST VDD sg13_hv_pmos w=0.6u l=0.4u
XMWN VIN WRD ST VSS sg13_hv_nmos w=0.6u l=0.45u
C1 ST VIN 0.14f
C2 ST WRB 0.42f
C3 ST WRD 0.41f
.ends aram_cell
.subckt aram8 VIN OUT WR[7] WR[6] WR[5] WR[4] WR[3] WR[2] WR[1] WR[0]
+ SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0] IBIAS VDD VSS
X0 VIN WR[0] SEL[0] ST[1] OUT VDD VSS aram_cell
X1 VIN WR[1] SEL[1] ST[2] OUT VDD VSS aram_cell
X2 VIN WR[2] SEL[2] ST[3] OUT VDD VSS aram_cell
X3 VIN WR[3] SEL[3] ST[4] OUT VDD VSS aram_cell
X4 VIN WR[4] SEL[4] ST[5] OUT VDD VSS aram_cell
X5 VIN WR[5] SEL[5] ST[6] OUT VDD VSS aram_cell
X6 VIN WR[6] SEL[6] ST[7] OUT VDD VSS aram_cell
X7 VIN WR[7] SEL[7] ST[0] OUT VDD VSS aram_cell
C1 ST[0] ST[1] 0.05f
.ends aram8
