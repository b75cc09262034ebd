* unselected_ramp.sp   charge that one unselected cell draws from a rising OUT
* MF 40/0.4 um ng 8 with its well on OUT, MS off, CS of two 12.855 um cap_cmim units (0.25 pF each)
* OUT ramps from 1.3 V to 3.1 V in 1 us; ST starts at 0.6 V through a switch opened before the ramp
vout out 0 pwl(0 1.3 0.2u 1.3 1.2u 3.1 1.4u 3.1)
vset set 0 0.6
vgate g 0 pwl(0 3.3 0.1u 3.3 0.101u 0)
xw set g st 0 sg13_hv_nmos w=0.6u l=0.45u
xf df st out out sg13_hv_pmos w=40u l=0.4u ng=8
xs df 0 0 0 sg13_hv_nmos w=0.6u l=0.45u
xc1 st 0 cap_cmim w=12.855e-6 l=12.855e-6
xc2 st 0 cap_cmim w=12.855e-6 l=12.855e-6
.control
tran 1n 1.4u
meas tran q_c integ i(vout) from=0.2u to=1.3u
meas tran st_low find v(st) at=0.2u
meas tran st_high find v(st) at=1.3u
let c_ff = -q_c / 1.8 * 1e15
echo "c_ff = $&c_ff"
.endc
.end
