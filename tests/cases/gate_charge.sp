* gate_charge.sp   charge drawn by a 10 mV gate step of one 1 um wide device
* {model} L = {l} um, |VDS| = {vds} V, body on source, |VGS| from {vgs} - 5 mV to {vgs} + 5 mV;
* the fields in braces are filled in by the test, signs by the device's type
vg g 0 pwl(0 {g0} 10n {g0} 11n {g1})
vd d 0 {d}
x1 d g 0 0 {model} w=1u l={l}u
.control
tran 10p 100n
meas tran q_c integ i(vg) from=5n to=100n
let cgg_ff = -q_c / ({g1} - {g0}) * 1e15
echo "cgg_ff = $&cgg_ff"
.endc
.end
