* output_conductance.sp   drain current and its slope of an NMOS, 1 um wide
* L = 1 um, VGS = 1 V, body on source, drains at 1.64 V, 1.65 V and 1.66 V
vg g 0 1
vdl dl 0 1.64
vdm dm 0 1.65
vdh dh 0 1.66
xl dl g 0 0 sg13_hv_nmos w=1u l=1u
xm dm g 0 0 sg13_hv_nmos w=1u l=1u
xh dh g 0 0 sg13_hv_nmos w=1u l=1u
.control
op
let id_a = -i(vdm)
let gds_s = (i(vdl) - i(vdh)) / 20m
echo "id_a = $&id_a"
echo "gds_s = $&gds_s"
.endc
.end
