* supply   mean VDD current while a cell is read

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

* write 0.6 V into cell 0 and 2.4 V into cell 7, then read cell 0 and cell 7
VWR0   wr0  preset  pulse(0 {vdd} 0.1u  {edge} {edge} 1u)
VWR7   wr7  preset  pulse(0 {vdd} 1.35u {edge} {edge} 1u)
VSEL0W sel0 s0 pulse(0 {vdd} 0.1u  {edge} {edge} 1.1u)
VSEL0R s0   0  pulse(0 {vdd} 2.6u  {edge} {edge} {slot-edge})
VSEL7W sel7 s7 pulse(0 {vdd} 1.35u {edge} {edge} 1.1u)
VSEL7R s7   0  pulse(0 {vdd} 3.85u {edge} {edge} {slot-edge})
VIN    vin  0  pwl(0 0.6 1.35u 0.6 {1.35u+edge} 2.4)

* both read slots, bias branch and inverters included
.control
tran 5n 5.1u
meas tran supply avg i(VDD) from=2.6u to=5.1u
let follower_ua = abs(supply) * 1e6
echo "follower_ua = $&follower_ua"
.endc
.end
