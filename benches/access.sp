* read access, clock edge to valid Q, every bit both ways
.include benches/stim/access.sp
.include benches/macro.sp

.tran 20p {tstop}
.control
run
write access.raw
quit
.endc
.end
