* divider.sp   resistor divider of the supply, one third of vdd

VDD  vdd 0 {vdd}
R1   vdd mid 2k
R2   mid 0   1k

.control
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"
.endc
.end
