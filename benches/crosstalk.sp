* crosstalk   VIN sine against OUT with cell 0 read and every cell holding

.param edge=1n freq=1meg start=2.6u periods=12
.csparam freq={freq} start={start} periods={periods}

* supplies, bias and load; CWELL is the n-well of the eight followers, from the drawn well
VDD   vdd   0 {vdd}
IBIAS ibias 0 2u
CL    out   0 2p
CWELL out   0 126.7f

* every cell written with VIN's first level while the operating point is found, so
* that no storage node floats
VPRE   preset 0 pwl(0 {vdd} 50n {vdd} {50n+edge} 0)

XDUT vin out preset preset preset preset preset preset preset wr0 0 0 0 0 0 0 0 sel0 ibias vdd 0 aram8

* cell 0 written at 0.6 V and then read for the rest of the run, while VIN swings
* from 0.6 V to 2.4 V at 1 MHz; the sine starts at its trough, so VIN has no step
VWR0  wr0  preset pulse(0 {vdd} 0.1u {edge} {edge} 1u)
VSEL0 sel0 0      pwl(0 0 0.1u 0 {0.1u+edge} {vdd})
VIN   vin  0      sin(1.5 0.9 {freq} {start} 0 -90)

.control
let stop = start + periods / freq
tran 2n $&stop
echo "sine_start_s = $&start"
echo "sine_freq_hz = $&freq"
echo "sine_periods = $&periods"
* OUT less its level at the sine's start, so that the printed digits resolve the
* coupled term rather than the level
meas tran out_start find v(out) at=$&start
let out_ac = v(out) - out_start
set wr_singlescale
set wr_vecnames
wrdata crosstalk.txt v(vin) out_ac
.endc
.end
