* deck_garbled.sp   a resistor with a node missing and a measure of no vector

VDD  vdd 0 {vdd}
R1   vdd 2k
XU1  vdd 0 no_such_cell

.control
op
let mid_v = v(mid)
echo "mid_v = $&mid_v"
.endc
.end
