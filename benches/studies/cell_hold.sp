* cell_hold.sp   one aram_cell holding a 2.4 V sample for 1 ms

* supplies and follower source
VDD  vdd 0 {vdd}
VSS  vss 0 0
IB   vdd out 8u
CL   out 0 2p

* storage, two 0.25 pF units
XC1  st vss aram_capunit
XC2  st vss aram_capunit

XDUT vin wr sel st out vdd vss aram_cell

* write 2.4 V with WR high 1 us, then hold with VIN at 0.6 V and the cell selected
VSEL sel 0 {vdd}
VWR  wr  0 pwl(0 0 0.1u 0 0.101u {vdd} 1.101u {vdd} 1.102u 0)
VIN  vin 0 pwl(0 2.4 1.2u 2.4 1.201u 0.6)

.control
tran 10n 1.0015m 0 100n
meas tran out_start find v(out) at=1.5u
meas tran out_end   find v(out) at=1.0015m
meas tran st_start  find v(st)  at=1.5u
meas tran st_end    find v(st)  at=1.0015m
let droop_mv    = 1000 * (out_start - out_end)
let st_droop_mv = 1000 * (st_start - st_end)
echo "droop_mv = $&droop_mv"
echo "st_droop_mv = $&st_droop_mv"
echo "held_v = $&st_start"
.endc
.end
