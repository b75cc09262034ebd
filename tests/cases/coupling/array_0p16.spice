* aram_array, largest ST pair ST[2]-ST[5] at 0.16 fF
.subckt aram_array ST[7] ST[6] ST[5] ST[4] ST[3] ST[2] ST[1] ST[0] VSS
X1 ST[0] VSS cap_cmim w=15.8u l=15.8u
X2 ST[7] VSS cap_cmim w=15.8u l=15.8u
C1 ST[0] ST[1] 0.05f
C2 ST[2] ST[5] 0.16f
C3 ST[3] ST[4] 1.2e-16
C4 ST[6] ST[7] 0.08f
C20 ST[0] VSS 2.1f
C21 ST[7] VSS 2.1f
.ends aram_array
