* read access, clock edge to valid Q, every bit both ways
.include benches/stim/access.sp
.include benches/macro.sp

.tran 100p {tstop}
.control
set xtrtol=7
run
write access.raw
quit
.endc
.end
