* mismatch   cells 0 and 7 written at 1.5 V and read back

.param edge=1n slot=1.25u

* supplies, bias and load; CWELL is the n-well of the eight followers, from the drawn well
VDD   vdd   0 {vdd}
IBIAS ibias 0 2u
CL    out   0 2p
CWELL out   0 126.7f

* every cell written with VIN's first level while the operating point is found, so
* that no storage node floats
VPRE   preset 0 pwl(0 {vdd} 50n {vdd} {50n+edge} 0)

XDUT vin out wr7 preset preset preset preset preset preset wr0 sel7 0 0 0 0 0 0 sel0 ibias vdd 0 aram8

* write cell 0, write cell 7, read cell 0, read cell 7
VWR0   wr0  preset  pulse(0 {vdd} 0.1u  {edge} {edge} 1u)
VWR7   wr7  preset  pulse(0 {vdd} 1.35u {edge} {edge} 1u)
VSEL0W sel0 s0 pulse(0 {vdd} 0.1u  {edge} {edge} 1.1u)
VSEL0R s0   0  pulse(0 {vdd} 2.6u  {edge} {edge} {slot-edge})
VSEL7W sel7 s7 pulse(0 {vdd} 1.35u {edge} {edge} 1.1u)
VSEL7R s7   0  pulse(0 {vdd} 3.85u {edge} {edge} {slot-edge})
VIN    vin  0  1.5

* the offset is printed signed, because the row takes its sigma over the samples
.control
tran 5n 5.1u
meas tran read0 find v(out) at=3.6u
meas tran read7 find v(out) at=4.85u
let offset_mv = (read0 - read7) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
