* settle   OUT after a select from 0.6 V to 2.4 V and back

.param edge=1n read=3u

* supplies, bias and load; CWELL is the n-well of the eight followers, from the drawn well
VDD   vdd   0 {vdd}
IBIAS ibias 0 2u
CL    out   0 2p
CWELL out   0 126.7f

* every cell written with VIN's first level while the operating point is found, so
* that no storage node floats
VPRE   preset 0 pwl(0 {vdd} 50n {vdd} {50n+edge} 0)

XDUT vin out wr7 preset preset preset preset preset preset wr0 sel7 0 0 0 0 0 0 sel0 ibias vdd 0 aram8

* write 0.6 V into cell 0 and 2.4 V into cell 7, then read cell 0, cell 7 and cell 0
* again; each read is 3 us long so that OUT has settled before the next select
VWR0   wr0  preset  pulse(0 {vdd} 0.1u  {edge} {edge} 1u)
VWR7   wr7  preset  pulse(0 {vdd} 1.35u {edge} {edge} 1u)
VSEL0W sel0 s0 pulse(0 {vdd} 0.1u  {edge} {edge} 1.1u)
VSEL0R s0   0  pwl(0 0 2.6u 0 {2.6u+edge} {vdd} 5.6u {vdd} {5.6u+edge} 0
+                  8.6u 0 {8.6u+edge} {vdd} 11.6u {vdd} {11.6u+edge} 0)
VSEL7W sel7 s7 pulse(0 {vdd} 1.35u {edge} {edge} 1.1u)
VSEL7R s7   0  pulse(0 {vdd} 5.6u  {edge} {edge} {read-edge})
VIN    vin  0  pwl(0 0.6 1.35u 0.6 {1.35u+edge} 2.4)

.control
tran 2n 11.6u
echo "rise_select_s = 5.6e-06"
echo "rise_final_s = 8.55e-06"
echo "fall_select_s = 8.6e-06"
echo "fall_final_s = 1.155e-05"
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out)
.endc
.end
