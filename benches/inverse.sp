* inverse checkerboard write and read-back at 100 MHz
.include benches/stim/inverse.sp
.include benches/macro.sp

.tran 20p {tstop}
.control
run
write pattern.raw
quit
.endc
.end
