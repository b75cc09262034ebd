* leak_transient.sp   droop of a 1 pF node held by an off PMOS, 1 um wide
* the node starts at 0.6 V with VIN at 2.4 V, gate and well at VDD
vgoff goff 0 {vdd}
vbody body 0 {vdd}
vin in 0 2.4
xo node goff in body sg13_hv_pmos w=1u l=0.4u
ch node 0 1p
.ic v(node)=0.6
.control
tran 1u 1m 0 10u uic
meas tran v_start find v(node) at=10u
meas tran v_end find v(node) at=1m
let i_pa = (v_end - v_start) * 1e-12 / (1m - 10u) * 1e12
echo "i_pa = $&i_pa"
.endc
.end
