* aram_array, ST[1]-ST[2] split over three cards in both name orders, 0.13 fF in all
.subckt aram_array ST[7] ST[6] ST[5] ST[4] ST[3] ST[2] ST[1] ST[0] VSS
X1 ST[0] VSS cap_cmim w=15.8u l=15.8u
X2 ST[7] VSS cap_cmim w=15.8u l=15.8u
C1 ST[1] ST[2] 0.05f
C2 ST[2] ST[1] 0.06f
C3 st[2] ST[1] 2e-17
C4 ST[1] ST[3] 0.04f
C20 ST[0] VSS 2.1f
C21 ST[7] VSS 2.1f
.ends aram_array
