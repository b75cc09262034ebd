* noise   storage node in track mode and OUT in read mode

* supplies, bias and load; CWELL is the n-well of the eight followers, from the drawn well
VDD   vdd   0 {vdd}
IBIAS ibias 0 2u
CL    out   0 2p
CWELL out   0 126.7f

XDUT vin out 0 0 0 0 0 0 0 wr0 0 0 0 0 0 0 0 sel0 ibias vdd 0 aram8

* cell 0 selected and tracking VIN at mid-range
VWR0  wr0  0 {vdd}
VSEL0 sel0 0 {vdd}
VIN   vin  0 1.5 ac 1

* A held node has no operating point of its own, so each storage node is tied to
* 1.5 V through a noiseless 1 GH choke, an open circuit above a few hertz.
VHOLD  hold 0 1.5
LHOLD0 xdut.st[0] hold 1g
LHOLD1 xdut.st[1] hold 1g
LHOLD2 xdut.st[2] hold 1g
LHOLD3 xdut.st[3] hold 1g
LHOLD4 xdut.st[4] hold 1g
LHOLD5 xdut.st[5] hold 1g
LHOLD6 xdut.st[6] hold 1g
LHOLD7 xdut.st[7] hold 1g

* current probe of the capacitance on ST, idle during the noise runs
IPROBE 0 xdut.st[0] dc 0 ac 0

* kT/C sampled when WR falls, then the follower's own noise at OUT during a read;
* both from 1 kHz, the rate of a 1 ms hold
.control
noise v(xdut.st[0]) vin dec 20 1k 100g
let track_uv = onoise_total * 1e6
echo "track_uv = $&track_uv"
alter VWR0 dc=0
noise v(out) vin dec 20 1k 100g
let read_uv = onoise_total * 1e6
echo "read_uv = $&read_uv"

* ST's capacitance in read mode, where the follower bootstraps most of its gate
alter VIN ac=0
alter IPROBE ac=1
ac lin 1 100k 100k
let c_st_pf = 1e12 / (2 * pi * 1e5 * mag(v("xdut.st[0]")))
echo "c_st_pf = $&c_st_pf"
.endc
.end
