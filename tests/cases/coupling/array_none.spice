* aram_array with no capacitor between two ST nets
.subckt aram_array ST[7] ST[6] ST[5] ST[4] ST[3] ST[2] ST[1] ST[0] VSS
X1 ST[0] VSS cap_cmim w=15.8u l=15.8u
C1 ST[0] VSS 7.0f
C2 ST[1] VSS 6.6f
C3 ST[2] VSS 6.8f
C4 ST[3] VSS 7.2f
C5 ST[4] VSS 7.1f
C6 ST[5] VSS 6.7f
C7 ST[6] VSS 6.7f
C8 ST[7] VSS 7.2f
.ends aram_array
