* aram_array, ST[0]-ST[1] at 0.07 fF written before ST[6]-ST[7] at 0.12 fF
.subckt aram_array ST[7] ST[6] ST[5] ST[4] ST[3] ST[2] ST[1] ST[0] VSS
X1 ST[0] VSS cap_cmim w=15.8u l=15.8u
X2 ST[7] VSS cap_cmim w=15.8u l=15.8u
C1 ST[0] ST[1] 0.07f
C2 ST[6] ST[7] 0.12f
C20 ST[0] VSS 2.1f
C21 ST[7] VSS 2.1f
.ends aram_array
