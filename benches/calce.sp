* checkerboard with CE high and WE toggling through calibration
.include benches/stim/calce.sp
.include benches/macro.sp

.tran 20p {tstop}
.control
run
write pattern.raw
quit
.endc
.end
