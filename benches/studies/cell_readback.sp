* cell_readback.sp   one aram_cell written and read at nine levels

* supplies and follower source
VDD  vdd 0 {vdd}
VSS  vss 0 0
IB   vdd out 8u
CL   out 0 2p

* storage, two 0.25 pF units
XC1  st vss aram_capunit
XC2  st vss aram_capunit

XDUT vin wr sel st out vdd vss aram_cell

* one 2.5 us slot a level: WR high 1 us, then held and read
VSEL sel 0 {vdd}
VWR  wr  0 pulse(0 {vdd} 0.1u 1n 1n 1u 2.5u)
VIN  vin 0 pwl(0 0.6 2.5u 0.6 2.501u 0.825 5u 0.825 5.001u 1.05 7.5u 1.05
+ 7.501u 1.275 10u 1.275 10.001u 1.5 12.5u 1.5 12.501u 1.725 15u 1.725
+ 15.001u 1.95 17.5u 1.95 17.501u 2.175 20u 2.175 20.001u 2.4 22.5u 2.4)

.control
tran 5n 22.5u
let reads = vector(9)
let k = 0
while k < 9
  let at = 2.4e-6 + 2.5e-6 * k
  meas tran read find v(out) at=$&at
  let reads[k] = read
  let k = k + 1
end
let line = reads[0] + (reads[8] - reads[0]) * vector(9) / 8
let error = abs(reads - line)
echo "reads: $&reads"
let inl_mv = 1000 * vecmax(error)
let span_mv = 1000 * (reads[8] - reads[0])
let gain = (reads[8] - reads[0]) / 1.8
echo "inl_mv = $&inl_mv"
echo "span_mv = $&span_mv"
echo "gain = $&gain"
.endc
.end
