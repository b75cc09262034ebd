* length_step.sp   drain current of a PMOS against its drawn length and width
* L 0.4 um, W 1 um, VGS 0.6 V, VDS 1.65 V, well on source; steps of 10 nm either side
vg g 0 -0.6
vd d 0 -1.65
vls dls 0 -1.65
vll dll 0 -1.65
vws dws 0 -1.65
vwl dwl 0 -1.65
xls dls g 0 0 sg13_hv_pmos w=1u l=0.39u
xll dll g 0 0 sg13_hv_pmos w=1u l=0.41u
xws dws g 0 0 sg13_hv_pmos w=0.99u l=0.4u
xwl dwl g 0 0 sg13_hv_pmos w=1.01u l=0.4u
.control
op
let dlnid_dl = (ln(i(vll)) - ln(i(vls))) / 0.02
let dlnid_dw = (ln(i(vwl)) - ln(i(vws))) / 0.02
echo "dlnid_dl = $&dlnid_dl"
echo "dlnid_dw = $&dlnid_dw"
.endc
.end
