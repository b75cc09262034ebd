* drain_charge.sp   charge drawn from the gate by a 10 mV drain step of one 1 um wide device
* {model} L = {l} um, gate at {g} V, drain from {d0} V to {d1} V, body at {b} V;
* the fields in braces are filled in by the test
vg g 0 {g}
vd d 0 pwl(0 {d0} 10n {d0} 11n {d1})
vb b 0 {b}
x1 d g 0 b {model} w=1u l={l}u
.control
tran 10p 100n
meas tran q_c integ i(vg) from=5n to=100n
let cgd_ff = q_c / ({d1} - {d0}) * 1e15
echo "cgd_ff = $&cgd_ff"
.endc
.end
