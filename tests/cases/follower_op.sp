* follower_op.sp   PMOS follower with its mirror and select switch, at 0.6 V and 2.4 V
* MF 40/0.4 um ng 8, MS 0.6/0.45 um, mirror 20/4 um ng 2, one reference and four outputs, IBIAS 2 uA
vdd vdd 0 3.3
vsel sel 0 3.3
ibias ref 0 2u
xr ref ref vdd vdd sg13_hv_pmos w=20u l=4u ng=2

* stored 2.4 V
vsthi sthi 0 2.4
xh1 srchi ref vdd vdd sg13_hv_pmos w=20u l=4u ng=2
xh2 srchi ref vdd vdd sg13_hv_pmos w=20u l=4u ng=2
xh3 srchi ref vdd vdd sg13_hv_pmos w=20u l=4u ng=2
xh4 srchi ref vdd vdd sg13_hv_pmos w=20u l=4u ng=2
vihi srchi outhi 0
xfhi dfhi sthi outhi outhi sg13_hv_pmos w=40u l=0.4u ng=8
xshi dfhi sel 0 0 sg13_hv_nmos w=0.6u l=0.45u

* stored 0.6 V
vstlo stlo 0 0.6
xl1 srclo ref vdd vdd sg13_hv_pmos w=20u l=4u ng=2
xl2 srclo ref vdd vdd sg13_hv_pmos w=20u l=4u ng=2
xl3 srclo ref vdd vdd sg13_hv_pmos w=20u l=4u ng=2
xl4 srclo ref vdd vdd sg13_hv_pmos w=20u l=4u ng=2
vilo srclo outlo 0
xflo dflo stlo outlo outlo sg13_hv_pmos w=40u l=0.4u ng=8
xslo dflo sel 0 0 sg13_hv_nmos w=0.6u l=0.45u

.control
op
let out_high_v = v(outhi)
let out_low_v = v(outlo)
let i_high_ua = i(vihi) * 1e6
let i_low_ua = i(vilo) * 1e6
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
echo "i_high_ua = $&i_high_ua"
echo "i_low_ua = $&i_low_ua"
.endc
.end
