* hierarchical extraction, aram_cell and the aram_array that places it
.subckt aram_cell VIN WR SEL ST OUT VDD VSS
X1 ST wrd VIN VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u pre_layout=0
Cw15 ST VIN 2.0e-16
.ends aram_cell
.subckt aram_array ST[7] ST[6] ST[5] ST[4] ST[3] ST[2] ST[1] ST[0] VSS
X1 VIN WR SEL ST[0] OUT VDD VSS aram_cell
X2 VIN WR SEL ST[1] OUT VDD VSS aram_cell
C1 ST[0] ST[1] 0.05f
.ends aram_array
