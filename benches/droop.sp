* droop   a held cell selected for 1 ms, 0.6 V under 2.4 V on VIN and back

.param edge=1n

* supplies, bias and load; CWELL is the n-well of the eight followers, from the drawn well
VDD   vdd   0 {vdd}
IBIAS ibias 0 2u
CL    out   0 2p
CWELL out   0 126.7f

* every cell written with VIN's first level while the operating point is found, so
* that no storage node floats
VPRE   preset 0 pwl(0 {vdd} 50n {vdd} {50n+edge} 0)

XDUT vin out wr7 preset preset preset preset preset preset wr0 sel7 0 0 0 0 0 0 sel0 ibias vdd 0 aram8

* cell 0 written with 0.6 V, then VIN at 2.4 V; cell 7 written with 2.4 V, then VIN at
* 0.6 V; each cell stays selected for its whole hold
VWR0  wr0  preset pulse(0 {vdd} 0.1u    {edge} {edge} 1u)
VSEL0 sel0 0 pulse(0 {vdd} 0.1u    {edge} {edge} 1002.9u)
VWR7  wr7  preset pulse(0 {vdd} 1003.1u {edge} {edge} 1u)
VSEL7 sel7 0 pulse(0 {vdd} 1003.1u {edge} {edge} 1003u)
VIN   vin  0 pwl(0 0.6 1.2u 0.6 {1.2u+edge} 2.4 1004.2u 2.4 {1004.2u+edge} 0.6)

* read 1 us after WR falls and 1 ms later; the step limit keeps the run short
.control
tran 10n 2005.2u 0 0.5u
meas tran start_low  find v(out) at=2.1u
meas tran end_low    find v(out) at=1002.1u
meas tran start_high find v(out) at=1005.1u
meas tran end_high   find v(out) at=2005.1u
echo "start_low = $&start_low"
echo "end_low = $&end_low"
echo "start_high = $&start_high"
echo "end_high = $&end_high"
.endc
.end
