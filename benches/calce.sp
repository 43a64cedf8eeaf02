* checkerboard with CE high and WE toggling through calibration
.include benches/stim/calce.sp
.include benches/macro.sp

.tran 100p {tstop}
.control
set xtrtol=7
run
write pattern.raw
quit
.endc
.end
