* hierarchical extraction, aram_array placing aram_capunit, which it defines
.subckt aram_capunit TOP BOT
X1 TOP BOT cap_cmim w=15.8u l=15.8u
C1 TOP BOT 0.2f
.ends aram_capunit
.subckt aram_array ST[7] ST[6] ST[5] ST[4] ST[3] ST[2] ST[1] ST[0] VSS
X1 ST[0] VSS aram_capunit
X2 ST[1] VSS aram_capunit
C1 ST[0] ST[1] 0.05f
.ends aram_array
