* gate_charge.sp   charge drawn by a 10 mV gate step of an NMOS, 1 um wide
* L = 1 um, VDS = 1.65 V, body on source, gate from 0.995 V to 1.005 V
vg g 0 pwl(0 0.995 10n 0.995 11n 1.005)
vd d 0 1.65
xn d g 0 0 sg13_hv_nmos w=1u l=1u
.control
tran 10p 100n
meas tran q_c integ i(vg) from=5n to=100n
let cgg_ff = -q_c / 10m * 1e15
echo "cgg_ff = $&cgg_ff"
.endc
.end
