* walking-one write and read-back at 100 MHz
.include benches/stim/walking.sp
.include benches/macro.sp

.tran 20p {tstop}
.control
run
write pattern.raw
quit
.endc
.end
