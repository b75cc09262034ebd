* aram_array with one ST net labelled, ST[3]
.subckt aram_array ST[3] VSS
X1 ST[3] VSS cap_cmim w=15.8u l=15.8u
X2 a_1200_1940# VSS cap_cmim w=15.8u l=15.8u
C1 ST[3] a_1200_1940# 0.16f
C2 ST[3] VSS 2.1f
.ends aram_array
