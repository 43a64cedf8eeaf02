* inverse checkerboard write and read-back at 100 MHz
.include benches/stim/inverse.sp
.include benches/macro.sp

.tran 100p {tstop}
.control
set xtrtol=7
run
write pattern.raw
quit
.endc
.end
