* leak_modes.sp   one off write gate, PMOS 0.6/0.4 um, in each model mode
* ST at 0.6 V, VIN at 2.4 V, gate and well at VDD; a third gate with its default areas written out
vgoff goff 0 {vdd}
vbody body 0 {vdd}
vin in 0 2.4
vpre stpre 0 0.6
vpost stpost 0 0.6
vdefault stdefault 0 0.6
vexplicit stexplicit 0 0.6
xpre stpre goff in body sg13_hv_pmos w=0.6u l=0.4u pre_layout=1
xpost stpost goff in body sg13_hv_pmos w=0.6u l=0.4u pre_layout=0
xdefault stdefault goff in body sg13_hv_pmos w=0.6u l=0.4u
xexplicit stexplicit goff in body sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.control
op
let i_pre_pa = i(vpre) * 1e12
let i_post_pa = i(vpost) * 1e12
let i_default_pa = i(vdefault) * 1e12
let i_explicit_pa = i(vexplicit) * 1e12
echo "i_pre_pa = $&i_pre_pa"
echo "i_post_pa = $&i_post_pa"
echo "i_default_pa = $&i_default_pa"
echo "i_explicit_pa = $&i_explicit_pa"
.endc
.end
