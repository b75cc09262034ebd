* hold_tolerance.sp   alternating pattern held over sixteen read cycles

.param edge=1n slot=1.25u cycle=10u write=0.1u read=10.1u

* supplies, bias and load; CWELL is copied from the top-level benches, because
* arasize netlist does not rewrite the decks under studies
VDD   vdd   0 {vdd}
IBIAS ibias 0 2u
CL    out   0 2p
CWELL out   0 113.7f

* every cell written with VIN's first level while the operating point is found, so
* that no storage node floats
VPRE   preset 0 pwl(0 {vdd} 50n {vdd} {50n+edge} 0)

XDUT vin out wr7 wr6 wr5 wr4 wr3 wr2 wr1 wr0 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ibias vdd 0 aram8

* write strobes, one slot a cell and no write after them
VWR0 wr0 preset pulse(0 {vdd} {write+0*slot} {edge} {edge} 1u {cycle} 1)
VWR1 wr1 preset pulse(0 {vdd} {write+1*slot} {edge} {edge} 1u {cycle} 1)
VWR2 wr2 preset pulse(0 {vdd} {write+2*slot} {edge} {edge} 1u {cycle} 1)
VWR3 wr3 preset pulse(0 {vdd} {write+3*slot} {edge} {edge} 1u {cycle} 1)
VWR4 wr4 preset pulse(0 {vdd} {write+4*slot} {edge} {edge} 1u {cycle} 1)
VWR5 wr5 preset pulse(0 {vdd} {write+5*slot} {edge} {edge} 1u {cycle} 1)
VWR6 wr6 preset pulse(0 {vdd} {write+6*slot} {edge} {edge} 1u {cycle} 1)
VWR7 wr7 preset pulse(0 {vdd} {write+7*slot} {edge} {edge} 1u {cycle} 1)

* selects: with the strobe in the write slot, then sixteen read slots
VSEL0W sel0 s0 pulse(0 {vdd} {write+0*slot} {edge} {edge} 1.1u {cycle} 1)
VSEL0R s0   0  pulse(0 {vdd} {read+0*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL1W sel1 s1 pulse(0 {vdd} {write+1*slot} {edge} {edge} 1.1u {cycle} 1)
VSEL1R s1   0  pulse(0 {vdd} {read+1*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL2W sel2 s2 pulse(0 {vdd} {write+2*slot} {edge} {edge} 1.1u {cycle} 1)
VSEL2R s2   0  pulse(0 {vdd} {read+2*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL3W sel3 s3 pulse(0 {vdd} {write+3*slot} {edge} {edge} 1.1u {cycle} 1)
VSEL3R s3   0  pulse(0 {vdd} {read+3*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL4W sel4 s4 pulse(0 {vdd} {write+4*slot} {edge} {edge} 1.1u {cycle} 1)
VSEL4R s4   0  pulse(0 {vdd} {read+4*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL5W sel5 s5 pulse(0 {vdd} {write+5*slot} {edge} {edge} 1.1u {cycle} 1)
VSEL5R s5   0  pulse(0 {vdd} {read+5*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL6W sel6 s6 pulse(0 {vdd} {write+6*slot} {edge} {edge} 1.1u {cycle} 1)
VSEL6R s6   0  pulse(0 {vdd} {read+6*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL7W sel7 s7 pulse(0 {vdd} {write+7*slot} {edge} {edge} 1.1u {cycle} 1)
VSEL7R s7   0  pulse(0 {vdd} {read+7*slot} {edge} {edge} {slot-edge} {cycle} 16)

* VIN: 0.6 V and 2.4 V in turn, then parked at 1.5 V through the reads
VIN vin 0 pwl(0 0.6 {write+1*slot} 0.6 {write+1*slot+edge} 2.4 {write+2*slot} 2.4 {write+2*slot+edge} 0.6
+             {write+3*slot} 0.6 {write+3*slot+edge} 2.4 {write+4*slot} 2.4 {write+4*slot+edge} 0.6
+             {write+5*slot} 0.6 {write+5*slot+edge} 2.4 {write+6*slot} 2.4 {write+6*slot+edge} 0.6
+             {write+7*slot} 0.6 {write+7*slot+edge} 2.4 {read} 2.4 {read+edge} 1.5)

* ST and OUT 1 us after the cell's select, in the first and the last cycle.
* The ST names are quoted, because a let expression reads an unquoted [k] as an index.
.control
tran 5n 170.1u
let cell = 0
while cell < 8
  let at_first = 10.1u + 1.25u * cell + 1u
  let at_last  = at_first + 150u
  meas tran st_first   find v("xdut.st[$&cell]") at=$&at_first
  meas tran st_last    find v("xdut.st[$&cell]") at=$&at_last
  meas tran read_first find v(out) at=$&at_first
  meas tran read_last  find v(out) at=$&at_last
  let drift_mv      = 1000 * (st_last - st_first)
  let read_drift_mv = 1000 * (read_last - read_first)
  echo "st_first_$&cell = $&st_first"
  echo "st_last_$&cell = $&st_last"
  echo "drift_mv_$&cell = $&drift_mv"
  echo "read_first_$&cell = $&read_first"
  echo "read_last_$&cell = $&read_last"
  echo "read_drift_mv_$&cell = $&read_drift_mv"
  let cell = cell + 1
end
.endc
.end
