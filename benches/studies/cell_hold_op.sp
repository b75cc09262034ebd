* cell_hold_op.sp   current drawn from and capacitance of ST held at 2.4 V

* supplies and follower source
VDD  vdd 0 {vdd}
VSS  vss 0 0
IB   vdd out 8u
CL   out 0 2p

* storage, two 0.25 pF units
XC1  st vss aram_capunit
XC2  st vss aram_capunit

XDUT vin wr sel st out vdd vss aram_cell

VSEL sel 0 {vdd}
VWR  wr  0 0
VIN  vin 0 0.6
VST  st  0 dc 2.4 ac 1

.control
op
let leak_pa = -1e12 * i(vst)
echo "leak_pa = $&leak_pa"

* the 1 kHz current of ST's source is that of the capacitance it sees,
* with OUT following through MF as during the hold
ac lin 1 1k 1k
let cst_pf = 1e12 * abs(imag(i(vst))) / (2 * pi * 1e3)
let hand_droop_mv = op1.leak_pa / cst_pf
echo "cst_pf = $&cst_pf"
echo "hand_droop_mv = $&hand_droop_mv"
.endc
.end
