* readback   cells 0 and 7 written and read at nine levels

.param edge=1n slot=1.25u period=5u

* supplies, bias and load; CWELL is the n-well of the eight followers, from the drawn well
VDD   vdd   0 {vdd}
IBIAS ibias 0 2u
CL    out   0 2p
CWELL out   0 126.7f

* every cell written with VIN's first level while the operating point is found, so
* that no storage node floats
VPRE   preset 0 pwl(0 {vdd} 50n {vdd} {50n+edge} 0)

XDUT vin out wr7 preset preset preset preset preset preset wr0 sel7 0 0 0 0 0 0 sel0 ibias vdd 0 aram8

* one level every 5 us: write cell 0, write cell 7, read cell 0, read cell 7
VWR0   wr0  preset  pulse(0 {vdd} 0.1u  {edge} {edge} 1u           {period})
VWR7   wr7  preset  pulse(0 {vdd} 1.35u {edge} {edge} 1u           {period})
VSEL0W sel0 s0 pulse(0 {vdd} 0.1u  {edge} {edge} 1.1u         {period})
VSEL0R s0   0  pulse(0 {vdd} 2.6u  {edge} {edge} {slot-edge}  {period})
VSEL7W sel7 s7 pulse(0 {vdd} 1.35u {edge} {edge} 1.1u         {period})
VSEL7R s7   0  pulse(0 {vdd} 3.85u {edge} {edge} {slot-edge}  {period})
VIN    vin  0  pwl(0 0.6 5.1u 0.6 {5.1u+edge} 0.825 10.1u 0.825 {10.1u+edge} 1.05
+                  15.1u 1.05 {15.1u+edge} 1.275 20.1u 1.275 {20.1u+edge} 1.5
+                  25.1u 1.5 {25.1u+edge} 1.725 30.1u 1.725 {30.1u+edge} 1.95
+                  35.1u 1.95 {35.1u+edge} 2.175 40.1u 2.175 {40.1u+edge} 2.4)

* each read 1 us after its select
.control
tran 5n 45.1u
let k = 0
while k < 9
  let at_vin = 0.6u + 5u * k
  let at_c0  = 3.6u + 5u * k
  let at_c7  = 4.85u + 5u * k
  meas tran level find v(vin) at=$&at_vin
  meas tran read0 find v(out) at=$&at_c0
  meas tran read7 find v(out) at=$&at_c7
  echo "vin_$&k = $&level"
  echo "read_c0_$&k = $&read0"
  echo "read_c7_$&k = $&read7"
  let k = k + 1
end
.endc
.end
