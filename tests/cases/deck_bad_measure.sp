* deck_bad_measure.sp   a measure at a time the run never reaches

VDD  vdd 0 {vdd}
R1   vdd mid 2k
C1   mid 0   1p

.control
tran 1n 10n
meas tran late find v(mid) at=1u
echo "late = $&late"
.endc
.end
