* aram_array whose ST labels were lost, so no net is named ST[n]
.subckt aram_array VSS
X1 a_1200_340# VSS cap_cmim w=15.8u l=15.8u
X2 a_1200_1940# VSS cap_cmim w=15.8u l=15.8u
C1 a_1200_340# a_1200_1940# 0.16f
C2 a_1200_340# VSS 2.1f
.ends aram_array
