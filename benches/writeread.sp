* writeread   background pattern, then alternating pattern, each read sixteen times

.param edge=1n slot=1.25u cycle=10u
.param write1=0.1u read1=10.1u write2=170.1u read2=180.1u
.csparam slot={slot} cycle={cycle} write1={write1} read1={read1} write2={write2} read2={read2}

* supplies, bias and load; CWELL is the n-well of the eight followers, from the drawn well
VDD   vdd   0 {vdd}
IBIAS ibias 0 2u
CL    out   0 2p
CWELL out   0 126.7f

* every cell written with VIN's first level while the operating point is found, so
* that no storage node floats
VPRE   preset 0 pwl(0 {vdd} 50n {vdd} {50n+edge} 0)

XDUT vin out wr7 wr6 wr5 wr4 wr3 wr2 wr1 wr0 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 ibias vdd 0 aram8

* write strobes, one slot a cell in each write phase
VWR0 wr0 preset pulse(0 {vdd} {write1+0*slot} {edge} {edge} 1u {write2-write1} 2)
VWR1 wr1 preset pulse(0 {vdd} {write1+1*slot} {edge} {edge} 1u {write2-write1} 2)
VWR2 wr2 preset pulse(0 {vdd} {write1+2*slot} {edge} {edge} 1u {write2-write1} 2)
VWR3 wr3 preset pulse(0 {vdd} {write1+3*slot} {edge} {edge} 1u {write2-write1} 2)
VWR4 wr4 preset pulse(0 {vdd} {write1+4*slot} {edge} {edge} 1u {write2-write1} 2)
VWR5 wr5 preset pulse(0 {vdd} {write1+5*slot} {edge} {edge} 1u {write2-write1} 2)
VWR6 wr6 preset pulse(0 {vdd} {write1+6*slot} {edge} {edge} 1u {write2-write1} 2)
VWR7 wr7 preset pulse(0 {vdd} {write1+7*slot} {edge} {edge} 1u {write2-write1} 2)

* selects: with the strobe in each write slot, then sixteen read slots in each read phase
VSEL0W sel0 s0  pulse(0 {vdd} {write1+0*slot} {edge} {edge} 1.1u {write2-write1} 2)
VSEL0A s0   r0  pulse(0 {vdd} {read1+0*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL0B r0   0   pulse(0 {vdd} {read2+0*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL1W sel1 s1  pulse(0 {vdd} {write1+1*slot} {edge} {edge} 1.1u {write2-write1} 2)
VSEL1A s1   r1  pulse(0 {vdd} {read1+1*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL1B r1   0   pulse(0 {vdd} {read2+1*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL2W sel2 s2  pulse(0 {vdd} {write1+2*slot} {edge} {edge} 1.1u {write2-write1} 2)
VSEL2A s2   r2  pulse(0 {vdd} {read1+2*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL2B r2   0   pulse(0 {vdd} {read2+2*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL3W sel3 s3  pulse(0 {vdd} {write1+3*slot} {edge} {edge} 1.1u {write2-write1} 2)
VSEL3A s3   r3  pulse(0 {vdd} {read1+3*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL3B r3   0   pulse(0 {vdd} {read2+3*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL4W sel4 s4  pulse(0 {vdd} {write1+4*slot} {edge} {edge} 1.1u {write2-write1} 2)
VSEL4A s4   r4  pulse(0 {vdd} {read1+4*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL4B r4   0   pulse(0 {vdd} {read2+4*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL5W sel5 s5  pulse(0 {vdd} {write1+5*slot} {edge} {edge} 1.1u {write2-write1} 2)
VSEL5A s5   r5  pulse(0 {vdd} {read1+5*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL5B r5   0   pulse(0 {vdd} {read2+5*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL6W sel6 s6  pulse(0 {vdd} {write1+6*slot} {edge} {edge} 1.1u {write2-write1} 2)
VSEL6A s6   r6  pulse(0 {vdd} {read1+6*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL6B r6   0   pulse(0 {vdd} {read2+6*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL7W sel7 s7  pulse(0 {vdd} {write1+7*slot} {edge} {edge} 1.1u {write2-write1} 2)
VSEL7A s7   r7  pulse(0 {vdd} {read1+7*slot} {edge} {edge} {slot-edge} {cycle} 16)
VSEL7B r7   0   pulse(0 {vdd} {read2+7*slot} {edge} {edge} {slot-edge} {cycle} 16)

* VIN: cells 0 to 3 at 0.6 V and 4 to 7 at 1.0 V, then 0.6 V and 2.4 V alternately.
* During the reads VIN carries a new pixel value each cycle, 0.6 V and 2.4 V in
* turn, so that every held sample sees VIN move 1.8 V against its calibration read.
VINW vin  v1 pwl(0 0.6 {write1+4*slot} 0.6 {write1+4*slot+edge} 1.0
+                {read1} 1.0 {read1+edge} 0.6
+                {write2+1*slot} 0.6 {write2+1*slot+edge} 2.4 {write2+2*slot} 2.4 {write2+2*slot+edge} 0.6
+                {write2+3*slot} 0.6 {write2+3*slot+edge} 2.4 {write2+4*slot} 2.4 {write2+4*slot+edge} 0.6
+                {write2+5*slot} 0.6 {write2+5*slot+edge} 2.4 {write2+6*slot} 2.4 {write2+6*slot+edge} 0.6
+                {write2+7*slot} 0.6 {write2+7*slot+edge} 2.4 {read2} 2.4 {read2+edge} 0.6)
VINA v1   v2 pulse(0 1.8 {read1+cycle} {edge} {edge} {cycle-2*edge} {2*cycle} 8)
VINB v2   0  pulse(0 1.8 {read2+cycle} {edge} {edge} {cycle-2*edge} {2*cycle} 8)

* written level of each cell in the middle of its strobe, each read 1 us after its select
.control
tran 20n 340.1u
let pattern = 0
while pattern < 2
  if pattern = 0
    let write = write1
    let read = read1
  else
    let write = write2
    let read = read2
  end
  let cell = 0
  while cell < 8
    let at_write = write + slot * cell + 0.5u
    meas tran level_{$&pattern}_{$&cell} find v(vin) at=$&at_write
    let cell = cell + 1
  end
  let round = 0
  while round < 16
    let cell = 0
    while cell < 8
      let at_read = read + cycle * round + slot * cell + 1u
      meas tran read_{$&pattern}_{$&round}_{$&cell} find v(out) at=$&at_read
      let cell = cell + 1
    end
    let round = round + 1
  end
  let pattern = pattern + 1
end
.endc
.end
