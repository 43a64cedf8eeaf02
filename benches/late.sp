* checkerboard with every input changing 0.1 ns before the falling edge
.include benches/stim/late.sp
.include benches/macro.sp

.tran 100p {tstop}
.control
set xtrtol=7
run
write pattern.raw
quit
.endc
.end
