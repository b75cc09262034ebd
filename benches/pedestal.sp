* pedestal   cell 0 tracked then held at nine levels, read at OUT

.param edge=1n slot=1.25u period=2.5u

* supplies, bias and load; CWELL is the n-well of the eight followers, from the drawn well
VDD   vdd   0 {vdd}
IBIAS ibias 0 2u
CL    out   0 2p
CWELL out   0 126.7f

* every cell written with VIN's first level while the operating point is found, so
* that no storage node floats
VPRE   preset 0 pwl(0 {vdd} 50n {vdd} {50n+edge} 0)

XDUT vin out preset preset preset preset preset preset preset wr0 0 0 0 0 0 0 0 sel0 ibias vdd 0 aram8

* one level every 2.5 us: a write slot, then a read slot of the same cell
VWR0   wr0  preset  pulse(0 {vdd} 0.1u  {edge} {edge} 1u          {period})
VSEL0W sel0 s0 pulse(0 {vdd} 0.1u  {edge} {edge} 1.1u        {period})
VSEL0R s0   0  pulse(0 {vdd} 1.35u {edge} {edge} {slot-edge} {period})
VIN    vin  0  pwl(0 0.6 2.6u 0.6 {2.6u+edge} 0.825 5.1u 0.825 {5.1u+edge} 1.05
+                  7.6u 1.05 {7.6u+edge} 1.275 10.1u 1.275 {10.1u+edge} 1.5
+                  12.6u 1.5 {12.6u+edge} 1.725 15.1u 1.725 {15.1u+edge} 1.95
+                  17.6u 1.95 {17.6u+edge} 2.175 20.1u 2.175 {20.1u+edge} 2.4)

* tracked just before WR falls, held 1 us after the read select
.control
tran 5n 22.6u
let k = 0
while k < 9
  let at_track = 1.09u + 2.5u * k
  let at_held  = 2.35u + 2.5u * k
  meas tran level   find v(vin) at=$&at_track
  meas tran tracked find v(out) at=$&at_track
  meas tran held    find v(out) at=$&at_held
  echo "vin_$&k = $&level"
  echo "tracked_$&k = $&tracked"
  echo "held_$&k = $&held"
  let k = k + 1
end
.endc
.end
